// PRBS7 and PRBS31 word generator

module prbs_gen #(
    parameter int OFFSET_BITS = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] prbs7_word,
    output logic [15:0] prbs31_word
);

    // Bit 0 of each history is the newest bit.
    function automatic logic [6:0] advance7(input logic [6:0] state, input int steps);
        for (int n = 0; n < steps; n++)
            state = {state[5:0], state[5] ^ state[6]};
        return state;
    endfunction

    function automatic logic [30:0] advance31(input logic [30:0] state, input int steps);
        for (int n = 0; n < steps; n++)
            state = {state[29:0], state[27] ^ state[30]};
        return state;
    endfunction

    localparam logic [6:0]  SEED7  = advance7(7'h7f, OFFSET_BITS % 127);
    localparam logic [30:0] SEED31 = advance31(31'h7fffffff, OFFSET_BITS);

    // next history and word of sixteen bits, bit 0 first
    function automatic logic [22:0] word7(input logic [6:0] state);
        logic [15:0] word;
        for (int j = 0; j < 16; j++) begin
            state   = {state[5:0], state[5] ^ state[6]};
            word[j] = state[0];
        end
        return {state, word};
    endfunction

    function automatic logic [46:0] word31(input logic [30:0] state);
        logic [15:0] word;
        for (int j = 0; j < 16; j++) begin
            state   = {state[29:0], state[27] ^ state[30]};
            word[j] = state[0];
        end
        return {state, word};
    endfunction

    logic [6:0]  history7,  next7;
    logic [30:0] history31, next31;

    assign {next7, prbs7_word}   = word7(history7);
    assign {next31, prbs31_word} = word31(history31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history7  <= SEED7;
            history31 <= SEED31;
        end else begin
            history7  <= next7;
            history31 <= next31;
        end
    end

endmodule
