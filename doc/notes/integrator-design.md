# Residue integrator

The integrator is a fully differential switched-capacitor integrator around a folded-cascode OTA
with an NMOS input pair. In the integration phase (SUM high) the array top plates reach the summing
nodes through transmission gates and their charge moves onto the feedback capacitors (three cap_cmim
units a side, so C_S/C_F = 16/3; the first build had two and G = 8). Outside SUM the summing nodes float and the output holds V_o. A
switched-capacitor CMFB sets the output common mode to VCM, and a self-biased beta multiplier with
a start-up circuit feeds everything. The schematic is `circuits/integrator.spice`, with 41 MOS,
12 cap_cmim and 3 rhigh resistors. It is drawn (see the note on the integrator layout), so it
carries no estimated wire loads, and the converter simulates its extracted netlist.

## Ports

| Port | Direction | Use |
|---|---|---|
| TOPP, TOPN | analog | array top plates, connected to the summing nodes while SUM is high |
| OUTP, OUTN | analog | integrator output, V_o = OUTP - OUTN |
| VCM | analog | VDD/2 from outside, CMFB target and reset level |
| PH1, PH1B, PH2, PH2B | input | raw non-overlapping phases and complements, used by the CMFB only |
| SUM, SUMB | input | summing-node switches |
| RST, RSTB | input | reset |
| VDD, VSS | supply | |

## OTA

Everything is built from two unit devices carrying the unit current I_u (0.28 uA at tt, 0.15 uA
at ss_cold, 0.59 uA at ff_hot). The NMOS unit is 6/4 um and the PMOS unit is 4/1 um (2/0.5 um in the first build, changed for
offset as the note on the integrator benches explains), and every
mirror copies their finger width. The tail is 16 units, so each input device carries about 8 I_u,
and each folded branch carries one unit. The small branch current is what gives the gain. The
sg13_lv NMOS has an intrinsic gain of only 25 to 45 even at L = 4 um, so the NMOS side of the output
resistance is the weak one, and its share of the gain scales with the ratio of input current to
branch current.

The folding sources are split. Eight units sit on the bias line and three on the CMFB node, against
the nine that the pair half and the branch draw. The spare unit keeps the folding node up during
reset, when the CMFB node is held at the bias line. Putting the CMFB on the large PMOS current
rather than on the small NMOS sinks keeps the output common-mode offset within about 20 mV, because
the mirror errors (the tail alone moves 12 % between 0.18 V and 0.35 V of drain voltage) are a small
fraction of the PMOS current.

The cascode gates come from replicas carrying one unit each, so the folding nodes and the sink
drains sit one resistor drop off the rails. The drops are 2.3 and 2.8 times the drop on the beta
multiplier's resistor, which gives 0.12 V at ss_cold and 0.21 to 0.24 V at ff_hot. The PMOS cascode
is kept small (4/1 um) because its gate capacitance sets the folding pole, which limits the phase
margin in the hold phase.

## CMFB and reset

Two 10 fF capacitors sense the output common mode on the CMFB node. Two 20 fF capacitors are
refreshed to VCM - vbp in phase 2 and placed across the sensing capacitors in phase 1, when the
summing nodes are isolated. The sensing capacitors are small on purpose. With 37 fF the CMFB loop
crossed over near 20 MHz at ff_hot and its phase margin fell to 49 degrees. Charge from the switches
that touch the floating plate sets a common-mode offset of about the injected charge over 20 fF, so
those switches are minimum width.

In reset both plates of C_F go to VCM and the CMFB node goes to vbp. Every node then has a DC path,
so an operating point taken in reset is well defined. After RST falls the output common mode moves
by at most 50 mV and settles within four cycles, well before integration starts in cycle 10.

## Benches

`benches/ota_ac.sp` loads the integrator with both array sides (`cdac`, holding code 127 with
E = +1 as in an integration cycle at zero input, so every bottom plate sits on a reference) and both
comparators (`strongarm`, in reset as in phase 2), each on a supply of its own so that the printed
supply current is the integrator's alone. The deck first runs 16 clock cycles after a two-cycle reset
to let the CMFB settle. It then closes the summing-node and CMFB loops at DC only, through 1 TH
inductors, with the output common mode steered to the settled value, and takes the loop gain in the
integration phase (SUM and PH2 high, static). The LSB nodes float in this phase and get their DC
level through 1 Gohm. The first version of the deck used kit capacitors of the same values in place of
the array and comparators. Its figures at tt (74.4 dB, 81.6 and 72.0 degrees) moved by about
3 degrees at most with the real cells.

