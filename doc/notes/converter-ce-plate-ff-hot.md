# C_E plates past the terminal-pair limit at ff_hot

`make soa` on the drivers before the fix below (commit 85927f4, run of 2026-12-22, ended 01:20 UTC), landed zero input through
the second conversion and the bit-7 calibration conversion at ff_hot. Its −0.45 FS conversion was
still in its fourth run when the bench's two-hour budget ran out, because the machine carried four
other long runs beside it, so the target wrote no figure. The terminal pairs of the two landed runs
were read afterwards from their saved waveforms with the bench's own reader
(`benches/terminal_voltages.py`, the same call that `benches/soa.py` makes). A second `make soa`,
started at 01:26 UTC for −0.45 FS, was stopped by hand after 11 minutes: its deck, which saves every
node, ran at about 29 s of a core per microsecond, so the four runs that −0.45 FS needs in all
(stops at 15.63, 39.07 and 40.05 µs, then two whole conversions) would have taken about 100 minutes.

| Run | MOS devices | Accepted points | Devices past 1.6 V | Points past 1.6 V | Worst pair |
|---|---|---|---|---|---|
| zero input, two conversions | 779 | 58,703 | 9 | 1,313 | 1.727 V, Vgs of the N-side C_E plate's VCM switch (XMMEN) |
| bit-7 calibration conversion | 779 | 36,241 | 18 | 729 | 1.688 V, Vds of a PMOS in the drivers' E gate (XEDR) |

## Zero input

The N-side C_E plate goes to 1.72 V and the P-side one to −0.34 V at 32 of the rising clock edges in
the integration cycles of the two conversions, each time for about 0.1 ns past the limits. At the edge at 18.5 periods:

| Time after the rising edge (ns) | N-side C_E plate (V) | P-side C_E plate (V) | MIDE (V) |
|---|---|---|---|
| 2.9 | 1.322 | −0.001 | 0.000 |
| 4.9 | 1.440 | −0.108 | 0.000 |
| 6.8 | 1.514 | −0.190 | 0.000 |
| 8.4 | 1.616 (1.720 at the peak) | −0.295 | 1.237 |
| 9.8 | 0.673 | 0.660 | 1.320 |

The plates leave their references about 4 ns after the edge and drift apart, away from VCM, for
3.5 ns while neither the reference switches nor the VCM switches hold them, and take a further step
apart as the VCM switches turn on, before VCM pulls both in within 1.5 ns. The zero-input
conversion at the ff_hot_low crossing (1.08 V) showed the same handover at 1.42 V across a terminal
pair, inside the limit; at ff_hot the supply is 1.32 V. The C_E plate is the smallest plate that
the drivers hand from a reference to VCM on a rising edge, so the charge of its switches is the
likely mover; the switches' gates were not saved, so this run does not show it.

## Bit-7 calibration conversion

The worst pairs are inside kit cells of the drivers: 1.688 V on a series PMOS of the E gate's NOR3
and 1.641 V between drain and gate of the bus gates of bits 6 to 4 (NAND3, 53 points each), so
stack nodes of those cells overshoot the rails while their inputs switch.

## Fix

