ser8to4 retimer bench
.include circuits/ser8to4.sp

* set timing
* ck200 first rises on the third ph0 rising edge after rstb is released, and the logic changes d 0.45 ns
* after ck200 rises. tck200 is the ph0 to ck200 delay seen at tt, and the .control section checks both.
.param ui=625p tper={4*ui} tedge=50p
.param tph0=0.3n trelease=3.71n tck200=200p
.param tfirst={tph0 + tedge/2 + (ceil((trelease - tph0)/tper) + 2)*tper}
.param tdata={tfirst + tck200 + 0.45n - tedge/2}

* supply
vsup vdd 0 {vdd}

* solve with KLU, which takes a quarter off this transient
.option klu

* drive bench phases through 100 ohm
vph0 ph0src 0 pulse(0 {vdd} {tph0} {tedge} {tedge} {tper/2 - tedge} {tper})
vph90 ph90src 0 pulse(0 {vdd} {tph0 + ui} {tedge} {tedge} {tper/2 - tedge} {tper})
vph270 ph270src 0 pulse(0 {vdd} {tph0 + 3*ui} {tedge} {tedge} {tper/2 - tedge} {tper})
rph0 ph0src ph0 100
rph90 ph90src ph90 100
rph270 ph270src ph270 100

* release reset off any ph0 edge
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
rrst rstsrc rstb 100

* launch 17 half-words of PRBS7 (x^7 + x^6 + 1, seed 1111111), d0 first
vd0 dsrc0 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0
+ 25.05n {vdd} 30n {vdd} 30.05n 0 45n 0 45.05n {vdd} 65n {vdd}
+ 65.05n 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0) td={tdata}
vd1 dsrc1 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0
+ 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 60n {vdd}
+ 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0
+ 75.05n {vdd} 80n {vdd} 80.05n 0) td={tdata}
vd2 dsrc2 0 pwl(0 0 10n 0 10.05n {vdd} 35n {vdd} 35.05n 0 40n 0
+ 40.05n {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd} 80n {vdd}
+ 80.05n 0) td={tdata}
vd3 dsrc3 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 30n 0
+ 30.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd}
+ 55.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 75n 0
+ 75.05n {vdd} 80n {vdd} 80.05n 0) td={tdata}
vd4 dsrc4 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0
+ 20.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 55n {vdd}
+ 55.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0) td={tdata}
vd5 dsrc5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 20n 0
+ 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 45n {vdd}
+ 45.05n 0 50n 0 50.05n {vdd} 65n {vdd} 65.05n 0 75n 0
+ 75.05n {vdd}) td={tdata}
vd6 dsrc6 0 pwl(0 0 0.05n {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd}
+ 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0
+ 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd}
+ 80n {vdd} 80.05n 0) td={tdata}
vd7 dsrc7 0 pwl(0 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 60n 0
+ 60.05n {vdd} 70n {vdd} 70.05n 0) td={tdata}

* feed data through 100 ohm
rd0 dsrc0 d0 100
rd1 dsrc1 d1 100
rd2 dsrc2 d2 100
rd3 dsrc3 d3 100
rd4 dsrc4 d4 100
rd5 dsrc5 d5 100
rd6 dsrc6 d6 100
rd7 dsrc7 d7 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph90 ph270 rstb q0 q1 q2 q3 ck200 vdd 0 ser8to4

* load q with mux4to1 inputs and ck200 with the logic clock pin
xloadq0 q0 0 cparasitic c=4f
xloadq1 q1 0 cparasitic c=4f
xloadq2 q2 0 cparasitic c=4f
xloadq3 q3 0 cparasitic c=4f
xloadck ck200 0 cparasitic c=10f

.control
* simulate on a 2 ps grid
save vdd ph0 ph90 ph270 rstb ck200 d6 q0 q1 q2 q3 vsup#branch
tran 2p 102n 0 5p
linearize

* list bits sent, d0 first
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0

* set levels
let vmid = v(vdd)[0]/2
let ui = 625e-12
let tper = 4*ui
let halfwords = 17
let t = time
let n = length(t)
let dt = t[1] - t[0]
let ph180 = v(vdd) - v(ph0)
let missing = 0

* find first rising edge of each pin
compose edges values 0 0 0 0 0
let j = 0
foreach pin ph0 ph90 ph180 ph270 rstb
  let wave = {$pin}
  let k = 0
  let found = 0
  while k lt n - 1
    if wave[k] lt vmid
      if wave[k+1] ge vmid
        let found = 1
        break
      end
    end
    let k = k + 1
  end
  if found lt 1
    echo "error: no rising edge on $pin"
    let missing = missing + 1
  end
  let edges[j] = t[k] + dt*(vmid - wave[k])/(wave[k+1] - wave[k])
  let j = j + 1
end
let t0 = edges[0]
compose offsets values 0 0 0 0 0
let offsets[1] = edges[1] - t0
let offsets[2] = edges[2] - t0
let offsets[3] = edges[3] - t0
let offsets[4] = tper

