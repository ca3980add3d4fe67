# Bus latches as transmission gates

The calibration bus latches were first built from the kit's `sg13g2_dlhq_1`, twelve of them at 18
transistors each. With them the drivers held 651 of the converter's 860 MOS devices, against 259 of
468 before calibration control. Every PSP device is evaluated at every Newton iteration, so the
matrix load time of a conversion rose with the count.

We measured the first 15 us of a +0.45 FS conversion at tt, one ngspice thread each, side by side:

| Circuit | MOS devices | CPU time | Newton iterations | Accepted points |
|---|---|---|---|---|
| Before calibration control (commit "Note on the seed-4 error...") | 468 | 264 s | 38,890 | 6,849 |
| Kit latches | 860 | 524 to 541 s | 44,018 | 7,412 |
| Transmission-gate latches | 672 | 397 s | not read | not read |

The matrix load took 6.8 ms an iteration with 468 devices and 11.5 ms with 860, so the cost follows
the device count. A whole conversion at tt on the kit latches took 1,995 s of CPU, which put the
eighteen conversions of the sign-off run above an hour of all eight cores.

The kit latches also made the calibration conversions stop. In the calibration-steps run on them,
stopped by hand after 35 minutes, each of ten stops fell 6.5 to 7.5 ns after a clock edge in cycles
1 to 8, where the middle tap opens all twelve latches at once. Bit 0 with its sets exchanged stopped
on four solver settings in a row. A 1.6 us cut of that deck stopped at 1.47139 us on every run; at the stop
the middle-tap inverter was halfway through its edge and the early tap's had just finished.

Each latch is now a CMOS transmission gate of 0.3/0.13 um devices on the bus line, with one inverter
for the complement of each gate signal. The level is held on the two to four gate inputs that the
latch drives, for the 6 to 9 ns between an edge and the middle tap. The same 1.6 us cut runs through
in 74 s of CPU.

The drivers check at tt, ss_cold and ff_hot gives the same conversion timing to within a few
picoseconds. The hold margin of the calibration latches grew (0.60 to 0.65 ns at tt, 0.34 to 0.43 ns
at ss_cold), the skew between the INT copies fell by half, and the largest of the check's glitch figures in
calibration is 10.6 mV (MIDL at ff_hot, 7.5 mV before).

The private core deck (`benches/calibration_core.sp`, gear, reltol 1e-4, 7 ns) stops with 'trouble
with node vrefp' on both versions, at 12.2 us with the kit latches and at 8.33 us with the gates, so
it gave no figure on this version.
