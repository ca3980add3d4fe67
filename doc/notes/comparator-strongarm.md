# StrongARM comparator

The comparator is a StrongARM latch with an NMOS input pair, followed by a set-reset latch made of two
NAND gates. While CLK is low, the integration nodes (intp, intn) and the latch nodes (latp, latn) are
precharged to VDD and the NAND latch holds the last decision. When CLK rises, the tail discharges the
integration nodes at a rate set by the input difference, the cross-coupled pair regenerates, and the
latch node on the side of the higher input falls. That node sets the NAND latch, so OUTP goes high when
V(INP) > V(INN). The same cell serves as the SAR comparator on the array top plates and as the loop
comparator on the integrator outputs.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode near VDD/2 |
| CLK | input | high evaluates, low precharges |
| OUTP, OUTN | output | complementary decision, held while CLK is low |
| VDD, VSS | supply | 1.08 to 1.32 V |

The cell has 19 MOS devices and two cap_cmim capacitors.

## Sizing

Each input device is 8 um by 1 um. The kit's mismatch model gives every device its own threshold
spread of 3.9 mV·um, so the pair's difference is larger by a factor of 1.41, and 8 um^2 a device brings
the pair's offset sigma to about 2 mV. A 38 fF MIM capacitor on each integration node, together with the
weak tail (0.5 um by 1 um), stretches the integration to 2 to 3 ns. The input pair averages its noise
over that time, which is what keeps the noise well below the limit. The latch devices are 2 um by 1 um
so that their share of the offset stays small. Precharge devices and NAND gates are small devices of
minimum length.

Note that each latch node drives the lower NMOS of its NAND gate. That device sits with both ends at
0 V in reset whatever the held decision is, so latp and latn see the same load. A first cut with the
latch node on the upper NMOS, and a faster tail, decided a 1 mV input the wrong way (see the note on
the comparator latch load).

## Benches

comparator_noise biases the cell as at the start of evaluation and runs .noise. Noiseless resistors
hold the latch nodes 0.1 V below VDD so that the input pair stays in saturation. A short transient
gives the integration time T, from CLK crossing VDD/2 until intp falls to VDD/2, and the input-referred
noise is integrated from 1 kHz to 1/(2T), the noise bandwidth of an average over T. The figure is an
estimate from .noise, since ngspice has no periodic noise analysis.

comparator_decide drives each input through 16 unit cap_cmim capacitors (0.5 pF) plus 80 fF of
estimated top-plate wiring. A kit NMOS switch resets the top plates to VDD/2, the bottom plates then
step by the differential drive, and CLK rises with a 1 ns edge through 500 ohm. Fourteen bisection
steps find the offset at the top plates. The bench then applies 1 mV beyond it in both directions, each
time with the NAND latch holding the opposite decision, and reports the later of the two output
crossings. A missing or wrong decision prints no figure.

## Results

Schematic with estimated wire loads, run with `signoff sim` at each corner:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| vn_uv, .noise estimate (uV rms) | 150 | 122 | 178 | 300 |
| t_decide_ns (ns) | 5.26 | 7.46 | 4.59 | 20 |
| t_decide_ns, 8 mismatch samples (ns) | | 7.43 to 7.59 | | 20 |
| integration time T (ns) | 2.35 | 3.16 | 2.07 | |

Over the 8 samples at ss_cold the offset magnitude ranged from 0.09 to 3.26 mV (1.85 mV rms).

A few side checks were run on scratch decks and are not part of any row. One comparator draws 0.31 uW
at tt and 1.024 MHz with decisions that alternate (0.46 uW at ff_hot, leakage included), so both
together stay well inside their 2 uW share of the power budget (Pyras architecture, section Budgets).
At tt, during evaluation the top plates drop by about 50 mV in
common mode as the input channels form. The drop is symmetric and returns when CLK falls, and after a
whole cycle the differential top-plate voltage had moved by less than 10 uV for inputs of ±17 mV. With
ideal input sources, the held decision moves the threshold by ±30 uV at tt and ss_cold and by ±70 uV at
ff_hot.
