mux4to1 bench: PRBS7 through the 4:1 serialiser
.include circuits/mux4to1.sp

.param ui=625p t0=1n launch=350p
.csparam tui={ui} tzero={t0} tlaunch={launch} vsupply={vdd}

* Supply the block and its load apart
vsup vdd 0 {vdd}
vload vdd_load 0 {vdd}

* Drive the phases through 100 ohm
vph0 src_ph0 0 pulse(0 {vdd} {t0-25p} 50p 50p {2*ui-50p} {4*ui})
vph90 src_ph90 0 pulse(0 {vdd} {t0+ui-25p} 50p 50p {2*ui-50p} {4*ui})
vph180 src_ph180 0 pulse({vdd} 0 {t0-25p} 50p 50p {2*ui-50p} {4*ui})
vph270 src_ph270 0 pulse({vdd} 0 {t0+ui-25p} 50p 50p {2*ui-50p} {4*ui})
rph0 src_ph0 ph0 100
rph90 src_ph90 ph90 100
rph180 src_ph180 ph180 100
rph270 src_ph270 ph270 100

* Send PRBS7 on q0 q1 q2 q3 as ser8to4 launches it
* Bit n opens its window at t0+n*ui. q0 and q2 change one UI before their window and q1 and q3 two.
* launch is the late end of the ser8to4 delay, which leaves q0 and q2 the least setup (275 ps).
vq0 src_q0 0 pwl(
+ 0 0 {t0+11*ui+launch-30p} 0 {t0+11*ui+launch+30p} {vdd} {t0+15*ui+launch-30p} {vdd}
+ {t0+15*ui+launch+30p} 0 {t0+19*ui+launch-30p} 0 {t0+19*ui+launch+30p} {vdd} {t0+27*ui+launch-30p} {vdd}
+ {t0+27*ui+launch+30p} 0 {t0+35*ui+launch-30p} 0 {t0+35*ui+launch+30p} {vdd} {t0+47*ui+launch-30p} {vdd}
+ {t0+47*ui+launch+30p} 0 {t0+51*ui+launch-30p} 0 {t0+51*ui+launch+30p} {vdd} {t0+55*ui+launch-30p} {vdd}
+ {t0+55*ui+launch+30p} 0 {t0+59*ui+launch-30p} 0 {t0+59*ui+launch+30p} {vdd} {t0+63*ui+launch-30p} {vdd}
+ {t0+63*ui+launch+30p} 0 {t0+71*ui+launch-30p} 0 {t0+71*ui+launch+30p} {vdd} {t0+91*ui+launch-30p} {vdd}
+ {t0+91*ui+launch+30p} 0 {t0+95*ui+launch-30p} 0 {t0+95*ui+launch+30p} {vdd} {t0+99*ui+launch-30p} {vdd}
+ {t0+99*ui+launch+30p} 0 {t0+115*ui+launch-30p} 0 {t0+115*ui+launch+30p} {vdd} {t0+127*ui+launch-30p} {vdd}
+ {t0+127*ui+launch+30p} 0 )
vq1 src_q1 0 pwl(
+ 0 0 {t0+11*ui+launch-30p} 0 {t0+11*ui+launch+30p} {vdd} {t0+15*ui+launch-30p} {vdd}
+ {t0+15*ui+launch+30p} 0 {t0+23*ui+launch-30p} 0 {t0+23*ui+launch+30p} {vdd} {t0+27*ui+launch-30p} {vdd}
+ {t0+27*ui+launch+30p} 0 {t0+35*ui+launch-30p} 0 {t0+35*ui+launch+30p} {vdd} {t0+43*ui+launch-30p} {vdd}
+ {t0+43*ui+launch+30p} 0 {t0+47*ui+launch-30p} 0 {t0+47*ui+launch+30p} {vdd} {t0+55*ui+launch-30p} {vdd}
+ {t0+55*ui+launch+30p} 0 {t0+59*ui+launch-30p} 0 {t0+59*ui+launch+30p} {vdd} {t0+63*ui+launch-30p} {vdd}
+ {t0+63*ui+launch+30p} 0 {t0+67*ui+launch-30p} 0 {t0+67*ui+launch+30p} {vdd} {t0+75*ui+launch-30p} {vdd}
+ {t0+75*ui+launch+30p} 0 {t0+79*ui+launch-30p} 0 {t0+79*ui+launch+30p} {vdd} {t0+95*ui+launch-30p} {vdd}
+ {t0+95*ui+launch+30p} 0 {t0+99*ui+launch-30p} 0 {t0+99*ui+launch+30p} {vdd} {t0+107*ui+launch-30p} {vdd}
+ {t0+107*ui+launch+30p} 0 {t0+119*ui+launch-30p} 0 {t0+119*ui+launch+30p} {vdd} {t0+127*ui+launch-30p} {vdd}
+ {t0+127*ui+launch+30p} 0 {t0+131*ui+launch-30p} 0 {t0+131*ui+launch+30p} {vdd} )
vq2 src_q2 0 pwl(
+ 0 0 {t0+5*ui+launch-30p} 0 {t0+5*ui+launch+30p} {vdd} {t0+9*ui+launch-30p} {vdd}
+ {t0+9*ui+launch+30p} 0 {t0+17*ui+launch-30p} 0 {t0+17*ui+launch+30p} {vdd} {t0+21*ui+launch-30p} {vdd}
+ {t0+21*ui+launch+30p} 0 {t0+25*ui+launch-30p} 0 {t0+25*ui+launch+30p} {vdd} {t0+37*ui+launch-30p} {vdd}
+ {t0+37*ui+launch+30p} 0 {t0+41*ui+launch-30p} 0 {t0+41*ui+launch+30p} {vdd} {t0+53*ui+launch-30p} {vdd}
+ {t0+53*ui+launch+30p} 0 {t0+61*ui+launch-30p} 0 {t0+61*ui+launch+30p} {vdd} {t0+69*ui+launch-30p} {vdd}
+ {t0+69*ui+launch+30p} 0 {t0+77*ui+launch-30p} 0 {t0+77*ui+launch+30p} {vdd} {t0+81*ui+launch-30p} {vdd}
+ {t0+81*ui+launch+30p} 0 {t0+85*ui+launch-30p} 0 {t0+85*ui+launch+30p} {vdd} {t0+89*ui+launch-30p} {vdd}
+ {t0+89*ui+launch+30p} 0 {t0+93*ui+launch-30p} 0 {t0+93*ui+launch+30p} {vdd} {t0+97*ui+launch-30p} {vdd}
+ {t0+97*ui+launch+30p} 0 {t0+101*ui+launch-30p} 0 {t0+101*ui+launch+30p} {vdd} {t0+129*ui+launch-30p} {vdd}
+ {t0+129*ui+launch+30p} 0 )
vq3 src_q3 0 pwl(
+ 0 0 {t0+25*ui+launch-30p} 0 {t0+25*ui+launch+30p} {vdd} {t0+29*ui+launch-30p} {vdd}
+ {t0+29*ui+launch+30p} 0 {t0+49*ui+launch-30p} 0 {t0+49*ui+launch+30p} {vdd} {t0+57*ui+launch-30p} {vdd}
+ {t0+57*ui+launch+30p} 0 {t0+73*ui+launch-30p} 0 {t0+73*ui+launch+30p} {vdd} {t0+77*ui+launch-30p} {vdd}
+ {t0+77*ui+launch+30p} 0 {t0+81*ui+launch-30p} 0 {t0+81*ui+launch+30p} {vdd} {t0+85*ui+launch-30p} {vdd}
+ {t0+85*ui+launch+30p} 0 {t0+97*ui+launch-30p} 0 {t0+97*ui+launch+30p} {vdd} {t0+113*ui+launch-30p} {vdd}
+ {t0+113*ui+launch+30p} 0 {t0+121*ui+launch-30p} 0 {t0+121*ui+launch+30p} {vdd} {t0+125*ui+launch-30p} {vdd}
+ {t0+125*ui+launch+30p} 0 )
rq0 src_q0 q0 100
rq1 src_q1 q1 100
rq2 src_q2 q2 100
rq3 src_q3 q3 100

