import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/vernier_tdc.spice"
CONFIG = ROOT / "signoff/vernier_tdc.toml"
PATCH = ROOT / "tests/faults/tdc_trim_cap_open.patch"
PLOT = ROOT / "doc/layout_plot.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def subckt_ports(path):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt vernier_tdc"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def klayout_python():
    if not KLAYOUT_PYTHON or not shutil.which(KLAYOUT_PYTHON):
        return None
    probe = subprocess.run([KLAYOUT_PYTHON, "-c", "import klayout.db, klayout.lay"], capture_output=True)
    return KLAYOUT_PYTHON if probe.returncode == 0 else None


# CONFIGURATION AND SCHEMATIC
def test_ports_follow_the_subckt_line():
    cell = tomllib.loads(CONFIG.read_text())["cell"][0]
    ports = subckt_ports(SCHEMATIC)
    assert cell["name"] == "vernier_tdc"
    assert cell["ports"].split() == ports
    assert ports[:3] == ["start", "stop", "clk_rt"] and ports[-2:] == ["vdd", "vss"]


def test_subckt_parser_reads_continuations(tmp_path):
    deck = tmp_path / "x.spice"
    deck.write_text(".subckt vernier_tdc a b\n+ c d\nX1 a b c d foo\n.ends\n")
    assert subckt_ports(deck) == ["a", "b", "c", "d"]


def test_schematic_has_no_estimated_wire_loads():
    elements = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith(("C", "c"))]
    assert elements == []


def test_layout_and_fault_are_configured():
    config = tomllib.loads(CONFIG.read_text())
    assert config["cell"][0]["layout"] == "build/layout/vernier_tdc.gds"
    fault = config["fault"][0]
    assert fault == {"patch": "tests/faults/tdc_trim_cap_open.patch", "build": "make layout", "fails": "lvs"}


# PLANTED FAULT
def test_fault_patch_says_it_is_deliberate():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_fault_patch_cuts_exactly_one_landing(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/vernier_tdc.tcl", tmp_path / "layout")
    run = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    before = (ROOT / "layout/vernier_tdc.tcl").read_text().splitlines()
    after = (tmp_path / "layout/vernier_tdc.tcl").read_text().splitlines()
    added = [line for line in after if line not in before]
    assert len(after) == len(before) + 1 and len(added) == 1
    assert "t3_2_b {M1 G}" in added[0]


def test_fault_patch_refuses_a_garbled_script(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout/vernier_tdc.tcl").write_text("# not the layout script\n")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path, capture_output=True)
    assert run.returncode != 0


# PLOT
def test_plot_of_a_small_layout(tmp_path):
    python = klayout_python()
    if python is None:
        pytest.fail("no Python with the klayout module (PYTHON_EXE)")
    gds = tmp_path / "square.gds"
    maker = ("import klayout.db as db; layout = db.Layout(); top = layout.create_cell('vernier_tdc'); "
             "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000)); "
             f"layout.write('{gds}')")
    subprocess.run([python, "-c", maker], check=True)
    png = tmp_path / "square.png"
    run = subprocess.run([python, str(PLOT), str(gds), str(png), "--width", "400"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    first = run.stdout.splitlines()[0]
    assert first.startswith(str(gds)) and "built from commit" in first
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < png.stat().st_size < 300 * 1024


def test_plot_fails_without_a_layout(tmp_path):
    python = klayout_python()
    if python is None:
        pytest.fail("no Python with the klayout module (PYTHON_EXE)")
    run = subprocess.run([python, str(PLOT), str(tmp_path / "missing.gds"), str(tmp_path / "x.png")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "not found" in run.stderr
    assert not (tmp_path / "x.png").exists()
