calibration sets: charge of each exchange of equal-value sets into a held top plate, one array side
.param vcmv={vref/2}
.option method=gear reltol=1e-5

vdd vdd 0 {vdd}
vrp refp 0 {vref}
vrn refn 0 0
vcm vcm 0 {vcmv}
vin vin 0 {vcmv}

* Two copies: the nominal array and one with a known error, a small MIM capacitor beside bit 7
* (2.35 fF, 7.6 % of a unit), as in the calibration deck of the core
* top plates held at VCM through ammeters
vtop vcm top 0
vtopk vcm top_planted 0

* charge meters: the top-plate current on an ideal 0.1 pF (10 mV is 1 fC), cleared until 250 ns
fq 0 meter vtop 1
cq meter 0 0.1p
sq meter 0 clear 0 meterclear
fqk 0 meter_planted vtopk 1
cqk meter_planted 0 0.1p
sqk meter_planted 0 clear 0 meterclear
.model meterclear sw vt={vdd/2} vh=0.05 ron=1 roff=1e16
vclear clear 0 pwl(0 {vdd} 250n {vdd} 251n 0)

* The LSB node is reset once with every LSB-side plate on VCM, as in the reset cycles of a calibration
* conversion, and floats from 150 ns on. The LSB-side bits and the termination unit then take set A of
* bit 7 at 190 ns, while C_E stays on VCM.
vlr lsbrst 0 pwl(0 {vdd} 150n {vdd} 151n 0)
vlrb lsbrstb 0 pwl(0 0 150n 0 151n {vdd})
vml midl 0 pwl(0 {vdd} 170n {vdd} 171n 0)
vmlb midlb 0 pwl(0 0 170n 0 171n {vdd})
vmt midt 0 pwl(0 {vdd} 170n {vdd} 171n 0)
vmtb midtb 0 pwl(0 0 170n 0 171n {vdd})

* Bit 7 exchanges: set A (bit 7 on VREFP, bits 6..0 and the termination on VREFN) and set B (the
* opposite), A to B at 300 and 500 ns, B to A at 400 and 600 ns. Each old side opens 2 ns before the
* new side closes.
vrpb7 rpb7 0 pwl(0 0 300n 0 301n {vdd} 402n {vdd} 403n 0 500n 0 501n {vdd} 602n {vdd} 603n 0)
vrn7 rn7 0 pwl(0 0 302n 0 303n {vdd} 400n {vdd} 401n 0 502n 0 503n {vdd} 600n {vdd} 601n 0)
vrpbl rpb_low 0 pwl(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd})
vrnm rn_msb 0 pwl(0 {vdd} 300n {vdd} 301n 0 402n 0 403n {vdd} 500n {vdd} 501n 0 602n 0 603n {vdd})
vrnl rn_lsb 0 pwl(0 0 190n 0 191n {vdd} 300n {vdd} 301n 0 402n 0 403n {vdd} 500n {vdd} 501n 0
+ 602n 0 603n {vdd})

* C_E: from VCM to VREFP at 700 ns (the half step of a loop bit), then its exchange with bit 3 (set A:
* C_E on VREFP and bit 3 on VREFN), A to B at 800 ns and B to A at 900 ns. The termination unit steps
* from VREFN to VREFP at 1000 ns, the 256 LSB that the calibration takes as its reference.
vme mide 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vmeb mideb 0 pwl(0 0 700n 0 701n {vdd})
vrpbe rpbe 0 pwl(0 {vdd} 702n {vdd} 703n 0 800n 0 801n {vdd} 902n {vdd} 903n 0)
vrne rne 0 pwl(0 0 802n 0 803n {vdd} 900n {vdd} 901n 0)
vrpb3 rpb3 0 pwl(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd}
+ 503n 0 600n 0 601n {vdd} 802n {vdd} 803n 0 900n 0 901n {vdd})
vrn3 rn3 0 pwl(0 0 190n 0 191n {vdd} 300n {vdd} 301n 0 402n 0 403n {vdd} 500n {vdd} 501n 0
+ 602n 0 603n {vdd} 800n {vdd} 801n 0 902n 0 903n {vdd})
vrpbt rpbt 0 pwl(0 {vdd} 302n {vdd} 303n 0 400n 0 401n {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd}
+ 1002n {vdd} 1003n 0)
vrnt rnt 0 pwl(0 0 190n 0 191n {vdd} 300n {vdd} 301n 0 402n 0 403n {vdd} 500n {vdd} 501n 0
+ 602n 0 603n {vdd} 1000n {vdd} 1001n 0)

