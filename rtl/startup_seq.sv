// Start-up and relock sequencer of poiseclk.
//
// After the bias settles we search the band with the DAC at mid code, then stop
// the ring and the divider and release both on a reference edge. With the PFD cleared
// and the pump only holding vcm, the word (reference to feedback edge) moves by the
// frequency error every cycle. A run takes the word at a
// baseline edge and again 2, 4 or 8 periods later, and steps the code by the
// difference, so the restart's own phase offset (the ring's start latency, up to a
// few ns) drops out. A small step goes straight on to the next, longer run without a
// restart; a large one, or a word at either end of its range, restarts. When the
// longest run steps by at most 2 LSB, the PFD is released, the bang-bang path tracks
// and the proportional path takes the phase in. A relock after an N change or a
// self-refresh exit starts the same way from the stored codes. No run starts before
// the pulse quantiser's trim is found (tdc_ready).

`timescale 1ns / 1ps

module startup_seq #(
    parameter int BIAS_CYCLES = 24,
    parameter int RESTART_CYCLES = 2,
    parameter int SATURATION_CYCLES = 16,
    parameter logic [12:0] BAND_STEP = 13'd2000,     // bands about 6.5% apart, DAC span 11 to 14%
    parameter logic [7:0] MAIN_LOW = 8'd64,
    parameter logic [7:0] MAIN_HIGH = 8'd192,
    parameter int MEASURE_BASELINE = 2,
    parameter int MEASURE_SHIFT = 10,
    parameter int ALIAS_STEP = 13,
    parameter int CONTINUE_LIMIT = 38,
    parameter int LEVEL_UP_LSB = 6,
    parameter int SETTLED_LSB = 2,
    parameter int PULL_IN_LSB = 1,
    parameter int PULL_IN_CYCLES = 32
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              hold,
    input  logic [1:0]        n_select,
    input  logic              sr_req,
    input  logic signed [7:0] pulse_code,
    input  logic [7:0]        count_delta,
    input  logic              tdc_ready,

    // band search
    output logic              search_start,
    output logic              search_run,
    input  logic [3:0]        search_trial,
    input  logic              search_done,
    input  logic [3:0]        search_result,

    // code store
    input  logic              stored_valid,
    input  logic [3:0]        stored_band,
    input  logic [11:0]       stored_code,

    // integral path
    input  logic [11:0]       integ_code,
    input  logic              integ_saturated,
    output logic              integ_enable,
    output logic              integ_load,
    output logic [11:0]       load_code,

    output logic [2:0]        state,
    output logic [2:0]        state_next,
    output logic [1:0]        active_select,
    output logic [3:0]        band,
    output logic [11:0]       code,
    output logic              started,
    output logic              measuring
);

    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, RESTART = 3'd2, MEASURE = 3'd3,
                           TRACK = 3'd4, SLEEP = 3'd5, FAIL = 3'd6;
    localparam logic [15:0] ACC_MID = 16'h8000;

    logic [5:0]  timer, timer_next;
    logic [1:0]  select_next;
    logic [3:0]  band_reg, band_next;
    logic [15:0] acc, acc_next;
    logic [1:0]  level, level_next;
    logic [4:0]  saturation, saturation_next;
    logic        calibrating, calibrating_next;
    logic [1:0]  window_hop, window_hop_next;
    logic        window_back;
    logic        pull_in_arm;
    logic        pull_in_track;
    logic        pull_in_release;
    logic signed [7:0] pulse_first;
    logic        running;
    logic        held;
    logic        want_search;
    logic        want_relock;
    logic        want_hop;

    // Measurement arithmetic
    logic               counting;
    logic               count_fast;
    logic               count_slow;
    logic               fast_seen;
    logic               slow_seen;
    logic               count_error;
    logic               out_of_range;
    logic               trusted;
    logic [1:0]         step_level;
    logic signed [8:0]  difference;
    logic               difference_small;
    logic signed [8:0]  estimate;
    logic [5:0]         measure_periods;
    logic               decide;
    logic signed [19:0] stepped;
    logic [15:0]        acc_measured;
    logic               settled;
    logic               small_step;
    logic               phase_inside;
    logic               in_window;

    // Hop arithmetic
    logic [11:0] hop_from;
    logic        hop_up;
    logic        hop_possible;
    logic [3:0]  hop_band;
    logic [11:0] hop_code;

    assign running = (state == SEARCH) || (state == RESTART) || (state == MEASURE) || (state == TRACK);
    assign band = (state == FAIL) ? 4'd0 : (state == SEARCH) ? search_trial : band_reg;
    assign code = (state == FAIL) ? 12'd0 : (state == TRACK) ? integ_code : acc[15:4];
    assign measuring = (state == MEASURE) && (timer != 6'd0);
    assign load_code = acc_next[15:4];

    // Periods from the baseline word to the run's word: 2, 4, 8, at 64, 32, 16 fine codes per LSB
    always_comb begin
        case (level)
            2'd0: measure_periods = 6'd2;
            2'd1: measure_periods = 6'd4;
            default: measure_periods = 6'd8;
        endcase
    end

    assign decide = (state == MEASURE) && (timer >= 6'(MEASURE_BASELINE) + measure_periods);

    // A feedback count off by a whole edge means the PFD word has aliased, so the
    // step is then a full one in the count's direction.
    assign counting = (state == MEASURE) && (timer >= 6'd2);
    assign fast_seen = count_fast || (counting && count_delta >= 8'd2);
    assign slow_seen = count_slow || (counting && count_delta == 8'd0);
    assign count_error = fast_seen || slow_seen;

    // The baseline word holds the restart's phase offset, which the difference takes off.
    // A word at either end of its range makes the difference a lower bound of the error;
    // both at the same end after a restart mean the first edge was already out of range,
    // so the ring is that far off in the baseline's direction.
    assign difference = 9'(pulse_code) - 9'(pulse_first);
    assign out_of_range = (pulse_code >= 8'sd127) || (pulse_code <= -8'sd127)
                       || (pulse_first >= 8'sd127) || (pulse_first <= -8'sd127);
    assign difference_small = (difference > -9'(ALIAS_STEP)) && (difference < 9'(ALIAS_STEP));
    assign estimate = fast_seen ? -9'(ALIAS_STEP) : slow_seen ? 9'(ALIAS_STEP)
                    : !(out_of_range && difference_small) ? difference
                    : (difference < 0 || (difference == 0 && pulse_first < 0)) ? -9'(ALIAS_STEP)
                    : 9'(ALIAS_STEP);
    assign trusted = !count_error && !out_of_range;
    assign step_level = trusted ? level : 2'd0;
    assign stepped = $signed({4'b0000, acc}) + ($signed(20'(estimate)) <<< (4'(MEASURE_SHIFT) - 4'(step_level)));
    assign acc_measured = (stepped < 0) ? 16'h0000 : (stepped > 20'sd65535) ? 16'hFFFF : stepped[15:0];
    assign settled = trusted && (estimate >= -9'(SETTLED_LSB)) && (estimate <= 9'(SETTLED_LSB));
    assign small_step = trusted && (estimate >= -9'(LEVEL_UP_LSB)) && (estimate <= 9'(LEVEL_UP_LSB));
    assign phase_inside = (pulse_code >= -8'(CONTINUE_LIMIT)) && (pulse_code <= 8'(CONTINUE_LIMIT));
    assign in_window = (acc_measured[15:8] >= MAIN_LOW) && (acc_measured[15:8] < MAIN_HIGH);

    pull_in #(
        .PULL_IN_LSB(PULL_IN_LSB),
        .PULL_IN_CYCLES(PULL_IN_CYCLES)
    ) rule (
        .clk(clk),
        .rst_n(rst_n),
        .arm(pull_in_arm),
        .track(pull_in_track),
        .pulse_code(pulse_code),
        .waiting(),
        .integ_enable(pull_in_release)
    );

    // One band towards the code's side, keeping the frequency
    assign hop_up = hop_from >= 12'h800;
    assign hop_possible = hop_up ? (band_reg != 4'd15) : (band_reg != 4'd0);
    assign hop_band = hop_up ? band_reg + 4'd1 : band_reg - 4'd1;
    assign window_back = hop_up ? window_hop[1] : window_hop[0];
    assign hop_code = hop_up ? ((hop_from < BAND_STEP[11:0]) ? 12'd0 : hop_from - BAND_STEP[11:0])
                             : ((13'(hop_from) + BAND_STEP > 13'd4095) ? 12'd4095
                                                                       : hop_from + BAND_STEP[11:0]);

    always_comb begin
        state_next = state;
        timer_next = (timer == 6'd63) ? timer : timer + 6'd1;
        select_next = active_select;
        band_next = (state == SEARCH) ? search_trial : band_reg;
        acc_next = acc;
        level_next = level;
        saturation_next = saturation;
        calibrating_next = calibrating;
        window_hop_next = window_hop;
        pull_in_arm = 1'b0;
        pull_in_track = 1'b0;
        search_start = 1'b0;
        search_run = 1'b0;
        integ_enable = 1'b0;
        integ_load = 1'b0;
        hop_from = acc[15:4];
        want_search = 1'b0;
        want_relock = 1'b0;
        want_hop = 1'b0;

        // Events by priority
        if (state == BIAS) begin
            select_next = n_select;
            // A PHY that restores its codes holds sr_req through the bias wait and
            // writes them, so the ring first starts from those codes.
            if (timer >= 6'(BIAS_CYCLES - 1)) begin
                if (sr_req) begin
                    state_next = SLEEP;
                    timer_next = 6'd0;
                end else begin
                    want_search = 1'b1;
                end
            end
        end else if (state == FAIL) begin
            timer_next = 6'd0;
        end else if (hold && running) begin
            // The ring keeps running on frozen codes, because the watchdog needs
            // feedback edges to see the reference return.
            timer_next = timer;
        end else if (held && running) begin
            // reference back after a stop: relock from the codes in use
            acc_next = {code, 4'b0000};
            level_next = 2'd0;
            saturation_next = 5'd0;
            state_next = RESTART;
            timer_next = 6'd0;
        end else if (sr_req && state != SLEEP) begin
            state_next = SLEEP;
            timer_next = 6'd0;
        end else if (state == SLEEP) begin
            timer_next = 6'd0;
            if (!sr_req) begin
                select_next = n_select;
                want_relock = 1'b1;
            end
        end else if (running && n_select != active_select) begin
            select_next = n_select;
            want_relock = 1'b1;
        end else if (state == SEARCH) begin
            search_run = 1'b1;
            if (search_done) begin
                band_next = search_result;
                state_next = RESTART;
                timer_next = 6'd0;
            end
        end else if (state == RESTART) begin
            if (timer >= 6'(RESTART_CYCLES - 1) && tdc_ready) begin
                state_next = MEASURE;
                timer_next = 6'd0;
            end
        end else if (state == MEASURE) begin
            if (decide) begin
                pull_in_arm = 1'b1;
                acc_next = acc_measured;
                hop_from = acc_measured[15:4];
                state_next = RESTART;
                timer_next = 6'd0;
                if ((acc_measured == 16'h0000 || acc_measured == 16'hFFFF) && !settled) begin
                    saturation_next = saturation + 5'd1;
                    if (saturation + 5'd1 >= 5'd2)
                        want_hop = 1'b1;
                end else begin
                    saturation_next = 5'd0;
                end

                // the code window is checked only after a search, so a relock never hops
                if (want_hop) begin
                end else if (settled && level == 2'd2) begin
                    // A target between two bands' windows would hop back and forth, so a code
                    // that asks to go back to the band just left is accepted where it is.
                    if (calibrating && !in_window && hop_possible && !window_back) begin
                        want_hop = 1'b1;
                        window_hop_next = hop_up ? 2'b01 : 2'b10;
                    end else begin
                        calibrating_next = 1'b0;
                        state_next = TRACK;
                        integ_load = 1'b1;
                    end
                end else begin
                    if (!trusted)
                        level_next = 2'd0;
                    else if (small_step && level != 2'd2)
                        level_next = level + 2'd1;
                    // while the phase stays well inside the word's range, the next run
                    // needs no restart: its baseline is the word of this edge
                    if (small_step && phase_inside) begin
                        state_next = MEASURE;
                        timer_next = 6'(MEASURE_BASELINE - 1);
                    end
                end
            end
        end else if (state == TRACK) begin
            pull_in_track = 1'b1;
            integ_enable = pull_in_release;
            timer_next = 6'd0;
            if (integ_saturated) begin
                saturation_next = saturation + 5'd1;
                if (saturation + 5'd1 >= 5'(SATURATION_CYCLES)) begin
                    hop_from = integ_code;
                    want_hop = 1'b1;
                end
            end else begin
                saturation_next = 5'd0;
            end
        end

        // Relock from the store, or a full search for an N never locked
        if (want_relock) begin
            if (stored_valid) begin
                band_next = stored_band;
                acc_next = {stored_code, 4'b0000};
                level_next = 2'd0;
                saturation_next = 5'd0;
                state_next = RESTART;
                timer_next = 6'd0;
            end else begin
                want_search = 1'b1;
            end
        end

        if (want_search) begin
            search_start = 1'b1;
            acc_next = ACC_MID;
            level_next = 2'd0;
            saturation_next = 5'd0;
            calibrating_next = 1'b1;
            window_hop_next = 2'b00;
            state_next = SEARCH;
            timer_next = 6'd0;
        end

        if (want_hop) begin
            saturation_next = 5'd0;
            level_next = 2'd0;
            timer_next = 6'd0;
            if (hop_possible) begin
                band_next = hop_band;
                acc_next = {hop_code, 4'b0000};
                state_next = RESTART;
            end else begin
                state_next = FAIL;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= 6'd0;
            active_select <= 2'd0;
            band_reg <= 4'd0;
            acc <= ACC_MID;
            level <= 2'd0;
            saturation <= 5'd0;
            calibrating <= 1'b0;
            window_hop <= 2'b00;
            pulse_first <= 8'sd0;
            started <= 1'b0;
            held <= 1'b1;
            count_fast <= 1'b0;
            count_slow <= 1'b0;
        end else begin
            count_fast <= fast_seen && (state == MEASURE);
            count_slow <= slow_seen && (state == MEASURE);
            held <= hold;
            state <= state_next;
            timer <= timer_next;
            active_select <= select_next;
            band_reg <= band_next;
            acc <= acc_next;
            level <= level_next;
            saturation <= saturation_next;
            calibrating <= calibrating_next;
            window_hop <= window_hop_next;
            started <= 1'b1;
            if (state == MEASURE && timer == 6'(MEASURE_BASELINE))
                pulse_first <= pulse_code;
        end
    end

endmodule
