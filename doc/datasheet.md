# Pyras datasheet

Pyras is a 16-bit analog-to-digital converter for bridge and thermocouple sensor chips on IHP SG13G2.
It runs from one 1.2 V supply on sg13_lv devices and converts a differential input of up to ±VREF at
16 kS/s from a 1.024 MHz clock. Each conversion of 64 cycles makes an 8-bit coarse SAR decision,
integrates the residue for 32 cycles in a first-order delta-sigma loop, and converts what is left on
the integrator with an 8-bit fine SAR step on the same capacitor array. The sequencer adds the
three parts with stored weights. A foreground calibration measures those weights from pairs of code
sets of equal value, so capacitor mismatch of the array drops out of the result.

Because the coarse code is subtracted on the very capacitors that sample the input, an error of the
coarse step costs nothing within the loop's range, the fine step's comparator noise reaches the
input divided by 32·16/3 = 171, and the sampling noise is averaged over 32 samples. What the
calibration leaves is mostly the OTA's offset and the leak of its finite gain.

## Block diagram

```
 VINP ─[bootstrap P]─ VGP ─┐                       ┌─[StrongARM, SAR]─── CMP_SAR ──┐
                           ▼                       │                               ▼
 VREFP, VREFN, VCM ──► [array P] ── TOPP ──┬───────┤                          [sequencer] ◄── CLK, RST_N, CAL
                                           │  [integrator: OTA,                    │   │
 VREFP, VREFN, VCM ──► [array N] ── TOPN ──┴─► SC CMFB, C_F] ── OUTP, OUTN         │   └──► DATA[15:0], READY,
                           ▲                                    │    │             │        CAL_BUSY
 VINN ─[bootstrap N]─ VGN ─┘      back onto the arrays ◄────────┘    └─[StrongARM, loop]── CMP_DSM ──► (sequencer)
                                  for the fine step                                 │
              switch gates ◄── [drivers: phases, latches, buffers] ◄── control bus ◄┘
```

Each array side holds 16 unit capacitors (C_u = 31 fF, cap_cmim) on its MSB side and 24 behind a
bridge capacitor on its LSB side, including the termination unit and the loop DAC C_E of 8 units.
Only the MSB side samples the input. The integrator is a folded-cascode OTA with switched-capacitor
common-mode feedback and C_F = 3 C_u a side, so each integration cycle has a gain of G = 16/3.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VINP, VINN | analog input | VDDA | differential input, full scale ±VREF |
| VREFP | analog input | VDDA | positive reference, VREF |
| VREFN | analog input | VSS | negative reference, 0 V |
| VCM | analog input | VDDA | common-mode reference, VREF/2 |
| VDDA | supply | | arrays, bootstraps, integrator and comparators |
| VDDD | supply | | switch drivers |
| VSS | ground | | |
| CLK | digital input | sequencer | conversion clock, 1.024 MHz; high is phase 1 |
| RST_N | digital input | sequencer | asynchronous reset, active low; restores the design weights |
| CAL | digital input | sequencer | a rising edge requests a foreground calibration |
| DATA[15:0] | digital output | sequencer | conversion result, offset binary (32768 is zero input) |
| READY | digital output | sequencer | high for one cycle when DATA has a new result |
| CAL_BUSY | digital output | sequencer | high while the calibration runs |

The code is `DATA = 32768 + 65536·(VINP − VINN)/(2·VREF)` for an ideal converter, clamped to 0 and
65535. One LSB is 2·VREF/65536, 36.6 µV at 1.2 V. The references track the supply in every run
(VREF = VDD), so a bridge excited from the same supply converts ratiometrically.

## Interface timing

### Conversion

Conversions run back to back from the release of RST_N. The sequencer is in cycle 0 of the first
conversion while reset is held, and each rising edge of CLK starts the next cycle. Every bench
releases RST_N while CLK is low, a quarter period before the first rising edge. Other release times
have not been simulated on transistors.

| Cycles | Step |
|---|---|
| 0–1 | the input is sampled on the MSB side of each array, top plates at VCM, integrator in reset |
| 2–9 | coarse SAR, bits 7 to 0 |
| 10–41 | residue integration: the input is sampled again in every phase 1 and integrated in phase 2 |
| 42 | the array returns to its centre code |
| 43–45 | the integrator output is sampled back onto the arrays |
| 46–53 | fine SAR |
| 54 | DATA takes the new result and READY is high |
| 55–63 | idle |

```
cycle      53     54     55           63      0      1     ...     53     54
CLK     ‾|_|‾|_|‾|_|‾|_|‾  ...  ‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾  ...  ‾|_|‾|_|‾|_|‾|_
READY   ________|‾‾‾‾‾‾|________________________________________________|‾‾‾‾‾‾|___
DATA    =======X============== result n =====================================X=====
```

