// poiseclk_ctrl's PFD clear at the hand-over to tracking, in a d_cosim container

`timescale 1ps / 1ps

module handover_cosim (
    input  wire [1:0] control,
    output wire       pfd_run
);

    // ivlng gives the first node of each d_cosim list to the vector's top bit, so the
    // deck lists [clk track].
    wire clk = control[1];
    wire track = control[0];

    logic power_on_n = 1'b1;
    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    poiseclk_ctrl ctrl (
        .clk_ref(clk),
        .rst_n(power_on_n),
        .n_sel(2'b11),
        .sr_req(1'b1),
        .fb_clk(1'b0),
        .early(1'b0),
        .pulse_code(8'sd0),
        .lock_wide(1'b1),
        .cal_count(9'd200),
        .store_write(1'b0),
        .store_select(2'b00),
        .store_band(4'd0),
        .store_code(12'd0),
        .en_bias(),
        .en_ring(),
        .en_pump(),
        .pfd_clr(),
        .div_rstb(),
        .sel(),
        .band(),
        .code(),
        .locked(),
        .cal_fail(),
        .ref_lost(),
        .tdc_cal(),
        .tdc_trim(),
        .stored_valid(),
        .stored_band(),
        .stored_code()
    );

    // The sequencer's state moves from SLEEP to TRACK on the first reference rising
    // edge that sees track high, as its own register would. The rest of the logic runs
    // as it is, so pfd_clr comes out exactly as the product makes it.
    localparam logic [2:0] TRACK = 3'd4, SLEEP = 3'd5;

    initial force ctrl.state = SLEEP;

    always @(posedge clk)
        if (track)
            force ctrl.state = TRACK;
        else
            force ctrl.state = SLEEP;

    // d_cosim starts its outputs at zero, which is the cleared PFD
    assign pfd_run = !ctrl.pfd_clr;

endmodule