xdac top lsb vin 0 vcm refp refn vcm 0 vdd lsbrst lsbrstb 0 vdd
+ rpb7 rpb_low rpb_low rpb_low rpb3 rpb_low rpb_low rpb_low
+ rn7 rn_msb rn_msb rn_msb rn3 rn_lsb rn_lsb rn_lsb
+ rpbt rnt rpbe rne midl midlb midt midtb mide mideb vdd 0 vdd 0 cdac
xdack top_planted lsb_planted vin 0 vcm refp refn vcm 0 vdd lsbrst lsbrstb 0 vdd
+ rpb7 rpb_low rpb_low rpb_low rpb3 rpb_low rpb_low rpb_low
+ rn7 rn_msb rn_msb rn_msb rn3 rn_lsb rn_lsb rn_lsb
+ rpbt rnt rpbe rne midl midlb midt midtb mide mideb vdd 0 vdd 0 cdac
XPLANT xdack.bottom7 top_planted cap_cmim w=1.2u l=1.2u

.control
tran 0.1n 1100n 0 0.05n

set meters = ( meter meter_planted )
set copies = ( nominal planted )
foreach index 1 2
  set meter = $meters[$index]
  set copy = $copies[$index]
  foreach step 3 4 5 6 7 8 9 10
    let before = $step*100e-9-10e-9
    let after = $step*100e-9+90e-9
    meas tran q_before find v($meter) at=$&before
    meas tran q_after find v($meter) at=$&after
    let q$step = (q_after-q_before)*1e-13*1e15
  end

  * fC, and LSB against the termination unit (256 LSB)
  let bit7_exchange_fc = (q3-q4+q5-q6)/4
  let e_half_fc = q7
  let e_exchange_fc = (q8-q9)/2
  let term_fc = q10
  let bit7_repeat_fc = abs(q3-q5)+abs(q4-q6)
  let bit7_delta_lsb = -256*bit7_exchange_fc/term_fc
  let e_delta_lsb = -256*e_exchange_fc/term_fc
  let e_half_lsb = 256*e_half_fc/term_fc
  let bit7_over_e_half = bit7_exchange_fc/e_half_fc
  let e_exchange_over_e_half = e_exchange_fc/e_half_fc
  echo "bit7_exchange_fc_$copy = $&bit7_exchange_fc"
  echo "bit7_repeat_fc_$copy = $&bit7_repeat_fc"
  echo "e_half_fc_$copy = $&e_half_fc"
  echo "e_exchange_fc_$copy = $&e_exchange_fc"
  echo "term_fc_$copy = $&term_fc"
  echo "bit7_delta_lsb_$copy = $&bit7_delta_lsb"
  echo "e_delta_lsb_$copy = $&e_delta_lsb"
  echo "e_half_lsb_$copy = $&e_half_lsb"
  echo "bit7_over_e_half_$copy = $&bit7_over_e_half"
  echo "e_exchange_over_e_half_$copy = $&e_exchange_over_e_half"
end

meas tran lsb_max max v(lsb) from=150n to=1100n
meas tran lsb_min min v(lsb) from=150n to=1100n
echo "lsb_max_v = $&lsb_max"
echo "lsb_min_v = $&lsb_min"
.endc
.end
