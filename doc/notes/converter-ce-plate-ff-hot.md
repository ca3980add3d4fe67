# C_E plates past the terminal-pair limit at ff_hot

`make soa` on the present drivers (run of 2026-12-22, ended 01:20 UTC) landed zero input through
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

## Open

The row stays unmet. The C_E handover needs its VCM switch on before the reference switch lets go,
or a break short enough that the plate cannot drift, and the gate stacks of the drivers need their
overshoot read at the transistor level. Neither was changed in this run. −0.45 FS has no reading on
the present drivers.
