calibration on the core: reset through SAMPVO and RST, bit 7 and C_E integration cycles, both orders
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/adc_core.spice
.param vcmv={vref/2}
.option method=gear reltol=1e-4

* Supplies and references through their source impedance, ramped from 0 V (see the conversion deck)
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vdd})
vrp vrefp_source 0 pwl(0 0 50n {vref})
rrp vrefp_source vrefp 10
vrn vrefn_source 0 0
rrn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 50n {vcmv})
rcm vcm_source vcm 10

* No input in calibration: both inputs at VCM behind 1 kOhm
vinp vinp_source 0 pwl(0 0 50n {vcmv})
rinp vinp_source vinp 1k
vinn vinn_source 0 pwl(0 0 50n {vcmv})
rinn vinn_source vinn 1k

* Sequencer outputs
* Edges of 1 ns, 1.5 ns after a CLK edge, cycles start at 10 ns + k * period, CAL high throughout.
* Four calibration conversions, shortened: reset through SAMPVO and RST up to the hold cycle (3, 10,
* 17, 24), which keeps RST alone, then four integration cycles (4-7, 11-14, 18-21, 25-28).
* Bit 7 with (A, B) then (B, A): set A is D7 high, D6..D0 and T low, set B the opposite. E alternates
* from high, so the loop bits cancel every second cycle. C_E with ECAL, (A, B) then (B, A): set A is
* E high and D3 low, set B the opposite, the other bits at the centre code and T low.
.param period=976.6n
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 487.3n {period})
vcal cal 0 pwl(0 0 50n {vdd})
vsampvo sampvo 0 pwl(0 {vdd} 2941.3n {vdd} 2942.3n 0 7824.3n 0 7825.3n {vdd} 9777.5n {vdd} 9778.5n 0
+ 14660.5n 0 14661.5n {vdd} 16613.7n {vdd} 16614.7n 0 21496.7n 0 21497.7n {vdd} 23449.9n {vdd}
+ 23450.9n 0)
vrst rst 0 pwl(0 {vdd} 3917.9n {vdd} 3918.9n 0 7824.3n 0 7825.3n {vdd} 10754.1n {vdd} 10755.1n 0
+ 14660.5n 0 14661.5n {vdd} 17590.3n {vdd} 17591.3n 0 21496.7n 0 21497.7n {vdd} 24426.5n {vdd}
+ 24427.5n 0 28332.9n 0 28333.9n {vdd})
vint int 0 pwl(0 0 3917.9n 0 3918.9n {vdd} 7824.3n {vdd} 7825.3n 0 10754.1n 0 10755.1n {vdd}
+ 14660.5n {vdd} 14661.5n 0 17590.3n 0 17591.3n {vdd} 21496.7n {vdd} 21497.7n 0 24426.5n 0 24427.5n
+ {vdd} 28332.9n {vdd} 28333.9n 0)
vecal ecal 0 pwl(0 0 17590.3n 0 17591.3n {vdd} 21496.7n {vdd} 21497.7n 0 24426.5n 0 24427.5n {vdd}
+ 28332.9n {vdd} 28333.9n 0)
ve e 0 pwl(0 {vdd} 5382.8n {vdd} 5383.8n 0 6359.4n 0 6360.4n {vdd} 7336.0n {vdd} 7337.0n 0 7824.3n 0
+ 7825.3n {vdd} 12219.0n {vdd} 12220.0n 0 13195.6n 0 13196.6n {vdd} 14172.2n {vdd} 14173.2n 0
+ 14660.5n 0 14661.5n {vdd} 18078.6n {vdd} 18079.6n 0 18566.9n 0 18567.9n {vdd} 19055.2n {vdd}
+ 19056.2n 0 19543.5n 0 19544.5n {vdd} 20031.8n {vdd} 20032.8n 0 20520.1n 0 20521.1n {vdd} 21008.4n
+ {vdd} 21009.4n 0 24914.8n 0 24915.8n {vdd} 25403.1n {vdd} 25404.1n 0 25891.4n 0 25892.4n {vdd}
+ 26379.7n {vdd} 26380.7n 0 26868.0n 0 26869.0n {vdd} 27356.3n {vdd} 27357.3n 0 27844.6n 0 27845.6n
+ {vdd})
vd7 d7 0 pwl(0 {vdd} 4406.2n {vdd} 4407.2n 0 4894.5n 0 4895.5n {vdd} 5382.8n {vdd} 5383.8n 0 5871.1n
+ 0 5872.1n {vdd} 6359.4n {vdd} 6360.4n 0 6847.7n 0 6848.7n {vdd} 7336.0n {vdd} 7337.0n 0 11242.4n 0
+ 11243.4n {vdd} 11730.7n {vdd} 11731.7n 0 12219.0n 0 12220.0n {vdd} 12707.3n {vdd} 12708.3n 0
+ 13195.6n 0 13196.6n {vdd} 13683.9n {vdd} 13684.9n 0 14172.2n 0 14173.2n {vdd})
vd6 d6 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vd5 d5 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vd4 d4 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vd3 d3 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0 18078.6n 0 18079.6n
+ {vdd} 18566.9n {vdd} 18567.9n 0 19055.2n 0 19056.2n {vdd} 19543.5n {vdd} 19544.5n 0 20031.8n 0
+ 20032.8n {vdd} 20520.1n {vdd} 20521.1n 0 21008.4n 0 21009.4n {vdd} 24914.8n {vdd} 24915.8n 0
+ 25403.1n 0 25404.1n {vdd} 25891.4n {vdd} 25892.4n 0 26379.7n 0 26380.7n {vdd} 26868.0n {vdd}
+ 26869.0n 0 27356.3n 0 27357.3n {vdd} 27844.6n {vdd} 27845.6n 0)
vd2 d2 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vd1 d1 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vd0 d0 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n
+ {vdd} 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n
+ {vdd} 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd}
+ 13195.6n {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)
vt t 0 pwl(0 0 4406.2n 0 4407.2n {vdd} 4894.5n {vdd} 4895.5n 0 5382.8n 0 5383.8n {vdd} 5871.1n {vdd}
+ 5872.1n 0 6359.4n 0 6360.4n {vdd} 6847.7n {vdd} 6848.7n 0 7336.0n 0 7337.0n {vdd} 11242.4n {vdd}
+ 11243.4n 0 11730.7n 0 11731.7n {vdd} 12219.0n {vdd} 12220.0n 0 12707.3n 0 12708.3n {vdd} 13195.6n
+ {vdd} 13196.6n 0 13683.9n 0 13684.9n {vdd} 14172.2n {vdd} 14173.2n 0)

