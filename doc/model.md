# Link model

The link model predicts the data eye at the sampler input from block simulations at the same corner, and
hands the logic's training a lane card that describes one corner's ring, clock path, data eye and
samplers. It is plain NumPy in `model/` and imports no ngspice code. The benches that feed it are in
`benches/blocks.py`, which runs them as parallel ngspice processes, one thread each. The lane and model benches
each run their own block benches, clock side, card and training in their own run folder, and nothing is
cached or read from another bench.

## Pulse responses

`model/pulse.py` turns the blocks into pulse responses at the receive pad. The victim's driver is a
Thevenin source whose open-circuit level, output resistance and linear ramp come from the sst_driver bench.
The bench's pad level into its 80 ohm load gives the open-circuit level, the pull-up and pull-down
resistances are averaged, and the pad capacitance's own pole is taken out of the bench's 20-80% pad edge
before the ramp is formed. Both aggressors are the lane deck's bench sources (vdd through 50 ohm, 60 ps
linear edges). The pad_esd bench's capacitance sits at both ends of every line, and rx_term's 50 ohm loads
each far end.

The package is the coupled three-line channel of `model/channel.py`. Its scikit-rf S-parameters are turned
into Y-parameters, and the terminations are added as nodal admittances, so one solve per frequency gives
the victim's transfer and both crosstalk transfers together. Each is multiplied by the spectrum of a one-bit
pulse with linear ramps and brought back to time by an inverse FFT of 64 UI at 128 samples a UI.

The forwarded clock is modelled the same way on the two-line clock channel, with 1100 on p and 0011 on n.
Its rising differential crossing gives the time origin of the lane card, because the clock lane leaves the
transmitter through the same blocks as the data.

cal_mux, the samplers' input load and their kickback on `din` are not modelled. The kickback is not
small. `benches/din_kickback.sp` holds the pad at a level and clocks four samplers behind cal_mux. At tt,
with the 4 um pad switch that cal_mux had then, it shows 52 mV peak to peak on `din` against 2.4 mV on the
pad. With the pad at 0.4 V (every decision a one) `din` sags up to 14 mV in the middle of the UI, and at
0.05 V (every decision a zero) only 7 mV, so part of the kickback depends on the data and closes the eye.
These are schematic figures of the deck at tt through `python3 -m benches.spice`, with its `level`
parameter at 0.4 and 0.05 V, on 0dcd66f, which added the deck and the figures together. The deck has not been
run on the 20 um switch.

## Eyes

`model/eye.py` computes three eyes from the pulse responses. Each decision is tied to the UI that holds
most of its pulse.

| eye | bits | what it includes | used for |
|---|---|---|---|
| peak distortion | every other cursor and every aggressor cursor at its worst sign | nothing else | worst-case bound |
| PRBS7 | the lane deck's PRBS7 on the victim and on both aggressors (offsets 997 and 1994) | vref_div's level, no noise, jitter or aperture | comparison with the transistor eye |
| statistical | ISI and crosstalk as independent random bits | Gaussian noise at the sampler, a threshold offset, the aperture as a rectangular window, Gaussian clock jitter | margin, card |

The statistical eye builds the voltage distribution of the ISI and crosstalk at each phase on a 0.2 mV
grid, adds the noise and the offset in closed form with the normal CDF, and averages the error rate over
the jitter. The bathtub is that error rate against phase. Its opening at 1e-12 is the horizontal margin,
taken with half a trim LSB of offset left after calibration, of the worse sign. Every error rate is an
estimate under the stated noise and jitter (5 mV and 8 ps rms), and the model prints them with it.

## Lane card

The model bench writes `card_CORNER.json` to its run folder. The 16-lane bit model reads it, and the card
is checked on writing and on reading, so that a missing or malformed key stops both sides.

