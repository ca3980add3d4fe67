* drivers: non-overlapping phases and switch gate drive, kit standard cells

.subckt drivers CLK D7 D6 D5 D4 D3 D2 D1 D0 T E SAMPIN SAMPVO INT RST CAL ECAL
+ HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 HIB7 HIB6 HIB5 HIB4 HIB3 HIB2 HIB1 HIB0
+ LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 LOB7 LOB6 LOB5 LOB4 LOB3 LOB2 LOB1 LOB0
+ THI THIB TLO TLOB EHI EHIB ELO ELOB MIDL MIDLB MIDT MIDTB MIDE MIDEB MID5 MID5B
+ TOPRST TOPRSTB LSBRST LSBRSTB VOS VOSB SAMPLE SAMPLEB
+ PH1 PH1B PH2 PH2B SUM SUMB IRST IRSTB CKSAR CKDSM VDDD VSS

* Delay line
* One RC stage delays the inverted clock, and three taps along its resistor cross the threshold ahead
* of the capacitor node. Every edge is read by a plain inverter at the same slope, so the readout
* delays cancel in the gaps and the advances, which then follow RC alone (about +-21 % over the res
* and cap corners). At tt the early, middle and late taps cross about 4, 6.4 and 8.4 ns after a clock
* edge and the capacitor node about 14 ns after it.
XCLKB clock_bar CLK VDDD VSS sg13g2_inv_1
XREARLY clock_bar tap_early VSS rppd w=0.5u l=102.3u
XRMID tap_early tap_mid VSS rppd w=0.5u l=12.35u
XRLATE tap_mid tap_late VSS rppd w=0.5u l=14u $ sampling switches about 2 ns after the DAC window
XRSLOW tap_late tap_slow VSS rppd w=0.5u l=47.4u $ shorter by the late segment, so PH2 keeps its delay
XCDLY tap_slow VSS cap_cmim w=11.5u l=11.5u
XEARLYB early_bar tap_early VDDD VSS sg13g2_inv_1
XMIDB mid_bar tap_mid VDDD VSS sg13g2_inv_1
XSLOWB slow_bar tap_slow VDDD VSS sg13g2_inv_1
XLATEB late_bar tap_late VDDD VSS sg13g2_inv_1

* Phases
XPH1B PH1B mid_bar VDDD VSS sg13g2_inv_1
XPH1 PH1 PH1B VDDD VSS sg13g2_inv_2
XPH1LB phase1_late_bar late_bar mid_bar VDDD VSS sg13g2_nand2_1 $ late_bar at the output, so the stack node never floats at VSS
XPH1L phase1_late phase1_late_bar VDDD VSS sg13g2_inv_1
XPH2R phase2_raw CLK slow_bar VDDD VSS sg13g2_nor2_1
XPH2B PH2B phase2_raw VDDD VSS sg13g2_inv_1
XPH2 PH2 PH2B VDDD VSS sg13g2_inv_2

