#!/usr/bin/env python3
import argparse
import importlib.util
import math
import re
import shlex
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


# MODEL RUN

RATES = (625, 500)
BLOCKS = (("ring", "ring_osc with bias and dac6"), ("tdc", "vernier_tdc"), ("div", "div_sel"), ("out", "outbuf"))
SOURCE_NAMES = {
    "ring_white": "ring, white",
    "ring_flicker": "ring, flicker",
    "control": "DAC and bias current",
    "tdc": "TDC reading",
    "inject": "injected edge",
    "buffer": "output buffer edges",
}


class PlotError(Exception):
    pass


def model_bench():
    """benches/model.py, loaded by path because the package model/ has the same name."""
    name = "model_bench"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "model.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


def run_folder(path):
    """The corner folder of a model bench run, given it or the folder that signoff was told to write."""
    path = Path(path)
    if (path / "command.log").is_file():
        return path
    found = sorted(path.glob("spec/model/*/command.log"))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} model bench runs under spec/model, one is needed")
    return found[0].parent


def bench_figures(text, rate):
    """What the model bench printed for one rate: the band and code at which its blocks were run,
    the TDC trims, and its printed figures."""
    core = re.search(rf"(?m)^# {rate} MHz core run at band (\d+), DAC (\d+):", text)
    trims = re.search(r"(?m)^# TDC trims ((?:\d+ ){7}\d+),", text)
    if not core or not trims:
        raise PlotError(f"the model bench log holds no core run line at {rate} MHz or no TDC trims")
    found = dict(band=int(core.group(1)), dac=int(core.group(2)), trim=[int(word) for word in trims.group(1).split()])
    for name, unit in (("rj", "ps"), ("fom", "db"), ("power", "mw"), ("bw", "mhz")):
        value = re.search(rf"(?m)^{name}_{rate}_{unit} = (\S+)$", text)
        if not value:
            raise PlotError(f"the model bench log has no {name}_{rate}_{unit}")
        found[name] = float(value.group(1))
    corner = re.search(r"(?m)^# model bench at (\S+):", text)
    if not corner:
        raise PlotError("the model bench log does not name its corner")
    found["corner"] = corner.group(1)
    return found


def kick_plan(deck):
    """(node, moment) of every charge kick in a kick deck, in time order, and the ring period.

    Each kick is a triangle of three PWL points starting at its moment, and the first kick falls
    KICK_LEAD periods into the run.
    """
    bench = model_bench()
    plan = []
    for node in bench.KICK_NODES:
        line = re.search(rf"(?m)^Ikick_{node} 0 {node} pwl\(([^)]*)\)", deck)
        if not line:
            raise PlotError(f"the kick deck has no kick source at {node}")
        values = [float(word) for word in line.group(1).split()]
        if len(values) < 8 or (len(values) - 2) % 6:
            raise PlotError(f"kick source at {node}: {len(values)} numbers do not make whole kicks")
        plan += [(node, moment) for moment in values[2::6]]
    plan.sort(key=lambda item: item[1])
    if len(plan) != bench.KICKS:
        raise PlotError(f"{len(plan)} kicks in the deck, {bench.KICKS} expected")
    return plan, plan[0][1] / bench.KICK_LEAD


def supply_volts(header):
    found = re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())
    if not found:
        raise PlotError(f"{header}: no .param vdd")
    return float(found.group(1))


