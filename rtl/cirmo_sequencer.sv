// ----------------------------------------------------------------------------
// cirmo_sequencer.sv : band search, fine step, alignment and relock
// ----------------------------------------------------------------------------
module cirmo_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       auto_relock,
    input  logic       manual,
    input  logic [1:0] gear,
    input  logic [4:0] band,
    input  logic       restart,
    input  logic       ref_lost,

    output logic       mark,
    input  logic       counted,
    input  logic [9:0] count,

    output logic       run,
    output logic       hold_acq,
    output logic       hold_track,
    input  logic       locked,
    input  logic       lost,

    output logic       trim_clear,
    output logic       trim_start,
    output logic       trim_load,

    output logic [4:0] coarse,
    output logic       vf_preset,
    output logic       align,
    output logic       inj_en,
    output logic       cp_en,
    output logic       fup,
    output logic       fdn,
    output logic       search_fail,

    output logic [3:0] state,
    output logic [7:0] monitor,
    output logic [7:0] losses
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [6:0] START_LAST   = 7'd7;
    localparam logic [6:0] SETTLE_LAST  = 7'd3;
    localparam logic [6:0] SHORT_LAST   = 7'd15;
    localparam logic [6:0] LONG_LAST    = 7'd63;
    localparam logic [6:0] ALIGN_LAST   = 7'd5;
    localparam logic [6:0] TRIM_REFS    = 7'd80;
    localparam logic [3:0] FINE_STEPS   = 4'd8;
    localparam logic [7:0] MOST_PULSES  = 8'd255;
    localparam logic [7:0] FIRST_BASE   = 8'd24;
    localparam logic [9:0] TARGET       = 10'd128;
    localparam logic [9:0] SHORT_KEEP   = 10'd32;
    localparam logic [9:0] LONG_KEEP    = 10'd128;
    localparam logic [9:0] TOLERANCE    = 10'd2;
    localparam logic [5:0] MONITOR_LAST = 6'd63;
    localparam logic [4:0] MIDDLE       = 5'd16;
    localparam logic [4:0] TOP_CODE     = 5'd31;

    typedef enum logic [3:0] {
        S_START   = 4'd0,
        S_SEARCH  = 4'd1,
        S_COMPARE = 4'd2,
        S_FINE    = 4'd3,
        S_ALIGN   = 4'd4,
        S_ACQUIRE = 4'd5,
        S_TRACK   = 4'd6,
        S_LOST    = 4'd7,
        S_FAIL    = 4'd8,
        S_MANUAL  = 4'd9
    } state_t;

    typedef enum logic [2:0] {
        P_SETTLE = 3'd0,
        P_WINDOW = 3'd1,
        P_WAIT   = 3'd2,
        P_BURST  = 3'd3,
        P_HOLD   = 3'd4
    } phase_t;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    state_t      state_q,     state_d;
    phase_t      phase_q,     phase_d;
    logic [6:0]  timer_q,     timer_d;
    logic [6:0]  window_q,    window_d;
    logic [2:0]  step_q,      step_d;
    logic [4:0]  code_q,      code_d;
    logic [4:0]  coarse_q,    coarse_d;
    logic [4:0]  code3_q,     code3_d;
    logic [9:0]  count3_q,    count3_d;

    logic [4:0]  low_code_q,  low_code_d;
    logic [9:0]  low_count_q, low_count_d;
    logic [9:0]  high_count_q, high_count_d;
    logic        has_high_q,  has_high_d;
    logic        want_high_q, want_high_d;

    logic [9:0]  value_q,     value_d;
    logic [9:0]  error_q,     error_d;
    logic [7:0]  pulses_q,    pulses_d;
    logic        up_q,        up_d;
    logic [9:0]  num_q,       num_d;
    logic [7:0]  base_q,      base_d;
    logic [2:0]  shift_q,     shift_d;
    logic [3:0]  passes_q,    passes_d;
    logic [6:0]  elapsed_q,   elapsed_d;
    logic [7:0]  burst_q,     burst_d;
    logic [19:0] odd_q,       odd_d;

    logic        manual_q,    manual_d;
    logic [5:0]  monitor_timer_q, monitor_timer_d;
    logic        armed_q,     armed_d;
    logic [7:0]  monitor_q,   monitor_d;
    logic [7:0]  losses_q,    losses_d;

    logic        vf_preset_q, vf_preset_d;
    logic        align_q,     align_d;
    logic        inj_en_q,    inj_en_d;
    logic        cp_en_q,     cp_en_d;
    logic        fup_q,       fup_d;
    logic        fdn_q,       fdn_d;
    logic        fail_q,      fail_d;

    logic        mark_d;
    logic        search_begin;
    logic        trim_clear_d;
    logic        trim_start_d;
    logic        trim_load_d;

    // ------------------------------------------------------------------------
    // Search decisions
    // ------------------------------------------------------------------------
    logic        kept;
    logic [4:0]  search_code;
    logic [4:0]  next_bit;
    logic [4:0]  low_code;
    logic [4:0]  high_code;
    logic        has_high;
    logic        low_known;
    logic        high_known;
    logic [9:0]  low_count;
    logic [9:0]  high_count;

    assign kept        = count <= (window_q == LONG_LAST ? LONG_KEEP : SHORT_KEEP);
    assign search_code = kept ? coarse_q : code_q;
    assign next_bit    = MIDDLE >> (step_q + 3'd1);

    // the final code and its neighbour, counted in the last two steps or not
    assign low_code   = search_code;
    assign high_code  = search_code + 5'd1;
    assign has_high   = search_code != TOP_CODE;
    assign low_known  = low_code == coarse_q || low_code == code3_q;
    assign high_known = high_code == coarse_q || high_code == code3_q;
    assign low_count  = low_code == coarse_q ? count : count3_q;
    assign high_count = high_code == coarse_q ? count : count3_q;

    // ------------------------------------------------------------------------
    // Choice of the nearer code
    // ------------------------------------------------------------------------
    logic [4:0]  choice_low;
    logic [9:0]  choice_low_count;
    logic [9:0]  choice_high_count;
    logic        choice_has_high;
    logic [9:0]  low_distance;
    logic [9:0]  high_distance;
    logic        pick_high;
    logic [4:0]  chosen_code;
    logic [9:0]  chosen_count;

    function automatic logic [9:0] distance(input logic [9:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    always_comb begin
        if (state_q == S_COMPARE) begin
            choice_low        = low_code_q;
            choice_low_count  = want_high_q ? low_count_q : count;
            choice_high_count = want_high_q ? count : high_count_q;
            choice_has_high   = has_high_q;
        end else begin
            choice_low        = low_code;
            choice_low_count  = low_count;
            choice_high_count = high_count;
            choice_has_high   = has_high;
        end
    end

    assign low_distance  = distance(choice_low_count);
    assign high_distance = distance(choice_high_count);
    assign pick_high     = choice_has_high && high_distance < low_distance;
    assign chosen_code   = pick_high ? choice_low + 5'd1 : choice_low;
    assign chosen_count  = pick_high ? choice_high_count : choice_low_count;

    // ------------------------------------------------------------------------
    // Fine step
    // ------------------------------------------------------------------------
    // The burst starts at once and stops after c pulses when (2c + 1) num exceeds
    // 2 error (base << shift), or equals it with c even. That is round(error /
    // per_count) with per_count = num / (base << shift), halves to even as in
    // the model, found while the pulses run instead of by a divider ahead of them.
    logic [9:0]  fine_count;
    logic [6:0]  fine_elapsed;
    logic        on_target;
    logic        error_up;
    logic [9:0]  error_size;
    logic        moved_right;
    logic [9:0]  moved;
    logic [9:0]  num_next;
    logic [7:0]  base_next;
    logic [2:0]  shift_next;

    assign fine_count   = state_q == S_FINE ? count : chosen_count;
    assign fine_elapsed = state_q != S_FINE ? 7'd0 :
                          elapsed_q == TRIM_REFS ? TRIM_REFS : elapsed_q + 7'd1;
    assign on_target    = fine_count == TARGET;
    assign error_up     = fine_count < TARGET;
    assign error_size   = distance(fine_count);
    assign moved_right  = up_q ? fine_count > value_q : fine_count < value_q;
    assign moved        = fine_count > value_q ? fine_count - value_q : value_q - fine_count;

    always_comb begin
        num_next   = num_q;
        base_next  = base_q;
        shift_next = shift_q;
        if (pulses_q != 8'd0) begin
            if (moved_right) begin
                num_next   = moved;
                base_next  = pulses_q;
                shift_next = 3'd0;
            end else if (shift_q != 3'd7) begin
                shift_next = shift_q + 3'd1;
            end
        end
    end

    logic [17:0] product;
    logic [25:0] twice_dividend;
    logic [7:0]  burst_next;
    logic [19:0] odd_next;
    logic        burst_stop;

    assign product        = 18'(error_q) * 18'(base_q);
    assign twice_dividend = {7'd0, product, 1'b0} << shift_q;
    assign burst_next     = burst_q + 8'd1;
    assign odd_next       = odd_q + {9'd0, num_q, 1'b0};
    assign burst_stop     = {6'd0, odd_next} > twice_dividend ||
                            ({6'd0, odd_next} == twice_dividend && !burst_next[0]) ||
                            burst_next == MOST_PULSES;

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------
    logic        monitor_bad;
    logic [7:0]  monitor_count;
    logic        lose;

    assign monitor_bad   = armed_q && counted && distance(count) > TOLERANCE;
    assign monitor_count = count > 10'd255 ? 8'd255 : count[7:0];
    assign lose          = (state_q == S_ACQUIRE && (lost || ref_lost)) ||
                           (state_q == S_TRACK && (lost || ref_lost || monitor_bad));

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_d         = state_q;
        phase_d         = phase_q;
        timer_d         = timer_q == 7'd127 ? timer_q : timer_q + 7'd1;
        window_d        = window_q;
        step_d          = step_q;
        code_d          = code_q;
        coarse_d        = coarse_q;
        code3_d         = code3_q;
        count3_d        = count3_q;
        low_code_d      = low_code_q;
        low_count_d     = low_count_q;
        high_count_d    = high_count_q;
        has_high_d      = has_high_q;
        want_high_d     = want_high_q;
        value_d         = value_q;
        error_d         = error_q;
        pulses_d        = pulses_q;
        up_d            = up_q;
        num_d           = num_q;
        base_d          = base_q;
        shift_d         = shift_q;
        passes_d        = passes_q;
        elapsed_d       = fine_elapsed;
        burst_d         = burst_q;
        odd_d           = odd_q;
        manual_d        = manual_q;
        monitor_timer_d = monitor_timer_q;
        armed_d         = armed_q;
        monitor_d       = monitor_q;
        losses_d        = losses_q;
        vf_preset_d     = vf_preset_q;
        align_d         = align_q;
        inj_en_d        = inj_en_q;
        cp_en_d         = cp_en_q;
        fup_d           = fup_q;
        fdn_d           = fdn_q;
        fail_d          = fail_q;
        mark_d          = 1'b0;
        trim_clear_d    = 1'b0;
        trim_start_d    = 1'b0;
        trim_load_d     = 1'b0;
        search_begin    = 1'b0;

        case (state_q)
            // reset values for 8 cycles
            S_START: begin
                if (timer_q == START_LAST) begin
                    timer_d = '0;
                    if (manual) begin
                        state_d     = S_MANUAL;
                        manual_d    = 1'b1;
                        coarse_d    = band;
                        vf_preset_d = 1'b0;
                        trim_load_d = 1'b1;
                    end else begin
                        search_begin = 1'b1;
                    end
                end
            end

            // settling, window and count of one trial
            S_SEARCH, S_COMPARE, S_FINE: begin
                case (phase_q)
                    P_SETTLE: begin
                        if (timer_q == SETTLE_LAST) begin
                            mark_d  = 1'b1;
                            phase_d = P_WINDOW;
                            timer_d = '0;
                        end
                    end
                    P_WINDOW: begin
                        if (timer_q == window_q) begin
                            mark_d  = 1'b1;
                            phase_d = P_WAIT;
                        end
                    end
                    P_BURST: begin
                        if (burst_stop) begin
                            cp_en_d  = 1'b0;
                            fup_d    = 1'b0;
                            fdn_d    = 1'b0;
                            pulses_d = burst_next;
                            phase_d  = P_SETTLE;
                            timer_d  = '0;
                            window_d = LONG_LAST;
                        end else begin
                            burst_d = burst_next;
                            odd_d   = odd_next;
                        end
                    end
                    P_HOLD: begin
                        if (fine_elapsed == TRIM_REFS) begin
                            state_d = S_ALIGN;
                            timer_d = '0;
                        end
                    end
                    default: begin
                    end
                endcase

                // count taken
                if (phase_q == P_WAIT && counted) begin
                    timer_d = '0;
                    phase_d = P_SETTLE;
                    if (state_q == S_SEARCH && step_q == 3'd3) begin
                        code3_d  = coarse_q;
                        count3_d = count;
                    end
                    if (state_q == S_SEARCH && step_q != 3'd4) begin
                        step_d   = step_q + 3'd1;
                        code_d   = search_code;
                        coarse_d = search_code | next_bit;
                        window_d = step_q >= 3'd2 ? LONG_LAST : SHORT_LAST;
                    end else if (state_q == S_SEARCH &&
                                 (!low_known || (has_high && !high_known))) begin
                        state_d      = S_COMPARE;
                        window_d     = LONG_LAST;
                        low_code_d   = low_code;
                        low_count_d  = low_count;
                        high_count_d = high_count;
                        has_high_d   = has_high;
                        want_high_d  = low_known;
                        coarse_d     = low_known ? high_code : low_code;
                    end else if (state_q != S_FINE) begin
                        state_d      = S_FINE;
                        coarse_d     = chosen_code;
                        vf_preset_d  = 1'b0;
                        trim_start_d = 1'b1;
                    end
                end

                // fine evaluation, on entry and after each fine count
                if (state_d == S_FINE && phase_q == P_WAIT && counted) begin
                    if (state_q == S_FINE && passes_q == FINE_STEPS) begin
                        state_d  = S_FAIL;
                        fail_d   = 1'b1;
                        inj_en_d = 1'b0;
                        cp_en_d  = 1'b0;
                    end else if (on_target) begin
                        if (fine_elapsed == TRIM_REFS) begin
                            state_d = S_ALIGN;
                        end else begin
                            phase_d = P_HOLD;
                        end
                    end else begin
                        // The pump makes a packet only with cp_en and then takes
                        // the direction of fup or fdn, so cp_en is raised for the
                        // burst alone and the trim's decisions never reach it.
                        phase_d  = P_BURST;
                        passes_d = passes_q + 4'd1;
                        value_d  = fine_count;
                        error_d  = error_size;
                        up_d     = error_up;
                        cp_en_d  = 1'b1;
                        fup_d    = error_up;
                        fdn_d    = !error_up;
                        num_d    = num_next;
                        base_d   = base_next;
                        shift_d  = shift_next;
                        burst_d  = 8'd0;
                        odd_d    = {10'd0, num_next};
                    end
                end
            end

            // manual band and trim, settling
            S_MANUAL: begin
                coarse_d    = band;
                trim_load_d = 1'b1;
                if (timer_q == SETTLE_LAST) begin
                    state_d = S_ALIGN;
                    timer_d = '0;
                end
            end

            // divider held, then released with injection and pump
            S_ALIGN: begin
                vf_preset_d = 1'b0;
                if (timer_q == ALIGN_LAST) begin
                    state_d  = S_ACQUIRE;
                    align_d  = 1'b0;
                    inj_en_d = 1'b1;
                    cp_en_d  = 1'b1;
                end
            end

            S_ACQUIRE: begin
                if (locked) begin
                    state_d         = S_TRACK;
                    mark_d          = 1'b1;
                    monitor_timer_d = '0;
                    armed_d         = 1'b0;
                end
            end

            // monitor windows of 64 cycles from lock
            S_TRACK: begin
                monitor_timer_d = monitor_timer_q + 6'd1;
                if (monitor_timer_q == MONITOR_LAST) begin
                    mark_d = 1'b1;
                end
                if (counted) begin
                    armed_d = 1'b1;
                    if (armed_q) begin
                        monitor_d = monitor_count;
                    end
                end
            end

            // one cycle preset, then the search or the alignment again
            S_LOST: begin
                if (auto_relock) begin
                    timer_d = '0;
                    if (manual_q) begin
                        state_d     = S_ALIGN;
                        vf_preset_d = 1'b0;
                    end else begin
                        search_begin = 1'b1;
                    end
                end
            end

            S_FAIL: begin
            end

            default: begin
                state_d = S_START;
                timer_d = '0;
            end
        endcase

        // search from its first step
        if (search_begin) begin
            state_d  = S_SEARCH;
            phase_d  = P_SETTLE;
            window_d = SHORT_LAST;
            step_d   = '0;
            code_d   = '0;
            coarse_d = MIDDLE;
            pulses_d = '0;
            num_d    = 10'd1;
            base_d   = FIRST_BASE;
            shift_d  = '0;
            passes_d = '0;
        end

        // loss of lock
        if (lose) begin
            state_d     = S_LOST;
            losses_d    = losses_q == 8'd255 ? losses_q : losses_q + 8'd1;
            vf_preset_d = 1'b1;
            inj_en_d    = 1'b0;
            cp_en_d     = 1'b0;
            align_d     = 1'b1;
            timer_d     = '0;
        end

        // restart as from reset
        if (restart) begin
            state_d      = S_START;
            timer_d      = '0;
            manual_d     = 1'b0;
            coarse_d     = MIDDLE;
            vf_preset_d  = 1'b1;
            align_d      = 1'b1;
            inj_en_d     = 1'b0;
            cp_en_d      = 1'b0;
            fup_d        = 1'b0;
            fdn_d        = 1'b0;
            fail_d       = 1'b0;
            trim_clear_d = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Flops
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q         <= S_START;
            phase_q         <= P_SETTLE;
            timer_q         <= '0;
            window_q        <= SHORT_LAST;
            step_q          <= '0;
            code_q          <= '0;
            coarse_q        <= MIDDLE;
            code3_q         <= '0;
            count3_q        <= '0;
            low_code_q      <= '0;
            low_count_q     <= '0;
            high_count_q    <= '0;
            has_high_q      <= 1'b0;
            want_high_q     <= 1'b0;
            value_q         <= '0;
            error_q         <= '0;
            pulses_q        <= '0;
            up_q            <= 1'b0;
            num_q           <= 10'd1;
            base_q          <= FIRST_BASE;
            shift_q         <= '0;
            passes_q        <= '0;
            elapsed_q       <= '0;
            burst_q         <= '0;
            odd_q           <= '0;
            manual_q        <= 1'b0;
            monitor_timer_q <= '0;
            armed_q         <= 1'b0;
            monitor_q       <= '0;
            losses_q        <= '0;
            vf_preset_q     <= 1'b1;
            align_q         <= 1'b1;
            inj_en_q        <= 1'b0;
            cp_en_q         <= 1'b0;
            fup_q           <= 1'b0;
            fdn_q           <= 1'b0;
            fail_q          <= 1'b0;
        end else begin
            state_q         <= state_d;
            phase_q         <= phase_d;
            timer_q         <= timer_d;
            window_q        <= window_d;
            step_q          <= step_d;
            code_q          <= code_d;
            coarse_q        <= coarse_d;
            code3_q         <= code3_d;
            count3_q        <= count3_d;
            low_code_q      <= low_code_d;
            low_count_q     <= low_count_d;
            high_count_q    <= high_count_d;
            has_high_q      <= has_high_d;
            want_high_q     <= want_high_d;
            value_q         <= value_d;
            error_q         <= error_d;
            pulses_q        <= pulses_d;
            up_q            <= up_d;
            num_q           <= num_d;
            base_q          <= base_d;
            shift_q         <= shift_d;
            passes_q        <= passes_d;
            elapsed_q       <= elapsed_d;
            burst_q         <= burst_d;
            odd_q           <= odd_d;
            manual_q        <= manual_d;
            monitor_timer_q <= monitor_timer_d;
            armed_q         <= armed_d;
            monitor_q       <= monitor_d;
            losses_q        <= losses_d;
            vf_preset_q     <= vf_preset_d;
            align_q         <= align_d;
            inj_en_q        <= inj_en_d;
            cp_en_q         <= cp_en_d;
            fup_q           <= fup_d;
            fdn_q           <= fdn_d;
            fail_q          <= fail_d;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    assign run         = state_q == S_ACQUIRE || state_q == S_TRACK;
    assign hold_acq    = manual_q && gear == 2'd1 &&
                         (state_q == S_ALIGN || state_q == S_ACQUIRE || state_q == S_TRACK);
    assign hold_track  = manual_q && gear == 2'd2 &&
                         (state_q == S_ALIGN || state_q == S_ACQUIRE || state_q == S_TRACK);
    assign mark        = mark_d;
    assign trim_clear  = trim_clear_d;
    assign trim_start  = trim_start_d;
    assign trim_load   = trim_load_d;
    assign coarse      = coarse_q;
    assign vf_preset   = vf_preset_q;
    assign align       = align_q;
    assign inj_en      = inj_en_q;
    assign cp_en       = cp_en_q;
    assign fup         = fup_q;
    assign fdn         = fdn_q;
    assign search_fail = fail_q;
    assign state       = state_q;
    assign monitor     = monitor_q;
    assign losses      = losses_q;

endmodule
