# Crossed corners

The signed-off corners move process, supply, temperature and passives together: ss is slow MOS at 1.14 V
and 125 C with high-resistance rppd and high capacitance, ff is fast MOS at 1.26 V and -40 C with the
opposite passives. The crossed corners below pull these apart, so that a block which only works because
its slow parts come together is found. They are run outside CI, and the corners in
`signoff/swaplane.limits.toml` are unchanged.

## Corners

`benches/spice.py` knows each crossed corner by name (its `CROSSED` table), so every driver that takes
`--corner` accepts it.

| corner | MOS | vdd | temperature | rppd | cap_cmim and cparasitic | diodes |
|---|---|---|---|---|---|---|
| `ss_cold` | ss | 1.14 V | -40 C | wcs | wcs | dio_ss |
| `ff_hot_low` | ff | 1.14 V | 125 C | bcs | bcs | dio_ff |
| `ss_res_bcs` | ss | 1.14 V | 125 C | bcs | bcs | dio_ss |
| `ff_res_wcs` | ff | 1.26 V | -40 C | wcs | wcs | dio_ff |
| `sf`, `fs` | sf, fs | 1.2 V | 27 C | typ | typ | dio_tt |
| `sf_cold`, `sf_hot`, `fs_cold`, `fs_hot` | sf, fs | 1.2 V | -40 C, 125 C | typ | typ | dio_tt |
| `ss_cold_shunt` | as `ss_cold`, with `.option rshunt=1e12` | | | | | |

The kit has diode corners for tt, ss and ff only, so sf and fs take dio_tt. The ESD diodes
(diodevdd_2kv, diodevss_2kv) have no process corner at all, so the pad capacitance moves only with
temperature and with the pad metal's cparasitic. Note that ss_cold is also the ring bench's signed-off
point "ss at -40 C".

At ss and -40 C the nodes of the dynamic latches float between clock edges, and only off-state leakage
defines them at the operating point. ngspice's default sparse solver then finds no operating point for
the transmitter bench's two decks, which now solve with KLU as the lane deck does. `des4to8_start.sp` finds
none with either solver at ss_cold, nor at fs_cold. ngspice then starts from a transient operating point
that drops the deck's .ic start states, which the deck refuses since 9804d4c. `ss_cold_shunt` puts 1 Tohm
from every node to ground, which lets that deck converge with its start states held. A dynamic node of 3 fF at 1.2 V loses about 1 uV to it over one 2.5 ns float (1.2 pA for 2.5 ns,
by hand and not simulated), so use it only where `ss_cold` does not converge.

## Running

`make crossed` runs every block deck of the Makefile's `DECKS`, the mux4to1 bench and the transmitter bench
at every crossed corner, one run at a time, and lists the runs that failed at the end. Set `CROSSED` to run
fewer corners. One deck at one corner runs as at a signed-off corner:

```
python3 -m benches.spice benches/sst_driver.sp --corner ss_cold --folder build/runs/sst_driver/ss_cold
python3 -m benches.mux --corner ff_hot_low
python3 -m benches.tx --corner ss_cold
```

The ring check (`make ring-crossed`, or `python3 -m benches.ring_crossed --corner C --jobs 2` for one corner)
runs the ring bench's own deck on the lane's load. It chooses the band and counts its free-running curve as
the ring bench does, sweeps the lock on every fourth code with each code held until it settles, and starts
the ring from enable at the code nearest the lock centre. It prints the band, the lock edges, k, the
deskew range and phase gain over the run codes, and startup_ok. Its lock edges lie on run codes, up to
three codes inside the true ones, and its deskew range spans the run codes only, so it reads the range low
and k high. At ss_cold and ff (-40 C) it gives 0.660 and 0.474 UI where the full ring bench gives 0.945 and
0.609 UI. Where the check comes near 0.5 UI, run the full bench at that corner (`python3 -m benches.ring
--corner C --jobs 2`), as was done for ff_res_wcs and fs_hot below.

## Results

Every figure is schematic (ngspice on the transistor netlist), from one run of each deck at each corner on
2026-12-24. The decks ran on e6fa90d with the commands above, each in its own folder, apart from the runs
named in the table of runs below. The error counts prove that a block works at a corner, not a low error
rate. Misses are marked **miss**.

