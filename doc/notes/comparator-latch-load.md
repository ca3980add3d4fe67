# Comparator latch load

The first cut of the StrongARM comparator decided a 1 mV input the wrong way at tt. Two things added up.
The tail was 2 um by 0.13 um, so the integration nodes fell in about 0.4 ns and the input pair had
almost no time to build up gain. And each latch node drove the upper NMOS of its NAND gate. On the side
whose NAND output was low that device was on, with its channel formed, while on the other side it was
off. The held decision thus loaded one latch node more than the other, and the lightly loaded node
fell first whatever the input was.

We weakened the tail to 0.5 um by 1 um and added a 38 fF MIM capacitor on each integration node, which
stretches the integration to 2 to 3 ns. We also moved the latch nodes to the lower NMOS of each NAND.
That device has both ends at 0 V in reset on either side, so the load no longer depends on the held
decision. With ideal input sources the held decision now shifts the threshold by less than 0.1 mV at
every corner.
