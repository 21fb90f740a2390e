# Logic bench on the lane model
import argparse
import concurrent.futures
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches import spice
from model import lanes as lane_model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
HAND_CARD = ROOT / "tests" / "cases" / "lane_card_hand.json"
EDGE_CARD = ROOT / "tests" / "cases" / "lane_card_edge.json"
STAGE0_CARD = ROOT / "tests" / "cases" / "lane_card_stage0.json"
STAGE0_NARROW_CARD = ROOT / "tests" / "cases" / "lane_card_stage0_narrow.json"
WORD_PS = 10_000
TRAINING_LIMIT_WORDS = 20_000
CENTRE_LIMIT_UI = 0.05
MISSION_WORDS = 64
LANES = 16
EYE_WINDOWS = (0.45, 0.6, 0.7)
R9_NOISE_MV = 0.3

# Registers that the bench reads after a run, by label. The addresses follow the register table in doc/logic.md.
REGISTERS = {"status": 0x02, "range_limit": 0x04, "lane_failed": 0x05, "train_clocks": 0x06, "edges": 0x10,
             "no_window": 0x11}

# Cases that the logic cannot pass yet: each still runs, and its failed checks count as listed misses.
KNOWN_MISSES = {
    "stage 0 injected alone, lanes within half their spread and half a code step (Q3)":
        "the spread grows with abs(x), so a failing run's two ends see unequal spreads and its midpoint lies off "
        "the other rot's centre",
    "stage 0 injected alone at a deskew range of 0.57 UI and W = 0.7 UI, eye centre stepped over 1 UI (Q3, X2)":
        "the spread grows with abs(x), so a failing run's two ends see unequal spreads and its midpoint lies off "
        "the other rot's centre",
    "eye centre stepped at W = 0.45 UI":
        "the hand card's odd taps trail their even taps by a fixed 0.511 UI, not by one uninjected stage",
}


class BenchError(Exception):
    pass


# The runner hands its own sys.path to the simulator's Python, so the test module's folder goes there.
for path in (str(ROOT), str(BENCH)):
    if path not in sys.path:
        sys.path.insert(0, path)


def log(message):
    print(f"[logic {time.strftime('%H:%M:%S')}] {message}", flush=True)


# simulations

def simulation(name, dies, stop, limit_words, release_words=None, overrides=None, **extra):
    spec = dict(name=name, dies=dies, stop=stop, limit_words=limit_words,
                release_words=release_words or {"a": 0, "b": 0}, overrides=overrides or {},
                registers=REGISTERS, trace_lanes=[0, 1])
    spec.update(extra)
    return spec


def eye_settings(step_ui):
    steps = round(1 / step_ui)
    return [(window, round(step * step_ui, 6)) for window in EYE_WINDOWS for step in range(steps)]


def eye_simulations(step_ui):
    """Pack the stepped eye centres onto lanes 1..15 of as few one-die runs as they need."""
    settings = eye_settings(step_ui)
    runs = []
    for first in range(0, len(settings), LANES - 1):
        chunk = settings[first:first + LANES - 1]
        overrides = {str(lane + 1): dict(window_ui=window, skew_ui=centre)
                     for lane, (window, centre) in enumerate(chunk)}
        runs.append(simulation(f"eye_{first // (LANES - 1):02d}", 1, "trained", 24_000,
                               overrides={"a": overrides}, eye=[list(entry) for entry in chunk]))
    return runs


R9_LANES = {
    # lane: (sampler 0 offset, sampler 1 offset, what they test)
    1: (-(64.0 - 4.7), 56.0 - 4.7, "range less 1 LSB"),
    2: (-(64.0 + 1.0), 56.0 + 1.0, "range plus 1 mV"),
    3: (-(64.0 + 10.0), 56.0 + 10.0, "range plus 10 mV"),
    4: (-(64.0 + 40.0), 56.0 + 40.0, "range plus 40 mV"),
}
BEYOND_LANE = 5
BEYOND_OFFSETS = (-150.0, 150.0, 120.0, -120.0)


def calibration_overrides(card):
    overrides = {}
    for lane, (first, second, _) in R9_LANES.items():
        overrides[str(lane)] = dict(offsets_mv=[first, second, 2.0, -2.0], noise_mv=R9_NOISE_MV)
    overrides[str(BEYOND_LANE)] = dict(offsets_mv=list(BEYOND_OFFSETS))
    return overrides


