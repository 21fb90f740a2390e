# Logic bench

The logic bench runs `swaplane_logic` in Verilator under cocotb and closes its calibration, band scan
and deskew loops on the 16-lane bit model in `model/lanes.py`. The reset test runs on Icarus, because
Verilator has no unknown values. Two dies are built in one testbench
(`tests/logic/tb_swaplane.sv`), each lane of one die receiving the other die's transmitter through the model.
A case that needs one die only loops die a's transmitters back to its own receivers.

## Lane model

The model reads one lane card (JSON) per corner. The model bench writes it, and
`tests/cases/lane_card_hand.json` is a hand-written card with plausible figures for use until the model bench
writes real ones. Each lane has the quantities below.

| quantity | lane 0 | lanes 1 to 15 |
|---|---|---|
| skew of the data against the forwarded clock | 0 | uniform in +-`skew_limit_ui` from the card's seed |
| sampler offsets | `lane0_offsets_mv` (the sampler bench's own) | Gaussian with `offset_sigma_mv`, same seed |
| free-running frequency | card's curve per band, linear between measured codes | the same |
| decision instant of each tap | card's `d_ck_ps`, linear between simulated codes | the same |

The card's curves are those of the ring bench, whose taps are loaded unlike the lane's, so the lane's own
ring locks about another point of them. The card gives that point as `lock_centre_mhz`, the curve's
frequency at the centre of the lock edges that the small deck measured under clk_rx. Every card must
give it (the hand card gives 400 MHz). A ring locks when |f_c - f_free| < `lock_mhz`, with f_c = `lock_centre_mhz`, and the
same f_c holds in every band. A locked code places sampler s on tap 2s (rot 0) or 2s + 1
(rot 1), at the card's d_ck for that code. Codes outside the simulated curve, and bands other than the curve
band, take d_ck = a + g asin(x) fitted to the curve tap by tap, with x = (f_c - f_free)/f_lock. A sampler
decides the bit whose window centre (`centre_ps` plus the lane's skew, every UI) lies nearest its instant.
The decision is right when the instant lies within half of `window_ui` of that centre and the trimmed
offset leaves margin to half the eye height, with `noise_mv` of Gaussian noise on the decision. Outside the
window, with the ring unlocked, with ien low or for 14 recovered-clock cycles (70 ns) after a code change,
the bits are random. An injected ring outside lock is pulled towards f_inj and beats against it at
sqrt(detune^2 - lock^2), with detune = f_c - f_free and lock = `lock_mhz`, so it runs at f_inj less that
beat on the side of f_free. With ien low or no forwarded clock it runs at f_free, so the band scan and
code_400 read the curves as the ring bench measured them. The recovered clock runs
at half the ring's frequency.

With cal high every decision compares vref with the sampler's threshold. A sampler decides 1 when
`noise - offset - shift(trim) > 0`, where a positive trim code raises the threshold. The trim DAC's
first step is `trim_lsb_mv`, and its full code reaches `trim_up_mv` (positive) or `trim_down_mv` (negative),
with a quadratic between them. `model.lanes.calibrate` gives the code that the logic's rule reaches on a
sampler without noise, and the bench holds the logic to it.

The Python model runs only when the logic changes a lane's codes. It then writes the lane's recovered-clock
half period, phase step, per-bit read positions, error chances and calibration chances into
`tests/logic/model_lane.sv`, which replays the far transmitter's bits half-word by half-word. A change of
rot or of a locked code moves the recovered clock's phase with sampler 0's d_ck, by lengthening or
shortening one high half of rx_clk.

## Running

| command | what it runs |
|---|---|
| `make logic` | every case, six simulations at a time, then the Icarus reset test; prints `failures`, `cases`, `training_word_clocks` and `unknown_outputs` (the rows read them as `logic.failures` and so on) |
| `make train CARD=path` | both dies from reset on a lane card, and prints each lane's codes, trims and distance from its window centre |
| `make logic-sweep` | the eye-centre case in 0.01 UI steps, and writes the results to `doc/logic_eye_sweep.md` |
| `python3 -m benches.logic --only NAME` | some simulations only (names below, or a prefix such as `eye`) |
| `python3 -m benches.logic --simulator icarus` | the cocotb cases on Icarus instead of Verilator |

Each simulation writes `result.json` and `sim.log` in its own folder under `build/logic/`. The result holds
each lane's final codes, its distance from its window centre, the status registers, a trace of the
code changes of lanes 0 and 1 and the word clocks of each training step. The bench prints those steps for
both dies of the reset case (calibration, band scan, edge search, recount, sweep and link, where the band
scan holds WAITCLK and the sweep runs from PREP to the end of APPLY). The model bench calls `benches.logic.train(card, folder)`, which runs the reset
simulation and returns die a's lanes, the word clocks from the later release to mission on both dies, and
the worst distance from a window centre over both dies.

## Cases

Each case counts as one in `logic.cases`, and each of its failed checks as one in `logic.failures`.
Training is counted from the later die's release to the rising edge of `mission` on both dies.

| case | simulation | checks |
|---|---|---|
| training from reset | `reset`: two dies released together | mission on both dies within 20,000 word clocks, every lane of both dies within 0.05 UI of its window centre, no training error |
| rot changed at 16 instants across 4 UI (R7) | `reset`, with lane i's recovered clock started i/16 of a 400 MHz period later | 64 random mission words each way, every lane delivering the word sent in the same word clock |
| dies released apart (four cases) | `gap_plus_500`, `gap_minus_500`, `gap_3000`, `gap_15000` | as training from reset, counted from the later release, and 16 mission words each way |
| eye centre stepped at W = 0.45, 0.6 and 0.7 UI (three cases) | `eye_00` to `eye_03`: lanes 1 to 15 of one looped-back die carry a skew of 0 to 0.95 UI in 0.05 UI steps | every stepped lane within 0.05 UI of its window centre after deskew |
| calibration that cannot succeed | `calibration`: lane 5's samplers at -150, +150, +120 and -120 mV | each sampler keeps its rail code, lane 5 flagged in CAL_LIMIT, and every ordinary sampler ends within 1.5 LSB of zero |
| calibration at the range limit (R9) | `calibration`: lanes 1 to 4 at the range less 1 LSB and the range plus 1, 10 and 40 mV, on both sides, with 0.3 mV of noise | the code that the rule gives, and each lane's CAL_LIMIT bit |
| lock centre away from mid-code (L3, V2) | `lock_offset`: band spacing widened to 40 MHz and lanes shifted so the chosen band's lock centre lies 8 to 16 codes either side of mid-code, one lock edge outside the codes | the band nearest mid-code, and every shifted lane within 0.05 UI of its window centre |
| ring that never locks | `never_locks`: lane 6's ring has no lock range | train_error within 40,000 word clocks and lane 6's bit in LANE_FAIL |
| lock edges recounted (W1) | `edge_recount`: one die on `tests/cases/lane_card_edge.json`, run for 10,000 word clocks | lane 0's LANE_EDGES at codes 20 and 37, STATUS bit 7 clear, the edge search over and no training error |
| stage 0 injected alone (Q3) | `stage0`: one die on `tests/cases/lane_card_stage0.json`, lanes 1 to 15 at the card's skews | every lane within half its sampler spread plus half a code step of its window centre, at its own code and rot |
| stage 0 injected alone at a deskew range of 0.57 UI and W = 0.7 UI (Q3, X2) | `stage0_eye`: one die on `tests/cases/lane_card_stage0_narrow.json`, lanes 1 to 15 at skews of 0 to 14/15 UI | as above |
| lane with no passing code | `stage0`: lane 0 with 400 mV of decision noise | lane 0's bits in NO_WINDOW and LANE_FAIL, and no other lane's NO_WINDOW bit |

The stage-0 cards (`tests/cases/slow_stage_cards.py`) take the tt card's tap 0 and make every band's curve
and the lock range 2.5 times wider about 400 MHz, so x stays the same at every code. The three uninjected
stages keep 0.5 f_inj/f_free UI each and stage 0 takes the rest of the half period, as in a ring injected at
stage 0 alone. At abs(x) = 0.8 a rot's four samplers then spread over 0.07 to 0.09 UI and rot 1 lies 0.04 UI
off half a UI, and both fall to zero at x = 0. The narrow card scales tap 0's swing to 0.57 UI over the
whole lock range and widens the window to 0.7 UI. A case's code step is the larger phase move of sampler 0
to a locked neighbouring code.

The edge card is the ss lane card with band 7 made linear at 0.683 MHz a code, 5.88 MHz of lock each way
and 400 MHz at code 28.5, so codes 20 to 37 lock. Code 38 beats at 2.7 MHz and code 41 at 6.2 MHz, and the
64-word lock count reads codes up to 42 on the high side and down to 13 on the low side as locked, so only
the recount finds the true edges.

The R9 lanes run with 0.3 mV of decision noise, because 1 mV beyond the range is inside the card's 5 mV and
its flag would then depend on the seed. The 16 instants of the R7 case are spread over the lanes of one run,
so each rot change that training makes lands at a different point of its lane's recovered clock.

## Results

Every figure below comes from the bit model on the hand-written card, with the logic in Icarus up to 759db3e
and in Verilator after it. None comes from transistors.

| run | logic | result |
|---|---|---|
| `python3 -m benches.logic --only reset --no-reset-test --folder build/logic_reset2` | 6aa9f3f | mission on both dies 13,039 word clocks after release (deskew done at 12,130), worst lane 0.028 UI (die a) and 0.025 UI (die b) from its window centre, 64 mission words each way right on every lane at a latency of 10 word clocks |
| `make logic-sweep` | 6aa9f3f | 300 of 300 eye-centre steps within 0.05 UI, worst 0.029 UI (`doc/logic_eye_sweep.md`) |
| `python3 -m benches.logic --jobs 2 --folder build/logic_pick` | a6cd7a6 (edge centring) | 13 cases, 0 failures, 0 unknown outputs, mission 18,783 word clocks after release in the reset case. The eye-centre sweep was not rerun on this logic |
| `python3 -m benches.logic --jobs 2 --folder build/logic_full` | ab8fd10 (pass bits in rings, shared phase maps and window search) | 13 cases, 0 failures, 0 unknown outputs, mission 18,815 word clocks after release in the reset case, worst lane 0.025 UI (die a) and 0.028 UI (die b) from its window centre. Every lane of every case ended on the same codes and trims as on a6cd7a6 |
| `python3 -m benches.logic --jobs 2 --folder build/logic_full` | 8d89b3c (edge recount, beating model ring, pass bins in the map) | 14 cases, 0 failures, 0 unknown outputs, mission 19,678 word clocks after release in the reset case, worst lane 0.025 UI (die a) and 0.028 UI (die b) from its window centre, lane 0's edges at codes 20 and 37 on the edge card. 61.6 CPU minutes and 35 minutes of wall time with the machine at a load near 9 on 8 cores, with the edge case run on to `trained` (13,812 word clocks) |
| `python3 -m benches.logic --jobs 2 --folder build/logic_full2` | 2c95adb (same logic, edge case stopped at 10,000 word clocks) | 14 cases, 0 failures, 0 unknown outputs, mission 19,678 word clocks after release in the reset case, 54.6 CPU minutes and 36 minutes of wall time at a load near 9 on 8 cores |
| `python3 -m benches.logic --jobs 2 --folder build/logic_full` | 759db3e (the recount back on main, the lock centre of the card in the model) | 14 cases, 0 failures, 0 unknown outputs, mission 19,678 word clocks after release in the reset case, worst lane 0.025 UI (die a) and 0.028 UI (die b), lane 0's edges at codes 20 and 37 on the edge card. 60.0 CPU minutes and 35 minutes of wall time, beside two lane benches in the same three simulation slots |
| `python3 -m benches.logic --jobs 2 --folder build/final` | 616a069 (RTL of 59879d2: rot-to-rot offset, 64-word band scan), Verilator | 17 cases, 0 failures, 20 failed checks in the three listed misses (stage-0 cards and one W = 0.45 UI eye lane), 0 unknown outputs, mission 19,247 word clocks after release in the reset case (die a: calibration 574, band scan 2,590, edge search 1,162, recount 865, sweep 13,150, link 906), worst lane 0.032 UI (die a) and 0.040 UI (die b) from its window centre, lane 0's edges at codes 20 and 37 on the edge card. 5.8 CPU minutes and 3.7 minutes of wall time at a load near 9 on 8 cores |
| `python3 -m benches.logic --jobs 2 --folder build/logic-after` | c25b6c0 (shared run tracker, broadcast struct, synchronisers and centre check), Verilator | the same figures as 0919b90 in every case: 17 cases, 0 failures, 20 failed checks in the three listed misses, 0 unknown outputs, mission 19,247 word clocks after release in the reset case. The result file of every simulation, with its trace of lanes 0 and 1, matched that of 0919b90. 11.5 CPU minutes and 6.0 minutes of wall time on a busier machine than the 8.8 CPU minutes and 4.5 minutes of 0919b90. Run side by side with `--only reset --no-reset-test`, the reset case took 139 s on 0919b90 and 140 s on c25b6c0 |

The trained codes of die a in the reset run of 6aa9f3f are below. Every lane chose band 3 and rot 0.

| lane | detune | trims (samplers 0 to 3) | distance from window centre (UI) |
|---|---|---|---|
| 0 | 24 | 0, 17, 0, 2 | 0.004 |
| 1 | 12 | 16, 16, 1, 1 | 0.008 |
| 2 | 36 | 19, 18, 0, 16 | 0.020 |
| 3 | 12 | 0, 0, 2, 17 | 0.007 |
| 4 | 31 | 16, 2, 0, 0 | 0.021 |
| 5 | 27 | 16, 17, 0, 0 | 0.012 |
| 6 | 15 | 17, 16, 0, 16 | 0.005 |
| 7 | 28 | 16, 0, 16, 16 | 0.020 |
| 8 | 23 | 0, 1, 0, 17 | 0.008 |
| 9 | 40 | 0, 16, 0, 17 | 0.028 |
| 10 | 16 | 0, 16, 17, 16 | 0.015 |
| 11 | 23 | 0, 0, 17, 17 | 0.004 |
| 12 | 29 | 0, 16, 0, 0 | 0.005 |
| 13 | 16 | 18, 0, 1, 16 | 0.005 |
| 14 | 31 | 17, 1, 0, 0 | 0.017 |
| 15 | 26 | 16, 17, 0, 16 | 0.011 |

The simulator is the cost of the bench. On Icarus a bare two-die run, with the model lanes idle, took 27.5
CPU s per 5,000 word clocks, so about 80% of the 110 CPU s of a tt training run, while the model's Python
took under 1% (cocotb's profiler). The bench therefore runs its cases on Verilator. The cocotb runner's own
Verilator build passes `--public-flat-rw`, which keeps every signal reachable and evaluates much of the logic in
every time slot, and the 32 recovered clocks of a two-die run make many slots, so a tt training run took 146
CPU s there. The bench verilates the testbench itself and makes public only what `tests/logic/public.vlt`
names (the testbench, the model lanes and the sequencer's state and recount flag). Each of the two builds
(one and two dies) takes about a minute with two make jobs. A two-die reset run then takes 70 to 80 s and a
one-die run 3 to 6 s. Verilator has no unknown values, so the reset test stays on Icarus, and
`--simulator icarus` runs every case there. The Verilator runs of the RTL of 2daef93 on the tt, ss and ff
cards gave exactly the word clocks and worst lanes of its Icarus runs.

## Limits of the model

The window has sharp edges, and jitter enters only through the card's window width. The ring relocks in a
fixed 70 ns after every code change, and a beating ring runs at its mean frequency, without the phase
slips that make up its beat. The two dies' clocks
have the same frequency and a fixed phase offset (1.73 ns). The model has no temperature drift.
