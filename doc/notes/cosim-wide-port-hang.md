# d_cosim hangs on an output port wider than 32 bits

The calibration bus took the sequencer's d_cosim output vector from 31 to 34 bits. Every transistor
conversion then ran four to five times slower than before, and a deck with nothing but the
sequencer, its bridges and a clock never reached 3 µs of simulated time. With 32 output bits the
same deck finished in seconds, with 33 it hung again, so the limit sits in d_cosim's Icarus shim,
not in the circuit.

Fix: the wrapper gives the outputs two ports, the bus with READY and CAL_BUSY (18 bits) and DATA
(16 bits). The deck's node list runs across both ports in order, most significant bit first, and a
digital-only deck read back every bus signal at its expected level.
