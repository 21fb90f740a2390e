Sampler bench
.include circuits/sampler.sp

.param vref_level=0.22
.param trim_sweep=0

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Clock from clk_buf, first rising edge at 0.5 ns
vclk clk_source 0 dc 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clk_source clk 100

* Reference through 1 kohm, the 1 pF stands in for the vref_div cap_cmim
vref vref_source 0 {vref_level}
rref vref_source vref 1k
cref vref 0 1p

* Data as a DC level plus a pattern, 50 ohm source
vlevel din_level 0 dc {vref_level} ac 1
vpattern din_source din_level pwl(0 0 1n 0)
rdin din_source din 50

* Trim code, set in the control section
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

xsampler din vref clk t0 t1 t2 t3 t4 q vdd vss sampler

* des4to8 input, about 3 fF
xload q vss cparasitic c=3f

* Pass trim_sweep to the control section, 1 sweeps all 31 codes
vsweep sweep_flag 0 {trim_sweep}
rsweep sweep_flag 0 1meg

.control
* Read the corner's supply and the reference
op
let supply_op = v(vdd)
let vref_op = v(vref)
let sweep_op = v(sweep_flag)
set supply_text = "$&supply_op"
set vref_text = "$&vref_op"
set sweep_text = "$&sweep_op"
setplot const
destroy all
let supply = $supply_text
let vref_dc = $vref_text
let full_sweep = $sweep_text
let half = supply/2
set half_text = "$&half"
let clk_delay = 0.5e-9
let period = 2.5e-9
let read_time = clk_delay + period + 1.2e-9
echo "supply $&supply V, vref $&vref_dc V"

* Measure the din input capacitance in reset and while evaluating
ac lin 1 1g 1g
let cin = -1e15*imag(i(vlevel))/(2*pi*1e9)
set cin_text = "$&cin"
setplot const
let din_cap_reset_ff = $cin_text
alter vclk dc = $&supply
ac lin 1 1g 1g
let cin = -1e15*imag(i(vlevel))/(2*pi*1e9)
set cin_text = "$&cin"
setplot const
let din_cap_eval_ff = $cin_text
alter vclk dc = 0
destroy all
echo "din_cap_reset_ff = $&din_cap_reset_ff"
echo "din_cap_eval_ff = $&din_cap_eval_ff"

* Find the threshold for trim codes 0, +1, +15 and -15 after a 1 and after a 0
* Each run makes one decision at 0.5 ns that sets the history, then the decision under test at 3 ns.
compose code_sign values 1 1 1 0
compose code_b0 values 0 1 1 1
compose code_b1 values 0 0 1 1
compose code_b2 values 0 0 1 1
compose code_b3 values 0 0 1 1
let history = vector(2)*0
let history[0] = 0.1
let history[1] = -0.1
let threshold = vector(8)*0
let code = 0
while code lt 4
  let bit = supply*code_b0[code]
  alter vt0 dc = $&bit
  let bit = supply*code_b1[code]
  alter vt1 dc = $&bit
  let bit = supply*code_b2[code]
  alter vt2 dc = $&bit
  let bit = supply*code_b3[code]
  alter vt3 dc = $&bit
  let bit = supply*code_sign[code]
  alter vt4 dc = $&bit
  let past = 0
  while past lt 2
    let previous = history[past]
    alter @vpattern[pwl] = [ 0 $&previous 1.9n $&previous 1.95n 0 ]
    let low = vref_dc - 0.12
    let high = vref_dc + 0.12
    let step = 0
    while step lt 12
      let middle = (low + high)/2
      alter vlevel dc = $&middle
      tran 1p $&read_time 0 5p
      let q_end = v(q)[length(v(q)) - 1]
      set decision = "$&q_end"
      setplot const
      destroy all
      if $decision gt $&half
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let threshold[2*code + past] = (low + high)/2 - vref_dc
    let past = past + 1
  end
  let after_one = 1000*threshold[2*code]
  let after_zero = 1000*threshold[2*code + 1]
  echo "trim case $&code: threshold $&after_one mV after a 1, $&after_zero mV after a 0"
  let code = code + 1
end
let centre = vector(4)*0
let index = 0
while index lt 4
  let centre[index] = (threshold[2*index] + threshold[2*index + 1])/2
  let index = index + 1
