# Solver stops in the converter benches

In the last sign-off run of the first converter, 4 of the 6 non-zero-input conversions at tt and
ss_cold stopped with 'timestep too small' (a step of 1.25e-20 s) 7 to 10 ns after a clock edge, and
ran again with the next solver setting. A stopped run costs its whole run time again, so one code took
up to 752 s. The first run of the reworked deck (`benches/conversion.sp`, G = 16/3, centred residue)
showed the same thing: at tt the -0.45 FS conversion stopped at 33.21 us, 7 ns after the falling
clock edge of cycle 34, where PH2 rises and the summing-node, termination and loop switches close
together. ngspice gives no cause ('cause unrecorded').

## Attempts

Each attempt reran the stopped deck (tt, -0.45 FS, trapezoidal, 10 ns step limit, reltol 1e-3) with
one change, side by side.

| # | Change to the stopped deck | Result |
|---|---|---|
| 1 | `.option cshunt=1e-16`, which puts 0.1 fF from each of the deck's 363 nodes to ground | ran through in one run, code 3284 |
| 2 | Gear integration (order 2), 10 ns step limit, no cshunt | ran through in one run, code 3279 |
| 3 | The benches' own ladder: Gear with a 13 ns limit | ran through, code 3279, after the stopped run |

Earlier runs, recorded in the note on simulation time, had also seen Gear stop once at 10 ns, and
the design review had seen rshunt, xmu = 0.4 and gmin = 1e-11 stop while reltol = 1e-4 ran through
at 1.8 times the run time. Trapezoidal steps ring by about 2 mV on standard-cell output nodes near
the stops, which points at a node that carries almost no capacitance of its own. cshunt gives every
node the 0.1 fF that any wire has, costs nothing in run time, and changes the LSB nodes' capacitance
by about 0.013 % (0.3 LSB of bridge error), so the deck now carries it. The fallback ladder stays,
and every converter bench prints the runs that each conversion needed (`runs_NAME`) and the count of
conversions that needed more than one (`conversions_rerun`).

## What is left

Codes of the same conversion moved by up to 5 LSB between the trapezoidal and the Gear runs (3284
against 3279), and the peak settled V_o by 20 mV. That is the solver's own scatter at reltol 1e-3,
well inside the converter rows, but it sets a floor of a few LSB on the agreement between any two
transistor runs. The node that lacks capacitance was not identified.
