drivers check: phase order and gaps, PH1E lead and break-before-make, loaded by both array sides
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcmv={vref/2}
.param period=976.6n
.option method=gear reltol=1e-4

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vrp refp 0 {vref}
vrn refn 0 0
vcm vcm 0 {vcmv}
vin vin 0 {vcmv}
vvo vo 0 {vcmv}

* Sequencer outputs
* Edges of 1 ns, 1.5 ns after a CLK edge. Cycles start at 10 ns + k * period. Conversion: 0 sampling,
* 1 and 2 SAR (bit 6 rises and bit 5 falls at the start of 2), 3 and 4 integration (E high from the
* fall of 3 to the fall of 4), 5 and 6 V_o sampling. Calibration integration: 7 and 8 bit 7 (set A in
* phase 1, set B in phase 2), 9 and 10 C_E with ECAL (E and D3 exchanged on every edge), 11 V_o
* sampling with CAL still high.
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 487.3n {period})
vsampin sampin 0 pwl(0 {vdd} 988.1n {vdd} 989.1n 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vsampvo sampvo 0 pwl(0 0 4894.5n 0 4895.5n {vdd} 6847.7n {vdd} 6848.7n 0 10754.1n 0 10755.1n {vdd})
vint int 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0 6847.7n 0 6848.7n {vdd}
+ 10754.1n {vdd} 10755.1n 0)
vrst rst 0 pwl(0 {vdd} 988.1n {vdd} 989.1n 0)
vcal cal 0 pwl(0 0 6847.7n 0 6848.7n {vdd})
vecal ecal 0 pwl(0 0 8800.9n 0 8801.9n {vdd} 10754.1n {vdd} 10755.1n 0)
ve e 0 pwl(0 0 3429.6n 0 3430.6n {vdd} 4406.2n {vdd} 4407.2n 0
+ 8800.9n 0 8801.9n {vdd} 9289.2n {vdd} 9290.2n 0 9777.5n 0 9778.5n {vdd} 10265.8n {vdd} 10266.8n 0)
vt t 0 pwl(0 {vdd} 6847.7n {vdd} 6848.7n 0 7336n 0 7337n {vdd} 7824.3n {vdd} 7825.3n 0
+ 8312.6n 0 8313.6n {vdd} 8800.9n {vdd} 8801.9n 0)
vd7 d7 0 pwl(0 {vdd} 7336n {vdd} 7337n 0 7824.3n 0 7825.3n {vdd} 8312.6n {vdd} 8313.6n 0
+ 8800.9n 0 8801.9n {vdd})
vd6 d6 0 pwl(0 0 1964.7n 0 1965.7n {vdd} 2941.3n {vdd} 2942.3n 0 7336n 0 7337n {vdd}
+ 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd} 8800.9n {vdd} 8801.9n 0)
vd5 d5 0 pwl(0 0 988.1n 0 989.1n {vdd} 1964.7n {vdd} 1965.7n 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd}
+ 4895.5n 0 7336n 0 7337n {vdd} 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd} 8800.9n {vdd}
+ 8801.9n 0)
vd4 d4 0 pwl(0 0 7336n 0 7337n {vdd} 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd}
+ 8800.9n {vdd} 8801.9n 0)
vd3 d3 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0 7336n 0 7337n {vdd}
+ 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd} 8800.9n {vdd} 8801.9n 0 9289.2n 0 9290.2n {vdd}
+ 9777.5n {vdd} 9778.5n 0 10265.8n 0 10266.8n {vdd} 10754.1n {vdd} 10755.1n 0)
vd2 d2 0 pwl(0 0 7336n 0 7337n {vdd} 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd}
+ 8800.9n {vdd} 8801.9n 0)
vd1 d1 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0 7336n 0 7337n {vdd}
+ 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd} 8800.9n {vdd} 8801.9n 0)
vd0 d0 0 pwl(0 0 7336n 0 7337n {vdd} 7824.3n {vdd} 7825.3n 0 8312.6n 0 8313.6n {vdd}
+ 8800.9n {vdd} 8801.9n 0)

