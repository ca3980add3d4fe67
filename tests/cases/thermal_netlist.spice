* Netlist for the thermal-node tests of benches/pyras_bench.py

.subckt adc_core A B VSS
xdrv A B VSS drivers
XCTOP A VSS cparasitic c=4f
.ends adc_core

.subckt drivers A B VSS
XR1 A mid VSS rppd w=0.5u l=12u $ first segment, not an rhigh
XR2 mid
+ B VSS rhigh w=0.5u
+ l=20u
* XR9 A B VSS rppd w=0.5u l=1u
XM1 B A VSS VSS sg13_lv_nmos w=1u l=0.13u ; no rsil here
xinner A B VSS inner
.ends drivers

.subckt inner A B VSS
XR3 A B VSS rsil w=0.5u l=3u
XC1 A VSS cap_cmim w=5u l=5u
.ends inner
