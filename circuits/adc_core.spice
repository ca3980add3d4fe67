* Pyras analog core: split arrays, bootstraps, integrator, comparators and switch drivers

.subckt adc_core VINP VINN VREFP VREFN VCM CLK D7 D6 D5 D4 D3 D2 D1 D0 T E SAMPIN SAMPVO INT RST
+ CAL ECAL CMP_SAR CMP_DSM VDDA VDDD VSS

* Switch drivers
xdrivers CLK D7 D6 D5 D4 D3 D2 D1 D0 T E SAMPIN SAMPVO INT RST CAL ECAL
+ HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 HIB7 HIB6 HIB5 HIB4 HIB3 HIB2 HIB1 HIB0
+ LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 LOB7 LOB6 LOB5 LOB4 LOB3 LOB2 LOB1 LOB0
+ THI THIB TLO TLOB EHI EHIB ELO ELOB MIDL MIDLB MIDT MIDTB MIDE MIDEB MID5 MID5B
+ TOPRST TOPRSTB LSBRST LSBRSTB VOS VOSB SAMPLE SAMPLEB
+ PH1 PH1B PH2 PH2B SUM SUMB IRST IRSTB CKSAR CKDSM VDDD VSS drivers

* Input switch boost
xbootp VINP VGP SAMPLE SAMPLEB VDDA VSS bootstrap
xbootn VINN VGN SAMPLE SAMPLEB VDDA VSS bootstrap

* Arrays: the N side takes the opposite reference for every bit and the termination unit
* In integration the termination units move away from VCM towards the reference of a set bit, so
* the level subtracted lies half a coarse LSB above the SAR threshold and the residue is centred.
xcdacp TOPP LSBP VINP VGP OUTP VREFP VREFN VCM TOPRST TOPRSTB LSBRST LSBRSTB VOS VOSB
+ HIB7 HIB6 HIB5 HIB4 HIB3 HIB2 HIB1 HIB0 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0
+ THIB TLO EHIB ELO MIDL MIDLB MIDT MIDTB MIDE MIDEB MID5 MID5B VDDA VSS cdac
xcdacn TOPN LSBN VINN VGN OUTN VREFP VREFN VCM TOPRST TOPRSTB LSBRST LSBRSTB VOS VOSB
+ LOB7 LOB6 LOB5 LOB4 LOB3 LOB2 LOB1 LOB0 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0
+ TLOB THI ELOB EHI MIDL MIDLB MIDT MIDTB MIDE MIDEB MID5 MID5B VDDA VSS cdac

* Residue integrator
xintegrator TOPP TOPN OUTP OUTN VCM PH1 PH1B PH2 PH2B SUM SUMB IRST IRSTB VDDA VSS integrator

* SAR comparator on the top plates: a high output keeps the trial bit
xcmpsar TOPN TOPP CKSAR CMP_SAR CMP_SARB VDDA VSS strongarm

* Loop comparator on the integrator output
xcmpdsm OUTP OUTN CKDSM CMP_DSM CMP_DSMB VDDA VSS strongarm

* Estimated wire loads
xwtopp TOPP VSS cparasitic c=4f
xwtopn TOPN VSS cparasitic c=4f
xwoutp OUTP VSS cparasitic c=8f
xwoutn OUTN VSS cparasitic c=8f
xwvcm VCM VSS cparasitic c=20f

.ends adc_core
