# OTA gain over the swing at ff, 1.08 V, 85 C

At the crossing ff_hot_low (ff, 1.08 V, 85 C, typical passives) the OTA keeps 70.1 dB of DC gain at
its operating point, but only 56.0 dB at V_o = ±0.24 V a side, against the 66 dB of the
`ota_swing_gain` row. Phase margin (78.0 degrees) and the CMFB loop (92.3 degrees) hold. The miss
stays, and is listed in the pending list of the sign-off configuration.

## Cause

The output stage runs out of headroom on both sides at once. The cascode bias puts the folding
nodes one resistor drop below VDD and the sink nodes one drop above VSS. The operating points of the
bench at this crossing and at ss_cold, the same supply cold, are

| Node or device | ff_hot_low at rest | ff_hot_low, OUTP at +0.24 V | ss_cold at rest | ss_cold, OUTP at +0.24 V |
|---|---|---|---|---|
| OUTP, OUTN (V) | 0.538 | 0.778, 0.298 | 0.569 | 0.809, 0.329 |
| folding node fp, below VDD (V) | 0.220 | 0.215 | 0.130 | 0.129 |
| sink node dn (V) | 0.200 | 0.192 | 0.126 | 0.121 |
| Vsd of the PMOS cascode XM6 (V) | 0.322 | 0.087 | 0.381 | 0.142 |
| Vds of the NMOS cascode XM9 (V) | 0.338 | 0.106 | 0.443 | 0.208 |

Hot, both cascodes are left with about 0.1 V, less than the four thermal voltages (0.12 V at 85 C)
that a device near weak inversion needs to stay saturated, so the output resistance collapses on
the high side and on the low side together. The bias core is a beta multiplier near weak
inversion, so the resistor drops that place fp and dn grow with absolute temperature (by 0.09 and
0.07 V here from ss_cold), and so does the cascodes' saturation voltage. Cold, the same 1.08 V
leaves 0.14 and 0.21 V (74.4 dB at ±0.24 V), and at ff_hot the 1.32 V supply gives 0.12 V more on
each side (67.8 dB). Only the hot, low-supply crossing combines both losses.

## What the converter uses

The same deck with the swing points moved gives, at this crossing,

| V_o a side (V) | ±0.06 | ±0.12 | ±0.15 | ±0.18 | ±0.21 | ±0.24 |
|---|---|---|---|---|---|---|
| DC gain (dB) | 69.8 | 68.7 | 67.3 | 64.4 | 59.9 | 56.0 |

so the gain stays above 66 dB to about ±0.16 V a side (0.32 V differential). Every transistor
conversion so far settled within 0.23 V differential (±0.115 V a side), where 68.7 dB remains. Zero
input converted at this crossing peaked at 0.176 V and read 1.18 LSB from its unquantized residue,
one fine step off a tie (see the note on zero input at ff, 1.08 V, 85 C). The 66 dB row covers the full 0.48 V that the
`integrator_swing` row allows, so it is missed here although the converter's own swing keeps its
gain.

## Why it stays

The fix is in the integrator, which is drawn. Shorter cascode-bias resistors (XRP and XRN, 142 and
173 µm of rhigh) would move the folding node up and the sink node down by what the current sources
can spare, which is little at ss_cold, where their own headroom is 0.13 V. That changes the layout
script and the drawn cell, needs the integrator's DRC, LVS and extraction again, and moves the OTA's
figures at every corner. The attempt below shows that the resistors alone fall short.

## Attempt on the cascode bias

We swept XRP and XRN apart on the schematic at ff_hot_low. The best swing gain is about 64.4 dB,
with XRP at 0.55 to 0.6 and XRN at 0.75 to 0.8 of their lengths. XRP alone tops out near 62 dB and
XRN alone near 59 dB, and shorter resistors push the folding sources or the sinks into triode, so
the gain at rest falls too. At ±0.24 V a side about 0.30 V is left between each output and its
rail, and the cascode and its current source each need 0.133 to 0.140 V there, the saturation
voltage of all four devices at 85 C. Any static bias only moves the folding and sink nodes, which
the resistors already do, so the bias cannot close the row.

With XRP at 86.4 µm and XRN at 139.2 µm, redrawn and run through the integrator's sign-off (DRC,
LVS, extraction and start-up passed, both planted faults caught), the extracted OTA read, in
`signoff sim` runs of `ota_ac` on 2026-12-22 (commit 2eaad07 on an unmerged branch, against runs of
ea21ef7 that gave the recorded figures again)

| Row | tt | ss_cold | ff_hot | ff_hot_low | ss_bcs_cold_low |
|---|---|---|---|---|---|
| DC gain (dB) | 75.30 → 74.07 | 77.82 → 74.78 | 71.38 → 71.12 | 70.06 → 69.54 | 75.31 → 71.89 |
| swing gain (dB) | 72.43 → 72.23 | 74.43 → 72.35 | 67.76 → 69.50 | 55.95 → 64.15 | 70.85 → 69.05 |
| phase margin (deg) | 76.42 → 78.01 | 84.10 → 86.35 | 76.59 → 77.63 | 77.99 → 79.29 | 85.00 → 87.65 |

and the other crossings kept every OTA row. The folding sources keep only 0.086 V at ss_cold, and
the `ota_ac` deck stopped with 'timestep too small' in its opening transient at some neighbouring
lengths (XRN of 8 × 17.3 µm at ff_hot, XRP of 6 × 14.2 µm at ss_bcs_cold_low). The change was not
merged, because it leaves the row missed, takes 2 to 3 dB of margin at ss_cold and would move
every converter deck. The fix has to come from the output stage, its cascode or sink sizes or the
output common mode.

