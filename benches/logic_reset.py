# Icarus reset test of the logic
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
OUTPUTS = ("reg_rdata", "rx_word", "rx_valid", "trained", "mission", "train_error", "tx_half", "band",
           "detune", "rot", "ien", "cal", "des_rstn", "trim")
LINE = re.compile(r"^unknown (\w+) (\d+) of (\d+)$")
TIMEOUT_S = 600


class ResetTestError(RuntimeError):
    pass


def log(message):
    print(f"logic_reset: {message}", flush=True)


def sources(rtl):
    """The package first, then every other module of the folder."""
    rtl = Path(rtl)
    files = sorted(rtl.glob("*.sv"))
    if not files:
        raise ResetTestError(f"no SystemVerilog in {rtl}")
    packages = [path for path in files if path.stem.endswith("_pkg")]
    return packages + [path for path in files if path not in packages]


def parse(text):
    """Unknown bits per output from the testbench's report; every output must be reported once."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith("unknown "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ResetTestError(f"unreadable report line: {line!r}")
        name, unknown, width = match.group(1), int(match.group(2)), int(match.group(3))
        if name in counts:
            raise ResetTestError(f"output {name} reported twice")
        if unknown > width or width == 0:
            raise ResetTestError(f"output {name}: {unknown} unknown of {width} bits")
        counts[name] = unknown
    missing = [name for name in OUTPUTS if name not in counts]
    if missing:
        raise ResetTestError(f"no report for {', '.join(missing)}")
    if "reset: done" not in text:
        raise ResetTestError("the testbench did not finish")
    return counts


def run(rtl=ROOT / "rtl", folder=ROOT / "build" / "logic_reset"):
    """Compile and run the testbench, and return the unknown bits per output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    # resolve the folder, because vvp runs from inside it
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_reset.vvp"

    log(f"compiling {rtl} with iverilog -g2012")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image),
                               *map(str, sources(rtl)), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr.strip()}")

    log("simulating")
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"vvp ran past {TIMEOUT_S} s") from None
    (folder / "logic_reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed with exit {simulated.returncode}:\n{simulated.stderr.strip()}")
    return parse(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test: release reset with every input driven and count "
                                                 "output bits left X or Z.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL (default rtl/)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "logic_reset", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        counts = run(arguments.rtl, arguments.folder)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        log(f"error: {error}")
        return 2
    for name, unknown in counts.items():
        if unknown:
            log(f"{name}: {unknown} unknown bits")
    total = sum(counts.values())
    print(f"unknown_outputs = {total}", flush=True)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
