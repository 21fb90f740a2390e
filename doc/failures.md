# Design failures

Each entry names what failed, why, and what changed. Entries are grouped by block and kept after the fix.
An entry names the run behind its figures where one was recorded, and otherwise the commit that recorded them.

The entries from Channel to sampler, apart from cal_mux and vref_div, were written with the first cut of the
lane (fc46362) or soon after it (e2067f7). Their figures come from each block's own bench deck at the corners
named (`benches/BLOCK.sp`, schematic), and those of the channel from the fit in `model/channel.py` (model). No
commit was recorded for those runs. The figures after each change belong to the blocks as committed in
fc46362, which main still holds, and the figures before a change come from states that were never committed.

## Channel

- **Crosstalk fit with microstrip-like coupling.** With the capacitive coupling a third of the inductive, the fit to -25 dB of far-end crosstalk drove k_l to 0.91, and the inductance matrix stopped being positive definite. At 1.5 ohm/mm the line is close to its RC regime at 800 MHz, so inductive coupling alone barely separates the even and odd modes. The capacitive and inductive coupling are now equal, as for a line under the next build-up layer, and the fit gives k = 0.362.
- **Delay of 8.2 ps/mm instead of 6.7.** With the (1+j) sqrt f skin term and 30 ohm of line, the internal impedance is comparable to the line's reactance at 800 MHz, so a 6.7 ps/mm flight time gave 8.2 ps/mm of group delay. The delay target is now the group delay at 800 MHz, and the flight time comes out at 6.13 ps/mm.

## clk_rx

- **Measures in a .control section saw no parameters.** `.meas` results and `.param` values are not vectors in a `.control` section, so every figure of the first clk_rx bench was void. The bench now runs `meas` inside `.control` and passes thresholds in with `.csparam`.

## mux4to1

- **Data-dependent load on the shared node.** The first cut used three-transistor clocked legs with the data device next to the shared node, so every idle leg hung its internal node on that node and the load depended on the other three bits. The bench showed 0.067 UI of data-dependent jitter at tt. Each slot is now decoded by a NOR2 and a NAND2 into a 1 UI select that drives a two-transistor leg with the select device next to the shared node (0.0185 UI).
- **Stack nodes remembered the last bit.** The node between the select and data devices kept the previous bit of the same q and moved the edge by 8 ps. Small reset devices now hold those nodes at the rails outside the slot.
- **Slot overlap.** Each slot closed about 22 ps after the next one opened, so the outgoing and incoming legs fought on every transition. The closing devices of the NOR and NAND are now wider than the opening ones, so a slot closes before the next opens at every corner. The 17 ps rise and fall imbalance that this exposed was removed by resizing the PMOS legs and the output NMOS.

## sst_driver

- **Rise and fall delays 88 ps apart.** The pull-up path ran through a NOR with series PMOS and a weak final inverter, so it was much slower than the pull-down path (308 against 220 ps at tt). The NAND and NOR are now the last stage, and the series pairs that turn each switch on are matched. The gap is 1.7, 9.4 and 0.2 ps at tt, ss and ff.
- **Pull-up resistance of 42.6 ohm at ff.** The PMOS switch moves by +38% and -31% over the corners, against about 10% for rppd. The PMOS was widened from 88 to 104 um and the resistor recentred at 177 ohm.
- **16 mV glitch on a disabled pad.** Weak hold devices let data couple onto the held switch gates. The holders were strengthened, which leaves a 3 to 6 mV peak and no average.
- **Switches overlapping in transitions.** Each switch turned off after the other turned on, costing about 50 fC per edge per segment. Stronger turn-off devices bring it to 27 to 42 fC.
- **Input capacitance of 31 fF.** The first inverter was 7 um, and the bench shared its source with a disabled copy. The first inverter is now 5 um and the copy has its own source (9.9 fF).

## ser8to4

- **ck200 stuck high after one edge.** In the first cut the NMOS of the inverter after the divider had its source on vdd, so the toggle input was never pulled low. It went to vss, and every MOS line was checked for its bulk and supply.
- **ck200 late by 295 ps.** ck200 came out two inverters behind the divider, on a node shared with eight capture clocks, which left the logic's data change only 0.30 ns after ck200. The divider was made to drive ck200 through its own two inverters, away from the capture clocks (210 ps at tt in the current block).
- **Too slow to simulate in the lane.** The first cut used static master-slave flops with local clock inverters, 442 devices, and three copies of it (data lane and both sides of the clock lane) made up more than half of the lane deck. It is now built from clocked-inverter latches that share one clock pair per bank, with the first nibble held on a gate behind a transmission gate (150 devices). The q windows, launch edges and reset behaviour are unchanged, and the block bench shows at least 0.65 UI of setup and 1.1 UI of hold to the mux windows at tt, ss and ff.

## clk_buf

- **rot 1 paths 2.6 to 3 ps slower.** The first cut's tristate inverters had their input devices next to the mux node, so the unselected side's inner node hung on it, the NMOS node under rot 0 and the PMOS node under rot 1. Moving the enable devices next to the mux node brought it to 0.7 ps.
- **ck0 4.3 ps slower than the other outputs.** Its extra des4to8 load caused it. The other three outputs carry a MOS-gate dummy load sized to the des4to8 clock input.
- **Wider tap inverters raised the mismatch to 0.0049 UI at ss.** Their Miller charge on the taps depends on what they drive, which differs between even and odd taps. The first cut kept them at 0.3 and 0.6 um.
- **A stiffer select than its complement gave 0.004 UI of mismatch at ss.** Widening only the register's output inverter made sel stiffer than selb, and kickback on the enable gates then favoured rot 0. Both select inverters were made the same size, as they are in the current block.
- **The first bench passed a stuck select.** Its tap-follow check compared each output with a delay taken after the first rot change. Each output is now compared with its own rot 0 delay, and the select margin can go negative.
- **Too slow to simulate in the lane.** The first cut took 184 devices, about as many as the ring. The current block (103 devices) passes inverted opposite taps through transmission gates into a two-inverter driver, and retimes rot through dynamic registers that are rewritten every period. The odd taps carry MOS-gate pads that match the even taps' register loads. Its bench shows 0.0062 UI of path mismatch at tt and no glitch.

## des4to8

- **Too slow to simulate in the lane.** The first cut used static master-slave flops with local clock inverters, 440 devices in all, which was more than the rest of the receive side together. It is now built from dynamic clocked-inverter latches that share one clock pair per bank (146 devices), with the same ports, edges and margins. Floating nodes at ss and 125 C lose at most 155 mV before their latch reopens, and that loss is clock feedthrough, not leakage.
- **Four d bits inverted in the reworked block.** Every clocked-inverter latch inverts, and the paths differ by one latch. Four inverters inside the block restore the polarity.
- **A short first ck200 pulse after reset.** A reset on the first divider latch alone, released while ck0 is low, would toggle the divider at once. The reset now also sets the second latch and gates the load clock.

## cal_mux

- **Pole at 2.2 GHz at ss.** The first bench of cal_mux (`benches/rx_front.sp`, with four real samplers on din) put the pole from pad to din at 4.3 GHz at tt and 2.2 GHz at ss with the pad at its 0.45 V high level, where the 4 um NMOS switch has the least overdrive. Slow and cold (ss, 1.14 V, -40 C) is worse still, because the threshold rises. The switch is now 20 um in ten fingers with the inner strips on din, which gives 20.1, 9.8 and 34.5 GHz at tt, ss and ff and 5.5 GHz at ss and -40 C (ss_cold). At mid-level the pole is above 35 GHz at every corner run. These are schematic figures of `python3 -m benches.spice benches/rx_front.sp --corner C`. The figures after the change come from the tree of 9e178b1, which holds the change, the bench and the figures, and the runs before it name no commit. The ss_cold figure came from the crossed-corner runs of 2026-12-20 (recorded in efaff77). It later fell below 5 GHz, as given in the section Crossed corners below.
- **Trim found in calibration did not hold in mission.** The sampler_offset bench left 22 of 30 samples above 12 mV after trim at tt (worst 26 mV), 22 of them at the range limit. Each sampler's input device kicks its gate charge onto din at the clock edge. In mission din sits behind the pad switch, in calibration behind the 2 um vref switch, so the kick, and with it the offset, differed by some 20 mV between the two modes and the trim corrected the wrong one. The vref switch now has the pad switch's size, so din sees the same source resistance in both modes, and the same 30 samples give 10.75 mV at worst, none at the range limit (`signoff sim signoff/swaplane.toml sampler_offset --corner tt --samples 30`).

## vref_div

- **Kickback ripple of 5.0 mV at tt and 6.4 mV at ff.** Four samplers clocked a quarter period apart kick vref at every clock edge, and 1.9 pF of cap_cmim held that ripple near the limit. The capacitor is now 48 um square (3.5 pF), which gives 3.0, 2.3 and 3.7 mV at tt, ss and ff and 2.1 mV at ss_cold, from the same runs of `benches/rx_front.sp` as the cal_mux entry above (schematic, after the change on 9e178b1).

## sampler

- **Trim legs on vref nearly doubled the kickback there.** With the unused legs' gates on vref, every evaluation pulled charge through them into the reference. The leg gates now sit at vss, and the bench shows 11.6 mV of vref kick at tt into the 1 kohm and 1 pF that stand in for vref_div.
- **A longer latch PMOS cost 200 ps at ss.** The regenerating PMOS pair stays at minimum length, and the input pair takes 0.15 um, which reduces its mismatch from length variation.

## ilro

- **Square injection gave too little deskew.** A square injection current moved the locked phase by only about 0.5 UI across the whole lock range (ring bench, schematic, recorded in e2067f7 with no command or commit). The injection now passes a shaper that ramps it over most of a half period before it reaches stage 0.
- **DAC carries upset the control node.** With the unit switches in the drains, each carry dumped charge into pctl, and a switched-off unit with a floating source faded out over many cycles. Every unit is now switched at its source, and the source is pulled to vdd while the unit is off. A code next to a lock edge can still be upset by a carry for longer than its settle, so the lock-edge search steps over one unlocked code when the next one out locks again.
- **Ring bench at 2,400 to 2,900 CPU s a point.** The ring bench was the largest part of the CI, which runs it at six points. It was then made to cap the time step at 25 ps instead of 15 ps, to lock-sweep only the codes that free-run within 7% of 400 MHz and two codes beyond, and at 27 C to scan only the chosen band and its neighbours, widening the scan while the best band lay at its edge. A side whose lock reached the cut was swept again to the end of the codes. The ring bench on the lane's load (36090d7) went back to 15 ps at every corner (`doc/ring_step.md`), and its sweeps are those of the later entries under ilro at the corners. The 25 ps step lowers the whole free-running curve by 0.1 to 0.2%, and at ff this moved the low lock edge in by one code at both temperatures. Held after the same walk from code 37, code 19 at ff and -40 C averaged 399.61 MHz over its measured cycles at 15 ps and 399.40 MHz at 25 ps, on either side of the 0.1% lock tolerance, so it lies on the lock boundary at both steps. One code fewer is then used, and the deskew range falls from 0.539 to 0.512 UI at -40 C and from 0.559 to 0.530 UI at 125 C, still above the specification's 0.5 UI. The same flip at tt and -40 C (code 6 no longer locks) takes the range from 0.717 to 0.675 UI. A point took 1,100 to 1,530 CPU s in these runs (`python3 -m benches.ring --corner C --temp T --jobs 1` or `--jobs 2`, schematic, recorded in 0f4abec with no commit named), against 2,420 to 2,890 CPU s in the CI.
- **Lock sweeps that walked to their first code lost the lock near the edge.** With the lock sweep split into four transients, every transient but the two at the centre walked to its first code at two cycles a code. At tt and -40 C the second upward transient arrived at code 39, next to the high edge, with the phase trailing, and codes 39 and 40 read as unlocked. The high edge moved from code 40 to 38 and the deskew range fell to 0.602 UI. Each side is now swept in one transient, a code at a time from the centre, and codes 39 and 40 lock again. These are ring bench runs at tt and -40 C (schematic), recorded in 169d3ff with no command line or commit named.

## Lane bench

The figures of the first four entries come from lane and clock-path bench runs (schematic) recorded in e2067f7,
685fe1f and ca8bf62, which name no command line or commit for them.

