# Pyras

Pyras is a 16-bit residue-integrating SAR ADC for bridge and thermocouple front ends on IHP SG13G2.
It runs from one 1.2 V supply on sg13_lv devices and converts a differential input of up to ±VREF at
16 kS/s from a 1.024 MHz clock, 64 cycles a conversion. Each conversion is an 8-bit coarse SAR step,
32 cycles of residue integration in a first-order loop with an integrator gain of 16/3, and an 8-bit
fine SAR step on the integrator output, summed with fixed weights. The analog blocks are hand-written
SPICE, the integrator is drawn by a Magic script, and the sequencer is synthesisable SystemVerilog.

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

The [datasheet](doc/datasheet.md) gives the pins, timing, operating conditions, characteristics and curves.

## Results

The converter rows come from whole conversions on transistors with the sequencer in the loop. The
integrator is simulated as drawn (Magic extraction, capacitance only); the arrays, bootstraps,
comparators and drivers are schematics with estimated wire loads.

Source of every row: the run `bash .ci/run` on a clean clone of commit "Pending: the fine transfer is
met at tt, ss_cold and ff_hot on four-cycle V_o sampling" (2026-12-21, 18:52 to 20:25 UTC, an empty
HOME), which ran `signoff run` on both configurations. Both ended SIGNOFF PASS. The commit after it
changes only the order in which the converter benches' processes get a core and how many runs a
conversion may take, so its figures are the same. The conversion, supply, common-mode and power rows
are whole conversions on transistors with the extracted integrator; the OTA and bias rows are the
extracted integrator with schematic loads; the comparator and SAR-kick rows are schematics; the
rows named Model come from the real-number model with parameters from block runs at the same corner;
the sequencer rows come from Icarus and from the routed netlist of the flow.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error of the three test inputs (% of 65536) | ≤ 1 | 0.011 | 0.011 | 0.015 |
| Zero input from the line through ±0.45 FS (LSB) | ≤ 16 | 1 | 1 | 2.5 |
| Codes at −0.45, 0, +0.45 FS (ideal 3276.8, 32768, 62259.2) | | 3270, 32761, 62254 | 3270, 32761, 62254 | 3267, 32764, 62256 |
| Coarse error against the ideal coarse code (coarse LSB), own row | ≤ 1 | 0 | 0 | 0 |
| Fine transfer, code against its unquantized residue (LSB), own row | ≤ 1.5 | 0.34 | 0.73 | 1.19 |
| Peak settled V_o, differential (V), own row | ≤ 0.48 | 0.203 | 0.185 | 0.222 |
| Model against transistors on the zero-input error (LSB) | ≤ 8 | 3 | 0 | 0 |
| Power, both supplies and the references (µW) | ≤ 80 at tt | 11.9 | 5.8 | 28.5 |
| Zero-input code shift, 30 mVpp at 1.024 MHz on VDDA (LSB) | ≤ 16 | 0 | 0 | 2 |
| Supply rejection from the residue (dB), stretch | ≥ 60 | 80.2 | 87.0 | 77.6 |
| OTA DC gain with its load (dB) | ≥ 60 | 75.3 | 77.8 | 71.4 |
| OTA DC gain at V_o = ±0.24 V a side (dB), own row | ≥ 66 | 72.4 | 74.4 | 67.8 |
| OTA phase margin (degrees) | ≥ 60 | 76.4 | 84.1 | 76.6 |
| CMFB loop phase margin (degrees) | ≥ 60 | 92.6 | 93.5 | 92.7 |
| Bias current, zero-current start and slow ramp over forced start | 0.9 to 1.1 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 |
| Comparator noise, an estimate from .noise (µV rms) | ≤ 300 | 150 | 122 | 178 |
| Comparator decision, 1 mV beyond its offset (ns) | ≤ 20 | 5.4 | 7.6 | 4.6 |
| Same, 8 mismatch samples (ns, worst) | ≤ 20 | | 7.68 | |
| SAR kick on the top-plate difference (mV), own row | ≤ 1 | 0.78 | 0.65 | 0.78 |
| OTA input-referred offset, 8 mismatch samples (mV, worst), own row | ≤ 4.22 | | 2.22 | |
| Zero-input code shift, input common mode at VCM ± 0.1 V (LSB), own row | ≤ 16 | | 2 | |
| Unknown sequencer outputs after reset (Icarus) | 0 | 0 | | |
| Integrator: DRC, LVS, extraction (`signoff/integrator.toml`) | clean, match | pass | | |
| Model SNDR after calibration, 8 mismatch samples (dB, least to most) | ≥ 78 | 83.81 to 84.58 | 84.07 to 84.81 | 82.94 to 83.92 |
| Model SFDR after calibration, 8 mismatch samples (dB) | ≥ 88 | 99.4 to 103.2 | 99.5 to 106.8 | 95.1 to 106.0 |
| Model SNDR with design weights, same conversions (dB) | | 66.3 to 74.6 | 66.3 to 74.1 | 66.2 to 75.5 |
| Model SNDR after calibration, nominal capacitors (dB), own row at tt | ≥ 78 | 84.46 | 85.05 | 83.60 |
| Model SNDR, stretch row (nominal capacitors) | ≥ 84 | 84.46, met | 85.05, met | 83.60, missed |
| Sequencer bench around the model, failures (`signoff sim ... logic`) | 0 | 0 | | |
| Sequencer through the flow: setup and hold slack (ns), routing violations | ≥ 0, ≥ 0, 0 | 0.663, 0.133, 0 | | |

