// Trim search of the pulse quantiser's LSB.
//
// Once after the bias is up we run a successive approximation of trim, MSB first,
// against the quantiser's count of one reference period in calibration (200 LSB of
// 100 ps). A higher trim shortens the LSB and raises the count, so a trial bit is kept
// while the count is at most the target. The trim then holds until reset.

`timescale 1ns / 1ps

module tdc_calibrate #(
    parameter int LATENCY_CYCLES = 2,
    parameter logic [8:0] TARGET_COUNT = 9'd200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] cal_count,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

    logic [2:0] bit_index;
    logic [2:0] timer;
    logic       running;
    logic [5:0] kept;

    // A count at or below the target leaves the LSB at least nominal, so the bit stays.
    assign kept = (cal_count <= TARGET_COUNT) ? trim : trim & ~(6'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            done <= 1'b0;
            trim <= 6'b100000;
            bit_index <= 3'd5;
            timer <= 3'd0;
        end else if (!running && !done) begin
            if (start) begin
                running <= 1'b1;
                trim <= 6'b100000;
                bit_index <= 3'd5;
                timer <= 3'd0;
            end
        end else if (running) begin
            if (timer >= 3'(LATENCY_CYCLES - 1)) begin
                timer <= 3'd0;
                if (bit_index == 3'd0) begin
                    trim <= kept;
                    running <= 1'b0;
                    done <= 1'b1;
                end else begin
                    trim <= kept | (6'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                end
            end else begin
                timer <= timer + 3'd1;
            end
        end
    end

    assign cal = running;

endmodule
