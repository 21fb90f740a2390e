// Self-synchronising PRBS7 and PRBS31 checker

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        valid,
    input  logic        pattern31,
    input  logic        clear,
    output logic        word_bad,
    output logic        constant_word,
    output logic        inverted_clean,
    output logic        polarity_flip,
    output logic [15:0] error_count
);

    logic [30:0] history;
    logic [46:0] stream;
    logic [15:0] check;
    logic [4:0]  ones;
    logic        inverted;

    function automatic logic [4:0] popcount(input logic [15:0] value);
        logic [4:0] total;
        total = 5'd0;
        for (int j = 0; j < 16; j++)
            total = total + {4'd0, value[j]};
        return total;
    endfunction

    function automatic logic [46:0] join_stream(input logic [30:0] past, input logic [15:0] current);
        logic [46:0] bits;
        for (int k = 0; k < 31; k++)
            bits[k] = past[30 - k];
        bits[46:31] = current;
        return bits;
    endfunction

    function automatic logic [15:0] parity(input logic [46:0] bits, input logic long_pattern);
        logic [15:0] result;
        for (int j = 0; j < 16; j++)
            result[j] = long_pattern ? bits[31 + j] ^ bits[3 + j] ^ bits[j]
                                     : bits[31 + j] ^ bits[25 + j] ^ bits[24 + j];
        return result;
    endfunction

    function automatic logic [30:0] newest(input logic [46:0] bits);
        logic [30:0] past;
        for (int m = 0; m < 31; m++)
            past[m] = bits[46 - m];
        return past;
    endfunction

    assign stream = join_stream(history, word);
    assign check  = parity(stream, pattern31);
    assign ones   = popcount(check);

    // A real bit error flips three check bits, so a single stray check bit is not counted
    // as a bad word. A constant word passes the parity check but never occurs in PRBS7, and
    // is what a far die in reset sends.
    assign constant_word  = valid && (word == 16'h0000 || word == 16'hffff);
    assign word_bad       = valid && ((ones >= 5'd2 && ones <= 5'd14) || constant_word);

    // first clean word of the other polarity, up to two words after the far transmitter turned
    assign polarity_flip  = valid && (inverted ? check == 16'h0000 : check == 16'hffff);
    assign inverted_clean = valid && check == 16'hffff;

    // track history and polarity on valid words
    logic word_clock;

    clock_gate word_gate (.clk(clk), .enable(valid), .gated(word_clock));

    always_ff @(posedge word_clock or negedge rst_n) begin
        if (!rst_n) begin
            history  <= '0;
            inverted <= 1'b0;
        end else begin
            history <= newest(stream);
            if (check == 16'hffff)
                inverted <= 1'b1;
            else if (check == 16'h0000)
                inverted <= 1'b0;
        end
    end

    // count bit errors, saturating
    logic [4:0]  errors;
    logic [16:0] sum;

    assign errors = inverted ? 5'd16 - ones : ones;
    assign sum    = {1'b0, error_count} + {12'd0, errors};

    logic count_clock;

    clock_gate count_gate (.clk(clk), .enable(clear || valid), .gated(count_clock));

    always_ff @(posedge count_clock or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (clear)
            error_count <= '0;
        else
            error_count <= sum[16] ? 16'hffff : sum[15:0];
    end

endmodule
