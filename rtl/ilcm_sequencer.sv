// ==============================================================================
// ilcm_sequencer.sv  calibration sequence, lock and loss of lock
// ==============================================================================

module ilcm_sequencer #(
    parameter int POWER_UP_PERIODS = 200,
    parameter int SETTLE_PERIODS   = 32,
    parameter int ATTEMPT_PERIODS  = 15000,
    parameter int ONE_SIDED        = 256,
    parameter int RETUNE_PERIODS   = 1024,
    parameter int INJECT_SETTLE    = 16,
    parameter int POLARITY_CHECK   = 8,
    parameter int DROP_PERIODS     = 16,
    parameter int DER_START        = 4,
    parameter int MAX_ATTEMPTS     = 3,
    parameter int MAX_STEPS        = 4
) (
    input  logic        clk,
    input  logic        rst_n,

    // Registers
    input  logic        enable,
    input  logic        cal_freq,
    input  logic        cal_offset,
    input  logic        cal_slope,
    input  logic [1:0]  gear_override,
    input  logic        manual,
    input  logic [2:0]  mode,
    input  logic        mode_written,
    input  logic [7:0]  m2,
    input  logic [7:0]  m3,
    input  logic [7:0]  der2_window,
    input  logic [3:0]  man_band,
    input  logic [5:0]  man_vrefc,
    input  logic [2:0]  man_dl,

    // Synchronised detector samples
    input  logic        der1,
    input  logic        der2,
    input  logic        der3,
    input  logic        pol,

    // Window counter
    output logic        count_start,
    output logic [9:0]  count_length,
    input  logic        count_busy,
    input  logic        count_open,
    input  logic        count_done,
    input  logic [11:0] count_value,

    // Analog controls
    output logic        en,
    output logic        inj_en,
    output logic        gear,
    output logic        preset,
    output logic        osc,
    output logic        sel,
    output logic        div_en,
    output logic [3:0]  band,
    output logic [5:0]  vrefc,
    output logic [2:0]  dl_code,
    output logic        en1,
    output logic        en2,
    output logic        en3,

    // Status
    output logic        lock,
    output logic        cal_fail,
    output logic        slope_settled,
    output logic [1:0]  attempts,
    output logic        unreachable,
    output logic [3:0]  state,
    output logic [11:0] last_count,
    output logic [1:0]  last_window,
    output logic [6:0]  der1_ones,
    output logic [6:0]  der2_ones
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    localparam logic [3:0] STATE_OFF      = 4'd0;
    localparam logic [3:0] STATE_POWER_UP = 4'd1;
    localparam logic [3:0] STATE_TRIM     = 4'd2;
    localparam logic [3:0] STATE_BAND     = 4'd3;
    localparam logic [3:0] STATE_REACH    = 4'd4;
    localparam logic [3:0] STATE_FLL      = 4'd5;
    localparam logic [3:0] STATE_OFFSET   = 4'd6;
    localparam logic [3:0] STATE_INJECT   = 4'd7;
    localparam logic [3:0] STATE_DROP     = 4'd8;
    localparam logic [3:0] STATE_ACQUIRE  = 4'd9;
    localparam logic [3:0] STATE_TRACK    = 4'd10;
    localparam logic [3:0] STATE_RETUNE   = 4'd11;
    localparam logic [3:0] STATE_FAIL     = 4'd12;
    localparam logic [3:0] STATE_MANUAL   = 4'd13;
    localparam logic [3:0] STATE_REOFFSET = 4'd14;

    // -------------------------------------------------------------------------
    // Windows and codes
    // -------------------------------------------------------------------------
    localparam logic [9:0] WINDOW_LOCK   = 10'd64;
    localparam logic [9:0] WINDOW_SEARCH = 10'd256;
    localparam logic [9:0] WINDOW_FINE   = 10'd512;
    localparam logic [5:0] VREFC_MID     = 6'd32;
    localparam logic [5:0] VREFC_TOP     = 6'd63;
    localparam logic [6:0] ONES_LOW      = 7'd16;
    localparam logic [6:0] ONES_HIGH     = 7'd48;

    // -------------------------------------------------------------------------
    // Sequencer registers
    // -------------------------------------------------------------------------
    logic [15:0] timer;
    logic [13:0] attempt_timer;
    logic        measuring;
    logic [1:0]  pending_window;
    logic [3:0]  band_code;
    logic [5:0]  vrefc_code;
    logic [2:0]  dl_value;
    logic [5:0]  reach_vrefc;
    logic        reach_slow;
    logic        verify;
    logic [1:0]  streak;
    logic [1:0]  slope_streak;
    logic [2:0]  vrefc_steps;
    logic        der1_last;
    logic        der2_last;
    logic        der1_ref;
    logic        der2_ref;
    logic        der1_moved;
    logic        der2_moved;
    logic        der1_step;
    logic        offset_side;
    logic [8:0]  der1_run;
    logic [13:0] der2_run;
    logic [6:0]  ones1;
    logic [6:0]  ones2;
    logic [6:0]  ones3;
    logic [7:0]  gate2;
    logic [10:0] gate3;

    // -------------------------------------------------------------------------
    // Search engine
    // -------------------------------------------------------------------------
    logic        search_start;
    logic [2:0]  search_bits;
    logic        search_falling;
    logic        search_result;
    logic [12:0] search_count;
    logic [12:0] search_target;
    logic [5:0]  search_code;
    logic [2:0]  search_bit;
    logic        search_active;
    logic        search_done;
    logic        search_keep;
    logic [3:0]  search_band;
    logic [2:0]  search_dl;
    logic [12:0] search_final_count;

    assign search_band = search_code[3:0];
    assign search_dl   = search_code[2:0];

    ilcm_search search (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (search_start),
        .bits        (search_bits),
        .falling     (search_falling),
        .result      (search_result),
        .count       (search_count),
        .target      (search_target),
        .code        (search_code),
        .trial_bit   (search_bit),
        .active      (search_active),
        .done        (search_done),
        .final_keep  (search_keep),
        .final_count (search_final_count)
    );

    // -------------------------------------------------------------------------
    // Targets, on the scale of a 512-period window
    // -------------------------------------------------------------------------
    logic [12:0] target_trim;
    logic [12:0] target_ring;
    logic [11:0] target_lock;
    logic [12:0] scaled_count;
    logic        window_fine;

    assign target_trim = {7'd0, mode, 3'd0};
    assign target_ring = {5'd0, mode, 5'd0};
    assign target_lock = {7'd0, mode, 2'd0};

    assign window_fine  = (state == STATE_FLL) && (verify || search_bit < 3'd2);

    // Line ring count for tau from 1.5T to 2.5T, 32 N down to 6.4 N
    function automatic logic line_inside(input logic [12:0] count);
        logic [15:0] five;
        logic [15:0] three;
        five        = {1'b0, count, 2'b00} + {3'b000, count};
        three       = {2'b00, count, 1'b0} + {3'b000, count};
        line_inside = (five >= {3'b000, target_ring}) && (three <= {3'b000, target_ring});
    endfunction
    assign scaled_count = (pending_window == 2'd3) ? {1'b0, count_value} : {count_value, 1'b0};

    // -------------------------------------------------------------------------
    // Window judgement
    // -------------------------------------------------------------------------
    logic count_ok;
    logic count_fine_ok;
    logic der1_balanced;
    logic der2_balanced;
    logic der3_balanced;
    logic window_good;
    logic lock_state;
    logic attempt_state;
    logic result_here;

    assign count_ok      = (count_value + 12'd1 >= target_lock) && (count_value <= target_lock + 12'd1);
    assign count_fine_ok = (scaled_count + 13'd1 >= target_ring) && (scaled_count <= target_ring + 13'd1);
    assign der1_balanced = (ones1 >= ONES_LOW) && (ones1 <= ONES_HIGH);
    assign der2_balanced = (ones2 >= ONES_LOW) && (ones2 <= ONES_HIGH);
    assign der3_balanced = (ones3 >= ONES_LOW) && (ones3 <= ONES_HIGH);
    assign window_good   = count_ok && (der1_balanced || !cal_freq) && (der2_balanced || !cal_offset);

    assign lock_state    = (state == STATE_TRACK) || (state == STATE_RETUNE) || (state == STATE_MANUAL);
    assign attempt_state = ((state >= STATE_BAND) && (state <= STATE_RETUNE)) || (state == STATE_REOFFSET);
    assign result_here   = measuring && count_done;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic enter(input logic [3:0] next);
        state     <= next;
        timer     <= 16'd0;
        measuring <= 1'b0;
        verify    <= 1'b0;
    endtask

    task automatic start_band;
        enter(STATE_BAND);
        vrefc_code     <= VREFC_MID;
        attempt_timer  <= 14'd0;
        lock           <= 1'b0;
        slope_settled  <= 1'b0;
        streak         <= 2'd0;
        slope_streak   <= 2'd0;
        vrefc_steps    <= 3'd0;
        search_start   <= 1'b1;
        search_bits    <= 3'd4;
        search_falling <= 1'b1;
    endtask

    task automatic give_up(input logic target_unreachable);
        enter(STATE_FAIL);
        cal_fail      <= 1'b1;
        unreachable   <= target_unreachable;
        lock          <= 1'b0;
        slope_settled <= 1'b0;
    endtask

    // A window starts once the codes have settled and the counter is free.
    task automatic measure(input logic [9:0] length, input logic [1:0] window_code);
        if (timer < SETTLE_PERIODS[15:0]) begin
            timer <= timer + 16'd1;
        end else if (!count_busy) begin
            count_start    <= 1'b1;
            count_length   <= length;
            pending_window <= window_code;
            measuring      <= 1'b1;
        end
    endtask

    task automatic report_count(input logic [12:0] target);
        measuring     <= 1'b0;
        timer         <= 16'd0;
        search_result <= 1'b1;
        search_count  <= scaled_count;
        search_target <= target;
    endtask

    // A failed attempt counts only when LOCK was never reached in it.
    task automatic lose;
        if (lock) begin
            attempts <= 2'd0;
            start_band();
        end else if (attempts == MAX_ATTEMPTS[1:0] - 2'd1) begin
            attempts <= MAX_ATTEMPTS[1:0];
            give_up(1'b0);
        end else begin
            attempts <= attempts + 2'd1;
            start_band();
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= STATE_OFF;
            timer          <= 16'd0;
            attempt_timer  <= 14'd0;
            measuring      <= 1'b0;
            pending_window <= 2'd0;
            band_code      <= 4'd8;
            vrefc_code     <= VREFC_MID;
            dl_value       <= 3'd4;
            reach_vrefc    <= VREFC_MID;
            reach_slow     <= 1'b0;
            verify         <= 1'b0;
            streak         <= 2'd0;
            slope_streak   <= 2'd0;
            vrefc_steps    <= 3'd0;
            der1_last      <= 1'b0;
            der2_last      <= 1'b0;
            der1_ref       <= 1'b0;
            der2_ref       <= 1'b0;
            der1_moved     <= 1'b0;
            der2_moved     <= 1'b0;
            der1_step      <= 1'b0;
            offset_side    <= 1'b0;
            der1_run       <= 9'd0;
            der2_run       <= 14'd0;
            ones1          <= 7'd0;
            ones2          <= 7'd0;
            ones3          <= 7'd0;
            gate2          <= 8'd0;
            gate3          <= 11'd0;
            lock           <= 1'b0;
            cal_fail       <= 1'b0;
            slope_settled  <= 1'b0;
            attempts       <= 2'd0;
            unreachable    <= 1'b0;
            last_count     <= 12'd0;
            last_window    <= 2'd0;
            der1_ones      <= 7'd0;
            der2_ones      <= 7'd0;
            count_start    <= 1'b0;
            count_length   <= WINDOW_SEARCH;
            search_start   <= 1'b0;
            search_bits    <= 3'd3;
            search_falling <= 1'b1;
            search_result  <= 1'b0;
            search_count   <= 13'd0;
            search_target  <= 13'd0;
        end else begin
            count_start   <= 1'b0;
            search_start  <= 1'b0;
            search_result <= 1'b0;
            der1_last     <= der1;
            der2_last     <= der2;

            // Gating counters
            gate2 <= (gate2 >= m2 - 8'd1) ? 8'd0 : gate2 + 8'd1;
            gate3 <= (gate3 >= {m3, 3'd0} - 11'd1) ? 11'd0 : gate3 + 11'd1;

            // Window readback
            if (count_done) begin
                last_count  <= count_value;
                last_window <= pending_window;
            end

            // DER ones over the open window
            if (count_start) begin
                ones1 <= 7'd0;
                ones2 <= 7'd0;
                ones3 <= 7'd0;
            end else if (count_open && lock_state) begin
                ones1 <= ones1 + {6'd0, der1};
                ones2 <= ones2 + {6'd0, der2};
                ones3 <= ones3 + {6'd0, der3};
            end

            // Attempt timer
            if (attempt_state && !lock && attempt_timer != 14'h3FFF)
                attempt_timer <= attempt_timer + 14'd1;

            // -----------------------------------------------------------------
            // Restarts
            // -----------------------------------------------------------------
            if (!enable) begin
                if (state != STATE_OFF) begin
                    enter(STATE_OFF);
                    lock          <= 1'b0;
                    cal_fail      <= 1'b0;
                    unreachable   <= 1'b0;
                    slope_settled <= 1'b0;
                    attempts      <= 2'd0;
                end
            end else if (manual && state != STATE_MANUAL) begin
                enter(STATE_MANUAL);
                lock          <= 1'b0;
                cal_fail      <= 1'b0;
                unreachable   <= 1'b0;
                slope_settled <= 1'b0;
                streak        <= 2'd0;
                slope_streak  <= 2'd0;
            end else if ((!manual && state == STATE_MANUAL) || mode_written || state == STATE_OFF) begin
                enter(STATE_POWER_UP);
                lock          <= 1'b0;
                cal_fail      <= 1'b0;
                unreachable   <= 1'b0;
                slope_settled <= 1'b0;
                attempts      <= 2'd0;
            end else if (attempt_state && !lock && attempt_timer >= ATTEMPT_PERIODS[13:0]) begin
                lose();
            end else begin
                case (state)

                    // ---------------------------------------------------------
                    // Power-up
                    // ---------------------------------------------------------
                    STATE_POWER_UP: begin
                        timer <= timer + 16'd1;
                        if (timer == POWER_UP_PERIODS[15:0] - 16'd1) begin
                            enter(STATE_TRIM);
                            search_start   <= 1'b1;
                            search_bits    <= 3'd3;
                            search_falling <= 1'b1;
                        end
                    end

                    // ---------------------------------------------------------
                    // Delay-line trim, line closed into a ring, target 4 N
                    // ---------------------------------------------------------
                    // The offset loop settles at 2T only from inside 1.5T to
                    // 2.5T, so a line that the trim cannot bring inside fails
                    // the calibration instead of locking at T or 3T.
                    STATE_TRIM: begin
                        if (search_done) begin
                            dl_value <= search_dl;
                            if (search_final_count == 13'd0) begin
                                verify <= 1'b1;
                                timer  <= 16'd0;
                            end else if (line_inside(search_final_count)) begin
                                start_band();
                            end else begin
                                give_up(1'b1);
                            end
                        end else if (result_here && verify) begin
                            if (line_inside(scaled_count))
                                start_band();
                            else
                                give_up(1'b1);
                        end else if (result_here) begin
                            report_count(target_trim);
                        end else if (!measuring && (search_active || verify)) begin
                            measure(WINDOW_SEARCH, 2'd2);
                        end
                    end

                    // ---------------------------------------------------------
                    // Band search, injection off, VREFC at mid code
                    // ---------------------------------------------------------
                    STATE_BAND: begin
                        if (search_done) begin
                            band_code <= search_band;
                            if (search_band == 4'd0 || search_band == 4'd15) begin
                                enter(STATE_REACH);
                                reach_slow  <= !search_keep;
                                reach_vrefc <= search_keep ? 6'd0 : VREFC_TOP;
                            end else begin
                                enter(STATE_FLL);
                                search_start   <= 1'b1;
                                search_bits    <= 3'd6;
                                search_falling <= 1'b0;
                            end
                        end else if (result_here) begin
                            report_count(target_ring);
                        end else if (!measuring && search_active) begin
                            measure(WINDOW_SEARCH, 2'd2);
                        end
                    end

                    // ---------------------------------------------------------
                    // Reach test at an end band, VREFC at its end
                    // ---------------------------------------------------------
                    STATE_REACH: begin
                        if (result_here) begin
                            if (reach_slow ? (scaled_count + 13'd2 < target_ring)
                                           : (scaled_count > target_ring + 13'd2)) begin
                                give_up(1'b1);
                            end else begin
                                enter(STATE_FLL);
                                search_start   <= 1'b1;
                                search_bits    <= 3'd6;
                                search_falling <= 1'b0;
                            end
                        end else if (!measuring) begin
                            measure(WINDOW_SEARCH, 2'd2);
                        end
                    end

                    // ---------------------------------------------------------
                    // FLL, last two bits on 512-period windows, target 32 N
                    // ---------------------------------------------------------
                    STATE_FLL: begin
                        if (search_done) begin
                            vrefc_code <= search_code;
                            if (search_code == 6'd0 || search_code == VREFC_TOP) begin
                                verify <= 1'b1;
                                timer  <= 16'd0;
                            end else begin
                                enter(STATE_OFFSET);
                            end
                        end else if (result_here && verify) begin
                            if ((scaled_count + 13'd1 < target_ring) || (scaled_count > target_ring + 13'd1))
                                give_up(1'b1);
                            else
                                enter(STATE_OFFSET);
                        end else if (result_here) begin
                            report_count(target_ring);
                        end else if (!measuring && (search_active || verify)) begin
                            if (window_fine)
                                measure(WINDOW_FINE, 2'd3);
                            else
                                measure(WINDOW_SEARCH, 2'd2);
                        end
                    end

                    // ---------------------------------------------------------
                    // Offset acquisition until DER2 first changes sign
                    // ---------------------------------------------------------
                    STATE_OFFSET: begin
                        timer <= timer + 16'd1;
                        if (timer == DER_START[15:0])
                            der2_ref <= der2;
                        if (!cal_offset || (timer > DER_START[15:0] && der2 != der2_ref))
                            enter(STATE_INJECT);
                    end

                    // ---------------------------------------------------------
                    // Injection on, SOUT polarity check
                    // ---------------------------------------------------------
                    STATE_INJECT: begin
                        timer <= timer + 16'd1;
                        if (timer >= INJECT_SETTLE[15:0] && !pol)
                            enter(STATE_DROP);
                        else if (timer == INJECT_SETTLE[15:0] + POLARITY_CHECK[15:0])
                            enter(STATE_ACQUIRE);
                    end

                    // No pump runs while injection is off, so the free ring
                    // must pass one fine count before the retry, to avoid a
                    // retry outside the lock range. A miss counts as a failed
                    // attempt.
                    STATE_DROP: begin
                        if (result_here) begin
                            measuring <= 1'b0;
                            if (count_fine_ok)
                                enter(STATE_INJECT);
                            else
                                lose();
                        end else if (timer < DROP_PERIODS[15:0]) begin
                            timer <= timer + 16'd1;
                        end else if (!measuring && !count_busy) begin
                            count_start    <= 1'b1;
                            count_length   <= WINDOW_FINE;
                            pending_window <= 2'd3;
                            measuring      <= 1'b1;
                        end
                    end

                    // ---------------------------------------------------------
                    // All loops in the acquisition gear
                    // ---------------------------------------------------------
                    STATE_ACQUIRE: begin
                        timer <= timer + 16'd1;
                        if (timer == DER_START[15:0]) begin
                            der1_ref   <= der1;
                            der2_ref   <= der2;
                            der1_moved <= 1'b0;
                            der2_moved <= 1'b0;
                        end else if (timer > DER_START[15:0]) begin
                            if (der1 != der1_ref) der1_moved <= 1'b1;
                            if (der2 != der2_ref) der2_moved <= 1'b1;
                            if ((der1_moved || !cal_freq) && (der2_moved || !cal_offset)) begin
                                enter(STATE_TRACK);
                                der1_run <= 9'd0;
                                der2_run <= 14'd0;
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    // Tracking, retune after a VREFC step, bring-up override
                    // ---------------------------------------------------------
                    STATE_TRACK, STATE_RETUNE, STATE_MANUAL: begin
                        if (result_here) begin
                            measuring <= 1'b0;
                            der1_ones <= ones1;
                            der2_ones <= ones2;

                            if (window_good) begin
                                streak <= (streak == 2'd0) ? 2'd1 : 2'd2;
                                if (streak != 2'd0) begin
                                    lock     <= 1'b1;
                                    attempts <= 2'd0;
                                end
                            end else begin
                                streak <= 2'd0;
                            end

                            // Before LOCK, a window with DER1 balanced and DER2 on one
                            // side sends the offset loop back to its acquisition gear.
                            if (state == STATE_TRACK && !lock && cal_offset
                                && (der1_balanced || !cal_freq) && !der2_balanced) begin
                                state       <= STATE_REOFFSET;
                                timer       <= 16'd0;
                                offset_side <= (ones2 > ONES_HIGH);
                            end

                            slope_streak  <= der3_balanced ? ((slope_streak == 2'd0) ? 2'd1 : 2'd2) : 2'd0;
                            slope_settled <= der3_balanced && slope_streak != 2'd0;

                            if (der1_balanced)
                                vrefc_steps <= 3'd0;

                            if (lock && !count_ok) begin
                                if (state == STATE_MANUAL) begin
                                    lock   <= 1'b0;
                                    streak <= 2'd0;
                                end else begin
                                    lose();
                                end
                            end
                        end else if (!measuring && !count_busy) begin
                            count_start    <= 1'b1;
                            count_length   <= WINDOW_LOCK;
                            pending_window <= 2'd1;
                            measuring      <= 1'b1;
                        end

                        // DER runs without a change of value
                        if (der1 != der1_last || state != STATE_TRACK)
                            der1_run <= 9'd0;
                        else if (der1_run != 9'h1FF)
                            der1_run <= der1_run + 9'd1;

                        // Counted in ACC2 updates, so the window follows M2
                        if (der2 != der2_last || !cal_offset)
                            der2_run <= 14'd0;
                        else if (en2 && der2_run != 14'h3FFF)
                            der2_run <= der2_run + 14'd1;

                        if (state == STATE_TRACK && !(result_here && lock && !count_ok)) begin
                            if (cal_offset && der2_run[13:6] >= der2_window) begin
                                lose();
                            end else if (cal_freq && der1_run == ONE_SIDED[8:0] - 9'd1) begin
                                // DER1 = 1 drives VC1 down, so a one-sided 1 steps
                                // VREFC down and lets VC1 return. ACC1 then re-centres
                                // in the acquisition gear before the run counts again.
                                if (vrefc_steps == MAX_STEPS[2:0]) begin
                                    lose();
                                end else begin
                                    if (der1 && vrefc_code != 6'd0)
                                        vrefc_code <= vrefc_code - 6'd1;
                                    else if (!der1 && vrefc_code != VREFC_TOP)
                                        vrefc_code <= vrefc_code + 6'd1;
                                    vrefc_steps <= vrefc_steps + 3'd1;
                                    der1_step   <= der1;
                                    state       <= STATE_RETUNE;
                                    timer       <= 16'd0;
                                end
                            end
                        end else if (state == STATE_RETUNE && !(result_here && lock && !count_ok)) begin
                            timer <= timer + 16'd1;
                            if (cal_offset && der2_run[13:6] >= der2_window)
                                lose();
                            else if (der1 != der1_step)
                                state <= STATE_TRACK;
                            else if (timer == RETUNE_PERIODS[15:0] - 16'd1)
                                lose();
                        end
                    end

                    // ---------------------------------------------------------
                    // Offset reacquisition before LOCK, injection on
                    // ---------------------------------------------------------
                    // The offset loop acquires against the free ring before
                    // injection, and the frequency loop then moves 2T by up to
                    // about 10 ps. Its tracking step moves the line by a few ps
                    // an attempt where the line's gain is least (code 0 at the
                    // top of VC2, slow silicon at -40 C), so ACC2 alone takes
                    // the acquisition gear, ACC1 and ACC3 held, until DER2
                    // leaves the side of its last window.
                    STATE_REOFFSET: begin
                        timer <= timer + 16'd1;
                        if (timer > DER_START[15:0] && der2 != offset_side) begin
                            enter(STATE_TRACK);
                            der1_run <= 9'd0;
                            der2_run <= 14'd0;
                        end
                    end

                    // ---------------------------------------------------------
                    // Calibration failed, ring free-running, count kept fresh
                    // ---------------------------------------------------------
                    STATE_FAIL: begin
                        if (result_here) begin
                            measuring <= 1'b0;
                        end else if (!measuring && !count_busy) begin
                            count_start    <= 1'b1;
                            count_length   <= WINDOW_SEARCH;
                            pending_window <= 2'd2;
                            measuring      <= 1'b1;
                        end
                    end

                    default: enter(STATE_OFF);
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Controls, registered so the analog core sees no glitch
    // -------------------------------------------------------------------------
    logic       pump_state;
    logic       auto_gear;
    logic       gear_next;
    logic       en1_next;
    logic       en2_next;
    logic       en3_next;
    logic [3:0] band_next;
    logic [5:0] vrefc_next;
    logic [2:0] dl_next;
    logic       searching;

    // The search holds its last result until a new start, so its code is
    // used only while a search runs or ends.
    assign searching  = search_active || search_done;
    assign pump_state = (state == STATE_OFFSET) || (state == STATE_ACQUIRE) || (state == STATE_REOFFSET) || lock_state;
    assign auto_gear  = (state == STATE_OFFSET) || (state == STATE_ACQUIRE) || (state == STATE_REOFFSET)
                        || (state == STATE_RETUNE);

    always_comb begin
        case (gear_override)
            2'd1:    gear_next = pump_state;
            2'd2:    gear_next = 1'b0;
            default: gear_next = auto_gear;
        endcase

        en1_next = cal_freq && ((state == STATE_ACQUIRE) || lock_state);
        en2_next = cal_offset && (gear_next || gate2 == 8'd0)
                   && ((state == STATE_OFFSET) || (state == STATE_ACQUIRE) || (state == STATE_REOFFSET)
                       || (state == STATE_TRACK) || (state == STATE_MANUAL));
        en3_next = cal_slope && (gear_next || gate3 == 11'd0)
                   && ((state == STATE_ACQUIRE) || (state == STATE_TRACK) || (state == STATE_MANUAL));

        case (state)
            STATE_MANUAL: begin
                band_next  = man_band;
                vrefc_next = man_vrefc;
                dl_next    = man_dl;
            end
            STATE_TRIM: begin
                band_next  = band_code;
                vrefc_next = vrefc_code;
                dl_next    = searching ? search_dl : dl_value;
            end
            STATE_BAND: begin
                band_next  = searching ? search_band : band_code;
                vrefc_next = VREFC_MID;
                dl_next    = dl_value;
            end
            STATE_REACH: begin
                band_next  = band_code;
                vrefc_next = reach_vrefc;
                dl_next    = dl_value;
            end
            STATE_FLL: begin
                band_next  = band_code;
                vrefc_next = searching ? search_code : vrefc_code;
                dl_next    = dl_value;
            end
            default: begin
                band_next  = band_code;
                vrefc_next = vrefc_code;
                dl_next    = dl_value;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            inj_en  <= 1'b0;
            gear    <= 1'b0;
            preset  <= 1'b1;
            osc     <= 1'b0;
            sel     <= 1'b0;
            div_en  <= 1'b0;
            band    <= 4'd8;
            vrefc   <= VREFC_MID;
            dl_code <= 3'd4;
            en1     <= 1'b0;
            en2     <= 1'b0;
            en3     <= 1'b0;
        end else begin
            en      <= (state != STATE_OFF);
            inj_en  <= (state == STATE_INJECT) || (state == STATE_ACQUIRE) || (state == STATE_REOFFSET) || lock_state;
            gear    <= gear_next;
            preset  <= !pump_state && (state != STATE_INJECT) && (state != STATE_DROP);
            osc     <= (state == STATE_TRIM);
            sel     <= (state == STATE_TRIM);
            div_en  <= (state != STATE_OFF) && (state != STATE_POWER_UP);
            band    <= band_next;
            vrefc   <= vrefc_next;
            dl_code <= dl_next;
            en1     <= en1_next;
            en2     <= en2_next;
            en3     <= en3_next;
        end
    end

endmodule
