// Tracking logic of the closed-loop decks in a d_cosim container

`timescale 1ps / 1ps

module loop_cosim #(
    parameter logic [11:0] PRESET_CODE = 12'h800,
    parameter logic [3:0]  TRACK_STEP = 4'd3,
    parameter int          PULL_IN_LSB = 1,
    parameter int          PULL_IN_CYCLES = 32
) (
    input  wire [16:0] control,
    output wire [21:0] status
);

    // ivlng gives the first node of each d_cosim list to the vector's top bit, so the
    // deck lists [clk rst_n early pfd_clr seen first lapn5 ... lapn0 tap4 ... tap0] and
    // [stepped hold word7 ... word0 flip11 ... flip0].
    wire clk = control[16];
    wire rst_n = control[15];
    wire early = control[14];
    wire pfd_clr = control[13];
    wire seen = control[12];
    wire first = control[11];
    wire [5:0] lapn = control[10:5];
    wire [4:0] tap = control[4:0];

    // A deck that holds rst_n high from time 0 gives the flops no reset, and the
    // bridges then show their unknown state as code 0. Pulse the internal reset
    // low at 1 ps so every run starts from a known state.
    logic power_on_n = 1'b1;
    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    wire reset_n = rst_n & power_on_n;

    // The quantiser cell's raw bits, decoded at the reference's falling edge as the product does
    wire signed [7:0] pulse_code;

    tdc_decode decoder (
        .clk_ref(clk),
        .rst_n(reset_n),
        .seen(seen),
        .first(first),
        .lapn(lapn),
        .tap(tap),
        .word(pulse_code),
        .cal_count()
    );

    // Tracking starts at the first reference edge with the PFD released. That edge
    // loads the integral path, as the sequencer's last frequency run does.
    // tracking starts low, so the code is the preset before the reset pulse too
    logic tracking = 1'b0;
    wire load = !pfd_clr && !tracking;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            tracking <= 1'b0;
        else if (!pfd_clr)
            tracking <= 1'b1;
    end

    wire integ_release;
    wire hold;

    pull_in #(
        .PULL_IN_LSB(PULL_IN_LSB),
        .PULL_IN_CYCLES(PULL_IN_CYCLES)
    ) rule (
        .clk(clk),
        .rst_n(reset_n),
        .arm(load),
        .track(tracking),
        .pulse_code(pulse_code),
        .waiting(hold),
        .integ_enable(integ_release)
    );

    wire [11:0] integ_code;

    integ_path integ (
        .clk(clk),
        .rst_n(reset_n),
        .enable(tracking && integ_release),
        .load(load),
        .load_code(PRESET_CODE),
        .load_step(TRACK_STEP),
        .early(early),
        .code(integ_code),
        .saturated()
    );

    // Edges at which the accumulator moved, for the bench's replay of the path
    logic stepped = 1'b0;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            stepped <= 1'b0;
        else
            stepped <= tracking && integ_release;
    end

    // d_cosim starts its outputs at zero at the operating point, so we send the code's
    // difference from the preset and the deck inverts the preset's ones again. The DAC
    // then holds the preset from the operating point on.
    wire [11:0] code = tracking ? integ_code : PRESET_CODE;
    assign status = {stepped, hold, pulse_code, code ^ PRESET_CODE};

endmodule