| Timing | Value | Note |
|---|---|---|
| Conversion period | 64 cycles, 62.5 µs | 16 kS/s at 1.024 MHz |
| First READY after reset | 54th rising edge of CLK after RST_N rises | |
| READY | high from the rising edge that starts cycle 54 to the next rising edge | low through a calibration |
| DATA | changes on the rising edge that starts cycle 54 and holds for 64 cycles | read it while READY is high or at READY's falling edge |
| Latency | 54 cycles (52.7 µs) from the start of the conversion | no pipeline |
| Output delay from CLK | at most 3 ns after the edge that moves it | every output, slow corner with a 5 % derate, 0.663 ns of slack on the worst (a DAC code bit), run N |

The code follows the mean of the 32 input samples taken in phase 1 of cycles 10 to 41, as long as the
input stays within the slew limit below. A ramp through zero in the middle of integration converts
like zero input (see the slew run in the table below), so the converter behaves like an integrating
converter with a 31.25 µs window, not like a sample-and-hold.

### Calibration

CAL is sampled on rising edges of CLK. A rise (low at one rising edge, high at a later one) requests
a calibration, which starts at the next conversion boundary. The conversion under way finishes and
gives its READY. The calibration then runs 36 calibration conversions (2304 cycles, 2.25 ms) with no
input, four for each of bits 0 to 7 and C_E. CAL_BUSY rises with the rising edge that starts the first
and falls with the one that ends the last. READY stays low in between. The new weights take effect at
once, so the first READY after CAL_BUSY falls carries a calibrated result. A rise of CAL during a
calibration is ignored, and CAL may stay high. RST_N at any time ends a calibration and restores the
design weights.

```
CLK       ‾|_|‾|_|‾ ... ‾|_|‾|_|‾|_|‾ ...               ... ‾|_|‾|_|‾|_|‾ ... ‾|_|‾
CAL       ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ (may stay high or fall at any time) ______
cycle          n: 52 .. 63  | cal 1: 0 .. 63 | ... | cal 36: 0 .. 63 | 0 .. 52
CAL_BUSY  __________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________
READY     ______|‾|_____________________________________________________________|‾|__
```

The input need not be held during the calibration, because no calibration conversion samples it.
Each weight comes from four readings with the code sets exchanged in the second and fourth, so the
OTA's offset cancels in it. Because each weight is built on
those below it, the error of the first measurements reaches the MSB weights as a common gain error,
and the step at each coarse transition carries only its own reading's error.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V | |
| Temperature | −20 | 27 | 85 | °C | |
| VREFP (VREF) | | VDD | | V | every run ties VREF to the supply |
| VCM | | VREF/2 | | V | |
| Clock frequency | | 1.024 | | MHz | no other frequency has been simulated |
| Differential input | −VREF | | +VREF | V | converted on transistors at 0 and ±0.45 FS, on the model from −0.49 to +0.49 FS |
| Input common mode | VCM − 0.1 | VCM | VCM + 0.1 | V | each input between 0 V and VDD |
| Input slew, differential | | | 0.25 | V/ms | a full-scale sine up to about 35 Hz |
| Source impedance | | 1 kΩ with 50 pF to ground | | | the benches' sensor model; no other source has been simulated |
| Input leakage, each input | | 0.1 | 7.4 | nA | 7.4 nA at ff_hot from the array's block runs |
| Supply and reference source resistance | | 1 and 10 | | Ω | the benches' values |

The slew limit comes from the loop's tolerance, which is 4 coarse LSB (8.44 mV each at 1.08 V). The
centred residue, the uncalibrated MSB transition, both comparators' offsets, the OTA's offset and the
DAC's settling take 2.8 of them at 3σ, which leaves 1.2 coarse LSB (10 mV) for the input's movement
over the 40 µs of coarse step and integration.

Only the output common mode is controlled, so an input common-mode error moves the integrator's
summing nodes by about −0.9 times the error. The OTA keeps its gain over the stated range, and the
converter was run at both ends of it at ss_cold.

The input leakage is static and depends on the input level, so through a high-impedance source it
becomes a small gain and linearity error at hot. Through 1 kΩ it is below 8 µV, through 10 kΩ
77 µV (2 LSB) at ff_hot.

## Electrical characteristics

Every figure comes from the runs in the table of runs below, at the corners of the specification:
tt (1.2 V, 27 °C), ss_cold (ss devices and wcs passives, 1.08 V, −20 °C) and ff_hot (ff devices and
bcs passives, 1.32 V, 85 °C). Min and Max are taken over the three corners, Typ is tt. Mismatch gives
the spread over the fixed-seed samples of the run named, at the corner named. A figure that no run
has made reads "not run" with the reason, and a figure that misses its limit is marked unmet.

The Crossings column gives the lowest and highest figure over six crossings of the specification's
process, supply and temperature ranges (run J), misses included. The passives are typical unless
named, and VREF follows the supply as at the corners.

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | −20 °C | typical |
| ff_hot_low | ff | 1.08 V | 85 °C | typical |
| sf_typ | sf | 1.2 V | 27 °C | typical |
| fs_typ | fs | 1.2 V | 27 °C | typical |
| ss_bcs_cold_low | ss | 1.08 V | −20 °C | bcs |
| ff_wcs_hot_high | ff | 1.32 V | 85 °C | wcs |

