// Transmit 16-to-8 gearbox

module tx_gearbox #(
    parameter int LANES = 16
) (
    input  logic                clk_word,
    input  logic                clk_tx200,
    input  logic                rst_n,
    input  logic [16*LANES-1:0] words,
    output logic [8*LANES-1:0]  halves
);

    logic word_toggle;
    logic seen_toggle;
    logic rst_n_tx;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            word_toggle <= 1'b0;
        else
            word_toggle <= ~word_toggle;
    end

    reset_sync tx_reset (
        .clk       (clk_tx200),
        .rst_n_in  (rst_n),
        .rst_n_out (rst_n_tx)
    );

    // Both clocks come from tx_clkdiv, so words and the toggle are taken half a
    // word after they change, and the edge that sees a new toggle sends bits 0..7.
    always_ff @(posedge clk_tx200 or negedge rst_n_tx) begin
        if (!rst_n_tx) begin
            seen_toggle <= 1'b0;
            halves      <= '0;
        end else begin
            seen_toggle <= word_toggle;
            for (int i = 0; i < LANES; i++)
                halves[8*i +: 8] <= (word_toggle != seen_toggle) ? words[16*i +: 8] : words[16*i + 8 +: 8];
        end
    end

endmodule
