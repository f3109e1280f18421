// Band and integral code for each N, kept for relock.
//
// While locked the active entry is rewritten every cycle. When the band has not
// changed, the code's step since the last write is added to every other valid
// entry, so codes of other N follow the ring's drift. An entry pushed past either
// end of the DAC moves one band, keeping its frequency to within a few codes.
// The load port writes one entry from outside (a PHY restoring codes it saved) and
// wins over the locked write and the drift for that entry.

`timescale 1ns / 1ps

module code_store #(
    parameter logic [12:0] BAND_STEP = 13'd2000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [1:0]  write_select,
    input  logic [3:0]  write_band,
    input  logic [11:0] write_code,
    input  logic        load,
    input  logic [1:0]  load_select,
    input  logic [3:0]  load_band,
    input  logic [11:0] load_code,
    input  logic [1:0]  read_select,
    output logic        read_valid,
    output logic [3:0]  read_band,
    output logic [11:0] read_code,
    input  logic [1:0]  view_select,
    output logic        view_valid,
    output logic [3:0]  view_band,
    output logic [11:0] view_code
);

    logic [3:0]  valid;
    logic [3:0]  band [4];
    logic [11:0] code [4];

    logic               same_band;
    logic signed [13:0] delta;

    assign read_valid = valid[read_select];
    assign read_band = band[read_select];
    assign read_code = code[read_select];
    assign view_valid = valid[view_select];
    assign view_band = band[view_select];
    assign view_code = code[view_select];

    assign same_band = valid[write_select] && (band[write_select] == write_band);
    assign delta = $signed({2'b00, write_code}) - $signed({2'b00, code[write_select]});

    // Drifted entry, moved one band where it leaves the DAC's range
    function automatic logic [15:0] shifted(input logic [3:0] old_band, input logic [11:0] old_code,
                                            input logic signed [13:0] step);
        logic signed [14:0] moved;
        logic signed [14:0] across;
        moved = $signed({3'b000, old_code}) + step;
        if (moved > 15'sd4095) begin
            across = moved - $signed({2'b00, BAND_STEP});
            if (old_band == 4'd15)
                return {old_band, 12'd4095};
            return {old_band + 4'd1, (across < 0) ? 12'd0 : across[11:0]};
        end
        if (moved < 15'sd0) begin
            across = moved + $signed({2'b00, BAND_STEP});
            if (old_band == 4'd0)
                return {old_band, 12'd0};
            return {old_band - 4'd1, (across > 15'sd4095) ? 12'd4095 : across[11:0]};
        end
        return {old_band, moved[11:0]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 4'b0000;
            for (int index = 0; index < 4; index++) begin
                band[index] <= 4'd0;
                code[index] <= 12'h800;
            end
        end else begin
            for (int index = 0; index < 4; index++) begin
                if (load && index == load_select) begin
                    valid[index] <= 1'b1;
                    band[index] <= load_band;
                    code[index] <= load_code;
                end else if (write && index == write_select) begin
                    valid[index] <= 1'b1;
                    band[index] <= write_band;
                    code[index] <= write_code;
                end else if (write && valid[index] && same_band) begin
                    {band[index], code[index]} <= shifted(band[index], code[index], delta);
                end
            end
        end
    end

endmodule
