Quadrature-injected ring under clk_rx
.include circuits/ilro.sp
.include circuits/clk_buf.sp
.include circuits/clk_rx.sp
.include circuits/pad_esd.sp
.include circuits/rx_term.sp
.include benches/channel_20mm.sp

* run settings
.param band=6 code=32 ien=0 tstop=60n tedge=60p
.param period=2.5n
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* supply the ring, its tap loads and the clock receiver on their own
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vclock vdd_clock 0 {vdd}

* forwarded clock over 20 mm, two 50 ohm transmitters with 60 ps edges
vtp tp 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
vtn tn 0 pulse({vdd} 0 1n {tedge} {tedge} {period/2-tedge} {period})
rtp tp txp 50
rtn tn txn 50
xtxpp txp vdd_clock 0 pad_esd
xtxnp txn vdd_clock 0 pad_esd
xch txp txn ckp_rx ckn_rx 0 channel_clock
xckppad ckp_rx vdd_clock 0 pad_esd
xckpterm ckp_rx 0 rx_term
xcknpad ckn_rx vdd_clock 0 pad_esd
xcknterm ckn_rx 0 rx_term
xclkrx ckp_rx ckn_rx injip injin injqp injqn vdd_clock 0 clk_rx

* 1 mm of spine on each wire with the shaper gates of the other 15 rings
xwinjip injip 0 cparasitic c=100f
xoinjipp vdd_clock injip vdd_clock vdd_clock sg13_lv_pmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoinjipn 0 injip 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwinjin injin 0 cparasitic c=100f
xoinjinp vdd_clock injin vdd_clock vdd_clock sg13_lv_pmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoinjinn 0 injin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwinjqp injqp 0 cparasitic c=100f
xoinjqpp vdd_clock injqp vdd_clock vdd_clock sg13_lv_pmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoinjqpn 0 injqp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwinjqn injqn 0 cparasitic c=100f
xoinjqnp vdd_clock injqn vdd_clock vdd_clock sg13_lv_pmos w=0.6u l=0.13u ng=1 m=15 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoinjqnn 0 injqn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* band and detune codes, enable and injection enable
vb0 b0 0 {vdd*bit(band,0)}
vb1 b1 0 {vdd*bit(band,1)}
vb2 b2 0 {vdd*bit(band,2)}
vd0 d0 0 {vdd*bit(code,0)}
vd1 d1 0 {vdd*bit(code,1)}
vd2 d2 0 {vdd*bit(code,2)}
vd3 d3 0 {vdd*bit(code,3)}
vd4 d4 0 {vdd*bit(code,4)}
vd5 d5 0 {vdd*bit(code,5)}
ven en 0 {vdd}
vien ien 0 {vdd*ien}

xring injip injin injqp injqn ien b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ilro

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
.csparam half={vdd/2}
.csparam tend={tstop}
.csparam tperiod={period}
.option method=gear

