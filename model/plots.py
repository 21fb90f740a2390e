# Lane plots
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 625e-12
ROOT = Path(__file__).resolve().parents[1]


def drawn_on(picture=None, root=ROOT):
    """Short hash of the checkout, or "uncommitted" when a tracked file other than the picture differs from it."""
    def git(*words):
        return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True,
                              check=True).stdout

    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no").splitlines()
        top = Path(git("rev-parse", "--show-toplevel").strip())
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    skip = Path(picture).resolve() if picture else None
    for line in changed:
        path = (top / line[3:].split(" -> ")[-1]).resolve()
        if path != skip:
            return "uncommitted"
    return head


def footer(figure, made_by, picture=None):
    """Leave a strip under the axes that names the command and commit that drew the figure."""
    text = f"drawn by {made_by} on {drawn_on(picture)}"
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
    return text


def save(figure, made_by, target):
    """Write the figure with its footer to target and close it."""
    footer(figure, made_by, target)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def eye(npz, output, title, made_by="python3 -m model.plots"):
    """Eye of the sampler input over two UI, from the waveform that the lane bench kept."""
    data = np.load(npz)
    time, din, start = data["time"], data["din"] * 1e3, float(data["start"])
    lock = float(data["lock"]) if "lock" in data else time[0]
    first = int(np.ceil((lock - start) / UI))
    last = int(np.floor((time[-1] - start) / UI)) - 2
    phases = np.linspace(-0.5 * UI, 1.5 * UI, 161)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for bit in range(first, last):
        axes.plot(phases / UI, np.interp(start + bit * UI + phases, time, din), color="tab:blue", lw=0.4, alpha=0.5)
    if "vref" in data:
        axes.axhline(float(data["vref"]) * 1e3, color="tab:red", lw=0.8, label="vref")
        axes.legend(loc="upper right", fontsize=8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, made_by, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the eye that a lane run kept")
    parser.add_argument("npz")
    parser.add_argument("output")
    parser.add_argument("--title", default="swaplane eye at the sampler input")
    parser.add_argument("--made-by", default="python3 -m model.plots", help="command named in the footer")
    args = parser.parse_args(argv)
    if not Path(args.npz).exists():
        print(f"no lane waveform at {args.npz}", file=sys.stderr)
        return 1
    eye(args.npz, args.output, args.title, args.made_by)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
