# Switch drivers

The `drivers` cell turns the clock and the sequencer's control bus into the two non-overlapping
phases and the gate signals of both array sides, the bootstraps and the integrator. It is built from
the kit's standard cells, plus one RC stage for the non-overlap.

## Delay line

The inverted clock drives a string of four rppd resistors (about 91 kOhm in all) into a 200 fF
cap_cmim. Three taps along the string cross the inverter threshold ahead of the capacitor node, so the
single pole gives four delayed edges after each clock edge:

| Tap | Delay after the clock edge at tt | Used for |
|---|---|---|
| early (after 102 um of resistor) | about 4 ns | start and end of the top-plate reset |
| middle (after another 12 um) | about 6.4 ns | start and end of PH1, start of the DAC window |
| late (after another 14 um) | about 8.4 ns | start of the input, V_o and LSB-side VCM switches |
| capacitor node (after another 47 um) | about 14 ns | start of PH2 |

Each tap is read by a plain inverter. All four cross the threshold at the same slope, so the readout
delays cancel in the gaps and in the leads, which then follow RC alone. The res and cap corners
move RC by about 21 % either way, and the gate delays move the rest by less. PH2 falls with the
clock itself.

A sampling phase therefore starts in three steps. The top-plate reset closes on the early tap while
the DAC still drives every plate, the DAC window opens on the middle tap, and the switches that put
the input or V_o on the plates close on the late tap. Phase 1 ends in two steps, the reset on the
early tap and everything else on the middle tap. The reset stays within CLK high delayed by the early
tap, so it never overlaps PH2, in which the top plates sit on the summing nodes or feed the SAR
comparator.

## Logic

| Output | Function | Cells |
|---|---|---|
| PH1, PH1B | middle tap low | inverters |
| late phase (inside) | PH1 and late tap low | NAND, inverter |
| PH2, PH2B | CLK low and capacitor node high | NOR, inverters |
| HIk, HIBk | Dk & DAC, and LO off | NAND3, inverter |
| LOk, LOBk | !Dk & DAC, and HI off | NOR3, inverter |
| TLO, TLOB | INT & PH2 | NAND, inverter |
| EHI, EHIB | INT & E & PH2 | NAND3, inverter |
| ELO, ELOB | INT & !E & PH2 | inverter, NAND3, inverter |
| MIDX, MIDXB | !INT or PH1 | NAND with inverted input, inverter |
| MIDL, MIDLB | SAMP & late phase | OAI21, inverter |
| MID5, MID5B | DAC = !(SAMP & PH1W), PH1W = PH1 or the late phase | OR, NAND, inverter |
| TOPRST, TOPRSTB | SAMP & early tap low | OAI21, inverter |
| VOS, VOSB | SAMPVO & late phase | NAND, inverter |
| SAMPLE, SAMPLEB | SAMPIN & late phase | NAND, inverter |
| SUM, SUMB | INT & PH2 | NAND, inverter |
| IRST, IRSTB | RST | inverters |
| CKSAR | PH2 & !INT, SAR comparator clock | NOR |
| CKDSM | !(CLK & PH1B), loop comparator clock, low only between CLK rising and PH1 | NAND |

SAMP is SAMPIN or SAMPVO, which the OAI21 cells take directly. The DAC enable was first `!SAMP | PH2`,
which dropped for 1 to 2 ns at the clock edge that ends sampling (see the note on the DAC enable
glitch). HIk and LOk each wait for the other to
be off, so a bit that the SAR flips never shorts VREFP to VREFN. SAMPLEB comes from the NAND and
SAMPLE from the inverter after it, so SAMPLEB falls first, which the bootstrap relies on.

## Results

`benches/drivers_check.sp` drives the cell with 1 ns edges and loads it with both array sides,
both bootstraps and 10 to 25 fF on the phases and the integrator controls (estimates). Gaps are
taken at 10 % of the supply, the advance at 50 %, and break-before-make at 10 % (90 % for a PMOS gate)
over the pairs DAC and SAMPLE, DAC and MIDL, MIDX and EHI, TOPRST and SUM, and MID5 and VOS, in both
directions. The flip margin is the time from one switch of a flipping bit passing its threshold
(25 % for an NMOS gate, 70 % for a PMOS gate) to the other passing its own.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PH2 falls to PH1 rises (ns) | 6.79 | 9.44 | 5.57 |
| PH1 falls to PH2 rises (ns) | 7.34 | 8.33 | 6.20 |
| CLK falls to PH2 rises (ns) | 15.4 | 19.4 | 12.5 |
| PH1E lead, TOPRST against SAMPLE at the end of phase 1 (ns) | 2.30 | 3.06 | 1.86 |
| reset lead, TOPRST against the first bit switch at the start of phase 1 (ns) | 2.95 | 4.03 | 2.30 |
| smallest break-before-make margin (ns) | 0.460 | 0.778 | 0.293 |
| SAR flip margin (ns) | 0.071 | 0.124 | 0.038 |

The reset lead is taken at 50 % of both edges. The check also reads TOPRST when sampling ends, where
SAMPIN falls 1.5 ns after CLK rises, and it stays below 1 mV at every corner.

The smallest break-before-make margin is MID5 closing the fifth unit's VCM switch against VOS opening
its V_o switch, at the end of PH1. The DAC window now closes only when both PH1 and the late phase
have fallen, and SAMPLE, MIDL and VOS fall with the late phase, so the DAC waits for them by logic
(DAC against SAMPLE 0.387 ns and against MIDL 0.339 ns at ff_hot). At the start of phase 1 the late
tap keeps the same pairs 1.1 to 1.5 ns apart.

PH2 rises 12 ns or more after CLK falls, so E, which the sequencer moves 1 to 2 ns after that edge,
is settled well before EHI and ELO can rise.

## Device count and run time

The cell holds 72 standard cells (256 MOS), three MOS of its own, four rppd and one cap_cmim. The bit switches take 128 of
the MOS. With both array sides and both bootstraps the switching blocks hold 362 MOS. A transient of
these blocks alone at ss_cold (maximum step 20 ns) took about 365 accepted points, 2100 Newton
iterations and 5 s a clock cycle on one thread, so these blocks alone would take about 5.5 minutes
of a 64-cycle conversion. Nearly all points fall in the 50 ns after each clock edge.
