# ss_cold conversions stopped on the latched calibration drivers

The first clean-clone CI run with the bus latches in the drivers (commit "Open-net test: the late
INT latch is read from its inverted output only") stopped the zero and +0.45 FS conversions of
`convert` and the clean conversion of `supply_ripple` at ss_cold with 'timestep too small' on five
of the six solver settings, always at 1.4742 µs, 9.4 ns after CLK rose at the start of cycle 1,
around the late tap. At tt the same drivers had converted nothing yet, and the drivers before the
latches had passed the same window at ss_cold.

We cut the zero-input deck to 1.6 µs and changed one thing at a time in its netlist:

| Change | Result |
|---|---|
| none, Gear at reltol 1e-3 | stop at 1.4742 µs |
| none, Gear at reltol 1e-4 (the ladder's last setting) | ran through, 3.2 times the run time |
| the drivers before the latches | ran through |
| every D-latch replaced by two inverters | stop at 1.4742 µs |
| the late INT latch (DLHR) replaced by an inverter | stop at 72.7 ns |
| the late INT latch replaced by a DLHQ gated with CAL | stop at 1.4742 µs |
| the two delay cells of the late latch gate removed | ran through |
| every latch and the late INT latch replaced | ran through |
| the delay cells fed from `edge AND CAL` | ran through |

So no one cell is the cause: the stop comes and goes with small changes of the netlist, as the
earlier stops did (see the note on solver stops). The change that also makes sense as design is the
last one. The two delay cells only matter in calibration, but they were toggled by every clock edge
in a conversion. They now take the edge through an AND with CAL, so a conversion leaves them still.
The conversion mode of the drivers is then as quiet as before the latches: the latches are
transparent, their gates and the late INT latch's reset stay constant, and only the edge detector
moves.

`benches/drivers_check.sp` at tt after the change gives the conversion figures of the latched
drivers to within 7 ps (phase gaps 6.803 and 7.328 ns, reset lead 3.011 ns, smallest
break-before-make 0.469 ns, SAR flip margin 0.065 ns). In calibration bits 6 to 4 now leave their
levels 0.85 ns after bit 7 (0.76 ns before, the AND gate's delay), and the latches open 7 ns after
the summing switches. The drivers check was not rerun at ss_cold and ff_hot, and the calibration
deck of the core was not rerun. The README gives the runs that each conversion of the CI run that
followed needed.
