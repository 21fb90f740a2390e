din kickback of the four samplers at a held level
.include circuits/pad_esd.sp
.include circuits/rx_term.sp
.include circuits/vref_div.sp
.include circuits/cal_mux.sp
.include circuits/sampler.sp
.param level=0.4

* hold the pad through the line's 50 ohm, so it sits at level with rx_term
vdd vdd 0 {vdd}
vline line 0 {level*2}
rline line rx_pad 50
xpad rx_pad vdd 0 pad_esd
xterm rx_pad 0 rx_term
xvref vref vdd 0 vref_div
xcal rx_pad vref 0 din vdd 0 cal_mux

* clock the samplers 1 UI apart with 50 ps edges through 100 ohm, trims at mid-scale
vck0 ck0_source 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
vck1 ck1_source 0 pulse(0 {vdd} 1.625n 50p 50p 1.2n 2.5n)
vck2 ck2_source 0 pulse(0 {vdd} 2.25n 50p 50p 1.2n 2.5n)
vck3 ck3_source 0 pulse(0 {vdd} 2.875n 50p 50p 1.2n 2.5n)
rck0 ck0_source ck0 100
rck1 ck1_source ck1 100
rck2 ck2_source ck2 100
rck3 ck3_source ck3 100
xs0 din vref ck0 0 0 0 0 vdd q0 vdd 0 sampler
xs1 din vref ck1 0 0 0 0 vdd q1 vdd 0 sampler
xs2 din vref ck2 0 0 0 0 vdd q2 vdd 0 sampler
xs3 din vref ck3 0 0 0 0 vdd q3 vdd 0 sampler

* des4to8 input, about 3 fF
xload0 q0 0 cparasitic c=3f
xload1 q1 0 cparasitic c=3f
xload2 q2 0 cparasitic c=3f
xload3 q3 0 cparasitic c=3f

.control
tran 1p 22n

* measure the ripple over three clock periods after start-up
meas tran din_high max v(din) from=7.5n to=15n
meas tran din_low min v(din) from=7.5n to=15n
meas tran pad_high max v(rx_pad) from=7.5n to=15n
meas tran pad_low min v(rx_pad) from=7.5n to=15n

* measure vref over the last clock period
* vref's mean still moves by about 2 mV from 7.5 to 15 ns as vref_div takes up the samplers' load, so an earlier window reads that drift as kickback.
meas tran vref_high max v(vref) from=19.5n to=22n
meas tran vref_low min v(vref) from=19.5n to=22n
let din_kick_pp_mv = (din_high - din_low)*1000
let pad_kick_pp_mv = (pad_high - pad_low)*1000
let vref_kick_pp_mv = (vref_high - vref_low)*1000
echo "din_kick_pp_mv = $&din_kick_pp_mv"
echo "pad_kick_pp_mv = $&pad_kick_pp_mv"
echo "vref_kick_pp_mv = $&vref_kick_pp_mv"
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(din) v(rx_pad) v(ck0)
.endc
.end
