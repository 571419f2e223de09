# kuplet__dcvs_xor2_1: notes

Status (issue 19): built and signed off. Both DRC tools pass between taps and beside every other
library cell, and LVS passes with W, L and nf compared. The cell is characterized at every corner
(A and B each have a positive_unate and a negative_unate group per output, each with a `when` of the
side input), simulated after extraction, compared with the kit, and routed in the block (8 instances,
both outputs used).

It is the first plan drawn (`layout.tcl`). It misses the area bound and most delay bounds: the rows
are in `SHORTFALLS.md`, and `reports/dcvs_xor2_1.md` has every figure. Its area, worst arcs, energy
and misses now:

<!-- figures: written by `tclsh tcl/readme.tcl write-notes` from reports/dcvs_xor2_1.md and reports/dcvs_xor2_1.sizing.md; make test compares them (job notes). Not edited by hand. -->

What the cell measures now, copied from its committed reports (`reports/dcvs_xor2_1.md`: Magic R+C extraction of the cell and the kit cells, one bench, 5 fF on every output, 100 ps input ramps; `reports/dcvs_xor2_1.sizing.md`: the sizing loop):

- Area: 15 sites, 16 devices (1.07 per site); the kit pair (xnor2_1 + xor2_1) 14 sites (1.43 per site); area ratio 1.07.
- Figures missed: 39 of 49 (each a row of `SHORTFALLS.md`).
- Sizing loop: 7 evaluations, 0 kept; flip margin at the start 503 mV (ss).

| corner | X worst (arc: ratio, kit cell) | Y worst (arc: ratio, kit cell) | delay bounds met | mean energy per transition |
|---|---|---|---|---|
| tt | A-X fall, B=1: 2.89x xor2_1 | A-Y fall, B=0: 3.01x xnor2_1 | 3 of 16 | 1.38x the kit pair |
| ss | A-X fall, B=1: 3.01x xor2_1 | A-Y fall, B=0: 3.17x xnor2_1 | 3 of 16 | 1.37x the kit pair |
| ff | A-X fall, B=1: 2.82x xor2_1 | A-Y fall, B=0: 2.94x xnor2_1 | 4 of 16 | 1.40x the kit pair |

<!-- end of figures -->

Every other figure in these notes is a past measurement: each section says when it was measured,
the commit that recorded it and what it was measured on.

## Topology: the pass-gate DCVS xor

- Inverters make AN = !A, AT = !AN and BN = !B, so no input pin drives a diffusion.
- The pass nfets:
  - gated by BN: MNQ0 passes AN into Q, MNR0 passes AT into QB;
  - gated by B: MNQ1 passes AT into Q, MNR1 passes AN into QB.
- The cross-coupled pfet_01v8_hvt pair restores the high node: MPQ pulls Q up (gate QB), and MPR
  pulls QB up (gate Q).
- The outputs: X = !Q and Y = !QB.

The four pass devices form one ring AN - Q - AT - QB - AN, whose gates alternate BN, B, BN, B.

There is no input-pin internal power. Every toggle of A or B switches both outputs, so the library's
rule (input energy only where no output switches) gives none. hd's xor2_1 has none either.

## Pre-layout study

*Past measurement, 2026-12-17, recorded in commit aa7a64f: the schematic netlists of these variants on the kit-comparison bench, before layout. make test does not measure it again.*

The schematic netlist is run on the kit-comparison bench (`tcl/compare.tcl`: 5 fF, 100 ps ramps)
against the kit cells' own Magic R+C extraction. The schematic netlist has no junction areas, so
these figures are optimistic.

| variant | tt X worst | tt Y worst | ss X worst | ss Y worst | energy (tt) |
|---|---|---|---|---|---|
| hybrid: AT pulled down only (MNT gated by AN, no MPAT, 15 devices) | 1.38x | 1.74x | 1.57x | 2.04x | 0.94x |
| pass-gate, inverters n 0.52 / p 0.84 | 1.09x | 1.33x | 1.16x | 1.46x | 0.94x |
| pass-gate, A and AT inverters at the hd bands | 1.04x | 1.26x | 1.10x | 1.37x | 0.97x |
| the start table (A inverter at the bands, AT n 0.52 / p 0.84, outputs p 0.84) | 1.02x | 1.24x | 1.08x | 1.36x | 0.93x |

- **Why the hybrid was dropped:** it saves MPAT, but its node AT only falls, so the node that must
  rise gets no help from a pass device passing a high level. That is what makes its output falls
  slow.
- **What limits Y's fall (QB rising), and where the time goes:** on the slowest arc (A falling with
  B = 1, tt) the chain A -> AN -> AT -> Q -> QB -> Y takes 73 + 17 + 28 + 18 + 48 ps.
  - The first stage is MPA pulling AN up under a 100 ps input ramp, so the A inverter sets the pace;
    AT's inverter matters far less.
  - Keepers at 0.52 or 0.64 instead of 0.42, pass devices at 0.65, or smaller output inverters each
    move the worst arc by 1 % or less.

## Layout plan (`layout.tcl`)

```
n: [X |MNX| VGND] gap [AT |MNR0| QB |MNR1| AN |MNA| VGND |MNAT| AT |MNQ1| Q |MNQ0| AN] gap [Y |MNY| VGND |MNB| BN]
p: [X |MPX| VPWR ........ |MPR| QB]   [AN |MPA| VPWR |MPAT| AT]   [Q |MPQ| VPWR]   [Y |MPY| VPWR |MPB| BN]
```

