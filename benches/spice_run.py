import os
import re
import subprocess
from pathlib import Path

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CAP = "sky130_fd_pr__cap_mim_m3_1"

# ngspice goes on after these in batch mode, so they are read from its log
FAILURES = re.compile(
    r"(?mi)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*mismatched xspice.*"
    r"|.*no such vector.*|.*interrupted due to error.*|.*unable to open.*|.*unknown subckt.*"
    r"|.*could not find a valid modelname.*|.*singular matrix.*|.*incomplete or empty netlist.*)$")


class BenchError(Exception):
    pass


def environment():
    """signoff's settings for this run, checked. A missing one is an error, never a default."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing) + "; run the bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist, CELLS):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return dict(header=header, netlist=netlist, cells=CELLS, folder=folder,
                vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                corner=os.environ["SIGNOFF_CORNER"], seed=os.environ.get("SIGNOFF_SEED", ""))


def run(folder, name, deck):
    """Run one deck in batch mode in folder and return its log; any failure raises BenchError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr

    # Batch runs print a progress line a time point; keep the rest
    log = "\n".join(line for line in log.split("\n") if not line.startswith(" Reference value"))
    (folder / f"{name}.log").write_text(log)
    found = FAILURES.findall(log)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {name}.sp ({done.returncode}): {found[:2]}; see {folder / name}.log")
    return log