LOCK_OFFSETS = {1: 8, 2: 10, 3: 12, 4: 14, 5: 16, 6: -8, 7: -12, 8: -16}
LOCK_BAND_SCALE = 1.6


def lock_offset_overrides(card):
    """Shift lanes so that their chosen band's lock centre lies 8 to 16 codes from mid-code."""
    overrides = {}
    expected = {}
    for lane_index, distance in LOCK_OFFSETS.items():
        probe = lane_model.Lane(card, lane_index, 0.0, [0.0] * 4, band_scale=LOCK_BAND_SCALE)
        target_code = lane_model.CODES // 2 + distance
        best_band = min(range(lane_model.BANDS),
                        key=lambda band: abs(probe.free_running_mhz(band, target_code) - probe.lock_centre_mhz()))
        shift = probe.lock_centre_mhz() - probe.free_running_mhz(best_band, target_code)
        shifted = lane_model.Lane(card, lane_index, 0.0, [0.0] * 4, band_scale=LOCK_BAND_SCALE, f_shift_mhz=shift)
        centres = {band: shifted.code_at(band, shifted.lock_centre_mhz()) for band in range(lane_model.BANDS)}
        nearest = min((band for band in centres if centres[band] is not None),
                      key=lambda band: abs(centres[band] - lane_model.CODES // 2))
        if nearest != best_band:
            raise BenchError(f"lock-offset lane {lane_index}: band {nearest} lies nearer mid-code than band {best_band}")
        overrides[str(lane_index)] = dict(band_scale=LOCK_BAND_SCALE, f_shift_mhz=round(shift, 4))
        expected[str(lane_index)] = dict(band=best_band, centre_code=round(centres[best_band], 2))
    return overrides, expected


NEVER_LOCKS_LANE = 6

# On the stage-0 cards lane 0 decides at random, so no code passes, and lanes 1 to 15 are judged
# against their own spread. The narrow card's eye centre is stepped over a UI on lanes 1 to 15.
NO_WINDOW_LANE = 0
NO_WINDOW_NOISE_MV = 400.0
STEPPED_LANES = range(1, LANES)


def stepped_overrides():
    return {str(lane): dict(skew_ui=round((lane - 1) / len(STEPPED_LANES), 6)) for lane in STEPPED_LANES}

# The edge card's ring locks at codes 20 to 37 of band 7, and codes up to 41 beat slowly enough to pass
# the short lock count. Its run stops in DESKEW, about 1,000 word clocks after the recounts end.
EDGE_CODES = (20, 37)
EDGE_WORDS = 10_000
RECOUNT_LATE_BIT = 7
SEARCH_STATES = range(0, 7)


def simulations(card_path, eye_step_ui=0.05, select=None):
    card = lane_model.load_card(card_path)

    def wanted(name):
        return not select or name in select or name.split("_")[0] in select

    # build the lock-offset case only when it runs, because a measured card can leave it no room
    lock_run = []
    if wanted("lock_offset"):
        lock_overrides, lock_expected = lock_offset_overrides(card)
        lock_run = [simulation("lock_offset", 1, "trained", 24_000, overrides={"a": lock_overrides},
                               expected=lock_expected)]
    runs = [
        simulation("reset", 2, "mission", 24_000, mission_words=MISSION_WORDS, phase_step_ps=2500.0 / LANES),
        simulation("gap_plus_500", 2, "mission", 24_500, {"a": 0, "b": 500}, mission_words=16),
        simulation("gap_minus_500", 2, "mission", 24_500, {"a": 500, "b": 0}, mission_words=16),
        simulation("gap_3000", 2, "mission", 27_000, {"a": 0, "b": 3000}, mission_words=16),
        simulation("gap_15000", 2, "mission", 39_000, {"a": 0, "b": 15000}, mission_words=16),
        simulation("calibration", 1, "calibrated", 6_000, overrides={"a": calibration_overrides(card)}),
        *lock_run,
        simulation("never_locks", 1, "train_error", 40_000,
                   overrides={"a": {str(NEVER_LOCKS_LANE): dict(lock_mhz=0.0)}}),
        simulation("edge_recount", 1, "trained", EDGE_WORDS, card_file=str(EDGE_CARD)),
        simulation("stage0", 1, "trained", 24_000, card_file=str(STAGE0_CARD), stop_on_error=False,
                   overrides={"a": {str(NO_WINDOW_LANE): dict(noise_mv=NO_WINDOW_NOISE_MV)}}),
        simulation("stage0_eye", 1, "trained", 24_000, card_file=str(STAGE0_NARROW_CARD),
                   overrides={"a": stepped_overrides()}),
    ] + eye_simulations(eye_step_ui)
    # A looped-back die is run only on request, to look at one die's mission path alone.
    if select and "loopback" in select:
        runs.append(simulation("loopback", 1, "mission", 24_000, mission_words=MISSION_WORDS))
    for run in runs:
        run["card"] = run.pop("card_file", None) or str(Path(card_path).resolve())
    if select:
        runs = [run for run in runs if wanted(run["name"])]
    return runs


# building and running

def sources(rtl=RTL):
    # compile packages ahead of the modules that import them
    files = sorted(Path(rtl).glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name))
    if not any(path.name == "swaplane_logic.sv" for path in files):
        raise BenchError(f"no swaplane_logic.sv in {rtl}")
    return [str(path) for path in files] + [str(BENCH / "model_lane.sv"), str(BENCH / "tb_swaplane.sv")]


SIMULATORS = ("verilator", "icarus")
VERILATOR_CONTROL = BENCH / "public.vlt"
VERILATOR_JOBS = 2


def build_verilator(build_dir, dies, rtl):
    """Verilate with only the bench's own signals public, which the cocotb runner's build does not allow."""
    import cocotb_tools.config

    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on the PATH")
    build_dir.mkdir(parents=True, exist_ok=True)
    libraries = cocotb_tools.config.libs_dir
    main = cocotb_tools.config.share_dir / "lib" / "verilator" / "verilator.cpp"
    verilate = ["verilator", "-cc", "--exe", "-Mdir", str(build_dir), "--top-module", "tb_swaplane", "--vpi",
                "--prefix", "Vtop", "-o", "tb_swaplane", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator",
                "--timescale", "1ps/1fs", f"-GDIES={dies}", str(main), str(VERILATOR_CONTROL), *sources(rtl)]
    make = ["make", "-j", str(VERILATOR_JOBS), "-C", str(build_dir), "-f", "Vtop.mk"]
    with open(build_dir / "build.log", "w") as handle:
        for command in (verilate, make):
            completed = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
            if completed.returncode:
                raise BenchError(f"Verilator could not build the testbench (exit {completed.returncode}); "
                                 f"see {build_dir / 'build.log'}")
    if not (build_dir / "tb_swaplane").exists():
        raise BenchError(f"Verilator left no tb_swaplane in {build_dir}")


def build(folder, dies, rtl=RTL, simulator="icarus"):
    from cocotb_tools.runner import get_runner

    build_dir = folder / f"build_{simulator}_dies{dies}"
    log(f"compiling the testbench with {dies} die(s) for {simulator} in {build_dir}")
    if simulator == "verilator":
        build_verilator(build_dir, dies, rtl)
        return build_dir
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(rtl), hdl_toplevel="tb_swaplane", build_dir=build_dir,
                     parameters={"DIES": dies}, timescale=("1ps", "1fs"), always=True,
                     log_file=build_dir / "build.log")
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as error:
        raise BenchError(f"Icarus could not compile the logic ({error}); see {build_dir / 'build.log'}") from None
    return build_dir


