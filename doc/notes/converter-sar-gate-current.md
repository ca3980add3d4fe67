# SAR comparator gate current at ff_hot

At ff_hot the -0.45 FS conversion came out with coarse code 14, two above the ideal 12, with every
coarse decision consistent with the top-plate difference that the comparator saw. The loop absorbed
the error (code 3280 against 3276.8), but it cost two coarse LSB of the loop's range, and the
settled V_o peaked at 0.337 V.

## Cause

Reading the top plates in that run (schematic integrator, SOA run at ff_hot):

| Cycle 2 | TOPN - TOPP | TOPP | TOPN |
|---|---|---|---|
| phase 1, comparator in reset, 1.47 to 1.96 us | -997.6 to -997.5 mV | 1.156 V | 0.159 V |
| phase 2, comparator decided, 1.97 to 2.44 us | -881.4 to -868.9 mV | 1.032 to 1.005 V | 0.151 to 0.136 V |

In phase 2 the difference shrank by 12.5 mV while nothing switched. The decided StrongARM holds the
input device on the high plate (gate at 1.0 V) in deep triode with its drain and source near 0 V, and
its gate current drains that plate, about 15 fC in one phase 2. The plates sit furthest from VCM in
the first decisions, so the loss was largest there (9.5 mV between the bit-7 and bit-6 decisions,
2.7 and 1.0 mV after the next two) and added up to 17 mV at the top plates, two coarse LSB. Longer
summing switches (12/0.5 um in place of 4/0.13 um, a copy of the deck) did not change the code, so
the off switches on the plates were not the path.

## Fix

The SAR comparator now evaluates only for the first 25 to 30 ns of phase 2. A current-starved
inverter on PH2 (a 0.15/10 um NMOS limiter and a 6 by 6 um cap_cmim) ends the window, and the
comparator's set-reset latch holds the decision until the clock edge. The comparator decides a 1 mV
overdrive within 7.5 ns at ss_cold, well inside the window. With the change, copies of the -0.45 FS
deck run through cycle 10 gave coarse code 12 at ff_hot and at ss_cold. The converter benches hold
the coarse code with the row `coarse_step` at every corner.
