cdac check: weight of an LSB-side unit against an MSB unit, charge into a grounded top plate
.param vcmv={vref/2}
.option method=gear reltol=1e-5

vdd vdd 0 {vdd}
vrp refp 0 {vref}
vrn refn 0 0
vcm vcm 0 {vcmv}
vin vin 0 {vcmv}

* top plate held at VCM through an ammeter
vtop vcm top 0

* charge meter: the top-plate current on an ideal 0.1 pF (10 mV is 1 fC), cleared while the LSB node
* is reset between steps
fq 0 meter vtop 1
cq meter 0 0.1p
sq meter 0 toprst 0 meterclear
.model meterclear sw vt={vdd/2} vh=0.05 ron=1 roff=1e16

* LSB node reset between steps, so it never leaves VCM by more than one step
vtr toprst 0 pulse({vdd} 0 150n 1n 1n 200n 300n)
vtrb toprstb 0 pulse(0 {vdd} 150n 1n 1n 200n 300n)

* each group steps from VREFN to VREFP in turn, its NMOS opening 2 ns before its PMOS closes:
* bit 4 at 200 ns, bit 0 at 500, bit 7 at 800, bit 3 at 1100, C_E at 1400, termination at 1700
vrn4 rn4 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vrpb4 rpb4 0 pwl(0 {vdd} 202n {vdd} 203n 0)
vrn0 rn0 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vrpb0 rpb0 0 pwl(0 {vdd} 502n {vdd} 503n 0)
vrn7 rn7 0 pwl(0 {vdd} 800n {vdd} 801n 0)
vrpb7 rpb7 0 pwl(0 {vdd} 802n {vdd} 803n 0)
vrn3 rn3 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vrpb3 rpb3 0 pwl(0 {vdd} 1102n {vdd} 1103n 0)
vrne rne 0 pwl(0 {vdd} 1400n {vdd} 1401n 0)
vrpbe rpbe 0 pwl(0 {vdd} 1402n {vdd} 1403n 0)
vrnt rnt 0 pwl(0 {vdd} 1700n {vdd} 1701n 0)
vrpbt rpbt 0 pwl(0 {vdd} 1702n {vdd} 1703n 0)

xdac top lsb vin 0 vcm refp refn vcm toprst toprstb toprst toprstb 0 vdd
+ rpb7 vdd vdd rpb4 rpb3 vdd vdd rpb0
+ rn7 vdd vdd rn4 rn3 vdd vdd rn0
+ rpbt rnt rpbe rne
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 cdac

.control
tran 0.1n 2000n 0 0.05n

meas tran q4a find v(meter) at=195n
meas tran q4b find v(meter) at=290n
meas tran q0a find v(meter) at=495n
meas tran q0b find v(meter) at=590n
meas tran q7a find v(meter) at=795n
meas tran q7b find v(meter) at=890n
meas tran q3a find v(meter) at=1095n
meas tran q3b find v(meter) at=1190n
meas tran qea find v(meter) at=1395n
meas tran qeb find v(meter) at=1490n
meas tran qta find v(meter) at=1695n
meas tran qtb find v(meter) at=1790n

let q4 = q4b-q4a
let q0 = q0b-q0a
let q7 = q7b-q7a
let q3 = q3b-q3a
let qe = qeb-qea
let qt = qtb-qta

* C_u from bit 4 and a step of VREF
let c_u_ff = abs(q4)*1e-13/(v(refp)[0]-v(refn)[0])*1e15
let unit_error_pct = abs(16*q0/q4-1)*100
let bit3_error_pct = abs(16*q3/q7-1)*100
let e_error_pct = abs(16*qe/q7-1)*100
let termination_error_pct = abs(16*qt/q4-1)*100
echo "c_u_ff = $&c_u_ff"
echo "unit_error_pct = $&unit_error_pct"
echo "bit3_error_pct = $&bit3_error_pct"
echo "e_error_pct = $&e_error_pct"
echo "termination_error_pct = $&termination_error_pct"
.endc
.end
