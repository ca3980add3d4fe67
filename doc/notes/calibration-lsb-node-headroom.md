# LSB nodes past the rows in the bit-7 calibration conversions

`make calibration-steps` on the drivers before the C_E handover change (run of 2026-12-22 01:02 UTC at tt) met the δ row
and the integrator swing, and missed both LSB-node rows of the project's own: the floating LSB nodes
reached 1.239 V and 0.027 V, 0.639 V from VCM against 0.56 V, and 39 mV past the supply against a
margin of at least 0.

## What the waveforms show

Read from the saved waveforms of the six conversions (`calibration.raw` in each run folder):

| Conversion | LSB node P, lowest and highest (V) | LSB node N, lowest and highest (V) |
|---|---|---|
| bit 0, sets (A, B) and (B, A) | 0.067 to 0.870 | 0.345 to 1.118 |
| bit 7, sets (A, B) | 0.211 to 1.237 | 0.027 to 1.035 |
| bit 7, sets (B, A) | 0.027 to 1.026 | 0.209 to 1.239 |
| C_E, both orders | 0.226 to 0.970 | 0.226 to 0.992 |

Only bit 7 goes past the rows. In its integration cycles the P-side LSB node settles at 0.231 V in
phase 1 and at 1.151 V in phase 2, and the N side at 0.967 V and 0.047 V. The bit-7 exchange moves
every LSB-side plate (bits 3 to 0 and the termination unit) from one reference to the other at
once, and the LSB node, which floats through integration, follows them through the bridge almost
the whole reference step (0.92 V). Its centre sits 0.09 V above VCM. About 10 ns after each falling
edge, while bit 7 is still moving and the top plates have not followed, the node overshoots by a
further 86 mV, to 1.237 V, and stays above 1.2 V for 7.4 ns. The rising edge gives the mirror image
on the other side, down to 0.027 V.

## What it costs

The highest point puts 39 mV of forward bias on the drain junction of the reset switch's PMOS for
7 ns a cycle. The calibration read δ_7 = −0.75 LSB against −0.09 LSB from the cdac block run of the
same array, one quantum of the reading (half of a 1.5 LSB fine step), so no lost charge shows at the
resolution of the calibration. The settled levels, 0.047 V and 1.151 V, keep 47 mV and 49 mV from
the rails at tt; at ff_hot the supply and VREF rise together, and that run has not been made.

## Open

The rows stay unmet. The swing is the bit-7 exchange's own: any set pair that measures bit 7 against
bits 6 to 0 and the termination unit flips the whole LSB side. Ways to keep the node inside the rows,
none tried yet:

- reset the LSB node in phase 1 of each bit-7 integration cycle, as the top plates are, which needs a
  charge check of the reset's own injection against δ_7;
- hold the LSB-side plates of bit 7's set B at VCM for the part that the termination unit already
  balances, which changes the sets that the sequencer and the model share;
- let the LSB-side plates move only after bit 7 has settled, which removes the 86 mV overshoot but
  not the 0.92 V step.
