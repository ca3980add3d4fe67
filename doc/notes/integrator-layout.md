# Integrator layout

The integrator is drawn by `layout/integrator.tcl`, a Magic script that places the kit's generated
devices and draws every wire with plain paint commands. `make layout` runs it in batch and writes
`build/layout/integrator.gds`. Magic leaves EXTBlock and nSD out of the GDS of an rhigh resistor,
and without them the kit's LVS finds no resistor at all, so a second step
(`layout/resistor_layers.py`, KLayout) adds both layers 0.18 um around each resistor's poly.
`make layout-png` renders `doc/integrator_layout.png` from the same GDS.

![integrator layout](../integrator_layout.png)

## Floorplan

Every device is drawn in one-finger units, so a schematic device with ng fingers becomes ng units
wired in parallel, which LVS merges back. The units sit in six rows, from the bottom:

| Row | Contents |
|---|---|
| 1, 2 | NMOS units of 6/4 um on vbn: the 16 tail units (XM3), XMB2, XMS2, XMB1, XMB5 and the sinks XM10, XM11, with a dummy at each end |
| 3 | input pair (XM1, XM2, two 8/2 um units each) with a dummy at each end, then XM8, XMB8, XM9 |
| 4 | NMOS switches and XMS3 |
| 5 | the CMFB switches, the PMOS switches with the cascodes XM6, XMB6, XM7, and the start-up pull-up XMS1 (0.15/40 um) |
| 6 | PMOS units of 4/1 um: XM4, XM5 (eight each), XM12, XM13 (three each) and the bias units XMB3, XMB4, XMB7, with a dummy at each end |

Rows 3, 4 and 5 are shifted so that the input pair, the NMOS switches and the PMOS switches are
centred on the middle of C_F, with every P device opposite its N device. We call that line the
axis below.

The three rhigh resistors are series chains of equal segments (XRB 4 x 15.5 um, XRP 6 x 23.665 um,
XRN 8 x 21.625 um, all 0.5 um wide) in a block right of rows 3 and 4, where no other wire runs.
Both ends of each chain are at the top. Above row 6 sit the capacitors, from the left the C_F
array, the two 8 x 8 um bias capacitors and the four CMFB capacitors.

Each row has its own guard ring: substrate taps around the NMOS rows, and an n-well with n-taps
around the PMOS rows. The ring is tapped along both sides, and along the top and bottom every 3 um
between the wires that cross it.

## Wiring

Sources and drains go up and gates go down, each on a Metal2 stub, to a Metal3 track of its net in
the channel between two rows. Tracks of the row below sit in the lower half of a channel and gate
tracks of the row above in the upper half, so stubs from the two rows never overlap. A net with
tracks in more than one channel gets a Metal4 trunk, placed where it lengthens the net's tracks
least. Each bias and CMFB capacitor brings its bottom plate out on Metal5 and its top plate on
TopMetal1 to a via stack, and drops on Metal4 to the top channel.

The first version bundled every trunk left of the rows and ran every track from its trunk across
the whole row. The extracted netlist then had 9.9 fF between OUTP and OUTN, 14.3 fF between cmc
and csb and 14.7 fF between csp and csn (the CMFB's refresh capacitors are 20 fF). Three changes
brought these down:

- a signal net (sump, sumn, TOPP, TOPN, OUTP, OUTN, fp, fn, cmc, csb, csp, csn) never lies next to
  another signal net or a clock: a supply, bias or VCM track goes between them and is stretched to
  cover both, or else a VSS shield track,
- trunks sit near their stubs, and two trunks of clashing nets are at least 4 um apart,
- tracks are only as long as their stubs and trunk need.

### Mirrored summing nodes and top plates

A common-mode step on the summing nodes turns any difference between the P and N capacitance into
a differential charge (note on the input common mode), so sump, sumn, TOPP and TOPN are drawn as
mirror images about the axis. In the script they are the mirrored nets:

- The trunks of sump and sumn sit 5.9 um either side of the axis, those of TOPP and TOPN 7.2 um.
  No other trunk comes within 4 um of them over their height.
- Each of their tracks lies between two VSS shields, nearest the row whose stubs it takes. In the
  switch channels and the top channel the P track stays left of the axis and the N track right,
  and both share one height. Under the input pair the gates of both nets spread across the axis,
  so the two tracks lie at two heights and cover the same span.
- The trunks of fp and fn sit 2.5 um either side of the axis, and those of OUTP and OUTN in line
  with their C_F drops, 11.1 um out. Only their trunks are fixed, and their tracks follow the
  rules above.

C_F brings both plates of every unit into the space between its two rows, where each net has a
bus: OUTP (Metal4) and sump (Metal3) below the middle, sumn and OUTN above it. The upper row's
leads are the lower row's turned by 180 degrees about the unit, which maps A onto B, so both sides
have the same leads and crossings. The P buses leave to the left and the N buses to the right, and
each drops to the top channel outside the array. The rows are 10 um apart so that a lead crossing
the middle keeps its TopMetal1 pad 1.64 um from the far plate.

## Matching

- The input pair is ABBA in one row (XM1, XM2, XM2, XM1), each unit mirrored about the middle so
  the drain-source direction cancels too, with dummies at both ends.
- The tail units are spread over both mirror rows. The reference XMB1 sits between the two sinks
  XM10 and XM11 in the middle of row 1, and XMB5 between the halves of XMS2 in row 2.
- XM4 and XM5 are in ABBA groups with XM12 and XM13 between them, and the bias units XMB3, XMB4
  and XMB7 in the middle.
- C_F is a 2 x 3 array, A B A over B A B (A on sump and OUTP, B on sumn and OUTN). The centroids
  coincide along x and differ by a third of the row pitch along y. Three units a side can't share
  a centroid exactly on a grid without dummies. The middle of the array is the axis of the
  mirrored wiring.
- The CMFB capacitors are XCC1, XCR1, XCR2, XCC2 in a row, mirrored about their middle.

## Results

All figures come from the extracted layout (Magic, capacitance only). Sign-off is the run
`signoff run signoff/integrator.toml`, and the OTA figures come from `signoff sim` of the ota_ac
bench with the extracted integrator and the schematic array and comparators, the load that the
converter's configuration will use once the integrator's layout key is set there.

The cell is 90.0 by 152.8 um (13762 um^2). It is clean in the kit's KLayout DRC deck (antenna
rules are not run), LVS matches, and the extraction holds 722 fF of wiring capacitance in all
(integrator.wiring_fF). The 4/1 um PMOS unit made row 6 71 um long instead of 58 um and 2 um
taller. The capacitor row still sets the width.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias current, zero-current start over forced start | 1.00 | 1.00 | 1.00 |
| Bias current, slow ramp over forced start | 1.00 | 1.00 | 1.00 |
| Supply current after start-up (uA) | 7.17 | 3.91 | 14.94 |
| OTA DC gain with its load (dB) | 75.3 | 77.8 | 71.4 |
| OTA DC gain at full output swing (dB) | 72.4 | 74.4 | 67.8 |
| OTA phase margin (degrees) | 76.4 | 84.1 | 76.6 |
| CMFB loop phase margin (degrees) | 92.6 | 93.5 | 92.8 |