vsampin sampin 0 0

* Known error: one small MIM capacitor beside the P-side bit 7, 2.35 fF or 7.6 % of a unit, so the
* bit 7 exchange integrates a step of known size and sign. The set deck holds the same capacitor.
XPLANT xcore.xcdacp.bottom7 xcore.topp cap_cmim w=1.2u l=1.2u

xcore vinp vinn vrefp vrefn vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t e sampin sampvo int rst cal ecal
+ cmpsar cmpdsm vdda vddd 0 adc_core

.control
set noaskquit
save v(clk) v(xcore.outp) v(xcore.outn) v(xcore.topp) v(xcore.topn) v(xcore.lsbp) v(xcore.lsbn)
+ v(xcore.xintegrator.sump) v(xcore.xintegrator.sumn) v(xcore.toprst) v(xcore.lsbrst) v(xcore.sum)
+ v(xcore.mid5) v(vcm) v(vdda) v(d7) v(d3) v(e) v(t)
foreach side xcdacp xcdacn
  foreach plate bottom7 bottom6 bottom5 bottom4 bottom_fifth bottom3 bottom2 bottom1 bottom0 bottom_term bottom_e
    save v(xcore.$side[0].$plate)
  end
end
* A 13 ns step limit stopped with 'timestep too small' at 12.2 us (vrefp), where 7 ns runs through
tran 1n 28351n 0 7n uic
write calibration_core.raw

let vcm_level = v(vcm)[length(v(vcm))-1]
let supply = v(vdda)[length(v(vdda))-1]
let vo = v(xcore.outp)-v(xcore.outn)

* Settled V_o, differential, 10 ns before the end of each hold and integration cycle
foreach cycle 3 4 5 6 7 10 11 12 13 14 17 18 19 20 21 24 25 26 27 28
  let t_read = 10e-9+($cycle+1)*976.6e-9-10e-9
  meas tran vo_read find vo at=$&t_read
  let vo_$cycle = vo_read
  echo "vo_cycle_$cycle = $&vo_read"
end

* Steps per cycle: set exchange, offset and loop bit
* (A, B) integrates s + o each cycle and (B, A) -s + o, so the exchange cancels the offset o. The
* loop bit step comes from the first cycle of each bit 7 conversion, where E is high.
let bit7_ab = (vo_7-vo_3)/4
let bit7_ba = (vo_14-vo_10)/4
let bit7_step = (bit7_ab-bit7_ba)/2
let bit7_offset = (bit7_ab+bit7_ba)/2
let e_half_step = ((vo_4-vo_3-bit7_ab)+(vo_11-vo_10-bit7_ba))/2
let e_ab = (vo_21-vo_17)/4
let e_ba = (vo_28-vo_24)/4
let e_step = (e_ab-e_ba)/2
let e_offset = (e_ab+e_ba)/2
let bit7_step_mv = bit7_step*1e3
let bit7_offset_mv = bit7_offset*1e3
let e_half_step_mv = e_half_step*1e3
let e_step_mv = e_step*1e3
let e_offset_mv = e_offset*1e3
let bit7_over_e_half = bit7_step/e_half_step
let e_exchange_over_e_half = e_step/e_half_step
echo "bit7_step_mv = $&bit7_step_mv"
echo "bit7_offset_mv = $&bit7_offset_mv"
echo "e_half_step_mv = $&e_half_step_mv"
echo "e_step_mv = $&e_step_mv"
echo "e_offset_mv = $&e_offset_mv"
echo "bit7_over_e_half = $&bit7_over_e_half"
echo "e_exchange_over_e_half = $&e_exchange_over_e_half"

