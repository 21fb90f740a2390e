# swaplane

swaplane is a 1.6 Gb/s-per-lane die-to-die PHY on IHP SG13G2 (1.2 V CMOS, 1.14 to 1.26 V, -40 to 125 C).
Sixteen single-ended data lanes and a differential 400 MHz forwarded clock cross up to 20 mm of organic
package. Each receive lane deskews the forwarded clock with its own injection-locked ring oscillator, whose
locked phase moves when its free-running frequency is detuned inside the lock range. Every other block is a
plain CMOS circuit. The circuits are hand-written SPICE subcircuits on the kit's devices, the logic is
SystemVerilog, and the benches, the link model and the measurements are Python around ngspice, Verilator,
Icarus and cocotb.

```
 logic (rtl/)     TX slice (one per lane)                               package             RX slice (one per lane)                         logic (rtl/)
 tx_word @100M -> tx_half @200M -> ser8to4 -> mux4to1 -> sst_driver -> pad_esd ==20 mm== pad_esd -+- rx_term (50 ohm)
                                  ^ph0/90/270 ^ph0..270                                           +- cal_mux -> 4 x sampler -> des4to8 -> rx_half @ck200 -> FIFO -> rx_word @100M
                                                                                                     ^vref_div  ^trim t0..t4   ^ck0..ck270
 clock lane: ser8to4 -> mux4to1 -> sst_driver send 1100 on each  ==20 mm x2== pad_esd x2, rx_term x2 -> clk_rx
 side of the pair                                                              clk_rx -> ilro (band, detune, ien) -> clk_buf (rot) -> ck0..ck270
 neighbours: two aggressor lanes on the coupled channel, bench PRBS7 sources through 50 ohm
 the logic drives band, detune, rot, ien, cal, trims and des4to8's reset of every lane
```

clk_rx is shared by the sixteen lanes. Each lane has its own ilro and clk_buf, so its four sampler clocks
follow its own detune code.

## Results

Every transistor figure comes from schematic simulation in ngspice with the kit's models, junction areas and
estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. Model figures come
from the link model fed by schematic block benches at the same corner, and logic figures from the RTL on
Verilator under cocotb against the 16-lane bit model, with the reset test in Icarus.

The lane figures come from the clean-clone CI run of 01bf499 (`.ci/run` with an empty HOME, 2026-12-24, schematic), which runs `python3 -m benches.signoff_bench lane` at each corner. The
ring is attempt 3 (`circuits/ilro.sp`), and the lane card takes its band and free-running curve from the ring
bench's deck on the lane's load. Each lane bench computes its own blocks, clock side and card, trains the
logic on that card on Verilator and runs the transistor lane on the band, detune, rot and trims that the
logic left in lane 0.

| lane figure (schematic) | tt | ss | ff | specification |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s over 20 mm | 0 of 128 bits | 0 of 128 bits | 0 of 128 bits | 0, at least 127 bits |
| eye height at the sampler input | 370 mV | 354 mV | 397 mV | at least 100 mV |
| eye width at the sampler input | 0.97 UI | 0.96 UI | 0.97 UI | at least 0.55 UI |
| lane 0's codes from the logic (band, detune, rot) | 3, 39, 0 | 7, 30, 1 | 1, 27, 0 | |
| lock edges that the small deck measured on that band | 6 and 48 | -33.4 (mirrored) and 58 | 16 and 52 | |
| spread of the card's tap spacing from 0.5 UI | 0.149 UI | 0.138 UI | 0.174 UI | |
| extended Adler fit of the small deck's curve, worst miss at the check codes | 0.052 UI, fell back | 0.026 UI, fell back | 0.059 UI, fell back | within 0.01 UI (plan) |
| training on the lane card, word clocks and worst lane from its window centre (model) | 15,919, 0.093 UI | 19,135, 0.101 UI | 14,671, 0.118 UI | at most 20,000 and 0.05 UI |
| sampling point from the transistor eye centre | 0.073 UI | 0.081 UI | 0.081 UI | at most 0.05 (project row) |
| the same, predicted by the model | 0.068 UI | 0.084 UI | 0.074 UI | |
| periods waited for lock, phase movement over the compared bits | 22, 0.010 UI | 22, 0.014 UI | 16, 0.009 UI | |
| energy per bit, with 1/16 of the clock lane and clk_rx | 5.33 pJ/bit | 4.46 pJ/bit | 6.27 pJ/bit | at most 16 at tt (stretch 10) |
| model's noiseless PRBS7 eye against the transistor eye, height and width | +3.2%, +2.4% | +2.4%, +1.6% | +7.1%, +1.6% | within 20% |
| CPU and wall time of the bench | 25.5 min, 25 min | 24.8 min, 25 min | 26.4 min, 24 min | 40 CPU min (plan) |

