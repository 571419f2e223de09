// kuplet.v -- Verilog models of the Kuplet cells, written by tcl/charz.tcl from kuplet__tt_025C_1v80.lib.
// Specify delays: single (typical) values, rise and fall, in ns, read from the Liberty
// cell_rise/cell_fall tables at index_1[2] x index_2[2] (0-based; middle slew, middle load).
`timescale 1ns / 1ps

`celldefine
module kuplet__dcvs_and2_1 (
`ifdef USE_POWER_PINS
    A, B, VGND, VNB, VPB, VPWR, X, Y
`else
    A, B, X, Y
`endif
);
    input  A;
    input  B;
    output X;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    assign X = A & B;
    assign Y = ~(A & B);
    specify
        (A +=> X) = (0.35784, 0.39125);
        (B +=> X) = (0.35421, 0.39190);
        (A -=> Y) = (0.37712, 0.37813);
        (B -=> Y) = (0.35907, 0.37441);
    endspecify
endmodule
`endcelldefine