def run_simulation(spec, folder, build_dirs, simulator="icarus"):
    from cocotb_tools.runner import get_runner

    run_dir = folder / spec["name"]
    run_dir.mkdir(parents=True, exist_ok=True)
    result_path = run_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    environment = {
        "SWAPLANE_CASE": json.dumps(spec),
        "SWAPLANE_RESULT": str(result_path),
    }
    started = time.time()
    runner = get_runner(simulator)
    try:
        with spice.slot():
            runner.test(test_module="swaplane_cocotb", hdl_toplevel="tb_swaplane", hdl_toplevel_lang="verilog",
                        build_dir=build_dirs[spec["dies"]],
                        test_dir=run_dir, extra_env=environment, results_xml=str(run_dir / "results.xml"),
                        log_file=run_dir / "sim.log", seed=1, timescale=("1ps", "1fs"))
    except Exception as error:
        return dict(name=spec["name"], error=f"simulation failed: {error!r}", seconds=time.time() - started)
    seconds = time.time() - started
    if not result_path.exists():
        return dict(name=spec["name"], error=f"simulation wrote no result, see {run_dir / 'sim.log'}", seconds=seconds)
    result = json.loads(result_path.read_text())
    result["seconds"] = seconds
    return result


# checks

def check(checks, label, ok, detail):
    checks.append(dict(check=label, ok=bool(ok), detail=detail))


