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
figures at every corner, so the miss stays listed until the integrator is next redrawn.
