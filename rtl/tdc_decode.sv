// Decoder of the pulse quantiser's raw bits.
//
// The cell's ring starts on the first of the reference and feedback edges and stops on the
// other, and its lap count and tap levels are read at the reference's falling edge, before the
// cell's own reset after that edge. We turn them into ring steps, and in normal mode into the
// signed word (negative when feedback came first, 127 when no feedback edge came). In
// calibration the cell counts a whole reference period every other period, and cal_count takes
// the steps of each period that has closed (first set).

`timescale 1ns / 1ps

module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              cal,
    input  logic              seen,
    input  logic              first,
    input  logic [5:0]        lapn,
    input  logic [4:0]        tap,
    output logic signed [7:0] pulse_code,
    output logic [8:0]        cal_count
);

    // tap[0] is s0 and tap[i] is s_i inverted, and the reset state is 0 1 0 1 0
    logic [4:0] unfolded;
    logic [2:0] ones;
    logic [3:0] phase;
    logic [5:0] laps;
    logic [9:0] steps;

    assign unfolded = {~tap[4], tap[3], ~tap[2], tap[1], tap[0]};
    assign ones = 3'(unfolded[0]) + 3'(unfolded[1]) + 3'(unfolded[2]) + 3'(unfolded[3]) + 3'(unfolded[4]);
    assign phase = unfolded[0] ? 4'(ones) : (ones == 3'd0) ? 4'd0 : 4'd10 - 4'(ones);
    assign laps = ~lapn;

    // The lap counter ticks on s0's rise, so a phase of zero closes a whole lap.
    always_comb begin
        if (phase == 4'd0)
            steps = 10'd10 * 10'(laps);
        else if (laps == 6'd0)
            steps = 10'(phase);
        else
            steps = 10'd10 * (10'(laps) - 10'd1) + 10'(phase);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pulse_code <= 8'sd127;
            cal_count <= 9'd0;
        end else if (cal) begin
            if (first)
                cal_count <= (steps > 10'd511) ? 9'd511 : steps[8:0];
        end else if (!seen) begin
            pulse_code <= 8'sd127;
        end else begin
            pulse_code <= (steps > 10'd127) ? (first ? -8'sd127 : 8'sd127)
                        : first ? -$signed({1'b0, steps[6:0]}) : $signed({1'b0, steps[6:0]});
        end
    end

endmodule
