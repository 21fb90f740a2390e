des4to8 start-up testbench: divider from every initial state, held and released by rstb
.include circuits/des4to8.sp

.param ui=625p
.param t0=1n
.csparam ui_c={ui}
.csparam t0_c={t0}

vvdd vdd 0 {vdd}

* ck0 from clk_buf, first rising edge at t0
vck0 ck0_source 0 pulse(0 {vdd} {t0-25p} 50p 50p {2*ui-50p} {4*ui})
rck0 ck0_source ck0 100

* tie the sampler decisions low
* Only the divider keeps state from one word to the next, so the data inputs stay quiet here.
rquiet quiet 0 100

* start five copies with rstb high from half and half_lag in each state
xfree00 quiet quiet quiet quiet ck0 vdd a0 a1 a2 a3 a4 a5 a6 a7 ck200_00 vdd 0 des4to8
xfree01 quiet quiet quiet quiet ck0 vdd b0 b1 b2 b3 b4 b5 b6 b7 ck200_01 vdd 0 des4to8
xfree10 quiet quiet quiet quiet ck0 vdd c0 c1 c2 c3 c4 c5 c6 c7 ck200_10 vdd 0 des4to8
xfree11 quiet quiet quiet quiet ck0 vdd e0 e1 e2 e3 e4 e5 e6 e7 ck200_11 vdd 0 des4to8
xfree_mid quiet quiet quiet quiet ck0 vdd f0 f1 f2 f3 f4 f5 f6 f7 ck200_mid vdd 0 des4to8
.ic v(xfree00.half)=0 v(xfree00.half_lag)=0
.ic v(xfree01.half)=0 v(xfree01.half_lag)={vdd}
.ic v(xfree10.half)={vdd} v(xfree10.half_lag)=0
.ic v(xfree11.half)={vdd} v(xfree11.half_lag)={vdd}
.ic v(xfree_mid.half)={vdd/2} v(xfree_mid.half_lag)={vdd/2} v(xfree_mid.ck_load)={vdd/2}

* hold two copies in reset, one of them without ck0
xheld quiet quiet quiet quiet ck0 0 g0 g1 g2 g3 g4 g5 g6 g7 ck200_held vdd 0 des4to8
xstill quiet quiet quiet quiet 0 0 h0 h1 h2 h3 h4 h5 h6 h7 ck200_still vdd 0 des4to8
.ic v(xheld.half)={vdd} v(xstill.half)={vdd}

* release two copies, one while ck0 is high and one while it is low
vrelease_high release_high_source 0 pwl(0 0 {t0+5*ui-25p} 0 {t0+5*ui+25p} {vdd})
vrelease_low release_low_source 0 pwl(0 0 {t0+7*ui-25p} 0 {t0+7*ui+25p} {vdd})
rrelease_high release_high_source release_high 100
rrelease_low release_low_source release_low 100
xrelease_high quiet quiet quiet quiet ck0 release_high j0 j1 j2 j3 j4 j5 j6 j7 ck200_high vdd 0 des4to8
xrelease_low quiet quiet quiet quiet ck0 release_low k0 k1 k2 k3 k4 k5 k6 k7 ck200_low vdd 0 des4to8

* load each ck200 with the logic
xload00 ck200_00 0 cparasitic c=10f
xload01 ck200_01 0 cparasitic c=10f
xload10 ck200_10 0 cparasitic c=10f
xload11 ck200_11 0 cparasitic c=10f
xload_mid ck200_mid 0 cparasitic c=10f
xload_held ck200_held 0 cparasitic c=10f
xload_still ck200_still 0 cparasitic c=10f
xload_high ck200_high 0 cparasitic c=10f
xload_low ck200_low 0 cparasitic c=10f

.control
echo "des4to8_start: transient over 12 ck0 periods"
tran 1p 31n 0 5p

let ui = ui_c
let vth = mean(v(vdd))/2
let t = time
let n = length(t)
let nm1 = n - 1
let nm2 = n - 2
let ii = vector(nm1)

