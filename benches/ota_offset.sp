Residue integrator OTA input-referred offset in the integration phase

* Supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k

* Integration phase: PH2 and SUM high, PH1 and RST low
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

* Load: both array sides and both comparators
* As in the loop-gain bench: code 127 with E = +1 on the arrays, input, output-sample and reset
* switches open, comparators in reset, all on a supply of their own.
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vdd_load vdd_load 0 {vdd}
xcdacp topp lsbp vcm low outp vrefp vrefn vcm low high low high low high
+ high low low low low low low low high low low low low low low low
+ high high low low low high low high low high high low vdd_load 0 cdac
xcdacn topn lsbn vcm low outn vrefp vrefn vcm low high low high low high
+ low high high high high high high high low high high high high high high high
+ low low high high low high low high low high high low vdd_load 0 cdac
* The LSB nodes float in this phase, and 1 Gohm gives them a DC level
Rlsbp lsbp vcm 1G
Rlsbn lsbn vcm 1G
xcmpsar topn topp low sar_p sar_n vdd_load 0 strongarm
xcmpdsm outp outn low dsm_p dsm_n vdd_load 0 strongarm

* DC feedback
* Each summing node is tied to its own output, a unity loop in which the output difference settles
* at the OTA's input-referred offset (within 1/A). The CMFB node follows the output common mode as
* the switched-capacitor CMFB would, which puts the output common mode at VCM.
Vfbp outp xdut.sump dc 0
Vfbn outn xdut.sumn dc 0
Bcm xdut.cmc 0 v = v(xdut.vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)

.option reltol=1e-4
.control
set noaskquit
op
let offset = v(xdut.sump) - v(xdut.sumn)
let offset_signed_mv = 1e3*offset
let offset_mv = 1e3*abs(offset)
let output_cm_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcm))
let tail_v = v(xdut.tail)
let supply_ua = -i(vdd)*1e6
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "output_cm_mv = $&output_cm_mv"
echo "tail_node_v = $&tail_v"
echo "supply_current_ua = $&supply_ua"
.endc
.end
