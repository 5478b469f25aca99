import argparse
import importlib.util
import os
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

# benches/model.py shares its name with this package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

POINTS = ((1.71, -40.0), (1.71, 125.0), (1.8, 25.0), (1.89, -40.0), (1.89, 125.0))
CELLS = ("ring_osc", "dac6", "bias", "vernier_tdc", "div_sel", "outbuf", "code_reg")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
HEADER = """* tt, {vdd} V, {temp} C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1 method=trap
.temp {temp}
.param vdd={vdd}
"""


def point_env(folder, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(vdd=vdd, temp=temp, kit=KIT))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    return dict(header=header, netlist=netlist, cells=spice_run.CELLS, folder=folder, vdd=vdd, temp=temp,
                corner=f"tt_{vdd:.2f}V_{temp:.0f}C", seed="")


def figures(env, workers):
    measured = bench.measure(env, env["folder"], noise=True, workers=workers)
    return measured, {rate: bench.model_figures(measured, rate) for rate in bench.RATES}


def write(path, rows):
    lines = ["# Model over supply and temperature", "",
             "Made by `make model-sweep` (model/sweep.py): the model bench's block measurements and fit at the "
             "typical process, schematic, fixed seeds. Jitter figures are estimates from simulated sensitivities "
             "and device noise. Each point's CPU is that of the whole point, both rates together.", "",
             "| Supply (V) | Temperature (C) | Rate (MHz) | Band | Lock code | Bandwidth (MHz) | RJ (ps) | "
             "Power (mW) | CPU (s) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    Path(path).write_text("\n".join(lines + rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Model bench at tt over 1.71 to 1.89 V and -40 to 125 C.")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_sweep"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "model_sweep.md"))
    args = parser.parse_args()
    rows = []
    for index, (vdd, temp) in enumerate(POINTS):
        # the table is rewritten after every point, so an interrupted sweep still shows what it reached
        waiting = [f"| {v:.2f} | {t:.0f} | both |  |  |  |  |  |  | not run |" for v, t in POINTS[index:]]
        write(args.doc, rows + waiting)
        env = point_env(Path(args.out) / f"{vdd:.2f}_{temp:.0f}", vdd, temp)
        began = time.time()
        try:
            measured, found = figures(env, args.workers)
        except Exception as error:  # every failure goes into the table
            (env["folder"] / "failure.txt").write_text(traceback.format_exc())
            rows.append(f"| {vdd:.2f} | {temp:.0f} | both |  |  |  |  |  |  | failed: {str(error)[:120]} |")
            print(f"{vdd} V {temp} C failed: {error}", flush=True)
            continue
        for rate in bench.RATES:
            band, code = measured.lock[rate]
            rows.append(f"| {vdd:.2f} | {temp:.0f} | {rate} | {band} | {code} | {found[rate]['bw_mhz']:.2f} | "
                        f"{found[rate]['rj_ps']:.2f} | {found[rate]['power_mw']:.3f} | {measured.cpu_s:.0f} | measured |")
        print(f"{vdd} V {temp} C done in {time.time() - began:.0f} s", flush=True)
    write(args.doc, rows)


if __name__ == "__main__":
    main()
