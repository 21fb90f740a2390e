des4to8 testbench: PRBS7 nibbles from four staggered samplers
.include circuits/des4to8.sp

.param ui=625p
.param tcq=150p
.param t0=1n
.param trst=3.37n
.csparam ui_c={ui}
.csparam tcq_c={tcq}
.csparam t0_c={t0}
.csparam trst_c={trst}

vvdd vdd 0 {vdd}

* ck0 from clk_buf, first rising edge at t0
vck0 ck0_source 0 pulse(0 {vdd} {t0-25p} 50p 50p {2*ui-50p} {4*ui})
rck0 ck0_source ck0 100

* rstb from the logic, released between ck0 edges at no special phase
vrstb rstb_source 0 pwl(0 0 {trst-25p} 0 {trst+25p} {vdd})
rrstb rstb_source rstb 100

* sampler decisions, PRBS7 (x^7 + x^6 + 1, seed all ones) bit b on s(b mod 4) from t0 + tcq + (b + 4) ui
vs0 s0_source 0 pwl(0 0
+ 2.470n 0 2.530n {vdd} 7.470n {vdd} 7.530n 0 14.970n 0 15.030n {vdd} 17.470n {vdd} 17.530n 0
+ 22.470n 0 22.530n {vdd} 24.970n {vdd} 25.030n 0 29.970n 0 30.030n {vdd} 34.970n {vdd} 35.030n 0
+ 37.470n 0 37.530n {vdd} 42.470n {vdd} 42.530n 0 44.970n 0 45.030n {vdd} 47.470n {vdd} 47.530n 0
+ 49.970n 0 50.030n {vdd} 54.970n {vdd} 55.030n 0 57.470n 0 57.530n {vdd} 67.470n {vdd} 67.530n 0
+ 69.970n 0 70.030n {vdd} 74.970n {vdd} 75.030n 0 82.470n 0 82.530n {vdd} 87.470n {vdd} 87.530n 0
+ 89.970n 0 90.030n {vdd} 92.470n {vdd} 92.530n 0 97.470n 0 97.530n {vdd} 99.970n {vdd} 100.030n 0
+ 102.470n 0 102.530n {vdd} 109.970n {vdd} 110.030n 0) td={t0+tcq}
vs1 s1_source 0 pwl(0 0
+ 3.095n 0 3.155n {vdd} 8.095n {vdd} 8.155n 0 10.595n 0 10.655n {vdd} 13.095n {vdd} 13.155n 0
+ 18.095n 0 18.155n {vdd} 20.595n {vdd} 20.655n 0 23.095n 0 23.155n {vdd} 30.595n {vdd} 30.655n 0
+ 33.095n 0 33.155n {vdd} 40.595n {vdd} 40.655n 0 45.595n 0 45.655n {vdd} 50.595n {vdd} 50.655n 0
+ 55.595n 0 55.655n {vdd} 58.095n {vdd} 58.155n 0 60.595n 0 60.655n {vdd} 63.095n {vdd} 63.155n 0
+ 65.595n 0 65.655n {vdd} 68.095n {vdd} 68.155n 0 70.595n 0 70.655n {vdd} 88.095n {vdd} 88.155n 0
+ 103.095n 0 103.155n {vdd} 105.595n {vdd} 105.655n 0) td={t0+tcq}
vs2 s2_source 0 pwl(0 0
+ 3.720n 0 3.780n {vdd} 8.720n {vdd} 8.780n 0 23.720n 0 23.780n {vdd} 26.220n {vdd} 26.280n 0
+ 38.720n 0 38.780n {vdd} 43.720n {vdd} 43.780n 0 53.720n 0 53.780n {vdd} 56.220n {vdd} 56.280n 0
+ 58.720n 0 58.780n {vdd} 61.220n {vdd} 61.280n 0 68.720n 0 68.780n {vdd} 78.720n {vdd} 78.780n 0
+ 83.720n 0 83.780n {vdd} 86.220n {vdd} 86.280n 0 93.720n 0 93.780n {vdd} 96.220n {vdd} 96.280n 0
+ 98.720n 0 98.780n {vdd} 103.720n {vdd} 103.780n 0 108.720n 0 108.780n {vdd}) td={t0+tcq}
vs3 s3_source 0 pwl(0 0
+ 4.345n 0 4.405n {vdd} 6.845n {vdd} 6.905n 0 14.345n 0 14.405n {vdd} 16.845n {vdd} 16.905n 0
+ 19.345n 0 19.405n {vdd} 24.345n {vdd} 24.405n 0 29.345n 0 29.405n {vdd} 36.845n {vdd} 36.905n 0
+ 39.345n 0 39.405n {vdd} 41.845n {vdd} 41.905n 0 44.345n 0 44.405n {vdd} 46.845n {vdd} 46.905n 0
+ 51.845n 0 51.905n {vdd} 64.345n {vdd} 64.405n 0 66.845n 0 66.905n {vdd} 69.345n {vdd} 69.405n 0
+ 79.345n 0 79.405n {vdd} 86.845n {vdd} 86.905n 0 94.345n 0 94.405n {vdd} 96.845n {vdd} 96.905n 0
+ 101.845n 0 101.905n {vdd} 104.345n {vdd} 104.405n 0 109.345n 0 109.405n {vdd}) td={t0+tcq}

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
echo "des4to8: transient over 176 bits"
tran 1p 116n 0 5p

