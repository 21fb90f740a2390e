clk_rx quadrature at 0 mm and 20 mm
.include circuits/clk_rx.sp
.include circuits/pad_esd.sp
.include circuits/rx_term.sp
.include benches/channel_20mm.sp
.param tedge=60p

vdd vdd 0 {vdd}

* forwarded clock over 0 mm, two 50 ohm transmitters with 60 ps edges
vtap tap 0 pulse(0 {vdd} 1n {tedge} {tedge} {1.25n-tedge} 2.5n)
vtan tan 0 pulse({vdd} 0 1n {tedge} {tedge} {1.25n-tedge} 2.5n)
rtap tap txap 50
rtan tan txan 50
xtxapp txap vdd 0 pad_esd
xtxanp txan vdd 0 pad_esd
vjoinap txap ckap 0
vjoinan txan ckan 0
xrxapp ckap vdd 0 pad_esd
xrxapt ckap 0 rx_term
xrxanp ckan vdd 0 pad_esd
xrxant ckan 0 rx_term
xclkrxa ckap ckan iap ian qap qan vdd 0 clk_rx
* 1 mm of spine and the shaper gates of 16 rings on each wire
xwaip iap 0 cparasitic c=100f
xgaipp vdd iap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgaipn 0 iap 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwain ian 0 cparasitic c=100f
xgainp vdd ian vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgainn 0 ian 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwaqp qap 0 cparasitic c=100f
xgaqpp vdd qap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgaqpn 0 qap 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwaqn qan 0 cparasitic c=100f
xgaqnp vdd qan vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgaqnn 0 qan 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* forwarded clock over 20 mm, two 50 ohm transmitters with 60 ps edges
vtbp tbp 0 pulse(0 {vdd} 1n {tedge} {tedge} {1.25n-tedge} 2.5n)
vtbn tbn 0 pulse({vdd} 0 1n {tedge} {tedge} {1.25n-tedge} 2.5n)
rtbp tbp txbp 50
rtbn tbn txbn 50
xtxbpp txbp vdd 0 pad_esd
xtxbnp txbn vdd 0 pad_esd
xchb txbp txbn ckbp ckbn 0 channel_clock
xrxbpp ckbp vdd 0 pad_esd
xrxbpt ckbp 0 rx_term
xrxbnp ckbn vdd 0 pad_esd
xrxbnt ckbn 0 rx_term
xclkrxb ckbp ckbn ibp ibn qbp qbn vdd 0 clk_rx
* 1 mm of spine and the shaper gates of 16 rings on each wire
xwbip ibp 0 cparasitic c=100f
xgbipp vdd ibp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgbipn 0 ibp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwbin ibn 0 cparasitic c=100f
xgbinp vdd ibn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgbinn 0 ibn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwbqp qbp 0 cparasitic c=100f
xgbqpp vdd qbp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgbqpn 0 qbp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwbqn qbn 0 cparasitic c=100f
xgbqnp vdd qbn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgbqnn 0 qbn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.option method=gear
.control
tran 2p 60n
let period = 2.5n
let dia = v(iap)-v(ian)
let dqa = v(qap)-v(qan)
let dib = v(ibp)-v(ibn)
let dqb = v(qbp)-v(qbn)
meas tran ti_arise when dia=0 rise=1 td=50n
meas tran tq_arise when dqa=0 rise=1 td=$&ti_arise
let iq_error_0mm_rise_deg = (tq_arise - ti_arise)/period*360 - 90
echo "iq_error_0mm_rise_deg = $&iq_error_0mm_rise_deg"
meas tran ti_afall when dia=0 fall=1 td=50n
meas tran tq_afall when dqa=0 fall=1 td=$&ti_afall
let iq_error_0mm_fall_deg = (tq_afall - ti_afall)/period*360 - 90
echo "iq_error_0mm_fall_deg = $&iq_error_0mm_fall_deg"
meas tran ti_brise when dib=0 rise=1 td=50n
meas tran tq_brise when dqb=0 rise=1 td=$&ti_brise
let iq_error_20mm_rise_deg = (tq_brise - ti_brise)/period*360 - 90
echo "iq_error_20mm_rise_deg = $&iq_error_20mm_rise_deg"
meas tran ti_bfall when dib=0 fall=1 td=50n
meas tran tq_bfall when dqb=0 fall=1 td=$&ti_bfall
let iq_error_20mm_fall_deg = (tq_bfall - ti_bfall)/period*360 - 90
echo "iq_error_20mm_fall_deg = $&iq_error_20mm_fall_deg"
meas tran ivdd avg i(vdd) from=50n to=60n
let current_ua = -ivdd*1e6/2
echo "clk_rx_current_ua = $&current_ua"
quit
.endc
.end
