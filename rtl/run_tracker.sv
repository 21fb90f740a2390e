// Longest bounded run of codes, per rot

module run_tracker (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   step,
    input  logic                   lane_begin,
    input  logic                   rot_begin,
    input  logic                   rot,
    input  logic signed [7:0]      asin,
    input  logic                   clear,
    input  logic                   bound,
    output logic [1:0]             have,
    output logic [1:0][5:0]        best,
    output logic [1:0][9:0]        sum
);

    // A code is inside the run unless it clears the run or bounds it.
    logic              open        [0:1];
    logic              bounded     [0:1];
    logic              prev        [0:1];
    logic [5:0]        length      [0:1];
    logic signed [7:0] before_asin [0:1];
    logic signed [7:0] first_asin  [0:1];
    logic signed [7:0] last_asin   [0:1];
    logic              open_now, prev_now;

    assign open_now = open[rot] && !rot_begin;
    assign prev_now = prev[rot] && !rot_begin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int r = 0; r < 2; r++) begin
                open[r]        <= 1'b0;
                bounded[r]     <= 1'b0;
                prev[r]        <= 1'b0;
                length[r]      <= '0;
                before_asin[r] <= '0;
                first_asin[r]  <= '0;
                last_asin[r]   <= '0;
            end
            have <= '0;
            best <= '0;
            sum  <= '0;
        end else if (step) begin
            if (lane_begin)
                have <= '0;

            if (clear) begin
                open[rot] <= 1'b0;
                prev[rot] <= 1'b0;
            end else if (bound) begin
                // keep a run bounded on both sides if it is the longest so far
                if (open_now && bounded[rot] && (!have[rot] || length[rot] > best[rot])) begin
                    have[rot] <= 1'b1;
                    best[rot] <= length[rot];
                    sum[rot]  <= 10'(before_asin[rot]) + 10'(first_asin[rot]) + 10'(last_asin[rot]) + 10'(asin);
                end
                open[rot]        <= 1'b0;
                prev[rot]        <= 1'b1;
                before_asin[rot] <= asin;
            end else begin
                if (!open_now) begin
                    open[rot]       <= 1'b1;
                    bounded[rot]    <= prev_now;
                    length[rot]     <= '0;
                    first_asin[rot] <= asin;
                end else begin
                    length[rot] <= length[rot] + 6'd1;
                end
                last_asin[rot] <= asin;
            end
        end
    end

endmodule
