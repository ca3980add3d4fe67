# Terminal pairs past 1.6 V at ff_hot

`make soa` converts -0.45 FS at ff_hot from reset through the second conversion's fine code, with the
kit's SOA warnings on (SWSOA = 1), and saves every node. The kit warns on every Newton iterate (over
half a million per run), so `benches/soa.py` reads every MOS terminal pair of the expanded netlist at
the accepted time points instead (`benches/terminal_voltages.py`). No pair may pass 1.6 V.

The first run of this check found 1539 accepted points past 1.6 V on 14 devices, worst 1.637 V. They
had two causes, a stack node in the drivers' bit gates and the top-plate reset of the arrays. With
both fixed, the first conversion reads no point past 1.6 V and a worst pair of 1.573 V. The second
conversion brought a third cause, the top-plate reset at its input sampling, which is now fixed by the
order in which a sampling phase starts.

## Drivers

Each bit has HIBk = NAND3(LOBk, Dk, MID5) for the side on VREFN and LOk = NOR3(MID5B, Dk, HIk) for the
side on VREFP. The kit's NAND3 stacks its NMOS from input A at the output down to input C at VSS, and
its NOR3 stacks the PMOS from A at VDDD down to C at the output.

Before the fix, Dk was on A and MID5 on B. With Dk low and the bit on its reference (LOBk low), the
node between the first and second NMOS was cut off from both the output and VSS. MID5 falls at the
start of every sampling phase, and its channel charge pushed that node down to -0.318 V while HIBk sat
at 1.316 V, 1.634 V across the output NMOS. At -0.45 FS six of the eight bits are low, so this came
back in each of the 32 integration cycles, about 250 accepted points on most of those gates.

MID5 is now on the NMOS at VSS and MID5B on the PMOS at VDDD, so each moves only the node next to the
rail. LOBk goes on the NMOS at the output. When it falls with Dk already low, the node below it has
just been charged from the high output, and it never went more than 8 mV below VSS. Dk itself never
moves while MID5 is low, because the DAC window opens a few nanoseconds after the rising clock edge,
after the sequencer has moved its bits, and closes with PH1. The NOR3 gets the mirror order. Its worst
pair was 1.43 V before, across the output PMOS, after MID5B rising had lifted the node above it 0.10 V
over VDDD.

The same check on the other stacked gates found one more. ELOB was a NAND3B(E, INT, PH2), whose
inverted input drives the output NMOS. At the end of integration with the last loop bit high, E holds
that NMOS off while PH2 and then INT fall below it, and the two edges added up to -0.27 V on both
stack nodes (1.585 V across the output NMOS at +0.45 FS). ELOB is now a NAND3 in the order of EHIB,
INT at the output and PH2 at VSS, with E inverted by its own inverter. The other stacked gates keep
every pair below 1.52 V.

| Figure at ff_hot | Before | After |
|---|---|---|
| lowest HIB stack node, `make soa` (mV) | -318 | -124 |
| worst pair of a HIB gate, drivers check (V) | 1.642 | 1.354 |
| worst pair of a LO gate, drivers check (V) | 1.426 | 1.350 |
| worst pair of ELOB, drivers check with E held high (V) | 1.585 | 1.406 |

## Array

The arrays failed at the first input sampling after reset (0.495 us). During the preceding phase 2 the
DAC holds 0x80, so on the N side the bit 7 plate sits on VREFN and the plates of bits 6 to 4 on VREFP.
When the DAC window opens, the large reference PMOS of bits 6 to 4 turn off and their gate charge
leaves those plates at 1.44 V. The input is at 1.254 V on that side, so the plates are above it, and
their input switches conduct only once VG passes VINN + Vt, about half a nanosecond into PH1. The bit
7 plate lies below the input and starts to charge through its switch as soon as VG passes Vt. Its
charge flows through TOPN into the top-plate reset, which lifted TOPN from 0.693 to 0.937 V, and the
plates of bits 6 to 4, still floating, followed it to 1.613 to 1.621 V.

The float cannot end earlier while the input switch is an NMOS alone, so the fix holds TOP instead.
The top-plate reset is now twice as wide (NMOS 4 um, PMOS 2 um), and TOPN rises only to 0.827 V in the
same event. The LSB node reset keeps its size. The wider reset injects about twice the charge when it
opens, but the step lands on both top plates alike.

