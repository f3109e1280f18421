// integ_path in a d_cosim container for the closed-loop decks

`timescale 1ps / 1ps

module loop_cosim #(
    parameter logic [11:0] PRESET_CODE = 12'h800,
    parameter logic [3:0]  PRESET_STEP = 4'd8
) (
    input  wire [2:0]  control,
    output wire [11:0] code
);

    wire clk = control[2];
    wire rst_n = control[1];
    wire early = control[0];

    // ivlng sets every input to 0 before the processes start, so a deck that
    // holds rst_n low from time 0 gives no falling edge. A short low pulse at
    // 1 ps resets the flops anyway, so no X ever reaches the DAC.
    logic power_on_n = 1'b1;
    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    wire reset_n = rst_n & power_on_n;

    // Preset load on the first edge after reset
    logic load;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            load <= 1'b1;
        else
            load <= 1'b0;
    end

    integ_path integ (
        .clk(clk),
        .rst_n(reset_n),
        .enable(1'b1),
        .load(load),
        .load_code(PRESET_CODE),
        .load_step(PRESET_STEP),
        .early(early),
        .code(code),
        .saturated()
    );

endmodule
