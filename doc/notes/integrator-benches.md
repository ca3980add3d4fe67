# Integrator benches: bias start-up and OTA offset

Two short benches hold the residue integrator's bias start-up (`benches/startup.sp`) and its OTA
offset (`benches/ota_offset.sp`). Every figure below comes from the schematic, run with
`signoff sim signoff/pyras.toml BENCH --corner CORNER` on the converter's configuration, with the
integrator schematic that no longer carries estimated wire loads (the start-up figures were the same
to five digits with them). No figure here comes from an extracted layout yet.

## Start-up

The bench starts the bias three times on one instance, so a mismatch sample sees a single draw.
The figure is the supply current (bias and OTA) averaged over a settled window after each start,
over the same after the forced start.

| Time | Start | Window |
|---|---|---|
| 0 to 100 us | supply already up, bias in the zero-current state | 80 to 100 us |
| 300 us to 1.3 ms | supply ramps from 0 to VDD with only the start-up circuit to help | 1.45 to 1.5 ms |
| from 1.8 ms | supply rises in 1 us while the bench pulls 1 uA from vbp for 2 us (forced start) | 1.95 to 2 ms |

The zero-current state comes from `.ic` on the inner nets: vbn and vbnc at VSS, vbp and vbpc at
VDD. The transient runs without uic, so the operating point at t = 0 is solved with those four nets
held and everything else, the start-up node included, where it sits with the bias off. In an
extracted netlist with resistance the other pieces of a net (NET__*) are reached only this way.
The inner nets are named `xdut.vbn`, `xdut.vbnc`, `xdut.vbp` and `xdut.vbpc`, and the layout must
keep these labels.

ngspice treats a net it can't find in `.ic` as a warning when the other names on the line are good
(in some positions it stops with a syntax error instead). The bench therefore prints the supply
current at t = 0, and prints no ratio at all when that current is above 5 % of the forced start's,
so a lost label fails the row instead of passing on two ordinary starts. With the conditions on vbp
and vbpc dropped, the current at t = 0 was 128 uA at tt and no ratio was printed.

On a draft of the drawn integrator, extracted with capacitance only
(`signoff sim signoff/integrator.toml startup --corner ss_cold`), the initial conditions reached
the labelled nets: 0.00019 uA at t = 0, and both ratios 1.000 at 3.884 uA. The draft was being
redrawn during this work, so tt and ff_hot were not run on it.

`ibias_ratio` is printed once for each start, zero start first, and signoff judges both against 0.9
to 1.1. The helper figures carry the same numbers under plain names.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibias_initial_ua (supply current at t = 0) | 0.0047 | 0.00019 | 0.099 |
| ibias_zero_start_ua | 7.272 | 3.898 | 15.382 |
| ibias_slow_ua | 7.272 | 3.898 | 15.382 |
| ibias_forced_ua | 7.272 | 3.898 | 15.382 |
| ratio_zero_start (first ibias_ratio) | 1.000 | 1.000 | 1.000 |
| ratio_slow_ramp (second ibias_ratio) | 1.000 | 1.000 | 1.000 |
| Run time, one ngspice process | 5 s | 4 s | 4.5 s |

### Zero-current start with and without the start-up device

