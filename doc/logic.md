# Logic

The logic in `rtl/` trains the sixteen receive lanes of a die, aligns them to the far die and then carries
16-bit mission words on every lane. Its top module is `swaplane_logic`, with one module to a file. It is
written in the part of SystemVerilog that both Icarus Verilog (`iverilog -g2012`) and the flow's Yosys
(`read_slang`) accept.

## Ports

Lane i of a packed bus takes the slice shown, for example `detune[6*i +: 6]`.

| port | width | direction | clock | function |
|---|---|---|---|---|
| clk_word | 1 | in | | 100 MHz word clock from tx_clkdiv |
| clk_tx200 | 1 | in | | 200 MHz half-word clock from tx_clkdiv, rising edges aligned with clk_word |
| rst_n | 1 | in | async | logic reset, active low |
| reg_addr, reg_wdata, reg_write | 8, 16, 1 | in | clk_word | register write port, one write a clock while reg_write is high |
| reg_rdata | 16 | out | clk_word | contents of the register at reg_addr, registered |
| tx_word | 16 per lane | in | clk_word | mission word, bit 0 sent first |
| rx_word | 16 per lane | out | clk_word | aligned mission word, bit 0 received first |
| rx_valid | 1 | out | clk_word | rx_word carries mission data on every lane |
| trained | 1 | out | clk_word | every lane of this die has finished calibration, band scan and deskew |
| mission | 1 | out | clk_word | both dies have seen each other's marker and mission words flow |
| train_error | 1 | out | clk_word | a training step timed out or a lane failed, details in STATUS and FAIL |
| fwd_present | 1 | in | async | the forwarded clock is present at clk_rx |
| tx_half | 8 per lane | out | clk_tx200 | half-word to ser8to4 d0..d7, `tx_half[8*i]` first |
| rx_clk | 1 per lane | in | | recovered 200 MHz clock, ck200 of the lane's des4to8 |
| rx_half | 8 per lane | in | rx_clk | des4to8 d0..d7, taken on rising rx_clk. Bits 0..3 are samplers 0..3 of the earlier ring period, bits 4..7 of the later one |
| band | 3 per lane | out | clk_word | ilro band code b0..b2 |
| detune | 6 per lane | out | clk_word | ilro detune code d0..d5 |
| rot | 1 per lane | out | clk_word | clk_buf tap select, 1 for the odd taps |
| ien | 1 per lane | out | clk_word | ilro injection enable |
| cal | 1 per lane | out | clk_word | cal_mux select, din follows vref while high |
| des_rstn | 1 per lane | out | clk_word | des4to8 rstb, the divider's own reset |
| trim | 20 per lane | out | clk_word | sampler s of lane i takes `trim[20*i + 5*s +: 5]` as t0..t4, t4 the sign |
