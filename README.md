# Pyras

Pyras is a 16-bit residue-integrating SAR ADC for bridge and thermocouple front ends on IHP SG13G2.
It runs from one 1.2 V supply on sg13_lv devices and converts a differential input of up to ±VREF at
16 kS/s from a 1.024 MHz clock, 64 cycles a conversion. Each conversion is an 8-bit coarse SAR step,
32 cycles of residue integration in a first-order loop, and an 8-bit fine SAR step on the integrator
output, summed with fixed weights. The analog blocks are hand-written SPICE, and the sequencer is
synthesisable SystemVerilog.

```
 VINP ─[bootstrap P]─ VGP ─┐                          ┌─[strongarm, SAR]── CMP_SAR ─┐
                           ▼                          │                             │
 VREFP, VREFN, VCM ──► [cdac P] ── TOPP ──┬───────────┤                             ▼
                                          │  [integrator: OTA, SC CMFB, C_F]   [sequencer]
 VREFP, VREFN, VCM ──► [cdac N] ── TOPN ──┴──► OUTP, OUTN ──[strongarm, loop]── CMP_DSM
                           ▲                      │                               │
 VINN ─[bootstrap N]─ VGN ─┘                      └── back to the arrays          │
                                                      for the fine step           ▼
              switch gates ◄── [drivers: phases, gating, buffers] ◄── control bus, CLK
                                                                  DATA[15:0], READY ◄┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet), with the run named beside it.
The converter rows come from whole conversions on transistors with the sequencer in the loop.

Source: the sign-off run `signoff run signoff/pyras.toml` of 2026-12-19 (`.ci/run` on a clean clone,
commit "Drivers: DAC window from the early tap to the end of PH1"), all on the schematic with
estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error of the three test inputs (% of 65536) | ≤ 1 | 0.0049 | 0.030 | 0.013 |
| Zero input from the line through ±0.45 FS (LSB) | ≤ 16 | 3.5 | 5.5 | 3.5 |
| Codes at −0.45, 0, +0.45 FS (ideal 3276.8, 32768, 62259.2) | | 3280, 32765, 62257 | 3262, 32765, 62279 | 3285, 32765, 62252 |
| Power, both supplies and the references (µW) | ≤ 80 at tt | 11.4 | 5.6 | 26.9 |
| Zero-input code shift, 30 mVpp at 1.024 MHz on VDDA (LSB) | ≤ 16 | 0 | 1 | 0 |
| Supply rejection from the residue (dB), stretch | ≥ 60 | 87.4 | 68.3 | 73.5 |
| OTA DC gain with its load (dB) | ≥ 60 | 74.4 | 77.0 | 70.4 |
| OTA DC gain at V_o = ±0.24 V a side (dB) | | 71.6 | 74.1 | 66.5 |
| OTA phase margin (degrees) | ≥ 60 | 84.7 | 95.0 | 84.1 |
| CMFB loop phase margin (degrees) | ≥ 60 | 72.3 | 74.4 | 70.4 |
| Bias current, slow ramp over forced start | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| Comparator noise, an estimate from .noise (µV rms) | ≤ 300 | 150 | 122 | 178 |
| Comparator decision, 1 mV beyond its offset (ns) | ≤ 20 | 5.3 | 7.5 | 4.6 |
| Same, 8 mismatch samples (ns, worst) | ≤ 20 | | 7.59 | |
| Zero-input code shift, input common mode at VCM ± 0.1 V (LSB) | ≤ 16 at ss_cold | | 2 | |
| Unknown sequencer outputs after reset (Icarus) | 0 | 0 | | |

The power row counts the transistor blocks only. The sequencer runs in Icarus during these benches,
so its power will come from the flow's power report once it has been through the flow. The rows on
the model, the sequencer's bench with calibration and the flow have no figure yet.

A transistor conversion takes 5 to 6 minutes of CPU time. The first one to finish in the run above,
zero input at tt, took 328 s with nine conversions running side by side on eight cores. Most of the
time steps fall within 15 ns of each clock edge. A conversion that stops with 'timestep too small'
is run again with the next solver setting (trapezoidal with a 10 ns step limit, then Gear with 13
and 7 ns, then trapezoidal with 13 and 7 ns), and the bench prints how many runs each conversion
needed. In the run above four of the eighteen conversions needed more than one run and one needed
three, which took the longest converter bench to 14 minutes and the whole sign-off run to 26 minutes.

The specification's rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Python 3 with
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. On a fresh
machine, from the repository:

```
make all && make convert CORNER=tt    # builds the sequencer and converts the three test inputs at tt
bash .ci/run                          # builds, runs the tests and every sign-off configuration
```

`make test` runs the project's own tests alone: the sequencer testbench against an ideal core, the
unit tests of the measurement code, and a check that no net inside a subcircuit is left open.

## Sign-off

`signoff` judges the project and is not part of it. `.ci/run` runs `signoff run` on each configuration
in `signoff/` and prints `signoff/pending`. The last line of a run is the verdict, and only
SIGNOFF PASS is signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

`signoff/pyras.toml` holds every binding row of the specification, through an unchanged copy of the
locked limits in `signoff/pyras.limits.toml`, and lists the leaf blocks. The benches are in `benches/`.

| Bench | Kind | Figures |
|---|---|---|
| convert | three transistor conversions side by side (−0.45, 0, +0.45 of full scale) | code_error_pct, zero_error_lsb, power_uw, LSB-node extremes, run times |
| supply_ripple | zero input, clean and with 30 mVpp at 1.024 MHz on VDDA, side by side | code_shift_lsb, psrr_db |
| input_common_mode | zero input at VCM − 0.1 V, VCM and VCM + 0.1 V of input common mode, side by side | code_shift_lsb (a row of the project's own, at ss_cold) |
| comparator_noise | .noise estimate at the start of evaluation | vn_uv |
| comparator_decide | offset by bisection, then 1 mV beyond it through the array capacitance | t_decide_ns |
| ota_ac | integrator in phase 2 with both array sides and both comparators as load | dc_gain_db, phase_margin_deg, cm_phase_margin_deg |
| startup | slow supply ramp against a forced start | ibias_ratio |
| logic | sequencer reset test in Icarus | unknown_outputs |

The converter benches print no figure when READY is missing, a code is clamped, or the zero-input code
lies outside 32768 ± 655, so a stuck converter cannot pass.

## Conversion

Full scale is the differential span FS = 2·VREF, so one output LSB is FS/65536 (36.6 µV at 1.2 V) and
one coarse LSB is FS/256 (9.4 mV). VREF tracks the supply.

| Cycles | Step |
|---|---|
| 0–1 | input sampled on the MSB side of each array (16 C_u), top plates at VCM, integrator in reset |
| 2–9 | coarse SAR, bits 7..0, SAR comparator clocked in phase 2 |
| 10–41 | residue integration: phase 1 samples the input, phase 2 subtracts the coarse level and E_j·V_E |
| 42–43 | integrator output sampled back onto the MSB sides |
| 44–51 | fine SAR |
| 52 | output sum, READY high for one cycle |
| 53–63 | idle |

During the SAR steps the termination unit of the LSB side sits at VCM, and during integration it
moves by one unit, so every coarse threshold lies half a coarse LSB from the level that integration
subtracts. Zero input is then 4.7 mV from the nearest threshold. The output sum with design weights is

    DATA = 32768 + 256·(D_c − 128) + 32·ΣE_j + (D_f − 127)

clamped to 0..65535, where D_c and D_f are the coarse and fine codes and E_1 is forced to +1.

## Interface

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, ±VREF full scale |
| VREFP, VREFN, VCM | analog in | references: VREF, 0 V and VREF/2 |
| VDDA, VDDD, VSS | supply | analog and driver supplies, 1.08 to 1.32 V |
| CLK | in | 1.024 MHz conversion clock, high is phase 1 |
| RST_N | in | asynchronous reset of the sequencer, active low |
| CAL | in | reserved for calibration, not used yet |
| DATA[15:0] | out | conversion result, valid while READY is high |
| READY | out | high for one cycle when DATA changes |
| CAL_BUSY | out | low; calibration is not built yet |

## Operating limits

The input common mode may lie anywhere within VCM ± 0.1 V, provided each input stays between 0 V and
VDD. An input common-mode error moves the integrator's summing nodes by about −0.9 times the error,
because only the output common mode is controlled. The OTA keeps at least 68 dB of gain with its
summing nodes from VCM − 0.237 V to VCM + 0.43 V at ss_cold (from the integrator's own runs), and the
`input_common_mode` bench converts zero input at both ends of the range at ss_cold.

The input must move less than 14 mV over a conversion's 40 µs of coarse step and integration
(0.35 V/ms, a full-scale sine up to about 45 Hz), which is the share of the loop's range that the
tolerance budget leaves to input movement.

## Layout of the repository

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `adc_core.spice` wires them |
| `rtl/sequencer.sv` | the conversion sequencer |
| `benches/` | sign-off benches and the measurement code of the converter benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | the sequencer testbench, unit tests of the measurement code, planted faults |
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each case |
| `doc/notes/` | one note per design failure met, with its cause and fix |
