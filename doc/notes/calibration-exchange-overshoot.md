# Bit-7 plates past 1.6 V during the calibration exchange

In the bit-7 calibration conversions at tt (`make calibration-steps`) the bit 7 plates left the
rails for about a nanosecond at each exchange of the sets: to 1.82 V and −0.58 V with φ1 = A and
to 1.66 V and −0.22 V with the sets exchanged. The LSB-side plates reached −0.34 V and 1.56 V. A
plate at 1.82 V is past the 1.6 V terminal-pair limit against the gate of its NMOS switch, which is
held at 0 V, and a plate at −0.58 V forward-biases the drain junction of that switch. At ff_hot the
supply adds 0.12 V more.

## Cause

In the bit-7 exchange bit 7 moves one way and bits 6 to 0 and the termination unit the other way,
with the same total capacitance, so the top plates should stay still. The plates do not move
together, though. Bits 7 to 4 have reference switches of one size (PMOS 1.4/0.3 µm, NMOS
0.15/0.13 µm), so bit 7, with eight units on one switch, settles in about 4 ns, while the LSB-side
plates settle within 1 ns. Until bit 7 catches up, the top plates carry the whole step of the other
group (up to 1.3 V apart), and the bit 7 plate, whose switch has only just turned on, follows its
top plate past the rail.

## Fix

The groups of an exchange must settle at the same rate, for example with bit 7's, bit 6's and
bit 5's reference switches scaled to their plates (8, 4 and 2 times bit 4's), or the fast group must
wait until the slow one is on. Scaled switches raise the SAR kick, so the drivers now do the second.
In calibration the bus latches of bits 6 to 4 open about 0.8 ns after those of bit 7 (tt). With
every plate driven through the exchange (the latches hold the old levels through the clock edge),
one bit 7 conversion of the core deck at tt reached 1.77 V and -0.40 V on the bit 7 plates with one
latch gate for all bits, and -0.23 V to 1.48 V over every plate with the later gate for bits 6 to 4.
The ff_hot terminal-pair run with one bit-7 calibration conversion was not made.
