# Crossed corners

The signed-off corners move process, supply, temperature and passives together: ss is slow MOS at 1.14 V
and 125 C with high-resistance rppd and high capacitance, ff is fast MOS at 1.26 V and -40 C with the
opposite passives. The crossed corners below pull these apart, so that a block which only works because
its slow parts come together is found. They are run by hand, outside CI, and the corners in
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
temperature and with the pad metal's cparasitic.

At ss and -40 C the operating point of the decks with many dynamic latches (`des4to8_start.sp`, and the
ser8to4 clock run of `benches.tx`) does not converge. `des4to8_start.sp` was still in gmin stepping when it
was stopped after 42 minutes, and the ser8to4 clock run stops with "Timestep too small" at its first time
point (`python3 -m benches.spice benches/des4to8_start.sp --corner ss_cold` and `python3 -m benches.tx
--corner ss_cold`, schematic, recorded in efaff77 with no commit named). `ss_cold_shunt` puts 1 Tohm from
every node to ground, which lets the operating point converge in seconds. A dynamic node of 3 fF at 1.2 V
loses about 1 uV to it over one 2.5 ns float (1.2 pA for 2.5 ns, by hand and not simulated), so use it only
where `ss_cold` does not converge.

## Running

Run a block deck, the mux and transmitter benches, or the ring deck at a crossed corner as you would at a
signed-off one:

```
python3 -m benches.spice benches/sst_driver.sp --corner ss_cold --folder build/runs/sst_driver/ss_cold
python3 -m benches.mux --corner ff_hot_low
python3 -m benches.tx --corner ss_cold_shunt
python3 -m benches.spice benches/rx_front.sp --corner ff_res_wcs
```

The ring check (`make ring-crossed`, or `python3 -m benches.ring_crossed --corner C --jobs 2` for one corner)
runs the ring bench's own deck on the lane's load at a crossed corner. It chooses the band and counts its
free-running curve as the ring bench does, sweeps the lock on every fourth code with each code held until it
settles, and starts the ring from enable at the code nearest the lock centre. It prints the band, the lock
edges, k, the deskew range and phase gain over the run codes, and startup_ok. The largest step between
adjacent codes needs the full ring bench.
Its one recorded run so far is `python3 -m benches.ring_crossed --corner sf --jobs 2` on 6755861 (schematic),
which chose band 2 and found lock edges 16 and 56, 8 codes used, a deskew range of 0.545 UI, a phase gain of
0.372 UI, k of 1.60 and startup held, in 769 CPU s. That run held a stride through a major carry for the
plain 5 periods, where the check now gives it the carry hold. The other crossed corners have not been run on it, so the
table below holds no figure from it.

The ilro rows of the table below come from the earlier check on the ring of that time, which ran
`benches/ring.sp` at code 32 with ideal injection. It free-ran two bands and then injected for 80 ns from a
running ring and from enable, for example at ss_cold:

```
python3 -m benches.spice benches/ring.sp --corner ss_cold --cells ilro --param band=6 --param code=32 --param inject=0
python3 -m benches.spice benches/ring.sp --corner ss_cold --cells ilro --param band=6 --param code=32 --param inject=1 --param tstop=80n
python3 -m benches.spice benches/ring.sp --corner ss_cold --cells ilro --param band=6 --param code=32 --param inject=1 --param tstop=80n --param en_start=0
```

A running ring counted as locked when its p0 ran within 0.1 MHz of 400 MHz over 60 to 80 ns.

## Results

Every figure comes from schematic simulation in ngspice on 2026-12-20, with the commands above. The
commit of each run is not recorded. The runs were made on branch crossed, whose corners came in d1ce01d,
with cal_mux and vref_div as mended in 9e178b1 (What changed, below), and the figures were recorded in
efaff77, cc5e6d0 and 0ea016d. The decks are run once each, so the error counts prove that a block works
there, not a low error rate. A cell reads "not run" where the
deck was not run at that crossing. Misses are marked **miss**.

