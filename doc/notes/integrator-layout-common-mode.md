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
differential charge. The wiring as first drawn was not mirrored. Its extraction gave sumn 62.9 fF against
46.8 fF on sump, 12.2 fF of it to the bias line vbp, which is decoupled to VDD, and TOPN coupled
5.2 fF to sumn. A 16 fF difference stepped by 0.09 V each cycle is 1.4 fC, against 0.5 pF of sampled
capacitance about 3 mV at the input, the same order as the 1.4 mV (0.17 coarse LSB) that the codes
showed.

## Fix

The summing nodes, the top-plate pins and the paths from them to the input pair, the switches and
C_F are now drawn as mirror images about the middle of C_F (the note on the integrator layout
describes the drawing):

- Rows 3 to 5 are shifted so that the input pair, the NMOS switches and the PMOS switches are
  centred on that axis, with every P device opposite its N device. The PMOS switch row was
  reordered for this, with the CMFB switches to the left and the start-up pull-up to the right.
- The trunks of sump and sumn sit 5.9 um either side of the axis, those of TOPP and TOPN 7.2 um. No
  other trunk comes within 4 um of them. Where P and N stay on their own side of the axis they
  share one track height, and otherwise both tracks cover the same span about the axis.
- Every summing-node and top-plate track lies between two VSS shield tracks, so neither side has a
  bias line or a supply other than VSS beside it.
- C_F keeps its A B A over B A B placement, and every lead now runs into the space between the two
  rows to a bus of its net. The upper row's leads are the lower row's turned by 180 degrees, which
  maps A onto B, and the P buses leave to the left and the N buses to the right.
- The trunks of fp and fn, and of OUTP and OUTN, are placed the same way about the axis. This
  was not needed for the summing nodes, but the keep-out had pushed the folding-node trunks 35 um
  to the right, which added 5 to 9 fF to each folding node.

The redraw without the fp, fn, OUTP and OUTN pairs already gave 33.09 and 33.15 fF on sump and
sumn. The pairs were added before any converter run, and the summing nodes then read
32.88 and 32.87 fF. The cell shrank from 93.7 by 152.9 um to 90.0 by 152.8 um, and the wiring
capacitance fell from 745 to 722 fF.

## Results

Capacitance from the Magic extraction of the sign-off run (fF). A pair of figures is the P side,
then the N side.

| Net or coupling | Before | After |
|---|---|---|
| sump, sumn in total | 46.82, 62.87 | 32.88, 32.87 |
| TOPP, TOPN in total | 11.94, 19.95 | 6.41, 6.59 |
| sump, sumn to vbp | 0.59, 12.23 | 0.22, 0.19 |
| sump, sumn to VDD | 5.25, 0.51 | 0.51, 0.54 |
| sump, sumn to VSS | 14.58, 21.12 | 15.60, 15.18 |
| sump, sumn to vbn, vbnc and su | 8.75, 8.20 | 0.14, 0.22 |
| sump, sumn to VCM | 1.14, 3.32 | 0.95, 0.94 |
| TOPP, TOPN to vbp | 0.12, 0.17 | 0.08, 0.06 |
| TOPP, TOPN to VDD | 1.19, 0.34 | 0.25, 0.32 |
| TOPP, TOPN to VSS | 3.94, 7.99 | 1.57, 1.73 |
| sump to TOPP, sumn to TOPN | 2.04, 5.24 | 3.43, 3.42 |
| sump to TOPN, sumn to TOPP | 0.01, 0.04 | below 0.01 |
| sump to OUTP, sumn to OUTN | 3.35, 2.86 | 3.81, 3.84 |
| sump to OUTN, sumn to OUTP | 0.96, 1.47 | 0.76, 0.82 |
| sump to fn, sumn to fp | 0.54, 0.13 | 0.10, 0.21 |
| sump to sumn | 4.84 | 3.98 |
| OUTP, OUTN in total | 45.57, 53.47 | 46.46, 48.92 |
| OUTP, OUTN to vbp | 1.75, 8.42 | 1.22, 0.54 |
| fp, fn in total | 38.36, 39.16 | 30.90, 31.65 |