| Figure at ff_hot, `make soa` | Drivers fixed only | Both fixed |
|---|---|---|
| TOPN peak at the first sampling (V) | 0.937 | 0.827 |
| highest N-side bit 4 plate (V) | 1.621 | 1.545 |
| highest N-side bit 5 and 6 plates (V) | 1.614, 1.613 | 1.524, 1.515 |
| top-plate step when the reset opens, each side in common mode (mV) | 2.2 | 4.6 |

The last row comes from a short deck of the core around input sampling.

## Second conversion

From the second conversion on, the sequencer samples the input in cycles 0 and 1, and in phase 2 of
cycle 0 the DAC puts the SAR register on the plates that have just taken the input. The register still
holds the previous fine code. At -0.45 FS the first conversion ends on fine code 139 (0x8B), which
puts the N-side bit 7 plate on VREFN and the plates of bits 6 to 4 on VREFP, so TOPN falls to about
0.1 V. In the old timing the DAC window opened on the early tap, 2 ns before PH1 at ff_hot, and the
top-plate reset closed only with PH1, together with the input switches. The reset pulled TOPN back up
by 0.44 V within 0.2 ns while the plates of bits 6 to 4 floated at VREFP, and they followed it to
1.80 V. A run of the conversion deck continued into the second conversion showed 137 accepted points
past 1.6 V on 8 devices, all in that cycle.

A sampling phase now starts in three steps, on three taps of the delay line. The top-plate reset
closes on the early tap while the DAC still drives every plate, the DAC window opens on the middle
tap, and the input, V_o and LSB-side VCM switches close on a new late tap, 14 um of rppd after the
middle one. TOP is back at VCM before any plate floats, and the plates float only while the reset
holds TOP. C_E and the termination unit return to VCM on the late tap as well (MIDX), together with
the LSB bits. With MIDX still on PH1, C_E moved while the LSB bits floated and took the N-side plates
of bits 3 to 0 to 1.558 V in the array bench. Phase 1 ends as before, the reset on the early tap and
the rest on the middle tap, and the DAC window now closes only when both PH1 and the late phase have
fallen.

The reset spans CLK high delayed by the early tap. PH2 starts on the capacitor node after CLK falls
and ends as CLK rises, so the reset never overlaps phase 2, in which the top plates sit on the summing
nodes (integration) or on the SAR comparator while it decides. SUM opens 3.4 ns before the reset
closes at ff_hot and closes 8.4 ns after it opens. Like MID5, the reset takes SAMP, which the
sequencer moves 1 to 2 ns after CLK rises, ahead of the early tap. When sampling ends, TOPRST stays
below 1 mV in the drivers check at every corner.

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset lead, TOPRST against the first bit switch opening | 2.95 | 4.03 | 2.30 |
| DAC window against SAMPLE closing, start of phase 1 | 1.36 | 1.11 | 1.29 |

A short deck of the core reproduces the event at ff_hot: an idle cycle and two input-sampling cycles
with the previous fine code on the DAC, then the first two SAR steps, -0.45 FS, schematic integrator.

| Figure at ff_hot, short deck | Before | After |
|---|---|---|
| worst pair in the second input-sampling cycle, previous fine code 0x8B (V) | 1.650 | 1.540 |
| same, previous fine code 0x7F (V) | 1.656 | 1.532 |
| points past 1.6 V in that cycle, 0x8B and 0x7F | 60, 24 | 0, 0 |

The array bench (`benches/array_soa.sp`) reads 1.490 V before and 1.472 V after for the worst
reference switch pair, and 1.475 V and 1.472 V for the worst input switch pair.

## Results

`make soa` at ff_hot, first conversion only, before and after the fixes of the drivers and the array:

| Figure | Before | After |
|---|---|---|
| accepted points past 1.6 V | 1539 on 14 devices | 0 |
| worst terminal pair (V) | 1.637, Vds of the XHIB3 output NMOS | 1.573, Vds of the N-side bit 1 reference NMOS |
| code at -0.45 FS | 3281 | 3282 |

The worst pair left is on the LSB side. The N-side bit 1 plate rises 0.25 V above VDD at 10.26 us,
when integration starts.

The drivers check (`benches/drivers_check.sp`), before and after:

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| PH1E lead | 2.686, 2.661 | 3.494, 3.449 | 2.166, 2.142 |
| smallest break-before-make margin | 0.027, 0.024 | 0.050, 0.050 | 0.014, 0.014 |
| SAR flip margin | 0.063, 0.071 | 0.123, 0.124 | 0.030, 0.038 |