The loop gain comes from two current injections per loop, which give the 2x2 impedance matrix
between the OTA's input and output ports. With the passive network reciprocal, the OTA's
transconductance is y21 - y12, and its return ratio is T = -y12 (y21 - y12) / (y11 y22 - y12^2).
We checked the formula against a linear model with a known loop gain (within 1 %). The same is done
for the common-mode loop between the CMFB node and the output common mode. The DC gain is
-y21/y22 at 10 Hz. The deck reaches the summing nodes, the CMFB node and vbp as `xdut.sump`,
`xdut.sumn`, `xdut.cmc` and `xdut.vbp`, which ngspice accepts as node names of top-level elements.
These nets must keep their labels in the drawn layout.

`benches/startup.sp` ramps the supply from 0 to VDD in 1 ms with only the start-up circuit to help,
takes the supply current from the transient, then powers down and restarts in 1 us while the bench
pulls vbp down. Both starts run on the same instance, so a mismatch sample sees one draw. Without
the start-up device the bias still starts at ss_cold, but only when the supply passes 0.65 to
0.86 V (subthreshold leakage starts the weak-inversion loop). With it the bias is up by 0.43 V.

## Results

Schematic, run with `signoff sim` on the dev configuration. Power is taken from the static
operating point (the CMFB switching adds well under 0.1 uW).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc_gain_db | 74.4 | 77.0 | 71.1 |
| dc_gain_swing_db (V_o = +/-0.24 V a side) | 71.6 | 74.1 | 66.9 |
| dc_gain_icm_low_db (summing-node common mode VCM - 50 mV) | 71.6 | 74.1 | 66.9 |
| dc_gain_icm_high_db (VCM + 50 mV) | 71.5 | 74.1 | 66.8 |
| phase_margin_deg | 81.6 | 92.4 | 80.3 |
| loop_ugf_mhz | 6.9 | 4.6 | 10.6 |
| cm_phase_margin_deg | 72.0 | 74.0 | 70.1 |
| vout_cm_offset_v (clocked CMFB) | -0.005 | 0.009 | -0.018 |
| tail_node_v | 0.36 | 0.26 | 0.45 |
| integrator_power_uw | 8.8 | 4.0 | 21.1 |
| ibias_ratio | 1.000 | 1.000 | 1.000 |

The phase margin above 90 degrees at ss_cold comes from the summing-node switch, whose
resistance (up to 15 kOhm at ss_cold) in series with C_S adds a zero to the feedback factor.

A four-sample mismatch run at tt gave dc_gain_db 73.4 to 75.1, dc_gain_swing_db 69.7 to 72.6,
phase margins of 81.5 and 71.7 degrees or more, and ibias_ratio 1 in every sample. The supply
current spread from 6.3 to 8.4 uA, because the beta multiplier is sensitive to its own mismatch.

Further checks were run with private decks and are not part of sign-off.

| Check | Result |
|---|---|
| Settling of a 235 mV differential step to 1/512 in phase 2 | about 230 ns at ss_cold, 120 ns at tt and under 100 ns at ff_hot |
| Hold phase (phase 1 static, summing nodes isolated) | phase margin 67.7 deg at ss_cold and 66.4 deg at ff_hot, common-mode loop 70 deg or more. The operating point at tt did not converge in that static setting. |
| Summing-node common-mode range at ss_cold (V_o = +0.24 V a side) | 68 dB at VCM - 0.237 V, falling to 44 dB by VCM - 0.246 V as the tail leaves saturation, and 72.8 dB at VCM + 0.43 V |

With the summing-node common mode moving by about -0.9 times the sensor's common-mode error, the
integrator alone allows a sensor common-mode error from at least -0.47 V up to +0.26 V at ss_cold.

## Not yet done

The OTA's noise (a .noise estimate), the hold phase at tt, and the load of cycles 42 and 43 (0.5 pF
of bottom plates a side in phase 1) have not been simulated. The results table above is from the
first build (G = 8, 2/0.5 um PMOS unit, estimated wire loads). The input offset under mismatch and
the figures of the drawn, extracted integrator are in the notes on the integrator benches and the
integrator layout, and in the README.
