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
        (A +=> X) = (0.26142, 0.32208);
        (B +=> X) = (0.25765, 0.34187);
        (A -=> Y) = (0.25805, 0.32301);
        (B -=> Y) = (0.25862, 0.31932);
    endspecify
endmodule
`endcelldefine

