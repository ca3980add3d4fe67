Residue integrator bias start-up, from the zero-current state and from a slow supply ramp, against a forced start

* Supply
* One run holds all three starts on the same instance (same mismatch draw). The supply is up at
* t = 0 with the bias held at zero current by the initial conditions below, so only the start-up
* circuit can start it. The supply then falls to 0, ramps back over 1 ms, falls again, and after
* 290 us rises in 1 us while the bench pulls vbp down for 2 us.
Vdd vdd_source 0 pwl(0 {vdd} 100u {vdd} 110u 0 300u 0 1.3m {vdd} 1.5m {vdd} 1.51m 0 1.8m 0 1.801m {vdd})
Rdd vdd_source vdd 1
Ikick xdut.vbp 0 pwl(0 0 1.8m 0 1.80001m 1u 1.802m 1u 1.80201m 0)

* Zero-current state
* No uic: the operating point holds these nets, and in an extracted netlist the pieces of each net
* follow through their wires. A misspelt net is only a warning in ngspice, so the bench checks the
* current at t = 0 below.
.ic v(xdut.vbn)=0 v(xdut.vbnc)=0 v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd}

* References and static phases follow the supply (reset, phase 2)
Ecm vcm_source 0 vdd 0 0.5
Rcm vcm_source vcm 1k
Ehigh high 0 vdd 0 1
Rph1 0 ph1 100
Rph1b high ph1b 100
Rph2 high ph2 100
Rph2b 0 ph2b 100
Rsum 0 sum 100
Rsumb high sumb 100
Rrst high rst 100
Rrstb 0 rstb 100

xdut topp topn outp outn vcm ph1 ph1b ph2 ph2b sum sumb rst rstb vdd 0 integrator

* Top plates at VCM through the array switches
Rtopp vcm topp 2k
Rtopn vcm topn 2k
Ctopp topp 0 0.5p
Ctopn topn 0 0.5p

.option method=gear reltol=1e-4
.control
set noaskquit
save i(vdd)
tran 1u 2m

* Supply current is the bias and the OTA it feeds, averaged once settled
meas tran i_initial find i(vdd) at=0
meas tran i_zero avg i(vdd) from=80u to=100u
meas tran i_slow avg i(vdd) from=1.45m to=1.5m
meas tran i_forced avg i(vdd) from=1.95m to=2m
let ibias_initial_ua = -i_initial*1e6
let ibias_zero_start_ua = -i_zero*1e6
let ibias_slow_ua = -i_slow*1e6
let ibias_forced_ua = -i_forced*1e6
let ratio_zero_start = i_zero/i_forced
let ratio_slow_ramp = i_slow/i_forced
echo "ibias_initial_ua = $&ibias_initial_ua"
echo "ibias_zero_start_ua = $&ibias_zero_start_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "ibias_forced_ua = $&ibias_forced_ua"

* More than 5 % of the running current at t = 0 means the initial conditions missed the bias nets.
* The bench then prints no ratio at all, so the row fails rather than pass on two ordinary starts.
if i_initial/i_forced < 0.05
  echo "ratio_zero_start = $&ratio_zero_start"
  echo "ibias_ratio = $&ratio_zero_start"
  echo "ratio_slow_ramp = $&ratio_slow_ramp"
  echo "ibias_ratio = $&ratio_slow_ramp"
else
  echo "zero-current state not reached at t = 0, so no ratio is printed"
end
.endc
.end