xdrv clk d7 d6 d5 d4 d3 d2 d1 d0 t e sampin sampvo int rst cal ecal
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0
+ lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0
+ thi thib tlo tlob ehi ehib elo elob midl midlb midt midtb mide mideb mid5 mid5b
+ toprst toprstb lsbrst lsbrstb vos vosb sample sampleb
+ ph1 ph1b ph2 ph2b sum sumb irst irstb cksar ckdsm vddd 0 drivers

* Next stage: both array sides and their bootstraps
xbp vin vgp sample sampleb vdda 0 bootstrap
xbn vin vgn sample sampleb vdda 0 bootstrap
xcp topp lsbp vin vgp vo refp refn vcm toprst toprstb lsbrst lsbrstb vos vosb
+ hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ thib tlo ehib elo midl midlb midt midtb mide mideb mid5 mid5b vdda 0 cdac
xcn topn lsbn vin vgn vo refp refn vcm toprst toprstb lsbrst lsbrstb vos vosb
+ lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ tlob thi elob ehi midl midlb midt midtb mide mideb mid5 mid5b vdda 0 cdac
* floating plates tied loosely to VCM for the operating point
rtp topp vcm 1meg
rtn topn vcm 1meg
rlp lsbp vcm 1meg
rln lsbn vcm 1meg

* Comparator clocks, CMFB and summing switches of the integrator (estimates)
cph1 ph1 0 25f
cph1b ph1b 0 25f
cph2 ph2 0 25f
cph2b ph2b 0 25f
csum sum 0 15f
csumb sumb 0 15f
cirst irst 0 10f
cirstb irstb 0 10f

.control
tran 10n 10876.6n
let vd = v(vddd)[0]
let low = 0.1*vd
let mid = 0.5*vd
let high = 0.9*vd
let on = 0.25*vd
let off = 0.7*vd

* Start of an integration cycle: CLK rises at 2939.8 ns
meas tran ph2_fall when v(ph2)=$&low fall=1 td=2935n
meas tran ph1_rise when v(ph1)=$&low rise=1 td=2935n
meas tran sample_on when v(sample)=$&low rise=1 td=2935n
meas tran midl_on when v(midl)=$&low rise=1 td=2935n
meas tran lo4_off when v(lo4)=$&low fall=1 td=2935n
meas tran hib7_off when v(hib7)=$&high rise=1 td=2935n
meas tran toprst_start when v(toprst)=$&mid rise=1 td=2935n
meas tran lo4_off_mid when v(lo4)=$&mid fall=1 td=2935n
meas tran hib7_off_mid when v(hib7)=$&mid rise=1 td=2935n

* End of sampling: CLK rises at 986.6 ns and SAMPIN falls, the reset must stay open
meas tran toprst_glitch max v(toprst) from=986n to=1010n

* End of its sampling phase: CLK falls at 3428.1 ns
meas tran clk_fall when v(clk)=$&mid fall=1 td=3425n
meas tran toprst_mid when v(toprst)=$&mid fall=1 td=3425n
meas tran sample_mid when v(sample)=$&mid fall=1 td=3425n
meas tran toprst_off when v(toprst)=$&low fall=1 td=3425n
meas tran lsbrst_mid when v(lsbrst)=$&mid fall=1 td=3425n
meas tran midl_mid when v(midl)=$&mid fall=1 td=3425n
meas tran sample_off when v(sample)=$&low fall=1 td=3425n
meas tran midl_off when v(midl)=$&low fall=1 td=3425n
meas tran mide_off when v(mide)=$&low fall=1 td=3425n
meas tran midt_off when v(midt)=$&low fall=1 td=3425n
meas tran ph1_fall when v(ph1)=$&low fall=1 td=3425n
meas tran ph2_rise when v(ph2)=$&low rise=1 td=3425n
meas tran lo4_on when v(lo4)=$&low rise=1 td=3425n
meas tran hib7_on when v(hib7)=$&high fall=1 td=3425n
meas tran ehi_on when v(ehi)=$&low rise=1 td=3425n
meas tran sum_on when v(sum)=$&low rise=1 td=3425n
meas tran thi_on when v(thi)=$&low rise=1 td=3425n

