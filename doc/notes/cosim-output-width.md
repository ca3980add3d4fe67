# Conversions hung in d_cosim with a 34-bit output port

With the calibration bus the sequencer's d_cosim wrapper gained T, CAL and ECAL, and its output port
grew from 31 to 34 bits. From then on every transistor conversion hung at the start of the
transient: ngspice spun in the Icarus shim's `step()` with no system call, while the Icarus thread
waited on its condition variable. A 3 µs run of the plain conversion deck was still at that point
after ten minutes.

A small deck isolates it. A module whose output port is 32 bits wide runs through a 200 ns transient,
and the same module with 33 bits hangs. A module with two output ports of 18 and 16 bits runs, and
d_cosim fills them in declaration order, each most significant bit first, so the deck's node list
stays as it is.

Fix: both wrappers put the controls with READY and CAL_BUSY on an 18-bit port and DATA on a 16-bit
one (`benches/sequencer_cosim.sv`, and `benches/calibration_cosim.sv`, where the second port carries
the sequencer's reading). A 4 µs calibration conversion then ran in 87 s and showed the expected bus
in cycles 1 to 3, and a deck with only the sequencer and its bridges read every bus signal at its
expected level.
