# Calibration: the gain follows the termination unit

The model's staircase for the datasheet (two mismatch samples at tt, 2048 inputs from −0.49 to
+0.49 FS) read a gain error after calibration of +0.004 % on seed 1 and −0.231 % on seed 2. With the
design weights the same conversions read +0.022 % and +0.002 %, so the calibration adds the error.

The termination unit is the reference of the calibration: its weight is taken as exactly 256 LSB and
every other weight is measured against it, bit 0 directly and the rest through the sums below them.
When the termination unit is heavier than the average unit, every calibrated weight comes out light
by the same ratio, and the whole coarse and loop part of the sum shrinks with it. The model's own
weights show it: on seed 2 the true weights of bits 0 to 7 add up to 0.216 % less than 255·256 when
counted in termination units, on seed 1 to 0.035 % more. One unit has σ = 0.22 % under the kit's
cap_cmim matching, so the calibrated gain error is about that at 1σ. The design weights have no such
error, because the input is sampled on the same MSB units whose levels are subtracted.

No row of the specification holds the gain, and the datasheet states it. The sequencer could remove
most of it by scaling the measured weights so that their sum equals the design sum, which keeps the
linearity that the calibration gives and brings the gain close to that of the design weights. That
has not been tried.