end
let offset_code0_mv = 1000*centre[0]
let hysteresis_mv = 1000*abs(threshold[0] - threshold[1])
let step_one = centre[1] - centre[0]
let range_up = centre[2] - centre[0]
let range_down = centre[0] - centre[3]
let trim_lsb_mv = 1000*max(max(step_one, range_up/15), range_down/15)
let trim_range_mv = 1000*min(range_up, range_down)
let trim_step1_mv = 1000*step_one
let trim_up_mv = 1000*range_up
let trim_down_mv = 1000*range_down
echo "offset_code0_mv = $&offset_code0_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trim_step1_mv = $&trim_step1_mv"
echo "trim_up_mv = $&trim_up_mv"
echo "trim_down_mv = $&trim_down_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_mv = $&trim_range_mv"

* Return to trim code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&supply

* Alternate decisions over eight periods, 10 mV and then 100 mV from the threshold
* The pattern flips 0.6 ns after each falling edge, well inside the reset half.
let level = vref_dc + centre[0]
alter vlevel dc = $&level
let stop_time = clk_delay + 8*period + 0.2e-9
let first = clk_delay + period
let last = clk_delay + 8*period
set first_text = "$&first"
set last_text = "$&last"
let swings = vector(2)*0
let swings[0] = 10e-3
let swings[1] = 100e-3
let run = 0
while run lt 2
  let swing = swings[run]
  let minus = -swing
  alter @vpattern[pwl] = [ 0 $&swing 2.4n $&swing 2.45n $&minus 4.9n $&minus 4.95n $&swing 7.4n $&swing 7.45n $&minus 9.9n $&minus 9.95n $&swing 12.4n $&swing 12.45n $&minus 14.9n $&minus 14.95n $&swing 17.4n $&swing 17.45n $&minus ]
  tran 1p $&stop_time 0 2p

  * Time each decision from the clk crossing at the pin and check q over the reset half after it
  let worst_rise = 0
  let worst_fall = 0
  let worst_glitch = 0
  let held = 1
  let k = 1
  while k lt 8
    let edge_start = clk_delay + k*period
    let fall_start = edge_start + 1.2e-9
    set edge_text = "$&edge_start"
    set fall_text = "$&fall_start"
    meas tran clk_rise trig at=0 targ v(clk) val=$half_text rise=1 td=$edge_text
    meas tran clk_fall trig at=0 targ v(clk) val=$half_text fall=1 td=$fall_text
    let reset_end = clk_rise + period
    set rise_text = "$&clk_rise"
    set clk_fall_text = "$&clk_fall"
    set reset_end_text = "$&reset_end"
    let expected = (k - 2*floor(k/2)) lt 0.5
    if expected
      meas tran q_cross trig at=0 targ v(q) val=$half_text rise=1 td=$rise_text
    else
      meas tran q_cross trig at=0 targ v(q) val=$half_text fall=1 td=$rise_text
    end
    meas tran q_high max v(q) from=$clk_fall_text to=$reset_end_text
    meas tran q_low min v(q) from=$clk_fall_text to=$reset_end_text
    let delay = q_cross - clk_rise
    if expected
      let worst_rise = max(worst_rise, delay)
      let glitch = supply - q_low
    else
      let worst_fall = max(worst_fall, delay)
      let glitch = q_high
    end
    let worst_glitch = max(worst_glitch, glitch)
    if glitch gt 0.1*supply
      let held = 0
    end
    let k = k + 1
  end

  * Count the q crossings between the first and the last edge, one for each flip
  let above = v(q) gt half
  let last_index = length(above) - 1
  let before_last = last_index - 1
  let later = time[1,last_index]
  let inside = (later gt first)*(later lt last)
  let flips = abs(above[1,last_index] - above[0,before_last])*inside
  let crossings = mean(flips)*last_index
  if abs(crossings - 7) gt 0.5
    let held = 0
  end

  * Measure supply current, clk charge and vref ripple in the 10 mV run
  meas tran supply_current avg i(vdd) from=$first_text to=$last_text
  meas tran vref_high max v(vref) from=$first_text to=$last_text
  meas tran vref_low min v(vref) from=$first_text to=$last_text
  let charge_start = clk_delay + 2*period
  let charge_stop = charge_start + 0.6e-9
  set charge_start_text = "$&charge_start"
  set charge_stop_text = "$&charge_stop"
  meas tran clk_charge integ i(vclk) from=$charge_start_text to=$charge_stop_text
  let current = -1e6*supply_current
  let clk_cap = -1e15*clk_charge/supply
  let vref_kick = 1000*(vref_high - vref_low)
  let glitch_mv = 1000*worst_glitch
  let delay_ps = 1e12*max(worst_rise, worst_fall)
  let rise_ps = 1e12*worst_rise
  let fall_ps = 1e12*worst_fall
  set results = ( "$&held" "$&glitch_mv" "$&delay_ps" "$&rise_ps" "$&fall_ps" "$&crossings" "$&current" "$&clk_cap" "$&vref_kick" )
  setplot const
  destroy all
  if run = 0
    let q_hold_ok = $results[1]
    let q_glitch_mv = $results[2]
    let clk_to_q_ps = $results[3]
    let clk_to_q_rise_ps = $results[4]
    let clk_to_q_fall_ps = $results[5]
    let q_crossings = $results[6]
    let supply_current_ua = $results[7]
    let clk_cap_ff = $results[8]
    let vref_kick_mv = $results[9]
  else
    let q_hold_ok = q_hold_ok*$results[1]
    let q_glitch_mv = max(q_glitch_mv, $results[2])
    let clk_to_q_100mv_ps = $results[3]
  end
  let run = run + 1
