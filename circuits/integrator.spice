* Residue integrator with folded-cascode OTA, switched-capacitor CMFB and self-biased bias
.subckt integrator TOPP TOPN OUTP OUTN VCM PH1 PH1B PH2 PH2B SUM SUMB RST RSTB VDD VSS

* Bias core
* Beta multiplier with K = 4. The unit NMOS (6/4 um) and unit PMOS (4/1 um) stay near weak
* inversion at the 0.25 uA unit current, and every mirror below copies their finger. The NMOS is
* long because the tail's drain moves with VCM.
XMB1 vbn vbn VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB2 vbp vbn rb VSS sg13_lv_nmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMB3 vbn vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 vbp vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB rb VSS VSS rhigh w=0.5u l=62u

* Start-up
* The pull-up is long so that its 0.1 uA stays below what XMS2 sinks at every corner.
XMS1 su VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 su vbn VSS VSS sg13_lv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMS3 vbp su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cascode bias
* Each replica carries one unit, as the OTA cascodes do, so the folding and sink nodes sit one
* resistor drop off the rails (2.3 and 2.8 times the drop on XRB).
XMB5 vbpc vbn VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB6 vbpc vbpc rp VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRP VDD rp VSS rhigh w=0.5u l=142u
XMB7 vbnc vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB8 vbnc vbnc rn VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRN rn VSS VSS rhigh w=0.5u l=173u

* Bias decoupling
XCBN vbn VSS cap_cmim w=8u l=8u
XCBP vbp VDD cap_cmim w=8u l=8u

* Input pair and tail
* The pair is 16/2 um for weak inversion at about 2 uA, which keeps the tail node near 0.26 V at
* ss_cold, and for offset. The tail is 16 units.
XM1 fp sump tail VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM2 fn sumn tail VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM3 tail vbn VSS VSS sg13_lv_nmos w=96u l=4u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* Folding sources
* Eight fixed units and three on the CMFB node, against the nine that the pair half and the sink
* draw. The spare unit keeps the folding node up in reset, when the CMFB node is held at vbp.
* They carry as much current as the input pair, so their mismatch reaches the input almost one to
* one. The 4/1 um unit halves their share of the offset against 2/0.5 um.
XM4 fp vbp VDD VDD sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM5 fn vbp VDD VDD sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM12 fp cmc VDD VDD sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XM13 fn cmc VDD VDD sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* Cascodes and sinks
* One unit of branch current keeps the NMOS side's output resistance high, and the long NMOS
* cascode makes up for the NMOS's low intrinsic gain. The PMOS cascode stays small because its
* gate capacitance sets the folding pole.
XM6 OUTP vbpc fp VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 OUTN vbpc fn VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 OUTP vbnc dp VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 OUTN vbnc dn VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 dp vbn VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM11 dn vbn VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Feedback capacitors, three units a side
* C_S/C_F = 16/3 keeps V_o within +/-0.2 V a side up to the loop's limit of 4 coarse LSB.
XCF1 sump OUTP cap_cmim w=4.5u l=4.5u
XCF2 sump OUTP cap_cmim w=4.5u l=4.5u
XCF3 sump OUTP cap_cmim w=4.5u l=4.5u
XCF4 sumn OUTN cap_cmim w=4.5u l=4.5u
XCF5 sumn OUTN cap_cmim w=4.5u l=4.5u
XCF6 sumn OUTN cap_cmim w=4.5u l=4.5u

* Summing-node switches
* Transmission gates, 4 um a side, keep R_on times C_S under 10 ns at ss_cold for VCM +/- 50 mV.
XS1 TOPP SUM sump VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 TOPP SUMB sump VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 TOPN SUM sumn VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4 TOPN SUMB sumn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reset
* Both plates of C_F go to VCM and the CMFB node to vbp, so every node has a DC path in reset.
XS5 OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6 OUTN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7 sump RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8 sumn RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS9 cmc RSTB vbp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CMFB
* XCC1 and XCC2 (10 fF) sense the output common mode. XCR1 and XCR2 (20 fF) are refreshed to
* VCM - vbp in phase 2 and placed across them in phase 1, when the summing nodes are isolated and
* the output only holds V_o. The sensing capacitors are small because the CMFB loop must stay
* slower than the folding pole. Switch charge sets the common-mode offset (charge over 20 fF), so
* the switches on csb are minimum width.
XCC1 cmc OUTP cap_cmim w=2.6u l=2.6u
XCC2 cmc OUTN cap_cmim w=2.6u l=2.6u
XCR1 csb csp cap_cmim w=3.6u l=3.6u
XCR2 csb csn cap_cmim w=3.6u l=3.6u
XS10 csp PH2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS11 csn PH2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS12 csb PH2B vbp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS13 csp PH1 OUTP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS14 csp PH1B OUTP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS15 csn PH1 OUTN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS16 csn PH1B OUTN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS17 csb PH1B cmc VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends integrator
