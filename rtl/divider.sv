// Serial restoring divider

module divider #(
    parameter int DIVIDEND_BITS = 20,
    parameter int DIVISOR_BITS  = 14
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic [DIVIDEND_BITS-1:0] dividend,
    input  logic [DIVISOR_BITS-1:0]  divisor,
    output logic                     done,
    output logic [DIVIDEND_BITS-1:0] quotient
);

    localparam int STEP_BITS = $clog2(DIVIDEND_BITS + 1);

    logic [STEP_BITS-1:0]  steps_left;
    logic [DIVISOR_BITS-1:0] remainder;
    logic [DIVISOR_BITS:0]   shifted;
    logic                    fits;

    // the dividend shifts out of the quotient register as the quotient bits shift in
    assign shifted = {remainder, quotient[DIVIDEND_BITS-1]};
    assign fits    = shifted >= {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steps_left <= '0;
            remainder  <= '0;
            quotient   <= '0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                steps_left <= STEP_BITS'(DIVIDEND_BITS);
                remainder  <= '0;
                quotient   <= dividend;
            end else if (steps_left != '0) begin
                remainder  <= fits ? DIVISOR_BITS'(shifted - {1'b0, divisor}) : DIVISOR_BITS'(shifted);
                quotient   <= {quotient[DIVIDEND_BITS-2:0], fits};
                steps_left <= steps_left - 1'b1;
                done       <= steps_left == STEP_BITS'(1);
            end
        end
    end

endmodule
