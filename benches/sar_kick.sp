SAR comparator kickback on the top plates, both array sides holding a code
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcmv={vref/2}
.param code=12 dv=3m outp0=0
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies and references, 10 ohm each as in the converter benches
vdd vdd 0 {vdd}
vrp refp_source 0 {vref}
rrp refp_source refp 10
vrn refn_source 0 0
rrn refn_source refn 10

* Known difference
* Each side resets its top plate to its own VCM, so TOPN - TOPP starts at dv. The fifth unit, C_E and
* the termination sit on the same node, so nothing moves after the release.
vcmp cmp_source 0 {vcmv-dv/2}
rcmp cmp_source cmp 10
vcmn cmn_source 0 {vcmv+dv/2}
rcmn cmn_source cmn 10
vinp vinp 0 {vcmv}
vinn vinn 0 {vcmv}

* Bit gates, DAC enabled
* HIBk and LOk drive the P side, LOBk and HIk the N side. A set bit puts the P side on VREFP and the N
* side on VREFN.
vd7 d7 0 {b7*vdd}
vd6 d6 0 {b6*vdd}
vd5 d5 0 {b5*vdd}
vd4 d4 0 {b4*vdd}
vd3 d3 0 {b3*vdd}
vd2 d2 0 {b2*vdd}
vd1 d1 0 {b1*vdd}
vd0 d0 0 {b0*vdd}
vn7 n7 0 {vdd-b7*vdd}
vn6 n6 0 {vdd-b6*vdd}
vn5 n5 0 {vdd-b5*vdd}
vn4 n4 0 {vdd-b4*vdd}
vn3 n3 0 {vdd-b3*vdd}
vn2 n2 0 {vdd-b2*vdd}
vn1 n1 0 {vdd-b1*vdd}
vn0 n0 0 {vdd-b0*vdd}

* top plates released at 5 ns
vtr toprst 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vtrb toprstb 0 pwl(0 0 5n 0 6n {vdd})

* Arrays, pins as in the analog core
xcdacp topp lsbp vinp 0 vcm_out_p refp refn cmp toprst toprstb toprst toprstb 0 vdd
+ n7 n6 n5 n4 n3 n2 n1 n0 n7 n6 n5 n4 n3 n2 n1 n0
+ vdd 0 vdd 0 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 cdac
xcdacn topn lsbn vinn 0 vcm_out_n refp refn cmn toprst toprstb toprst toprstb 0 vdd
+ d7 d6 d5 d4 d3 d2 d1 d0 d7 d6 d5 d4 d3 d2 d1 d0
+ vdd 0 vdd 0 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 cdac
vvop vcm_out_p 0 {vcmv}
vvon vcm_out_n 0 {vcmv}

* Integrator summing-node switches, off during the SAR (its sizes; the far side held at VCM)
XSPN topp 0 cmp 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPP topp vdd cmp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNN topn 0 cmn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNP topn vdd cmn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWTP topp 0 cparasitic c=4f
XWTN topn 0 cparasitic c=4f

* Comparator clock as in the drivers: PH2B from an inverter, CKSAR = NOR(PH2B, INT)
vph2 ph2_ideal 0 pwl(0 0 30n 0 30.2n {vdd})
XPH2B ph2b ph2_ideal vdd 0 sg13g2_inv_1
XCK cksar ph2b 0 vdd 0 sg13g2_nor2_1

* SAR comparator: a high output keeps the trial bit
xcmp topn topp cksar cmpsar cmpsarb vdd 0 strongarm
XWO1 cmpsar 0 cparasitic c=4f
XWO2 cmpsarb 0 cparasitic c=4f

* held decision from the last cycle
.ic v(cmpsar)={outp0*vdd} v(cmpsarb)={vdd-outp0*vdd}

.option method=gear reltol=1e-4
.tran 5p 60n 0 50p

.control
save topp topn cksar cmpsar cmpsarb xcmp.latp xcmp.latn xcmp.intp xcmp.intn
set worst = 0
set wrong = 0
set mean = 0

* Codes: the bit-2 trial of a -0.45 FS input, its mirror, the MSB trial and two mixed codes. Each is
* run with both signs of the difference, the latch holding the opposite decision.
foreach code 12 244 128 90 165
  foreach sign 1 -1
    alterparam code = $code
    let dvnow = $sign * 3e-3
    set dvnow = "$&dvnow"
    alterparam dv = $dvnow
    let held = $sign lt 0
    set held = "$&held"
    alterparam outp0 = $held
    reset
    run
    let half = v(vdd)[0] / 2
    let difference = v(topn) - v(topp)
    let common = (v(topn) + v(topp)) / 2
    meas tran edge when v(cksar)=half rise=1
    meas tran before find difference at=29n
    meas tran common_before find common at=29n
    meas tran after find difference at=45n
    let latp = v(xcmp.latp)
    let latn = v(xcmp.latn)
    let lowest = (latp + latn - abs(latp - latn)) / 2
    meas tran decided when lowest=half fall=1
    let intp = v(xcmp.intp)
    let intn = v(xcmp.intn)
    let integrated = (intp + intn - abs(intp - intn)) / 2
    meas tran regenerates when integrated=half fall=1

    * The excursion counts while the input pair integrates, until the first integration node is
    * down to VDD/2. Later the latch itself pulls the inputs apart, after the decision is taken.
    let excursion = abs(difference - before)
    meas tran kick max excursion from=29n to=$&regenerates
    meas tran error avg difference from=$&edge to=$&regenerates
    meas tran common_low min common from=29n to=$&regenerates
    meas tran outp find v(cmpsar) at=55n
    let kick_mv = kick * 1e3
    let diff_mv = before * 1e3
    let mean_error_mv = (error - before) * 1e3
    let recovered_mv = (after - before) * 1e3
    let common_kick_mv = (common_before - common_low) * 1e3
    let decide_ns = (decided - edge) * 1e9
    let right = (outp gt half) eq (before gt 0)
    echo "code $code: diff $&diff_mv mV, kick $&kick_mv mV, mean $&mean_error_mv mV, common $&common_kick_mv mV, back $&recovered_mv mV, decides in $&decide_ns ns, right $&right"
    if kick_mv gt $worst
      set worst = "$&kick_mv"
    end
    if right eq 0
      let wrong = $wrong + 1
      set wrong = "$&wrong"
    end
    if abs(mean_error_mv) gt $mean
      let mean = abs(mean_error_mv)
      set mean = "$&mean"
    end
  end
end
echo "kick_diff_mv = $worst"
echo "kick_mean_mv = $mean"
echo "wrong_decisions = $wrong"
.endc

.end
