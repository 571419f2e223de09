# kuplet__dcvs_and2_1 — design notes

X = A&B and Y = !(A&B), both outputs, from single-rail inputs A and B.

## Structure (14 devices)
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

## Sizing and where the time goes (measured, see reports/dcvs_and2_1.md)
All n devices sit in a 0.42 um band and the pFETs in 0.42 / 0.475 um bands: the three rows of gate
pads between the diffusions (R1 0.95, R2 1.32, R3 1.69 um) need that room, and the R3 pads need
0.235 um to any p diffusion (licon.9 + psdm.5a). The table is at the band limits today except
the input inverters.

The delay is set by the rising internal node: after the pull-down wins, the node on the other
side rises through a 0.42 um hvt pFET, loaded by the output inverter, the other pFET's gate and
the junctions. A pre-layout sweep (schematic netlist, tt, 5 fF, 100 ps ramp; the extraction adds
about 35%, mostly junction capacitance) showed:

| MP1/2 | pull-down | inv n/p | out n/p | A-X rise | A-X fall | A-Y rise | A-Y fall |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.42 | 0.36/0.42 | 0.42/0.47 | 191 | 185 | 185 | 197 |
| 0.84 | 0.84 | 0.36/0.42 | 0.42/0.47 | 165 | 177 | 192 | 153 |
| 0.84 | 0.84 | 0.42/0.84 | 0.65/1.00 | 128 | 163 | 132 | 163 |
| 1.26 | 1.26 | 0.42/0.84 | 0.65/1.00 | 116 | 157 | 135 | 141 |

(ps). Even at three times the widths (about 1.6x the area) the X fall stays above the 1.25x
and2_1 bound after extraction, and Y, one stage in nand2_1 against four here, stays far above
its bound. Kuplet's aim is area, so the cell keeps the small sizing; every missed delay figure
is a row of SHORTFALLS.md.