The six block benches ran at every crossing. On transistors only zero input was converted, once
and alone, at ff_hot_low, where the OTA keeps least gain over its swing. The rows of the three test inputs, of the
supply and common-mode benches and of the model were not run at the crossings.

Sources: **T** is a whole conversion on transistors with the sequencer in the loop, the extracted
integrator (Magic, capacitance only) and schematics with estimated wire loads for the arrays,
bootstraps, comparators and drivers. **X** is the extracted integrator with schematic loads.
**S** is a schematic block. **M** is the real-number model with parameters from block runs at the
same corner. **L** is the sequencer's logic in Icarus. **F** is the sequencer as routed by the
OpenROAD flow, timed with the flow's extracted parasitics.

### Conversion on transistors

Design weights and nominal capacitors, test inputs −0.45, 0 and +0.45 FS.

| Parameter | Limit | Min | Typ | Max | Unit | Crossings | Mismatch | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Code error of the three test inputs, of 65536 | ≤ 1 | 0.011 | 0.011 | 0.015 | % | 0.0061, zero input alone at ff_hot_low | | T | N, J |
| Zero input from the line through ±0.45 FS | ≤ 16 | 1 | 1 | 2.5 | LSB | not run | 6 to 19.5 at tt, 4 seeds (19.5 past 16, design weights) | T | N, E2 |
| Codes at −0.45, 0, +0.45 FS (ideal 3276.8, 32768, 62259.2) | | 3267, 32761, 62254 | 3270, 32761, 62254 | 3270, 32764, 62256 | | 32764, zero input at ff_hot_low | 3246 to 3333, 32725 to 32829, 62231 to 62317 | T | N, E2, J |
| Coarse code against the ideal coarse code | ≤ 1 | 0 | 0 | 0 | coarse LSB | 0, zero input at ff_hot_low | 0 to 1 at tt | T | N, E2, J |
| Peak settled integrator output, differential | ≤ 0.48 | 0.185 | 0.203 | 0.222 | V | 0.176, zero input at ff_hot_low | 0.198 to 0.232 at tt | T | N, E2, J |
| Same, 0.25 V/ms ramp through zero | ≤ 0.48 | | | | V | not run | 0.213 to 0.249 at ss_cold, 2 seeds | T | F2 |
| Code against its unquantized residue (fine transfer) | ≤ 1.5 | 0.34 | 0.34 | 1.19 | LSB | 1.18, zero input at ff_hot_low, on two-cycle V_o sampling | not run | T | N, J |
| Model against transistors on the zero-input error | ≤ 8 | 0 | 3 | 3 | LSB | not run | not run | T, M | N |
| Zero-input code shift, 30 mVpp at 1.024 MHz on VDDA | ≤ 16 | 0 | 0 | 2 | LSB | not run | not run | T | N |
| Supply rejection from the residue, stretch | ≥ 60 | 77.6 | 80.2 | 87.0 | dB | not run | not run | T | N |
| Zero-input code shift, input common mode VCM ± 0.1 V | ≤ 16 | | | 2 (ss_cold) | LSB | not run | not run | T | N |
| Power, both supplies and the references, analog core | | 5.8 | 11.9 | 28.5 | µW | 15.5, zero input alone at ff_hot_low | 11.8 to 12.6 at tt | T | N, E2, J |
| Same, three test inputs on the first calibration drivers | | | 11.86 | | µW | | | T | B |
| Same, +0.2 FS | | | 11.9 | | µW | | | T | D4 |
| Power of the converter, analog core and sequencer | ≤ 80 at tt | | 55.2 | | µW | not run | | T, F | N |
| Every MOS terminal pair, −0.45 FS at ff_hot | ≤ 1.6 | | | 1.603, unmet (102 points on 3 devices) | V | not run | | T | G5 |
| Same, zero input through the second conversion at ff_hot | ≤ 1.6 | | | 1.601, unmet (6 points on 3 devices) | V | not run | | T | G5 |
| Same, a bit-7 calibration conversion at ff_hot | ≤ 1.6 | | | 1.642, unmet (714 points on 17 devices) | V | not run | | T | G5 |

At tt the three codes sit 5 to 7 LSB below their ideal values, which is an offset of about −6 LSB
with a gain error under 0.01 %. The calibration removes neither, because it measures the weights
against the termination unit and does not see offset.

The converter's power at tt is the analog core's 11.9 µW and the sequencer's 43.3 µW from the flow
at its typical corner (1.2 V, 25 °C), both from run N, 55.2 µW in all. That meets the specification's 80 µW
but not the 49 µW of the power budget, because the sequencer draws four times its 10 µW allowance
(see Sequencer below).