| runs | commit |
|---|---|
| sst_driver, ser8to4, mux4to1, transmitter, pad_esd, sampler, clk_rx, des4to8, des4to8_hold, des4to8_start and the ring check | e6fa90d |
| transmitter at ss_cold, on KLU | 28fd1b4 |
| rx_front and din_kickback, after the cal_mux and din_kickback changes below | 1d807c1 |
| full ring bench at ff_res_wcs and fs_hot | 1d807c1 |
| clk_buf, after its change below, and at tt, ss and ff | ac7bbe1 |
| des4to8_start with its start-state check, at every crossing, ss_cold_shunt, ss and ff | 9804d4c |

### Transmit side

| figure | budget | ss_cold | ff_hot_low | ss_res_bcs | ff_res_wcs | sf | fs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ser8to4, worst q setup and hold to its mux window (UI) | 0.15 UI each | 0.66, 1.20 | 0.79, 1.13 | 0.66, 1.19 | 0.82, 1.11 | 0.76, 1.14 | 0.74, 1.14 | 0.77, 1.14 | 0.76, 1.15 | 0.74, 1.14 | 0.74, 1.15 |
| ser8to4, bit errors in 136 | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mux4to1, data-dependent jitter (UI) | below 0.05 UI | 0.0065 | 0.0078 | 0.0013 | 0.0003 | 0.0100 | 0.0178 | 0.0101 | 0.0161 | 0.0176 | 0.0095 |
| mux4to1, bit errors in 132 | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sst_driver, pull-up and pull-down resistance (ohm) | 42.5 to 57.5 ohm | 54.1, 53.1 | 45.2, 46.8 | 47.8, 47.2 | 51.5, 52.1 | 48.7, 49.1 | 49.8, 49.0 | 48.1, 48.4 | 49.7, 50.8 | 49.0, 48.3 | 50.8, 50.7 |
| sst_driver, slowest 20-80% pad edge between settled levels (UI) | below 0.25 UI | 0.207 | 0.112 | 0.165 | 0.103 | 0.117 | 0.126 | 0.107 | 0.141 | 0.120 | 0.143 |
| transmitter, worst q setup and hold (UI) | 0.15 UI each | 0.62, 1.22 | 0.76, 1.16 | 0.62, 1.23 | 0.80, 1.13 | 0.73, 1.17 | 0.71, 1.17 | 0.74, 1.17 | 0.73, 1.17 | 0.72, 1.16 | 0.71, 1.18 |
| transmitter, jitter at out (UI) | below 0.05 UI | 0.0161 | 0.0131 | 0.0070 | 0.0047 | 0.0172 | 0.0193 | 0.0167 | 0.0234 | 0.0192 | 0.0102 |
| transmitter, bit errors | none | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 171 | 0 of 170 | 0 of 171 | 0 of 171 |
| transmitter, eye at the far pad | | 387 mV, 0.97 UI | 367 mV, 0.97 UI | 360 mV, 0.98 UI | 436 mV, 0.98 UI | 399 mV, 0.97 UI | 397 mV, 0.96 UI | 403 mV, 0.98 UI | 398 mV, 0.95 UI | 399 mV, 0.96 UI | 395 mV, 0.98 UI |

mux4to1's jitter is the difference between its rising and falling delays, which match by chance at
ss_res_bcs and ff_res_wcs. The skewed corners move it most.

### Receive front