| key | source |
|---|---|
| `ring.free_running` | ring deck with ien low, counted at codes 0, 15, 16, 31, 32, 47, 48 and 63 of the chosen band and linear between them; each other band is that curve moved to its own mid-code frequency |
| `ring.lock_mhz`, `curve_band`, `curve_codes` | the band nearest 400 MHz at mid-code, swept on every fourth code on the small deck (clk_rx with its 16 injection loads, the ring and clk_buf), half the distance between its lock edges, and every second code with abs(x) below 0.8 |
| `ring.d_ck_ps` | the small deck's tap phases from the Adler fit below, plus each sampler clock's delay after its tap in two cuts of the lane deck (interpolated between them), plus the sampler's clock-to-aperture delay |
| `data.centre_ps`, `height_mv` | statistical eye centre after the clock pad crossing (modulo 1 UI), and its vertical opening at 1e-12 there |
| `data.window_ui` | statistical opening at 1e-12, since each sampler's own row of `ring.d_ck_ps` already carries its tap's spacing error |
| `sampler.trim_*`, `lane0_offsets_mv` | sampler bench at the corner, the same offset for all four samplers of lane 0 |
| `sampler.offset_sigma_mv` | untrimmed offsets of the mismatch bench's first two seeds (eight samplers), and the card is not written when the mismatch bench gives fewer than two offsets |

### Locked phase from the extended Adler equation

The card's tap phases come from a fit rather than from a lock sweep of every code. Inside the lock range,
tap k of the ring locks at

```
phase_k = offset_k + gain * asin(x) + asymmetry * x^2 + tap_term * k * u
x = (f_centre - f_free) / f_lock
u = T_free / T_inj - 1
```

where f_free is the free-running frequency of the code with ien low, and f_centre and f_lock are the centre
and half width of the small deck's lock edges. The offsets hold each tap's static delay, the gain and the
asymmetry give the Adler phase and the difference between its two sides, and the tap term carries the
uninjected stages, which keep T_free/8 each while the injected stage takes up the rest of the period. The
fit (`model/adler.py`) is a linear least-squares solve of the eight offsets, the gain, the asymmetry and the
tap term over every tap at three codes.

The small deck is stepped outwards from the 400 MHz code on every fourth code until it unlocks, which gives
the lock edges. Each code is held until p0's phase settles by the ring bench's rule. The fit takes the measured codes nearest x = -0.6, 0 and 0.6, and every other measured code
with abs(x) below 0.8 must lie within 0.01 UI of it on every tap. Where one does not, or fewer than five
codes are usable, that corner falls back to the full lock sweep on every second code and prints that it
did. The fall-back runs the codes between the first sweep's, again every fourth code outwards from the
400 MHz code, and takes both sweeps as one curve. The bench prints the fit as `adler_gain_ps`, `adler_asymmetry_ps`, `adler_tap_term_ps` and
`adler_check_ui` (the worst checked code), and `full_lock_sweep` as 1 where the corner fell back.
`tests/test_adler.py` checks that a curve made from known parameters is recovered exactly and that a curve
with a 15 ps step at one checked code makes the corner fall back.

## Results

