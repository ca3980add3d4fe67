# Calibration control in the drivers and the arrays

A calibration conversion integrates one set of bottom-plate levels against another of equal value, so
the drivers must do three things that a conversion never needs. The top plates are reset in every
phase 1 of integration without the input switches, the LSB node is left floating through
integration, and every level that the sequencer moves on a clock edge reaches its plate only after
the top plates have been switched for the new phase: held by the reset after a rising edge, floating
after a falling edge. The sequencer drives CAL, ECAL and T for this, as the control bus table of the
README defines them.

## Gates

| Output | Conversion (CAL low) | Calibration (CAL high) |
|---|---|---|
| bus latches (D7..D0, T, E, INT, ECAL) | transparent | closed from each CLK edge until PH1 has followed it (bits 6 to 4 about 0.8 ns longer) |
| TOPRST | (SAMPIN or SAMPVO) and the early tap, as before | also INT and the early tap |
| LSBRST | equal to TOPRST, one NAND and one inverter later | TOPRST without INT, so only with SAMPVO |
| MID5, the DAC enable | off while sampling, from the middle tap after CLK rises until PH1 and the late phase have fallen | as in conversion |
| termination unit | drive INT and PH2, level high | drive with the held INT, level the held T |
| MIDT, its VCM switch | not INT, or the late phase | not INT, and INT low at the last late tap |
| C_E | drive INT and PH2, level E | with the held INT in phase 2 after the middle tap, level the held E; with ECAL, in both phases |
| MIDE, its VCM switch | not INT, or the late phase | MIDT, or phase 1 after the middle tap once C_E is off; with ECAL, MIDT |

The termination unit and C_E are driven like a bit, with a gate to VREFP and one to VREFN on each
side, each waiting for the other to be off. With CAL low the termination level is held high, so a
conversion sees the same unit as before. C_E's reference switches also wait for its VCM switch to be
off, and the VCM switch waits for them.

## Bus latches

In calibration the sequencer moves D7..D0, T and E on both clock edges, and the levels must reach
the plates only while the top plates are held (rising edge) or float after the reset has opened
(falling edge). Every bus signal that the arrays see therefore passes through a kit D-latch
(sg13g2_dlhq_1). The latch gate is CAL and an XNOR of CLK with a copy of PH1, so in calibration the
latches close at each clock edge and open again when PH1 has followed it, about 8.4 ns after the
edge at tt. With CAL low they are always open, and a conversion only sees the latch's delay.

Every plate thus keeps its old level through the edge and moves straight to the new one. At a
falling edge the top-plate reset has opened 3 ns before (tt), at a rising edge the summing switches
have opened 7 ns before and the reset has closed 3 ns before. A plate floats only for the
break-before-make gap of its own switches, a few picoseconds. INT and ECAL are held the same
way, so the termination unit and C_E change their drive at the same moment as the bits.

Bits 6 to 4 have a second latch gate that opens about 0.8 ns later at tt (two delay cells on the
XNOR, joined in an OAI21 that closes with the first gate). Their switches are of bit 7's size, so in
the bit 7 exchange they settled long before bit 7, and the top plates carried the whole step of the
other group while bit 7 followed. Bit 7 now leaves first, and the two groups arrive at about the
same time. C_E and D3 stay on the first gate, because they exchange against each other with ECAL
and the LSB node floats.

The latches must be closed before the bus moves. The sequencer moves the bus 1.5 to 2.5 ns after
the clock edge, and CLK reaches the latch gates through an XNOR and one more gate, so they are
closed 0.87 (ff_hot) to 1.26 ns (ss_cold) after the CLK ramp starts.

When INT falls at the start of V_o sampling, the termination unit and C_E leave their levels with
the held INT, together with the bits (MID5 on the middle tap). Their VCM switches close with the
LSB-side ones (MIDL on the late tap), through a second copy of INT in a latch (sg13g2_dlhr_1) that
is open only in the late part of phase 1 and held in reset with CAL low. Before, they reached VCM
while the LSB-side bits floated and pulled bits 3 to 0 to 1.59 V.

## Failures met on the way

The LSB-node reset first had an OAI21 of its own on the early tap, next to that of TOPRST. The early
tap's inverter reads the slow RC node of the delay line, and the second gate on its output delayed
TOPRST by 150 ps in conversion (drivers check at tt, PH1E lead 2.303 ns down to 2.179 ns). The LSB
reset now follows TOPRST through a NAND with not (CAL and INT), which leaves the early tap with its
one load and lags TOPRST by 0.11 ns at tt (0.18 ns at ss_cold). It still opens 2.3 ns ahead of the
LSB-side VCM switches.