- **Over 15 minutes at tt.** Sweeping the lock of all 64 detune codes took 8.5 minutes of wall time before the clock path and the lane itself started, and the first lane bench at tt took 24 minutes in all. The lane bench was then made to lock every second code, to spread each sweep evenly over six runs, and to measure the clock path at mid-code of the chosen band while the ring sweeps ran. Its transient waited 34 ns for lock (the ring's phase was within 0.01 UI of its final value by 33 ns at tt), compared 128 bits, and ran with trtol at 14, which it still does. The entries below replaced the sweeps and the fixed wait.
- **The stand-in missed the eye centre by 0.09 and 0.12 UI at ss and ff.** The clock-path bench drove the far clock pads with ideal 150 ps edges of 0.92 V, twice the 0.45 V that the lane's pads see, so clk_rx's delay in the bench was not its delay in the lane. A side-by-side look at the lane's waveforms showed the data eye centre within 0.008 UI of 0.5 UI after the clock pad crossing at every corner, which left the clock side. The bench now drives the clock pair from two 50 ohm sources with 60 ps edges through the transmit pads and the package model, which brought ss to 0.056 UI. The ff lane still sampled 0.12 UI early with the same codes, and there the bench put the sampler clocks about 70 ps later than the lane did. The cause is given in the next entry.
- **The clock-path bench measured a ring loaded unlike the lane's (revision C1).** The stand-in took its lock edges and phase-versus-code curve from the ring bench, whose taps carry a 3 fF capacitor each where the lane has clk_buf, and the clock-path bench measured the real path at mid-code only, then carried that delay to the chosen code along the ring bench's curve. A side-by-side run at ff (band 0, rot 1, circuits as of the injection enable) found the clock side of both decks alike. The clock pads swing to 0.44 V in the bench against 0.47 V in the lane, with 5.4 and 5.8 V/ns at the crossing. clk_rx's output crosses 238 and 234 ps after the pad crossing, every supply is an ideal source in both, and the loads on clk_rx are the same. Held at code 34 for 130 ns, the bench settles with ck0 1440 ps after the pad crossing and the lane with 1450 ps. The difference is the ring's tap load. Under clk_rx's injection with 3 fF on each tap, p0 locks 695 ps after the pad crossing at code 34 and every code from 26 to 42 locks. With clk_buf on the taps, p0 locks at 887 ps (the lane's is 885 ps) and code 32 does not lock at all. The bench's sweep therefore sat at code 32 on the edge of the lock range, where ck0 was still moving by 2.6 ps/ns when its window closed at 62 ns, and read 1551 ps there. Carried to code 34 along the ring bench's 20 ps step, this put ck0 at about 1530 ps, 80 ps later than in the lane. The lane bench now takes the curve from a small deck of clk_rx, its 16 injection loads, the ring and clk_buf, driven at the clock pads through 50 ohm with the lane's own pad waveform, and swept every second code there (now every fourth code with the fit of Link model, Locked phase from the extended Adler equation). It then cuts the lane deck at two locked codes near x = -0.4 and +0.4, waits in each cut for the lock detector below, measures both rot settings, and carries the cut's delay to the other codes along the small deck's taps. The ring bench's own curve still uses 3 fF tap loads. At ff the reworked stand-in chose band 0, code 52, rot 0, expecting its worst sampler within 0.024 UI of the eye centre, and the lane then sampled 0.020 UI from it with no error in 136 bits. The small deck lay within 6.6 ps of the cut at both anchors (codes 42 and 54).
- **Fixed lock wait of 34 ns.** The clock lane's pads only start toggling about 17 ns into the run, once ser8to4 has passed its first words after reset, so the fixed wait left the ring about 7 periods to lock. At ss ck0 was still moving after it (1589 ps at 31 ns, 1537 ps at 41 ns, 1521 ps from 51 ns on), and the cut at tt needed 19 periods to hold its phase. The lane and the cut now run ngspice in pipe mode, pause every 4 periods from 20 ns, and start comparing once every sampler clock's phase after the clock pad crossing has stayed within 0.01 UI over the last 8 periods, as the logic's lock detector will. The wait is counted in periods from the first clock pad crossing with a limit of 64, and the bench fails if lock is not seen by then. 128 bits are compared after lock, and the bench prints the wait (lock_wait_periods) and the phase's movement over the compared bits (phase_drift_ui).
- **Ring sweep figures followed the job count.** Each ring sweep was split into as many transients as there were jobs, and every transient settles at its own first code, so the free-running curve moved by up to 0.3 MHz between a 3-job and a 6-job lane bench. The band scan now always runs in two transients, the free-running curve in four and the lock sweep in one for each side, and `--jobs` only sets how many of them run at once. A sweep of every eighth code at tt and 27 C gave byte-identical results with 1 and 2 jobs. The small-deck curve of the clock-path bench was still split by the job count until the entry under Link model, The ring sweeps depended on the number of jobs.
- **The clock side failed at every corner on the loaded ring deck.** The ring bench's template now drives the clock pads itself, and its deck_text refuses a template with pad sources unless the caller hands the pads in, so that a ring run never goes without its clock. The small deck of the lane card goes through the same deck_text and did not hand its own pads in, so the first lane benches on the loaded ring (`signoff sim signoff/swaplane.toml lane --corner C -j 2` on 36090d7) stopped at the small deck at tt, ss and ff. The small deck now hands its own pad sources in (`clock_path.curve_deck`, with a test).
- **Repeated times in the small deck's waveforms at ff.** The small deck, the lane cuts and the lane write their waveforms with 7 digits, and a step beside a code edge late in a 400 ns run is shorter than the last digit, so the same time was printed three times and the ring's edge finder refused the waveform (`signoff sim signoff/swaplane.toml lane --corner ff -j 2` on 02974f8). The reader now keeps the last sample of each run of equal printed times, and a time that falls still fails.

## ilro at the corners

- **No lock edge at ss and 125 C.** At the slow corner and 125 C the ring needed its top band, and there every detune code locked once one carry-upset code was stepped over, so the ring bench found neither edge. With ien in the ring the injection tails are cut while ien is low, and the high edge now lies at code 62 (`python3 -m benches.ring --corner ss`, schematic, recorded in 685fe1f with no commit named: 0.83 UI, largest step 0.028 UI, low edge mirrored about the 400 MHz code). The detune range there is still about as wide as the lock range, against the plan's rule that it be wider.
- **A detune unit that follows the ring's control current missed the fast corner (first attempt, branch `ring`).** A fine unit taken as a small fraction of a replica of the base and band current, with the shaper also held by ien and centring units switched in while ien is high, was run with the ring bench at all six ring points. It held k inside 1.2 to 1.45 at ss and 125 C only. Elsewhere the fine range came out too wide, because the ring's frequency-per-current slope, and with it the fine range, is much steeper at ff and -40 C while the lock range stays about the same. At ff the phase gain fell, and the deskew range with it fell below the specification's 0.5 UI. The lock centre also moved from below 400 MHz at -40 C to above it at 125 C. The fine unit needs a process and temperature share, and ff a slower injection ramp. The branch was not merged, and the figures of its runs are not quoted here.
- **A fine unit with a temperature share still missed ff (second attempt, branch `ring3`).** The fine unit was taken from its own diode and fed with a quarter of the base and band replica less two steals: a long copy of the reference NMOS, which takes most at -40 C, and a short NMOS below threshold on the unit diode, which takes most at 125 C and at ff. Its sizes came from DC operating points of the bias path at the six points, and four of the six ring points were run with the ring bench (ss at -40 C and tt at 125 C were not). The spread of k between the extremes narrowed, but ss and 125 C fell just below 1.2 and ff and 125 C stayed well above 1.45, and no pair of steal currents tried matched all six points without cancelling more than half of the copy. The phase gain stayed low at ff at both temperatures, so the deskew range there was below the specification's 0.5 UI whatever k was. A slower and a quicker injection ramp at ff both lowered the phase gain further, so the ramp is not the way to a larger phase span at ff either. The branch was not merged, and the figures of its runs are not quoted here. The ring keeps its fixed detune unit.
- **Which lock edge is seen at ss and 125 C depends on half a code.** The fine range there (38.3 MHz) is about the lock range (k = 0.99), so one edge always lies beyond the codes. The 25 ps step lowers the free-running curve by about 0.6 MHz, so code 0 falls out of lock and code 63 comes in. The low edge (code 1) is then seen and the high one mirrored about 400 MHz, where the CI saw the high edge (code 62) and mirrored the low one. Because the lock range is not centred on 400 MHz, the mirrored range is 9.69% against 9.19%, 52 codes are used against 48, and the deskew range is 0.931 UI against 0.829 UI (largest step 0.033 UI against 0.028 UI). The run at 25 ps is the ring bench at ss and 125 C on 60a0670 (schematic, as in Design review, A4), and the CI run that saw code 62 is not named.
- **The ring bench loaded its taps unlike the lane.** Each tap carries a 3 fF capacitor, while in the lane the taps drive clk_buf. The lane card takes its band, free-running curve and 400 MHz code from the ring bench, and the locked phase from the small deck under clk_rx, which carries clk_buf, so the two disagree. At ss the card chose band 7 with 400 MHz at code 30.1 on the 3 fF curve (clean-clone CI of 2a364d5), the small deck locked every code from 0 to 40, and the hidden low edge was mirrored to code 20.2. Only 8 codes were usable, one rot covered 0.33 UI, and training left the worst lane 0.236 UI from its window centre.

  An attempt on branch `tapload` loaded the ring bench's taps with clk_buf (rot low) and one sampler clock gate on each of its outputs, as the small deck does, and gave the injection source clk_rx's own edges. With that load the ring ran faster at ss and 125 C and slower at ff and -40 C, so another band was chosen at both. At ss the card then held many more usable codes, training on the ss and ff cards ended much nearer the window centres, and the ss lane ran without error with its sampling point inside the project's 0.05 UI. The odd samplers at ss still decided before the even ones, which alone keeps a lane a little off its centre, and the logic's rot 1 picks landed farther from the centre than the best codes of the card's curve. The branch was not merged, because at ss and -40 C its ring bench's largest step between adjacent codes missed the specification's 0.05 UI where the 3 fF bench met it, with a smooth free-running curve there, so the cause is not known, and because the lane bench was not run on it at tt and ff. Its figures are not quoted here.
- **Every ring run was simulated twice.** In batch mode ngspice runs a deck's `.tran` line again once its `.control` section has ended, and that section had already run it. The ring deck, the clk_buf bench and the mux4to1 bench were built that way. The second run of the ring deck only printed failed parameter measures, so no figure changed, but every ring bench and lane card ring run cost twice its CPU time. Each of the three decks now ends its control section with `quit`.


The entries below come from branch ringpark (the loaded ring bench of ringload and the repaired ring of ringfix), which is merged into main's history without its tree, so its commits can be checked out and its runs repeated while the ring bench in CI stays the 3 fF bench. They are kept in the order they were found. Figures that an entry gives without a command come from DC operating points, DC sweeps and stand-in runs on that branch (schematic), recorded in c90ffb8 with no command or commit.

- **Parked taps joined through the stage that holds the pending edge.** With r0 to r3 parked low and r4 to r7 high, stage 0 holds the ring's one pending transition. Its input switches and cross-coupled keepers joined r0 and r4 through its floating sp and sn nodes, so the park devices fought and drew 59 uA while disabled, with r0 at 0.19 V (DC operating point at tt and 27 C). The keepers of every stage are now cut from sp and sn while en is low, which leaves 0.03 uA and both parked rails clean.
- **Longer injection tails made the slow corner worse.** The 0.3 um NMOS tail, a 0.15 share of the 2 um nctl diode, carries 4.5 uA at ss and -40 C against 6.8 uA on the PMOS side, so the injection pulls a third less than it pushes there (DC sweep of the injector with a 45 uA control current). Tails of 1.2 and 0.6 um at 1 um length give 7.4 and 7.5 uA at ss and -40 C. On a stand-in ring bench with clk_buf on the taps and clk_rx driven from the pads (every second code, ring with the tap buffers), they widened the lock range at ss and -40 C from 7.4% to 11.7% and raised the phase gain from 0.45 to 0.60 UI per unit of x, and the fine range fell to the lock range (k from 1.61 to 1.00), so the low edge left the codes. The tails were put back to 0.6 and 0.3 um at 0.5 um.
- **The ring held a common-mode latch with ien low.** Started with every tap at the level of a common-mode latch (p0 and p4 high, p1 and p5 low and so on) and the injection cut, the ring stayed latched at every point run (ss -40 C, ff -40 C and ff 125 C, bands 0 and 7). The old start-up runs reached this state only with the injection tails on, whose static current told p0 from p4. In the latch r0 and r4 settle near 0.94 V at ss and -40 C, where the input switches hold both up against the keepers and the difference between them grows too slowly to resolve. A series nmos pair gated by r0 and r4 now pulls r4 down while both are high, and a series pmos pair pulls r0 up while both are low. The running ring meets them only near its crossings, and the latched ring at ss and -40 C resolves within 2 ns.
- **The free-running curve was pulled with ien low.** On the loaded ring bench the first run of this ring read its free-running codes at ff and -40 C as 400.5 to 401.0 MHz from code 34 to 46, and the curve fell back by up to 7 MHz between neighbouring codes elsewhere, so the bench stopped on a curve that did not rise. With the tails cut, the shaper still swung sa and sb, and each injector switched r0 or r4 onto the floating tail nodes in turn, which carried charge between them at the injection frequency. sa and sb are now held high and low unless both en and ien are high.
- **Buffered taps left the bench's initial state on the buffer outputs.** The bench started the ring from `.ic` on p0 and p4, which now sets the tap buffers' outputs and not the ring. Without a state on the ring nodes the operating point of the enabled ring failed at ss and -40 C (gmin and source stepping). The ring bench's initial state now names the ring nodes (xring.r0 and xring.r4) as well.
- **The ring bench on the lane's load.** On that branch the ring bench loads each tap with clk_buf's own tap inverter (clk_buf_tap), and each inverter output pb carries MOS gates equal to what it drives inside clk_buf with rot low: the sync and hold clock devices, its select's pass gates (on for the even taps, off for the odd ones), the inverter behind the on pass gates, and the pad dummies on the odd taps. The 3 fF tap capacitors go. The ring is injected by clk_rx, whose clock pads are driven through 50 ohm with the lane's pad waveform of that corner and temperature. clk_rx's 100 fF spine moves out of clk_rx into the decks (clock_path.injection_load, used by the ring bench, the pad deck, the small deck, the cut and the lane deck). It is split into four segments with the other 15 rings between them as the gates of their shaper inputs (0.6 um PMOS and 0.3 um NMOS a ring, where the cap_cmim stand-in put about 75 fF a side), and this lane's ring sits at the far end. The wire's series resistance (about 100 ohm, some 10 ps of RC) is left out because the kit has no metal resistor, so every segment sits on one node. The clk_rx bench keeps the 100 fF as its own wire. One ring transient on this deck costs 2.2 times one on the 3 fF deck (35 CPU s against 16 CPU s for 85 ns at tt, band 3, 25 ps step). As a PWL source the pad waveform's corners set breakpoints that doubled that again (70 CPU s), so the ring deck gives the same piecewise-linear wave as a behavioural function of time.
- **With ien low the ring is pulled by the running clock.** The band scan and the free-running codes now run with ien low and the forwarded clock running, as the logic counts them. ien cuts only the injection tails, while the shaper goes on switching on clk_rx's edges, and the ring is still pulled towards 400 MHz. At tt and 27 C (band 3, every second code from 20 to 44, 16 cycles each) codes 22, 24 and 26 read 401.0 to 402.1 MHz and were still settling towards 400 MHz, and the codes above wandered by up to 13 MHz within 10 to 15 cycles. With the clock held at the pads, codes 20 to 44 read 398.0 to 422.0 MHz at 1.0 MHz a code. The bench therefore stops where the logic would count a wrong curve. `python3 -m benches.ring --corner tt --temp -40 --jobs 2` (schematic, commit 5a398d4) ended with "free-running frequency does not rise with the code", its codes 16 to 31 reading 367.9 to 393.7 MHz with steps back of up to 7 MHz and codes 48 to 63 reading 402.1 to 421.3 MHz. The likely coupling paths are the injection switches (xpija, xnija, xpijb, xnijb), whose gates still swing with the shaper, and the shaper's bias devices on pctl and nctl. The fix lies in ilro: the shaper must stop, or its coupling into the taps and the control nodes must go, while ien is low. Until then the ring bench of branch ringload fails at every point, and so does its lane card's ring sweep, which uses the same deck. Commit a26c1eb of ringfix holds the ramps while ien is low (the entry "The free-running curve was pulled with ien low" above).
- **The loaded ring with the clock held during the free-running codes.** To see what the new load does to the ring rows while ilro is being fixed, the bench was run with `--free-clock held`, which holds the clock pads static during the band scan and the free-running codes and leaves the lock sweep, the operating points and the start-up checks as they are. The logic never sees that state, so these figures do not meet the rows. They come from the schematic at the 25 ps step (`python3 -m benches.ring --corner C --temp T --jobs 2 --free-clock held`, commit 5a398d4):

  | point | band | lock edges | usable codes | deskew range | largest step | k | phase gain | even and odd spacing error | CPU time |
  |---|---|---|---|---|---|---|---|---|---|
  | ss -40 C | 6 | 4 and 46 | 34 (8 to 41) | 1.056 UI | 0.049 UI (codes 8 to 9) | 1.47 | 0.623 UI | 0.015 and 0.057 UI | 1,387 s |
  | ff -40 C | 1 | 8 and 40 | 25 (12 to 36) | 0.531 UI | 0.030 UI (codes 35 to 36) | 1.95 | 0.343 UI | 0.031 and 0.043 UI | 1,558 s |

  Start-up passed at both points and no carry upset was seen. At ss and -40 C the largest step, 0.049 UI, lies at the low end of the usable codes (x = 0.80). The whole-clk_buf bench of the earlier tapload attempt, whose figures are not quoted because it never landed, chose the same bands at both points. A point costs 23 to 26 CPU minutes against the 15 aimed at, about twice the 3 fF bench, because clk_rx, its pads and the tap loads double the devices of every transient. The other four points were not run to the end. The 25 ps step of these runs did not hold against 12.5 ps at tt (`make ring-step CORNER=tt STEP=25p FREE_CLOCK=held STEP_AT=3,22,12,26`, doc/ring_step.md): the free-running frequency at the 400 MHz code moved by 0.138% and the locked phase at code 12 by 0.0104 UI, while 15 ps held against 7.5 ps (0.049% and 0.0033 UI, `make ring-step CORNER=tt STEP=15p FREE_CLOCK=held STEP_AT=3,22,12,26`). The step table on that branch gives 15 ps at every corner, for the ring bench and the lane card alike. It has been checked at tt only, and the figures above were taken at 25 ps.