The power row counts the transistor blocks only. The sequencer runs in Icarus during these benches;
the flow of the same run puts its power at 43.3 µW at 1.024 MHz (typical corner, from the routed
netlist's activity over eight conversions), so the converter draws about 55 µW at tt. That meets the
80 µW row but not the sequencer's 10 µW share of the power budget (`doc/notes/flow-sequencer-power.md`).

Every clean zero-input conversion of the run read 32761 at tt and ss_cold (coarse 127, loop sum 0,
fine 122) and 32764 at ff_hot. With supply ripple the code moved by 0 at tt and ss_cold and by 2 at
ff_hot, where the unquantized residue moved by 0.1 LSB across a fine step. Over the input common
mode at ss_cold the low end read 32759, 0.8 LSB lower in its unquantized residue. The first drawing of
the integrator had turned common mode into a differential charge, because its summing-node and
top-plate wiring was not mirrored, and read 32730 to 32813 over the input common mode at ss_cold. The
wiring is now drawn as mirror images (`doc/notes/integrator-layout-common-mode.md`).

The fine transfer is met at every corner since V_o is sampled over four cycles with the DAC off
between the VO phases. Before, +0.45 FS read 62262 at ss_cold, 7.6 LSB above its residue, because
the OTA could not settle the plates' charge within one phase
(`doc/notes/converter-fine-transfer-ss-cold.md`).

### Run time of the sign-off run

CI is held to 45 minutes, and `ci_time` stays on the pending list. A conversion without a stop
takes about 1,000 to 1,300 s of one core, and the fourteen conversions of the three converter
benches run side by side, more processes than cores. A conversion that stops with 'timestep too
small' runs again from zero with a comb of breakpoints around the stop
(`doc/notes/converter-solver-stops.md`). On some decks the stops come in clusters, and each costs a
run up to it: the rippled zero input at tt stops five times, at 15.6 to 34.2 us, so the landing run
of commit e920454 ran past CI's two hours.

A stop is repeatable on the same deck, so the benches now start each deck with the windows of its
recorded stops (`benches/solver_stops.txt`, written by `make solver-stops` from a sign-off run's
folders), and a deck that two benches convert (the zero input of `convert`, the clean input of
`supply_ripple` and the centre of `input_common_mode`) is run once in a sign-off run. A circuit
change moves the stops, so the record is written again from a sign-off run after each one. Its
present lines come from the sign-off run of commit f8a3c53 on a clean clone (2026-12-22, 17:38 to
18:36 UTC, 8 cores, signoff -j 16), the first on the drivers whose C_E and termination switches
reach VCM with the top-plate reset and whose E gate has MIDE at VDDD. That run met eleven stops that
the earlier record lacked, ran while `make soa` kept three more conversions going, and took these
wall times:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert, −0.45 / 0 / +0.45 FS (s) | 2496, 2485, 2480 | 1813 (2 runs), 3159 (2 runs), 2521 | 2647, 2603, 2605 |
| supply_ripple, clean / ripple (s) | shared, 1555 (2 runs) | shared, 1594 (3 runs) | shared, 2581 |
| input_common_mode, low / centre / high (s) | | 2707 (2 runs), shared, 3147 (6 runs) | |

It ended SIGNOFF PASS after 58 minutes, and the record now holds its 41 stops. With it the
clean-clone `.ci/run` of commit 6231d70 (18:47 to 19:20 UTC, empty HOME, `make soa` beside its
first 21 minutes) landed every conversion in one run, in 1,660 to 1,838 s, with the codes of the
recording run, and ended SIGNOFF PASS on both configurations in 33 minutes. The record before
it, from the run of commit 57c3739 on the C_E change alone, let the clean-clone `.ci/run` of commit
e5a116b (16:58 to 17:32 UTC, empty HOME) land every conversion in one run, in 1,646 to 1,935 s,
with the codes of the recording run, and end SIGNOFF PASS on both configurations in 34 minutes. The
earlier clean-clone run of commit a4107eb also landed every conversion in one run but took 3,100 to
3,800 s a conversion and 66 minutes in all. The difference was not traced. `make soa` and a 42 µs
cut of zero input ran beside the first 10 and 20 minutes of the e5a116b run.

signoff notes that an operating point of `ota_ac` converged only by ngspice's transient fallback.
In that run it was the starting point of the transient that settles the clocked CMFB at ss_cold,
which runs for 15.7 µs before anything is read. The operating points under the AC runs converged
by gmin stepping, and the bench stops with no figure unless their output common mode lies within
5 mV of the settled one and their differential output within 20 mV (1.2 mV and 0.1 nV in that run).


## Long runs

Six make targets convert on transistors beyond the sign-off run, with the extracted integrator, and
write their results to `doc/results/` (generated by `benches/record.sh`, or by
`benches/crossed_record.py` for the crossings, failures included).

| Target | Run | Result |
|---|---|---|
| `make mismatch` | the three test inputs at tt under four fixed mismatch seeds, design weights (`doc/results/mismatch.md`) | run of 2026-12-22 01:26 to 02:27 UTC on the drivers before the C_E handover change: zero error 6, 19.5, 12 and 13.5 LSB with design weights, so seed 2 misses the 16 LSB of the row (mismatch is the calibration's job, and the design review expected a third of the samples past 16 LSB); coarse error 0 or 1 coarse LSB, peak settled V_o at most 0.232 V, power 11.8 to 12.6 µW. The bench's model converts on nominal capacitors, so its zero error stayed within 2 LSB on every seed, 4 to 20.5 LSB from the transistors'. The run of 2026-12-20, before the calibration control, read 13, 5, 7.5 and 6 LSB |
| `make slew` | a ramp of 0.25 V/ms through zero in the middle of integration, two mismatch seeds at ss_cold (`doc/results/slew.md`) | run of 2026-12-22 00:17 to 01:49 UTC on the drivers before the C_E handover change: codes 32745 and 32825, coarse 125 and 127, peak settled V_o 0.249 and 0.213 V, so the loop stays well inside its ±0.48 V; each seed stopped once with 'timestep too small' and landed on its second run. The run of 2026-12-20 15:52 UTC, before the calibration control, read 32752 and 32761 and 0.216 and 0.202 V |
| `make soa` | −0.45 FS and zero input at ff_hot from reset through the second conversion, and one bit-7 calibration conversion, with the kit's SOA warnings on, every MOS terminal pair read at the accepted time points (`doc/results/soa.md`) | run of 2026-12-22 17:38 to 19:08 UTC on commit f8a3c53 (schematic blocks, extracted integrator), the drivers whose C_E and termination switches reach VCM with the top-plate reset and whose E gate has MIDE at VDDD, beside a sign-off run and CI. Every conversion landed (2 to 5 runs each), and 822 points on 23 devices lie past 1.6 V. The conversions only just pass the limit, on N-side bottom plates (1.603 V on bit 1 in −0.45 FS, 1.601 V on bit 7 in zero input). The bit-7 calibration conversion reaches 1.642 V on the stacks of the bus gates of bits 6 to 4, with the P-side C_E plate in calibration at 1.633 V (`doc/notes/converter-ce-plate-ff-hot.md`). The row is unmet and stays in `signoff/pending` |
| `make calibration-steps` | calibration conversions at tt of bit 0, bit 7 and C_E, each in both orders, started at their step by a wrapper of the sequencer, δ against a cdac block run of the same netlist (`benches/cdac_weights.sp`), LSB node extremes and peak V_o (`doc/results/calibration-steps.md`) | run of 2026-12-21 23:21 to 2026-12-22 01:02 UTC on the drivers before the C_E handover change, every conversion landed (five of six after one or two stops). δ_0 0.00, δ_7 −0.75 and δ_E 0.00 LSB against −0.001, −0.090 and −0.001 LSB from the block run (worst error 0.66 LSB, one quantum of the reading, against 4), offsets −7.5, −6.75 and −6.0 LSB, peak V_o 0.197 V. The LSB-node rows are missed: in bit 7's exchange the whole LSB side flips, the floating node settles at 0.047 and 1.151 V and overshoots to 0.027 and 1.239 V for about 7 ns after each edge, 0.639 V from VCM against 0.56 V and 39 mV past the supply (`doc/notes/calibration-lsb-node-headroom.md`) |
| `make calibrate` | the 36 calibration steps of a full calibration and the three test inputs at tt, on an array with one unit each of bits 7, 5 and 1 drawn longer (about +1, +2 and +8 %), the comparator decisions recorded in each run and replayed through the sequencer in Icarus (`benches/calibration_replay.sv`), the weights against a cdac block run of the same array, the zero error with design and with calibrated weights. Passes 2 and 3 of a weight apply the same sets as passes 0 and 1: the bench compares the sequencer's outputs in both over a conversion's run for every weight (`benches/calibration_pass_repeat.sv`) and then runs passes 0 and 1 alone, 18 calibration conversions, reusing their decisions for the repeats | built and tested on hand-worked decisions (`tests/test_calibrate.py`). Two runs of 2026-12-22, of the 39 conversions and then of the 21, were stopped by hand after 45 and 68 minutes: their first eight conversions had stopped 10 and 9 times with 'timestep too small' at 11.2 to 33.7 µs and none had landed, which puts the whole run at about 15 hours of one core. The calibrated weights on transistors have no figure |
| `make crossed-corners` | the block benches (`comparator_noise`, `comparator_decide` and `ota_offset` with 8 mismatch samples each, `sar_kick`, `ota_ac`, `startup`) at six crossings of the specified ranges, then zero input alone at ff_hot_low (`benches/crossed_corners.toml`, `doc/results/crossed-corners.md`) | run of 2026-12-21 04:07 to 05:49 UTC (102 minutes, 60 of them the conversion) with two ngspice processes at a time. Every row is met at every crossing but two, which stay in `signoff/pending`. The OTA keeps 56.0 dB at V_o = ±0.24 V a side at ff_hot_low against its 66 dB row, because both cascodes are left with about 0.1 V at 1.08 V and 85 C (68.7 dB at ±0.12 V, `doc/notes/crossed-ota-swing-gain.md`), and the SAR kick reads 1.03 mV at fs_typ against 1 mV, where the MSB-side reference PMOS has 1.11 times its NMOS's on-resistance (`doc/notes/crossed-sar-kick.md`). Zero input at ff_hot_low read 32764, 1.18 LSB from its unquantized residue, peak settled V_o 0.176 V, on the second solver setting, on the conversion deck before its 10 pA current tolerance |

The kit's own SOA warnings come from every Newton iterate, 1,167,620 of them in that run, so the
terminal pairs are read from the saved waveforms instead (`benches/terminal_voltages.py`). The first
run found 1539 points past 1.6 V, worst 1.637 V, on the stack nodes of the drivers' bit gates and on
N-side array plates that floated at the first input sampling. The bit gates now take MID5 and MID5B on
the device at the rail, the top-plate reset is twice as wide and closes before the DAC window opens
(see the note on terminal pairs past 1.6 V at ff_hot).

The crossings pair the ends of the supply and temperature ranges the other way round from the locked
corners and add the skewed process corners, with VREF on the supply. The operating point of `ota_ac`
at ff_wcs_hot_high did not converge until the bench stepped gmin from the start
(`doc/notes/crossed-ota-ac-operating-point.md`), which leaves the locked corners' figures unchanged.

| Crossing | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | −20 | typical |
| ff_hot_low | ff | 1.08 | 85 | typical |
| sf_typ | sf | 1.2 | 27 | typical |
| fs_typ | fs | 1.2 | 27 | typical |
| ss_bcs_cold_low | ss | 1.08 | −20 | bcs |
| ff_wcs_hot_high | ff | 1.32 | 85 | wcs |


## Getting started

The machine needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Magic, Python 3 with
pytest, NumPy and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. On a fresh machine, from the repository:

```
make all && make convert CORNER=tt    # builds the sequencer and the layout, converts the test inputs
bash .ci/run                          # builds, runs the tests and every sign-off configuration
```

`make convert` prints each conversion as it lands (its codes, peak integrator output and run time),
then the figures and what signoff made of its rows. It ends with status 0 when every conversion gave
its figures, whatever signoff says of rows that have no figure yet (the model's agreement row), and
non-zero when a conversion failed. `make test` runs the project's own tests alone: the sequencer
testbench against an ideal core, the unit tests of the measurement code, and a check that no net
inside a subcircuit is left open.

## Sign-off

`signoff` judges the project and is not part of it. `.ci/run` runs `signoff run` on each configuration
in `signoff/` and prints `signoff/pending`. The last line of a run is the verdict, and only
SIGNOFF PASS is signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

`signoff/pyras.toml` holds every binding row of the specification, through an unchanged copy of the
locked limits in `signoff/pyras.limits.toml`, and rows of the project's own. It lists the leaf blocks,
the integrator with its layout, so every bench simulates the extracted integrator.
`signoff/integrator.toml` checks the drawn integrator alone: DRC, LVS, extraction and its bias start-up
(the locked `signoff/integrator.limits.toml`). The benches are in `benches/`.

| Bench | Kind | Figures |
|---|---|---|
| convert | three transistor conversions side by side (−0.45, 0, +0.45 of full scale) | code_error_pct, zero_error_lsb, coarse_error_lsb, vo_peak_v, power_uw, LSB-node extremes, runs and run times |
| supply_ripple | zero input, clean and with 30 mVpp at 1.024 MHz on VDDA, side by side | code_shift_lsb, psrr_db |
| input_common_mode | zero input at VCM − 0.1 V, VCM and VCM + 0.1 V of input common mode, side by side | code_shift_lsb |
| comparator_noise | .noise estimate at the start of evaluation | vn_uv |
| comparator_decide | offset by bisection, then 1 mV beyond it through the array capacitance | t_decide_ns |
| sar_kick | both arrays and the SAR comparator, five codes at ±3 mV | kick_diff_mv |
| ota_ac | integrator in phase 2 with both array sides and both comparators as load | dc_gain_db, phase_margin_deg, cm_phase_margin_deg, dc_gain_swing_db |
| ota_offset | integrator in phase 2 in a unity DC loop, mismatch samples | offset_mv |
| startup | start from the zero-current state and a slow supply ramp, each against a forced start | ibias_ratio (twice) |
| logic | sequencer reset test in Icarus | unknown_outputs |
| model | block runs, then a calibration and a 4096-point sine on the real-number model in Icarus (see Model) | sndr_db, sfdr_db, sndr_design_db, sfdr_design_db |
| flow | the sequencer through the stock OpenROAD flow (see Sequencer layout) | setup_slack_ns, hold_slack_ns, route_violations, power_uw, cells, cell_area_um2 |

The three converter benches fill in one plain deck, `benches/conversion.sp` (input, common mode,
ripple, slew), and share one helper that runs, reads and refuses. They print no figure when READY is
missing, a code is clamped, the code on the bus differs from the sum of the coarse code, loop bits and
fine code read from the same run, or the zero-input code lies outside 32768 ± 655, so a stuck
converter cannot pass.

Rows of the project's own:

| Row | Figure | Limit | Where |
|---|---|---|---|
| coarse_step | coarse code against the ideal coarse code of each test input | ≤ 1 coarse LSB | every corner |
| integrator_swing | peak settled V_o, differential, end of phase 2 of every integration cycle | ≤ 0.48 V | every corner |
| ota_swing_gain | OTA DC gain with its load at V_o = ±0.24 V a side | ≥ 66 dB | every corner |
| sar_kick | largest move of the top-plate difference while the SAR comparator integrates | ≤ 1 mV | every corner |
| ota_offset | OTA input-referred offset, each of 8 mismatch samples | ≤ 4.22 mV | ss_cold |
| input_common_mode | zero-input code shift at VCM ± 0.1 V of input common mode | ≤ 16 LSB | ss_cold |
| model_sndr_typical | model SNDR after calibration, nominal capacitors | ≥ 78 dB | tt |

The swing limit of 0.48 V differential is the ±0.24 V a side over which `ota_ac` gives at least
66 dB of DC gain at every corner, which the row ota_swing_gain holds. The offset limit is the loop
tolerance's 0.5 coarse LSB at 1.08 V (see Operating limits).

## Conversion

Full scale is the differential span FS = 2·VREF, so one output LSB is FS/65536 (36.6 µV at 1.2 V) and
one coarse LSB is FS/256 (9.4 mV). VREF tracks the supply.

| Cycles | Step |
|---|---|
| 0–1 | input sampled on the MSB side of each array (16 C_u), top plates at VCM, integrator in reset; the code returns to 0x80 on the falling edge of cycle 0 |
| 2–9 | coarse SAR, bits 7..0, SAR comparator clocked for the first 25 to 30 ns of phase 2 |
| 10–41 | residue integration: phase 1 samples the input, phase 2 subtracts the coarse level and E_j·V_E |
| 42 | top plates reset in phase 1 with the VO switches open; the code returns to 0x80 on the falling edge and the DAC drives the plates to it |
| 43–45 | integrator output sampled back onto the MSB sides in every phase 1; between the phases the DAC is off and the plates keep what they took |
| 46–53 | fine SAR |
| 54 | output sum, READY high for one cycle |
| 55–63 | idle |

During the SAR steps the termination unit of the LSB side sits at VCM, so every coarse threshold lies
half a coarse LSB from the DAC levels and zero input is 4.7 mV from the nearest threshold. During
integration the termination units move towards the reference of a set bit, so the level subtracted
lies half a coarse LSB above the threshold that the SAR found. The residue r is then centred on zero
(within ±0.5 coarse LSB for a right coarse step). Each integration cycle adds 16/3·(r − E_j·V_E) to
the integrator output, with C_F of three units a side and V_E = 4 coarse LSB, so the settled V_o
stays within 16/3·(4 + |r|) coarse LSB, 0.22 V differential at tt for a centred residue and 0.40 V at
the loop's limit (|r| = 4). The fine SAR converts V_o on the same array, and one fine LSB weighs
256/(32·16/3) = 1.5 output LSB. The sequencer keeps the output sum in quarter LSB and rounds once:

    DATA = round(32768 + 256·(D_c − 127) + 32·ΣE_j + 1.5·(D_f − 127))

clamped to 0..65535, where D_c and D_f are the coarse and fine codes and E_1 is forced to +1.
After a calibration the stored weights take the place of the design weights (see Calibration).

The code returns to 0x80 only on the falling edge of the first cycle of a sampling step. The top
plates are then held at VCM and the DAC is off, so no bottom plate moves while the top plates float.
The VO switches first close in cycle 43, on plates at 0x80, and again in cycles 44 and 45, with the
DAC off in between, so the plates keep the V_o that they reached and the OTA, which settles slowly
with sixteen units on its outputs at ss_cold, closes the rest of the gap in each phase 1. The first
drawn converter returned the code on the rising edge of cycle 43, 2.4 ns after CLK and before the
top-plate reset closed, which took the N-side bit-7 plate to 1.66 V at tt. Later versions joined
plates still on the coarse levels to the integrator, or drove them back to 0x80 between two VO
phases, and read +0.45 FS 6 to 7.6 LSB high at ss_cold (`doc/notes/converter-fine-transfer-ss-cold.md`).

## Calibration

A rising edge of CAL runs a foreground calibration of 36 conversions (2.3 ms) with no input. Each of
bits 0 to 7 and C_E is measured against units of the same nominal value (the sets in the Interface
section): bit 0 against the termination unit, bit k against every unit below it and the termination
unit, C_E against bit 3 with the loop open. Each weight takes four conversions with the sets
exchanged in the second and fourth, so an offset of the OTA or of the switches cancels in

    δ = (m1 − m2 + m3 − m4) / 4

The termination unit is the reference, w_T = 256 LSB, and the weights follow from the LSB up:
w_0 = w_T + δ_0, w_k = w_T + Σ_{j<k} w_j + δ_k and w_E = w_3 + δ_E. The output then becomes

    DATA = round(32768 + Σ_k w_k·(d_k − c_k) + (w_E/64)·ΣE_j + 1.5·(D_f − 127))

where c_k are the bits of 127. The sequencer keeps it in 1/256 LSB and rounds once, and with the
design weights (w_k = 256·2^k, w_E = 2048) it is the design sum above. The fine weight stays at its
design value, because the fine step carries at most about 36 LSB of a code.

A reading is known to the fine step's 0.75 LSB, and each weight is built on those below it, so an
error in δ_0 reaches w_7 64 times. Most of that is a common gain error of the coarse weights against
the loop and fine parts, and the step at each coarse transition carries only its own reading's
error (`doc/notes/calibration-resolution.md`). The logic bench holds every calibrated code to a
bound worked from this resolution.

## Interface

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, ±VREF full scale |
| VREFP, VREFN, VCM | analog in | references: VREF, 0 V and VREF/2 |
| VDDA, VDDD, VSS | supply | analog and driver supplies, 1.08 to 1.32 V |
| CLK | in | 1.024 MHz conversion clock, high is phase 1 |
| RST_N | in | asynchronous reset of the sequencer, active low; the design weights stand after it |
| CAL | in | a rising edge starts a foreground calibration at the next conversion boundary |
| DATA[15:0] | out | conversion result, valid while READY is high |
| READY | out | high for one cycle when DATA changes; low during a calibration |
| CAL_BUSY | out | high from the first calibration conversion to the end of the last one |

### Control bus between the sequencer and `adc_core`

The sequencer drives the core through this bus, and the real-number model decodes it the same way.
A bit level that is high puts the P-side bottom plate on VREFP and the N-side one on VREFN; low does
the opposite. Every signal changes on a clock edge and settles within 3 ns of it.

| Signal | Conversion (CAL low) | Calibration (CAL high) |
|---|---|---|
| D7..D0 | SAR trial or coarse code, changed on rising edges; back to 0x80 on the falling edge of cycles 0 and 42, while the top plates are held and the DAC is off | in integration cycles the φ1 set on each rising edge and the φ2 set on each falling edge; otherwise as in conversion |
| T | ignored; the termination unit sits at VCM and moves to the high level in φ2 of integration | termination level, in both phases of integration cycles; VCM outside them |
| E | loop bit, changed on falling edges: C_E at its level in φ2 of integration, at VCM otherwise | as in conversion; with ECAL high, C_E's level in both phases, changed on both edges |
| SAMPIN | input sampling, cycles 0 and 1 | low |
| SAMPVO | V_o sampling, cycles 42 to 45: the top plates are reset in every phase 1, the VO switches close from cycle 43, and the DAC is off from the middle tap of cycle 43 until SAMPVO falls | also cycles 0 and 1 with RST high: the top plates and the LSB node reset, every LSB-side plate on VCM, the MSB-side plates on the integrator's reset output |
| INT | integration, cycles 10 to 41 | integration cycles, 10 to 41 (34 to 41 for C_E) |
| RST | integrator reset, cycles 0 to 9 and 54 to 63 | also every cycle before integration |
| CAL | low | high through every calibration conversion. With INT high the top plates are reset in φ1 and the termination unit follows T in both phases. The drivers hold D7..D0, T, E, INT and ECAL in latches from each clock edge until the middle tap of the delay line (bits 6 to 4 about 0.8 ns later at tt), so every plate keeps its level through the edge and takes the new one only after the top plates are held (rising edge) or released (falling edge). With CAL low the latches are open |
| ECAL | low | high during the integration of the C_E measurement: C_E follows E in both phases, and the loop comparator is ignored |
| CMP_SAR | from the core: high keeps the trial bit, read on rising edges | as in conversion (fine step) |
| CMP_DSM | from the core: loop comparator, read on falling edges | as in conversion |

The LSB node is reset only with SAMPIN or SAMPVO, so in a calibration conversion it is reset in
cycles 0 and 1 and then floats. A calibration conversion has no input sampling and no coarse step.

| Cycles | Calibration conversion |
|---|---|
| 0–1 | reset through SAMPVO and RST; D and T at the φ1 set |
| 2–9 | integrator held in reset; D and T at the φ1 set |
| 10–41 | integration of the φ1 set against the φ2 set, loop closed (C_E: held in reset to cycle 33, then 8 cycles with the loop open) |
| 42 | top plates reset; the code returns to 0x80 on the falling edge |
| 43–45 | V_o sampled back onto the MSB sides |
| 46–53 | fine SAR |
| 54 | the sequencer takes the reading; READY stays low |

The sets of each weight, as bus levels, follow. Bits above the one measured hold the centre code's
levels (D7 high, the others low) in both phases, and in the C_E measurement so does every bit but
D3, with T low. Conversions 1 and 3 of a weight apply (φ1, φ2) = (A, B), conversions 2 and 4 apply
(B, A).

| Weight | Set A | Set B | Reading m, in LSB |
|---|---|---|---|
| bit 0 | D0 high, T low | D0 low, T high | 32·ΣE + 1.5·(D_f − 127) |
| bit k, 1 to 7 | Dk high, D(k−1)..D0 low, T low | Dk low, D(k−1)..D0 high, T high | 32·ΣE + 1.5·(D_f − 127) |
| C_E | E high, D3 low | E low, D3 high | 6·(D_f − 127) |

## Model

`model/pyras_core_model.sv` is a real-number model of `adc_core` with the same ports, the analog
pins as `real`. Each side is solved by charge conservation at every clock edge: every unit capacitor
has its own value, the top plate and the LSB node float behind the bridge with their own parasitics,
and in phase 2 of integration the top plate joins the summing node, where the OTA's finite gain
leaks V_o by about 1/(β·A) a cycle. It also carries the OTA's offset, noise and output limit, kT/C
at every reset that opens, and the comparators' offset and noise. It reads the bus 5 ns after each
clock edge and decodes it as the drivers do, calibration conversions included. After its mismatch
draw it exposes `true_weight_lsb[0:9]`, the full-swing weights of bits 0 to 7, the termination unit
(exactly 256) and C_E, for testbenches.

The parameters come from a file named by `+pyras_model=FILE` (`name = value`, `#` starts a comment),
the mismatch seed from `+pyras_seed=N`. A missing file, an unread line or a missing key ends the run.

| Key | Meaning | Source |
|---|---|---|
| unit_cap_f, bridge_cap_f | C_u and the bridge, fF | cdac block run: charges into a held top plate for one MSB and one LSB unit, and the LSB node's step |
| lsb_parasitic_f, top_parasitic_f | the rest of the LSB node and of the top plate, fF | same run, LSB node step and a 50 mV step of the top plate |
| feedback_cap_f, sum_parasitic_f | C_F a side and the rest of the joined summing node, fF | integrator block run, admittances at 10 Hz |
| ota_gain, ota_gain_swing, ota_swing_v | DC gain at V_o = 0 and at ota_swing_v a side (0.24 V), fitted as A/(1 + k·v²) | integrator block run |
| vo_limit_v | output limit a side, V | integrator block run asked for 0.6 V a side |
| ota_offset_v | input-referred OTA offset, V | integrator block run, unity DC loop |
| ota_noise_v | input-referred OTA noise of one transfer, V rms | `.noise` of phase 2 from 1 kHz to 1 GHz, times β (an estimate) |
| sar_offset_v, loop_offset_v | comparator offsets, V | bisection on both comparators |
| sar_noise_v, loop_noise_v | comparator noise, V rms | `comparator_noise` deck (an estimate from `.noise`) |
| matching_pct_um, unit_area_um2, bridge_area_um2 | cap_cmim matching, 1 %·µm/√(W·L), and the drawn areas | kit |
| temperature_c, mismatch, noise | kT/C temperature, unit-by-unit mismatch draw and noise on (1) or off (0) | bench |

The block runs use the run's corner, seed and extracted integrator, but the capacitor library
without mismatch, because the model draws every unit itself. The `model` bench then runs the
sequencer and the model in Icarus: two conversions whose codes must equal the design sum read from
the bus, a full calibration, and 4096 conversions of a coherent −1 dBFS sine in bin 7 (27.3 Hz). It
prints `sndr_db` and `sfdr_db` after calibration, and `sndr_design_db` and `sfdr_design_db` with the
design weights of the same conversions, summed from the coarse code, loop bits and fine code on the
bus. `convert` runs the same block runs at its corner and the model noiseless on nominal capacitors
with design weights, and prints the model's codes, `model_zero_error_lsb` and `agreement_lsb`.

## Operating limits

The input common mode may lie anywhere within VCM ± 0.1 V, provided each input stays between 0 V and
VDD. An input common-mode error moves the integrator's summing nodes by about −0.9 times the error,
because only the output common mode is controlled. The OTA keeps at least 68 dB of gain with its
summing nodes from VCM − 0.237 V to VCM + 0.43 V at ss_cold (from the integrator's own runs on the
first build), and the `input_common_mode` bench converts zero input at both ends of the range at
ss_cold.

The loop tracks residues up to 4 coarse LSB (8.44 mV each at 1.08 V). Its tolerance is shared by the
centred residue span (0.5), the array's uncalibrated MSB transition at 3σ (0.41), the SAR
comparator's offset at 3σ (0.76), the loop comparator's offset over G (0.12), the OTA offset at 3σ
(0.5, 4.22 mV), DAC settling and kickback (0.5) and input movement (1.2). The OTA offset that
`ota_offset` measured over 8 mismatch samples at ss_cold on the extracted integrator is 2.22 mV at
worst, about half of its share. The input must therefore move less than
10 mV over a conversion's 40 µs of coarse step and integration, 0.25 V/ms, which is a full-scale sine
up to about 35 Hz.

Each input leaks up to 7.4 nA into the sampling switches at ff_hot (from the array's own runs), a
small gain error with a high-impedance source. Through the 1 kΩ source of the benches it is below
8 µV.

## Integrator layout

![integrator layout](doc/integrator_layout.png)

The picture is generated by `make layout-png` (`layout/layout_png.py`, KLayout) from the GDS that
`make layout` draws with `layout/integrator.tcl`. The cell is 90.0 by 152.8 µm. The input pair and the
six C_F units are in common centroid, the mirrors are interdigitated, every row has its guard ring,
and every port and probed inner net is labelled in the top cell. The summing nodes, the top plates
and their paths to the pair, the switches and C_F are mirror images about the middle of C_F.
`doc/notes/integrator-layout.md` gives the floorplan, the matching and the extracted wiring.

## Sequencer layout

![sequencer layout](doc/sequencer_layout.png)

The sequencer is placed and routed by the stock OpenROAD flow on the kit's ihp-sg13g2 platform,
driven by one script, `flow/run.sh`. `make flow` and the `flow` bench both run it, in a work folder
of their own (`build/flow`, or the bench's run folder). It takes the RTL through synthesis, placement,
clock tree, routing and fill, then times the routed design, simulates the routed netlist for its
switching activity and reads the figures from the reports (`flow/figures.py`). The flow repairs the
kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners together, and
`flow/config.mk` gives the settings that the kit needs (tracks on the cells' grid, a fanout of 8 in
the clock tree, fill without decap cells). The picture is drawn by `make flow-png`
(`layout/layout_png.py`, KLayout) from the routed GDS in the work folder.

The constraints in `flow/sequencer.sdc` derate every cell and net by 5 % either way. They hold every
output to 3 ns after the clock edge that moves it, which is the bus's settling time in the Interface
section. CMP_SAR and CMP_DSM arrive within 30 ns of the edge before the one that reads them, and CAL
and RST_N within 100 ns of a rising edge. After routing, each corner is timed alone on the final
database with the flow's extracted parasitics (nominal RC) and the derate. Power is read at the
typical corner (1.2 V, 25 °C) with the switching of a gate-level simulation of the routed netlist:
eight conversions whose comparators each give one pseudo-random decision a cycle, no calibration.
That run must reproduce the outputs of the RTL on the same inputs, or the bench fails.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow corner (the DAC code outputs against their 3 ns) | 0.663 ns | ≥ 0 |
| Worst hold slack, fast corner (weight registers) | 0.133 ns | ≥ 0 |
| Violations after detailed routing | 0 | 0 |
| Power at 1.024 MHz, typical corner | 43.3 µW | |
| Cells without fill, and their area | 6,571, 79,910 µm² | |
| Die | 538 by 538 µm | |

The figures come from the `flow` bench of the clean-clone sign-off run in the Results section, on the
sequencer with four-cycle V_o sampling, which took 1,306 s on one thread with the machine loaded by
the converter benches. The picture comes from a `make flow-png` run of 2026-12-22 (its own flow
run, commit "README: the source of each group of rows in the results table, extracted, schematic,
model or logic", whose RTL is that of the sign-off run), which gave the same cells, die, slacks and power. In an earlier run
of the flow, before the sequencer's cycle plan changed, the longest path between registers, from the
loop sum on a falling edge to DATA on the next rising one, took 15.6 ns at the slow corner, in a
half period of 488 ns.

The power is four times the sequencer's 10 µW in the power budget, almost all of it clock power of
the 486 flip-flops and their tree (`doc/notes/flow-sequencer-power.md`). The placement is spread
to 30 % with a free site beside every cell, because the detailed router did not converge in time on
denser placements (`doc/notes/flow-detailed-routing-time.md`).

## Layout of the repository

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `adc_core.spice` wires them |
| `layout/` | the Magic script that draws the integrator, and its two helpers |
| `rtl/sequencer.sv` | the conversion sequencer |
| `flow/` | the sequencer's OpenROAD flow: settings, constraints, the run script and the reading of its reports |
| `benches/` | sign-off benches, the conversion deck and the measurement code of the converter benches |
| `benches/long_runs.toml` | configuration of the long runs that the make targets start |
| `benches/solver_stops.txt` | the recorded solver stops of the sign-off decks, generated by `benches/solver_stops.py` (`make solver-stops`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | the sequencer testbench, unit tests of the measurement code, planted faults |
| `doc/results/` | results of the long runs |
| `doc/design_review.rst` | the review of the plan, with the test or run that covers each case |
| `doc/notes/` | one note per design failure met, with its cause and fix |
