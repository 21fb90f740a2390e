# Logic

The logic in `rtl/` trains the sixteen receive lanes of a die, aligns them to the far die and then carries
16-bit mission words on every lane. Its top module is `swaplane_logic`, with one module to a file. It is
written in the part of SystemVerilog that both Icarus Verilog (`iverilog -g2012`) and the flow's Yosys
(`read_slang`) accept.

The sequencer drives every lane through one packed struct, `train_control_t` in `swaplane_pkg`, and only
the calibration sampler and step travel beside it as ports of their own. Icarus cannot assign a struct by
field names, so `train_seq` assigns each field on its own. Icarus also prints a "sorry" note for every
`always_comb` block of a lane that reads the struct, because it makes the block sensitive to the whole
struct. The note does not change the simulation.

## Ports

Lane i of a packed bus takes the slice shown, for example `detune[6*i +: 6]`.

| port | width | direction | clock | function |
|---|---|---|---|---|
| clk_word | 1 | in | | 100 MHz word clock from tx_clkdiv |
| clk_tx200 | 1 | in | | 200 MHz half-word clock from tx_clkdiv, rising edges aligned with clk_word |
| rst_n | 1 | in | async | logic reset, active low |
| reg_addr, reg_wdata, reg_write | 8, 16, 1 | in | clk_word | register write port, one write a clock while reg_write is high |
| reg_rdata | 16 | out | clk_word | contents of the register at reg_addr, registered |
| tx_word | 16 per lane | in | clk_word | mission word, bit 0 sent first |
| rx_word | 16 per lane | out | clk_word | aligned mission word, bit 0 received first |
| rx_valid | 1 | out | clk_word | rx_word carries mission data on every lane |
| trained | 1 | out | clk_word | every lane of this die has finished calibration, band scan and deskew |
| mission | 1 | out | clk_word | both dies have seen each other's marker and mission words flow |
| train_error | 1 | out | clk_word | a training step timed out or a lane failed, details in STATUS and LANE_FAIL |
| fwd_present | 1 | in | async | the forwarded clock is present at clk_rx |
| tx_half | 8 per lane | out | clk_tx200 | half-word to ser8to4 d0..d7, `tx_half[8*i]` first |
| rx_clk | 1 per lane | in | | recovered 200 MHz clock, ck200 of the lane's des4to8 |
| rx_half | 8 per lane | in | rx_clk | des4to8 d0..d7, taken on rising rx_clk. Bits 0..3 are samplers 0..3 of the earlier ring period, bits 4..7 of the later one |
| band | 3 per lane | out | clk_word | ilro band code b0..b2 |
| detune | 6 per lane | out | clk_word | ilro detune code d0..d5 |
| rot | 1 per lane | out | clk_word | clk_buf tap select, 1 for the odd taps |
| ien | 1 per lane | out | clk_word | ilro injection enable |
| cal | 1 per lane | out | clk_word | cal_mux select, din follows vref while high |
| des_rstn | 1 per lane | out | clk_word | des4to8 rstb, the divider's own reset |
| trim | 20 per lane | out | clk_word | sampler s of lane i takes `trim[20*i + 5*s +: 5]` as t0..t4, t4 the sign |

## Training

Training starts when reset is released, and a retrain request repeats it from the start. The sequencer in
`train_seq` steps every lane through the same states at the same time, and each lane's own results are kept
in its `lane_train`. STATUS gives the current state.