def mission_ps(result):
    times = [die["times_ps"].get("mission") for die in result["dies"].values()]
    return None if None in times else max(times)


def training_words(result):
    """Word clocks from the later die's release until every die is in mission."""
    end = mission_ps(result)
    if end is None:
        return None
    return (end - result["later_release_ps"]) / WORD_PS


STEP_ORDER = ("calibration", "band scan", "edge search", "recount", "sweep", "link")


def step_line(die):
    """One die's word clocks per training step, in training order."""
    words = die.get("step_words")
    if not words:
        return "no step times recorded"
    return ", ".join(f"{step} {words.get(step, 0):,}" for step in STEP_ORDER)


def worst_centre(lanes):
    errors = [lane["centre_error_ui"] for lane in lanes]
    if any(error is None for error in errors):
        return None
    return max(errors)


def check_training(result, label):
    checks = []
    words = training_words(result)
    check(checks, f"{label}: every die in mission within {TRAINING_LIMIT_WORDS} word clocks of the later release",
          words is not None and words <= TRAINING_LIMIT_WORDS,
          f"{words:.0f} word clocks" if words is not None else "mission never asserted on every die")
    for name, die in result["dies"].items():
        worst = worst_centre(die["lanes"])
        unlocked = [lane["lane"] for lane in die["lanes"] if not lane["locked"]]
        check(checks, f"{label}: die {name} lanes within {CENTRE_LIMIT_UI} UI of their window centres",
              worst is not None and worst <= CENTRE_LIMIT_UI,
              f"worst {worst:.3f} UI" if worst is not None else f"lanes not locked: {unlocked}")
        check(checks, f"{label}: die {name} shows no training error", die["train_error"] == 0,
              f"train_error = {die['train_error']}")
    return checks


def check_mission_words(result, label):
    checks = []
    for key in ("mission_check", "mission_check_b"):
        if key not in result and key == "mission_check_b" and len(result["dies"]) == 1:
            continue
        outcome = result.get(key)
        direction = "die b to die a" if key == "mission_check" else "die a to die b"
        if outcome is None:
            check(checks, f"{label}: mission words {direction}", False, "no mission, so no words were checked")
            continue
        check(checks, f"{label}: mission words {direction} on every lane in the same word clock",
              outcome["lanes_right"] == LANES,
              f"{outcome['lanes_right']} of {LANES} lanes right over {outcome['words']} words, latency "
              f"{outcome['latency']}, wrong lanes {outcome.get('wrong_lanes', 'all')}, bit delay and inversion "
              f"of each lane {outcome.get('bit_offsets')}")
    return checks


def check_eye(results, window):
    checks = []
    label = f"eye centre stepped over 1 UI at W = {window} UI"
    for result in results:
        lanes = result["dies"]["a"]["lanes"]
        for lane_index, (lane_window, centre) in enumerate(result["eye"], start=1):
            if lane_window != window:
                continue
            check_centre(checks, f"{label}: centre {centre:+.2f} UI (run {result['case']}, lane {lane_index})",
                         lanes[lane_index], CENTRE_LIMIT_UI, " from the window centre")
    return checks


def check_centre(checks, title, lane, bound, figure=""):
    """One lane's distance from its window centre within bound, where an unlocked lane or a missing bound fails."""
    error = lane["centre_error_ui"]
    if error is None or bound is None:
        check(checks, title, False, "lane not locked")
    else:
        check(checks, title, error <= bound, f"{error:.3f} UI{figure}")


def check_trained(checks, label, die):
    check(checks, f"{label}: die trained", die["trained"] == 1, f"trained = {die['trained']}")


def read_flag(die, label, lane):
    """One lane's bit of a per-lane status register, or None when it was not read."""
    value = die.get("registers", {}).get(label)
    return None if value is None else bool((value >> lane) & 1)


