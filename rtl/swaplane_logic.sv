// swaplane logic top

module swaplane_logic #(
    parameter int LANES = 16
) (
    // clocks from tx_clkdiv, reset
    input  logic                 clk_word,
    input  logic                 clk_tx200,
    input  logic                 rst_n,

    // register port on clk_word
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    output logic [15:0]          reg_rdata,

    // mission words on clk_word, bit 0 first on the wire
    input  logic [16*LANES-1:0]  tx_word,
    output logic [16*LANES-1:0]  rx_word,
    output logic                 rx_valid,

    // status
    output logic                 trained,
    output logic                 mission,
    output logic                 train_error,

    // forwarded clock detector, asynchronous level
    input  logic                 fwd_present,

    // transmit half-words on clk_tx200, tx_half[8*i] first on lane i
    output logic [8*LANES-1:0]   tx_half,

    // receive lanes
    input  logic [LANES-1:0]     rx_clk,
    input  logic [8*LANES-1:0]   rx_half,
    output logic [3*LANES-1:0]   band,
    output logic [6*LANES-1:0]   detune,
    output logic [LANES-1:0]     rot,
    output logic [LANES-1:0]     ien,
    output logic [LANES-1:0]     cal,
    output logic [LANES-1:0]     des_rstn,
    output logic [20*LANES-1:0]  trim
);


    import swaplane_pkg::*;

    localparam int VIEW = 9;

    // sequencer broadcast
    train_control_t control;
    logic [1:0]  cal_sampler;
    logic [2:0]  cal_step;
    logic        cal_req;
    logic        hold;
    logic        des_rstn_all;
    logic [2:0]  tx_kind;
    logic [7:0]  timeouts;
    logic        recount_late;
    logic [15:0] train_clocks;

    // control from registers
    logic        retrain;
    logic        prbs_test;
    logic        pattern31;
    logic        clear_errors;
    logic [7:0]  gain;

    // lane results
    logic [LANES-1:0]          cal_ready;
    logic [LANES-1:0]          recount_done;
    logic [LANES-1:0]          no_window;
    logic [6*LANES-1:0]        code_400;
    logic [7*LANES-1:0]        edge_lo, edge_hi;
    logic [LANES-1:0]          visible_lo, visible_hi;
    logic [12*LANES-1:0]       recip_lo, recip_hi;
    logic [7*LANES-1:0]        lock_span;
    logic [4*LANES-1:0]        marker_slot;
    logic [LANES-1:0]          query_in_range;
    logic [LANES-1:0]          query_lock;
    logic [2*LANES-1:0]        query_pass;
    logic [8*LANES-1:0]        centre_all;
    logic [LANES-1:0]          far_alive, inverted_seen, marker_found, marker_confirmed, ack_seen;
    logic [LANES-1:0]          cal_limit_any;
    logic [LANES-1:0]          lane_fail;
    logic [16*VIEW*LANES-1:0]  lane_view;
    logic [16*LANES-1:0]       tx_words;

    // reset release on clk_word
    logic rst_n_word;

    reset_sync word_reset (.clk(clk_word), .rst_n_in(rst_n), .rst_n_out(rst_n_word));

    train_seq #(.LANES(LANES)) sequencer (
        .clk              (clk_word),
        .rst_n            (rst_n_word),
        .retrain          (retrain),
        .fwd_present      (fwd_present),
        .gain             (gain),
        .cal_ready        (cal_ready),
        .recount_done     (recount_done),
        .code_400         (code_400),
        .edge_lo          (edge_lo),
        .edge_hi          (edge_hi),
        .visible_lo       (visible_lo),
        .visible_hi       (visible_hi),
        .recip_lo         (recip_lo),
        .recip_hi         (recip_hi),
        .lock_span        (lock_span),
        .marker_slot      (marker_slot),
        .query_in_range   (query_in_range),
        .query_lock       (query_lock),
        .query_pass       (query_pass),
        .centre           (centre_all),
        .far_alive        (far_alive),
        .inverted_seen    (inverted_seen),
        .marker_found     (marker_found),
        .marker_confirmed (marker_confirmed),
        .ack_seen         (ack_seen),
        .lane_fail        (lane_fail),
        .control          (control),
        .cal_sampler      (cal_sampler),
        .cal_step         (cal_step),
        .cal_req          (cal_req),
        .hold             (hold),
        .des_rstn         (des_rstn_all),
        .tx_kind          (tx_kind),
        .trained          (trained),
        .mission          (mission),
        .timeouts         (timeouts),
        .recount_late     (recount_late),
        .train_clocks     (train_clocks)
    );

    // transmit word selects, shared by the lanes
    logic        send_own, send_prbs31, send_marker, send_inverted;
    logic [15:0] marker;

    assign send_own      = tx_kind == TX_MISSION && !prbs_test;
    assign send_prbs31   = tx_kind == TX_MISSION && pattern31;
    assign send_marker   = (tx_kind == TX_MARK_A || tx_kind == TX_MARK_B) && control.slot == 4'd0;
    assign send_inverted = tx_kind == TX_INV7 || tx_kind == TX_MARK_A || tx_kind == TX_MARK_B;
    assign marker        = tx_kind == TX_MARK_B ? MARK_B : MARK_A;

    assign train_error = |timeouts || recount_late || |lane_fail;
    assign rx_valid    = mission;

    genvar i;
    generate
        for (i = 0; i < LANES; i++) begin : lane
            logic [15:0] prbs7_word, prbs31_word;
            logic [15:0] word;
            logic        word_valid, word_bad, constant_word, inverted_clean, polarity_flip;
            logic [15:0] error_count;
            logic        fifo_error;
            logic [9:0]  clock_count;
            logic [6:0]  cal_ones;
            logic [3:0]  slip;
            logic        stall;
            logic [3:0]  cal_limit;
            logic [7:0]  fail;
            logic [7:0]  centre;
            logic [6:0]  width;
            logic [5:0]  first_code, last_code;
            logic [3:0]  stall_words;
            logic        lane_cal_ready;

            // transmit
            prbs_gen #(.OFFSET_BITS(i * 997)) generator (
                .clk         (clk_word),
                .rst_n       (rst_n_word),
                .prbs7_word  (prbs7_word),
                .prbs31_word (prbs31_word)
            );

            // register the word, so tx_word is taken on rising clk_word like every other input
            always_ff @(posedge clk_word or negedge rst_n_word) begin
                if (!rst_n_word)
                    tx_words[16*i +: 16] <= '0;
                else if (send_own)
                    tx_words[16*i +: 16] <= tx_word[16*i +: 16];
                else if (send_prbs31)
                    tx_words[16*i +: 16] <= prbs31_word;
                else if (send_marker)
                    tx_words[16*i +: 16] <= marker;
                else
                    tx_words[16*i +: 16] <= prbs7_word ^ {16{send_inverted}};
            end

            // receive
            rx_lane receiver (
                .clk_word    (clk_word),
                .rst_n       (rst_n_word),
                .rx_clk      (rx_clk[i]),
                .rx_half     (rx_half[8*i +: 8]),
                .hold        (hold),
                .slip        (slip),
                .stall       (stall),
                .cal_req     (cal_req),
                .cal_sampler (cal_sampler),
                .cal_ready   (lane_cal_ready),
                .cal_ones    (cal_ones),
                .clock_count (clock_count),
                .word        (word),
                .word_valid  (word_valid),
                .fifo_error  (fifo_error)
            );

            prbs_check pattern_check (
                .clk            (clk_word),
                .rst_n          (rst_n_word),
                .word           (word),
                .valid          (word_valid),
                .pattern31      (mission && prbs_test && pattern31),
                .clear          (clear_errors || !(mission && prbs_test)),
                .word_bad       (word_bad),
                .constant_word  (constant_word),
                .inverted_clean (inverted_clean),
                .polarity_flip  (polarity_flip),
                .error_count    (error_count)
            );

            lane_train #(.LANE(4'(i))) trainer (
                .clk              (clk_word),
                .rst_n            (rst_n_word),
                .control          (control),
                .cal_sampler      (cal_sampler),
                .cal_step         (cal_step),
                .clock_count      (clock_count),
                .cal_ready        (lane_cal_ready),
                .cal_ones         (cal_ones),
                .word             (word),
                .word_valid       (word_valid),
                .word_bad         (word_bad),
                .constant_word    (constant_word),
                .inverted_clean   (inverted_clean),
                .polarity_flip    (polarity_flip),
                .fifo_error       (fifo_error),
                .band             (band[3*i +: 3]),
                .detune           (detune[6*i +: 6]),
                .rot              (rot[i]),
                .ien              (ien[i]),
                .cal              (cal[i]),
                .trim             (trim[20*i +: 20]),
                .slip             (slip),
                .stall            (stall),
                .code_400         (code_400[6*i +: 6]),
                .edge_lo          (edge_lo[7*i +: 7]),
                .edge_hi          (edge_hi[7*i +: 7]),
                .visible_lo       (visible_lo[i]),
                .visible_hi       (visible_hi[i]),
                .recip_lo         (recip_lo[12*i +: 12]),
                .lock_span        (lock_span[7*i +: 7]),
                .recip_hi         (recip_hi[12*i +: 12]),
                .query_in_range   (query_in_range[i]),
                .query_lock       (query_lock[i]),
                .query_pass       (query_pass[2*i +: 2]),
                .marker_slot      (marker_slot[4*i +: 4]),
                .recount_done     (recount_done[i]),
                .cal_ready_out    (cal_ready[i]),
                .far_alive        (far_alive[i]),
                .inverted_seen    (inverted_seen[i]),
                .marker_found     (marker_found[i]),
                .marker_confirmed (marker_confirmed[i]),
                .ack_seen         (ack_seen[i]),
                .cal_limit        (cal_limit),
                .fail             (fail),
                .centre           (centre),
                .width            (width),
                .first_code       (first_code),
                .last_code        (last_code),
                .stall_words      (stall_words)
            );

            assign des_rstn[i]          = des_rstn_all;
            assign centre_all[8*i +: 8] = centre;
            assign rx_word[16*i +: 16]  = word;
            assign cal_limit_any[i]     = |cal_limit;
            assign lane_fail[i]         = |fail;
            assign no_window[i]         = fail[3];

            // register view of the lane
            assign lane_view[16*VIEW*i +: 16*VIEW] = {
                {1'b0, edge_hi[7*i +: 7], 1'b0, edge_lo[7*i +: 7]},
                {4'd0, inverted_seen[i], ack_seen[i], marker_confirmed[i], marker_found[i], stall_words, slip},
                error_count,
                {1'b0, width, centre},
                {3'd0, trim[20*i + 15 +: 5], 3'd0, trim[20*i + 10 +: 5]},
                {3'd0, trim[20*i + 5 +: 5], 3'd0, trim[20*i +: 5]},
                {2'd0, last_code, 2'd0, first_code},
                {fail, visible_hi[i], visible_lo[i], code_400[6*i +: 6]},
                {cal_limit, cal[i], ien[i], rot[i], band[3*i +: 3], detune[6*i +: 6]}
            };
        end
    endgenerate

    tx_gearbox #(.LANES(LANES)) transmit_gearbox (
        .clk_word  (clk_word),
        .clk_tx200 (clk_tx200),
        .rst_n     (rst_n_word),
        .words     (tx_words),
        .halves    (tx_half)
    );

    reg_block #(.LANES(LANES), .VIEW(VIEW)) registers (
        .clk          (clk_word),
        .rst_n        (rst_n_word),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .write        (reg_write),
        .rdata        (reg_rdata),
        .retrain      (retrain),
        .prbs_test    (prbs_test),
        .pattern31    (pattern31),
        .clear_errors (clear_errors),
        .gain         (gain),
        .state        (control.state),
        .trained      (trained),
        .mission      (mission),
        .train_error  (train_error),
        .timeouts     (timeouts),
        .recount_late (recount_late),
        .cal_limit    (cal_limit_any),
        .no_window    (no_window),
        .lane_fail    (lane_fail),
        .train_clocks (train_clocks),
        .lane_view    (lane_view)
    );

endmodule