Zero input at ff_hot_low read 32764 (coarse 127, loop sum 0, fine 124) against an unquantized
32762.82, with the OTA at its least gain over the swing. The fine step's bit-2 trial was a tie
(−33 µV on the comparator), which the first run of that crossing had decided the other way (32762). Every comparator decision of the coarse step
was made on more than 3 mV. The loop comparator fires while the outputs recover from each rising
edge, so near V_o = 0 it can misjudge a few millivolts, which is below 0.1 coarse LSB at the
integrator's input. The C_E bottom plates leave the rails by about 0.3 V for 5 ns after every rising
edge that ends a phase 2 with E low (1.42 V at most across a terminal pair), while the top plates and
LSB nodes are reset, so no charge that the conversion keeps is lost.

### Integrator and comparators

| Parameter | Limit | Min | Typ | Max | Unit | Crossings | Mismatch | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| OTA DC gain with its load | ≥ 60 | 71.4 | 75.3 | 77.8 | dB | 70.1 to 79.1 | | X | C, D2, J |
| OTA DC gain at V_o = ±0.24 V a side | ≥ 66 | 67.8 | 72.4 | 74.4 | dB | 56.0 (ff_hot_low, unmet) to 77.6 | | X | C, J |
| OTA loop phase margin | ≥ 60 | 76.4 | 76.4 | 84.1 | degrees | 75.0 to 85.0 | | X | C, D2, J |
| OTA loop unity-gain frequency | | | 5.05 | | MHz | not run | | X | D2 |
| CMFB loop phase margin | ≥ 60 | 92.6 | 92.6 | 93.5 | degrees | 89.5 to 96.4 | | X | C, J |
| OTA input-referred offset | ≤ 4.22 | | | | mV | 2.07 to 2.25, worst of 8 at each | 2.22 worst of 8 at ss_cold | X | C, J |
| Bias current, zero-current start and slow ramp, against a forced start | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | | 1, slow ramp only | | X | C, J |
| Integrator DRC, LVS and extraction | clean, match | | pass | | | | | layout | C |
| Comparator noise, an estimate from .noise | ≤ 300 | 122 | 150 | 178 | µV rms | 128 to 181 | | S | C, J |
| Comparator decision, 1 mV beyond its offset | ≤ 20 | 4.6 | 5.4 | 7.6 | ns | 4.82 to 7.05, and 4.88 to 7.17 worst of 8 at each | 7.68 worst of 8 at ss_cold | S | C, J |
| SAR kick on the top-plate difference | ≤ 1 | 0.65 | 0.78 | 0.78 | mV | 0.53 to 1.03 (fs_typ, unmet) | | S | C, J |

Two rows of the project's own are missed at a crossing, and both misses stand. At ff_hot_low the
OTA keeps 70.1 dB at rest but only 56.0 dB at ±0.24 V a side, because hot and at 1.08 V both of its
output cascodes are left with about 0.1 V. Its gain stays above 66 dB up to about ±0.16 V a side
(0.32 V differential), and every transistor conversion so far settled within 0.23 V differential,
where 68.7 dB remains. The fix is shorter cascode-bias resistors in the drawn integrator, which has
not been redrawn. At fs_typ the SAR kick reads 1.034 mV, because the fast NMOS and slow PMOS
reference switches of the MSB plates differ most there and the comparator's common-mode pull turns
into a difference. No single PMOS width holds every corner and crossing, and the locked corners come
first. The kick uses a fifth of its share of the loop tolerance, and every decision was right.

Run A read the same figures on these benches as run C. The comparator noise is an estimate from
`.noise` at the start of evaluation, because ngspice has no periodic noise analysis and its devices
are silent in a transient. For the same reason no noise figure of the whole converter comes from
transistors, and the SNDR rows below come from the model.

### Model after calibration

Coherent −1 dBFS sine of 4096 conversions in bin 7 (27.3 Hz), after a full calibration through the
sequencer. Typ is the tt run with nominal capacitors. Min and Max include the eight mismatch samples
at each corner. The rows of run D5 come from the staircase and the amplitude sweep behind the curves
below, on two mismatch samples at tt.