The sampling point and the training centre miss at every corner, and the cause is the ring's tap spacing.
Attempt 3 loads its injected stages more than the others, so the locked gaps of one tap set run from 0.92 to
1.14 UI (ring table below), the four sampler clocks of one rot are unevenly spaced, and one code cannot centre
all four samplers (at tt they sit +0.019, -0.073, +0.060 and -0.029 UI from the eye centre). The model
predicts each lane's sampling point within 0.007 UI, so the card carries the spacing faithfully. The
extended Adler fit misses its check at every corner for the same reason, so every corner also sweeps the
codes between the fit's, every fourth code from the 400 MHz code, and merges the two sweeps. Stepping four
codes at a time can lose the code just inside a lock edge (Design failures, Ring card from the extended
Adler fit). Both rows stay in `signoff/pending` with the ring's tap spacing (`ring-tap-spacing`), and attempt
4 of the ring, which injects stages 0 and 2 in quadrature, is built on its own branch (below).

The lane bench counts the transmit phase sources' power in the energy and requires the received bits to
match at one latency only. The next best latency was 64 or 65 bits wrong at every corner.

A run of about 130 bits proves that the lane works, not a low error rate. The lane compares bits only once
every sampler clock's phase has stayed within 0.01 UI for eight periods, and fails if that takes more than 64
periods after the first clock pad crossing.

The ring bench (`python3 -m benches.ring`) loads the ring as the lane does. Each tap drives clk_buf's own tap
inverter with the gates that it drives in the lane, and clk_rx injects the ring from the clock pads through a
segmented spine that carries the other 15 rings' shaper gates. The free-running curve is counted with ien low
over 16 periods at codes 0, 15, 16, 31, 32, 47, 48 and 63 and interpolated between them. The lock sweep steps
every code from the 400 MHz code outwards to three codes past each lock edge. Each code is held until two
Aitken extrapolations of p0's phase agree within 0.002 UI, the changes shrink with one sign and the
extrapolated phase lies within 0.05 UI of the last period's. A code not taken within 20 periods has not held
lock. The lane card's ring sweeps use the same deck, load and 15 ps time step, which `make ring-step` checks at
tt, ss and ff against 7.5 ps (`doc/ring_step.md`, recorded on the fixed-hold lock sweep of 6323835, before the step check
moved to the settle sweep). The ring is attempt 3 (`circuits/ilro.sp`, `doc/failures.md`,
ilro at the corners). The figures below come from the clean-clone CI run of 01bf499 (`.ci/run` with an empty HOME, 2026-12-24, schematic).

