# SAR kick at the fs crossing

At the crossing fs_typ (fs, 1.2 V, 27 C, typical passives) `sar_kick` reads 1.034 mV against its
1 mV row. The comparator still decides every case right, and the mean error over the integration is
0.53 mV at worst. The miss stays, and is listed in the pending list of the sign-off configuration.

## Cause

The worst case is code 0x0C with +3 mV and its mirror 0xF4 with −3 mV, as at tt, where the same
cases read 0.78 mV. With bits 7 to 4 low, the P side's MSB plates sit on VREFN through the
0.15/0.13 µm NMOS and the N side's on VREFP through the 1.4/0.3 µm PMOS, so the comparator's
common-mode pull turns into a difference as far as the two switches differ. The array's switch note
matched them to within 10 % at the locked corners. At the skewed corners the ratio moves further,
and fs (fast NMOS, slow PMOS) is the worst:

| Corner | tt | sf_typ | fs_typ | ss_cold | ff_hot | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| PMOS on-resistance (kOhm) | 3.11 | 2.96 | 3.22 | 3.45 | 2.85 | 2.68 | 3.45 |
| NMOS on-resistance (kOhm) | 2.92 | 3.05 | 2.89 | 3.69 | 3.01 | 2.51 | 3.64 |
| PMOS over NMOS | 1.07 | 0.97 | 1.11 | 0.94 | 0.95 | 1.07 | 0.95 |
| kick, 1.4 µm PMOS (mV) | 0.78 | 0.53 | 1.03 | 0.65 | 0.78 | 0.85 | 0.62 |
| kick, 1.5 µm PMOS (mV) | 0.53 | 0.83 | 0.68 | 0.94 | 1.10 | 0.62 | 0.89 |

The resistances are taken with 10 mV across a fully on device in a DC run. The kicks with the
1.4 µm PMOS at ss_cold and ff_hot are the sign-off run's, and those with 1.5 µm come from the
`sar_kick` deck on a copy of the array with only the four MSB-side PMOS widths changed.

## Why it stays

The ratio of the two switches spreads from 0.94 to 1.11 over the corners and crossings, and the kick
grows on either side of 1. A PMOS of 1.5 µm centres tt and fs_typ but takes ff_hot to 1.10 mV and
ff_wcs_hot_high to 1.05 mV, so no single width holds every corner and crossing, and the locked
corners come first. Lowering both switch resistances would shrink the difference, at the cost of
more charge on the plates and more input leakage, and changes the array that every converter bench
rests on. The fs_typ reading is 3 % over a row of the project's own, whose share in the loop
tolerance (0.5 coarse LSB for settling and kick, 4.7 mV at 1.2 V) it uses a fifth of.
