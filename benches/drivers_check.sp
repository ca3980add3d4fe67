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
* Edges of 1 ns, 1.5 ns after CLK rises (E: after CLK falls). Cycles start at 10 ns + k * period:
* 0 sampling, 1 and 2 SAR (bit 6 rises and bit 5 falls at the start of 2), 3 and 4 integration
* (E high from the fall of 3 to the fall of 4), 5 V_o sampling.
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 487.3n {period})
vsampin sampin 0 pwl(0 {vdd} 988.1n {vdd} 989.1n 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vsampvo sampvo 0 pwl(0 0 4894.5n 0 4895.5n {vdd})
vint int 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vrst rst 0 pwl(0 {vdd} 988.1n {vdd} 989.1n 0)
ve e 0 pwl(0 0 3429.6n 0 3430.6n {vdd} 4406.2n {vdd} 4407.2n 0)
vd7 d7 0 {vdd}
vd6 d6 0 pwl(0 0 1964.7n 0 1965.7n {vdd} 2941.3n {vdd} 2942.3n 0)
vd5 d5 0 pwl(0 0 988.1n 0 989.1n {vdd} 1964.7n {vdd} 1965.7n 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vd4 d4 0 0
vd3 d3 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vd2 d2 0 0
vd1 d1 0 pwl(0 0 2941.3n 0 2942.3n {vdd} 4894.5n {vdd} 4895.5n 0)
vd0 d0 0 0

xdrv clk d7 d6 d5 d4 d3 d2 d1 d0 e sampin sampvo int rst
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0
+ lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0
+ tlo tlob ehi ehib elo elob midl midlb midx midxb mid5 mid5b toprst toprstb vos vosb sample sampleb
+ ph1 ph1b ph2 ph2b sum sumb irst irstb cksar ckdsm vddd 0 drivers

* Next stage: both array sides and their bootstraps
xbp vin vgp sample sampleb vdda 0 bootstrap
xbn vin vgn sample sampleb vdda 0 bootstrap
xcp topp lsbp vin vgp vo refp refn vcm toprst toprstb vos vosb
+ hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ vdda tlo ehib elo midl midlb midx midxb mid5 mid5b vdda 0 cdac
xcn topn lsbn vin vgn vo refp refn vcm toprst toprstb vos vosb
+ lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ tlob 0 elob ehi midl midlb midx midxb mid5 mid5b vdda 0 cdac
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
tran 10n 5870n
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
meas tran sample_off when v(sample)=$&low fall=1 td=3425n
meas tran midl_off when v(midl)=$&low fall=1 td=3425n
meas tran midx_off when v(midx)=$&low fall=1 td=3425n
meas tran ph1_fall when v(ph1)=$&low fall=1 td=3425n
meas tran ph2_rise when v(ph2)=$&low rise=1 td=3425n
meas tran lo4_on when v(lo4)=$&low rise=1 td=3425n
meas tran hib7_on when v(hib7)=$&high fall=1 td=3425n
meas tran ehi_on when v(ehi)=$&low rise=1 td=3425n
meas tran sum_on when v(sum)=$&low rise=1 td=3425n

* Start of the next cycle: CLK rises at 3916.4 ns
meas tran ehi_off when v(ehi)=$&low fall=1 td=3912n
meas tran sum_off when v(sum)=$&low fall=1 td=3912n
meas tran midx_on when v(midx)=$&low rise=1 td=3912n
meas tran toprst_on when v(toprst)=$&low rise=1 td=3912n

* V_o sampling: CLK rises at 4892.9 ns
meas tran mid5_off when v(mid5)=$&low fall=1 td=4889n
meas tran vos_on when v(vos)=$&low rise=1 td=4889n
meas tran vos_off when v(vos)=$&low fall=1 td=5380n
meas tran mid5_on when v(mid5)=$&low rise=1 td=5380n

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

* Top-plate reset ahead of the DAC window at the start of phase 1 (50 % points)
let reset_lead_ns = (min(lo4_off_mid, hib7_off_mid)-toprst_start)*1e9
echo "reset_lead_ns = $&reset_lead_ns"
echo "toprst_glitch_v = $&toprst_glitch"

* Break-before-make, smallest margin over the pairs on one node (10 % points; 90 % for a PMOS gate)
let dac_off = max(lo4_off, hib7_off)
let dac_on = min(lo4_on, hib7_on)
let m1 = min(sample_on-dac_off, dac_on-sample_off)
let m2 = min(midl_on-dac_off, dac_on-midl_off)
let m3 = min(ehi_on-midx_off, midx_on-ehi_off)
let m4 = min(sum_on-toprst_off, toprst_on-sum_off)
let m5 = min(vos_on-mid5_off, mid5_on-vos_off)
let bbm_min_ns = min(min(min(m1, m2), min(m3, m4)), m5)*1e9
echo "bbm_min_ns = $&bbm_min_ns"

* SAR flip: one switch of a bit below its threshold before the other passes it
let f1 = min(p_hi6_on-p_lo6_off, n_hi6_on-n_lo6_off)
let f2 = min(p_lo5_on-p_hi5_off, n_lo5_on-n_hi5_off)
let flip_margin_ns = min(f1, f2)*1e9
echo "flip_margin_ns = $&flip_margin_ns"
.endc
.end
