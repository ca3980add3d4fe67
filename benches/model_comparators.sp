Model block run: offsets of the SAR and loop comparators by bisection

.param step_sar=0 step_loop=0

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vsar sar_diff 0 dc {step_sar}
esarp sar_inp cm sar_diff 0 0.5
esarn sar_inn cm sar_diff 0 -0.5
vloop loop_diff 0 dc {step_loop}
eloopp loop_inp cm loop_diff 0 0.5
eloopn loop_inn cm loop_diff 0 -0.5

* one evaluation with about 1 ns edges, 5 ns into the run: an earlier edge, while the run is still
* leaving its operating point, moved the threshold by 0.6 mV
vclk clkd 0 pulse(0 {vdd} 5n 1n 1n 488n 976n)
rclk clkd clk 500
XWC clk 0 cparasitic c=10f

xsar sar_inp sar_inn clk sar_p sar_n vdd 0 strongarm
xloop loop_inp loop_inn clk loop_p loop_n vdd 0 strongarm
XWSP sar_p 0 cparasitic c=4f
XWSN sar_n 0 cparasitic c=4f
XWLP loop_p 0 cparasitic c=4f
XWLN loop_n 0 cparasitic c=4f

.option method=gear reltol=1e-4
.tran 50p 15n

.control
save sar_p sar_n loop_p loop_n
set sar_low = -0.02
set sar_high = 0.02
set loop_low = -0.02
set loop_high = 0.02

* The bracket must hold both decisions
foreach end -0.02 0.02
  alterparam step_sar = $end
  alterparam step_loop = $end
  reset
  run
  meas tran sar_out find v(sar_p) at=14.5n
  meas tran sar_other find v(sar_n) at=14.5n
  meas tran loop_out find v(loop_p) at=14.5n
  meas tran loop_other find v(loop_n) at=14.5n
  let high = (sar_out gt sar_other) + (loop_out gt loop_other)
  if $end lt 0
    if high ne 0
      echo "error: an offset lies below -20 mV"
      quit 1
    end
  else
    if high ne 2
      echo "error: an offset lies above 20 mV"
      quit 1
    end
  end
end

repeat 9
  let sar_middle = ($sar_low + $sar_high) / 2
  let loop_middle = ($loop_low + $loop_high) / 2
  set sar_middle = "$&sar_middle"
  set loop_middle = "$&loop_middle"
  alterparam step_sar = $sar_middle
  alterparam step_loop = $loop_middle
  reset
  run
  meas tran sar_out find v(sar_p) at=14.5n
  meas tran sar_other find v(sar_n) at=14.5n
  meas tran loop_out find v(loop_p) at=14.5n
  meas tran loop_other find v(loop_n) at=14.5n
  if sar_out gt sar_other
    set sar_high = $sar_middle
  else
    set sar_low = $sar_middle
  end
  if loop_out gt loop_other
    set loop_high = $loop_middle
  else
    set loop_low = $loop_middle
  end
end
let sar_offset_v = ($sar_low + $sar_high) / 2
let loop_offset_v = ($loop_low + $loop_high) / 2
echo "sar_offset_v = $&sar_offset_v"
echo "loop_offset_v = $&loop_offset_v"
.endc
.end
