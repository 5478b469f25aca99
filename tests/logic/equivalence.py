#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "equivalence.sv"
SUMMARY = re.compile(r"^equivalence seed (\d+): frames = (\d+), checks = (\d+), mismatches = (\d+), "
                     r"locked frames = (\d+), track frames = (\d+), band steps = (\d+), searches = (\d+), "
                     r"calibrations = (\d+)$", re.MULTILINE)


def old_rtl(commit, folder):
    """The RTL of commit with every module renamed old_NAME, written into folder."""
    listing = subprocess.run(["git", "ls-tree", "--name-only", commit, "rtl/"], cwd=REPO, check=True,
                             capture_output=True, text=True).stdout.split()
    texts = {path: subprocess.run(["git", "show", f"{commit}:{path}"], cwd=REPO, check=True, capture_output=True,
                                  text=True).stdout for path in listing if path.endswith(".sv")}
    modules = sorted({name for text in texts.values() for name in re.findall(r"^module (\w+)", text, re.MULTILINE)})
    pattern = re.compile(r"(?<![.\w])(" + "|".join(modules) + r")\b(?=\s*(?:#|\(|\w+\s*\())")
    paths = []
    for path, text in texts.items():
        renamed = re.sub(r"^module (\w+)", r"module old_\1", text, flags=re.MULTILINE)
        renamed = "\n".join(line if line.lstrip().startswith("module ") else pattern.sub(r"old_\1", line)
                            for line in renamed.splitlines()) + "\n"
        target = folder / ("old_" + Path(path).name)
        target.write_text(renamed)
        paths.append(target)
    return paths


def main():
    parser = argparse.ArgumentParser(description="Today's mdll_ctrl against the RTL of an earlier commit.")
    parser.add_argument("--commit", default="67b31f5")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--frames", type=int, default=100000)
    parser.add_argument("--cal-frames-log2", type=int, default=8)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="equivalence_") as name:
        folder = Path(name)
        sources = [*sorted((REPO / "rtl").glob("*.sv")), *old_rtl(args.commit, folder), BENCH]
        vvp = folder / "equivalence.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "equivalence", "-o", str(vvp),
                        f"-Pequivalence.SEED={args.seed}", f"-Pequivalence.FRAMES={args.frames}",
                        f"-Pequivalence.CAL_FRAMES_LOG2={args.cal_frames_log2}", *map(str, sources)],
                       check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    print(run.stdout, end="")
    found = SUMMARY.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        print(f"equivalence: no summary (vvp returned {run.returncode})\n{run.stderr}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0 if int(found[0][3]) == 0 and int(found[0][2]) > 0 else 1)


if __name__ == "__main__":
    main()
