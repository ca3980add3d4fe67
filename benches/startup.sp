Residue integrator bias start-up, slow supply ramp against a forced start

* Supply
* One run holds both starts on the same instance (same mismatch draw). The supply ramps from 0 to
* VDD in 1 ms with nothing but the start-up circuit to help, then falls back to 0, and after 200 us
* rises in 1 us while the bench pulls vbp down for 2 us.
Vdd vdd_source 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.21m 0 1.5m 0 1.501m {vdd})
Rdd vdd_source vdd 1
Ikick xdut.vbp 0 pwl(0 0 1.5m 0 1.50001m 1u 1.502m 1u 1.50201m 0)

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
tran 1u 1.7m

* Supply current is the bias and the OTA it feeds, averaged over 50 us once settled
meas tran i_slow avg i(vdd) from=1.15m to=1.2m
meas tran i_forced avg i(vdd) from=1.65m to=1.7m
let ibias_slow_ua = -i_slow*1e6
let ibias_forced_ua = -i_forced*1e6
let ratio = i_slow/i_forced
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "ibias_forced_ua = $&ibias_forced_ua"
echo "ibias_ratio = $&ratio"
.endc
.end
