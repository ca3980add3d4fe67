* StrongARM comparator with a NAND set-reset latch

.subckt strongarm INP INN CLK OUTP OUTN VDD VSS

* tail
XM0 tail CLK VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so integration lasts 2 to 3 ns

* input pair
XM1 intp INP tail VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um^2 a device for 2 mV pair offset sigma
XM2 intn INN tail VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XM1

* integration capacitors
XC1 intp VSS cap_cmim w=5u l=5u ; 38 fF sets the integration time and noise
XC2 intn VSS cap_cmim w=5u l=5u ; matches XC1

* regenerative latch
XM3 latp latn intp VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um^2 keeps its offset share small
XM4 latn latp intn VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM3
XM5 latp latn VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um^2 keeps its offset share small
XM6 latn latp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM5

* precharge
XM7 latp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, reset lasts 488 ns
XM8 latn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, reset lasts 488 ns
XM9 intp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, reset lasts 488 ns
XM10 intn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, reset lasts 488 ns

* set-reset latch
* The latch nodes drive the bottom NMOS of each NAND, which sits at 0 V on both sides in reset, so
* the load on latp and latn does not depend on the held decision.
XM11 OUTP latp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM12 OUTP OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM13 OUTP OUTN setp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM14 setp latp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM15 OUTN latn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM16 OUTN OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM17 OUTN OUTP setn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge
XM18 setn latn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives only the bridge

* wire loads, estimates
XCW1 latp VSS cparasitic c=2f
XCW2 latn VSS cparasitic c=2f
XCW3 intp VSS cparasitic c=1f
XCW4 intn VSS cparasitic c=1f

* Output wiring and the input it drives. Without it the hold latch's nodes have only device
* capacitance, and at a clock edge the solver could settle them in their other state in one step.
XCW5 OUTP VSS cparasitic c=2f
XCW6 OUTN VSS cparasitic c=2f

.ends strongarm
