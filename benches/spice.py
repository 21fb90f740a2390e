# ngspice runs
import argparse
import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "swaplane.limits.toml"
CONFIG = ROOT / "signoff" / "swaplane.toml"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_models():
    """The kit's ngspice model folder under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise SimulationError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def __getattr__(name):
    # Resolve the kit paths when they are used, so that importing the module needs no kit
    if name == "MODELS":
        return kit_models()
    if name == "OSDI":
        return kit_models().parent / "osdi"
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def slot_count():
    """Simulations allowed at once across every bench of one run, from $SWAPLANE_SLOTS (unset: no limit)."""
    text = os.environ.get("SWAPLANE_SLOTS", "").strip()
    if not text:
        return 0
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"SWAPLANE_SLOTS must be a whole number of simulations, not {text!r}") from None
    if count < 1:
        raise SimulationError(f"SWAPLANE_SLOTS must be at least 1, not {count}")
    return count


# The lane bench runs the model bench's chain and then the lane, and a ring point is the shortest chain
SLOT_RANKS = {"lane": 0, "model": 1, "ring": 2}


def rank_as(bench):
    """Queue this process's simulations, and those of its threads, at the bench's rank."""
    os.environ["SWAPLANE_SLOT_RANK"] = str(SLOT_RANKS[bench])


def slot_rank():
    """Rank of this process's simulations in the queue for slots, from $SWAPLANE_SLOT_RANK (unset: 0, the
    first). A simulation waits while one of a lower rank waits."""
    text = os.environ.get("SWAPLANE_SLOT_RANK", "").strip()
    if not text:
        return 0
    try:
        rank = int(text)
    except ValueError:
        raise SimulationError(f"SWAPLANE_SLOT_RANK must be a whole number, not {text!r}") from None
    if rank < 0:
        raise SimulationError(f"SWAPLANE_SLOT_RANK must be 0 or more, not {rank}")
    return rank


def waiting_before(folder, rank):
    """Whether a simulation of a lower rank is waiting for a slot. A waiter holds a lock on its own file, so
    the file of a process that has died is passed over."""
    for path in folder.glob("wait-*"):
        try:
            other = int(path.name.split("-")[1])
        except (IndexError, ValueError):
            continue
        if other >= rank:
            continue
        try:
            with open(path) as handle:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        except FileNotFoundError:
            continue
    return False


@contextlib.contextmanager
def slot(poll=0.2, rank=None):
    """Hold one of $SWAPLANE_SLOTS lock files in $SWAPLANE_SLOT_DIR while a simulation runs.

    signoff runs several benches at once and each runs several simulations, so the benches share one
    set of lock files to keep the machine's simulations to the count that CI sets. A free slot goes to
    the waiting simulation of the lowest rank, so that the benches with the longest chains of runs finish
    first.
    """
    count = slot_count()
    if not count:
        yield None
        return
    rank = slot_rank() if rank is None else rank
    folder = Path(os.environ.get("SWAPLANE_SLOT_DIR") or ROOT / "build" / "slots")
    folder.mkdir(parents=True, exist_ok=True)

    # queue under a file of this rank, locked while waiting
    queue = folder / f"wait-{rank}-{os.getpid()}-{threading.get_ident()}"
    waiting = open(queue, "w")
    fcntl.flock(waiting, fcntl.LOCK_EX)
    handle = None
    try:
        while handle is None:
            if not waiting_before(folder, rank):
                for number in range(count):
                    candidate = open(folder / f"slot{number}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    handle = candidate
                    break
            if handle is None:
                time.sleep(poll)
    finally:
        queue.unlink(missing_ok=True)
        fcntl.flock(waiting, fcntl.LOCK_UN)
        waiting.close()
    try:
        yield number
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def record_time(bench, corner, cpu, wall):
    """Append a bench's CPU and wall time to the file named by $SWAPLANE_TIMES, when it is set."""
    path = os.environ.get("SWAPLANE_TIMES")
    if path:
        with open(path, "a") as handle:
            handle.write(f"{bench} {corner} cpu {cpu:.0f} s wall {wall:.0f} s\n")


# Crossed corners for runs by hand only. The signed-off corners stay those of the limits file.
# ss_cold_shunt hangs 1 Tohm on every node, because at ss and -40 C the operating point of the
# dynamic latches in ser8to4 and des4to8 does not converge without it.
CROSSED = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ss_cold_shunt": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs", rshunt="1e12"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_res_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="wcs"),
    "ff_res_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="bcs"),
    "sf": dict(process="sf", vdd=1.2, temp=27),
    "fs": dict(process="fs", vdd=1.2, temp=27),
    "sf_cold": dict(process="sf", vdd=1.2, temp=-40),
    "sf_hot": dict(process="sf", vdd=1.2, temp=125),
    "fs_cold": dict(process="fs", vdd=1.2, temp=-40),
    "fs_hot": dict(process="fs", vdd=1.2, temp=125),
}