On the schematic, which has no wire loads, the same bench gives the same gain within 0.4 dB, but
phase margins of 79.1, 91.0 and 78.2 degrees and CMFB margins of 81.6, 83.2 and 81.6 degrees. The
extracted folding nodes carry about 31 fF of wiring each, which lowers the folding pole. The phase
margin drops by 3 degrees at tt, 2 at ff_hot and 7 at ss_cold, where the OTA runs on the least
current. The CMFB loop gains phase margin because cmc carries 45 fF of wiring against the 20 fF of
sensing capacitance, which lowers its loop gain.

Wiring capacitance of the OTA's sensitive nets, from the same extraction:

| Net | Extracted, total (fF) |
|---|---|
| sump, sumn | 32.9, 32.9 |
| TOPP, TOPN | 6.4, 6.6 |
| OUTP, OUTN | 46.5, 48.9 |
| cmc | 45.2 |
| fp, fn | 30.9, 31.7 |

Most of it is to VSS, VDD and the decoupled bias nets. The summing nodes and top plates see almost
only VSS, and sump and sumn have 0.2 fF each to vbp. Between signal nets, the largest are OUTN to
csn (5.2 fF) and OUTP to csp (3.4 fF) across the CMFB sampling switches, sump to sumn (4.0 fF),
and each summing node to its own output (3.8 fF) and to its own top plate (3.4 fF). A summing
node to its own output adds to C_F and a summing node to the other output takes from it, so each
side gains a net 3.0 fF on about 93 fF, and the two sides differ by 0.03 fF. The summing nodes
differ by 0.01 fF in total and the top plates by 0.2 fF.

The start-up bench's deck at tt, run again with the bias nets saved, shows the bias at its final
state within 5 us of a start from zero current: vbn 0.18 V, vbp 0.86 V, tail 0.36 V, the start-up
node su at 10 mV (pull-down off), and both outputs at VCM in reset. The slow ramp and the forced
start end at the same values.

## Planted faults

Both faults are caught in the sign-off run above.

| Fault | Caught by |
|---|---|
| One C_F unit (XCF2) on sumn instead of sump, in the layout only | LVS |
| The gate of the start-up pull-down XMS3 on VSS, in the schematic and the layout alike | the start-up row at ss_cold |

With XMS3's gate on VSS, LVS still matches. At tt and ff_hot leakage starts the bias before the
bench measures (ratio 1.00), but at ss_cold the zero-current start still draws 0.33 nA against
3.91 uA after the forced start (ratio 8.5e-5).

## Problems met

- Latch-up rule LU.d: tap diffusion without contacts across the top and bottom of each ring was
  more than 6 um from a contact. Taps now sit every 3 um along both, clear of the stubs.
- M1.b on the small switches: the end of a source or drain stub came 0.17 um from the gate stub.
  Both stubs now start 0.05 um past their contact centres, away from each other.
- M3.b: a trunk's via pad next to a stub's via pad on the same track left a 0.09 um notch. Tracks
  are now as wide as the pads (0.38 um).
- The first shield tracks in the top channel lay above the VSS trunk's end and floated. The VSS
  trunk now reaches every shield.
- LVS found no rhigh: see the second step of `make layout` above.
