// swaplane logic constants

package swaplane_pkg;

    // training states
    localparam logic [3:0] ST_RESET   = 4'd0;
    localparam logic [3:0] ST_CAL     = 4'd1;
    localparam logic [3:0] ST_WAITCLK = 4'd2;
    localparam logic [3:0] ST_BAND    = 4'd3;
    localparam logic [3:0] ST_CODE    = 4'd4;
    localparam logic [3:0] ST_EDGE_LO = 4'd5;
    localparam logic [3:0] ST_EDGE_HI = 4'd6;
    localparam logic [3:0] ST_PREP    = 4'd7;
    localparam logic [3:0] ST_DESKEW  = 4'd8;
    localparam logic [3:0] ST_WINDOW  = 4'd9;
    localparam logic [3:0] ST_PICK    = 4'd10;
    localparam logic [3:0] ST_APPLY   = 4'd11;
    localparam logic [3:0] ST_LINK    = 4'd12;
    localparam logic [3:0] ST_MISSION = 4'd13;
    localparam logic [3:0] ST_WAITDATA = 4'd14;
    localparam logic [3:0] ST_SCAN    = 4'd15;

    // transmit word kinds
    localparam logic [2:0] TX_PRBS7   = 3'd0;
    localparam logic [2:0] TX_INV7    = 3'd1;
    localparam logic [2:0] TX_MARK_A  = 3'd2;
    localparam logic [2:0] TX_MARK_B  = 3'd3;
    localparam logic [2:0] TX_MISSION = 3'd4;

    // Markers have sixteen distinct rotations, runs of at most five and appear in
    // neither PRBS7 nor its inverse at any rotation.
    localparam logic [15:0] MARK_A = 16'h04df;
    localparam logic [15:0] MARK_B = 16'hf138;

    // count windows in word clocks and the count of a 400 MHz ring in each (rx_clk is ring/2)
    localparam int BAND_WINDOW    = 64;
    localparam int BAND_TARGET    = 128;
    localparam int FREE_WINDOW    = 256;
    localparam int FREE_TARGET    = 512;
    localparam int LOCK_WINDOW    = 64;
    localparam int LOCK_TARGET    = 128;
    localparam int LOCK_TOLERANCE = 2;

    // Recount of each found lock edge. A ring just outside lock beats towards 400 MHz, and the
    // short count passes beats up to 6.25 MHz, so each edge is counted again over a window whose
    // tolerance is a 1.5 MHz beat.
    localparam int RECOUNT_WINDOW = 268;
    localparam int RECOUNT_TARGET = 536;
    localparam int RECOUNT_ROUNDS = 16;

    // codes kept clear of either DAC end for tracking
    localparam int CODE_MARGIN = 11;

    // Sequencer broadcast to every lane_train. The calibration sampler and step are not carried
    // here but as ports of their own, because the planted fault in tests/cases/fault_logic.patch
    // matches lane_train lines that read them by name.
    typedef struct packed {
        logic [3:0]  state;
        logic        state_init;
        logic        cal_eval;
        logic [2:0]  band_index;
        logic        meas_start;
        logic        meas_end;
        logic        step_eval;
        logic        recount;
        logic        span_count;
        logic        sweep_rot;
        logic [5:0]  sweep_k;
        logic        dwell_clear;
        logic        dwell_active;
        logic        dwell_watch;
        logic        dwell_end;
        logic [5:0]  query_k;

        // shared window search result
        logic        window_write;
        logic [3:0]  window_lane;
        logic [6:0]  window_width;
        logic [7:0]  window_centre;
        logic        window_any_fail;
        logic        window_any_pass;

        // pass-bit rings
        logic        store_write;
        logic        store_shift_all;
        logic        store_shift_lane;
        logic [3:0]  store_lane;

        // shared pick result
        logic        pick_write;
        logic [3:0]  pick_lane;
        logic        pick_found;
        logic        pick_rot;
        logic [5:0]  pick_k;

        // shared scan preparation result
        logic        prep_write;
        logic [3:0]  prep_lane;
        logic [11:0] prep_recip_lo;
        logic [11:0] prep_recip_hi;
        logic [5:0]  prep_first;
        logic [5:0]  prep_last;
        logic        prep_fail;

        // marker alignment
        logic [3:0]  slot;
        logic        search_clear;
        logic [3:0]  search_slip;
        logic [3:0]  latest_slot;
        logic        stall_start;
    } train_control_t;

endpackage
