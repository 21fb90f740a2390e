rx_term, vref_div and cal_mux with four samplers
.include circuits/rx_term.sp
.include circuits/vref_div.sp
.include circuits/cal_mux.sp
.include circuits/sampler.sp

.param high=0.45 ui=625p tedge=60p

* supply the divider apart from the rest
vdiv vdd_div 0 {vdd}
vdd vdd 0 {vdd}

* drive the pad from the line's 50 ohm, with 50 ohm of termination on the die
vline line 0 dc {high} ac 1 pulse(0 {2*high} 1n {tedge} {tedge} {ui-tedge} {2*ui})
rline line pad 50
xterm pad 0 rx_term

* measure the termination apart at the pad's high level
vterm term_probe 0 {high}
xtermdc term_probe 0 rx_term

xdiv vref vdd_div 0 vref_div
vcal cal 0 0
xmux pad vref cal din vdd 0 cal_mux

* clock the four samplers a quarter period apart through 100 ohm
vck0 ck0_src 0 dc 0 pulse(0 {vdd} {1n} 50p 50p {2*ui-50p} {4*ui})
vck1 ck1_src 0 dc 0 pulse(0 {vdd} {1n+ui} 50p 50p {2*ui-50p} {4*ui})
vck2 ck2_src 0 dc 0 pulse(0 {vdd} {1n+2*ui} 50p 50p {2*ui-50p} {4*ui})
vck3 ck3_src 0 dc 0 pulse(0 {vdd} {1n+3*ui} 50p 50p {2*ui-50p} {4*ui})
rck0 ck0_src ck0 100
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100
rck3 ck3_src ck3 100

* hold every trim at mid-scale
vt4 t4 0 {vdd}
xs0 din vref ck0 0 0 0 0 t4 q0 vdd 0 sampler
xs1 din vref ck1 0 0 0 0 t4 q1 vdd 0 sampler
xs2 din vref ck2 0 0 0 0 t4 q2 vdd 0 sampler
xs3 din vref ck3 0 0 0 0 t4 q3 vdd 0 sampler

* des4to8 inputs, about 3 fF each
xq0 q0 0 cparasitic c=3f
xq1 q1 0 cparasitic c=3f
xq2 q2 0 cparasitic c=3f
xq3 q3 0 cparasitic c=3f

.csparam supply={vdd}
.csparam line_high={2*high}
.csparam line_mid={high}

.control

* read the termination, the divider and both switch errors with the pad high
alter vline dc = $&line_high
op
let term_ohm = v(term_probe)/abs(i(vterm))
let vref_mv = 1000*v(vref)
let vref_ratio = v(vref)/v(vdd_div)
let div_current_ua = 1e6*abs(i(vdiv))
let mission_error_mv = 1000*abs(v(din) - v(pad))
set results = ( "$&term_ohm" "$&vref_mv" "$&vref_ratio" "$&div_current_ua" "$&mission_error_mv" )

* repeat the switch errors with the pad low and in calibration
alter vline dc = 0
op
let low_error = 1000*abs(v(din) - v(pad))
set results = ( $results "$&low_error" )
alter vcal dc = $&supply
alter vline dc = $&line_high
op
let cal_high = 1000*abs(v(din) - v(vref))
set results = ( $results "$&cal_high" )
alter vline dc = 0
op
let cal_low = 1000*abs(v(din) - v(vref))
set results = ( $results "$&cal_low" )
alter vcal dc = 0
alter vline dc = $&line_high

* find the pole from the pad to din with two samplers evaluating, as the quarter-phase clocks hold
* them at every instant, at the high level and at mid-level, then with all four evaluating
alter vck0 dc = $&supply
alter vck1 dc = $&supply
ac dec 40 100meg 100g
let gain_db = db(v(din)/v(pad))
meas ac pole_two when gain_db=-3
let pole_ghz = pole_two/1e9
set results = ( $results "$&pole_ghz" )
alter vline dc = $&line_mid
ac dec 40 100meg 100g
let gain_db = db(v(din)/v(pad))
meas ac pole_mid when gain_db=-3
let pole_ghz = pole_mid/1e9
set results = ( $results "$&pole_ghz" )
alter vline dc = $&line_high
alter vck2 dc = $&supply
alter vck3 dc = $&supply
ac dec 40 100meg 100g
let gain_db = db(v(din)/v(pad))
meas ac pole_four when gain_db=-3
let pole_ghz = pole_four/1e9
set results = ( $results "$&pole_ghz" )

* run the samplers on 0101 data and watch vref
alter vck0 dc = 0
alter vck1 dc = 0
alter vck2 dc = 0
alter vck3 dc = 0
tran 2p 22n
meas tran vref_high max v(vref) from=19.5n to=22n
meas tran vref_low min v(vref) from=19.5n to=22n
meas tran vref_mean avg v(vref) from=19.5n to=22n
meas tran div_avg avg i(vdiv) from=19.5n to=22n
let ripple = 1000*(vref_high - vref_low)
let shift = 1000*vref_mean - $results[2]
let div_run = -1e6*div_avg
set results = ( $results "$&ripple" "$&shift" "$&div_run" )

echo "term_ohm = $results[1]"
echo "vref_mv = $results[2]"
echo "vref_ratio = $results[3]"
echo "vref_div_current_ua = $results[4]"
echo "cal_mux_error_high_mv = $results[5]"
echo "cal_mux_error_low_mv = $results[6]"
echo "cal_mux_cal_error_high_mv = $results[7]"
echo "cal_mux_cal_error_low_mv = $results[8]"
echo "cal_mux_pole_ghz = $results[9]"
echo "cal_mux_pole_mid_ghz = $results[10]"
echo "cal_mux_pole_all_eval_ghz = $results[11]"
echo "vref_ripple_mv = $results[12]"
echo "vref_kick_shift_mv = $results[13]"
echo "vref_div_running_ua = $results[14]"
.endc
.end
