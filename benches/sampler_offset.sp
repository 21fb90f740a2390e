Sampler offsets of the four samplers before and after trim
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

* Cal select from the logic
vcal cal 0 pwl(0 0 1n 0)

* Trim lines t0..t4 of each sampler, vtSB for sampler S and bit B, rewritten between decisions
vt00 t0_0 0 pwl(0 0 1n 0)
vt01 t0_1 0 pwl(0 0 1n 0)
vt02 t0_2 0 pwl(0 0 1n 0)
vt03 t0_3 0 pwl(0 0 1n 0)
vt04 t0_4 0 pwl(0 {vdd} 1n {vdd})
vt10 t1_0 0 pwl(0 0 1n 0)
vt11 t1_1 0 pwl(0 0 1n 0)
vt12 t1_2 0 pwl(0 0 1n 0)
vt13 t1_3 0 pwl(0 0 1n 0)
vt14 t1_4 0 pwl(0 {vdd} 1n {vdd})
vt20 t2_0 0 pwl(0 0 1n 0)
vt21 t2_1 0 pwl(0 0 1n 0)
vt22 t2_2 0 pwl(0 0 1n 0)
vt23 t2_3 0 pwl(0 0 1n 0)
vt24 t2_4 0 pwl(0 {vdd} 1n {vdd})
vt30 t3_0 0 pwl(0 0 1n 0)
vt31 t3_1 0 pwl(0 0 1n 0)
vt32 t3_2 0 pwl(0 0 1n 0)
vt33 t3_3 0 pwl(0 0 1n 0)
vt34 t3_4 0 pwl(0 {vdd} 1n {vdd})

* Quarter-period clocks from clk_buf through 100 ohm, ck0 rising at 0.2 ns and every 2.5 ns after
vck0 ck0_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
vck90 ck90_source 0 pulse(0 {vdd} 0.825n 50p 50p 1.2n 2.5n)
vck180 ck180_source 0 pulse(0 {vdd} 1.45n 50p 50p 1.2n 2.5n)
vck270 ck270_source 0 pulse(0 {vdd} 2.075n 50p 50p 1.2n 2.5n)
rck0 ck0_source ck0 100
rck90 ck90_source ck90 100
rck180 ck180_source ck180 100
rck270 ck270_source ck270 100

* Four samplers on one din and one vref
xsampler0 din vref ck0 t0_0 t0_1 t0_2 t0_3 t0_4 q0 vdd vss sampler
xsampler1 din vref ck90 t1_0 t1_1 t1_2 t1_3 t1_4 q1 vdd vss sampler
xsampler2 din vref ck180 t2_0 t2_1 t2_2 t2_3 t2_4 q2 vdd vss sampler
xsampler3 din vref ck270 t3_0 t3_1 t3_2 t3_3 t3_4 q3 vdd vss sampler

* Load the four q with des4to8, released from reset by the logic at 1 ns
vrstb rstb_source 0 pwl(0 0 1n 0 1.06n {vdd})
rrstb rstb_source rstb 100
xdes q0 q1 q2 q3 ck0 rstb d0 d1 d2 d3 d4 d5 d6 d7 ck200 vdd vss des4to8

* Solve with KLU and keep only the nodes that the control section reads
.option klu
.save vdd vref pad far_end q0 q1 q2 q3

.control
* Read the supply, the reference and the pad divider
* Keep this operating point, because the transient's own one starts from its solution, and without it
* seed 4 moved sampler 3's untrimmed offset by 2.75 mV.
op
let supply_op = v(vdd)
let vref_op = v(vref)
let ratio_op = v(pad)/v(far_end)
set supply_text = "$&supply_op"
set vref_text = "$&vref_op"
set ratio_text = "$&ratio_op"

