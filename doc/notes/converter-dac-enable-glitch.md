# Array plates floating at the end of sampling

The first whole conversion of a +0.45 FS input stopped with 'timestep too small' in the coarse SAR.
The N-side top plate had jumped to 1.43 V and two bottom plates to 1.65 V, beyond the PMOS switches'
well. The DAC enable was `!SAMP | PH2`. At the rising clock edge that ends sampling, PH2 falls within
a gate delay while SAMP falls only after the sequencer and its bridge, so the enable dropped for 1 to
2 ns. Every bit switch and the fifth unit's VCM switch opened at once. With all bottom plates
floating, the SAR comparator's reset kick moved the whole array, plates included, and the junctions
clamped the overshoot.

Fix: the array is released for sampling only inside a widened phase 1 (`phase1_wide`, from the fast
tap of the delay line on the rising edge to the middle tap on the falling edge). SAMP changes about
1 ns after the rising edge, before that window opens, so the enable no longer drops. The
break-before-make margin against the sampling switches is the 4 to 5 ns between the two taps.