| Parameter | Limit | Min | Typ | Max | Unit | Crossings | Mismatch | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| SNDR after calibration | ≥ 78 | 82.94 | 84.46 | 85.05 | dB | not run | 83.81 to 84.58 at tt, 84.07 to 84.81 at ss_cold, 82.94 to 83.92 at ff_hot | M | N |
| SFDR after calibration | ≥ 88 | 95.1 | 106.3 | 108.5 | dB | not run | 99.4 to 103.2 at tt, 99.5 to 106.8 at ss_cold, 95.1 to 106.0 at ff_hot | M | N |
| SNDR, stretch, nominal capacitors | ≥ 84 | 83.60 (ff_hot), unmet | 84.46, met | 85.05 (ss_cold), met | dB | not run | | M | N |
| SNDR with design weights, same conversions | | 66.2 | 84.56 | 84.56 | dB | not run | 66.3 to 74.6 at tt, 66.3 to 74.1 at ss_cold, 66.2 to 75.5 at ff_hot | M | N |
| Largest distance from the fitted line, calibrated | | | | | LSB | not run | 4.5 and 4.3 at tt, seeds 1 and 2 | M | D5 |
| Same, design weights | | | | | LSB | not run | 13.9 and 13.2 at tt, seeds 1 and 2 | M | D5 |
| Gain error after calibration, against 2·VREF | | | | | % | not run | −0.018 and −0.315 at tt, seeds 1 and 2 | M | D5 |
| Same, design weights | | | | | % | not run | +0.022 and +0.001 at tt, seeds 1 and 2 | M | D5 |
| Offset, zero input | | | | | LSB | not run | −99.4 and +18.1 at tt, seeds 1 and 2 | M | D5 |
| SNDR at −60 dBFS after calibration, plus 60 dB (dynamic range) | | | | | dB | not run | 86.7 and 86.1 at tt, seeds 1 and 2 | M | D5 |
| Noise and distortion at −60 dBFS, input-referred | | | | | µV rms | not run | 39.1 and 41.9 at tt, seeds 1 and 2 | M | D5 |
| Sequencer bench around the model, failures | 0 | | 0 | | | | | L, M | C |
| Unknown sequencer outputs after reset | 0 | | 0 | | | | | L | C |

Run D5 draws the capacitor mismatch of seeds 1 and 2 at tt, on the model with four-cycle V_o
sampling; at −1 dBFS it read 84.20 and 84.48 dB SNDR, inside the spread of run N's eight samples. The offset of each sample comes from the OTA's input-referred offset of that
sample (−3.04 and +0.66 mV in its block runs). The summing node settles to the offset in every
transfer, so it reaches the input scaled by the top plate's capacitance over the sampling
capacitance, about 1.2. Where the offset matters, the system must remove it, for example by
converting a shorted input or by reversing the bridge excitation.

The gain after calibration follows the termination unit, because every weight is measured against
it and it is the one unit whose weight is taken as exact. Its mismatch against the rest of the array
(0.22 % at 1σ for one unit) becomes a gain error of the converter, which the design weights do not
have. A measurement that needs its gain to better than about 0.7 % (3σ of one unit) must calibrate
the gain at system level.

### Calibration on transistors

`make calibration-steps` runs calibration conversions of bit 0, bit 7 and C_E at tt, each with its
sets in both orders, started at their step by a wrapper of the sequencer. A step's δ is half the
difference of its two readings and its offset half their sum. Each δ is held against a block run of
the same array, which gives what an exact calibration reads. In run I2 on the drivers before the C_E handover change all
six conversions landed, five of them after one or two solver stops.

| Parameter | Limit | Reading | Block run | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Bit 0 readings, sets (A, B) and (B, A) | | −7.50, −7.50 | | LSB | T | I2 |
| Bit 7 readings, sets (A, B) and (B, A) | | −7.50, −6.00 | | LSB | T | I2 |
| C_E readings, sets (A, B) and (B, A) | | −6.00, −6.00 | | LSB | T | I2 |
| δ_0, bit 0 against the termination unit | within 4 of the block run | 0.00 | −0.001 | LSB | T | I2 |
| δ_7, bit 7 against bits 6 to 0 and the termination unit | within 4 of the block run | −0.75 | −0.090 | LSB | T | I2 |
| δ_E, C_E against bit 3 | within 4 of the block run | 0.00 | −0.001 | LSB | T | I2 |
| Offsets of the bit 0, bit 7 and C_E readings | | −7.5, −6.75, −6.0 | | LSB | T | I2 |
| Peak settled integrator output | ≤ 0.48 | 0.197 (bits 0 and 7), 0.011 (C_E) | | V | T | I2 |
| Floating LSB node, largest distance from VCM | ≤ 0.56 | 0.639, unmet (bit 7) | 0.42 | V | T | I2 |
| Floating LSB node, smallest margin to the rails | ≥ 0 | −0.039, unmet (bit 7, 1.239 V for about 7 ns) | 0.18 | V | T | I2 |
| δ_0, δ_7 and δ_E on the first calibration drivers | within 4 of the block run | +1.5, −212.8 (unmet), −3.0 | −0.001, −0.09, −0.001 | LSB | T | H |
| Full calibration on an array with planted unit errors (`make calibrate`) | | not run to the end | | | T | Q1, Q2 |

A reading moves in steps of 1.5 LSB, one fine step, so δ moves in steps of 0.75 LSB. δ_7 is one
such step from the block run, and δ_0 and δ_E are within a hundredth of it. The offsets, −6 to
−7.5 LSB, are common to both orders and cancel in δ; the bench reads them as an input offset of
about −0.2 mV.