* Every second bit 7 cycle should add the same, and so should every C_E cycle
let bit7_spread = abs((vo_7-vo_5)-(vo_5-vo_3))+abs((vo_14-vo_12)-(vo_12-vo_10))
let e_spread = abs((vo_21-vo_19)-(vo_19-vo_17))+abs((vo_28-vo_26)-(vo_26-vo_24))
let bit7_spread_mv = bit7_spread*1e3
let e_spread_mv = e_spread*1e3
echo "bit7_spread_mv = $&bit7_spread_mv"
echo "e_spread_mv = $&e_spread_mv"

* LSB nodes from the first hold cycle on, against VCM and the rails
meas tran lsbp_max max v(xcore.lsbp) from=2940n to=28351n
meas tran lsbp_min min v(xcore.lsbp) from=2940n to=28351n
meas tran lsbn_max max v(xcore.lsbn) from=2940n to=28351n
meas tran lsbn_min min v(xcore.lsbn) from=2940n to=28351n
let lsb_deviation = max(max(lsbp_max-vcm_level, vcm_level-lsbp_min), max(lsbn_max-vcm_level, vcm_level-lsbn_min))
echo "lsbp_max_v = $&lsbp_max"
echo "lsbp_min_v = $&lsbp_min"
echo "lsbn_max_v = $&lsbn_max"
echo "lsbn_min_v = $&lsbn_min"
echo "lsb_deviation_v = $&lsb_deviation"

* Top plates late in phase 1 (reset) and late in phase 2 (summing nodes), cycle 6 and cycle 20
meas tran topp_phase1 find v(xcore.topp) at=6300n
meas tran topn_phase1 find v(xcore.topn) at=6300n
meas tran topp_phase2 find v(xcore.topp) at=6800n
meas tran topn_phase2 find v(xcore.topn) at=6800n
meas tran topp_phase1_e find v(xcore.topp) at=19970n
meas tran topp_phase2_e find v(xcore.topp) at=20460n
echo "topp_phase1_v = $&topp_phase1"
echo "topn_phase1_v = $&topn_phase1"
echo "topp_phase2_v = $&topp_phase2"
echo "topn_phase2_v = $&topn_phase2"
echo "topp_phase1_ecal_v = $&topp_phase1_e"
echo "topp_phase2_ecal_v = $&topp_phase2_e"

* Floating top plates at the clock edges of integration
* Rising edge: from the summing switch opening to the reset closing (1 to 4.5 ns after the edge).
* Falling edge: from the reset opening to the summing switch closing (6.5 to 15.5 ns), which holds
* the set exchange. Every bottom plate is read in the rising window, where none may move.
let top_rise = 0
let top_fall = 0
let plate_rise = 0
foreach cycle 4 5 6 7 11 12 13 14 18 19 20 21 25 26 27 28
  let t_rise = 10e-9+$cycle*976.6e-9
  let t_fall = t_rise+488.3e-9
  let w1 = t_rise+1e-9
  let w2 = t_rise+4.5e-9
  let w3 = t_fall+6.5e-9
  let w4 = t_fall+15.5e-9
  foreach top topp topn
    meas tran move pp v(xcore.$top) from=$&w1 to=$&w2
    let top_rise = max(top_rise, move)
    meas tran move pp v(xcore.$top) from=$&w3 to=$&w4
    let top_fall = max(top_fall, move)
  end
  foreach side xcdacp xcdacn
    foreach plate bottom7 bottom6 bottom5 bottom4 bottom_fifth bottom3 bottom2 bottom1 bottom0 bottom_term bottom_e
      meas tran move pp v(xcore.$side[0].$plate) from=$&w1 to=$&w2
      let plate_rise = max(plate_rise, move)
    end
  end
end
let top_float_rise_mv = top_rise*1e3
let top_float_fall_mv = top_fall*1e3
let plate_float_rise_mv = plate_rise*1e3
echo "top_float_rise_mv = $&top_float_rise_mv"
echo "top_float_fall_mv = $&top_float_fall_mv"
echo "plate_float_rise_mv = $&plate_float_rise_mv"

* Every bottom plate against the rails, from the first hold cycle on
let plate_high = -1
let plate_low = 2
foreach side xcdacp xcdacn
  foreach plate bottom7 bottom6 bottom5 bottom4 bottom_fifth bottom3 bottom2 bottom1 bottom0 bottom_term bottom_e
    meas tran highest max v(xcore.$side[0].$plate) from=2940n to=28351n
    meas tran lowest min v(xcore.$side[0].$plate) from=2940n to=28351n
    let plate_high = max(plate_high, highest)
    let plate_low = min(plate_low, lowest)
    echo "extremes $side $plate: $&lowest to $&highest V"
  end
end
let plate_above_supply = plate_high-supply
echo "plate_max_v = $&plate_high"
echo "plate_min_v = $&plate_low"
echo "plate_above_supply_v = $&plate_above_supply"
.endc
.end
