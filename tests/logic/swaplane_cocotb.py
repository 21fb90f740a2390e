# Logic bench on the lane model
import json
import math
import os

import cocotb
import numpy as np
from cocotb.triggers import First, ReadOnly, RisingEdge, FallingEdge, Timer

from model import lanes as lane_model

LANES = 16
WORD_PS = 10_000
SETTLE_CYCLES = 14
ROT_SETTLE_CYCLES = 1
MODE_GARBAGE, MODE_DATA, MODE_CAL = 0, 1, 2

# training steps by sequencer state, the edge states split on the recount
STEPS = {0: "calibration", 1: "calibration", 2: "band scan", 3: "band scan", 4: "band scan", 5: "edge search",
         6: "edge search", 7: "sweep", 14: "sweep", 8: "sweep", 15: "sweep", 9: "sweep", 10: "sweep", 11: "sweep",
         12: "link", 13: "mission"}
LIMIT_SCALE = 1 << 16


def field(bits, index, width):
    """Lane index's field of a packed bus, or None while any of its bits is X or Z."""
    end = len(bits) - width * index
    text = bits[end - width:end]
    if any(character not in "01" for character in text):
        return None
    return int(text, 2)


def probability_limit(probability):
    return max(0, min(LIMIT_SCALE, round(probability * LIMIT_SCALE)))