In a conversion's integration, PH2 ends the E drive right after a rising clock edge, and the VCM
switches of C_E and the termination unit closed only at the late tap. The top-plate reset closes at
the early tap in the same phase and moves the top plates, which most likely carried the floating
C_E plates with them (the top plates' own waveforms were not read at those edges). The
gate that opens those VCM switches (XVCMPH) is now a NAND3 of TOPRSTB, INT and the late phase, so
the switches close with the top-plate reset and stay closed through the late phase. Calibration is
unchanged, because MIDT there is held off by CAL and INT, and C_E reaches VCM only through the
calibration phase.

The first order of the NAND3's inputs put TOPRSTB next to VSS and INT next to the output. Outside
integration its two lower stack nodes then floated as TOPRSTB and the late phase opened, and each
opening pushed them 0.3 V below VSS (1.620 V drain to source on the INT device, 7 points). With
TOPRSTB next to the output and the late phase next to VSS, the middle node rose to 1.586 V instead,
pumped up by the late-phase device turning on while both of its sides floated. INT now sits in the
middle. Outside integration the middle device is off and each switching device has a driven node on
one side, and in integration the last switch to open is the one at VSS.

A 20 µs cut of the zero-input conversion at ff_hot (sampling, the coarse SAR and ten integration
cycles) was run on commits ea21ef7 and c3ed843 with the settings of the soa bench's zero input
(SOA warnings on, every node saved) and a 20 µs stop, from a scratch script that calls
`run_conversions` and `terminal_voltages.terminal_pairs` and was not kept. It gives:

| Figure at ff_hot, first 20 µs of zero input | Before | After |
|---|---|---|
| N-side C_E plate (V) | −0.004 to 1.720 | −0.004 to 1.334 |
| P-side C_E plate (V) | −0.337 to 1.324 | −0.024 to 1.324 |
| Devices past 1.6 V | 5 (worst 1.727 V, XMMEN) | none (worst 1.514 V, a stack of the MID5 gate) |
| XVCMPH stack nodes (V) | | −0.119 to 1.185 |

The same cut after the change at tt puts the C_E plates within −0.021 and 1.212 V (worst pair
1.426 V, a stack of the E gate), and at ss_cold within −0.016 and 1.090 V (worst pair 1.321 V).

The whole `make soa` run on commit c3ed843 (2026-12-22, 15:35 to 17:08 UTC, its record since replaced by the next run's) landed all three conversions.
Over both conversions of zero input and of −0.45 FS the C_E plates stay within −0.024 and 1.334 V.

| Run | Devices past 1.6 V | Points past 1.6 V | Worst pair |
|---|---|---|---|
| zero input, two conversions | 4 (before 9) | 18 (before 1,313) | 1.683 V, the E gate's output-side PMOS |
| −0.45 FS, two conversions | 4 (no reading before) | 117 | 1.683 V, the same device |
| bit-7 calibration conversion | 18 (before 18) | 707 (before 729) | 1.687 V, the same device |

With the E gate's new order below, `make soa` on commit f8a3c53 (`doc/results/soa.md`) reads

| Run | Devices past 1.6 V | Points past 1.6 V | Worst pair |
|---|---|---|---|
| zero input, two conversions | 3 | 6 | 1.601 V, the N-side plate of bit 7 |
| −0.45 FS, two conversions | 3 | 102 | 1.603 V, the N-side plate of bit 1 |
| bit-7 calibration conversion | 17 | 714 | 1.642 V, a PMOS of the bus gates of bits 6 to 4 |

`benches/drivers_check.sp` after the change:

| Figure | tt | ss_cold | ff_hot (before) | ff_hot |
|---|---|---|---|---|
| reset lead (ns) | 2.976 | 4.061 | 2.359 | 2.320 |
| smallest break-before-make margin (ns) | 0.575 | 0.984 | 0.400 | 0.358 |
| termination unit, VCM switch against its reference switch (ns) | 4.211 | 5.961 | 6.637 | 3.564 |
| calibration, reset margin at a rising edge (ns) | 2.869 | 3.906 | 2.268 | 2.221 |

TOPRSTB carries one more gate, so TOPRST rises about 40 ps later at ff_hot, and the calibration
margins move by as much. The C_E and termination switches now meet VCM 3.6 ns after their reference
switches open at ff_hot, against 6.6 ns before.

## The E gate's stack at the end of integration

`make soa` on commit c3ed843 found the worst pair of −0.45 FS inside the E gate (XEDR, the kit's
NOR3), 1.683 V drain to source on its output-side PMOS for 14 points, at 40.53 µs, the rising edge
where INT falls. The bit-7 calibration conversion reads 1.687 V on the same device at the same
edge. The PMOS stack of XEDR runs from held INT's inverse at VDDD through MIDE to the select at the
output. At that edge the select has already turned its PMOS off with PH2, then held INT's inverse
and MIDE rise 0.1 ns apart and turn off the two devices above it. Both stack nodes float at VDDD as
they do, and the channel charge of MIDE's device, the last to turn off, lands on them and lifts
them to 1.69 V while the output falls to VSS. The cut of zero input above ended before that edge.

The order that holds them is MIDE at VDDD, held INT in the middle and the select at the
output, so that the last device to turn off puts half of its charge into VDDD and a single stack
node takes the rest. We tried it on a copy of commit e5a116b with the same scratch cut, run to
42 µs so that it passes the INT fall. Both stack nodes of XEDR stayed within 0.000 and 1.498 V and
its output-side pair within 1.466 V, and `benches/drivers_check.sp` at ff_hot kept every margin of
the table above. The order is now in the drivers (commit f8a3c53), and the drivers check on it
reads the margins of the table above at tt, ss_cold and ff_hot to within 6 ps.

## Open

The bit-7 calibration conversion's overshoots in the bus gates of bits 6 to 4, their bus latches
and the C_E plate in calibration (1.633 V) are not mended. The N-side plates of bit 7 in zero input
(1.601 V) and of bit 1 in −0.45 FS (1.603 V) pass the limit by a few millivolts and were not read
further.

What was read of the waveforms: the extremes of the C_E and termination plates, the stack nodes of
XVCMPH and XEDR with their inputs around the edges above, and every MOS terminal pair. The codes,
the coarse and fine results and the peak V_o of the conversions are those that the benches print.
The settled top plates at each sampling instant and the comparators' inputs at each decision were
not read again for these changes.
