Sampler offset before and after trim
.include circuits/pad_esd.sp
.include circuits/rx_term.sp
.include circuits/vref_div.sp
.include circuits/cal_mux.sp
.include circuits/sampler.sp
.include circuits/des4to8.sp

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Far end of the channel through 50 ohm, into the pad, its ESD and the termination
vfar far_end 0 pwl(0 0.46 1n 0.46)
rfar far_end pad 50
xpad pad vdd vss pad_esd
xterm pad vss rx_term

* Reference and input mux
xvref vref vdd vss vref_div
xmux pad vref cal din vdd vss cal_mux

* Cal select and trim lines from the logic, rewritten between decisions
vcal cal 0 pwl(0 0 1n 0)
vt0 t0 0 pwl(0 0 1n 0)
vt1 t1 0 pwl(0 0 1n 0)
vt2 t2 0 pwl(0 0 1n 0)
vt3 t3 0 pwl(0 0 1n 0)
vt4 t4 0 pwl(0 {vdd} 1n {vdd})

* Clock from clk_buf through 100 ohm, rising at 0.2 ns and every 2.5 ns after
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
rclk clk_source clk 100

xsampler din vref clk t0 t1 t2 t3 t4 q vdd vss sampler

* Load q with the des4to8 input latch of sampler 0 and its clock buffers
xck0_n clk ck0_n vdd vss des4to8_inv wn=0.5u wp=1u
xck0_p ck0_n ck0_p vdd vss des4to8_inv wn=0.6u wp=1.2u
xs0_high q ck0_p ck0_n s0_high vdd vss des4to8_latch wn=0.3u wp=0.5u

.control
* Read the supply, the reference and the pad divider
op
let supply_op = v(vdd)
let vref_op = v(vref)
let ratio_op = v(pad)/v(far_end)
set supply_text = "$&supply_op"
set vref_text = "$&vref_op"
set ratio_text = "$&ratio_op"

* Run one transient and stop it in every reset half
* Each stop reads the decision taken at the last rising clock edge from q, which the NOR latch holds
* through the reset half, then rewrites the inputs for the next edge and resumes. The sampler runs at
* the lane's 400 MHz throughout, so vref_div's kickback ripple and the history of each decision are the
* lane's own.
stop when time > 1.55e-9
tran 1p 400n 0 20p
let supply = $supply_text
let vref_dc = $vref_text
let pad_ratio = $ratio_text
let half = supply/2
let first_stop = 1.55e-9
let period = 2.5e-9
echo "supply $&supply V, vref $&vref_dc V"

* Search settings
* ngspice's devices are silent in transient, so every decision at one input is the same, and the
* logic's 64 decisions a step repeat one short pattern. A search step therefore takes one decision. A
* calibration step lets one decision settle the new code and counts the next two, which still shows a
* sampler that alternates and so ties its majority.
let settle_cycles = 2
let search_width = vector(2)
let search_width[0] = 0.128
let search_width[1] = 0.064
let search_steps = vector(2)
let search_steps[0] = 9
let search_steps[1] = 8
let preset = 0.2
let settle_per_step = 1
let decisions_per_step = 2
let cycle_limit = 120

* Start in mission at mid-scale
* lines holds t0..t4 and cal. A phase of 0 settles, 1 searches, 2 calibrates and 3 ends the run. A
* decision's role is 1 in a search and 2 in a calibration step, and 0 for a settling or preset decision.
let lines = vector(6)*0
let lines[4] = 1
let lines_was = lines
let pad_level = vref_dc
let pad_was = pad_level
let phase = 0
let pass = 0
let settle_left = settle_cycles
let role = 0
let tested = 0
let low = vector(2)
let high = vector(2)
let taken = vector(2)
let threshold = vector(4)
let in_range = 1
let sign = 1
let magnitude = 0
let side = 0
let step = 0
let settled = 0
let counted = 0
let ones = 0
let range_limit = 0
let cycle = 0
let decision = v(q)[length(time) - 1] gt half