| state | code | what every lane does |
|---|---|---|
| RESET | 0 | holds des_rstn low for 8 word clocks, then releases it so the recovered clocks run |
| CAL | 1 | offset calibration with cal high, samplers 0 to 3 in turn (below) |
| WAITCLK | 2 | waits until fwd_present has been high for 64 word clocks |
| BAND | 3 | ien low, detune 32, counts rx_clk over 64 word clocks in each band and keeps the band whose count lies nearest 128 (400 MHz) |
| CODE | 4 | ien low, binary search of the last code whose free-running count over 256 word clocks is at most 512 (code_400) |
| EDGE_LO, EDGE_HI | 5, 6 | ien high, binary searches of the lowest and highest codes whose count over 64 word clocks is 128 within 2 (locked), then a recount of each found edge over 268 word clocks (below) |
| PREP | 7 | counts rx_clk with ien low over 64 word clocks at the high lock edge (the low one when only that is visible) for the lock span, then takes each side's half-width from its lock edge, or from the other side's when an edge lies outside the codes, and the codes with abs(x) below 0.8 |
| WAITDATA | 14 | holds code_400 on rot 0 until every lane that has not failed sees 16 words in a row that are not constant, so that a far die still in reset is not deskewed against |
| DESKEW | 8 | sweeps rot 0 then rot 1 over every locked code of every lane, 16 settle and 32 checked PRBS7 words a code (24 settle after a rot change), and keeps a pass bit for each locked code and rot |
| SCAN | 15 | reads each lane's pass bits for window edges and sets the phase gain from them, then marks the phase bins of the failing codes with abs(x) below 0.8 and finds each lane's widest run of bins without an error, modulo 1 UI |
| WINDOW | 9 | waits for the window search of the last lanes |
| PICK | 10 | takes the passing locked code with abs(x) below 0.8 nearest the edge centre where the scan found one, moved by the rot-to-rot offset, else the one nearest the widest run's centre, preferring codes 11 to 52 |
| APPLY | 11 | sets the chosen rot and code and checks 32 words without an error |
| LINK | 12 | handshake and marker alignment with the far die |
| MISSION | 13 | mission words, or PRBS test when CONTROL asks for it |

Every count step starts with 16 word clocks of settling. The deskew settle is longer than the ring's
relock (about 7 words) because the FIFO and the checker's history add about 7 words behind it.

Just outside its lock range an injected ring does not run at its free-running frequency. It is pulled
towards 400 MHz and beats at sqrt(detune^2 - lock^2), where lock is half the lock range, so its mean
frequency lies close to 400 MHz. One count of the 64-word lock test is 3.125 MHz of ring frequency, and
with the count's quantisation the test can pass beats of about 8 MHz, which on the ss cards lie up to seven
codes beyond the true edge. A binary search never tests a bound again, so each edge that the search finds is counted
once more over 268 word clocks, where the same tolerance of 2 counts passes beats below 1.5 MHz. While that
count reads unlocked, the edge steps one code inward and is counted again. A lane is done when its edge
reads locked or has come in to code_400, and the state ends once every lane is done. A recount round takes
287 word clocks, so a lane whose first recount reads locked adds about 575 word clocks to training. The
recount ends after 16 rounds in any case, and then STATUS bit 7 is set. An edge found at the end of the
codes is recounted too, and becomes visible when it steps inward.

The recovered-domain gearbox and FIFO are held in reset in every state before DESKEW, for 4 word clocks
after every rot change and in APPLY, while des_rstn and the lock counter keep running.

Each code's x is taken as linear in code between the 400 MHz crossing (half a code above code_400) and
the lock edge of its side. A lane is centred from its window edges wherever it can be. Rot 1 samples one
uninjected ring stage after rot 0, which is 0.5 f_inj/f_free UI, so the codes at which the other rot fails lie
within half the failing arc of a point half a UI from the other rot's centre, and that point is off the centre
by the rot-to-rot offset beyond half a UI. In each rot's sweep the lane looks for a run of codes at which the
other rot fails, with a passing locked code on both sides. The edge centre is the code of that rot whose
phase lies nearest the mean of the asin(x) values on either side of the two edges, moved by that offset.
When both rots show such a run, the longer run is used. Where neither rot does, a rot's own passing run,
bounded by codes at which it fails and the other rot passes, gives its centre directly. That run is used only
as the second choice because it spans about twice as many codes and reaches further into the ends of the lock
range, where the asin law fits the ring least well. The edge centre must pass in its own rot and have abs(x)
below 0.8, which keeps lock margin for drift in mission, but it is not held to codes 11 to 52. A code that
fails in both rots (a lock edge code that does not lock, for example) never counts as an edge.

The rot-to-rot offset comes from the lane's own count. At the start of PREP every lane counts rx_clk with ien
low over 64 word clocks at its high lock edge, or at its low edge when only that one is visible. The count's
distance from 128 is the lock span, and 0.5 f_inj/f_free less half a UI is then half of x times the span in
1/256 UI, with the span kept in counts of a 128-word window. A lane with no visible edge takes no offset. The
rule holds when the three stages between even and odd taps keep the free-running delay, as with every stage
carrying the same devices. The offset moves with x, by about 0.03 UI at abs(x) = 0.5 on a 40 MHz lock range.