- **Attempt 1 on the lane's load (branch ringfix, commit a26c1eb).** The ring's taps are buffered by eight equal inverters inside ilro, each fed from the opposite ring node, so clk_buf's tap load and its rot setting stay off the ring and the injected node. The detune units steer their current between pctl and vdd, d4 and d5 drive three equal 16-unit segments, the taps park with r0 to r3 low and r4 to r7 high, and the ramps are held while en or ien is low. Before the bench ran, a stand-in bench (clk_buf on the taps, clk_rx driven from the pads, every second code, run folders in build/exp and not committed) gave at ss and -40 C a phase gain of 0.45 UI per unit of x with the buffers against 0.56 for the unbuffered ring of a33e3af, with lock ranges of 7.4% and 7.8% and k = 1.61. On the merged bench of branch ringload (e5b7c00), `python3 -m benches.ring --corner C --temp T --jobs 2` on a26c1eb gave (schematic, 6-bit detune, 3-bit band):

  | point | band | lock edges | usable codes | deskew range | largest step | phase gain | spacing errors (even, odd) | carries | supply | CPU time |
  |---|---|---|---|---|---|---|---|---|---|---|
  | ff -40 C | 1 | 15 and 50 (10.47%, k = 1.81) | 28 (19 to 46) | 0.542 UI | 0.027 UI (45 to 46, x = -0.72) | 0.333 UI | 0.074, 0.060 UI | 3 in lock, none lost, worst excursion 0.085 UI at 15 to 16 (the low edge), 11 periods to 0.01 UI | 0.73 ps/mV | 2,927 s |
  | ss -40 C | 6 | 7 and 57 (9.59%, k = 1.25) | 40 (12 to 51) | 1.092 UI | **0.0515 UI** (13 to 14, x = +0.75) | 0.642 UI | 0.093, 0.068 UI | 3 in lock, none lost, worst excursion 0.049 UI at 15 to 16, 7 periods to 0.01 UI | 9.94 ps/mV | 2,774 s |

  Every start-up case of the bench held at both points (bands 0 and 7 from en rising, from all taps high, all low and a common-mode latch, and an ien toggle at the chosen code). At ss and -40 C the largest step still misses the specification's 0.05 UI, at codes 13 to 14, where d1 turns on and d0 off, near x = 0.75, and the phase gain is 1.93 times that at ff and -40 C, so the buffers did not bring the slow corner's gain down on the real bench as they did on the stand-in. The ff and -40 C point meets both ring rows, but its range is below the 0.55 UI aimed at and k is above 1.45. The spacing errors are 2 to 3 times the 0.03 UI allowed at both points, and the supply sensitivity at ss and -40 C (9.94 ps/mV at code 39) is 14 times that at ff. A narrower code window does not help: the x = 0.75 step would leave at abs(x) < 0.7, but the ff range would fall below 0.5 UI, so no change of the logic's rule is proposed. The other four points (tt at both ends, ss at 125 C, ff at 125 C) were not run: the shared simulation slots gave this bench about two ngspice runs at a time, and one point took 2,927 CPU s and 38 minutes of wall time. The spread of the phase gain over the six points is therefore not known.

Attempts 2 and 3 come from branch ringnext, which is merged into main's history without its tree as ringpark is.

- **Attempt 2 on the lane's load: a faster injection ramp (commit d81a348).** Attempt 1's step at ss and -40 C is not a fault of the detune DAC. Its free-running curve rises by 0.55 and 0.85 MHz from code 12 to 14 against a mean of 0.77 MHz a code, so the d0 to d1 change at 13 to 14 is not a wide step. The phase curve is lopsided instead. From the lock centre (code 31, p0 at 0.984 UI) it rises 0.968 UI to the low edge and falls only 0.734 UI to the high edge, so at the same distance from the centre a code moves p0 by 0.049 to 0.056 UI on the slow side (codes 10 to 14) and by 0.031 to 0.033 UI on the fast side (codes 50 to 52). At ff and -40 C the two halves are 0.457 and 0.452 UI. The slow corner's curve followed the injection ramp's length, so the ramp capacitors went from 2 um (about 6 fF) to 1.4 um (about 3 fF). Each variant below was first run as a short sweep with the ring bench's own free_curve and sweep_curve functions, the free-running curve on every fourth code, the lock on every second code, at the band of attempt 1 (run folders in build/exp, not committed). The step is therefore taken over two codes, and the range and gain over the even codes with abs(x) below 0.8 (schematic, 6-bit detune, 3-bit band):

  | variant (ilro) | point | lock edges | lock range, k | deskew range | largest two-code step | phase gain | CPU time |
  |---|---|---|---|---|---|---|---|
  | ramp capacitors 1.4 um (d81a348) | ss -40 C, band 6 | 8 and 58 | 9.61%, 1.26 | 0.728 UI | 0.050 UI (50 to 52) | 0.454 UI | 1,043 s |
  | ramp capacitors 1.4 um (d81a348) | ff -40 C, band 1 | 16 and 50 | 10.21%, 1.88 | **0.484 UI** | 0.052 UI (44 to 46) | 0.305 UI | 879 s |
  | ramp capacitors 1.7 um (f614769) | ss -40 C, band 6 | 8 and 58 | 9.61%, 1.26 | 0.844 UI | 0.063 UI (14 to 16) | 0.524 UI | 1,038 s |
  | ramp capacitors 1.7 um (f614769) | ff -40 C, band 1 | 16 and 50 | 10.21%, 1.88 | 0.498 UI | 0.051 UI (44 to 46) | 0.316 UI | 960 s |
  | ramp capacitors 1.4 um, injection switches 0.3 um long | ff -40 C, band 1 | 18 and 54 | 10.65%, 1.75 | **0.491 UI** | 0.048 UI (48 to 50) | 0.302 UI | 1,039 s |
  | NMOS injection tail 0.6 um by 1 um, ramp of a26c1eb | ss -40 C, band 6 | high edge beyond code 63 | not measured | not measured | not measured | not measured | not recorded |

  With the 3 fF ramp the slow corner's phase curve is even (0.570 and 0.578 UI from the centre to the edges), its gain falls from 0.642 to 0.454 UI per unit of x, and its steps are about 0.025 UI a code, while the lock range and k stay as they were. The fast corner lost less gain (0.333 to 0.305 UI), so the spread falls from 1.93 to 1.49 times, but its deskew range falls below the specification's 0.5 UI. Longer injection switches did not raise the fast corner's gain. A balanced NMOS tail widened the slow corner's lock so far that its high edge left the codes, as the longer tails had before, and the bench then read past code 63 and stopped with an index error (the codes between the edges now stop at the last code, d40dd4c). A 1.7 um ramp capacitor (about 4.3 fF) lies between the two, with the fast corner's range at 0.498 UI and the slow corner's two-code steps up to 0.063 UI, so neither row keeps a margin. Because the short runs showed the fast corner's range missing, attempt 2 was not run on the whole bench, and a whole-bench run of f614769 at ff and -40 C was stopped after its band scan once the next attempt's short run had come in.
- **Attempt 3 on the lane's load: the shaper's NMOS starve device keeps its share (commit a899da9).** The ramp's length mattered only at the slow corner, so its starve devices were checked on their own. A DC operating point of the nctl diode (2 um by 0.5 um) with copies at 0.5 V of drain gives, as a fraction of a quarter of the diode current at 40 and 75 uA:

  | copy | ss -40 C | tt 27 C | ff -40 C | ss 125 C | ff 125 C |
  |---|---|---|---|---|---|
  | shaper starve of a26c1eb, 0.5 um by 0.5 um | 0.79 to 0.80 | 0.91 to 0.92 | 0.95 to 0.98 | 0.88 to 0.89 | 0.99 to 1.03 |
  | shaper starve now, 1 um by 1 um | 1.25 to 1.34 | 1.19 to 1.27 | 1.29 to 1.39 | 1.10 to 1.17 | 1.12 to 1.20 |
  | injection tail, 0.3 um by 0.5 um (0.6 would be 0.15 of the diode) | 0.44 to 0.45 | 0.55 to 0.57 | 0.60 to 0.64 | 0.52 to 0.53 | 0.63 to 0.67 |

  The narrow device gave the falling ramp of sa and sb a fifth less current at ss and -40 C than at ff and -40 C. The 1 um by 1 um device keeps nearly the same share at every point, though about a quarter above its nominal one, and the ramp capacitors stay at 2 um. A short run as in attempt 2 at ss and -40 C (band 6, the ilro of a899da9) gave lock edges 10 and 60 (9.54%, k = 1.27), a deskew range of 0.819 UI over the even codes with abs(x) below 0.8, a largest two-code step of 0.059 UI (52 to 54), a phase gain of 0.518 UI per unit of x and spacing errors of 0.096 and 0.084 UI, in 1,002 CPU s. The phase curve rises 0.563 UI from the centre to the low edge and falls 0.670 UI to the high edge, so the slow side no longer holds the steep codes.

  The whole bench at ff and -40 C (`python3 -m benches.ring --corner ff --temp -40 --jobs 3` on 44d2bd7, the same devices) stopped with "free-running frequency does not rise with the code". Codes 58 and 59 read 429.1 and 428.6 MHz, where attempt 1 read 428.3 and 428.6 MHz, so that run had passed by 0.3 MHz. Both codes lie about 10 MHz above the lock. A sa hold device of twice the width (868d299) read the same curve within 0.1 MHz, so the hold is not the cause and it was put back. Around code 58 the readings scatter by about 1.5 MHz against a fine step of 1.2 MHz (57 to 58 reads +3.4 MHz and 58 to 59 reads -0.5 MHz), so the count of 4 periods after 2 of settling does not resolve the top of band 1 at ff, and the bench's rule that the whole curve rise stops it there. A short run at ff and -40 C on a899da9 (band 1) gave lock edges 16 and 50 (10.16%, k = 1.89), a deskew range of 0.514 UI over the even codes with abs(x) below 0.8, where attempt 1's whole-bench phases give 0.517 UI over the same codes, a largest two-code step of 0.055 UI (44 to 46), a phase gain of 0.328 UI and spacing errors of 0.072 and 0.048 UI, in 1,217 CPU s. So on the short runs the slow corner's steps fall to about 0.03 UI a code, the fast corner keeps attempt 1's range, and the gain spread falls from 1.93 to 1.58 times, still above the plan's 1.5. The whole bench at ss and -40 C on a899da9 (`python3 -m benches.ring --corner ss --temp -40 --jobs 2`) stopped the same way. Code 0 read 373.2 MHz and code 1 373.0 MHz, codes 60 and 61 both read 419.6 MHz, and the whole curve lay 0.2 to 1.2 MHz above attempt 1's, against a fine step of 0.77 MHz. The single-code step, the start-up, carry and supply checks and the other four points therefore still need the whole bench. Its free-running count must first resolve one fine step at every code, for example with more periods counted at each code, whose cost has not been measured. The tap spacing errors stay at 0.05 to 0.10 UI on every short run, against 0.03 UI.

The entries below come from branch ringland, which brings the loaded ring bench and attempt 3's ring onto a later main and is merged into main's history without its tree as ringpark is. In CI the ring bench is still the 3 fF bench.

