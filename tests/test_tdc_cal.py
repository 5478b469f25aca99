import re
import shutil
import subprocess
from pathlib import Path

import pytest

import tdc

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tdc_cal_bench.sv"
SOURCES = [ROOT / "rtl" / "tdc_cal.sv", ROOT / "rtl" / "clock_gate.sv"]
REF_PS = {0: 12800.0, 1: 16000.0}
COUNT = 250                     # div_clk cycles over 256 reference cycles, the detuned ring 2.3 % slow
FRAMES = 1 << 17
RESOLUTION_PS = 0.01


def read_walk(path):
    """steps[code][cell] from a walk file of one line a cell."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert len(rows) == tdc.CELLS and all(len(row) == tdc.TRIM_CODES for row in rows), f"{path}: not 8 by 16"
    return [[float(rows[cell][code]) for cell in range(tdc.CELLS)] for code in range(tdc.TRIM_CODES)]


def hits_table(walk, rate):
    """Hits of each cell at each trim code over one pass. With injection off the REF edge walks
    over one ring period, 32 T_ref / COUNT, so a bin of w ps collects 2^12 w COUNT / T_ref hits.
    Each count is rounded, which keeps every comparison of tdc_cal on the side of the step's
    own, since a 0.01 ps step resolution is 0.64 hits or more at both rates."""
    scale = FRAMES * COUNT / (32 * REF_PS[rate])
    assert scale * RESOLUTION_PS > 0.5
    table = []
    for cell in range(tdc.CELLS):
        for code in range(tdc.TRIM_CODES):
            step = walk[code][cell]
            assert step == round(step, 2), f"step {step} is finer than the walk's resolution"
            # thresholds out of order (code 0 at tt) leave an empty bin, and no pass reads code 0
            hits = max(0, round(scale * step))
            assert hits < 0xFFF, f"cell {cell} code {code}: {hits} hits saturate the counter"
            table.append(hits)
    return table


def rtl_search(folder, walk, rate):
    """tdc_cal's final trims and fail flag, from Icarus on the walk's hits."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed, so tdc_cal can't be run")
    table = folder / "hits.hex"
    table.write_text("".join(f"{hits:03x}\n" for hits in hits_table(walk, rate)))
    vvp = folder / "tdc_cal.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tdc_cal_bench", "-o", str(vvp), str(BENCH),
                               *map(str, SOURCES)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(vvp), f"+hits={table}", f"+count={COUNT}", f"+rate={rate}"],
                         capture_output=True, text=True, timeout=600)
    found = re.search(r"RESULT trim=([0-9a-f]{8}) fail=([01])", ran.stdout)
    assert ran.returncode == 0 and found, ran.stdout + ran.stderr
    word = int(found.group(1), 16)
    return [(word >> (4 * cell)) & 0xF for cell in range(tdc.CELLS)], found.group(2) == "1"


def test_bench_replay_matches_tdc_cal_on_the_recorded_tt_walk(tmp_path, cases):
    walk = read_walk(cases / "tdc_walk_tt.txt")
    assert rtl_search(tmp_path, walk, 0) == tdc.chip_search(walk)


def test_bench_replay_matches_tdc_cal_at_the_target_and_beyond_reach(tmp_path, cases):
    recorded = read_walk(cases / "tdc_walk_tt.txt")
    rows = {
        0: [round(15.0 + 1.2 * (code - 11), 2) for code in range(16)],   # exactly 15 ps at code 11
        1: [round(15.0 + 1.6 * (code - 8), 2) for code in range(16)],    # exactly 15 ps at code 8
        2: [round(15.01 + 1.1 * (code - 12), 2) for code in range(16)],  # 15.01 ps at code 12, 13.91 at 11
        3: [round(16.0 + 0.5 * code, 2) for code in range(16)],          # every code above 15 ps
        4: [round(5.0 + 0.6 * code, 2) for code in range(16)],           # every code below 15 ps
        5: [round(25.01 + 1.5 * (code - 1), 2) for code in range(16)],   # 25.01 ps read on the last pass
    }
    walk = [[rows[cell][code] if cell in rows else recorded[code][cell] for cell in range(tdc.CELLS)]
            for code in range(tdc.TRIM_CODES)]
    codes, fail = tdc.chip_search(walk)
    assert codes[:6] == [11, 8, 11, 0, 15, 0] and fail
    assert rtl_search(tmp_path, walk, 1) == (codes, fail)
