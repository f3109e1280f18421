// Missing-reference watchdog, clocked by the feedback clock.
//
// The reference domain sends a toggle at a quarter of its rate. We pass it
// through two flops and raise lost when it has not changed for eight feedback
// cycles. lost clears as soon as the toggle moves again.

`timescale 1ns / 1ps

module ref_watchdog #(
    parameter logic [3:0] QUIET_LIMIT = 4'd8
) (
    input  logic fb_clk,
    input  logic rst_n,
    input  logic ref_toggle,
    output logic lost
);

    logic [1:0] toggle_sync;
    logic       toggle_seen;
    logic [3:0] quiet;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= 2'b00;
            toggle_seen <= 1'b0;
            quiet <= 4'd0;
            lost <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], ref_toggle};
            toggle_seen <= toggle_sync[1];
            if (toggle_sync[1] != toggle_seen) begin
                quiet <= 4'd0;
                lost <= 1'b0;
            end else if (quiet >= QUIET_LIMIT - 4'd1) begin
                lost <= 1'b1;
            end else begin
                quiet <= quiet + 4'd1;
            end
        end
    end

endmodule
