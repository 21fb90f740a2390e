des4to8 retention testbench: dynamic nodes at the end of each float
.include circuits/des4to8.sp

* set timing
* Pass ui=2.5n to stretch every float four times over the mission rate.
.param ui=625p
.param tcq=150p
.param t0=1n
.param trst={t0 + 3.79*ui}
.param tstop={t0 + 96*ui}
.csparam ui_c={ui}
.csparam tcq_c={tcq}
.csparam t0_c={t0}
.csparam trst_c={trst}
.csparam tstop_c={tstop}

vvdd vdd 0 {vdd}

* ck0 from clk_buf, first rising edge at t0
vck0 ck0_source 0 pulse(0 {vdd} {t0-25p} 50p 50p {2*ui-50p} {4*ui})
rck0 ck0_source ck0 100

* rstb from the logic
vrstb rstb_source 0 pwl(0 0 {trst-25p} 0 {trst+25p} {vdd})
rrstb rstb_source rstb 100

* sampler decisions, s_k toggling every 3, 1, 2 and 5 nibbles
* Bit b rides s(b mod 4) from t0 + tcq + (b + 4) ui, as in the mission testbench, and the mixed
* periods give every latch both a held input and one that changed after the latch closed.
vs0 s0_source 0 pulse(0 {vdd} {t0+tcq+4*ui-30p} 60p 60p {12*ui-60p} {24*ui})
vs1 s1_source 0 pulse(0 {vdd} {t0+tcq+5*ui-30p} 60p 60p {4*ui-60p} {8*ui})
vs2 s2_source 0 pulse(0 {vdd} {t0+tcq+6*ui-30p} 60p 60p {8*ui-60p} {16*ui})
vs3 s3_source 0 pulse(0 {vdd} {t0+tcq+7*ui-30p} 60p 60p {20*ui-60p} {40*ui})
rs0 s0_source s0 100
rs1 s1_source s1 100
rs2 s2_source s2 100
rs3 s3_source s3 100

xdes s0 s1 s2 s3 ck0 rstb d0 d1 d2 d3 d4 d5 d6 d7 ck200 vdd 0 des4to8

* logic inputs, 3 fF a bit and 10 fF for ck200
xload_d0 d0 0 cparasitic c=3f
xload_d1 d1 0 cparasitic c=3f
xload_d2 d2 0 cparasitic c=3f
xload_d3 d3 0 cparasitic c=3f
xload_d4 d4 0 cparasitic c=3f
xload_d5 d5 0 cparasitic c=3f
xload_d6 d6 0 cparasitic c=3f
xload_d7 d7 0 cparasitic c=3f
xload_ck200 ck200 0 cparasitic c=10f

.control
echo "des4to8_hold: transient over 88 bits"
let tstop = tstop_c
tran 1p $&tstop 0 5p

let ui = ui_c
let vdd_level = mean(v(vdd))
let vth = vdd_level/2
let t = time
let n = length(t)
let nm1 = n - 1
let nm2 = n - 2
let ii = vector(nm1)
let t_begin = trst_c + 12*ui

* find where each float ends
* A latch stops floating when its clock opens it, so ck0 edges end the ck0 bank floats and half
* edges, one gate ahead of ck_load and ck_old, end the ck200 bank floats.
echo "des4to8_hold: float ends"
set reference_nets = ( ck0 ck0 xdes.half xdes.half )
set reference_sense = ( 1 0 1 0 )
foreach k 1 2 3 4
  let wave = v($reference_nets[$k])
  let above = wave gt vth
  if $reference_sense[$k] eq 0
    let above = wave lt vth
  end
  let step = (above[1,nm1] gt above[0,nm2])*(t[1,nm1] gt t_begin)
  let count = mean(step)*length(step)
  if count < 2
    echo "Error: $reference_nets[$k] has no edges after reset"
  end
  let edges = vector(count)
  let marked = step*(ii + 1)
  let last = n
  let j = count - 1
  while j >= 0
    let i = vecmax(marked*(ii lt last)) - 1
    let edges[j] = t[i] + (vth - wave[i])*(t[i+1] - t[i])/(wave[i+1] - wave[i])
    let last = i
    let j = j - 1
  end
  let ends$k = edges
end

