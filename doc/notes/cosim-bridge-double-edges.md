# Sequencer counted two edges per clock in d_cosim

A first co-simulation of a small counter behind an `adc_bridge` counted ten rising edges where the
clock had five. The bridge was set with `in_low = 0.3 V` and `in_high = 0.9 V`, and between the two
thresholds it passes an unknown level to Icarus. Verilog takes both 0 to X and X to 1 as a positive
edge, so every slow analog edge clocked the flops twice.

Fix: every `adc_bridge` in front of the sequencer uses one threshold, `in_low = in_high = VDD/2`.
The same run showed that d_cosim maps its node lists to the Verilog vectors most significant bit
first, for the output vector as well as the input one.
