# Calibration control in the drivers and the arrays

A calibration conversion integrates one set of bottom-plate levels against another of equal value, so
the drivers must do three things that a conversion never needs. The top plates are reset in every
phase 1 of integration without the input switches, the LSB node is left floating through
integration, and every level that the sequencer moves on a clock edge reaches its plate only while
the top plates are held or on the summing nodes. The sequencer drives CAL, ECAL and T for this, as
the control bus table of the README defines them.

## Gates

| Output | Conversion (CAL low) | Calibration (CAL high) |
|---|---|---|
| TOPRST | (SAMPIN or SAMPVO) and the early tap, as before | also INT and the early tap |
| LSBRST | equal to TOPRST, one NAND and one inverter later | TOPRST without INT, so only with SAMPVO |
| MID5, the DAC enable | off while sampling, from the middle tap after CLK rises until PH1 and the late phase have fallen | also off from each CLK edge until PH1 has followed it |
| termination unit | drive INT and PH2, level high | drive INT and the DAC window, level T |
| MIDT, its VCM switch | not INT, or the late phase | not INT, outside the window |
| C_E | drive INT and PH2, level E | drive INT and phase 2 outside the window; with ECAL, INT and the window |
| MIDE, its VCM switch | not INT, or the late phase | MIDT, or phase 1 outside the window; with ECAL, MIDT |

The termination unit is now driven like a bit, with a gate to VREFP and one to VREFN on each side,
each waiting for the other to be off. Before, one of its switches was tied off on each side, so it
could only reach VREFP on the P side and VREFN on the N side. With CAL low its level is held high, so
a conversion sees the same unit as before.

The calibration window is CLK against a copy of PH1 (an XNOR for MID5, an XOR for the termination
unit and C_E), so it is high from each edge until PH1 has followed it, about 6.5 ns at tt. The top-plate
reset closes (rising edge) or opens (falling edge) on the early tap about 2.4 ns before that. A set
that the sequencer applies on the falling edge therefore reaches the bottom plates while the top
plates float, and the summing switches close with PH2 8 ns later. The two sets are of equal value,
so the top plates should move only by their small difference. The runs on the core below show that
they move much more while the switches settle.

## Failures met on the way

The LSB-node reset first had an OAI21 of its own on the early tap, next to that of TOPRST. The early
tap's inverter reads the slow RC node of the delay line, and the second gate on its output delayed
TOPRST by 150 ps in conversion (drivers check at tt, PH1E lead 2.303 ns down to 2.179 ns). The LSB
reset now follows TOPRST through a NAND with not (CAL and INT), which leaves the early tap with its
one load and lags TOPRST by 0.11 ns at tt (0.18 ns at ss_cold). It still opens 2.3 ns ahead of the
LSB-side VCM switches.

The first calibration window read PH1 directly with an XOR, and its input load moved the PH1 edges by
28 to 38 ps in conversion. An inverter of the smallest size now reads PH1 for it.

In the first calibration runs of the core, C_E kept the phases of a conversion: it left VCM at the
late phase and reached E at PH2, 8 ns after the bits had moved to set B. While it floated, the LSB
node saw 18 units in place of 26, and the bit 7 exchange took it from 0.23 V to 1.28 V at tt. C_E now
moves between VCM and E at the ends of the window, together with the bits.

When INT fell at the start of V_o sampling, the termination unit and C_E went to VCM 2 ns after the
edge, while the LSB-side bits floated in the window, and took those plates to 1.64 V. Their VCM
switches now also wait for the end of the window, which left 1.59 V (see below).

The DAC enable first took the window through an AND gate into an AOI21. At ss_cold the last bit
switch was then off 1.59 ns after the CLK ramp started, at the moment the drivers check moves the
bus. The window now enters the DAC enable through one AOI22, and the termination unit and C_E take
it through an AOI22 and an AOI221 instead of a multiplexer and a NAND. A MID5B inverter of double size gained
60 ps at tt, but the drivers check at ss_cold then stopped with 'timestep too small' on the early
tap, so it was left at the smallest size.

## Results

`benches/drivers_check.sp` now runs ten cycles: the six conversion cycles as before, then two
calibration integration cycles of bit 7 and two of C_E with ECAL. Conversion figures before and after
the change:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PH2 falls to PH1 rises (ns) | 6.794, 6.803 | 9.443, 9.456 | 5.571, 5.578 |
| PH1 falls to PH2 rises (ns) | 7.341, 7.328 | 8.333, 8.311 | 6.199, 6.187 |
| CLK falls to PH2 rises (ns) | 15.416, 15.414 | 19.435, 19.430 | 12.513, 12.511 |
| PH1E lead (ns) | 2.303, 2.346 | 3.059, 3.139 | 1.859, 1.891 |
| reset lead (ns) | 2.952, 3.015 | 4.025, 4.119 | 2.299, 2.346 |
| TOPRST at the end of sampling (mV) | 0.73, 0.65 | 0.94, 0.79 | 0.80, 0.70 |
| smallest break-before-make margin (ns) | 0.460, 0.519 | 0.778, 0.867 | 0.293, 0.334 |
| SAR flip margin (ns) | 0.071, 0.071 | 0.124, 0.125 | 0.038, 0.038 |

The phase gaps moved by 17 ps at most. TOPRST now drives only the top-plate switches, so it moves
about 45 ps earlier at both edges, which lengthens the PH1E lead and the reset lead. The DAC enable
comes from an AOI22 in place of a NAND2, and its series PMOS return the DAC about 50 ps later at the
end of sampling, which widens the smallest break-before-make margin (MID5 against VOS). No margin
shrank by more than the 17 ps of the gap.