The LSB rows are missed in bit 7's conversions alone. Its exchange flips every LSB-side plate at
once, so the floating LSB node swings 0.92 V between the phases, from 0.047 V to 1.151 V settled, and
overshoots each edge by a further 20 to 90 mV for a few nanoseconds while bit 7 catches up
(`doc/notes/calibration-lsb-node-headroom.md`). At the highest point the reset switch's PMOS drain
junction sees 39 mV of forward bias; δ_7 shows no charge lost at the resolution of the reading. The
rows stay unmet until the LSB node is held or reset in bit 7's exchange.

`make calibrate` converts on an array with one unit each of bits 7, 5 and 1 drawn longer, records
the comparator decisions of every run and replays them through the sequencer in Icarus. Passes 2
and 3 of a weight apply the same sets as passes 0 and 1, and the bench first compares the
sequencer's outputs in both over a conversion's run for every weight (1,308 output changes, none
different), so that it runs 18 calibration conversions and the three test inputs and reuses each
run's decisions for the repeated pass. Neither run reached its figures. Run Q1, the full 39
conversions, and run Q2, the 21, were stopped by hand after 45 and 68 minutes: the eight
conversions of each first wave had stopped 10 and 9 times with 'timestep too small', at 11.2 to
33.7 µs, and none had landed, which puts the whole calibration at about three runs a conversion,
beyond the hours left for it. The calibrated weights on transistors have no figure.

### Sequencer

The sequencer is placed and routed by the kit's stock OpenROAD flow (run N). Every corner is timed
alone on the routed design with the flow's extracted parasitics (nominal RC) and a derate of 5 % either
way. Every output must settle within 3 ns of the clock edge that moves it. Power is read at the
typical corner with the switching of a gate-level simulation of the routed netlist over eight
conversions, in which each comparator gives one pseudo-random decision a cycle. A calibration was not
part of that simulation.

| Parameter | Limit | Value | Unit | Corner | Source | Run |
|---|---|---|---|---|---|---|
| Worst setup slack (the DAC code outputs against their 3 ns) | ≥ 0 | 0.663 | ns | slow (1.08 V, 125 °C) | F | N |
| Worst hold slack (weight registers) | ≥ 0 | 0.133 | ns | fast (1.32 V, −40 °C) | F | N |
| Violations after detailed routing | 0 | 0 | | | F | N |
| Power at 1.024 MHz | 10, power budget | 43.3, over the budget | µW | typical (1.2 V, 25 °C) | F | N |
| Cells without fill | | 6,571 | | | F | N |
| Cell area | | 79,910 | µm² | | F | N |
| Die | | 538 by 538 | µm | | F | N |

In run K, on the sequencer before V_o sampling took four cycles (43.2 µW), almost all of the power
was clock power: 27.1 µW in the 486 flip-flops, nearly all of it at their
clock pins, and 12.2 µW in the clock tree. The logic takes 3.8 µW, and 1.0 µW of the total is
leakage. 397 of the flip-flops hold calibration state, which changes only during a calibration or
at its end, so gating their clock during conversions would remove most of the 27.1 µW. That is a
change to the RTL and has not been made.

### Runs

