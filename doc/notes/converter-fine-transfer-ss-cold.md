# Fine transfer at ss_cold, +0.45 FS

The clean-clone run of commit c105122 (transmission-gate bus latches, a 10 pA current tolerance
that was later taken out) converted +0.45 FS at ss_cold to 62262: coarse 242, loop sum +2, fine 120.
The settled V_o at the end of integration gives an unquantized 62254.39, so the code sits 7.6 LSB,
about five fine codes, above its residue, against the 1.5 LSB of the fine-transfer row. At tt the
same input read 62254 (0.33 LSB) and −0.45 FS read 3270 (0.19 LSB); at ff_hot −0.45 FS and zero
input were within 1.04 and 1.17 LSB.

This is the error of review row 32, where the V_o transfer of a large settled V_o overloads the
integrator at ss_cold. The code's return to 0x80 on the falling edge of cycle 42 was meant to leave
one unit on the MSB side when the VO switches close, and it was checked by `make convert` at tt
only, where the row holds. At ss_cold it does not. The waveforms of this run were not saved, so
whether V_o still jumps when the VO switches close, or settles too slowly afterwards, has not been
read. The next step is a saved run of this conversion at ss_cold, read across cycles 42 to 44.

The row is on the pending list with this figure.
