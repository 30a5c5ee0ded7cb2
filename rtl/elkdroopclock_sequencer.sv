module elkdroopclock_sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       window_reset_n,
    input  logic       restart,
    input  logic [5:0] preset,
    input  logic [1:0] odiv_setting,
    input  logic [9:0] div4_count,
    input  logic [1:0] phase_pattern,
    input  logic       lo,
    input  logic       hi,
    output logic [5:0] band,
    output logic       hold,
    output logic       ring_run,
    output logic [1:0] odiv,
    output logic       locked,
    output logic       cal_fail,
    output logic       searching,
    output logic [9:0] window_count
);

    localparam int START_CYCLES = 16;
    localparam int SETTLE_CYCLES = 4;
    localparam int TRIAL_CYCLES = 48;
    localparam int TRIAL_TARGET = 192;
    localparam int WINDOW_CYCLES = 32;
    localparam int WINDOW_TARGET = 128;
    localparam int FILTER_CYCLES = 16;
    localparam int REST_CYCLES = 32;
    localparam int STEADY_CYCLES = 64;
    localparam int UNLOCKED_WINDOWS = 8;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        START   = 3'd1,
        SEARCH  = 3'd2,
        TRACK   = 3'd3,
        CALFAIL = 3'd4
    } state_t;

    state_t state;
    state_t state_next;

    // search
    logic [5:0] band_code;
    logic [2:0] trial_bit;
    logic       choosing;
    logic [5:0] kept_code, rejected_code;
    logic [9:0] kept_count, rejected_count;
    logic       any_kept, any_rejected;
    logic       odiv_released;

    // timing, cleared while the reference is lost
    logic [5:0] timer;
    logic [9:0] window_start;
    logic [4:0] lo_run, hi_run;
    logic [5:0] rest;
    logic [6:0] steady;
    logic [1:0] pattern_last;
    logic       previous_good;
    logic [1:0] bad_run;
    logic       bad_high;
    logic [3:0] unlocked;

    // window arithmetic
    logic [9:0] count;
    logic       trial_end;
    logic       keep;
    logic [9:0] kept_distance, rejected_distance;
    logic [5:0] chosen_code;
    logic       resting;
    logic       window_end;
    logic       count_high, count_exact, count_good;
    logic       pattern_changed;
    logic       want_faster, want_slower;
    logic       at_end;
    logic       lock_now, drop_now;
    logic       give_up;
    logic       out_of_bank;
    logic       search_begin;

    assign count = div4_count - window_start;

    // trial: band set at timer 0, start sample after the settling cycles, end sample 48 later
    assign trial_end = state == SEARCH && !choosing && timer == 6'(SETTLE_CYCLES + TRIAL_CYCLES - 1);

    // a higher code is slower, so a count at or above the target keeps the bit
    assign keep = count >= 10'(TRIAL_TARGET);

    function automatic logic [9:0] distance(input logic [9:0] value);
        return value >= 10'(TRIAL_TARGET) ? value - 10'(TRIAL_TARGET) : 10'(TRIAL_TARGET) - value;
    endfunction

    assign kept_distance = distance(kept_count);
    assign rejected_distance = distance(rejected_count);

    always_comb begin
        if (!any_kept) chosen_code = '0;
        else if (!any_rejected) chosen_code = kept_code;
        else if (kept_distance <= rejected_distance) chosen_code = kept_code;
        else chosen_code = rejected_code;
    end

    // tracking
    assign resting = rest != '0;
    assign window_end = state == TRACK && !resting && timer == 6'(WINDOW_CYCLES - 1);
    assign count_high = count > 10'(WINDOW_TARGET);
    assign count_exact = count == 10'(WINDOW_TARGET);
    assign count_good = count >= 10'(WINDOW_TARGET - 1) && count <= 10'(WINDOW_TARGET + 1);
    assign pattern_changed = phase_pattern != pattern_last;

    assign want_faster = lo_run == 5'(FILTER_CYCLES) && !hi;
    assign want_slower = hi_run == 5'(FILTER_CYCLES) && !lo;
    assign at_end = (want_faster && band_code == 6'd0) || (want_slower && band_code == 6'd63);

    assign lock_now = window_end && !locked && count_good && previous_good
                   && steady == 7'(STEADY_CYCLES);

    // one count off is kept unless three such windows in a row lean the same way; a sampling
    // edge that jitters across a div4 edge reads +1 then -1 and so never builds a run
    always_comb begin
        drop_now = 1'b0;
        if (state == TRACK && locked && !resting) begin
            if (pattern_changed) drop_now = 1'b1;
            if (window_end && !count_good) drop_now = 1'b1;
            if (window_end && !count_exact && bad_run == 2'd2 && bad_high == count_high)
                drop_now = 1'b1;
        end
    end

    assign give_up = window_end && !locked && !lock_now && unlocked == 4'(UNLOCKED_WINDOWS - 1);

    // far outside the bank the detector only beats, vctrl stays near the middle and lo and hi
    // never hold, so the count of the last unlocked window decides at the end codes
    assign out_of_bank = (band_code == 6'd0 && count < 10'(WINDOW_TARGET - 1))
                      || (band_code == 6'd63 && count > 10'(WINDOW_TARGET + 1));

    // next state
    always_comb begin
        state_next = state;
        case (state)
            OFF:     state_next = START;
            START:   if (restart || timer == 6'(START_CYCLES - 1)) state_next = SEARCH;
            SEARCH:  if (restart) state_next = SEARCH;
                     else if (choosing) state_next = TRACK;
            TRACK:   if (restart) state_next = SEARCH;
                     else if (give_up && out_of_bank) state_next = CALFAIL;
                     else if (give_up) state_next = SEARCH;
                     else if (at_end && !resting) state_next = CALFAIL;
            CALFAIL: if (restart) state_next = SEARCH;
            default: state_next = OFF;
        endcase
    end

    assign search_begin = state_next == SEARCH && (state != SEARCH || restart || give_up);

    // state, band and search
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= OFF;
            band_code <= '0;
            trial_bit <= '0;
            choosing <= 1'b0;
            kept_code <= '0;
            rejected_code <= '0;
            kept_count <= '0;
            rejected_count <= '0;
            any_kept <= 1'b0;
            any_rejected <= 1'b0;
            odiv_released <= 1'b0;
            ring_run <= 1'b0;
            hold <= 1'b1;
            odiv <= 2'b11;
            cal_fail <= 1'b0;
            searching <= 1'b0;
            window_count <= '0;
        end else begin
            state <= state_next;
            ring_run <= 1'b1;
            hold <= state_next != TRACK;
            cal_fail <= state_next == CALFAIL;
            searching <= state_next == SEARCH;

            if (state == OFF) band_code <= preset;

            if (search_begin) begin
                band_code <= 6'b100000;
                trial_bit <= 3'd5;
                choosing <= 1'b0;
                any_kept <= 1'b0;
                any_rejected <= 1'b0;
            end else if (trial_end) begin
                window_count <= count;
                if (keep) begin
                    kept_code <= band_code;
                    kept_count <= count;
                    any_kept <= 1'b1;
                end else begin
                    rejected_code <= band_code;
                    rejected_count <= count;
                    any_rejected <= 1'b1;
                end
                if (trial_bit == 3'd0) begin
                    choosing <= 1'b1;
                end else begin
                    trial_bit <= trial_bit - 1'b1;
                    band_code <= (keep ? band_code : band_code & ~(6'd1 << trial_bit))
                               | (6'd1 << (trial_bit - 1'b1));
                end
            end else if (state == SEARCH && choosing) begin
                band_code <= chosen_code;
                choosing <= 1'b0;
            end else if (state == TRACK && state_next == TRACK && !resting) begin
                if (want_faster && band_code != 6'd0) band_code <= band_code - 1'b1;
                else if (want_slower && band_code != 6'd63) band_code <= band_code + 1'b1;
            end

            if (window_end) window_count <= count;

            if (state_next != TRACK) odiv_released <= 1'b0;
            else if (lock_now) odiv_released <= 1'b1;

            if (state_next == TRACK && (odiv_released || lock_now)) odiv <= odiv_setting;
            else odiv <= 2'b11;
        end

    // windows, filters and lock
    always_ff @(posedge clk or negedge window_reset_n)
        if (!window_reset_n) begin
            timer <= '0;
            window_start <= '0;
            lo_run <= '0;
            hi_run <= '0;
            rest <= '0;
            steady <= '0;
            pattern_last <= '0;
            previous_good <= 1'b0;
            bad_run <= '0;
            bad_high <= 1'b0;
            unlocked <= '0;
            locked <= 1'b0;
        end else begin
            timer <= timer + 1'b1;

            pattern_last <= phase_pattern;
            if (state != TRACK || pattern_changed) steady <= '0;
            else if (steady != 7'(STEADY_CYCLES)) steady <= steady + 1'b1;

            if (state != TRACK || !lo) lo_run <= '0;
            else if (lo_run != 5'(FILTER_CYCLES)) lo_run <= lo_run + 1'b1;
            if (state != TRACK || !hi) hi_run <= '0;
            else if (hi_run != 5'(FILTER_CYCLES)) hi_run <= hi_run + 1'b1;

            if (resting) rest <= rest - 1'b1;

            if (state_next != state || search_begin) begin
                timer <= '0;
                window_start <= div4_count;
                rest <= '0;
                previous_good <= 1'b0;
                bad_run <= '0;
                unlocked <= '0;
                locked <= 1'b0;
            end else if (state == SEARCH) begin
                if (timer == 6'(SETTLE_CYCLES - 1)) window_start <= div4_count;
                if (trial_end || choosing) timer <= '0;
            end else if (state == TRACK) begin
                if ((want_faster || want_slower) && !resting) begin
                    // the window in progress spans the step, so it is dropped
                    rest <= 6'(REST_CYCLES);
                    timer <= '0;
                    window_start <= div4_count;
                end else if (resting) begin
                    timer <= '0;
                    window_start <= div4_count;
                end else if (window_end) begin
                    timer <= '0;
                    window_start <= div4_count;
                end

                if (drop_now) begin
                    locked <= 1'b0;
                    previous_good <= 1'b0;
                    bad_run <= '0;
                    unlocked <= '0;
                end else if (window_end) begin
                    if (locked) begin
                        if (count_exact) begin
                            bad_run <= '0;
                        end else if (bad_run != '0 && bad_high == count_high) begin
                            bad_run <= bad_run + 1'b1;
                        end else begin
                            bad_run <= 2'd1;
                            bad_high <= count_high;
                        end
                    end else if (lock_now) begin
                        locked <= 1'b1;
                        bad_run <= '0;
                        unlocked <= '0;
                    end else begin
                        previous_good <= count_good;
                        unlocked <= unlocked + 1'b1;
                    end
                end
            end
        end

    assign band = ring_run ? band_code : preset;

endmodule