The "without" columns come from the same bench on a copy of the project with the planted fault
below applied (the pull-down's gate tied to VSS).

| | tt | tt, without | ss_cold | ss_cold, without | ff_hot | ff_hot, without |
|---|---|---|---|---|---|---|
| Supply current at t = 0 (uA) | 0.0047 | 0.0046 | 0.00019 | 0.00018 | 0.099 | 0.099 |
| Within 1 % of the final current after | 1.5 us | 17 us | 2.1 us | 0.54 ms | 1.0 us | 2.7 us |
| Supply current, 80 to 100 us (uA) | 7.272 | 7.270 | 3.898 | 0.00034 | 15.382 | 15.329 |
| First ibias_ratio | 1.000 | 1.000 | 1.000 | 0.00009 | 1.000 | 1.000 |
| Supply at which the slow ramp starts the bias (V) | 0.47 | 0.47 | 0.53 | 0.89 | 0.41 | 0.41 |

Without the start-up device the bias at ss_cold sits at leakage level, with vbp drifting from
1.080 V to 1.011 V over the first 100 us, and escapes only after 0.54 ms (from a 5 ms run of the
same start in a private deck). At tt and ff_hot leakage starts it within 17 us and 3 us, so the
fault is caught at ss_cold alone. The 80 us window is long enough for the start-up at every corner
(settled by 2.1 us) and still about five times shorter than the escape at ss_cold. We hold the bias
to be up within 80 us of the supply, a little more than one conversion.

### What the waveforms show

At t = 0 the start-up node su sits near VDD (1.05 V at ff_hot, where XMS2 leaks against the
pull-up), so XMS3 pulls vbp down within about 10 ns. vbp undershoots to 0.25 V at ss_cold
(0.67 V settled), and the supply current peaks at 82 to 103 uA for a fraction of a microsecond
before it settles. As vbn rises XMS2 pulls su down to 7 to 12 mV, where it stays. In operation XMS3
then carries 0.15 nA at tt and 7.6 nA at ff_hot, about what it carries with its gate at VSS
(6.4 nA at ff_hot), so the start-up does not disturb the running bias.

During the first 40 ns vbpc rises above VDD by up to 0.15 V at ss_cold (0.04 V at tt), the outputs
by up to 0.10 V and vbnc by up to 0.05 V, as the folding nodes jump. When the bench drops the
supply in 10 us, XCBP carries vbp down to -0.21 V and the CMFB node to -0.35 V. At ss_cold and tt
the CMFB node floats there until the supply returns. Neither happens with the supply up. The slow
ramp starts from vbn at 48 mV left over from the first start (ss_cold), which is far below
threshold. The forced start settles within 3 to 4 us. Every averaging window is flat to five
digits.

### Planted fault

`tests/faults/integrator_startup_disconnected.patch` ties XMS3's gate to VSS in both the schematic
and the layout script, so LVS still matches and only the start-up bench can catch it. It is a
`[[fault]]` of `signoff/integrator.toml` and must fail `spec:integrator_bias_startup`, which runs on
the extracted integrator. With the patch the row reads 0.00009 at ss_cold and fails, and it passes at
tt and ff_hot, where leakage starts the bias. The "without" columns above came from the first form of
the patch, which changed the schematic alone, run with `signoff sim` on a patched copy.

## OTA offset

The integrator is held in the integration phase (PH2 and SUM high, PH1 and RST low, static) with
the load of the loop-gain bench: both array sides at code 127 with E = +1 and both comparators in
reset, on a supply of their own. Each summing node is tied to its own output by a 0 V source, a
unity DC loop in which the output difference settles at the input-referred offset (within 1/A,
under 0.03 %). The CMFB node follows the output common mode as the switched-capacitor CMFB would
(vbp plus the output common mode less VCM). One operating point gives:

| Figure | Meaning |
|---|---|
| offset_mv | magnitude of v(sump) - v(sumn), mV |
| offset_signed_mv | v(sump) - v(sumn), mV |
| output_cm_mv | output common mode less VCM |
| tail_node_v, supply_current_ua | operating point |

The row of the project's own (`ota_offset`, at most 4.22 mV on each of 8 samples at ss_cold) comes
from the loop tolerance budget of the Pyras architecture (section Budgets), which gives the OTA
offset 0.5 coarse LSB at 3 sigma, and one coarse LSB is 8.44 mV at 1.08 V.

Run: `signoff sim signoff/pyras.toml ota_offset --corner ss_cold --samples 8`, seeds 1 to 8.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset_signed_mv | 1.091 | -2.008 | 4.764 | -0.139 | 0.612 | -0.535 | -1.143 | 1.356 |
| output_cm_mv | 10.6 | 24.8 | -0.6 | 4.5 | 8.8 | 7.8 | 13.2 | 20.3 |
| tail_node_v | 0.269 | 0.292 | 0.257 | 0.271 | 0.268 | 0.268 | 0.283 | 0.286 |
| supply_current_ua | 4.16 | 3.06 | 4.42 | 3.24 | 3.97 | 3.91 | 2.80 | 3.18 |

The mean is 0.50 mV and the sigma 2.06 mV, and sample 3 (4.76 mV) misses the row. A run of 40
samples (seeds 1 to 40) gave a mean of 0.17 mV and a sigma of 1.59 mV, so 3 sigma is 4.8 mV against
the budget of 4.22 mV. Without mismatch the offset is 0.09 uV at tt, 9.6 uV at ff_hot and below
1 nV at ss_cold, so the circuit and its load add no systematic offset. Each sample is one
operating point of about 2 s.

In sample 3 the operating point is normal (folding nodes at 0.92 V, sink drains at 0.135 V, tail at
0.257 V), so the offset is plain device mismatch.

### Why the offset misses its budget

We split the offset by pair with private decks at ss_cold: a 1 mV source in series with one gate
of each pair gives its input-referred sensitivity, and 80 single devices of each size, diode
connected at their operating currents under the kit's mismatch model, give the spread of their
gate voltage.

| Pair | Size | Sensitivity | sigma of Vgs (mV) | Share of the offset sigma (mV) |
|---|---|---|---|---|
| XM1, XM2 (input) | 16/2 um | 1.00 | 0.61 | 0.86 |
| XM4, XM5 (folding sources) | 16/0.5 um | 0.85 | 0.83 | 0.99 |
| XM12, XM13 (CMFB sources) | 6/0.5 um | 0.24 | 1.29 | 0.44 |
| XM10, XM11 (sinks) | 6/4 um | 0.14 | 0.76 | 0.15 |
| XM6 to XM9 (cascodes) | | 0.03 or less | | small |

The estimate adds up to 1.40 mV (3 sigma 4.18 mV), right at the budget, and the sampled runs lie
above it. The folding sources carry about as much current as the input devices, both in weak
inversion, so their threshold mismatch reaches the input almost one to one, and at 8 um^2 they
contribute more than the input pair.

### Fix

The PMOS unit of the integrator went from 2/0.5 um to 4/1 um: XM4 and XM5 are now 32/1 um, XM12 and
XM13 12/1 um, and the bias PMOS XMB3, XMB4 and XMB7 4/1 um, so every PMOS mirror still copies one
unit at the same current density. The same 8 seeds at ss_cold, on the schematic, then gave:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset_mv | 0.504 | 0.882 | 3.599 | 0.207 | 0.507 | 0.688 | 0.731 | 0.838 |

Sample 3 is still the worst, at 3.60 mV against 4.22 mV, and the signed values spread with a sigma
of 1.44 mV. The loop-gain bench on the same schematic (no wire loads) read 75.3, 77.9 and 71.4 dB of
DC gain, 79.1, 91.0 and 78.2 degrees of phase margin and 81.6, 83.2 and 81.6 degrees of common-mode
phase margin at tt, ss_cold and ff_hot, and 72.6, 75.0 and 68.0 dB at V_o = +/-0.24 V a side, each
a little better than before. The start-up ratios stayed at 1.000 at all three corners.
