# Comparator offset and input pair area

With input devices of 4 um^2 each (8 um by 0.5 um), 12 mismatch samples at ss_cold with ideal input
sources gave an offset of 3.1 mV rms. The kit's 3.9 mV·um is the threshold spread of one device, and
the difference between the two devices of the pair is 1.41 times larger. The Design review of the
Pyras plan counts that factor in its 5.5 mV for a 1 um^2 pair (item 7), which makes 4 um^2 worth
2.8 mV rather than the 2 mV it aims at.

We made each input device 8 um by 1 um (8 um^2) and the latch devices 2 um by 1 um. On the same 12
seeds with ideal input sources the offset fell to 2.2 mV rms, and the 8 samples of comparator_decide
at ss_cold gave 1.85 mV rms. The noise estimate at tt rose only from 143 to 150 uV.