end
echo "q_crossings = $&q_crossings"
echo "q_hold_ok = $&q_hold_ok"
echo "q_glitch_mv = $&q_glitch_mv"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_100mv_ps = $&clk_to_q_100mv_ps"
echo "supply_current_ua = $&supply_current_ua"
echo "clk_cap_ff = $&clk_cap_ff"
echo "vref_kick_mv = $&vref_kick_mv"

* Move a 20 mV din step across the clk edge at 3 ns and find where the decision flips
* A step from thr - (1 - p) x 20 mV to thr + p x 20 mV flips where a fraction p of the sensitivity lies before it.
alter @vpattern[pwl] = [ 0 0 1n 0 ]
tran 1p $&read_time 0 2p
meas tran edge_time trig at=0 targ v(clk) val=$half_text rise=2
set edge_text = "$&edge_time"
setplot const
destroy all
let clk_edge = $edge_text
let step_size = 20e-3
let fractions = vector(3)*0
let fractions[0] = 0.1
let fractions[1] = 0.5
let fractions[2] = 0.9
let crossing = vector(3)*0
let index = 0
while index lt 3
  let base = vref_dc + threshold[1] - (1 - fractions[index])*step_size
  alter vlevel dc = $&base
  let early = clk_edge - 200e-12
  let late = clk_edge + 200e-12
  let step = 0
  while step lt 10
    let middle = (early + late)/2
    let ramp_end = middle + 5e-12
    alter @vpattern[pwl] = [ 0 0 $&middle 0 $&ramp_end $&step_size ]
    tran 1p $&read_time 0 5p
    let q_end = v(q)[length(v(q)) - 1]
    set decision = "$&q_end"
    setplot const
    destroy all
    if $decision gt $&half
      let early = middle
    else
      let late = middle
    end
    let step = step + 1
  end
  let crossing[index] = (early + late)/2 + 2.5e-12
  let index = index + 1
end
let aperture_ps = 1e12*(crossing[2] - crossing[0])
let clk_to_aperture_ps = 1e12*(crossing[1] - clk_edge)
echo "aperture_ps = $&aperture_ps"
echo "clk_to_aperture_ps = $&clk_to_aperture_ps"

* Sweep every trim code from -15 to +15 after a 1 when asked
if full_sweep gt 0.5
  alter @vpattern[pwl] = [ 0 0.1 1.9n 0.1 1.95n 0 ]
  let sweep = vector(31)*0
  let code = -15
  while code lt 16
    let magnitude = abs(code)
    let bit = supply*(magnitude - 2*floor(magnitude/2))
    alter vt0 dc = $&bit
    let bit = supply*(floor(magnitude/2) - 2*floor(magnitude/4))
    alter vt1 dc = $&bit
    let bit = supply*(floor(magnitude/4) - 2*floor(magnitude/8))
    alter vt2 dc = $&bit
    let bit = supply*floor(magnitude/8)
    alter vt3 dc = $&bit
    let bit = supply*(code ge 0)
    alter vt4 dc = $&bit
    let low = vref_dc - 0.12
    let high = vref_dc + 0.12
    let step = 0
    while step lt 12
      let middle = (low + high)/2
      alter vlevel dc = $&middle
      tran 1p $&read_time 0 5p
      let q_end = v(q)[length(v(q)) - 1]
      set decision = "$&q_end"
      setplot const
      destroy all
      if $decision gt $&half
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let sweep[code + 15] = (low + high)/2 - vref_dc
    let shown = 1000*sweep[code + 15]
    echo "trim code $&code: threshold $&shown mV"
    let code = code + 1
  end
  let steps = sweep[1,30] - sweep[0,29]
  let trim_monotonic = vecmin(steps) gt 0
  let trim_step_min_mv = 1000*vecmin(steps)
  let trim_step_max_mv = 1000*vecmax(steps)
  echo "trim_monotonic = $&trim_monotonic"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
end
.endc
.end