- **The free-running count did not resolve one fine step.** Runs of 30 periods a code with ien low, on the ilro of a899da9 at ff and -40 C (band 1, codes 56 to 60) and at ss and -40 C (band 6, codes 0 to 3), showed no settling after a code change: counts started 1, 2, 4, 8 and 16 periods after the change agree within 0.1 MHz. The frequency of each period swings instead by up to about 1.5 MHz at the beat between the ring and the running 400 MHz clock, every 14 to 16 periods at these codes, so the count window was the cause. A count of 4 periods samples part of one beat and read up to 1.33 MHz (ff) and 0.76 MHz (ss) away from the 30-period count, against a fine step of 0.77 to 1.2 MHz, while 16 periods read within 0.31 and 0.09 MHz. The bench now counts 16 periods after 1 of settling (`FREE_SETTLE`, `FREE_MEASURE` in benches/ring.py, tested on a pulled clock of known frequency), and the whole bench then passed the curve at both points. Where the beat is longer than the count, 6 to 16 MHz from the injection, the 16-period count still reads up to about 1 MHz high and low at neighbouring codes, so at ff and -40 C single-code steps of the curve run from 0.21 to 2.18 MHz (codes 39 to 48). Over two codes these errors cancel. The logic counts over 256 word clocks (1,024 periods), which averages the beat out.
- **Attempt 3 on the whole bench (commit 993c3ee, the ilro of a899da9).** `python3 -m benches.ring --corner C --temp T --jobs 2` on 993c3ee gave (schematic, 6-bit detune, 3-bit band, 15 ps step, 16-period free-running counts on every code):

  | point | band | lock edges | usable codes | deskew range | largest step | phase gain | spacing errors (even, odd) | carries | supply | CPU time |
  |---|---|---|---|---|---|---|---|---|---|---|
  | ff -40 C | 1 | 15 and 51 (10.85%, k = 1.75) | 29 (19 to 47) | 0.570 UI | 0.032 UI (46 to 47, x = -0.74) | 0.347 UI | 0.072, 0.050 UI | 3 in lock, none lost, worst excursion 0.065 UI at 15 to 16, 8 periods to 0.01 UI | 0.76 ps/mV | 5,530 s |
  | ss -40 C | 6 | 8 and 62 (10.31%, k = 1.17) | 43 (14 to 56) | 0.941 UI | 0.033 UI (55 to 56, x = -0.75) | 0.568 UI | 0.101, 0.088 UI | 3 in lock, none lost, worst excursion 0.040 UI at 15 to 16, 6 periods to 0.01 UI | 8.05 ps/mV | 5,788 s |

  Both points meet deskew_range, deskew_step and startup_ok (every start-up case at bands 0 and 7 and the ien toggle). The phase gain at ss is 1.64 times that at ff, above the plan's 1.5, k at ss is below 1.2, and the spacing errors are 1.7 to 3.4 times the 0.03 UI allowed. The CPU times were taken with every core of the machine busy, where the same kinds of run cost 1.1 to 1.6 times what attempt 1's did. tt at -40 C ran whole on 280528c, whose free-running curve is counted on every second code (entry on the cost below): band 3, lock edges 9 and 50 (10.56%, k = 1.53), 33 usable codes (13 to 45), a deskew range of 0.712 UI, a largest step of 0.039 UI (44 to 45, x = -0.71), a phase gain of 0.418 UI, spacing errors of 0.085 and 0.066 UI, every start-up case held, 3 carries in lock with none lost (worst excursion 0.066 UI at 47 to 48, 10 periods to 0.01 UI) and 1.77 ps/mV, in 4,546 CPU s against 5,530 and 5,788 s at ff and ss on 993c3ee. So all three points meet deskew_range, deskew_step and startup_ok, and the gain spread over them is 1.64.

  The 125 C points ran whole on d10eb03 (the bench of 280528c, `python3 -m benches.ring --corner C --temp 125 --jobs 2`, schematic, three at once at the lowest priority beside a clean-clone CI run, so their wall times mean nothing):

  | point | band | lock edges | usable codes | deskew range | largest step | phase gain | spacing errors (even, odd) | carries | supply | CPU time |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt 125 C | 3 | 2 and 47 (10.55%, k = 1.37) | 36 (7 to 42) | 0.637 UI | 0.029 UI | 0.380 UI | 0.084, 0.050 UI | 2 in lock, none lost, worst excursion 0.036 UI, 4 periods | 1.51 ps/mV | 4,044 s |
  | ss 125 C | 7 | -6.1 (mirrored) and 58 (9.28%, k = 1.02) | 49 (3 to 51) | 0.756 UI | 0.025 UI | 0.451 UI | 0.092, 0.066 UI | 3 in lock, none lost, worst excursion 0.038 UI, 7 periods | 4.37 ps/mV | 4,107 s |
  | ff 125 C | 1 | 5 and 45 (11.80%, k = 1.56) | 32 (9 to 40) | 0.602 UI | 0.029 UI | 0.360 UI | 0.074, 0.064 UI | 2 in lock, none lost, worst excursion 0.035 UI, 3 periods | 0.56 ps/mV | 3,882 s |

  Every start-up case held at all three. So attempt 3 meets deskew_range, deskew_step and startup_ok at all six points on the lane's load. The phase gain spreads 1.64 times (0.347 UI at ff -40 C to 0.568 UI at ss -40 C), k is 1.02 at ss 125 C, where the low edge lies beyond code 0, and the spacing errors stay 0.050 to 0.101 UI.
- **The lock sweep's settle at ss and -40 C.** Each code of the lock sweep settles 10 periods and is measured over the next 4. The per-period phase of p0 after a one-code step still moves at the end of that settle near the lock edges at ss and -40 C (attempt 1, code 8: 0.003 UI a period in its last periods), so the figures there depend on the settle. Taken from the same transients with the measurement moved earlier, the settle gives:

  | run | settle | lock edges | deskew range | largest step | phase gain | spacing errors |
  |---|---|---|---|---|---|---|
  | attempt 1, ss -40 C | 6, 8, 10 periods | 9 and 56, 9 and 57, 7 and 57 | 0.948, 0.986, 1.092 UI | 0.050, 0.048, 0.052 UI | 0.576, 0.593, 0.642 UI | 0.090, 0.092, 0.093 UI |
  | attempt 3, ss -40 C | 6, 8, 10 periods | 9 and 60, 9 and 61, 8 and 62 | 0.870, 0.906, 0.941 UI | 0.031, 0.031, 0.033 UI | 0.524, 0.540, 0.568 UI | 0.096, 0.099, 0.101 UI |
  | attempt 3, ff -40 C | 6, 8, 10 periods | 15 and 50, 15 and 51, 15 and 51 | 0.507, 0.569, 0.570 UI | 0.026, 0.032, 0.032 UI | 0.326, 0.347, 0.347 UI | 0.072, 0.072, 0.072 UI |

  So the lock sweep keeps its 10 periods, and at ss the range and gain near the edges are not yet settled at 10. The logic waits 16 words (64 periods) at each code before it checks, so a longer settle would move the ss figures towards the logic's, and would raise the gain spread further.