while phase lt 3
  * Book the decision under the role of its inputs
  if role = 1
    if decision
      let high[tested] = pad_level
    else
      let low[tested] = pad_level
    end
    let taken[tested] = taken[tested] + 1
  end
  if role = 2
    if settled lt settle_per_step
      let settled = settled + 1
    else
      let ones = ones + decision
      let counted = counted + 1
    end
  end
  let role = 0

  * Settle before a search
  if phase = 0
    if settle_left gt 0
      let pad_level = vref_dc
      let settle_left = settle_left - 1
    else
      let phase = 1
      let low[0] = vref_dc - search_width[pass]
      let low[1] = low[0]
      let high[0] = vref_dc + search_width[pass]
      let high[1] = high[0]
      let taken = vector(2)*0
      echo "pass $&pass: input search from cycle $&cycle"
    end
  end

  * Search the threshold after a 0 and after a 1 at once
  * The next decision follows the one just taken, so it serves the search of that history. A preset
  * far from the threshold gives the other history when one search is done.
  if phase = 1
    if taken[decision] lt search_steps[pass]
      let tested = decision
      let pad_level = (low[decision] + high[decision])/2
      let role = 1
    else
      if taken[1 - decision] lt search_steps[pass]
        let pad_level = vref_dc + preset*(1 - 2*decision)
      else
        let resolution = 2*search_width[pass]/2^search_steps[pass]
        let index = 0
        while index lt 2
          let found = (low[index] + high[index])/2 - vref_dc
          if abs(found) gt search_width[pass] - resolution
            let in_range = 0
          end
          let threshold[2*pass + index] = found
          let index = index + 1
        end
        let shown = 1000*threshold[2*pass]
        let shown_one = 1000*threshold[2*pass + 1]
        echo "pass $&pass: threshold $&shown mV after a 0, $&shown_one mV after a 1"
        if pass = 0
          let phase = 2
          let step = 0
          let settled = 0
          let counted = 0
          let ones = 0
          let sign = 1
          let magnitude = 0
          let lines[5] = 1
          let pad_level = vref_dc
          echo "calibration from cycle $&cycle"
        else
          let phase = 3
        end
      end
    end
  end

  * Calibrate by successive approximation with din on vref
  if phase = 2
    if counted ge decisions_per_step
      let majority = ones gt decisions_per_step/2
      if step = 0
        let side = majority
        let sign = side
      else
        let bit = 2^(4 - step)
        if majority ne side
          let magnitude = magnitude - bit
        else
          if step = 4
            let range_limit = magnitude eq 15
          end
        end
      end
      echo "calibration step $&step: $&ones of $&counted decisions 1, sign $&sign, magnitude $&magnitude"
      let step = step + 1
      let settled = 0
      let counted = 0
      let ones = 0
      if step lt 5
        let magnitude = magnitude + 2^(4 - step)
      else
        let lines[5] = 0
        let phase = 0
        let pass = 1
        let settle_left = settle_cycles
      end
    end
    if phase = 2
      let role = 2
    end
  end

  * Drive the inputs for the next rising edge and run to the next stop
  if cycle ge cycle_limit
    echo "error: no result after $&cycle decisions"
    let phase = 4
  end
  if phase lt 3
    let lines[4] = sign
    let lines[3] = floor(magnitude/8)
    let lines[2] = floor(magnitude/4) - 2*floor(magnitude/8)
    let lines[1] = floor(magnitude/2) - 2*floor(magnitude/4)
    let lines[0] = magnitude - 2*floor(magnitude/2)
    let edge_start = time[length(time) - 1] + 10e-12
    let edge_end = edge_start + 60e-12
    let far_was = pad_was/pad_ratio
    let far_now = pad_level/pad_ratio
    alter @vfar[pwl] = [ 0 $&far_was $&edge_start $&far_was $&edge_end $&far_now ]
    let level_was = supply*lines_was
    let level_now = supply*lines
    let was = level_was[0]
    let now = level_now[0]
    alter @vt0[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let was = level_was[1]
    let now = level_now[1]
    alter @vt1[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let was = level_was[2]
    let now = level_now[2]
    alter @vt2[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let was = level_was[3]
    let now = level_now[3]
    alter @vt3[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let was = level_was[4]
    let now = level_now[4]
    alter @vt4[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let was = level_was[5]
    let now = level_now[5]
    alter @vcal[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    let lines_was = lines
    let pad_was = pad_level
    let cycle = cycle + 1
    let next_stop = first_stop + cycle*period
    set stop_text = "$&next_stop"
    delete all
    stop when time > $stop_text
    resume
    let decision = v(q)[length(time) - 1] gt half
  end
end

* Report the offsets, the code and the flag
* An offset is the mean of the thresholds after a 0 and after a 1, taken at the pad against vref's
* operating point.
let trim_sign = sign
let trim_magnitude = magnitude
let trim_code = (2*sign - 1)*magnitude
let at_range_limit = range_limit
let decisions = cycle
let untrimmed_hysteresis_mv = 1000*(threshold[1] - threshold[0])
let trimmed_hysteresis_mv = 1000*(threshold[3] - threshold[2])
let untrimmed = 500*(threshold[0] + threshold[1])
let trimmed = 500*(threshold[2] + threshold[3])
let trimmed_magnitude = abs(trimmed)
echo "decisions = $&decisions"
echo "trim_sign = $&trim_sign"
echo "trim_magnitude = $&trim_magnitude"
echo "trim_code = $&trim_code"
echo "at_range_limit = $&at_range_limit"
echo "untrimmed_hysteresis_mv = $&untrimmed_hysteresis_mv"
echo "trimmed_hysteresis_mv = $&trimmed_hysteresis_mv"
if phase = 3
  if in_range
    echo "trimmed_signed_offset_mv = $&trimmed"
    echo "untrimmed_offset_mv = $&untrimmed"
    echo "trimmed_offset_mv = $&trimmed_magnitude"
  else
    echo "error: an offset search reached the end of its range"
  end
end
.endc
.end
