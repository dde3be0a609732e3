// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the counter from power-up
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module reset_tb;

    localparam real REF_NS      = 10.0;
    localparam real TANK_HZ     = 18.5e9;
    localparam int  OUTPUT_BITS = 25;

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

    sibro_ctrl dut (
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

    wire [OUTPUT_BITS-1:0] outputs = {sel, tst, div_rst, count, done, edge_lsb};

    // -----------------------------------------------------------------------
    // Unknown output bits
    // -----------------------------------------------------------------------

    bit                   watching = 1'b0;
    bit [OUTPUT_BITS-1:0] unknown_at_powerup;
    bit [OUTPUT_BITS-1:0] unknown_after_reset;

    function automatic string bit_name(input int index);
        if (index >= 22) return $sformatf("sel[%0d]", index - 22);
        if (index == 21) return "tst";
        if (index == 20) return "div_rst";
        if (index >= 3)  return $sformatf("count[%0d]", index - 3);
        if (index == 2)  return "done";
        return $sformatf("edge_lsb[%0d]", index);
    endfunction

    task automatic look;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(outputs[index])) begin
                if (!watching)
                    unknown_at_powerup[index] = 1'b1;
                else if (!unknown_after_reset[index]) begin
                    unknown_after_reset[index] = 1'b1;
                    $display("unknown %s at %0.3f ns", bit_name(index), $realtime);
                end
            end
    endtask

    always @(outputs) look;
    always @(clk_ref) look;

    // -----------------------------------------------------------------------
    // Reference and divided tank
    // -----------------------------------------------------------------------

    bit running = 1'b0;

    always begin
        wait (running);
        #(REF_NS / 2) clk_ref = ~clk_ref;
    end

    // div_clk stays low while div_rst is high and first rises 128 tank cycles
    // after the release
    always begin
        wait (running && div_rst === 1'b0);
        #(128.0e9 / TANK_HZ);
        while (div_rst === 1'b0) begin
            div_clk = ~div_clk;
            #(128.0e9 / TANK_HZ);
        end
        div_clk = 1'b0;
    end

    task automatic wait_done(input int cycles);
        repeat (cycles) begin
            @(posedge clk_ref);
            if (done === 1'b1)
                return;
        end
    endtask

    // -----------------------------------------------------------------------
    // Power-up, reset and operation
    // -----------------------------------------------------------------------

    // Bus inputs float (z) and single pins are unknown (x) until rst_n is
    // asserted, when every input is driven, as a tester would.
    initial begin
        band    = 2'bzz;
        gate    = 16'hzzzz;
        test_en = 1'bx;
        clk_ref = 1'bx;
        rst_n   = 1'bx;
        start   = 1'bx;
        div_clk = 1'bx;
        #3.7 clk_ref = 1'bz;
        #21.1 div_clk = 1'bz;
        #25.3;
        look;

        rst_n    = 1'b0;
        band     = 2'b00;
        test_en  = 1'b1;
        start    = 1'b0;
        gate     = 16'd32;
        clk_ref  = 1'b0;
        div_clk  = 1'b0;
        running = 1'b1;
        #0.001;
        watching = 1'b1;
        look;

        // release, then a gate in every band and band code 11
        #43.21 rst_n = 1'b1;
        for (int code = 0; code < 4; code++) begin
            band = code[1:0];
            repeat (5) @(posedge clk_ref);
            #2.3 start = 1'b1;
            wait_done(48);
            start = 1'b0;
        end

        // test mode off and on, a zero gate, and reset mid-gate
        band    = 2'b01;
        test_en = 1'b0;
        repeat (5) @(posedge clk_ref);
        test_en = 1'b1;
        gate    = 16'd0;
        #4.1 start = 1'b1;
        wait_done(8);
        start = 1'b0;
        gate  = 16'd1024;
        repeat (3) @(posedge clk_ref);
        #1.7 start = 1'b1;
        repeat (100) @(posedge clk_ref);
        #6.9 rst_n = 1'b0;
        #31.3 rst_n = 1'b1;
        start = 1'b0;
        repeat (40) @(posedge clk_ref);
        look;

        $display("powerup_unknown_outputs = %0d", $countones(unknown_at_powerup));
        $display("unknown_outputs = %0d", $countones(unknown_after_reset));
        $display("finished");
        $finish;
    end

endmodule
