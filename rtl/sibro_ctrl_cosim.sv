// ---------------------------------------------------------------------------
// sibro_ctrl_cosim.sv  d_cosim wrapper of sibro_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
// in the instance's node lists.
module sibro_ctrl_cosim (
    input  logic [22:0] pins_in,
    output logic [24:0] pins_out
);

    logic [1:0]  band;
    logic        test_en;
    logic        clk_ref;
    logic        rst_n;
    logic        start;
    logic [15:0] gate;
    logic        div_clk;
    logic [2:0]  sel;
    logic        tst;
    logic        div_rst;
    logic [16:0] count;
    logic        done;
    logic [1:0]  edge_lsb;

    assign {band, test_en, clk_ref, rst_n, start, gate, div_clk} = pins_in;
    assign pins_out = {sel, tst, div_rst, count, done, edge_lsb};

    sibro_ctrl ctrl (
        .band     (band),
        .test_en  (test_en),
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (start),
        .gate     (gate),
        .div_clk  (div_clk),
        .sel      (sel),
        .tst      (tst),
        .div_rst  (div_rst),
        .count    (count),
        .done     (done),
        .edge_lsb (edge_lsb)
    );

endmodule
