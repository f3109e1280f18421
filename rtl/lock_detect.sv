// Lock detector on the PFD pulse word and the feedback count.
//
// A cycle is good when the PFD pulse is at most one LSB (about 40 ps) wide and
// one feedback edge, give or take one, fell since the last reference edge.
// Lock is declared after 64 good cycles in tracking and lost on the first bad one.

`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             tracking,
    input  logic             tracking_next,
    input  logic signed [3:0] pulse_code,
    input  logic [7:0]       count,
    output logic             locked
);

    logic [7:0] count_q;
    logic [7:0] count_delta;
    logic [6:0] lock_count;
    logic [6:0] lock_count_next;
    logic       narrow;
    logic       good;

    assign count_delta = count - count_q;
    assign narrow = (pulse_code >= -4'sd1) && (pulse_code <= 4'sd1);
    assign good = narrow && (count_delta <= 8'd2);
    assign lock_count_next = !(tracking && good) ? 7'd0
                           : (lock_count >= 7'(LOCK_CYCLES)) ? lock_count : lock_count + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_q <= 8'd0;
            lock_count <= 7'd0;
            locked <= 1'b0;
        end else begin
            count_q <= count;
            lock_count <= lock_count_next;
            locked <= tracking && good && tracking_next
                      && (locked || lock_count_next >= 7'(LOCK_CYCLES));
        end
    end

endmodule
