// Integral path of the bang-bang loop: sampler decision to DAC code.
//
// The sampler's decision is captured once at the reference edge and applied to a
// 16-bit accumulator at the following edge, so a decision reaches the DAC one cycle
// after its capture. The top 12 bits drive the DAC (8 main, 4 fine) and 4 fraction
// bits sit below them. We step down when the feedback edge came first (early = 1)
// and up otherwise, halve the step at each sign change and double it after 24 equal
// decisions, so the loop acquires quickly and then settles to a small limit cycle.

`timescale 1ns / 1ps

module integ_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [11:0] load_code,
    input  logic [3:0]  load_step,
    input  logic        early,
    output logic [11:0] code,
    output logic        saturated
);

    // Reset to mid code with a step of one main code
    localparam logic [15:0] ACC_RESET = 16'h8000;
    localparam logic [3:0]  STEP_RESET = 4'd8;
    localparam logic [3:0]  STEP_MIN = 4'd0;
    localparam logic [3:0]  STEP_MAX = 4'd11;
    localparam logic [4:0]  RUN_LENGTH = 5'd24;

    logic        early_q;
    logic [15:0] acc;
    logic [3:0]  step_log;
    logic        last_early;
    logic        have_last;
    logic [4:0]  run_count;

    logic [3:0]  step_next;
    logic [4:0]  run_next;
    logic [15:0] step_size;
    logic [16:0] acc_up;
    logic [16:0] acc_down;
    logic [15:0] acc_next;
    logic [3:0]  load_step_clamped;

    // Decision capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            early_q <= 1'b0;
        else
            early_q <= early;
    end

    // Gear shifting
    // The first decision after reset or load only opens a run, because there is
    // no earlier sign to compare it with.
    always_comb begin
        step_next = step_log;
        run_next = run_count;
        if (!have_last || early_q != last_early) begin
            if (have_last && step_log != STEP_MIN)
                step_next = step_log - 4'd1;
            run_next = 5'd1;
        end else if (run_count >= RUN_LENGTH) begin
            if (step_log != STEP_MAX)
                step_next = step_log + 4'd1;
            run_next = 5'd1;
        end else begin
            run_next = run_count + 5'd1;
        end
    end

    // Saturating update
    assign step_size = 16'd1 << step_next;
    assign acc_up = {1'b0, acc} + {1'b0, step_size};
    assign acc_down = {1'b0, acc} - {1'b0, step_size};
    assign acc_next = early_q ? (acc_down[16] ? 16'h0000 : acc_down[15:0])
                              : (acc_up[16] ? 16'hFFFF : acc_up[15:0]);

    // Steps above 8 main codes are clamped rather than trusted from the loader.
    assign load_step_clamped = (load_step > STEP_MAX) ? STEP_MAX : load_step;

    // Accumulator and step state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc <= ACC_RESET;
            step_log <= STEP_RESET;
            last_early <= 1'b0;
            have_last <= 1'b0;
            run_count <= 5'd0;
        end else if (load) begin
            acc <= {load_code, 4'b0000};
            step_log <= load_step_clamped;
            last_early <= 1'b0;
            have_last <= 1'b0;
            run_count <= 5'd0;
        end else if (enable) begin
            acc <= acc_next;
            step_log <= step_next;
            last_early <= early_q;
            have_last <= 1'b1;
            run_count <= run_next;
        end
    end

    assign code = acc[15:4];
    assign saturated = (acc == 16'h0000) || (acc == 16'hFFFF);

endmodule
