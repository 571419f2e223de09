# kuplet__dcvs_mux2_1: notes

Status (issue 18, in progress): the schematic, `cell.tcl`, the start table and the pre-layout
study below are here; the painter (`layout.tcl`) is not yet. Without `sizing.tsv` this folder is
not a library cell: the Makefile and `make test` take a cell by that file (README, "Adding a
cell"), and `SHORTFALLS.md` keeps its row `brief/dcvs_mux2_1`.

## Topology: the pass-gate DCVS mux (20 devices)

- Inverters make SN = !S, A0N = !A0, A1N = !A1, and from the complements the true data
  A0T = !A0N, A1T = !A1N (no input pin drives a diffusion).
- nfets gated by SN and S pass A0N / A1N into Q (MNQ0, MNQ1) and A0T / A1T into QB (MNR0, MNR1).
- The cross-coupled pfet_01v8_hvt pair restores the high node: MPQ pulls Q up (gate QB), MPR pulls
  QB up (gate Q).
- X = !Q (MNX/MPX), Y = !QB (MNY/MPY).

The kit pair, mux2_1 + mux2i_1, is 22 devices in 17 sites (1.29 per site).

## Pre-layout study (2026-12-17)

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

## Layout plan (to paint; 15 sites)

Every device has one finger. The p row is the long one: 9 pfets, each with VPWR on one side, so
at most two share a strip (around their VPWR slot). The n row aligns under it.

p row, left to right, with the item widths in um (slot ends 0.26, slots between gates 0.27, or
0.325 where the neighbouring widths differ, gaps 0.27):

```
P1 [X |MPX Q| VPWR |MPS S| SN]   P2 [A0N |MP0 A0| VPWR |MPQ QB| Q]   P3 [A1N |MP1 A1| VPWR |MP1T A1N| A1T]
P4 [VPWR |MPR Q| QB]             P5 [A0T |MP0T A0N| VPWR |MPY QB| Y]
```

n row:

```
N1 [X |MNX Q| VGND |MNS S| SN]   (under P1, same columns)
N2 [VGND |MN0 A0| A0N |MNQ0 SN| Q |MNQ1 S| A1N |MN1 A1| VGND |MN1T A1N| A1T |MNR1 S| QB |MNR0 SN| A0T |MN0T A0N| VGND |MNY QB| Y]
```

- **Shared columns** (one poly from n to p): Q (MNX/MPX), S (MNS/MPS), A0 (MN0/MP0), A1 (MN1/MP1), A1N (MN1T/MP1T), A0N (MN0T/MP0T), QB (MNY/MPY).
- **Split columns:**
  - MNQ0 (SN) stands under MPQ (QB);
  - MNR0 (SN) stands under MPR (Q);
  - MNQ1 and MNR1 (S) stand under the p gaps.
- **Slack:** at the start widths the p row is 6.275 um and N2's pass regions have 0.155 and 0.62 um of it.
- **Gate pads:** one channel row at y 1.16 (free for any width up to the bands) for the shared columns. The two split columns put the n pad low (above the pass nfet) and the p pad high (below the keeper), 0.21 apart in poly; that needs the pass nfets and the keepers under about 0.6 and 0.8 um, which the painter must check.
- **Long nets for met1 lanes:**
  - S: MNS, MNQ1, MNR1;
  - SN: MNS/MPS to MNQ0 and MNR0;
  - A0N: the A0N slots to MN0T/MP0T's gate;
  - Q: MNX/MPX's gate and MPR's gate from the Q slots;
  - QB: MPQ's gate and MNY/MPY from the QB slots.
- **Short nets, on li1:** A1N, A1T, A0T.

### Gate pads: the open problem of this plan

At the start widths the gate column centres are:

| column | x (um) | gate nets (n / p) |
|---|---|---|
| MNX/MPX | 0.47 | Q |
| MNS/MPS | 0.945 | S |
| MN0/MP0 | 1.885 | A0 |
| MNQ0/MPQ | 2.36 | SN / QB |
| MNQ1 | 2.78 | S |
| MN1/MP1 | 3.30 | A1 |
| MN1T/MP1T | 3.72 | A1N |
| MNR1 | 4.14 | S |
| MNR0/MPR | 4.66 | SN / Q |
| MN0T/MP0T | 5.60 | A0N |
| MNY/MPY | 6.075 | QB |

- **Spacing:** a pad next to a neighbour's poly line needs 0.42 between centres (0.135 + 0.21 + 0.075), which every column has. Two pads at the same height need 0.48. So pads alternate between two heights in the channel, or move sideways into a wide slot: MN0/MP0's pad 0.06 to the left, MNQ1's to the right.
- **Where a pad can go:** next to the hd bands (n 0.65 and p 1.00 on both sides) the only pad height is y = 1.16, as in dcvs_and2_1. Elsewhere the range follows from licon-to-diffusion spacing, to the diffusion above and below and to the corner of a neighbouring wider step. The painter has to compute that range from the table and refuse a table that leaves none.
- **The split columns hold two pads each,** an n pad low and a p pad high, 0.54 apart. Their neighbours then have no free height within 0.48. Their pads move sideways instead (0.06 to 0.12) or rise to met1. Or the pass nfet moves off the keeper's column into the slack of N2 (0.155 and 0.62 um at the start widths).