.control
tran 5p $&tend
let t0 = tend - 8*tperiod
let t1 = tend - 4*tperiod
* stage delays, each edge of both halves over two periods
meas tran i_s0arise0 when v(xring.r3)=$&half fall=1 td=$&t0
meas tran o_s0arise0 when v(xring.r0)=$&half rise=1 td=$&i_s0arise0
meas tran i_s0brise0 when v(xring.r7)=$&half fall=1 td=$&t0
meas tran o_s0brise0 when v(xring.r4)=$&half rise=1 td=$&i_s0brise0
meas tran i_s0arise1 when v(xring.r3)=$&half fall=1 td=$&t1
meas tran o_s0arise1 when v(xring.r0)=$&half rise=1 td=$&i_s0arise1
meas tran i_s0brise1 when v(xring.r7)=$&half fall=1 td=$&t1
meas tran o_s0brise1 when v(xring.r4)=$&half rise=1 td=$&i_s0brise1
let stage0_rise_ps = ((o_s0arise0 - i_s0arise0) + (o_s0brise0 - i_s0brise0) + (o_s0arise1 - i_s0arise1) + (o_s0brise1 - i_s0brise1))/4*1e12
echo "stage0_rise_ps = $&stage0_rise_ps"
meas tran i_s0afall0 when v(xring.r3)=$&half rise=1 td=$&t0
meas tran o_s0afall0 when v(xring.r0)=$&half fall=1 td=$&i_s0afall0
meas tran i_s0bfall0 when v(xring.r7)=$&half rise=1 td=$&t0
meas tran o_s0bfall0 when v(xring.r4)=$&half fall=1 td=$&i_s0bfall0
meas tran i_s0afall1 when v(xring.r3)=$&half rise=1 td=$&t1
meas tran o_s0afall1 when v(xring.r0)=$&half fall=1 td=$&i_s0afall1
meas tran i_s0bfall1 when v(xring.r7)=$&half rise=1 td=$&t1
meas tran o_s0bfall1 when v(xring.r4)=$&half fall=1 td=$&i_s0bfall1
let stage0_fall_ps = ((o_s0afall0 - i_s0afall0) + (o_s0bfall0 - i_s0bfall0) + (o_s0afall1 - i_s0afall1) + (o_s0bfall1 - i_s0bfall1))/4*1e12
echo "stage0_fall_ps = $&stage0_fall_ps"
meas tran i_s1arise0 when v(xring.r0)=$&half fall=1 td=$&t0
meas tran o_s1arise0 when v(xring.r5)=$&half rise=1 td=$&i_s1arise0
meas tran i_s1brise0 when v(xring.r4)=$&half fall=1 td=$&t0
meas tran o_s1brise0 when v(xring.r1)=$&half rise=1 td=$&i_s1brise0
meas tran i_s1arise1 when v(xring.r0)=$&half fall=1 td=$&t1
meas tran o_s1arise1 when v(xring.r5)=$&half rise=1 td=$&i_s1arise1
meas tran i_s1brise1 when v(xring.r4)=$&half fall=1 td=$&t1
meas tran o_s1brise1 when v(xring.r1)=$&half rise=1 td=$&i_s1brise1
let stage1_rise_ps = ((o_s1arise0 - i_s1arise0) + (o_s1brise0 - i_s1brise0) + (o_s1arise1 - i_s1arise1) + (o_s1brise1 - i_s1brise1))/4*1e12
echo "stage1_rise_ps = $&stage1_rise_ps"
meas tran i_s1afall0 when v(xring.r0)=$&half rise=1 td=$&t0
meas tran o_s1afall0 when v(xring.r5)=$&half fall=1 td=$&i_s1afall0
meas tran i_s1bfall0 when v(xring.r4)=$&half rise=1 td=$&t0
meas tran o_s1bfall0 when v(xring.r1)=$&half fall=1 td=$&i_s1bfall0
meas tran i_s1afall1 when v(xring.r0)=$&half rise=1 td=$&t1
meas tran o_s1afall1 when v(xring.r5)=$&half fall=1 td=$&i_s1afall1
meas tran i_s1bfall1 when v(xring.r4)=$&half rise=1 td=$&t1
meas tran o_s1bfall1 when v(xring.r1)=$&half fall=1 td=$&i_s1bfall1
let stage1_fall_ps = ((o_s1afall0 - i_s1afall0) + (o_s1bfall0 - i_s1bfall0) + (o_s1afall1 - i_s1afall1) + (o_s1bfall1 - i_s1bfall1))/4*1e12
echo "stage1_fall_ps = $&stage1_fall_ps"
meas tran i_s2arise0 when v(xring.r5)=$&half fall=1 td=$&t0
meas tran o_s2arise0 when v(xring.r2)=$&half rise=1 td=$&i_s2arise0
meas tran i_s2brise0 when v(xring.r1)=$&half fall=1 td=$&t0
meas tran o_s2brise0 when v(xring.r6)=$&half rise=1 td=$&i_s2brise0
meas tran i_s2arise1 when v(xring.r5)=$&half fall=1 td=$&t1
meas tran o_s2arise1 when v(xring.r2)=$&half rise=1 td=$&i_s2arise1
meas tran i_s2brise1 when v(xring.r1)=$&half fall=1 td=$&t1
meas tran o_s2brise1 when v(xring.r6)=$&half rise=1 td=$&i_s2brise1
let stage2_rise_ps = ((o_s2arise0 - i_s2arise0) + (o_s2brise0 - i_s2brise0) + (o_s2arise1 - i_s2arise1) + (o_s2brise1 - i_s2brise1))/4*1e12
echo "stage2_rise_ps = $&stage2_rise_ps"
meas tran i_s2afall0 when v(xring.r5)=$&half rise=1 td=$&t0
meas tran o_s2afall0 when v(xring.r2)=$&half fall=1 td=$&i_s2afall0
meas tran i_s2bfall0 when v(xring.r1)=$&half rise=1 td=$&t0
meas tran o_s2bfall0 when v(xring.r6)=$&half fall=1 td=$&i_s2bfall0
meas tran i_s2afall1 when v(xring.r5)=$&half rise=1 td=$&t1
meas tran o_s2afall1 when v(xring.r2)=$&half fall=1 td=$&i_s2afall1
meas tran i_s2bfall1 when v(xring.r1)=$&half rise=1 td=$&t1
meas tran o_s2bfall1 when v(xring.r6)=$&half fall=1 td=$&i_s2bfall1
let stage2_fall_ps = ((o_s2afall0 - i_s2afall0) + (o_s2bfall0 - i_s2bfall0) + (o_s2afall1 - i_s2afall1) + (o_s2bfall1 - i_s2bfall1))/4*1e12
echo "stage2_fall_ps = $&stage2_fall_ps"
meas tran i_s3arise0 when v(xring.r2)=$&half fall=1 td=$&t0
meas tran o_s3arise0 when v(xring.r7)=$&half rise=1 td=$&i_s3arise0
meas tran i_s3brise0 when v(xring.r6)=$&half fall=1 td=$&t0
meas tran o_s3brise0 when v(xring.r3)=$&half rise=1 td=$&i_s3brise0
meas tran i_s3arise1 when v(xring.r2)=$&half fall=1 td=$&t1
meas tran o_s3arise1 when v(xring.r7)=$&half rise=1 td=$&i_s3arise1
meas tran i_s3brise1 when v(xring.r6)=$&half fall=1 td=$&t1
meas tran o_s3brise1 when v(xring.r3)=$&half rise=1 td=$&i_s3brise1
let stage3_rise_ps = ((o_s3arise0 - i_s3arise0) + (o_s3brise0 - i_s3brise0) + (o_s3arise1 - i_s3arise1) + (o_s3brise1 - i_s3brise1))/4*1e12
echo "stage3_rise_ps = $&stage3_rise_ps"
meas tran i_s3afall0 when v(xring.r2)=$&half rise=1 td=$&t0
meas tran o_s3afall0 when v(xring.r7)=$&half fall=1 td=$&i_s3afall0
meas tran i_s3bfall0 when v(xring.r6)=$&half rise=1 td=$&t0
meas tran o_s3bfall0 when v(xring.r3)=$&half fall=1 td=$&i_s3bfall0
meas tran i_s3afall1 when v(xring.r2)=$&half rise=1 td=$&t1
meas tran o_s3afall1 when v(xring.r7)=$&half fall=1 td=$&i_s3afall1
meas tran i_s3bfall1 when v(xring.r6)=$&half rise=1 td=$&t1
meas tran o_s3bfall1 when v(xring.r3)=$&half fall=1 td=$&i_s3bfall1
let stage3_fall_ps = ((o_s3afall0 - i_s3afall0) + (o_s3bfall0 - i_s3bfall0) + (o_s3afall1 - i_s3afall1) + (o_s3bfall1 - i_s3bfall1))/4*1e12
echo "stage3_fall_ps = $&stage3_fall_ps"

