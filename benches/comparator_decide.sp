Comparator decision time 1 mV beyond its offset, through the capacitor array

.param step=0 outp0=0

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* bottom plates
* The differential step moves the bottom plates after the top plates are released, as in a SAR cycle.
vbotp drvp 0 pulse({vdd/2} {vdd/2+step/2} 20n 1n 1n 1 2)
vbotn drvn 0 pulse({vdd/2} {vdd/2-step/2} 20n 1n 1n 1 2)
rbotp drvp botp 500
rbotn drvn botn 500

* array, 16 unit capacitors a side
XAp1 topp botp cap_cmim w=4.5u l=4.5u
XAp2 topp botp cap_cmim w=4.5u l=4.5u
XAp3 topp botp cap_cmim w=4.5u l=4.5u
XAp4 topp botp cap_cmim w=4.5u l=4.5u
XAp5 topp botp cap_cmim w=4.5u l=4.5u
XAp6 topp botp cap_cmim w=4.5u l=4.5u
XAp7 topp botp cap_cmim w=4.5u l=4.5u
XAp8 topp botp cap_cmim w=4.5u l=4.5u
XAp9 topp botp cap_cmim w=4.5u l=4.5u
XAp10 topp botp cap_cmim w=4.5u l=4.5u
XAp11 topp botp cap_cmim w=4.5u l=4.5u
XAp12 topp botp cap_cmim w=4.5u l=4.5u
XAp13 topp botp cap_cmim w=4.5u l=4.5u
XAp14 topp botp cap_cmim w=4.5u l=4.5u
XAp15 topp botp cap_cmim w=4.5u l=4.5u
XAp16 topp botp cap_cmim w=4.5u l=4.5u
XAn1 topn botn cap_cmim w=4.5u l=4.5u
XAn2 topn botn cap_cmim w=4.5u l=4.5u
XAn3 topn botn cap_cmim w=4.5u l=4.5u
XAn4 topn botn cap_cmim w=4.5u l=4.5u
XAn5 topn botn cap_cmim w=4.5u l=4.5u
XAn6 topn botn cap_cmim w=4.5u l=4.5u
XAn7 topn botn cap_cmim w=4.5u l=4.5u
XAn8 topn botn cap_cmim w=4.5u l=4.5u
XAn9 topn botn cap_cmim w=4.5u l=4.5u
XAn10 topn botn cap_cmim w=4.5u l=4.5u
XAn11 topn botn cap_cmim w=4.5u l=4.5u
XAn12 topn botn cap_cmim w=4.5u l=4.5u
XAn13 topn botn cap_cmim w=4.5u l=4.5u
XAn14 topn botn cap_cmim w=4.5u l=4.5u
XAn15 topn botn cap_cmim w=4.5u l=4.5u
XAn16 topn botn cap_cmim w=4.5u l=4.5u

* top plate wiring and switches, estimates
XWP topp 0 cparasitic c=80f
XWN topn 0 cparasitic c=80f

* top plate reset, released at 10 ns
vrst rstd 0 pulse({vdd} 0 10n 1n 1n 1 2)
rrst rstd rst 500
XSP topp rst cm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN topn rst cm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock driver with about 1 ns edges
vclk clkd 0 pulse(0 {vdd} 40n 1n 1n 488n 976n)
rclk clkd clk 500
XWC clk 0 cparasitic c=10f

xdut topp topn clk outp outn vdd 0 strongarm

* next stage and output wiring
XWOP outp 0 cparasitic c=4f
XWON outn 0 cparasitic c=4f
aread [outp outn] [bitp bitn] reader
.model reader adc_bridge(in_low={vdd/2} in_high={vdd/2})

* held decision from the last cycle
.ic v(outp)={outp0*vdd} v(outn)={vdd-outp0*vdd}

.option method=gear reltol=1e-4
.tran 20p 80n

.control
save vdd clk topp topn outp outn
set lower = -0.03
set upper = 0.03
set start = $lower

* bracket
alterparam step = $lower
reset
run
meas tran voutp find v(outp) at=79n
meas tran voutn find v(outn) at=79n
let differential = v(topp) - v(topn)
meas tran vidlow find differential at=39n
let low_high = voutp gt voutn
set low_high = "$&low_high"
set vidlow = "$&vidlow"
alterparam step = $upper
reset
run
meas tran voutp find v(outp) at=79n
meas tran voutn find v(outn) at=79n
let differential = v(topp) - v(topn)
meas tran vidup find differential at=39n
let up_high = voutp gt voutn
set up_high = "$&up_high"
set vidup = "$&vidup"
let gain = (vidup - $vidlow) / ($upper - $lower)
set gain = "$&gain"
if $low_high eq $up_high
  echo "offset lies outside the bracket: no figure"
  quit 1
end

* offset by bisection
repeat 14
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alterparam step = $middle
  reset
  run
  meas tran voutp find v(outp) at=79n
  meas tran voutn find v(outn) at=79n
  if voutp gt voutn
    set upper = $middle
  else
    set lower = $middle
  end
end
let threshold = ($lower + $upper) / 2
let offset = $vidlow + (threshold - $start) * $gain
set threshold = "$&threshold"
let offset_mv = abs(offset) * 1e3
print offset_mv

* 1 mV beyond the offset, either way, starting from the other decision
* The later of the two outputs sets the decision time, because the next stage reads both.
set offset = "$&offset"
set worst = 0
set decided = 0
foreach sense 1 -1
  let drive = $threshold + $sense * 1e-3 / $gain
  set drive = "$&drive"
  let outp0 = $sense lt 0
  set outp0 = "$&outp0"
  alterparam step = $drive
  alterparam outp0 = $outp0
  reset
  run
  let half = v(vdd)[0]/2
  let trise = -1
  let tup = -1
  let tdown = -1
  meas tran trise when v(clk)=half rise=1
  if $sense gt 0
    meas tran tup when v(outp)=half rise=1
    meas tran tdown when v(outn)=half fall=1
  else
    meas tran tup when v(outn)=half rise=1
    meas tran tdown when v(outp)=half fall=1
  end
  let differential = v(topp) - v(topn)
  meas tran vid find differential at=39n
  let overdrive_mv = (vid - $offset) * 1e3
  print overdrive_mv
  if trise gt 0 and tup gt trise and tdown gt trise
    let took = (tup gt tdown) * tup + (tup le tdown) * tdown - trise
    let worst = $worst
    if took gt worst
      let worst = took
    end
    set worst = "$&worst"
    let decided = $decided + 1
    set decided = "$&decided"
  end
end
if $decided eq 2
  let t_decide_ns = $worst * 1e9
  print t_decide_ns
else
  echo "a decision is missing: no figure"
end
.endc

.end