- **Cost of a ring point.** From the start and end of every run of attempt 3's points above, a point spent (ss and -40 C): 2,523 s on the free-running curve, 1,787 s on the lock sweep, 421 s on start-up, 387 s on the carries, 313 s on the band scans, 174 s on the two operating points, 177 s on the supply runs and 185 s on the rest. The 16-period count more than doubled the curve (attempt 1 spent 638 to 853 s on it). The free-running curve was then counted on every second code and interpolated, because the lock sweep steps every code (since 825238a it is counted at codes 0, 15, 16, 31, 32, 47, 48 and 63, Design review, Q6), and each free-running run starts counting 4 periods after t = 0 instead of 16, because the ring runs at its own frequency from the first period (counts from 4 and from 17 periods agree within 0.06 MHz). Recomputed from the same transients, the even-code curve left ff and -40 C as it was apart from the phase gain (0.347 to 0.343 UI), and at ss and -40 C it brought code 13 inside abs(x) < 0.8, which raised the deskew range from 0.941 to 0.972 UI and left the step, gain and spacing errors as they were. The lock sweep cannot be shortened by its settle (entry above), nor by its window, because the lock edges of attempts 1 and 3 lie up to 5.9% from 400 MHz on the curve counted with ien low, within 1.2% of the 7% window. The 15 CPU minutes a point of the plan are out of reach on this load at the 15 ps step: the lock sweep alone costs 18 to 30 minutes.
- **The tap spacing error sits in the injected stage.** Each tap's delay after the one before it, taken from attempt 3's whole-bench transients above, shows where the spacing error comes from. Stage 0, whose outputs r0 and r4 carry the injection switches and the latch breaker, takes 0.12 to 0.19 UI more than 0.5 UI from r3 to r0 and 0.08 to 0.15 UI more from r7 to r4 over the used codes at ss and -40 C (the more, the nearer the high lock edge), while stages 1 and 3 take 0.05 to 0.09 UI less. At ff and -40 C stage 0 takes 0.09 to 0.11 and 0.02 to 0.04 UI more. The free-running runs of the same points, with ien low and the ramps held, show most of it already: stage 0 takes 0.10 to 0.12 UI more at ss and 0.03 to 0.06 UI more at ff, so the larger part is load and not injection. Besides the wire and the next stage, r0 and r4 each carry two 0.3 um by 0.5 um breaker gates, a breaker drain and the drains of two injection switches, which no other ring node carries. A fix in ilro would give every ring node the same devices: off copies of the injection switches' drains and of the breaker's gates and drains on r1 to r3 and r5 to r7, or a breaker of minimum-length devices. The part that follows the detune, about 0.07 UI across the used codes at ss, comes from the injection correcting the period in stage 0 alone, and no load balance removes it.
- **A ring point's cost on the loaded bench (branch ringcost).** At tt and -40 C a point of attempt 3's bench (280528c) simulated about 5,600 ns: 2,185 on the lock sweep, 1,665 on the free-running curve, 520 on start-up, 450 on the carries, 305 on the band scans, 190 on the operating points, 190 on the supply runs and 110 on the ien toggle. Every ring run steps at its 15 ps cap (76,517 points in the 1,145 ns of the up sweep), so the CPU time follows the simulated time. Four cuts were made, and none of them changes the load, a row or the rule of a row:

  | cut | simulated time saved at tt -40 C | figures against 280528c |
  |---|---|---|
  | each carry read from the lock sweep's own step across it instead of three carry runs | 450 ns | only the carry figures move (below) |
  | the supply moved by +10 and then -10 mV after the operating point, in its transient, 24 periods each | 50 ns | supply sensitivity 1.769 ps/mV, as before (ss -40 C: 8.056 against 8.051 ps/mV) |
  | each side of the lock sweep ended 3 codes past its lock edge | 350 ns (codes 6 to 54 run, against 2 to 60) | unchanged |
  | KLU, and only the written nodes and i(vring) saved | 0.71 CPU s a simulated ns, against 0.81 in 280528c's run on a machine loaded differently | unchanged to six digits |

  A side of the lock sweep is ended from the deck's control section. ngspice stops after each code's measure window, counts 3 periods of p0 and ends the transient once 3 codes in a row run 0.2% or more off 400 MHz, twice the lock rule's tolerance. The bench then checks those codes against its own lock rule and runs the side whole if one of them locks. The 7% window stays as the outer limit. Replayed on the transients of attempt 3's six points, the early ends moved no lock edge and no row figure and saved 1 to 10 codes a point, because the window already ends near the lock edges.

  Each carry is now stepped once, in the direction the sweep crosses it (down below the sweep's start code, up above it), with the 4 measured periods before the step and the 14 after it. Replayed on attempt 3's transients, the worst excursion fell from 0.066 to 0.059 UI at tt -40 C and from 0.065 to 0.045 UI at ff -40 C, where the worst step was 15 to 16 upwards, which the sweep now crosses downwards. The figures of the other direction are no longer measured.

  A free-running curve counted on every fourth code would have saved about 700 ns, but it did not keep the figures of every second code. Replayed on the same transients, it dropped code 42 at tt and 125 C (x = -0.78 on the even-code curve), so the deskew range fell from 0.637 to 0.608 UI, and at ss and -40 C it moved the usable codes by one at each end and the largest step from 0.033 to 0.032 UI. The curve stayed on every second code until 825238a counted it at the ends and carries only. Trapezoidal integration, which saved 4% on a 200 ns cut of the lock sweep, was not tried on the whole bench, and a 30 ps step is ruled out because 25 ps failed the step check.

  `python3 -m benches.ring --corner C --temp T --jobs 2` on d6091f5 (schematic, 6-bit detune, 3-bit band, 15 ps step, two points at a time on a shared machine) gave:

  | point | band | lock edges | usable codes | deskew range | largest step | phase gain | spacing errors (even, odd) | carries | supply | CPU time |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt -40 C | 3 | 9 and 50 (10.56%, k = 1.53) | 33 (13 to 45) | 0.712 UI | 0.039 UI | 0.418 UI | 0.085, 0.066 UI | 3 in lock (15/16 down, 31/32 up, 47/48 up), none lost, worst excursion 0.059 UI, 9 periods | 1.77 ps/mV | 3,388 s |
  | ss -40 C | 6 | 8 and 62 (10.28%, k = 1.18) | 43 (13 to 55) | 0.940 UI | 0.032 UI | 0.562 UI | 0.099, 0.086 UI | 3 in lock (15/16 down, 31/32 down, 47/48 up), none lost, worst excursion 0.038 UI, 5 periods | 8.06 ps/mV | 3,200 s |
  | ff -40 C | 1 | 15 and 51 (10.87%, k = 1.75) | 29 (19 to 47) | 0.570 UI | 0.032 UI | 0.348 UI | 0.072, 0.050 UI | 3 in lock (15/16 down, 31/32 down, 47/48 up), none lost, worst excursion 0.045 UI, 6 periods | 0.74 ps/mV | 3,237 s |
  | tt 125 C | 3 | 2 and 47 (10.55%, k = 1.37) | 36 (7 to 42) | 0.637 UI | 0.029 UI | 0.380 UI | 0.084, 0.050 UI | 2 in lock (15/16 down, 31/32 up), none lost, worst excursion 0.036 UI, 4 periods | 1.51 ps/mV | 2,952 s |

  Every start-up case (bands 0 and 7 from four states, and the ien toggle) held at every point run, and every row figure that the cuts do not touch came out as on attempt 3's runs, apart from the free-running curve at ss and ff -40 C, which 993c3ee counted on every code (ss -40 C: 43 codes from 13 to 55 and 0.940 UI against 14 to 56 and 0.941 UI). At ff -40 C the 27 C curve chose code 31 where 993c3ee chose 32, so the drift, the supply current and the supply sensitivity (0.74 against 0.76 ps/mV) there belong to the neighbouring code. The lock sweep ran codes 6 to 54 (tt -40 C), 4 to 63 (ss -40 C), 11 to 56 (ff -40 C) and 0 to 52 (tt 125 C). ss and ff at 125 C have not been run on this bench yet, so their figures are still those of d10eb03. A point now costs 49 to 56 CPU minutes against 65 to 96 before (tt 125 C: 2,952 s against 4,044 s), still over three times the plan's 15. The lock sweep and the free-running curve are three quarters of what is left (1,835 and 1,665 ns of 4,765 ns at tt -40 C), and neither shortens further without changing its settle, which moves the ss figures (entry above), or the 16-period count, which the beat needs.

## Sampler offset bench

- **A whole des4to8 as the sampler's load.** It tripled the cost of every time point, and its floating latch nodes took over 3,000 iterations to reach an operating point, so one mismatch sample ran for minutes. The bench now loads q with the des4to8 input latch of sampler 0 and its two clock inverters, taken from des4to8.sp.
- **One decision per transient.** Started from an operating point, every decision found the NOR latch metastable (q at 0.61 V) and vref without the kickback ripple that vref_div's 4.6 ns time constant builds up over several clock cycles. The bench now runs a single transient at 400 MHz and stops in every reset half to set the next input, so each decision carries the lane's history and ripple.
- **One sampler on din and vref.** The bench put one sampler on din and vref, where the lane has four that kick both a quarter period apart. It now has four samplers, each with its own mismatch, clock (ck0 to ck270, pulse sources through 100 ohm, 0.625 ns apart) and trim lines, and one whole des4to8 on their four q. One transient stops 0.25 ns before each sampler's edge, reads that sampler's last decision and sets din and its trim lines, so all four are searched and calibrated at once while the other three keep deciding. The deck prints every sampler's figures, the worst trimmed offset of the four as `trimmed_offset_mv` and sampler 0's untrimmed offset as `untrimmed_offset_mv`. The logic calibrates the samplers one after another, and the bench calibrates all four at once, which changes only the trims that the other three hold meanwhile. A sample costs 235 CPU s on average (7,040 s for 30 on a loaded machine, recorded in 5c68d1f with the 30-sample run of aba63db below), against about 20 s for the one-sampler bench, so the bench's time limit is now 10 minutes a run.
- **Search decisions booked at another sampler's level.** The first four-sampler deck booked each decision at the din level set last, which belonged to the sampler served just before, so thresholds read up to 200 mV and the range check voided the run. Each sampler now keeps the level that it was tested at.
- **The des4to8 cut is not des4to8.** With des4to8 in the bench's cell list, signoff refused the deck, because the input latches and clock inverters cut out of des4to8.sp do not instantiate des4to8. The four samplers now drive one whole des4to8 as in the lane, its reset released at 1 ns. Beside four samplers it costs about 1.2 to 1.3 times the cut (53 CPU s for 46 ns against 39 to 45 s, no recorded run), its operating point converges by gmin stepping, and seed 1 gives the same figures on either load.

  Over 30 samples at tt (`signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on aba63db, schematic) the worst trimmed offset of the four samplers is 11.00 mV (seed 19, sampler 2), 0 of 30 samples are above 12 mV and 0 of 120 samplers end at the range limit. Sampler 0's untrimmed offset has a sigma of 13.6 mV and a mean of -12.8 mV, and all 120 samplers give 12.5 mV. Every trimmed offset is negative (mean -6.4 mV, sigma 2.5 mV), so every trimmed threshold sits a few mV low. In a 45 ns mission transient of the same circuit at seed 1 with din held at vref's level (a one-off run on aba63db, not kept as a bench), vref's mean moved by only 0.28 mV under the four samplers' kickback, so the shift does not come from the reference's level. Two causes remain and are not yet separated: a logic step that ties at one of two decisions drops its bit, which lowers the threshold whichever the sign, and the kick of each input device on din settles through the pad in mission and through vref's 3.5 pF in calibration.

- **A sample cost about 220 CPU s.** The lane and model benches run this deck for two seeds at every corner, so the cost was profiled with ngspice's `rusage` on seed 1 at tt (the deck of aba63db under KLU, schematic). The transient runs for 153 ns (242 stops) in 10,411 time points, 414 of them rejected, with 38,723 Newton iterations. Loading the matrix, which evaluates every transistor, takes 188 s of the 206 s, factoring and solving 10 s, and the two operating points about 11 s. The control section with its 242 stops and resumes costs about 3 s, so stopping once per period instead of once per sampler edge cannot save more than that, and it was not built. The 20 ps maximum step sets most time points, and the cost follows the iterations. Each attempt below was run on seed 1 and compared per sampler with the figures of aba63db, which it must match within 0.5 mV. CPU times come from a machine with every core busy and vary by about 10%.

  | Attempt | Time points | Iterations | CPU s | Figures of seed 1 |
  |---|---|---|---|---|
  | 1. KLU, only the nodes read by the control section saved | 10,411 | 38,723 | 208 | unchanged (also seeds 2 and 3) |
  | 2. As 1, with abstol 1e-10 and vntol 1e-5 | 10,411 | 37,598 | 192 | unchanged |
  | 3. As 1, with a 40 ps maximum step | 7,486 | 30,629 | 157 | sampler 3 trimmed at -7.0 mV instead of -6.0 |
  | 4. As 1, with a 100 ps maximum step | 6,377 | 32,047 | 174 | sampler 3 trimmed at -11.25 mV instead of -6.0 |
  | 5. As 1, with reltol 2e-3 | 9,970 | 36,458 | 188 | sampler 1 trimmed at -7.5 mV instead of -6.75 |
  | 6. As 1, with one settling cycle instead of two | 10,593 | 39,543 | 215 | sampler 2 untrimmed at +0.25 mV instead of -1.75 |

  The bench keeps attempt 1, which gives the same figures as aba63db on seeds 1, 2 and 3 in every sampler. Attempt 2 saves 3% of the iterations and was not run on seeds 2 and 3. Every change to the time steps or the tolerances that saved more moved an offset by 0.75 to 5 mV, and 60 CPU s a sample would need about 11,000 iterations, so that aim is not met. Seeds 1, 2 and 3 cost 218, 236 and 236 CPU s on aba63db, and 208, 206 and 214 CPU s with attempt 1. These are the CPU times of the ngspice process, for seeds 1 and 2 from single runs of the deck that `benches.sampler_offset` composes, for seed 3 from the run below.

  The 30 samples at tt were started with attempt 1 (`signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on 3fd906e, schematic). When this note was written, 24 of the 30 had finished, and in all 24 every sampler's untrimmed and trimmed offset and trim code were the same as in the run of aba63db. Over those 24 the worst trimmed offset is 11.00 mV (seed 19, sampler 2), none is above 12 mV, no sampler ends at the range limit, and sampler 0's untrimmed sigma is 13.5 mV. The 22 samples whose ngspice process was timed took 152 to 226 CPU s (mean 180 s), less as the machine emptied, so the bench's 10-minute limit stays.

- **Every trimmed offset sat below zero.** Over the 30 samples of aba63db all 120 trimmed offsets were negative (mean -6.4 mV). The measurement is not the cause. Each threshold is bisected from both sides, a decision of 1 moves the upper bound down, and a positive code raises the threshold as the decoder in sampler.sp intends (seed 1, sampler 3: -20.75 mV at code 0 and -6.00 mV at code +3). The cause lies in the calibration that the bench copies from the logic, and in the circuit. To separate the parts, the logic's successive approximation was replayed in Python on each sampler's own mission thresholds after a 0 and after a 1, taken as linear in the code at the median step of 4.75 mV, for the 120 samplers of the 30-sample run below (53c2f76, whose figures are those of aba63db).

  | Replayed on | Codes as the bench found them | Mean trimmed offset |
  |---|---|---|
  | the mean threshold | 14 of 120 | -1.2 mV |
  | the thresholds after a 0 and after a 1 | 49 of 120 | -3.0 mV |
  | both, 3.0 mV higher during calibration | 112 of 120 | -5.5 mV |
  | (the bench itself) | | -6.4 mV |

  Three effects add up. The approximation ends on the side that its sign step found, so a sampler with a negative offset keeps a residual between one step below vref and vref, and most samplers start negative (mean -12.8 mV). The sampler's threshold after a 1 lies 2.5 to 4.5 mV above its threshold after a 0 (trimmed, in all 120 samplers), so with din on vref a sampler whose two thresholds straddle vref alternates. The logic reads that as 32 of 64 ones, one short of its majority of 33 (rtl/lane_train.sv), and whatever the sign, the step then ends with the lower threshold. At least 87 of the 120 samplers tied at some step, 9 of them at the sign step. The calibration also sees each threshold about 3 mV higher than the search through the pad does in mission. In calibration din hangs on vref through cal_mux, so the four samplers kick both, where in mission the pad holds din. That mechanism was not simulated on its own. The trimmed offsets are therefore the design's, and the bench measures them as before. A majority rule that keeps the code on a tie, a final half step, or a calibration through the pad are changes to the logic and to cal_mux.

- **A sample still cost about 236 CPU s.** Seeds 1 to 4 at tt (`python3 -m benches.sampler_offset --corner tt --seeds 1-4 --jobs 2` on c754f69, schematic), two at once on a shared machine, took 943 CPU s in all. Seed 1's 242 stops are 2 periods of settling, 21 of untrimmed search (up to stop 93), 16 of calibration, 2 of settling and 19 of trimmed search, 153 ns at the 20 ps maximum step, and each simulated nanosecond costs about the same. The first 93 stops alone took 4,107 time points, 15,274 iterations and 95.5 CPU s, of which 87.6 s went into loading the matrix and about 12 s into the two operating points. Three changes to the whole deck were tried in two runs of the deck that `benches.sampler_offset` composes, with ngspice's `rusage`, and compared per sampler with c754f69.

  | Attempt | Seeds | CPU s | Figures against c754f69 |
  |---|---|---|---|
  | 1. Supply, vref and pad ratio read from the transient's first point instead of a separate operating point, and the trimmed search over 32 mV in 7 steps instead of 64 mV in 8 | 2, 4 | 191, 194 | seed 4 sampler 3 untrimmed -1.00 mV instead of -3.75 (its threshold after a 0 moved from -5.25 to +0.25 mV), seed 2 sampler 2 trimmed -3.25 mV instead of -2.50 |
  | 2. As 1, with no settling decision after each new calibration code | 1, 2 | 189, 184 | seed 2 codes +3 and -8 instead of +4 and -5 on samplers 0 and 2 |

  Of these changes only the first acts before the untrimmed search ends. It changes no device, source or step, only the numerical path of the run, and it still moved one threshold by 5.5 mV. A sampler's bisected threshold can depend on the run's exact history by a few mV, so the whole deck was left unchanged and its figures stay those of aba63db. A third of the cost for the whole deck is not met. The lane and model benches use only the untrimmed offsets, so they now end the deck after the untrimmed search (`passes` set to 1 by `benches.sampler_offset`). On seeds 1 to 4 this gives exactly the untrimmed offsets of c754f69 in every sampler at 92 to 108 CPU s a seed (analysis time of the ngspice runs), 40 to 46% of the whole deck.

  The whole deck's 30 samples at tt (`signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on 53c2f76, schematic) took 6,675 CPU s, 222 s a sample, and 57 minutes of wall time at two at once. They give the summary figures of aba63db (sampler 0's untrimmed sigma 13.6 mV and mean -12.8 mV, 12.5 mV over all 120 samplers, worst trimmed offset 11.00 mV at seed 19, sampler 2, none above 12 mV, none at the range limit) and, for seeds 1 to 4, every sampler's figures of c754f69.

## Link model

- **Eye width of 0.59 UI on the first model.** Each decision was tied to the UI centred on the pulse's peak. Skin loss keeps the top of the pulse rising until its falling edge, so the peak sits late in the bit and the tied UI cut through the open eye. The model now ties each decision to the UI that holds the most of the pulse, as the lane bench's own bit search does, and the same tt blocks give 0.92 UI (model, recorded in 5006db4 with no command or commit named).
- **Training from the model bench wrote no result.** `benches.logic.train` handed cocotb a relative run folder, and the simulator, which runs inside that folder, then opened `build/.../result.json` relative to itself and found no such path. `make model` and `make train` both failed after the whole Icarus run (5 CPU minutes, recorded in 6b17bb6 with no commit named). The folder is now resolved before the run.
- **The sampler bench ran twice in every card run.** The clock side started its own sampler bench for the clock-to-aperture delay while the block benches ran the same deck, at about 4 CPU minutes each at tt (schematic, recorded in 6b17bb6 with no commit named). The clock side now reads the delay from the block benches' run, and both share one pool of ngspice jobs.
- **The logic's codes sample 0.058 UI from the eye centre at tt.** With lane 0's codes and trims from the training on its own tt card, the transistor lane ran 128 bits without error, but its worst sampler decided 0.058 UI from the eye centre, against 0.041 UI with the stand-in's codes (the lane bench on 96286d6, schematic). The model's figures on that card are given in Link model (`doc/model.md`), Training on the card of the same corner, and the cause under Training on a measured card below.
- **The card cost 42 CPU minutes at tt.** The small deck's down run swept all 22 codes below the 400 MHz code, although only codes 26 to 42 lock. Each small-deck run now runs in pipe mode and ends at the first code that fails to lock after one that locked, so the curve runs 20 codes at tt instead of 32. The codes that are still run read within 0.22 ps of the whole sweep, with the same lock flags, and the card came out as before (d_ck within 0.005 ps, 9,998 word clocks, worst lane 0.080 UI) under `signoff sim signoff/swaplane.toml model --corner tt` with `--card` (schematic card, bit model, recorded in 20e9ea2 with no commit named for the run). The cost of each step before and after is given in Link model (`doc/model.md`), Cost of the card.
- **The ring sweeps depended on the number of jobs.** The free-running codes and the small-deck curve were split into as many runs as there were jobs, and each run starts from its own first code. The CI's lane bench, with six parts, read a free-running curve up to 0.3 MHz from that of a hand run with three (schematic, recorded in 74e13ce with no commit named for either run). The split is now fixed by the sweep: two runs for the band scan and two for the free-running codes, and one small-deck run each way out of the 400 MHz code.
- **Every eighth free-running code read up to 1.3 MHz low.** The ring bench settles each free-running code for two periods before it counts four. After a step of eight codes the ring was still speeding up, so codes 48 to 56 of band 2 at tt read 1.1 to 1.3 MHz below the run with steps of two, and the lock range came out at 15.99 MHz instead of 16.35 MHz. Training on that card ended its worst lane 0.094 UI from its window centre, against 0.080 UI (`signoff sim signoff/swaplane.toml model --corner tt` with `--card`, schematic card and bit model, recorded in 74e13ce with no commit named). The card keeps steps of two codes. Steps of two may also read a little low, which has not been measured.
- **A short clk_buf bench cost as much as a lane cut.** The first bench let the ring free-run with its injection held off and put ck0 379 ps after its tap at code 36, against 301 ps in the cut, because clk_buf switches on tap edges that the injection shapes. Locked under clk_rx at the lane's clock pad waveform, with the receive side as clk_buf's load, the bench agreed with the cut's own clk_buf delay within 1.7 ps at codes 36 and 50. It still waited 27 and 30 periods for lock and took 5.1 and 5.6 CPU minutes, against 4.7 and 4.8 for the two cuts, so the card keeps the cuts (schematic, recorded in 74e13ce with no command or commit named).