* check every copy started from its .ic state
* Where no operating point is found, ngspice starts from a transient operating point that drops the .ic
* states, and the figures below would then belong to other start states.
echo "des4to8_start: start states"
set ic_nodes = ( xfree00.half xfree00.half_lag xfree01.half xfree01.half_lag xfree10.half xfree10.half_lag xfree11.half xfree11.half_lag xfree_mid.half xfree_mid.half_lag xfree_mid.ck_load xheld.half xstill.half )
compose ic_share values 0 0 0 1 1 0 1 1 0.5 0.5 0.5 1 1
let supply = v(vdd)[0]
let ic_error_mv = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let start = v($ic_nodes[$k])[0]
  let wanted = ic_share[$k - 1]*supply
  let error_mv = abs(start - wanted)*1000
  if error_mv > ic_error_mv
    let ic_error_mv = error_mv
  end
  if error_mv > supply*100
    echo "Error: $ic_nodes[$k] started at $&start V, not at its .ic state of $&wanted V"
  end
end
echo "start_state_error_mv = $&ic_error_mv"

* time the rising ck200 edges of each free copy
echo "des4to8_start: ck200 edges"
set free_nets = ( ck200_00 ck200_01 ck200_10 ck200_11 ck200_mid )
let first_edge = vector(5)*0
let late_mhz = vector(5)*0
foreach k 1 2 3 4 5
  let wave = v($free_nets[$k])
  let above = wave gt vth
  let step = above[1,nm1] gt above[0,nm2]
  let count = mean(step)*length(step)
  if count < 4
    echo "Error: $free_nets[$k] does not run"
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
  let delay_ns = (edges[0] - t0_c)*1e9
  let first_edge[$k - 1] = delay_ns
  let late_mhz[$k - 1] = 3/(edges[count - 1] - edges[count - 4])/1e6
  echo "$free_nets[$k]: $&count rising edges, the first $&delay_ns ns after the first ck0 edge"
end

* time the first ck200 pulse after each release
* A clean release gives a first pulse of a whole 4 UI, starting a divider delay after a falling ck0
* edge.
echo "des4to8_start: release"
let wave = v(ck0)
let below = wave lt vth
let step = below[1,nm1] gt below[0,nm2]
let ck0_fall = t[1,nm1]*step + 1e-3*(1 - step)
set release_nets = ( ck200_high ck200_low )
let first_high = vector(2)*0
let first_delay = vector(2)*0
foreach k 1 2
  let wave = v($release_nets[$k])
  let above = wave gt vth
  let rising = above[1,nm1] gt above[0,nm2]
  let falling = above[1,nm1] lt above[0,nm2]
  let rise_time = vecmin(t[1,nm1]*rising + 1*(1 - rising))
  let fall_time = vecmin(t[1,nm1]*falling*(t[1,nm1] gt rise_time) + 1*(1 - falling*(t[1,nm1] gt rise_time)))
  if rise_time > 0.5
    echo "Error: $release_nets[$k] never rose after its release"
  end
  let last_fall = vecmax(ck0_fall*(ck0_fall lt rise_time))
  let first_high[$k - 1] = (fall_time - rise_time)/ui
  let first_delay[$k - 1] = (rise_time - last_fall)*1e12
end

* check the copies in reset stay low
let held = v(ck200_held)
let still = v(ck200_still)
let settled = t gt 1n
let held_ck200_mv = vecmax(held*settled)*1000
let still_ck200_mv = vecmax(still*settled)*1000

let start_first_edge_ns = vecmax(first_edge)
let start_ck200_mhz_min = vecmin(late_mhz)
let start_ck200_mhz_max = vecmax(late_mhz)
echo "start_first_edge_ns = $&start_first_edge_ns"
echo "start_ck200_mhz_min = $&start_ck200_mhz_min"
echo "start_ck200_mhz_max = $&start_ck200_mhz_max"
echo "held_ck200_mv = $&held_ck200_mv"
let release_first_high_ui = vecmin(first_high)
let release_delay_max_ps = vecmax(first_delay)
let release_delay_min_ps = vecmin(first_delay)
echo "release_first_high_ui = $&release_first_high_ui"
echo "release_delay_min_ps = $&release_delay_min_ps"
echo "release_delay_max_ps = $&release_delay_max_ps"
echo "still_ck200_mv = $&still_ck200_mv"
.endc
.end