- **Strips.** The n row has the fewest strips its nets allow: 6 odd-degree nodes give 3 strips, so
  2 gaps.
  - The A/AT inverter pair stands inside the pass ring, where AN and AT are made. It shares AN with
    MNR1 and AT with MNQ1.
  - The ring's two ends (AT at the left, AN at the right) reach the pair by met1 lanes.
- **Split columns.** MPR stands over MNR0 and MPQ over MNQ0, with straps QB and Q from the ring's
  n slots to their drains. Their gates need no contact of their own: poly bars along the top of the
  channel join MPR to MNX/MPX (Q) and MPQ to MNY/MPY (QB), across the n gaps. MPX's VPWR slot runs
  over the left gap to MPR.
- **n-only columns.** MNR1 and MNQ1 stand under p gaps, each between two straps. Their pads sit
  midway, 0.34 from each strap, and rise in li1 to the B lane.
- **Channel.**
  - The pads of the inverters are at y 1.16: the hd bands leave one row.
  - MNR0's and MNQ0's pads are lower, under the bars.
  - The QB pad stands on the QB bar beside MPQ, with a psdm hole over it (licon.9). It is 0.17 over
    MNQ0's pad li1.
  - The AN strap continues in li1 over MNA, above the A pad, to MNAT's pad. So AN's met1 lane starts
    right of the A pin, and the A pin keeps track 0.85.
- **met1 lanes**, on the hd tracks:

  | track | net | what it joins |
  |---|---|---|
  | 0.51 | AT | the ring's left end to the AT strap |
  | 0.85 | AN | MNAT's pad to the ring's right end; the lane drops to 0.51 past the AT lane |
  | 1.19 | BN | MNR0's and MNQ0's pads and the BN strap |
  | 1.53 | B | the risers of MNR1 and MNQ1, and the B pin |
  | 1.87 | QB | the QB strap and the QB pad's riser |
  | 2.21 | Q | the Q pad on MNX/MPX (jogging up from 1.19) to the Q strap |

  The A pin is reached on 0.85. The B pin is reached on its own lane.
- **Widths the plan allows:**
  - MNR0 and MNQ0 at most 0.52, because their pads stay under the bars;
  - MPX, MPY and MPR at most 0.855, because the bars pass 0.075 under their p diffusion;
  - MPQ at most 0.555, because the QB pad sits under its diffusion;
  - everything else up to the hd bands.

  `tests/cases/dcvs_xor2_1_table_{min,wide}.tsv` paint every device at its minimum and at these
  maxima; both are signed off by `make test`.

## What the drawn layout measures, and where it loses

### Width

*Past measurement, 2026-12-17, recorded in commit 764161e: the plan of `layout.tcl` at that commit, its widths worked out by hand against the DRC rules and the pin grid. make test does not measure it again.*

The plan needs 6.81 um, which makes 15 sites. 14 sites is 6.44 um.

- **Its structure: 6.235 um.** The excess over the 5.34 um of three tight strips is:
  - each n-only column between two straps, 0.2 um twice;
  - the supply slot between the A and AN pads, 0.59 instead of 0.325.
- **The pin grid: 0.575 um more.**
  - The A pad must be a grid column, 0.13 to 0.19 right of MNA's centre. That costs 0.29 um, and
    the slot after it takes 0.06 of that.
  - The B pad must be a grid column, 0.13 to 0.19 left of MNB's centre. That costs 0.225 um.
- **Where the pins' phase lands, over the variants worked out:**
  - the plan mirrored;
  - the B inverter at the left end;
  - B reached through a stub of its own lane on a free grid column;
  - MNB/MPB at MNY/MPY's widths, with no step slot.

  Every one comes to 6.49 to 6.51 um. A 14-site xor needs about 0.05 um less structure as well as
  a better phase for A.

### Speed after extraction

*Past measurement, 2026-12-17, recorded in commit aa7a64f: the R+C extraction of the layout of that commit (before the B pin moved to its own lane's cut) on the kit-comparison bench, against the pre-layout study's schematic netlists. make test does not measure it again.*

Extraction costs 45 to 60 % against the schematic netlist, more than the 10 to 35 % the issue
expected. Two things add up:

- **Junction areas**, which the schematic netlist leaves out.
- **Wiring on the internal nodes:**

  | node | wiring |
  |---|---|
  | Q | 1.75 fF |
  | QB | 1.64 fF |
  | BN | 1.58 fF |
  | AN | 1.30 fF |
  | AT | 1.07 fF |

  The Q and QB lanes each cross most of the cell, because the cross-coupled pair has to reach both
  sides.

<!-- end of past measurement -->

The worst arc of each output at each corner, the delay bounds met and the energy against the kit
pair are in the figures at the top, copied from `reports/dcvs_xor2_1.md`, which gives every arc of
each sense.

### The sizing loop

The loop starts from the start table and keeps nothing (its evaluations are counted in the figures
at the top). Every shrink slows an arc that already misses, and no move is left. The report is `reports/dcvs_xor2_1.sizing.md`.

## The next plan

*Past measurement, 2026-12-17, recorded in commit 764161e: estimates worked out by hand on the plan of `layout.tcl` at that commit. make test does not measure it again.*

- **Drop one strap beside each n-only column (about 0.4 um).** Reach the pair nodes' p drains some
  other way, for example with the keepers beside the ring's ends. Then MNR1's and MNQ1's pads no
  longer need 0.68 um between two straps.
- **Shorter lanes on the pair nodes:** put the X and Y inverters in the middle, beside the nodes
  they read. The Q and QB lanes cross the cell now, and their wiring is about a third of those
  nodes' capacitance.
- **The pins:** B can be reached through a stub of its own lane on a free grid column. That frees
  B's pad from the grid, and once the structure shrinks, A's phase decides the last site.
