// Reset test: every output bit of poiseclk_ctrl must be known in and after reset

`timescale 1ns / 1ps

module reset_test;

    logic              clk_ref = 1'b0;
    logic              rst_n = 1'b1;
    logic [1:0]        n_sel = 2'b11;
    logic              sr_req = 1'b0;
    logic              fb_clk = 1'b0;
    logic              early = 1'b0;
    logic signed [7:0] pulse_code = 8'sd0;
    logic              lock_wide = 1'b0;
    logic [8:0]        cal_count = 9'd0;
    logic              store_write = 1'b0;
    logic [1:0]        store_select = 2'd0;
    logic [3:0]        store_band = 4'd0;
    logic [11:0]       store_code = 12'd0;

    logic        en_bias, en_ring, en_pump, pfd_clr, div_rstb, locked, cal_fail, ref_lost;
    logic [1:0]  sel;
    logic [3:0]  band;
    logic [11:0] code;
    logic        tdc_cal, stored_valid;
    logic [5:0]  tdc_trim;
    logic [3:0]  stored_band;
    logic [11:0] stored_code;

    poiseclk_ctrl dut (.*);

    localparam int WIDTH = 51;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;

    assign outputs = {en_bias, en_ring, en_pump, pfd_clr, div_rstb, sel, band, code,
                      locked, cal_fail, ref_lost, tdc_cal, tdc_trim, stored_valid, stored_band,
                      stored_code};

    // Bit by bit, because a reduction would let one known bit hide another.
    task automatic sample();
        for (int index = 0; index < WIDTH; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
    endtask

    always #10 clk_ref = ~clk_ref;

    initial begin
        // power-up leaves every flop unknown until reset is asserted
        #1 rst_n = 1'b0;

        // in reset, before any clock edge
        #1 sample();

        // in reset with the reference running
        repeat (4) @(posedge clk_ref);
        #1 sample();

        // after release, through the bias wait and into the search
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk_ref);
            #1 sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