* tap rising edges over one ring period
meas tran tp0 when v(p0)=$&half rise=1 td=$&t1
meas tran tp1 when v(p1)=$&half rise=1 td=$&tp0
meas tran tp2 when v(p2)=$&half rise=1 td=$&tp1
meas tran tp3 when v(p3)=$&half rise=1 td=$&tp2
meas tran tp4 when v(p4)=$&half rise=1 td=$&tp3
meas tran tp5 when v(p5)=$&half rise=1 td=$&tp4
meas tran tp6 when v(p6)=$&half rise=1 td=$&tp5
meas tran tp7 when v(p7)=$&half rise=1 td=$&tp6
meas tran tp8 when v(p0)=$&half rise=1 td=$&tp7
meas tran tp9 when v(p1)=$&half rise=1 td=$&tp8
let quarter = (tp8 - tp0)/4
let f_ring_mhz = 1e-6/(tp8 - tp0)
echo "f_ring_mhz = $&f_ring_mhz"
let gap0_ui = (tp2 - tp0)/quarter
echo "gap_p0_p2_ui = $&gap0_ui"
let gap1_ui = (tp3 - tp1)/quarter
echo "gap_p1_p3_ui = $&gap1_ui"
let gap2_ui = (tp4 - tp2)/quarter
echo "gap_p2_p4_ui = $&gap2_ui"
let gap3_ui = (tp5 - tp3)/quarter
echo "gap_p3_p5_ui = $&gap3_ui"
let gap4_ui = (tp6 - tp4)/quarter
echo "gap_p4_p6_ui = $&gap4_ui"
let gap5_ui = (tp7 - tp5)/quarter
echo "gap_p5_p7_ui = $&gap5_ui"
let gap6_ui = (tp8 - tp6)/quarter
echo "gap_p6_p0_ui = $&gap6_ui"
let gap7_ui = (tp9 - tp7)/quarter
echo "gap_p7_p1_ui = $&gap7_ui"
meas tran tinj when v(injip)=$&half rise=1 td=$&tp0
let p0_before_injip_ui = (tinj - tp0)/quarter
echo "p0_before_injip_ui = $&p0_before_injip_ui"
let offset_ui = (tp1 - tp0 + tp3 - tp2 + tp5 - tp4 + tp7 - tp6)/4/quarter
echo "odd_after_even_ui = $&offset_ui"
quit
.endc
.end