An XOR that read PH1 directly moved the PH1 edges by 28 to 38 ps in conversion. An inverter of the
smallest size now reads PH1 for the latch gates and the C_E phases.

In the first calibration runs of the core, C_E kept the phases of a conversion: it left VCM at the
late phase and reached E at PH2, 8 ns after the bits had moved to set B. While it floated, the LSB
node saw 18 units in place of 26, and the bit 7 exchange took it from 0.23 V to 1.28 V at tt. C_E now
moves between VCM and E at the middle tap, together with the bits.

The first design turned every bit, the termination unit and C_E off from each clock edge to the
middle tap (a calibration window in the DAC enable) instead of holding the bus. This failed in two
ways. At the falling edge the plates turned off 1 ns after the edge while the top-plate reset stayed
closed to 5.8 ns, so the turn-off charge of the reference switches went into the reset and was
missing from the integrated charge (about -280 LSB a cycle, -210 LSB of it in the bit 7 reading).
And the floating plates followed the top plates in the exchange to 1.84 V and -0.60 V. The note on
the reference switches' charge from the falling edge has the analysis. The bus latches replaced the
window, and the DAC enable has its conversion logic again.

With every plate driven, the bit 7 exchange still took the P-side bit 7 plate to 1.77 V and the
N-side one to -0.40 V at tt (one bit 7 conversion of the core deck). Bits 6 to 4 settled within a
few hundred picoseconds and bit 7 with about 1.5 ns, so the top plates carried the step of the fast
group until bit 7 caught up. Opening the latches of bits 6 to 4 0.8 ns later brought every plate
within -0.23 V and 1.48 V.

## Results

`benches/drivers_check.sp` runs ten cycles: the six conversion cycles, then two calibration
integration cycles of bit 7 and two of C_E with ECAL, and the start of V_o sampling. Conversion
figures before and after the bus latches (the design with the calibration window, then the final
circuit):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PH2 falls to PH1 rises (ns) | 6.803, 6.803 | 9.455, 9.454 | 5.579, 5.579 |
| PH1 falls to PH2 rises (ns) | 7.328, 7.330 | 8.314, 8.316 | 6.186, 6.187 |
| CLK falls to PH2 rises (ns) | 15.414, 15.416 | 19.434, 19.434 | 12.511, 12.511 |
| PH1E lead (ns) | 2.346, 2.351 | 3.125, 3.131 | 1.890, 1.891 |
| LSB reset lag behind TOPRST (ns) | 0.107, 0.108 | 0.180, 0.179 | 0.073, 0.074 |
| reset lead (ns) | 3.015, 3.004 | 4.125, 4.100 | 2.346, 2.339 |
| TOPRST at the end of sampling (mV) | 0.65, 0.96 | 0.80, 0.73 | 0.71, 1.34 |
| smallest break-before-make margin (ns) | 0.519, 0.469 | 0.869, 0.785 | 0.336, 0.300 |
| SAR flip margin (ns) | 0.071, 0.066 | 0.124, 0.114 | 0.038, 0.042 |

The phase gaps moved by 2 ps at most and the reset lead by 25 ps. The DAC enable is a NAND2 again, which returns the DAC about
50 ps (tt) to 84 ps (ss_cold) earlier at the end of sampling and takes the smallest
break-before-make margin (MID5 against VOS) back to what it was before calibration was added. The
SAR flip margin changed by 10 ps at most, now that the bits come from a latch output.

Calibration figures. Times are from the start of the CLK ramp, the bus moves 1.5 ns after it, a
switch counts as off with its gate within 10 % of the rail and as leaving or turning on once its
gate is 10 % into its swing:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| latches closed to bus move, smallest (ns) | 0.598 | 0.342 | 0.729 |
| reset open to first plate move, falling edges (ns) | 2.869 | 3.999 | 2.220 |
| reset closed to first plate move, rising edges (ns) | 2.933 | 4.000 | 2.269 |
| summing switches open to latches open, rising edges (ns) | 6.979 | 9.695 | 5.721 |
| later latches (bits 6 to 4) open after the others (ns) | 0.764 | 1.024 | 0.648 |
| old side off to new side on, smallest (ns) | 0.001 | 0.014 | -0.002 |
| INT falls: drive off against MID5, VCM on against MIDL (ns) | 0.258, 0.081 | 0.451, 0.241 | 0.151, 0.092 |
| LSBRST, SAMPLE, MIDL, VOS in integration, highest (mV) | 3.8, 0.2, 6.3, 1.7 | 2.5, 0.1, 4.2, 1.9 | 4.8, 0.2, 7.5, 2.2 |
| termination unit, set A and B, P side (V) | 0.00, 1.20 | 0.00, 1.08 | 0.00, 1.32 |
| C_E with ECAL, set A and B, P side (V) | 1.20, 0.00 | 1.08, 0.00 | 1.32, 0.00 |

