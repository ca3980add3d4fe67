# Switch drivers

The `drivers` cell turns the clock and the sequencer's control bus into the two non-overlapping
phases and the gate signals of both array sides, the bootstraps and the integrator. It is built from
the kit's standard cells, plus one RC stage for the non-overlap.

## Delay line

The inverted clock drives a string of three rppd resistors (about 91 kOhm in all) into a 200 fF
cap_cmim. Two taps along the string cross the inverter threshold ahead of the capacitor node, so the
single pole gives three delayed edges after each clock edge:

| Tap | Delay after the clock edge at tt | Used for |
|---|---|---|
| early (after 102 um of resistor) | about 4 ns | end of PH1E |
| middle (after another 12 um) | about 6.4 ns | start and end of PH1 |
| capacitor node (after another 61 um) | about 14 ns | start of PH2 |

Each tap is read by a plain inverter. All three cross the threshold at the same slope, so the readout
delays cancel in the gaps and in the PH1E lead, which then follow RC alone. The res and cap corners
move RC by about 21 % either way, and the gate delays move the rest by less. PH2 falls with the
clock itself.

## Logic

| Output | Function | Cells |
|---|---|---|
| PH1, PH1B | middle tap low | inverters |
| PH1E (inside) | PH1 and early tap low | NAND, inverter |
| PH2, PH2B | CLK low and capacitor node high | NOR, inverters |
| HIk, HIBk | Dk & DAC, and LO off | NAND3, inverter |
| LOk, LOBk | !Dk & DAC, and HI off | NOR3, inverter |
| TLO, TLOB | INT & PH2 | NAND, inverter |
| EHI, EHIB | INT & E & PH2 | NAND3, inverter |
| ELO, ELOB | INT & !E & PH2 | inverter, NAND3, inverter |
| MIDX, MIDXB | !INT or PH1 | NAND with inverted input, inverter |
| MIDL, MIDLB | SAMP & PH1 | OAI21, inverter |
| MID5, MID5B | DAC = !(SAMP & PH1W), PH1W from the early tap after CLK rises to the end of PH1 | OR, NAND, inverter |
| TOPRST, TOPRSTB | SAMP & PH1E | OAI21, inverter |
| VOS, VOSB | SAMPVO & PH1 | NAND, inverter |
| SAMPLE, SAMPLEB | SAMPIN & PH1 | NAND, inverter |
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
| PH2 falls to PH1 rises (ns) | 6.73 | 9.44 | 5.47 |
| PH1 falls to PH2 rises (ns) | 7.24 | 8.25 | 6.10 |
| CLK falls to PH2 rises (ns) | 15.1 | 19.1 | 12.3 |
| PH1E lead (ns) | 2.66 | 3.45 | 2.14 |
| smallest break-before-make margin (ns) | 0.024 | 0.050 | 0.014 |
| SAR flip margin (ns) | 0.071 | 0.124 | 0.038 |

The smallest break-before-make margin is MID5 closing the fifth unit's VCM switch against VOS opening
its V_o switch, at the end of PH1. Since the DAC window ends with PH1, the DAC, SAMPLE, MIDL and VOS
edges there are ordered by gate delays alone (DAC against SAMPLE 0.109 ns and against MIDL 0.059 ns
at ff_hot). The margins at the start of PH1 are about 2 ns at ff_hot.

PH2 rises 12 ns or more after CLK falls, so E, which the sequencer moves 1 to 2 ns after that edge,
is settled well before EHI and ELO can rise.

## Device count and run time

The cell holds 65 standard cells (232 MOS), three rppd and one cap_cmim. The bit switches take 128 of
the MOS. With both array sides and both bootstraps the switching blocks hold 362 MOS. A transient of
these blocks alone at ss_cold (maximum step 20 ns) took about 365 accepted points, 2100 Newton
iterations and 5 s a clock cycle on one thread, so these blocks alone would take about 5.5 minutes
of a 64-cycle conversion. Nearly all points fall in the 50 ns after each clock edge.
