# cell.tcl -- what the library knows about kuplet__dcvs_and2_1 besides its schematic and layout.
# Read by kuplet::cellinfo; every step takes pins, functions and bounds from here.
set cellspec [dict create \
    name      kuplet__dcvs_and2_1 \
    inputs    {A B} \
    outputs   {X Y} \
    supplies  {VGND VNB VPB VPWR} \
    ports     {A B VGND VNB VPB VPWR X Y} \
    function  {X {A&B} Y {!(A&B)}} \
    verilog   {X {A & B} Y {~(A & B)}} \
    kit       {X sky130_fd_sc_hd__and2_1 Y sky130_fd_sc_hd__nand2_1} \
    bound     1.25 \
    groups    {inv {MNA MPA MNB MPB} tree {MN1 MN2 MN3 MN4} pair {MP1 MP2} outX {MNX MPX} outY {MNY MPY}} \
    step      0.05 \
    flipmargin 0.20 \
]
# The sizing loop (tcl/size.tcl, make size) moves the devices of each group together, in the
# order above (finger drops, then shrinks by 'step' um), and keeps a move only if, besides the
# delay and swing rules, the ss flip margin stays at least 'flipmargin' volts.
# Why 0.20 V and not less: the library's corners (tt, ss, ff in spec.tcl) move nfet and pfet
# together, but the flip is a ratio fight of the pull-down against the keeper pfet, worst when
# the pfet is strong and the nfet weak. On the start table the fs section of the combined models
# (same 100 C, 1.60 V; VM rises from 0.729 to 0.855 V) leaves 279 mV where ss leaves 446 mV:
# the skew costs about 170 mV. A table at 0.20 V at ss keeps about 30 mV at fs (roughly one
# sigma of local Vt mismatch of a minimum device); at 0.05 V it would be about -120 mV there,
# below the library's own flip check (> 0). One table's figures: re-measure with wide pfets.