xdut q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd 0 mux4to1

* Load out with the pre-driver gate (about 10 fF)
xloadn pre out 0 0 sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.08u pd=4.08u
xloadp pre out vdd_load vdd_load sg13_lv_pmos w=3.4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u
xloadwire pre 0 cparasitic c=10f

.tran 1p {t0+137*ui} 0 2p

* Quit at the end of the control section, because ngspice in batch mode would run the .tran line again.
.control
run
echo "mux4to1 transient done, measuring"

* Average the supply over whole cycles
let tfrom = tzero + 4*tui
let tto = tzero + 136*tui
meas tran isup avg i(vsup) from=$&tfrom to=$&tto
let idd_ua = -isup*1e6
echo "idd_ua = $&idd_ua"

* Integrate the charge into each input on one rising edge
let tfrom = tzero + 8*tui - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vph0) from=$&tfrom to=$&tto
let cin_ph0_ff = -charge/vsupply*1e15
echo "cin_ph0_ff = $&cin_ph0_ff"
let tfrom = tzero + 9*tui - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vph90) from=$&tfrom to=$&tto
let cin_ph90_ff = -charge/vsupply*1e15
echo "cin_ph90_ff = $&cin_ph90_ff"
let tfrom = tzero + 10*tui - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vph180) from=$&tfrom to=$&tto
let cin_ph180_ff = -charge/vsupply*1e15
echo "cin_ph180_ff = $&cin_ph180_ff"
let tfrom = tzero + 11*tui - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vph270) from=$&tfrom to=$&tto
let cin_ph270_ff = -charge/vsupply*1e15
echo "cin_ph270_ff = $&cin_ph270_ff"
let tfrom = tzero + 11*tui+tlaunch - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vq0) from=$&tfrom to=$&tto
let cin_q0_ff = -charge/vsupply*1e15
echo "cin_q0_ff = $&cin_q0_ff"
let tfrom = tzero + 11*tui+tlaunch - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vq1) from=$&tfrom to=$&tto
let cin_q1_ff = -charge/vsupply*1e15
echo "cin_q1_ff = $&cin_q1_ff"
let tfrom = tzero + 17*tui+tlaunch - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vq2) from=$&tfrom to=$&tto
let cin_q2_ff = -charge/vsupply*1e15
echo "cin_q2_ff = $&cin_q2_ff"
let tfrom = tzero + 25*tui+tlaunch - 50e-12
let tto = tfrom + 550e-12
meas tran charge integ i(vq3) from=$&tfrom to=$&tto
let cin_q3_ff = -charge/vsupply*1e15
echo "cin_q3_ff = $&cin_q3_ff"

* Write the waveforms that benches/mux.py reads
set wr_singlescale
set wr_vecnames
wrdata mux4to1_wave.txt v(vdd) v(ph0) v(ph90) v(ph180) v(ph270) v(q0) v(q1) v(q2) v(q3) v(out)
quit
.endc

.end
