// Word and calibration count of the pulse quantiser.
//
// The cell's raw bits are captured on the reference's falling edge, the end of its
// window, and the logic reads the decoded word at the next rising edge. The ring
// position comes from the five taps (a Johnson pattern once the odd readers' inversion
// is undone) and the lap counter, which steps on every rise of s0. No feedback edge in
// the window reads as +127, and a calibration period that never closed as 511.

`timescale 1ns / 1ps

module tdc_decode (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              seen,
    input  logic              first,
    input  logic [5:0]        lapn,
    input  logic [4:0]        tap,
    output logic signed [7:0] word,
    output logic [8:0]        cal_count
);

    // Capture at the window's close
    logic       seen_q;
    logic       first_q;
    logic [5:0] lapn_q;
    logic [4:0] tap_q;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen_q <= 1'b0;
            first_q <= 1'b0;
            lapn_q <= 6'h3f;
            tap_q <= 5'b10100;
        end else begin
            seen_q <= seen;
            first_q <= first;
            lapn_q <= lapn;
            tap_q <= tap;
        end
    end

    // Phase within the lap
    logic [4:0] unfolded;
    logic [2:0] ones;
    logic [3:0] phase;
    logic [5:0] laps;
    logic [9:0] steps;

    assign unfolded = {~tap_q[4], tap_q[3], ~tap_q[2], tap_q[1], tap_q[0]};
    assign ones = 3'(unfolded[0]) + 3'(unfolded[1]) + 3'(unfolded[2]) + 3'(unfolded[3]) + 3'(unfolded[4]);
    assign laps = ~lapn_q;

    always_comb begin
        if (unfolded[0])
            phase = 4'(ones);
        else if (ones == 3'd0)
            phase = 4'd0;
        else
            phase = 4'd10 - 4'(ones);
    end

    // The counter has already stepped for a lap that is under way
    always_comb begin
        if (phase == 4'd0)
            steps = 10'd10 * 10'(laps);
        else if (laps == 6'd0)
            steps = 10'(phase);
        else
            steps = 10'd10 * 10'(laps - 6'd1) + 10'(phase);
    end

    // Saturating outputs
    logic [6:0] magnitude;

    assign magnitude = (steps > 10'd127) ? 7'd127 : steps[6:0];

    always_comb begin
        if (!seen_q)
            word = 8'sd127;
        else if (first_q)
            word = -$signed({1'b0, magnitude});
        else
            word = $signed({1'b0, magnitude});
    end

    assign cal_count = !first_q ? 9'd511 : (steps > 10'd511) ? 9'd511 : steps[8:0];

endmodule
