// ---------------------------------------------------------------------------
// counter_tb.sv  self-checking testbench of the frequency counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module counter_tb;

    localparam real REF_NS          = 10.0;
    localparam real STEP_HZ         = 25.0e6;
    localparam int  PRODUCTION_GATE = 1024;
    localparam int  LONGEST_GATE    = 65535;
    localparam int  START_LATENCY   = 3;
    localparam real WATCHDOG_NS     = 5.0e6;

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

    // -----------------------------------------------------------------------
    // Reference and divided tank
    // -----------------------------------------------------------------------

    initial clk_ref = 1'b0;
    always #(REF_NS / 2) clk_ref = ~clk_ref;

    // div_clk stays low while div_rst is high and first rises 128 tank cycles
    // after the release, as the chain does. Edges are placed at absolute
    // times, so rounding to the time step does not add up over a long gate.
    real    tank_hz;
    real    origin;
    longint half_periods;

    always begin
        div_clk = 1'b0;
        wait (div_rst === 1'b0);
        origin       = $realtime;
        half_periods = 0;
        fork
            begin : divide
                forever begin
                    half_periods++;
                    #(origin + half_periods * 128.0e9 / tank_hz - $realtime);
                    div_clk = ~div_clk;
                end
            end
            begin
                wait (div_rst !== 1'b0);
                disable divide;
            end
        join
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    int seed     = 1;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("check %-30s %s  %s", name, passed ? "pass" : "FAIL", detail);
    endtask

    function automatic string band_name(input int code);
        case (code)
            0:       return "low";
            1:       return "mid";
            2:       return "high";
            default: return "none";
        endcase
    endfunction

    function automatic logic [2:0] decoded(input int code);
        case (code)
            0:       return 3'b001;
            1:       return 3'b010;
            2:       return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    // reading against the tank, in counts of that gate
    function automatic real count_error(input logic [16:0] reading, input real hz, input int cycles);
        real expected;
        expected = hz * cycles * REF_NS * 1.0e-9 / 256.0;
        return reading > expected ? reading - expected : expected - reading;
    endfunction

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------

    // a delay of 0.01 to 9.99 ns keeps start and the reset release off the
    // clk_ref grid
    task automatic off_grid;
        #($dist_uniform(seed, 1, 999) * 0.01);
    endtask

    task automatic restart(input int code, input real hz);
        rst_n   = 1'b0;
        start   = 1'b0;
        band    = code[1:0];
        test_en = 1'b1;
        tank_hz = hz;
        repeat (4) @(posedge clk_ref);
        off_grid;
        rst_n = 1'b1;
        repeat (6) @(posedge clk_ref);
    endtask

    // Raises start and waits for done to rise, at most cycles + 16 clk_ref
    // edges. edges is the number of clk_ref edges from start to done.
    task automatic measure(input int cycles, output logic [16:0] reading, output int edges,
                           output bit closed);
        bit was_low;
        gate = cycles[15:0];
        off_grid;
        start   = 1'b1;
        edges   = 0;
        closed  = 1'b0;
        was_low = 1'b0;
        while (!closed && edges < cycles + 16) begin
            @(posedge clk_ref);
            edges++;
            #1;
            closed  = was_low && done === 1'b1;
            was_low = was_low | (done === 1'b0);
        end
        start   = 1'b0;
        reading = count;
    endtask

    // number of rising edges of done over a number of clk_ref cycles
    task automatic watch_done(input int cycles, output int rises, output logic [16:0] reading);
        logic previous;
        rises   = 0;
        reading = '0;
        previous = done;
        repeat (cycles) begin
            @(posedge clk_ref);
            #1;
            if (done === 1'b1 && previous !== 1'b1) begin
                rises++;
                reading = count;
            end
            previous = done;
        end
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    real         frequencies [0:8];
    real         hz;
    real         error;
    real         worst;
    logic [16:0] reading;
    int          edges;
    int          rises;
    bit          closed;
    bit          found;

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "counter_tb: watchdog at %0.0f ns", WATCHDOG_NS);
    end

    initial begin
        band    = 2'b00;
        test_en = 1'b0;
        rst_n   = 1'b0;
        start   = 1'b0;
        gate    = '0;
        tank_hz = 18.5e9;
        void'($value$plusargs("seed=%d", seed));

        for (int index = 0; index < 9; index++) begin
            found = $value$plusargs($sformatf("%s%0d=%%f", band_name(index / 3), index % 3), hz);
            frequencies[index] = hz;
            if (!found || !(hz > 1.0e9))
                $fatal(1, "counter_tb: no tank frequency +%s%0d in Hz", band_name(index / 3),
                       index % 3);
        end

        // band decode, every code and level of test_en and rst_n
        for (int code = 0; code < 4; code++)
            for (int enable = 0; enable < 2; enable++)
                for (int reset = 0; reset < 2; reset++) begin
                    band    = code[1:0];
                    test_en = enable[0];
                    rst_n   = reset[0];
                    #1;
                    check($sformatf("decode_%02b_test_en%0d_rst_n%0d", code[1:0], enable, reset),
                          sel === decoded(code) && tst === (enable == 1 && code != 3)
                          && div_rst === (reset == 0 || enable == 0 || code == 3),
                          $sformatf("sel %03b tst %b div_rst %b", sel, tst, div_rst));
                end

        // production gate at both tuning ends and the centre of every band
        for (int code = 0; code < 3; code++) begin
            worst = 0.0;
            for (int point = 0; point < 3; point++) begin
                hz = frequencies[3 * code + point];
                restart(code, hz);
                measure(PRODUCTION_GATE, reading, edges, closed);
                error = count_error(reading, hz, PRODUCTION_GATE);
                check($sformatf("reading_%s_%0d", band_name(code), point), closed && error <= 1.0,
                      $sformatf("%.4f GHz count %0d error %.4f counts", hz / 1.0e9, reading, error));
                if (error > worst)
                    worst = error;
            end
            $display("error_%s_counts = %.4f", band_name(code), worst);
        end

        // longest gate, whose count passes 16 bits at 39.4 GHz
        for (int point = 0; point < 2; point++) begin
            hz = point == 0 ? 16.3e9 : 39.4e9;
            restart(point == 0 ? 0 : 2, hz);
            measure(LONGEST_GATE, reading, edges, closed);
            error = count_error(reading, hz, LONGEST_GATE);
            check($sformatf("longest_gate_%s", point == 0 ? "16g3" : "39g4"), closed && error <= 1.0,
                  $sformatf("%.4f GHz count %0d error %.4f counts", hz / 1.0e9, reading, error));
        end

        // zero gate closes at once with a zero reading
        restart(1, frequencies[4]);
        measure(0, reading, edges, closed);
        check("zero_gate", closed && edges == START_LATENCY && reading === 17'd0,
              $sformatf("done after %0d edges, count %0d", edges, reading));

        // start held high through reset opens one gate at the release
        hz      = frequencies[1];
        rst_n   = 1'b0;
        start   = 1'b1;
        band    = 2'b00;
        tank_hz = hz;
        gate    = PRODUCTION_GATE;
        repeat (4) @(posedge clk_ref);
        off_grid;
        rst_n = 1'b1;
        watch_done(3 * PRODUCTION_GATE, rises, reading);
        error = count_error(reading, hz, PRODUCTION_GATE);
        check("start_through_reset", rises == 1 && error <= 1.0,
              $sformatf("%0d gates, count %0d error %.4f counts", rises, reading, error));
        start = 1'b0;

        // a second start while the gate is open opens it again
        restart(1, frequencies[4]);
        gate = PRODUCTION_GATE;
        off_grid;
        start = 1'b1;
        repeat (10) @(posedge clk_ref);
        start = 1'b0;
        repeat (300) @(posedge clk_ref);
        measure(PRODUCTION_GATE, reading, edges, closed);
        error = count_error(reading, frequencies[4], PRODUCTION_GATE);
        check("start_while_open", closed && edges == PRODUCTION_GATE + START_LATENCY && error <= 1.0,
              $sformatf("done %0d edges after the second start, count %0d error %.4f counts",
                        edges, reading, error));

        // rst_n asserted mid-gate clears the gate, and none closes after it
        restart(2, frequencies[7]);
        gate = PRODUCTION_GATE;
        off_grid;
        start = 1'b1;
        repeat (500) @(posedge clk_ref);
        off_grid;
        rst_n = 1'b0;
        #1;
        check("reset_mid_gate_clears", count === 17'd0 && done === 1'b0 && div_rst === 1'b1
              && div_clk === 1'b0,
              $sformatf("count %0d done %b div_rst %b div_clk %b", count, done, div_rst, div_clk));
        start = 1'b0;
        repeat (3) @(posedge clk_ref);
        off_grid;
        rst_n = 1'b1;
        watch_done(2 * PRODUCTION_GATE, rises, reading);
        check("reset_mid_gate_quiet", rises == 0 && count === 17'd0 && done === 1'b0,
              $sformatf("%0d gates closed, count %0d", rises, count));
        measure(PRODUCTION_GATE, reading, edges, closed);
        error = count_error(reading, frequencies[7], PRODUCTION_GATE);
        check("reset_mid_gate_next", closed && error <= 1.0,
              $sformatf("count %0d error %.4f counts", reading, error));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("finished");
        $finish;
    end

endmodule
