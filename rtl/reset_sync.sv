// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n_out
);

    // assert at once, release on the second clock edge
    sync_bit release_sync (.clk(clk), .rst_n(rst_n_in), .d(1'b1), .q(rst_n_out));

endmodule
