// kuplet.v -- Verilog models of the Kuplet cells, written by tcl/charz.tcl from kuplet__tt_025C_1v80.lib.
// Specify delays: single (typical) values, rise and fall, in ns, read from the Liberty
// cell_rise/cell_fall tables at index_1[2] x index_2[2] (0-based; middle slew, middle load).
// A non-unate input has one path per sense (its two timing groups), each under the condition of
// its sense, as hd's models write them.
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

`celldefine
module kuplet__dcvs_mux2_1 (
`ifdef USE_POWER_PINS
    A0, A1, S, VGND, VNB, VPB, VPWR, X, Y
`else
    A0, A1, S, X, Y
`endif
);
    input  A0;
    input  A1;
    input  S;
    output X;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    assign X = S ? A1 : A0;
    assign Y = ~(S ? A1 : A0);
    specify
        (A0 +=> X) = (0.28602, 0.37843);
        (A1 +=> X) = (0.28600, 0.37351);
        if ((!A0&A1)) (S +=> X) = (0.24467, 0.36523);
        if ((A0&!A1)) (S -=> X) = (0.33626, 0.27239);
        (A0 -=> Y) = (0.36694, 0.33043);
        (A1 -=> Y) = (0.36467, 0.33017);
        if ((A0&!A1)) (S +=> Y) = (0.24010, 0.36920);
        if ((!A0&A1)) (S -=> Y) = (0.33256, 0.27738);
    endspecify
endmodule
`endcelldefine

`celldefine
module kuplet__dcvs_xor2_1 (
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
    assign X = A ^ B;
    assign Y = ~(A ^ B);
    specify
        if ((!B)) (A +=> X) = (0.28125, 0.36272);
        if ((B)) (A -=> X) = (0.37883, 0.29448);
        if ((!A)) (B +=> X) = (0.24710, 0.33953);
        if ((A)) (B -=> X) = (0.32972, 0.24141);
        if ((B)) (A +=> Y) = (0.27304, 0.36210);
        if ((!B)) (A -=> Y) = (0.38475, 0.30303);
        if ((A)) (B +=> Y) = (0.23352, 0.33814);
        if ((!A)) (B -=> Y) = (0.33940, 0.25515);
    endspecify
endmodule
`endcelldefine