* expect ck200 on the third ph0 edge after release
let trel = edges[4]
let tfirst = t0 + (ceil((trel - t0)/tper) + 2)*tper
let tstart = tfirst + 2*tper

* time ck200 rising edges and first fall
let wave = ck200
let k = 0
let rises = 0
let ckfirst = 0
let cklast = 0
let ckfall = 0
while k lt n - 1
  if wave[k] lt vmid
    if wave[k+1] ge vmid
      let tx = t[k] + dt*(vmid - wave[k])/(wave[k+1] - wave[k])
      if rises lt 1
        let ckfirst = tx
      end
      let cklast = tx
      let rises = rises + 1
    end
  else
    if wave[k+1] lt vmid
      if rises gt 0
        if ckfall le 0
          let ckfall = t[k] + dt*(wave[k] - vmid)/(wave[k] - wave[k+1])
        end
      end
    end
  end
  let k = k + 1
end
if rises lt 2
  echo "error: ck200 does not toggle"
  let missing = missing + 1
end

* time first data change after ck200
* d6 is the only line that changes in the first half-word.
let wave = d6
let k = floor((ckfirst - t[0])/dt)
let found = 0
while k lt n - 1
  if wave[k] lt vmid
    if wave[k+1] ge vmid
      let found = 1
      break
    end
  end
  let k = k + 1
end
if found lt 1
  echo "error: d6 never rises after ck200"
  let missing = missing + 1
end
let tlaunch = t[k] + dt*(vmid - wave[k])/(wave[k+1] - wave[k])

* check each q against its mux window
let ser_errors = 0
let i = 0
let kstart = floor((tstart - tper - t[0])/dt)
foreach pin q0 q1 q2 q3
  let wave = {$pin}
  let offset = offsets[i]
  let width = offsets[i+1] - offsets[i]
  let setup = tper
  let hold = tper
  let crossings = 0
  let m = 0
  let tcentre = tstart + offset + width/2
  let k = kstart
  while k lt n - 1
    let a = wave[k] - vmid
    let b = wave[k+1] - vmid
    let c = (a ge 0) - (b ge 0)
    if abs(c) gt 0.5
      let tx = t[k] + dt*a/(a - b)
      let x = tx - t0 - offset
      let u = x - tper*floor(x/tper)
      let late = tper - u
      let early = u - width
      if u lt width/2
        let late = -u
        let early = u + tper - width
      end
      if late lt setup
        let setup = late
      end
      if early lt hold
        let hold = early
      end
      let crossings = crossings + 1
    end
    if m lt 2*halfwords
      if t[k+1] ge tcentre
        let level = wave[k] + (wave[k+1] - wave[k])*(tcentre - t[k])/dt
        let bit = level gt vmid
        if abs(bit - sent[4*m + i]) gt 0.5
          let ser_errors = ser_errors + 1
        end
        let m = m + 1
        let tcentre = tstart + m*tper + offset + width/2
      end
    end
    let k = k + 1
  end
  if m lt 2*halfwords
    echo "error: run ends before the last window of $pin"
    let missing = missing + 1
  end
  if crossings lt 1
    echo "error: $pin never changes"
    let missing = missing + 1
  end
  let setup_ui = setup/ui
  let hold_ui = hold/ui
  echo {$pin}_setup_ui = $&setup_ui
  echo {$pin}_hold_ui = $&hold_ui
  let i = i + 1
end

* average supply current over 16 ck200 periods
let k1 = floor((tstart - t[0])/dt)
let k2 = floor((tstart + 32*tper - t[0])/dt)
let isupply = -vsup#branch
let idd_ua = mean(isupply[k1,k2])*1e6

* report
let bits_checked = 8*halfwords
let ck200_mhz = (rises - 1)/(cklast - ckfirst)/1e6
let ck200_first_ns = ckfirst*1e9
let ck200_delay_ps = (ckfirst - tfirst)*1e12
let d_launch_ns = (tlaunch - ckfirst)*1e9
let ck200_duty = (ckfall - ckfirst)/(2*tper)
let capture_setup_ns = (ckfall - tlaunch)*1e9
let capture_hold_ns = (tlaunch + 2*tper - ckfall)*1e9
echo "ser_errors = $&ser_errors"
echo "bits_checked = $&bits_checked"
echo "ck200_mhz = $&ck200_mhz"
echo "ck200_first_ns = $&ck200_first_ns"
echo "ck200_delay_ps = $&ck200_delay_ps"
echo "d_launch_ns = $&d_launch_ns"
echo "ck200_duty = $&ck200_duty"
echo "capture_setup_ns = $&capture_setup_ns"
echo "capture_hold_ns = $&capture_hold_ns"
echo "idd_ua = $&idd_ua"
if missing gt 0
  echo "error: $&missing checks could not run"
end
.endc
.end