A lane without such a run is placed on the phase map. Each code with abs(x) below 0.8 is placed at the phase
gain times asin(x), and rot 1 half a UI and the rot-to-rot offset later. The phase is kept modulo 1 UI in 1/256 UI, and the map has 64
bins. A bin holds a failing code, a passing code or no code at all. A bin that no code reached is unknown,
not error-free, so a run spans only from its first to its last passing bin. It may bridge unknown bins
between two passing ones, because adjacent codes lie up to three bins apart, and it ends at a failing bin.
The pick then takes only a code that locks and passes in its own rot. A lane whose map shows a failing bin
but no passing one, or with no passing code to pick, sets its no-window flag (fail flag 3, and its bit in
NO_WINDOW). The gain is measured during SCAN. A window edge seen in both rots lies half a UI apart in the two
sweeps, so each lane whose rising (or falling) edge appears in both rots gives the asin distance of half a
UI, and the gain is half a UI over the mean distance. With fewer than 4 such edges on the die, the map uses
PHASE_GAIN, whose reset value is 0.42 UI per radian (108). The logic takes the sampling instant to fall as the code rises, as the ring's lead grows with its free-running
frequency, and the offset's sign follows from that. The gain's own measure takes the edges as exactly half a UI
apart, so it carries the offset over half a UI as a relative error, a few percent, which moves the edge centre
by that fraction of the offset only.

Offset calibration follows one rule. Each sampler starts at mid-scale (t4 = 1, magnitude 0) and takes 64
decisions; the majority (a tie counts as 0) gives its side s and t4 = s. Magnitude bits 3 down to 0 are then
tried in turn, each on 64 decisions, and kept while the majority is still s. A sampler that ends at
magnitude 15 keeps that code and sets its "at range limit" flag. The 64 decisions are counted on rx_clk from
the sampler's two bits of rx_half over 32 cycles, after 4 cycles for the trim to settle.

A die in reset sends constant words, which the self-synchronising check would pass, so the checker counts
every all-zero or all-one word as an error in training (neither occurs in PRBS7). When the far die turns
from PRBS7 to inverted PRBS7 during a dwell, up to two words fail the check before the first word of the
new polarity, so a dwell in which the polarity turns (watched until 3 words after its last checked word)
counts as error-free if at most two of its words failed. The limit matters because random words at a
failing code look like a turn in about one dwell in 2,000.

Once its lanes have finished APPLY, a die sends inverted PRBS7, which the far die's checkers accept as well
as PRBS7. When every lane has seen 8 inverted words in a row, the die sends marker A (0x04DF) in slot 0 of
every 16 words on every lane. Each lane tries the 16 bit slips, 48 word clocks each, until it sees a marker
twice in the same slot, and the lane whose marker comes latest sets the word delay of the others (at most 3
words, by holding FIFO reads). When every lane sees the marker in the same slot, the die sends marker B
(0xF138). It enters mission after seeing the far die's marker B on every lane and sending its own for 64
more word clocks. The markers' 16 rotations all differ and none appears in PRBS7 or its inverse. A lane
that failed training is left out of these every-lane conditions, so the other lanes still reach mission.

## Shared units

The lanes share one sequencer, and the sequencer does each lane's judging in turn wherever training time
allows. It holds the preparation unit (the half-width reciprocals and the codes with abs(x) below 0.8), the
phase unit, the edge and gain scan, the phase maps with their window search, and the code pick. The
reciprocals and the gain come from one serial restoring divider module (`divider`), instanced in the
preparation unit and for the gain.

Each lane keeps its pass bits in two 64-bit rings, one for each rot. A ring turns by one code at each DESKEW
dwell of its rot, and both rings of a lane turn by one code for each code that SCAN or PICK reads, so the
code being read is always at bit 0 and no read multiplexer is needed. SCAN and PICK therefore feed every
code with rot 0 and then rot 1, and the edge scan keeps its run and its longest edge for each rot, with rot
0 keeping a tie, so the results are those of a scan of all rot 0 codes first. After every pass over the
swept codes the rings are turned on to a whole turn (64 less the number of swept codes), which brings the
first swept code back to bit 0.