| Run | Command | Date (UTC) and circuit |
|---|---|---|
| A | `bash .ci/run` on a clean clone (`signoff run` on both configurations) | 2026-12-20, commit da9ab6f, before the calibration control |
| B | `make convert CORNER=tt` | 2026-12-20 20:44, first calibration drivers, before the bus latches |
| C | `bash .ci/run` on a clean clone, unfinished | started 2026-12-20 22:54 at commit 6044d33; the integrator's configuration (SIGNOFF PASS) and the model's 24 samples finished, no transistor conversion landed |
| D1 | `make datasheet-model-data` | 2026-12-21 02:14, commit 29f17ef with uncommitted changes (the staircase of the model testbench, since committed); its −1 dBFS figures equal sample 1 of run C |
| D2 | `make datasheet-loop-gain-data` | 2026-12-21 02:07, commit 29f17ef with uncommitted changes; its DC gain and phase margin equal run C's at tt |
| D3 | `make datasheet-conversion-data` | 2026-12-21 02:06, commit 29f17ef, the bus held in kit latch cells (the work tree's uncommitted changes were in other benches) |
| E | `make mismatch` | 2026-12-20 14:37, before the calibration control |
| F | `make slew` | 2026-12-20 15:52, before the calibration control |
| G | `make soa` | 2026-12-20 16:34, before the code's return to 0x80 moved to a falling edge |
| G2 | `make soa` | 2026-12-21 03:01, drivers of that day, stopped by hand after 45 minutes to free the cores, no reading |
| H | `make calibration-steps` | 2026-12-20 21:31, first calibration drivers |
| I | `make calibration-steps` | 2026-12-21 03:02, drivers of that day (commit ce87dd3), stopped by hand after 78 minutes, no record written |
| J | `make crossed-corners` | 2026-12-21 04:07 to 05:49 UTC, record `doc/results/crossed-corners.md` (commit f6014f8); the zero-input conversion stopped once and finished with Gear at reltol 1e-4, on the transmission-gate drivers before the conversion deck's 10 pA current tolerance |
| K | `signoff sim signoff/pyras.toml flow` | 2026-12-21 03:43, commit dd0f711, 968 s on one thread |
| L | clean-clone `.ci/run` of commit c105122 (transmission-gate drivers, 10 pA current tolerance) | started 2026-12-21 05:18 UTC; the four conversions that had landed by 06:12 (tt −0.45 and +0.45 FS, ff_hot −0.45 FS, ss_cold +0.45 FS); the run had not finished |
| N | `bash .ci/run` on a clean clone with an empty HOME (`signoff run` on both configurations, SIGNOFF PASS on both) | 2026-12-21 18:52 to 20:25, commit 6bfba17: the final drivers with four-cycle V_o sampling, KLU and a second run with breakpoints after a solver stop |
| D4 | `signoff sim benches/datasheet_runs.toml datasheet_conversion --corner tt` (the run of `make datasheet-conversion-data`) | 2026-12-21 23:21 to 2026-12-22 01:13, commit 85927f4, drivers before the C_E handover change; three runs after solver stops, beside four other long runs |
| D5 | `signoff sim benches/datasheet_runs.toml datasheet_model --corner tt --samples 2 -j 2` (the run of `make datasheet-model-data`, two samples side by side) | 2026-12-22 01:23 to 01:36, commit 43d3251; an earlier run of the target at a low priority ran out of its hour on sample 1 |
| G3 | `make soa` | 2026-12-21 23:21 to 2026-12-22 01:20, commit 85927f4, drivers before the C_E handover change; −0.45 FS ran out of the two-hour budget in its fourth run, so the target wrote no figure, and zero input and the bit-7 calibration conversion were read afterwards from their saved waveforms with the bench's reader (`doc/notes/converter-ce-plate-ff-hot.md`) |
| G4 | `make soa` | 2026-12-22 15:35 to 17:08 UTC, commit c3ed843, the drivers whose C_E and termination switches reach VCM with the top-plate reset, beside a sign-off run; every conversion landed, in 3 to 5 runs |
| G5 | `make soa`, record `doc/results/soa.md` | 2026-12-22 17:38 to 19:08 UTC, commit f8a3c53, the drivers of G4 with MIDE on the E gate's PMOS at VDDD, beside a sign-off run and CI; every conversion landed, in 2 to 5 runs |
| I2 | `make calibration-steps` | 2026-12-21 23:21 to 2026-12-22 01:02, commit 85927f4, drivers before the C_E handover change, record `doc/results/calibration-steps.md` |
| P | `make flow-png` (its own flow run) | 2026-12-21 23:24 to 2026-12-22 01:17, commit 85927f4, at a low priority beside the long runs |
| Q1 | `make calibrate`, 39 conversions | 2026-12-21 23:20, commit 85927f4, stopped by hand after 45 minutes with none landed |
| E2 | `make mismatch` | 2026-12-22 01:26 to 02:27, commit b2907c4, drivers before the C_E handover change, record `doc/results/mismatch.md`; 7 of the 12 conversions stopped once and landed on their second run |
| F2 | `make slew` | 2026-12-22 00:17 to 01:49, commit 9c3cf71, drivers before the C_E handover change, record `doc/results/slew.md`; both seeds stopped once and landed on their second run |
| Q2 | `make calibrate`, 21 conversions | 2026-12-22 00:16, commit 9c3cf71, stopped by hand after 68 minutes with none landed |

Runs A, E, F and G are on a circuit without the calibration control, runs B and H on its first
version, and runs C and D1 to D3 on drivers that held the bus in kit latch cells. The present
drivers hold it in transmission gates (commit ce87dd3) and sample V_o over four cycles. Runs N, D4,
D5, E2, F2, G3, I2, P, Q1 and Q2 are on them.

## What 1.2 V costs

The first cost is swing. Full scale is the differential span 2·VREF, 2.4 V at 1.2 V, two thirds of the
3.6 V of a 1.8 V design, and the OTA's output must stay where it keeps its gain. We hold V_o within
±0.24 V a side (0.48 V differential), where the OTA keeps at least 66 dB. The loop bounds V_o at
G·(V_E + |r|), with the loop step V_E = 4 coarse LSB and the residue |r| at most 4 coarse LSB at the
loop's own limit. With G = 16/3 that is 16/3 · 8 · 9.375 mV = 0.40 V at tt and 0.36 V at ss_cold, so
the swing is not what limits the loop. A gain of 8 would reach 0.60 V. G = 16/3 in turn makes one fine
LSB weigh 256/(32·16/3) = 1.5 output LSB, not a power of two.

The second cost is kT/C. One LSB is 2.4 V/65536 = 36.6 µV. For 84 dB SNDR at −1 dBFS the total noise
must stay under 0.891 · 1.2 V/√2 / 10^(84/20) = 47.7 µV rms. The sampling noise of both sides,
averaged over the 32 integration samples, is √(2kT/(32·C_S)). With C_S = 16 C_u = 0.5 pF at 85 °C
this is √(2 · 1.38·10⁻²³ · 358 / (32 · 0.5·10⁻¹²)) = 24.9 µV, about a quarter of the budget in power, and
it sets C_u = 31 fF (cap_cmim 4.5 × 4.5 µm). At 1.8 V the full scale and the budget would be 1.5
times larger, and the same share would allow 2.25 times less capacitance.

The third cost is the OTA's gain, which a folded cascode at 1.08 V and −20 °C gets with little
headroom to spare. With a finite gain A the summing node keeps an error of V_o,max/A, which the gain G
of the next transfer carries to V_o, where the fine step must resolve it to one fine LSB of FS/256.
The reference design (Ku, Choi and Sim, "A 87.5-dB-SNDR Residue-integrated SAR ADC with a
Digital-domain Capacitor Mismatch Calibration", section II.1, equations (1) to (4)) has a gain of 8 a
cycle and V_o,max = FS/4, so it needs

    8 · (FS/4) / A < FS/256,   A > 512 (54.2 dB).

With Pyras's G = 16/3 and V_o,max = 16/3 · 8 · FS/256 = FS/6 at the loop's limit the same condition
gives A > 256 · (16/3) / 6 = 228 (47.2 dB). Pyras therefore needs less than the reference's 512, and
we still hold the OTA above 512 with margin: every OTA gain row above clears 54.2 dB by more than
10 dB, at the edge of the swing too. The margin is there because a finite gain also leaks 1/(β·A) of
V_o in every cycle, which leaves a pattern that repeats at every coarse code and that the
calibration can't remove. The model carries the leak with the gain of its block run, and its SNDR
starts to fall only below about 55 dB of gain.

## Curves

Each curve is drawn by `make datasheet-plots` from a table in `doc/results/datasheet/`, whose first
line names the run that wrote it. `make datasheet-data` reruns them.

### Transfer error, model

![transfer error](datasheet/transfer_error.png)

Code less the straight line fitted to it, over a staircase of 2048 inputs from −0.49 to +0.49 FS,
one conversion a step, with the design weights (the coarse code, loop bits and fine code read from
the bus) and after calibration (DATA). Model at tt with the capacitor mismatch of seed 1 and noise on,
run D5. With design weights the error steps at the coarse transitions, where the array's units
differ. After calibration only the noise and the leak pattern are left.

### Output spectrum, model

![output spectrum](datasheet/spectrum.png)

The −1 dBFS sine of the model bench (4096 conversions, bin 7), with the same seed and parameters as
run D5, in dB against a full-scale sine. Its SNDR and SFDR are the rows of the table above for this sample.

### SNDR over input amplitude, model

![SNDR over amplitude](datasheet/sndr_amplitude.png)

The same sine at −80, −60, −40, −30, −20, −10, −6, −3 and −1 dBFS, each after its own calibration, run D5.

### OTA loop gain

![OTA loop gain and phase](datasheet/loop_gain.png)

The differential loop gain of the integrator in phase 2, with both array sides and both comparators
as its load, from the `ota_ac` bench at tt on the extracted integrator, run D2. Below about 1 kHz the
bench's DC-only closure of the loop shapes the curve, so it is drawn from 1 kHz.

### One conversion on transistors

![integrator output and loop bits of one conversion](datasheet/conversion.png)

Settled V_o 10 ns before the end of phase 2 of each integration cycle, and the loop bit E of that
cycle, for an input of +0.2 FS at tt (run D4, transistors with the extracted integrator). The dashed
lines are the ±0.48 V of the swing row. The conversion read code 45870 (coarse 178, loop sum +2,
fine 115) against an unquantized residue of 45870.08 and an ideal 45875.2, with the coarse code
right. The residue of about +0.17 coarse LSB moves V_o up by 2·G·r every two cycles until the loop
repeats a +1 in cycles 32 and 33. The peak settled V_o is 0.187 V, and the floating LSB nodes stayed
between 0.18 and 1.02 V, inside the rails. The core drew 11.9 µW from both supplies and the
references. The conversion stopped with 'timestep too small' at 34.19 and 40.05 µs and landed on its
third run, after 6,687 s on a machine that carried four other long runs. Run D3, on the kit-latch
drivers, read the same code and peak.

## Layout

![integrator layout](integrator_layout.png)

The integrator is drawn by a Magic script with the kit's device generators, 90.0 by 152.8 µm, with the
input pair and C_F in common centroid, and its summing nodes and top-plate paths drawn as mirror
images. The arrays, bootstraps, comparators and drivers are schematics so far.

The sequencer below is placed and routed by the stock OpenROAD flow on the kit's ihp-sg13g2 platform,
6,571 cells on a die of 538 by 538 µm (run N). Its placement is spread to 30 % with a free site
beside every cell, because the detailed router did not converge in time on denser placements. The
picture is drawn by `make flow-png` from the routed GDS of its own flow run (run P), which gave the
same cells, die, slacks and power as run N.

![sequencer layout](sequencer_layout.png)
