# Model bench: block runs and what the first runs showed

## Two block-run readings that were wrong at first

The cdac block run first integrated the held top plate's current after the run (`meas integ`). It
read C_u as 30.96 fF and an LSB-side unit 0.5 % light against an MSB unit, where `cdac_check` reads
31.10 fF and 0.000 %. That bridge error alone put 7.5 LSB on the model's zero error. The deck now
puts the top-plate current on an ideal 1 pF inside the run, as `cdac_check` does, and reads 31.09 fF
and −0.025 %.

The comparator offsets come from a bisection on one evaluation. With the clock edge at 2 ns the
nominal comparator read −0.66 mV, because the run is still leaving its operating point there. With
the edge at 5 ns it reads ±0.04 mV, one step of the bisection.

## Readings of the runs

Runs of the model bench (`signoff sim signoff/pyras.toml model --corner tt --samples 0`, and single
mismatch samples through the same script with the sign-off environment set by hand):

| Run | SNDR, SFDR after calibration (dB) | With design weights (dB) | OTA gain (dB) | LSB nodes (V) | Peak V_o (V) |
|---|---|---|---|---|---|
| tt, nominal | 84.0, 96.1 | 84.4, 106.0 | 75.3 | 0.048 to 1.152 | 0.250 |
| ss_cold, seed 2 | 84.3, 95.0 | 71.7, 76.9 | 77.7 | 0.043 to 1.037 | 0.235 |
| ff_hot, seed 2 | 83.7, 104.5 | 72.7, 77.4 | 71.2 | 0.053 to 1.267 | 0.282 |

The LSB nodes swing to VCM ± 0.55 V (tt) in both conversion and calibration, 43 to 53 mV inside the
rails, as the plan gives. The peak V_o stays below the 0.48 V of the swing row.

The calibrated weights differ from the model's true weights by about 2^k times the error of the
first measurement (w_7 11 LSB high on one seed), because each weight is measured against the sum of
the weights below it. That error is a gain error: the step at every code transition carries only the
error of its own measurement.

The SNDR is not sensitive to the OTA gain down to about 55 dB. With the gain set by hand in the
parameter file of a tt run (nominal capacitors) it reads 77.7 dB at 300 (49.5 dB) and 69.3 dB at 100. The planted fault
therefore moves the OTA's sinks, which takes the gain to 34 dB and the SNDR to 63 dB. Putting the
NMOS cascodes' gate on vbn only took the gain to 61.5 dB and left the SNDR at 83 dB.

One model run took 78 to 100 s on one core with the machine shared, 16 to 26 s of it in the block
runs. The Icarus run is about half sequencer and testbench and half model.
