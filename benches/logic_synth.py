# Yosys synthesis of the logic on the kit's standard cells
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
TOP = "swaplane_logic"
TIMEOUT_S = 1800


class SynthError(RuntimeError):
    pass


def log(message):
    print(f"logic_synth: {message}", flush=True)


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthError("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.exists():
        raise SynthError(f"no Liberty file at {path}")
    return path


def script(rtl, lib, modules=False):
    files = " ".join(str(path) for path in sorted(Path(rtl).resolve().glob("*.sv")))
    if not files:
        raise SynthError(f"no SystemVerilog in {rtl}")
    return "; ".join([
        f"read_slang {'--keep-hierarchy ' if modules else ''}{files}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP}" if modules else f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean -purge",
        f"stat -liberty {lib}",
    ])


def parse_stat(text):
    """Cell count, flip-flops and area of the top from yosys's last stat report."""
    start = text.rfind(f"=== {TOP} ===")
    if start < 0:
        raise SynthError(f"no stat report for {TOP}")
    report = text[start:]
    cells = re.search(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", report, re.MULTILINE)
    area = re.search(r"Chip area for (?:top )?module '\\?" + TOP + r"':\s*([0-9.]+)", report)
    if not cells or not area:
        raise SynthError("the stat report has no cell count or chip area")
    flops = sum(int(count) for count, name in re.findall(r"^\s*(\d+)\s+\S+\s+(sg13g2_(?:df|sdf)\w*)\s*$",
                                                          report, re.MULTILINE))
    if flops == 0:
        raise SynthError("the stat report lists no flip-flop cells")
    return {"cells": int(cells.group(1)), "flops": flops, "area_um2": float(area.group(1))}


STAT_HEADER = re.compile(r"^=== (.+?) ===$", re.MULTILINE)
CELL_LINE = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", re.MULTILINE)
FLOP_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+(sg13g2_(?:df|sdf)\w*)\s*$", re.MULTILINE)


def parse_modules(text):
    """Cells and flip-flops by module from a hierarchical stat report, summed over each module's instances.

    Keeping the hierarchy names every instance's module after the instance path (module$path), so the
    name before the dollar sign is the SystemVerilog module."""
    start = text.rfind("Printing statistics")
    if start < 0:
        raise SynthError("no stat report in the log")
    report = text[start:]
    end = report.find("=== design hierarchy ===")
    if end >= 0:
        report = report[:end]
    parts = STAT_HEADER.split(report)
    modules = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        cells = CELL_LINE.search(body)
        if not cells:
            raise SynthError(f"no cell count for module {name}")
        entry = modules.setdefault(name.split("$")[0], {"instances": 0, "cells": 0, "flops": 0})
        entry["instances"] += 1
        entry["cells"] += int(cells.group(1))
        entry["flops"] += sum(int(count) for count, _ in FLOP_LINE.findall(body))
    if TOP not in modules:
        raise SynthError(f"no stat report for {TOP}")
    return modules


def run(rtl=ROOT / "rtl", folder=ROOT / "build" / "logic_synth", modules=False):
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lib = liberty()
    log(f"synthesising {TOP} on {lib.name}{' with its hierarchy kept' if modules else ''}")
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    try:
        completed = subprocess.run(["yosys", "-p", script(rtl, lib, modules)], capture_output=True, text=True,
                                   timeout=TIMEOUT_S, env=environment, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SynthError(f"yosys ran past {TIMEOUT_S} s") from None
    (folder / "yosys.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        tail = "\n".join((completed.stdout + completed.stderr).strip().splitlines()[-15:])
        raise SynthError(f"yosys failed with exit {completed.returncode}:\n{tail}")
    return parse_modules(completed.stdout) if modules else parse_stat(completed.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the logic with yosys on the slow-corner standard cells "
                                                 "and print its cell count.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL (default rtl/)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "logic_synth", help="run folder")
    parser.add_argument("--modules", action="store_true",
                        help="keep the hierarchy and print cells and flip-flops by module (a breakdown, not the count)")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.rtl, arguments.folder, arguments.modules)
    except (SynthError, OSError) as error:
        log(f"error: {error}")
        return 2
    if arguments.modules:
        print("| module | instances | cells | flip-flops |")
        print("|---|---|---|---|")
        for name, entry in sorted(figures.items(), key=lambda item: -item[1]["cells"]):
            print(f"| {name} | {entry['instances']} | {entry['cells']} | {entry['flops']} |")
        total = sum(entry["cells"] for entry in figures.values())
        print(f"logic.cells_by_module_total = {total}")
        return 0
    print(f"logic.cells = {figures['cells']}")
    print(f"logic.flops = {figures['flops']}")
    print(f"logic.area_um2 = {figures['area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
