# kuplet__dcvs_mux2_1: notes

Status (issue 18): built, signed off (both DRC tools between taps and beside every other library
cell, LVS with W, L and nf), characterized at every corner (S has one timing group of each sense),
simulated after extraction, compared with the kit and routed in the block (8 instances, both
outputs used). It is the first plan drawn (`layout.tcl`, the second arrangement below). It misses
the area bound and most delay bounds: the rows are in `SHORTFALLS.md`, and `reports/dcvs_mux2_1.md`
has every figure. Its area, worst arcs, energy and misses now:

<!-- figures: written by `tclsh tcl/readme.tcl write-notes` from reports/dcvs_mux2_1.md and reports/dcvs_mux2_1.sizing.md; make test compares them (job notes). Not edited by hand. -->

What the cell measures now, copied from its committed reports (`reports/dcvs_mux2_1.md`: Magic R+C extraction of the cell and the kit cells, one bench, 5 fF on every output, 100 ps input ramps; `reports/dcvs_mux2_1.sizing.md`: the sizing loop):

- Area: 20 sites, 20 devices (1.00 per site); the kit pair (mux2_1 + mux2i_1) 17 sites (1.29 per site); area ratio 1.18.
- Figures missed: 33 of 49 (each a row of `SHORTFALLS.md`).
- Sizing loop: 6 evaluations, 0 kept; flip margin at the start 508 mV (ss).

| corner | X worst (arc: ratio, kit cell) | Y worst (arc: ratio, kit cell) | delay bounds met | mean energy per transition |
|---|---|---|---|---|
| tt | A0-X rise: 1.42x mux2_1 | A0-Y fall: 3.36x mux2i_1 | 5 of 16 | 1.50x the kit pair |
| ss | A0-X rise: 1.35x mux2_1 | A0-Y fall: 3.72x mux2i_1 | 5 of 16 | 1.50x the kit pair |
| ff | A0-X rise: 1.41x mux2_1 | A0-Y fall: 3.12x mux2i_1 | 6 of 16 | 1.51x the kit pair |

<!-- end of figures -->

Every other figure in these notes is a past measurement: each section says when it was measured,
the commit that recorded it and what it was measured on.

## Topology: the pass-gate DCVS mux

- Inverters make SN = !S, A0N = !A0, A1N = !A1, and from the complements the true data
  A0T = !A0N, A1T = !A1N (no input pin drives a diffusion).
- nfets gated by SN and S pass A0N / A1N into Q (MNQ0, MNQ1) and A0T / A1T into QB (MNR0, MNR1).
- The cross-coupled pfet_01v8_hvt pair restores the high node: MPQ pulls Q up (gate QB), MPR pulls
  QB up (gate Q).
- X = !Q (MNX/MPX), Y = !QB (MNY/MPY).

## Pre-layout study

*Past measurement, 2026-12-17, recorded in commit e7fca5d: the schematic netlist of the start table on the kit-comparison bench, before layout. make test does not measure it again.*

The schematic netlist (no parasitics) of the start table on the kit-comparison bench
(`tcl/compare.tcl`: 5 fF on every output, 0-100 % input ramps of 100 ps), against the kit cells'
own Magic R+C extraction, at 15 sites:

| corner | X worst arc | Y worst arc | S-Y fall | Y rise (worst) | energy, mean per transition |
|---|---|---|---|---|---|
| tt | A0-X rise 0.88x mux2_1 | A0-Y fall 1.89x mux2i_1 (159 ps vs 84) | 1.10x | 1.02x | 26.3 fJ vs 26.6 (kit sum) |
| ss | A0-X rise 0.83x | A0-Y fall 2.07x (255 ps vs 123) | 1.20x | 1.04x | 20.7 vs 21.4 |
| ff | A0-X rise 0.89x | A0-Y fall 1.77x (111 ps vs 63) | 1.01x | 1.01x | 31.0 vs 30.8 |

- **X** meets its 1.00x bound on every arc before layout, with room: S-X falls in 0.44 to 0.49x.
- **Y's falling edge misses 1.25x by far.** Y falls when QB rises:
  - QB rises through MPR once Q has fallen: A0, then A0N, then Q (pass), then MPR, then Y, which is four stages.
  - The nfet pass brings A0T only to VDD - Vt.
  - mux2i_1 gates its output stack with A0 directly: one stage.
- **Wider parts did not close the gap.** Keepers at 0.84 (from 0.42), and the pass devices and true-data inverters at the hd bands, left A0-Y fall at 161 ps, and slowed A0-X rise to 1.00x.
- **The fix would be the topology, not the widths.** Y's fall bound stays 1.25x; its misses will be rows of the unmet list.

## Layout plan (a first sketch, not drawn)