The phase maps are two 64-bin maps in the sequencer, one for the even lanes and one for the odd lanes. The
window search takes two bins a word clock, so its two turns of 64 bins take 64 word clocks, and it runs on
one map while the next lane's codes are marked on the other. A lane's codes are marked only once the search
of the lane before it on the same map has cleared that map. The width and centre of each lane's window are
then kept in the lane.

PICK runs one lane at a time. A lane with a window edge run first looks for the nearest passing code of that
run's rot. If there is none, the lane is fed again and placed on its window centre, like a lane without an
edge run.

## Clock gates

Registers that load seldom, or only on valid words, are clocked through `clock_gate`, a latch that passes
its enable while the clock is low and an AND gate, so they need no hold multiplexer. These are the eight
FIFO entries of every lane on rx_clk and, on clk_word, every checker's history and error count, every lane's
pass-bit rings and every lane's preparation and window results. The gates have not been through a flow. The
flow must either map `clock_gate` onto the library's integrated clock gate (sg13g2_lgcp_1) or time each
gated register on its parent clock with a clock-gating check on the AND gate.

## PRBS test

Setting CONTROL bit 1 on both dies makes their transmitters send PRBS7 in mission, or PRBS31 with bit 2
set as well, in place of tx_word, and the lane checkers count bit errors in LANE_ERRORS. The checkers
synchronise themselves within two words, so you should clear the counts (CONTROL bit 3) once both dies are
in PRBS test. Lane i sends the pattern 997 i bits ahead of lane 0.

## Registers

Registers are 16 bits wide at 8-bit addresses. Reads return the register at reg_addr one word clock later.
Registers 0x08 to 0x10 show the lane chosen in LANE_SELECT.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | R | 0x5301 | |
| 0x01 | CONTROL | RW | 0 | 0 retrain (write 1), 1 PRBS test in mission, 2 PRBS31 in PRBS test, 3 clear error counts (write 1) |
| 0x02 | STATUS | R | | 3:0 state, 4 trained, 5 mission, 6 train_error, 7 lock edge still moving after 16 recounts, 15:8 time-outs (below) |
| 0x03 | PHASE_GAIN | RW | 108 | 7:0 ring phase gain in UI per radian, 1/256 steps, used when SCAN finds fewer than 4 edges |
| 0x04 | CAL_LIMIT | R | 0 | bit i: a sampler of lane i ended at range limit |
| 0x05 | LANE_FAIL | R | 0 | bit i: lane i has a fail flag |
| 0x06 | TRAIN_CLOCKS | R | 0 | word clocks from reset release until trained, saturating |
| 0x07 | LANE_SELECT | RW | 0 | 3:0 lane shown at 0x08 to 0x10 |
| 0x08 | LANE_CODES | R | | 5:0 detune, 8:6 band, 9 rot, 10 ien, 11 cal, 15:12 at range limit of samplers 3..0 |
| 0x09 | LANE_SCAN | R | | 5:0 code_400, 6 low lock edge visible, 7 high lock edge visible, 15:8 fail flags (below) |
| 0x0A | LANE_RANGE | R | | 5:0 first and 13:8 last code with abs(x) below 0.8 |
| 0x0B | LANE_TRIM01 | R | | 4:0 trim of sampler 0, 12:8 of sampler 1 (t4..t0) |
| 0x0C | LANE_TRIM23 | R | | 4:0 trim of sampler 2, 12:8 of sampler 3 |
| 0x0D | LANE_WINDOW | R | | 7:0 window centre in 1/256 UI, 14:8 window width in bins of 1/64 UI |
| 0x0E | LANE_ERRORS | R | 0 | PRBS checker bit errors in PRBS test, saturating at 0xFFFF, held at 0 outside PRBS test |
| 0x0F | LANE_ALIGN | R | | 3:0 bit slip, 7:4 word delay, 8 marker found, 9 marker in the common slot, 10 far marker B seen, 11 far inverted PRBS7 seen |
| 0x10 | LANE_EDGES | R | | 6:0 lowest and 14:8 highest locked code |
| 0x11 | NO_WINDOW | R | 0 | bit i: lane i found no error-free window holding a passing code |

