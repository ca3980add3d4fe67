# Detailed routing of the sequencer did not converge in time

The first run of the sequencer through the flow used the platform's defaults for placement: 40 %
utilization, a placement density of 0.6, no padding between cells, and ABC's speed script, which
gave 6,250 cells. Pin access took 2 minutes on 2 threads, and it runs twice (before global routing
and again in the detailed router). The first pass of the detailed router left 2,075 violations,
nearly all Metal2 shorts and spacing errors at cell pins, and each further pass took about
4.5 minutes. After three passes 692 were left, and the run was stopped after 18 minutes.

Global routing was not the cause. It used 27 % of Metal2 and 22 % of Metal3, with no overflow. The
router had to reach every pin through Metal2, and neighbouring cells left it too little room. The
platform's own tracks made this worse: on the same placed design, pin access took 585 s with them
and 127 s with tracks on the cells' grid (0.48 µm across, 0.42 µm up), which the flow now uses
(`flow/tracks.tcl`).

Fix: one free site on each side of every cell, in global and detailed placement. Pin access then
took 14 s. The flow also runs at 30 % utilization with a density of 0.45, keeps half of Metal2 free
in global routing and maps with ABC's area script (6,113 cells). The router now converges in four
passes (1,121, 184, 131 and 0 violations), 5.7 minutes on 2 threads, and the whole flow takes about
10.5 minutes on 2 threads.