* Start of the next cycle: CLK rises at 3916.4 ns
meas tran ehi_off when v(ehi)=$&low fall=1 td=3912n
meas tran sum_off when v(sum)=$&low fall=1 td=3912n
meas tran mide_on when v(mide)=$&low rise=1 td=3912n
meas tran midt_on when v(midt)=$&low rise=1 td=3912n
meas tran thi_off when v(thi)=$&low fall=1 td=3912n
meas tran toprst_on when v(toprst)=$&low rise=1 td=3912n

* V_o sampling, cycles 5 and 6: CLK rises at 4892.9 and 5869.5 ns. In the first cycle the VO
* switches stay open and the DAC comes back in phase 2; in the second they close after the DAC has
* left, and the DAC stays off until SAMPVO falls.
meas tran vos_first max v(vos) from=4889n to=5865n
meas tran mid5_first_phase2 find v(mid5) at=5600n
meas tran mid5_off when v(mid5)=$&low fall=1 td=5865n
meas tran vos_on when v(vos)=$&low rise=1 td=5865n
meas tran vos_off when v(vos)=$&low fall=1 td=6356n
meas tran mid5_on when v(mid5)=$&low rise=1 td=6356n
echo "vos_first_cycle_max_v = $&vos_first"
echo "mid5_first_phase2_v = $&mid5_first_phase2"

* SAR flip with the DAC on: CLK rises at 1963.2 ns, bit 6 goes high and bit 5 low
meas tran p_hi6_on when v(hib6)=$&off fall=1 td=1960n
meas tran p_lo6_off when v(lo6)=$&on fall=1 td=1960n
meas tran n_hi6_on when v(hi6)=$&on rise=1 td=1960n
meas tran n_lo6_off when v(lob6)=$&off rise=1 td=1960n
meas tran p_hi5_off when v(hib5)=$&off rise=1 td=1960n
meas tran p_lo5_on when v(lo5)=$&on rise=1 td=1960n
meas tran n_hi5_off when v(hi5)=$&on fall=1 td=1960n
meas tran n_lo5_on when v(lob5)=$&off fall=1 td=1960n

* Phases (10 % points) and the advance of PH1E (50 % points of TOPRST and SAMPLE)
let gap_rise_ns = (ph1_rise-ph2_fall)*1e9
let gap_fall_ns = (ph2_rise-ph1_fall)*1e9
let ph2_after_clk_ns = (ph2_rise-clk_fall)*1e9
let ph1e_lead_ns = (sample_mid-toprst_mid)*1e9
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "ph2_after_clk_ns = $&ph2_after_clk_ns"
echo "ph1e_lead_ns = $&ph1e_lead_ns"
let lsb_reset_lag_ns = (lsbrst_mid-toprst_mid)*1e9
let lsb_reset_lead_ns = (midl_mid-lsbrst_mid)*1e9
echo "lsb_reset_lag_ns = $&lsb_reset_lag_ns"
echo "lsb_reset_lead_ns = $&lsb_reset_lead_ns"

* Top-plate reset ahead of the DAC window at the start of phase 1 (50 % points)
let reset_lead_ns = (min(lo4_off_mid, hib7_off_mid)-toprst_start)*1e9
echo "reset_lead_ns = $&reset_lead_ns"
echo "toprst_glitch_v = $&toprst_glitch"

