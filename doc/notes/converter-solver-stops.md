# Solver stops in the converter benches

In the last sign-off run of the first converter, 4 of the 6 non-zero-input conversions at tt and
ss_cold stopped with 'timestep too small' (a step of 1.25e-20 s) 7 to 10 ns after a clock edge, and
ran again with the next solver setting. A stopped run costs its whole run time again, so one code took
up to 752 s. The reworked deck (`benches/conversion.sp`, G = 16/3, centred residue, extracted
integrator) does the same. ngspice names no node or device ('cause unrecorded').

## Three attempts at the cause

Each attempt reran stopped decks with one change. An unchanged copy of a stopped deck stops again at
the same time point (the tt zero-input deck at 11.73 us, the ss_cold ramp deck at 17 ns, during the
supply ramp), so the stops are repeatable.

| # | Change | Result |
|---|---|---|
| 1 | `.option cshunt=1e-16`, 0.1 fF from each of the deck's 363 nodes to ground, against a node with no capacitance of its own | The first stopped deck (tt, -0.45 FS, stop at 33.21 us) ran through. With cshunt in every deck, 4 of the next 7 first runs stopped (tt zero and +0.45 FS, the ff_hot SOA run, one ss_cold ramp at 17 ns), and the same decks without cshunt ran past those points. cshunt was taken out. |
| 2 | The delay line's rppd resistors (r3_cmc, which printed 'V(i1,c) voltage is greater than specified by vmax' next to several stops) replaced by ideal resistors of the same value, in copies of two stopped decks, as a diagnosis only | The tt deck ran through. The ss_cold deck stopped at 0.50 us instead of 17 ns. The resistors are not the whole cause. |
| 3 | reltol 1e-4 in place of 1e-3 on the stopped tt deck | Ran through, in 1.7 times the run time (22 min against 13 min on a loaded machine). Gear at a 10 or 13 ns step limit also ran through decks that stopped with the trapezoidal method, and stopped on others. |

Every change tried moves the stop or removes it on one deck, and none removes it on all. We read that
as a Newton failure that any small change of the time steps avoids or shifts, not as one node or one
model. The cause was not found.

## What the benches do

Over the runs of this work the trapezoidal method at a 10 ns step limit stopped on 13 of 24 first
runs, and Gear at 13 ns on 1 of 6, so the benches now start with Gear. The fallback ladder stays: a
conversion that stops starts again at once with the next setting (Gear at 13 ns, trapezoidal at
10 ns, Gear at 7 ns, trapezoidal at 13 and 7 ns), side by side with the others, and all runs of a
bench share one time budget. Every converter bench prints the runs that each
conversion needed (`runs_NAME`) and the count of conversions that needed more than one
(`conversions_rerun`), and the README gives the count of the sign-off run. reltol 1e-4 would likely
cut the reruns but costs 1.7 times the run time of every conversion, which the sign-off time can't
carry with three corners.

Codes of the same conversion move by up to 5 LSB between a trapezoidal and a Gear run (3284 against
3279 at -0.45 FS, tt). That is the solver's own scatter at reltol 1e-3, well inside the converter
rows, but it sets a floor of a few LSB on the agreement between any two transistor runs.

## Later runs

In the clean-clone sign-off run after the integrator's wiring was mirrored and the drivers gained
their late tap, 1 of the 18 conversions stopped: −0.45 FS at ff_hot stopped with Gear at 13 ns
after 1077 s and with the trapezoidal method at 10 ns after 1168 s, and finished with Gear at 7 ns.
The SOA run through two conversions at ff_hot stopped the same way twice before Gear at 7 ns ran
through. The previous sign-off run had 7 of 18 conversions stopped once. The stops stay where they
were, a few ns after clock edges, and nothing in these changes was aimed at them.

The seed-4 failure of `make mismatch` (see the note on coarse errors under mismatch) led to one class
of stops. The SAR comparator's output pair had almost no capacitance, and at reltol 1e-4 that deck
stopped at the very clock edge where, at 1e-3, the pair had settled in its wrong state. With 2 fF on
each comparator output, a copy of the ff_hot deck of the sign-off run that had stopped at 43.97 us
with Gear at 13 ns (25 ns after CLK fell, while the SAR comparator decided) ran through to 44.2 us, and
so did a copy of the one that had stopped at 6.36 us with the trapezoidal method at 10 ns. An
unchanged copy of the latter stopped again at 6.36 us.