- **The ring bench's 25 ps step tipped the tt card's band.** With the ring sweeps at the ring bench's new 25 ps step, the tt card put band 2's 400 MHz code at 43.6 and band 3's at 20.2, almost equally far from mid-code, and the logic's band scan on that card chose band 3, whose phase curve the card does not hold (lane 0 at band 3, detune 10, worst lane 0.052 UI, 18,158 word clocks; `python3 -m benches.signoff_bench model --card --corner tt --jobs 4` on 70b81e6). The card's ring sweeps were put back to 15 ps, which gives 43.1 and 19.7 as before (the band scan and free-running codes of the card alone, rerun at tt, schematic, with no recorded command or commit), while the ring bench kept 25 ps until 36090d7 brought it to 15 ps as well.

- **The model bench cost 52 CPU minutes at tt.** With its two mismatch seeds cut short, `signoff sim signoff/swaplane.toml model --corner tt -j 2` on 53c2f76 (schematic) took 3,126 CPU s and 30 minutes of wall time on a machine shared with two lane benches. It met training_time (13,359 word clocks), training_centre (0.039 UI) and margin_stretch (0.744 UI), with lane 0 at band 2, detune 33, rot 1 and trims 0x11. The clock side took 22 minutes of wall time, the two lane cuts about 8 of them, each waiting 18 to 19 periods for lock from a cold start before 11 periods of measurement. Starting the cuts from the small deck's locked node voltages was not built, so on 53c2f76 the bench cost about twice its budget of that time (25 CPU minutes). Its cost since is listed in `signoff/pending` (`lane-bench-cpu`).

## The logic's cell budget

- **63,937 cells against a budget of 14,000.** With the edge centring, the logic of commit 3b24188 mapped to 63,937 cells and 12,520 flip-flops (`python3 -m benches.logic_synth`). By module (`python3 -m benches.logic_synth --modules`), the 16 lane_train instances took 34,551 cells, rx_lane 13,008, prbs_check 5,481 and train_seq 4,147. Most of the edge centring's 13,262 cells were its 2,048 pass bits, each with a write enable and a code decoder, and two 64-to-1 read multiplexers a lane.
- **What was changed.** The pass bits are now two rings a lane that turn one code a step, so the code being read is always at bit 0, and SCAN and PICK feed each code with both rots. The phase maps and the window search moved from the lanes into the sequencer, as two shared maps that are searched two bins a word clock while the next lane is marked. From branch `area` the FIFO entries, the checker's history and error count and the preparation results were put on latch-based clock gates, the transmit word selects were shared and the queried code offset is computed once in the sequencer. The reciprocals and the gain now use one divider module, and the edge pick and the map pick are one nearest-code search. Training on the hand, tt, ss and ff cards gives the same codes and trims on every lane as before and takes 32, 48, 272 and 208 word clocks longer. The logic now maps to 43,317 cells and 11,501 flip-flops (commit ab8fd10), with lane_train at 18,922 cells, rx_lane at 9,586 and prbs_check at 4,496.
- **What was not done.** A sweep in code order (both rots at each code) with a few run registers a lane was weighed and not built. Lanes without an edge run are placed on the phase map, which needs the pass bit of every code in its own rot after the whole die's gain is known, so the 128 bits a lane stay in some form. Counting the run, edge and gain registers that such a sweep keeps for each lane and rot gives about 86 flip-flops a lane before the map's bits, against 128 in the rings, which need no multiplexer. Counting the band scan one lane a word clock was weighed on branch `area`, which was not merged. It saves cells in every lane but lengthens training, and training on the hand card already takes 18,815 of the 20,000 word clocks allowed (`python3 -m benches.logic` on ab8fd10), so it was left out.
- **What is left.** Against 14,000 cells the logic of ab8fd10 was three times over budget, and its flip-flops alone came close to it. Every lane keeps 128 FIFO bits, 128 pass bits, 38 PRBS generator bits, 48 checker bits and 16 transmit word bits, besides its counters, trims and training results. The plan's revision after the trained lane raised the budget to 35,000 cells (Design review, P10), and the logic with the counted rot-to-rot offset still misses it (48,147 cells, `python3 -m benches.logic_synth` on 59879d2, in `doc/logic.md`).

## Lock edge search

- **Codes beyond the lock edge read as locked.** Just outside its lock range an injected ring is pulled towards 400 MHz and beats at sqrt(detune^2 - lock^2), while the lane model let it run at its free-running frequency, so the logic bench never showed the fault. One count of the 64-word lock test is 3.125 MHz of ring frequency and the test accepts 2 counts, so on the ss card (0.683 MHz a code, 5.88 MHz of lock each way) codes several beyond the true edge passed. The binary search never tests a bound again, so such a code stayed the edge. On the edge case's card (`tests/cases/lane_card_edge.json`, codes 20 to 37 lock) the short count read codes down to 13 and up to 42 as locked. The model's ring now beats, and each edge that the search finds is counted again over 268 word clocks (beats below 1.5 MHz pass), stepping one code inward while it reads unlocked. The edge case then ended on codes 20 and 37 after 8 recounts of the low edge and 6 of the high edge, and training on the hand card took 19,678 word clocks against 18,815 before, because its high edge also came in by one code (`python3 -m benches.logic --jobs 2` on 8d89b3c, model). On the measured cards training now takes 13,711 to 15,087 word clocks.

## Logic bench under signoff (CI of 9ab4f38)

The logic bench printed its figures as `logic.failures = 0` and so on, with the bench's name in front. signoff reads a bench's figures by their own names (`failures`, `cases`, `unknown_outputs`) and found none, so the three logic rows had no value in CI although every case passed. The bench and the reset test now print the bare names, the reset test's output goes to the log and its figure is printed once, and the bench runs in the sign-off run's own folder. `signoff sim signoff/swaplane.toml logic --corner tt` then met all three rows (13 cases, 0 failures, 0 unknown outputs, 11 min of wall time, model, on the tree of 7399c4a, which holds the change and these figures).

## Training on a measured card

- **The logic's centre misses on the same-corner cards.** With the lane card that the lane bench builds from its own clock measurement, training ends with its worst lane 0.080 UI (tt), 0.158 UI (ss) and 0.217 UI (ff) from the window centre, against 0.028 UI on the hand-written card, and lane 0's codes put the transistor lane's worst sampler 0.058, 0.137 and 0.111 UI from the eye centre (`python3 -m benches.signoff_bench lane --corner C --jobs 3`, schematic, 0 errors at every corner). These are the lane benches whose cards `tests/cases` kept until 759db3e, tt from 96286d6 and ss and ff from 08221a2. The model predicted the lane within 0.004 UI, so the card is right and the placement is not. The cause is given in the next entry.
- **Training on the CI's ss card stopped before it started.** The lane bench's training built every case of the logic bench before it picked the reset run, and the lock-offset case (lanes shifted 8 to 16 codes from mid-code) found no room on the ss card of the clean-clone CI run: lane 5's shifted ring put band 7 nearer mid-code than band 6, so the lane bench failed at ss. That run's lane bench split its sweeps into more parallel runs than a hand run with `--jobs 3` (its clock-path curve took 32 codes in 6 runs, not 3), and its card's free-running curve differs from the hand run's by up to 0.3 MHz, probably because each part of a split sweep starts from its own first code. The figures of the ring sweeps therefore depend a little on the number of jobs, which is not fixed yet. Training now builds only the reset run, and the lock-offset case is built only when it runs. On that same card, `benches.logic.train` then left lane 0 at band 7, detune 26, rot 1 and trims 0x11, the codes of the hand-run ss lane (9,118 word clocks, worst lane 0.157 UI, model, on the tree of b1cd894, which holds the change and these figures).
- **The logic's phase gain and code range did not fit the measured rings.** A Python copy of the logic's deskew rule was run on the lanes of both dies of each card, with three phase maps: the logic's own (x linear in code) and x from the card's free-running curve, both at the logic's 0.42 UI per radian, and the card's own phase curve (mean of the four sampler clocks). The table gives the worst lane's distance from its window centre (model). The copy is not kept in the project, and its runs were recorded in 0d05829 with no command or commit.

  | card | ring's phase gain | logic's map | x from the free-running curve | card's curve, abs(x) < 0.8 | logic's map at the ring's gain | card's curve, every locked code |
  |---|---|---|---|---|---|---|
  | tt | 0.30 UI/rad | 0.095 UI | 0.094 UI | 0.033 UI | 0.046 UI | 0.039 UI |
  | ss | 0.20 UI/rad | 0.188 UI | 0.188 UI | 0.091 UI | 0.109 UI | 0.051 UI |
  | ff | 0.18 UI/rad | 0.225 UI | 0.225 UI | 0.077 UI | 0.095 UI | 0.045 UI |
  | hand | 0.42 UI/rad | 0.035 UI | 0.024 UI | 0.017 UI | 0.028 UI | 0.017 UI |

  Taking x from the free-running curve moved the measured cards by at most 0.001 UI, so the linear x was not the cause. The fixed gain was. The logic placed rot 1 half a UI from rot 0 on a map that was 1.4 to 2.3 times too steep, so the two sweeps were joined in the wrong place. The second cause lies in the ring. Over the codes with abs(x) below 0.8, one rot covers only 0.54 UI at tt, 0.37 UI at ss and 0.32 UI at ff on these cards, so at ss and ff some window centres cannot be reached at all, and even the card's own curve leaves 0.091 and 0.077 UI. With every locked code the cover rises to 0.79, 0.57 and 0.47 UI, but the asin law then misplaces the steep codes near the lock edges. The copy agreed with the Icarus runs to within 0.03 UI, the difference coming from the counted lock edges.

  The logic now centres a lane from its window edges wherever it can. The deskew sweep covers every locked code and keeps a pass bit per code and rot. Because rot 1 samples half a UI after rot 0, the codes at which the other rot fails lie symmetrically about the window centre, so a run of such codes bounded by passing codes gives the centre from the midpoint of its edges in asin(x), whatever the gain. Lanes without such a run fall back to the phase map, whose gain is now measured from the edges that both rots show (half a UI apart), or taken from PHASE_GAIN when the die shows fewer than 4 of them. A lock edge found by the count can be a code that does not lock. Such a code fails in both rots, so at first it gave the same edge in both sweeps, a false pair of zero width, and on the ss card the worst lane ended 0.285 UI from its centre. A code that fails in both rots is no longer taken as an edge, which brought ss back to 0.158 UI.

  The first bench run of the edge centring then put lane 4 of die a 0.074 UI from its window centre when die b was released 500 word clocks later, against 0.021 UI with both dies released together (logic bench, model, recorded in 0d05829 with no commit named, as are the 0.285 and 0.158 UI above). A dwell in which the far die's polarity turns counts as error-free, and at a failing code the random words show a clean word of the other polarity in about one dwell in 2,000, so one code inside the other rot's failing run passed and split the run. The old map hid such a code, because a code that passes marks no bin. A dwell with a polarity turn now still fails when it has three or more bad words, since a real turn spoils at most two.

  Training on the tt card (`python3 -m benches.logic --train --card tests/cases/lane_card_tt.json` on 0d05829, model, with the cards of 96286d6 and 08221a2 that `tests/cases` then held) now ends with the worst lane 0.039 UI from its window centre after 13,311 word clocks, and on the hand card 0.028 UI after 18,783 word clocks. The ss and ff cards still end at 0.158 and 0.217 UI. In the Python copy, at most three lanes of a die there show a bounded run and fewer than 4 edges appear in both rots, so the map keeps the reset gain. Their rings would need more phase per rot over the locked codes, or a phase curve close to asin(x) near the lock edges, before the logic can centre them.

- **A lane card moved to the small deck's lock centre changed the band the logic chose.** Branch lockcount
  (merged in 45b9aad and taken out in 7c0e321) placed the card's lock edges from the small deck's own lock
  flags and moved every band's free-running curve so that the ring runs at 400 MHz at the centre of those
  edges, because the ring bench's 3 fF curve gives the shape between codes but not their position. The tt lane
  bench on that state met every lane row (037a093, `signoff sim signoff/swaplane.toml lane --corner tt`: 0
  errors in 136 bits, sampling point 0.014 UI from the eye centre, 15,295 word clocks). In the clean-clone CI
  run of 8505bb4, at ss the small deck's edges on band 7 lay at -11.3 (mirrored) and 40.0, so the move raised
  band 7 and the logic's band scan chose band 6, and at ff it chose band 1 against band 0's edges at 34.0 and
  63.1. The card holds the measured curve of its own band only, so the lane bench stopped before the
  transient at both corners (lane 0 at band 6, detune 40 and at band 1, detune 26). The move must not change
  the band that the curves were measured on, which the ring bench on the lane's load (branch ringpark) makes
  unnecessary, because its free-running curve then comes from the lane's own load.
