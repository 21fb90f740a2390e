Injection-locked ring bench
.include circuits/ilro.sp
.include circuits/clk_buf.sp
.include circuits/clk_rx.sp
.include circuits/pad_esd.sp
.include circuits/rx_term.sp

* run settings, overridden per run
.param band=3 code=32 ien=1 finj=400meg en_start=1 ten=10n tstop=40n tstep=15p tmeasure=40n
.param period={1/finj}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* supply the ring, its tap loads and the clock receiver on their own
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vclock vdd_clock 0 {vdd}

* The bench writes the lane's clock pad waveform of this corner and temperature into these sources.
vckp ckp_src 0 0
rckp ckp_src ckp_rx 50
vckn ckn_src 0 0
rckn ckn_src ckn_rx 50

* receive the forwarded clock as the lane does, the spine and its other loads follow clk_rx
xckppad ckp_rx vdd_clock 0 pad_esd
xckpterm ckp_rx 0 rx_term
xcknpad ckn_rx vdd_clock 0 pad_esd
xcknterm ckn_rx 0 rx_term
xclkrx ckp_rx ckn_rx injp injn injqp injqn vdd_clock 0 clk_rx

* sense the charge into the ring's injection input
vinjsense injp injp_ring 0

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

* raise enable at ten when en_start is 0, and set the injection enable
ven en 0 pwl(0 {vdd*en_start} {ten} {vdd*en_start} {ten+50p} {vdd})
vien ien 0 {vdd*ien}

xring injp_ring injn injqp injqn ien b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ilro

* invert every tap as clk_buf does
xtap0 p0 pb0 vdd_buf 0 clk_buf_tap
xtap1 p1 pb1 vdd_buf 0 clk_buf_tap
xtap2 p2 pb2 vdd_buf 0 clk_buf_tap
xtap3 p3 pb3 vdd_buf 0 clk_buf_tap
xtap4 p4 pb4 vdd_buf 0 clk_buf_tap
xtap5 p5 pb5 vdd_buf 0 clk_buf_tap
xtap6 p6 pb6 vdd_buf 0 clk_buf_tap
xtap7 p7 pb7 vdd_buf 0 clk_buf_tap

* Load each even pb with the gates it drives in clk_buf with rot low: the sync and hold clock devices,
* its select's pass gates, which are on, and the inverter behind them. The gates of each type are one
* device of their summed width, and the on pass gate's own resistance is left out.
xgp0 vdd_buf pb0 vdd_buf vdd_buf sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sync xca 0.4u, xsel1 xcp 0.6u, xout2 xmp 2u
xgn0 0 pb0 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; sync xknc 0.3u, xsel3 xcn 0.3u, xout2 xmn 0.8u
xpn0 pb0 vdd_buf pb0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout2 xen, on
xpp0 pb0 0 pb0 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout2 xep, on
xgp2 vdd_buf pb2 vdd_buf vdd_buf sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sync xcb 0.4u, xsel2 xcp 0.6u, xout3 xmp 2u
xgn2 0 pb2 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; xsel0 xcn 0.3u, xout3 xmn 0.8u
xpn2 pb2 vdd_buf pb2 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout3 xen, on
xpp2 pb2 0 pb2 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout3 xep, on
xgp4 vdd_buf pb4 vdd_buf vdd_buf sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u ; sync xkpc 0.3u, xsel3 xcp 0.6u, xout0 xmp 2u
xgn4 0 pb4 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; sync xcc 0.3u, xsel1 xcn 0.3u, xout0 xmn 0.8u
xpn4 pb4 vdd_buf pb4 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout0 xen, on
xpp4 pb4 0 pb4 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout0 xep, on
xgp6 vdd_buf pb6 vdd_buf vdd_buf sg13_lv_pmos w=2.6u l=0.13u ng=1 m=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u ; xsel0 xcp 0.6u, xout1 xmp 2u
xgn6 0 pb6 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; sync xcd 0.3u, xsel2 xcn 0.3u, xout1 xmn 0.8u
xpn6 pb6 vdd_buf pb6 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout1 xen, on
xpp6 pb6 0 pb6 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout1 xep, on

* load each odd pb with its pad dummy and its select's pass gates, which are off
xgp1 vdd_buf pb1 vdd_buf vdd_buf sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; xpad1
xpn1 pb1 0 pb1 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout2 xon, off
xpp1 pb1 vdd_buf pb1 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout2 xop, off
xgp3 vdd_buf pb3 vdd_buf vdd_buf sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; xpad3
xpn3 pb3 0 pb3 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout3 xon, off
xpp3 pb3 vdd_buf pb3 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout3 xop, off
xgn5 0 pb5 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; xpad5
xpn5 pb5 0 pb5 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout0 xon, off
xpp5 pb5 vdd_buf pb5 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout0 xop, off
xgn7 0 pb7 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; xpad7
xpn7 pb7 0 pb7 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; xout1 xon, off
xpp7 pb7 vdd_buf pb7 vdd_buf sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; xout1 xop, off

* start from a differential state
.ic v(p0)=0 v(p4)={vdd} v(xring.r0)=0 v(xring.r4)={vdd}

.option method=gear klu
.save v(injp) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vinjsense) i(vring)
.tran {tstep} {tstop}

* measure frequency and supply current over the last cycles before tmeasure, and the current before en rises
.meas tran p0_period trig v(p0) val={vdd/2} rise=1 td={tmeasure-8*period} targ v(p0) val={vdd/2} rise=5 td={tmeasure-8*period}
.meas tran f_p0_mhz param='4/p0_period/1e6'
.meas tran i_ring avg i(vring) from={tmeasure-8*period} to={tmeasure}
.meas tran i_ring_ua param='-i_ring*1e6'
.meas tran i_before avg i(vring) from={ten-2n} to={ten-0.5n}
.meas tran i_before_ua param='-i_before*1e6'

* Quit after the write. In batch mode ngspice otherwise runs the .tran line again once the control
* section ends, which doubled the CPU time of every ring run.
.control
run
set filetype=binary
write ring.raw v(injp) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vinjsense)
quit
.endc
.end