| block, figure | budget | ss_cold | ff_hot_low | ss_res_bcs | ff_res_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| ser8to4, worst q setup and hold to its mux window, bit errors | 0.15 UI each | 0.66 and 1.20 UI, 0 of 136 | 0.79 and 1.13 UI, 0 of 136 | not run | not run | 0.76 and 1.14 UI, 0 of 136 | not run |
| mux4to1, data-dependent jitter, bit errors | below 0.05 UI | 0.0065 UI, 0 of 132 | 0.0078 UI, 0 of 132 | not run | not run | 0.0100 UI, 0 of 132 | 0.0178 UI, 0 of 132 |
| sst_driver, pull-up and pull-down resistance | 42.5 to 57.5 ohm | 54.1 and 53.1 | 45.2 and 46.8 | 47.8 and 47.2 | 51.5 and 52.1 | 48.7 and 49.1 | 49.8 and 49.0 |
| sst_driver, slowest 20-80% pad edge between settled levels | below 0.25 UI | 0.207 UI | 0.112 UI | 0.165 UI | 0.103 UI | 0.117 UI | 0.126 UI |
| transmitter (`benches.tx`), worst q setup and hold, jitter at out, bit errors, pad eye | | 0.62 and 1.22 UI, 0.016 UI, 0 of 170, 387 mV and 0.97 UI (ss_cold_shunt) | not run | not run | not run | not run | not run |
| pad_esd, capacitance at 0.3 V with pad metal | 200 fF within 10% and 50 fF | 255.8 fF | 266.8 fF, **miss** (221.8 fF of diode) | 266.8 fF, **miss** | 253.7 fF | 259.9 fF | 259.9 fF |
| rx_term | 45 to 55 ohm | 54.1 | 45.7 | 45.7 | 54.1 | 49.9 | 49.9 |
| vref_div, ripple and current | below 5 mV, below 100 uA | 2.1 mV, 67 uA | 3.3 mV, 80 uA | 2.6 mV, 80 uA | 3.1 mV, 75 uA | 3.1 mV, 77 uA | 2.8 mV, 77 uA |
| cal_mux, pole at the 0.45 V level and at mid-level | above 5 GHz | 5.5 and 38 GHz | 22.6 and 46 GHz | 13.7 and 39 GHz | 28.0 and 65 GHz | 16.7 and 50 GHz | 24.0 and 58 GHz |
| cal_mux, worst din error against pad or vref | below 1 mV | 0.000001 mV | 0.033 mV | 0.0013 mV | 0.00003 mV | 0.00003 mV | 0.0003 mV |
| sampler, clock-to-q at 10 mV and at 100 mV | 0.4 UI (250 ps) at ss | 537 and 389 ps, **miss** | 298 and 240 ps | not run | not run | 337 and 266 ps | 362 and 288 ps |
| sampler, aperture, trim LSB, smaller trim reach, q held | 62 ps, 6 mV, 40 mV, yes | 50 ps, 5.2 mV, 62 mV, yes | 33 ps, 3.6 mV, 44 mV, yes | not run | not run | 32 ps, 4.8 mV, 56 mV, yes | 38 ps, 4.6 mV, 55 mV, yes |
| des4to8, setup and hold at the sampler outputs, bit errors | setup 0.3 UI | 0.96 and 1.04 UI, 0 of 136 (0.33 and 1.49 UI with tcq 540 ps) | 0.90 and 1.10 UI, 0 of 136 | not run | not run | not run | not run |
| des4to8_hold, bit errors, largest level loss | | 0 of 64, 148 mV | 0 of 64, 156 mV | not run | not run | not run | not run |
| des4to8_start, ck200 of the free copies, first pulse after release | 200 MHz, 4 UI | 200 MHz, 3.97 UI (ss_cold_shunt) | not run | not run | not run | not run | not run |
| clk_rx, delay and duty cycle | | 385 ps, 0.505 | 286 ps, 0.500 | 400 ps, 0.503 | 236 ps, 0.500 | 294 ps, 0.504 | 313 ps, 0.498 |
| clk_buf, path mismatch, glitches, select errors | below 0.02 UI, none | 0.0071 UI, 0, 0 | 0.0058 UI, 0, 0 | not run | not run | not run | not run |
| ilro, code 32 free-running in the bands run | | band 6 390.0, band 7 405.5 MHz | band 0 395.3, band 1 422.1 MHz | band 0 356.4, band 2 396.1, band 4 428.9, band 6 456.4 MHz | band 0 312.4, band 1 337.6, band 3 385.1, band 4 406.6 MHz | band 2 405.9, band 3 429.6 MHz | band 2 375.3, band 3 397.4 MHz |
| ilro, p0 over 60 to 80 ns when injected, running and from enable (tt, band 2: 401.65 MHz from enable) | running: locked | band 6: 399.95 and 403.6 MHz | band 0: 400.00 and 400.00 MHz | band 2: 400.00 and 401.43 MHz | band 3: 400.00 and 400.12 MHz | band 2: 399.98 and 400.21 MHz | band 3: 400.00 and 400.54 MHz |