* Break-before-make, smallest margin over the pairs on one node (10 % points; 90 % for a PMOS gate)
let dac_off = max(lo4_off, hib7_off)
let dac_on = min(lo4_on, hib7_on)
let m1 = min(sample_on-dac_off, dac_on-sample_off)
let m2 = min(midl_on-dac_off, dac_on-midl_off)
let m3 = min(ehi_on-mide_off, mide_on-ehi_off)
let m4 = min(sum_on-toprst_off, toprst_on-sum_off)
let m5 = min(vos_on-mid5_off, mid5_on-vos_off)
let bbm_min_ns = min(min(min(m1, m2), min(m3, m4)), m5)*1e9
echo "bbm_min_ns = $&bbm_min_ns"

* SAR flip: one switch of a bit below its threshold before the other passes it
let f1 = min(p_hi6_on-p_lo6_off, n_hi6_on-n_lo6_off)
let f2 = min(p_lo5_on-p_hi5_off, n_lo5_on-n_hi5_off)
let flip_margin_ns = min(f1, f2)*1e9
echo "flip_margin_ns = $&flip_margin_ns"

* Termination unit in conversion: VCM switch against its reference switch, and its low side unused
let m6 = min(thi_on-midt_off, midt_on-thi_off)
let term_bbm_ns = m6*1e9
echo "term_bbm_ns = $&term_bbm_ns"
meas tran tlo_conversion_max max v(tlo) from=10n to=5860n
echo "tlo_conversion_max_v = $&tlo_conversion_max"