| figure | budget | ss_cold | ff_hot_low | ss_res_bcs | ff_res_wcs | sf | fs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pad_esd, capacitance at 0.3 V with pad metal (fF) | | 255.8 | 266.8 | 266.8 | 253.7 | 259.9 | 259.9 | 249.7 | 270.3 | 249.7 | 270.3 |
| pad_esd, ESD part, less the pad metal (fF) | 200 fF within 10% | 200.8 | 221.8 **miss** | 221.8 **miss** | 198.7 | 209.9 | 209.9 | 199.7 | 220.3 **miss** | 199.7 | 220.3 **miss** |
| rx_term (ohm) | 45 to 55 ohm | 54.1 | 45.7 | 45.7 | 54.1 | 49.9 | 49.9 | 49.9 | 50.1 | 49.9 | 50.1 |
| vref_div, ripple with four samplers (mV) | below 5 mV | 2.12 | 3.27 | 2.59 | 3.13 | 3.08 | 2.81 | 3.11 | 3.00 | 2.85 | 2.71 |
| vref_div, current (uA) | below 100 uA | 67.5 | 80.0 | 80.0 | 74.6 | 77.3 | 77.3 | 78.0 | 75.9 | 78.0 | 75.9 |
| cal_mux, pole at the 0.45 V level, two samplers evaluating (GHz) | above 5 GHz | 5.46 | 22.1 | 13.3 | 27.7 | 16.5 | 23.7 | 14.2 | 17.8 | 20.8 | 23.8 |
| cal_mux, pole at mid-level (GHz) | above 5 GHz | 35.9 | 43.8 | 36.5 | 62.7 | 47.3 | 54.2 | 48.0 | 41.7 | 56.5 | 47.6 |
| cal_mux, worst din error against pad or vref (mV) | below 1 mV | 0.000001 | 0.0033 | 0.0001 | 0.00003 | 0.00001 | 0.00004 | 0.000003 | 0.0003 | 0.00001 | 0.0016 |
| din_kickback, din, pad and vref peak to peak (mV) | vref below 5 mV | 17.1, 1.78, 1.68 | 18.0, 3.88, 3.09 | 14.8, 2.25, 1.97 | 19.7, 5.49, 3.01 | 18.7, 3.71, 2.88 | 14.7, 3.34, 2.60 | 19.6, 3.64, 2.91 | 18.8, 3.72, 2.80 | 15.3, 3.34, 2.65 | 15.1, 3.42, 2.51 |
| sampler, clock-to-q at 10 mV and 100 mV (ps) | 0.4 UI (250 ps) at ss | 537 **miss**, 389 **miss** | 298, 240 | 477 **miss**, 372 **miss** | 251, 204 | 337, 266 | 363, 288 | 341, 264 | 331, 266 | 365, 285 | 356, 287 |
| sampler, aperture (ps) | below 62 ps | 50.4 | 32.8 | 49.6 | 24.2 | 32.0 | 37.5 | 31.2 | 33.6 | 37.1 | 38.3 |
| sampler, trim LSB and smaller trim reach (mV) | below 6 mV, 40 mV | 5.21, 62.1 | 3.63, 43.7 | 3.52, 43.9 | 5.65, 63.3 | 4.78, 56.3 | 4.60, 55.3 | 5.62, 64.2 | 3.78, 45.8 | 5.42, 63.6 | 3.63, 44.5 |
| sampler, q held through the reset half, worst glitch (mV) | held | 3.3 | 1.2 | 1.8 | 2.3 | 1.8 | 2.6 | 2.1 | 1.3 | 3.2 | 1.8 |
| clk_rx, delay (ps) and duty cycle | | 386, 0.505 | 286, 0.500 | 400, 0.503 | 236, 0.500 | 294, 0.504 | 313, 0.498 | 283, 0.505 | 310, 0.504 | 300, 0.499 | 327, 0.497 |

The sampler's clock-to-q budget is set at ss, where the sampler misses it too (485 ps at 10 mV), so only the
crossings with ss MOS are held to it. At tt the sampler gives 350 ps (README, Results).

### Deserialiser and sampler clocks

