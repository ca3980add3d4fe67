# Integrator design attempts

These are the attempts on the residue integrator that failed, with their cause and the fix that
is in the schematic now.

## CMFB on the NMOS sinks

The first cut drove the NMOS sinks from the CMFB, with a branch current of 20 % of the folding
current. The branch current is the difference of two mirrored currents, so a few percent of mirror
error became tens of percent of branch current. With the tail fingers wider than the reference
device, the narrow-width effect alone made the pair draw all of the folding current, the branch
starved and the output common mode sat at 0.34 V with the CMFB railed. Matching finger widths fixed
that case, but the tail's drain-voltage sensitivity still left a 40 to 90 mV output common-mode
offset across corners. We moved the CMFB to part of the PMOS folding sources, where the same errors
are a small fraction of the controlled current.

## Folding node collapse in reset

In reset the CMFB node is held at the bias line. With all nine units of the folding source on the
CMFB node, the short PMOS delivered 10 to 17 % less than nine units, less than the pair half draws,
so the folding node fell to 0.32 V during reset at ff_hot. Releasing reset then kicked the floating
summing nodes by 0.3 V of common mode through the input devices. We added a spare fixed unit
(eight fixed, three on the CMFB node) so that the sources at the bias line always exceed the pair
current.

## Hold-phase phase margin

In phase 1 the summing nodes carry only C_F and the input capacitance, so the feedback factor is
about 0.34 instead of 0.08 and the loop crosses over near 16 to 24 MHz. With an 8/2 um PMOS cascode
the folding pole sat near 11 MHz at ss_cold and the hold-phase phase margin was 40 to 46 degrees,
while the integration phase showed more than 70. Doubling the branch current did not help, because
the crossover moved up with the pole. A 4/1 um cascode and shorter folding sources raised the hold
phase to 66 degrees and more at ss_cold and ff_hot, for about 2.5 dB of DC gain.

## CMFB charge injection

With 10 fF refresh capacitors and 0.5 um switches, the switch charge on the floating plate moved
the settled output common mode by -28 mV at tt and -51 mV at ff_hot. Minimum-width switches on
that plate and 20 fF refresh capacitors bring it to -5 mV at tt and -18 mV at ff_hot.

## Simulator traps

A transient with 1 TH inductors in the netlist fails at its first time point, even behind an open
switch. The loop-gain deck therefore sets the DC-loop inductors to 1 H for the settling transient
and to 1 TH before the operating point. An operating point with both clock phases low leaves the
CMFB capacitors floating and only converges as a pseudo-transient, so the deck's clocks start in
phase 2.

## Operating point with the real array as load

When the kit capacitors in `ota_ac` gave way to the two `cdac` cells, the operating point for the AC
runs diverged to NaN at tt and ff_hot, while ss_cold still solved. Without the arrays it solved at
every corner. The LSB nodes float in phase 2 and got their DC level through 1 Tohm, which left the
matrix too poorly conditioned once the arrays' switches were in it. 1 Gohm solves at every corner
and moved the figures at tt by under 0.01 dB and 0.01 degrees, because the resistor only matters
far below the loop's crossover.