* Calibration: each switch pair around the edges where its level moves
* A group lists the NMOS gate and the PMOS gate of the side that turns off, the PMOS gate and the
* NMOS gate of the side that turns on, and the bus signal. In bit 7 cycles C_E moves between VCM and
* E (low), against the move of D7. When INT falls (cycle 10, V_o sampling) the termination unit and
* C_E go back to VCM. Both sets of bus latches must be closed (gate at 10 %) before the bus moves,
* and the old side may start to leave its level (gate past 10 % of its swing) only after the
* top-plate reset has closed (rising edge, 90 %) or opened (falling edge, 10 %), and at a rising edge
* after the summing switches have opened. A failed measure leaves its sentinel, which fails the
* margins below.
set edges = ( 7334.5n 7334.5n 7334.5n 7334.5n 7822.8n 7822.8n 7822.8n 7822.8n 8311.1n 9287.7n 9287.7n 9776n 9776n 10264.3n 10752.6n 10752.6n )
set rising = ( 0 0 0 0 1 1 1 1 0 0 0 1 1 0 1 1 )
set nold = ( hi7 lo6 tlo mide lo7 hi6 thi elo lo0 ehi lo3 elo hi3 ehi tlo elo )
set pold = ( hib7 lob6 tlob mideb lob7 hib6 thib elob lob0 ehib lob3 elob hib3 ehib tlob elob )
set pnew = ( lob7 hib6 thib elob hib7 lob6 tlob mideb hib0 elob hib3 ehib lob3 elob midtb mideb )
set nnew = ( lo7 hi6 thi elo hi7 lo6 tlo mide hi0 elo hi3 ehi lo3 elo midt mide )
set bus = ( d7 d6 t d7 d7 d6 t d7 d0 e d3 e d3 e int int )
let hold_margin = 1
let reset_rise_margin = 1
let reset_fall_margin = 1
let sum_margin = 1
let flip_gap = 1
let flip_gap_max = 0
let group = 1
while group le 16
  set td = $edges[$&group]
  set nd_nold = $nold[$&group]
  set nd_pold = $pold[$&group]
  set nd_pnew = $pnew[$&group]
  set nd_nnew = $nnew[$&group]
  set nd_bus = $bus[$&group]
  let off_n = 1
  let off_p = 1
  let leave_n = 0
  let leave_p = 0
  let on_p = 0
  let on_n = 0
  let bus_low = 0
  let bus_high = 0
  let closed = 1
  let closed_late = 1
  let reset_edge = 1
  meas tran off_n when v($nd_nold)=$&low fall=1 td=$td
  meas tran off_p when v($nd_pold)=$&high rise=1 td=$td
  meas tran leave_n when v($nd_nold)=$&high fall=1 td=$td
  meas tran leave_p when v($nd_pold)=$&low rise=1 td=$td
  meas tran on_p when v($nd_pnew)=$&high fall=1 td=$td
  meas tran on_n when v($nd_nnew)=$&low rise=1 td=$td
  meas tran bus_low when v($nd_bus)=$&low cross=1 td=$td
  meas tran bus_high when v($nd_bus)=$&high cross=1 td=$td
  meas tran closed when v(xdrv.bus_open)=$&low fall=1 td=$td
  meas tran closed_late when v(xdrv.bus_open_late)=$&low fall=1 td=$td
  let closed = max(closed, closed_late)
  let switch_off = max(off_n, off_p)
  let switch_leave = min(leave_n, leave_p)
  let switch_on = min(on_p, on_n)
  let bus_move = min(bus_low, bus_high)
  let hold_margin = min(hold_margin, bus_move-closed)
  let flip_gap = min(flip_gap, switch_on-switch_off)
  let flip_gap_max = max(flip_gap_max, switch_on-switch_off)
  if $rising[$&group] eq 1
    let sum_open = 1
    let latch_open = 0
    let latch_open_late = 0
    meas tran reset_edge when v(toprst)=$&high rise=1 td=$td
    meas tran sum_open when v(sum)=$&low fall=1 td=$td
    meas tran latch_open when v(xdrv.bus_open)=$&low rise=1 td=$td
    meas tran latch_open_late when v(xdrv.bus_open_late)=$&low rise=1 td=$td
    let late_delay_ns = (latch_open_late-latch_open)*1e9
    echo "late latches open $&late_delay_ns ns after the others"
    let reset_rise_margin = min(reset_rise_margin, switch_leave-reset_edge)
    let sum_margin = min(sum_margin, latch_open-sum_open)
  else
    meas tran reset_edge when v(toprst)=$&low fall=1 td=$td
    let reset_fall_margin = min(reset_fall_margin, switch_leave-reset_edge)
  end
  let edge_time = $td
  let closed_ns = (closed-edge_time)*1e9
  let bus_ns = (bus_move-edge_time)*1e9
  let reset_ns = (reset_edge-edge_time)*1e9
  let leave_ns = (switch_leave-edge_time)*1e9
  let off_ns = (switch_off-edge_time)*1e9
  let on_ns = (switch_on-edge_time)*1e9
  echo "calibration edge at $td, $nd_nold to $nd_nnew: closed $&closed_ns, bus $&bus_ns, reset $&reset_ns, leave $&leave_ns, off $&off_ns, on $&on_ns ns"
  let group = group + 1
end
let cal_hold_margin_ns = hold_margin*1e9
let cal_reset_rise_ns = reset_rise_margin*1e9
let cal_reset_fall_ns = reset_fall_margin*1e9
let cal_sum_open_ns = sum_margin*1e9
let cal_flip_gap_ns = flip_gap*1e9
let cal_flip_gap_max_ns = flip_gap_max*1e9
echo "cal_hold_margin_ns = $&cal_hold_margin_ns"
echo "cal_reset_rise_ns = $&cal_reset_rise_ns"
echo "cal_reset_fall_ns = $&cal_reset_fall_ns"
echo "cal_sum_open_ns = $&cal_sum_open_ns"
echo "cal_flip_gap_ns = $&cal_flip_gap_ns"
echo "cal_flip_gap_max_ns = $&cal_flip_gap_max_ns"

