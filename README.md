# Kuplet

<!-- conditions: the hd template and the kit's bands, which every cell is drawn to -->
An open library of differential cascode voltage switch (DCVS) standard cells for SKY130
(sky130A), built around a mux-D scan flip-flop, for shuttle teams who want scan on every
register but are short of area. Cells abut `sky130_fd_sc_hd` (2.72 um rows on the 0.46 um
`unithd` site) and route in OpenROAD beside it.

![kuplet__dcvs_and2_1: poly red, diffusion green, li1 blue, met1 grey, contacts black and magenta](reports/dcvs_and2_1.png)

`kuplet__dcvs_and2_1`: X = A&B and Y = !(A&B) from one DCVS pull-down and a cross-coupled
pfet_01v8_hvt pair; `make picture` redraws it from the layout. Its painter
(`cells/dcvs_and2_1/layout.tcl`) takes every width from the sizing table, up to the hd bands (n 0.65,
p 1.00 um per finger), and any finger count on its four inverters. Its widths come out of the sizing
loop (below).
<!-- end of conditions -->

![kuplet__dcvs_mux2_1](reports/dcvs_mux2_1.png)

`kuplet__dcvs_mux2_1`: X = S ? A1 : A0 and Y = !X. It is a pass-gate DCVS mux: nfets
gated by S and its complement pass the inputs' complements into one node of a cross-coupled
pfet_01v8_hvt pair and the true data into the other. Its first plan misses the kit pair's area and
most of its delay bounds (`SHORTFALLS.md`); `cells/dcvs_mux2_1/NOTES.md` says where it loses and what
the next plan changes.

![kuplet__dcvs_xor2_1](reports/dcvs_xor2_1.png)

`kuplet__dcvs_xor2_1`: X = A ^ B and Y = !X, the parity tree's cell. It is a pass-gate DCVS xor:
inverters make AN, AT = !AN and BN; nfets gated by BN pass AN into Q and AT into QB, nfets
gated by B pass AT into Q and AN into QB, and a cross-coupled pfet_01v8_hvt pair restores the high
node. Both of its inputs are non-unate: each has a positive_unate and a negative_unate timing group per
output, each with a `when` of the side input. STA times each sense on its own, and so does the kit
comparison: each sense is a row of `reports/CELL.md` with its side-input state, bounded and listed
on its own (`dcvs_xor2_1/delay/CORNER/A-X/fall/negative_unate`, A rising with B=1). The table
below gives its worst sense per output; one row over both senses had
hidden it behind the other sense (../shared/cases/c-xor-per-sense). It misses the area bound and most delay bounds
(`SHORTFALLS.md`, `cells/dcvs_xor2_1/NOTES.md`). The block routes eight of each cell.

Every cell is one hd row high. What each measures, copied from the reports that measured it (so the
figures below are never typed: `tclsh tcl/readme.tcl write` puts them here, and `make test` fails
when a report or this table says other than the run):

<!-- figures: written by `tclsh tcl/readme.tcl write` from reports/CELL.md, reports/CELL.sizing.md and the LEF and XOR steps' reports (build/CELL/lef.rpt, xor.rpt); make test compares them (job readme). Not edited by hand. -->

Against the kit (`reports/CELL.md`: both cells from Magic's R+C extraction on one bench, every corner, 5 fF on every output, 100 ps input ramps; the flip margin of the sizing loop's start, `reports/CELL.sizing.md`):

| cell | sites | devices | devices per site | kit pair | kit sites | kit devices per site | area ratio | worst delay ratio per output | figures missed | flip margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_and2_1 | 15 | 14 | 0.93 | and2_1 + nand2_1 | 8 | 1.25 | 1.88 | X 1.69 (tt A-X fall), Y 4.19 (ss A-Y fall) | 23 of 24 | 440 (ss) |
| dcvs_mux2_1 | 20 | 20 | 1.00 | mux2_1 + mux2i_1 | 17 | 1.29 | 1.18 | X 1.42 (tt A0-X rise), Y 3.72 (ss A0-Y fall) | 33 of 49 | 508 (ss) |
| dcvs_xor2_1 | 15 | 16 | 1.07 | xnor2_1 + xor2_1 | 14 | 1.43 | 1.07 | X 3.01 (ss A-X fall, B=1), Y 3.17 (ss A-Y fall, B=0) | 39 of 49 | 503 (ss) |