| STATUS bit | time-out or event |
|---|---|
| 8 | a lane gave no calibration count within 256 word clocks |
| 9 | no forwarded clock for 65,535 word clocks (the receiver keeps waiting) |
| 10 | the forwarded clock was lost after WAITCLK, and training started again at WAITCLK |
| 11 | no inverted PRBS7 from the far die for 65,535 word clocks |
| 12 | a lane found no marker in 8 turns of the 16 slips |
| 13 | the lanes' markers did not meet in one slot within 96 word clocks, and training went back to APPLY |
| 14 | no marker B from the far die for 65,535 word clocks |
| 15 | no running far transmitter for 65,535 word clocks (deskew starts anyway) |

| fail flag (LANE_SCAN 15:8) | meaning |
|---|---|
| 0 | calibration count time-out |
| 1 | no code of the chosen band crosses 400 MHz |
| 2 | no lock edge seen, or fewer than 4 locked codes on a side |
| 3 | no error-free window holding a passing code in the map, or no passing code to pick |
| 4 | the chosen code saw an error in APPLY |
| 5 | FIFO ran empty or full in LINK or MISSION |
| 6 | word delay above 3 words |

## Checks

The reset test releases reset with every input driven and the recovered clocks starting only after
des_rstn rises, runs 600 word clocks and counts every output bit that is X or Z over the last 100. It
prints `unknown_outputs` (the row logic_reset reads it as `logic.unknown_outputs`) and fails on any unknown bit.

```
python3 -m benches.logic_reset
```

The synthesis check reads the RTL with `read_slang`, maps it with yosys onto the kit's slow-corner
standard cells (sg13g2_stdcell_slow_1p08V_125C) and prints the cell count, the flip-flops and the cell area.
It takes about four minutes. With `--modules` it keeps the hierarchy and prints the cells and flip-flops of
every module, summed over its instances. Module ports stop some optimisation, so that total lies above the
flat count, and only the flat count is compared with the budget.

```
python3 -m benches.logic_synth
python3 -m benches.logic_synth --modules
```

The training loops are closed against the lane model by the cocotb bench (`python3 -m benches.logic`),
which also runs the reset test.

## Results

These figures come from RTL simulation in Verilator (Icarus before 59879d2) against the lane model and from
yosys synthesis with no placement. The hand-written card (`tests/cases/lane_card_hand.json`) is the logic bench's own. The tt, ss and
ff cards are those that the lane bench built from its own clock measurement on the schematic, kept in
`tests/cases/`. No figure comes from transistors or from an extracted layout.

The logic bench on Verilator (`python3 -m benches.logic --jobs 2 --folder build/final`, hand card, bench of
616a069, RTL of 59879d2) ran 17 cases with no failed check outside the three listed misses and no unknown
output. Both dies reached mission 19,247 word clocks after release, and the worst lanes ended 0.032 UI
(die a) and 0.040 UI (die b) from their window centres, against 0.025 and 0.028 UI before, because the hand
card's odd taps do not follow the counted offset (`doc/failures.md`, Rot-to-rot offset in the training
centre). The bench took 5.8 CPU minutes.

With the rot-to-rot offset and the 64-word band scan (59879d2, bench of 616a069), training on the measured
cards (`python3 -m benches.logic --train --simulator verilator --card tests/cases/lane_card_C.json`, model)
took the word clocks below, against the RTL of 2daef93 on the same bench. The offset count adds 83 word
clocks to the sweep and the shorter band scan saves 512. The steps are those of die a, from its release to
mission.

| card | RTL | calibration | band scan | edge search | recount | sweep | link | to mission | worst lane from its window centre |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2daef93 | 554 | 3,102 | 1,162 | 1,152 | 7,844 | 905 | 14,719 | 0.046 UI |
| tt | 59879d2 | 554 | 2,590 | 1,162 | 1,439 | 7,927 | 903 | 14,575 | 0.046 UI |
| ss | 2daef93 | 634 | 3,102 | 1,162 | 1,439 | 9,047 | 882 | 16,286 | 0.234 UI |
| ss | 59879d2 | 634 | 2,590 | 1,162 | 1,439 | 9,130 | 852 | 15,807 | 0.253 UI |
| ff | 2daef93 | 512 | 3,102 | 1,162 | 1,152 | 6,934 | 897 | 13,759 | 0.301 UI |
| ff | 59879d2 | 512 | 2,590 | 1,162 | 1,152 | 7,017 | 909 | 13,342 | 0.292 UI |