- **The band shift taken out again: the card keeps the ring bench's curves and locks about the small deck's own
  centre.** The recount came back without the move of the bands (759db3e). Every band's free-running curve stays
  where the ring bench measured it, so the band scan sees the frequencies it saw before the recount, and the
  card gives the curve's frequency at the centre of the small deck's lock edges as `lock_centre_mhz` (a hidden
  edge is mirrored about the small deck's own centre). The model locks and beats about that frequency, so its
  lock range lies between the measured edges, while the ien-low counts of the band scan and of code_400 read the
  curves unchanged. The two disagree on where 400 MHz lies by 15.7 codes at ss (lock centre at code 14.4 of band
  7, ring bench's 400 MHz code 30.1) and 11.2 codes at ff (48.6 against 37.3 on band 0), schematic. The logic
  takes x as zero at code_400, so on these cards it misplaces codes by up to 0.6 in x at ss and 0.8 at ff. The
  lane benches (`signoff sim signoff/swaplane.toml lane --corner C -j 2` on 759db3e, schematic) chose the band
  the card holds and passed the guard at both corners: ss trained in 16,286 word clocks to lane 0 at band 7,
  detune 24, rot 1 (edges 0 and 40, worst lane 0.234 UI), and ran 128 bits with 0 errors, sampling 0.100 UI from
  the eye centre (eye 354 mV and 0.969 UI, 73 CPU minutes), and ff trained in 13,759 word clocks to band 0,
  detune 40, rot 0 (edges 34 and 63, worst lane 0.301 UI) and ran 128 bits with 0 errors, sampling 0.224 UI from
  the eye centre (eye 398 mV and 0.977 UI, 68 CPU minutes). In the clean-clone CI runs of 2a364d5 and 8c752b6,
  on cards that locked about code_400, the lane benches sampled 0.114 UI (ss) and 0.126 UI (ff) from the eye
  centre. The ff point is worse because of the misplaced x, and the training centre is worse at both corners
  (0.236 and 0.219 UI before). The disagreement is an artefact of the ring bench's 3 fF tap load, since on the
  chip code_400 comes from the lane's own ring, and it goes away with the ring bench on the lane's load
  (revision P1). At tt, where the lock centre lies 0.5 codes below code_400 (42.7 against 43.2), the lane
  bench on 759db3e trained in 14,719 word clocks to band 2, detune 34, rot 1 (edges 26 and 60, worst lane 0.046
  UI) and ran 136 bits with 0 errors, sampling 0.014 UI from the eye centre (eye 377 mV and 0.969 UI, 73 CPU
  minutes). The tt, ss and ff cards of these runs replace the older ones in `tests/cases/`.
- **On attempt 3's ring the four samplers of a lane cannot be centred together.** With the ring bench on the
  lane's load in the card (02974f8 and 9ade281, `signoff sim signoff/swaplane.toml lane --corner C -j 2`,
  schematic), the small deck's lock centre lies within 2.8 (tt), 6.6 (ss) and 1.3 (ff) codes of the card's
  400 MHz code, so the misplaced x above is gone, and ss and ff trained to 0.110 and 0.104 UI (0.234 and 0.301
  before) and sampled 0.069 and 0.060 UI from the eye centre (0.100 and 0.224 before). tt got worse (0.116 UI
  training, 0.088 UI sampling, against 0.046 and 0.014 on the old ring). Every lane ran 128 bits with 0 errors.
  The card's tap spread rose to 0.141 to 0.161 UI from 0.074 UI. On the tt card at code 10 p4 comes 355 ps
  after p3 while the other taps lie 295 to 318 ps apart, so ck180 sits about 0.07 UI late against the other
  three clocks, and the transistor lane's samplers sat -0.048, -0.088, -0.003 and -0.044 UI from the eye centre.
  Stage 0 of attempt 3 drives r0 and r4 with the injection pairs' drains and the latch breaker on them, which no
  other stage carries, and the injection's pull on the locked phase acts there alone. The next ring attempt
  puts equal off copies of those devices on the other six ring nodes, and the ring bench's spacing error and
  the lanes are then run again at every point.
- **The phase map counted unreached bins as error-free and could pick a failing code.** A bin that no code reached ended up inside the widest run, so a window could extend over phase that the ring cannot reach, and the map pick took the nearest code with abs(x) below 0.8 whether or not it had passed. A run now spans its passing bins only, the pick needs a code that locks and passes in its own rot, and a lane with no such window or code sets its no-window flag, which NO_WINDOW (0x11) shows for every lane.

## Rot-to-rot offset in the training centre

- **The edge centre took the other rot's failing run as exactly half a UI away.** Rot 1 samples one
  uninjected ring stage after rot 0, 0.5 f_inj/f_free UI, so with a ring injected at stage 0 alone the two tap
  sets' midpoints differ by half a rot's spread and the worst sampler landed about a whole spread from its
  centre. Each lane now counts its free-running clock at a lock edge with ien low at the start of PREP, and
  the phase unit places rot 1 half a UI plus half of x times that span (in 1/256 UI) after rot 0, both in the
  phase map and in the edge centre. A rot's own passing run, bounded by codes at which it fails and the other
  rot passes, was first preferred, but on the tt card it spans about 23 codes into the ends of the lock range,
  where the logic's asin law fits the card least well, and it moved lanes by two codes the wrong way. It is
  now used only where no failing run is bounded. On the stage-0 cards the worst lane came in from 0.083 to
  0.071 UI and the mean from 0.049 to 0.043 UI (`python3 -m benches.logic --only stage0 stage0_eye
  --no-reset-test`, model, RTL of 2daef93 against 59879d2), and on the narrow card the worst stayed at 0.079 UI
  and the mean came in from 0.042 to 0.039 UI.
- **A ring injected at stage 0 alone spreads its samplers with abs(x).** The spread is about twice the
  rot-to-rot offset, so the two ends of a failing run see unequal spreads and its midpoint lies up to about
  0.03 UI off the other rot's centre. Taking that into the edge centre in a Python copy of the rule lowered the
  mean on the stage-0 card from 0.040 to 0.033 UI but left the worst lane at 0.071 UI (model, a copy not kept in
  the project, recorded in 6bea53b with no command or commit), and it would be wrong by
  the same amount on a ring injected in quadrature, whose spread stays near zero. It was left out. Both
  stage-0 cases are listed misses (10 of 15 and 9 of 15 lanes beyond half their spread plus half a code step,
  `python3 -m benches.logic --jobs 2` on f55cc40, model).
- **The hand card's odd taps do not follow the ring.** They trail their even taps by a fixed 0.511 UI, where
  one uninjected stage gives 0.546 to 0.461 UI over its 36 MHz lock range. With the counted offset one lane of
  the W = 0.45 UI eye case (centre +0.70 UI) ends 0.053 UI from its window centre, a listed miss
  (`python3 -m benches.logic --jobs 2` on f55cc40, model). The card is
  kept as it was written.
- **The cocotb runner's Verilator build made the bench slower than Icarus.** The runner passes
  `--public-flat-rw`, which keeps every signal reachable and evaluates much of the logic in every time slot,
  and the 32 recovered clocks of a two-die run make many slots. A tt training run took 146 CPU s against
  Icarus's 110. The bench now verilates the testbench itself with only the bench's own signals public
  (`tests/logic/public.vlt`). The hand card's reset run then takes 73 s and a one-die run 3 to 6 s, and the
  whole bench 6.1 CPU minutes against 60 to 65 on Icarus (model, recorded in 6bea53b with no command line or
  commit named).

## Sampler offset bench cost

- **A mismatch sample cost 222 CPU s against 140.** The deck of 2daef93 runs 242 stops on seed 1, a quarter period apart: 2 periods of settling, 21 of untrimmed search (9 steps for each history over +-128 mV, 0.5 mV bins), 16 of calibration, 2 of settling and 19 of trimmed search (8 steps over +-64 mV). The 20 ps step ceiling set most of its 10,411 time points. The searches now take 7 steps over +-128 mV (2 mV bins) and 6 steps over +-32 mV (1 mV bins), which gives 194 to 213 stops, and the step ceiling is 60 ps. The load, the settling and the calibration are unchanged. Each variant below was run on seed 1 with ngspice's `rusage` (schematic). The transient iterations follow the CPU time at a given load, where the CPU seconds of one run vary by up to 30% with the machine's load.

  | Searches (steps, range) | Step ceiling | Stops | Time points | Transient iterations | Seed 1 against 2daef93 |
  |---|---|---|---|---|---|
  | 9 and 8, +-128 and +-64 mV (2daef93, entry above) | 20 ps | 242 | 10,411 | 38,723 | |
  | 8 and 6, +-128 and +-32 mV | 20 ps | 214 | 9,233 | 34,345 | same codes, offsets within 0.5 mV |
  | 8 and 6, +-128 and +-32 mV | 40 ps | 214 | 6,907 | 28,173 | same codes, offsets within 0.75 mV |
  | 7 and 6, +-128 and +-32 mV | 40 ps | 202 | 6,516 | 26,603 | same codes, offsets within 0.75 mV |
  | 7 and 6, +-128 and +-32 mV | 50 ps | 202 | 6,222 | 25,565 | same codes, offsets within 0.75 mV |
  | 7 and 6, +-128 and +-32 mV (kept) | 60 ps | 202 | 5,776 | 24,198 | same codes, offsets within 0.75 mV |
  | 7 and 6, +-128 and +-32 mV | 80 ps | 202 | 5,507 | 25,737 | sampler 3 at code +2 instead of +3, trimmed -11.5 mV instead of -6.0 |
  | 7 and 6, +-128 and +-32 mV, method gear | 60 ps | 202 | 7,484 | 32,253 | same codes, offsets within 0.75 mV |

  Reading the supply, vref and the pad divider from the transient's first point instead of a separate operating point saved another 1,200 iterations on seed 1 with the same figures. On seed 4 it moved sampler 3's untrimmed threshold after a 0 from -5.25 to +1.0 mV (with a 20 ps or a 60 ps ceiling alike), so its test at vref's level came out the other way. The transient's operating point starts from the separate one's solution, so the separate operating point stays, and the figures of seed 4 then stay within 1.25 mV of 2daef93.

  Seeds 1 to 4 (the 30-sample run below against single runs of the deck of 2daef93) keep every trim code. No threshold moved by more than 1.25 mV, of which the coarser bins account for up to 0.75 mV in the untrimmed search and 0.25 mV in the trimmed one. No offset moved by more than 1.0 mV (seed 4, sampler 2, trimmed -9.0 to -10.0 mV).

  The 30 samples at tt (`signoff sim signoff/swaplane.toml sampler_offset --corner tt -j 2` on 7b99bff, schematic) took 2,170 CPU s, 72 s a sample, and 20 minutes of wall time at two at once, with a load of 6 to 8 on the 8 cores. A sample ran for 57 to 102 s of wall time. Sampler 0's untrimmed offset has a sigma of 13.6 mV and a mean of -12.8 mV, all 120 samplers give 12.4 mV, the worst trimmed offset is 11.0 mV (seed 8, sampler 0), none is above 12 mV and none is at the range limit. Every trimmed offset is still negative (mean -6.5 mV, sigma 2.6 mV). On the run of 53c2f76 the worst was 11.00 mV at seed 19, sampler 2. Seed 1 of both decks, started together on the same machine, took 95 CPU s (2daef93) and 57 CPU s (7b99bff), 0.61 of the old cost, so the 222 CPU s of the run of 53c2f76 correspond to about 135 CPU s a sample.

  The lane and model benches run the deck up to the end of the untrimmed search for seeds 1 and 2. This part now ends after 73 and 71 stops (93 and 91 before) and took 26 and 24 CPU s, against 43 and 35 CPU s for the deck of 2daef93 run at the same time, and the untrimmed offsets equal those of the whole deck's run of the same seed.

## Ring card from the extended Adler fit

- **The locked phase at tt does not follow the fit within 0.01 UI.** The model bench at tt
  (`signoff sim signoff/swaplane.toml model --corner tt -j 2` on 4f39f8b, schematic) swept the small deck every
  fourth code (lock from 8 to 44, 4 and 48 unlocked) and fitted codes 16, 24 and 36. The other usable codes
  (12, 20, 28, 32 and 40) lay up to 0.0226 UI from the fit, worst at code 12 (x = 0.77), with 0.015 UI at
  code 32, just past the 31/32 carry. So tt fell back to the full lock sweep. Fits of the same phases with a
  separate u term for each tap, with a tap term in asin(x), or on four codes instead of three all still missed
  at code 32 or at the ends by 0.012 to 0.037 UI, because the carry moves the locked phase by more than the
  free-running frequency at codes 31 and 32 accounts for. The fall-back now sweeps only the codes between
  those of the first sweep and merges the two curves, where it swept every second code again before (422 s
  instead of 672 s of small deck at tt). A ring whose locked phase is smooth across the carries, or a check
  that allows for them, would let the fit stand at tt.
- **Four-code steps lose the last code before the high lock edge.** In the lane bench at tt on 09d18ed
  (`signoff sim signoff/swaplane.toml lane --corner tt -j 2`, schematic), the merged fall-back gave lock edges
  6 and 44, where the model bench's sweep on every second code (4f39f8b) gave 6 and 46. The shifted sweep
  reached code 46 in one step of four codes from 42 and read it unlocked, while the ring stepped two codes at
  a time from 44 holds lock there. The card's lock range is then two codes narrower at that end, and the lane
  centre moves from 25.4 to 24.4. Sweeping the outer codes of each side in steps of two would keep the edge.
- **ss misses the fit too.** The model bench at ss (`python3 -m benches.signoff_bench model --card --corner ss
  --jobs 1` on 09d18ed, schematic) fitted codes 8, 24 and 40 of band 7, and the other usable codes lay up to
  0.019 UI from the fit, so ss fell back as well. The merged sweeps gave lock edges at -11 (mirrored) and 54,
  where the last lane benches at ss had -17.3 and 56, again two codes short at the high edge.

## Ring bench settle

- **A measure in ngspice's control loop keeps 7 digits.** The settle sweep first read p0's last edge as an
  absolute time. Late in a sweep (near 0.28 us) 7 digits resolve 0.1 ps, which is 1.6e-4 UI, and the Aitken
  extrapolation magnifies that to about 0.002 UI, the size of its own agreement test. In the ring bench
  at tt -40 C on 825238a (`benches.ring`, schematic) the sweep then held codes 7 to 9 to the cap and took code 46 that the bench refused, so the lock edges came
  out at 10 and 47 and the deskew range at 0.610 UI. The edge is now measured from a whole period two periods
  back, which keeps 1e-15 s, and the edges came out at 9 and 50 (4e4dacd).
- **Two readings of one settle rule disagree at its threshold.** With the edge measured exactly, ngspice
  still took code 10 at tt -40 C whose two estimates the bench read 0.00203 UI apart (4e4dacd), because injp
  is pulled by the ring and is not exactly periodic while the phase moves. The sweep's own verdict now decides
  the lock, and the bench only extrapolates the phase of a code the sweep took.
- **A beating phase can pass the Aitken test a whole UI from any lock point.** Past the lock edge the phase
  slows down as it nears the point where it would lock, and there two estimates can agree while the
  extrapolated phase lies up to 1 UI ahead (Adler's equation at 1.03 to 1.7 times the pull in
  tests/test_ring_phase.py). A code is therefore taken only when the extrapolated phase lies within 0.05 UI
  of the last period's. A code within about 0.3% of the edge still creeps through that point by less than
  2e-4 UI a period and reads as settled, as code 50 did at tt -40 C on 825238a after 19 periods with codes
  48 and 49 unlocked. The lock edge search steps over one unlocked code only, so such a code is not counted.

## Quadrature-injected ring (attempt 4)

Attempt 4 (branch quadring, in main's history without its tree since merge 7036a15, so `circuits/` still holds attempt 3) injects stages 0 and 2 in quadrature. clk_rx squares the received clock, rounds it towards a sine with two rppd and cap_cmim poles near 400 MHz (500 ohm and 800 fF each, shared by I and Q), splits it in two RC polyphase stages at 400 MHz (2 kohm and 200 fF) and restores I and Q to full swing in nmos-pair limiters whose input devices are 4 square um. The limiters are coupled through 200 fF into a shared bias at 0.64 vdd, because the rounding chain carries the receiver's duty error as a differential level about as large as the sine. Every ring stage carries the same injection devices (a 0.3 um pmos and a 0.15 um nmos switch on each output, one tail pair of half attempt 3's current cut at its gates), those of stages 1 and 3 held off. The latch breaker senses the common mode of each stage's outputs through small inverters and two 200 kohm rppd into a 100 fF node (about 10 ns), and only stage 0's pulls r0 up or r4 down once that node nears a rail. The figures below are schematic, from `python3 -m benches.spice benches/DECK.sp --corner C [--temp T] --param NAME=VALUE` with one run at a time for each point.

| figure | point | result | plan |
|---|---|---|---|
| I and Q crossing error, rising and falling, 0 mm and 20 mm (`clk_rx_iq.sp`, 0bdd086) | tt, ss, ff at -40 and 125 C | -2.4 to 7.4 degrees, worst 7.43 (ss -40 C, 20 mm, falling) | within 10 degrees |
| stage rise delays with ien low, band 6, code 32 (`ring_quad.sp`, 08da333) | ss -40 C | 295.4 to 296.0 ps | stages within 6 ps |
| stage fall delays, same run | ss -40 C | 342.4 to 342.9 ps | stages within 6 ps |
| free-running frequency, same run | ss -40 C | 391.6 MHz (attempt 3: 398.6 MHz) | |
| free-running frequency with ien low, band 7, code 52 (08da333) | ss 125 C | 407.4 MHz, so 400 MHz lies more than 11 codes inside band 7 | at least 11 codes |
| locked even gaps, band 6, code 44 (0bdd086) | ss -40 C | 1.0025, 0.9907, 1.0020, 1.0048 UI (worst 0.0093 UI) | within 0.01 UI |
| locked odd gaps, same run | ss -40 C | 0.9984, 1.0072, 1.0049, 0.9894 UI (worst 0.0106 UI) | within 0.01 UI |
| odd taps after the even ones, same run | ss -40 C | 0.530 UI | 0.5 f_inj/f_free, within 0.01 UI |

Code 44 locked at 399.98 MHz and is taken as the code nearest x = 0 from the free-running frequency at code 32 and attempt 3's fine step, so its x is an estimate. Each gap is read over one ring period. The stage delays of the free-running run came from a deck whose clk_rx (the self-biased comparators of 08da333) did not toggle at ss and -40 C, so the ring ran without the running clock's pull there.

- **Self-biased comparators as limiters.** Complementary self-biased comparators on a 0.6 V input level stopped at ss and -40 C, where vdd is 1.14 V and the nmos and pmos thresholds together leave no room for both tails. The limiters are now nmos pairs with pmos diode loads and mirrored outputs, biased at 0.64 vdd behind the coupling capacitors.
- **Limiters fed straight from the polyphase.** The I and Q limiters first took the polyphase outputs at their own level. The receiver's duty error reached the polyphase as a differential level of about 50 mV, as large as the 400 MHz sine there, and the limiters stuck. Coupling capacitors into a shared bias removed it.
- **clk_rx may settle slowly after the clock starts.** With the first rounding chain (2 kohm poles), the chain and the polyphase took about 10 ns a time constant to reach their running level from a stopped clock, so the clk_rx bench reads I and Q after 50 ns. The present chain's settling has not been measured. The ring bench and the lane cuts start their clock at t = 0, so their first periods may see a settling injection.
- **Odd taps 0.03 UI late in lock.** At code 44 the odd taps trail the even ones by 0.530 UI where 0.5 f_inj/f_free is expected, and the odd gaps miss 0.01 UI by 0.0006 UI. In lock the injected stages take 291 and 299 ps to rise against 284 and 287 ps for stages 1 and 3, and the odd offset runs through the fall delay of the uninjected stages (329 and 331 ps) and the injected stages' own output skew. The fall delay of every stage is 46 ps longer than its rise delay, and the likely cause is that the injection's push does not split evenly between the two outputs of a stage. A stage whose rise and fall delays agree would be the next thing to try.
- **The latch breaker pulled the wrong way.** The first breaker of attempt 4 read cm0 as if it followed r0 and r4, but the sense inverters turn the common mode over, so it pulled r0 up only while r0 was already high and r4 down only while r4 was already low. The ring bench (`python3 -m benches.ring --corner ss --temp -40 --jobs 2` on d4027dc, schematic) stopped at its first start-up case (band 0, every node high), where the ring stayed latched. The skewed inverters on cm0 now drive the pull devices directly, so the pmos on r0 conducts once cm0 rises past about 0.75 V (r0 and r4 low) and the nmos on r4 once it falls below about 0.4 V (both high). A running ring holds both pulls off either way, so the free-running and locked figures above are unchanged by the fix. On a31cd5f the bench's own start-up decks at ss and -40 C, rerun by hand, ran at 252.4 MHz (band 0, code 0) and 381.5 MHz (band 7, code 0) from every node high, every node low and the latched pattern. From every node low the ring first latches high, and cm0 takes about 20 ns to reach the breaker's trip, so the ring starts about 25 ns after the start of the run. The enable and ien toggle cases were not rerun.
- **The ring bench on attempt 4, before it stopped.** On d4027dc at ss and -40 C the bench chose band 7 (406.1 MHz at mid code), where 400 MHz free-runs at code 23.9 at -40 C and 29.4 at 27 C. Every code from 24 down to 0 locked, so the low lock edge lies beyond code 0, and the up sweep ended at code 60, three codes past the high edge. The carries 15/16, 31/32 and 47/48 lie inside the lock. The bench stopped at the start-up cases (entry above) and printed no row, so deskew_range, deskew_step, startup_ok and the tap spacing over the used codes are not measured on attempt 4.
- **Attempt 4's figures on its final circuits.** `python3 -m benches.spice benches/ring_quad.sp --corner ss --temp -40` on 0e71f13 (schematic) repeated the ring figures on the fixed breaker, with clk_rx now running at ss and -40 C. With ien low at band 6, code 32, the stages rose in 295.1 to 296.1 ps and fell in 342.6 to 343.6 ps (1.0 and 1.1 ps apart), at 391.4 MHz. Locked at code 44 (`--param ien=1 --param code=44 --param tstop=160n`), the even gaps were 1.0026, 0.9907, 1.0019 and 1.0048 UI (worst 0.0093 UI), the odd gaps 0.9986, 1.0072, 1.0048 and 0.9896 UI (worst 0.0104 UI, 0.0004 UI over), and the odd taps trailed the even ones by 0.530 UI, as before the fix.
- **Attempt 4's locked gaps away from x = 0.** On 0e71f13 at ss and -40 C (`--param ien=1 --param band=7 --param code=C --param tstop=160n`, schematic), band 7 codes 6 and 42, placed near x = +0.6 and -0.6 from the ring bench's 400 MHz code (23.9) and its partial lock sweep, both locked. Code 6 gave even gaps within 0.0107 UI and odd gaps within 0.0107 UI of 1 UI, with the odd taps 0.524 UI after the even ones. Code 42 gave 0.0123 and 0.0115 UI and 0.510 UI. p0 moved by 0.56 UI between the two codes. Their x is an estimate, because the low lock edge of band 7 lies beyond code 0 and was not found.

## Counted rot offset on the lanes' cards

The logic's counted rot-to-rot offset (f55cc40) did not centre the lanes on attempt 3's cards. The tt lane
bench on 09d18ed (`signoff sim signoff/swaplane.toml lane --corner tt -j 2`, schematic), with the logic before the offset, trained lane 0 to band 3, detune 11, rot 1 and sampled
0.041 UI from the transistor eye centre. In the clean-clone CI run of 1a55b01 (schematic), with the offset, the tt lane
trained to detune 12 and sampled 0.063 UI, while the worst lane of training stayed at 0.087 UI (tt) and
0.104 UI (ss), so the offset changed lane 0's pick by one code and the spread of the four
samplers set the rest. The cause is the same as on the stage-0 cards of the logic bench. On a ring injected at
stage 0 alone the spread between the samplers grows with abs(x), so no single offset removes it. The fix is
the ring's own balance (attempt 4), after which the counted offset is 0.5 f_inj/f_free to within the ring
bench's odd-to-even figure.

## CI on a slower machine

- **The lane benches reached their time-out.** On a machine that took about 2.3 times the CPU time of the
  run of 1a55b01 for the same benches, two clean-clone CI runs of 035344d used 751 and 691 CPU minutes on
  8 cores and the lane benches stopped at their 95-minute time-out, and the landing's CI of the same commit
  failed after 97 minutes. The small deck curve and the two cuts were most of every lane and model bench.
  The curve held every code for a fixed 14 periods under a PWL pad source, whose corners set breakpoints,
  and each cut ran the clock transmitters and the package and waited for their 17 ns of start-up. The curve
  now holds each code until it settles by the ring bench's rule, and the curve and the cuts drive the pads with the
  recorded waveform as a behavioural source. The ring bench runs the drift from 27 C only with `--drift`,
  and the shared slots go to the lane bench first.
- **A step across a major carry missed under the 14-period cap.** In the clean-clone CI run of 06e4dda the ff
  lane bench's second curve sweep stepped from code 34 to 30 across the carry at 31/32, whose hold is already
  14 periods, so its test had one period to pass. Code 30 missed, the run ended there, the card's lock
  edges came out at 32 and 48 with 7 usable codes, and the training left a lane unlocked. A step across a
  carry now keeps the ring bench's cap of 20 periods. In the clean-clone CI run of cfb04b2 the ff lane bench's
  card then held lock edges 16 and 50 with 14 usable codes, and the lane ran 0 errors in 128 bits.
- **Two caps on one settle rule.** The small deck first capped each code at 14 periods, below the ring
  bench's 20, only to keep the lock edges where the old fixed hold had put them, and it assembled the settled
  tap phases with a carry rule of its own. Both now come from the ring bench (`ring.settled_entries`, with
  the pad crossings as the small deck's reference, and the ring bench's holds and caps). Each tap is carried
  by its own last change times p0's settling ratio, because the distance of a tap from p0 settles at the
  ring's rate as well. On the small deck's curve alone (stride 4 with its fallback, outside CI, schematic, on
  0919b90 and 1777ffe), ff kept lock edges 16 and 50 and 14 usable codes, and tt's high edge moved from 44
  to 48 (16 usable codes against 15), because code 46 settles after 17 periods. The inner codes' tap phases
  were the same to the bit at both corners. On the ring bench at tt and -40 C (`python3 -m benches.ring
  --corner tt --temp -40 --jobs 2` on 1777ffe) p0 and with it every ring row is unchanged (deskew range
  0.763 UI, largest step 0.046 UI), and the even gap error read from that run's waveforms is 0.085 UI by the old rule and 0.089 UI by the shared one.
  In the clean-clone CI run of d38a468 (73 minutes of wall time, exit 0, SIGNOFF OPEN, schematic) the lane
  bench took 3,119 to 3,196 CPU s a corner and the model bench 2,225 to 2,276, against 2,838 to 2,921 and
  1,754 to 1,872 in the run of cfb04b2. Part of that is the longer cap, which cost the tt curve 16% more
  CPU on its own runs, but the ring points, whose sweeps gave the same lock figures, also took 1,473 to 1,816 CPU s
  against about 1,390 to 1,520, so CPU time under a full machine moves by about a fifth between runs.

## Crossed corners

These came from one run of each block bench at the ten crossed corners (`doc/crossed_corners.md`, schematic,
on e6fa90d unless named).

- **cal_mux pole at 4.74 GHz at ss_cold.** Sizing the vref switch as the pad switch (cbc96af) added its
  junction to din, and the pole at the 0.45 V level with two samplers evaluating fell from 5.5 GHz to
  4.74 GHz at ss and -40 C (8.29 GHz at ss). Putting the vref switch back to 2 um in a copy of the netlist
  gave 5.49 GHz, which named the cause. Both switches are now 24 um in twelve fingers (1d807c1), which gives
  5.46 GHz at ss_cold, 9.57 GHz at ss and 19.6 GHz at tt, and at least 13.3 GHz at the other crossings.
- **clk_buf low phase 6 ps short at sf.** A return to rot 0 leaves one low phase of 1.5 UI plus the rising
  delay less the falling delay. At sf the rising path holds the fast NMOS and the falling path the slow PMOS,
  so the low phase read 1.4958, 1.4935 and 1.4907 UI at sf, sf_cold and sf_hot, a short pulse on every output
  at every return. The select stage's mid NMOS went from 0.8 to 0.6 um (ac7bbe1), which slows yb's fall and
  gives 1.520 UI or more at every corner and crossing, for about 12 ps more from tap to sampler clock.
- **Transmitter bench without an operating point at ss_cold.** Both of its decks (the ser8to4 clock run and
  the transmitter) failed every gmin and source stepping with ngspice's sparse solver, and the bench ran only
  at ss_cold_shunt. With KLU, as the lane deck already had, both converge (28fd1b4) and give the
  ss_cold_shunt figures to the digits recorded. At tt the bench's figures are unchanged.
- **Kickback read during vref_div's settling.** din_kickback read vref over 7.5 to 15 ns, while vref_div was
  still taking up the samplers' load, and gave 5.0 to 5.4 mV at five crossings against a 5 mV budget. It now
  reads the last period before 22 ns (850f5a5), as rx_front does, and gives 1.7 to 3.1 mV at every crossing.
- **des4to8_start passed at fs_cold from the wrong start states.** Its operating point failed every gmin and
  source stepping at fs_cold, and ngspice's transient start that followed dropped the .ic states of the
  copies (xfree00.half at 1.14 V where the deck sets 0 V), yet the deck printed passing figures. It now
  reads every .ic node at the first time point and fails where one lies more than vdd/10 from its state
  (9804d4c), so fs_cold and ss_cold fail plainly and every other crossing, ss and ff pass with their states
  held to 1e-13 mV.
