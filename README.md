# swaplane

swaplane is a 1.6 Gb/s-per-lane die-to-die PHY on IHP SG13G2 (1.2 V CMOS, 1.14 to 1.26 V, -40 to 125 C).
Sixteen single-ended data lanes and a differential 400 MHz forwarded clock cross up to 20 mm of organic
package. Each receive lane deskews the forwarded clock with its own injection-locked ring oscillator, whose
locked phase moves when its free-running frequency is detuned inside the lock range. Every other block is a
plain CMOS circuit. The circuits are hand-written SPICE subcircuits on the kit's devices, and the benches,
the channel model and the measurements are Python around ngspice.

```
 TX slice (one per lane)                              package             RX slice (one per lane)
 d0..d7 @200M -> ser8to4 -> mux4to1 -> sst_driver -> pad_esd ==20 mm== pad_esd -+- rx_term (50 ohm)
                 ^ph0/90/270 ^ph0..270                                          +- cal_mux -> 4 x sampler -> des4to8 -> d0..d7 @200M
                                                                                   ^vref_div  ^trim t0..t4   ^ck0..ck270
 clock lane: ser8to4 -> mux4to1 -> sst_driver send 1100 on each   ==20 mm x2== pad_esd x2, rx_term x2 -> clk_rx
 side of the pair                                                              clk_rx -> ilro (band, detune) -> clk_buf (rot) -> ck0..ck270
 neighbours: two aggressor lanes on the coupled channel, bench PRBS7 sources through 50 ohm
```

clk_rx is shared by the sixteen lanes. Each lane has its own ilro and clk_buf, so its four sampler clocks
follow its own detune code.

## Results

Figures from the transistor lane and the ring bench at the three corners (tt at 1.2 V and 27 C, ss at
1.14 V and 125 C, ff at 1.26 V and -40 C), and from the block benches at tt. Every figure comes from
schematic simulation in ngspice with the kit's models, junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

The lane and ring figures come from the `.ci/run` of 2026-12-20 (`signoff run signoff/swaplane.toml -j 3`, 51
minutes on 8 cores), and the tt lane's wall time from `signoff sim signoff/swaplane.toml lane --corner tt` on
the same day, with the machine to itself.

| lane figure (schematic) | tt | ss | ff | specification |
|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s over 20 mm | 0 of 128 bits | 0 of 128 bits | 0 of 128 bits | 0, at least 127 bits |
| eye height at the sampler input | 364 mV | 349 mV | 405 mV | at least 100 mV |
| eye width at the sampler input | 0.96 UI | 0.96 UI | 0.96 UI | at least 0.55 UI |
| worst sampler's distance from the eye centre | 0.056 UI | 0.056 UI | 0.121 UI | |
| energy per bit, with 1/16 of the clock lane and clk_rx | 5.25 pJ/bit | 4.38 pJ/bit | 6.17 pJ/bit | at most 16 at tt (stretch 10) |
| of which transmitter, receiver, ring and clk_buf, clock share (pJ/bit) | 4.12, 0.28, 0.29, 0.56 | 3.41, 0.24, 0.27, 0.46 | 4.87, 0.33, 0.32, 0.66 | |
| stand-in codes (band, detune, rot) | 2, 56, 0 | 7, 16, 1 | 0, 34, 1 | |
| bench wall time in CI, three benches at a time | 22.6 min | 22.0 min | 24.0 min | |

With the machine to itself, the tt bench took 13.2 minutes, of which 9.1 minutes were the lane transient. At ff the stand-in's codes sample 0.12 UI early, because the clock-path bench
puts the sampler clocks about 70 ps later than they arrive in the lane. The cause is not found yet, and the
eye is wide enough that no bit is lost.

| ring figure (schematic) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | specification |
|---|---|---|---|---|---|---|---|
| chosen band | 3 | 2 | 7 | 7 | 0 | 0 | |
| deskew range with lock held | 0.77 UI | 0.62 UI | 1.08 UI | no figure | 0.56 UI | 0.54 UI | at least 0.5 UI |
| largest step between adjacent detune codes | 0.041 UI | 0.029 UI | 0.046 UI | no figure | 0.032 UI | 0.030 UI | at most 0.05 UI |
| lock range at 400 MHz | 9.4% | 9.6% | 9.0% | | 10.0% | 10.5% | |
| even and odd tap spacing error (UI) | 0.023, 0.052 | 0.026, 0.031 | 0.015, 0.052 | | 0.029, 0.040 | 0.029, 0.024 | |
| phase drift at the code chosen at 27 C | 0.081 UI | -0.094 UI | -0.049 UI | | 0.068 UI | -0.137 UI | |
| start-up from stuck states and from enable | all start | all start | all start | | all start | all start | |

At ss and 125 C every detune code of band 7 locks, so the ring bench finds neither lock edge and prints no
deskew figure. That corner is listed in `signoff/pending`.

