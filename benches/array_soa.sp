Array plates and input switch terminal voltages through SAR steps, integration and its end
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/adc_core.spice
.param vcmv={vref/2}
.param period=976.6n

* supplies and references, 10 ohm each as in the converter benches
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrp vrefp_source 0 {vref}
rrp vrefp_source vrefp 10
vrn vrefn_source 0 0
rrn vrefn_source vrefn 10
vcm vcm_source 0 {vcmv}
rcm vcm_source vcm 10

* Input at +0.5 FS, each side behind 1 kOhm, so that the coarse code 0xC0 is right
vinp vinp_source 0 {vcmv+vref/4}
rinp vinp_source vinp 1k
vinn vinn_source 0 {vcmv-vref/4}
rinn vinn_source vinn 1k

* Sequencer outputs, as the sequencer makes them but with fewer cycles of each step
* Edges of 1 ns, 1.5 ns after a CLK edge. Cycles start at 10 ns + k * period: 0 input sampling, 1 and
* 2 coarse SAR (0x80, then 0xC0), 3 and 4 integration with 0xC0 (E high, then low), 5 and 6 V_o
* sampling (the SAR register back at 0x80 in 6), 7 and 8 fine SAR (0x80, then 0x40). The last step
* moves bit 7 down and bit 6 up at once.
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 487.3n {period})
vsampin sampin 0 pwl(0 {vdd} 988.1n {vdd} 989.1n 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vrst rst 0 pwl(0 {vdd} 2941.3n {vdd} 2942.3n 0)
vint int 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vsampvo sampvo 0 pwl(0 0 4894.5n 0 4895.5n {vdd} 6847.7n {vdd} 6848.7n 0)
ve e 0 pwl(0 0 3429.6n 0 3430.6n {vdd} 4406.2n {vdd} 4407.2n 0 5382.8n 0 5383.8n {vdd})
vd7 d7 0 pwl(0 {vdd} 7824.3n {vdd} 7825.3n 0)
vd6 d6 0 pwl(0 0 1964.7n 0 1965.7n {vdd} 5871.1n {vdd} 5872.1n 0 7824.3n 0 7825.3n {vdd})
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xcore vinp vinn vrefp vrefn vcm clk d7 d6 d5 d4 d3 d2 d1 d0 vddd e sampin sampvo int rst 0 0
+ cmpsar cmpdsm vdda vddd 0 adc_core

* floating plates tied loosely to VCM for the operating point
rtp xcore.topp vcm 1meg
rtn xcore.topn vcm 1meg
rlp xcore.lsbp vcm 1meg
rln xcore.lsbn vcm 1meg

.option method=gear reltol=1e-4
.tran 1n 8420n 0 2n

.control
set worst = 0
run
let supply = v(vdda)[0]

* Node extremes of every plate against the rails, from the input sampling on
* The reference switches' gates sit at a rail, so the wider of the two spans is their worst pair.
set reference = 0
foreach side xcdacp xcdacn
  foreach plate bottom7 bottom6 bottom5 bottom4 bottom_fifth bottom3 bottom2 bottom1 bottom0 bottom_term bottom_e
    meas tran highest max v(xcore.$side[0].$plate) from=980n to=8420n
    meas tran lowest min v(xcore.$side[0].$plate) from=980n to=8420n
    let above_mv = (highest - supply) * 1e3
    let below_mv = -lowest * 1e3
    echo "$side $plate: above VDD $&above_mv mV, below VSS $&below_mv mV"
    let span = (highest + supply - lowest + abs(highest - supply + lowest)) / 2
    if span gt $reference
      set reference = "$&span"
    end
  end
end
meas tran topp_high max v(xcore.topp) from=980n to=8420n
meas tran topp_low min v(xcore.topp) from=980n to=8420n
meas tran topn_high max v(xcore.topn) from=980n to=8420n
meas tran topn_low min v(xcore.topn) from=980n to=8420n
echo "reference_switch_pair_v = $reference"

* Input switches: every pair among VIN, VG, the plates and the well, from the input sampling on
foreach side p n
  let vin = v(vin$side)
  let gate = v(xcore.vg$side)
  let well = v(xcore.xcdac$side[0].well)
  let pair = abs(gate - vin)
  let pair = (pair + abs(gate - well) + abs(pair - abs(gate - well))) / 2
  let pair = (pair + abs(vin - well) + abs(pair - abs(vin - well))) / 2
  foreach plate bottom7 bottom6 bottom5 bottom4 bottom_fifth
    let plate_v = v(xcore.xcdac$side[0].$plate)
    let pair = (pair + abs(vin - plate_v) + abs(pair - abs(vin - plate_v))) / 2
    let pair = (pair + abs(gate - plate_v) + abs(pair - abs(gate - plate_v))) / 2
    let pair = (pair + abs(well - plate_v) + abs(pair - abs(well - plate_v))) / 2
  end
  meas tran pair_worst max pair from=980n to=8420n
  if pair_worst gt $worst
    set worst = "$&pair_worst"
  end
end
echo "input_switch_pair_v = $worst"
.endc

.end