| ring on the lane's load (schematic) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | specification |
|---|---|---|---|---|---|---|---|
| chosen band | 3 | 3 | 6 | 7 | 1 | 1 | |
| lock edges | 9 and 51 | 2 and 48 | 8 and 61 | -5.7 (mirrored) and 58 | 15 and 52 | 6 and 45 | |
| deskew range with lock held, codes with abs(x) below 0.8 | 0.763 UI | 0.672 UI | 0.945 UI | 0.760 UI | 0.609 UI | 0.575 UI | at least 0.5 UI |
| largest step between adjacent detune codes with abs(x) below 0.8 | 0.046 UI | 0.034 UI | 0.032 UI | 0.026 UI | 0.037 UI | 0.029 UI | at most 0.05 UI |
| every start-up case (bands 0 and 7 from four states, ien toggle) | held | held | held | held | held | held | startup_ok |
| codes used (abs(x) below 0.8) | 34 | 37 | 43 | 49 | 30 | 31 | |
| fine range over lock range (k) | 1.50 | 1.35 | 1.20 | 1.03 (edge mirrored) | 1.72 | 1.59 | 1.2 to 1.45 (plan) |
| phase gain per unit of x | 0.438 UI | 0.393 UI | 0.553 UI | 0.449 UI | 0.355 UI | 0.346 UI | within 1.5 times (plan) |
| stage 0 to 3 rise delay with ien low | 309, 291, 252, 253 ps | 308, 281, 242, 243 ps | 319, 300, 269, 265 ps | 315, 290, 259, 256 ps | 312, 293, 244, 247 ps | 312, 274, 228, 230 ps | within 6 ps (plan) |
| locked even gaps at the code nearest x = 0 | 0.946, 1.074, 0.958, 1.022 UI | 0.943, 1.074, 0.965, 1.018 UI | 0.946, 1.072, 0.944, 1.038 UI | 0.941, 1.074, 0.945, 1.039 UI | 0.945, 1.069, 0.984, 1.001 UI | 0.948, 1.068, 0.995, 0.989 UI | within 0.01 UI of 1 (plan) |
| worst gap error over the used codes, even and odd set | 0.089, 0.136 UI | 0.086, 0.149 UI | 0.100, 0.114 UI | 0.093, 0.129 UI | 0.072, 0.166 UI | 0.074, 0.177 UI | at most 0.03 UI (plan) |
| odd-to-even offset, worst distance from 0.5 f_inj/f_free | 0.075 UI | 0.058 UI | 0.087 UI | 0.062 UI | 0.071 UI | 0.082 UI | within 0.01 UI (plan) |
| worst carry across 15/16, 31/32, 47/48: excursion, periods to 0.01 UI | 0.083 UI, 10 | 0.103 UI, 14 | 0.046 UI, 6 | 0.043 UI, 7 | 0.050 UI, 6 | 0.037 UI, 3 | no unlock |
| locked phase's supply sensitivity at the lock centre code | 1.82 ps/mV | 1.46 ps/mV | 7.68 ps/mV | 4.71 ps/mV | 0.80 ps/mV | 0.47 ps/mV | |
| CPU time | 773 s | 748 s | 804 s | 761 s | 790 s | 743 s | 1,200 s (plan) |

Towards each lock edge, past the codes that the logic's PICK takes, the step grows, since the locked phase
steepens like asin(x) there.
No carry lost lock at any point. The carries are read from the lock sweep, which crosses 15/16 downwards
and 31/32 and 47/48 upwards, so each is stepped in one direction. The phase gain spreads 1.60 times over the
points (`ring-detune-dac`). Stage 0 rises 50 to 84 ps later than stage 2 with ien low, because the injection
switches, tail nodes and latch breaker load r0 and r4 alone, and that is the tap spacing that reaches the lane
card (`ring-tap-spacing`). The edges now depend on the 20-period cap, so a code just inside an edge can come
and go between decks. At tt -40 C the high edge code 51 sets the largest step of 0.046 UI (Design failures,
Ring bench settle).