def check_r9(result):
    checks = []
    die = result["dies"]["a"]
    for lane_index, (first, second, what) in R9_LANES.items():
        lane = die["lanes"][lane_index]
        flagged = False
        for sampler, offset in ((0, first), (1, second)):
            expected_code, expected_flag = lane["reference_trims"][sampler] if "reference_trims" in lane else (None, None)
            code = lane["trims"][sampler]
            check(checks, f"R9 {what}: lane {lane_index} sampler {sampler} ({offset:+.1f} mV) ends at code "
                  f"{expected_code}", code is not None and code == expected_code, f"code {code}")
            flagged = flagged or expected_flag

        # the logic keeps one range flag per lane
        flag = read_flag(die, "range_limit", lane_index)
        check(checks, f"R9 {what}: lane {lane_index} range flag {'set' if flagged else 'clear'}",
              flag is not None and flag == flagged, "no range flag register read" if flag is None else f"flag {int(flag)}")
    return checks


def check_beyond(result):
    checks = []
    die = result["dies"]["a"]
    lane = die["lanes"][BEYOND_LANE]
    for sampler, offset in enumerate(BEYOND_OFFSETS):
        rail = 0x1F if offset < 0 else 0x0F
        code = lane["trims"][sampler]
        check(checks, f"calibration beyond range: lane {BEYOND_LANE} sampler {sampler} ({offset:+.0f} mV) keeps the "
              f"rail code {rail}", code == rail, f"code {code}")
    flag = read_flag(die, "range_limit", BEYOND_LANE)
    check(checks, f"calibration beyond range: lane {BEYOND_LANE} flagged at range limit",
          flag is True, "no range flag register read" if flag is None else f"flag {int(flag)}")

    # every other sampler must trim to within 1.5 LSB
    special = set(R9_LANES) | {BEYOND_LANE}
    worst = 0.0
    for lane in die["lanes"]:
        if lane["lane"] in special:
            continue
        residuals = lane.get("residual_mv")
        worst = max(worst, max(abs(value) for value in residuals)) if residuals else float("inf")
    check(checks, "calibration: every ordinary sampler trimmed within 1.5 LSB (7.05 mV)", worst <= 1.5 * 4.7,
          f"worst residual {worst:.1f} mV")
    return checks


def check_lock_offset(result):
    checks = []
    die = result["dies"]["a"]
    label = "lock centre 8 to 16 codes from mid-code, one edge outside"
    for lane_key, expected in result["expected"].items():
        lane = die["lanes"][int(lane_key)]
        check(checks, f"{label}: lane {lane_key} picks band {expected['band']} (400 MHz at code "
              f"{expected['centre_code']})", lane["band"] == expected["band"], f"band {lane['band']}")
        check_centre(checks, f"{label}: lane {lane_key} within {CENTRE_LIMIT_UI} UI of its window centre", lane,
                     CENTRE_LIMIT_UI)
    check_trained(checks, label, die)
    return checks


def check_never_locks(result):
    checks = []
    die = result["dies"]["a"]
    label = f"ring of lane {NEVER_LOCKS_LANE} never locks"
    error_ps = die["times_ps"].get("train_error")
    check(checks, f"{label}: training ends in a time-out with train_error", error_ps is not None,
          f"train_error at word {(error_ps - die['released_ps']) / WORD_PS:.0f}" if error_ps is not None
          else f"no train_error within {result['words_run']} word clocks")
    flag = read_flag(die, "lane_failed", NEVER_LOCKS_LANE)
    check(checks, f"{label}: status names lane {NEVER_LOCKS_LANE}", flag is True,
          "no lane status register read" if flag is None else f"flag {int(flag)}")
    return checks


def check_edge_recount(result):
    checks = []
    die = result["dies"]["a"]
    label = "lock edges recounted on the ss card's figures (W1)"
    edges = die.get("registers", {}).get("edges")
    found = None if edges is None else (edges & 0x7F, (edges >> 8) & 0x7F)
    check(checks, f"{label}: lane 0's lock edges at codes {EDGE_CODES[0]} and {EDGE_CODES[1]}",
          found == EDGE_CODES, "no LANE_EDGES read" if found is None else f"codes {found[0]} and {found[1]}")
    status = die.get("registers", {}).get("status")
    check(checks, f"{label}: every edge settled within the recount rounds",
          status is not None and not (status >> RECOUNT_LATE_BIT) & 1,
          "no STATUS read" if status is None else f"STATUS {status:#06x}")
    check(checks, f"{label}: edge search over within {EDGE_WORDS} word clocks and no training error",
          status is not None and (status & 0xF) not in SEARCH_STATES and die.get("train_error") == 0,
          "no STATUS read" if status is None else f"state {status & 0xF}, train_error {die.get('train_error')}")
    return checks


