# Coarse SAR errors under mismatch

`make mismatch` converts the three test inputs at tt under four fixed mismatch seeds with design
weights. Its run of 2026-12-20 at 13:01 UTC, on the mirrored integrator and the three-tap drivers,
found the loop out of its range on seed 4. The zero input came out of the coarse SAR as 111 (0x6F)
instead of 127. The residue of 16 coarse LSB then drove V_o to 0.59 V after the first integration
cycle and to 1.17 V from the third on, every loop bit was +1, and the code read 29830. The same seed
read coarse 244 for 242 at +0.45 FS and 11 for 12 at -0.45 FS.

## Cause

We reran seed 4's zero input through the coarse SAR with the comparator's nodes saved. The top-plate
difference was right at every trial (+121 mV at 0x70, for example, with 7.86 mV a coarse LSB), and the
comparator decided each trial the right way 3 ns after CKSAR rose. The error came later. At the rising
clock edge on which the sequencer takes the decision, 473 ns after the bit-4 decision, the comparator
output fell from 1.2 V to 0.1 V in one time step of 0.16 ns while the comparator was in reset
(both latch nodes at 1.2 V within 3 mV). The sequencer read a 0 and dropped bit 4. The same false
fall came at two more edges of the coarse SAR, both as CKSAR rose, and there the decision that
followed overwrote it. Only a false fall at the sampling edge changes a bit.

The output stage is a pair of cross-coupled minimum gates holding the decision, and its two nodes had
only device capacitance (well under 1 fF). Nothing in the circuit drives them at that edge. With
reltol 1e-4 the same deck stopped with 'timestep too small' at exactly that time point (5.37109 us),
and with the comparator's devices at their nominal values (mm_ok = 0) it made no false fall. We read
this as the solver settling a bistable pair of near-zero capacitance in its other state, which the
mismatch of the minimum devices made easier at this seed.

## Fix

Each comparator output now carries 2 fF to VSS (XCW5 and XCW6), the wire to the sequencer's input
and the input itself, which the schematic had left out. A copy of the same deck at reltol 1e-4 then ran
through the coarse SAR with no false edge and decided 0x7F. At reltol 1e-3 a copy run to 5.45 us
showed no false edge either, and the whole conversion in `make mismatch` below read coarse 127. At
the last trial of the 1e-4 run the top-plate
difference is +3.55 mV (+0.45 coarse LSB), and at the 0x80 trial -4.0 mV, so the residue is centred.
comparator_decide (5.35 ns), comparator_noise (150 uV) and sar_kick (0.778 mV) at tt did not move.

`make mismatch` on the fixed comparator (run of 14:37 UTC) kept the draws of the earlier run, since
the wire capacitors draw no random numbers, so seed 4 is the same sample:

| Seed | Codes (-0.45, 0, +0.45 FS) | Coarse error (coarse LSB) | Zero error (LSB) | Peak V_o (V) |
|---|---|---|---|---|
| 1 | 3234, 32743, 62226 | 0 | 13 | 0.217 |
| 2 | 3273, 32774, 62265 | 1 | 5 | 0.226 |
| 3 | 3297, 32792, 62272 | 0 | 7.5 | 0.203 |
| 4 | 3307, 32791, 62287 | 1 | 6 | 0.213 |

The -1 coarse LSB on seeds 2 and 4 is at -0.45 FS, whose ideal coarse position (11.8) lies 0.3 coarse
LSB from the threshold between 11 and 12.
