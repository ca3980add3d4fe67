# Calibrated codes further from the true weights than design weights, at the ends of the range

On the logic bench (the model at tt with mismatch seed 1 and a 4.22 mV OTA offset), the calibrated
codes lay up to 28.5 LSB from the codes of the model's true weights, where the design weights
missed them by at most 17.3 LSB. The run was `signoff sim signoff/pyras.toml logic --corner tt`.

The cause is the resolution of a calibration reading, not a fault in the sequencer. A reading is
the fine step's result, so it is known to 0.75 LSB, and each weight is built on the ones below it
(w_k = w_T + Σ w_j + δ_k). An error in δ_0 therefore reaches w_7 64 times, and the worst case of
the eight errors together is about 112 LSB at D_c = 255. Every δ of that run was within 0.72 LSB of
the model's own, and the stored weights came out high by nearly the same fraction, 0.09 to
0.11 %, from w_3 to w_7:

| Weight | Stored (LSB) | True (LSB) | δ error (LSB) |
|---|---|---|---|
| w_3 | 2048.00 | 2045.81 | 0.72 |
| w_4 | 4103.50 | 4099.57 | 0.28 |
| w_5 | 8198.00 | 8190.83 | −0.42 |
| w_6 | 16411.00 | 16396.67 | −0.43 |
| w_7 | 32801.00 | 32771.93 | −0.03 |

So the calibration leaves a gain error of the coarse part against the loop and fine parts, and the
error at a coarse transition stays within one δ's resolution (the code at D_c = 128 depends on
δ_7 alone). What that gain error costs in linearity is for the model bench's SNDR and SFDR rows to
show.

The logic bench holds each code to a bound worked from this resolution (`benches/logic_tb.sv`), so
it accepts the 28.5 LSB, with 0.56 LSB of margin at the tightest code. Storing the weights more
finely would not help, because the 0.125 LSB of quarter-LSB storage is a small part of each δ's
0.95 LSB. More readings a weight would.
