// Binary band search, MSB first, on the feedback count over a fixed window.
//
// Each trial band runs for a few settling cycles, then we count feedback edges
// over 32 reference cycles with the DAC at mid code. A count below the limit
// means the ring is slow, so the trial bit is kept. After the last bit the
// result is offered on result_next together with done.

`timescale 1ns / 1ps

module band_search #(
    parameter int SETTLE_CYCLES = 4,
    parameter int WINDOW_CYCLES = 32,
    parameter logic [7:0] COUNT_LIMIT = 8'd33
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic [7:0] count,
    output logic [3:0] trial,
    output logic       done,
    output logic [3:0] result_next
);

    logic [1:0] bit_index;
    logic [3:0] result;
    logic       counting;
    logic [4:0] timer;
    logic [7:0] start_count;
    logic [7:0] window_count;
    logic       window_end;

    assign window_count = count - start_count;
    assign window_end = run && counting && (timer >= 5'(WINDOW_CYCLES - 1));
    assign result_next = (window_count < COUNT_LIMIT) ? (result | (4'd1 << bit_index)) : result;
    assign done = window_end && (bit_index == 2'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= 2'd3;
            result <= 4'd0;
            counting <= 1'b0;
            timer <= 5'd0;
            start_count <= 8'd0;
            trial <= 4'd8;
        end else if (start) begin
            bit_index <= 2'd3;
            result <= 4'd0;
            counting <= 1'b0;
            timer <= 5'd0;
            trial <= 4'd8;
        end else if (run) begin
            if (!counting) begin
                if (timer >= 5'(SETTLE_CYCLES - 1)) begin
                    start_count <= count;
                    counting <= 1'b1;
                    timer <= 5'd0;
                end else begin
                    timer <= timer + 5'd1;
                end
            end else if (window_end) begin
                result <= result_next;
                counting <= 1'b0;
                timer <= 5'd0;
                if (bit_index != 2'd0) begin
                    bit_index <= bit_index - 2'd1;
                    trial <= result_next | (4'd1 << (bit_index - 2'd1));
                end else begin
                    trial <= result_next;
                end
            end else begin
                timer <= timer + 5'd1;
            end
        end
    end

endmodule
