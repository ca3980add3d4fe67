# Drawn integrator: input common mode and supply turned differential

With the extracted integrator in the converter's configuration, zero input converted at ss_cold
read 32730, 32770 and 32813 at an input common mode of VCM - 0.1 V, VCM and VCM + 0.1 V (sign-off run
of 2026-12-20 on a clean clone), a shift of 43 LSB against the row's 16. The same bench on the
integrator's schematic, which now carries no wire loads, read 32767 at VCM and 32765 at VCM + 0.1 V
(`signoff sim signoff/pyras.toml input_common_mode --corner ss_cold --schematic`, the same day; its
VCM - 0.1 V conversion stopped with 'timestep too small' and was still on its second run when this
was written). The supply rejection of the residue fell the same way, to 46 to 48 dB at the three
corners, against 68 to 87 dB for the first build's schematic.

## Cause

An input common-mode error moves the summing nodes by about -0.9 times the error, and supply ripple
moves them too. Each integration cycle the top plates go from VCM to the summing nodes and back, so
any capacitance that differs between the P and N paths turns that common-mode step into a
differential charge. The drawn wiring is not mirrored. From the extraction (note on the integrator
layout): sumn carries 62.9 fF against 46.8 fF on sump, 12.2 fF of it to the bias line vbp, which is
decoupled to VDD, and TOPN couples 5.2 fF to sumn. A 16 fF difference stepped by 0.09 V each cycle is
1.4 fC, against 0.5 pF of sampled capacitance about 3 mV at the input, the same order as the 1.4 mV
(0.17 coarse LSB) that the codes show. This is read from the numbers, not checked by a run that
removes the asymmetry.

## Fix

Not made yet: the summing nodes, the top-plate pins and their switches must be drawn as mirror
images, with the same neighbours on both sides and the bias lines shielded from both alike. The row
input_common_mode stands in `signoff/pending` until then.
