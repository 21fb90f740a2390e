Design review
=============

The plan was reviewed before design work, and each fault was shown with a concrete case. This table keeps
each finding, its fix, and the test or run that covers it now. A finding whose covering part is not built
yet says so, and the part is listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The receive clock path (clk_rx, ring, clk_buf, sampler clock-to-aperture) is 0.5 to 1.1 ns at ss and
       moves by 0.4 UI or more from ff to ss, so codes chosen without it sample off the eye.
     - blocking
     - The clock-path bench measures d_ck per tap, code and rot at each corner, with the clock driven through
       the package model, and the code choice uses it.
     - The lane bench measures the clock path at each corner, and prints the sampling point's distance from
       its eye centre (``lane.sampling_error_ui``) at tt, ss and ff, beside the model's prediction for the
       same codes (``expected_sampling_error_ui``). In the clean-clone CI run of 2a364d5 (schematic) the two
       agreed within 0.01 UI at every corner.
   * - R2
     - Separate rot sweeps of a 0.8 UI ring leave eye centres 0.2 to 0.28 UI from nominal with no whole
       error-free window, so most 16-lane draws leave a lane untrained.
     - blocking
     - Training joins both rot sweeps into one phase map of at least 1.1 UI.
     - The logic bench's eye-centre cases step lane 0's window centre over a whole UI in 0.05 UI steps at
       error-free windows of 0.45, 0.6 and 0.7 UI, on the 16-lane model (``python3 -m benches.logic``).
   * - R3
     - ser8to4 updating all four outputs on one ph0 edge leaks a stale bit for 0.25 to 0.4 UI at ss.
     - blocking
     - q2 and q3 launch on ph90, q0 and q1 on ph270.
     - The TX bench (``make tx``, ``benches/tx.py``) prints each q's setup and hold to its mux window and the jitter at
       the mux output. It is run by hand at tt, not in CI.
   * - R4
     - A PMOS StrongARM's outputs idle low, which forces a NAND SR latch to q = qb = 1 every reset half.
     - blocking
     - A NOR SR latch holds the decision.
     - The sampler bench (``benches/sampler.sp``) prints ``q_hold_ok`` and the largest glitch on q in the
       reset half. The model and lane benches run this deck at tt, ss and ff in CI but read only its timing and
       trim figures, so ``q_hold_ok`` is checked by hand at tt, not in CI.
   * - R5
     - Injection at one stage makes the taps uneven when the ring is detuned, so odd taps sit 0.47 or
       0.53 UI after the even ones.
     - major
     - The ring and clock-path benches measure all eight taps, and only codes with abs(x) below 0.8 are used.
     - The ring bench prints ``even_spacing_error_ui`` and ``odd_spacing_error_ui`` over the used codes. signoff
       runs it in CI at tt, ss and ff, each at -40 and 125 C (``python3 -m benches.ring``), and no row holds
       the two figures.
   * - R6
     - A 30% band overlap and centring on the code midpoint miss the window centre by up to 0.12 UI.
     - blocking
     - Bands overlap by at least half the fine range, the lock range is at least 6.5%, both lock edges are
       found, and placement uses asin of the code's position between them.
     - The ring bench finds both lock edges and places each code by asin, and the logic bench's
       ``lock_offset`` case puts the lock centre 8 to 16 codes from mid-code on the model. The sweep of the
       injection frequency across a band spacing is not built yet (``ring-band-spacing-sweep``).
   * - R7
     - An asynchronous rot change glitches a sampler clock on a quarter of changes, and mission words come
       out rotated.
     - major
     - Glitch-free rot select, the recovered domain held in reset during band and rot changes, an 8-entry
       FIFO started half full, and word alignment.
     - The clk_buf bench (``benches/clk_buf.sp``) changes rot at instants across a whole period and counts
       glitches, by hand at tt, not in CI. The logic bench's case "rot changed at 16 instants across 4 UI
       (R7)" checks the mission words on every lane, in CI (``python3 -m benches.logic``).
   * - R8
     - rppd's temperature coefficient moves f_free by 2 to 3%, which moves a trained lane 0.13 to 0.26 UI.
     - major
     - The ring bench prints the drift at the trained code, and a retrain command exists.
     - The ring bench prints ``drift_ui`` at -40 and 125 C when it is run with ``--drift``
       (``python3 -m benches.ring --corner C --temp T --drift``), which CI does not pass, and the logic's
       register 0x01 starts a retrain (``doc/logic.md``). The model's drift case and tracking in mission are case A2 below.
   * - R9
     - A calibration that fails restores mid-scale and throws away a usable rail code.
     - minor
     - Keep the rail code and flag the lane at range limit.
     - The logic bench's cases "calibration that cannot succeed" and "calibration at the range limit (R9)"
       (``python3 -m benches.logic``).
   * - R10
     - The CI budget left out the model's block simulations, which put one corner's lane past 30 minutes.
     - blocking
     - Block benches run on demand, as parallel ngspice processes.
     - CI prints each bench's CPU and wall time. The lane bench runs its clock-path measurement on demand.
   * - R11
     - 16 lanes of FIFOs, checkers and counters come to about 15,000 cells.
     - minor
     - One majority counter per lane, a 14,000-cell budget and a 20-minute flow.
     - Not met. The budget became 35,000 cells in P10, which gives the logic's present cell count
       (``logic``), and the flow is not built yet (``flow``).

