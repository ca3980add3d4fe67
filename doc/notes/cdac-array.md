# Split array and bootstrapped input switch

## Array

One `cdac` cell holds one side of the split array, and the converter uses two of them (P and N).
The MSB side carries bits 7 to 4 and the fifth unit, 16 C_u on TOP. The LSB side carries bits 3 to 0,
the termination unit and C_E, 24 C_u on the LSB node, which couples to TOP through the bridge
capacitor. C_u is a cap_cmim of 4.5 by 4.5 um (31.10 fF by the kit's area and perimeter terms), and
every unit is its own instance, so each one draws its own mismatch.

The bridge is sized so that an LSB-side unit weighs exactly 1/16 of an MSB unit, with the LSB node's
own capacitance counted in:

    Cb = (24 C_u + C_par,LSB) / 15

C_par,LSB is 12 fF of estimated wire plus about 2.5 fF of reset switch, which the simulated ratio
confirms. That gives Cb = 50.72 fF, a 5.762 by 5.762 um cap_cmim. The bridge's top plate faces the
LSB node, so its larger bottom-plate parasitic lands on TOP, where it scales the whole array alike.
The unit and the bridge have almost the same share of perimeter capacitance, so the ratio holds when
the cap corner scales only the area term.

Each plate group has its own node and switches:

| Group | Switches on the bottom plate |
|---|---|
| bits 7 to 4 | PMOS to VREFP (RPBk), NMOS to VREFN (RNk), input NMOS (VG), transmission gate to VO (VOS) |
| fifth unit | input NMOS (VG), transmission gate to VO (VOS), transmission gate to VCM (MID5) |
| bits 3 to 0 | PMOS to VREFP, NMOS to VREFN, transmission gate to VCM (MIDL) |
| termination, C_E | PMOS to VREFP, NMOS to VREFN, transmission gate to VCM (MIDX) |
| TOP, LSB node | transmission gate to VCM (TOPRST) |

The switches near the rails are small, because even a minimum device gives a few kOhm there and the
plates settle with a tau near 1 ns. The PMOS of the sampling groups is 0.3 um long, which cuts its
leakage into the input by three at ff_hot, and 1.4 um wide, so that it matches the NMOS in
on-resistance and the SAR comparator's kick reaches both top plates alike (see the note on SAR
comparator kickback; the figures in this note's tables were taken before that change). Near VCM only the NMOS conducts at ss_cold, so the VCM
switches and the reset switches are sized on their NMOS (2 um on the 8 C_u groups and on the
resets, about 30 kOhm at ss_cold). The VO switches serve the fine SAR, which needs only about
10 bits, and are kept small.

The input switches see a gate of VIN + VDD. To keep the gate within VDD of every other terminal,
the five switches sit in an isolated p-well (nBuLay with an n-well ring), and two more switches tie
that well to VIN while VG is high and to VSS while MID5 is high. The well floats only in the V_o
sampling phase and in the non-overlap gaps, where it stays at VSS.

## Bootstrap

During SAMPLE the boost capacitor (154 fF, 10 by 10 um) sits between VIN and VG. In hold its top
plate charges to VDD through a PMOS whose gate is VG, and VG is discharged through a cascode whose
source a PMOS holds at VDD while sampling, so no device sees more than VDD from drain to source.
The PMOS devices on the top plate sit in their own n-well on that plate. The NMOS devices on the
bottom plate share an isolated p-well on that plate. The cascode's well is tied to its source.

Three timing choices keep every terminal pair below 1.6 V at ff_hot:

- The bottom plate charges to VIN through a long NMOS (tau near 10 ns). VIN is kicked when the array
  plates connect, and a faster bottom plate let VG lead a lagging plate by up to 1.75 V.
- At the start of sampling VG first charges from the supply through the cascode, and the pass PMOS
  opens a little later. The top and bottom plates otherwise float down together as VG draws its
  charge, and the bottom plate fell 0.3 V below VSS.
- At the end of sampling the bottom plate is pulled to VSS ahead of VG, and the cascode's pull-down
  is weak, so the cascode source stays high while VG is still near VIN + VDD.

The bootstrap expects SAMPLEB to fall no later than SAMPLE rises. The drivers make SAMPLEB with a
NAND and SAMPLE with an inverter after it, which gives that order.

## Wiring used in the checks

| cdac pin | P side | N side |
|---|---|---|
| RPBk, RNk | HIBk, LOk | LOBk, HIk |
| RPBT, RNT | VDD, TLO | TLOB, VSS |
| RPBE, RNE | EHIB, ELO | ELOB, EHI |
| MIDL, MIDX, MID5, TOPRST, VOS and complements | shared | shared |

## Results

The ratio comes from `benches/cdac_check.sp`, which steps one group at a time from VREFN to VREFP
with TOP held at VCM and integrates the top-plate charge on an ideal meter. The error is that of 16
times the charge of the LSB-side group against the charge of the MSB-side group of the same units.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_u (fF) | 31.10 | 34.13 | 28.06 |
| bit 0 against bit 4, error (%) | 0.000 | 0.059 | 0.063 |
| bit 3 against bit 7, error (%) | 0.004 | 0.063 | 0.068 |
| C_E against bit 7, error (%) | 0.004 | 0.064 | 0.068 |
| termination against bit 4, error (%) | 0.000 | 0.060 | 0.065 |

The next figures come from two testbenches that were run while designing and are not kept in the
project. The first sampled a DC input on one side with its bootstrap, with ideal phases at the
drivers' timing, the input behind 10 kOhm and the references and VCM behind 1 kOhm. It read the
plates at the end of the second sampling phase. Three inputs were run (VIN = 0, VDD/2 and VDD).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VG - VIN at VIN = 0, VDD/2, VDD (V) | 1.15, 1.12, 1.10 | 1.04, 1.01, 0.99 | 1.26, 1.23, 1.20 |
| MSB plates against the source, worst (uV) | 1.0 | 1.0 | 77 |
| input leakage, worst (nA) | 0.1 | 0.1 | 7.4 |
| TOP and LSB node against VCM (uV) | 0.1 | 8.1 | 5.3 |
| VG 8.5 ns after PH1 falls (mV) | 0.3 | 0.1 | 0.6 |
| worst terminal pair, bootstrap and input switches (V) | 1.34 | 1.32 | 1.37 |

The ff_hot plate error is the input leakage (off switches on the plates, mostly at VIN = VDD) times
the 10 kOhm source. It is static and depends on VIN, so a high-impedance source turns it into a
small gain and linearity error at hot. With 1 kOhm it falls below 8 uV.

The second testbench ran the drivers with both sides and both bootstraps through a V_o
sampling cycle, two integration cycles and a SAR cycle, with VINP = VDD and VINN = 0 behind
10 kOhm each.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VG - VIN, P and N (V) | 1.09, 1.15 | 0.99, 1.04 | 1.19, 1.26 |
| MSB plates against the source, P and N (uV) | below 1, 1.2 | below 1, below 1 | 75, 62 |
| TOP and LSB node against VCM (uV) | below 1 | 6.3 | below 1 |
| DAC plates against the reference node after phase 2 (uV) | below 1 | below 1 | 27 |
| worst terminal pair inside the bootstraps (V) | 1.41 | 1.31 | 1.49 |
| worst terminal pair on the input switches (V) | 1.47 | 1.30 | 1.62 |
| bottom plates beyond the rails, up and down (V) | 0.42, 0.36 | 0.33, 0.25 | 0.46, 0.42 |

The last two rows come from plates that float while others move, not from the bootstrap (see
Switching blocks, design traps, "Plates kicked while floating"). The SAR cycle in that testbench
follows an integration cycle directly, which the sequencer never does, but the same kick happens
when integration ends and INT falls.

## Device count

| Cell | MOS | cap_cmim | cparasitic |
|---|---|---|---|
| cdac (each side) | 55 | 41 | 14 |
| bootstrap (each side) | 10 | 1 | 2 |

## Not yet done

No mismatch run was made, and the input-referred charge injection of the reset switches was
estimated, not simulated differentially with the integrator. The converter testbenches still have to
show that the top plates stay within the rails in every step.
