# Terminal pairs past 1.6 V at ff_hot

`make soa` converts -0.45 FS once at ff_hot with the kit's SOA warnings on (SWSOA = 1) and saves every
node. The kit warns on every Newton iterate (over half a million per run), so `benches/soa.py` reads
every MOS terminal pair of the expanded netlist at the accepted time points instead
(`benches/terminal_voltages.py`). No pair may pass 1.6 V.

The first run of this check found 1539 accepted points past 1.6 V on 14 devices, worst 1.637 V. They
had two causes, a stack node in the drivers' bit gates and the top-plate reset of the arrays. With
both fixed, the same run reads no point past 1.6 V and a worst pair of 1.573 V.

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

## Results

`make soa` at ff_hot:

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

## What we tried

For the ELOB gate we tried two other forms first, in the drivers check with E held high. Swapping INT
and PH2 in the NAND3B lifted its upper stack node to 1.598 V, and a NAND2B of E and TLO left 1.535 V
across its output NMOS and two more gates in the E path. For the top-plate reset we also ran four
times the old width in a short deck of the core around input sampling, which gave 1.47 V against
1.55 V for twice the width and 1.63 V for the old one. We kept twice the width because the injected
charge grows with it.

## Open points

`make soa` converts once after reset, and that conversion samples in a single PH1. From the second
conversion on, the input is sampled over two cycles. The phase 2 between them puts the previous fine
code on the freshly sampled plates, which takes TOPN down to about 0.13 V at -0.45 FS. At the next PH1
the reset snaps TOPN back by 0.44 V within 0.2 ns while the MSB plates float, and the N-side plates of
bits 6 to 4 reach 1.80 V. We saw this in a scratch run of the conversion deck continued into the
second conversion (final netlists, ff_hot, gear at 7 ns): 137 accepted points past 1.6 V on 8 devices,
all in that one sampling cycle, against none in the first conversion. The same run on the old netlists
gave 1.806 V and 138 array points in that cycle, so the wider reset leaves this event about as it was.
This is the snap described in the note on SAR comparator kickback on the array (Open points), and its
fix is the one given there, a top-plate reset that starts while the DAC still drives the plates. That
needs another tap on the delay line and was not tried. The soa bench should then convert twice.

A short deck of the core also shows the SAR step at the end of sampling from a previous fine code of
0x7F to 0x80 taking the N-side bit 7 plate to 1.79 V at -0.45 FS, before and after these fixes. The
bit 7 plate moves to VREFN through a 0.15 um NMOS for 8 C_u, while the large PMOS of bits 6 to 4 lift
the floating TOP. Fine codes near 127 are common, so this needs a run of its own.