A bit that changes in calibration now flips exactly as in a SAR step, so its gap between the old
and the new side is the interlock's own. By these strict points it is a few picoseconds either way
(-2 ps at ff_hot), and by the points of the SAR flip margin above it is 42 ps at ff_hot. The
longest gap, 1.4 ns, is the termination unit and C_E waiting for MIDL when INT falls, as the
LSB-side bits do. The hold margin of the latches is smallest at ss_cold, 0.34 ns against a bus that
moves 1.5 ns after the edge.

## Calibration on the core

`benches/calibration_core.sp` runs `adc_core` at tt with a schematic integrator and the bus as PWL
sources: four shortened calibration conversions (reset through SAMPVO and RST, one cycle with RST
alone, four integration cycles), bit 7 in the orders (A, B) and (B, A), then C_E with ECAL in both
orders. In the bit 7 cycles E alternates from high, so the loop bits cancel every second cycle. A
2.35 fF MIM capacitor (7.6 % of a unit) beside the P-side bit 7 gives the exchange a known size and
sign. `benches/calibration_sets.sp` measures the charge of the same exchanges on one array side with
its top plate held at VCM, nominal and with the same capacitor, so the expected step comes from the
same netlist.

| Reading (tt) | Window design | Bus latches |
|---|---|---|
| bit 7 exchange, set deck, P side with the capacitor, nominal (LSB) | 309.7, -0.09 | same |
| C_E exchange, set deck (LSB) | 0.00 | same |
| C_E half step, set deck (LSB) | 1024.0 | same |
| V_o per cycle from a loop bit, core (mV) | -199.8 | -199.7 |
| bit 7 exchange per cycle, expected from the set deck (mV) | +30.2 | +30.2 |
| bit 7 exchange per cycle, core (mV) | -11.0 | +30.0 |
| offset per cycle, bit 7 cycles and C_E cycles (mV) | -15.6, -56.0 | +0.05, -0.11 |
| C_E exchange per cycle, core (mV) | -0.79 | 0.00 |
| top plates late in phase 1, late in phase 2 (V) | 0.600, 0.586 | 0.600, 0.592 |
| LSB nodes, P side and N side, lowest and highest (V) | 0.009 to 1.184, 0.004 to 1.200 | 0.025 to 1.242, 0.025 to 1.245 |
| top plates at a rising edge, at a falling edge, peak to peak (mV) | 69, 805 | 4, 638 |
| bottom plates, highest and lowest from the first hold cycle on (V) | 1.837, -0.597 | 1.482, -0.229 |

The expected exchange is the set deck's ratio to the C_E half step (-0.3025) halved, because the
capacitor sits on one side while a loop bit acts on both, times the loop bit's V_o. The core now
reads +30.0 mV against +30.2 mV expected (0.6 % low), with the right sign, and the two orders agree
to 0.05 mV. The ECAL offset fell from -56 mV to -0.11 mV a cycle, so eight cycles of the C_E
measurement now move V_o by about 1 mV. Every second bit 7 cycle adds the same to within 0.4 mV
and every C_E cycle to within 0.3 mV.

The rising edge is now quiet: the top plates move by 4 mV between the summing switches opening and
the reset closing, and the plates by 17 mV. At the falling edge the top plates still swing by up to
0.64 V while the groups of the exchange settle, but every plate is driven, so the swing only reaches
the plates through their switches. The extremes are -0.23 V on the P-side C_E plate and 1.48 V on
the N-side bit 6 plate, inside the -0.3 V and 1.6 V the terminal pairs allow at tt. The LSB nodes
float through integration and now reach 1.245 V, 45 mV above the supply, when the LSB-side plates
move with bit 7 ahead of bits 6 to 4 and the top plates have not yet followed. That is far from
forward-biasing the reset switch's junctions, but it is new.

The run used a 7 ns step limit. With 13 ns the transient stopped with 'timestep too small' on the
reference node 7.9 ns after the falling edge of cycle 12, where the latches open, and two other
solver settings (gear with reltol 1e-3, trap with 10 ns) stopped earlier.

## Open

The drivers check and the core deck were not run at ss_cold and ff_hot with the core, and the ff_hot
terminal-pair run with one bit-7 calibration conversion was not made. The converter benches
(`make calibration-steps` and the conversions) were not run on the new drivers. The gap between the
old and the new side of a bit flip in calibration is the SAR flip's own and reads -2 ps at ff_hot by
the strict 10 % points. The hold margin of the latches at ss_cold is 0.34 ns with the bus 1.5 ns
after the edge. The LSB nodes reach 45 mV above the supply at tt, which should be read at ff_hot.