let ui = ui_c
let vth = mean(v(vdd))/2
let t = time
let n = length(t)
let nm1 = n - 1
let nm2 = n - 2
let ii = vector(nm1)
let tlo = t[0,nm2]
let thi = t[1,nm1]
let t_begin = trst_c + 8*ui

* find the rising edges of every capture clock
echo "des4to8: clock edges"
set clock_nets = ( xdes.ck0_n xdes.ck0_p xdes.ck_old xdes.ck_load ck200 )
foreach k 1 2 3 4 5
  let wave = v($clock_nets[$k])
  let above = wave gt vth
  let step = above[1,nm1] gt above[0,nm2]
  let count = mean(step)*length(step)
  if count < 2
    echo "Error: $clock_nets[$k] does not toggle"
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
  let rise$k = edges
end

* measure setup and hold of every capture against its clock pin
* The last eight pairs are the logic's capture of d on rising ck200 at the port.
echo "des4to8: capture margins"
set data_nets = ( s0 s1 s2 s3 xdes.s0_fall xdes.new0 xdes.new1 xdes.new2 xdes.new3 xdes.old0 xdes.old1 xdes.old2 xdes.old3 xdes.new0 xdes.new1 xdes.new2 xdes.new3 xdes.half_lag xdes.half d0 d1 d2 d3 d4 d5 d6 d7 )
set data_clock = ( 1 2 2 2 2 3 3 3 3 4 4 4 4 4 4 4 4 1 2 5 5 5 5 5 5 5 5 )
let setup = vector(27)*0 + 1
let hold = vector(27)*0 + 1
foreach p 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let tc = rise$data_clock[$p]
  let wave = v($data_nets[$p])
  let above = wave gt vth
  let step = above[1,nm1] ne above[0,nm2]
  let marked = step*(ii + 1)*(thi gt t_begin)
  let count = mean(marked gt 0)*length(marked)
  if count < 1
    echo "Error: $data_nets[$p] does not toggle"
  end
  let last = n
  let j = count - 1
  let worst_setup = 1
  let worst_hold = 1
  while j >= 0
    let i = vecmax(marked*(ii lt last)) - 1
    let tx = t[i] + (vth - wave[i])*(t[i+1] - t[i])/(wave[i+1] - wave[i])
    let before = vecmax(tc*(tc le tx))
    let after = vecmin(tc + (tc le tx))
    if before > 0
      if tx - before < worst_hold
        let worst_hold = tx - before
      end
    end
    if after < 1
      if after - tx < worst_setup
        let worst_setup = after - tx
      end
    end
    let last = i
    let j = j - 1
  end
  if worst_setup + worst_hold > 1
    echo "Error: no capture of $data_nets[$p] was measured"
  end
  let setup[$p - 1] = worst_setup/ui
  let hold[$p - 1] = worst_hold/ui
end
let sample_setup_ui = vecmin(setup[0,3])
let sample_hold_ui = vecmin(hold[0,3])
let setup_ui = vecmin(setup[0,18])
let hold_ui = vecmin(hold[0,18])
let d_setup_ui = vecmin(setup[19,26])
let d_hold_ui = vecmin(hold[19,26])

* sample what was sent at the middle of each decision
echo "des4to8: bit comparison"
let sent = vector(176)
let wave0 = v(s0)
let wave1 = v(s1)
let wave2 = v(s2)
let wave3 = v(s3)
let b = 0
while b < 176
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
let tw = rise5*(rise5 gt (t0_c + 32*ui))*(rise5 lt (t0_c + 168*ui))
let words = mean(tw gt 0)*length(tw)
let bits_compared = 8*words
if bits_compared < 127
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
let first_word = 0
let w = 0
let k = 0
while k < length(tw)
  if tw[k] > 0
    if w eq 0
      let first_word = tw[k]
    end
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
let des_errors = bits_compared
let alignment = -1
let o = 0
while o + bits_compared <= 176
  let oe = o + bits_compared - 1
  let errors = mean(abs(received - sent[o,oe]))*bits_compared
  if errors < des_errors
    let des_errors = errors
    let alignment = o
  end
  let o = o + 1
end
let latency_d0_ui = (first_word - 8*ui + d_hold_ui*ui - t0_c - tcq_c - (alignment + 4)*ui)/ui

* measure ck200 frequency and ck0 input capacitance
let ck200_mhz = (length(rise5) - 1)/(rise5[length(rise5) - 1] - rise5[0])/1e6
let te = t0_c + 80*ui
let window = (tlo gt (te - 0.3e-9))*(tlo lt (te + 0.9e-9))
let source = i(vck0)
let charge = -mean(source[0,nm2]*(thi - tlo)*window)*nm1
let ck0_cin_ff = charge/(2*vth)*1e15

echo "des_errors = $&des_errors"
echo "bits_compared = $&bits_compared"
echo "setup_ui = $&setup_ui"
echo "hold_ui = $&hold_ui"
echo "sample_setup_ui = $&sample_setup_ui"
echo "sample_hold_ui = $&sample_hold_ui"
echo "d_setup_ui = $&d_setup_ui"
echo "d_hold_ui = $&d_hold_ui"
echo "latency_d0_ui = $&latency_d0_ui"
echo "ck200_mhz = $&ck200_mhz"
echo "ck0_cin_ff = $&ck0_cin_ff"
.endc
.end