def corners():
    with LIMITS.open("rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    table = corners()
    if name in table:
        return table[name]
    if name in CROSSED:
        return {"name": name, **CROSSED[name]}
    raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(table)}, "
                          f"and by hand {', '.join(CROSSED)}")


def diode(process):
    """The kit has diode corners for tt, ss and ff only, so a crossed MOS corner takes dio_tt."""
    return process if process in ("tt", "ss", "ff") else "tt"


def header(name, temp=None):
    """Models, temperature and vdd of one corner, as signoff writes them; its own header wins under signoff."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == name:
        text = Path(given).read_text()
    else:
        entry = corner(name)
        process = entry["process"]
        models = kit_models()
        text = "\n".join([
            f"* {name}",
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
            f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
            f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
            f".lib {models}/cornerDIO.lib dio_{diode(process)}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            *([f".option rshunt={entry['rshunt']}"] if "rshunt" in entry else []),
            f".temp {entry['temp']}",
            f".param vdd={entry['vdd']}",
        ]) + "\n"
    if temp is not None:
        text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    return text


def cell_names():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def netlist(cells=None):
    """The listed blocks, or those named; signoff's own netlist wins when it runs the bench."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = []
    for name in cells or cell_names():
        path = ROOT / "circuits" / f"{name}.sp"
        if not path.exists():
            raise SimulationError(f"block {name} has no schematic at {path.relative_to(ROOT)}")
        parts.append(path.read_text())
    return "\n".join(parts)


def environment(folder):
    env = dict(os.environ)
    env["OPENBLAS_NUM_THREADS"] = "1"
    if not env.get("SPICE_USERINIT_DIR"):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted((kit_models().parent / "osdi").glob("*.osdi"))]
        lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def run(deck, folder, name="run", may_fail=()):
    """Run one deck in its own folder and return what ngspice printed; any error voids the run."""
    return run_timed(deck, folder, name, may_fail)[0]


def run_timed(deck, folder, name="run", may_fail=()):
    """As run, and also the CPU seconds of the ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with slot():
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text = process.stdout.read()
        process.stdout.close()
        # reap the process here to read its own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(text)
    if process.returncode != 0 or (found := ERROR.search(text)):
        line = found.group(0) if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed in {path}: {line}; see {folder / (name + '.log')}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    failed = [measure for measure in failed if measure.lower() not in {m.lower() for m in may_fail}]
    if failed:
        raise SimulationError(f"measure {', '.join(failed)} failed in {path}")
    return text, cpu_s


def values(text):
    """The figures a run printed as name = number."""
    found = {}
    for key, number in VALUE.findall(text):
        try:
            found[key] = float(number)
        except ValueError:
            raise SimulationError(f"the run printed a garbled figure: {key} = {number}") from None
    return found


def figures(text, names, error=SimulationError, source="the run"):
    """The named figures of one run, refused with error when any is garbled, missing or not finite."""
    try:
        found = values(text)
    except SimulationError as garbled:
        raise error(f"{source}: {garbled}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise error(f"{source} printed {', '.join(bad)} as nan or inf")
    return {name: found[name] for name in names}


def compose(deck_text, corner_name, temp=None, params=None, netlist_file="cells.spice"):
    """A deck of benches/ with this corner's header and the blocks put in front, and parameters after."""
    lines = deck_text.splitlines()
    title, body = lines[0], lines[1:]
    kept = [line for line in body if not re.match(r"(?i)^\s*\.(lib\b|include\s+\S*circuits/)", line)]
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join([title, header(corner_name, temp), f".include {netlist_file}", *kept, *extra]) + "\n"


def run_deck(deck_path, corner_name, folder, temp=None, params=None, may_fail=(), cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist(cells))
    deck = compose(Path(deck_path).read_text(), corner_name, temp, params)
    return run(deck, folder, Path(deck_path).stem, may_fail)


def parse_params(parser, items):
    """NAME=VALUE pairs of --param options."""
    params = {}
    for item in items:
        if "=" not in item:
            parser.error(f"--param {item}: expected NAME=VALUE")
        key, value = item.split("=", 1)
        params[key] = value
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck of benches/ at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--folder", help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--cells", help="comma-separated blocks to include (default: every listed block)")
    args = parser.parse_args(argv)
    params = parse_params(parser, args.param)
    stem = Path(args.deck).stem
    folder = Path(args.folder or ROOT / "build" / "runs" / stem / args.corner)
    print(f"running {args.deck} at {args.corner} in {folder}", flush=True)
    try:
        cells = args.cells.split(",") if args.cells else None
        text = run_deck(args.deck, args.corner, folder, args.temp, params, cells=cells)
    except SimulationError as error:
        print(f"{stem}: {error}", file=sys.stderr)
        return 1
    for key, number in values(text).items():
        print(f"{key} = {number:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
