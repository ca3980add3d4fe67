cdac weights: charge of an exchange of calibration sets into both top plates held at VCM, LSB nodes floating

* Set per run
* Bus levels of the two sets as the sequencer drives them (D7..D0 as a code, T, E). loop_dac_driven
* is 1 when C_E takes its level in both sets, and 0 when it stays on VCM as in a bit measurement.
.param code_a = 128
.param termination_a = 0
.param loop_dac_a = 0
.param code_b = 128
.param termination_b = 0
.param loop_dac_b = 0
.param loop_dac_driven = 0
.option method=gear reltol=1e-6

.include header.spice
.include cells.spice

.param vcmv = {vref / 2}
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vcm vcm 0 {vcmv}
vin vin 0 {vcmv}
vvo vo 0 {vcmv}
vboost vg 0 0

* Top plates held through ammeters, stepped by 10 mV at the end for their capacitance
vhold hold 0 pwl(0 {vcmv} 1310n {vcmv} 1311n {vcmv + 0.01})
vtopp hold topp 0
vtopn hold topn 0

* Charge meters: each top plate's current on an ideal 0.1 pF, so 10 mV is 1 fC. They are cleared
* through the reset, which also gives the operating point a DC path.
fmeterp 0 meterp vtopp 1
cmeterp meterp 0 0.1p
smeterp meterp 0 reset_window 0 meter_clear
fmetern 0 metern vtopn 1
cmetern metern 0 0.1p
smetern metern 0 reset_window 0 meter_clear
.model meter_clear sw vt=0.5 vh=0.1 ron=1 roff=1e16

* Calibration reset to 100 ns: LSB nodes and LSB-side plates on VCM, MSB-side plates on VO
vlsbrst lsbrst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vlsbrstb lsbrstb 0 pwl(0 0 100n 0 101n {vdd})
vvos vos 0 pwl(0 {vdd} 104n {vdd} 105n 0)
vvosb vosb 0 pwl(0 0 104n 0 105n {vdd})
vmidl midl 0 pwl(0 {vdd} 104n {vdd} 105n 0)
vmidlb midlb 0 pwl(0 0 104n 0 105n {vdd})
bmide mide 0 v = {vdd} * (1 - {loop_dac_driven} * (1 - v(reset_window)))
bmideb mideb 0 v = {vdd} - v(mide)
vreset reset_window 0 pwl(0 1 104n 1 105n 0)

* Set windows, every reference switch open for 2 ns around each exchange
* A from 107 ns, B from 402 ns, A from 702 ns, B from 1002 ns
vwindowa window_a 0 pwl(0 0 106n 0 107n 1 400n 1 401n 0 701n 0 702n 1 1000n 1 1001n 0)
vwindowb window_b 0 pwl(0 0 401n 0 402n 1 700n 1 701n 0 1001n 0 1002n 1)

* Gate drives of one group on both sides. The P side puts a high level on VREFP, the N side on VREFN.
.subckt set_drive rpb_p rn_p rpb_n rn_n window_a window_b level_a=0 level_b=0 enable=1
bhighp rpb_p 0 v = {vdd} * (1 - {enable} * ({level_a} * v(window_a) + {level_b} * v(window_b)))
blowp rn_p 0 v = {vdd} * {enable} * ((1 - {level_a}) * v(window_a) + (1 - {level_b}) * v(window_b))
bhighn rpb_n 0 v = {vdd} * (1 - {enable} * ((1 - {level_a}) * v(window_a) + (1 - {level_b}) * v(window_b)))
blown rn_n 0 v = {vdd} * {enable} * ({level_a} * v(window_a) + {level_b} * v(window_b))
.ends set_drive