On the tt card the recount took one round more than before, from the edge's count only. The ss and ff
cards still lock far from code_400 (below), so their worst lanes stay off, and on ss the offset, whose x is
taken from code_400, moved the worst lane from 0.234 to 0.253 UI. Lane 0 ended at band 2, detune 34,
rot 1 (tt, 0.016 UI), band 7, detune 25, rot 1 (ss, 0.122 UI) and band 0, detune 40, rot 0 (ff, 0.211 UI).
The Verilator runs of 2daef93 gave the same figures as its Icarus runs.

The logic bench (`python3 -m benches.logic --jobs 2 --folder build/logic_full`, hand card) passed all 14
cases with no failed check and no unknown output on commit 8d89b3c, and again with the same figures on
759db3e, where it took 60 CPU minutes and 35 minutes of wall time. It gave the following.

| figure | both dies released together | die b released 15,000 word clocks after die a |
|---|---|---|
| word clocks from the later release to mission | 19,678 | 19,654 |
| word clocks from reset to `trained` (TRAIN_CLOCKS), die a and die b | 18,768 and 18,768 | 27,577 and 18,759 |
| worst lane's distance from its window centre, die a and die b | 0.025 and 0.028 UI | 0.025 and 0.028 UI |
| lanes whose mission words arrive in the same word clock as sent | 16 of 16 | 16 of 16 |

With release gaps of 500 word clocks either way and of 3,000 word clocks, both dies reach mission 19,654 to
19,662 word clocks after the later release, with the same worst lanes and every mission word right. With the
eye centre stepped over a whole UI in 0.05 UI steps at W = 0.45, 0.6 and 0.7 UI, every one of the 60 stepped
lanes ended within 0.025 UI of its window centre. Training takes 863 word clocks longer than on ab8fd10,
because the recount takes three rounds on the hand card. Its high edge was found at code 61 by the short
count and moved in to code 60, the last code that locks. On the edge card lane 0's edges ended at codes 20
and 37. The 0.01 UI sweep in `doc/logic_eye_sweep.md` was made on the logic before the edge centring and has
not been run again.

Training on the measured cards (`python3 -m benches.logic --train --card tests/cases/lane_card_C.json`)
gave the following. The hand row comes from commit 8d89b3c. The tt, ss and ff cards were written and trained
by the lane bench on 759db3e (`signoff sim signoff/swaplane.toml lane --corner C -j 2`), and their rows come
from its training run. Lane 0's codes are those that the lane bench runs on the transistor lane.

| card | word clocks to mission | worst lane from its window centre, die a and die b | lane 0: band, detune, rot, trims of samplers 0 to 3 (distance from its window centre) | lane 0's lock edges |
|---|---|---|---|---|
| tt | 14,719 | 0.046 and 0.036 UI | 2, 34, 1, 0x11 0x11 0x11 0x11 (0.016 UI) | 26 and 60 |
| ss | 16,286 | 0.234 and 0.229 UI | 7, 24, 1, 0x11 0x11 0x11 0x11 (0.103 UI) | 0 and 40 |
| ff | 13,759 | 0.290 and 0.301 UI | 0, 40, 0, 0x11 0x11 0x11 0x12 (0.211 UI) | 34 and 63 |
| hand | 19,678 | 0.025 and 0.028 UI | 3, 25, 0, 0x00 0x11 0x00 0x02 (0.016 UI) | 0 and 60 |

