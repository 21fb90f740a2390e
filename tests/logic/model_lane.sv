// Receive lane of the bit model
`timescale 1ps/1fs

// The cocotb model in tests/logic/swaplane_cocotb.py writes the settings below from model/lanes.py
// whenever the logic changes a lane's codes. This module only replays them bit by bit, so that
// Python runs once a code change and not once a half-word.
module model_lane #(
    parameter int SEED = 1
) (
    input  logic       tx_clk,
    input  logic [7:0] tx_half,
    input  logic       des_rstn,
    output logic       rx_clk,
    output logic [7:0] rx_half
);

  localparam int LAG = 64;
  localparam int MODE_GARBAGE = 0;
  localparam int MODE_DATA = 1;
  localparam int MODE_CAL = 2;

  // settings from the model
  logic [31:0]        half_fs = 32'd2500000;
  logic signed [31:0] jump_total_fs = 0;
  logic [31:0]        start_fs = 0;
  logic [15:0]        settle = 0;
  logic [7:0]         sync_count = 0;
  logic [7:0]         settle_count = 0;
  logic [1:0]         mode = 0;
  logic [67:0]        one_limit = 0;
  logic [67:0]        error_limit = 0;
  logic [31:0]        bit_index = 32'h76543210;

  logic [255:0]       serial = 0;
  logic [7:0]         write_pointer = 0;
  logic [7:0]         read_pointer = 0;
  logic [15:0]        settle_left = 0;
  logic [63:0]        random_state = 64'h9E3779B97F4A7C15 ^ SEED;
  logic signed [31:0] jump_done_fs = 0;
  integer             step_fs;

  // store the far transmitter's bits, first bit first
  always @(posedge tx_clk) begin
    serial[write_pointer +: 8] <= tx_half;
    write_pointer <= write_pointer + 8'd8;
  end

  // restart the read pointer on a new lock, blank the bits while the ring settles
  always @(sync_count) begin
    read_pointer = write_pointer - LAG;
    settle_left = settle;
  end

  always @(settle_count) settle_left = settle;

  // Decide a half-word from the model's settings. The body is unrolled and calls no function,
  // because Icarus spends most of a run here otherwise.
  always @(negedge rx_clk) begin : decide
    logic [127:0] draws;
    logic [7:0] bits;
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    draws[63:0] = random_state;
    if (mode == MODE_DATA && settle_left == 0) begin
      bits[0] = serial[read_pointer + bit_index[3:0]];
      bits[1] = serial[read_pointer + bit_index[7:4]];
      bits[2] = serial[read_pointer + bit_index[11:8]];
      bits[3] = serial[read_pointer + bit_index[15:12]];
      bits[4] = serial[read_pointer + bit_index[19:16]];
      bits[5] = serial[read_pointer + bit_index[23:20]];
      bits[6] = serial[read_pointer + bit_index[27:24]];
      bits[7] = serial[read_pointer + bit_index[31:28]];
      if (|error_limit) begin
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        draws[127:64] = random_state;
        for (int k = 0; k < 8; k++)
          bits[k] = bits[k] ^ ({1'b0, draws[16*k +: 16]} < error_limit[17*(k % 4) +: 17]);
      end
    end else if (mode == MODE_CAL) begin
      random_state = random_state ^ (random_state << 13);
      random_state = random_state ^ (random_state >> 7);
      random_state = random_state ^ (random_state << 17);
      draws[127:64] = random_state;
      for (int k = 0; k < 8; k++)
        bits[k] = {1'b0, draws[16*k +: 16]} < one_limit[17*(k % 4) +: 17];
    end else begin
      bits = draws[7:0];
    end
    read_pointer = read_pointer + 8'd8;
    if (settle_left != 0) settle_left = settle_left - 1'b1;
    rx_half <= bits;
  end

  // recovered clock, held low by the divider's reset
  initial begin
    rx_clk = 1'b0;
    rx_half = 8'h00;
  end

  always @(negedge des_rstn) rx_clk = 1'b0;

  always begin : recovered_clock
    if (des_rstn !== 1'b1) begin
      rx_clk = 1'b0;
      wait (des_rstn === 1'b1);
      #(start_fs / 1000.0);
    end else begin
      rx_clk = 1'b1;

      // A phase jump lengthens or shortens one high half, never below 0.2 ns, as clk_buf's
      // glitch-free select does when rot or the locked phase moves.
      step_fs = half_fs + (jump_total_fs - jump_done_fs);
      if (step_fs < 200000) step_fs = 200000;
      jump_done_fs = jump_done_fs + (step_fs - half_fs);
      #(step_fs / 1000.0);
      rx_clk = 1'b0;
      #(half_fs / 1000.0);
    end
  end

endmodule
