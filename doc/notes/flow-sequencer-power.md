# Sequencer power is four times its allowance

The power budget (Pyras architecture, section Budgets) gives the sequencer 10 µW. The routed
sequencer draws about 43 µW at the typical corner, with the switching of a gate-level simulation of
eight conversions (see Sequencer layout in the README). Almost all of it is clock power.

| Part | µW |
|---|---|
| flip-flops (486), nearly all internal power of their clock pins | 27.1 |
| clock tree, buffers and the inverters of the falling-edge flops | 12.2 |
| logic | 3.8 |
| total, of which 1.0 is leakage | 43.2 |

The first routed design drew 59 µW, because the clock tree synthesis picked sg13g2_buf_16 for all
137 of its buffers, and that tree alone drew 28 µW. A fanout of 8 at 1.024 MHz needs no such drive,
so the tree is now built of sg13g2_buf_2 and sg13g2_buf_4 (`CTS_BUF_LIST`). Its latency at the slow
corner grew from 0.85 to 1.13 ns, which took the setup slack of the bus outputs against their 3 ns
from 1.12 to 0.79 ns.

What is left is in the flip-flops. Each one costs about 54 fJ a cycle at 1.2 V whether its data
moves or not, and 397 of the 486 hold calibration state: the calibrated and the live weights, the
weight base and the exchanged sum. They change only during a calibration or once at its end, yet
the synthesised enables are multiplexers in front of flops that see every clock edge. Gating their
clock during conversions (the kit has a clock gate, sg13g2_lgcp_1, which the platform lists as
don't-use) would remove most of the 27 µW. That is a change to the RTL and has not been made.

With the 11.7 µW of the transistor blocks in the results table, the converter would draw about
55 µW, within the 80 µW of the specification, but over the 49 µW total of the power budget.
