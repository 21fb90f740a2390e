SST driver bench
.include circuits/sst_driver.sp
.option noinit

* power the driver, the static copies and the enables
vsupply vdd 0 {vdd}
vstatic vddq 0 {vdd}
ven en 0 {vdd}

* drive 0011110101100100 repeated, 8 ones in 16 bits, 60 ps ramps through 100 ohm
vbits bits 0 pwl(0 0 1250p 0 1310p {vdd} 3750p {vdd} 3810p 0 4375p 0 4435p {vdd} 5000p {vdd} 5060p 0
+ 5625p 0 5685p {vdd} 6875p {vdd} 6935p 0 8125p 0 8185p {vdd} 8750p {vdd} 8810p 0 10n 0 r=0)
rsource bits in 100

* load the pad with pad_esd, 20 mm of line and the far-end rx_term
xdut in en en en en pad vdd 0 sst_driver
xpadcap pad 0 cparasitic c=250f ; pad_esd, 200 fF of diodes and 50 fF of pad metal
tline pad 0 far 0 z0=50 td=134p
rline far term 30 ; DC resistance of 20 mm of line
rterm term 0 50

* repeat with every segment disabled
vbitsoff bitsoff 0 pwl(0 0 1250p 0 1310p {vdd} 3750p {vdd} 3810p 0 4375p 0 4435p {vdd} 5000p {vdd} 5060p 0
+ 5625p 0 5685p {vdd} 6875p {vdd} 6935p 0 8125p 0 8185p {vdd} 8750p {vdd} 8810p 0 10n 0 r=0)
rsourceoff bitsoff inoff 100
xoff inoff 0 0 0 0 padoff vddq 0 sst_driver
xpadcapoff padoff 0 cparasitic c=250f
tlineoff padoff 0 faroff 0 z0=50 td=134p
rlineoff faroff termoff 30
rtermoff termoff 0 50

* hold copies high and low with the pad forced, one with en0 alone
xup vddq en en en en padup vddq 0 sst_driver
vpadup padup 0 0.75
xone vddq en 0 0 0 padone vddq 0 sst_driver
vone padup padone 0
xdown 0 en en en en paddown vddq 0 sst_driver
vpaddown paddown 0 0

.control
tran 2p 20n
let supply = mean(v(vdd))
let ui = 625p
let trise0 = 10n + 1250p
let tfall0 = 10n + 3750p
let tstop = 20n

* take the settled levels before each long run
meas tran vlow find v(pad) at=$&trise0 > /dev/null
meas tran vhigh find v(pad) at=$&tfall0 > /dev/null
meas tran vfar find v(term) at=$&tfall0 > /dev/null
let swing = vhigh - vlow

* find the rising incident step
* The line's 30 ohm sits at the far end, so the pad steps again when its reflection returns 268 ps after the edge.
* Each edge is timed on the incident step, read 200 ps after the pad passes 30%, and again between the settled levels.
let level = vlow + 0.3 * swing
meas tran tstart when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let tplateau = tstart + 200p
meas tran vplateau find v(pad) at=$&tplateau > /dev/null
let step_rise_v = vplateau - vlow

* time the rising edge
let level = vlow + 0.2 * step_rise_v
meas tran t20 when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let level = vlow + 0.8 * step_rise_v
meas tran t80 when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let level = vlow + 0.5 * step_rise_v
meas tran tpad when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let level = supply / 2
meas tran tin when v(in)=$&level rise=1 td=$&trise0 > /dev/null
let edge_rise_ui = (t80 - t20) / ui
let delay_rise_ps = (tpad - tin) / 1p

* time it again between the settled levels
let level = vlow + 0.2 * swing
meas tran t20 when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let level = vlow + 0.8 * swing
meas tran t80 when v(pad)=$&level rise=1 td=$&trise0 > /dev/null
let edge_rise_settled_ui = (t80 - t20) / ui

* find the falling incident step
let level = vhigh - 0.3 * swing
meas tran tstart when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let tplateau = tstart + 200p
meas tran vplateau find v(pad) at=$&tplateau > /dev/null
let step_fall_v = vhigh - vplateau

