# Waveforms of a bit-7 calibration conversion at tt

We read the saved waveforms of the bit-7 calibration conversions of `make calibration-steps` (tt,
sets exchanged, so φ1 holds set B: D7 low, D6..D0 and T high, and φ2 set A), as a design review
would. Each run keeps both top plates, both LSB nodes, every bottom plate of both arrays, V_o, the
comparator clocks and outputs, TOPRST and LSBRST in `calibration.raw` in its run folder.

## Settled values

| Quantity | Seen |
|---|---|
| Settled V_o, end of φ2 | alternates with the loop between −0.171 and +0.192 V (transients between edges reach −0.25 and +0.29 V) |
| Loop step G·V_E | 0.1925 V from the alternating cycles (0.200 V by design, 3.7 % low) |
| Top plates, φ1 | 0.600 V on both sides (reset) |
| Top plates, end of φ2 | 0.591 to 0.593 V, both sides within 0.1 mV of each other |
| LSB node P, φ1 / φ2 | 0.967 V / 0.415 V (E = +1) or 0.046 V (E = −1) |
| LSB node N, φ1 / φ2 | 0.231 V / 0.782 V or 1.150 V |
| Bottom plates, middle of each phase | the set of that phase on both sides, C_E on VCM in φ1 |

The settled LSB node reaches VCM ± 0.554 V, inside the plan's VCM ± 0.56 V, 46 mV from VSS on the
P side and 50 mV from VDD on the N side.

## Edges

At the rising edge the summing switch opens 1.05 ns after CLK crosses half supply and the DAC window
turns every plate off at about the same time. Everything on the array then floats until the
top-plate reset closes at 5.5 ns. In that time TOPN rises by 61 mV and every N-side plate follows
(the turn-off charge of the N side's three MSB PMOS switches, against one on the P side), while TOPP
moves by a few mV. The reset then takes both top plates back to VCM, so this costs nothing. The
summing switch only just wins this race (0.15 ns).

At the falling edge the DAC window again turns every plate off about 1 ns after the edge, but the
top-plate reset opens only at 5.8 ns. The turn-off charge that reaches the plates in between goes
into the reset and is missing from the integrated charge. This is the error of the calibration
readings (see the note on the reference switches' charge from the falling edge).

During the exchange itself the two groups do not move together. The LSB-side plates and the small
MSB plates reach their new levels within 1 ns, while bit 7, with one switch for eight units, takes
about 4 ns. The top plates meanwhile swing to 0.15 and 1.22 V (1.1 V apart at worst), and plates
whose switches are not yet on follow them. The extremes over the run were 1.66 V and −0.19 V on the
N-side bit 7 plate, 1.60 V and −0.22 V on the P side, −0.34 V on the P-side LSB plates and 1.56 V on
the N-side ones. The N-side bit 7 plate thus passes the 1.6 V terminal-pair limit against its NMOS
gate at tt, and the junctions of the switches at −0.34 V are near forward bias. The LSB nodes stay
inside the rails (0.009 V and 1.198 V at their extremes) but move up to 0.59 V from VCM for a few
nanoseconds, beyond the settled 0.56 V.

The drivers have since replaced the window by latches that hold the bus levels until the middle
tap, so the plates no longer float at the edges. The note on the calibration control gives the
waveforms of the core after that change.

## Comparators

The loop comparator is clocked 7.6 ns after the rising edge, when V_o still carries the edge's
transient, −96 to +96 mV away from the value it settles to. One of the 32 decisions went against the
sign of the settled V_o (2.6 mV). The sum stays exact, because any sequence of loop bits is counted,
but the margin of the loop shrinks by about 0.1 V of V_o. In the fine step the SAR comparator saw
top-plate differences from −494 mV down to 0.0 mV at its decisions.
