// Latch-based clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic open;

    // The enable passes only while clk is low, so gated is a whole clk pulse or none.
    always_latch begin
        if (!clk)
            open = enable;
    end

    assign gated = clk & open;

endmodule