* time the falling edge
let level = vhigh - 0.2 * step_fall_v
meas tran t20 when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let level = vhigh - 0.8 * step_fall_v
meas tran t80 when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let level = vhigh - 0.5 * step_fall_v
meas tran tpad when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let level = supply / 2
meas tran tin when v(in)=$&level fall=1 td=$&tfall0 > /dev/null
let edge_fall_ui = (t80 - t20) / ui
let delay_fall_ps = (tpad - tin) / 1p

* time it again between the settled levels
let level = vhigh - 0.2 * swing
meas tran t20 when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let level = vhigh - 0.8 * swing
meas tran t80 when v(pad)=$&level fall=1 td=$&tfall0 > /dev/null
let edge_fall_settled_ui = (t80 - t20) / ui
let delay_ps = (delay_rise_ps + delay_fall_ps) / 2

* average the supply and the termination over one pattern
meas tran isupply avg i(vsupply) from=10n to=$&tstop > /dev/null
meas tran vterm avg v(term) from=10n to=$&tstop > /dev/null
let idd_ma = -isupply / 1m
let idd_load_ma = vterm / 50 / 1m
let power_mw = idd_ma * supply

* integrate the charge drawn by in on each edge
let tend = trise0 + 400p
meas tran qrise integ i(vbits) from=$&trise0 to=$&tend > /dev/null
let tend = tfall0 + 400p
meas tran qfall integ i(vbits) from=$&tfall0 to=$&tend > /dev/null
let cin_ff = (abs(qrise) + abs(qfall)) / 2 / supply / 1f

* check the pad with every segment disabled
meas tran voff avg v(padoff) from=10n to=$&tstop > /dev/null
let offset = abs(v(padoff))
meas tran voffpeak max offset from=10n to=$&tstop > /dev/null
let pad_off_mv = voff / 1m
let pad_off_peak_mv = voffpeak / 1m

echo "pad_high_v = $&vhigh"
echo "far_high_v = $&vfar"
echo "step_rise_v = $&step_rise_v"
echo "step_fall_v = $&step_fall_v"
echo "edge_rise_ui = $&edge_rise_ui"
echo "edge_fall_ui = $&edge_fall_ui"
echo "edge_rise_settled_ui = $&edge_rise_settled_ui"
echo "edge_fall_settled_ui = $&edge_fall_settled_ui"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "idd_ma = $&idd_ma"
echo "idd_load_ma = $&idd_load_ma"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "pad_off_mv = $&pad_off_mv"
echo "pad_off_peak_mv = $&pad_off_peak_mv"

* step the forced pad 10 mV about the high level
let vstart = vhigh - 5m
let vstop = vhigh + 5m
dc vpadup $&vstart $&vstop 10m
let dvpad = v(padup)[1] - v(padup)[0]
let r_pullup_ohm = dvpad / (i(vpadup)[0] - i(vpadup)[1] + i(vone)[0] - i(vone)[1])
let r_segment_ohm = dvpad / (i(vone)[1] - i(vone)[0])
let resistor_share_pullup = 1 - (v(xup.xseg0.sw)[1] - v(xup.xseg0.sw)[0]) / dvpad
echo "r_pullup_ohm = $&r_pullup_ohm"
echo "r_segment_ohm = $&r_segment_ohm"
echo "resistor_share_pullup = $&resistor_share_pullup"

* step it about the low level
setplot tran1
let vstart = vlow - 5m
let vstop = vlow + 5m
dc vpaddown $&vstart $&vstop 10m
let dvpad = v(paddown)[1] - v(paddown)[0]
let r_pulldown_ohm = dvpad / (i(vpaddown)[0] - i(vpaddown)[1])
let resistor_share_pulldown = 1 - (v(xdown.xseg0.sw)[1] - v(xdown.xseg0.sw)[0]) / dvpad
echo "r_pulldown_ohm = $&r_pulldown_ohm"
echo "resistor_share_pulldown = $&resistor_share_pulldown"
.endc

.end
