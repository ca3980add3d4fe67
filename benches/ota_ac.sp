Residue integrator loop gain in the integration phase

* Supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k

* Phases
* The DC values (PH2 and SUM high, PH1 and RST low) hold for the operating point and the AC runs.
* The transient runs the real clocks after a two-cycle reset so that the CMFB settles first. It
* starts in phase 2 because the CMFB capacitors float while both phases are low.
Vph1 ph1_drive 0 dc 0 pulse(0 {vdd} 9n 1n 1n 474n 976.5625n)
Rph1 ph1_drive ph1 100
Vph1b ph1b_drive 0 dc {vdd} pulse({vdd} 0 9n 1n 1n 474n 976.5625n)
Rph1b ph1b_drive ph1b 100
Vph2 ph2_drive 0 dc {vdd} pulse({vdd} 0 3n 1n 1n 486n 976.5625n)
Rph2 ph2_drive ph2 100
Vph2b ph2b_drive 0 dc 0 pulse(0 {vdd} 3n 1n 1n 486n 976.5625n)
Rph2b ph2b_drive ph2b 100
Vsum sum_drive 0 dc {vdd}
Rsum sum_drive sum 100
Vsumb sumb_drive 0 dc 0
Rsumb sumb_drive sumb 100
Vrst rst_drive 0 dc 0 pwl(0 {vdd} 1.958u {vdd} 1.959u 0)
Rrst rst_drive rst 100
Vrstb rstb_drive 0 dc {vdd} pwl(0 0 1.958u 0 1.959u {vdd})
Rrstb rstb_drive rstb 100

xdut topp topn outp outn vcm ph1 ph1b ph2 ph2b sum sumb rst rstb vdd 0 integrator

* Load: both array sides and both comparators
* The arrays hold code 127 with E = +1, as in an integration cycle at zero input, so every bottom
* plate sits on a reference. Input, output-sample and reset switches are open. Both comparators are in
* reset, as they are in phase 2 of an integration cycle.
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
* The loads have their own supply, so the supply current below is the integrator's alone
Vdd_load vdd_load 0 {vdd}
xcdacp topp lsbp vcm low outp vrefp vrefn vcm low high low high low high
+ high low low low low low low low high low low low low low low low
+ low low low low low high low high low high high low vdd_load 0 cdac
xcdacn topn lsbn vcm low outn vrefp vrefn vcm low high low high low high
+ low high high high high high high high low high high high high high high high
+ high high high high low high low high low high high low vdd_load 0 cdac
* The LSB nodes float in this phase. 1 Gohm gives them a DC level, and with 1 Tohm the operating
* point diverged at tt and ff_hot.
Rlsbp lsbp vcm 1G
Rlsbn lsbn vcm 1G
xcmpsar topn topp low sar_p sar_n vdd_load 0 strongarm
xcmpdsm outp outn low dsm_p dsm_n vdd_load 0 strongarm

