#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402


def tuning_curves(folders, out):
    """Every band's frequency at DAC 0 and 63, from the ring bench's ring_table.csv of each run."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for folder in folders:
        table = np.genfromtxt(folder / "ring_table.csv", delimiter=",", names=True)
        axis.fill_between(table["band"], table["f_code0_mhz"], table["f_code63_mhz"], alpha=0.5,
                          label=f"{folder.name}, DAC 0 to 63")
    for target in (500, 625):
        axis.axhline(target, color="grey", linewidth=0.6)
    axis.set(xlabel="band code", ylabel="frequency (MHz)", title="Ring tuning, schematic (ring bench)")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(folder, out, window):
    """DAC code, lock flag and measured frame error of a loop run, against the TDC's -1..+1 window (ps)."""
    waves, trace = loop.read_run(folder)
    vdd = waves["ref"][1].max()
    start = measure.crossings(*waves["start"], vdd / 2, "rise")
    stop = measure.crossings(*waves["stop"], vdd / 2, "rise")
    # Only frames that hold their own stop edge, once the ring runs injected
    pairs = [(s, stop[np.argmin(abs(stop - s))]) for s in start if len(stop)]
    pairs = [(s, p) for s, p in pairs if abs(p - s) < 1e-9]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.step(trace[:, 0] * 1e6, trace[:, 2] + trace[:, 3] / 16, where="post", label="accumulator")
    top.step(trace[:, 0] * 1e6, trace[:, 4] * 10 + trace[:, 2].min() - 12, where="post", label="locked (10 codes)")
    top.set(ylabel="DAC code", title=f"Lock transient, schematic (loop bench, {folder.name} run at tt)")
    top.legend(loc="center right")
    bottom.plot([s * 1e6 for s, _ in pairs], [(p - s) * 1e12 for s, p in pairs], ".-", markersize=3)
    bottom.axhspan(window[0], window[1], color="grey", alpha=0.2, label="TDC codes -1 to +1")
    bottom.legend(loc="upper right")
    bottom.set(xlabel="time (us)", ylabel="frame error (ps)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet.")
    parser.add_argument("--ring", type=Path, nargs="*", help="run folders of the ring bench")
    parser.add_argument("--loop", type=Path, help="run folder of one loop run (holds loop.txt and logic_trace.txt)")
    parser.add_argument("--window", type=float, nargs=2, default=None, metavar=("LOW", "HIGH"),
                        help="the TDC's -1..+1 window at the run's corner (ps), as the loop bench printed it")
    args = parser.parse_args()
    if args.ring:
        tuning_curves(args.ring, ROOT / "doc" / "tuning_curves.png")
    if args.loop:
        if args.window is None:
            parser.error("--loop needs --window")
        lock_transient(args.loop, ROOT / "doc" / "lock_transient.png", args.window)


if __name__ == "__main__":
    main()