Attempt 4 of the ring (branch quadring, in main's history without its tree since 7036a15) injects stages 0
and 2 in quadrature from a clk_rx that makes I and Q through rounding poles, an RC polyphase and limiters,
with the same light injection devices on every stage. On its own deck at ss and -40 C (`python3 -m
benches.spice benches/ring_quad.sp` on 0e71f13, schematic) its stages lie within 1.1 ps of each other with
ien low and its locked gaps near x = 0 within 0.0104 UI of 1 UI. Its ring bench has not yet run to its end,
so it is not in `circuits/` (`ring-attempt4`, Design failures, Quadrature-injected ring).

| model figure (the clean-clone CI run of 01bf499 (`.ci/run` with an empty HOME, 2026-12-24, schematic), `python3 -m benches.signoff_bench model --card --jobs 2`, eyes at an estimated 1e-12 with 8 ps rms clock jitter and 5 mV rms noise) | tt | ss | ff |
|---|---|---|---|
| peak-distortion eye | 390 mV, 0.906 UI | 356 mV, 0.883 UI | 424 mV, 0.906 UI |
| statistical eye at 1e-12 | 309 mV, 0.745 UI | 274 mV, 0.724 UI | 345 mV, 0.745 UI |
| horizontal margin at 1e-12 (stretch, at least 0.25 UI) | 0.744 UI | 0.722 UI | 0.743 UI |
| training on its own card, word clocks and worst lane (model) | 15,919, 0.093 UI | 19,135, 0.101 UI | 14,671, 0.118 UI |
| CPU and wall time of the bench | 15.1 min, 13 min | 16.1 min, 16 min | 16.3 min, 14 min |

The bathtub below comes from `make model CORNER=tt` on 2618ebb (model on schematic block benches at tt), and
its error rates are estimates with 8 ps rms clock jitter and 5 mV rms noise. `make bathtub` redraws it from the
last tt model run. The committed picture was drawn before the plots carried a footer, so only this caption
names its run. The next `make bathtub` adds a footer line with the make target and the commit.

![bathtub, tt](doc/bathtub_tt.png)

| logic figure (`python3 -m benches.logic --jobs 4` in the clean-clone CI run of 01bf499 (`.ci/run` with an empty HOME, 2026-12-24), hand-written lane card `tests/cases/lane_card_hand.json`, model, except where named) | result |
|---|---|
| cases, failed checks and listed misses | 17 cases, 0 failed checks, 20 failed checks in 3 listed misses |
| training from reset, both dies, to mission | 19,247 word clocks, limit 20,000 |
| word clocks of each step, die a: calibration, band scan, edge search, recount, sweep, link | 574, 2,590, 1,162, 865, 13,150, 906 |
| worst lane from its window centre after training | 0.032 UI (die a), 0.040 UI (die b), limit 0.05 (f55cc40, the same on c25b6c0) |
| lock edges recounted on the edge card (`edge_recount`) | codes 20 and 37, the true edges (759db3e) |
| release gaps of 0, plus and minus 500, 3,000 and 15,000 word clocks | every gap reaches mission within 19,662 word clocks of the later release (759db3e) |
| unknown outputs after reset (`python3 -m benches.logic_reset`, Icarus) | 0 |
| cells on the kit's slow-corner library (`python3 -m benches.logic_synth`, c25b6c0) | 48,178, of which 11,896 flip-flops, against the plan's budget of 35,000 |
| CPU time of the bench | 4.7 minutes (3.2 minutes of wall time) beside the other benches |

The listed misses are the two cards with a slow stage 0 (a ring injected at stage 0 alone, `tests/cases/lane_card_stage0.json` and its 0.57 UI narrow copy), on which 10 of 15 and 9 of 15 lanes end more than half their sampler spread plus half a code step from their centre (worst 0.071 and 0.079 UI), and one eye lane of the hand card at a 0.45 UI window (0.053 UI). They stay in the bench and in `signoff/pending` (`logic-stage0-centre`).

Each lock edge that the search finds is counted again over 268 word clocks, stepping one code inward while it
reads unlocked, because a ring just outside lock beats towards 400 MHz and a 64-word count reads it as locked.
The lane card keeps every band's free-running curve as the ring bench measured it and gives the lock centre
that the small deck measured, about which the model's ring locks and beats (`doc/failures.md`, Training on a
measured card).

The logic centres each lane on the edges of its error-free window, seen as the codes at which the other rot
fails, so the ring's phase gain cancels, and moves that centre by the rot-to-rot offset that each lane counts
at a lock edge with ien low (0.5 f_inj/f_free UI, the delay of one uninjected stage). `make logic-sweep` was last run on the logic before the edge centring
(300 of 300 steps within 0.05 UI, worst 0.029 UI) and not since.