Cases from the second review
----------------------------

These cases came from a second reading of the plan and were checked against the blocks built so far.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - PRBS7's period of 127 bits shares no factor with the 16-bit word, so a far die that leaves reset 8 word
       clocks early looks exactly one bit early. Alignment by PRBS offset picks a wrong boundary and sees no
       error.
     - blocking
     - After deskew, every lane sends a marker word whose 16 rotations all differ, in the same word clock,
       and each lane aligns its boundary and word delay to it.
     - The logic carries the marker (revision L1), and the logic bench's release-gap cases check the
       mission words on every lane of both dies with independent resets (``python3 -m benches.logic``).
   * - A2
     - A lane trained at one temperature drifts by asin(0.62), about 0.42 UI, when the die warms from 27 to
       125 C, and a lane trained at x = 0.5 loses lock.
     - major
     - An uninjected replica ring counted against clk_word in mission, with each lane's detune code shifted
       by the measured change.
     - Still open. The ring bench prints the drift when run with ``--drift``, and the replica and its
       tracking loop are listed
       (``mission-drift-tracking``).
   * - A3
     - If des4to8's rstb is the recovered domain's reset, ck200 stops during the band scan, every code counts
       zero and training times out.
     - blocking
     - des4to8's rstb resets its divider alone, and the logic drives it from a reset released before the band
       scan. The gearbox and FIFO keep the recovered-domain reset.
     - des4to8 is built with that reset. The logic drives ``des_rstn`` on its own, and the lane model of
       the logic bench stops rx_clk while it is low (``tests/logic/model_lane.sv``, revision L2).
   * - A4
     - With a fine range 1.1 times the lock range, a lock centre midway between bands puts one lock edge
       beyond the detune codes, so asin placement has one edge only.
     - major
     - Find the code that free-runs at 400 MHz with injection off, and mirror the visible edge about it.
     - The ring bench counts the free-running frequency with ien low at codes 0, 15, 16, 31, 32, 47, 48 and
       63, interpolates between them, and mirrors a missing edge (``tests/test_ring.py``). On the 3 fF bench
       at ss and 125 C the fine range was about the lock range (k = 0.99), the low edge (code 1) was seen and
       the high one mirrored about the 400 MHz code, which gave 0.931 UI of deskew range (``python3 -m
       benches.ring --corner ss --temp 125`` on 60a0670, schematic, the same figures in the clean-clone CI run
       of 8c752b6). On the lane's load the low edge lies beyond code 0 there and is mirrored (-6.1 and 58,
       k = 1.02, 0.756 UI, ``python3 -m benches.ring --corner ss --temp 125 --jobs 2`` on d10eb03, schematic),
       so every ring point has a deskew figure. The logic bench's ``lock_offset`` case trains with the lock centre 8
       to 16 codes from mid-code and one edge outside.
   * - A5
     - Each ser8to4 divides its own ck200, so two lanes released near a ph0 edge start half a word apart and
       mix nibbles.
     - major
     - One divider, released synchronously to ph0, for every ser8to4, with clk_word derived from it.
     - Still open. ser8to4 retimes its reset release to ph0, which fixes its phase to a ph0 edge, but two
       lanes released near that edge can still resolve differently. The shared divider is listed
       (``tx-shared-divider``).

Revision after the first lane
-----------------------------

