# Transient step of the converter benches

A 3 us run of the drivers alone took 102 s with `tran 0.1n 3u` and 3.5 s with `tran 1n 3u 0 50n`.
ngspice limits the step to TSTEP when no TMAX is given, so a small print step forced a point every
0.1 ns through the quiet half cycles. The converter benches now give TSTEP = 1 ns and TMAX = 10 ns.

Most of the remaining points sit within 15 ns of each clock edge, where the phase taps, the gating
and the comparators switch in sequence. With `reltol=1e-4` a 12 us stretch of a conversion took
136 s and with `reltol=1e-3` 72 s. Codes of the same inputs differed by 1 and 4 LSB between the two,
far inside the converter rows, so the converter benches use `reltol=1e-3`.

The operating point cannot be found, because the top plates, the LSB nodes and the summing nodes
see only capacitors and open switches. The benches start from zero (`uic`) and ramp every source up
in 50 ns, while the sequencer holds the integrator in reset.

With Gear and a 10 ns step limit, the +0.45 FS conversion stopped with 'timestep too small' at
48.84 us, in a quiet stretch of the fine SAR with no node near a rail. Changing gmin or itl4 gave the
same stop at the same time, a 7 ns limit stopped it at 13.19 us, and both a 13 ns limit and the
trapezoidal method finished with the same code (62257). Trapezoidal runs were also 10 to 15 % faster.
The benches therefore start with trapezoidal integration and a 10 ns limit. A conversion that stops
is run again with Gear at 13 ns and at 7 ns, then with trapezoidal integration at 13 ns and at 7 ns,
and one that stops with all five settings gives no figure. Nearly every stop falls 8 to 15 ns after
a falling clock edge, where PH2 rises and the summing-node, loop and termination switches close
together, or the SAR comparator starts to evaluate. The cause inside ngspice was not found.
