// COBLIN overload controller

`timescale 1ns / 1ps

module coblin_ctrl #(
    parameter int RUN_CLOCKS   = 16,
    parameter int QUIET_BITS   = 20,
    parameter int SUM_CLOCKS   = 16,
    parameter int APPLY_CLOCKS = 140,
    parameter int MAX_CODE     = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    input  logic       att_ovr,
    input  logic [3:0] att,
    output logic [8:1] t,
    output logic       ovld,
    output logic       int_rst
);

    // synchronise the static pins and the reset release
    logic [1:0] reset_sync;
    logic       in_reset;
    logic [1:0] ovr_sync;
    logic [3:0] att_meta, att_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign in_reset = !reset_sync[1];

    always_ff @(posedge clk) begin
        ovr_sync <= {ovr_sync[0], att_ovr};
        att_meta <= att;
        att_sync <= att_meta;
    end

    // clamp the pin code to the largest step
    logic [3:0] pin_code;
    assign pin_code = (att_sync > 4'(MAX_CODE)) ? 4'(MAX_CODE) : att_sync;

    // detect runs of one bitstream value
    logic [4:0] run_length;
    logic       last_bit;
    logic       overload;
    assign overload = (bs == last_bit) && (run_length == 5'(RUN_CLOCKS - 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run_length <= '0;
            last_bit   <= 1'b0;
        end else if (overload) begin
            run_length <= '0;
        end else if (bs != last_bit) begin
            run_length <= 5'd1;
            last_bit   <= bs;
        end else begin
            run_length <= run_length + 5'd1;
        end

    // count quiet clocks since the last overload
    logic [QUIET_BITS-1:0] quiet_count;
    logic                  quiet;
    assign quiet = &quiet_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                quiet_count <= '0;
        else if (overload || quiet) quiet_count <= '0;
        else                       quiet_count <= quiet_count + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        ovld <= 1'b0;
        else if (overload) ovld <= 1'b1;
        else if (quiet)    ovld <= 1'b0;

    // find carrier zero crossings from a running sum of the bitstream
    logic [SUM_CLOCKS-1:0] history;
    logic [4:0]            ones;
    logic                  positive, positive_next, crossing;

    always_comb begin
        positive_next = positive;
        if (ones > 5'(SUM_CLOCKS / 2))      positive_next = 1'b1;
        else if (ones < 5'(SUM_CLOCKS / 2)) positive_next = 1'b0;
    end
    assign crossing = positive_next != positive;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history  <= '0;
            ones     <= '0;
            positive <= 1'b0;
        end else begin
            history  <= {history[SUM_CLOCKS-2:0], bs};
            ones     <= ones + 5'(bs) - 5'(history[SUM_CLOCKS-1]);
            positive <= positive_next;
        end

    // request a code from the pins or from the overload loop
    logic [3:0] applied, auto_code, requested;
    logic       pending;
    assign requested = ovr_sync[1] ? pin_code : auto_code;
    assign pending   = requested != applied;

    // Step the loop only when nothing is waiting, so that one burst of runs asks for one step.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                           auto_code <= 4'(MAX_CODE);
        else if (in_reset || ovr_sync[1])     auto_code <= ovr_sync[1] ? pin_code : 4'(MAX_CODE);
        else if (overload && !pending && auto_code != 4'(MAX_CODE)) auto_code <= auto_code + 4'd1;
        else if (quiet && !pending && auto_code != 0)           auto_code <= auto_code - 4'd1;

    // apply a request at the next zero crossing or after the time-out
    logic [7:0] wait_count;
    logic       apply;
    assign apply = pending && (crossing || wait_count == 8'(APPLY_CLOCKS - 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                wait_count <= '0;
        else if (!pending || apply) wait_count <= '0;
        else                       wait_count <= wait_count + 8'd1;

    // Load the reset code on every clock while reset is held: the LNA is shorted then, so no
    // charge is stored, and the code must not depend on a zero crossing after release.
    logic [3:0] reset_code;
    assign reset_code = ovr_sync[1] ? pin_code : 4'(MAX_CODE);

    always_ff @(posedge clk)
        if (in_reset)   applied <= reset_code;
        else if (apply) applied <= requested;

    // Hold the integrators in reset while RST_N is low, straight from the pin, so that they are
    // reset from power-up on and not only from the first clock; then for two clocks after a step up.
    logic [1:0] reset_clocks;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                             reset_clocks <= 2'd2;
        else if (in_reset)                      reset_clocks <= 2'd2;
        else if (apply && requested > applied)  reset_clocks <= 2'd2;
        else if (reset_clocks != 0)             reset_clocks <= reset_clocks - 2'd1;
    assign int_rst = !rst_n || reset_clocks != 0;

    // decode the thermometer lines from the applied code
    always_ff @(posedge clk)
        for (int group = 1; group <= 8; group++)
            t[group] <= (5'(group) + 5'(applied) <= 5'(MAX_CODE));

endmodule