The first transistor lane showed five places where the plan fell short (C1, G1, M1, T1, D1). The logic
carries the cases L1 to L4, and the review of the revision found V1 to V5. Each row says what covers it
now, or that it is not yet covered and which part will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff the clock-path bench put the sampler clocks about 70 ps later than the lane, so the chosen codes
       sampled 0.12 UI early (schematic, Design failures, Lane bench). The ring bench loads each tap with 3 fF
       where the lane has clk_buf, and the old bench took its curve and lock edges from that load.
     - blocking
     - The ring's curve is measured on a deck of clk_rx with its 16 injection loads, the ring and clk_buf,
       driven at the clock pads with the lane's own pad waveform, and a cut of the lane deck at two anchor
       codes adds clk_buf and the sampler and checks the curve there.
     - The lane bench (``benches/clock_path.py``) prints ``curve_error_ps`` at the anchors and
       ``sampling_error_ui``, held at 0.05 UI by the project's row ``sampling_point`` at tt, ss and ff. In the
       clean-clone CI run of 8c752b6 (schematic) the lane sampled 0.021, 0.114 and 0.126 UI from its eye centre at tt, ss
       and ff, where the model predicted 0.017, 0.123 and 0.122 UI, so the clock path is measured right but
       the row is missed at ss and ff. The card then took its band and free-running curve from the ring
       bench's 3 fF tap load, which P1 below changed. On attempt 3's ring and the loaded ring's cards the lane
       samples 0.088, 0.069 and 0.060 UI from its eye centre (``signoff sim signoff/swaplane.toml lane
       --corner C -j 2`` on 02974f8 and 9ade281, schematic), now held
       off by the ring's tap spacing (``ring-tap-spacing``, ``sampling_point``).
   * - G1
     - At ss and 125 C every detune code of the top band locked, so no lock edge and no deskew figure.
     - blocking
     - Detune unit as a fixed fraction of the ring's own control current, band unit at most half the lock
       range, injection enable ien.
     - Partly. ien is in the ring and cuts the injection tails, so the ring bench finds a lock edge at every
       point, and deskew_range and deskew_step are met at all six points on its 3 fF tap load (0.931 UI and
       0.033 UI at ss and 125 C, ``python3 -m benches.ring`` on 60a0670, the same figures in the clean-clone CI
       run of 8c752b6). The detune unit is still a fixed current, and k runs from 0.99 to 1.98 over the six
       points. Two units that follow the ring's control current were tried on branches that were not merged
       (``doc/failures.md``). Neither held k at every point, and both left ff below 0.5 UI of deskew range,
       so neither is in the product (``ring-detune-dac``).
   * - M1
     - Codes and trims found on a 16-lane model with random offsets do not belong to the transistor lane.
     - major
     - Lane 0 of the model carries the lane deck's skew (zero) and the sampler bench's own offsets.
     - The lane bench builds lane 0's card from its own clock measurement and the sampler bench's offsets,
       trains the logic on it and runs the transistor lane on lane 0's codes and trims at tt, ss and ff
       (``tests/test_lane_bench.py``). The model put lane 0 within 0.004 UI of where the transistor lane
       sampled (``python3 -m benches.signoff_bench lane --corner C --jobs 3``, schematic, tt on 96286d6, ss
       and ff on 08221a2).
   * - T1
     - Each ser8to4 divides its own ck200, so two lanes released near a ph0 edge can start a ph0 period apart.
     - major
     - One tx_clkdiv for the transmit side.
     - Not yet covered (``tx-shared-divider``).
   * - D1
     - A lane trained at 27 C moves up to 0.14 UI at -40 or 125 C.
     - major
     - A recorded model case on whole-clock-path curves, tracking only where it leaves under 0.1 UI.
     - Not yet covered (``mission-drift-tracking``). The logic picks only codes with abs(x) below 0.8, and
       on its phase map prefers codes 11 to 52 (state PICK in ``doc/logic.md``).
   * - L1
     - PRBS7 alone cannot align words between two dies.
     - blocking
     - Marker word after deskew, with a handshake.
     - The logic bench's training and release-gap cases check the mission words on every lane of both dies.
   * - L2
     - A band scan that counts a recovered clock held in reset counts nothing.
     - blocking
     - des4to8's divider and the lock counter have their own reset, released before the band scan.
     - The logic drives ``des_rstn`` on its own, and the lane model in the logic bench stops rx_clk while it
       is low (``tests/logic/model_lane.sv``).
   * - L3
     - With one lock edge outside the codes, placing codes between both edges fails.
     - major
     - f_lock from a visible edge, x of every code from the 400 MHz code found with ien low.
     - The logic bench case ``lock_offset`` (lock centre 8 to 16 codes from mid-code, one edge outside).
   * - L4
     - Dies released apart deskew against a far die still in reset.
     - blocking
     - The forwarded clock runs whatever the logic's reset, and training is counted from the later release.
     - The logic bench's release-gap cases (0, plus and minus 500, 3,000 and 15,000 word clocks).
   * - V1
     - Both lock edges inside 6 bits and 0.05 UI steps need conflicting fine-to-lock ratios.
     - blocking
     - k between 1.2 and 1.45 with one visible edge enough, phase gain within 1.5 times over corners.
     - Partly. The ring bench prints k (``fine_to_lock``) and the phase gain (``phase_gain_ui``). On the
       fixed detune unit k is 0.99 to 1.98 and the phase gain 0.33 to 0.61 UI at the six points
       (``python3 -m benches.ring`` on 60a0670 and 70b81e6, schematic, 3 fF tap load). The logic now centres on window
       edges, which cancels the phase gain (the logic bench's eye-centre cases, ``python3 -m benches.logic``).
       The detune unit that holds k comes with G1.
   * - V2
     - Without ien the free-running code of a locked band cannot be found.
     - blocking
     - ien per lane, band scan with ien low.
     - ien is in the ring. The logic bench case ``lock_offset`` covers the logic's side. The ring bench's
       free-running curve with ien low comes with the reworked ring (G1).
   * - V3
     - Without a handshake the dies' markers land in each other's deskew dwells.
     - blocking
     - PRBS7, then inverted PRBS7 once deskewed, the marker once the far die is seen deskewed.
     - The logic bench's release-gap cases.
   * - V4
     - A replica ring misses the drift of clk_rx, clk_buf and the sampler.
     - major
     - A recorded drift case on whole-clock-path curves, tracking on the sampling point where needed.
     - Not yet covered (``mission-drift-tracking``).
   * - V5
     - A ring curve on the whole lane cut would put CI past its limit.
     - blocking
     - The curve on the small deck, the cut at two anchor codes, all parallel runs held to the cores.
     - The lane bench runs the small deck and two cuts a corner, and CI prints each bench's CPU and wall
       time (``build/bench-times.txt``).

Revision after the trained lane
-------------------------------

The trained lane showed that the ring rows were met on a bench that loads the ring unlike the lane, and that
the link could reach mission with every lane failed. The changes P1 to P11 follow from it, and the review of
that revision found W1 to W4. The lane bench now also counts the transmit phase sources in its energy and
asserts a single latency for the received bits, which ``tests/test_lane_bench.py`` checks on synthetic
waveforms. The tt lane bench on 037a093 (``signoff sim signoff/swaplane.toml lane --corner tt``, schematic, with
the lock recount and the card's band shift of that time) printed
0.014 pJ/bit for the phase sources and a latency of 15.57 bits, the next best latency 65 of 136 bits wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 30

   * - #
     - What the trained lane showed
     - Change
     - Covered by
   * - P1
     - The ring bench loads each tap with 3 fF, injects from ideal edges and counts the free-running curve
       with the injection tails biased, so its band choice, lock edges and phase gain are not the lane's.
     - Each tap carries clk_buf's own tap inverter with a MOS-gate load equal to its lane load, clk_rx
       injects through the spine, the free-running curve is counted with ien low, and one time step a corner
       is chosen in a recorded make target. Rows met on the 3 fF bench do not count.
     - The ring bench in CI (``python3 -m benches.ring``, six points), which carries this load since 36090d7,
       and ``make ring-step`` (``doc/ring_step.md``). The lane card takes its band and free-running curve from
       the same deck. A point cost 49 to 56 CPU minutes on d6091f5 against the plan's 15 (Design failures,
       A ring point's cost on the loaded bench, and ``lane-bench-cpu``).
   * - P2
     - On the loaded ring the phase gain spreads 2 times over corners, and the injection current turns
       square at ff and starves at ss.
     - The injected node's load does not depend on the taps, the injection follows the ramp at every corner,
       and the phase gain stays within 1.5 times, with a 2-bit fine-range select or a code window that adapts
       to the measured gain where k cannot be held.
     - Partly. The ring bench in CI prints the phase gain at every point. Attempt 3 leaves the phase gain at
       ss and -40 C 1.61 times that at ff and -40 C (``python3 -m benches.ring --corner C --temp -40 --jobs 2``
       on d6091f5, schematic) (``ring-detune-dac``), and its injected stages
       carry more load than the others (``ring-tap-spacing``).
   * - P3
     - Each detune unit switches through a full swing, and its shared gate node carries upset codes next to
       a lock edge.
     - Units steer current without a full-swing node, the upper bits are thermometer-coded or switched
       make-before-break, and the ring bench steps across the major carries with lock held.
     - The ring bench in CI: attempt 3's current-steered units with the upper bits as three 16-unit
       segments, and the carries across 15 to 16, 31 to 32 and 47 to 48 read from the lock sweep, which steps
       every code with lock held. It prints the excursion, the periods to recover and any unlock.
   * - P4
     - The taps park one step from a common-mode latch, and start-up is simulated only at band 0, code 0,
       with the injection on.
     - The taps park in a legal differential state, start-up runs with ien low at bands 0 and 7 at both
       temperature ends, and ``startup_ok`` becomes a row.
     - The ``startup_ok`` row in ``signoff/swaplane.toml``, from the ring bench's start-up runs with ien low at
       bands 0 and 7 from four states and an ien toggle, at all six points in CI.
   * - P5
     - The lock count resolves 6.25 MHz, more than the ss lock range, and the ring beats towards 400 MHz just
       outside lock, so codes beyond the edge read locked. The model's unlocked ring runs at its free-running
       frequency.
     - Each found edge is counted again for at least 267 word clocks, stepping inward while it reads
       unlocked, and the model's unlocked ring beats.
     - The logic bench's ``edge_recount`` case (edges 20 and 37 on the edge card, ``python3 -m benches.logic
       --jobs 2`` on 759db3e, model, 14 cases passed) and the known-answer tests of the beating model ring in
       ``tests/test_lanes.py``. The lane card keeps the measured curves and gives the small deck's lock centre.
   * - P6
     - The link reaches mission with every lane failed, a confirm time-out loops, lane 0 stays the marker
       reference after failing, and a retrain on one die is not seen by the other.
     - A minimum count of good lanes with a valid bit per lane, bounded retries into a failed state that
       keeps sending training PRBS7, the first good lane as marker reference, and a 32-word-clock stop of
       the forwarded clock to signal a retrain.
     - Not yet covered. Logic-bench cases for the retrain, PRBS test mode and a late release (W2, W3) will
       cover it once the logic carries the change.
   * - P7
     - Recovered-domain resets and analog controls come from combinational decodes, and FIFO overflow is
       judged on a lagging pointer.
     - Every reset and analog control leaves a flip-flop, overflow allows for the synchroniser's lag, and a
       stall is capped by the free entries.
     - Not yet covered. The Icarus reset test (``python3 -m benches.logic_reset``) checks only unknown outputs
       after reset.
   * - P8
     - The mismatch bench puts one sampler on din and vref, where the lane has four.
     - Four samplers with their quarter-period clocks share din and vref, each loaded by its des4to8 input
       latch.
     - The sampler_offset bench in CI: four samplers with their own clocks and mismatch on one din and vref,
       loaded by one whole des4to8 as in the lane (signoff refuses a deck that lists des4to8 and does not
       instantiate it, so the cut input latches gave way to the whole block).
   * - P9
     - Nothing said whether the two dies' word clocks share a reference.
     - Both dies take their clocks from one package reference, and the logic bench runs the dies at unrelated
       word-clock phases with a slow drift of one recovered period.
     - Not yet covered. A logic-bench case with unrelated phases and drift will cover it.
   * - P10
     - The logic maps to 43,317 cells.
     - A 35,000-cell budget and a flow within 30 CPU minutes.
     - Partly. ``python3 -m benches.logic_synth`` prints the cells, 48,147 on 59879d2 and above the budget
       (``doc/logic.md``), and the flow is not built yet (``flow``).
   * - P11
     - The lane and model benches cost more CPU than the CI can carry once the flow, the drawn ring and the
       faults exist.
     - A table of measured CPU minutes per bench holds CI below 90 minutes at 85% packing on 8 cores, with
       budgets for each bench.
     - The CPU budget table in ``README.md``, from the CI log's bench times (``build/bench-times.txt``) of
       the clean-clone CI run that it names.

Review of the revision after the trained lane
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - On the ss card a code beyond the true high edge beats slowly enough to read locked in a short count,
       becomes the search bound, and later probes never revisit it, so a code near the edge is placed about
       0.23 UI off.
     - major
     - Each found edge is counted again for at least 267 word clocks, stepping one code inward while it reads
       unlocked.
     - The logic bench's ``edge_recount`` case, which expects edges 20 and 37 and got them
       (``python3 -m benches.logic --jobs 2`` on 759db3e, model, P5).
   * - W2
     - A retrain signalled by the far die's training pattern fires on PRBS test mode, so PRBS test can never
       be entered.
     - blocking
     - A die that starts or restarts training stops its forwarded clock for 32 word clocks, and the far die's
       clock-loss path retrains it. No pattern detector.
     - Not yet covered. Logic-bench cases for PRBS test entered on one die first and for a retrain on one die
       will cover it (P6).
   * - W3
     - A die released after WAITDATA's time-out meets a far die that failed every lane, and the link
       deadlocks.
     - blocking
     - WAITDATA's time-out sets a flag and keeps waiting, and a failed die keeps sending training PRBS7 and
       leaves its failed state when the far die restarts.
     - Not yet covered. A logic-bench case with an 80,000-word-clock release gap will cover it (P6).
   * - W4
     - The measured CPU of the ring, model and lane benches put CI past 90 minutes at the packing measured.
     - blocking
     - clk_buf's tap inverters on the ring bench's taps, one time step a corner, lane cuts started from the
       small deck's node voltages, and a CPU table per bench.
     - The CI log's CPU and wall time per bench and the CPU budget table in ``README.md``. The model bench
       still exceeds its budget, and on a slower machine the lane bench reached its time-out
       (``lane-bench-cpu``).

Revision after the loaded ring
------------------------------

On the ring bench with the lane's load the ring rows held at all six points, but the four sampler clocks of a
lane were unevenly spaced, training and the sampling point missed at every corner, and the benches cost about
twice their budgets. The changes Q1 to Q7 follow from it, the review of that revision found X1 to X5, and a
check run of X1's first fix with a second review of Q1 and Q2 found Y1 to Y3. Each row gives what covers it in
this project now. A row that is not yet covered names the part that will cover it, and the part is listed in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 30

   * - #
     - What the loaded ring showed
     - Change
     - Covered by
   * - Q1
     - Even and odd tap gaps miss 1 UI by 0.05 to 0.10 UI (ring bench on 993c3ee, 280528c and d10eb03, schematic),
       because the injection switches, their tail nodes and the latch breaker load r0 and r4 alone. Equal
       copies on the other six nodes slowed the ring below band 7's reach at ss and -40 C and still left
       0.025 UI of locked gap error at x = 0 (schematic check run, no recorded command or commit).
     - A light injection on every stage, cut at the tail devices' gates, with stages 1 and 3 held off (Y3),
       and a latch breaker that senses the common mode of r0 and r4 through rppd (Y1). No dummy copies of
       heavy loads. The band plan keeps 400 MHz at least 11 codes inside band 7 at ss and 125 C.
     - Partly, outside CI. Attempt 4 of the ring (branch quadring, in main's history without its tree since
       7036a15) carries the light injection on every stage and the slow breaker. On its own deck at ss and -40 C
       (``benches/ring_quad.sp`` on 0e71f13, schematic) its stage delays with ien low lie within 1.1 ps of each
       other and its locked gaps near x = 0 within 0.0093 and 0.0104 UI. Its ring bench has not yet run to its
       end, so the six points in CI on that ring are not yet covered (``ring-attempt4``, ``ring-tap-spacing``).
       The ring bench in CI now prints the stage delays and locked gaps of attempt 3.
   * - Q2
     - With stage 0 injected alone, the gaps that hold stage 0 differ from the others by T_free/T_inj - 1,
       0.041 to 0.047 UI at abs(x) = 0.8, which no load balance removes.
     - Stages 0 and 2 injected in quadrature, each with half of the injection current, from a clk_rx that
       rounds the clock towards a sine (Y2), a two-stage RC polyphase at 400 MHz and limiters with input
       devices of at least 4 square um (X3). The spine carries both pairs to the 16 rings.
     - Partly, outside CI. Attempt 4's clk_rx (branch quadring) puts I and Q -2.4 to 7.4 degrees off quadrature
       at tt, ss and ff, -40 and 125 C, with 0 mm and 20 mm pad waveforms (``benches/clk_rx_iq.sp`` on 0bdd086,
       schematic). The fixed-seed run of the I and Q skew is not built, and the ring bench's gaps against x on
       that ring are not yet run (``clk_rx-iq-mismatch``, ``ring-attempt4``).
   * - Q3
     - The logic takes one rot's centre from the other rot's failing run, which holds only when the odd taps
       lie exactly 0.5 UI after the even ones, so with a slow stage 0 the worst sampler lands a whole spread
       from its centre (tt: -0.048, -0.088, -0.003 and -0.044 UI, lane benches on 02974f8 and 9ade281, schematic).
     - The logic removes the rot-to-rot offset measured by edges seen in both rots, or centres a rot on its
       own bounded pass run, and otherwise counts the offset as 0.5 f_inj/f_free UI (X2). window_ui is the
       statistical opening.
     - Partly. The logic counts the rot-to-rot offset at a lock edge with ien low and moves the centre by it
       (f55cc40). The logic bench runs cards with a slow stage 0 (``stage0`` and ``stage0_eye``, one at a deskew
       range of 0.57 UI and a 0.7 UI window with the eye stepped over a UI), and both are listed misses there: 10
       of 15 and 9 of 15 lanes end beyond half their spread plus half a code step (``python3 -m benches.logic
       --jobs 2`` on f55cc40, model), because on a ring injected at
       stage 0 alone the spread grows with abs(x) (``logic-stage0-centre``). window_ui is the statistical opening
       in the lane card (cd2f404). The lanes' centres stay listed (``training_centre``, ``sampling_point``).
   * - Q4
     - The ss -40 C ring figures move with a fixed settle of 6, 8 or 10 periods (edges 9 and 60 to 8 and 62,
       range 0.870 to 0.941 UI, from the transients of 993c3ee, schematic), and the time step is checked at tt
       only.
     - Each code's final phase is extrapolated from three successive periods (Aitken's delta-squared) and
       taken once two estimates agree within 0.002 UI with shrinking changes of one sign. A code that does
       not settle by the cap counts as lock not held. The step is checked at each corner.
     - Covered. The ring bench holds each lock-sweep code until two Aitken extrapolations of p0's phase agree
       within 0.002 UI with shrinking changes of one sign, and counts a code not taken within 20 periods as lock
       not held (``tests/test_ring_phase.py`` on a known exponential, a beating phase and garbled input). ``make
       ring-step`` checks 15 ps against 7.5 ps at tt, ss and ff (``doc/ring_step.md``, 6323835). The six points
       run in the clean-clone CI run named in the README.
   * - Q5
     - The lane and model benches share a corner's results through ``build/shared``, a later run with a
       matching key reads them, and a fault outside the key reads the clean result.
     - Each bench computes what it prints, and nothing is cached. The model bench takes its ring card from
       the extended Adler equation fitted to a few free-running and locked codes, checked at two more codes
       within 0.01 UI or replaced by the full lock sweep, and the lane cuts start from the small deck's locked
       node voltages.
     - Partly. ``benches/shared.py`` and ``build/shared`` are gone, so each bench computes what it prints in its
       own run folder. The model bench takes its ring card from the extended Adler fit with a known-answer test
       (``tests/test_adler.py``), but the fit missed its 0.01 UI check at tt and ss on attempt 3 (0.0226 and
       0.019 UI), so those corners swept the codes in between too (Design failures, Ring card from the extended
       Adler fit). The lane cuts do not yet start from the small deck's node voltages (``lane-bench-cpu``).
   * - Q6
     - The ring deck costs 0.71 CPU s a simulated ns, the free-running curve and the lock sweep are three
       quarters of a point's 49 to 69 CPU minutes, and the bench lists ilro alone as its cell.
     - x from the lock edges the bench finds, free-running counts only for the band scan, the fine range's
       ends and the neighbours of each major carry, the lock sweep over the used codes and three past each
       edge with Q4's settle, and every block of the ring deck in the bench's cell list.
     - Covered. The ring bench counts free-running codes at 0, 15, 16, 31, 32, 47, 48 and 63 beside the band
       scan, takes x from its own lock edges, sweeps lock from the 400 MHz code to three codes past each edge
       with Q4's settle, and lists every block of its decks as its cells. It took 994 to 1,057 CPU s a point at
       -40 C and 934 to 935 CPU s at 125 C outside CI (``python3 -m benches.ring`` on 6323835 and 72ddc7e,
       schematic, with the exact command lines not recorded).
   * - Q7
     - The benches come to about 770 CPU minutes before the flow, the drawn ring and three faults exist, and
       bench time-outs of 240 minutes exceed the landing's 120.
     - A CPU table at 79% packing against 110 minutes (about 700 CPU minutes) that holds every part of the
       specification, the logic's cases on Verilator under cocotb, a short bench of its own for the second
       circuit fault, every bench time-out below 100 minutes, and a sign-off that ``.ci/run`` stops at 110
       minutes. A cut counts once a clean-clone CI run has measured it.
     - Partly. ``.ci/run`` stops the sign-off 110 minutes after CI starts (``tests/test_ci_stop.py``). Every
       bench time-out is below 100 minutes, the logic's cases run on Verilator under cocotb (5.3 CPU minutes in
       ``python3 -m benches.logic --jobs 2`` on f55cc40),
       and the README's CPU table comes from the clean-clone CI run that it names. The second circuit fault's
       short bench is not built (``fault-circuit``), and the bench costs stay listed (``lane-bench-cpu``).