As a router sees it (the LEF step: clean on-grid pin access points, met1 tracks the cell blocks) and against every kit cell that fits in it, at every site and row offset and in each row orientation (the XOR step: the share of the union area that differs in the kit cell's window; after the nearest kit cell, its orientation and offset):

| cell | pin access points | kit cells' | met1 tracks blocked | kit cells' | nearest kit cell | differs by (diff, poly, li1) |
|---|---|---|---|---|---|---|
| dcvs_and2_1 | A 5, B 2, X 3, Y 6 | and2_1: A 3, B 1, X 6; nand2_1: A 1, B 1, Y 4 | 29.3 % | and2_1 0.0 %, nand2_1 0.0 % | buf_1 (N, x +5.520) | 0.3198, 0.3608, 0.5004 |
| dcvs_mux2_1 | A0 1, A1 1, S 1, X 6, Y 6 | mux2_1: A0 0, A1 4, S 2, X 3; mux2i_1: A0 1, A1 2, S 3, Y 4 | 57.6 % | mux2_1 0.0 %, mux2i_1 0.0 % | inv_1 (FN, x +1.380) | 0.4895, 0.4231, 0.4654 |
| dcvs_xor2_1 | A 1, B 1, X 3, Y 1 | xnor2_1: A 1, B 3, Y 3; xor2_1: A 1, B 3, X 3 | 63.2 % | xnor2_1 0.0 %, xor2_1 0.0 % | lpflow_clkbufkapwr_2 (FN) | 0.4148, 0.5044, 0.5198 |

<!-- end of figures -->

Each cell's notes (`cells/CELL/NOTES.md`) open with a block of the same kind, written by `tclsh
tcl/readme.tcl write-notes` (part of `make readme`) from `reports/CELL.md` and
`reports/CELL.sizing.md` alone: area, figures missed, the sizing loop's evaluations and start margin,
and per corner the worst arc of each output with its kit cell, the delay bounds met and the mean
energy against the kit pair. `make test` compares every cell's block with its reports (job
`notes`). No other figure of a document is checked against a run, so none may stand unmarked:
`tcl/docfigures.tcl` (job `docfigures`) reads README.md, SHORTFALLS.md, every cell's notes and any
other committed markdown file (but `reports/`, written by the tools and compared with the run, and
`tests/fixtures/`, cases from outside copied unchanged) and fails on a figure (a number in digits
with the unit of something measured: a ratio `x`, a time, a capacitance, an energy, a voltage, a
current, a power, `%`, a length or area, sites, devices, per site, evaluations, CPU- or
job-seconds, minutes, a temperature, or a count `N of N`) that stands anywhere but in such a
block; in a past measurement, a line `*Past measurement, DATE, recorded in commit HASH: WHAT. make
test does not measure it again.*` running to the next heading, the figures block or `<!-- end of
past measurement -->`, whose commit must be in this repository's history, have changed that
document and not be older than the date; between `<!-- conditions: WHY -->` and `<!-- end of
conditions -->` (limits, bench settings, the kit's figures and the checks' planted cases, which are
not measurements of a cell); or in a row of SHORTFALLS.md that a check writes and compares (a
cell's area and delay rows) or that is brief.tcl's words for its part. What it cannot see: a figure
written in words ("three times"), a figure without a unit ("track 0.51"), and a figure wrongly
wrapped in conditions; a past measurement is held to its commit, not to what the commit measured.
<!-- conditions: the case this check was made for -->
The xor's notes said its worst ratios were 1.65x and 2.07x at tt, from the comparison as it was
before each sense became its own row, while its report says 2.89x and 3.01x
(../shared/cases/c-notes-figures).
<!-- end of conditions -->

## What it needs

| what | used by | where it comes from |
|---|---|---|
| `PDK_ROOT` with `sky130A` (`libs.tech` magic, netgen, xschem, klayout, combined; `libs.ref/sky130_fd_sc_hd`) | every step | the machine; a missing part is reported as `nokit: <part>` and the step fails |
| `magic`, `netgen`, `xschem`, `klayout`, `ngspice`, `iverilog`/`vvp`, `yosys`, `openroad`, `sta` on `PATH` | the steps | the machine (the versions in ../shared/TOOLNOTES.md) |
| `PYTHON_EXE`, a Python with the `klayout` module | `xor`, `picture`, `block`, `test` | the machine; `.ci/run` installs `klayout` into it from PyPI if it lacks it |
| `FLOW_HOME`, OpenROAD-flow-scripts' `flow/` | `block`, `test` | the machine |
| Debian packages `tcl make git util-linux procps findutils diffutils coreutils` | the scripts (`tclsh`, `setsid`, `kill`, `find`, `diff`, `stdbuf`) | `.ci/run` installs the missing ones with apt |

## Use

```
make          # the library: every cell from source, DRC and LVS signed off, then its views
make help     # every target and what it writes
make test     # rebuild and sign off everything, route the block, plant faults (what CI runs)
make size     # the sizing loop: cells/CELL/sizing.tsv from cells/CELL/sizing.start.tsv (not part of make)
```

`make` is a dependency graph of files: a second `make` with nothing changed does nothing, an
edited `cells/CELL/sizing.tsv` rebuilds that cell's netlist, layout, DRC and LVS, then its
extraction, LEF and Liberty, `make -j4` works from a fresh clone, and a step target (`make drc`,
`lvs`, `pex`, `lef`, `lib`, `sim`, `compare`, `xor`, `picture`, `block`) builds what it needs
first. `CELLS=name` restricts a step target to some cells. Every step ends with one verdict line
naming its report (`build/CELL/STEP.rpt`).

Sign-off comes before views. Every step writes into `build/`; nothing is made from a layout
(extraction, LEF, characterization) until its DRC (Magic drc(full) and the kit's KLayout deck,
between taps and in an abutment array beside the kit cells and every other library cell, both
sides, upright and mirrored) and its LVS have passed on it, and `views/` is written by one step,
`tclsh tcl/flow.tcl install`, which copies the GDS, LEF, Liberty and Verilog of every cell only
once every cell is signed off and characterized. Each layout has an id (a hash of its `.mag`,
`kuplet::layout_id`): the DRC and LVS stamps, the extraction, the characterization fragments, the
LEF (its first line), the Liberty (its header, one line per cell) and the GDS (its stamp
`views/gds/kuplet__CELL.layout`) record the id of the layout they come from, and `install` copies
nothing unless they all name the signed-off one. So a cell that fails DRC or LVS leaves `views/` as
it was, and make's last lines name the cell and the step (`==== FAILED: dcvs_and2_1, step drc:
...`); an interrupted build leaves the old views, all of one layout (`tclsh tcl/flow.tcl views
CELL` checks it, and `make test` runs it on every cell); the area each Liberty states of a cell is
the layout's as its other views record it (`tclsh tcl/charz.tcl area LIB`, which `make test` runs
on every corner's committed Liberty: the SIZE of the cell's LEF view and the areaid.standardc box
of its GDS view, read by `tcl/gds.tcl`, never the layout the characterizer read, must agree to the
nm, and the Liberty's area must be their product to its last printed digit); a cell copied from another whose
`cell.tcl` still names the old cell stops at its netlist step, in one line. `make` ends with what
it rebuilt and where.

Every Magic DRC here (the cell's sign-off, each evaluation of the sizing loop, the routed block)
runs through one procedure, `tcl/steps/magic_drc.tcl`, in the library's style
(`kuplet::drc_style`, drc(full): the only style of the kit's tech file, and the only check here,
with the tap and latch-up rules; the magicrc leaves drc(fast), which has none). It prints the
style Magic reports having run (`drc list style`), which its reader (`flow::magic_drc_result`)
holds to `kuplet::drc_style` and the reports quote; any other style fails. The name alone would
not show the rules ran, so the cell's DRC step also checks the cell alone, without tap cells, and
fails unless that run reports nwell.4, LU.2 and LU.3 (`kuplet::tapless_rules`): the library's
cells carry no taps (taps are the kit's), so a style that checks taps must find all three there.
A cell drawn with its own taps would fail this step by design.

LVS (`tclsh tcl/flow.tcl lvs CELL`) passes only when three comparisons of the layout's extraction
with the schematic netlist agree: netgen with the kit's setup (W, L), netgen's finger check (nf),
and the order of the ports on the two `.subckt` lines (`flow::port_order`). netgen pairs a
subcircuit's pins by name, so its "Circuits match uniquely" holds with two ports exchanged on
either line; whatever connects the cell by position (a SPICE instance line, the characterizer's
fixtures on the extraction) takes the order of that line, so the step compares it itself and fails
naming the positions that differ ("port order of kuplet__dcvs_mux2_1 differs at position 1, 2:
layout A0 A1 S ..., schematic A1 A0 S ..."). A `.subckt` line that cannot be read (none, two, a
port listed twice) fails too. The netlist step holds the schematic's order to `cell.tcl`'s
`ports`; the layout's order is that of its labels' port indices.

<!-- conditions: the XOR step's placements and copy limit (scripts/xor_vs_kit.py) -->
The XOR step (`tclsh tcl/flow.tcl xor CELL`, `scripts/xor_vs_kit.py`) looks for a kit cell held
anywhere in the cell: every hd cell that fits in it, placed at every site (0.46 um) and row
(2.72 um) offset from the cell's lower left corner (and flush with its right and top edges) in
each of the four row orientations, and off that grid wherever one of the kit cell's diff, poly or
li1 shapes is one of the cell's. Each placement is judged on the cell's shapes inside the kit
cell's window (its boundary, and its rails where they reach past it), so empty sites, filler or
other devices beside a kit cell do not hide it: the cell is a copy when some kit cell differs
there by under 0.20 of the union area on each of diff, poly and li1. What it cannot see: a kit
cell held off the site grid with none of its diff, poly or li1 shapes left as they are (every
shape grown 5 nm and the whole moved half a site, say) is not placed (`xor/plant/grown` shows
both sides of this); and the kit's fill and tap cells, which have no boundary layer (236/0) and
no diff or poly, are not compared.
<!-- end of conditions -->

<!-- conditions: spec.tcl's corners and measurement levels -->
The corners are `spec.tcl`'s, and only there: tt (25 C, 1.80 V), ss (100 C, 1.60 V) and ff
(-40 C, 1.95 V, the fast corner hd ships, for hold and power), each a section of the kit's combined
models with a Liberty named as hd names its own (`views/lib/kuplet__tt_025C_1v80.lib`,
`kuplet__ss_100C_1v60.lib`, `kuplet__ff_n40C_1v95.lib`). The Makefile (`tclsh tcl/kuplet.tcl
corners`), the simulation, the kit comparison, the OpenSTA check and the independent bench read
the list from it (`kuplet::corners`), so a corner is added by adding its line there (and its
limits and block pairing); `tests/spec.tcl` checks that make plans a corner added to a copy of
`spec.tcl` and that no tool lists corners itself. The Verilog model's delays come from the
typical corner (tt); the sizing loop simulates tt and ss only (`sizing` in `spec.tcl`) and judges
the flip margin at ss. The simulation step judges every input vector's flip margin at ss and
reports the least over the vectors. Every worst, least or greatest value the library judges, reports or writes to
Liberty is picked by `kuplet::least` or `kuplet::greatest` (`tcl/kuplet.tcl`) inside a procedure
named for it, and `tests/minmax.tcl` feeds each of those procedures, and the independent bench's
own picks, unequal rows in both orders (gates below).

What the Liberty tables are measured at is `spec.tcl`'s too (`measure`): slews and transitions
between 20 % and 80 % of VDD with slew_derate_from_library 1.0 (an input slew s is a linear
0-100 % ramp of s/0.6), delays from 50 % to 50 %, process 1.0 (the corner's own models, no
scaling). The characterizer measures there and every Liberty declares it
(`slew_lower/upper_threshold_pct_*`, `input/output_threshold_pct_*`, `slew_derate_from_library`,
`process`, `nom_process`), since STA reads every table through those declarations: a file that
said 10-90 % over tables of 20-80 % times would be read a third off. `tests/spec.tcl` holds every
declaration, wherever it stands, to `spec.tcl` and every characterization deck's levels and ramp
to the same; the independent bench holds the declarations to the settings it measures at itself
(`lb::conv` in `tests/libbench.tcl`), not to the file or to `spec.tcl` (gates below).
<!-- end of conditions -->

`make test` prints every check's verdict and time, then the job-seconds per cell (below), the
unmet list (`SHORTFALLS.md`), and as its last line `N passed, N failed`; it fails if any check
fails. `.ci/run` installs what is missing (above) and runs it, with any HOME (the tools get
scratch ones).

## Using Kuplet in a flow

In your own OpenROAD-flow-scripts design on the `sky130hd` platform, four variables of its
`config.mk` bring the library in. `block/config.mk` is the library's own working example.

```
KUPLET       = /path/to/kuplet
KUPLET_CELLS = dcvs_and2_1 dcvs_mux2_1 dcvs_xor2_1
export ADDITIONAL_LEFS += $(foreach c,$(KUPLET_CELLS),$(KUPLET)/views/lef/kuplet__$(c).lef)
export ADDITIONAL_GDS  += $(foreach c,$(KUPLET_CELLS),$(KUPLET)/views/gds/kuplet__$(c).gds)
export ADDITIONAL_LIBS += $(KUPLET)/views/lib/kuplet__tt_025C_1v80.lib
export DONT_USE_CELLS  += kuplet__*
```

`views/lef` and `views/lib` are committed; `views/gds` is not: run `make` in the Kuplet checkout
first (it needs what is listed above). Put no `# comment` at the end of a value line: make keeps
the spaces before it in the value.

<!-- conditions: spec.tcl's corners -->
Use the tt Liberty, `kuplet__tt_025C_1v80.lib`. The platform times hd cells with
`sky130_fd_sc_hd__tt_025C_1v80` and has one RC corner (its `setRC.tcl` and
`rcx_patterns.rules`); `tcl/block.tcl` checks that the block's Liberty is at the same corner. The
library also ships `kuplet__ss_100C_1v60.lib` (100 C, 1.60 V) and `kuplet__ff_n40C_1v95.lib`
(-40 C, 1.95 V, the `ff` section of the combined models; for hold and power). The block's flow
reads neither (`spec.tcl` pairs them with no RC corner). Each is named as hd names its Liberty of
that corner (`sky130_fd_sc_hd__ss_100C_1v60.lib`, `sky130_fd_sc_hd__ff_n40C_1v95.lib`): read the
two together.
<!-- end of conditions -->

Write the cells into your RTL as instances, as `block/kuplet_block.v` does:
`kuplet__dcvs_and2_1 u0 (.A(a), .B(b), .X(x), .Y(y));`, with no module declared (synthesis takes
the cell from the Liberty). `views/verilog/kuplet.v` models every cell for simulation, its delays
from the tt Liberty (each specify path's rise and fall are its timing group's cell_rise and cell_fall
at the middle slew and load; `make test` reads them back with a parser that shares no code with
the writer, `tests/verilog_delays.tcl`).

Why `DONT_USE_CELLS`: a Kuplet cell goes only where a designer puts it. A DCVS cell gives both
polarities from one pull-down tree (X = A&B and Y = !(A&B) from dcvs_and2_1), so it pays for its
area where both outputs are used, which the designer knows and a mapper does not. The scan flop
(sdff_1, not built yet: `SHORTFALLS.md`) is meant for the registers that are to get scan, placed
by instance or by scan insertion. Without the entry, yosys/ABC maps ordinary logic onto a custom
cell it finds in `ADDITIONAL_LIBS`: in the trial behind ../shared/TOOLNOTES.md (trap 6) it mapped
two ordinary inverters onto a probe inverter. So neither yosys/ABC nor the resizer may choose a
Kuplet cell. The block holds to it: `tcl/block.tcl` fails unless its synthesized and final
netlists hold exactly the Kuplet instances written in `block/kuplet_block.v`, each with every
signal pin connected.

## Adding a cell

A cell is a folder `cells/NAME/`, NAME being the cell's name without `kuplet__`. Every folder
holding a `sizing.tsv` is a cell: the Makefile and `make test` (`tests/run.tcl`, which gives it
every per-cell job) find it by that file alone.

1. Copy a cell and name its schematic after the new one:
   ```
   cp -r cells/dcvs_and2_1 cells/NAME
   mv cells/NAME/kuplet__dcvs_and2_1.sch cells/NAME/kuplet__NAME.sch
   ```
2. Draw the devices in `kuplet__NAME.sch`. Each takes W, nf and model from the sizing table, as
   the copied ones do (`W="tcleval([kuplet::wtotal MNA])"`).
3. Edit `cell.tcl`: `name kuplet__NAME` (a `cell.tcl` naming another cell stops the netlist step,
   in one line), `inputs`, `outputs`, `supplies`, `ports` (the schematic's port order), `function`
   (for the Liberty), `verilog` (for the model), `kit` (the hd cell each output is compared with),
   `bound` (no output slower than this times its kit cell: one number, or one per output as
   `{X 1.00 Y 1.25}`), `sites` (optional: an area bound, a figure of the unmet list), `swap` (only
   for a cell whose function changes when two inputs are exchanged, e.g. `swap {A0 A1}`: `make
   test` swaps their labels in a copy, which LVS and the simulation of its extraction must both
   catch, job `NAME/fault/a0-a1-swap`), `paircut` (only for a cell whose keeper's gate tie is a
   fault of the brief, e.g. `paircut MPQ`: `make test` cuts that pfet's gate at the layout's anchor
   `pair_gate_cut` in a copy, which LVS and the simulation of its extraction, on the pair nodes'
   levels, must both catch, job `NAME/fault/pair-gate-cut`), and for the sizing loop `groups` (the device groups, in
   order), `step` (the shrink, um) and `flipmargin` (V, with its reason, as dcvs_and2_1's gives). `bench.tcl` holds the bench's load and input ramp. Rewrite `NOTES.md`.
4. Write `sizing.start.tsv`, one row per device of the schematic (`device type W L nf`, W per
   finger in um, L 0.15), and start `sizing.tsv` from it:
   `cp cells/NAME/sizing.start.tsv cells/NAME/sizing.tsv`.
5. Write `layout.tcl`, the painter plan: every width and finger count from the table, with the
   procedures of `tcl/paint.tcl`. It also sets the anchors `only_contact` and `stack_cut`, where
   `make test` damages a copy (`tests/faults.tcl`), which also swaps its first two inputs
   (`NAME/fault/lvs-swap`). Paint until both sign-offs pass: `make drc lvs CELLS=NAME`
   (`build/NAME/drc.rpt`, `lvs.rpt`). The DRC places the cell beside every other cell of the
   library, on both sides, upright and mirrored, so it builds their layouts too, and adding a cell
   re-runs every other cell's DRC. Tables `tests/cases/NAME_table_*.tsv`, if you add any, are
   painted and signed off by `make test` too.
6. Size it: `make size CELLS=NAME` writes `sizing.tsv` and `reports/NAME.sizing.md`. `sizing.tsv`
   is the only place a width lives: commit it, and to change it edit the start table and run the
   loop again.
7. Put it in the block: a line `KUPLET_CELLS += NAME` in `block/config.mk`, and an instance with
   every output used in `block/kuplet_block.v`. `tcl/block.tcl` fails when a cell is missing from
   either.
8. Build: `make`, then `make sim compare picture CELLS=NAME`. Commit `views/lef/kuplet__NAME.lef`,
   `views/lib/`, `views/verilog/kuplet.v`, `reports/NAME.md` and `reports/NAME.png` with the
   folder.
9. In `SHORTFALLS.md`, delete the cell's part of the brief, row `brief/NAME`
   (`tclsh tcl/brief.tcl parts` lists the parts and their jobs; a release-2 cell's part has an id
   of its own, `brief/release2/lssd-latch` for lssd_1), and add a row for each figure
   `make compare` names as missed (`FAIL <id>: ... -- not met and not in SHORTFALLS.md (row: ...)`:
   the row as the check wants it). Then `make readme` writes the cell's figures into this README.
10. `make test`: its last line must read `N passed, 0 failed`.

## The unmet list

`SHORTFALLS.md` holds every figure not yet met (a check that measures a figure adds its row, and
fails on a miss that is not listed or a listed figure now met; the kit comparison also fails when a
listed row's figure or measured column is not, to the last digit, what it writes from the run's
measurement, and prints the row it expects) and every part of the brief not
yet built and passing: the release-1 cells, the scan register, sequential cells in the block, the
release-2 cells and Monte Carlo target, the chain and energy proofs, the planted faults, and
`make test` within the hour on 2 cores (`brief/ci/hour`: no job judges the run's time yet).
`brief.tcl` names each part and the jobs of `make test` that prove it (for a cell: every sign-off
job of that cell, and the routed block); after every other job, `tcl/brief.tcl check` judges each
part on this run's verdicts (`build/test/results.tsv`): a part whose jobs all ran and passed must
not be listed, any other must be. Its cases on both sides are `brief/plant/listed` (a row added for
dcvs_and2_1, which is built and passing) and `brief/plant/unlisted` (the row of an unbuilt part
taken out): each must fail. No release is cut while the list holds a row.

## What CI costs per cell

<!-- conditions: which gates run once and which on every cell, and the re-simulations' settings -->
A gate that every cell shares (a DRC rule, netgen's tolerance, the LEF and Liberty checks, the
simulation judge, the bench tolerances, the sizing loop's rules, the spec check, the Makefile
graph) gets its just-past and just-inside cases once, on the reference cell dcvs_and2_1 (jobs
`gate/...`, and the shared jobs of `tests/run.tcl`); the Makefile graph test works on a copy of
the repository holding that one cell. The characterizer's own re-simulations (`arccheck`
at a 4x finer step, `leakcheck` with its DC deck) check code every cell shares, so they run on
dcvs_and2_1 only (`gate/arccheck/*`, `gate/leakcheck/*`), and so does the stack cut caught by simulation
(`gate/stack`). Per cell (jobs `CELL/...`), CI keeps the sign-off itself (netlist, layout, both
DRCs, LVS, extraction, LEF equal to the committed one, the GDS view and the views of one layout,
not a kit cell, picture, simulation against the Verilog model, the kit comparison,
characterization and the independent bench, which re-simulates every timing, power, capacitance
and leakage group of the cell's Liberty, at every corner, and the kit report's delays; the
committed report and its rows of the unmet list against the run, with their damaged copies), the gross
damages (a gate contact cut, the series stack cut, two input pins swapped, each caught by LVS, and
every two neighbouring ports exchanged on either side, caught by LVS's port order), its
painter tables and, for a cell with a start table other than dcvs_and2_1, one evaluation of its
committed table by the sizing loop's rules. `make test` prints, at its end, the job-seconds (each
job's wall time, summed) and the CPU seconds per cell, shared and in total, and what 20 cells like
dcvs_and2_1 would take on the cores it ran on.
<!-- end of conditions -->

*Past measurement, 2026-12-17, recorded in commit 1a844b0: make test on a fresh clone pinned to 2 cores (CI's size), its job-seconds and CPU seconds per cell, before and after the gates ran once. make test does not measure it again.*

Measured on a fresh clone pinned to 2 cores (CI's size), 2026-12-17:

| | dcvs_and2_1's jobs | shared jobs | total | wall |
|---|---|---|---|---|
| before (every gate on every cell) | 830 job-s | 646 job-s | 1476 job-s | 765 s |
| now (two runs) | 264-287 job-s (225-259 CPU-s, 24 jobs) | 1026-1039 job-s (1055-1057 CPU-s) | 1290-1326 job-s | 674-686 s |

A new row cell costs about 225-260 CPU-s (its four painter tables are about 32 of them). At 20
cells like dcvs_and2_1: 1056 + 20 x (225 to 259) = 5550 to 6240 CPU-s, at least 46 to 52 minutes
on 2 cores: inside the 60, with little room left for the routed register, the scan-inserted design
and the flops' sequential characterization, which are to be measured as they land.
<!-- end of past measurement -->

*Past measurement, 2026-12-17, recorded in commit b485dbf: make test on fresh clones pinned to 2 cores with two corners and with three, each run alone on one machine. make test does not measure it again.*

The third corner (ff), measured the same day on one machine, each run alone on a fresh clone
pinned to 2 cores (this machine ran about 30 % slower than the one above: the same two-corner
tree took 893 s, not 686):

| | dcvs_and2_1's jobs | shared jobs | total | wall | 20 cells |
|---|---|---|---|---|---|
| tt, ss (before) | 367 job-s (326 CPU-s, 24 jobs) | 1369 job-s (1397 CPU-s, 69 jobs) | 1736 job-s | 893 s | 66.0 min |
| tt, ss, ff | 433 job-s (372 CPU-s, 26 jobs) | 1389 job-s (1436 CPU-s, 82 jobs) | 1822 job-s | 926 s | 73.9 min |

Per cell the corner adds a characterization (43 CPU-s), an independent bench (35), a third
ngspice process in the simulation, the kit comparison and the report re-measure (about 25 in
all); the sparse solver (KLU) in the characterizer and the bench, and the independent bench at
ngspice's default trtol (its figures move by under 1/15 of each tolerance, `tests/libbench.tcl`),
take back about 60. At 20 cells that is over the 60 minutes on this machine (about 57 at the
speed of the first table). Every ngspice session spends 5.3 s loading the combined models, and a
cell now has 15 (5 per corner): merging the kit comparison into the simulation's session and the
report re-measure into the independent bench's would save about 35 CPU-s per cell.
<!-- end of past measurement -->

*Past measurement, 2026-12-17, recorded in commit c201b67: make test on a fresh clone pinned to 2 cores with dcvs_and2_1 and dcvs_mux2_1, CPU seconds per cell and job. make test does not measure it again.*

A three-input cell costs far more than dcvs_and2_1. With dcvs_mux2_1 in the library, a fresh
clone on 2 cores passed 134 checks in 1752 s. The CPU seconds were: dcvs_and2_1 424, dcvs_mux2_1
1605, shared 1417. Most of the mux's cost is benches that walk every input transition (56 per
corner against 12 for two inputs):
- the simulation against the Verilog model, 308;
- the sizing loop's evaluation, 230 (the start table's figures once: a table with the start's
  widths reuses them);
- the independent bench, 153 to 176 per corner;
- characterization, 109 to 117 per corner;
- the swap fault's simulation, 92, at the typical corner only.

So the 20-cell projection of `make test`, which counts cells like dcvs_and2_1, is a lower bound.
Cells with three or four inputs need a cheaper bench before twenty of them fit in the hour.
<!-- end of past measurement -->

*Past measurement, 2026-12-17, recorded in commit 4baaf58: make test on a fresh clone pinned to 2 cores with the three cells, CPU seconds per cell and job. make test does not measure it again.*

With dcvs_xor2_1 as well (issue 19), a fresh clone on 2 cores passed 162 checks in 2687 s
(44.8 min). The CPU seconds were: dcvs_and2_1 478, dcvs_mux2_1 2122, dcvs_xor2_1 792, shared
1911. The xor, a two-input cell of 16 devices, costs:
- characterization, 68 to 85 per corner;
- the independent bench, 97 to 102 per corner;
- the sizing loop's evaluation, 80;
- the simulation, 74;
- the kit comparison and its re-measure, 37 and 33;
- its painter tables, 15 each;
- the pair-gate-cut fault, 11.
<!-- end of past measurement -->

*Past measurement, 2026-12-19, recorded in commit 33bee30: make test on a fresh clone of c55a7f2 pinned to 2 cores, its wall and CPU seconds per cell. make test does not measure it again.*

A fresh clone of c55a7f2 (issue 54) on 2 cores passed 225 checks in 4722 s (78.7 min), 9263
CPU-s: dcvs_and2_1 765, dcvs_mux2_1 3651, dcvs_xor2_1 1293, shared 3554. In that run the mux's
simulation took 644 s and its sizing evaluation 577 s (308 and 230 CPU-s in the run above); the
kit-copy step and its tests, about 165 job-s. Whether the rest is the machine or the gates added
since the run above was not measured.
<!-- end of past measurement -->

With three cells `make test` has gone past the hour on 2 cores; the unmet list holds it as
`brief/ci/hour`, since no job judges the run's time. The next cells need the cheaper
bench named above (one ngspice session per cell and corner for the simulation, the comparison and
the re-measure) before the flop's sequential characterization lands.

## The sizing loop (`make size`)

<!-- conditions: the sizing loop's rules and limits (tcl/size.tcl, cells/CELL/cell.tcl) -->
`tclsh tcl/size.tcl CELL` (`make size CELLS=CELL`) starts from the committed start table
`cells/CELL/sizing.start.tsv` and shrinks the cell greedily, deterministically: passes over the
device groups of `cells/CELL/cell.tcl` (`groups`, in their order), first a finger drop (nf -> nf-1)
on each group, then a shrink by `step` (clamped at nfet 0.36 / pfet 0.42 um); a refused move is
retired for its group, a move that changes nothing is not evaluated; at most 40 evaluations
(`--max N`). Each evaluation, in `build/size/CELL/eval_NN/`, repaints the cell through the layout
step (`KUPLET_SIZING`), runs Magic drc(full) on the cell between two tap cells and the R+C
extraction of `tcl/steps/pex.tcl` in one Magic session (`tcl/steps/size_eval.tcl`), and simulates
tt and ss as two parallel ngspice sessions on the bench of `tcl/sim.tcl`. A move is kept when DRC
is zero, the score (sites, then total gate width sum W x nf) drops, the ss flip margin stays at
least `flipmargin` (0.20 V for dcvs_and2_1, reason in its cell.tcl), both outputs settle within 5 %
of the rails, every arc that meets its bound (1.25 x the kit cell, measured once per run on the same
bench) at the start still meets it and every arc that misses it is no slower than at the start.
It writes `cells/CELL/sizing.tsv` (the start table with only W and nf changed) and
`reports/CELL.sizing.md` (every evaluation, the start and end tables, the time per evaluation).
`--check` reruns it in `build/size/CELL.check/` and fails unless it ends at the committed
`sizing.tsv`; `--eval TABLE` judges one table against the rules, the start table's figures being
the reference (kit and start figures cached in `build/size/CELL.eval/`). The report's last
section gives the mean time of each stage of an evaluation in the run that wrote it. Edit the start
table, not `sizing.tsv`. `make test` reruns the loop (`--check`) on dcvs_and2_1: it must end at the
committed table, and the committed `reports/dcvs_and2_1.sizing.md` must equal the run's report but
for its times. On every other cell it evaluates the committed table once (`--eval`), which
re-measures the committed report's setting (but its limit and stop), its arcs table, the start's row
of its evaluations and its start and end tables, each equal to what that evaluation writes; the
report's other rows of evaluations (the moves tried and refused) are measured again only by a run of
the whole loop (`make size`), which CI does not make on those cells.
<!-- end of conditions -->

*Past measurement, 2026-12-16, recorded in commit bd1aeb9: the four painter tables of `tests/cases` painted, their sites counted, at that commit. make test does not measure it again.*

On dcvs_and2_1 the loop starts from the pre-layout study's sizing (input inverters n 0.52 /
p 0.84, tree 0.65, pair 0.64, output inverters n 0.65 / p 1.00; its sites, ratios and flip margin
are the first row of the report's evaluations, the margin in the figures table above) and keeps
nothing: every arc misses its 1.25x bound,
and each group shrink slows one of them (`reports/dcvs_and2_1.sizing.md` gives the arc and by how
much). `make test` also paints the cell from four tables of `tests/cases` (every device at its
minimum, every device at the hd band, two fingers on each output device, and mixed widths with
fingers on every inverter, X 3, Y 2, A 2, B 3): 15, 15, 17 and 21 sites, each clean in both DRC tools between
taps and in the abutment array and in LVS with W, L and nf compared (`CELL/table/*`).
<!-- end of past measurement -->

## Layout of the repository

<!-- conditions: spec.tcl's corners, named where they live -->
| path | what |
|---|---|
| `cells/NAME/` | one folder per cell: xschem schematic, `sizing.tsv` (the only place a width lives; its devices must be the schematic's; written by `make size` from `sizing.start.tsv`), `layout.tcl` (Magic painter plan), `cell.tcl` (pins, function, kit counterparts, the sizing loop's groups, step and flip margin), `NOTES.md` |
| `spec.tcl` | the one place the corners (tt 25C 1.80 V, ss 100C 1.60 V, ff -40C 1.95 V: model section, temperature, VDD, Liberty name, speed), the sizing loop's corners, the block's RC pairing, clock, IO delays and derates, the limits (max_transition, max_capacitance ceiling per corner) and what the Liberty tables are measured at (`measure`: slew and delay levels, slew derate, process) are written; `tests/spec.tcl` compares every place they end up with it |
| `tcl/kuplet.tcl` | the procedure library every step shares (sizing table, schematic and netlist checks, the kit's parts, paths) |
| `tcl/paint.tcl` | Magic painting procedures on the hd template |
| `tcl/flow.tcl` | the steps: netlist, layout, drc, lvs, pex, lef, gds, views, xor, picture; `install` (the views, from signed-off cells only); `failures` (make's last lines) |
| `brief.tcl`, `tcl/brief.tcl` | every part of the brief with the jobs that prove it; the judge that holds SHORTFALLS.md to it |
| `tcl/gds.tcl` | a GDSII stream read in plain Tcl, as far as a cell's boundary needs (the shapes of one layer in one structure), for the Liberty area check |
| `tcl/lefcheck.tcl` | a LEF as a router sees it: met1 tracks the cell blocks, on-grid pin access points (the lef step's report; `tclsh tcl/lefcheck.tcl LEF MACRO [MAG]` on any LEF) |
| `tcl/steps/` | the Magic / netgen / OpenROAD scripts the steps run (a few lines each); `magic_drc.tcl`, the one Magic DRC procedure they share |
| `tcl/spice.tcl`, `tcl/sim.tcl`, `tcl/compare.tcl` | ngspice benches: post-extraction simulation, comparison with the kit |
| `tcl/reportdiff.tcl`, `tcl/readme.tcl` | a committed generated text against a fresh one, each difference named by section and row; the README's figures and each cell's notes' figures from the reports |
| `tcl/docfigures.tcl` | where a document may state a figure: a block made from the reports, a past measurement with its commit, conditions, a compared row of SHORTFALLS.md |
| `tcl/size.tcl` | the sizing loop (`make size`), its check (`--check`) and one-table evaluation (`--eval TABLE`) |
| `tcl/charz.tcl` | characterization (Liberty, per cell and corner), Verilog model from the Liberty, Liberty checks (the area against the LEF and GDS views among them), OpenSTA check |
| `tcl/block.tcl`, `block/` | the routed block through OpenROAD-flow-scripts and its sign-off |
| `views/` | generated views, written only by `install`: `lef/`, `lib/`, `verilog/` are committed; `gds/` (with each cell's layout stamp) is not |
| `tests/` | test runner (`run.tcl`: the job graph, the reference cell, job-seconds per cell), Makefile-graph test, the kit-name check (`kits.tcl`), planted faults and the limits of every gate (the cells' in `faults.tcl`, whose Magic damage is `steps/layout_damage.tcl` and whose port-order damage is `port_damage.tcl`; the block sign-off's in `block_plants.tcl`), bad-input cases (`tests/cases/`), the spec check (`spec.tcl`), the independent Liberty bench (`libbench.tcl`: re-simulates the Liberty and the kit comparison report (its delays and energies) with its own deck and measurement; `edge` puts one number per tolerance just past and just inside its limit, judged from the check's cached measurements), every pick of a worst, least or greatest value fed both ways (`minmax.tcl`, `xor_minmax.py`), what each Liberty declares it was measured at, damaged in copies (`lib_declared.tcl`), the Liberty's area against the layout, damaged in copies of the views (`lib_area.tcl`), the cell DRC's style, on its doctored log and on copies of the product (`drc_style.tcl`; the copies and their patches: `product_copy.tcl`), the cases from outside benches (`sense_case.tcl`, `flip_case.tcl`, `lib_declared.tcl case`, `portorder_case.tcl`, `notes_case.tcl`, `energy_case.tcl`, `lib_area.tcl case`, `drc_style.tcl case`, `xor_case.tcl` (its copies of kit cells written by `kit_padded.py`) on `tests/fixtures/`), the documents' figures damaged in copies (`docfigures_plants.tcl`) |
| `reports/` | short generated reports (kit comparison, sizing loop and picture per cell), written by `make compare`, `make size`, `make picture`; `make test` compares each with its run and writes none |
| `SHORTFALLS.md` | the one unmet list: figures not yet met, parts of the brief not yet built and passing |
<!-- end of conditions -->

Run folders go to `build/` (never committed).

## How close to its limit each check is shown to fail

<!-- conditions: the checks' limits and the planted cases that fail just past them and pass just inside -->

Every gate of `make test` is run on damaged copies just past its limit, where it must fail, and
just inside, where it must pass (`tests/faults.tcl`, `tests/spec.tcl`, `tests/libbench.tcl`,
`tests/make.tcl`, `tests/inputs.tcl`, `tcl/brief.tcl`, `tests/kits.tcl`, `tests/tree.tcl`,
`tests/lib_area.tcl`, `tests/drc_style.tcl`). A gate every
cell shares is tested once, on dcvs_and2_1 (`gate/...`); the gross damages run on every cell
(`CELL/fault/...`).

The committed reports are checked, not rewritten: `make compare` and `make size` write `reports/`,
`make readme` the figures of this README, but the jobs of `make test` write only under `build/`
(`tcl/compare.tcl CELL measure` measures into `build/CELL/compare/`, `recheck` compares the
committed report and the unmet list's rows with what it measured), and its last job
(`tree/unchanged`) fails if any file git does not ignore was written, added or removed during the
run. `recheck` holds a report to the comparison's own bench, so a fault of that bench shared by
ours and the kit's (every energy halved, every ratio as before) would pass it; every delay and
energy figure of each report is therefore also re-measured by `tests/libbench.tcl report`, which
shares no code with `tcl/compare.tcl` and `tcl/sim.tcl` and builds its bench from the report's own
words (ramps, load, the vectors in order, the energy's window and source).

| gate | limit | just past: fails | just inside: passes | job |
|---|---|---|---|---|
| cell DRC, Magic drc(full) and the KLayout deck | li.3 0.17 um | li1 0.165 from an li1 edge | 0.170 | `gate/drc-li` |
| | poly.1a 0.15 um | poly 0.145 wide | 0.150 | `gate/drc-poly` |
| | met1.4 0.03 um | met1 enclosing an mcon by 0.025 | 0.030 | `gate/drc-mcon` |
| the cell DRC's style (`flow::drc_verdict` on the step's own Magic log, doctored; `tclsh tcl/flow.tcl drc` of copies of the product) | the style Magic reports is drc(full); the cell alone reports at least one box of each of nwell.4, LU.2, LU.3; the tapped cell and the array 0 tiles | each tap rule of the cell alone at 0 boxes, naming it alone; each assembly's style read as drc(fast), the others drc(full); each style or count line removed; the tapped cell or the array at 1 tile, the other at 0; the array row removed; an empty log; a copy whose Magic DRC asks for drc(fast), naming the style, and the sizing loop's evaluation in it (`tcl/size.tcl --eval`); a copy whose library style is drc(fast) throughout, naming the tap rules | the log as run (nwell.4 at its 1 box); the copy as made; the product's own sizing evaluations (`CELL/size/eval`, `gate/size-loop`) | `gate/drc-style` |
| the DRC style case from outside (`tests/drc_style.tcl case` on `tests/fixtures/c-drc-full/README.md`) | each cell alone, in the step's own run, reports the case's nwell.4, LU.3, LU.2 boxes and total in drc(full); the tapped cell and the array 0; the report quotes them; the kit deck reports nothing on the GDS view alone | the copy asking Magic for drc(fast): each cell's step fails, and its cell alone gives the case's drc(fast) column (nothing) instead of its counts; no case file | the product as built | `case/drc-full`, `case/drc-full/nocase` |
| views only from a signed-off layout (`flow.tcl gds`, `install`) | DRC and LVS stamps carrying the built layout's id | no stamps; a DRC stamp of a layout one character of id off; no LVS stamp | both stamps of this layout | `inputs` |
| | make: nothing installed before sign-off | a layout.tcl painting one li1 strip 0.10 um from another (DRC), a schematic label moved from A to B (LVS): make fails naming the cell and the step, every view byte for byte as before; make interrupted during characterization: every view as before, of one layout | the library built from source, its views of the layout built | `make/graph` |
| | a cell's name is its folder's | cell.tcl naming another cell: make stops at the netlist, one line | as committed | `make/graph` |
| | the committed views record one layout, the one built | (the two cases above) | LEF, GDS stamp, the Liberty of every corner | `CELL/views` |
| block DRC, both tools (`tests/block_plants.tcl drc`: a copy of the merged GDS through the sign-off's DRCs) | met1.1 0.14 um; Magic's style drc(full) | met1 strip 0.135 wide: each tool reports it; the block's Magic DRC step of a copy of the product asking for drc(fast): its reader refuses the style | 0.140: both zero | `block/plant/drc` |
| cell LVS (W, L, nf compared) | netgen's 1 % | MNA, MPA painted wider, MPX narrower, by the first 5 nm step past 1 % of W (MNA +10 nm 1.9 %, MPA +10 nm 1.2 %, MPX -15 nm 1.5 %) | by the last step inside (+5 nm 0.96 %, 0.6 %; -5 nm 0.5 %); painted from the table | `gate/lvs-wider` |
| | pins | the labels of the first two inputs of cell.tcl swapped (A and B of dcvs_and2_1) | as drawn | `CELL/fault/lvs-swap` |
| | port order of the two `.subckt` lines (netgen pairs pins by name and matches each of these) | every port exchanged with the next one on the line, in a copy of the schematic netlist and, by their port indices, in a copy of the layout: fails naming the two positions; the schematic's line with its last port dropped; unreadable: the schematic's line removed, its first port listed twice, the extraction's line removed | as built; the schematic's line continued on a `+` line in its order | `CELL/fault/lvs-portorder` |
| | the port order case from outside (`tests/portorder_case.tcl` on `tests/fixtures/c-lvs-portorder/README.md`: `.subckt kuplet__dcvs_mux2_1 A1 A0 S ...`, run as `tclsh tcl/flow.tcl lvs CELL` on copies) | the case's line in dcvs_mux2_1's netlist; on every cell the ports at the same two positions exchanged in the schematic netlist, and in the layout: the step fails naming the port order; no case file | every cell's copy as built | `case/lvs-portorder`, `case/lvs-portorder/nocase` |
| | pins whose exchange changes the function (cell.tcl `swap {P Q}`): LVS, and simulation after extraction against the truth table | P and Q labels swapped (A0/A1 of dcvs_mux2_1): LVS fails and the swapped copy's simulation (at the typical corner: a swapped pin shows at every corner) mismatches the truth table | as drawn: LVS passes | `CELL/fault/p-q-swap` (`dcvs_mux2_1/fault/a0-a1-swap`) |
| | a keeper's gate tie (cell.tcl `paircut P`): LVS, and simulation after extraction on the pair nodes' levels | P's gate poly cut in a copy (MPQ of dcvs_xor2_1), left floating: LVS fails and the copy's simulation at the typical corner finds a pair node a threshold short of its rail (1.33 V of 1.80), not only the missing keeper | as drawn: LVS passes | `CELL/fault/pair-gate-cut` (`dcvs_xor2_1/fault/pair-gate-cut`) |
| | fingers (nf), the finger check | MNX painted in nf=2 fingers of W against a schematic with nf=1 and 2W (the kit setup alone passes it) | the same table on both sides | `gate/lvs-nf` |
| | | hand-made netlists: two fingers of 0.42 against one device of 0.84 (nf=1), one of 0.84 against nf=2 | the same finger counts | `gate/lvs-fingers` |
| schematic netlist against the table | W = table W x nf, nf, m = 1 | MNA W 5 nm wider, nf 2, m 2; MNX W per finger against an nf=2 table | the built netlist; the nf=2 table's netlist | `inputs` |
| LEF pin access (`lef CELL check`) | a clean on-grid access point per signal pin | only access point with met1 0.135 from both landings (OBS or another pin), an mcon 0.185 away, li1 5 nm short of the mcon | 0.140, 0.190, li1 exactly the mcon | `gate/lefaccess` |
| LEF met1 tracks blocked (reported, no bound) | the blocking rule | met1 0.135 from a track's wire blocks 0.40 + 2 x 0.0371 um of it | 0.140 blocks nothing | `gate/leftracks` |
| block LVS (`tests/block_plants.tcl lvs`: a copy of the powered netlist through the sign-off's LVS) | | one input moved to another net: netgen's final result a mismatch | the routed netlist | `block/plant/lvs`, `block/signoff` |
| LEF equals the regenerated one | equal | pin A moved 5 nm either way | unmoved | `gate/lefpin` |
| the Liberty's area against the layout (`tclsh tcl/charz.tcl area` on every corner's committed Liberty: each cell's area the SIZE product of its LEF view, read by `lefcheck::read_lef`, and the areaid.standardc (81/4) box of its GDS view, read by `tcl/gds.tcl`, which must agree to the nm; every cell of the library and no other) | half a unit of the writer's last digit (0.00005 um2) | in copies of the views, on dcvs_and2_1 in the tt file: its area 1.2 x the limit over and under, x4, x0.1; its LEF SIZE 1 nm wider with the Liberty's area its new product; its GDS box 1 nm wider: each fails by it alone, naming it; its area removed, given twice, not a number; its cell group renamed; the Liberty cut in half, missing; its LEF missing; its GDS without the 81/4 shape, cut in half, missing | 0.8 x the limit either side; the views as committed | `views/lib/CORNER/area`, `gate/lib-area` |
| the area case from outside (`tests/lib_area.tcl case` on `tests/fixtures/c-lib-area/README.md`: each cell's LEF SIZE, GDS boundary, sites and area) | the committed LEF SIZE, every corner's Liberty area and the GDS box as the check reads it are the case's | each case cell's area x4 in every corner's Liberty: every corner fails naming it alone; its area one site over in one corner's Liberty (each corner in turn): that corner fails naming it alone; no case file | the other corners of each one-site copy; the views as committed | `case/lib-area`, `case/lib-area/nocase` |
| committed Liberty vs fresh | 1 % (or 0.5 ps) | the largest delay, transition, power, capacitance, leakage figure +-1.5 % | +0.5 % | `gate/libfig` |
| max_capacitance vs max_transition and the last load of the tables | the tables | x1.01 | the committed file | `gate/libcap` |
| Verilog model equals the one made from the Liberty (`charz.tcl verilogcheck`: no hand edit; the writer checked against itself) | equal | one specify delay moved by its last digit (10 fs) | as committed | `gate/verilog` |
| Verilog model's delays against the Liberty, read apart from their writer (`tests/verilog_delays.tcl`: its own specify parser, the tests' Liberty reader `tests/libread.tcl`): each path `[if (C)] (I +=> O) = (R, F)` is the one timing group of O with related_pin I, its sense and a `when` of C's truth table; R its cell_rise, F its cell_fall at the middle slew and load, which the header must name; every group has its path | equal numbers (the model's `timescale against the Liberty's time_unit) | every path's rise and fall exchanged (../shared/cases/c-verilog-swap: every path differs); one path's exchanged; its rise +10 fs, its fall -10 fs; one path read at index_1[3] and at index_2[3]; a conditional path's `if` exchanged with its twin's: each fails naming the paths damaged and no other; a path removed, a path garbled, the header's point moved, no model, no Liberty | as committed; a value re-printed with one more digit | `verilog/delays`, `gate/verilog-delays` |
| simulation after extraction vs the Verilog truth table | equal | the model with X = A \| B | the model as committed | `gate/verilog`, `CELL/sim` |
| leakage, own DC deck | 2 % | 3 % | 1 % | `gate/libleak` |
| arc re-simulation | 5 % | +-6 % | +-4 % | `gate/arc` |
| OpenSTA limits | max_capacitance | loads at 1.02 x | at it | `sta` |
| OpenSTA input internal power | 5 % | +-6 % | +-4 % | `gate/stapower` |
| delay bound (1.25 x the kit), swing (5 % of the rails), ss flip (node below VM) | each limit | a measured figure 1 % past | 1 % inside | `gate/judge` |
| sizing loop, ss flip margin rule (`size.tcl --eval`) | cell.tcl flipmargin (200 mV) | tree at minimum under a pair 2.8x wider (-545 mV); under a pair of 0.54 (180 mV) | under a pair of 0.52 (219 mV) | `gate/size-margin` |
| sizing loop, delay and swing rules (`size::judge`, on the start table's own figures) | no slower than the start (an arc that missed its bound); within the bound (one that met it); 5 % of the rails | an arc 1 % slower than the start; 1 % over the bound it met (kit made slower so it meets); a high and a low level 1 % past the band | 1 % faster; 1 % under; 1 % inside | `gate/size-rules` |
| sizing loop reproduces the committed table (`size.tcl --check`) | byte for byte | the committed table with MNX 5 nm narrower | the start table against itself | `size/plant/*`, `gate/size-loop` |
| the shortfall list | listed iff missed | a missed figure unlisted, a met one listed | the others | `gate/shortfall` |
| committed kit comparison report and its rows of the unmet list, against this run's (`compare.tcl CELL recheck`, after `measure`; it judges copies without simulating). A row per timing group: an input that moves an output both ways (the xor's inputs, the mux's S) is a row per sense with its side-input states, each bounded and listed on its own (`bench::arcs` in `tcl/sim.tcl`, which the sizing loop's rules share) | equal, line for line (`tcl/reportdiff.tcl` names each differing row); a listed row's figure and measured columns as the run writes them | a copy of `reports/CELL.md` with our delay of its first delay row moved by 0.1 ps (its last digit), or 100 ps lower with its ratio made to agree (the rows of ../shared/cases/c-stale-report on dcvs_and2_1 and dcvs_xor2_1), or with that row removed; on a cell with an input of two senses, an arc's two sense rows merged into one of the worst of both, and one sense's row given the worst of both; no report; `SHORTFALLS.md` with that figure's measured delay moved by 0.1 ps or 100 ps: each fails naming the row | the files as committed | `CELL/compare/report`, `CELL/fault/report` |
| the per-sense case from an outside bench (`tests/sense_case.tcl` on `tests/fixtures/c-xor-per-sense/README.md`: dcvs_xor2_1 A -> X falling, each sense against xor2_1 at tt and ss): each of its rows is a row of the committed report with its own timing group, ours and the kit's within the case's 3 %, its ratio, its bound verdict and its own row of the unmet list; the report's worst ratio at least the case's 2.97x | 3 %; the least worst ratio 2.97x | ours 1 % past the tolerance; its ratio one unit of the last digit up; the report's worst ratio 1 % under 2.97x; the B=1 row given the worst of both senses (the report as it was); the two senses merged into one row; the group garbled; the unmet list without the row; no report; no case file | the files as committed; ours 1 % inside; the worst ratio 1 % over | `case/xor-per-sense`, `case/xor-per-sense/nocase` |
| every worst, least or greatest value, picked the right way round without simulation (`tests/minmax.tcl`): `kuplet::least` and `kuplet::greatest`, and each procedure that picks with them: the simulation step's flip margin of a corner (`bench::least_flip`) and worst VOH/VOL margin (`bench::least_swing`), a timing group's delay over its contexts (`bench::arcs`, the kit comparison's and the sizing loop's too), the sizing loop's worst flip margin, swing and delay ratio and the flip margin, swing and arc a refusal names, max_capacitance written to Liberty (`charz::maxcap`), the limits check's closest row and shortest load axis, the leakage check's worst deviation, the kit report's worst miss (`compare::worst`), the README's worst ratio per output; the independent bench's own picks (it shares none): its greatest, a delay or transition over its contexts, the twin ratio nearest the rule, the worst entry of each kind, the least and greatest an energy ratio of the kit report may take; `tests/xor_minmax.py`: `xor_vs_kit.py`'s copy measure (largest share), best placement of a kit cell (orientation and offset: the smallest) and nearest kit cell first | the least or the greatest, the same row for unequal rows in both orders (the helpers' rows, the bench's and the copy measure's hold a value one part in a million from the one to pick) | each pick reversed in a copy of its procedure (its comparison, or least for greatest); each without its procedure | the library as sourced | `gate/minmax`, `gate/minmax-xor` |
| the flip margin case from an outside DC deck (`tests/flip_case.tcl` on `tests/fixtures/c-minmax/README.md`: dcvs_and2_1 per input vector at ss and tt, least 443.1 mV at ss, inputs 11): every case vector's margin printed by this run's simulation step within 10 mV, the corner's reported flip margin within 10 mV of the case's least and at its vector; every cell's reported flip margin at every corner the least of the vectors it printed | 10 mV; the least vector | a copy of dcvs_and2_1's `sim.txt` with ss reporting its greatest vector (the fault the case was found with); its least vector and report 1 % past 10 mV above and below the case's least; its ss report line removed; the row of inputs 11 removed; no `sim.txt`; no case file | this run's texts; 1 % inside, above and below | `case/minmax`, `case/minmax/nocase` |
| committed sizing report, against the run's (`size.tcl --check` on dcvs_and2_1: every line but the times; `--eval` of the committed table on the other cells: the setting but its limit and stop, the arcs, the start's row, the start and end tables) | equal | (on dcvs_mux2_1, from its evaluation) the start's flip margin moved by 1 mV, the first arc's start delay by 0.1 ps: fails naming the row; no report | as committed | `gate/size-report`, `CELL/size/eval`, `gate/size-loop` |
| the README's figures (`tcl/readme.tcl check`), against the committed reports and this run's LEF and XOR reports | equal | dcvs_and2_1's devices per site moved by 0.01, its met1 tracks blocked by 0.1 %: fails naming the row; its row removed; the block's end marker removed | as committed | `gate/readme`, `readme` |
| a cell's notes' figures (`tcl/readme.tcl notes`), against its committed reports | equal | every number of dcvs_and2_1's block, one at a time, up by its last digit (each corner's row and column, the area, missed and sizing lines): fails naming it; the block's end removed; the block twice; no notes | as committed | `gate/notes`, `notes` |
| where a document's figures stand (`tcl/docfigures.tcl`) | a block made from the reports, a past measurement, conditions, a compared row | `2.89x` under the title of each document, the others as committed: fails naming that document and line; one figure of each unit (32: `2.89x`, `245.8 ps`, `1.75 fF`, `40.71 fJ`, `503 mV`, `45 %`, `6.81 um`, `15 sites`, `1.07 per site`, `7 evaluations`, `25 C`, `39 of 49` ...); a past measurement one day after its commit, not a date, of a commit not in the history or one that did not change the notes (1a844b0), saying what in two words, without its closing sentence or date; a figure after the heading or end marker that ends it; conditions not ended, not begun, without why, inside a past measurement; a figures block readme.tcl does not write there (README's in the notes); a brief row with a figure brief.tcl does not give; an area row of a cell not in the library; a figure in SHORTFALLS.md's prose; a document left out, unreadable, or one that is not a document | the number without its unit or inside a name (`2.89`, `track 0.51`, `sky130A`, `met1.4`, `tt_025C_1v80`, `39 or 49`); a past measurement on its commit's date, with the full hash, saying what in three words; a figure before its end marker; in conditions; inside the notes' own block; as committed | `gate/docfigures`, `docfigures` |
| the notes case from outside (`tests/notes_case.tcl` on `tests/fixtures/c-notes-figures/README.md`: the xor's notes' table of 1.65x / 2.07x at tt and 1.85x / 2.35x at ss against an outside bench's 2.86x / 2.94x and 2.97x / 3.06x, within 4 %) | the lint and the notes check | the case's table typed back under its section: the lint fails naming the line and `1.65x`; the case's figures in the notes' block, per corner: the notes check fails naming that row; the case's figures 23 to 42 % off the outside bench | the same table marked as a past measurement of the commit that recorded it (found by `git log -S`); the notes as committed, their block within 1.0 to 3.6 % of the outside bench | `case/notes-figures`, `case/notes-figures/nocase` |
| checks write only under `build/` (`tests/tree.tcl`) | every file git does not ignore as at the run's start | the start's snapshot with one file's hash altered (as if rewritten); without one file (as if added) | the snapshot as taken | `tree/plant/changed`, `tree/plant/added`, `tree/unchanged` |
| the unmet list holds the brief | listed iff not built and passing | a row for dcvs_and2_1 (built and passing); no row for an unbuilt part | the committed list | `brief/plant/*`, `brief/check` |
| kits named | every kit a file names is under PDK_ROOT (a wrong one is `nokit`) | a copy of tests/inputs.tcl whose wrong-kit case names a kit made up from one under PDK_ROOT | the files as committed | `kits/plant`, `kits` |
| spec.tcl against every place | equal | ss Liberty at 25 C, clock period 10.5 ns, max_capacitance 1 % over its ceiling, an ss characterization deck at .temp 101 | at the ceiling; the deck at .temp 100 | `spec/plant/*` |
| what each Liberty declares its tables were measured at (`tests/lib_declared.tcl`): `slew_lower/upper_threshold_pct_rise/fall`, `input/output_threshold_pct_rise/fall`, `slew_derate_from_library`, every operating_conditions' `process`, `nom_process`, wherever each stands (a pin group too), held by `tests/spec.tcl` to `spec.tcl` `measure` (what `tcl/charz.tcl` measures at) and by the independent bench to its own settings (`lb::conv`), never to the file under check; the header's sentence of them (`tests/spec.tcl`); a characterization deck's delay and transition levels and its input ramp (`tests/spec.tcl` decks) | equal, to 1e-9 of the value | in a copy of the tt Liberty, each declaration 2 points past a threshold either side (18 % and 22 % for 20 %, 48 % and 52 % for 50 %) or 10 % past the derate and the process (0.9, 1.1), and 1e-8 of itself either side: both checks fail by it alone, naming it; each one removed; one garbled; a pin group declaring 52 %; the header saying 10-90 %; the ss file's output threshold at 52 % beside tt and ff as committed; the ss characterization deck's delay levels at 52 % and 48 % of VDD, transition levels at 18, 22, 82 and 78 %, its ramp of a derate 1.1 and 0.9, a delay level 1e-8 of itself either side, its transition measure or its ramp line removed; in copies of `spec.tcl`, `measure` itself as `tests/spec.tcl` and `charz::measure` read it (0 < low < high < 100, 0 < delay < 100, derate and process > 0): slew levels equal, reversed, at 0 or 100 %, one level, garbled, the delay level at 0 or 100 %, the derate or process 0, `slew_pct` removed: both refuse | the committed files; each of those limits 0.001 inside; 1e-10 of the value over; the value written without decimals; a pin group at the measured value; the deck as written, a level 1e-10 over | `gate/lib-declared`, `gate/lib-declared-decks`, `spec/sources`, `spec/build`, `CELL/libbench/CORNER` |
| the thresholds case from outside (`tests/lib_declared.tcl case` on `tests/fixtures/c-lib-thresholds/README.md`: slew thresholds declared 10 % and 90 % over tables of 20-80 % times) | both checks fail on every corner, naming each attribute, its declared value and the one measured at | the case's four lines in a copy of every committed Liberty; no case file | the committed files | `case/lib-thresholds`, `case/lib-thresholds/nocase` |
| the corners are read from spec.tcl alone (`tests/spec.tcl` names) | make plans every corner of spec.tcl, and of a copy with a corner added (sf); no code line lists corners | a copy of the Makefile with `CORNERS := tt ss ff` written in (the added corner is not characterized); a copy of tcl/compare.tcl with `set corners {tt ss ff}` | the Makefile and the tools as committed | `spec/plant/makecorners`, `spec/plant/cornerlist`, `spec/sources` |
| independent Liberty bench | per entry type, `tests/libbench.tcl` | x2, rise/fall swapped, index_1/index_2 swapped, values transposed, wrong unateness, & and \| exchanged in a function, ss taken from tt, ff taken from tt | the committed files | `libbench/plant/*` |
| | the kit comparison's delays re-measured (`report`), replaying the input vectors in the order the report lists them, each row at the worst of its timing group's contexts; the rows must be the groups this bench finds from the simulated edges, one each (an input that moves an output both ways: a row per sense with that sense's side-input states) | our delay of the first row doubled; our rise and fall delays of the first arc exchanged; on every cell with an input of two senses, an arc's two sense rows merged into one of the worst of both, and one sense's row given the worst of both | the committed reports | `libbench/plant/report-factor2`, `libbench/plant/report-risefall`, `CELL/libbench/plant/report-sensemerge`, `CELL/libbench/plant/report-senseworst`, `CELL/libbench/report` |
| | the kit comparison's energy tables re-measured in the same transient (`report`): ours and each kit cell's energy per transition (VDD x the charge from the cell's own VPWR source, VPB on it, over the period after the edge), the kit sum and the mean row within 2 % + 0.1 fJ at the value as written; the ratio within what ours and the kit sum allow (`-` only where the kit sum is zero within its limit); every transition of the sequence one row, naming the inputs it changes. Judged from the measurements the report job leaves (`--reuse`: only on the same deck, netlists and measurement code) | on every cell, every energy halved, ours and the kit cells', the ratios kept; per corner and term (ours, each kit cell, kit sum, ratio; the mean row's ours, kit sum, ratio) the figure nearest its limit at 1.05 x past it, either side, fails by it alone; the tt table's heading removed, its first row removed, a bounded ratio given as `-` | 0.95 x, either side; the committed reports | `CELL/libbench/plant/report-energyhalf`, `CELL/libbench/report-edge`, `CELL/libbench/report` |
| the energy case from outside (`tests/energy_case.tcl` on `tests/fixtures/c-energy/README.md`: dcvs_and2_1's and dcvs_xor2_1's energy of four transitions each at tt, within 2 % + 0.1 fJ) | the committed reports and the re-measure, each within the case's tolerance of the outside figures; the case's bench (ramps, load, vectors, window, corner) the reports' and spec.tcl's | each case cell's report with every energy halved, the ratios kept: the re-measure fails naming an energy; the case's first figure 1.05 x its limit from the report's, either side; every case figure halved against the re-measure; no case file | 0.95 x, either side; the reports as committed | `case/energy`, `case/energy/nocase` |
| | every side-input assignment under which an output follows an input is covered by a timing group of its sense whose `when` holds there (static, no simulation) | a non-unate input's negative_unate group dropped; its two groups' `when`s exchanged (S of dcvs_mux2_1, the first cell with a non-unate input) | the committed files | `libbench/plant/dropsense`, `libbench/plant/whenswap` |
| | its tolerance per entry type (delay, transition 2 % + 1 ps; power 2 % + 0.1 fJ; input energy 5 % + 0.05 fJ; capacitance 1 % + 0.005 fF; leakage 2 %); every ss delay slower than tt's, every ff delay faster | one value at 1.05 x its tolerance from the simulation, either side; an ss or ff value equal to its tt twin | 0.95 x, either side; x 1.001 of the twin (ss), x 0.999 (ff) | `gate/libbench-edge/*` |
| not a kit cell (`flow.tcl xor`, `scripts/xor_vs_kit.py`; its cases by `tests/xor_plants.py`) | a copy differs from a kit cell by under 0.20 of the union area (XOR / OR) on diff, poly and li1, in the kit cell's window (the part of the cell inside its boundary and rails) in its best placement: every kit cell that fits, at every site (0.46 um) and row (2.72 um) offset and in the 4 row orientations, and off that grid wherever one of its diff, poly or li1 shapes is one of the cell's | and2_1 patched to differ by 0.98 x on all three (0.1960, 0.1956, 0.1958): a copy; its largest diff, poly, li1 shape moved 5 nm (0.0046, 0.0201, 0.0059): a copy; every diff, poly and li1 shape grown 5 nm a side, so that no shape is the kit's (0.0604): a copy; each also in a cell one site wider (the empty site at the right, at the left), four sites wider mirrored (FN), in the upper row of two flipped (FS), one site wider half a site in (off the grid), beside inv_1's shapes: a copy, at the measure of its own boundary (the grown one off the grid: not found, the limit stated above) | 1.02 x on diff, poly or li1 in turn, the other two at 0.98 x (0.2043, 0.2046, 0.2042): not a copy, in its own boundary and in each of those cells at the same measure (beside inv_1: a copy of inv_1 only) | `xor/plant/under`, `xor/plant/moved`, `xor/plant/grown`, `xor/plant/over` |
| | equal | and2_1 as it is: a copy of itself, at 0, in its own boundary and in each of those cells | every cell as built: not a copy (its nearest kit cell, where, and how much differs: the README's second figures table) | `xor/control`, `CELL/xor` |
| the kit-copy case from outside (`tests/xor_case.tcl` on `tests/fixtures/c-xor-padded/README.md`: mux2_1, xor2_1 and and2_1 copied into a cell one site wider, by `tests/kit_padded.py` as the case builds them, run through `xor_vs_kit.py` on a GDS file as the XOR step runs it) | each copy a copy of its kit cell, nearest at 0.0000 on diff, poly, li1 and met1, where the copy put it | the product before this case (kit cells of the cell's width only): each of the six padded copies not a copy, failing the case; no case file | each copy with the empty site at the right and at the left, and as it is: a copy of its kit cell at 0; the library's three cells: not a copy | `case/xor-padded`, `case/xor-padded/nocase` |
<!-- end of conditions -->
