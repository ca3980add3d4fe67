# SAR comparator kickback on the array

On the MSB side of each array half, the PMOS reference switch of every bit now has the on-resistance
of its NMOS (1.4 um by 0.3 um against 0.15 um by 0.13 um). The P and N sides always hold a bit on
opposite references, so with equal switches each top plate sees the same network behind it, and the
charge that the SAR comparator pulls from its inputs moves both top plates alike.

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS 0.15/0.13 to VREFN (kOhm) | 2.92 | 3.69 | 3.01 |
| PMOS 1.4/0.3 to VREFP (kOhm) | 3.11 | 3.45 | 2.85 |
| ratio | 1.07 | 0.94 | 0.95 |
| PMOS 0.3/0.3, bit 7 before (kOhm) | 12.4 | 13.9 | 11.4 |
| PMOS 0.15/0.3, bits 6 to 4 before (kOhm) | 20.6 | 22.5 | 20.1 |

The resistances are taken with 10 mV across a fully on device, from a DC run on the kit's models.

## The kick

When CKSAR rises, the tail of the StrongARM pulls the sources of its 8 um by 1 um input pair down by
about 0.4 V within 0.5 ns, and the channels form. While the integration nodes then fall, the gate-drain
overlap keeps drawing charge. Both top plates drop by 12 to 20 mV in common mode within the
integration time and by about 50 mV once the latch has decided. For the first nanoseconds the bottom
plates do not hold, because their switches have a tau of one to three nanoseconds, so each top plate
moves with its own switch network. The old PMOS of the MSB groups had four to seven times the
resistance of the NMOS, and a code with the MSB bits at 0 (P side on VREFN through NMOS, N side on
VREFP through PMOS) turned the common-mode pull into a differential error.

In the waveforms of the old array at tt (code 0x0C, TOPN - TOPP = +3.0 mV before the edge), the
difference fell to -9.6 mV 0.4 ns after CKSAR rose, then sat at -2 mV for the whole integration
(2.5 ns), and the comparator decided the wrong way. The N-side bit 7 plate, on VREFP, sagged by 9 mV
during integration, against 2 mV on the P side's plate on VREFN. The difference was back near
+2.6 mV 20 ns later. With the matched switches the difference dips by 0.5 to 0.8 mV at the edge and
sits 0.2 to 0.4 mV below its settled value through the integration.

What remains has two parts. One depends on the code and comes from the leftover mismatch of the
switches over the corners and the unmatched LSB side (whose pull reaches TOP through the bridge,
attenuated). The other is proportional to the input and comes from the comparator itself: the
integration node on the side of the larger input falls faster and pulls its own gate down, which
shrinks the input by about 9 % while it integrates. It never changes the sign.

## Testbench

`benches/sar_kick.sp` holds both array sides wired as in the analog core, the SAR comparator on
TOPN and TOPP, the integrator's summing switches (off) and the wire loads of the core. The bit gates
hold a code, and each top plate is reset to its own VCM and released, so the difference starts at a
known 3 mV. CKSAR comes from a kit NOR2 driven by an inverter, as in the drivers. Five codes (0x0C,
the bit-2 trial of a -0.45 FS input, its mirror 0xF4, 0x80, 0x5A and 0xA5) run with +3 mV and -3 mV,
each with the latch holding the opposite decision. The window runs from the edge until the first
integration node reaches VDD/2, because later the latch pulls its inputs apart after the decision.

| Figure | Meaning |
|---|---|
| kick_diff_mv | largest move of TOPN - TOPP in the window against its value before the edge, worst run |
| kick_mean_mv | mean of that move over the window, worst run |
| wrong_decisions | runs whose latch ends against the sign of the difference |

kick_diff_mv is a row of the project's own (at most 1 mV at every corner), so a change to the switches
or to the comparator that unbalances the sides fails the sign-off. One corner takes under a minute.

## Results

Schematic with estimated wire loads. The figures after the change come from `signoff sim` of the
sar_kick bench at each corner. The figures before come from the same deck with the previous array
netlist, run by ngspice on the same corner models in a scratch folder.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| kick_diff_mv | 12.8 | 0.79 | 10.5 | 0.66 | 13.6 | 0.79 |
| kick_mean_mv | 7.14 | 0.41 | 5.44 | 0.36 | 8.35 | 0.43 |
| code-dependent part of the mean (mV) | 6.80 | 0.15 | 5.12 | 0.10 | 7.99 | 0.15 |
| wrong_decisions (of 10) | 2 | 0 | 2 | 0 | 2 | 0 |

A coarse LSB is 8.4 mV at ss_cold, so the code-dependent part is now below 0.02 coarse LSB.

## Cost

| Item | Before | After | Run |
|---|---|---|---|
| input leakage at ff_hot, VIN = 0 (nA) | 5.53 | 7.40 | one side and its bootstrap, DC input, 3 us of sampling |
| input leakage at ff_hot, VIN = VDD (nA) | 7.38 | 7.38 | same |
| gate capacitance of the four MSB PMOS, one side (fF) | 2.1 | 17.0 | gate swung 0 to VDD at tt |
| SAR flip margin tt, ss_cold, ff_hot (ns) | 0.067, 0.125, 0.036 | 0.064, 0.123, 0.030 | `benches/drivers_check.sp` |
| bit 7 plate tau on VREFP at tt (ns) | about 3.1 | about 0.8 | from the resistances above |
| bit 3 against bit 7, error at ff_hot (%) | 0.068 | 0.069 | `benches/cdac_check.sp` |