* Sampling and reset switches
* A sampling phase starts in three steps: the top-plate reset on the early tap while the DAC still
* drives every plate, the DAC window on the middle tap, and the input, V_o and LSB-side VCM switches on
* the late tap. A reset that closed together with the input switches snapped TOP back while the plates
* floated, and they followed to 1.80 V at ff_hot. The reset stays within CLK high delayed by the early
* tap, so it never overlaps PH2, when the top plates sit on the summing nodes or the SAR comparator.
XMIDLB MIDLB SAMPIN SAMPVO phase1_late VDDD VSS sg13g2_o21ai_1
XMIDL MIDL MIDLB VDDD VSS sg13g2_inv_1
* In a calibration conversion the top plates are also reset in every phase 1 of integration, without
* the input switches. The LSB node keeps the reset of a sampling phase alone: it then floats through
* integration, so set A in phase 1 and set B in phase 2 stay within VCM +- 0.56 V on it. Its reset
* follows TOPRST one gate later instead of reading the early tap again, because a second load on
* early_bar, which follows the slow RC tap, delayed TOPRST by 150 ps.
XTOPREQ top_reset_request CAL INT SAMPVO VDDD VSS sg13g2_a21o_1
XTOPRSTB TOPRSTB SAMPIN top_reset_request early_bar VDDD VSS sg13g2_o21ai_1
XTOPRST TOPRST TOPRSTB VDDD VSS sg13g2_inv_1
XLSBRSTB LSBRSTB TOPRST calibration_integrate_bar VDDD VSS sg13g2_nand2_1 $ INT and SAMPVO never overlap
XLSBRST LSBRST LSBRSTB VDDD VSS sg13g2_inv_1
XVOSB VOSB SAMPVO phase1_late vo_second VDDD VSS sg13g2_nand3_1 $ from the second V_o sampling cycle
XVOS VOS VOSB VDDD VSS sg13g2_inv_1
XSAMPLEB SAMPLEB SAMPIN phase1_late VDDD VSS sg13g2_nand2_1
XSAMPLE SAMPLE SAMPLEB VDDD VSS sg13g2_inv_1

* DAC enable, also the fifth unit's VCM switch
* The array leaves its DAC levels from the middle tap after CLK rises until both PH1 and the late
* phase have fallen, so the DAC comes back only after the switches on the late phase are off. SAMP
* moves 1 to 2 ns after CLK rises, before the early tap, so neither the enable nor the reset drops or
* glitches at the end of sampling. Ending the window on the capacitor node instead, together with PH2,
* made the converter transient stop with 'timestep too small'.
* V_o sampling takes four cycles. In the first the plates leave the coarse code: the top plates are
* reset in phase 1 with the VO switches still open, and in phase 2 the DAC drives the plates to 0x80.
* From the second on, the VO switches join the plates to V_o in every phase 1, and from its phase 2
* the DAC stays off until SAMPVO falls, so the plates keep the V_o that they reached and each phase
* closes the rest of the gap. Driven back to the code in every phase 2, they dumped the same charge
* on the integrator in every phase 1, and at ss_cold the last phase left V_o 30 mV short. Three
* latches count the cycles off SAMPVO: vo_late from phase 2 of the first cycle, vo_second from
* phase 1 of the second and vo_hold from its phase 2, so in the second cycle the DAC still turns off
* at the middle tap, after the top-plate reset has closed. The VO switches wait for vo_second, which
* moves at a rising edge, long before the late tap: vo_late rises at the falling edge, while the
* late tap is still high, and closed them for 7 ns.
XPH1W phase1_wide phase1_late PH1 VDDD VSS sg13g2_or2_1
XSAMP sampling SAMPIN SAMPVO VDDD VSS sg13g2_or2_1
XVOLATE vo_late SAMPVO clock_bar VDDD VSS sg13g2_dlhq_1
XVOSECOND vo_second vo_late CLK VDDD VSS sg13g2_dlhq_1
XVOHOLD vo_hold vo_second clock_bar VDDD VSS sg13g2_dlhq_1

XMID5 MID5 sampling phase1_wide vo_hold SAMPVO VDDD VSS sg13g2_a22oi_1
XMID5B MID5B MID5 VDDD VSS sg13g2_inv_1

