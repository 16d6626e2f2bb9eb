// COBLIN overload controller

`timescale 1ns / 1ps

module coblin_ctrl #(
    parameter int RUN_CLOCKS   = 16,
    parameter int QUIET_BITS   = 20,
    parameter int SUM_CLOCKS   = 16,
    parameter int UPPER_ONES   = 10,
    parameter int LOWER_ONES   = 6,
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
    output logic       int_rst,
    output logic       lna_rst_n
);

    localparam int RUN_BITS  = $clog2(RUN_CLOCKS);
    localparam int SUM_BITS  = $clog2(SUM_CLOCKS + 1);
    localparam int WAIT_BITS = $clog2(APPLY_CLOCKS);

    // The pin code reaches pin_code in the fourth clock after release (two synchroniser stages,
    // the second equal sample and pin_code itself), so the internal reset covers a fifth clock.
    localparam int PIN_CLOCKS = 4;

    // check the parameters
    if (RUN_CLOCKS < 2)
        $error("RUN_CLOCKS must be at least 2");
    if (QUIET_BITS < 1)
        $error("QUIET_BITS must be at least 1");
    if (SUM_CLOCKS < 2 || SUM_CLOCKS % 2 != 0)
        $error("SUM_CLOCKS must be even and at least 2");
    if (LOWER_ONES < 0 || UPPER_ONES > SUM_CLOCKS || LOWER_ONES >= UPPER_ONES)
        $error("the crossing thresholds must satisfy 0 <= LOWER_ONES < UPPER_ONES <= SUM_CLOCKS");
    if (APPLY_CLOCKS < 2 || APPLY_CLOCKS - 1 >= 2 ** WAIT_BITS)
        $error("APPLY_CLOCKS must be at least 2 and fit its counter");
    if (MAX_CODE != 8)
        $error("MAX_CODE must be 8, the number of thermometer lines");

    // synchronise the reset release
    logic [PIN_CLOCKS:0] reset_sync;
    logic                in_reset, running;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[PIN_CLOCKS-1:0], 1'b1};
    assign in_reset = !reset_sync[PIN_CLOCKS];

    // The detectors start one clock after the internal reset, with the LNA, because BS holds a
    // stale bit until the comparator is clocked again.
    assign running = lna_rst_n;

    // synchronise the static pins
    logic [2:0] ovr_sync;
    logic [3:0] att_meta, att_sync, att_last, pin_code;
    logic       override;
    assign override = ovr_sync[2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ovr_sync <= '0;
            att_meta <= 4'(MAX_CODE);
            att_sync <= 4'(MAX_CODE);
            att_last <= 4'(MAX_CODE);
        end else begin
            ovr_sync <= {ovr_sync[1:0], att_ovr};
            att_meta <= att;
            att_sync <= att_meta;
            att_last <= att_sync;
        end

    // take ATT after two equal samples, 9 to 15 as 8
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                    pin_code <= 4'(MAX_CODE);
        else if (att_sync == att_last) pin_code <= (att_sync > 4'(MAX_CODE)) ? 4'(MAX_CODE) : att_sync;

    // detect runs of one bitstream value, held while the integrators are reset
    logic [RUN_BITS-1:0] run_length;
    logic                last_bit, overload;
    assign overload = running && !int_rst && bs == last_bit && run_length == RUN_BITS'(RUN_CLOCKS - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run_length <= '0;
            last_bit   <= 1'b0;
        end else if (!running || int_rst) begin
            run_length <= '0;
            last_bit   <= bs;
        end else if (overload) begin
            run_length <= '0;
        end else if (bs != last_bit) begin
            run_length <= RUN_BITS'(1);
            last_bit   <= bs;
        end else begin
            run_length <= run_length + 1'b1;
        end

    // count quiet clocks since the last overload
    logic [QUIET_BITS-1:0] quiet_count;
    logic                  quiet;
    assign quiet = running && &quiet_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                             quiet_count <= '0;
        else if (!running || overload || quiet) quiet_count <= '0;
        else                                    quiet_count <= quiet_count + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        ovld <= 1'b0;
        else if (overload) ovld <= 1'b1;
        else if (quiet)    ovld <= 1'b0;

    // find carrier zero crossings from a running sum with hysteresis
    logic [SUM_CLOCKS-1:0] history;
    logic [SUM_BITS-1:0]   ones;
    logic                  positive, positive_next, crossing;

    always_comb begin
        positive_next = positive;
        if (ones >= SUM_BITS'(UPPER_ONES))      positive_next = 1'b1;
        else if (ones <= SUM_BITS'(LOWER_ONES)) positive_next = 1'b0;
    end
    assign crossing = running && positive_next != positive;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history  <= '0;
            ones     <= '0;
            positive <= 1'b0;
        end else if (!running) begin
            history  <= '0;
            ones     <= '0;
            positive <= 1'b0;
        end else begin
            history  <= {history[SUM_CLOCKS-2:0], bs};
            ones     <= ones + SUM_BITS'(bs) - SUM_BITS'(history[SUM_CLOCKS-1]);
            positive <= positive_next;
        end

    // request a code from the pins or from the overload loop
    logic [3:0] applied, auto_code, requested, reset_code;
    logic       pending;
    assign reset_code = override ? pin_code : 4'(MAX_CODE);
    assign requested  = override ? pin_code : auto_code;
    assign pending    = requested != applied;

    // Step the loop only when nothing is waiting, so that one burst of runs asks for one step.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            auto_code <= 4'(MAX_CODE);
        else if (!running)
            auto_code <= reset_code;
        else if (override)
            auto_code <= pin_code;
        else if (overload && !pending && auto_code != 4'(MAX_CODE))
            auto_code <= auto_code + 1'b1;
        else if (quiet && !pending && auto_code != 0)
            auto_code <= auto_code - 1'b1;

    // apply a request at the next zero crossing or after the time-out
    logic [WAIT_BITS-1:0] wait_count;
    logic                 apply, step_up;
    assign apply   = running && pending && (crossing || wait_count == WAIT_BITS'(APPLY_CLOCKS - 1));
    assign step_up = apply && requested > applied;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                             wait_count <= '0;
        else if (!running || !pending || apply) wait_count <= '0;
        else                                    wait_count <= wait_count + 1'b1;

    // Load the reset code on every clock of the internal reset. The LNA is still shorted then,
    // so no charge is stored, and it leaves reset one clock after the code is on T.
    logic [3:0] applied_next;
    assign applied_next = in_reset ? reset_code : apply ? requested : applied;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            applied <= 4'(MAX_CODE);
            t       <= '0;
        end else begin
            applied <= applied_next;
            for (int group = 1; group <= 8; group++)
                t[group] <= 5'(group) + 5'(applied_next) <= 5'(MAX_CODE);
        end

    // hold the integrators in reset with the LNA, and for two clocks from a step up
    logic reset_hold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lna_rst_n  <= 1'b0;
            int_rst    <= 1'b1;
            reset_hold <= 1'b0;
        end else begin
            lna_rst_n  <= !in_reset;
            int_rst    <= in_reset || step_up || reset_hold;
            reset_hold <= step_up;
        end

endmodule