The stops 7 to 10 ns after a clock edge came next. The `make mismatch` run on the new comparator had
4 of its 12 conversions stop once or twice (at 9.77, 15.15, 17.10 and 18.56 us, each 7 to 9 ns after
an edge). In the deck that stopped at 9.77 us the last accepted points show the delay line's middle
tap switching at the end of phase 1, with the steps growing to 0.5 ns just before the stop, so the
failing step failed however small it was cut. A copy with itl4 = 100 stopped at the same point. A copy with
ngspice's debug output printed 'non-convergence, node vdda is nan' before the stop, so a Newton
iterate had gone to NaN, which no step size or iteration count mends.

The suspects were nodes with no capacitance. Every one of the kit's resistors (the four rppd of the
delay line and the eighteen rhigh of the extracted integrator) carries a thermal node, which sat at
exactly 0 V through the run because self-heating is off, with about 1e-12 S on it and nothing else.
Copies of the stopped deck with 1 fF on the four thermal nodes of the delay line only, or on the
eighteen of the integrator only, both ran through. So did copies with `cshunt=1e-15`, 1 fF from every
node to ground, of three of that run's stopped decks (stops at 9.77, 15.15 and 17.10 us),
while unchanged copies of the same decks stopped again at the same points. Attempt 1 used a tenth of
that capacitance and did not cure the stops.

We then ran `make mismatch` with cshunt at 1e-15 in the conversion deck (run of 15:17 UTC). 2 of
the 12 conversions still stopped, 3 times in all. A copy of one (11.73 us, 14.5 ns after CLK fell,
as the capacitor node of the delay line switched PH2 on) printed the same NaN, so cshunt does not
remove every NaN. Worse, the zero error with design weights went from 5 to 13 LSB to 58.5 to 80 LSB
on the same seeds, and the low end of the LSB nodes moved from 0.042 to 0.061 V. 1 fF on every node
is not a neutral setting for this converter, so cshunt was taken out again.

We then put 1 fF on the thermal nodes alone. They stay at 0 V, so a capacitor there changes no
electrical figure. The nodes lie inside the kit's subcircuits, so the bench read the run's netlists
and wrote a capacitor for each by its flattened name (`xcore.xdrivers.xrearly.dt`, 22 in all) into
the run folder. Copies of the three decks that had stopped at 9.77, 15.15 and 17.10 us ran through
with that alone. A `make mismatch` run with it (15:22 UTC, ended by hand once nine conversions had
landed) gave the same codes as the run without it on all nine, to the LSB, which confirms that the
capacitors change nothing else. But 3 of its 12 conversions stopped, 7 times in all, among them two
that had not stopped before. One stop printed 'V(i1,c) voltage is greater than specified by vmax' from an rppd
of the delay line just before it. vmax is 9.9e9 V by default, so that Newton iterate had run off
by ten orders of magnitude, and the resistor only reports it. The thermal nodes are not the cause
either, and the capacitors were taken out again.

We read these runs as attempts 4 and 5. Any change of the matrix moves the stops, and a step that
goes to NaN somewhere in a Newton run of the whole converter is left as the cause. The fallback
ladder stays, and the benches count the reruns.

The zero error's move under cshunt says something about the design as well. The uncalibrated zero
error depends on a few femtofarads on the LSB nodes, the bridge and the summing nodes, so the
calibration must measure those weights on the drawn circuit rather than trust the estimates.

In the calibration conversions the stops gather at one place: 6.5 to 7.5 ns after a clock edge, as
the middle tap of the delay line crosses the threshold of its inverter. With kit latch cells on the
bus, ten stops of the calibration-steps run fell there in cycles 1 to 8. With transmission gates
instead (note drivers-bus-latch-transmission-gates.md) the first three stops moved to cycles 10 and
11, the first of integration, at the same point of the edge. Two cuts of stopped decks, one of each
drivers version, were run again with every node saved. Both stopped at the same time as before, and
in both the last accepted points show the middle-tap inverter halfway through its edge (its output
at 0.36 V rising and at 0.68 V falling) and the PH1 buffers and the early-tap gate just starting to
move. No node lay near a rail. The trapezoidal method at 10 ns then stopped on both bit-7 decks as
well, half an hour into each, so the ladder now tries Gear at reltol 1e-4 second.

The sign-off run of commit "CI: OpenROAD and the flow scripts are tools that the flow bench needs"
showed how much the stops cost: after 58 minutes 8 of its first 15 conversions had stopped once,
between 2 % and 55 % of the way through, at 6 to 7 ns after a rising edge or 15 to 19 ns after a
falling one. The run was stopped by hand. Cuts of stopped decks, each run to just past its stop:

| Deck | Options | Result |
|---|---|---|
| calibration, kit latches, stop at 1.47139 us | KLU instead of Sparse | same stop |
| same | gmin 1e-10 | same stop |
| same | vntol 1e-5 | stop at 0.98411 us |
| same | abstol 1e-11 | runs through |
| same | vntol 1e-5 and abstol 1e-11 | runs through |
| conversion +0.45 FS at ss_cold, stop at 74 ns | vntol 1e-5 and abstol 1e-11 | runs through |

So Newton failed on its current tolerance there, not on pivoting or on a node near a rail. A cut of
the supply bench's deck with ripple at tt, stopped at 9.28 us, ran through with both as well.
The conversion deck then set abstol to 10 pA, and a clean-clone sign-off run was started on it
(commit "Conversion deck: Newton's current tolerance at 10 pA, ..."). After 32 minutes 5 of its 15
conversions had stopped, at 771 to 1,628 s, about the rate of the run before. This was attempt 6:
it moved the stops and did not remove them, so the tolerance went back to the default.

## Why a stopped step never recovers

Every stop ends the same way: the last time point takes about 1,300 Newton iterations (ngspice
prints 'Transient iterations for the last time point = 1313'), which is thirteen cuts of the step by
8 with the 100 iterations that ngspice allows each, down to 1.6e-20 s. A step that short would
converge in two iterations from any sane start. ngspice starts each retry of a step from the
iterate on which the last try gave up, and only its built-in devices replace that start by a
prediction from the accepted points. The kit's MOS models are PSP in OSDI, which reads the node
voltages as they stand and has no voltage limiting, so once the first try of a step has diverged
(to NaN, 'node vdda is nan' with debug output on), every retry fails however small the step. The
rppd resistors of the delay line are often where the divergence shows first ('V(i1,c) voltage is
greater than specified by vmax'), but a deck with ideal resistors in their place still stopped.

So the stops come from steps that are too long for the first Newton try at a hard edge, and any
change of the step sequence moves them, which is what attempts 1 to 6 saw.

## Attempt 7: the same run again, with short steps around the stop

A stop is repeatable: the same deck retraces the same points and stops at the same time. The
converter benches therefore run a stopped conversion again from zero with the same setting, and add
a PWL source held at 0 V whose corners place a breakpoint every 200 ps from 20 ns before the stop to
80 ns after it. ngspice cuts the integration order to one and the step to a tenth at each
breakpoint, so the window is crossed in short, damped steps, and nothing before the window changes.
A stop inside a window makes its comb four times finer (50 ps, then 10 ps). Options can't be
tightened for a window instead: `option reltol=1e-4` before `resume` has no effect, because a
resumed run keeps the options of the analysis it started with (`set xtrtol` does take effect, but
takes integers only, so it can loosen trtol and not tighten it).

Checks of the comb on stopped decks:

| Deck | Stop | With the comb |
|---|---|---|
| +0.45 FS at ss_cold, reltol 1e-3, abstol 10 pA, vntol 10 uV | 24.4323 us | ran through, code 62262 as in the clean-clone run |
| −0.45 FS at tt, Gear reltol 1e-3 | 19.5464 us | ran through, code 3270 |
| +0.45 FS at ss_cold, Gear reltol 1e-3, first microsecond | 74 ns | ran through |

A single breakpoint is not enough. The 74 ns deck ran through with only a `stop when` breakpoint at
60 ns, but the 24.4323 us deck with `stop when` breakpoints at 24.38 and 24.6 us (and the reltol
change that did not take effect) stopped at 24.4323 us again. The comb keeps the steps short over
the whole window.

## Faster settings, measured

With the cost of a stop bounded by a second run, the default setting can be chosen for speed. The
first 12 us of the zero-input conversion at tt were run with each setting, on a machine with other
runs beside them, and counted by ngspice's `rusage`:

| Setting | Points | Newton iterations | Run time (s) | Stopped within 12 us |
|---|---|---|---|---|
| Gear, reltol 1e-3 (the benches before) | 5,722 | 32,310 | 179 to 197 | no |
| same, KLU | 5,724 | 32,430 | 160 | no |
| same, chgtol 3e-14 | 3,910 | 26,838 | 148 | no |
| same, chgtol 1e-13 | 2,643 | 19,947 | 145 | no |
| same, trtol 3 (set xtrtol=3) | 3,727 | 26,218 | 191 | no |
| same, trtol 7, abstol 10 pA, vntol 10 uV | 2,709 | 19,832 | 143 | no |
| trapezoidal | 4,051 | 26,135 | 188 | no |
| step limit 26 ns | 5,402 | 32,006 | 230 | no |

ngspice lowers trtol from 7 to 1 whenever an XSPICE device is in the deck, which the sequencer's
d_cosim is. Whole conversions then showed how often each setting stops:

| Setting | Conversions | Stopped | Where |
|---|---|---|---|
| trtol 7, abstol 10 pA, vntol 10 uV | 8 (tt, ss_cold, ff_hot) | 8 | 0.5 to 15 us |
| trapezoidal | 5 | 4 | 12.7 to 42 us |
| KLU, chgtol 1e-13 | 5 | 5 | 19 ns to 9.3 us |
| KLU, chgtol 3e-14 | 6, then 8 more at ss_cold and ff_hot in the benches | 2, then 7 of 8 | 73 ns (supply ramp at ss_cold), 13.7 us (ff_hot); at ss_cold 2.97 to 19.6 us, three of them on one conversion |
| KLU | 5 at ss_cold | 2 | 38.1 and 46.9 us |
| Gear, reltol 1e-3 (the old setting) | 2 at ss_cold | 2 | 9.78 and 27.4 us |

At ss_cold most stops of every setting fall 18.6 to 19.1 ns after a falling clock edge in an
integration cycle, as PH2 rises, the summing-node switches close and the termination and loop DAC
drivers switch. At the last accepted points before one of them (9.78435 us, zero input at VCM − 0.1
V, read from a run with the comb that saved every node over the window) the fastest nodes were the
stack nodes of the termination and loop DAC gates (up to 19 V/ns), about 1 ns before PH2's own edge.
A comb placed ahead of time over 10 to 24 ns after every falling edge, every 0.5 or 1 ns, did not
stop the stops: the two runs with it stopped at 2.44 and 5.90 us, 3 ns after a rising edge and 41 ns
after a falling one. Nor did 2 fF on the starved node of the SAR comparator's window (stop at
26.9 us instead of 16.6 us). Any change of the step sequence moves the stops, so only a window
placed after a stop is reliable.