* measure each dynamic node's distance from its rail as its float ends
echo "des4to8_hold: level loss"
set float_nets = ( xdes.s0_high xdes.new0 xdes.new1 xdes.new2 xdes.new3 xdes.half_lag xdes.s0_fall xdes.new1_master xdes.new2_master xdes.new3_master xdes.half xdes.old0 xdes.old1 xdes.old2 xdes.old3 xdes.d4_master xdes.d5_master xdes.d6_master xdes.d7_master xdes.old0_master xdes.old1_master xdes.old2_master xdes.old3_master d0 d1 d2 d3 d4 d5 d6 d7 )
set float_ends = ( 1 1 1 1 1 1 2 2 2 2 2 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 4 4 4 4 )
let loss = vector(31)*0
foreach p 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let te = ends$float_ends[$p]
  let wave = v($float_nets[$p])
  let worst = 0
  let j = 0
  while j < length(te)
    let i = mean(t lt te[j])*n - 1
    let level = wave[i]
    let distance = abs(level)
    if abs(vdd_level - level) < distance
      let distance = abs(vdd_level - level)
    end
    if distance > worst
      let worst = distance
    end
    let j = j + 1
  end
  let loss[$p - 1] = worst
end
let ck0_level_loss_mv = vecmax(loss[0,10])*1000
let ck200_level_loss_mv = vecmax(loss[11,22])*1000
let d_level_loss_mv = vecmax(loss[23,30])*1000

* sample what was sent at the middle of each decision
echo "des4to8_hold: bit comparison"
let sent = vector(88)
let wave0 = v(s0)
let wave1 = v(s1)
let wave2 = v(s2)
let wave3 = v(s3)
let b = 0
while b < 88
  let ts = t0_c + tcq_c + (b + 6)*ui
  let i = mean(t lt ts)*n
  let q = b - 4*floor(b/4)
  if q eq 0
    let sent[b] = wave0[i] gt vth
  end
  if q eq 1
    let sent[b] = wave1[i] gt vth
  end
  if q eq 2
    let sent[b] = wave2[i] gt vth
  end
  if q eq 3
    let sent[b] = wave3[i] gt vth
  end
  let b = b + 1
end

* read each half-word at rising ck200
let wave = v(ck200)
let above = wave gt vth
let step = above[1,nm1] gt above[0,nm2]
let count = mean(step)*length(step)
let rise = vector(count)
let marked = step*(ii + 1)
let last = n
let j = count - 1
while j >= 0
  let i = vecmax(marked*(ii lt last)) - 1
  let rise[j] = t[i] + (vth - wave[i])*(t[i+1] - t[i])/(wave[i+1] - wave[i])
  let last = i
  let j = j - 1
end
let tw = rise*(rise gt (t0_c + 24*ui))*(rise lt (t0_c + 88*ui))
let words = mean(tw gt 0)*length(tw)
let bits_compared = 8*words
if bits_compared < 56
  echo "Error: only $&bits_compared bits reached d"
end
let received = vector(bits_compared)
let out0 = v(d0)
let out1 = v(d1)
let out2 = v(d2)
let out3 = v(d3)
let out4 = v(d4)
let out5 = v(d5)
let out6 = v(d6)
let out7 = v(d7)
let w = 0
let k = 0
while k < length(tw)
  if tw[k] > 0
    let i = mean(t lt tw[k])*n
    let received[8*w] = out0[i] gt vth
    let received[8*w + 1] = out1[i] gt vth
    let received[8*w + 2] = out2[i] gt vth
    let received[8*w + 3] = out3[i] gt vth
    let received[8*w + 4] = out4[i] gt vth
    let received[8*w + 5] = out5[i] gt vth
    let received[8*w + 6] = out6[i] gt vth
    let received[8*w + 7] = out7[i] gt vth
    let w = w + 1
  end
  let k = k + 1
end

* align the received stream on the sent one
let hold_errors = bits_compared
let o = 0
while o + bits_compared <= 88
  let oe = o + bits_compared - 1
  let errors = mean(abs(received - sent[o,oe]))*bits_compared
  if errors < hold_errors
    let hold_errors = errors
  end
  let o = o + 1
end
let ck0_float_ns = 2*ui*1e9
let ck200_float_ns = 4*ui*1e9

echo "hold_errors = $&hold_errors"
echo "bits_compared = $&bits_compared"
echo "ck0_float_ns = $&ck0_float_ns"
echo "ck200_float_ns = $&ck200_float_ns"
echo "ck0_level_loss_mv = $&ck0_level_loss_mv"
echo "ck200_level_loss_mv = $&ck200_level_loss_mv"
echo "d_level_loss_mv = $&d_level_loss_mv"
.endc
.end
