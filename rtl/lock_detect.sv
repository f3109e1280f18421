// Lock detector on the skew comparator, the PFD pulse word and the feedback count.
//
// A cycle is good when the comparator saw no skew wider than its threshold (35 to
// 50 ps), the word is within one LSB, and the feedback count has slipped by at most
// one edge against one edge per reference cycle since tracking began. Lock is
// declared after 64 good cycles in tracking and lost on the first bad one.

`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             tracking,
    input  logic             tracking_next,
    input  logic             wide,
    input  logic signed [7:0] pulse_code,
    input  logic [7:0]       count_delta,
    output logic             locked
);

    logic signed [2:0] slip;
    logic signed [2:0] slip_next;
    logic signed [9:0] slip_sum;
    logic [6:0] lock_count;
    logic [6:0] lock_count_next;
    logic       narrow;
    logic       good;

    assign slip_sum = 10'(slip) + $signed({2'b00, count_delta}) - 10'sd1;
    assign slip_next = !tracking ? 3'sd0 : (slip_sum > 10'sd3) ? 3'sd3
                     : (slip_sum < -10'sd3) ? -3'sd3 : slip_sum[2:0];
    assign narrow = (pulse_code >= -8'sd1) && (pulse_code <= 8'sd1);
    assign good = !wide && narrow && (slip_next >= -3'sd1) && (slip_next <= 3'sd1);
    assign lock_count_next = !(tracking && good) ? 7'd0
                           : (lock_count >= 7'(LOCK_CYCLES)) ? lock_count : lock_count + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slip <= 3'sd0;
            lock_count <= 7'd0;
            locked <= 1'b0;
        end else begin
            slip <= slip_next;
            lock_count <= lock_count_next;
            locked <= tracking && good && tracking_next
                      && (locked || lock_count_next >= 7'(LOCK_CYCLES));
        end
    end

endmodule