The figures below come from the model on schematic block benches. tt and ss are from
`make model CORNER=tt JOBS=1` and `make model CORNER=ss JOBS=1`, and ff is from the same block benches and
`benches.blocks.evaluate` without the ring runs. The commit these runs were made on is not recorded. They
were written down in 9d41da3 and 90b2692, on the circuits of that day. The transistor eyes are the lane
bench's at the sampler input, 128 bits at each corner, from the CI run (`signoff run signoff/swaplane.toml
-j 3`) whose figures 12e8ebc recorded, again with no commit named for the run. cal_mux (9e178b1) and the
ring have changed since, and none of these runs was repeated on them. No figure comes from an extracted
layout.

| figure | tt | ss | ff |
|---|---|---|---|
| driver resistance, ramp, open-circuit level | 49.2 ohm, 58.5 ps, 1.20 V | 55.9 ohm, 85.8 ps, 1.14 V | 43.7 ohm, 40.6 ps, 1.26 V |
| pad capacitance, vref | 260 fF, 231 mV | 277 fF, 218 mV | 244 fF, 244 mV |
| peak-distortion eye | 390 mV, 0.91 UI | 356 mV, 0.88 UI | 424 mV, 0.91 UI |
| PRBS7 eye with both aggressors, no noise or jitter | 404 mV, 0.92 UI | 368 mV, 0.90 UI | 440 mV, 0.91 UI |
| transistor eye at the sampler input | 364 mV, 0.96 UI | 349 mV, 0.96 UI | 405 mV, 0.96 UI |
| model against transistors, height and width | +11.1%, -4.0% | +5.4%, -6.4% | +8.7%, -4.8% |
| statistical eye at an estimated 1e-12 | 309 mV, 0.745 UI | 274 mV, 0.724 UI | 345 mV, 0.745 UI |
| horizontal margin at an estimated 1e-12 | 0.744 UI | 0.722 UI | 0.743 UI |
| eye centre after the clock pad crossing | 303 ps | 301 ps | 307 ps |

The lane card's clock side at tt and ss comes from the same runs (ff was not run with the ring).

| card figure | tt | ss |
|---|---|---|
| curve band, one-sided lock range | 3, 15.7 MHz | 7, 17.3 MHz |
| curve codes (every second code with abs(x) below 0.8) | 13, codes 6 to 30 | 23, codes 8 to 52 |
| largest spread of the four samplers about 1 UI spacing | 0.059 UI | 0.095 UI |
| error-free window of those cards, which then held the statistical opening less that spread | 0.686 UI | 0.629 UI |
| sampler offset at mid-scale, trim LSB | -6.3 mV, 4.69 mV | -4.2 mV, 3.49 mV |

Every error rate assumes 8 ps rms clock jitter and 5 mV rms noise at the sampler, with the sampler's own
aperture (34, 50 and 24 ps). The comparison uses the aggressors aligned with the victim's driver, and the
width moves by up to 0.07 UI with that alignment.

The model's eye is higher than the transistor eye at every corner. The driver, pads and channel are not the
cause, because the transmitter bench's far-pad eye with quiet neighbours at tt (398 mV, `make tx`,
schematic, recorded in 685fe1f with no commit named) is within 2% of the model under the same conditions
(406 mV, from the model runs above). The rest lies at `din`, where the samplers' kickback, which the
model leaves out, moves the level by a data-dependent amount (see above).

### Training on the card of the same corner

The lane bench at tt (`python3 -m benches.signoff_bench lane --corner tt --jobs 3` at commit 96286d6, with
the logic before its edge centring) built its card from the same-corner clock side and trained both dies on
it in Icarus. The figures are from the bit model on that card, and the card comes from schematic benches.

| figure | tt |
|---|---|
| curve band, one-sided lock range | 2, 16.3 MHz |
| lock edges under clk_rx, curve codes | codes 26 and 60, 14 codes from 30 to 56 |
| largest spread of the four samplers about 1 UI spacing | 0.067 UI |
| error-free window | 0.678 UI |
| untrimmed offset sigma (8 mismatch seeds) | 10.3 mV |
| `training_word_clocks` | 9,999 |
| `centre_error_ui`, worst lane of both dies | 0.080 UI (lane 13 of die a) |
| lane 0: band, detune, rot, trims | 2, 36, 1, 0x11 on all four samplers |
| lane 0 from its window centre in the model | 0.059 UI |

The 8 mismatch seeds of that run left untrimmed offsets from -30.25 to +5.5 mV about a mean of -17.1 mV. The
card keeps only their sigma about that mean, so the model's lanes draw their offsets about zero, and a
common offset of that size is not modelled.

The worst lane is outside the specification's 0.05 UI, and so is lane 0. Six lanes of die a and seven
of die b end more than 0.05 UI from their window centres, although the card's sampler spread alone would
leave a lane centred on its four samplers 0.034 UI from the centre. On the hand-written card, whose taps
have no spread, the worst lane ends 0.028 UI from its centre. The logic now centres each lane on its window
edges, and on this card it ends with the worst lane 0.039 UI from its centre (`python3 -m benches.logic
--train --card tests/cases/lane_card_tt.json` on 0d05829, bit model). 0d05829 added that logic and kept this
card as `tests/cases/lane_card_tt.json`, which the card of 759db3e has replaced since.

A card from the small deck alone (`--no-cut`) moves every tap by clk_buf's delay of 300 to 345 ps, about
half a UI, so the logic picks the other rot (lane 0 at detune 35, rot 0). Such a card at tt
(`make model CUT=no`, schematic card and bit model, recorded in 96286d6 with no commit named for the run)
trains in 9,998 word clocks and ends its worst lane 0.088 UI from its centre. The
model's two training rows therefore barely depend on the cut, while lane 0's codes do.

## Running

```
make model CORNER=ss JOBS=4
```

The bench prints its progress, then its figures as `name = value` lines, and draws the bathtub to
`build/model/CORNER/bathtub.png`. JOBS is the number of parallel ngspice runs. `make model` passes
`--card`, which also measures the ring and the clock path as the lane bench does, in its own runs, writes the lane
card and trains both dies on it with `benches.logic.train`. It then prints `training_word_clocks`,
`centre_error_ui` and lane 0's band, detune, rot and trims. Without `--card` the bench prints the eyes, the
bathtub and `horizontal_margin_ui` only. The sign-off runs it with `--card`. Its cost in CI is given in the
README's CPU budget section, and the cost of each step at tt below.

`make model CUT=no` passes `--no-cut`, which leaves out the two cuts of the lane deck and takes `d_ck`
from the small deck's taps and the sampler's clock-to-aperture delay. Note that such a card lacks
clk_buf's own delay (Training on the card of the same corner), so its codes must never be run on the
transistor lane.

### Cost of the card

Each ngspice and Icarus process of `python3 -m benches.signoff_bench model --card --corner tt --jobs 2` was
timed on its own, before and after the small deck curve was made to stop past each lock edge (schematic).
The two runs were recorded in 74e13ce and 20e9ea2, which name no commit for them.

| step | CPU minutes, 32 curve codes | CPU minutes, curve stopped past the lock edges |
|---|---|---|
| block benches (sst_driver, sampler, pad_esd, vref_div) | 4.5 | 4.6 |
| clock pad waveform | 0.6 | 0.6 |
| ring band scan | 2.0 | 1.8 |
| ring free-running codes (every second code) | 4.0 | 4.0 |
| small deck curve | 17.5 | 13.2 (20 codes) |
| two cuts of the lane deck | 9.5 | 12.9 |
| mismatch bench, 8 seeds | 2.0 | 2.4 |
| training of both dies in Icarus | 2.2 | 2.6 |
| total | 42.4 (26.6 wall) | 42.1 (23.1 wall) |

The second run was made under `signoff sim signoff/swaplane.toml model --corner tt` with `--card` on a fully
loaded machine, where the same two cuts took a third more CPU time, so at the first run's load the card costs
about 36 CPU minutes. The small deck runs once upward and once downward from the 400 MHz code whatever the
number of jobs, and stops at the first code that fails to lock after one that locked. The ss and ff cards took
49 and 47 CPU minutes (`--jobs 2` on 775ed09, schematic, with other runs on the machine). Under `signoff sim
signoff/swaplane.toml model --corner tt` on 3b24188 (schematic card, bit model) with the machine fully loaded,
the whole bench took 56 CPU minutes (35 of wall time), of which the clock measurement took 27, and trained in 13,311 word clocks with the
worst lane 0.039 UI from its window centre.

On the loaded ring the bench computes alone. `signoff sim signoff/swaplane.toml model --corner tt -j 2` on
4f39f8b (schematic, two simulations at a time, other benches on the machine) took 2,133 CPU s and 20 minutes
of wall time. The tt fit missed its check, so the corner swept every second code as well. Each run below was
timed from its deck to its last output, one thread a run.

| step | seconds, tt |
|---|---|
| block benches (sst_driver, sampler, pad_esd, vref_div) | 173 |
| clock pad waveform | 20 |
| ring band scan | 66 |
| ring free-running codes (eight codes) | 104 |
| small deck, every fourth code | 422 |
| small deck, every second code (fall-back) | 672 |
| two cuts of the lane deck | 514 |
| mismatch bench, two seeds to the end of the untrimmed search | 73 |
| training of both dies in Icarus | 156 |

The fall-back now sweeps only the codes between the first sweep's, which took 420 s in the lane bench at tt
on 09d18ed (schematic). With the fit held, the bench would come to about 1,460 CPU s at tt, an estimate from
the table and not a run. The cuts of 4f39f8b waited 20 to 25 periods for lock from a cold start, behind the
clock transmitters and the package. Since 06e4dda the cuts drive the clock pads with the recorded pad
waveform and leave the transmitters and the package out, and their cost has not been measured again here.

The lane bench compares the transistor eye with `benches.blocks.comparison`, which returns the model's
PRBS7 eye and `model_height_error_pct` and `model_width_error_pct`. Pass it the aggressors' timing from
`benches.blocks.aggressor_delay`, because the aggressors' alignment moves the PRBS7 eye's width by a few
hundredths of a UI.
