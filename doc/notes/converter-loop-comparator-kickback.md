# Loop comparator kicking the integrator

In the first integration cycle of a whole conversion both integrator outputs rose by 0.42 V, 8 ns
after the falling clock edge, and the run stopped there. The loop comparator was clocked by phase 1,
so it reset at the start of phase 2, just as the summing nodes joined the array. Its reset lifts both
integration nodes from 0 V to VDD, and the 8 um x 1 um input devices couple that step into OUTP and
OUTN, which carry only C_F and the CMFB capacitors. The OTA then integrated with its output near the
rail.

Fix: the loop comparator now resets only in the 5 to 9 ns at the start of each cycle, between the
rising clock edge and phase 1 (`CKDSM = !(CLK & tap_mid)`), and holds its decision through phase 2.
The kick now falls at the start of the hold phase, which leaves the OTA about 480 ns to recover before
the next transfer. The SAR comparator is gated off during integration (`CKSAR = PH2 & !INT`) for the
same reason, since its inputs are the summing nodes then.