The charge tolerance of 30 fC took a further 17 % off a run but stopped more often at ss_cold,
where each stop costs a second run up to it, so the benches use KLU alone. A whole conversion with
KLU took 704 to 718 s at ss_cold and gave the same codes as the old setting.

## The first whole run with the comb

The clean-clone run of commit "Pending: the fine transfer is met at tt, ss_cold and ff_hot on
four-cycle V_o sampling" had 6 of its 18 conversions stop at least once. Most second runs landed,
but on some decks the stops come in clusters, each a microsecond or two after the window of the one
before: −0.45 FS at ff_hot stopped at 15.63, 39.07 and 40.05 us and landed on its fourth run
(4,401 s), and the rippled zero input at tt stopped at 15.63, 26.38, 31.26, 32.24 and 34.19 us.
Each stop costs a run up to it, so such a deck, not the total of the runs, sets the length of the
whole sign-off run. The benches therefore allow 16 runs a conversion instead of 8, and start every
first run at a niceness of 5, so that a run after a stop gets about three times the share of a core
of a first run when more runs than cores are going. Niceness changes only the order in which the
processes get a core, not their points or codes.

## Recorded stops and shared decks

The chains set the length of the sign-off run, and the clean-clone run of commit a589e2b ran out of
CI's two hours with the rippled zero input at tt in its fifth run. A stop is repeatable on the same
deck, on this machine and across runs: the rippled zero input at tt stopped at 15.63, 26.38 and
31.26 µs in the runs of 07f44c7 and a589e2b alike. So the benches now keep a record of the stops
(`benches/solver_stops.txt`, one line for each corner and deck, written by
`benches/solver_stops.py` from the run folders of a sign-off run with `make solver-stops`). Each
conversion starts with the windows of its recorded stops, and a stop that the record does not hold
still opens a window and runs the conversion again. A recorded stop that no longer comes, after a
change of the circuit, costs only its window's breakpoints.

The three converter benches also converted the same zero-input deck up to three times at a corner:
`convert`'s zero input, `supply_ripple`'s clean input and, at ss_cold, `input_common_mode`'s centre.
A deck is now run once in a sign-off run. Each bench hashes what a run reads (its deck, the cells,
the corner's header, the core, the sequencer image and the ngspice set-up) and takes an exclusive
lock on that hash in the run's spec folder. The bench that holds the lock runs the deck, and the
others wait and read its log when it lands. If the bench that holds the lock ends without landing,
the system lets the lock go and a waiting bench runs the deck itself. Sign-off empties the folder
at the start of every run, so nothing is shared between runs. Fourteen conversions remain of the
eighteen.
