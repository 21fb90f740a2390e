// Two-die logic testbench
`timescale 1ps/1fs

module tb_swaplane #(
    parameter int DIES = 2
);

  localparam int LANES = 16;

  // die a
  logic                 clk_word_a = 1'b0;
  logic                 clk_tx200_a = 1'b0;
  logic                 rst_n_a = 1'b0;
  logic                 fwd_present_a = 1'b1;
  logic [7:0]           reg_addr_a = 8'h00;
  logic [15:0]          reg_wdata_a = 16'h0000;
  logic                 reg_write_a = 1'b0;
  logic [15:0]          reg_rdata_a;
  logic [16*LANES-1:0]  tx_word_a = '0;
  logic [16*LANES-1:0]  rx_word_a;
  logic                 rx_valid_a, trained_a, mission_a, train_error_a;
  logic [8*LANES-1:0]   tx_half_a;
  logic [LANES-1:0]     rx_clk_a;
  logic [8*LANES-1:0]   rx_half_a;
  logic [3*LANES-1:0]   band_a;
  logic [6*LANES-1:0]   detune_a;
  logic [LANES-1:0]     rot_a, ien_a, cal_a, des_rstn_a;
  logic [20*LANES-1:0]  trim_a;

  // die b
  logic                 clk_word_b = 1'b0;
  logic                 clk_tx200_b = 1'b0;
  logic                 rst_n_b = 1'b0;
  logic                 fwd_present_b = 1'b1;
  logic [7:0]           reg_addr_b = 8'h00;
  logic [15:0]          reg_wdata_b = 16'h0000;
  logic                 reg_write_b = 1'b0;
  logic [15:0]          reg_rdata_b;
  logic [16*LANES-1:0]  tx_word_b = '0;
  logic [16*LANES-1:0]  rx_word_b;
  logic                 rx_valid_b, trained_b, mission_b, train_error_b;
  logic [8*LANES-1:0]   tx_half_b;
  logic [LANES-1:0]     rx_clk_b;
  logic [8*LANES-1:0]   rx_half_b;
  logic [3*LANES-1:0]   band_b;
  logic [6*LANES-1:0]   detune_b;
  logic [LANES-1:0]     rot_b, ien_b, cal_b, des_rstn_b;
  logic [20*LANES-1:0]  trim_b;

  // Both clocks of a die change in one process, so flops on clk_word never see a clk_tx200 flop's
  // new value in the same time step.
  initial begin : clocks_a
    forever begin
      clk_tx200_a = 1'b1;
      clk_word_a = ~clk_word_a;
      #2500 clk_tx200_a = 1'b0;
      #2500;
    end
  end

  initial begin : clocks_b
    #1730;
    forever begin
      clk_tx200_b = 1'b1;
      clk_word_b = ~clk_word_b;
      #2500 clk_tx200_b = 1'b0;
      #2500;
    end
  end

  swaplane_logic die_a (
      .clk_word(clk_word_a), .clk_tx200(clk_tx200_a), .rst_n(rst_n_a),
      .reg_addr(reg_addr_a), .reg_wdata(reg_wdata_a), .reg_write(reg_write_a), .reg_rdata(reg_rdata_a),
      .tx_word(tx_word_a), .rx_word(rx_word_a), .rx_valid(rx_valid_a),
      .trained(trained_a), .mission(mission_a), .train_error(train_error_a), .fwd_present(fwd_present_a),
      .tx_half(tx_half_a), .rx_clk(rx_clk_a), .rx_half(rx_half_a),
      .band(band_a), .detune(detune_a), .rot(rot_a), .ien(ien_a), .cal(cal_a), .des_rstn(des_rstn_a),
      .trim(trim_a));

  // In one-die runs die a's transmitters are looped back to its own receivers.
  generate
    if (DIES == 2) begin : die_b_present
      swaplane_logic die_b (
          .clk_word(clk_word_b), .clk_tx200(clk_tx200_b), .rst_n(rst_n_b),
          .reg_addr(reg_addr_b), .reg_wdata(reg_wdata_b), .reg_write(reg_write_b), .reg_rdata(reg_rdata_b),
          .tx_word(tx_word_b), .rx_word(rx_word_b), .rx_valid(rx_valid_b),
          .trained(trained_b), .mission(mission_b), .train_error(train_error_b), .fwd_present(fwd_present_b),
          .tx_half(tx_half_b), .rx_clk(rx_clk_b), .rx_half(rx_half_b),
          .band(band_b), .detune(detune_b), .rot(rot_b), .ien(ien_b), .cal(cal_b), .des_rstn(des_rstn_b),
          .trim(trim_b));

      for (genvar i = 0; i < LANES; i++) begin : lane_a
        model_lane #(.SEED(1000 + i)) shim (
            .tx_clk(clk_tx200_b), .tx_half(tx_half_b[8*i +: 8]), .des_rstn(des_rstn_a[i]),
            .rx_clk(rx_clk_a[i]), .rx_half(rx_half_a[8*i +: 8]));
      end

      for (genvar i = 0; i < LANES; i++) begin : lane_b
        model_lane #(.SEED(2000 + i)) shim (
            .tx_clk(clk_tx200_a), .tx_half(tx_half_a[8*i +: 8]), .des_rstn(des_rstn_b[i]),
            .rx_clk(rx_clk_b[i]), .rx_half(rx_half_b[8*i +: 8]));
      end
    end else begin : die_b_absent
      for (genvar i = 0; i < LANES; i++) begin : lane_a
        model_lane #(.SEED(1000 + i)) shim (
            .tx_clk(clk_tx200_a), .tx_half(tx_half_a[8*i +: 8]), .des_rstn(des_rstn_a[i]),
            .rx_clk(rx_clk_a[i]), .rx_half(rx_half_a[8*i +: 8]));
      end
    end
  endgenerate

endmodule