The phase gaps moved by 4 ps at most. The smallest break-before-make margin is MID5 against VOS at the
end of PH1, where the fifth unit's VCM switch closes as its V_o switch opens. Since the DAC window
ends with PH1, that margin and those of the DAC against SAMPLE and MIDL at the same edge come from
gate delays alone. The fixes did not move the MID5 one, and moved the other two by 13 ps at most.

Other runs at ff_hot:

| Run | Before | After |
|---|---|---|
| `benches/array_soa.sp`, points past 1.6 V | 285 (the HIB gates) | 0 |
| same, worst reference and input switch pairs (V) | 1.497, 1.481 | 1.490, 1.475 |
| `benches/cdac_check.sp`, bit 3 against bit 7 (%) | 0.069 | 0.068 |
| `make convert`, codes at -0.45, 0, +0.45 FS | 3281, 32776, 62266 | 3282, 32777, 62268 |
| `make convert`, coarse error (coarse LSB) | 0 | 0 |
| sar_kick, kick_diff_mv at ff_hot and tt | 0.792, 0.79 | 0.779, 0.778 |

The decks ran in ngspice on one thread in a scratch folder with the corner's models. The drivers check
also ran at tt and ss_cold. comparator_decide (4.59 ns at ff_hot, 5.26 ns at tt) does not contain the
changed cells. The +0.45 FS conversion, which `make soa` does not run, read no point past 1.6 V either
(worst 1.581 V, the N-side bit 3 VCM switch as V_o sampling starts).

The phase start was checked with these runs, before and after:

| Run | Before | After |
|---|---|---|
| `make soa` through the second conversion, points past 1.6 V | 137 on 8 devices | 0 |
| same, worst terminal pair (V) | 1.80, N-side plates of bits 6 to 4 | 1.545, Vgs of the N-side bit 4 reference NMOS |
| drivers check, PH1E lead at tt, ss_cold, ff_hot (ns) | 2.661, 3.449, 2.142 | 2.303, 3.059, 1.859 |
| same, smallest break-before-make margin (ns) | 0.024, 0.050, 0.014 | 0.460, 0.778, 0.293 |
| same, SAR flip margin (ns) | 0.071, 0.124, 0.038 | 0.071, 0.124, 0.038 |
| same, phase gaps PH2 to PH1 and PH1 to PH2 at ff_hot (ns) | 5.47, 6.10 | 5.57, 6.20 |
| `benches/cdac_check.sp`, bit 3 against bit 7 at ff_hot (%) | 0.068 | 0.068 |
| sar_kick, kick_diff_mv at ff_hot | 0.779 | 0.779 |
| `make convert` at ff_hot, codes at -0.45, 0, +0.45 FS | 3267, 32761, 62254 | 3267, 32761, 62253 |
| same at ss_cold | 3258, not run, 62275 | 3269, 32761, 62260 |
| coarse error at ff_hot and ss_cold (coarse LSB) | | 0, 0 |
| zero error at ff_hot and ss_cold (LSB) | | 1, 3.5 |
| peak settled V_o at ff_hot and ss_cold (V) | | 0.222, 0.185 |

`make soa` needed its third solver setting (Gear at 7 ns, 1561 s). A copy of its deck run by hand with
Gear at 10 ns gave the same figures. Its code is 3267 (coarse 12, fine 129). In the second conversion
TOPN no longer goes below 0.14 V, and the highest N-side plates, 1.545 V on bit 4 and 1.544 V on bit 6, come when the DAC window opens
at the start of each sampling cycle and the reference PMOS push their plates up with their gate
charge.

The PH1E lead is 0.3 to 0.4 ns shorter because SAMPLE now falls with the late phase, whose inverter
drives only three gates, instead of PH1, which also drives the integrator. It stays above 1.8 ns.
The smallest break-before-make margin is still MID5 against VOS at the end of PH1, but the DAC now
waits for the late phase there, so it grew about twenty-fold.