.func code_bit(code, k) {floor(code / 2 ** k) - 2 * floor(code / 2 ** (k + 1))}
xset7 rpbp7 rnp7 rpbn7 rnn7 window_a window_b set_drive level_a={code_bit(code_a, 7)} level_b={code_bit(code_b, 7)}
xset6 rpbp6 rnp6 rpbn6 rnn6 window_a window_b set_drive level_a={code_bit(code_a, 6)} level_b={code_bit(code_b, 6)}
xset5 rpbp5 rnp5 rpbn5 rnn5 window_a window_b set_drive level_a={code_bit(code_a, 5)} level_b={code_bit(code_b, 5)}
xset4 rpbp4 rnp4 rpbn4 rnn4 window_a window_b set_drive level_a={code_bit(code_a, 4)} level_b={code_bit(code_b, 4)}
xset3 rpbp3 rnp3 rpbn3 rnn3 window_a window_b set_drive level_a={code_bit(code_a, 3)} level_b={code_bit(code_b, 3)}
xset2 rpbp2 rnp2 rpbn2 rnn2 window_a window_b set_drive level_a={code_bit(code_a, 2)} level_b={code_bit(code_b, 2)}
xset1 rpbp1 rnp1 rpbn1 rnn1 window_a window_b set_drive level_a={code_bit(code_a, 1)} level_b={code_bit(code_b, 1)}
xset0 rpbp0 rnp0 rpbn0 rnn0 window_a window_b set_drive level_a={code_bit(code_a, 0)} level_b={code_bit(code_b, 0)}
xsett rpbpt rnpt rpbnt rnnt window_a window_b set_drive level_a={termination_a} level_b={termination_b}
xsete rpbpe rnpe rpbne rnne window_a window_b set_drive level_a={loop_dac_a} level_b={loop_dac_b}
+ enable={loop_dac_driven}

* Termination unit off VCM with the bits, fifth unit on VCM throughout, top-plate resets open
vmidt midt 0 pwl(0 {vdd} 104n {vdd} 105n 0)
vmidtb midtb 0 pwl(0 0 104n 0 105n {vdd})
vmid5 mid5 0 {vdd}
vmid5b mid5b 0 0
vtoprst toprst 0 0
vtoprstb toprstb 0 {vdd}

{instance_p}
{instance_n}

.control
save v(meterp) v(metern) v(lsbp) v(lsbn)
tran 0.1n 1600n 0 0.5n

* Charge into each top plate at the end of every set
foreach side p n
  meas tran q_a1_{$side} find v(meter{$side}) at=395n
  meas tran q_b1_{$side} find v(meter{$side}) at=695n
  meas tran q_a2_{$side} find v(meter{$side}) at=995n
  meas tran q_b2_{$side} find v(meter{$side}) at=1295n
  meas tran q_top_{$side} find v(meter{$side}) at=1595n
  meas tran lsb_a_{$side} find v(lsb{$side}) at=995n
  meas tran lsb_b_{$side} find v(lsb{$side}) at=1295n
  meas tran lsb_max_{$side} max v(lsb{$side}) from=101n to=1300n
  meas tran lsb_min_{$side} min v(lsb{$side}) from=101n to=1300n
end

* Meter volts to fC, each exchange as the charge that φ1 = A, φ2 = B pushes into the integrator
let fc_per_v = 0.1e3
let exchange_1_p = (q_b1_p - q_a1_p) * fc_per_v
let exchange_2_p = (q_b1_p - q_a2_p) * fc_per_v
let exchange_3_p = (q_b2_p - q_a2_p) * fc_per_v
let exchange_1_n = (q_b1_n - q_a1_n) * fc_per_v
let exchange_2_n = (q_b1_n - q_a2_n) * fc_per_v
let exchange_3_n = (q_b2_n - q_a2_n) * fc_per_v
let top_p_ff = (q_top_p - q_b2_p) * fc_per_v / 0.01
let top_n_ff = (q_top_n - q_b2_n) * fc_per_v / 0.01
echo "exchange_1_p_fc = $&exchange_1_p"
echo "exchange_2_p_fc = $&exchange_2_p"
echo "exchange_3_p_fc = $&exchange_3_p"
echo "exchange_1_n_fc = $&exchange_1_n"
echo "exchange_2_n_fc = $&exchange_2_n"
echo "exchange_3_n_fc = $&exchange_3_n"
echo "top_p_ff = $&top_p_ff"
echo "top_n_ff = $&top_n_ff"
echo "lsbp_a_v = $&lsb_a_p"
echo "lsbp_b_v = $&lsb_b_p"
echo "lsbn_a_v = $&lsb_a_n"
echo "lsbn_b_v = $&lsb_b_n"
echo "lsbp_max_v = $&lsb_max_p"
echo "lsbp_min_v = $&lsb_min_p"
echo "lsbn_max_v = $&lsb_max_n"
echo "lsbn_min_v = $&lsb_min_n"
.endc
.end