class LaneShim:
    """Writes one model lane's state into its model_lane instance."""

    def __init__(self, shim, lane, start_ps):
        self.shim = shim
        self.lane = lane
        self.controls = None
        self.locked = False
        self.phase_ps = None
        self.band = None
        self.jump_total_fs = 0
        self.sync_count = 0
        self.settle_count = 0
        shim.start_fs.value = int(round(start_ps * 1000))
        self.bias = self._bit_bias()

    def _bit_bias(self):
        """A constant added to every bit index, so that model_lane's 4-bit indices stay positive."""
        lane = self.lane
        indices = [lane.bit_and_phase(band, code, rot, sampler)[0]
                   for band in range(lane_model.BANDS) for code in range(0, lane_model.CODES, 3)
                   for rot in (0, 1) for sampler in (0, 3) if lane.locked(band, code, True, True)]
        if not indices:
            return 0
        bias = -min(indices) + 1
        if max(indices) + bias > 11:
            raise ValueError(f"lane {lane.index}: bit indices {min(indices)}..{max(indices)} exceed model_lane's offsets")
        return bias

    def update(self, controls):
        if controls == self.controls:
            return
        previous = self.controls
        self.controls = controls
        band, code, rot, ien, cal, trims, des_rstn = controls
        lane = self.lane
        shim = self.shim

        # set the ring's frequency
        known = None not in (band, code, ien)
        locked = known and lane.locked(band, code, ien)
        if known:
            shim.half_fs.value = int(round(1e9 / lane.ring_mhz(band, code, ien)))

        # restart the data pointer after a divider reset
        if previous is not None and previous[6] == 0 and des_rstn == 1:
            self._resync()

        trims_known = None not in trims
        if cal == 1 and trims_known:
            shim.mode.value = MODE_CAL
            shim.one_limit.value = self._pack(
                [probability_limit(lane.one_probability(sampler, trims[sampler])) for sampler in range(4)], 17)
        elif locked and rot is not None and trims_known and cal == 0:
            phase = lane.tap_delay_ps(band, code, lane.sampler_tap(rot, 0))
            bits = [lane.bit_and_phase(band, code, rot, sampler)[0] for sampler in range(4)]
            errors = [probability_limit(lane.error_probability(band, code, rot, sampler, trims[sampler]))
                      for sampler in range(4)]
            shim.bit_index.value = self._pack([bits[k % 4] + self.bias + 4 * (k // 4) for k in range(8)], 4)
            shim.error_limit.value = self._pack(errors, 17)
            if not self.locked or band != self.band:
                self._resync()
            elif phase != self.phase_ps:
                self.jump_total_fs += int(round((phase - self.phase_ps) * 1000))
                shim.jump_total_fs.value = self.jump_total_fs & 0xFFFFFFFF
                moved_code = previous is not None and previous[1] != code
                self._settle(SETTLE_CYCLES if moved_code else ROT_SETTLE_CYCLES)
            self.phase_ps = phase
            shim.mode.value = MODE_DATA
        else:
            shim.mode.value = MODE_GARBAGE
        self.locked = locked and cal == 0
        self.band = band

    def _resync(self):
        self.shim.settle.value = SETTLE_CYCLES
        self.sync_count = (self.sync_count + 1) & 0xFF
        self.shim.sync_count.value = self.sync_count

    def _settle(self, cycles):
        self.shim.settle.value = cycles
        self.settle_count = (self.settle_count + 1) & 0xFF
        self.shim.settle_count.value = self.settle_count

    @staticmethod
    def _pack(values, width):
        word = 0
        for index, value in enumerate(values):
            word |= (value & ((1 << width) - 1)) << (width * index)
        return word


class Die:
    """One die's logic, its receive lanes' model and what the bench saw of it."""

    def __init__(self, dut, name, shims, lanes, phase_step_ps):
        self.dut = dut
        self.name = name
        self.lanes = lanes
        self.shims = [LaneShim(shim, lane, phase_step_ps * index)
                      for index, (shim, lane) in enumerate(zip(shims, lanes))]
        self.signal = {key: getattr(dut, f"{key}_{name}") for key in
                       ("band", "detune", "rot", "ien", "cal", "trim", "des_rstn")}
        self.clk_word = getattr(dut, f"clk_word_{name}")
        self.rst_n = getattr(dut, f"rst_n_{name}")
        self.released_ps = None
        self.times = {}
        self.changes = 0
        self.trace = {}
        self.trace_limit = 600
        self.calibrating = False
        self.steps = []

    def snapshot(self):
        bits = {key: signal.value.binstr for key, signal in self.signal.items()}
        controls = []
        for lane in range(LANES):
            trims = tuple(field(bits["trim"], 4 * lane + sampler, 5) for sampler in range(4))
            controls.append((field(bits["band"], lane, 3), field(bits["detune"], lane, 6),
                             field(bits["rot"], lane, 1), field(bits["ien"], lane, 1),
                             field(bits["cal"], lane, 1), trims, field(bits["des_rstn"], lane, 1)))
        return controls

    async def follow(self):
        for shim, controls in zip(self.shims, self.snapshot()):
            shim.update(controls)
        while True:
            await First(*(signal.value_change for signal in self.signal.values()))
            await ReadOnly()
            controls = self.snapshot()
            await Timer(1, "ps")
            now = cocotb.utils.get_sim_time("ps")

            # note the end of offset calibration, when every lane's cal_mux is off again
            if any(lane_controls[4] == 1 for lane_controls in controls):
                self.calibrating = True
            elif self.calibrating and all(lane_controls[4] == 0 for lane_controls in controls):
                self.times.setdefault("calibrated", now)
            for index, (shim, lane_controls) in enumerate(zip(self.shims, controls)):
                if lane_controls != shim.controls:
                    self.changes += 1
                    shim.update(lane_controls)
                    trace = self.trace.setdefault(index, [])
                    if len(trace) < self.trace_limit:
                        trace.append([round(now / WORD_PS, 1), *lane_controls[:5], list(lane_controls[5]), lane_controls[6]])

    async def follow_steps(self, sequencer):
        """Word clocks spent in each training step, from the sequencer's state and recount flag."""
        state, recount = sequencer.state, sequencer.recount
        while True:
            await First(state.value_change, recount.value_change)
            await ReadOnly()
            if state.value.is_resolvable and recount.value.is_resolvable:
                code = int(state.value)
                step = "recount" if code in (5, 6) and int(recount.value) else STEPS.get(code, f"state {code}")
                if not self.steps or self.steps[-1][1] != step:
                    self.steps.append([cocotb.utils.get_sim_time("ps"), step])
            await Timer(1, "ps")

    def step_words(self, end_ps):
        """Word clocks of each step from this die's release, in the order the steps first ran."""
        words = {}
        if self.released_ps is None:
            return words
        marks = [[self.released_ps, "calibration"]] + [mark for mark in self.steps if mark[0] >= self.released_ps]
        for (start, step), (end, _) in zip(marks, marks[1:] + [[end_ps, None]]):
            words[step] = words.get(step, 0) + (end - start) / WORD_PS
        return {step: round(value) for step, value in words.items()}

    async def stamp(self, key):
        signal = getattr(self.dut, f"{key}_{self.name}")
        while True:
            await RisingEdge(signal)
            self.times.setdefault(key, cocotb.utils.get_sim_time("ps"))

    def flag(self, key):
        value = getattr(self.dut, f"{key}_{self.name}").value
        return int(value) if value.is_resolvable else None

    async def read_register(self, address):
        dut = self.dut
        getattr(dut, f"reg_addr_{self.name}").value = address
        for _ in range(3):
            await RisingEdge(self.clk_word)
        await ReadOnly()
        value = getattr(dut, f"reg_rdata_{self.name}").value
        await Timer(1, "ps")
        return int(value) if value.is_resolvable else None

    @staticmethod
    def code_step_ui(lane, band, code, rot):
        """Larger phase move of sampler 0 to a locked neighbouring code, or None with no such code."""
        here = lane.sampling_ui(band, code, rot, 0)
        steps = [abs(lane.sampling_ui(band, other, rot, 0) - here) for other in (code - 1, code + 1)
                 if 0 <= other < lane_model.CODES and lane.locked(band, other, True, True)]
        return max(steps) if steps else None

    def lane_report(self):
        report = []
        for index, controls in enumerate(self.snapshot()):
            band, code, rot, ien, cal, trims, des_rstn = controls
            lane = self.lanes[index]
            entry = dict(lane=index, band=band, detune=code, rot=rot, ien=ien, cal=cal, trims=list(trims),
                         skew_ui=lane.skew_ui, window_ui=lane.window_ui, offsets_mv=lane.offsets_mv)
            if None in (band, code, rot, ien) or not lane.locked(band, code, ien):
                entry.update(locked=False, centre_error_ui=None)
            else:
                entry.update(locked=True, centre_error_ui=lane.centre_error_ui(band, code, rot),
                             phases_ui=[lane.bit_and_phase(band, code, rot, sampler)[1] for sampler in range(4)],
                             step_ui=self.code_step_ui(lane, band, code, rot))
            if None not in trims:
                entry["residual_mv"] = [lane.residual_mv(sampler, trims[sampler]) for sampler in range(4)]
                entry["reference_trims"] = [
                    list(lane_model.calibrate(lambda trim, s=sampler: lane.one_probability(s, trim)))
                    for sampler in range(4)]
            report.append(entry)
        return report


async def mission_words(dut, sender, receiver, words, seed):
    """Send random mission words from one die and compare what the other delivers, lane by lane."""
    rng = np.random.default_rng(seed)
    sent, received = [], []
    tx_word = getattr(dut, f"tx_word_{sender.name}")
    rx_word = getattr(dut, f"rx_word_{receiver.name}")
    rx_valid = getattr(dut, f"rx_valid_{receiver.name}")

    async def send():
        for _ in range(words + 48):
            await FallingEdge(sender.clk_word)
            value = [int(word) for word in rng.integers(0, 1 << 16, LANES)]
            sent.append(value)
            packed = 0
            for lane, word in enumerate(value):
                packed |= word << (16 * lane)
            tx_word.value = packed

    async def listen():
        for _ in range(words + 48):
            await RisingEdge(receiver.clk_word)
            await ReadOnly()
            if rx_valid.value.is_resolvable and int(rx_valid.value) == 1 and rx_word.value.is_resolvable:
                packed = int(rx_word.value)
                received.append([(packed >> (16 * lane)) & 0xFFFF for lane in range(LANES)])
            else:
                received.append(None)

    sender_task = cocotb.start_soon(send())
    await listen()
    await sender_task

    outcome = compare_words(sent, received, skip=48)
    outcome["lane0_sent"] = [words[0] for words in sent]
    outcome["lane0_received"] = [None if words is None else words[0] for words in received]
    return outcome


def compare_words(sent, received, skip, longest=40):
    """Latency taken from lane 0, and the lanes whose words all match at that latency."""
    if len(received) <= skip:
        raise ValueError(f"only {len(received)} words received, fewer than the {skip} skipped")

    def matches(lane, latency):
        for index in range(skip, len(received)):
            if received[index] is None or index - latency < 0 or index - latency >= len(sent):
                return False
            if received[index][lane] != sent[index - latency][lane]:
                return False
        return True

    words = len(received) - skip
    offsets = [bit_offset(sent, received, lane, skip, longest) for lane in range(LANES)]
    latencies = [latency for latency in range(0, longest) if matches(0, latency)]
    if not latencies:
        return dict(latency=None, lanes_right=0, lanes_checked=LANES, words=words, wrong_lanes=list(range(LANES)),
                    bit_offsets=offsets)
    latency = latencies[0]
    right = [lane for lane in range(LANES) if matches(lane, latency)]
    return dict(latency=latency, lanes_right=len(right), lanes_checked=LANES, words=words,
                wrong_lanes=[lane for lane in range(LANES) if lane not in right], bit_offsets=offsets)


def bit_offset(sent, received, lane, skip, longest):
    """Delay in bits (and whether inverted) at which one lane's received bits follow the sent ones, or None."""
    def bits(words):
        return [(word >> position) & 1 for word in words for position in range(16)]

    sent_bits = bits([words[lane] for words in sent])
    tail = [words for words in received[skip:]]
    if any(words is None for words in tail):
        return None
    received_bits = bits([words[lane] for words in tail])
    start = skip * 16
    for delay in range(0, longest * 16):
        first = start - delay
        if first < 0:
            break
        window = sent_bits[first:first + len(received_bits)]
        if len(window) < len(received_bits):
            continue
        if window == received_bits:
            return [delay, False]
        if all(a != b for a, b in zip(window, received_bits)):
            return [delay, True]
    return None


@cocotb.test()
async def run_case(dut):
    spec = json.loads(os.environ["SWAPLANE_CASE"])
    result_path = os.environ["SWAPLANE_RESULT"]
    card = lane_model.load_card(spec["card"])
    dies_count = spec["dies"]
    names = ["a", "b"][:dies_count]
    log = dut._log

    # build the model lanes of each die
    dies = {}
    for name in names:
        overrides = {int(lane): settings for lane, settings in spec.get("overrides", {}).get(name, {}).items()}
        seed = card.seed if name == "a" else card.seed + 1
        lanes = lane_model.build_lanes(card, overrides, seed=seed)
        # Verilator does not list a generate loop as an array, so each scope is named whole.
        scope = dut.die_b_present if dies_count == 2 else dut.die_b_absent
        shims = [scope._id(f"lane_{name}[{index}]", extended=False).shim for index in range(LANES)]
        dies[name] = Die(dut, name, shims, lanes, spec.get("phase_step_ps", 0.0))
    for name in ("a", "b"):
        getattr(dut, f"fwd_present_{name}").value = 1

    for name, die in dies.items():
        cocotb.start_soon(die.follow())
        logic = dut.die_a if name == "a" else dut.die_b_present.die_b
        cocotb.start_soon(die.follow_steps(logic.sequencer))
        for key in ("trained", "mission", "train_error"):
            cocotb.start_soon(die.stamp(key))

    # release the dies
    releases = {name: spec["release_words"].get(name, 0) for name in names}
    later_ps = max(releases.values()) * WORD_PS

    async def release(die, words):
        await Timer(words * WORD_PS + 3_000, "ps")
        die.rst_n.value = 1
        die.released_ps = cocotb.utils.get_sim_time("ps")
        log.info("die %s released at word %d", die.name, words)

    for name, die in dies.items():
        cocotb.start_soon(release(die, releases[name]))

    # run until every die reaches the goal, an error shows, or the word limit passes
    goal = spec["stop"]
    limit_words = spec["limit_words"]
    step_words = 250
    elapsed = 0
    while elapsed < limit_words:
        await Timer(step_words * WORD_PS, "ps")
        elapsed += step_words
        reached = all(goal in die.times for die in dies.values())
        failed = any("train_error" in die.times for die in dies.values())
        if elapsed % 2000 == 0:
            states = ", ".join(f"{die.name}: {sorted(die.times)}" for die in dies.values())
            log.info("word %d of %d: %s", elapsed, limit_words, states or "nothing yet")
        if reached or (failed and spec.get("stop_on_error", True)):
            break

    # gather what the dies show
    result = dict(case=spec["name"], words_run=elapsed, later_release_ps=later_ps + 3_000, dies={})
    for name, die in dies.items():
        registers = {}
        for label, address in spec.get("registers", {}).items():
            registers[label] = await die.read_register(int(address))
        result["dies"][name] = dict(
            times_ps=die.times, released_ps=die.released_ps, changes=die.changes,
            trained=die.flag("trained"), mission=die.flag("mission"), train_error=die.flag("train_error"),
            lanes=die.lane_report(), registers=registers,
            trace={str(lane): die.trace.get(lane, []) for lane in spec.get("trace_lanes", [0])},
            step_words=die.step_words(die.times.get("mission", cocotb.utils.get_sim_time("ps"))))

    if spec.get("mission_words") and all("mission" in die.times for die in dies.values()):
        sender = dies["b"] if dies_count == 2 else dies["a"]
        receiver = dies["a"]
        result["mission_check"] = await mission_words(dut, sender, receiver, spec["mission_words"], seed=11)
        if dies_count == 2:
            result["mission_check_b"] = await mission_words(dut, dies["a"], dies["b"], spec["mission_words"], seed=12)

    with open(result_path, "w") as handle:
        json.dump(result, handle, indent=1, default=lambda value: None if isinstance(value, float) and math.isnan(value) else value)
    log.info("case %s written to %s", spec["name"], result_path)