def run_sources(folder, rate):
    """The noise sources of one rate, rebuilt from a model bench run's saved files as the bench
    built them, with the fitted parameters and the linear loop at the model's lock point."""
    bench = model_bench()
    frames, noise = bench.frames, bench.noise
    folder = run_folder(folder)
    printed = bench_figures((folder / "command.log").read_text(), rate)
    params = frames.Params.from_json(folder / f"params_{rate}.json")
    level = supply_volts(folder / "header.spice") / 2
    band, dac = printed["band"], printed["dac"]

    # ring devices
    work = folder / f"isf{rate}"
    try:
        deck = (work / f"isf{rate}.sp").read_text()
    except OSError as error:
        raise PlotError(str(error))
    plan, period = kick_plan(deck)
    sensitivity, _ = bench.impulse_sensitivity(work, plan, period, level)
    phases, _, slopes = bench.node_voltages(work, period, level)
    noise_map = {}
    for node in bench.KICK_NODES:
        for index in range(bench.PHASES):
            rows = bench.read_columns(folder / f"noise{rate}" / f"n_{node}_{index}.txt", 2)
            noise_map[node, index] = (rows[:, 0], rows[:, 1] ** 2)
    white, flicker = bench.ring_sources(sensitivity, noise_map, phases, slopes, period)

    # DAC and bias
    work = folder / f"control{rate}"
    codes = (max(dac - bench.NOISE_CODES, 0), min(dac + bench.NOISE_CODES, 63))
    low, high = (bench.read_columns(work / f"op_{code}.txt", 4, 1)[0] for code in codes)
    per_code = ((high[1] - low[1]) / (codes[1] - codes[0]), (high[3] - low[3]) / (codes[1] - codes[0]))
    iring = bench.read_columns(work / "iring.txt", 2)
    vpb = bench.read_columns(work / "vpb.txt", 2)
    code_period = abs(params.code_period(band, dac))
    amplitude = code_period / 2 * (iring[:, 1] / abs(per_code[0]) + vpb[:, 1] / abs(per_code[1]))

    transition = math.sqrt(white / 10)
    sources = noise.Sources(
        ring_white_s2=white, ring_flicker_s2=flicker, control_hz=list(iring[:, 0]), control_psd=list(amplitude ** 2),
        tdc_noise_s=transition * math.sqrt(bench.TDC_STAGES), lsb_s=params.lsb(printed["trim"], frames.OFS_CENTRE),
        edge_s=transition * math.sqrt(bench.BUFFER_STAGES), inject_s=transition * math.sqrt(bench.INJECT_STAGES))
    lock_band, lock_dac = bench.locking_band(params, rate)
    work = folder / f"code{rate}"
    periods = {int(path.stem.rsplit("_", 1)[1]): bench.free_period(work, path.stem, level)
               for path in sorted(work.glob(f"code{rate}_*.txt"))}
    step, _ = bench.code_agreement(params, lock_band, periods)
    linear = bench.loop.from_params(params, lock_band, lock_dac, bench.KI, frames.chip_trim(params), frames.OFS_CENTRE,
                                    code_period_s=step)
    return dict(sources=sources, params=params, loop=linear, printed=printed, folder=folder)


def model_budget(folder):
    """Spectra and jitter of every source at both rates. The rebuilt total must match the rj that
    the bench printed, to show that the sources were rebuilt as the bench built them."""
    noise = model_bench().noise
    budgets = {}
    for rate in RATES:
        run = run_sources(folder, rate)
        frequency, spectra = noise.source_spectra(run["loop"], run["params"], run["sources"])
        jitter = noise.jitter_budget(frequency, spectra, rate * 1e6)
        printed = run["printed"]["rj"]
        if abs(jitter["total"] * 1e12 - printed) > 0.005 * printed:
            raise PlotError(f"{rate} MHz: rebuilt total {jitter['total'] * 1e12:.3f} ps against {printed:.3f} ps "
                            "printed by the bench")
        budgets[rate] = dict(run, frequency=frequency, spectra=spectra, jitter=jitter)
    return budgets


