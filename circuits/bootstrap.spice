* bootstrap: boosted gate VG = VIN + VDD for the input switches of one side

.subckt bootstrap VIN VG SAMPLE SAMPLEB VDD VSS

* Boost capacitor
* 154 fF against about 15 fF on VG keeps the gate drive near 0.9 VDD.
XCB boost_top boost_bottom cap_cmim w=10u l=10u

* Wire loads (estimates)
XPG VG VSS cparasitic c=4f $ VG bus to five input switches
XPT boost_top VSS cparasitic c=2f

* Capacitor charge in hold
* The PMOS sits in its own n-well on boost_top, the highest node in both phases.
XMCH boost_top VG VDD boost_top sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, to leak little when VIN is near 0 and VG sits just below VDD
XMCL boost_bottom SAMPLEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls the capacitor down ahead of VG

* Boosted gate during sampling
* The NMOS devices on boost_bottom share an isolated p-well tied to boost_bottom, which is VIN while
* sampling and VSS in hold, so their gates never see more than VDD across the oxide or to the well.
XMTG boost_top control VG boost_top sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=2.08u pd=2.08u $ passes the top plate to VG
XMIN VIN VG boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ tau near 10 ns, slower than the kick on VIN, so VG never leads the array plates by more than VDD
XMCU control SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the pass PMOS opens only after VG has fallen
XMCS control SAMPLE boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow start of the pass PMOS, so VG first charges from the supply through the cascode
XMCF control VG boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ then keeps its gate on VIN

* Cascoded discharge
* While sampling, the PMOS holds the cascode source at VDD, so the cascode sees at most VDD from drain
* to source. Its well is tied to that source for the same reason.
XMDC VG VDD cascode cascode sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=2.08u pd=2.08u $ wide, to keep the cascode source high as VG falls
XMDS cascode SAMPLEB VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the capacitor pulls VG down by VIN before the cascode source can fall
XMDH cascode SAMPLEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=2.08u pd=2.08u $ holds the cascode source at VDD and precharges VG from the supply

.ends bootstrap
