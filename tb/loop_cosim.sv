// integ_path in a d_cosim container for the closed-loop decks

`timescale 1ps / 1ps

module loop_cosim #(
    parameter logic [11:0] PRESET_CODE = 12'h800,
    parameter logic [3:0]  PRESET_STEP = 4'd8
) (
    input  wire [2:0]  control,
    output wire [11:0] code
);

    // ivlng gives the first node of the d_cosim list to the vector's top bit, so the
    // deck lists [clk rst_n early] and [code11 ... code0].
    wire clk = control[2];
    wire rst_n = control[1];
    wire early = control[0];

    // A deck that holds rst_n high from time 0 gives the flops no reset, and the
    // bridges then show their unknown state as code 0. Pulse the internal reset
    // low at 1 ps so every run starts from a known state.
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

    wire [11:0] integ_code;

    integ_path integ (
        .clk(clk),
        .rst_n(reset_n),
        .enable(1'b1),
        .load(load),
        .load_code(PRESET_CODE),
        .load_step(PRESET_STEP),
        .early(early),
        .code(integ_code),
        .saturated()
    );

    // The preset drives the DAC from time 0, so the ring starts at its preset frequency
    // rather than at the reset code until the first reference edge.
    assign code = load ? PRESET_CODE : integ_code;

endmodule