On every card the logic chose the band whose curve the card holds. The cards lock about the centre of the
small deck's own edges, which lies 0.5 codes below code_400 at tt (code 42.7 against 43.2), 15.7 codes below
it at ss (14.4 against 30.1) and 11.2 codes above it at ff (48.6 against 37.3), because the card's curves come
from the ring bench's tap load. The logic takes x as zero at code_400, so on these cards its x is off by up to
0.6 at ss and 0.8 at ff, most at code_400 itself, and its pick and phase map place the codes wrongly. The
older cards (96286d6 and 08221a2), which locked about code_400, took 15,087 (tt), 15,055 (ss) and 13,711 (ff)
word clocks and left the worst lanes at 0.039, 0.174 and 0.210 UI on 8d89b3c, and the same again on 759db3e.

On ab8fd10, with a model ring that ran at its free-running frequency outside lock, the older cards took
13,359 (tt), 12,046 (ss) and 12,271 (ff) word clocks and left the worst lanes at 0.039, 0.158 and 0.217 UI.
With the beating ring the short count takes codes several beyond each edge as locked on these cards, and
the recount brings them in one code a round, so training takes 1,440 to 3,009 word clocks longer.

Training on the ss and ff cards misses the specification's 0.05 UI. In a Python copy of the rule, at most
three lanes of a die there show a failing run bounded on both sides, and fewer than 4 edges appear in both
rots, so the other lanes are placed on the map at the reset gain. `doc/failures.md` gives the cause.

| check | result | command |
|---|---|---|
| output bits unknown after reset | 0 | `python3 -m benches.logic_reset` |
| cells, flip-flops and cell area on the slow-corner library | 45,542, 11,646 and 935,515 um2 | `python3 -m benches.logic_synth` on 8d89b3c and again on 759db3e |
| the same with the rot-to-rot offset | 48,147, 11,896 and 970,115 um2 | `python3 -m benches.logic_synth` on 59879d2 and again on 0919b90 |
| the same with the shared run tracker, broadcast struct and synchronisers | 48,178, 11,896 and 970,370 um2 | `python3 -m benches.logic_synth` on c25b6c0 |

The last row holds the same registers and logic as 0919b90, and the logic bench gives the same results on
both. Only abc's mapping of the flattened netlist moved, so the count moved by 31 cells and the flip-flops
stayed the same. With the run tracker alone (4f325a5) the count was 47,821 cells.

The cell count is still about 1.4 times the 35,000 cells that the plan's revision after the trained lane
budgets for 16 lanes (its first budget was 14,000). The table splits the cells by module
(`python3 -m benches.logic_synth --modules`), on commit 3b24188 before the pass-bit rings, on ab8fd10 and on
8d89b3c. The edge recount added about 128 cells and one flip-flop a lane, and the pass bins of the two phase
maps added 128 flip-flops to the sequencer. Every
`clock_gate` is a latch, an inverter and an AND gate, and its latch is not counted as a flip-flop.

| module | instances | cells on 3b24188 | cells on ab8fd10 | flip-flops on ab8fd10 | cells on 8d89b3c |
|---|---|---|---|---|---|
| lane_train | 16 | 34,551 | 18,922 | 4,976 | 20,973 |
| rx_lane | 16 | 13,008 | 9,586 | 3,680 | 9,570 |
| train_seq | 1 | 4,147 | 5,355 | 769 | 5,957 |
| prbs_check | 16 | 5,481 | 4,496 | 768 | 4,496 |
| prbs_gen | 16 | 1,502 | 1,502 | 608 | 1,502 |
| reg_block | 1 | 1,463 | 1,483 | 32 | 1,493 |
| swaplane_logic | 1 | 1,858 | 1,374 | 256 | 1,374 |
| phase_unit | 1 | 732 | 732 | 55 | 732 |
| clock_gate | 224 | | 672 | | 672 |
| prep_unit | 1 | 569 | 455 | 42 | 455 |
| divider | 2 | | 412 | 66 | 412 |
| tx_gearbox | 1 | 260 | 260 | 130 | 260 |
| reset_sync | 34 | 68 | 68 | 68 | 68 |
| sync_bit | 33 | 66 | 66 | 66 | 66 |
| all modules | | 63,705 | 45,383 | 11,516 | 48,030 |

Each lane keeps 128 FIFO bits, 128 pass bits, 38 PRBS generator bits, 48 checker bits and 16 transmit word
bits, besides its counters, trims and training results. The attempts on the budget and what is left are
recorded in `doc/failures.md`.