The tt column is the final circuit. The ss_cold column lacks the last change (the VCM switches
waiting for the window when INT falls), and ff_hot also the one before it (C_E with the window in bit
calibration). Neither touches a conversion path but the VCM switches of C_E and the termination unit.

Conversion on the final circuit, `make convert CORNER=tt` (extracted integrator): codes 3270, 32761
and 62254 (3269, 32761 and 62254 before), unquantized 3269.81, 32760.94 and 62254.37, coarse error 0,
zero error 1 LSB, peak settled V_o 0.203 V, power 11.86 uW (11.7 before). The -0.45 FS and zero
conversions each stopped once with 'timestep too small' and finished on the next solver setting.
`sar_kick` at tt reads 0.778 mV, as before.

Calibration figures (P side for the plate levels, set A late in phase 1 and set B late in phase 2):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| old side off to bus move, smallest (ns) | 0.357 | -0.015 | 0.606 |
| reset closed to new side on, rising edges (ns) | 2.854 | 3.891 | 2.245 |
| reset open to new side on, falling edges (ns) | 3.029 | 4.262 | 2.321 |
| old side off to new side on, smallest (ns) | 7.16 | 10.05 | 5.83 |
| LSBRST, SAMPLE, MIDL, VOS in integration, highest (mV) | 3.3, 0.2, 4.8, 2.3 | 2.4, 0.1, 3.7, 2.1 | 6.5, 0.2, 10.0, 3.3 |
| termination unit, set A and B, P side (V) | 0.00, 1.20 | 0.00, 1.08 | 0.00, 1.32 |
| termination unit, set A and B, N side (V) | 1.20, 0.00 | 1.08, 0.00 | 1.32, 0.00 |
| C_E with ECAL, set A and B, P side (V) | 1.20, 0.00 | 1.08, 0.00 | 1.32, 0.00 |

The bus in the drivers check moves 1.5 ns after the CLK ramp starts, 1.0 ns after its midpoint, and
a switch counts as off only when its gate is within 10 % of the rail. At ss_cold the N-side PMOS
gate of a bit turning off (LOB) reaches 90 % 12 ps after the bus starts to move. The converter's
bridges move the bus 1.5 to 2.5 ns after the clock edge, so the real margin at ss_cold is about
0.4 ns, but the check's own timing has none left there.

## Calibration on the core

`benches/calibration_core.sp` runs `adc_core` at tt with a schematic integrator and the bus as PWL
sources: four shortened calibration conversions (reset through SAMPVO and RST, one cycle with RST
alone, four integration cycles), bit 7 in the orders (A, B) and (B, A), then C_E with ECAL in both
orders. In the bit 7 cycles E alternates from high, so the loop bits cancel every second cycle. A
2.35 fF MIM capacitor (7.6 % of a unit) beside the P-side bit 7 gives the exchange a known size and
sign. `benches/calibration_sets.sp` measures the charge of the same exchanges on one array side with
its top plate held at VCM, nominal and with the same capacitor, so the expected step comes from the
same netlist.

| Reading (tt) | Value |
|---|---|
| bit 7 exchange, set deck, P side with the capacitor, nominal (LSB) | 309.7, -0.09 |
| C_E exchange, set deck (LSB) | 0.00 |
| C_E half step, set deck (LSB) | 1024.0 |
| V_o per cycle from a loop bit, core (mV) | -199.8 |
| bit 7 exchange per cycle, expected from the set deck (mV) | +30.2 |
| bit 7 exchange per cycle, core (mV) | -11.0 |
| offset per cycle, bit 7 cycles and C_E cycles (mV) | -15.6, -56.0 |
| C_E exchange per cycle, core (mV) | -0.79 |
| top plates late in phase 1, late in phase 2 (V) | 0.600, 0.586 |
| LSB nodes, P side and N side, lowest and highest (V) | 0.009 to 1.184, 0.004 to 1.200 |
| top plates floating at a rising edge, at a falling edge, peak to peak (mV) | 69, 805 |
| bottom plates, highest and lowest from the first hold cycle on (V) | 1.837, -0.597 |

The equal-value sets do not keep the top plates still. At the end of the window after a falling
edge the small bits reach their new levels within a few hundred ps, while bit 7, eight units behind
the same minimum switches as bit 4 and turned on 0.18 ns later through the LO path, follows with a
time constant of about 1.5 ns. The P-side top plate jumps to 1.31 V and takes the floating P-side bit
7 plate to 1.84 V (the N side to -0.60 V) before its switch closes. The junctions of those plates
then conduct, which is the likeliest reason that the bit 7 reading has the wrong sign. The
steady LSB node in phase 2 is 1.150 V, VCM + 0.55 V as planned, and it reaches 1.184 V when the top
plates are reset while every LSB-side plate floats in the window. When INT falls at V_o sampling,
the termination unit and C_E still reach VCM 0.2 ns before MIDL and pull the floating bits 3 to 0 to
1.59 V.

The ECAL offset of -56 mV a cycle is the same in both orders, so it cancels in the reading, but eight
cycles of it take V_o to 0.45 V, close to the 0.48 V swing. Before the summing switches close, the
floating top plates differ by 8.8 mV after the exchange (P 0.5945 V, N 0.5857 V), which accounts for
it. Its cause was not found.

## Open

The exchange at the falling edge needs plates that are never left floating next to a top plate
that jumps. Two routes were not tried: hold the old levels through the window (a latch on each bus
bit, so a plate floats only for the break-before-make gap of a SAR flip), or give the MSB bits
switches in proportion to their capacitors, which the SOA work found to raise the SAR kick past its
limit. The VCM switches of the termination unit and C_E should follow MIDL when INT falls in
calibration. The drivers check has no margin left at ss_cold between the last switch turning off
and its own bus timing.
