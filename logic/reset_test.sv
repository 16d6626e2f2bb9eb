// COBLIN controller reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real HALF_PERIOD = 31.25;
    localparam int  LOAD_EDGE   = 5;
    localparam int  START_EDGE  = 7;
    localparam int  AFTER_EDGES = 12;

    logic       clk, rst_n, bs, att_ovr;
    logic [3:0] att;
    logic [8:1] t;
    logic       ovld, int_rst, lna_rst_n;
    logic       clock_on = 1'b0;

    coblin_ctrl dut (.*);

    always #HALF_PERIOD if (clock_on) clk = !clk;

    // Alternate BS once it is defined, so that no run sets OVLD.
    always @(negedge clk) if (clock_on && !$isunknown(bs)) bs = !bs;

    int unknown, errors;
    string case_name;

    function automatic logic [8:1] lines(int code);
        for (int group = 1; group <= 8; group++)
            lines[group] = group + code <= 8;
    endfunction

    // count unknown output bits
    task automatic count_unknown();
        logic [10:0] outputs;
        outputs = {t, ovld, int_rst, lna_rst_n};
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
    endtask

    // compare the outputs with their expected values
    task automatic expect_outputs(string moment, logic [8:1] lines_expected, logic int_rst_expected,
                                  logic lna_expected);
        count_unknown();
        if (t !== lines_expected || int_rst !== int_rst_expected || lna_rst_n !== lna_expected
                || ovld !== 1'b0) begin
            if (errors == 0)
                $display("reset %s miss: %s: T %b int_rst %b lna_rst_n %b ovld %b, expected T %b int_rst %b lna_rst_n %b ovld 0",
                         case_name, moment, t, int_rst, lna_rst_n, ovld, lines_expected,
                         int_rst_expected, lna_expected);
            errors++;
        end
    endtask

    task automatic begin_case(string name);
        case_name = name;
        unknown   = 0;
        errors    = 0;
    endtask

    task automatic end_case();
        $display("reset %s unknown=%0d errors=%0d", case_name, unknown, errors);
    endtask

    // follow the clocks after release
    task automatic after_release(int code);
        for (int edge_count = 1; edge_count <= AFTER_EDGES; edge_count++) begin
            @(negedge clk);
            expect_outputs($sformatf("edge %0d after release", edge_count),
                           edge_count >= LOAD_EDGE ? lines(code) : lines(8),
                           edge_count < START_EDGE - 1, edge_count >= START_EDGE - 1);
        end
    endtask

    // reset for a number of rising edges, asserted and released between edges
    task automatic clocked_reset(string name, int clocks, logic override, logic [3:0] pins, int code);
        begin_case(name);
        @(negedge clk);
        att_ovr = override;
        att     = pins;
        #10 rst_n = 1'b0;
        #1 expect_outputs("at once in reset", lines(8), 1'b1, 1'b0);
        repeat (clocks) @(posedge clk);
        if (clocks > 0) @(negedge clk);
        #10 expect_outputs("before release", lines(8), 1'b1, 1'b0);
        rst_n = 1'b1;
        after_release(code);
        end_case();
    endtask

    initial begin
        // start with every input unknown
        clk     = 1'bx;
        rst_n   = 1'bx;
        bs      = 1'bx;
        att_ovr = 1'bx;
        att     = 4'bx;
        #200;

        // define the inputs without a reset
        clk      = 1'b0;
        clock_on = 1'b1;
        rst_n    = 1'b1;
        bs       = 1'b0;
        att_ovr  = 1'b1;
        att      = 4'd5;
        repeat (4) @(posedge clk);

        // reset shorter than a clock, then 1, 2 and 3 clocks
        clocked_reset("reset_pulse", 0, 1'b1, 4'd5, 5);
        clocked_reset("reset_1_clock", 1, 1'b1, 4'd12, 8);
        clocked_reset("reset_2_clocks", 2, 1'b0, 4'd3, 8);
        clocked_reset("reset_3_clocks", 3, 1'b1, 4'd0, 0);

        // move to code 2, which waits for the time-out with BS at 0
        att = 4'd2;
        repeat (160) @(posedge clk);

        // reset and release with the clock stopped, then restart it
        begin_case("reset_stopped_clock");
        @(negedge clk);
        clock_on = 1'b0;
        #100 expect_outputs("clock stopped before reset", lines(2), 1'b0, 1'b1);
        rst_n = 1'b0;
        #1 expect_outputs("at once in reset, clock stopped", lines(8), 1'b1, 1'b0);
        #200 rst_n = 1'b1;
        #50 expect_outputs("released, clock stopped", lines(8), 1'b1, 1'b0);
        #200 clock_on = 1'b1;
        after_release(2);
        end_case();

        $display("reset done");
        $finish;
    end

endmodule
