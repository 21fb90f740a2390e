// Training sequencer shared by the lanes

module train_seq
    import swaplane_pkg::*;
#(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 retrain,
    input  logic                 fwd_present,
    input  logic [7:0]           gain,

    // from the lanes
    input  logic [LANES-1:0]     cal_ready,
    input  logic [LANES-1:0]     recount_done,
    input  logic [6*LANES-1:0]   code_400,
    input  logic [7*LANES-1:0]   edge_lo,
    input  logic [7*LANES-1:0]   edge_hi,
    input  logic [LANES-1:0]     visible_lo,
    input  logic [LANES-1:0]     visible_hi,
    input  logic [12*LANES-1:0]  recip_lo,
    input  logic [12*LANES-1:0]  recip_hi,
    input  logic [7*LANES-1:0]   lock_span,
    input  logic [4*LANES-1:0]   marker_slot,
    input  logic [LANES-1:0]     query_in_range,
    input  logic [LANES-1:0]     query_lock,
    input  logic [2*LANES-1:0]   query_pass,
    input  logic [8*LANES-1:0]   centre,
    input  logic [LANES-1:0]     far_alive,
    input  logic [LANES-1:0]     inverted_seen,
    input  logic [LANES-1:0]     marker_found,
    input  logic [LANES-1:0]     marker_confirmed,
    input  logic [LANES-1:0]     ack_seen,
    input  logic [LANES-1:0]     lane_fail,

    // broadcast to the lanes
    output train_control_t       control,
    output logic [1:0]           cal_sampler,
    output logic [2:0]           cal_step,
    output logic                 cal_req,

    // recovered domain and transmitters
    output logic                 hold,
    output logic                 des_rstn,
    output logic [2:0]           tx_kind,

    // status
    output logic                 trained,
    output logic                 mission,
    output logic [7:0]           timeouts,
    output logic                 recount_late,
    output logic [15:0]          train_clocks
);

    // broadcast fields, packed into control at the end
    logic [3:0]  state;
    logic        state_init, cal_eval;
    logic [2:0]  band_index;
    logic        meas_start, meas_end, step_eval, recount, span_count;
    logic        sweep_rot;
    logic [5:0]  sweep_k, query_k;
    logic        dwell_clear, dwell_active, dwell_watch, dwell_end;
    logic        window_write, window_any_fail, window_any_pass;
    logic [3:0]  window_lane;
    logic [6:0]  window_width;
    logic [7:0]  window_centre;
    logic        store_write, store_shift_all, store_shift_lane;
    logic [3:0]  store_lane;
    logic        pick_write, pick_found, pick_rot;
    logic [3:0]  pick_lane;
    logic [5:0]  pick_k;
    logic        prep_write, prep_fail;
    logic [3:0]  prep_lane;
    logic [11:0] prep_recip_lo, prep_recip_hi;
    logic [5:0]  prep_first, prep_last;
    logic [3:0]  slot, search_slip, latest_slot;
    logic        search_clear, stall_start;

    // link phases
    localparam logic [2:0] LK_INVERTED = 3'd0;
    localparam logic [2:0] LK_SEARCH   = 3'd1;
    localparam logic [2:0] LK_DELAY    = 3'd2;
    localparam logic [2:0] LK_CONFIRM  = 3'd3;
    localparam logic [2:0] LK_ACK      = 3'd4;
    localparam logic [2:0] LK_HOLD     = 3'd5;

    // time-out flags
    localparam int T_CAL     = 0;
    localparam int T_CLOCK   = 1;
    localparam int T_LOST    = 2;
    localparam int T_INVERT  = 3;
    localparam int T_SEARCH  = 4;
    localparam int T_CONFIRM = 5;
    localparam int T_ACK     = 6;
    localparam int T_DATA    = 7;

    localparam logic [3:0] LAST_LANE = 4'(LANES - 1);

    // lanes that failed training are left out of the link's every-lane conditions
    logic [LANES-1:0] lane_out;
    logic             all_inverted, all_found, all_confirmed, all_ack;

    assign all_inverted  = &(inverted_seen | lane_out);
    assign all_found     = &(marker_found | lane_out);
    assign all_confirmed = &(marker_confirmed | lane_out);
    assign all_ack       = &(ack_seen | lane_out);

    logic [3:0]  next_state;
    logic        go;
    logic [15:0] timer;
    logic [7:0]  index;
    logic [2:0]  link;
    logic [3:0]  lane;

    // forwarded clock, present for 64 clocks or lost for 16
    logic       fwd_sync;
    logic [6:0] fwd_high;
    logic [4:0] fwd_low;
    logic       fwd_good;
    logic       fwd_lost;

    sync_bit fwd_synchroniser (.clk(clk), .rst_n(rst_n), .d(fwd_present), .q(fwd_sync));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fwd_high <= '0;
            fwd_low  <= '0;
        end else begin
            fwd_high <= !fwd_sync ? 7'd0 : fwd_high == 7'd64 ? fwd_high : fwd_high + 7'd1;
            fwd_low  <= fwd_sync ? 5'd0 : fwd_low == 5'd16 ? fwd_low : fwd_low + 5'd1;
        end
    end

    assign fwd_good = fwd_high == 7'd64;
    assign fwd_lost = fwd_low == 5'd16;

    // word slot of the marker period
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            slot <= '0;
        else
            slot <= slot + 4'd1;
    end

    // per-step timing
    localparam int SETTLE = 16;

    logic [15:0] measure_end;

    // Each edge search takes 7 steps, and its recount rounds follow as steps 7 and on.
    localparam logic [7:0] SEARCH_STEPS = 8'd7;
    localparam logic [7:0] RECOUNT_END  = 8'(7 + RECOUNT_ROUNDS);

    assign recount     = (state == ST_EDGE_LO || state == ST_EDGE_HI) && index >= SEARCH_STEPS;
    assign span_count  = state == ST_PREP && index == 8'd0;
    assign measure_end = (state == ST_BAND || state == ST_PREP) ? 16'(SETTLE + BAND_WINDOW) :
                         state == ST_CODE ? 16'(SETTLE + FREE_WINDOW) :
                         recount ? 16'(SETTLE + RECOUNT_WINDOW) : 16'(SETTLE + LOCK_WINDOW);

    // deskew dwell: four held clocks after a rot change, settle words, 32 checked words
    // The settle covers the ring's relock (about 7 words) and the FIFO and checker behind it (about 7).
    localparam int CODE_SETTLE = 16;
    localparam int ROT_SETTLE  = 24;

    logic [5:0]  dwell_settle;
    logic [15:0] dwell_first, dwell_last;
    logic [5:0]  sweep_first, sweep_last;
    logic        rot_start;
    logic        sweep_valid;

    assign rot_start    = sweep_k == sweep_first;
    assign dwell_settle = (state == ST_APPLY || rot_start) ? 6'(ROT_SETTLE) : 6'(CODE_SETTLE);
    assign dwell_first  = {10'd0, dwell_settle};
    assign dwell_last   = dwell_first + 16'd32;

    // lane fields as arrays, so a lane is picked by a plain multiplexer
    logic [5:0]  code_400_of    [0:LANES-1];
    logic [6:0]  edge_lo_of     [0:LANES-1];
    logic [6:0]  edge_hi_of     [0:LANES-1];
    logic [11:0] recip_lo_of    [0:LANES-1];
    logic [11:0] recip_hi_of    [0:LANES-1];
    logic [3:0]  marker_slot_of [0:LANES-1];
    logic [7:0]  centre_of      [0:LANES-1];
    logic [1:0]  query_pass_of  [0:LANES-1];
    logic [6:0]  lock_span_of   [0:LANES-1];

    genvar l;
    generate
        for (l = 0; l < LANES; l++) begin : fields
            assign code_400_of[l]    = code_400[6*l +: 6];
            assign edge_lo_of[l]     = edge_lo[7*l +: 7];
            assign edge_hi_of[l]     = edge_hi[7*l +: 7];
            assign recip_lo_of[l]    = recip_lo[12*l +: 12];
            assign recip_hi_of[l]    = recip_hi[12*l +: 12];
            assign marker_slot_of[l] = marker_slot[4*l +: 4];
            assign centre_of[l]      = centre[8*l +: 8];
            assign query_pass_of[l]  = query_pass[2*l +: 2];
            assign lock_span_of[l]   = lock_span[7*l +: 7];
        end
    endgenerate

    // shared scan preparation
    logic prep_start;
    logic prep_done;

    prep_unit preparation (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (prep_start),
        .code_400   (code_400_of[lane]),
        .edge_lo    (edge_lo_of[lane]),
        .edge_hi    (edge_hi_of[lane]),
        .visible_lo (visible_lo[lane]),
        .visible_hi (visible_hi[lane]),
        .done       (prep_done),
        .recip_lo   (prep_recip_lo),
        .recip_hi   (prep_recip_hi),
        .first      (prep_first),
        .last       (prep_last),
        .fail       (prep_fail)
    );

    assign prep_write = prep_done;
    assign prep_lane  = lane;

    // sweep every locked code of the lanes, for the edge centring
    logic [5:0] lock_first, lock_last;

    assign lock_first = visible_lo[lane] ? edge_lo_of[lane][5:0] : 6'd0;
    assign lock_last  = visible_hi[lane] ? edge_hi_of[lane][5:0] : 6'd63;

    logic       phase_write;
    logic [3:0] phase_lane;
    logic [7:0] phase_value;

    // shared phase unit, on the gain found by the edge scan once it has one
    logic       phase_rot;
    logic [5:0] phase_k;
    logic       phase_in_range;
    logic       feed_valid;
    logic [3:0] feed_lane;
    logic       feed_rot;
    logic       phase_lock;
    logic [1:0] phase_pass;
    logic signed [7:0] phase_asin;
    logic [7:0] phase_swing;
    logic signed [6:0] phase_extra;
    logic [7:0] gain_found;
    logic       gain_valid;
    logic [7:0] gain_used;

    assign gain_used = gain_valid ? gain_found : gain;

    // x of the queried code, signed, before the reciprocal of its side's half-width
    logic signed [8:0] query_num;

    assign query_num = {2'b00, query_k, 1'b0} - {2'b00, code_400_of[feed_lane], 1'b1};

    phase_unit phases (
        .clk       (clk),
        .rst_n     (rst_n),
        .gain      (gain_used),
        .in_valid  (feed_valid),
        .in_lane   (feed_lane),
        .in_rot    (feed_rot),
        .in_k      (query_k),
        .in_num    (query_num),
        .in_recip  (query_num[8] ? recip_lo_of[feed_lane] : recip_hi_of[feed_lane]),
        .in_span   (lock_span_of[feed_lane]),
        .in_flag   (query_in_range[feed_lane]),
        .in_tag    ({query_lock[feed_lane], query_pass_of[feed_lane]}),
        .out_valid (phase_write),
        .out_lane  (phase_lane),
        .out_rot   (phase_rot),
        .out_k     (phase_k),
        .out_phase (phase_value),
        .out_flag  (phase_in_range),
        .out_tag   ({phase_lock, phase_pass}),
        .out_asin  (phase_asin),
        .out_swing (phase_swing),
        .out_extra (phase_extra)
    );

    // scan and pick order: lane, then code, then rot
    logic       order_feed;
    logic [3:0] order_lane;
    logic       order_rot;
    logic [5:0] order_k;
    logic       pick_finished;

    // The lanes keep their pass bits in rings that turn one code a step, so a full turn is made
    // after every pass over the swept codes to bring code sweep_first back to the head.
    logic [5:0] align_left;
    logic       align_one;
    logic [5:0] align_count;

    assign align_count      = sweep_first - sweep_last - 6'd1;
    assign store_write      = state == ST_DESKEW && dwell_end;
    assign store_shift_all  = align_left != 6'd0 && !align_one;
    assign store_shift_lane = (align_left != 6'd0 && align_one) || (feed_valid && feed_rot);
    assign store_lane       = order_lane;

    // SCAN runs three steps: the edge scan of every lane, the gain division, and the phase map
    localparam logic [1:0] SCAN_EDGES  = 2'd0;
    localparam logic [1:0] SCAN_DIVIDE = 2'd1;
    localparam logic [1:0] SCAN_MAP    = 2'd2;

    logic [1:0] scan_step;
    logic       edge_out;
    logic       own_passed, other_passed;
    logic       rot_begin, lane_begin, lane_end;
    logic       map_out, map_mark, map_pass;

    assign edge_out     = state == ST_SCAN && scan_step == SCAN_EDGES && phase_write;
    assign own_passed   = phase_pass[phase_rot];
    assign other_passed = phase_pass[!phase_rot];
    assign rot_begin    = phase_k == sweep_first;
    assign lane_begin   = !phase_rot && rot_begin;
    assign lane_end     = phase_rot && phase_k == sweep_last;
    assign map_out      = state == ST_SCAN && scan_step == SCAN_MAP && phase_write;
    assign map_mark     = map_out && phase_in_range && phase_lock && !own_passed;
    assign map_pass     = map_out && phase_in_range && phase_lock && own_passed;

    // Edge centring. In the sweep of one rot the other rot's failing codes form a run whose
    // phase midpoint lies half a UI from the other rot's window centre, so a run bounded by passing
    // codes on both sides places the lane without the phase map. The midpoint is taken in asin(x),
    // four times over, from the two codes on either side of each edge, and the pick moves it by
    // the rot-to-rot offset beyond half a UI.
    // Each code arrives with rot 0 and then rot 1, so every rot keeps its own run and longest edge.
    logic [1:0]      edge_have;
    logic [1:0][5:0] edge_length;
    logic [1:0][9:0] edge_sum;

    run_tracker failing_runs (
        .clk        (clk),
        .rst_n      (rst_n),
        .step       (edge_out),
        .lane_begin (lane_begin),
        .rot_begin  (rot_begin),
        .rot        (phase_rot),
        .asin       (phase_asin),
        .clear      (!phase_lock),
        .bound      (other_passed),
        .have       (edge_have),
        .best       (edge_length),
        .sum        (edge_sum)
    );

    // A rot's own passing run, bounded by codes at which it fails and the other rot passes, is
    // centred on that rot's samplers whatever the rot-to-rot offset. It is used only where no
    // failing run of the other rot is bounded, because it spans about twice as many codes and
    // reaches further into the ends of the lock range, where the asin law fits the ring least well.
    logic [1:0]      own_have;
    logic [1:0][5:0] own_best;
    logic [1:0][9:0] own_sum;

    run_tracker own_runs (
        .clk        (clk),
        .rst_n      (rst_n),
        .step       (edge_out),
        .lane_begin (lane_begin),
        .rot_begin  (rot_begin),
        .rot        (phase_rot),
        .asin       (phase_asin),
        .clear      (!phase_lock || (!own_passed && !other_passed)),
        .bound      (!own_passed),
        .have       (own_have),
        .best       (own_best),
        .sum        (own_sum)
    );

    // Phase gain. A window edge seen in both rots lies half a UI apart in the two sweeps, so the
    // rising and the falling edge of a lane each give the asin distance of half a UI. A code that
    // fails in both rots is not taken as an edge, because a lock edge found by the count can be a
    // code that does not lock, and it would give the same edge in both sweeps.
    logic              step_prev        [0:1];
    logic              step_prev_passed [0:1];
    logic signed [7:0] step_prev_asin   [0:1];
    logic signed [8:0] step_sum;
    logic [1:0]        rise_seen, fall_seen;
    logic signed [8:0] rise_sum [0:1];
    logic signed [8:0] fall_sum [0:1];
    logic signed [9:0] rise_gap, fall_gap;
    logic [13:0]       gain_total;
    logic [5:0]        gain_count;

    assign step_sum = 9'(step_prev_asin[phase_rot]) + 9'(phase_asin);
    assign rise_gap = 10'(rise_sum[0]) - 10'(rise_sum[1]);
    assign fall_gap = 10'(fall_sum[0]) - 10'(fall_sum[1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int r = 0; r < 2; r++) begin
                step_prev[r]        <= 1'b0;
                step_prev_passed[r] <= 1'b0;
                step_prev_asin[r]   <= '0;
                rise_sum[r]         <= '0;
                fall_sum[r]         <= '0;
            end
            rise_seen <= '0;
            fall_seen <= '0;
        end else if (edge_out) begin
            if (lane_begin) begin
                rise_seen <= '0;
                fall_seen <= '0;
            end
            step_prev[phase_rot]        <= phase_lock && |phase_pass;
            step_prev_passed[phase_rot] <= own_passed;
            step_prev_asin[phase_rot]   <= phase_asin;

            // the first edge of each kind between two locked codes of a rot
            if (step_prev[phase_rot] && !rot_begin && phase_lock && |phase_pass
                    && own_passed != step_prev_passed[phase_rot]) begin
                if (own_passed && !rise_seen[phase_rot]) begin
                    rise_seen[phase_rot] <= 1'b1;
                    rise_sum[phase_rot]  <= step_sum;
                end
                if (!own_passed && !fall_seen[phase_rot]) begin
                    fall_seen[phase_rot] <= 1'b1;
                    fall_sum[phase_rot]  <= step_sum;
                end
            end
        end
    end

    // each lane's edge result, and its share of the gain, once its scan has ended
    // Rot 0 keeps a tie between equally long runs, which gives the result of a scan of all rot 0 codes first.
    logic       lane_done;
    logic [3:0] done_lane;
    logic       done_rot;
    logic       edge_have_of [0:LANES-1];
    logic       edge_rot_of  [0:LANES-1];
    logic       edge_own_of  [0:LANES-1];
    logic [9:0] edge_sum_of  [0:LANES-1];
    logic       done_own;
    logic       own_rot;

    assign own_rot  = own_have[1] && (!own_have[0] || own_best[1] > own_best[0]);
    assign done_own = !edge_have[0] && !edge_have[1] && (own_have[0] || own_have[1]);
    assign done_rot = done_own ? own_rot : edge_have[1] && (!edge_have[0] || edge_length[1] > edge_length[0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lane_done  <= 1'b0;
            done_lane  <= '0;
            gain_total <= '0;
            gain_count <= '0;
            for (int i = 0; i < LANES; i++) begin
                edge_have_of[i] <= 1'b0;
                edge_rot_of[i]  <= 1'b0;
                edge_own_of[i]  <= 1'b0;
                edge_sum_of[i]  <= '0;
            end
        end else begin
            lane_done <= edge_out && lane_end;
            done_lane <= phase_lane;
            if (state == ST_SCAN && state_init) begin
                gain_total <= '0;
                gain_count <= '0;
            end else if (lane_done) begin
                edge_have_of[done_lane] <= done_own || edge_have[0] || edge_have[1];
                edge_rot_of[done_lane]  <= done_rot;
                edge_own_of[done_lane]  <= done_own;
                edge_sum_of[done_lane]  <= done_own ? own_sum[done_rot] : edge_sum[done_rot];
                gain_total <= gain_total + (&rise_seen ? 14'(rise_gap[9] ? -rise_gap : rise_gap) : 14'd0)
                                         + (&fall_seen ? 14'(fall_gap[9] ? -fall_gap : fall_gap) : 14'd0);
                gain_count <= gain_count + 6'(&rise_seen) + 6'(&fall_seen);
            end
        end
    end

    // gain in 1/256 UI per rad, half a UI over the mean asin distance in 1/128 rad
    localparam int GAIN_MIN_EDGES = 4;

    logic        divide_start;
    logic        divide_done;
    logic        gain_divided;
    logic [19:0] quotient;

    assign divide_start = state == ST_SCAN && scan_step == SCAN_EDGES && !order_feed && timer == 16'd4;
    assign divide_done  = state == ST_SCAN && scan_step == SCAN_DIVIDE && gain_divided;

    divider #(.DIVIDEND_BITS(20), .DIVISOR_BITS(14)) gain_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (20'(16384 * 32'(gain_count))),
        .divisor  (gain_total),
        .done     (gain_divided),
        .quotient (quotient)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_found <= '0;
            gain_valid <= 1'b0;
        end else if (state == ST_SCAN && state_init) begin
            gain_valid <= 1'b0;
        end else if (divide_done) begin
            gain_valid <= gain_count >= 6'(GAIN_MIN_EDGES) && gain_total != '0;
            gain_found <= quotient[19:8] != '0 ? 8'hff : quotient[7:0];
        end
    end

    // Phase maps and window search, shared by the lanes. Even lanes mark one map and odd lanes the
    // other, so one lane's window is searched while the next lane's codes are placed. A map is
    // cleared as its window is written, and a lane starts only once its map is free.
    logic [63:0] map      [0:1];
    logic [63:0] map_seen [0:1];
    logic [4:0]  marked;
    logic [4:0]  windows_done;
    logic        window_busy;
    logic [6:0]  window_bin;
    logic        map_lane_end;
    logic        lane_may_start;

    assign map_lane_end   = map_out && lane_end;
    assign lane_may_start = {1'b0, order_lane} <= windows_done + 5'd1;

    // one step of the widest error-free run, two turns round the map
    // A bin that no code reached is unknown, so a run spans its passing bins only. It may bridge
    // unknown bins between two passing ones, because adjacent codes lie up to three bins apart.
    // Fields: run open, run first, run last, width, centre in 1/256 UI, any fail, any run.
    function automatic logic [31:0] window_step(input logic [31:0] run, input logic [6:0] index,
                                                input logic failed, input logic passed);
        logic       open, any_fail, any_pass;
        logic [6:0] first, last, width, run_width;
        logic [7:0] centre;
        {open, first, last, width, centre, any_fail, any_pass} = run;
        run_width = last - first;
        if (failed) begin
            if (open && (!any_pass || run_width >= width)) begin
                any_pass = 1'b1;
                width    = run_width;
                // bin centres two steps in
                centre   = {7'(first + last), 1'b0} + 8'd2;
            end
            any_fail = 1'b1;
            open     = 1'b0;
        end else if (passed) begin
            if (!open) begin
                open  = 1'b1;
                first = index;
            end
            last = index;
        end
        return {open, first, last, width, centre, any_fail, any_pass};
    endfunction

    logic [31:0] window_run, window_half, window_next;
    logic [63:0] window_map, window_seen;

    assign window_map  = map[window_lane[0]];
    assign window_seen = map_seen[window_lane[0]];
    assign window_half = window_step(window_run, window_bin, window_map[window_bin[5:0]],
                                     window_seen[window_bin[5:0]]);
    assign window_next = window_step(window_half, window_bin + 7'd1, window_map[window_bin[5:0] + 6'd1],
                                     window_seen[window_bin[5:0] + 6'd1]);

    assign {window_width, window_centre, window_any_fail, window_any_pass} = window_run[17:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            map[0]       <= '0;
            map[1]       <= '0;
            map_seen[0]  <= '0;
            map_seen[1]  <= '0;
            marked       <= '0;
            windows_done <= '0;
            window_busy  <= 1'b0;
            window_bin   <= '0;
            window_lane  <= '0;
            window_run   <= '0;
            window_write <= 1'b0;
        end else if (state == ST_SCAN && state_init) begin
            map[0]       <= '0;
            map[1]       <= '0;
            map_seen[0]  <= '0;
            map_seen[1]  <= '0;
            marked       <= '0;
            windows_done <= '0;
            window_busy  <= 1'b0;
            window_bin   <= '0;
            window_lane  <= '0;
            window_run   <= '0;
            window_write <= 1'b0;
        end else begin
            window_write <= 1'b0;
            if (map_mark)
                map[phase_lane[0]][phase_value[7:2]] <= 1'b1;
            if (map_pass)
                map_seen[phase_lane[0]][phase_value[7:2]] <= 1'b1;
            if (map_lane_end)
                marked <= marked + 5'd1;

            // two bins a clock once the lane's last code is marked
            if (!window_busy && !window_write && windows_done < marked) begin
                window_busy <= 1'b1;
                window_bin  <= '0;
                window_run  <= '0;
            end else if (window_busy) begin
                window_run <= window_next;
                window_bin <= window_bin + 7'd2;
                if (window_bin == 7'd126) begin
                    window_busy  <= 1'b0;
                    window_write <= 1'b1;
                end
            end

            // hand the result to the lane, free its map and move on
            if (window_write) begin
                map[window_lane[0]]      <= '0;
                map_seen[window_lane[0]] <= '0;
                windows_done        <= windows_done + 5'd1;
                window_lane         <= window_lane + 4'd1;
            end
        end
    end

    // Nearest code, to the edge centre of a lane that has one and to its window centre otherwise.
    // Either way the code must lock and pass in its own rot with abs(x) below 0.8, to keep lock
    // margin for drift in mission. The edge centre is taken among the codes of its rot, and a lane
    // whose edge rot has no such code is fed again for the window centre. Codes clear of the DAC
    // ends are preferred only on the window centre.
    logic               pick_out;
    logic               pick_retry;
    logic               pick_again;
    logic               edge_mode;
    logic signed [17:0] edge_scaled;
    logic        [9:0]  edge_target;
    logic        [9:0]  edge_shift;
    logic        [9:0]  edge_offset;
    logic        [9:0]  edge_gap;
    logic        [7:0]  offset, gap;
    logic        [9:0]  distance;
    logic               candidate, clear_of_ends;
    logic               nearer, clear_nearer;
    logic        [9:0]  best_gap, clear_gap;
    logic        [6:0]  best_pick, clear_pick;
    logic               have_best, have_clear;
    logic               use_clear;
    logic               lane_finish;
    logic               finish_edge;

    assign pick_out      = state == ST_PICK && phase_write;
    assign edge_mode     = edge_have_of[phase_lane] && !pick_retry;
    // Distances in edge mode are in 1/1024 UI. An edge centre taken from the other rot's failing run
    // is moved by the rot-to-rot offset beyond half a UI, which the phase unit gives for the code.
    assign edge_scaled   = $signed(edge_sum_of[phase_lane]) * $signed({10'd0, gain_used});
    assign edge_target   = edge_scaled[15:6];
    assign edge_shift    = edge_own_of[phase_lane] ? 10'd0 :
                           phase_rot ? -10'($signed({phase_extra, 2'b00})) : 10'($signed({phase_extra, 2'b00}));
    assign edge_offset   = {phase_swing, 2'b00} - edge_target - edge_shift;
    assign edge_gap      = edge_offset[9] ? -edge_offset : edge_offset;
    assign offset        = phase_value - centre_of[phase_lane];
    assign gap           = offset[7] ? -offset : offset;
    assign distance      = edge_mode ? edge_gap : {2'b00, gap};
    assign candidate     = phase_in_range && phase_lock && own_passed
                           && (!edge_mode || phase_rot == edge_rot_of[phase_lane]);
    assign clear_of_ends = !edge_mode && phase_k >= 6'(CODE_MARGIN) && phase_k <= 6'(63 - CODE_MARGIN);

    // rot 0 wins a tie, then the lower code, as in a scan of all rot 0 codes first
    assign nearer       = lane_begin || !have_best || distance < best_gap
                          || (distance == best_gap && !phase_rot && best_pick[6]);
    assign clear_nearer = lane_begin || !have_clear || distance < clear_gap
                          || (distance == clear_gap && !phase_rot && clear_pick[6]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            best_gap    <= '1;
            clear_gap   <= '1;
            best_pick   <= '0;
            clear_pick  <= '0;
            have_best   <= 1'b0;
            have_clear  <= 1'b0;
            lane_finish <= 1'b0;
            finish_edge <= 1'b0;
            pick_lane   <= '0;
        end else begin
            lane_finish <= pick_out && lane_end;
            finish_edge <= edge_mode;
            pick_lane   <= phase_lane;
            if (pick_out) begin
                if (lane_begin) begin
                    have_best  <= 1'b0;
                    have_clear <= 1'b0;
                end
                if (candidate && nearer) begin
                    have_best <= 1'b1;
                    best_gap  <= distance;
                    best_pick <= {phase_rot, phase_k};
                end
                if (candidate && clear_of_ends && clear_nearer) begin
                    have_clear <= 1'b1;
                    clear_gap  <= distance;
                    clear_pick <= {phase_rot, phase_k};
                end
            end
        end
    end

    // a code clear of the DAC ends wins unless it lies a bin further from the centre
    assign pick_again         = lane_finish && finish_edge && !have_best;
    assign pick_write         = lane_finish && !pick_again;
    assign use_clear          = have_clear && {1'b0, clear_gap} <= {1'b0, best_gap} + 11'd4;
    assign {pick_rot, pick_k} = use_clear ? clear_pick : best_pick;
    assign pick_found         = have_best;

    // marker slot of each lane against lane 0, as a signed word count
    logic [3:0]        slot_zero;
    logic signed [3:0] lead;
    logic signed [3:0] latest_lead;

    assign slot_zero = marker_slot_of[0];
    assign lead      = marker_slot_of[lane] - slot_zero;


    // step through the states
    always_comb begin
        next_state   = state;
        go           = 1'b0;
        cal_eval     = 1'b0;
        meas_start   = 1'b0;
        meas_end     = 1'b0;
        step_eval    = 1'b0;
        dwell_clear  = 1'b0;
        dwell_active = 1'b0;
        dwell_watch  = 1'b0;
        dwell_end    = 1'b0;
        feed_valid   = 1'b0;
        feed_lane    = '0;
        feed_rot     = sweep_rot;
        query_k      = sweep_k;
        prep_start   = 1'b0;
        hold         = 1'b1;

        case (state)
            ST_RESET:
                if (timer == 16'd31) begin
                    next_state = ST_CAL;
                    go         = 1'b1;
                end

            ST_CAL:
                if (timer >= 16'd8 && (&cal_ready || timer == 16'd263)) begin
                    cal_eval = 1'b1;
                    if (cal_sampler == 2'd3 && cal_step == 3'd4) begin
                        next_state = ST_WAITCLK;
                        go         = 1'b1;
                    end
                end

            ST_WAITCLK:
                if (fwd_good) begin
                    next_state = ST_BAND;
                    go         = 1'b1;
                end

            ST_BAND, ST_CODE, ST_EDGE_LO, ST_EDGE_HI: begin
                meas_start = timer == 16'(SETTLE);
                meas_end   = timer == measure_end;
                step_eval  = timer == measure_end + 16'd2;
                if ((state == ST_BAND && step_eval && index == 8'd7)
                        || (state == ST_CODE && step_eval && index == 8'd6)
                        || (recount && timer == 16'd1 && (&recount_done || index == RECOUNT_END))) begin
                    next_state = state == ST_BAND ? ST_CODE : state == ST_CODE ? ST_EDGE_LO :
                                 state == ST_EDGE_LO ? ST_EDGE_HI : ST_PREP;
                    go         = 1'b1;
                end
            end

            ST_PREP: begin
                meas_start = span_count && timer == 16'(SETTLE);
                meas_end   = span_count && timer == measure_end;
                step_eval  = span_count && timer == measure_end + 16'd2;
                prep_start = !span_count && timer == 16'd0;
                if (prep_done && lane == LAST_LANE) begin
                    next_state = ST_WAITDATA;
                    go         = 1'b1;
                end
            end

            // deskew only once the far die's transmitters run
            ST_WAITDATA: begin
                hold = 1'b0;
                if (&(far_alive | lane_fail) || timer == 16'hffff) begin
                    next_state = ST_DESKEW;
                    go         = 1'b1;
                end
            end

            ST_DESKEW, ST_APPLY: begin
                hold         = timer < 16'd4 && (state == ST_APPLY || rot_start);
                dwell_clear  = timer == dwell_first;
                dwell_active = timer > dwell_first && timer <= dwell_last;
                dwell_watch  = timer > dwell_first && timer <= dwell_last + 16'd3;
                dwell_end    = timer == dwell_last + 16'd4;
                if (dwell_end && (state == ST_APPLY || (sweep_rot && sweep_k == sweep_last))) begin
                    next_state = state == ST_APPLY ? ST_LINK : ST_SCAN;
                    go         = 1'b1;
                end
            end

            ST_WINDOW: begin
                if (windows_done == 5'(LANES)) begin
                    next_state = ST_PICK;
                    go         = 1'b1;
                end
            end

            ST_SCAN: begin
                feed_valid = order_feed && align_left == 6'd0 && (scan_step != SCAN_MAP || lane_may_start);
                feed_lane  = order_lane;
                feed_rot   = order_rot;
                query_k    = order_k;
                if (scan_step == SCAN_MAP && !order_feed && timer == 16'd4) begin
                    next_state = ST_WINDOW;
                    go         = 1'b1;
                end
            end

            ST_PICK: begin
                feed_valid = order_feed && align_left == 6'd0;
                feed_lane  = order_lane;
                feed_rot   = order_rot;
                query_k    = order_k;
                if (pick_finished && timer == 16'd4) begin
                    next_state = ST_APPLY;
                    go         = 1'b1;
                end
            end

            ST_LINK: begin
                hold = 1'b0;
                case (link)
                    LK_CONFIRM:
                        if (!all_confirmed && timer == 16'd96) begin
                            next_state = ST_APPLY;
                            go         = 1'b1;
                        end
                    LK_HOLD:
                        if (timer == 16'd63) begin
                            next_state = ST_MISSION;
                            go         = 1'b1;
                        end
                    default: ;
                endcase
            end

            ST_MISSION:
                hold = 1'b0;

            default: ;
        endcase

        // the receiver waits for the forwarded clock again whenever it is lost
        if (state >= ST_BAND && fwd_lost) begin
            next_state = ST_WAITCLK;
            go         = 1'b1;
        end

        if (retrain) begin
            next_state = ST_RESET;
            go         = 1'b1;
        end
    end

    // sequencer registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= ST_RESET;
            state_init   <= 1'b0;
            timer        <= '0;
            index        <= '0;
            link         <= LK_INVERTED;
            lane         <= '0;
            cal_sampler  <= '0;
            cal_step     <= '0;
            cal_req      <= 1'b0;
            band_index   <= '0;
            sweep_rot    <= 1'b0;
            sweep_k      <= '0;
            sweep_first  <= '0;
            sweep_last   <= 6'd63;
            sweep_valid  <= 1'b0;
            order_feed   <= 1'b0;
            order_lane   <= '0;
            order_rot    <= 1'b0;
            order_k      <= '0;
            pick_finished <= 1'b0;
            pick_retry   <= 1'b0;
            align_left   <= '0;
            align_one    <= 1'b0;
            scan_step    <= SCAN_EDGES;
            search_clear <= 1'b0;
            search_slip  <= '0;
            latest_slot  <= '0;
            latest_lead  <= '0;
            stall_start  <= 1'b0;
            des_rstn     <= 1'b0;
            timeouts     <= '0;
            recount_late <= 1'b0;
            lane_out     <= '0;
        end else begin
            // take the lanes' flags once APPLY's verify has set them
            if (state_init && state == ST_LINK)
                lane_out <= lane_fail;

            state_init   <= go;
            search_clear <= 1'b0;
            stall_start  <= 1'b0;

            if (go) begin
                if (next_state == ST_WAITCLK && state >= ST_BAND)
                    timeouts[T_LOST] <= 1'b1;
                if (next_state == ST_RESET) begin
                    timeouts     <= '0;
                    recount_late <= 1'b0;
                end
                // an edge still moving after the last recount round
                if (recount && index == RECOUNT_END && !(&recount_done) && next_state != ST_RESET)
                    recount_late <= 1'b1;
                state       <= next_state;
                timer       <= '0;
                index       <= '0;
                lane        <= '0;
                link        <= LK_INVERTED;
                cal_sampler <= '0;
                cal_step    <= '0;
                band_index  <= '0;
                sweep_rot   <= 1'b0;
                sweep_k     <= next_state == ST_DESKEW ? sweep_first : 6'd0;
                if (next_state == ST_PREP)
                    sweep_valid <= 1'b0;
                order_feed    <= next_state == ST_PICK || next_state == ST_SCAN;
                order_lane    <= '0;
                order_rot     <= 1'b0;
                order_k       <= sweep_first;
                pick_finished <= 1'b0;
                pick_retry    <= 1'b0;
                align_one     <= 1'b0;
                // the turn after the map pass runs on through WINDOW
                if (next_state == ST_SCAN)
                    align_left <= align_count;
                else if (next_state != ST_WINDOW)
                    align_left <= '0;
                scan_step  <= SCAN_EDGES;
                des_rstn    <= next_state != ST_RESET;
            end else begin
                timer <= timer == 16'hffff ? timer : timer + 16'd1;

                if (align_left != 6'd0)
                    align_left <= align_left - 6'd1;

                case (state)
                    ST_RESET:
                        des_rstn <= timer >= 16'd8;

                    // one request a step once the trial code has settled
                    ST_CAL: begin
                        if (timer == 16'd4)
                            cal_req <= ~cal_req;
                        if (cal_eval) begin
                            if (!(&cal_ready))
                                timeouts[T_CAL] <= 1'b1;
                            timer <= '0;
                            if (cal_step == 3'd4) begin
                                cal_step    <= '0;
                                cal_sampler <= cal_sampler + 2'd1;
                            end else begin
                                cal_step <= cal_step + 3'd1;
                            end
                        end
                    end

                    ST_WAITCLK:
                        if (timer == 16'hfffe)
                            timeouts[T_CLOCK] <= 1'b1;

                    ST_WAITDATA:
                        if (timer == 16'hfffe)
                            timeouts[T_DATA] <= 1'b1;

                    ST_BAND, ST_CODE, ST_EDGE_LO, ST_EDGE_HI:
                        if (step_eval) begin
                            timer      <= '0;
                            index      <= index + 8'd1;
                            band_index <= band_index + 3'd1;
                        end

                    // sweep only the codes that some lane uses
                    ST_PREP:
                        if (step_eval) begin
                            timer <= '0;
                            index <= 8'd1;
                        end else if (prep_done) begin
                            timer <= '0;
                            lane  <= lane + 4'd1;
                            if (!prep_fail && (lock_first < sweep_first || !sweep_valid))
                                sweep_first <= lock_first;
                            if (!prep_fail && (lock_last > sweep_last || !sweep_valid))
                                sweep_last <= lock_last;
                            if (!prep_fail)
                                sweep_valid <= 1'b1;
                            if (lane == LAST_LANE && prep_fail && !sweep_valid) begin
                                sweep_first <= 6'd0;
                                sweep_last  <= 6'd63;
                            end
                        end

                    ST_DESKEW:
                        if (dwell_end) begin
                            timer     <= '0;
                            sweep_k   <= sweep_k + 6'd1;
                            if (sweep_k == sweep_last) begin
                                sweep_k   <= sweep_first;
                                sweep_rot <= 1'b1;
                            end
                        end

                    ST_SCAN: begin
                        if (scan_step == SCAN_EDGES && !order_feed && timer == 16'd4)
                            scan_step <= SCAN_DIVIDE;
                        if (divide_done) begin
                            scan_step  <= SCAN_MAP;
                            order_feed <= 1'b1;
                        end
                        if (feed_valid) begin
                            order_rot <= ~order_rot;
                            if (order_rot) begin
                                order_k <= order_k + 6'd1;
                                if (order_k == sweep_last) begin
                                    order_k    <= sweep_first;
                                    order_lane <= order_lane + 4'd1;
                                    if (order_lane == LAST_LANE) begin
                                        order_feed <= 1'b0;
                                        timer      <= '0;
                                        align_left <= align_count;
                                    end
                                end
                            end
                        end
                    end

                    // one lane at a time, so a lane without a usable edge centre can be fed again
                    ST_PICK: begin
                        if (feed_valid) begin
                            order_rot <= ~order_rot;
                            if (order_rot) begin
                                order_k <= order_k + 6'd1;
                                if (order_k == sweep_last) begin
                                    order_k    <= sweep_first;
                                    order_feed <= 1'b0;
                                end
                            end
                        end
                        if (lane_finish) begin
                            pick_retry <= pick_again;
                            if (pick_again) begin
                                order_feed <= 1'b1;
                                align_left <= align_count;
                                align_one  <= 1'b1;
                            end else if (order_lane != LAST_LANE) begin
                                order_lane <= order_lane + 4'd1;
                                order_feed <= 1'b1;
                            end else begin
                                pick_finished <= 1'b1;
                                timer         <= '0;
                            end
                        end
                    end

                    ST_LINK:
                        case (link)
                            LK_INVERTED:
                                if (all_inverted) begin
                                    link         <= LK_SEARCH;
                                    timer        <= '0;
                                    index        <= '0;
                                    search_slip  <= '0;
                                    search_clear <= 1'b1;
                                end else if (timer == 16'hfffe) begin
                                    timeouts[T_INVERT] <= 1'b1;
                                end

                            // try each slip for two marker periods and the FIFO's delay
                            LK_SEARCH:
                                if (all_found) begin
                                    link        <= LK_DELAY;
                                    timer       <= '0;
                                    lane        <= '0;
                                    latest_lead <= '0;
                                end else if (timer == 16'd47) begin
                                    timer        <= '0;
                                    search_slip  <= search_slip + 4'd1;
                                    search_clear <= 1'b1;
                                    if (search_slip == 4'd15) begin
                                        index <= index + 8'd1;
                                        if (index == 8'd7)
                                            timeouts[T_SEARCH] <= 1'b1;
                                    end
                                end

                            // the latest lane sets the word delay of all
                            LK_DELAY: begin
                                if (timer < 16'(LANES)) begin
                                    lane <= lane + 4'd1;
                                    if (lead > latest_lead && !lane_out[lane])
                                        latest_lead <= lead;
                                end
                                if (timer == 16'(LANES)) begin
                                    latest_slot <= slot_zero + latest_lead;
                                    stall_start <= 1'b1;
                                end
                                if (timer == 16'(LANES + 24)) begin
                                    link  <= LK_CONFIRM;
                                    timer <= '0;
                                end
                            end

                            LK_CONFIRM:
                                if (all_confirmed) begin
                                    link  <= LK_ACK;
                                    timer <= '0;
                                end else if (timer == 16'd95) begin
                                    timeouts[T_CONFIRM] <= 1'b1;
                                end

                            LK_ACK:
                                if (all_ack) begin
                                    link  <= LK_HOLD;
                                    timer <= '0;
                                end else if (timer == 16'hfffe) begin
                                    timeouts[T_ACK] <= 1'b1;
                                end

                            default: ;
                        endcase

                    default: ;
                endcase
            end
        end
    end

    // transmit pattern
    always_comb begin
        tx_kind = TX_PRBS7;
        if (state == ST_LINK)
            tx_kind = (link == LK_INVERTED) ? TX_INV7 : (link == LK_ACK || link == LK_HOLD) ? TX_MARK_B : TX_MARK_A;
        else if (state == ST_MISSION)
            tx_kind = TX_MISSION;
    end

    assign trained = state == ST_LINK || state == ST_MISSION;
    assign mission = state == ST_MISSION;

    // word clocks from reset to trained
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            train_clocks <= '0;
        else if (retrain)
            train_clocks <= '0;
        else if (!trained && train_clocks != 16'hffff)
            train_clocks <= train_clocks + 16'd1;
    end

    // pack the broadcast
    assign control.state            = state;
    assign control.state_init       = state_init;
    assign control.cal_eval         = cal_eval;
    assign control.band_index       = band_index;
    assign control.meas_start       = meas_start;
    assign control.meas_end         = meas_end;
    assign control.step_eval        = step_eval;
    assign control.recount          = recount;
    assign control.span_count       = span_count;
    assign control.sweep_rot        = sweep_rot;
    assign control.sweep_k          = sweep_k;
    assign control.dwell_clear      = dwell_clear;
    assign control.dwell_active     = dwell_active;
    assign control.dwell_watch      = dwell_watch;
    assign control.dwell_end        = dwell_end;
    assign control.query_k          = query_k;
    assign control.window_write     = window_write;
    assign control.window_lane      = window_lane;
    assign control.window_width     = window_width;
    assign control.window_centre    = window_centre;
    assign control.window_any_fail  = window_any_fail;
    assign control.window_any_pass  = window_any_pass;
    assign control.store_write      = store_write;
    assign control.store_shift_all  = store_shift_all;
    assign control.store_shift_lane = store_shift_lane;
    assign control.store_lane       = store_lane;
    assign control.pick_write       = pick_write;
    assign control.pick_lane        = pick_lane;
    assign control.pick_found       = pick_found;
    assign control.pick_rot         = pick_rot;
    assign control.pick_k           = pick_k;
    assign control.prep_write       = prep_write;
    assign control.prep_lane        = prep_lane;
    assign control.prep_recip_lo    = prep_recip_lo;
    assign control.prep_recip_hi    = prep_recip_hi;
    assign control.prep_first       = prep_first;
    assign control.prep_last        = prep_last;
    assign control.prep_fail        = prep_fail;
    assign control.slot             = slot;
    assign control.search_clear     = search_clear;
    assign control.search_slip      = search_slip;
    assign control.latest_slot      = latest_slot;
    assign control.stall_start      = stall_start;

endmodule