The codes before come from single conversions on the old drivers in a scratch folder, with the other
netlists of the same run. The ff_hot codes of 3282, 32777 and 62268 in the table above were taken
before the integrator's summing-node wiring was redrawn. At ff_hot the new timing moves no code by
more than 1 LSB. At ss_cold the fine codes at -0.45 and +0.45 FS moved by +7 and -10 (11 and 15 LSB),
while the settled V_o of every integration cycle moved by less than 0.2 mV, so the change lies in the
V_o sampling or the fine step. The new codes lie closer to the ideal ones (3276.8 and 62259.2), and the
cause was not found.

## What we tried

For the ELOB gate we tried two other forms first, in the drivers check with E held high. Swapping INT
and PH2 in the NAND3B lifted its upper stack node to 1.598 V, and a NAND2B of E and TLO left 1.535 V
across its output NMOS and two more gates in the E path. For the top-plate reset we also ran four
times the old width in a short deck of the core around input sampling, which gave 1.47 V against
1.55 V for twice the width and 1.63 V for the old one. We kept twice the width because the injected
charge grows with it.

For the phase start, the late tap first sat 6.5 um after the middle tap, about 0.8 ns. At ss_cold the
bit switches take about 1 ns from PH1 to open, so SAMPLE closed 0.26 ns before the DAC had let go of
the plates, and VOS did the same against MID5. With 14 um the gap is 1.1 to 1.4 ns. The second form
left MIDX on PH1, which moved C_E while the LSB bits floated (1.558 V on the N-side bit 3 plate in the
array bench), so MIDX now takes the late phase.

For the SAR register's return to 0x80 (Open points) we tried three changes in the short deck with a
previous fine code of 0x7F at ff_hot, and kept none:

| Change | N-side bit 7 plate (V) | sar_kick at ff_hot (mV) |
|---|---|---|
| none | 1.786 | 0.779 |
| bit 7's reference switches twice as wide (NMOS 0.3 um, PMOS 2.8 um) | 1.724 | |
| same, four times as wide | 1.771 | |
| LOB7 from an inv_4 and HI7 from an inv_2 | 1.812 | |
| reference switches in proportion to each bit's capacitance | 1.464 | 1.31 |

In the last row bits 6, 5 and 4 have NMOS of 0.15 um by 0.26, 0.52 and 1.04 um and PMOS of 0.7, 0.35
and 0.175 um by 0.3 um, so all MSB plates share bit 7's time constant. It also held the V_o deck below
(1.547 V), but the slower switches hold the plates less while the comparator pulls on TOP, and at
ff_hot the narrow PMOS are stronger than the long NMOS (0.74 to 0.88 of their resistance), so the
kick grew past its 1 mV.

The `make soa` runs on this timing stopped with 'timestep too small' as the converter benches do (see
the note on solver stops). The first one stopped at its first three settings, and copies of its deck
with the last two stopped at 34.2 us. Three of the four stops we could place came 9 to 12 ns after CLK
fell. In the NAND that forms the late phase, mid_bar first drove the NMOS at the output and
late_bar the one at VSS, so when late_bar fell after CLK the node between them floated at VSS and was
pushed below it, as the MID5 stack node had been. late_bar now drives the NMOS at the output, as in
the bit gates, and a copy of the deck that had stopped at 12.7 us with Gear at 10 ns then ran through.
The next `make soa` still stopped, at 44.0 us, 25 ns after CLK fell while the SAR comparator decided,
so these stops have more than one cause.

## Open points

The sequencer returns the SAR register to 0x80 at the clock edge that ends input sampling (cycle 2)
and at the one that starts the second V_o sampling cycle (cycle 43), both onto a floating TOP. When the
register held 0x70 to 0x7F, bit 7 moves one way and bits 6 to 4 the other. On the N side the plates of
bits 6 to 4 rise through their large PMOS with time constants of 0.1 to 0.4 ns, about 0.1 ns before
bit 7's NMOS turns on, because that NMOS waits for two gates that each drive a large PMOS gate (LOB7
and HIB7). TOPN rises by about 0.6 V and the bit 7 plate, still floating, follows it. In short decks
at ff_hot this gives 1.786 V after a fine code of 0x7F (48 accepted points past 1.6 V on 3 devices)
and 1.779 V after a coarse code of 0x7F at zero input (75 points on 5 devices). `make soa` does not
reach this state, because its conversions end on coarse code 12 and fine code 139, but the zero input
of `make convert` at ff_hot has coarse code 127 and so passes through it in cycle 43.

A fix needs the bits of one step to turn on within a small part of their time constants, with a
comparator kick that still cancels, or a sequencer that never makes this step on a floating TOP.
