// Pull-in rule of tracking.
//
// Tracking starts with the restart's phase offset still in the loop, and the
// proportional path takes it in. The integral path is held meanwhile, so it does
// not wind up on that offset, until the PFD word is within PULL_IN_LSB or for at
// most PULL_IN_CYCLES cycles. arm marks a frequency run's decision and track
// marks a tracking cycle, in which integ_enable is valid.

`timescale 1ns / 1ps

module pull_in #(
    parameter int PULL_IN_LSB = 1,
    parameter int PULL_IN_CYCLES = 32
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              arm,
    input  logic              track,
    input  logic signed [7:0] pulse_code,
    output logic              waiting,
    output logic              integ_enable
);

    logic [5:0] cycles;
    logic       done;
    logic       waiting_next;

    assign done = (pulse_code >= -8'(PULL_IN_LSB)) && (pulse_code <= 8'(PULL_IN_LSB))
               || (cycles >= 6'(PULL_IN_CYCLES - 1));
    assign waiting_next = arm || (waiting && !(track && done));
    assign integ_enable = !(waiting && !done);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waiting <= 1'b0;
            cycles <= 6'd0;
        end else begin
            waiting <= waiting_next;
            if (arm)
                cycles <= 6'd0;
            else if (track)
                cycles <= !waiting_next ? 6'd0 : (cycles == 6'd63) ? cycles : cycles + 6'd1;
        end
    end

endmodule
