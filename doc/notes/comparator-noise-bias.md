# Comparator noise bias point

Our first .noise estimate of the comparator read 4.5 mV rms. With CLK held high, the DC operating point
is the latch's metastable point, where the latch nodes sit near VDD/2 and the integration nodes near
0.1 V. The input pair is then in triode with 20 mV across it, and its gm is a fifth of what it has while
it integrates. That point is reached only once the decision is made and says little about the noise
that the decision sees.

The noise bench now holds the latch nodes 0.1 V below VDD with two resistors marked noisy=0, whose
value it sets in six steps of operating point. The cross-coupled PMOS stay off and the input pair has
about 0.3 V across it, in saturation as at the start of evaluation. With the sizes of that time the
estimate came down to 240 uV at tt, and the present sizes give 150 uV.

The resistors connect to the cell's internal nets latp and latn by name, so a layout netlist has to
keep those net names for the bench to work.
