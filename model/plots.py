# Lane plots
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 625e-12


def eye(npz, output, title):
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
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the eye that a lane run kept")
    parser.add_argument("npz")
    parser.add_argument("output")
    parser.add_argument("--title", default="swaplane eye at the sampler input")
    args = parser.parse_args(argv)
    if not Path(args.npz).exists():
        print(f"no lane waveform at {args.npz}", file=sys.stderr)
        return 1
    eye(args.npz, args.output, args.title)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
