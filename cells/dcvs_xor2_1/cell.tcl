# cell.tcl -- what the library knows about kuplet__dcvs_xor2_1 besides its schematic and layout.
# Read by kuplet::cellinfo; every step takes pins, functions and bounds from here.
set cellspec [dict create \
    name      kuplet__dcvs_xor2_1 \
    inputs    {A B} \
    outputs   {X Y} \
    supplies  {VGND VNB VPB VPWR} \
    ports     {A B VGND VNB VPB VPWR X Y} \
    function  {X {(A&!B)|(!A&B)} Y {!((A&!B)|(!A&B))}} \
    verilog   {X {A ^ B} Y {~(A ^ B)}} \
    kit       {X sky130_fd_sc_hd__xor2_1 Y sky130_fd_sc_hd__xnor2_1} \
    bound     {X 1.25 Y 1.25} \
    sites     14 \
    paircut   MPQ \
    groups    {inv {MNA MPA} invT {MNAT MPAT} invB {MNB MPB} pass {MNQ0 MNQ1 MNR0 MNR1} pair {MPQ MPR} outX {MNX MPX} outY {MNY MPY}} \
    step      0.05 \
    flipmargin 0.20 \
]
# Bounds (issue 19): X no slower than 1.25 x xor2_1, Y no slower than 1.25 x xnor2_1, every arc,
# both edges, every corner of the kit comparison; the area at most the kit pair's, xor2_1 +
# xnor2_1 = 14 sites. A and B are interchangeable in the function, so no 'swap' fault: exchanging
# their labels is the lvs-swap every cell gets (LVS catches it: A drives inverters whose outputs
# are the pass devices' diffusions, B drives the pass devices' gates).
# 'paircut' names the keeper whose gate tie tests/faults.tcl cuts in a copy (the brief's planted
# fault for this cell, anchor pair_gate_cut in layout.tcl): LVS and the simulation of the copy,
# on the pair nodes' levels, must both catch it.
# The sizing loop (tcl/size.tcl, make size) moves the devices of each group together, in the
# order above, and keeps a move only if, besides the delay and swing rules, the ss flip margin
# stays at least 'flipmargin' volts: the same 0.20 V as dcvs_and2_1 and dcvs_mux2_1, for the same
# reason (the fs skew of the combined models costs the ratio fight of a pass device against the
# hvt keeper about 170 mV that the tt/ss/ff corners do not show); the start table has 503 mV at ss.
