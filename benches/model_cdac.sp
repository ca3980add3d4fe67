Model block run: unit capacitor, bridge and parasitics of one array side from charges into a held top plate

.param vcmv={vref/2}
.option method=gear reltol=1e-5

vdd vdd 0 {vdd}
vrp refp 0 {vref}
vrn refn 0 0
vcm vcm 0 {vcmv}

* Top plate held at VCM, stepped by 50 mV at 180 ns
vtop top 0 pwl(0 {vcmv} 180n {vcmv} 181n {vcmv+0.05})

* Charge meter: the top-plate current on an ideal 1 pF, so 1 mV is 1 fC. Integrating the saved
* current afterwards read the unit 0.45 % low.
fq 0 meter vtop 1
cq meter 0 1p

* Top and LSB node reset until 40 ns, then the LSB node floats
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vrstb rstb 0 pwl(0 0 40n 0 41n {vdd})

* Every group starts on VREFN. Bit 4 (one MSB unit) steps to VREFP at 60 ns and bit 0 (one LSB
* unit) at 120 ns, each NMOS opening 2 ns before its PMOS closes.
vrn4 rn4 0 pwl(0 {vdd} 60n {vdd} 61n 0)
vrpb4 rpb4 0 pwl(0 {vdd} 62n {vdd} 63n 0)
vrn0 rn0 0 pwl(0 {vdd} 120n {vdd} 121n 0)
vrpb0 rpb0 0 pwl(0 {vdd} 122n {vdd} 123n 0)

{instance}

.control
save v(meter) v(lsb) v(refp) v(refn)
tran 0.1n 240n 0 0.2n
meas tran meter_start find v(meter) at=55n
meas tran meter_bit4 find v(meter) at=115n
meas tran meter_bit0 find v(meter) at=175n
meas tran meter_top find v(meter) at=235n
meas tran lsb_before find v(lsb) at=115n
meas tran lsb_after find v(lsb) at=175n
let step = v(refp)[0] - v(refn)[0]
let unit_cap_f = abs(meter_bit4 - meter_start) / step * 1e3
let lsb_step_v = lsb_after - lsb_before
let bridge_cap_f = abs(meter_bit0 - meter_bit4) / lsb_step_v * 1e3
let lsb_node_f = unit_cap_f * step / lsb_step_v
let top_node_f = abs(meter_top - meter_bit0) / 0.05 * 1e3
echo "unit_cap_f = $&unit_cap_f"
echo "bridge_cap_f = $&bridge_cap_f"
echo "lsb_node_f = $&lsb_node_f"
echo "top_node_f = $&top_node_f"
echo "lsb_step_v = $&lsb_step_v"
.endc
.end
