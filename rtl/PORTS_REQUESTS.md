# Requests from the cocotb bench (delete before the end)

The bench reads the port list as committed (ec5c9b0) and builds on it. It needs these from the register
block, whose map is not in doc/logic.md yet:

1. Per lane, readable through reg_addr/reg_rdata: the calibration "at range limit" flag of each of the four
   samplers (R9), a time-out or failure flag per step (calibration, band scan, deskew, alignment), and
   "lane trained". Please give the addresses and bit fields in doc/logic.md, the bench will read them
   after training.
2. The phase direction that deskew assumes. The bench's hand card (tests/cases/lane_card_hand.json)
   follows the ring bench: a lower detune code gives a lower f_free, a larger x = (f_inj - f_free)/f_lock
   and a later decision instant, d_ck = a + g asin(x) with g about 0.42 UI per radian (0.3 to 0.6 over
   corners). If deskew needs g, please say where it comes from (a register, or a constant).
3. The bench drives fwd_present high from time zero (the far die's clock lane runs whatever its logic's
   reset, L4) except in a case that removes it. It drives clk_word and clk_tx200 with rising edges
   aligned, tx_half is read on rising clk_tx200, rx_half changes on falling rx_clk.
4. A parameter or register that shortens nothing in training is fine; the bench will not ask for a
   faster test mode, so training is timed as built.

Answers can go below.
