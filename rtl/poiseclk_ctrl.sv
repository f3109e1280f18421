// Start-up logic of poiseclk, clocked by the 50 MHz reference.
//
// The sequencer brings up the bias, searches the band, restarts ring and divider
// together and measures the frequency error before the bang-bang path tracks.
// Feedback edges are counted in Gray code in the feedback domain and read on the
// reference's falling edge. A watchdog in the feedback domain stops the pump and
// drops lock at once when the reference stops, and lets go only on reference edges.
// The pulse quantiser's trim is found once after the bias wait, while the search runs.

`timescale 1ns / 1ps

module poiseclk_ctrl (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic [1:0]        n_sel,
    input  logic              sr_req,
    input  logic              fb_clk,
    input  logic              early,
    input  logic signed [7:0] pulse_code,
    input  logic              lock_wide,
    input  logic [8:0]        cal_count,
    input  logic              store_write,
    input  logic [1:0]        store_select,
    input  logic [3:0]        store_band,
    input  logic [11:0]       store_code,
    output logic              en_bias,
    output logic              en_ring,
    output logic              en_pump,
    output logic              pfd_clr,
    output logic              div_rstb,
    output logic [1:0]        sel,
    output logic [3:0]        band,
    output logic [11:0]       code,
    output logic              locked,
    output logic              cal_fail,
    output logic              ref_lost,
    output logic              tdc_cal,
    output logic [5:0]        tdc_trim,
    output logic              stored_valid,
    output logic [3:0]        stored_band,
    output logic [11:0]       stored_code
);

    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, RESTART = 3'd2, MEASURE = 3'd3, TRACK = 3'd4,
                           SLEEP = 3'd5, FAIL = 3'd6;
    localparam logic [3:0] TRACK_STEP = 4'd3;

    // Feedback count in the feedback domain
    logic [7:0] fb_count;
    logic [7:0] fb_gray;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= 8'd0;
            fb_gray <= 8'd0;
        end else begin
            fb_count <= fb_count + 8'd1;
            fb_gray <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
        end
    end

    // At lock the feedback edge sits on the reference's rising edge, so the count
    // is read half a period away from it.
    logic [7:0] gray_capture;
    logic [7:0] gray_sync;
    logic [7:0] count;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_capture <= 8'd0;
            gray_sync <= 8'd0;
        end else begin
            gray_capture <= fb_gray;
            gray_sync <= gray_capture;
        end
    end

    // The comparator holds wide from the PFD event at the rising edge, so it is
    // read half a period later, with the word of the same edge.
    logic wide;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            wide <= 1'b1;
        else
            wide <= lock_wide;
    end

    always_comb begin
        count[7] = gray_sync[7];
        for (int index = 6; index >= 0; index--)
            count[index] = count[index + 1] ^ gray_sync[index];
    end

    // Feedback edges since the last reference edge
    logic [7:0] count_q;
    logic [7:0] count_delta;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            count_q <= 8'd0;
        else
            count_q <= count;
    end

    assign count_delta = count - count_q;

    // Reference toggle for the watchdog, a quarter of the reference rate
    logic [1:0] ref_divider;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_divider <= 2'd0;
        else
            ref_divider <= ref_divider + 2'd1;
    end

    logic lost;

    ref_watchdog watchdog (
        .fb_clk(fb_clk),
        .rst_n(rst_n),
        .ref_toggle(ref_divider[1]),
        .lost(lost)
    );

    // The reference-domain flops have no clock while the reference is stopped, so
    // the flag sets hold asynchronously and only its release waits for two edges.
    // Reset sets it too, which keeps the pump off until the reference runs.
    logic [1:0] hold_sync;
    logic       hold;
    logic       hold_set;

    assign hold_set = lost || !rst_n;

    always_ff @(posedge clk_ref or posedge hold_set) begin
        if (hold_set)
            hold_sync <= 2'b11;
        else
            hold_sync <= {hold_sync[0], 1'b0};
    end

    assign hold = hold_sync[1];

    // Sequencer and its blocks
    logic [2:0]  state;
    logic [2:0]  state_next;
    logic [1:0]  active_select;
    logic        started;
    logic        measuring;
    logic        search_start;
    logic        search_run;
    logic [3:0]  search_trial;
    logic        search_done;
    logic [3:0]  search_result;
    logic        restore_valid;
    logic [3:0]  restore_band;
    logic [11:0] restore_code;
    logic [11:0] integ_code;
    logic        integ_saturated;
    logic        integ_enable;
    logic        integ_load;
    logic [11:0] load_code;
    logic        locked_q;
    logic        tdc_ready;

    startup_seq sequencer (
        .clk(clk_ref),
        .rst_n(rst_n),
        .hold(hold),
        .n_select(n_sel),
        .sr_req(sr_req),
        .pulse_code(pulse_code),
        .count_delta(count_delta),
        .tdc_ready(tdc_ready),
        .search_start(search_start),
        .search_run(search_run),
        .search_trial(search_trial),
        .search_done(search_done),
        .search_result(search_result),
        .stored_valid(restore_valid),
        .stored_band(restore_band),
        .stored_code(restore_code),
        .integ_code(integ_code),
        .integ_saturated(integ_saturated),
        .integ_enable(integ_enable),
        .integ_load(integ_load),
        .load_code(load_code),
        .state(state),
        .state_next(state_next),
        .active_select(active_select),
        .band(band),
        .code(code),
        .started(started),
        .measuring(measuring)
    );

    band_search search (
        .clk(clk_ref),
        .rst_n(rst_n),
        .start(search_start),
        .run(search_run),
        .count(count),
        .trial(search_trial),
        .done(search_done),
        .result_next(search_result)
    );

    integ_path integ (
        .clk(clk_ref),
        .rst_n(rst_n),
        .enable(integ_enable && !hold),
        .load(integ_load),
        .load_code(load_code),
        .load_step(TRACK_STEP),
        .early(early),
        .code(integ_code),
        .saturated(integ_saturated)
    );

    lock_detect detector (
        .clk(clk_ref),
        .rst_n(rst_n),
        .tracking(state == TRACK),
        .tracking_next(state_next == TRACK),
        .wide(wide),
        .pulse_code(pulse_code),
        .count_delta(count_delta),
        .locked(locked_q)
    );

    code_store store (
        .clk(clk_ref),
        .rst_n(rst_n),
        .write(locked_q),
        .write_select(active_select),
        .write_band(band),
        .write_code(integ_code),
        .read_select(n_sel),
        .read_valid(restore_valid),
        .read_band(restore_band),
        .read_code(restore_code),
        .load(store_write),
        .load_select(store_select),
        .load_band(store_band),
        .load_code(store_code),
        .view_select(store_select),
        .view_valid(stored_valid),
        .view_band(stored_band),
        .view_code(stored_code)
    );

    tdc_calibrate calibration (
        .clk(clk_ref),
        .rst_n(rst_n),
        .start(state == BIAS && state_next != BIAS),
        .cal_count(cal_count),
        .cal(tdc_cal),
        .trim(tdc_trim),
        .done(tdc_ready)
    );

    // The PFD is let go on the falling edge after tracking starts. The restart leaves fb a few
    // ns late, so a clear released on the rising edge that starts tracking takes that fb edge as
    // the PFD's first event, and the PFD then pairs every fb edge with the next reference edge,
    // a whole period off. From the falling edge it pairs correctly for fb within half a period.
    logic clear_hold;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            clear_hold <= 1'b1;
        else
            clear_hold <= state != TRACK;
    end

    // Outputs
    assign en_bias = started && (state != FAIL);
    assign en_ring = (state == SEARCH) || (state == RESTART) || (state == MEASURE) || (state == TRACK);
    // The pump shifts the ring by up to 0.56% through vcm, and turning it on pulls vcm
    // down for some 300 ns, so it stays on behind the cleared PFD from the search on and
    // every frequency run reads the ring as tracking will run it.
    assign en_pump = ((state == SEARCH) || (state == RESTART) || (state == MEASURE) || (state == SLEEP)
                      || (state == TRACK)) && !hold;
    assign pfd_clr = (state != TRACK) || clear_hold;
    assign div_rstb = (state == SEARCH) || (state == MEASURE) || (state == TRACK);
    assign sel = active_select;
    assign locked = locked_q && !hold;
    assign cal_fail = state == FAIL;
    assign ref_lost = hold;

endmodule