The transmitter and des4to8_start rows of ss_cold come from `ss_cold_shunt`, for the reason given under
Corners.

Started from enable, the ring settles slowly at every corner run. At ss_cold, in a 200 ns run with enable
at 10 ns, p0 runs at 408.3 MHz over 40 to 60 ns and 400.71 MHz over 80 to 100 ns, and it stays within
0.1 MHz of 400 MHz from about 100 ns on. At tt, band 2 from enable runs at 408.9 MHz over 40 to 60 ns and
401.65 MHz over 60 to 80 ns, so the slow settling from enable is not special to ss_cold. These runs are the
ring deck's start from enable above, schematic, recorded in efaff77 and cc5e6d0 with no commit named.

The ring's frequency follows rppd more than the MOS corner. At code 32 band 6 runs at 456.4 MHz at
ss_res_bcs (ss MOS with low rppd), while band 1 runs at 337.6 MHz at ff_res_wcs (ff MOS with high
rppd). The band that reaches 400 MHz moves from band 6 or 7 at ss to about band 2 at ss_res_bcs, and
from band 0 at ff to about band 3 at ff_res_wcs. In both cases a band still reaches 400 MHz.

## What changed

Two blocks missed their budgets in the new `benches/rx_front.sp`, which had no bench before. Both misses
showed at the signed-off corners as well as at the crossings. cal_mux's pass switch was widened and
vref_div's capacitor enlarged, as given with their figures before and after in Design failures
(`doc/failures.md`), sections cal_mux and vref_div. Both changes load the lane, because the wider switch adds a
few fF of junction to the pad and to din. Every lane bench run since 9e178b1 carries them.

The misses below are not mended.

| block | crossing | figure | budget | reason |
|---|---|---|---|---|
| pad_esd | 125 C (ff_hot_low, ss_res_bcs, and the signed-off ss) | 221.8 fF of diode (266.8 fF less 45 fF of pad metal at cap bcs) | 200 fF within 10% | The ESD cells have no process corner, and their capacitance rises with temperature. The block is four kit cells of 52 fF at 27 C, and three would be 21% low, so the cell count cannot recentre it. |
| sampler | ss_cold | clock-to-q 537 ps at 10 mV and 389 ps at 100 mV | 0.4 UI (250 ps) at ss | The signed-off ss gives 485 and 380 ps (`python3 -m benches.spice benches/sampler.sp --corner ss`, schematic, recorded in 0ea016d with no commit named for the run), and tt gives 350 ps at 10 mV (`make benches`, schematic, recorded in 685fe1f with no commit named), so this is not a crossing-only miss. A faster sampler is a change of its latch and tail. The des4to8 row above gives its setup with the measured clock-to-q instead. |

## What was not run

With one ngspice run at a time, the digital decks (ser8to4, mux4to1, des4to8, des4to8_hold,
des4to8_start, clk_buf) and the sampler were not run at the passive crossings. Their only passives are cparasitic wire loads, and the
signed-off corners bound them there: ss_res_bcs has less wire load than ss and ff_res_wcs more than ff.
At sf and fs only clk_rx, pad_esd, sst_driver, mux4to1, the sampler, rx_front and the ring check were run, and ser8to4 at sf. The
transmitter bench ran at ss_cold only, and none of the sf_cold, sf_hot, fs_cold and fs_hot corners was
run. Neither the lane nor the full ring bench (`benches.ring`, every code at both temperature ends) was
run at any crossed corner.
