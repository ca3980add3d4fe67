# Switching blocks, design traps

These are the attempts on the array, the bootstrap and the drivers that failed first, with the cause
and the fix.

## Bootstrap

**VG ahead of the array plates.** With a fast bottom-plate switch in the bootstrap, VG - bottom6
reached 1.75 V at ff_hot when sampling started. The plates on VREFN dump charge into VIN, and the
boost capacitor's bottom plate followed VIN faster than the 4 C_u plate did. A 1.5 um long switch
(tau near 10 ns) now lets the plates lead, and the pair stays below 1.5 V at every corner run.

**Boost plates floating below VSS.** When SAMPLE rose, the pass PMOS dumped the top plate's charge
into VG while the bottom plate was floating (its pull-down off, its switch to VIN not yet on). The
two plates have almost no capacitance to ground, so both fell by 0.3 V and the bottom plate went
below VSS. A larger capacitor did not help. VG now first charges from the supply through the
cascode, which a wide PMOS pulls up, and a long NMOS opens the pass PMOS a little later. The drivers
also drop SAMPLEB before they raise SAMPLE.

**Cascode source falling too early.** At the end of sampling the cascode's pull-down dropped its
source to 0.5 V while VG was still at VIN + VDD (1.53 V across the cascode at tt). The pull-down is
now weak (0.8 um long), and the bottom plate is pulled to VSS first, which brings VG down by VIN
through the capacitor.

**Leakage of the charging PMOS.** With VIN near 0, VG sits about 0.1 V below VDD while sampling, so
the PMOS that charges the top plate in hold conducts a little. At ff_hot this put 15 nA into the
input. A narrow 0.5 um long device is strong enough for the hold phase and leaks far less.

## Array

**Charge measured with `meas integ`.** Integrating the top-plate current with `meas ... integ`
missed the ratio by 0.7 %, against 0.03 % from an AC run of the same array. An ideal charge meter
(the current mirrored onto a 0.1 pF capacitor, cleared between steps) matches the AC run. A first
version of the meter with a 1 GOhm bleed drifted by 3 mV in one window, which is why it is cleared
by a switch instead.

**Operating point with a floating LSB node.** While TOPRST is low the LSB node sees only capacitors
and off switches, and ngspice finds no DC solution. With the drivers in the circuit even the
transient start fails. A testbench must start in phase 1 with SAMPVO high (top plate and LSB node
reset, bootstrap in hold) or tie the floating nodes to VCM through about 1 MOhm.

**Plates kicked while floating.** A plate floats whenever its switches are all off, and any other
plate that moves then pushes it through TOP or the LSB node. When integration ends, INT falls
1.5 ns after CLK and MIDX pulls C_E and the termination to VCM while bits 3 to 0 still wait for PH1.
At a SAR flip, break-before-make leaves a bit floating for about 0.1 ns while other bits move. The
plates then leave the rails by up to 0.46 V at ff_hot, which the junctions clamp. The charge on TOP
is kept because the plates are driven again before the next decision, but the input switches and
the reference switches see up to 1.62 V for a fraction of a nanosecond. This is still open.

## Drivers

**PH1E lead spread.** The first delay line read its taps with the NOR and AND gates of the phase
logic. At ss_cold the slow tap crossed their threshold 1.3 ns late, at ff_hot slightly early, and
the advance spread from 2.0 to 4.8 ns. Plain inverters on every tap, and PH1E ending on its own tap
instead of on CLK, make both edges of the advance pass the same readout, and the advance now spans 2.2 to
3.8 ns.

## Simulator

**Measure names hiding node voltages.** After `meas tran vinp ...`, `v(vinp)` in the same control
block returns the measured scalar instead of the node voltage. A terminal-pair check built on it
reported 2.6 V that no waveform had. Measure names now never repeat a node name.

**Safe-operating-area flags.** With `SWSOA = 1` the PSP model reports every Newton iterate, also
those of the failed DC attempts and of rejected time points, including gate voltages of 22 V inside
standard cells that no accepted point has. The checks here take the largest terminal-pair voltage
from the accepted waveforms instead. One real flag remains: inside the kit's NAND3 an internal node
dips 0.29 V below VSS on a fast input edge, which puts 1.60 V across one of its devices at ff_hot.