* Run one transient and stop it a quarter period apart
* Stop n serves sampler n mod 4, 0.25 ns before its rising edge. It reads that sampler's last decision
* from q, which the NOR latch holds through the reset half, sets din and the sampler's trim lines for the
* coming edge and resumes. The other three samplers keep deciding on the same din and vref, as in the
* lane, and din moves from 0.385 ns after the previous sampler's edge, as lane data does.
* A 60 ps step ceiling took the fewest Newton iterations of 20 to 80 ps, because the clock edges and din's
* ramps set the step around every decision.
stop when time > 2.45e-9
tran 1p 400n 0 60p
let first_stop = 2.45e-9
let quarter = 0.625e-9
let supply = $supply_text
let vref_dc = $vref_text
let pad_ratio = $ratio_text
let half = supply/2
echo "supply $&supply V, vref $&vref_dc V"

* Search settings
* ngspice's devices are silent in transient, so every decision at one input is the same, and the
* logic's 64 decisions a step repeat one short pattern. A search step therefore takes one decision. A
* calibration step lets one decision settle the new code and counts the next two, which still shows a
* sampler that alternates and so ties its majority. The untrimmed search resolves 2 mV over +-128 mV,
* which is fine enough for a sigma, and the trimmed search 1 mV over +-32 mV, over twice the trimmed limit.
let samplers = 4
let settle_cycles = 2
let search_width = vector(2)
let search_width[0] = 0.128
let search_width[1] = 0.032
let search_steps = vector(2)
let search_steps[0] = 7
let search_steps[1] = 6
let preset = 0.2
let settle_per_step = 1
let decisions_per_step = 2
let passes = 2
let stop_limit = 480

* Start in mission with every trim at mid-scale
* A phase of 0 settles, 1 searches, 2 calibrates and 3 ends the run. A sampler's pending decision has
* role 1 in a search and 2 in a calibration step, and 0 for a settling or preset decision. Search
* vectors hold two entries a sampler (after a 0, after a 1), and threshold holds pass 0 then pass 1.
let per_sampler = vector(4)*0
let trim_sign = per_sampler + 1
let trim_magnitude = per_sampler
let lines_was = vector(20)*0
let lines_was[4] = 1
let lines_was[9] = 1
let lines_was[14] = 1
let lines_was[19] = 1
let cal_line = 0
let cal_was = 0
let pad_level = vref_dc
let pad_was = pad_level
let phase = 0
let pass = 0
let settle_left = settle_cycles*samplers
let role = per_sampler
let tested = per_sampler
let tested_level = per_sampler
let searched = per_sampler
let low = vector(8)*0
let high = vector(8)*0
let taken = vector(8)*0
let threshold = vector(16)*0
let in_range = 1
let step = per_sampler
let settled = per_sampler
let counted = per_sampler
let ones = per_sampler
let side = per_sampler
let calibrated = per_sampler
let range_limit = per_sampler
let stops = 0
let decisions = vector(4)*0