* Bus latches
* In calibration the sequencer moves D7..D0, T, E, INT and ECAL on both clock edges. The latches
* close at each edge and open again when PH1 has followed it, at the middle tap, so every plate keeps
* its old level through the edge and moves straight to the new one once the top-plate reset has
* closed (rising edge) or opened (falling edge). With CAL low they stay open. The bus may move 1.5 ns
* after the edge, so CLK reaches the latch gates through two gates only.
* Each latch is a transmission gate, and the level is held on the gates that it drives for the 6 to
* 9 ns from the edge to the middle tap. Kit latch cells took 216 transistors, a quarter of the
* converter's, and a quarter of a conversion's run time, and calibration conversions stopped with
* 'timestep too small' where all twelve opened together.
XPH1C phase1_copy_bar PH1 VDDD VSS sg13g2_inv_1 $ smallest load on PH1
XEDGE edge CLK phase1_copy_bar VDDD VSS sg13g2_xnor2_1
XOPEN bus_open CAL edge VDDD VSS sg13g2_nand2_2
XOPENB bus_open_bar bus_open VDDD VSS sg13g2_inv_1
* Bits 6 to 4 open about 0.8 ns later (tt). They sit on switches of bit 7's size with a half to an
* eighth of its load, so in the bit 7 exchange they settled long before bit 7, and the top plates
* carried their whole step while bit 7 followed. Its plate went to 1.77 V at tt.
* The delay cells run only in calibration. Left on every clock edge in a conversion, the ss_cold
* conversions stopped with 'timestep too small' 9 ns after CLK rose in cycle 1 on every solver
* setting but the last.
XEDGECAL edge_calibration edge CAL VDDD VSS sg13g2_and2_1
XEDGED1 edge_delayed1 edge_calibration VDDD VSS sg13g2_dlygate4sd3_1
XEDGED2 edge_delayed edge_delayed1 VDDD VSS sg13g2_dlygate4sd3_1
XOPENL bus_open_late edge edge_delayed CAL VDDD VSS sg13g2_o21ai_1 $ closes with bus_open
XOPENLB bus_open_late_bar bus_open_late VDDD VSS sg13g2_inv_1
XLD7N D7 bus_open held_d7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, so the bus sees little load
XLD7P D7 bus_open_bar held_d7 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD6N D6 bus_open_late held_d6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD6P D6 bus_open_late_bar held_d6 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD5N D5 bus_open_late held_d5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD5P D5 bus_open_late_bar held_d5 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD4N D4 bus_open_late held_d4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD4P D4 bus_open_late_bar held_d4 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD3N D3 bus_open held_d3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD3P D3 bus_open_bar held_d3 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD2N D2 bus_open held_d2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD2P D2 bus_open_bar held_d2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD1N D1 bus_open held_d1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD1P D1 bus_open_bar held_d1 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD0N D0 bus_open held_d0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLD0P D0 bus_open_bar held_d0 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLTN T bus_open held_t VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLTP T bus_open_bar held_t VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLEN E bus_open held_e VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLEP E bus_open_bar held_e VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLINTN INT bus_open held_int VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLINTP INT bus_open_bar held_int VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLECALN ECAL bus_open held_ecal VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLECALP ECAL bus_open_bar held_ecal VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* A second copy of INT opens only at the late tap, when the LSB-side VCM switches close, so the VCM
* switches of the termination unit and C_E join them when INT falls in calibration. Held low with
* CAL low.
XLLATE int_late int_late_bar INT late_bar CAL VDDD VSS sg13g2_dlhr_1

* Summing node
XSUMB SUMB INT PH2 VDDD VSS sg13g2_nand2_1
XSUM SUM SUMB VDDD VSS sg13g2_inv_1

* Termination unit
* Driven like a bit. In conversion it moves to the high level in phase 2 of integration. In
* calibration it follows the held T through both phases of integration.
XCONVINT conversion_integrate CAL INT VDDD VSS sg13g2_nor2b_1 $ INT and not CAL
XTDRB term_drive_bar conversion_integrate PH2 CAL held_int VDDD VSS sg13g2_a22oi_1
XTDR term_drive term_drive_bar VDDD VSS sg13g2_inv_1
XTLVL term_level held_t CAL VDDD VSS sg13g2_nand2b_1 $ T or not CAL
XTHIB THIB TLOB term_level term_drive VDDD VSS sg13g2_nand3_1 $ drive at VSS
XTHI THI THIB VDDD VSS sg13g2_inv_1
XTLO TLO term_drive_bar term_level THI VDDD VSS sg13g2_nor3_1 $ drive at VDDD
XTLOB TLOB TLO VDDD VSS sg13g2_inv_1

