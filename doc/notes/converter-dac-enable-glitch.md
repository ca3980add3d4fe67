# Array plates floating at the end of sampling

The first whole conversion of a +0.45 FS input stopped with 'timestep too small' in the coarse SAR.
The N-side top plate had jumped to 1.43 V and two bottom plates to 1.65 V, beyond the PMOS switches'
well. The DAC enable was `!SAMP | PH2`. At the rising clock edge that ends sampling, PH2 falls within
a gate delay while SAMP falls only after the sequencer and its bridge, so the enable dropped for 1 to
2 ns. Every bit switch and the fifth unit's VCM switch opened at once. With all bottom plates
floating, the SAR comparator's reset kick moved the whole array, plates included, and the junctions
clamped the overshoot.

Fix: the array leaves its DAC levels only inside a window (`phase1_wide`) that opens on the early
tap of the delay line after CLK rises and closes when PH1 falls. SAMP changes 1 to 2 ns after the
rising edge, before the window opens at about 4 ns, so the enable no longer drops. The top plates are
released by PH1E 2.4 ns before the window closes, so the sampled charge is already fixed when the bit
switches return to their references. The bit switches follow PH1 through two more gates than the
sampling switches, which keeps them break-before-make.

Two versions of this fix failed first. The first read a tap that a later change of the delay line
had renamed, so one input of the window's gate was left floating (the conversions still gave the
right codes). A test of every subcircuit for nets that appear only once now finds such a net. The
second closed the window on the delay line's capacitor node, at the same moment as PH2 rises. The
bit plates, C_E, the termination and the summing-node switches then all moved together, and two of
three conversions at tt stopped with 'timestep too small' under every solver setting.