Review of the revision after the loaded ring
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Off copies of the switch drains balance the ring with ien low, a state the samplers never use, and
       leave the locked gaps about as they are.
     - blocking
     - First equal switches held on into dummy tail nodes on the other six nodes. After the check run this
       gave way to Q1's light injection on every stage (Y1, Y3).
     - Not yet covered. The ring bench's locked gaps at the code nearest x = 0 and its gaps against x at all
       six points, on the quadrature ring, will cover it (``ring-tap-spacing``).
   * - X2
     - At ff -40 C (deskew range 0.570 UI, window near 0.7 UI) no rot run is bounded and an edge shows in
       both rots for at most 28% of window positions, so most lanes fall back to a 0.5 UI offset.
     - major
     - Where no edge shows in both rots and no run is bounded, the offset is counted by the logic as
       0.5 f_inj/f_free UI.
     - Partly. The logic counts the offset as 0.5 f_inj/f_free UI from its own count at a lock edge, and the
       ``stage0_eye`` case runs the narrow card (0.57 UI, 0.7 UI window, eye stepped over a UI). It is a listed
       miss, worst lane 0.079 UI (``python3 -m benches.logic --jobs 2`` on f55cc40, model,
       ``logic-stage0-centre``).
   * - X3
     - Sines of about 0.4 V reach the shapers at about 1 V/ns, so the shapers' threshold mismatch gives about
       30 ps sigma (0.048 UI) of I and Q skew within a lane.
     - major
     - Limiters inside clk_rx with input devices of at least 4 square um restore I and Q to full swing.
     - Not yet covered. A fixed-seed mismatch run of the I and Q skew on the quadrature clk_rx will cover it
       (``ring-tap-spacing``).
   * - X4
     - A settle that stops on a small phase change a period stops short by the change times Adler's time
       constant, and a beating code just outside the edge reads locked at its slowest point.
     - major
     - Aitken's delta-squared extrapolation from three periods, two estimates within 0.002 UI and shrinking
       changes of one sign, or lock not held by the cap.
     - Covered by Q4's settle at six points in CI and by ``tests/test_ring_phase.py``. A beating phase also had
       to be kept from passing up to 1 UI from any lock point, so the extrapolated phase must lie within 0.05 UI
       of the last period's (Design failures, Ring bench settle).
   * - X5
     - The CPU table did not fit the landing's 120 minutes. The named cuts leave about 841 CPU minutes,
       about 134 minutes at the 79% packing of the clean-clone run of a5881c0.
     - blocking
     - The table rebuilt from measured costs at 79% packing against 110 minutes, with named cuts, each
       counted once a clean-clone CI run has measured it.
     - Partly. The CI log gives each bench's CPU and wall time (``build/bench-times.txt``), and the README's CPU
       table comes from the clean-clone CI run that it names. The bench costs stay listed
       (``lane-bench-cpu``).


