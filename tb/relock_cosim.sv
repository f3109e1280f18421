// Start-up logic of the relock deck in a d_cosim container

`timescale 1ps / 1ps

module relock_cosim #(
    parameter logic [1:0]  N_SELECT = 2'd3,
    parameter logic [3:0]  STORE_BAND = 4'd0,
    parameter logic [11:0] STORE_CODE = 12'h800
) (
    input  wire [18:0] control,
    // Two ports of 21 bits, not one of 42: ngspice's Icarus shim (ivlng) keeps a port's value in
    // 32 bits, and a change in a wider port never leaves its output loop, so the run hangs.
    output wire [20:0] status_high,
    output wire [20:0] status_low
);

    // The deck lists [ref rst_n sr_req fb early wide seen first lapn5 ... lapn0 tap4 ... tap0]
    // and [en_bias en_ring en_pump pfd_clr div_rstb sel1 sel0 band3 ... band0 code11 ... code0
    // tdc_cal trim5 ... trim0 locked state2 ... state0 word7 ... word0], the outputs over
    // status_high then status_low.
    wire clk_ref = control[18];
    wire rst_n = control[17];
    wire sr_req = control[16];
    wire fb_clk = control[15];
    wire early = control[14];
    wire lock_wide = control[13];
    wire seen = control[12];
    wire first = control[11];
    wire [5:0] lapn = control[10:5];
    wire [4:0] tap = control[4:0];

    wire signed [7:0] pulse_code;
    wire [8:0] cal_count;
    wire tdc_cal;

    tdc_decode decoder (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .seen(seen),
        .first(first),
        .lapn(lapn),
        .tap(tap),
        .word(pulse_code),
        .cal_count(cal_count)
    );

    // The PHY's restore: one write of the store's load port on the first edge after reset
    logic written;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            written <= 1'b0;
        else
            written <= 1'b1;
    end

    wire en_bias, en_ring, en_pump, pfd_clr, div_rstb, locked;
    wire [1:0] sel;
    wire [3:0] band;
    wire [11:0] code;
    wire [5:0] tdc_trim;

    poiseclk_ctrl ctrl (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .n_sel(N_SELECT),
        .sr_req(sr_req),
        .fb_clk(fb_clk),
        .early(early),
        .pulse_code(pulse_code),
        .lock_wide(lock_wide),
        .cal_count(cal_count),
        .store_write(!written),
        .store_select(N_SELECT),
        .store_band(STORE_BAND),
        .store_code(STORE_CODE),
        .en_bias(en_bias),
        .en_ring(en_ring),
        .en_pump(en_pump),
        .pfd_clr(pfd_clr),
        .div_rstb(div_rstb),
        .sel(sel),
        .band(band),
        .code(code),
        .locked(locked),
        .cal_fail(),
        .ref_lost(),
        .tdc_cal(tdc_cal),
        .tdc_trim(tdc_trim),
        .stored_valid(),
        .stored_band(),
        .stored_code()
    );

    // The deck holds the bias on from the operating point, as it stays on through self-refresh, so
    // the bias wait is cut to two edges. Every reference cycle before the exit runs the quantiser's
    // ring for half a period with no feedback edge.
    defparam ctrl.sequencer.BIAS_CYCLES = 2;

    assign {status_high, status_low} = {en_bias, en_ring, en_pump, pfd_clr, div_rstb, sel, band, code,
                                        tdc_cal, tdc_trim, locked, ctrl.state, pulse_code};

endmodule
