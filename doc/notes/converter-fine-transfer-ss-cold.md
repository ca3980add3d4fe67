# Fine transfer at ss_cold, +0.45 FS

The clean-clone run of commit c105122 (transmission-gate bus latches) converted +0.45 FS at ss_cold
to 62262: coarse 242, loop sum +2, fine 120. The settled V_o at the end of integration gives an
unquantized 62254.39, so the code sits 7.6 LSB, about five fine codes, above its residue, against
the 1.5 LSB of the fine-transfer row. At tt the same input read 62254 (0.33 LSB) and −0.45 FS read
3270 (0.19 LSB); at ff_hot −0.45 FS and zero input were within 1.04 and 1.17 LSB.

## Waveforms

The conversion was run again at ss_cold with V_o, both summing nodes, the VO switch gate, the
MSB-side bottom plates and the top plates saved (reltol 1e-3, abstol 10 pA, vntol 10 uV, with a
comb of breakpoints around its one solver stop at 24.43 us). It read the same 62262, unquantized
62254.39, so the saved run shows the error of the sign-off run. Differential values, read at the
times given after the rising edge of each cycle:

| Time | V_o (mV) | Summing nodes (mV) | P − N bit-7 plates (mV) | |
|---|---|---|---|---|
| cycle 42, edge | −99.1 | 0.0 | 1080 | end of integration, settled |
| cycle 42, +20 ns | +594 | +343 | 636 | VO switches closed on the coarse levels (code 242) |
| cycle 42, end of phase 1 | +283 | +99 | 288 | VO switches open |
| cycle 43, edge | −68.7 | +3.0 | 1080 | plates back on 0x80 since the falling edge |
| cycle 43, +20 ns | +48.8 | +61.8 | 393 | VO switches closed on 0x80 |
| cycle 43, +100 ns | −6.0 | +21.8 | 87.6 | |
| cycle 43, +300 ns | −47.1 | +11.2 | −14.5 | |
| cycle 43, end of phase 1 | −72.0 | +6.3 | −61.7 | VO switches open: the sample |
| cycle 43, falling edge + 400 ns | −102.5 | 0.0 | 1080 | V_o settled again without the plates |

So the code's return to 0x80 did its part: the plates sit on 0x80 when the VO switches close in
cycle 43. But two things leave V_o 30 mV short of its settled −102.5 mV when the sample is taken,
which is 5.4 fine steps of 5.6 mV:

- The first VO phase, in cycle 42, still joins the plates on the coarse levels to the outputs. V_o
  jumps to +0.59 V and the summing nodes part by 0.34 V, and V_o is still 34 mV off when cycle 43
  begins.
- Even the one-unit dump of cycle 43 (plates 0.17 V away from V_o) is far from settled after one
  phase. With the sixteen MSB units on its outputs the OTA at ss_cold closes the gap by only about
  five times in 0.47 us. The summing nodes stay 6 mV apart at the end of the phase, so the OTA's
  own loop, not the VO switches, sets the pace, and the plates trail V_o by another 10 mV.

A second VO phase on 0x80 can't cure this, because the DAC drives the plates back to the code in
every phase 2 and each phase 1 starts from the same dump. The plates must keep the V_o that they
reached between the VO phases: with the DAC off in phase 2 of the sampling cycles, each further VO
phase shrinks the remaining gap five times again, so three VO phases after a cycle on 0x80 leave
about 1.4 mV of a 170 mV dump.

## Fix

V_o sampling now takes four cycles:

| Cycle | V_o transfer |
|---|---|
| 42 | SAMPVO high: the top plates and the LSB node are reset in phase 1 with the VO switches open; the code returns to 0x80 on the falling edge and the DAC drives the plates there in phase 2 |
| 43 to 45 | in each phase 1 the top plates are reset and the VO switches join the MSB-side plates to the outputs; the DAC is off from the middle tap of cycle 43 until SAMPVO falls |
| 46 to 53 | fine SAR |
| 54 | output sum and READY |

Three latches in the drivers count the cycles off SAMPVO: vo_late takes SAMPVO in phase 2,
vo_second takes vo_late in phase 1 and vo_hold takes vo_second in phase 2. The VO switches wait for
vo_second, and the DAC enable is the AOI of (SAMP, phase 1 wide) and (vo_hold, SAMPVO). So cycle 42
keeps the top-plate and LSB-node resets of the old first sampling cycle while the termination unit
and C_E return to VCM, the DAC still turns off at the middle tap of cycle 43, after the top-plate
reset has closed, stays off through every later phase 2 and comes back when SAMPVO falls at the start
of cycle 46. A first version with one latch on the VO switches as well closed them for 7 ns at the
start of phase 2 of cycle 42, because that latch rises at the falling edge while the late tap is
still high. The drivers check at tt with four-cycle V_o sampling gives the old timing for every other
switch, 1.6 ns from the DAC leaving to the VO switches closing in cycle 43, VO held below 1.2 mV in
cycle 42, and the DAC back 482 ns after the VO switches have opened.

A conversion at ss_cold with the VO switches from cycle 43 and the DAC off in its phase 2, which is
what cycles 43 to 45 do now (the plates are the bit-7 pair, V_o at the end of integration
−99.05 mV):

| Time | V_o (mV) | Summing nodes (mV) | Plates (mV) |
|---|---|---|---|
| cycle 43, +20 ns | +210 | +150 | +460 |
| cycle 43, end of phase 1 | −66.3 | +7.2 | −46.1 |
| cycle 43, end of phase 2 | −98.8 | 0.0 | −51.5 (floating) |
| cycle 44, end of phase 1 | −98.1 | +0.2 | −97.7 |
| cycle 45, end of phase 1, the sample | −98.5 | 0.0 | −98.4 |

The plates end 0.65 mV from the settled V_o of the end of integration, about 0.12 LSB, against
30 mV before. Between the VO phases the floating plates move by less than 2 mV, and the top plates
stay within 20 mV of VCM. That run used a first version of the sequence with no reset in cycle 42,
and its deck stopped with 'timestep too small' during the fine SAR (47.86 us), after the sample.
The codes come from the converter benches that ran on the final version.
