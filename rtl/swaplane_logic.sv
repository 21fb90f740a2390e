// swaplane logic top

module swaplane_logic #(
    parameter int LANES = 16
) (
    // clocks from tx_clkdiv, reset
    input  logic                 clk_word,
    input  logic                 clk_tx200,
    input  logic                 rst_n,

    // register port on clk_word
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    output logic [15:0]          reg_rdata,

    // mission words on clk_word, bit 0 first on the wire
    input  logic [16*LANES-1:0]  tx_word,
    output logic [16*LANES-1:0]  rx_word,
    output logic                 rx_valid,

    // status
    output logic                 trained,
    output logic                 mission,
    output logic                 train_error,

    // forwarded clock detector, asynchronous level
    input  logic                 fwd_present,

    // transmit half-words on clk_tx200, tx_half[8*i] first on lane i
    output logic [8*LANES-1:0]   tx_half,

    // receive lanes
    input  logic [LANES-1:0]     rx_clk,
    input  logic [8*LANES-1:0]   rx_half,
    output logic [3*LANES-1:0]   band,
    output logic [6*LANES-1:0]   detune,
    output logic [LANES-1:0]     rot,
    output logic [LANES-1:0]     ien,
    output logic [LANES-1:0]     cal,
    output logic [LANES-1:0]     des_rstn,
    output logic [20*LANES-1:0]  trim
);

endmodule
