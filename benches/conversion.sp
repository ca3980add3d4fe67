Pyras conversion on transistors, with the sequencer in Icarus through d_cosim

* Set per run
* The converter benches rewrite these four values, the solver options, the tran line, a source that
* places breakpoints around earlier solver stops, and the SOA settings below. The input is a
* fraction of full scale (2 VREF) and moves at slew V/s, through its DC value in the middle of
* integration.
.param input_fraction = 0
.param common_mode_shift = 0
.param ripple_vpp = 0
.param slew = 0
.option method=gear reltol=1e-3 klu

.include header.spice
.include cells.spice
.include adc_core.spice

* The kit's MOS models warn on every terminal pair past its limit when SWSOA is 1. The parameter
* must follow the model library to take effect.
.param SWSOA = 0

* Timing
.param period = 976.5625n
.param ramp = 50n
.param t_stop = {54.4 * period}
.param t_middle = {26 * period}

* Supplies and references through their source impedance
* Every source ramps up from 0 V and the run starts from zero (uic), because the floating top plates
* and summing nodes give the circuit no DC operating point.
vdda vdda_source 0 pwl(0 0 {ramp} {vdd})
vripple vdda_source vdda_ripple pulse({-ripple_vpp / 2} {ripple_vpp / 2} {period / 2 + 20n} 1n 1n
+ {period / 2 - 1n} {period})
rdda vdda_ripple vdda 1
vddd vddd_source 0 pwl(0 0 {ramp} {vdd})
rddd vddd_source vddd 1
vrefp vrefp_source 0 pwl(0 0 {ramp} {vref})
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 {ramp} {vref / 2})
rcm vcm_source vcm 10

* Sensor with its filter capacitor
.param input_cm = {vref / 2 + common_mode_shift}
.param input_start = {input_fraction * 2 * vref + slew * (ramp - t_middle)}
.param input_end = {input_fraction * 2 * vref + slew * (t_stop - t_middle)}
vinp vinp_source 0 pwl(0 0 {ramp} {input_cm + input_start / 2} {t_stop} {input_cm + input_end / 2})
rinp vinp_source vinp 1k
cinp vinp 0 50p
vinn vinn_source 0 pwl(0 0 {ramp} {input_cm - input_start / 2} {t_stop} {input_cm - input_end / 2})
rinn vinn_source vinn 1k
cinn vinn 0 50p

* Clock and reset
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {period / 4} 0 {period / 4 + 1n} {vdd})
rrst rst_source rst_n 50
vcal cal_request 0 0

* Sequencer
atobits [clk rst_n cal_request cmpsar cmpdsm] [q_clk q_rst_n q_cal_request q_cmpsar q_cmpdsm] tobits
.model tobits adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
asequencer [q_clk q_rst_n q_cal_request q_cmpsar q_cmpdsm]
+ [q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_t q_e q_sampin q_sampvo q_int q_rst q_cal q_ecal q_ready q_calbusy
+ q_data15 q_data14 q_data13 q_data12 q_data11 q_data10 q_data9 q_data8
+ q_data7 q_data6 q_data5 q_data4 q_data3 q_data2 q_data1 q_data0] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
atolevels
+ [q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_t q_e q_sampin q_sampvo q_int q_rst q_cal q_ecal q_ready q_calbusy
+ q_data15 q_data14 q_data13 q_data12 q_data11 q_data10 q_data9 q_data8
+ q_data7 q_data6 q_data5 q_data4 q_data3 q_data2 q_data1 q_data0]
+ [d7 d6 d5 d4 d3 d2 d1 d0 t e sampin sampvo int rst cal ecal ready calbusy
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0]
+ tolevels
.model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

xcore vinp vinn vrefp vrefn vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t e sampin sampvo int rst cal ecal
+ cmpsar cmpdsm vdda vddd 0 adc_core

.control
set noaskquit
set soa_record = 0
save v(ready) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(e)
+ v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.outp) v(xcore.outn) v(xcore.lsbp) v(xcore.lsbn) v(vinp) v(vinn)
+ i(vdda) i(vddd) i(vrefp) i(vcm)
if $soa_record eq 1
  save all
end
tran 1n 53.125u 0 13n uic
if $soa_record eq 1
  write conversion.raw
  listing e > expanded.txt
end

* READY and the output code in cycle 54, the coarse code on the bus during integration, the fine
* code after cycle 53
meas tran ready_now find v(ready) at=52.978515625u
meas tran ready_before find v(ready) at=52.001953125u
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran data$bit find v(data$bit) at=52.978515625u
end
foreach bit 0 1 2 3 4 5 6 7
  meas tran coarse$bit find v(d$bit) at=19.775390625u
  meas tran fine$bit find v(d$bit) at=52.978515625u
end

* Input at the end of sampling and at the end of integration
let vin = v(vinp) - v(vinn)
meas tran vin_sampled find vin at=1.46u
meas tran vin_end find vin at=40.517578125u

* Settled V_o and the loop bit of every integration cycle
* V_o is read 10 ns before the end of phase 2, and E in the middle of phase 2.
let vo = v(xcore.outp) - v(xcore.outn)
let cycle = 10
while cycle < 42
  let t_settled = (cycle + 0.5) * 976.5625e-9 - 10e-9
  let t_loop = (cycle + 0.25) * 976.5625e-9
  meas tran vo_settled find vo at=$&t_settled
  meas tran loop_bit find v(e) at=$&t_loop
  echo "vo_cycle_$&cycle = $&vo_settled"
  echo "e_cycle_$&cycle = $&loop_bit"
  let cycle = cycle + 1
end
meas tran vo_end find vo at=40.517578125u

* Floating LSB nodes against the rails
meas tran lsbp_max max v(xcore.lsbp) from=0.48828125u to=53.125u
meas tran lsbp_min min v(xcore.lsbp) from=0.48828125u to=53.125u
meas tran lsbn_max max v(xcore.lsbn) from=0.48828125u to=53.125u
meas tran lsbn_min min v(xcore.lsbn) from=0.48828125u to=53.125u

* Supply currents over cycles 2 to 54
meas tran i_vdda avg i(vdda) from=1.46484375u to=53.125u
meas tran i_vddd avg i(vddd) from=1.46484375u to=53.125u
meas tran i_vrefp avg i(vrefp) from=1.46484375u to=53.125u
meas tran i_vcm avg i(vcm) from=1.46484375u to=53.125u
.endc
.end
