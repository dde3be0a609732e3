// ---------------------------------------------------------------------------
// sibro_ctrl.sv  band decode and divided-clock frequency counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sibro_ctrl (
    input  logic [1:0]  band,
    input  logic        test_en,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] gate,
    input  logic        div_clk,
    output logic [2:0]  sel,
    output logic        tst,
    output logic        div_rst,
    output logic [16:0] count,
    output logic        done,
    output logic [1:0]  edge_lsb
);

    // -----------------------------------------------------------------------
    // Band decode
    // -----------------------------------------------------------------------

    always_comb begin
        case (band)
            2'b00:   sel = 3'b001;
            2'b01:   sel = 3'b010;
            2'b10:   sel = 3'b100;
            default: sel = 3'b000;
        endcase
    end

    assign tst     = test_en & (band != 2'b11);
    assign div_rst = ~rst_n | ~tst;

    // -----------------------------------------------------------------------
    // Edge count, div_clk domain
    // -----------------------------------------------------------------------

    // The release of rst_n needs no synchroniser here. div_rst holds the
    // divider and div_clk low while rst_n is low, and the first divided edge
    // comes 128 tank cycles after the release.
    logic [16:0] edges;
    logic [16:0] edges_next;
    logic [16:0] edges_gray;

    assign edges_next = edges + 17'd1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges_next;
            edges_gray <= edges_next ^ (edges_next >> 1);
        end
    end

    assign edge_lsb = edges_gray[1:0];

    // -----------------------------------------------------------------------
    // Reset release, clk_ref domain
    // -----------------------------------------------------------------------

    logic [1:0] ref_reset;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_reset <= '0;
        else
            ref_reset <= {ref_reset[0], 1'b1};
    end

    assign ref_rst_n = ref_reset[1];

    // -----------------------------------------------------------------------
    // Gray count crossing
    // -----------------------------------------------------------------------

    function automatic logic [16:0] gray_to_binary(input logic [16:0] gray_code);
        for (int i = 0; i < 17; i++)
            gray_to_binary[i] = ^(gray_code >> i);
    endfunction

    // The two clocks are unrelated. Only one Gray bit moves per div_clk edge,
    // so the skew across the 17 bits must stay below one div_clk period.
    // These stages take rst_n itself, not the synchronised reset, so that
    // they follow the edge count from the moment it leaves reset. A gate
    // opened soon after reset would otherwise start from a stale zero.
    logic [16:0] gray_meta;
    logic [16:0] gray_sync;
    logic [16:0] seen;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            seen      <= '0;
        end else begin
            gray_meta <= edges_gray;
            gray_sync <= gray_meta;
            seen      <= gray_to_binary(gray_sync);
        end
    end

    // -----------------------------------------------------------------------
    // Start synchroniser
    // -----------------------------------------------------------------------

    logic [2:0] start_sync;
    logic       opening;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign opening = start_sync[1] & ~start_sync[2];

    // -----------------------------------------------------------------------
    // Gate and reading
    // -----------------------------------------------------------------------

    // The reading is taken between two samples of seen exactly gate cycles
    // apart, so the synchroniser latency cancels. A zero gate closes at once.
    logic [15:0] remaining;
    logic        busy;
    logic [16:0] first;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            remaining <= '0;
            busy      <= 1'b0;
            first     <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else if (opening) begin
            remaining <= gate;
            busy      <= gate != 16'd0;
            first     <= seen;
            count     <= '0;
            done      <= gate == 16'd0;
        end else if (busy) begin
            remaining <= remaining - 16'd1;
            if (remaining == 16'd1) begin
                busy  <= 1'b0;
                count <= seen - first;
                done  <= 1'b1;
            end
        end
    end

endmodule
