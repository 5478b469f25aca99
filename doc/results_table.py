#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/gemline"
    where = sys.argv[2] if len(sys.argv) > 2 else "in this working tree"
    table = run / "spec" / "table.md"
    report = run / "report.json"
    if not table.is_file() or not report.is_file():
        sys.exit(f"results table: {table} or {report} is missing; run 'signoff run signoff/gemline.toml' first")
    verdict = json.loads(report.read_text()).get("verdict", "")
    if not verdict:
        sys.exit(f"results table: {report} holds no verdict")

    text = README.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results table: {README} has no {BEGIN} ... {END} markers")
    block = "\n".join([
        BEGIN,
        f"Made by doc/results_table.py from `signoff run signoff/gemline.toml` {where} (verdict {verdict}).",
        "Every figure is from a schematic transistor run; the model rows stay empty until the model exists.",
        "",
        table.read_text().strip(),
        END])
    README.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))


if __name__ == "__main__":
    main()