| block bench at tt (schematic, 2026-12-20: `make tx`, `make mux`, and `python3 -m benches.spice benches/DECK.sp --corner tt` for each deck) | result |
|---|---|
| TX: each q's setup and hold to its mux window | at least 0.72 UI and 1.17 UI |
| TX: jitter at the mux output, pad eye | 0.0084 UI pp, 398 mV and 0.98 UI |
| mux4to1 data-dependent jitter | 0.0055 UI pp |
| sst_driver pull-up and pull-down resistance, 20-80% edges at the pad | 49.3 and 49.0 ohm, 0.051 and 0.065 UI |
| pad_esd capacitance at 0.3 V | 260 fF with the pad metal |
| sampler clock-to-q at 10 mV, aperture, trim LSB and range | 350 ps, 34 ps, 4.7 mV, +64 and -56 mV |
| sampler q held through the reset half | yes, 2.2 mV largest glitch |
| des4to8 setup and hold at the sampler outputs | 0.91 and 1.09 UI |
| clk_rx delay and duty cycle | 303 ps, 0.50 |
| clk_buf path mismatch, glitches over every rot change instant | 0.0062 UI, none |

![eye at the sampler input, tt](doc/eye_tt.png)

The lane run compares every bit that leaves des4to8 after the ring has locked, with the 16 ring
injection loads on clk_rx and the two aggressors running. A run of 128 bits proves that the lane works,
not a low error rate. Every row that is not met yet is listed in `signoff/pending`.

## Blocks

| block | file | function |
|---|---|---|
| ser8to4 | `circuits/ser8to4.sp` | 8:4 retimer, q2 and q3 launch on ph90 and q0 and q1 on ph270, with the 200 MHz half-word clock ck200 |
| mux4to1 | `circuits/mux4to1.sp` | quarter-rate 4:1 serialiser, bit i while ph_i is high and ph_i+1 low |
| sst_driver | `circuits/sst_driver.sp` | four source-series-terminated segments of rppd and CMOS switches |
| pad_esd | `circuits/pad_esd.sp` | diodevdd_2kv and diodevss_2kv (200 fF) and 50 fF of pad metal |
| rx_term | `circuits/rx_term.sp` | 50 ohm rppd to ground |
| vref_div | `circuits/vref_div.sp` | rppd divider at 0.192 vdd with cap_cmim decoupling |
| cal_mux | `circuits/cal_mux.sp` | NMOS pass switches, din follows the pad, or vref while offsets are trimmed |
| sampler | `circuits/sampler.sp` | PMOS StrongARM with a NOR SR latch and a 5-bit sign-magnitude trim |
| des4to8 | `circuits/des4to8.sp` | retimes the four decisions to ck0 and pairs nibbles into a half-word on the recovered ck200 |
| clk_rx | `circuits/clk_rx.sp` | PMOS-input differential receiver of the forwarded clock, drives 16 ring injections |
| ilro | `circuits/ilro.sp` | four current-starved pseudo-differential stages, 3-bit band and 6-bit detune DACs, on-block rppd bias, enable |
| clk_buf | `circuits/clk_buf.sp` | glitch-free even or odd tap select (rot) and the sampler clock drivers |

The sampler trim is sign-magnitude, t4 = 1 for a positive code. Mid-scale, as the lane runs it until the
offset calibration exists, is t4 = 1 with t0..t3 = 0.

## Running

You need ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy, scipy, scikit-rf, matplotlib, cocotb and pytest, and `signoff`, the sign-off command. `signoff run`
ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job and the tests are:

```
make lane CORNER=tt
make test
```

`make lane` measures the sampler's clock-to-aperture delay, sweeps the ring's band and detune codes, measures
the clock path from the clock pads to each sampler, chooses the codes, then runs the whole transistor lane and
compares the bits. It prints its progress and ends with the figures as `name = value` lines. Its run folder is
`build/lane/CORNER`, and it draws the eye at the sampler input to `build/lane/CORNER/eye.png`. CORNER is tt, ss
or ff.

The band, detune and rot codes come from a stand-in until the logic exists. The stand-in takes the band
whose mid-code frequency lies nearest 400 MHz and locks every second detune code of it. While that sweep
runs, it measures the clock path at mid-code, from the clock pads (driven through the package model) to each
sampler clock. It carries that delay to every usable code along the ring's measured tap phases, and picks the
rot and code that put the worst of the four samplers' apertures nearest the eye centre. The trims stay at mid-scale. The stand-in is listed in
`signoff/pending` as `lane-codes-from-logic`.

Other targets:

| target | what it runs |
|---|---|
| `make ring CORNER=ss` | the ring bench: free-running frequency per band, lock edges, locked phase of all eight taps at every detune code, deskew range and steps, tap spacing, start-up from stuck states |
| `make tx CORNER=ss` | ser8to4, mux4to1 and sst_driver into the pads and channel with PRBS7 |
| `make benches CORNER=ss` | every block deck in `benches/` |
| `make channel` | rewrites the channel ladder `benches/channel_20mm.sp` and `doc/channel_loss.png` |
| `make eye` | redraws `doc/eye_tt.png` from the last tt lane run |

`.ci/run` installs what it needs, runs the tests, runs `signoff run` on each configuration in `signoff/`,
prints each bench's CPU and wall time, and prints `signoff/pending`.

## Channel

The channel (`model/channel.py`) is the project's own coupled three-line microstrip, the victim between two
aggressors, with skin and dielectric loss. Over 20 mm it loses 4.0 dB at 800 MHz with -25 dB of far-end
crosstalk per aggressor. scikit-rf gives its S-parameters, and ngspice gets a 20-section RLGC ladder with
skin and dielectric branches and K couplings. No compliance with any standard is claimed.

![channel loss](doc/channel_loss.png)

## Documents

- `doc/design_review.rst` keeps the design review's findings, their fixes and what covers each.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `signoff/pending` lists every row not met yet and every part of the specification not built yet.
