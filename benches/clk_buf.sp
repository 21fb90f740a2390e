clk_buf tap select, delays and rot changes
.include circuits/clk_buf.sp

* set the timing
.param period=2.5n ui={period/4} tedge=100p tstart=0.2n
.param toggles=32 tfirst=10n interval={4*period+period/toggles}
.param tstop={tfirst+toggles*interval-0.05n}

* supply the block
vsup vdd 0 {vdd}

* drive the taps through 200 ohm, p4 to p7 as the complements of p0 to p3
vtap0 src0 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
vtap1 src1 0 pulse(0 {vdd} {tstart+ui/2} {tedge} {tedge} {period/2-tedge} {period})
vtap2 src2 0 pulse(0 {vdd} {tstart+ui} {tedge} {tedge} {period/2-tedge} {period})
vtap3 src3 0 pulse(0 {vdd} {tstart+1.5*ui} {tedge} {tedge} {period/2-tedge} {period})
vtap4 src4 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
vtap5 src5 0 pulse({vdd} 0 {tstart+ui/2} {tedge} {tedge} {period/2-tedge} {period})
vtap6 src6 0 pulse({vdd} 0 {tstart+ui} {tedge} {tedge} {period/2-tedge} {period})
vtap7 src7 0 pulse({vdd} 0 {tstart+1.5*ui} {tedge} {tedge} {period/2-tedge} {period})
rtap0 src0 p0 200
rtap1 src1 p1 200
rtap2 src2 p2 200
rtap3 src3 p3 200
rtap4 src4 p4 200
rtap5 src5 p5 200
rtap6 src6 p6 200
rtap7 src7 p7 200

* Toggle rot every 4 periods and 1/toggles of a period, so the rising and the falling changes each
* land at toggles/2 instants spread over one period.
vrot srcrot 0 pulse(0 {vdd} {tfirst} 60p 60p {interval-60p} {2*interval})
rrot srcrot rot 100

* place the block
xdut p0 p1 p2 p3 p4 p5 p6 p7 rot ck0 ck90 ck180 ck270 vdd 0 clk_buf

* load each output with a sampler clock input (about 6 fF of gate)
xs0n 0 ck0 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xs0p vdd ck0 vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xs1n 0 ck90 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xs1p vdd ck90 vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xs2n 0 ck180 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xs2p vdd ck180 vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xs3n 0 ck270 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xs3p vdd ck270 vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* add the des4to8 clock input on ck0 (about 4 fF of gate)
xdn 0 ck0 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdp vdd ck0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* hand the timing to the control section
.csparam vsupply={vdd}
.csparam period={period}
.csparam ui={ui}
.csparam tfirst={tfirst}
.csparam interval={interval}
.csparam toggles={toggles}
.csparam tstop={tstop}

* keep the probed nodes only
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(ck0) v(ck90) v(ck180) v(ck270) v(rot)
.save v(xdut.rsel0) v(xdut.rsel1) v(xdut.rsel2) v(xdut.rsel3)
.save i(vsup) i(vtap0) i(vtap1) i(vtap2) i(vtap3) i(vtap4) i(vtap5) i(vtap6) i(vtap7)
.tran 1p {tstop} 0 5p

* Quit at the end of the control section, because ngspice in batch mode would run the .tran line again.
.control
run
echo "simulated $&tstop s with $&toggles rot changes"
linearize p0 p1 p2 p3 p4 p5 p6 p7 ck0 ck90 ck180 ck270 xdut.rsel0 xdut.rsel1 xdut.rsel2 xdut.rsel3 vsup#branch vtap0#branch vtap1#branch vtap2#branch vtap3#branch vtap4#branch vtap5#branch vtap6#branch vtap7#branch
let n = length(time)
let half = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply
let order = n - vector(n-1)
let tcount = tfirst - period

* Every change back to rot 0 leaves one low phase of 1.5 UI plus the rise delay less the fall
* delay, so narrowest_pulse_ui shows how close that pulse comes to the limit.
let shortest = 1.5*ui

