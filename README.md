# Kuplet

An open library of differential cascode voltage switch (DCVS) standard cells for SKY130
(sky130A), built around a mux-D scan flip-flop, for shuttle teams who want scan on every
register but are short of area. Cells abut `sky130_fd_sc_hd` (2.72 um rows on the 0.46 um
`unithd` site) and route in OpenROAD beside it.

## Set-up and use (a fresh machine with the tools listed in DEVELOPERS.md)

```
make          # build the library: every cell from source, then LEF, Liberty and Verilog views
make test     # rebuild and sign off everything, route the block, plant faults (what CI runs)
```

`make test` prints every check's verdict and time, then the shortfall list (`SHORTFALLS.md`),
and fails if any check fails. `.ci/run` calls it. It needs `PDK_ROOT` (with `sky130A`),
`FLOW_HOME` (OpenROAD-flow-scripts) and `PYTHON_EXE` (a Python with the `klayout` module);
without the kit it says `nokit` and fails.

## Layout of the repository

| path | what |
|---|---|
| `cells/NAME/` | one folder per cell: xschem schematic, `sizing.tsv` (the only place a width lives), `layout.tcl` (Magic painter plan), `cell.tcl` (pins, function, kit counterparts), `NOTES.md` |
| `tcl/kuplet.tcl` | the procedure library every step shares (sizing table, kit check, paths) |
| `tcl/paint.tcl` | Magic painting procedures on the hd template |
| `tcl/flow.tcl` | the steps: netlist, layout, drc, lvs, pex, lef |
| `tcl/steps/` | the Magic / netgen scripts the steps run (a few lines each) |
| `tcl/spice.tcl`, `tcl/sim.tcl`, `tcl/compare.tcl` | ngspice benches: post-extraction simulation, comparison with the kit |
| `tcl/charz.tcl` | characterization (Liberty), Verilog model from the Liberty, OpenSTA check |
| `tcl/block.tcl`, `block/` | the routed block through OpenROAD-flow-scripts and its sign-off |
| `views/` | generated views: `lef/`, `lib/`, `verilog/` are committed; `gds/` is not |
| `tests/` | test runner, planted faults, bad-input cases (`tests/cases/`) |
| `reports/` | short generated reports (kit comparison per cell) |
| `SHORTFALLS.md` | the one list of figures not yet met |

Make targets are the steps a library designer knows: `netlist layout drc lvs pex sim lef lib
verilog compare xor block test` (`CELLS=dcvs_and2_1` restricts a step to some cells). Run
folders go to `build/` (never committed).