def spread_bound(lane):
    """Half the lane's sampler spread at its code plus half the phase step to a neighbouring code."""
    return 0.5 * (max(lane["phases_ui"]) - min(lane["phases_ui"])) + 0.5 * lane["step_ui"]


def check_spread(result, label):
    checks = []
    die = result["dies"]["a"]
    for lane in die["lanes"]:
        if lane["lane"] not in STEPPED_LANES:
            continue
        title = (f"{label}: lane {lane['lane']} (skew {lane['skew_ui']:+.3f} UI) within half its spread and "
                 f"half a code step of its window centre")
        if lane["centre_error_ui"] is None or lane.get("step_ui") is None:
            check_centre(checks, title, lane, None)
            continue
        # the bound is a sum of model phases, so allow for its rounding
        bound = spread_bound(lane)
        check_centre(checks, title, lane, bound + 1e-9,
                     f" against {bound:.3f} UI at code {lane['detune']}, rot {lane['rot']}")
    check_trained(checks, label, die)
    return checks


def check_no_window(result):
    checks = []
    die = result["dies"]["a"]
    label = f"lane {NO_WINDOW_LANE} with no passing code"
    flag = read_flag(die, "no_window", NO_WINDOW_LANE)
    check(checks, f"{label}: its NO_WINDOW bit is set", flag is True,
          "no NO_WINDOW register read" if flag is None else f"bit {int(flag)}")
    failed = read_flag(die, "lane_failed", NO_WINDOW_LANE)
    check(checks, f"{label}: its LANE_FAIL bit is set", failed is True,
          "no LANE_FAIL register read" if failed is None else f"bit {int(failed)}")
    others = [lane for lane in range(LANES) if lane != NO_WINDOW_LANE and read_flag(die, "no_window", lane)]
    check(checks, f"{label}: no other lane's NO_WINDOW bit is set", not others and flag is not None,
          f"other lanes flagged: {others}")
    return checks


def evaluate(results):
    """Cases and their checks from the simulation results, by case name."""
    by_name = {result["name"] if "error" in result else result["case"]: result for result in results}
    cases = {}

    def failed_run(name, label):
        return [dict(check=f"{label}: simulation {name} ran", ok=False, detail=by_name[name]["error"])]

    def case(label, names, function):
        present = [name for name in names if name in by_name]
        if not present:
            return
        broken = [name for name in present if "error" in by_name[name]]
        if broken:
            cases[label] = sum((failed_run(name, label) for name in broken), [])
            return
        checks = function([by_name[name] for name in present])
        if not checks:
            checks = [dict(check=f"{label}: at least one check ran", ok=False, detail="no lane of this case was simulated")]
        cases[label] = checks

    case("training from reset", ["reset"], lambda runs: check_training(runs[0], "reset"))
    case("rot changed at 16 instants across 4 UI (R7)", ["reset"],
         lambda runs: check_mission_words(runs[0], "R7"))
    for name, label in (("gap_plus_500", "die b released 500 word clocks after die a"),
                        ("gap_minus_500", "die a released 500 word clocks after die b"),
                        ("gap_3000", "die b released 3,000 word clocks after die a"),
                        ("gap_15000", "die b released 15,000 word clocks after die a")):
        case(label, [name], lambda runs, label=label: check_training(runs[0], label) + check_mission_words(runs[0], label))
    eye_names = sorted(name for name in by_name if name.startswith("eye_"))
    for window in EYE_WINDOWS:
        case(f"eye centre stepped at W = {window} UI", eye_names, lambda runs, window=window: check_eye(runs, window))
    case("calibration that cannot succeed", ["calibration"], lambda runs: check_beyond(runs[0]))
    case("calibration at the range limit (R9)", ["calibration"], lambda runs: check_r9(runs[0]))
    case("lock centre away from mid-code (L3, V2)", ["lock_offset"], lambda runs: check_lock_offset(runs[0]))
    case("ring that never locks", ["never_locks"], lambda runs: check_never_locks(runs[0]))
    case("lock edges recounted (W1)", ["edge_recount"], lambda runs: check_edge_recount(runs[0]))
    case("stage 0 injected alone, lanes within half their spread and half a code step (Q3)", ["stage0"],
         lambda runs: check_spread(runs[0], "stage 0 alone"))
    case("stage 0 injected alone at a deskew range of 0.57 UI and W = 0.7 UI, eye centre stepped over 1 UI (Q3, X2)",
         ["stage0_eye"], lambda runs: check_spread(runs[0], "stage 0 alone, 0.57 UI range"))
    case("lane with no passing code", ["stage0"], lambda runs: check_no_window(runs[0]))
    return cases


