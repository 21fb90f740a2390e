clk_rx delay, duty and current
.param swing=0.45 tedge=150p
vdd vdd 0 {vdd}
vp sp 0 pulse(0 {swing} 0.5n {tedge} {tedge} {1.25n-tedge} 2.5n)
vn sn 0 pulse({swing} 0 0.5n {tedge} {tedge} {1.25n-tedge} 2.5n)
rp sp inp 25
rn sn inn 25
xdut inp inn injp injn injqp injqn vdd 0 clk_rx
* spine wires, 1 mm past 16 lanes
xwirep injp 0 cparasitic c=100f
xwiren injn 0 cparasitic c=100f
xwireqp injqp 0 cparasitic c=100f
xwireqn injqn 0 cparasitic c=100f
* 16 ring injection inputs at about 5 fF each
cinjp injp 0 80f
cinjn injn 0 80f
cinjqp injqp 0 80f
cinjqn injqn 0 80f
.csparam half={vdd/2}
.csparam inhalf={swing/2}
.control
tran 2p 30n
meas tran tdelay trig v(inp) val=$&inhalf rise=8 targ v(injp) val=$&half rise=8
meas tran thigh trig v(injp) val=$&half rise=8 targ v(injp) val=$&half fall=8
meas tran tperiod trig v(injp) val=$&half rise=8 targ v(injp) val=$&half rise=9
meas tran tcross_n trig v(inp) val=$&inhalf rise=8 targ v(injn) val=$&half fall=8
meas tran ivdd avg i(vdd) from=20n to=30n
let tcross_p = tdelay
let duty = thigh/tperiod
let skew_ps = (tcross_p - tcross_n)*1e12
let delay_ps = tdelay*1e12
let current_ua = -ivdd*1e6
echo "clk_rx_delay_ps = $&delay_ps"
echo "clk_rx_duty = $&duty"
echo "clk_rx_pn_skew_ps = $&skew_ps"
echo "clk_rx_current_ua = $&current_ua"
.endc
.end