Check run and second review of Q1 and Q2
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With the injection devices removed and the breaker kept (ss, -40 C, band 6, code 32, ien low), stage
       0 takes 333 and 355 ps against 283 to 299 ps for the others, and about 0.04 UI reaches the locked gaps
       (schematic check run, no recorded command or commit).
     - blocking
     - The breaker senses the common mode of r0 and r4 through rppd into a node slower than a period, so it
       conducts only in a latched ring.
     - Not yet covered. The ring bench's rise and fall delay of each stage with ien low (within 6 ps of each
       other) and its locked gaps at the code nearest x = 0, on the quadrature ring, will cover it
       (``ring-tap-spacing``).
   * - Y2
     - The polyphase fed with a clock gives its 3rd and 5th harmonics no quarter-period delay, so I and Q
       cross 21 to 29 degrees off quadrature at 20 mm and 31 to 49 degrees at 0 mm (schematic check run, no
       recorded command or commit).
     - blocking
     - Two rppd and cap_cmim poles near 400 MHz, shared by I and Q, ahead of the polyphase.
     - Not yet covered. The clk_rx bench's I and Q crossing difference at every corner and both temperature
       ends with 0 mm and 20 mm pad waveforms (within 10 degrees), and a fixed-seed run of the I and Q skew
       with each ring's shapers and switches, will cover it (``ring-tap-spacing``).
   * - Y3
     - With injection devices on stages 0 and 2 only, stages 1 and 3 take 277 ps, so the logic's counted
       offset of 0.5 f_inj/f_free is 0.074 UI off (schematic check run, no recorded command or commit).
     - major
     - Stages 1 and 3 carry the same light injection devices, held off.
     - Not yet covered. The ring bench's locked odd-to-even offset at every used code against
       0.5 f_inj/f_free (within 0.01 UI), and logic-bench cards that use the measured offset, will cover it
       (``ring-tap-spacing``, ``training_centre``).
