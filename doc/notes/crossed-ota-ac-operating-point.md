# OTA loop-gain bench without an operating point at ff, 1.32 V, 85 C, wcs passives

At the crossing ff_wcs_hot_high (ff, 1.32 V, 85 C, wcs passives) `ota_ac` printed no figure. The
bench settles the clocked CMFB in a transient first, and there the output common mode settled
20.9 mV below VCM. The first pass of the operating point, without a CMFB offset, put it 11.6 mV
below, so the second pass moved the CMFB offset by a further 9.3 mV. That point did not converge:
Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to its
transient operating point. That point held the output common mode 0.9 mV below VCM (20 mV from the
settled value, against the 5 mV that the bench accepts) and left the LSB nodes at 1.08 and 0.23 V,
so the bench stopped, as it should.

## Cause

The point exists. Repeating the same second pass in one deck alternated between failure and
success: it converged when it followed the failed attempt, and failed again when it followed a
converged point. ngspice starts an operating point with Newton from the last solution, and from the
first pass's solution that Newton run ended in a state that none of the stepping methods left. With
`option noopiter` ngspice skips that first Newton run and steps gmin from its own start, and the
second pass converged at once, 20.4 mV below VCM (0.5 mV from the settled value).

## Fix

`benches/ota_ac.sp` sets `option noopiter` after the CMFB transient, so every operating point of the
bench (both passes, the AC runs and the points across the swing) steps gmin from the start. The
bench's own check on the point stays as it was. The deck before and after the change gives the same
figures at the locked corners:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| DC gain (dB) | 75.3017 | 75.3017 | 77.8159 | 77.8159 | 71.3788 | 71.3788 |
| Phase margin (degrees) | 76.421 | 76.421 | 84.1049 | 84.1048 | 76.5913 | 76.5913 |
| CMFB phase margin (degrees) | 92.5543 | 92.5543 | 93.4873 | 93.4873 | 92.7193 | 92.7193 |
| DC gain at ±0.24 V a side (dB) | 72.4262 | 72.4262 | 74.4293 | 74.4293 | 67.7638 | 67.7638 |
| Point off the settled common mode (mV) | 0.1089 | 0.1089 | 1.1812 | 1.1813 | 0.3513 | 0.3513 |

At ff_wcs_hot_high the bench now gives 72.6 dB, 77.1 degrees, 89.5 degrees and 69.5 dB, with the
point 0.5 mV off the settled common mode and the six swing points at ±0.480 V of differential
output.
