# Terminal pairs past 1.6 V at ff_hot

`make soa` converts -0.45 FS at ff_hot with the kit's SOA warnings on (SWSOA = 1) and saves every
node. The kit's warnings come from every Newton iterate (518,820 in the run of 2026-12-20), so
`benches/soa.py` reads every MOS terminal pair of the expanded netlist at the accepted time points
instead (`benches/terminal_voltages.py`). That run found 1539 accepted points past 1.6 V on 14
devices, worst 1.637 V (doc/results/soa.md).

## Drivers

The worst pairs are Vds of the output NMOS of the HIB NAND3 gates, which drive the MSB reference
PMOS. At 9.28 us the output of HIB0 sits at 1.316 V while the node between its first NMOS (gate D0,
low) and second NMOS (gate MID5) is at -0.318 V. With D0 low that node is cut off from the output,
and MID5 falling couples it below VSS through the second NMOS. The first build showed the same node
at 1.60 V. Not fixed yet: MID5 on the NMOS next to VSS, or a gate whose stack node is never cut off
while its inputs move, is the change to try, followed by the drivers' timing checks and `make soa`.

## Array

N-side array switches reach 1.615 to 1.619 V (Vsb or Vgs of XMR4N, XMO4N, XMR5N, XMO5N): the N-side
plates of bits 4 and 5 reach 1.619 and 1.615 V, about 0.3 V above the supply, for a few time points
while they float between two switches. The input switches, which saw
1.62 V in the first build, no longer appear among the worst ten.