def phase_noise(budgets, name, out):
    """Phase noise of each source and the total at both rates."""
    noise = model_bench().noise
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.6), dpi=90, sharey=True)
    for axis, rate in zip(axes, RATES):
        budget = budgets[rate]
        frequency = budget["frequency"]
        total = sum(budget["spectra"][part] for part in noise.BUDGET_PARTS)
        for part, label in list(SOURCE_NAMES.items()) + [("total", "total")]:
            psd = total if part == "total" else budget["spectra"][part]
            if not np.any(psd > 0):
                continue
            centres, levels = noise.log_average(frequency, psd)
            style = dict(color="black", linewidth=1.6) if part == "total" else dict(linewidth=1.0)
            axis.semilogx(centres, noise.phase_noise_dbc(levels, rate * 1e6), label=label, **style)
        axis.set(xlabel="offset frequency (Hz)", title=f"{rate} MHz, {budget['jitter']['total'] * 1e12:.2f} ps rms")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("phase noise (dBc/Hz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=8, frameon=False)
    corner = budgets[RATES[0]]["printed"]["corner"]
    figure.suptitle(f"Phase noise by source, model estimates from simulated sensitivities and device noise\n"
                    f"(model bench at {corner}, schematic, run {name})", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# POWER BY BLOCK

def read_power(path):
    """Power of each block group (mW) from a split-supply core run's table, checked against its own sum."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise PlotError(str(error))
    if not lines or lines[0] != "block,power_mw":
        raise PlotError(f"{path}: the first line must be block,power_mw")
    found = {}
    for line in lines[1:]:
        key, _, value = line.partition(",")
        try:
            found[key] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {line!r} is not a block and a number")
    missing = [key for key in [key for key, _ in BLOCKS] + ["sum"] if key not in found]
    if missing:
        raise PlotError(f"{path}: no figure for " + ", ".join(missing))
    if any(found[key] <= 0 for key, _ in BLOCKS):
        raise PlotError(f"{path}: a block draws no power")
    blocks = sum(found[key] for key, _ in BLOCKS)
    if abs(blocks - found["sum"]) > 1e-3:
        raise PlotError(f"{path}: the blocks add up to {blocks:.4f} mW, the table says {found['sum']:.4f} mW")
    return found


def check_sum(blocks_mw, total_mw, tolerance=0.03):
    """The blocks' sum must lie within tolerance of a total measured in another run."""
    if not total_mw > 0:
        raise PlotError(f"total {total_mw!r} mW is not positive")
    error = blocks_mw / total_mw - 1
    if abs(error) > tolerance:
        raise PlotError(f"the blocks add up to {blocks_mw:.3f} mW, {error * 100:+.1f} % from {total_mw:.3f} mW")
    return error


# BUDGET TABLE

def write_budget(budgets, power, name, loop_mw, command, out):
    bench = model_bench()
    first = budgets[RATES[0]]["printed"]
    corner = first["corner"]
    lines = [f"Generated by `{command}` from the model bench run at {corner} in {name}.", "",
             "# Jitter and power budget", ""]

    lines += ["## Random jitter by source", "",
              "Every figure in this section is a model estimate from simulated sensitivities and device noise "
              f"(model bench, {corner}, schematic, {name}). Each source is run alone through the model's loop, and its "
              "time error at the output edges is integrated from 10 kHz to half the output frequency, as the rj "
              "rows are. The sources are independent, so the total is the root of the sum of squares.", "",
              "| Source | 625 MHz (ps rms, model estimate) | 500 MHz (ps rms, model estimate) |", "|---|---|---|"]
    rows = [("ring devices, white and flicker", "ring"), ("ring, white part", "ring_white"),
            ("ring, flicker part", "ring_flicker"), ("DAC and bias current", "control"),
            ("TDC quantisation and noise", "tdc"), ("injected edge (REF buffer and mux branch)", "inject"),
            ("output buffer edges", "buffer"), ("total", "total")]
    for label, key in rows:
        values = " | ".join(f"{budgets[rate]['jitter'][key] * 1e12:.2f}" for rate in RATES)
        lines.append(f"| {label} | {values} |")
    totals = " and ".join(f"{budgets[rate]['printed']['rj']:.3f}" for rate in RATES)
    parts = " and ".join(f"{budgets[rate]['jitter']['total_parts'] * 1e12:.3f}" for rate in RATES)
    lines += ["", f"The totals equal the rj figures that the bench printed ({totals} ps). Run apart, as here, the "
              f"injected edge and the output buffer give a root sum of squares of {parts} ps, because the bench "
              "runs them as one source.", "",
              "- The ring's row is its white and flicker parts drawn together, as in the bench.",
              "- The DAC and bias row is an upper bound, because both mirror gates are summed coherently.",
              "- The TDC, injected edge and buffer rows are scaled from the ring's own noise for one transition "
              f"({bench.TDC_STAGES}, {bench.INJECT_STAGES} and {bench.BUFFER_STAGES} transitions), not taken from "
              ".noise of those blocks.",
              "- The divider has no source of its own in the model. Its gating of START and STOP is counted in the "
              "TDC's transitions and its REF buffer in the injected edge.", "",
              "doc/phase_noise.png plots each source's phase noise, half the spectrum of the edge time error times "
              "(2 pi f0)^2. The injected edge and the TDC's reading act once a frame, so their curves have nulls "
              "near multiples of the reference frequency.", ""]

    lines += ["## Figure of merit", "",
              "The figure of merit is 10 log10((rj / 1 s)^2 x P / 1 mW), with P the analog power of the model "
              "bench's injected core run at the same rate (schematic). The logic's power is not included.", "",
              "| Rate | rj (ps, model) | P (mW, schematic core run) | Figure of merit (dB) |", "|---|---|---|---|"]
    for rate in RATES:
        printed = budgets[rate]["printed"]
        fom = bench.noise.figure_of_merit(printed["rj"] * 1e-12, printed["power"] * 1e-3)
        if abs(fom - printed["fom"]) > 0.01:
            raise PlotError(f"{rate} MHz: figure of merit {fom:.3f} dB against {printed['fom']:.3f} dB printed")
        lines.append(f"| {rate} MHz | {printed['rj']:.2f} | {printed['power']:.3f} | {printed['fom']:.1f} |")
    lines.append("")

    if power is not None:
        blocks = power["sum"]
        core_mw = first["power"]
        check_sum(blocks, core_mw)
        lines += ["## Power by block", "",
                  f"The core was run as the model bench runs it at 625 MHz ({corner}, schematic, with the 50 fF "
                  f"load, injected at band {first['band']} and DAC {first['dac']}), with each block group on its own "
                  "supply source. The power is the mean over the bench's judged frames. The run was made by a "
                  "scratch script outside the repository, which copies spice/mdll_core.spice with a supply pin for "
                  "each group and runs the model bench's core deck on it. The logic levels come from kit inverters "
                  "on a separate supply, which is not counted.", "",
                  "| Block | Power (mW) | Share | Source |", "|---|---|---|---|"]
        for key, label in BLOCKS:
            lines.append(f"| {label} | {power[key]:.3f} | {power[key] / blocks * 100:.0f} % | split-supply core run, "
                         "schematic |")
        lines += [f"| analog blocks, sum | {blocks:.3f} | 100 % | split-supply core run, schematic |",
                  "| mdll_ctrl | | | to come from the logic flow |", "",
                  f"The blocks add up to {blocks:.3f} mW, against {core_mw:.3f} mW for the whole core in the model "
                  f"bench's own core run ({check_sum(blocks, core_mw) * 100:+.2f} %)"]
        if loop_mw is not None:
            lines[-1] += (f" and {loop_mw[0]:.3f} mW in the loop bench's trimmed run at {corner} ({loop_mw[1]}, "
                          f"{check_sum(blocks, loop_mw[0]) * 100:+.2f} %)")
        lines[-1] += "."
        lines.append("")
    Path(out).write_text("\n".join(lines))


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet.")
    parser.add_argument("--ring", type=Path, nargs="*", help="run folders of the ring bench")
    parser.add_argument("--loop", type=Path, help="run folder of one loop run (holds loop.txt and logic_trace.txt)")
    parser.add_argument("--window", type=float, nargs=2, default=None, metavar=("LOW", "HIGH"),
                        help="the TDC's -1..+1 window at the run's corner (ps), as the loop bench printed it")
    parser.add_argument("--model", type=Path, help="output folder of one model bench run at one corner")
    parser.add_argument("--power", type=Path, help="power by block of a split-supply core run (CSV)")
    parser.add_argument("--loop-power", nargs=2, metavar=("MW", "RUN"),
                        help="the loop bench's power_mw at the same corner and the run that printed it")
    args = parser.parse_args()
    if args.ring:
        tuning_curves(args.ring, ROOT / "doc" / "tuning_curves.png")
    if args.loop:
        if args.window is None:
            parser.error("--loop needs --window")
        lock_transient(args.loop, ROOT / "doc" / "lock_transient.png", args.window)
    if args.power and not args.model:
        parser.error("--power needs --model")
    if args.model:
        name = relative(args.model)
        budgets = model_budget(args.model)
        phase_noise(budgets, name, ROOT / "doc" / "phase_noise.png")
        power = read_power(args.power) if args.power else None
        loop_mw = None
        if args.loop_power:
            loop_mw = (float(args.loop_power[0]), args.loop_power[1])
        command = "python3 doc/plots.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])
        write_budget(budgets, power, name, loop_mw, command, ROOT / "doc" / "budget.md")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