* Operating point for the AC runs
* The summing nodes and the CMFB node have no DC path with the phases static. In the operating
* point and the AC runs (hold = 1) large inductors close both loops at DC only: the summing nodes
* follow the outputs less a shift (sets V_o and the input common mode), and the CMFB node follows
* the output common mode as the switched-capacitor CMFB would, plus an offset that puts the output
* common mode where the clocked CMFB settled in the transient. Above a few Hz the inductors are
* open and the loops are the circuit's own. In the transient (hold = 0) the paths are open and the
* inductors are set to 1 H, because ngspice can't start a transient with the large values.
Vhold hold 0 dc 1 pwl(0 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Sfbp outp fbp_open hold 0 hold_switch
Lfbp fbp_open fbp 1
Vshp fbp xdut.sump dc 0
Sfbn outn fbn_open hold 0 hold_switch
Lfbn fbn_open fbn 1
Vshn fbn xdut.sumn dc 0
Vcmoff cm_offset 0 dc 0
Bcm cm_drive 0 v = v(xdut.vbp) + 0.5*(v(outp)+v(outn)) - v(vcm) - v(cm_offset)
Scm cm_drive cm_open hold 0 hold_switch
Lcm cm_open xdut.cmc 1

* Test currents
* The loop gain comes from two current injections (summing nodes, then outputs), which give the
* 2x2 impedance matrix between the OTA's input and output ports. With the passive network
* reciprocal, the OTA's transconductance is y21 - y12 and its return ratio is
* T = -y12 (y21 - y12) / (y11 y22 - y12^2). The common-mode loop uses the CMFB node and the output
* common mode in the same way.
Ixp 0 xdut.sump dc 0 ac 0
Ixn xdut.sumn 0 dc 0 ac 0
Iyp 0 outp dc 0 ac 0
Iyn outn 0 dc 0 ac 0
Icx 0 xdut.cmc dc 0 ac 0
Icyp 0 outp dc 0 ac 0
Icyn 0 outn dc 0 ac 0

.option method=gear reltol=1e-4
.control
set noaskquit

* settle the clocked CMFB
save v(outp) v(outn) v(vcm)
tran 1n 15.7u
let out_cm = 0.5*(v(outp)+v(outn)) - v(vcm)
meas tran settled_cm avg out_cm from=14.65u to=15.625u
set cm_settled = "$&settled_cm"
echo "vout_cm_offset_v = $cm_settled"
alter lfbp = 1T
alter lfbn = 1T
alter lcm = 1T

* operating point, in two passes to find the CMFB offset
* ngspice starts each operating point with Newton from the last solution. At ff, 1.32 V, 85 C with
* wcs passives that Newton run diverged in the second pass and left gmin and source stepping a
* state they failed from, so every operating point below steps gmin from the start instead.
option noopiter
save all
alter vshp dc = $cm_settled
alter vshn dc = $cm_settled
op
let cm_first = 0.5*(v(outp)+v(outn)) - v(vcm)
let cm_correction = $cm_settled - cm_first
alter vcmoff dc = $&cm_correction
op

* When Newton fails, ngspice takes a transient operating point in which the inductors leave the DC
* loops open, and every loop figure below would be wrong. The bench goes on only when the point
* holds the settled output common mode and no differential output.
let op_held = 0
let cm_miss = abs(0.5*(v(outp)+v(outn)) - v(vcm) - $cm_settled)
let dm_out = abs(v(outp)-v(outn))
echo "op_cm_miss_v = $&cm_miss"
echo "op_differential_out_v = $&dm_out"
if cm_miss < 5m
  if dm_out < 20m
    let op_held = 1
  end
end
if op_held = 0
  echo "error: the operating point does not hold the DC loops"
  quit 1
end
let tail_v = v(xdut.tail)
let supply_ua = -i(vdd)*1e6
let power_uw = supply_ua*v(vdd)
echo "tail_node_v = $&tail_v"
echo "supply_current_ua = $&supply_ua"
echo "integrator_power_uw = $&power_uw"

* differential loop
alter @ixp[acmag]=1
alter @ixn[acmag]=1
ac dec 20 10 1g
let z11 = v(xdut.sump)-v(xdut.sumn)
let z21 = v(outp)-v(outn)
set dm_x = $curplot
alter @ixp[acmag]=0
alter @ixn[acmag]=0
alter @iyp[acmag]=1
alter @iyn[acmag]=1
ac dec 20 10 1g
let z12 = v(xdut.sump)-v(xdut.sumn)
let z22 = v(outp)-v(outn)
alter @iyp[acmag]=0
alter @iyn[acmag]=0
let det = {$dm_x}.z11*z22 - z12*{$dm_x}.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -{$dm_x}.z21/det
let y22 = {$dm_x}.z11/det
let t = -y12*(y21-y12)/(y11*y22-y12*y12)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let a0 = mag(y21/y22)
let dc_gain = 20*log10(a0[0])
echo "dc_gain_db = $&dc_gain"
set swing_gain = "$&dc_gain"
meas ac dm_ugf when tmag=1 fall=1
meas ac dm_phase find tph at=dm_ugf
let pm = 180 + dm_phase
let ugf_mhz = dm_ugf/1e6
echo "phase_margin_deg = $&pm"
echo "loop_ugf_mhz = $&ugf_mhz"

* common-mode loop
alter @icx[acmag]=1
ac dec 20 10 1g
let c11 = v(xdut.cmc)
let c21 = v(outp)+v(outn)
set cm_x = $curplot
alter @icx[acmag]=0
alter @icyp[acmag]=1
alter @icyn[acmag]=1
ac dec 20 10 1g
let c12 = v(xdut.cmc)
let c22 = v(outp)+v(outn)
alter @icyp[acmag]=0
alter @icyn[acmag]=0
let cdet = {$cm_x}.c11*c22 - c12*{$cm_x}.c21
let q11 = c22/cdet
let q12 = -c12/cdet
let q21 = -{$cm_x}.c21/cdet
let q22 = {$cm_x}.c11/cdet
let tc = -q12*(q21-q12)/(q11*q22-q12*q12)
let tcmag = mag(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_ugf when tcmag=1 fall=1
meas ac cm_phase find tcph at=cm_ugf
let cm_pm = 180 + cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_phase_margin_deg = $&cm_pm"
echo "cm_loop_ugf_mhz = $&cm_ugf_mhz"

* gain across the output swing and the summing-node common mode
* Each point moves the DC shifts, solves a new operating point and reads z21/z11 = -y21/y22 at 10 Hz.
set icm_low_gain = 1000
set icm_high_gain = 1000
foreach input_cm 0 -0.05 0.05
  foreach side 1 -1
    let shift_p = $cm_settled - ($input_cm) + ($side)*0.24
    let shift_n = $cm_settled - ($input_cm) - ($side)*0.24
    alter vshp dc = $&shift_p
    alter vshn dc = $&shift_n
    op
    let vo_diff = v(outp)-v(outn)
    let cm_in = 0.5*(v(xdut.sump)+v(xdut.sumn)) - v(vcm)
    set point_dc = "vo_diff $&vo_diff input_cm_offset $&cm_in"
    alter @ixp[acmag]=1
    alter @ixn[acmag]=1
    ac lin 1 10 10
    alter @ixp[acmag]=0
    alter @ixn[acmag]=0
    let gain_point = 20*log10(mag((v(outp)-v(outn))/(v(xdut.sump)-v(xdut.sumn))))
    echo "point: $point_dc gain_db $&gain_point"
    if $input_cm eq 0
      if gain_point < $swing_gain
        set swing_gain = "$&gain_point"
      end
    end
    if $input_cm lt 0
      if gain_point < $icm_low_gain
        set icm_low_gain = "$&gain_point"
      end
    end
    if $input_cm gt 0
      if gain_point < $icm_high_gain
        set icm_high_gain = "$&gain_point"
      end
    end
  end
end
echo "dc_gain_swing_db = $swing_gain"
echo "dc_gain_icm_low_db = $icm_low_gain"
echo "dc_gain_icm_high_db = $icm_high_gain"
.endc
.end