* Calibration, INT falls at V_o sampling (cycle 10): the termination unit and C_E leave their
* references with the bits (MID5) and reach VCM with the LSB-side bits (MIDL)
meas tran int_mid5_off when v(mid5)=$&low fall=1 td=10752.6n
meas tran int_midl_on when v(midl)=$&low rise=1 td=10752.6n
meas tran int_tlo_off when v(tlo)=$&low fall=1 td=10752.6n
meas tran int_elo_off when v(elo)=$&low fall=1 td=10752.6n
meas tran int_midt_on when v(midt)=$&low rise=1 td=10752.6n
meas tran int_mide_on when v(mide)=$&low rise=1 td=10752.6n
let int_drive_skew_ns = max(abs(int_tlo_off-int_mid5_off), abs(int_elo_off-int_mid5_off))*1e9
let int_vcm_skew_ns = max(abs(int_midt_on-int_midl_on), abs(int_mide_on-int_midl_on))*1e9
echo "int_drive_skew_ns = $&int_drive_skew_ns"
echo "int_vcm_skew_ns = $&int_vcm_skew_ns"

* Calibration: no sampling switch and no LSB-node reset from the first integration cycle on, and the
* VCM switches of the termination unit (and with ECAL, of C_E, after the middle tap) open once INT is up
meas tran lsbrst_cal max v(lsbrst) from=6846.6n to=10752.6n
meas tran sample_cal max v(sample) from=6846.6n to=10752.6n
meas tran midl_cal max v(midl) from=6846.6n to=10752.6n
meas tran vos_cal max v(vos) from=6852.6n to=10752.6n
meas tran midt_cal max v(midt) from=6852.6n to=10752.6n
meas tran mide_ecal max v(mide) from=8811.6n to=10752.6n
echo "lsbrst_cal_max_v = $&lsbrst_cal"
echo "sample_cal_max_v = $&sample_cal"
echo "midl_cal_max_v = $&midl_cal"
echo "vos_cal_max_v = $&vos_cal"
echo "midt_cal_max_v = $&midt_cal"
echo "mide_ecal_max_v = $&mide_ecal"

* Calibration: top-plate reset through phase 1 and open through phase 2 (cycle 7)
meas tran toprst_cal_phase1 min v(toprst) from=7846.6n to=8296.6n
meas tran toprst_cal_phase2 max v(toprst) from=8336.6n to=8786.6n
echo "toprst_cal_phase1_min_v = $&toprst_cal_phase1"
echo "toprst_cal_phase2_max_v = $&toprst_cal_phase2"

* Calibration: bottom plates late in each phase, bit 7 and the termination unit in cycle 7, C_E in
* cycle 9. Set A puts bit 7 and C_E on VREFP on the P side and the termination unit on VREFN.
meas tran bit7_p_a find v(xcp.bottom7) at=8276.6n
meas tran bit7_p_b find v(xcp.bottom7) at=8776.6n
meas tran term_p_a find v(xcp.bottom_term) at=8276.6n
meas tran term_p_b find v(xcp.bottom_term) at=8776.6n
meas tran term_n_a find v(xcn.bottom_term) at=8276.6n
meas tran term_n_b find v(xcn.bottom_term) at=8776.6n
meas tran e_p_a find v(xcp.bottom_e) at=10226.6n
meas tran e_p_b find v(xcp.bottom_e) at=10726.6n
meas tran e_n_a find v(xcn.bottom_e) at=10226.6n
meas tran e_n_b find v(xcn.bottom_e) at=10726.6n
echo "bit7_p_set_a_v = $&bit7_p_a"
echo "bit7_p_set_b_v = $&bit7_p_b"
echo "term_p_set_a_v = $&term_p_a"
echo "term_p_set_b_v = $&term_p_b"
echo "term_n_set_a_v = $&term_n_a"
echo "term_n_set_b_v = $&term_n_b"
echo "e_p_set_a_v = $&e_p_a"
echo "e_p_set_b_v = $&e_p_b"
echo "e_n_set_a_v = $&e_n_a"
echo "e_n_set_b_v = $&e_n_b"
.endc
.end
