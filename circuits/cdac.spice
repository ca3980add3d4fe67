* cdac: one side of the split capacitor DAC

.subckt cdac TOP LSB VIN VG VO VREFP VREFN VCM TOPRST TOPRSTB LSBRST LSBRSTB VOS VOSB
+ RPB7 RPB6 RPB5 RPB4 RPB3 RPB2 RPB1 RPB0 RN7 RN6 RN5 RN4 RN3 RN2 RN1 RN0 RPBT RNT RPBE RNE
+ MIDL MIDLB MIDT MIDTB MIDE MIDEB MID5 MID5B VDD VSS

* MSB side, bit 7 (8 C_u)
XC7A TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7B TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7C TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7D TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7E TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7F TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7G TOP bottom7 cap_cmim w=4.5u l=4.5u
XC7H TOP bottom7 cap_cmim w=4.5u l=4.5u

* bit 6 (4 C_u)
XC6A TOP bottom6 cap_cmim w=4.5u l=4.5u
XC6B TOP bottom6 cap_cmim w=4.5u l=4.5u
XC6C TOP bottom6 cap_cmim w=4.5u l=4.5u
XC6D TOP bottom6 cap_cmim w=4.5u l=4.5u

* bit 5 (2 C_u)
XC5A TOP bottom5 cap_cmim w=4.5u l=4.5u
XC5B TOP bottom5 cap_cmim w=4.5u l=4.5u

* bit 4 and the fifth unit
XC4A TOP bottom4 cap_cmim w=4.5u l=4.5u
XCFA TOP bottom_fifth cap_cmim w=4.5u l=4.5u

* LSB side, bit 3 (8 C_u)
XC3A LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3B LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3C LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3D LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3E LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3F LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3G LSB bottom3 cap_cmim w=4.5u l=4.5u
XC3H LSB bottom3 cap_cmim w=4.5u l=4.5u

* bit 2 (4 C_u)
XC2A LSB bottom2 cap_cmim w=4.5u l=4.5u
XC2B LSB bottom2 cap_cmim w=4.5u l=4.5u
XC2C LSB bottom2 cap_cmim w=4.5u l=4.5u
XC2D LSB bottom2 cap_cmim w=4.5u l=4.5u

* bit 1 (2 C_u)
XC1A LSB bottom1 cap_cmim w=4.5u l=4.5u
XC1B LSB bottom1 cap_cmim w=4.5u l=4.5u

* bit 0 and the termination unit
XC0A LSB bottom0 cap_cmim w=4.5u l=4.5u
XCTA LSB bottom_term cap_cmim w=4.5u l=4.5u

* C_E (8 C_u)
XCEA LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEB LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEC LSB bottom_e cap_cmim w=4.5u l=4.5u
XCED LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEE LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEF LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEG LSB bottom_e cap_cmim w=4.5u l=4.5u
XCEH LSB bottom_e cap_cmim w=4.5u l=4.5u

* Bridge capacitor
* Its top plate faces the LSB node, so its larger bottom-plate parasitic lands on TOP, where it only
* scales the whole array. The LSB node carries 12 fF of wire (estimate) and 2.5 fF of reset switch,
* so Cb = (24 C_u + 14.5 fF)/15 = 50.72 fF by the kit's area and perimeter terms.
XCB LSB TOP cap_cmim w=5.762u l=5.762u

* Wire loads (estimates)
XPTOP TOP VSS cparasitic c=10f $ top-plate bus over 16 units, bridge plate
XPLSB LSB VSS cparasitic c=12f $ LSB bus over 24 units; counted in the bridge size
XP7 bottom7 VSS cparasitic c=6f
XP6 bottom6 VSS cparasitic c=4f
XP5 bottom5 VSS cparasitic c=3f
XP4 bottom4 VSS cparasitic c=2.5f
XPF bottom_fifth VSS cparasitic c=2.5f
XP3 bottom3 VSS cparasitic c=6f
XP2 bottom2 VSS cparasitic c=4f
XP1 bottom1 VSS cparasitic c=3f
XP0 bottom0 VSS cparasitic c=2.5f
XPT bottom_term VSS cparasitic c=2.5f
XPE bottom_e VSS cparasitic c=6f
XPW well VSS cparasitic c=2f $ isolated p-well of the input switches

