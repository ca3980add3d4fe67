# Calibration readings carry the reference switches' charge from the falling edge

The calibration conversions on transistors at tt (`make calibration-steps`) read about −280 LSB
where the exchanged sets of bit 0 and C_E have nearly equal value, in both orders:

| Conversion | Reading (LSB) | Charge error from the kick (LSB a cycle) |
|---|---|---|
| bit 0, (A, B) | −290.5 | −289.2 |
| bit 0, (B, A) | −293.5 | −292.2 |
| C_E, (A, B) | −282.0 | −293.7 |
| C_E, (B, A) | −276.0 | −286.1 |
| bit 7, (A, B) | −299.0 | −295.4 |
| bit 7, (B, A) | +126.5 | +133.7 |

The bench's own run of bit 7 with (A, B) stopped with 'timestep too small' three times (at 48.9 to
49.8 µs, in the fine step) and ran out of the bench's time budget on the fourth setting, so the run
refused its figures. Its reading above comes from the same deck, netlists and sequencer image rerun
on its own with the trapezoidal method at a 13 ns step limit, which ran through in 15 minutes.

The reading is what one integration cycle integrates on average, so each cycle of these runs
integrated the charge of −280 LSB of input (5 fC across the two sides) on top of the exchange. With
the loop open, the C_E conversion took V_o to −0.444 V in its 8 cycles, close to the 0.48 V swing.

## Cause

In calibration the DAC window turns every reference switch off at each clock edge. At the falling
edge it does so about 1 ns after the edge, while the top-plate reset stays closed until the early
tap (5.8 ns at tt). Each PMOS that holds a plate on VREFP then leaves its channel charge on the
floating plate, and the charge that this pushes through the unit capacitors goes into the reset, not
into the integrator. When the φ2 set reaches the plates after the window, the top plates are on the
summing nodes, so the integrator takes the opposite charge. The plates of bits 7 to 4 have switches
of one size, so a 1-unit plate jumps by up to +46 mV and an 8-unit plate by +10 mV on top of a
common −15 mV.

The error therefore follows the φ1 set. Bits above the one measured hold the centre code, so the P
side has one MSB PMOS on VREFP (bit 7) and the N side three (bits 6 to 4). The charge that the plates
push into the held top plates between the edge and the opening of the reset, read from the saved
waveforms (`Σ C_k·ΔV_k + C_b·ΔV_LSB` per side), accounts for every reading that we
checked within 12 LSB (third column). For bit 0 and C_E both sets have that same pattern, so the error is nearly the same
in both orders and cancels in δ. For bit 7 the two sets have opposite patterns, −295 and
+134 LSB, so −215 LSB of it lands in δ_7: the pair read δ_7 = −212.8 LSB, where the cdac block run
gives −0.09 LSB, and without the kick it would read +1.8 LSB. Bits 4 to 6 are affected in the same
way.

The OTA is not the cause: `ota_offset` at tt without mismatch gives 0.09 µV.

## Fix

The charge does not matter if every plate still holds its φ1 level when the top plates start to
float, because the top plates' own charge then settles the integrated value. The drivers now hold
the bus levels in latches that close at each clock edge and open at the middle tap, so no plate is
turned off at the edge. At the falling edge the plates leave their φ1 levels 2.9 ns after the reset
has opened (tt), and at the rising edge 2.9 ns after it has closed and 7 ns after the summing
switches have opened. The note on the calibration control gives the design and the readings of the
core after the change.