def tally(cases):
    """Failed checks outside the listed misses, failed checks of listed misses, and the case table's rows."""
    failures = 0
    listed = 0
    lines = []
    for label, checks in cases.items():
        missed = [entry for entry in checks if not entry["ok"]]
        if label in KNOWN_MISSES:
            listed += len(missed)
        else:
            failures += len(missed)
        state = "pass" if not missed else f"{len(missed)} of {len(checks)} checks failed"
        if missed and label in KNOWN_MISSES:
            state += f" (listed miss: {KNOWN_MISSES[label]})"
        log(f"case {label}: {state}")
        lines.append(f"| {label} | {len(checks) - len(missed)} of {len(checks)} | {state} |")
        for entry in missed:
            log(f"    failed: {entry['check']}: {entry['detail']}")
    return failures, listed, lines


# the train() call of the model bench

def train(card_path, folder, simulator="verilator", rtl=RTL):
    """Train both dies from reset against a lane card, and return die a's lanes and the figures."""
    # resolve the folder, because the simulator writes its result from inside its own run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spec = next(run for run in simulations(card_path, select=["reset"]) if run["name"] == "reset")
    build_dirs = {2: build(folder, 2, rtl, simulator)}
    log(f"training both dies from reset on {simulator}")
    result = run_simulation(spec, folder, build_dirs, simulator)
    if "error" in result:
        raise BenchError(result["error"])
    return summarize_training(result, folder)


def summarize_training(result, folder):
    """Die a's lanes and the training figures of a reset run."""
    die = result["dies"]["a"]
    lanes = [dict(lane=lane["lane"], band=lane["band"], detune=lane["detune"], rot=lane["rot"], trims=lane["trims"],
                  flags=dict(range_limit=read_flag(die, "range_limit", lane["lane"]),
                             lane_failed=read_flag(die, "lane_failed", lane["lane"])),
                  centre_error_ui=lane["centre_error_ui"]) for lane in die["lanes"]]
    flags = {label: value for label, value in die.get("registers", {}).items()}
    words = training_words(result)
    worst = worst_centre(die["lanes"] + result["dies"]["b"]["lanes"])

    # Deskew ends when both dies raise trained, before the marker alignment.
    trained = [entry["times_ps"].get("trained") for entry in result["dies"].values()]
    deskew = None if None in trained else (max(trained) - result["later_release_ps"]) / WORD_PS
    return dict(lanes=lanes, flags=flags, training_word_clocks=words, deskew_word_clocks=deskew,
                centre_error_ui=worst, train_error=die["train_error"], folder=str(folder),
                steps={name: step_line(entry) for name, entry in result["dies"].items()})


# command line