* list the 50% crossings and count short pulses on the outputs
echo "listing crossings"
let short = 0
let narrowest = period
let position = 0
foreach sig p0 p1 p2 p3 p4 p5 p6 p7 ck0 ck90 ck180 ck270
  let x = v($sig)
  let above = x gt half
  let change = above[1,n-1] - above[0,n-2]
  let pending = (change ne 0)*order
  let rising = vector(400)*0 + 1
  let falling = vector(400)*0 + 1
  let rises = 0
  let falls = 0
  let last = 0
  while vecmax(pending) > 0
    let top = vecmax(pending)
    let i = n - top
    let t = time[i] + (half - x[i])/(x[i+1] - x[i])*(time[i+1] - time[i])
    if change[i] > 0
      let rising[rises] = t
      let rises = rises + 1
    else
      let falling[falls] = t
      let falls = falls + 1
    end
    if last >= tcount and position >= 8
      let width = t - last
      if width < narrowest
        let narrowest = width
      end
      if width < shortest
        let short = short + 1
        echo "short pulse on $sig at $&t s, $&width s wide"
      end
    end
    let last = t
    let pending = pending*(pending lt top)
  end
  if rises + falls < 2*tstop/period - 4
    echo "Error: $sig has only $&rises rising and $&falls falling crossings"
  end
  let up_$sig = rising
  let down_$sig = falling
  let position = position + 1
end

* Count returns to the level a crossing came from, which catch runt pulses that never reach 50%.
echo "looking for runt pulses"
let runts = 0
foreach sig ck0 ck90 ck180 ck270
  let x = v($sig)
  let level = (x gt low) + (x gt high)
  let change = level[1,n-1] - level[0,n-2]
  let pending = (change ne 0)*order
  let before = -1
  while vecmax(pending) > 0
    let top = vecmax(pending)
    let i = n - top
    let after = level[i+1]
    if time[i] >= tcount
      if level[i] eq 1
        if after eq before
          let runts = runts + 1
          let when = time[i]
          echo "runt on $sig at $&when s"
        end
      end
    end
    let before = level[i]
    let pending = pending*(pending lt top)
  end
end

* measure the select path delays before and after the first rot change
echo "measuring delays"
let delay = vector(8)
let k = 0
foreach sig ck0 ck90 ck180 ck270
  let tap = 2*k
  let from = tfirst - period - 0.6n
  let tap_rise = vecmin(up_p$&tap + (up_p$&tap le from))
  let out_rise = vecmin(up_$sig + (up_$sig le tap_rise))
  let delay[2*k] = out_rise - tap_rise
  let tap = 2*k + 1
  let from = tfirst + interval - period - 0.6n
  let tap_rise = vecmin(up_p$&tap + (up_p$&tap le from))
  let out_rise = vecmin(up_$sig + (up_$sig le tap_rise))
  let delay[2*k+1] = out_rise - tap_rise
  let k = k + 1
end
if vecmax(delay) > period
  echo "Error: an output has no rising edge after its tap"
end
if vecmin(delay) <= 0
  echo "Error: an output has no rising edge after its tap"
end

* check that every output follows the tap rot asks for after each change, within 0.1 UI of its
* rot 0 delay
echo "checking the tap after each rot change"
let wrong = 0
let j = 0
while j < toggles
  let rot_level = 1 - (j % 2)
  let from = tfirst + (j + 1)*interval - period - 0.6n
  let k = 0
  foreach sig ck0 ck90 ck180 ck270
    let tap = 2*k + rot_level
    let tap_rise = vecmin(up_p$&tap + (up_p$&tap le from))
    let out_rise = vecmin(up_$sig + (up_$sig le tap_rise))
    let miss = abs(out_rise - tap_rise - delay[2*k])
    if miss > 0.1*ui
      let wrong = wrong + 1
      echo "$sig not on tap p$&tap after rot change $&j"
    end
    let k = k + 1
  end
  let j = j + 1
end