* Loop DAC
* C_E is driven like a bit, each side waiting for the other, because with ECAL it flips between the
* two references on every clock edge. With ECAL it follows the held E in both phases like the
* termination unit. In the other calibration conversions it sits on VCM in phase 1 and on E in phase
* 2 of integration, and moves at the middle tap with the bits. Its VCM switch and its reference
* switches wait for each other, also when ECAL moves.
XCALB calibration_bar CAL VDDD VSS sg13g2_inv_1
XBITCALB bit_calibration_bar held_ecal CAL held_int VDDD VSS sg13g2_nand3b_1 $ CAL, INT and not ECAL
XBITCAL bit_calibration bit_calibration_bar VDDD VSS sg13g2_inv_1
XPH1CP phase1_copy phase1_copy_bar VDDD VSS sg13g2_inv_1
XCALPH2 calibration_phase2 phase1_copy bit_calibration_bar VDDD VSS sg13g2_nor2_1
XCALPH1 calibration_phase1 phase1_copy EHIB ELOB bit_calibration VDDD VSS sg13g2_and4_1
XESELB e_select_bar calibration_bar PH2 CAL held_ecal calibration_phase2 VDDD VSS sg13g2_a221oi_1
XINTB held_int_bar held_int VDDD VSS sg13g2_inv_1
* MIDE sits on the PMOS at VDDD. When INT falls, held INT and MIDE turn their PMOS off last, and with
* MIDE in the middle the two stack nodes floated at VDDD and took its channel charge to 1.69 V.
XEDR e_drive MIDE held_int_bar e_select_bar VDDD VSS sg13g2_nor3_1 $ held INT, the select and not MIDE
XEDRB e_drive_bar e_drive VDDD VSS sg13g2_inv_1
XEHIB EHIB ELOB held_e e_drive VDDD VSS sg13g2_nand3_1 $ drive at VSS
XEHI EHI EHIB VDDD VSS sg13g2_inv_1
XELO ELO e_drive_bar held_e EHI VDDD VSS sg13g2_nor3_1 $ drive at VDDD
XELOB ELOB ELO VDDD VSS sg13g2_inv_1

* VCM switches of C_E and the termination unit
* Outside integration both sit on VCM. In phase 1 of a conversion's integration they reach VCM with
* the top-plate reset on the early tap and stay there through the late phase. Waiting for the late
* tap left the C_E plates floating for 3.5 ns after their references let go, and the top plates'
* moves carried them to 1.72 and -0.34 V at ff_hot. In calibration the termination unit never
* reaches VCM, and C_E does only in phase 1 of bit calibration. When INT falls in calibration they
* leave their references at the middle tap, with the bits, and reach VCM at the late tap, with the
* LSB-side bits. A move to VCM while the LSB-side bits floated took those plates to 1.64 V at tt.
XVCMPH phase1_vcm TOPRSTB INT phase1_late_bar VDDD VSS sg13g2_nand3_1 $ INT in the middle, so no stack node floats as a switch opens beside it
XCALINT calibration_integrate_bar CAL INT VDDD VSS sg13g2_nand2_1
XMIDTB MIDTB phase1_vcm calibration_integrate_bar int_late_bar VDDD VSS sg13g2_nand3_1
XMIDT MIDT MIDTB VDDD VSS sg13g2_inv_1
XMIDEB MIDEB MIDT calibration_phase1 VDDD VSS sg13g2_nor2_1
XMIDE MIDE MIDEB VDDD VSS sg13g2_inv_1

* Integrator reset
XIRSTB IRSTB RST VDDD VSS sg13g2_inv_1
XIRST IRST IRSTB VDDD VSS sg13g2_inv_1

