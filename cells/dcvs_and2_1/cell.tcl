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
]
