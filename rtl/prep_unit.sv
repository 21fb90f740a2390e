// Shared half-width reciprocals and code range

module prep_unit (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  code_400,
    input  logic [6:0]  edge_lo,
    input  logic [6:0]  edge_hi,
    input  logic        visible_lo,
    input  logic        visible_hi,
    output logic        done,
    output logic [11:0] recip_lo,
    output logic [11:0] recip_hi,
    output logic [5:0]  first,
    output logic [5:0]  last,
    output logic        fail
);

    // Distances are in half codes: the 400 MHz crossing lies half a code above
    // code_400, and a lock edge half a code outside the last locked code.
    logic [7:0] crossing;
    logic [7:0] half_lo_raw, half_hi_raw;
    logic [7:0] half_lo, half_hi;
    logic       none_visible;

    assign crossing     = {1'b0, code_400, 1'b1};
    assign half_lo_raw  = crossing - ({edge_lo, 1'b0} - 8'd1);
    assign half_hi_raw  = {edge_hi, 1'b1} - crossing;
    assign none_visible = !visible_lo && !visible_hi;

    // with one edge outside the codes both sides take the visible one
    always_comb begin
        half_lo = visible_lo ? half_lo_raw : half_hi_raw;
        half_hi = visible_hi ? half_hi_raw : half_lo_raw;
        if (none_visible) begin
            half_lo = 8'd128;
            half_hi = 8'd128;
        end
    end

    // 4096 over each half-width
    logic [1:0]  phase;
    logic        divide_start;
    logic        divide_done;
    logic [12:0] quotient;

    assign divide_start = (phase == 2'd0 && start) || (phase == 2'd1 && divide_done);

    divider #(.DIVIDEND_BITS(13), .DIVISOR_BITS(8)) reciprocal (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (13'h1000),
        .divisor  (phase == 2'd1 ? half_lo : half_hi),
        .done     (divide_done),
        .quotient (quotient)
    );

    // 0.8 of a half-width, 51/64
    function automatic logic [7:0] reach(input logic [7:0] half);
        logic [13:0] product;
        product = {6'd0, half} * 14'd51;
        return product[13:6];
    endfunction

    logic signed [9:0] low_sum, high_sum;

    assign low_sum  = $signed({2'b00, crossing}) - $signed({2'b00, reach(half_lo)}) + 10'sd2;
    assign high_sum = $signed({2'b00, crossing}) + $signed({2'b00, reach(half_hi)}) - 10'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            done     <= 1'b0;
            recip_lo <= '0;
            recip_hi <= '0;
            first    <= '0;
            last     <= '0;
            fail     <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                2'd0:
                    if (start)
                        phase <= 2'd1;
                2'd1:
                    if (divide_done) begin
                        recip_lo <= quotient[11:0];
                        phase    <= 2'd2;
                    end
                2'd2:
                    if (divide_done) begin
                        recip_hi <= quotient[11:0];
                        phase    <= 2'd3;
                    end
                default: begin
                    first <= low_sum < 10'sd0 ? 6'd0 : 6'(low_sum >>> 1);
                    last  <= high_sum > 10'sd127 ? 6'd63 : 6'(high_sum >>> 1);
                    // fewer than four locked codes a side is no lock at all
                    fail  <= none_visible || half_lo < 8'd8 || half_hi < 8'd8;
                    done  <= 1'b1;
                    phase <= 2'd0;
                end
            endcase
        end
    end

endmodule