The largest P/N differences left are below 0.5 fF: TOPP has 0.24 fF to cmc where TOPN has 0.24 fF
to su (the CMFB switch XS17 faces the start-up pull-up XMS1 across the axis), and sump has 0.42 fF
more to VSS than sumn.

The sign-off run of the drawn integrator (`signoff run signoff/integrator.toml`) ended SIGNOFF
PASS: DRC clean, LVS matched, extraction, the bias start-up at 1.00 of the forced start at tt,
ss_cold and ff_hot, and both planted faults caught. The C_F fault's patch was redone for the new
capacitor table, and the fault is unchanged.

The converter benches with this extraction:

| Bench | Corner | Codes | Figures | Before |
|---|---|---|---|---|
| input_common_mode (VCM - 0.1 V, VCM, VCM + 0.1 V) | ss_cold | 32761, 32761, 32761 | code shift 0 LSB | 43 LSB |
| supply_ripple (clean, 30 mVpp on VDDA) | tt | 32761, 32761 | code shift 0 LSB, rejection 77.2 dB | 3 LSB, 47.7 dB |
| convert (-0.45, 0, +0.45 FS) | tt | 3270, 32761, 62254 | code error 0.011 %, zero error 1 LSB, coarse error 0, peak V_o 0.203 V, 11.3 uW | 3282, 32774, 62266; 0.010 %, 0 LSB, 0, 0.200 V, 11.3 uW |

Each ran with `signoff sim signoff/pyras.toml BENCH --corner CORNER`, which is not a sign-off run.
The three input common-mode conversions each took about 400 s side by side and needed no second
run. In the supply bench the clean conversion stopped once and the rippled one twice with
'timestep too small', and in the convert bench the zero and +0.45 FS conversions once each. All
finished on a later run. supply_ripple and convert were run at tt only, and input_common_mode only
at ss_cold, where its row applies. The other rows of `signoff/pyras.toml` were not rerun on this
extraction, apart from ota_ac below. The input_common_mode row will leave `signoff/pending` once a
whole sign-off run of `signoff/pyras.toml` has confirmed it.

Note that every code at tt moved down by 12 or 13 LSB, and the zero-input code at ss_cold from
32770 to 32761. This is an offset of the whole line, so the zero-error row (from the line through
the two outer inputs) still reads 1 LSB.

The ota_ac bench on this extraction gave phase margins of 76.4, 84.1 and 76.6 degrees at tt,
ss_cold and ff_hot (note on the integrator layout). On the redraw without the pairs, its operating
point at ss_cold did not converge. Gmin and source stepping failed, and ngspice fell back to a
transient operating point, which leaves the deck's DC loops open, so the loop figures were wrong
(101 degrees of phase margin) and no CMFB margin came out. The same deck converged when the CMFB
offset from its own transient (0.0296 V) was replaced by the old layout's (0.0258 V), so the
capacitance itself is not at fault. The final drawing converges at every corner, but the bench's
operating point is close to the edge at ss_cold.

Since then `ota_ac` refuses such a point. After its second operating point it prints the miss of the
output common mode against the settled one and the differential output, and it stops with an error
and no loop figure unless they are below 5 mV and 20 mV. On the final drawing they read 0.11, 1.18
and 0.35 mV and below 10 uV at tt, ss_cold and ff_hot. Two copies of the ss_cold deck were run to
see it refuse: one with the common-mode bound set to 0.1 mV, and one with Newton cut to two
iterations and no stepping for the operating point, where ngspice found no point at all. Both ended
with status 1 and printed no loop figure. A transient operating point that converges with the
loops open, as on the redraw, was not reproduced.
