# Zero input at ff, 1.08 V, 85 C

The crossed-corner run converts zero input alone at ff_hot_low, the crossing where the OTA keeps
least gain over its swing (see the note on the OTA gain over the swing at ff, 1.08 V, 85 C). Both
runs of `make crossed-corners` stopped first with 'timestep too small' at 39.56 µs, 7 ns after the
clock rose in cycle 40 (Gear, 13 ns step limit), as the note on solver stops describes for the
locked corners, and ran through on the next solver setting of their ladder:

| Run | Solver that ran through | Code | Coarse, loop sum, fine | Unquantized | Peak settled V_o |
|---|---|---|---|---|---|
| first | trapezoidal, 10 ns, reltol 1e-3 | 32762 | 127, 0, 123 | 32762.69 | 0.176 V |
| second (the record) | Gear, 13 ns, reltol 1e-4 | 32764 | 127, 0, 124 | 32762.82 | 0.176 V |

The two codes differ by one fine step because the fine bit 2 trial is a tie (below).

We read a copy of the first run's deck that saved the top plates, LSB nodes, three bottom plates a
side, the summing nodes and the comparator clocks, with the Gear setting up to its stop and the
trapezoidal one to the end. Both gave the same decisions and extremes within a few millivolts.

## Decisions

| Step | Comparator input at the decision | Reading |
|---|---|---|
| MSB trial, cycle 2 | TOPN − TOPP = −3.71 mV | bit 7 rejected |
| bit 6 to bit 0, cycles 3 to 9 | +448, +222, +109, +52.6, +24.4, +10.2, +3.18 mV | all kept, coarse 127 |
| loop, cycles 10 to 41 | settled V_o alternates between −172 mV and −0.05 mV, from cycle 18 between +168 mV and −5 mV, and ends at −29.9 mV | 16 loop bits of each sign |
| fine step, cycles 44 to 51 | −28.1, +424, +198, +84.7, +28.2, −0.03, +14.1, +7.0 mV | fine 123 |

Zero input lies about halfway between codes 127 and 128, as the centred residue span puts it, so the
MSB trial was decided on 3.7 mV and every later trial on more than 3 mV. The fine bit 2 trial met a
tie (−33 µV with the trapezoidal setting), which the two solver settings decided either way. It
moves the code by one fine step (1.5 LSB) around its unquantized value, 0.69 and 1.18 LSB away,
within the 1.5 LSB of the fine transfer row. The summing-node difference stays within ±0.06 mV of
zero at the end of every phase 2, and the output common mode within ±2 mV, except +9.5 mV in the
first integration cycle.

Each rising clock edge lifts OUTP and OUTN together by about 0.25 V for 10 ns (outputs up to
0.94 V), while the summing nodes are released and the CMFB capacitors swap. The loop comparator
fires 8 ns after the edge, in that recovery, so near V_o = 0 it decides on a V_o that differs from
the settled value by a few millivolts (it took −1.1 mV as positive in cycle 13 and −3.2 mV as
negative in cycle 17). That is below 0.1 coarse LSB at the integrator's input, inside the loop
comparator's share of the loop tolerance.

## Nodes against the rails

Top plates stay within 0.26 and 0.85 V, the LSB nodes within 0.04 and 1.04 V, the outputs within
0.43 and 0.94 V and the bootstrapped gates below 1.55 V. Two bottom plates leave the rails for a few
nanoseconds after a rising edge:

| Node | Extreme | When |
|---|---|---|
| N-side C_E plate | 1.42 V, 0.34 V above VDDA | 6 to 10 ns after the rising edge that ends every phase 2 with E low (16 times) |
| P-side C_E plate | −0.29 V | same instants |
| N-side bit 7 plate | 1.20 V | once, at the rising edge of cycle 10 |

C_E floats for about 5 ns at each rising edge, between its loop-level switch opening and its VCM
switch closing, while the other LSB-side plates already move to VCM and lift the LSB node by about
0.36 V, and the floating plate follows. The top plates and the LSB nodes are reset in that phase,
so no charge that the conversion keeps is lost, and the terminal pairs stay below the 1.6 V limit
(1.42 V at most, plate to the gate of its NMOS switch). No row covers it, and it is recorded here
because the junctions of the C_E switches are forward biased by about 0.3 V at 85 C for those 5 ns.
