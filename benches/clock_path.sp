Receive clock path from the clock pads to the samplers
.include circuits/clk_rx.sp
.include circuits/ilro.sp
.include circuits/clk_buf.sp
.include circuits/sampler.sp
.include circuits/des4to8.sp

* run settings, overridden per run
.param band=3 code=32 rot=0 finj=400meg tstop=40n tstep=10p inject=1
.param period={1/finj}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* supplies
vclock vdd_clock 0 {vdd}
vring vdd_ring 0 {vdd}
vrx vdd_rx 0 {vdd}

.include benches/channel_20mm.sp

* forwarded clock from two 50 ohm drivers with 60 ps edges, through the transmit pads and the package
vckp ckp_src 0 pulse(0 {vdd} {period/4} 60p 60p {period/2-60p} {period})
vckn ckn_src 0 pulse({vdd} 0 {period/4} 60p 60p {period/2-60p} {period})
rckp ckp_src ckp_tx 50
rckn ckn_src ckn_tx 50
xckptxpad ckp_tx vdd_clock 0 pad_esd
xckntxpad ckn_tx vdd_clock 0 pad_esd
xclockchannel ckp_tx ckn_tx ckp_rx ckn_rx 0 channel_clock
xckppad ckp_rx vdd_clock 0 pad_esd
xckpterm ckp_rx 0 rx_term
xcknpad ckn_rx vdd_clock 0 pad_esd
xcknterm ckn_rx 0 rx_term
xclkrx ckp_rx ckn_rx injp injn vdd_clock 0 clk_rx

* injection inputs of the other 15 rings
xotherp injp 0 cap_cmim w=7u l=7u
xothern injn 0 cap_cmim w=7u l=7u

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
vrot rot 0 {vdd*rot}

xring injp injn vdd_ring b0 b1 b2 d0 d1 d2 d3 d4 d5 vdd_ring p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ilro
xbuf p0 p1 p2 p3 p4 p5 p6 p7 rot ck0 ck90 ck180 ck270 vdd_ring 0 clk_buf

* samplers and deserialiser as the clock's loads, deciding a steady 30 mV above vref
xvref vref vdd_rx 0 vref_div
vdin din_src 0 {vdd*0.192+0.03}
rdin din_src din 50
xs0 din vref ck0 0 0 0 0 vdd_rx s0 vdd_rx 0 sampler
xs1 din vref ck90 0 0 0 0 vdd_rx s1 vdd_rx 0 sampler
xs2 din vref ck180 0 0 0 0 vdd_rx s2 vdd_rx 0 sampler
xs3 din vref ck270 0 0 0 0 vdd_rx s3 vdd_rx 0 sampler
xdes s0 s1 s2 s3 ck0 vdd_rx rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rck200 vdd_rx 0 des4to8

.ic v(p0)=0 v(p4)={vdd}
.option method=gear
.tran {tstep} {tstop} 0 20p

.control
run
set filetype=binary
write clock_path.raw v(ckp_rx) v(ckn_rx) v(injp) v(p0) v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