The worst leakage stays where it was, because the input side at VIN = VDD (the NMOS) was already the
larger one. The extra gate load costs about 0.02 uW at tt: each bit turns one of its two PMOS on and
off once a cycle through the 32 integration cycles, 15 fF at 1.44 V^2 and 0.5 MHz. The flip margin
at ff_hot is 6 ps smaller and stays break-before-make.

## Terminal voltages of the input switches

`benches/array_soa.sp` runs the whole analog core at ff_hot with the sequencer's order of steps,
shortened: input sampling, two coarse SAR cycles, two integration cycles, V_o sampling with the SAR
register reset, and a fine SAR step that moves bit 7 down and bit 6 up. The input is +0.5 FS behind
1 kOhm a side, so the coarse code 0xC0 is right and the integrator stays within its range. It prints
every plate's extremes against the rails and the largest pair among VIN, VG, the MSB plates and the
isolated well. Because the reference switches' gates sit at a rail, the wider span of a plate is their
worst pair. The deck includes the core through `$ROOT` and ran in a scratch folder with the corner's
models and the cells, on one thread.

| Figure at ff_hot | Before | After |
|---|---|---|
| worst input switch pair (V) | 1.51 | 1.48 |
| worst reference switch pair (V) | 1.56 | 1.50 |
| lowest MSB plate below VSS (mV) | 235 (P bit 6) | 128 (N bit 7) |
| highest MSB plate above VDD (mV) | 187 (P bit 7) | 176 (P bit 6) |

We saw three ways a plate leaves the rails:

- A plate held on its reference is pushed through TOP when another bit moves fast. Before the change a
  bit turning on through the weak PMOS lagged the bit moving the other way through its NMOS, and the
  lagging plate was dragged 0.24 V below VSS. With matched switches both move together, and a held
  plate still overshoots by up to 0.16 V.
- In the timing of that run, at the start of phase 1 in a sampling cycle the DAC window opened on the
  early tap, 2.4 ns before PH1, and the MSB plates floated. At PH1 the top-plate reset, the input or
  V_o switches and the LSB side's VCM switches closed together. When TOP was left away from VCM by the
  preceding phase 2 (the DAC code on a freshly sampled input, or the SAR register reset in the second
  V_o sampling cycle), the reset snapped TOP back faster than the input or V_o switches took the
  plates, and the floating plates followed the snap. This gave the 0.16 to 0.19 V overshoots above
  VDD.
- When the reference PMOS turns off at the window's start, its gate charge pushes the floating plate
  up by 0.04 V on bit 7 and by about 0.1 V on the 2 C_u plate, more than with the old small PMOS.

The 1.62 V in the array notes came from a testbench with VINP = VDD and VINN = 0 whose SAR cycle
follows integration directly, which the sequencer never does. As a stress case we also ran the deck with VINP = VDD and VINN = 0 and the same codes,
which leaves the integrator saturated at the V_o sampling. There the worst input switch pair was
1.55 V before and 1.62 V after: P bit 7 now sits exactly at VREFP when the snap of the second V_o
sampling cycle hits it (0.37 V, clamped by its junction), where the weak PMOS had left it 0.17 V low.

We tried starting the top-plate reset on the early tap, together with the DAC window, so that TOP
would be held before the LSB side moves. The reset needs a few nanoseconds to settle TOP at ff_hot
and the bit switches open within two gates of it, so the floating plates still followed most of the
snap. The worst input switch pair fell by 5 mV and the reference switch pair by 14 mV, while the
bit 5 and bit 4 plates went 0.11 V below VSS at the start of integration, so we kept the old timing.

## Open points

- The snap at PH1 is fixed. A sampling phase now closes the top-plate reset on the early tap, opens the
  DAC window on the middle tap and closes the input and V_o switches on a new late tap, so TOP is at
  VCM before the MSB plates float (the note on terminal pairs past 1.6 V at ff_hot, Second
  conversion). In the bench above the worst reference switch pair fell from 1.490 to 1.472 V and the
  input switch pair from 1.475 to 1.472 V. What remains is the SAR register's return to 0x80 onto a
  floating TOP after a code of 0x70 to 0x7F, which takes the N-side bit 7 plate to 1.79 V (same note,
  Open points). Scaling the MSB reference switches to their capacitors cured it but raised
  kick_diff_mv to 1.31 at ff_hot.
- `make soa` now converts -0.45 FS at ff_hot through the second conversion with SWSOA on. It reads
  no point past 1.6 V, worst pair 1.545 V.
- The LSB-side PMOS stay unmatched. Their share of the kick reaches TOP through the bridge and is
  inside the 0.15 mV above.
- No mismatch run was made. Random mismatch of the minimum switches moves their resistance by a few
  percent, well inside the corner spread of the ratio.
