// Reset testbench of swaplane_logic

`timescale 1ps/1ps

module logic_reset_tb;

    localparam int LANES = 16;
    localparam int WORD_PS = 10000;
    localparam int RUN_WORDS = 600;
    localparam int CHECK_WORDS = 100;

    logic                 clk_word = 1'b0;
    logic                 clk_tx200 = 1'b0;
    logic                 rst_n = 1'b0;
    logic [7:0]           reg_addr = 8'h02;
    logic [15:0]          reg_wdata = 16'h0000;
    logic                 reg_write = 1'b0;
    logic [15:0]          reg_rdata;
    logic [16*LANES-1:0]  tx_word = '0;
    logic [16*LANES-1:0]  rx_word;
    logic                 rx_valid, trained, mission, train_error;
    logic                 fwd_present = 1'b1;
    logic [8*LANES-1:0]   tx_half;
    logic [LANES-1:0]     rx_clk;
    logic [8*LANES-1:0]   rx_half = '0;
    logic [3*LANES-1:0]   band;
    logic [6*LANES-1:0]   detune;
    logic [LANES-1:0]     rot, ien, cal, des_rstn;
    logic [20*LANES-1:0]  trim;

    swaplane_logic #(.LANES(LANES)) dut (.*);

    // clocks from tx_clkdiv
    always #(WORD_PS / 4) clk_tx200 = ~clk_tx200;
    always #(WORD_PS / 2) clk_word = ~clk_word;

    // Each des4to8 divides its ring by two only while des_rstn is high, so the
    // recovered clocks stop in reset and start at unrelated phases.
    logic [LANES-1:0] ring_half = '0;

    genvar i;
    generate
        for (i = 0; i < LANES; i++) begin : ring
            initial begin
                #(1000 + 137 * i);
                forever #(WORD_PS / 4 + i) ring_half[i] = ~ring_half[i] & des_rstn[i];
            end
            assign rx_clk[i] = ring_half[i];

            // alternating decisions, a different pattern on every lane
            always @(posedge rx_clk[i])
                rx_half[8*i +: 8] <= {rx_half[8*i +: 7], ~rx_half[8*i + 7] ^ rx_half[8*i + 3]};
        end
    endgenerate

    // mission words and register reads keep changing
    always @(posedge clk_word) begin
        tx_word  <= {tx_word[16*LANES-2:0], ~tx_word[16*LANES-1]};
        reg_addr <= reg_addr == 8'h10 ? 8'h00 : reg_addr + 8'h01;
    end

    // count bits marked unknown at any check
    function automatic int marked_bits(input logic [1023:0] marks, input int width);
        int total;
        total = 0;
        for (int b = 0; b < width; b++)
            if (marks[b] === 1'b1)
                total++;
        return total;
    endfunction

    // mark output bits that are X or Z
    logic [1023:0] seen [0:13];
    int            widths [0:13];
    string         names [0:13];

    task automatic record(input int slot, input string name, input logic [1023:0] value, input int width);
        names[slot]  = name;
        widths[slot] = width;
        for (int b = 0; b < width; b++)
            if (value[b] === 1'bx || value[b] === 1'bz)
                seen[slot][b] = 1'b1;
    endtask

    initial begin
        for (int s = 0; s < 14; s++)
            seen[s] = '0;

        $display("reset: asserted for 10 word clocks");
        repeat (10) @(posedge clk_word);
        #1 rst_n = 1'b1;
        $display("reset: released, running %0d word clocks", RUN_WORDS);
        repeat (RUN_WORDS - CHECK_WORDS) @(posedge clk_word);

        $display("reset: checking outputs over %0d word clocks", CHECK_WORDS);
        repeat (CHECK_WORDS) begin
            @(negedge clk_word);
            record(0,  "reg_rdata",   1024'(reg_rdata),   16);
            record(1,  "rx_word",     1024'(rx_word),     16 * LANES);
            record(2,  "rx_valid",    1024'(rx_valid),    1);
            record(3,  "trained",     1024'(trained),     1);
            record(4,  "mission",     1024'(mission),     1);
            record(5,  "train_error", 1024'(train_error), 1);
            record(6,  "tx_half",     1024'(tx_half),     8 * LANES);
            record(7,  "band",        1024'(band),        3 * LANES);
            record(8,  "detune",      1024'(detune),      6 * LANES);
            record(9,  "rot",         1024'(rot),         LANES);
            record(10, "ien",         1024'(ien),         LANES);
            record(11, "cal",         1024'(cal),         LANES);
            record(12, "des_rstn",    1024'(des_rstn),    LANES);
            record(13, "trim",        1024'(trim),        20 * LANES);
        end

        for (int s = 0; s < 14; s++)
            $display("unknown %s %0d of %0d", names[s], marked_bits(seen[s], widths[s]), widths[s]);
        $display("reset: done");
        $finish;
    end

endmodule