* Bit switches
* Each side of a bit waits for the other to be off before it turns on, so a bit that the SAR flips
* never connects VREFP to VREFN, not even for a few picoseconds.
* The kit's NAND3 stacks its NMOS from input A at the output to C at VSS, and its NOR3 stacks the
* PMOS from A at VDDD to C at the output. MID5 and MID5B go on the device at the rail. On the middle
* NMOS, MID5 falling with Dk low pushed the cut-off stack node 0.32 V below VSS under a high HIBk.
XHIB7 HIB7 LOB7 held_d7 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI7 HI7 HIB7 VDDD VSS sg13g2_inv_1
XLO7 LO7 MID5B held_d7 HI7 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB7 LOB7 LO7 VDDD VSS sg13g2_inv_1
XHIB6 HIB6 LOB6 held_d6 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI6 HI6 HIB6 VDDD VSS sg13g2_inv_1
XLO6 LO6 MID5B held_d6 HI6 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB6 LOB6 LO6 VDDD VSS sg13g2_inv_1
XHIB5 HIB5 LOB5 held_d5 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI5 HI5 HIB5 VDDD VSS sg13g2_inv_1
XLO5 LO5 MID5B held_d5 HI5 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB5 LOB5 LO5 VDDD VSS sg13g2_inv_1
XHIB4 HIB4 LOB4 held_d4 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI4 HI4 HIB4 VDDD VSS sg13g2_inv_1
XLO4 LO4 MID5B held_d4 HI4 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB4 LOB4 LO4 VDDD VSS sg13g2_inv_1
XHIB3 HIB3 LOB3 held_d3 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI3 HI3 HIB3 VDDD VSS sg13g2_inv_1
XLO3 LO3 MID5B held_d3 HI3 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB3 LOB3 LO3 VDDD VSS sg13g2_inv_1
XHIB2 HIB2 LOB2 held_d2 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI2 HI2 HIB2 VDDD VSS sg13g2_inv_1
XLO2 LO2 MID5B held_d2 HI2 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB2 LOB2 LO2 VDDD VSS sg13g2_inv_1
XHIB1 HIB1 LOB1 held_d1 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI1 HI1 HIB1 VDDD VSS sg13g2_inv_1
XLO1 LO1 MID5B held_d1 HI1 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB1 LOB1 LO1 VDDD VSS sg13g2_inv_1
XHIB0 HIB0 LOB0 held_d0 MID5 VDDD VSS sg13g2_nand3_1 $ MID5 at VSS
XHI0 HI0 HIB0 VDDD VSS sg13g2_inv_1
XLO0 LO0 MID5B held_d0 HI0 VDDD VSS sg13g2_nor3_1 $ MID5B at VDDD
XLOB0 LOB0 LO0 VDDD VSS sg13g2_inv_1

* Comparator clocks
* The SAR comparator evaluates only for the first 25 to 30 ns of phase 2 and its set-reset latch
* holds the decision until the clock edge. Left in its decided state, the input device on the high
* top plate sits in deep triode, and its gate current drained 15 fC from that plate in one phase 2
* at ff_hot, which moved the coarse code by two. A current-starved inverter on PH2 ends the window.
XMWP window PH2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMWN window PH2 starve VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMWS starve VDDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 1.4 uA at tt
XCW window VSS cap_cmim w=6u l=6u $ 55 fF, so the window falls through mid-rail about 26 ns after PH2
XWINE window_end window VDDD VSS sg13g2_inv_1
XCKSAR CKSAR PH2B INT window_end VDDD VSS sg13g2_nor3_1
* The loop comparator resets only in the first few ns of each cycle, before phase 1 starts, and
* holds its decision through phase 2. Its reset kicks the integrator output by about 0.4 V in
* common mode, which the OTA must not see while it integrates.
XCKDSM CKDSM CLK PH1B VDDD VSS sg13g2_nand2_1

.ends drivers