* Top plate and LSB node reset
* At ss_cold only the NMOS conducts near VCM (about 15 kOhm at 4 um), which settles a 0.5 V kick to
* 16 bits within the sampling phase. The reset must also hold TOP when sampling starts. A plate that
* sat on VREFN then charges towards an input near VDD at once, while the plates left above the input
* float until VG passes VIN + Vt and follow TOP. With 2 um the floating plates reached 0.3 V above
* VDD at ff_hot. When the reset opens, both top plates step down by about 5 mV, in common mode.
XMTN TOP TOPRST VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds TOP as sampling starts
XMTP TOP TOPRSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the NMOS
* The LSB node has a reset of its own, closed only in sampling phases, because in calibration it
* must float through integration while the top plates are reset in every phase 1.
XMLN LSB LSBRST VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP LSB LSBRSTB VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input switches
* The gate swings to VIN + VDD, so the five switches and their well switch sit in an isolated p-well
* (well) that follows VIN while sampling and is held at VSS otherwise. This keeps every terminal pair
* within VDD of the gate. The narrowest device settles its unit in about 1 ns, far below the tau of the
* source.
XMI7 VIN VG bottom7 well sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 8 C_u
XMI6 VIN VG bottom6 well sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ 4 C_u
XMI5 VIN VG bottom5 well sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMI4 VIN VG bottom4 well sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMIF VIN VG bottom_fifth well sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMWI VIN VG well well sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ well to VIN
XMWO well MID5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ well to VSS

* Integrator output sampling for the fine SAR
* The fine SAR needs only about 10 bits here, so tau may reach 40 ns at ss_cold. Small devices also keep
* down their leakage into the input while it is sampled.
XMO7N VO VOS bottom7 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO7P VO VOSB bottom7 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO6N VO VOS bottom6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO6P VO VOSB bottom6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO5N VO VOS bottom5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO5P VO VOSB bottom5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO4N VO VOS bottom4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO4P VO VOSB bottom4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOFN VO VOS bottom_fifth VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOFP VO VOSB bottom_fifth VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Reference switches
* Near the rails even minimum devices give a few kOhm, so tau stays near 1 ns. On the MSB side the
* PMOS matches the NMOS in on-resistance (1.4 um by 0.3 um against 0.15 um by 0.13 um, within 10 %
* at every corner). The comparator's kick then meets the same switch network on both top plates,
* whichever reference a bit is on, so it stays common mode. The 0.3 um length of these PMOS cuts
* their leakage into the input by three at ff_hot.
XMR7P VREFP RPB7 bottom7 VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMR7N VREFN RN7 bottom7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR6P VREFP RPB6 bottom6 VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMR6N VREFN RN6 bottom6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR5P VREFP RPB5 bottom5 VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMR5N VREFN RN5 bottom5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4P VREFP RPB4 bottom4 VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMR4N VREFN RN4 bottom4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3P VREFP RPB3 bottom3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3N VREFN RN3 bottom3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2P VREFP RPB2 bottom2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2N VREFN RN2 bottom2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1P VREFP RPB1 bottom1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1N VREFN RN1 bottom1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR0P VREFP RPB0 bottom0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR0N VREFN RN0 bottom0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRTP VREFP RPBT bottom_term VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRTN VREFN RNT bottom_term VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMREP VREFP RPBE bottom_e VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMREN VREFN RNE bottom_e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* VCM switches
* Near VCM at ss_cold the NMOS carries the current, so it is twice as wide as the PMOS.
XMM3N VCM MIDL bottom3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM3P VCM MIDLB bottom3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2N VCM MIDL bottom2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2P VCM MIDLB bottom2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMM1N VCM MIDL bottom1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMM1P VCM MIDLB bottom1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM0N VCM MIDL bottom0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM0P VCM MIDLB bottom0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMTN VCM MIDT bottom_term VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMTP VCM MIDTB bottom_term VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMEN VCM MIDE bottom_e VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMEP VCM MIDEB bottom_e VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMFN VCM MID5 bottom_fifth VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMFP VCM MID5B bottom_fifth VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends cdac