while phase lt 3
  * Read the served sampler's last decision
  let sampler = stops - samplers*floor(stops/samplers)
  let last = length(time) - 1
  let decisions[0] = v(q0)[last]
  let decisions[1] = v(q1)[last]
  let decisions[2] = v(q2)[last]
  let decisions[3] = v(q3)[last]
  let decision = decisions[sampler] gt half
  let base = 2*sampler

  * Book the decision under the role of its inputs
  if role[sampler] = 1
    let entry = base + tested[sampler]
    if decision
      let high[entry] = tested_level[sampler]
    else
      let low[entry] = tested_level[sampler]
    end
    let taken[entry] = taken[entry] + 1
  end
  if role[sampler] = 2
    if settled[sampler] lt settle_per_step
      let settled[sampler] = settled[sampler] + 1
    else
      let ones[sampler] = ones[sampler] + decision
      let counted[sampler] = counted[sampler] + 1
    end
  end
  let role[sampler] = 0

  * Settle before a search
  if phase = 0
    if settle_left gt 0
      let pad_level = vref_dc
      let settle_left = settle_left - 1
    else
      let phase = 1
      let low = vector(8)*0 + vref_dc - search_width[pass]
      let high = vector(8)*0 + vref_dc + search_width[pass]
      let taken = vector(8)*0
      let searched = per_sampler
      echo "pass $&pass: input search from stop $&stops"
    end
  end

  * Search each threshold after a 0 and after a 1 at once
  * The next decision follows the one just taken, so it serves the search of that history. A preset
  * far from the threshold gives the other history when one search is done, and keeps a sampler whose
  * searches are done deciding on data-like levels until the others finish.
  if phase = 1
    let pad_level = vref_dc + preset*(1 - 2*decision)
    if searched[sampler] = 0
      let entry = base + decision
      let other = base + 1 - decision
      if taken[entry] lt search_steps[pass]
        let tested[sampler] = decision
        let pad_level = (low[entry] + high[entry])/2
        let tested_level[sampler] = pad_level
        let role[sampler] = 1
      else
        if taken[other] ge search_steps[pass]
          let resolution = 2*search_width[pass]/2^search_steps[pass]
          let index = 0
          while index lt 2
            let found = (low[base + index] + high[base + index])/2 - vref_dc
            if abs(found) gt search_width[pass] - resolution
              let in_range = 0
            end
            let threshold[8*pass + base + index] = found
            let index = index + 1
          end
          let shown = 1000*threshold[8*pass + base]
          let shown_one = 1000*threshold[8*pass + base + 1]
          echo "pass $&pass, sampler $&sampler: threshold $&shown mV after a 0, $&shown_one mV after a 1"
          let searched[sampler] = 1
        end
      end
    end
    if vecmin(searched) = 1
      if pass lt passes - 1
        let phase = 2
        let step = per_sampler
        let settled = per_sampler
        let counted = per_sampler
        let ones = per_sampler
        let calibrated = per_sampler
        let cal_line = 1
        let pad_level = vref_dc
        echo "calibration from stop $&stops"
      else
        let phase = 3
      end
    end
  end

  * Calibrate each sampler by successive approximation with din on vref
  if phase = 2
    if calibrated[sampler] = 0
      if counted[sampler] ge decisions_per_step
        let majority = ones[sampler] gt decisions_per_step/2
        if step[sampler] = 0
          let side[sampler] = majority
          let trim_sign[sampler] = majority
        else
          let bit = 2^(4 - step[sampler])
          if majority ne side[sampler]
            let trim_magnitude[sampler] = trim_magnitude[sampler] - bit
          else
            if step[sampler] = 4
              let range_limit[sampler] = trim_magnitude[sampler] eq 15
            end
          end
        end
        let shown_step = step[sampler]
        let shown_ones = ones[sampler]
        let shown_sign = trim_sign[sampler]
        let shown_magnitude = trim_magnitude[sampler]
        echo "calibration step $&shown_step, sampler $&sampler: $&shown_ones of $&decisions_per_step decisions 1, sign $&shown_sign, magnitude $&shown_magnitude"
        let step[sampler] = step[sampler] + 1
        let settled[sampler] = 0
        let counted[sampler] = 0
        let ones[sampler] = 0
        if step[sampler] lt 5
          let trim_magnitude[sampler] = trim_magnitude[sampler] + 2^(4 - step[sampler])
        else
          let calibrated[sampler] = 1
        end
      end
      if calibrated[sampler] = 0
        let role[sampler] = 2
      end
    end
    if vecmin(calibrated) = 1
      let cal_line = 0
      let phase = 0
      let pass = 1
      let settle_left = settle_cycles*samplers
    end
  end

  * Drive din, cal and the served sampler's trim lines for its next edge and run to the next stop
  * A line is rewritten only when it changes, because every new ramp adds two breakpoints.
  if stops ge stop_limit
    echo "error: no result after $&stops stops"
    let phase = 4
  end
  if phase lt 3
    let edge_start = time[last] + 10e-12
    let edge_end = edge_start + 60e-12
    if pad_level ne pad_was
      let far_was = pad_was/pad_ratio
      let far_now = pad_level/pad_ratio
      alter @vfar[pwl] = [ 0 $&far_was $&edge_start $&far_was $&edge_end $&far_now ]
    end
    if cal_line ne cal_was
      let was = supply*cal_was
      let now = supply*cal_line
      alter @vcal[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
    end
    let magnitude = trim_magnitude[sampler]
    let lines = vector(5)*0
    let lines[4] = trim_sign[sampler]
    let lines[3] = floor(magnitude/8)
    let lines[2] = floor(magnitude/4) - 2*floor(magnitude/8)
    let lines[1] = floor(magnitude/2) - 2*floor(magnitude/4)
    let lines[0] = magnitude - 2*floor(magnitude/2)
    let line = 0
    while line lt 5
      if lines[line] ne lines_was[5*sampler + line]
        let was = supply*lines_was[5*sampler + line]
        let now = supply*lines[line]
        set source = vt$&sampler$&line
        alter @{$source}[pwl] = [ 0 $&was $&edge_start $&was $&edge_end $&now ]
        let lines_was[5*sampler + line] = lines[line]
      end
      let line = line + 1
    end
    let cal_was = cal_line
    let pad_was = pad_level
    let stops = stops + 1
    let next_stop = first_stop + stops*quarter
    set stop_text = "$&next_stop"
    delete all
    stop when time > $stop_text
    resume
  end
end

* Report each sampler's offsets, code and flag, and the worst trimmed offset
* With passes set to 1 the run ends after the untrimmed search, whose figures are those of the whole run,
* and reports the untrimmed offsets alone.
* An offset is the mean of the thresholds after a 0 and after a 1, taken at the pad against vref's
* operating point. untrimmed_offset_mv is sampler 0's, so that its sigma over the samples is that of
* one sampler.
let trim_code = (2*trim_sign - 1)*trim_magnitude
let untrimmed = per_sampler
let trimmed = per_sampler
let index = 0
while index lt samplers
  let untrimmed[index] = 500*(threshold[2*index] + threshold[2*index + 1])
  let trimmed[index] = 500*(threshold[8 + 2*index] + threshold[8 + 2*index + 1])
  let shown_untrimmed = untrimmed[index]
  let shown_trimmed = trimmed[index]
  let shown_code = trim_code[index]
  let shown_limit = range_limit[index]
  let shown_hysteresis = 1000*(threshold[8 + 2*index + 1] - threshold[8 + 2*index])
  set label = "sampler$&index"
  echo "{$label}_untrimmed_mv = $&shown_untrimmed"
  if passes = 2
    echo "{$label}_trimmed_mv = $&shown_trimmed"
    echo "{$label}_trim_code = $&shown_code"
    echo "{$label}_at_range_limit = $&shown_limit"
    echo "{$label}_trimmed_hysteresis_mv = $&shown_hysteresis"
  end
  let index = index + 1
end
let worst_sampler = 0
let index = 1
while index lt samplers
  if abs(trimmed[index]) gt abs(trimmed[worst_sampler])
    let worst_sampler = index
  end
  let index = index + 1
end
let trimmed_signed = trimmed[worst_sampler]
let trimmed_magnitude = abs(trimmed_signed)
let untrimmed_zero = untrimmed[0]
echo "stops = $&stops"
echo "worst_sampler = $&worst_sampler"
if phase = 3
  if in_range
    echo "untrimmed_offset_mv = $&untrimmed_zero"
    if passes = 2
      echo "trimmed_signed_offset_mv = $&trimmed_signed"
      echo "trimmed_offset_mv = $&trimmed_magnitude"
    end
  else
    echo "error: an offset search reached the end of its range"
  end
end
.endc
.end
