// Tracking logic of the closed-loop decks in a d_cosim container

`timescale 1ps / 1ps

module loop_cosim #(
    parameter logic [11:0] PRESET_CODE = 12'h800,
    parameter logic [3:0]  TRACK_STEP = 4'd3,
    parameter int          PULL_IN_LSB = 1,
    parameter int          PULL_IN_CYCLES = 32,
    parameter real         PULSE_LSB_PS = 100.0
) (
    input  wire [4:0]  control,
    output wire [13:0] status
);

    // ivlng gives the first node of each d_cosim list to the vector's top bit, so the
    // deck lists [clk rst_n early fb pfd_clr] and [stepped hold flip11 ... flip0].
    wire clk = control[4];
    wire rst_n = control[3];
    wire early = control[2];
    wire fb = control[1];
    wire pfd_clr = control[0];

    // A deck that holds rst_n high from time 0 gives the flops no reset, and the
    // bridges then show their unknown state as code 0. Pulse the internal reset
    // low at 1 ps so every run starts from a known state.
    logic power_on_n = 1'b1;
    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    wire reset_n = rst_n & power_on_n;

    // Pulse quantiser stand-in
    // No cell makes the PFD word yet. This model takes the time from each reference
    // edge to its nearest feedback edge, in steps of PULSE_LSB_PS, 8 bits signed and
    // saturating at 127. The word of one edge is formed at the reference's falling
    // edge, so the logic reads it at the next rising edge, as it reads the product's.
    // Its edges come through adc_bridges, so each carries up to one time step of error.
    realtime ref_at, fb_last, fb_before, fb_after;
    logic have_ref = 1'b0, have_last = 1'b0, have_before = 1'b0, have_after = 1'b0;
    logic signed [7:0] pulse_code = 8'sd127;

    function automatic logic signed [7:0] quantised(input real delay_ps);
        real steps;
        steps = delay_ps / PULSE_LSB_PS;
        if (steps >= 127.0)
            return 8'sd127;
        if (steps <= -127.0)
            return -8'sd127;
        return 8'($rtoi(steps + ((steps >= 0.0) ? 0.5 : -0.5)));
    endfunction

    always @(posedge fb) begin
        if (have_ref && !have_after && $realtime > ref_at) begin
            fb_after = $realtime;
            have_after = 1'b1;
        end
        fb_last = $realtime;
        have_last = 1'b1;
    end

    always @(posedge clk) begin
        ref_at = $realtime;
        have_ref = 1'b1;
        fb_before = fb_last;
        have_before = have_last;
        have_after = 1'b0;
    end

    always @(negedge clk) begin
        if (!have_ref)
            pulse_code = 8'sd127;
        else if (have_after && (!have_before || fb_after - ref_at < ref_at - fb_before))
            pulse_code = quantised(fb_after - ref_at);
        else if (have_before)
            pulse_code = quantised(fb_before - ref_at);
        else
            pulse_code = 8'sd127;
    end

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
    assign status = {stepped, hold, code ^ PRESET_CODE};

endmodule
