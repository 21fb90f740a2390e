// PRBS generator and checker testbench

`timescale 1ns/1ps

module logic_prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pattern31 = 1'b0;
    logic        invert = 1'b0;
    logic        clear = 1'b0;
    logic [15:0] flip = '0;
    logic [15:0] prbs7_word, prbs31_word, word;
    logic        word_bad, constant_word, inverted_clean;
    logic [15:0] error_count;
    int          bad_words, inverted_words;

    prbs_gen #(.OFFSET_BITS(997)) generator (
        .clk         (clk),
        .rst_n       (rst_n),
        .prbs7_word  (prbs7_word),
        .prbs31_word (prbs31_word)
    );

    assign word = (pattern31 ? prbs31_word : prbs7_word) ^ {16{invert}} ^ flip;

    prbs_check checker_under_test (
        .clk            (clk),
        .rst_n          (rst_n),
        .word           (word),
        .valid          (1'b1),
        .pattern31      (pattern31),
        .clear          (clear),
        .word_bad       (word_bad),
        .constant_word  (constant_word),
        .inverted_clean (inverted_clean),
        .error_count    (error_count)
    );

    always #5 clk = ~clk;

    always @(posedge clk) begin
        if (word_bad)
            bad_words++;
        if (inverted_clean)
            inverted_words++;
    end

    // run words, clearing the count after the checker has synchronised
    task automatic phase(input string name, input bit long_pattern, input bit inverted, input int error_word,
                         input int error_bit);
        pattern31 = long_pattern;
        invert    = inverted;
        repeat (4) @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        bad_words      = 0;
        inverted_words = 0;
        for (int n = 0; n < 64; n++) begin
            flip = (n == error_word) ? 16'(1) << error_bit : 16'd0;
            @(negedge clk);
        end
        flip = '0;
        repeat (4) @(negedge clk);
        $display("prbs %s errors %0d bad_words %0d inverted_words %0d", name, error_count, bad_words, inverted_words);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        phase("prbs7_clean",     1'b0, 1'b0, -1, 0);
        phase("prbs7_one_error", 1'b0, 1'b0, 20, 3);
        phase("prbs31_clean",    1'b1, 1'b0, -1, 0);
        phase("prbs31_one_error", 1'b1, 1'b0, 20, 3);
        phase("inverted7_clean", 1'b0, 1'b1, -1, 0);
        $display("prbs done");
        $finish;
    end

endmodule
