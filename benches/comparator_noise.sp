Comparator input-referred noise, an estimate from .noise at the start of evaluation

* supply and differential input
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vdiff diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* clock, high in .noise
vclk clkd 0 dc {vdd} pulse(0 {vdd} 5n 1n 1n 488n 976n)
rclk clkd clk 500

xdut inp inn clk outp outn vdd 0 strongarm

* next stage
XWOP outp 0 cparasitic c=4f
XWON outn 0 cparasitic c=4f

* latch node hold-up
* In DC the evaluating latch would settle at its metastable point with the input pair in triode.
* These noiseless resistors hold the latch nodes 0.1 V below VDD instead, as at the start of
* evaluation, so the tail and input pair are biased as while they integrate.
rholdp vdd xdut.latp 1e12 noisy=0
rholdn vdd xdut.latn 1e12 noisy=0

* KLU gives wrong .noise results, so the sparse solver stays in use here
.option sparse

.control
echo "vn_uv is an estimate from .noise, not from a transient"

* integration time
* The input pair integrates its noise until the integration nodes have fallen to VDD/2. Noise
* averaged over that time T has a bandwidth of 1/(2T), which is the upper limit of the integral.
tran 10p 20n
let half = v(vdd)[0]/2
meas tran trise when v(clk)=half rise=1
meas tran tfall when v(xdut.intp)=half fall=1
let t_integrate_ns = (tfall - trise) * 1e9
let bandwidth_mhz = 1e3 / (2 * t_integrate_ns)
print t_integrate_ns bandwidth_mhz
let top = 1e6 * bandwidth_mhz
set top = "$&top"

* hold-up resistors, six steps
set rhold = 20000
repeat 6
  alter rholdp = $rhold
  alter rholdn = $rhold
  op
  let drop = v(vdd) - v(xdut.latp)
  let rnext = $rhold * 0.1 / drop
  set rhold = "$&rnext"
end
print v(xdut.latp) v(xdut.intp) v(xdut.tail)

* input-referred noise from 1 kHz, which is well below the conversion rate
noise v(xdut.latp, xdut.latn) vdiff dec 20 1k $top
let vn_uv = inoise_total * 1e6
print vn_uv
.endc

.end
