// Receive lane training state

module lane_train
    import swaplane_pkg::*;
#(
    parameter logic [3:0] LANE = 4'd0
) (
    input  logic        clk,
    input  logic        rst_n,

    // sequencer broadcast
    input  train_control_t control,
    input  logic [1:0]  cal_sampler,
    input  logic [2:0]  cal_step,

    // recovered-domain results
    input  logic [9:0]  clock_count,
    input  logic        cal_ready,
    input  logic [6:0]  cal_ones,
    input  logic [15:0] word,
    input  logic        word_valid,
    input  logic        word_bad,
    input  logic        constant_word,
    input  logic        inverted_clean,
    input  logic        polarity_flip,
    input  logic        fifo_error,

    // analog boundary
    output logic [2:0]  band,
    output logic [5:0]  detune,
    output logic        rot,
    output logic        ien,
    output logic        cal,
    output logic [19:0] trim,

    // recovered-domain control
    output logic [3:0]  slip,
    output logic        stall,

    // to the shared units
    output logic [5:0]  code_400,
    output logic [6:0]  edge_lo,
    output logic [6:0]  edge_hi,
    output logic        visible_lo,
    output logic        visible_hi,
    output logic [11:0] recip_lo,
    output logic [11:0] recip_hi,
    output logic [6:0]  lock_span,
    output logic        query_in_range,
    output logic        query_lock,
    output logic [1:0]  query_pass,
    output logic [3:0]  marker_slot,
    output logic        recount_done,

    // status
    output logic        cal_ready_out,
    output logic        far_alive,
    output logic        inverted_seen,
    output logic        marker_found,
    output logic        marker_confirmed,
    output logic        ack_seen,
    output logic [3:0]  cal_limit,
    output logic [7:0]  fail,
    output logic [7:0]  centre,
    output logic [6:0]  width,
    output logic [5:0]  first_code,
    output logic [5:0]  last_code,
    output logic [3:0]  stall_words
);

    // fail flags
    localparam int F_CAL_TIMEOUT = 0;
    localparam int F_NO_CODE     = 1;
    localparam int F_NO_EDGE     = 2;
    localparam int F_NO_WINDOW   = 3;
    localparam int F_VERIFY      = 4;
    localparam int F_FIFO        = 5;
    localparam int F_STALL       = 6;

    assign cal_ready_out = cal_ready;

    // offset calibration
    logic [4:0] trims [0:3];
    logic       side;
    logic       majority;
    logic [1:0] bit_index;
    logic [4:0] trial;

    assign majority  = cal_ready && cal_ones >= 7'd33;
    assign bit_index = 2'd3 - (cal_step[1:0] - 2'd1);

    always_comb begin
        trial = trims[cal_sampler];
        if (cal_step == 3'd0)
            trial = 5'b10000;
        else
            trial[bit_index] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 4; s++)
                trims[s] <= 5'b10000;
            side      <= 1'b0;
            cal_limit <= '0;
            fail[F_CAL_TIMEOUT] <= 1'b0;
        end else if (control.state == ST_CAL && control.state_init) begin
            for (int s = 0; s < 4; s++)
                trims[s] <= 5'b10000;
            cal_limit <= '0;
            fail[F_CAL_TIMEOUT] <= 1'b0;
        end else if (control.state == ST_CAL && control.cal_eval) begin
            if (!cal_ready)
                fail[F_CAL_TIMEOUT] <= 1'b1;
            if (cal_step == 3'd0) begin
                side <= majority;
                trims[cal_sampler] <= {majority, 4'b0000};
            end else if (majority == side) begin
                trims[cal_sampler] <= trial;
                if (cal_step == 3'd4 && trial[3:0] == 4'hf)
                    cal_limit[cal_sampler] <= 1'b1;
            end
        end
    end

    always_comb begin
        for (int s = 0; s < 4; s++)
            trim[5*s +: 5] = (control.state == ST_CAL && cal_sampler == 2'(s)) ? trial : trims[s];
    end

    assign cal = control.state == ST_CAL;

    // frequency count over the sequencer's window, the start count kept in place
    logic [9:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (control.meas_start)
            count <= clock_count;
        else if (control.meas_end)
            count <= clock_count - count;
    end

    // band pick and binary searches
    logic        [2:0]  best_band;
    logic        [9:0]  best_distance;
    logic        [9:0]  distance;
    logic signed [7:0]  low;
    logic signed [7:0]  high;
    logic signed [8:0]  middle_sum;
    logic        [5:0]  middle;
    logic               searching;
    logic               locked;
    logic               free_slow;
    logic               edge_home;
    logic               recount_settled;
    logic        [5:0]  recount_code;
    logic        [5:0]  recount_step;
    logic        [9:0]  lock_offset;

    assign distance   = count >= 10'(BAND_TARGET) ? count - 10'(BAND_TARGET) : 10'(BAND_TARGET) - count;
    assign middle_sum = 9'(low) + 9'(high);
    assign middle     = middle_sum[6:1];
    assign searching  = high - low > 8'sd1;
    assign lock_offset = count - (control.recount ? 10'(RECOUNT_TARGET - LOCK_TOLERANCE)
                                                  : 10'(LOCK_TARGET - LOCK_TOLERANCE));
    assign locked      = lock_offset <= 10'(2 * LOCK_TOLERANCE);
    assign free_slow  = count <= 10'(FREE_TARGET);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            best_band     <= 3'd3;
            best_distance <= '1;
            low           <= -8'sd1;
            high          <= 8'sd64;
            code_400      <= 6'd32;
            edge_lo       <= '0;
            edge_hi       <= '0;
            visible_lo    <= 1'b0;
            visible_hi    <= 1'b0;
            fail[F_NO_CODE] <= 1'b0;
        end else if (control.state_init) begin
            case (control.state)
                ST_BAND: begin
                    best_distance   <= '1;
                    fail[F_NO_CODE] <= 1'b0;
                end
                ST_CODE: begin
                    low  <= -8'sd1;
                    high <= 8'sd64;
                end
                ST_EDGE_LO: begin
                    // the search leaves low at the last code at or below 400 MHz
                    code_400 <= low < 8'sd0 ? 6'd0 : low[5:0];
                    if (low < 8'sd0 || low > 8'sd62)
                        fail[F_NO_CODE] <= 1'b1;
                    low  <= -8'sd1;
                    high <= low < 8'sd0 ? 8'sd0 : low;
                end
                ST_EDGE_HI: begin
                    edge_lo    <= high[6:0];
                    visible_lo <= low >= 8'sd0;
                    low        <= {2'b00, code_400};
                    high       <= 8'sd64;
                end
                ST_PREP: begin
                    edge_hi    <= low[6:0];
                    visible_hi <= high <= 8'sd63;
                end
                default: ;
            endcase
        end else if (control.step_eval) begin
            case (control.state)
                ST_BAND:
                    if (distance < best_distance) begin
                        best_distance <= distance;
                        best_band     <= control.band_index;
                    end
                ST_CODE:
                    if (searching) begin
                        if (free_slow) low  <= 8'(middle);
                        else           high <= 8'(middle);
                    end
                // a recount that reads unlocked moves the edge one code inward
                ST_EDGE_LO:
                    if (control.recount) begin
                        if (!locked && !edge_home && !recount_settled) begin
                            low  <= {2'b00, recount_code};
                            high <= {2'b00, recount_step};
                        end
                    end else if (searching) begin
                        if (locked) high <= 8'(middle);
                        else        low  <= 8'(middle);
                    end
                ST_EDGE_HI:
                    if (control.recount) begin
                        if (!locked && !edge_home && !recount_settled) begin
                            low  <= {2'b00, recount_step};
                            high <= {2'b00, recount_code};
                        end
                    end else if (searching) begin
                        if (locked) low  <= 8'(middle);
                        else        high <= 8'(middle);
                    end
                default: ;
            endcase
        end
    end

    // Recount of the edge found by the search, done once a count reads locked or the edge
    // has come in to code_400.
    assign recount_code = control.state == ST_EDGE_LO ? high[5:0] : low[5:0];
    assign recount_step = recount_code + (control.state == ST_EDGE_LO ? 6'd1 : 6'd63);
    assign edge_home    = recount_code == code_400;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            recount_settled <= 1'b0;
        else if (control.state_init)
            recount_settled <= 1'b0;
        else if (control.recount && control.step_eval && (locked || edge_home))
            recount_settled <= 1'b1;
    end

    assign recount_done = recount_settled || fail[F_NO_CODE];

    // Free-running count at a lock edge, with ien low, at the start of PREP. Its distance from
    // 400 MHz is the lock half-range, kept in counts of a 128-word window, which scales the
    // rot-to-rot offset with x.
    logic       span_high;
    logic [5:0] span_code;
    logic [9:0] span_offset;

    assign span_high   = visible_hi || !visible_lo;
    assign span_code   = span_high ? edge_hi[5:0] : edge_lo[5:0];
    assign span_offset = span_high ? count - 10'(BAND_TARGET) : 10'(BAND_TARGET) - count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_span <= '0;
        else if (control.state == ST_PREP && control.step_eval)
            lock_span <= !(visible_hi || visible_lo) || span_offset[9] ? 7'd0 :
                         span_offset[8:6] != 3'd0 ? 7'd127 : {span_offset[5:0], 1'b0};
    end

    // codes with |x| below 0.8
    logic        in_range;
    logic        prep_clock;

    clock_gate prep_gate (.clk(clk), .enable(control.prep_write && control.prep_lane == LANE), .gated(prep_clock));

    always_ff @(posedge prep_clock or negedge rst_n) begin
        if (!rst_n) begin
            recip_lo   <= '0;
            recip_hi   <= '0;
            first_code <= 6'd63;
            last_code  <= 6'd0;
            fail[F_NO_EDGE] <= 1'b0;
        end else begin
            recip_lo   <= control.prep_recip_lo;
            recip_hi   <= control.prep_recip_hi;
            first_code <= control.prep_first;
            last_code  <= control.prep_last;
            fail[F_NO_EDGE] <= control.prep_fail;
        end
    end

    assign in_range       = !fail[F_NO_CODE] && control.query_k >= first_code && control.query_k <= last_code;
    assign query_in_range = in_range;

    // every locked code, for the sweep and the edge centring
    logic [5:0] lock_first, lock_last;
    logic       in_lock;

    assign lock_first = visible_lo ? edge_lo[5:0] : 6'd0;
    assign lock_last  = visible_hi ? edge_hi[5:0] : 6'd63;
    assign in_lock    = !fail[F_NO_CODE] && control.query_k >= lock_first && control.query_k <= lock_last;
    assign query_lock = in_lock;

    // deskew dwell
    logic [1:0] dwell_errors;
    logic       dwell_flip;
    logic       dwell_failed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dwell_errors <= '0;
            dwell_flip   <= 1'b0;
        end else begin
            if (control.dwell_clear)
                dwell_errors <= '0;
            else if (control.dwell_active && (!word_valid || word_bad) && dwell_errors != 2'd3)
                dwell_errors <= dwell_errors + 2'd1;

            // The far die turning to inverted PRBS7 spoils up to two words, which the first
            // word of the new polarity follows, so such a dwell counts as error-free. Random
            // words at a failing code show a clean word of either polarity about once in 2,000
            // dwells, so a turn with three or more bad words still fails the dwell.
            if (control.dwell_clear)
                dwell_flip <= 1'b0;
            else if (control.dwell_watch && polarity_flip)
                dwell_flip <= 1'b1;
        end
    end

    assign dwell_failed = dwell_errors != 2'd0 && (!dwell_flip || dwell_errors == 2'd3);

    // pass bits of every swept code, one ring per rot with the queried code at bit 0
    logic       ring_turn_own;
    logic [1:0] ring_head;

    assign ring_turn_own = control.store_shift_all || (control.store_shift_lane && control.store_lane == LANE);

    for (genvar r = 0; r < 2; r++) begin : ring
        logic [63:0] passed;
        logic        turn;
        logic        ring_clock;

        assign turn = ring_turn_own || (control.store_write && control.sweep_rot == 1'(r));

        clock_gate turn_gate (.clk(clk), .enable(turn), .gated(ring_clock));

        always_ff @(posedge ring_clock or negedge rst_n) begin
            if (!rst_n)
                passed <= '0;
            else
                passed <= {control.store_write ? in_lock && !dwell_failed : passed[0], passed[63:1]};
        end

        assign ring_head[r] = passed[0];
    end

    assign query_pass = ring_head;

    // widest error-free window from the shared search
    logic any_fail;
    logic any_pass;
    logic window_clock;

    clock_gate window_gate (.clk(clk), .enable(control.window_write && control.window_lane == LANE),
                            .gated(window_clock));

    always_ff @(posedge window_clock or negedge rst_n) begin
        if (!rst_n) begin
            width    <= '0;
            centre   <= '0;
            any_fail <= 1'b0;
            any_pass <= 1'b0;
        end else begin
            width    <= control.window_width;
            centre   <= control.window_centre;
            any_fail <= control.window_any_fail;
            any_pass <= control.window_any_pass;
        end
    end

    // code chosen by the shared pick
    logic       chosen_rot;
    logic [5:0] chosen_k;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chosen_rot <= 1'b0;
            chosen_k   <= 6'd32;
            fail[F_NO_WINDOW] <= 1'b0;
        end else if (control.state == ST_CAL && control.state_init) begin
            fail[F_NO_WINDOW] <= 1'b0;
        end else if (control.pick_write && control.pick_lane == LANE) begin
            // with no usable code the lane rests at its 400 MHz code
            chosen_rot <= control.pick_found ? control.pick_rot : 1'b0;
            chosen_k   <= control.pick_found ? control.pick_k : code_400;
            // a map with no failing bin keeps the centre at the 400 MHz code on rot 0
            fail[F_NO_WINDOW] <= !control.pick_found || (any_fail && !any_pass);
        end
    end

    // verify the chosen code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fail[F_VERIFY] <= 1'b0;
        else if ((control.state == ST_APPLY || control.state == ST_CAL) && control.state_init)
            fail[F_VERIFY] <= 1'b0;
        else if (control.state == ST_APPLY && control.dwell_end)
            fail[F_VERIFY] <= dwell_failed;
    end

    // FIFO errors once the word path runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fail[F_FIFO] <= 1'b0;
        else if (control.state == ST_CAL && control.state_init)
            fail[F_FIFO] <= 1'b0;
        else if ((control.state == ST_LINK || control.state == ST_MISSION) && fifo_error)
            fail[F_FIFO] <= 1'b1;
    end

    assign fail[7] = 1'b0;

    // far transmitter running, 16 words in a row that are not constant
    logic [3:0] alive_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            alive_run <= '0;
        else if (control.state != ST_WAITDATA)
            alive_run <= '0;
        else if (word_valid && constant_word)
            alive_run <= '0;
        else if (word_valid && alive_run != 4'd15)
            alive_run <= alive_run + 4'd1;
    end

    assign far_alive = alive_run == 4'd15;

    // far die's inverted PRBS7
    logic [3:0] inverted_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            inverted_run <= '0;
        else if (control.state != ST_LINK)
            inverted_run <= '0;
        else if (inverted_clean)
            inverted_run <= inverted_run == 4'd8 ? inverted_run : inverted_run + 4'd1;
        else if (word_valid)
            inverted_run <= '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            inverted_seen <= 1'b0;
        else if (control.state != ST_LINK)
            inverted_seen <= 1'b0;
        else if (inverted_run == 4'd8)
            inverted_seen <= 1'b1;
    end

    // marker search, word delay and the far die's acknowledgement
    logic       marker_now;
    logic       match_valid;
    logic [3:0] stall_left;

    assign marker_now = word_valid && (word == MARK_A || word == MARK_B);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slip             <= '0;
            marker_found     <= 1'b0;
            marker_confirmed <= 1'b0;
            ack_seen         <= 1'b0;
            match_valid      <= 1'b0;
            marker_slot      <= '0;
            stall_words      <= '0;
            stall_left       <= '0;
            fail[F_STALL]    <= 1'b0;
        end else if (control.state != ST_LINK && control.state != ST_MISSION) begin
            slip             <= '0;
            marker_found     <= 1'b0;
            marker_confirmed <= 1'b0;
            ack_seen         <= 1'b0;
            match_valid      <= 1'b0;
            stall_words      <= '0;
            stall_left       <= '0;
            fail[F_STALL]    <= 1'b0;
        end else begin
            if (control.search_clear && !marker_found) begin
                slip        <= control.search_slip;
                match_valid <= 1'b0;
            end else if (marker_now && !marker_found) begin
                // a marker twice in the same slot fixes the slip
                match_valid <= 1'b1;
                marker_slot <= control.slot;
                if (match_valid && marker_slot == control.slot)
                    marker_found <= 1'b1;
            end

            if (control.stall_start) begin
                stall_words   <= control.latest_slot - marker_slot;
                stall_left    <= control.latest_slot - marker_slot;
                fail[F_STALL] <= control.latest_slot - marker_slot > 4'd3;
            end else if (stall_left != 4'd0) begin
                stall_left <= stall_left - 4'd1;
            end

            if (marker_now && marker_found && stall_left == 4'd0 && control.slot == control.latest_slot) begin
                marker_confirmed <= 1'b1;
                if (word == MARK_B)
                    ack_seen <= 1'b1;
            end
        end
    end

    assign stall = stall_left != 4'd0;

    // analog codes by state
    always_comb begin
        band   = best_band;
        detune = code_400;
        rot    = 1'b0;
        ien    = 1'b1;
        case (control.state)
            ST_RESET, ST_CAL, ST_WAITCLK: begin
                band   = 3'd3;
                detune = 6'd32;
                ien    = 1'b0;
            end
            ST_BAND: begin
                band   = control.band_index;
                detune = 6'd32;
                ien    = 1'b0;
            end
            ST_CODE: begin
                detune = middle;
                ien    = 1'b0;
            end
            ST_EDGE_LO, ST_EDGE_HI:
                detune = control.recount ? recount_code : searching ? middle : code_400;
            ST_PREP:
                if (control.span_count) begin
                    detune = span_code;
                    ien    = 1'b0;
                end
            ST_WAITDATA:
                detune = code_400;
            ST_DESKEW: begin
                rot    = control.sweep_rot;
                detune = control.sweep_k < lock_first ? lock_first :
                         control.sweep_k > lock_last ? lock_last : control.sweep_k;
            end
            ST_APPLY, ST_LINK, ST_MISSION: begin
                rot    = chosen_rot;
                detune = chosen_k;
            end
            default: ;
        endcase
    end

endmodule