| figure | budget | ss_cold | ff_hot_low | ss_res_bcs | ff_res_wcs | sf | fs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| des4to8, setup and hold at the sampler outputs with 150 ps clock-to-q (UI) | setup 0.3 UI | 0.956, 1.038 | 0.896, 1.099 | 0.961, 1.032 | 0.871, 1.125 | 0.911, 1.084 | 0.903, 1.092 | 0.909, 1.086 | 0.914, 1.080 | 0.901, 1.094 | 0.909, 1.086 |
| des4to8, largest sampler clock-to-q that leaves 0.3 UI (ps) | above the sampler's | 560 | 523 | 563 | 507 | 532 | 527 | 531 | 534 | 526 | 530 |
| des4to8, bit errors in 136 | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| des4to8_hold, bit errors in 64 | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| des4to8_start, ck200 of the free copies (MHz), first pulse after release (UI) | 200 MHz, 4 UI | start states not held **miss**; 200, 3.968 at ss_cold_shunt | 200, 3.968 | 200, 3.944 | 200, 3.968 | 200, 3.976 | 200, 3.960 | 200, 3.968 | 200, 3.976 | start states not held **miss** | 200, 3.968 |
| clk_buf, path mismatch (UI) | below 0.02 UI | 0.0070 | 0.0058 | 0.0079 | 0.0047 | 0.0062 | 0.0059 | 0.0059 | 0.0065 | 0.0055 | 0.0062 |
| clk_buf, narrowest low phase after a return to rot 0 (UI) | 1.5 UI | 1.558 | 1.525 | 1.555 | 1.523 | 1.523 | 1.558 | 1.521 | 1.520 | 1.555 | 1.553 |
| clk_buf, glitches and select errors | none | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

On ac7bbe1 clk_buf gives 1.542, 1.555 and 1.523 UI at tt, ss and ff, with no glitch, and 212 ps from tap to
ck0 at tt. The sampler's clock-to-q at ss_cold (537 ps) still leaves des4to8 its 0.3 UI (560 ps).

### Ring

The ring check ran at every crossing. A band reaches 400 MHz everywhere and start-up from enable held at
every corner.

| figure | plan or row | ss_cold | ff_hot_low | ss_res_bcs | ff_res_wcs | sf | fs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen band | | 6 | 1 | 3 | 4 | 2 | 4 | 2 | 2 | 4 | 4 |
| lock edges (codes, m for mirrored) | | 10, 58 | 12, 56 | 3, 67.9 m | 14, 50 | 16, 52 | 1.1 m, 42 | 20, 56 | 7, 51 | 1.6 m, 41 | 4.7 m, 45 |
| lock range (% of 400 MHz) | at least 6.5% | 9.18 | 11.48 | 11.50 | 9.68 | 9.01 | 9.54 | 9.32 | 10.45 | 9.66 | 8.79 |
| fine range over lock range (k) | 1.2 to 1.45 | 1.32 | 1.44 | 0.91 **miss** | 1.76 **miss** | 1.76 **miss** | 1.53 **miss** | 1.77 **miss** | 1.42 | 1.59 **miss** | 1.57 **miss** |
| run codes inside abs(x) < 0.8 | | 9 | 8 | 14 | 7 | 8 | 8 | 8 | 8 | 7 | 7 |
| deskew range over the run codes (UI) | | 0.660 | 0.475 | 0.890 | 0.407 | 0.548 | 0.502 | 0.593 | 0.493 | 0.457 | 0.389 |
| phase gain (UI per unit of x) | within 1.5 times | 0.482 | 0.359 | 0.561 | 0.292 | 0.338 | 0.346 | 0.365 | 0.375 | 0.359 | 0.312 |
| startup_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The full ring bench ran at the two crossings where the check reads lowest against the signed-off ff's
0.474 UI at ff:

| full ring bench | ff_res_wcs (-40 C) | fs_hot (125 C) |
|---|---|---|
| band, lock edges | 4, 13 and 54 | 4, 2.7 (mirrored) and 47 |
| k, usable codes | 1.55, 33 | 1.44, 35 |
| deskew_range (at least 0.5 UI) | 0.613 UI | 0.601 UI |
| deskew_step (at most 0.05 UI) | 0.035 UI | 0.033 UI |
| startup_ok (bands 0 and 7 from four states, ien toggled) | 1 | 1 |
| carry unlocks, carry excursion | 0, 0.046 UI | 0, 0.045 UI |
| CPU | 1,094 s | 946 s |

Both deskew rows hold there, with about the margin of the signed-off ff (0.609 UI). The check's k reads
0.13 and 0.21 above the bench's there, so the k misses of the check at sf, fs, sf_cold and fs_cold may lie inside 1.45 on the full
bench, which was not run there. k below 1 at ss_res_bcs and above 1.45 on the full bench at ff_res_wcs
are real, and the signed-off points show the same spread (ring-detune-dac in `signoff/pending`). Over the
crossings the phase gain spreads 1.92 times, against 1.60 times at the signed-off points, and the band step
exceeds half the lock range at eight crossings and at the signed-off ff. Both belong to the same detune unit.

