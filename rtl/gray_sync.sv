// Gray-coded count into another clock domain

module gray_sync #(
    parameter int WIDTH = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] gray_synced;

    sync_bit #(.WIDTH(WIDTH)) gray_sync_flops (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_synced));

    always_comb begin
        for (int b = WIDTH - 1; b >= 0; b--)
            binary[b] = ^(gray_synced >> b);
    end

endmodule