def print_training(card_path, folder, simulator, rtl):
    try:
        outcome = train(card_path, folder, simulator, rtl)
    except (BenchError, lane_model.CardError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print("| lane | band | detune | rot | trims | distance from window centre (UI) |")
    print("|---|---|---|---|---|---|")
    for lane in outcome["lanes"]:
        error = lane["centre_error_ui"]
        print(f"| {lane['lane']} | {lane['band']} | {lane['detune']} | {lane['rot']} | {lane['trims']} | "
              f"{'unlocked' if error is None else f'{error:.3f}'} |")
    words, worst = outcome["training_word_clocks"], outcome["centre_error_ui"]
    for name, line in outcome["steps"].items():
        print(f"word clocks per step, die {name}: {line}")
    print(f"training_word_clocks = {'none' if words is None else f'{words:.0f}'}")
    print(f"centre_error_ui = {'none' if worst is None else f'{worst:.4f}'}")
    return 0 if words is not None and worst is not None else 1


def reset_test():
    """unknown_outputs from the Icarus reset test."""
    command = [sys.executable, "-m", "benches.logic_reset"]
    if not (ROOT / "benches" / "logic_reset.py").exists():
        log("no reset test (benches/logic_reset.py) to run")
        return None
    log("running the Icarus reset test")
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # the figure is printed once, by main; the reset test's own lines go to the log
    sys.stderr.write(completed.stdout + completed.stderr)
    for line in completed.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "unknown_outputs":
            return int(value)
    log(f"the reset test printed no unknown_outputs (exit {completed.returncode})")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic's cocotb cases against the lane model.")

    parser.add_argument("--card", default=str(HAND_CARD), help="lane card (JSON)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/logic",
                        help="run folder (default: the sign-off run's folder, else build/logic)")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once")
    parser.add_argument("--eye-step", type=float, default=0.05, help="eye centre step in UI")
    parser.add_argument("--only", nargs="*", help="run only these simulations (names or prefixes)")
    parser.add_argument("--no-reset-test", action="store_true", help="leave out the Icarus reset test")
    parser.add_argument("--record", help="write the case table to this file")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's SystemVerilog")
    parser.add_argument("--train", action="store_true", help="only train both dies from reset and print the codes")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when any check fails")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator",
                        help="simulator of the cocotb cases (the reset test always runs on Icarus)")
    arguments = parser.parse_args(argv)
    started = time.time()
    if arguments.train:
        return print_training(arguments.card, arguments.folder, arguments.simulator, arguments.rtl)

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runs = simulations(arguments.card, arguments.eye_step, arguments.only)
        build_dirs = {dies: build(folder, dies, arguments.rtl, arguments.simulator)
                      for dies in sorted({run["dies"] for run in runs})}
    except (BenchError, lane_model.CardError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        print("failures = 1")
        print("cases = 0")
        return 1

    log(f"{len(runs)} simulations, {arguments.jobs} at a time, card {arguments.card}")
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_simulation, run, folder, build_dirs, arguments.simulator): run["name"]
                   for run in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            result = future.result()
            state = result.get("error") or f"{result['words_run']} word clocks"
            log(f"simulation {name} done in {result['seconds']:.0f} s: {state}")
            results.append(result)
    for run in runs:
        for result in results:
            if result.get("case") == run["name"] or result.get("name") == run["name"]:
                result.update({key: run[key] for key in ("eye", "expected") if key in run})

    cases = evaluate(results)
    failures, listed, lines = tally(cases)
    (folder / "cases.json").write_text(json.dumps(cases, indent=1))

    reset = reset_test() if not arguments.no_reset_test else None
    if arguments.record:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        header = (f"# Logic bench results\n\nWritten by `python3 -m benches.logic {' '.join(argv or sys.argv[1:])}` "
                  f"at commit {commit.stdout.strip() or 'unknown'}, on the lane card {Path(arguments.card).name}, "
                  f"eye centre step {arguments.eye_step} UI. Every figure comes from the bit model, not from "
                  f"transistors.\n\n")
        table = "| case | checks passed | result |\n|---|---|---|\n" + "\n".join(lines) + "\n"
        every = "\n| check | result | figure |\n|---|---|---|\n" + "\n".join(
            f"| {entry['check']} | {'pass' if entry['ok'] else 'fail'} | {entry['detail']} |"
            for checks in cases.values() for entry in checks) + "\n"
        Path(arguments.record).write_text(header + table + every)
        log(f"case table written to {arguments.record}")

    reset_run = next((result for result in results if result.get("case") == "reset"), None)
    words = training_words(reset_run) if reset_run else None
    if reset_run:
        for name, die in reset_run["dies"].items():
            print(f"word clocks per step in the reset case, die {name}: {step_line(die)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cases = {len(cases)}")
    if words is not None:
        print(f"training_word_clocks = {words:.0f}")
    if reset is not None:
        print(f"unknown_outputs = {reset}")
    broken = any("error" in result for result in results)
    missing_reset = reset is None and not arguments.no_reset_test
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.record_time("logic", "rtl", usage.ru_utime + usage.ru_stime, time.time() - started)
    if arguments.strict and failures:
        print(f"logic bench: {failures} checks failed")
        return 1
    return 1 if broken or missing_reset else 0


if __name__ == "__main__":
    sys.exit(main())