## What changed

Two blocks were mended where they missed at a crossing, and both changes load the lane. With both, the
clean-clone CI run of 01bf499 ran the lane without error in 128 bits at tt, ss and ff and met every ring row,
and the sampling point moved from 0.067, 0.083 and 0.096 UI (d38a468) to 0.073, 0.081 and 0.081 UI.

- cal_mux's pole at ss_cold had fallen to 4.74 GHz since the vref switch was sized as the pad switch
  (cbc96af), because its junction adds to din. Both switches are now 24 um in twelve fingers (1d807c1),
  which gives 5.46 GHz at ss_cold, 9.57 GHz at ss and 19.6 GHz at tt.
- clk_buf's low phase after a return to rot 0 was 1.4958, 1.4935 and 1.4907 UI at sf, sf_cold and sf_hot on
  every output (64 short pulses a run, on e6fa90d), because the rising path holds the fast NMOS of sf where the falling
  path holds its slow PMOS. The select stage's mid NMOS is now 0.6 um (ac7bbe1), which holds 1.520 UI or
  more at every corner and crossing and adds about 12 ps from tap to sampler clock.

Three benches were mended. des4to8_start checks that every copy starts from its .ic state (9804d4c). The transmitter bench and the lane's ck200 deck solve with KLU (28fd1b4), and
din_kickback reads vref over the last clock period (850f5a5), after vref_div has taken up the samplers'
load. Before that change it read vref's settling as kickback (5.0 to 5.4 mV at five crossings).

Earlier, on 9e178b1, cal_mux's pass switch was widened and vref_div's capacitor enlarged, as recorded in
Design failures (`doc/failures.md`), sections cal_mux and vref_div.

## Misses not mended

| block | crossing | figure | budget | reason |
|---|---|---|---|---|
| pad_esd | every 125 C corner (ff_hot_low, ss_res_bcs, sf_hot, fs_hot and the signed-off ss) | 220.3 to 221.8 fF of diode | 200 fF within 10% | The ESD cells have no process corner, and their capacitance rises with temperature. One diode pair of the four is a step of 25%, so the pair count cannot recentre it (pad-esd-hot). |
| sampler | ss_cold | clock-to-q 537 ps at 10 mV and 389 ps at 100 mV | 0.4 UI (250 ps) at ss | The signed-off ss gives 485 and 380 ps, so this is not a crossing-only miss (sampler-clk-to-q). Six resizes of the latch and NOR latch devices were slower. des4to8 keeps 0.3 UI of setup with 560 ps. |
| des4to8_start | ss_cold, fs_cold | no operating point, so the copies do not start from their .ic states | every copy starts from its state | The floating latch nodes of the nine copies are held only by leakage. Gmin and source stepping fail with the sparse solver and with KLU (a copy of the deck with `.option klu`, 165 CPU s at ss_cold on 9804d4c). At ss_cold_shunt the states hold and the deck passes. fs_cold has no shunt corner, and a copy of the deck with 1 Tohm shunts held its states there and passed (200 MHz, 3.960 UI, on e6fa90d). Before 9804d4c the deck printed passing figures at fs_cold from other start states (des4to8-start-ss-cold). |
| ilro | ss_res_bcs, ff_res_wcs and the sf and fs crossings | k of 0.91 to 1.77 on the check, 1.55 on the full bench at ff_res_wcs | 1.2 to 1.45 | The detune unit does not track the lock range over rppd against MOS (ring-detune-dac). The deskew rows hold on the full bench. |

## What was not run

The lane, the model, the sampler offset bench and the logic's timing were not run at any crossed corner.
The full ring bench ran at ff_res_wcs and fs_hot only. The transmitter bench at corners other than ss_cold
and tt, and the other blocks, were not rerun after the KLU change, and of the receive front only rx_front and
din_kickback were rerun after the cal_mux change.