*Past measurement, 2026-12-17, recorded in commit 9849fcc: a sketch of 15 sites, worked out by hand and not drawn. make test does not measure it again.*

This arrangement has split columns (a pass nfet under a keeper). Its pad problem is below.

```
p: [X |MPX Q| VPWR |MPS S| SN] [A0N |MP0 A0| VPWR |MPQ QB| Q] [A1N |MP1 A1| VPWR |MP1T A1N| A1T]
   [VPWR |MPR Q| QB] [A0T |MP0T A0N| VPWR |MPY QB| Y]
n: [X |MNX Q| VGND |MNS S| SN]
   [VGND |MN0 A0| A0N |MNQ0 SN| Q |MNQ1 S| A1N |MN1 A1| VGND |MN1T A1N| A1T |MNR1 S| QB |MNR0 SN| A0T |MN0T A0N| VGND |MNY QB| Y]
```

### The arrangement drawn (`layout.tcl`), and what the channel row can hold

*Past measurement, 2026-12-17, recorded in commit 9849fcc: the plan of `layout.tcl` at that commit, worked out by hand against the DRC rules and the pin grid. make test does not measure it again.*

This arrangement has no split column. The keepers get their own p island over an n gap, and each
pass nfet stands under a p gap.

```
n: [X |MNX| VGND |MNS| SN] gap [QB |MNR0| A0T |MN0T| VGND |MN0| A0N |MNQ0| Q |MNQ1| A1N |MN1| VGND |MN1T| A1T |MNR1| QB] gap [VGND |MNY| Y]
p: [X |MPX| VPWR |MPS| SN] gap [Q |MPQ| VPWR |MPR| QB] gap [A0T |MP0T| VPWR |MP0| A0N] gap [A1N |MP1| VPWR |MP1T| A1T] gap [VPWR |MPY| Y]
```

- **Straps.** Each of X, SN, QB (left end), A0T, A0N, A1N, A1T and Y has its n and p contacts on one column, a li1 strap through the channel. Q and QB (right end) go by met1. The QB lane on track 0.51 joins the two QB n contacts and MNY/MPY's pad.
- **What the channel row holds.** It carries 13 pads and 8 straps. A pad must stay 0.34 (centre to centre) from a strap and 0.48 from another pad. So a pad beside a strap moves 0.13 away from it, and a supply slot between two pads that both moved grows to 0.59 um: MNX/MNS, MN0T/MN0, MN1/MN1T.
- **Width.** Measured by those rules the row needs about 7.5 um, 16 to 17 sites, before pins.
- **Pins.** Each pin's vertical li1 strip needs one met1 track free above it. With lanes for QB (0.51), SN (0.85) and S (1.53, its jogs from the pads at 1.19), A0 and A1 keep only 1.87 and 2.21. The supply contacts of their slots come down from the VPWR rail, so the pin strips have to stand in the wide supply slots beside those contacts.
- **What would make it smaller:**
  - poly bars that join same-net gates in the channel (li1 straps may cross a poly bar), which needs an order with same-net neighbours;
  - fewer straps, by taking n-to-p joins on met1 where no lane passes.

### What the drawn layout measures, and where it loses

*Past measurement, 2026-12-17, recorded in commit 9849fcc: the layout of that commit, its R+C extraction on the kit-comparison bench and the independent Liberty bench, against the pre-layout study. make test does not measure it again.*

- **Width.** At the start widths the plan needs 9.145 um: 20 sites.
  - The pins on grid columns cost about 0.75 um: A0 and A1 pads, and S beside the SN strap.
  - The supply slots between offset pads are 0.59 um.
  - The Y block holds MPQ, whose drain Q goes back to the left on the Q lane.
- **Speed, after extraction.** The numbers are against the pre-layout study. The main causes are the
  two long lanes on the weakly driven nodes (Q on 2.21 and QB on 0.51, each about 7 um) and the
  wide Q slot (0.79 um of n junction on Q):
  - X rise went from 0.88x to 1.42x mux2_1 at tt;
  - A0-Y fall went from 1.89x to 3.36x mux2i_1;
  - energy went to 1.50x the kit pair's.
- **The next plan** should put MPQ over the Q slot (a p island [Q |MPQ| VPWR] fits the p gap there
  at these widths, its Q contact on the Q strap). That drops the Y block to [SN |MPS| VPWR |MPY| Y]
  (-0.93 um, two sites) and the Q lane to half. It needs MPQ's pad high in the channel, away from
  MNQ1's riser.
- **Output transitions and the corners.** X's fall transition at the slowest input slew is faster at
  ss than at tt (71 ps against 102 ps; ff 101 ps against 94 ps), as the independent bench confirms.
  Since this cell, the bench's twin rule holds delays only.

