// kuplet_block -- a small registered datapath that places every Kuplet row cell in a
// routed ORFS block (issue item 10).
//
//   a, b   -> input register (kit flops) -> 8 x kuplet__dcvs_and2_1 (X = a&b, Y = !(a&b))
//          -> 8 x kuplet__dcvs_mux2_1 (X = op[0] ? b : a&b, Y = !X)
//          -> 8 x kuplet__dcvs_xor2_1 (X = mux ^ a rotated, Y = !X)
//          -> ordinary logic (adder / xor / mux, mapped by yosys+ABC onto kit cells)
//          -> output register (kit flops) -> q, p
//
// Kuplet cells appear only as the explicit instances below: config.mk puts kuplet__* in
// DONT_USE_CELLS, and tcl/block.tcl checks that the synthesized netlist holds exactly the
// number of kuplet instances written in this file. The cells' functions come from the
// Liberty view (ORFS reads ADDITIONAL_LIBS as blackboxes), so no module is declared here.
//
// Adding a library cell: add its name to KUPLET_CELLS in block/config.mk and one
// generate block below that instantiates it (with all of its outputs used).
module kuplet_block (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [1:0] op,
    output reg  [7:0] q,
    output reg        p
);
    reg [7:0] a_r, b_r;
    reg [1:0] op_r;
    always @(posedge clk) begin
        a_r  <= a;
        b_r  <= b;
        op_r <= op;
    end

    // ---- kuplet__dcvs_and2_1: 8 instances, both outputs used --------------------------
    wire [7:0] and_x, and_y;
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_dcvs_and2
            kuplet__dcvs_and2_1 u_and2 (.A(a_r[i]), .B(b_r[i]), .X(and_x[i]), .Y(and_y[i]));
        end
    endgenerate

    // ---- kuplet__dcvs_mux2_1: 8 instances (S = op_r[0]), both outputs used ------------
    wire [7:0] mux_x, mux_y;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_dcvs_mux2
            kuplet__dcvs_mux2_1 u_mux2 (.A0(and_x[i]), .A1(b_r[i]), .S(op_r[0]), .X(mux_x[i]), .Y(mux_y[i]));
        end
    endgenerate

    // ---- kuplet__dcvs_xor2_1: 8 instances (B = a_r rotated by 3), both outputs used -------
    wire [7:0] xor_x, xor_y;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_dcvs_xor2
            kuplet__dcvs_xor2_1 u_xor2 (.A(mux_x[i]), .B(a_r[(i + 3) % 8]), .X(xor_x[i]), .Y(xor_y[i]));
        end
    endgenerate

    // ---- ordinary logic, synthesized onto kit cells ---------------------------------
    wire [7:0] sum  = xor_x + a_r;
    wire [7:0] mix  = and_y ^ {b_r[6:0], b_r[7]};
    wire [7:0] next = op_r[1] ? (op_r[0] ? sum : mix) : (op_r[0] ? (and_x | b_r) : ~(mux_y & a_r));

    always @(posedge clk) begin
        q <= next;
        p <= ^and_x ^ (&and_y) ^ (^mux_y) ^ (^xor_y);
    end
endmodule

