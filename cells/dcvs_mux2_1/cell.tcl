# cell.tcl -- what the library knows about kuplet__dcvs_mux2_1 besides its schematic and layout.
# Read by kuplet::cellinfo; every step takes pins, functions and bounds from here.
set cellspec [dict create \
    name      kuplet__dcvs_mux2_1 \
    inputs    {A0 A1 S} \
    outputs   {X Y} \
    supplies  {VGND VNB VPB VPWR} \
    ports     {A0 A1 S VGND VNB VPB VPWR X Y} \
    function  {X {(A0&!S)|(A1&S)} Y {!((A0&!S)|(A1&S))}} \
    verilog   {X {S ? A1 : A0} Y {~(S ? A1 : A0)}} \
    kit       {X sky130_fd_sc_hd__mux2_1 Y sky130_fd_sc_hd__mux2i_1} \
    bound     {X 1.00 Y 1.25} \
    sites     17 \
    swap      {A0 A1} \
    groups    {inv {MNS MPS MN0 MP0 MN1 MP1} invT {MN0T MP0T MN1T MP1T} pass {MNQ0 MNQ1 MNR0 MNR1} pair {MPQ MPR} outX {MNX MPX} outY {MNY MPY}} \
    step      0.05 \
    flipmargin 0.20 \
]
# Bounds (issue 18): X no slower than mux2_1, Y no slower than 1.25 x mux2i_1, every arc, both
# edges, every corner of the kit comparison; the area at most the kit pair's, mux2_1 + mux2i_1 =
# 17 sites. A0 and A1 are not interchangeable: 'swap' names the two inputs whose exchange in the
# layout LVS and the simulation must both catch.
# The sizing loop (tcl/size.tcl, make size) moves the devices of each group together, in the
# order above, and keeps a move only if, besides the delay and swing rules, the ss flip margin
# stays at least 'flipmargin' volts: the same 0.20 V as dcvs_and2_1, for the same reason (the fs
# skew of the combined models costs the ratio fight of the pass devices against the hvt keeper
# about 170 mV that the tt/ss/ff corners do not show); re-measure on this cell.