| training on a measured card (model, the lane benches' own cards in the clean-clone CI run of 01bf499 (`.ci/run` with an empty HOME, 2026-12-24, schematic)) | word clocks | worst lane from its window centre | lane 0 (band, detune, rot) |
|---|---|---|---|
| tt | 15,919 | 0.093 UI | 3, 39, 0 |
| ss | 19,135 | 0.101 UI | 7, 30, 1 |
| ff | 14,671 | 0.118 UI | 1, 27, 0 |

No code centres a lane on these cards, because the four sampler clocks of one rot are unevenly spaced on
attempt 3's ring (the lane table above). `training_centre` stays in `signoff/pending` with these figures. The
lane and model benches each build their own card and train on it, and in that run both printed the same
training figures at every corner.

| sampler mismatch figure (`signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on 7b99bff, four samplers on one din and vref, 30 samples, schematic) | result |
|---|---|
| offset before trim, sigma of 30 samples of sampler 0 (of all 120 samplers) | 13.6 mV (12.4 mV) |
| offset after the logic's trim search, worst of 120 samplers | 11.0 mV (at most 12) |
| samplers at the trim's range limit | 0 of 120 |

Every trimmed offset of that run is negative (mean -6.5 mV), for the reasons recorded in `doc/failures.md`
(Sampler offset bench). The search steps are 2 mV before trim and 1 mV after it, with a 60 ps step ceiling,
which moved no trim code on seeds 1 to 4 against the finer deck of 2daef93. The bench trims the four samplers at once, where the logic trims them in turn.

The block benches at tt below were run outside CI on 467628e with `python3 -m benches.tx --corner tt`,
`python3 -m benches.mux --corner tt` and `python3 -m benches.spice benches/DECK.sp --corner tt` for each deck
(schematic), one run at a time, in 17 minutes of wall time. The transmitter sent 171 bits, mux4to1 132 and
des4to8 136, all without error. Every figure agrees with the earlier record of 685fe1f to the digits given,
except the rx_front row. cal_mux's two switches have since grown to 24 um (1d807c1, Crossed corners), and
that row comes from `python3 -m benches.spice benches/rx_front.sp --corner tt` on 1d807c1. clk_buf's select
stage changed on ac7bbe1, and its row comes from the same command on clk_buf.sp there.

| block bench at tt | result |
|---|---|
| TX: each q's setup and hold to its mux window | at least 0.72 UI and 1.17 UI |
| TX: jitter at the mux output, pad eye | 0.0084 UI pp, 398 mV and 0.98 UI |
| mux4to1 data-dependent jitter | 0.0055 UI pp |
| sst_driver pull-up and pull-down resistance, 20-80% edges at the pad | 49.3 and 49.0 ohm, 0.051 and 0.065 UI |
| pad_esd capacitance at 0.3 V | 260 fF with the pad metal |
| rx_term, vref_div ripple and current, cal_mux pole at 0.45 V (`benches/rx_front.sp`) | 49.9 ohm, 2.9 mV at 77 uA, 19.6 GHz |
| sampler clock-to-q at 10 mV, aperture, trim LSB and range | 350 ps, 34 ps, 4.7 mV, +64 and -56 mV |
| sampler q held through the reset half | yes, 2.2 mV largest glitch |
| des4to8 setup and hold at the sampler outputs | 0.91 and 1.09 UI |
| clk_rx delay and duty cycle | 303 ps, 0.50 |
| clk_buf path mismatch, glitches over every rot change instant (ac7bbe1) | 0.0061 UI, none |

Every block bench and the ring check were also run at the ten crossed corners (slow and cold, fast and hot
at low supply, passives against transistors, sf and fs at both temperature ends), outside CI, on e6fa90d and
the commits named in Crossed corners, Results (`doc/crossed_corners.md`, schematic). cal_mux and clk_buf
missed there and were mended (1d807c1 and ac7bbe1), and the transmitter bench now solves with KLU. The full
ring bench at ff_res_wcs and fs_hot gives a deskew range of 0.613 and 0.601 UI with steps of at most 0.035 UI.
pad_esd at 125 C, the sampler's clock-to-q at ss and ss_cold, des4to8_start's operating point at ss_cold and fs_cold, and
the ring's detune unit stay listed in `signoff/pending`.

The eye below comes from the tt lane run of `python3 -m benches.signoff_bench lane --corner tt --folder
build/val/lane_tt --jobs 3` on 331f43b (schematic), on the stand-in codes of that day (band 2, detune 32,
rot 1), with 376 mV and 0.97 UI and no error in 136 bits, not from the CI run above. `make eye` redraws it
from the last tt lane run. The committed picture carries no footer, so only this caption names its run. The
next `make eye` adds a footer line with the make target and the commit.

![eye at the sampler input, tt](doc/eye_tt.png)

## Blocks

| block | file | function |
|---|---|---|
| ser8to4 | `circuits/ser8to4.sp` | 8:4 retimer, q2 and q3 launch on ph90 and q0 and q1 on ph270, with the 200 MHz half-word clock ck200 |
| mux4to1 | `circuits/mux4to1.sp` | quarter-rate 4:1 serialiser, bit i while ph_i is high and ph_i+1 low |
| sst_driver | `circuits/sst_driver.sp` | four source-series-terminated segments of rppd and CMOS switches |
| pad_esd | `circuits/pad_esd.sp` | diodevdd_2kv and diodevss_2kv (200 fF) and 50 fF of pad metal |
| rx_term | `circuits/rx_term.sp` | 50 ohm rppd to ground |
| vref_div | `circuits/vref_div.sp` | rppd divider at 0.192 vdd with 3.5 pF of cap_cmim decoupling |
| cal_mux | `circuits/cal_mux.sp` | two equal 20 um NMOS pass switches, din follows the pad, or vref while offsets are trimmed |
| sampler | `circuits/sampler.sp` | PMOS StrongARM with a NOR SR latch and a 5-bit sign-magnitude trim |
| des4to8 | `circuits/des4to8.sp` | retimes the four decisions to ck0 and pairs nibbles into a half-word on the recovered ck200 |
| clk_rx | `circuits/clk_rx.sp` | PMOS-input differential receiver of the forwarded clock, drives 16 ring injections |
| ilro | `circuits/ilro.sp` | four current-starved pseudo-differential stages, 3-bit band and 6-bit detune DACs, injection enable ien, on-block rppd bias, enable |
| clk_buf | `circuits/clk_buf.sp` | glitch-free even or odd tap select (rot) and the sampler clock drivers |
| logic | `rtl/*.sv` | offset calibration, band scan, deskew, marker alignment, PRBS7 and PRBS31, gearboxes, FIFOs and registers (`doc/logic.md`) |

The sampler trim is sign-magnitude, t4 = 1 for a positive code, which raises the threshold. Mid-scale is
t4 = 1 with t0..t3 = 0. The logic's ports, training states, registers and status flags are tabled in
`doc/logic.md`.

## Running

You need ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13,
Yosys with `read_slang`, Verilator, make, Python 3.11 and `signoff`, the project's sign-off command. The
benches read the kit's models from `$PDK_ROOT` alone and stop with an error when it is not set.

`make setup` checks that ngspice, iverilog, yosys, verilator and make are on the path and that `$PDK_ROOT`
holds the kit's ngspice models, and names whatever is missing. It then installs the Python packages of
`requirements.txt` (numpy, scipy, scikit-rf, matplotlib, cocotb and pytest) with pip and leaves
`build/setup.done`, so it runs again only after `make clean` or a change of `requirements.txt`. Every target
that runs Python depends on it, so you do not call it yourself.

`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, the main job and the tests are:

```
make lane CORNER=tt
make test
```

`make lane` measures the sampler's clock-to-aperture delay, finds the ring's band and free-running codes,
measures the ring's locked phase under clk_rx's own injection on a small deck (clk_rx with its 16 injection
loads, the ring and clk_buf, driven with the lane's own clock pad waveform), cuts the receive side of the
lane deck under the same waveform at two anchor codes to add clk_buf's loads and the samplers, builds the lane card, trains the logic on it on Verilator, then runs the
whole transistor lane on lane 0's codes and trims and compares the bits. Beside it, it runs the model's block benches and compares the model's noiseless PRBS7 eye with the
transistor eye. It prints its progress and ends with the figures as `name = value` lines. Its run folder is
`build/lane/CORNER`, and it draws the eye at the sampler input to `build/lane/CORNER/eye.png`. CORNER is tt,
ss or ff. The lane table under Results gives one lane bench's CPU and wall time.

Other targets:

| target | what it runs |
|---|---|
| `make model CORNER=ss` | the link model from same-corner block benches: eyes, bathtub, the lane card from the clock path and the logic's training on it |
| `make train` | the logic's training of two dies against the 16-lane bit model, printing every lane's codes |
| `make logic` | every case of the logic bench on Verilator and the Icarus reset test |
| `make logic-sweep` | the eye-centre case in 0.01 UI steps, recorded in `doc/logic_eye_sweep.md` |
| `make ring CORNER=ss` | the ring bench: free-running frequency per band, lock edges, locked phase of all eight taps at every detune code, deskew range and steps, tap spacing, start-up from stuck states |
| `make tx CORNER=ss` | ser8to4, mux4to1 and sst_driver into the pads and channel with PRBS7 |
| `make benches CORNER=ss` | every block deck in `benches/` |
| `make crossed` | every block deck, the mux4to1 bench and the transmitter bench at the ten crossed corners, listing the runs that failed |
| `make ring-crossed` | the short ring check at the ten crossed corners |
| `make channel` | rewrites the channel ladder `benches/channel_20mm.sp` and `doc/channel_loss.png` |
| `make eye` | redraws `doc/eye_tt.png` from the last tt lane run |
| `make bathtub` | redraws `doc/bathtub_tt.png` from the last tt model run (`build/model/tt/bathtub.npz`) |

`python3 -m benches.spice benches/DECK.sp --corner ss_cold` runs a deck at a crossed corner, named in
`doc/crossed_corners.md`.

`.ci/run` installs any missing tool from Debian and runs `make setup`. It then runs the tests beside the
sign-off on one core, runs `signoff run` on each configuration in `signoff/`, prints the CPU and wall time of
each Python bench run (the sampler_offset deck's time is in signoff's own report), and prints
`signoff/pending`. A CI run that lasts longer than 120 minutes does not land, so `.ci/run` stops the sign-off
110 minutes after its own start, together with every bench that the sign-off started. It then prints
SIGNOFF STOPPED and fails, and still prints the tests, the bench times and `signoff/pending`. The CPU budget
below gives the last clean-clone run's times. The OpenROAD flow of the logic is not built yet.

signoff runs up to 16 benches at once (`-j 16` in `.ci/run`), and each bench runs several simulations. To
keep the machine to eight simulations in all, every ngspice process and every simulator run of the logic bench
first takes one of the lock files in `$SWAPLANE_SLOT_DIR`, up to `$SWAPLANE_SLOTS` of them (`.ci/run` sets
8). With `SWAPLANE_SLOTS` unset, as in `make` runs outside CI, there is no such limit. The sampler_offset deck
is run by signoff itself and takes no slot. A freed slot goes to the waiting simulation of the lowest rank:
the lane bench first, then the model bench, then the ring bench (`SLOT_RANKS` in `benches/spice.py`),
because the lane bench's chain of runs is the longest and a ring point's the shortest.

## CPU budget

The table gives the CPU time of each bench in the clean-clone CI run of 01bf499 (`.ci/run` with an empty
HOME, 2026-12-24, schematic), which took 33 minutes of wall time and about 208 CPU minutes of timed benches
on 8 cores and ended SIGNOFF OPEN, beside the budget of the plan's revision after the loaded ring. That budget
holds every part of the specification at 79% packing against 110 minutes, about 700 CPU minutes.

| bench | runs | CPU minutes a run | CPU minutes in all | wall minutes a run | budget a run | budget in all |
|---|---|---|---|---|---|---|
| lane | 3 corners | 24.8 to 26.4 | 77 | 24 to 25 | 40 | 120 |
| model | 3 corners | 15.1 to 16.3 | 47 | 13 to 16 | 20 | 60 |
| ring | 6 points | 12.4 to 13.4 | 77 | 28 to 32 | 20 | 120 |
| logic | 1 | 4.7 | 5 | 3.2 | 30 | 30 |
| sampler_offset | 30 samples | about 1.2 | about 36 | | 70 in all | 70 |
| logic fault | 2 runs | 0.9 and 1.1 | 2 | 0.5 and 0.6 | | |
| flow | 1 | not built | | | 45 | 45 |
| total | | | about 244 | 33 for the run | | |

The ring points start with the lane and model benches but get a free simulation slot only after them (lowest
rank), so their wall time is mostly waiting. The sampler_offset deck's runs record no time in CI, so its
figure comes from `signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on 7b99bff (2,170 CPU s),
and the total counts it at that figure. The tests ran beside the sign-off on one core
(653 passed in 37 s).

CPU time depends on the machine. The clean-clone CI run of d38a468, on a machine that took about 2.2 times
as long, needed 52.0 to 53.3 CPU minutes a lane corner, 37.1 to 37.9 a model corner and 24.6 to 30.3 a ring
point, over the plan's budgets (`lane-bench-cpu`), and 73 minutes of wall time in all. The runs on slower machines and the
changes that brought the CI back within its stop are recorded in `doc/failures.md` (CI on a slower machine).

## Channel

The channel (`model/channel.py`) is the project's own coupled three-line microstrip, the victim between two
aggressors, with skin and dielectric loss. Over 20 mm it loses 4.0 dB at 800 MHz with -25 dB of far-end
crosstalk per aggressor. scikit-rf gives its S-parameters, and ngspice gets a 20-section RLGC ladder with
skin and dielectric branches and K couplings. No compliance with any standard is claimed.

The picture below comes from the channel model. It was drawn by `make channel` on a322f02, as its footer
says, and that run left `benches/channel_20mm.sp` unchanged.

![channel loss](doc/channel_loss.png)

## Documents

- `doc/model.md` describes the link model and its lane card.
- `doc/logic.md` gives the logic's ports, training, registers and checks, and `doc/logic_bench.md` its bench.
- `doc/crossed_corners.md` records the blocks at the crossed corners.
- `doc/design_review.rst` keeps the design review's findings, their fixes and what covers each.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `signoff/pending` lists every row not met yet and every part of the specification not built yet.
