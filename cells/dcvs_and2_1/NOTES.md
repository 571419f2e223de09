# kuplet__dcvs_and2_1 — design notes

X = A&B and Y = !(A&B), both outputs, from single-rail inputs A and B. Its area, worst arcs, energy
and misses now, copied from its reports:

<!-- figures: written by `tclsh tcl/readme.tcl write-notes` from reports/dcvs_and2_1.md and reports/dcvs_and2_1.sizing.md; make test compares them (job notes). Not edited by hand. -->

What the cell measures now, copied from its committed reports (`reports/dcvs_and2_1.md`: Magic R+C extraction of the cell and the kit cells, one bench, 5 fF on every output, 100 ps input ramps; `reports/dcvs_and2_1.sizing.md`: the sizing loop):

- Area: 15 sites, 14 devices (0.93 per site); the kit pair (and2_1 + nand2_1) 8 sites (1.25 per site); area ratio 1.88.
- Figures missed: 23 of 24 (each a row of `SHORTFALLS.md`).
- Sizing loop: 6 evaluations, 0 kept; flip margin at the start 440 mV (ss).

| corner | X worst (arc: ratio, kit cell) | Y worst (arc: ratio, kit cell) | delay bounds met | mean energy per transition |
|---|---|---|---|---|
| tt | A-X fall: 1.69x and2_1 | A-Y fall: 3.78x nand2_1 | 0 of 8 | 2.11x the kit pair |
| ss | A-X fall: 1.64x and2_1 | A-Y fall: 4.19x nand2_1 | 0 of 8 | 2.18x the kit pair |
| ff | A-X fall: 1.68x and2_1 | A-Y fall: 3.52x nand2_1 | 1 of 8 | 2.07x the kit pair |

<!-- end of figures -->

Every other figure in these notes is a past measurement (each says when, the commit that recorded
it and what it was measured on), or the sizing loop's limit and its planted cases.

## Structure
- Input inverters MNA/MPA, MNB/MPB make A_N and B_N inside the cell (routed netlists are
  single-rail, so the complements cannot come from outside).
- DCVS pull-down: series MN1 (A) / MN2 (B) pulls Q low; parallel MN3 (A_N) / MN4 (B_N) pull QB
  low. So Q = !(A&B) and QB = A&B.
- Cross-coupled pfet_01v8_hvt load: MP1 (gate QB) pulls Q up, MP2 (gate Q) pulls QB up.
- Output stage: a static inverter on each internal node, X = !Q, Y = !QB.

## Why inverters on both outputs
The internal nodes are ratioed: while the pair flips, the pull-down fights a fully-on pFET, and
the rising node is pulled up by one small hvt device. Loading Q/QB with routing and fan-out
would slow both edges and eat the flip margin (the sim step measures it at ss). A static
inverter per output isolates the pair, gives full-rail outputs that hold without a fight, and a
drive set by its own widths. The cost is four devices and one more stage in every path.

## Layout plan (layout.tcl) and why it is as wide as it is

*Past measurement, 2026-12-16, recorded in commit 2fe6a2c: the plan of `layout.tcl` at that commit, worked out by hand against the DRC rules at the hd bands. make test does not measure it again.*
The painter takes every W from the table, up to the hd bands (n 0.65, p 1.00 um per finger), and
any number of fingers on the four inverters (the tree and the pair have one each); W moves only y,
fingers move x.

With both rows at the band, the channel between the n and p diffusions is 0.60 um: one row of gate
contacts fits (licon 0.19 above the n band, 0.235 below the p band), nothing else. A gate column
split between an n gate and a p gate of different nets then has no room for its two connections
(the two poly stubs need 0.51 um of channel and have 0.45), so the plan has none:

| strip | devices, in order | shares |
|---|---|---|
| L (n and p) | MNX/MPX fingers, MNA/MPA | X/supply slots of the X inverter; the supply slot of the A inverter |
| Mn (n only) | MN1 (A), MN2 (B), MN3 (A_N), MN4 (B_N) | Q, n1, VGND, QB, VGND |
| RB (p; n under MNB) | MNB/MPB, MP2 (Q) | VPWR between MPB and MP2 |
| RY (p; n under MNY) | MP1 (QB), MNY/MPY fingers | VPWR between MP1 and MPY |

Above the tree, where the p row is empty, sit the pads of MN3 and MN4 and the A_N and B_N lanes;
below MP1/MP2, where the n row is empty, their pads. Pins: A a vertical li1 strip on a grid
column (0.17 from the supply contact and from the A_N strap, which is what widens L's middle
slot), B a li1 strip along met1 track 1.19 over the tree, X and Y the output straps at the cell
edges. Poly carries A (MNA's gate to MN1, under the A_N strap) and B (MNB's gate to the B pad,
under the B_N strap), and joins MP1 to the Y inverter's fingers. met1 carries only the two
internal nodes: Q on track 1.87 (from the X inverter's pad to MP1's drain) and QB on track 0.51
(from the tree to MP2's drain); the LEF check reports the share of tracks they block.

Ten gate columns instead of the eight of a split layout cost three sites against the spine's 12
(which could only paint 0.42 um devices): 15 sites with one finger per device, 17 with two
fingers on both output inverters.

## Sizing (the loop, reports/dcvs_and2_1.sizing.md) and where the time goes
`sizing.tsv` is written by `make size` from `sizing.start.tsv`. The start is the pre-layout study's
sizing for this topology (input inverters n 0.52 / p 0.84, tree 0.65, pair 0.64, output inverters
n 0.65 / p 1.00). The loop keeps nothing: every arc it simulates (tt and ss) misses its bound at
the start, so the loop may
keep only a move that slows no arc, and each group shrink slows one (the input inverters, the tree,
the pair, each output stage; the pair shrink makes Y faster and X slower).
`reports/dcvs_and2_1.sizing.md` gives the arc each refusal slowed and by how much, and `make test`
reruns the loop and compares that report. The sizing is the start table; its figures are those at
the top.

*Past measurement, 2026-12-16, recorded in commit fb811b1: the 12-site cell of issue 6 (every device 0.42, pfet outputs 0.47) after R+C extraction on the kit-comparison bench, worst arc over both edges. make test does not measure it again.*

| | X vs and2_1 | Y vs nand2_1 |
|---|---|---|
| the 12-site cell of issue 6 | 2.05x tt, 2.22x ss | 4.50x tt, 5.53x ss |

<!-- end of past measurement -->

The delay is set by the rising internal node: after the pull-down wins, the node on the other
side rises through one hvt pFET that was fighting it, loaded by its output inverter, the other
pFET's gate and the junctions; Y waits on that and on an inverter, four stages against nand2_1's
one. Wider pull-ups only fight the tree (the pair shrink makes Y faster and X slower). Every miss is
a row of SHORTFALLS.md.

<!-- conditions: the sizing loop's flip margin limit (cell.tcl) and the planted cases of its gate -->
The flip margin limit of the loop is 200 mV at ss (cell.tcl says why: the fs skew costs about
170 mV of it); a tree at minimum flips a pair of 0.52 with 219 mV and a pair of 0.54 with only
180 mV (tests/faults.tcl size-margin).
<!-- end of conditions -->
