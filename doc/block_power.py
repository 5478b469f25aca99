#!/usr/bin/env python3
import argparse
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure as waves  # noqa: E402
import spice_run  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# block instance -> supply group
GROUPS = {"xbias": "ring", "xdac": "ring", "xring": "ring", "xdiv": "div", "xtdc": "tdc", "xout": "out"}


def split_core(path):
    """mdll_core with each block group on its own supply pin."""
    text = (ROOT / "spice" / "mdll_core.spice").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            line = line.replace(" vdd vss", " " + " ".join(f"vdd_{group}" for group in sorted(set(GROUPS.values())))
                                + " vss")
            line = line.replace("mdll_core", "mdll_core_split", 1)
        elif words and words[0].lower() in GROUPS:
            group = GROUPS[words[0].lower()]
            line = " ".join(f"vdd_{group}" if word == "vdd" else word for word in words)
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def run_folder_figures(log_path, rate):
    text = Path(log_path).read_text()
    found = re.search(rf"{rate} MHz core run at band (\d+), DAC (\d+):.*?analog power ([\d.]+) mW", text)
    if not found:
        raise spice_run.BenchError(f"{log_path}: no core run line at {rate} MHz")
    return int(found.group(1)), int(found.group(2)), float(found.group(3))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="model bench run folder (spec/model/tt)")
    parser.add_argument("--rate", type=int, default=625)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power")
    parser.add_argument("--reuse", action="store_true", help="read the last run's waves again")
    args = parser.parse_args()
    run = args.run.resolve()
    band, dac, total_mw = run_folder_figures(run / "command.log", args.rate)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(header=run / "header.spice", netlist=run / "cells.spice", cells=spice_run.CELLS, folder=folder,
               vdd=1.8, temp=25.0, corner="tt", seed="")

    # DECK WITH SPLIT SUPPLIES
    split = folder / "mdll_core_split.spice"
    split_core(split)
    groups = sorted(set(GROUPS.values()))
    deck = bench.core_deck(env, band, dac, args.rate)
    deck = deck.replace(str(ROOT / "spice" / "mdll_core.spice"), str(split))
    deck = re.sub(r"(?m)^(X1 .*) vdd vss mdll_core$",
                  lambda match: match.group(1) + " " + " ".join(f"vdd_{g}" for g in groups) + " vss mdll_core_split",
                  deck)
    deck = deck.replace("Vss vss 0 0", "Vss vss 0 0\n" + "\n".join(f"Vdd_{g} vdd_{g} 0 {env['vdd']}" for g in groups))
    saved = "v(ref) v(x1.start) v(x1.stop) v(x1.ring_out) v(clk_ref) i(vdd)"
    currents = " ".join(f"i(vdd_{g})" for g in groups)
    deck = deck.replace(saved, saved + " " + currents)
    if "mdll_core_split" not in deck or currents not in deck:
        raise spice_run.BenchError("the core deck did not take the split supplies")
    cpu = 0.0
    if not args.reuse:
        log, cpu = spice_run.run_timed(folder, f"core{args.rate}", deck)

    # POWER BY GROUP OVER THE JUDGED FRAMES
    names = ["ref", "start", "stop", "out", "clk_ref", "supply"] + [f"i_{g}" for g in groups]
    data = waves.read_wrdata(folder / "core.txt", names)
    frame = bench.DIVIDE / (args.rate * 1e6)
    ref = waves.crossings(*data["ref"], env["vdd"] / 2, "rise")
    judged = ref[(ref > bench.FIRST_EDGE + (bench.CORE_FRAMES - bench.JUDGED - 0.5) * frame)
                 & (ref < bench.FIRST_EDGE + (bench.CORE_FRAMES - 0.5) * frame)]
    if len(judged) != bench.JUDGED:
        raise spice_run.BenchError(f"{len(judged)} REF edges in the judged frames")
    rows = ["block,power_mw"]
    split_total = 0.0
    for group in groups:
        power = waves.supply_power(*data[f"i_{group}"], env["vdd"], judged[0], judged[-1]) * 1e3
        split_total += power
        rows.append(f"{group},{power:.4f}")
    rows.append(f"sum,{split_total:.4f}")
    rows.append(f"model_bench_core_{args.rate},{total_mw:.4f}")
    (folder / f"power_{args.rate}.csv").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    print(f"band {band}, DAC {dac}, window {judged[0] * 1e9:.2f} to {judged[-1] * 1e9:.2f} ns, ngspice CPU {cpu:.1f} s")


if __name__ == "__main__":
    main()
