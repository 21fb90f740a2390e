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

Figures from the transistor lane and the block benches at the typical corner (tt, 1.2 V, 27 C). Every
figure comes from schematic simulation in ngspice with the kit's models, junction areas and estimated wire
loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

The lane figures come from `signoff sim signoff/swaplane.toml lane --corner tt`, run on 2026-12-20 (stand-in
codes band 2, detune 32, rot 1). The ring figures come from `signoff sim signoff/swaplane.toml ring --corner tt`
on the same day, at the two temperatures of its rows.

| figure | result | specification | source |
|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s, 20 mm | 0 of 128 bits | 0, at least 127 bits | lane bench, tt, schematic |
| eye height at the sampler input | 373 mV | at least 100 mV | lane bench, tt, schematic |
| eye width at the sampler input | 0.96 UI | at least 0.55 UI | lane bench, tt, schematic |
| worst sampler's distance from the eye centre | 0.018 UI | | lane bench, tt, schematic |
| energy per bit, with 1/16 of the clock lane and clk_rx | 5.24 pJ/bit | at most 16 (stretch 10) | lane bench, tt, schematic |
| of which transmitter, receiver, ring and clk_buf, clock share | 4.12, 0.28, 0.28, 0.56 pJ/bit | | lane bench, tt, schematic |
| deskew range with lock held, -40 and 125 C | 0.77 and 0.62 UI | at least 0.5 UI | ring bench, tt, schematic |
| largest step between adjacent detune codes, -40 and 125 C | 0.041 and 0.028 UI | at most 0.05 UI | ring bench, tt, schematic |
| lock range at 400 MHz, -40 and 125 C | 9.4 and 9.5% | | ring bench, tt, schematic |
| phase drift at the 27 C code, -40 and 125 C | 0.081 and -0.094 UI | | ring bench, tt, schematic |
| lane bench wall time (one ngspice thread a run) | 13.7 min, of which 9.4 min the lane transient | | lane bench, tt |

The lane run compares every bit that leaves des4to8 after the ring has locked, with the 16 ring
injection loads on clk_rx and the two aggressors running. A run of this length proves that the lane
works, not a low error rate. The slow and fast corners run in CI, and their rows are listed in
`signoff/pending` until they are met.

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
whose mid-code frequency lies nearest 400 MHz, measures the clock path at three detune codes, carries those
delays to every usable code along the ring's measured tap phases, and picks the rot and code that put the
worst of the four samplers nearest the eye centre. The trims stay at mid-scale. The stand-in is listed in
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
