// Receive lane recovered-clock domain

module rx_lane (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        rx_clk,
    input  logic [7:0]  rx_half,

    // gearbox and FIFO control from clk_word
    input  logic        hold,
    input  logic [3:0]  slip,
    input  logic        stall,

    // offset calibration count
    input  logic        cal_req,
    input  logic [1:0]  cal_sampler,
    output logic        cal_ready,
    output logic [6:0]  cal_ones,

    // rx_clk cycles, binary, on clk_word
    output logic [9:0]  clock_count,

    // words on clk_word
    output logic [15:0] word,
    output logic        word_valid,
    output logic        fifo_error
);

    // resets of the recovered domain
    logic rst_n_count;
    logic rst_n_data;
    logic hold_n;
    logic hold_n_word;

    assign hold_n = rst_n & ~hold;

    reset_sync count_reset (.clk(rx_clk), .rst_n_in(rst_n),  .rst_n_out(rst_n_count));
    reset_sync data_reset  (.clk(rx_clk), .rst_n_in(hold_n), .rst_n_out(rst_n_data));

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            hold_n_word <= 1'b0;
        else
            hold_n_word <= ~hold;
    end

    // count rx_clk in Gray code
    logic [9:0] count_binary;
    logic [9:0] count_gray;
    logic [9:0] count_next;

    assign count_next = count_binary + 10'd1;

    always_ff @(posedge rx_clk or negedge rst_n_count) begin
        if (!rst_n_count) begin
            count_binary <= '0;
            count_gray   <= '0;
        end else begin
            count_binary <= count_next;
            count_gray   <= count_next ^ (count_next >> 1);
        end
    end

    gray_sync #(.WIDTH(10)) count_sync (.clk(clk_word), .rst_n(rst_n), .gray(count_gray), .binary(clock_count));

    // majority count of one sampler over 64 decisions
    logic       req_rx;
    logic       req_seen;
    logic       done_rx;
    logic       busy;
    logic [5:0] cycle;
    logic [1:0] sampler_rx;

    sync_bit req_sync (.clk(rx_clk), .rst_n(rst_n_count), .d(cal_req), .q(req_rx));

    // The sampler select is set a whole step before the request, so it is stable here.
    assign sampler_rx = cal_sampler;

    always_ff @(posedge rx_clk or negedge rst_n_count) begin
        if (!rst_n_count) begin
            req_seen <= 1'b0;
            done_rx  <= 1'b0;
            busy     <= 1'b0;
            cycle    <= '0;
            cal_ones <= '0;
        end else if (req_rx != req_seen) begin
            req_seen <= req_rx;
            busy     <= 1'b1;
            cycle    <= '0;
            cal_ones <= '0;
        end else if (busy) begin
            cycle <= cycle + 6'd1;

            // skip four cycles after the trim change, then take 32 cycles of two decisions
            if (cycle >= 6'd4)
                cal_ones <= cal_ones + {6'd0, rx_half[sampler_rx]} + {6'd0, rx_half[sampler_rx + 3'd4]};
            if (cycle == 6'd35) begin
                busy    <= 1'b0;
                done_rx <= req_seen;
            end
        end
    end

    logic done_word;

    sync_bit done_sync (.clk(clk_word), .rst_n(rst_n), .d(done_rx), .q(done_word));

    assign cal_ready = done_word == cal_req;

    // bit slip and half-word pairing
    logic [3:0]  slip_rx;
    logic [7:0]  previous_half;
    logic [15:0] two_halves;
    logic [7:0]  aligned_half;
    logic [7:0]  first_half;
    logic        pair_phase;

    sync_bit #(.WIDTH(4)) slip_sync (.clk(rx_clk), .rst_n(rst_n_data), .d(slip), .q(slip_rx));

    assign two_halves   = {rx_half, previous_half};
    assign aligned_half = two_halves[slip_rx[2:0] +: 8];

    // write the FIFO
    logic [15:0] memory [0:7];
    logic [3:0]  write_binary;
    logic [3:0]  write_gray;
    logic [3:0]  write_next;

    assign write_next = write_binary + 4'd1;

    always_ff @(posedge rx_clk or negedge rst_n_data) begin
        if (!rst_n_data) begin
            previous_half <= '0;
            first_half    <= '0;
            pair_phase    <= 1'b0;
            write_binary  <= '0;
            write_gray    <= '0;
        end else begin
            previous_half <= rx_half;
            pair_phase    <= ~pair_phase;
            if (pair_phase == slip_rx[3]) begin
                first_half <= aligned_half;
            end else begin
                write_binary <= write_next;
                write_gray   <= write_next ^ (write_next >> 1);
            end
        end
    end

    // Each entry is written on its own gated rx_clk, which saves an enable gate on every memory bit.
    logic [7:0] entry_write;

    assign entry_write = pair_phase != slip_rx[3] ? 8'd1 << write_binary[2:0] : 8'd0;

    for (genvar e = 0; e < 8; e++) begin : entry
        logic        entry_clock;
        logic [15:0] data;

        clock_gate write_gate (.clk(rx_clk), .enable(entry_write[e]), .gated(entry_clock));

        always_ff @(posedge entry_clock)
            data <= {aligned_half, first_half};

        assign memory[e] = data;
    end

    // read the FIFO on clk_word
    logic [3:0] write_word;
    logic [3:0] read_binary;
    logic [3:0] filled;
    logic       started;

    gray_sync #(.WIDTH(4)) write_sync (.clk(clk_word), .rst_n(hold_n_word), .gray(write_gray), .binary(write_word));

    assign filled = write_word - read_binary;

    // Reads start two entries behind the synchronised pointer, which leaves about
    // four entries in the FIFO because that pointer arrives two clocks late.
    always_ff @(posedge clk_word or negedge hold_n_word) begin
        if (!hold_n_word) begin
            read_binary <= '0;
            started     <= 1'b0;
            fifo_error  <= 1'b0;
        end else if (!started) begin
            started <= filled >= 4'd2;
        end else if (!stall) begin
            read_binary <= read_binary + 4'd1;
            if (filled == 4'd0 || filled > 4'd7)
                fifo_error <= 1'b1;
        end
    end

    // entries are written before the first read, and nothing is shown before it
    assign word       = started ? memory[read_binary[2:0]] : 16'd0;
    assign word_valid = started && !stall;

endmodule
