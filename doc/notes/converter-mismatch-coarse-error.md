# Coarse SAR errors under mismatch

`make mismatch` converts the three test inputs at tt under four fixed mismatch seeds with design
weights. Its run recorded on 2026-12-20 at 13:01 UTC, on the mirrored integrator and the three-tap drivers,
found the loop out of its range on seed 4. The zero input came out of the coarse SAR as 111
(0x6F) instead of 127: the bit-4 trial, which sits about 15.5 coarse LSB away from its threshold at
zero input, was decided the wrong way. The residue of 16 coarse LSB then drove V_o to 0.59 V after
the first integration cycle and to 1.17 V from the third on, every loop bit was +1, and the code
read 29830. The same seed read coarse 244 for 242 at +0.45 FS and 11 for 12 at -0.45 FS, coarse
errors of +2 and -1, so the row's limit of 1 coarse LSB is also missed there. Seeds 1 to 3 kept
their coarse errors within 1 and peak V_o at 0.226 V or less.

The cause is not known yet. The errors do not look like a plain comparator offset, which would
move all three inputs the same way, nor like capacitor mismatch, which cannot move a 16-unit trial
by its whole weight. Suspects are the SAR comparator's evaluation window, whose width is set by a
current-starved delay, and the order of the bit switches' edges under device mismatch. The mismatch
draws follow the device list, so the redrawn integrator and the drivers' new cells changed every
seed's draws, and this seed can't be compared with the earlier run of the same number.

Next steps: rerun seed 4's zero input with every node saved, read the top-plate difference and the
comparator's outputs at each coarse trial and the window's width, then the same with the
comparator's devices held at their nominal values. The row stands in `signoff/pending` as
`mismatch_coarse_step` until then.
