Injection-locked ring bench
.include circuits/ilro.sp

* run settings, overridden per run
.param band=3 code=32 inject=1 finj=400meg en_start=1 ten=10n tstop=40n tstep=15p
.param period={1/finj}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* supply the ring on its own
vring vdd_ring 0 {vdd}

* stand in for clk_rx with complementary full-swing edges
vinjp injp_src 0 pulse(0 {vdd*inject} {period/4} 50p 50p {period/2-50p} {period})
vinjn injn_src 0 pulse({vdd} {vdd*(1-inject)} {period/4} 50p 50p {period/2-50p} {period})
rinjp injp_src injp 100
rinjn injn_src injn 100

* hold band and detune codes
vb0 b0 0 {vdd*bit(band,0)}
vb1 b1 0 {vdd*bit(band,1)}
vb2 b2 0 {vdd*bit(band,2)}
vd0 d0 0 {vdd*bit(code,0)}
vd1 d1 0 {vdd*bit(code,1)}
vd2 d2 0 {vdd*bit(code,2)}
vd3 d3 0 {vdd*bit(code,3)}
vd4 d4 0 {vdd*bit(code,4)}
vd5 d5 0 {vdd*bit(code,5)}

* raise enable at ten when en_start is 0
ven en 0 pwl(0 {vdd*en_start} {ten} {vdd*en_start} {ten+50p} {vdd})

xring injp injn vdd_ring b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ilro

* load every tap with one clk_buf input, about 3 fF of gate
xload0 p0 0 cparasitic c=3f
xload1 p1 0 cparasitic c=3f
xload2 p2 0 cparasitic c=3f
xload3 p3 0 cparasitic c=3f
xload4 p4 0 cparasitic c=3f
xload5 p5 0 cparasitic c=3f
xload6 p6 0 cparasitic c=3f
xload7 p7 0 cparasitic c=3f

* start from a differential state
.ic v(p0)=0 v(p4)={vdd}

.option method=gear
.tran {tstep} {tstop}

* measure frequency, supply current and injection charge over the last cycles, and the current before en rises
.meas tran p0_period trig v(p0) val={vdd/2} rise=1 td={tstop-8*period} targ v(p0) val={vdd/2} rise=5 td={tstop-8*period}
.meas tran f_p0_mhz param='4/p0_period/1e6'
.meas tran i_ring avg i(vring) from={tstop-8*period} to={tstop}
.meas tran i_ring_ua param='-i_ring*1e6'
.meas tran i_before avg i(vring) from={ten-2n} to={ten-0.5n}
.meas tran i_before_ua param='-i_before*1e6'
.meas tran q_injp integ i(vinjp) from={tstop-period} to={tstop-period/2}
.meas tran c_injp_ff param='-q_injp/vdd*1e15'

* Quit after the write. In batch mode ngspice otherwise runs the .tran line again once the control
* section ends, which doubled the CPU time of every ring run.
.control
run
set filetype=binary
write ring.raw v(injp) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
quit
.endc
.end