* Time each select change against the window at the pins in which both candidate taps are low. A
* change while either tap is high gives a negative margin.
echo "timing the select changes"
let margin = period
let k = 0
while k < 4
  let even = 2*k
  let odd = 2*k + 1
  let x = v(xdut.rsel$&k)
  let above = x gt half
  let change = above[1,n-1] - above[0,n-2]
  let pending = (change ne 0)*order*(time[0,n-2] ge tfirst)
  let changes = 0
  while vecmax(pending) > 0
    let top = vecmax(pending)
    let i = n - top
    let t = time[i] + (half - x[i])/(x[i+1] - x[i])*(time[i+1] - time[i])
    let even_rose = vecmax(up_p$&even*(up_p$&even lt t))
    let even_fell = vecmax(down_p$&even*(down_p$&even lt t))
    let odd_rose = vecmax(up_p$&odd*(up_p$&odd lt t))
    let odd_fell = vecmax(down_p$&odd*(down_p$&odd lt t))
    let opened = even_fell
    if odd_fell > opened
      let opened = odd_fell
    end
    let closes = vecmin(up_p$&even + (up_p$&even le t))
    let odd_next = vecmin(up_p$&odd + (up_p$&odd le t))
    if odd_next < closes
      let closes = odd_next
    end
    let early = t - opened
    let late = closes - t
    if even_rose > even_fell
      let early = even_rose - t
    end
    if odd_rose > odd_fell
      let early = odd_rose - t
    end
    echo "select $&k changed $&early s after its window opened and $&late s before it closed"
    if early < margin
      let margin = early
    end
    if late < margin
      let margin = late
    end
    let changes = changes + 1
    let pending = pending*(pending lt top)
  end
  if changes ne toggles
    let wrong = wrong + 1
    echo "select $&k changed $&changes times for $&toggles rot changes"
  end
  let k = k + 1
end

* estimate each tap's capacitance from the charge of one rising edge
echo "integrating tap charge"
let charge = vector(8)
let k = 0
while k < 8
  let tap_rise = vecmin(up_p$&k + (up_p$&k le tfirst - period))
  let a = floor((tap_rise - 150p)/1p + 0.5)
  let b = floor((tap_rise + 250p)/1p + 0.5)
  let current = i(vtap$&k)
  let charge[k] = -mean(current[a,b])*(time[b] - time[a])
  let k = k + 1
end

* average the supply current over the rot changes
let a = floor(tfirst/1p + 0.5)
let b = n - 1
let current = i(vsup)
let supply = -mean(current[a,b])

* print the figures
let delay_ps = delay*1e12
let delay_ck0_rot0_ps = delay_ps[0]
let delay_ck0_rot1_ps = delay_ps[1]
let delay_ck90_rot0_ps = delay_ps[2]
let delay_ck90_rot1_ps = delay_ps[3]
let delay_ck180_rot0_ps = delay_ps[4]
let delay_ck180_rot1_ps = delay_ps[5]
let delay_ck270_rot0_ps = delay_ps[6]
let delay_ck270_rot1_ps = delay_ps[7]
let path_mismatch_ui = (vecmax(delay) - vecmin(delay))/ui
let glitch_count = short + runts
let narrowest_pulse_ui = narrowest/ui
let select_margin_ui = margin/ui
let tap_cap = charge/vsupply*1e15
let tap_cap_min_ff = vecmin(tap_cap)
let tap_cap_max_ff = vecmax(tap_cap)
let supply_current_ua = supply*1e6
echo "delay_ck0_rot0_ps = $&delay_ck0_rot0_ps"
echo "delay_ck0_rot1_ps = $&delay_ck0_rot1_ps"
echo "delay_ck90_rot0_ps = $&delay_ck90_rot0_ps"
echo "delay_ck90_rot1_ps = $&delay_ck90_rot1_ps"
echo "delay_ck180_rot0_ps = $&delay_ck180_rot0_ps"
echo "delay_ck180_rot1_ps = $&delay_ck180_rot1_ps"
echo "delay_ck270_rot0_ps = $&delay_ck270_rot0_ps"
echo "delay_ck270_rot1_ps = $&delay_ck270_rot1_ps"
echo "path_mismatch_ui = $&path_mismatch_ui"
echo "glitch_count = $&glitch_count"
echo "narrowest_pulse_ui = $&narrowest_pulse_ui"
echo "select_errors = $&wrong"
echo "select_margin_ui = $&select_margin_ui"
echo "tap_cap_min_ff = $&tap_cap_min_ff"
echo "tap_cap_max_ff = $&tap_cap_max_ff"
echo "supply_current_ua = $&supply_current_ua"
quit
.endc
.end
