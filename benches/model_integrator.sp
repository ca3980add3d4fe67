Model block run: the integrator in phase 2 with its load, offset, C_F, gain, swing and noise

* Supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k

* Phase 2 of integration: PH2 and SUM high, PH1 and RST low
Vhigh high 0 {vdd}
Vlow low 0 0
Rph1 low ph1 100
Rph1b high ph1b 100
Rph2 high ph2 100
Rph2b low ph2b 100
Rsum high sum 100
Rsumb low sumb 100
Rrst low rst 100
Rrstb high rstb 100

xdut topp topn outp outn vcm ph1 ph1b ph2 ph2b sum sumb rst rstb vdd 0 integrator

* Load as in an integration cycle at zero input: code 127 with E = +1, input, output-sample and
* reset switches open, both comparators in reset, and the core's wire loads
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vdd_load vdd_load 0 {vdd}
{instance_p}
{instance_n}
xcmpsar topn topp low sar_p sar_n vdd_load 0 strongarm
xcmpdsm outp outn low dsm_p dsm_n vdd_load 0 strongarm
xwtopp topp 0 cparasitic c=4f
xwtopn topn 0 cparasitic c=4f
xwoutp outp 0 cparasitic c=8f
xwoutn outn 0 cparasitic c=8f

* DC paths
* Large inductors close the loops at DC only: each summing node follows its own output less a
* shift, the CMFB node follows the output common mode as the switched-capacitor CMFB would, and
* the floating LSB nodes sit at VCM. At 10 Hz every inductor is open.
Lfbp outp fbp 1T
Vshp fbp xdut.sump dc 0
Lfbn outn fbn 1T
Vshn fbn xdut.sumn dc 0
Bcm cm_drive 0 v = v(xdut.vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)
Lcm cm_drive xdut.cmc 1T
Llsbp lsbp vcm 1T
Llsbn lsbn vcm 1T

* Test currents, differential, into the summing nodes and into the outputs
Ixp 0 xdut.sump dc 0 ac 0
Ixn xdut.sumn 0 dc 0 ac 0
Iyp 0 outp dc 0 ac 0
Iyn outn 0 dc 0 ac 0

.option reltol=1e-4
.control
set noaskquit
save all

* Offset: the output difference settles at the input-referred offset
op
let offset_v = v(xdut.sump) - v(xdut.sumn)
echo "ota_offset_v = $&offset_v"

* Feedback capacitance, summing-node capacitance and gain at 10 Hz from the 2x2 impedances
alter @ixp[acmag]=1
alter @ixn[acmag]=1
ac lin 1 10 10
let z11 = v(xdut.sump)-v(xdut.sumn)
let z21 = v(outp)-v(outn)
set summing_plot = $curplot
alter @ixp[acmag]=0
alter @ixn[acmag]=0
alter @iyp[acmag]=1
alter @iyn[acmag]=1
ac lin 1 10 10
let z12 = v(xdut.sump)-v(xdut.sumn)
let z22 = v(outp)-v(outn)
alter @iyp[acmag]=0
alter @iyn[acmag]=0
let det = {$summing_plot}.z11*z22 - z12*{$summing_plot}.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -{$summing_plot}.z21/det
let y22 = {$summing_plot}.z11/det
let omega = 2*pi*10
* One side carries twice the differential admittance
let feedback_cap_f = -2*imag(y12)/omega*1e15
let summing_cap_f = 2*imag(y11)/omega*1e15 - feedback_cap_f
let ota_gain = mag(y21/y22)
echo "feedback_cap_f = $&feedback_cap_f"
echo "summing_node_f = $&summing_cap_f"
echo "ota_gain = $&ota_gain"

* Output noise of phase 2, 1 kHz to 1 GHz
noise v(outp, outn) ixp dec 20 1k 1g
let output_noise_v = onoise_total
echo "output_noise_v = $&output_noise_v"

* Gain at +0.24 V a side, and the output reached when asked for +0.6 V a side. The model takes the
* curve as even in V_o.
alter vshp dc = 0.24
alter vshn dc = -0.24
op
alter @ixp[acmag]=1
alter @ixn[acmag]=1
ac lin 1 10 10
alter @ixp[acmag]=0
alter @ixn[acmag]=0
let ota_gain_swing = mag((v(outp)-v(outn))/(v(xdut.sump)-v(xdut.sumn)))
echo "ota_gain_swing = $&ota_gain_swing"
alter vshp dc = 0.6
alter vshn dc = -0.6
op
let vo_limit_v = (v(outp)-v(outn))/2
echo "vo_limit_v = $&vo_limit_v"
.endc
.end
