#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import fcntl
import hashlib
import importlib
import importlib.util
import json
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np
from scipy import optimize

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import divsel  # noqa: E402
import measure as waves  # noqa: E402
import ring  # noqa: E402
import spice_run  # noqa: E402
import tdc  # noqa: E402
from spice_run import BenchError  # noqa: E402


def load_package():
    """The package model/ under the name gemline_model.

    This script is also called model, and whichever comes first on sys.path would hide the
    other, so the package is loaded from its folder under a name of its own.
    """
    name = "gemline_model"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "model" / "__init__.py",
                                                      submodule_search_locations=[str(ROOT / "model")])
        package = importlib.util.module_from_spec(spec)
        sys.modules[name] = package
        spec.loader.exec_module(package)
    return [importlib.import_module(f"{name}.{part}") for part in ("frames", "loop", "noise")]


frames, loop, noise = load_package()

RATES = (625, 500)
DIVIDE = 8
KI = 3 / 16                     # the filter's reset gain (KI_RESET in rtl/mdll_ctrl.sv)
COARSE_BANDS = (0, 16, 32, 48, 63)
NEAR = 2                        # bands measured either side of the first guess
CENTRE = 32
FIT_CODES = (0, 16, 48, 63)
CHECK_OFFSETS = (-8, -4, 0, 4, 8)   # codes about the lock code where the DAC's step is read; a single
                                # code's step wanders by 1 to 2 ps from run to run at ff_cold, 500 MHz
STEPS_PER_CYCLE = 50
CYCLES = 12
OFS_POINTS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
SETTLE_STEPS_PER_CYCLE = 100
SETTLE_AFTER = 30               # periods after the DAC step
SETTLE_POINTS = 20              # periods of each edge sense on either side of the step that the fit needs
WORKERS = 4                     # block runs at once; each takes a core of the pool

# CORE RUN TIMING
FIRST_EDGE = 2e-9
FREE_UNTIL = 1.75               # frames with the ring free, then tied for TIED_FRAMES, then injected
# Each core run follows a plan: its rate, or FINDER, the short run at 625 MHz that finds the
# injected lock code at which the 625 MHz run is then made.
FINDER = "finder"
TIED_FRAMES = {625: 1, 500: 0, FINDER: 0}
INJECTED_FRAMES = {625: 7, 500: 3, FINDER: 3}
# REF edges moved late for the echo fit, counted from the end of the first injected frame: a
# step of +20 ps and back, which leaves the frames' REF periods at 0, 0, +20, 0, -20, 0, 0 ps
ECHO_SHIFTS = {625: {2: 20e-12, 3: 20e-12}, 500: {}, FINDER: {}}
ECHO_RATE = 625                 # the rate whose core run fits kappa and the tied skew for both
DELAY_EDGES = 2                 # unmoved REF edges at the start of the injected frames for the delays
AFTER_LAST = 2.5e-9             # run time after the last REF edge, for its start and stop edges
CORE_STEPS = 100               # a ring cycle; frame errors at 50 moved the injection offset by 3.8 ps
FINDER_STEPS = 50               # the finder needs the lock code to a code or so, about 5 to 10 ps a frame
LOAD_SIDE_UM = 4.6              # about 50 fF of MIM capacitor, the serializer's clock load

# CODE REGISTER AT THE DAC
REGISTER = "code_reg"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP_STATE = "a_891_413#"       # the kit flop's slave latch node, which Q follows
REGISTERED = [f"band{bit}" for bit in range(6)] + [f"dac{bit}" for bit in range(6)]
ARRIVAL_WORD = (32, 21)         # band and DAC code held before the flip; every bit moves either way
ARRIVAL_SPAN = 12e-9            # past REF to clk_dac at every corner, with the flops' output after it
ARRIVAL_STEP = 20e-12           # 5 ps moved the clock-to-output by 2.3 ps at tt, for a quarter more CPU

# KICKS AND NOISE
KICKS = 30                      # 10 a node
KICK_SPACING = 3                # cycles between kicks
KICK_LEAD = 10                  # cycles before the first kick
KICK_CHARGE = 2e-15             # a few per cent of a node's swing charge
KICK_WIDTH = 10e-12
KICK_STEP = 10e-12
PHASES = 16                     # bias points over a cycle for .noise
KICK_VECTORS = ["out", "n1", "n2", "n3", "ring_in", "iring", "vpb"]
KICK_NODES = {"n1": 3, "ring_in": 1, "out": 1}   # node and the stages it stands for
FORCED = ("n1", "n2", "n3", "ring_in", "out", "iring", "vpb")
# .noise needs an input source with an AC value; this one drives nothing
NOISE_INPUT = ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k noisy=0"]
WHITE_HZ = 300e6
FLICKER_HZ = 10e3
NOISE_CODES = 4                 # DAC codes either side for the control gain
TDC_STAGES = 12                 # transitions on both lines up to the zero bin
BUFFER_STAGES = 2
INJECT_STAGES = 6               # REF buffer, refs replica and mux branch
# The ring's own share of rj is under 1 ps of 3 to 4 ps, and its sources moved by 3 to 5 % between
# the bands of the two rates at tt, so both rates take them from this rate's band.
RING_NOISE_RATE = 625

LEDGER = {}                     # ngspice CPU seconds by run
LEDGER_LOCK = threading.Lock()

PORTS = (["ref", "clk"] + [f"band{bit}" for bit in range(6)] + [f"dac{bit}" for bit in range(6)]
         + [f"t{cell}_{bit}" for cell in range(8) for bit in range(4)] + [f"o{bit}" for bit in range(5)]
         + ["inj_en", "cal_tie"] + [f"q{bit}" for bit in range(8)] + ["q_cal", "div_clk", "clk_ref", "vdd", "vss"])


@dataclasses.dataclass
class Measurement:
    params: dict                    # rate (MHz) -> frames.Params
    lock: dict                      # rate -> (band that a band search picks, the model's lock code there)
    free: dict                      # rate -> (band, the free ring's lock code, where the blocks were run)
    power_w: dict                   # rate -> analog power in the injected core run
    paths: dict                     # rate -> the REF path's delays in the injected core run (ref_path)
    sources: dict                   # rate -> noise.Sources, when noise was measured
    code_step: dict                 # rate -> the ring alone's period change a code about the lock code (s, negative)
    log: list
    cpu_s: float


# RING DECKS

def ring_deck(env, title, control, probe=None, extra=(), klu=True):
    text = ring.deck(env, title, ring.static_band_pins(), control, klu)
    if probe is not None:
        old = " vdd 0 ring_osc\n"
        if old not in text:
            raise BenchError("ring deck: the ring's instance line has changed")
        text = text.replace(old, " vdd 0 " + " ".join(probe["ports"]) + " ring_osc_probe\n", 1)
        text = text.replace(f".include {env['cells']}\n", f".include {env['cells']}\n.include {probe['path']}\n", 1)
    if extra:
        text = text.replace("\n.control\n", "\n" + "\n".join(extra) + "\n.control\n", 1)
    return text


def probe_subcircuit(env, folder):
    """ring_osc again, with its inner stage nodes and the PMOS mirror gate as ports."""
    text = Path(env["netlist"]).read_text()
    found = re.search(r"(?ims)^\.subckt\s+ring_osc\s+([^\n]*)\n(.*?^\.ends[^\n]*)", text)
    if not found:
        raise BenchError("no ring_osc subcircuit in the netlist")
    body = found.group(2)
    inner = ("n1", "n2", "n3", "vpb")
    for node in inner:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"ring_osc has no node {node}")
    path = Path(folder) / "ring_osc_probe.spice"
    path.write_text(f".subckt ring_osc_probe {found.group(1).strip()} {' '.join(inner)}\n{body}\n")
    return {"path": path, "ports": inner}


def simulate(folder, name, deck):
    """Run one deck and book its ngspice CPU under its name."""
    log, cpu = spice_run.run_timed(folder, name, deck)
    with LEDGER_LOCK:
        LEDGER[name] = LEDGER.get(name, 0.0) + cpu
    return log


def run_ring(env, folder, name, session, probe=None, extra=()):
    simulate(folder, name, ring_deck(env, name, session.lines, probe, extra))


def code_bits(code):
    return ring.code_params(code)


def band_bits(band):
    return ring.band_params(band)


def free_period(folder, name, level):
    edges = ring.rises(Path(folder), name, level, least=6)[3:]
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def band_table(env, folder, points, name, period_guess):
    """The free ring's frequency (Hz) at each (band, code) point, one deck a point, all at once.

    Each point has its own deck, so that the points share the cores that are free; in one
    session they ran one after the other on one core, which was the model bench's longest wait.
    """
    def one(point):
        band, code = point
        label = f"{name}_{band}_{code}"
        session = ring.Session(folder)
        period = period_guess(band)
        session.run(label, {**band_bits(band), **code_bits(code), "sel_pin": 0, "ref_on": 0},
                    CYCLES * period, period / STEPS_PER_CYCLE, ["v(out)"])
        simulate(folder, label, ring_deck(env, label, session.lines))
        with LEDGER_LOCK:
            LEDGER[name] = LEDGER.get(name, 0.0) + LEDGER.pop(label)
        return 1 / free_period(folder, label, env["vdd"] / 2)

    points = list(points)
    with concurrent.futures.ThreadPoolExecutor(len(points)) as pool:
        return dict(zip(points, pool.map(one, points)))


def guess_band(table, target):
    below = [band for band, hz in table.items() if hz <= target]
    above = [band for band, hz in table.items() if hz > target]
    # beyond either end the DAC has to reach the target from the end band
    if not below:
        return min(table)
    if not above:
        return max(table)
    low, high = max(below), min(above)
    share = math.log(target / table[low]) / math.log(table[high] / table[low])
    return int(round(low + share * (high - low)))


def bands(env, folder, rates=RATES):
    """Ring frequency at DAC 32 of the coarse bands and of the bands near each target."""
    coarse = band_table(env, folder, [(band, CENTRE) for band in COARSE_BANDS], "coarse", lambda band: 4.5e-9)
    table = {band: hz for (band, _), hz in coarse.items()}
    near = set()
    for rate in rates:
        guess = guess_band(table, rate * 1e6)
        near |= {band for band in range(guess - NEAR, guess + NEAR + 1) if 0 <= band < 64 and band not in table}

    def estimate(band):
        low = max(b for b in table if b <= band)
        return 1 / table[low]

    fine = band_table(env, folder, [(band, CENTRE) for band in sorted(near)], "fine", estimate)
    table.update({band: hz for (band, _), hz in fine.items()})
    return table


def nearest_band(table, target):
    return min(sorted(table), key=lambda band: abs(table[band] - target))


def dac_fit(table):
    """dac_gain and dac_curve from frequencies at several codes of one band."""
    codes = np.array(sorted(table), dtype=float)
    centre = table[CENTRE]
    relative = np.array([table[int(code)] / centre - 1 for code in codes])
    offset = codes - CENTRE
    design = np.vstack([offset, offset ** 2]).T
    (gain, curve), *_ = np.linalg.lstsq(design, relative, rcond=None)
    if not gain > 0:
        raise BenchError(f"DAC gain {gain:.3g} a code: the DAC does not raise the frequency")
    return float(gain), float(curve)


def dac_detail(env, folder, rate, band, period):
    """Frequencies at several codes and the settling of a DAC step, in one session."""
    name = f"dac{rate}"
    work = Path(folder) / name
    work.mkdir(exist_ok=True)
    session = ring.Session(work)
    base = {**band_bits(band), "sel_pin": 0, "ref_on": 0, "step_at": 1}
    for code in FIT_CODES:
        session.run(f"{name}_{code}", {**base, **code_bits(code)}, CYCLES * period * 1.1, period / STEPS_PER_CYCLE,
                    ["v(out)"])
    step_at = ring.STEP_AFTER * period
    session.run("dac_step", {**base, **ring.code_params(ring.STEP_CODES[0], ring.STEP_CODES[1]), "step_at": step_at},
                step_at + SETTLE_AFTER * period, period / SETTLE_STEPS_PER_CYCLE, ["v(out)"])
    run_ring(env, work, name, session)
    level = env["vdd"] / 2
    found = {code: 1 / free_period(work, f"{name}_{code}", level) for code in FIT_CODES}
    time_axis, value = waves.read_wrdata(work / "dac_step.txt", ["out"])["out"]
    tau = period_settling(time_axis, value, level, step_at)
    return found, tau


def code_check(env, folder, rate, band, dac, period):
    """The ring alone at CHECK_OFFSETS codes about the lock code in the locking band, where the
    loop's gain is taken: the period (s) at each code, by code."""
    codes = sorted({min(max(dac + offset, 0), 63) for offset in CHECK_OFFSETS})
    name = f"code{rate}"
    work = Path(folder) / name
    work.mkdir(exist_ok=True)
    session = ring.Session(work)
    for code in codes:
        session.run(f"{name}_{code}", {**band_bits(band), **code_bits(code), "sel_pin": 0, "ref_on": 0, "step_at": 1},
                    CYCLES * period * 1.1, period / STEPS_PER_CYCLE, ["v(out)"])
    run_ring(env, work, name, session)
    return {code: free_period(work, f"{name}_{code}", env["vdd"] / 2) for code in codes}


def code_agreement(params, band, periods):
    """The period change a code about the lock (s, negative): the straight line through the ring
    alone's periods, and the same line through the model's periods at those codes, scaled to the
    ring alone's mean period."""
    codes = sorted(periods)
    if len(codes) < 2:
        raise BenchError(f"the DAC's step needs periods at two codes or more, not {codes}")
    direct = float(np.polyfit(codes, [periods[code] for code in codes], 1)[0])
    model_periods = [params.period(band, code) for code in codes]
    scale = float(np.mean([periods[code] for code in codes]) / np.mean(model_periods))
    model = float(np.polyfit(codes, model_periods, 1)[0]) * scale
    return direct, model


def period_settling(time_axis, value, level, step_at):
    """Settling time of the ring's period after a DAC step at step_at (s): delay plus time constant.

    Each period, rising to rising and falling to falling, is placed at its middle, where it
    stands for the ring's mean state over that period; periods that straddle the step are left
    out. The ring's period drifts slowly on its own after start-up, while the floating plates
    of the switched-off band capacitors charge, so the periods on both sides are fitted at once
    to a line for that drift and a change that starts after a delay and settles exponentially:

        P(t) = p0 + drift * t - change * (1 - exp(-(t - delay) / tau)) for t > delay

    The result, delay + tau, is the time constant of an exponential from the step that leaves
    the same error summed over a frame, which is what Params.share() takes.
    """
    points = []
    for direction in ("rise", "fall"):
        edges = waves.crossings(time_axis, value, level, direction)
        points += [((a + b) / 2, b - a) for a, b in zip(edges[:-1], edges[1:])]
    points = np.array(sorted(points)).reshape(-1, 2)
    moments = points[:, 0] - step_at
    clear = np.abs(moments) > points[:, 1] / 2
    # the periods before the step start where the ring has settled from its start
    before = np.nonzero(clear & (moments < 0))[0][-SETTLE_POINTS:]
    after = np.nonzero(clear & (moments > 0))[0]
    if len(before) < SETTLE_POINTS or len(after) < SETTLE_POINTS:
        raise BenchError(f"dac_step: {len(before)} periods before the step and {len(after)} after it, "
                         f"{SETTLE_POINTS} needed on each side")
    chosen = np.concatenate((before, after))
    moments, periods = moments[chosen], points[chosen, 1]
    period = float(np.median(periods))

    def shape(t, p0, drift, change, delay, tau):
        settled = np.where(t > delay, 1 - np.exp(-np.maximum(t - delay, 0) / tau), 0.0)
        return p0 + drift * t - change * settled

    first = periods[moments < 0][-5:].mean() - periods[-10:].mean()
    if abs(first) < 1e-12:
        raise BenchError(f"dac_step: the step moved the period by {first * 1e12:.3f} ps only")
    try:
        # in ns and ps, so that the fit's tolerances suit the numbers
        found, _ = optimize.curve_fit(shape, moments * 1e9, periods * 1e12, p0=[period * 1e12, 0.0, first * 1e12, 0.1, 2.0],
                                      bounds=([0, -np.inf, -np.inf, 0, 0.01], [np.inf, np.inf, np.inf, 20, 50]),
                                      maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"dac_step: the settling fit failed: {error}")
    delay, tau = found[3] * 1e-9, found[4] * 1e-9
    if delay + 3 * tau > moments[-1] * 0.5:
        raise BenchError(f"dac_step: delay {delay * 1e9:.2f} ns and tau {tau * 1e9:.2f} ns leave too little "
                         "settled run to fit the final period")
    return float(delay + tau)


# TDC

def tdc_measure(env, folder):
    """Every cell's step at every trim code, the thresholds at the chosen trims, and the offset bank."""
    work = Path(folder) / "tdc"
    session, cell = tdc.open_tdc(work, env["header"], env["netlist"], env["cells"], env["vdd"])
    log = []
    try:
        # the length frame runs at trim code 15, so it is also the walk's frame at that code
        cell.set_offset(tdc.OFFSET_MID)
        _, top = cell.calibrate_length()
        trim, walk = tdc.trim_search(cell, log, top)
        levels = cell.thresholds()
        cell.calibrate_offset_length()
        shifts = {}
        for code in OFS_POINTS:
            cell.set_offset(code)
            shifts[code] = cell.cal_threshold()
        with LEDGER_LOCK:
            LEDGER["tdc"] = session.cpu()
    finally:
        session.close()
    if levels != sorted(levels):
        raise BenchError("TDC thresholds out of order: " + " ".join(f"{value:.2f}" for value in levels))
    points = sorted(shifts)
    table = np.interp(range(frames.OFS_CODES), points, [shifts[code] - shifts[tdc.OFFSET_MID] for code in points])
    if np.any(np.diff(table) <= 0):
        raise BenchError("the offset bank is not monotonic: " + " ".join(f"{value:.2f}" for value in table))
    steps = [[walk[code][index] * 1e-12 for code in range(frames.TRIM_CODES)] for index in range(8)]
    return dict(trim=trim, steps=steps, base=levels[0] * 1e-12, ofs=[value * 1e-12 for value in table],
                levels=levels)


# CORE RUNS

def core_timing(plan):
    """Frames at which the tie ends (injection starts), the REF edges that end the first and last
    injected frames with start and stop edges, and the moved REF edges (edge: shift in s), of a
    plan: a rate or FINDER."""
    inject_on = FREE_UNTIL + TIED_FRAMES[plan]
    first = math.ceil(inject_on) + 1
    last = first + INJECTED_FRAMES[plan] - 1
    shifts = {first + offset: shift for offset, shift in ECHO_SHIFTS[plan].items()}
    if any(edge < first + DELAY_EDGES or edge > last for edge in shifts):
        raise BenchError(f"{plan}: moved REF edges {sorted(shifts)} outside the echo frames")
    return inject_on, first, last, shifts


def ref_departures(plan):
    """Each injected frame's REF period less nominal (s), the first injected frame first."""
    _, first, last, shifts = core_timing(plan)
    return [shifts.get(edge, 0.0) - shifts.get(edge - 1, 0.0) for edge in range(first, last + 1)]


def core_deck(env, band, dac, rate, steps=CORE_STEPS, plan=None):
    plan = rate if plan is None else plan
    register = read_register(env)
    vdd = env["vdd"]
    frame = DIVIDE / (rate * 1e6)
    inject_on, _, last, shifts = core_timing(plan)
    tie_on = FIRST_EDGE + FREE_UNTIL * frame
    tie_off = FIRST_EDGE + inject_on * frame
    stop = FIRST_EDGE + last * frame + AFTER_LAST
    static = {**{f"band{bit}": (band >> bit) & 1 for bit in range(6)},
              **{f"dac{bit}": (dac >> bit) & 1 for bit in range(6)},
              **{f"t{cell}_{bit}": (tdc.TRIM_RESET >> bit) & 1 for cell in range(8) for bit in range(4)},
              **{f"o{bit}": (tdc.OFFSET_MID >> bit) & 1 for bit in range(5)}}
    lines = [f"* Gemline core: free, tied and injected frames at {rate} MHz", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT / 'spice' / 'mdll_core.spice'}", f".include {env['cells']}",
             "", "* SUPPLIES AND LOAD", f"Vdd vdd 0 {vdd}", f"Vdd_dig vdd_dig 0 {vdd}", "Vss vss 0 0",
             f"XCload clk vss {spice_run.KIT_CAP} w={LOAD_SIDE_UM} l={LOAD_SIDE_UM}", "", "* REFERENCE"]
    points = [(0.0, 0.0)]
    for index in range(last + 1):
        start = FIRST_EDGE + index * frame + shifts.get(index, 0.0)
        points += [(start, 0.0), (start + 100e-12, vdd), (start + frame / 2, vdd), (start + frame / 2 + 100e-12, 0.0)]
    lines += ["Vref ref_source vss pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")", "Rref ref_source ref 50",
              "", "* LOGIC LEVELS THROUGH KIT INVERTERS"]
    for net, level in static.items():
        lines += [f"Vset_{net} set_{net} vss {0 if level else vdd}",
                  f"Xset_{net} set_{net} vss vss vdd_dig vdd_dig {net} sky130_fd_sc_hd__inv_1"]
    # the sources sit at the complement of their pins
    tie = (f"pwl(0 {vdd} {tie_on:.6e} {vdd} {tie_on + 50e-12:.6e} 0 {tie_off:.6e} 0 {tie_off + 50e-12:.6e} {vdd})"
           if TIED_FRAMES[plan] else f"{vdd}")
    lines += [f"Vset_cal_tie set_cal_tie vss {tie}",
              "Xset_cal_tie set_cal_tie vss vss vdd_dig vdd_dig cal_tie sky130_fd_sc_hd__inv_1",
              f"Vset_inj_en set_inj_en vss pwl(0 {vdd} {tie_off:.6e} {vdd} {tie_off + 50e-12:.6e} 0)",
              "Xset_inj_en set_inj_en vss vss vdd_dig vdd_dig inj_en sky130_fd_sc_hd__inv_1",
              "", "* CORE", "X1 " + " ".join(PORTS) + " mdll_core", ".ic v(x1.ring_out)=0",
              *register_ic(register, {net: static[net] for net in REGISTERED}, vdd)]
    saved = ("v(ref) v(x1.start) v(x1.stop) v(x1.ring_out) v(clk_ref) i(vdd) v(x1.ref_inj) v(x1.clk_rt) "
             f"v(x1.{register['clock']})")
    step = frame / DIVIDE / steps
    lines += [".option klu", ".control", "set num_threads=1", "option method=trap", f"save {saved}",
              f"tran {step:.4g} {stop:.6e}", f"wrdata core.txt {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def core_run(env, folder, rate, band, dac, steps=CORE_STEPS, name=None, plan=None):
    """Tied skew and the free ring's frequency in the core, injected frame errors, REF to clk_ref
    and to the injected edge, and power, with the band and code of the run."""
    plan = rate if plan is None else plan
    name = name or (f"core{rate}" if plan == rate else f"core{rate}_{plan}")
    work = Path(folder) / name
    simulate(work, name, core_deck(env, band, dac, rate, steps, plan))
    return {**core_figures(work, rate, env["vdd"], plan), "band": band, "dac": dac}


# STEP CALIBRATION'S STATE
# The logic's step calibration holds inj_en and cal_tie low with the DAC at 16 or 48, away from
# the target, and counts where stop - start falls among the TDC's bins. div_sel's REF window then
# passes the first ring edge after it opens, and the run gives the window's opening free_stop_s
# as the divsel bench reads it, from the same frames (divsel.stepcal_plan and stepcal_results).
STEPCAL_RATE = 625
STEPCAL_DETUNE = (16, 48)       # tdc_cal's two detuned codes, below and above DAC 32
STEPCAL_NODES = {"ring_outT": "x1.ring_out", "startT": "x1.start", "stopT": "x1.stop", "stop_rawT": "x1.stop_raw",
                 "xdivT.refok": "x1.xdiv.refok", "xdivT.rtap": "x1.xdiv.rtap", "xdivT.tsel": "x1.xdiv.tsel",
                 "xdivT.ctset": "x1.xdiv.ctset"}


def stepcal_code(lock_code):
    """The code that tdc_cal detunes to: 48 when the ring at DAC 32 is faster than the target."""
    return STEPCAL_DETUNE[1] if lock_code < CENTRE else STEPCAL_DETUNE[0]


def stepcal_deck(env, band, dac):
    register = read_register(env)
    vdd = env["vdd"]
    plan = divsel.stepcal_plan()
    static = {**{f"band{bit}": (band >> bit) & 1 for bit in range(6)},
              **{f"dac{bit}": (dac >> bit) & 1 for bit in range(6)},
              **{f"t{cell}_{bit}": (tdc.TRIM_RESET >> bit) & 1 for cell in range(8) for bit in range(4)},
              **{f"o{bit}": (tdc.OFFSET_MID >> bit) & 1 for bit in range(5)}, "inj_en": 0, "cal_tie": 0}
    lines = [f"* Gemline core: the step calibration's state at {STEPCAL_RATE} MHz", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT / 'spice' / 'mdll_core.spice'}", f".include {env['cells']}",
             "", "* SUPPLIES AND LOAD", f"Vdd vdd 0 {vdd}", f"Vdd_dig vdd_dig 0 {vdd}", "Vss vss 0 0",
             f"XCload clk vss {spice_run.KIT_CAP} w={LOAD_SIDE_UM} l={LOAD_SIDE_UM}", "", "* REFERENCE"]
    points = [(0.0, 0.0)]
    for rise, fall in zip(plan["rises"], plan["falls"]):
        points += [(rise, 0.0), (rise + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    lines += ["Vref ref_source vss pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")", "Rref ref_source ref 50",
              "", "* LOGIC LEVELS THROUGH KIT INVERTERS"]
    # the sources sit at the complement of their pins
    for net, level in static.items():
        lines += [f"Vset_{net} set_{net} vss {0 if level else vdd}",
                  f"Xset_{net} set_{net} vss vss vdd_dig vdd_dig {net} sky130_fd_sc_hd__inv_1"]
    lines += ["", "* CORE", "X1 " + " ".join(PORTS) + " mdll_core", ".ic v(x1.ring_out)=0",
              *register_ic(register, {net: static[net] for net in REGISTERED}, vdd)]
    saved = " ".join(f"v({node})" for node in STEPCAL_NODES.values())
    step = DIVIDE / (STEPCAL_RATE * 1e6) / DIVIDE / FINDER_STEPS
    lines += [".option klu", ".control", "set num_threads=1", "option method=trap", f"save {saved}",
              f"tran {step:.4g} {plan['end']:.6e}", f"wrdata stepcal.txt {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), plan


def stepcal_run(env, folder, band, dac, levels):
    """The window's opening g0 (s), the ring period, and stop - start of each judged frame in the
    step calibration's state, with its span and the frames whose reading falls inside the TDC's
    range, levels[0] to levels[8] (s) at the reset trims."""
    name = f"stepcal{STEPCAL_RATE}"
    work = Path(folder) / name
    text, plan = stepcal_deck(env, band, dac)
    simulate(work, name, text)
    data = waves.read_wrdata(work / "stepcal.txt", list(STEPCAL_NODES))
    found = divsel.stepcal_results(env["vdd"], data, plan)
    if found["faults"]:
        raise BenchError(f"step calibration's core run: {found['faults']} frames pass other than one STOP edge "
                         "or carry a runt")
    readings = [float(row["d"]) for row in found["frames"]]
    inside = sum(1 for value in readings if levels[0] < value < levels[8])
    return dict(band=band, dac=dac, g0=float(found["g0"]), period=float(found["period"]), lag=float(found["lag"]),
                readings=readings, span=max(readings) - min(readings), inside=inside)


def free_stop(stepcal, rate):
    """The REF window's opening (s, stop - start) at a rate, from the run at STEPCAL_RATE. The passed
    edge follows ctset's opening rise by the lag, about half a ring period and the STOP gate, and the
    rest of the opening is REF's path, so only the lag is scaled, by the ring period's ratio."""
    return stepcal["g0"] + stepcal["lag"] * (STEPCAL_RATE / rate - 1)


def nearest_errors(starts, stops, reach):
    """stop - start (s) for each start edge, from the one stop edge within reach of it."""
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.ndim != 1 or stops.ndim != 1 or not len(starts):
        raise BenchError("tied frames: no start edge")
    found = []
    for edge in starts:
        near = stops[np.abs(stops - edge) < reach]
        if len(near) != 1:
            raise BenchError(f"tied frame at {edge * 1e9:.3f} ns: {len(near)} stop edges within "
                             f"{reach * 1e9:.2f} ns, one expected")
        found.append(float(near[0] - edge))
    return found


def core_figures(work, rate, vdd, plan=None):
    """The figures of one core run's saved waves, of the plan (a rate or FINDER) that it ran.

    injected holds the frame errors of the injected frames, the one that ends at REF edge
    first_injected first, and departures their REF periods less nominal. tied is empty where the
    run has no tied frames.
    """
    plan = rate if plan is None else plan
    frame = DIVIDE / (rate * 1e6)
    inject_on, first_injected, last, _ = core_timing(plan)
    names = ["ref", "start", "stop", "out", "clk_ref", "supply", "ref_inj", "clk_rt", "clk_dac"]
    data = waves.read_wrdata(work / "core.txt", names)
    level = vdd / 2
    ref = waves.crossings(*data["ref"], level, "rise")
    start = waves.crossings(*data["start"], level, "rise")
    stop = waves.crossings(*data["stop"], level, "rise")

    def window(edges, first, end):
        return edges[(edges > FIRST_EDGE + first * frame) & (edges < FIRST_EDGE + end * frame)]

    # the last gated stop edge of the free frames can fall just after the tie goes on
    tied = []
    if TIED_FRAMES[plan]:
        tied = nearest_errors(window(start, FREE_UNTIL + 0.05, inject_on - 0.05),
                              window(stop, FREE_UNTIL + 0.3, inject_on), frame / 2)
    starts = window(start, first_injected - 0.5, last + 0.5)
    departures = ref_departures(plan)
    if len(starts) != len(departures):
        raise BenchError(f"core {rate}: {len(starts)} start edges in the injected frames, {len(departures)} expected")
    injected = waves.frame_errors(starts, window(stop, first_injected - 1, last + 1))
    judged = window(ref, first_injected - 0.5, last + 0.5)
    if len(judged) != len(departures):
        raise BenchError(f"core {rate}: {len(judged)} REF edges in the injected frames, {len(departures)} expected")
    clk_ref = waves.crossings(*data["clk_ref"], level, "rise")
    out = waves.crossings(*data["out"], level, "rise")
    # cal_tie takes the stop replica's load off ring_in, and the ring runs several per cent faster
    # while it is high, so the free ring is read before it
    free = window(out, 0.5, FREE_UNTIL - 0.05)
    if len(free) < 8:
        raise BenchError(f"core {rate}: {len(free)} free-running edges of ring_out in the free frames")
    to_clk, to_out = [], []
    for edge in judged[:DELAY_EDGES]:
        later = clk_ref[clk_ref > edge]
        first = out[out > edge + 0.3e-9]
        if not len(later) or not len(first):
            raise BenchError(f"core {rate}: no clk_ref or ring_out edge after REF at {edge * 1e9:.2f} ns")
        to_clk.append(later[0] - edge)
        to_out.append(first[0] - edge)
    path = ref_path(judged[:DELAY_EDGES], {name: waves.crossings(*data[name], level, "rise")
                                           for name in ("ref_inj", "start", "clk_rt", "clk_ref", "clk_dac")}, frame)
    time_axis, current = data["supply"]
    power = waves.supply_power(time_axis, current, vdd, judged[0], judged[-1])
    return dict(tied=tied, injected=[float(value) for value in injected], departures=departures,
                clk_ref=float(np.mean(to_clk)), inject=float(np.mean(to_out)), power=float(power),
                free_hz=(len(free) - 1) / (free[-1] - free[0]), path=path)


def ref_path(origins, edges, frame):
    """The REF path's delays (s), means over the REF edges origins: ref_inj, start, clk_ref and
    clk_dac after REF, clk_rt after start, and clk_ref after clk_rt. edges maps those nets to their
    rising edges. The loop bench fits its stand-in divider to them and ends its runs by them."""
    def after(name, starts):
        found = []
        for origin in starts:
            later = edges[name][(edges[name] > origin) & (edges[name] < origin + 0.9 * frame)]
            if len(later) == 0:
                raise BenchError(f"no {name} edge within 0.9 frame after {origin * 1e9:.3f} ns")
            found.append(float(later[0] - origin))
        return found

    if not len(origins):
        raise BenchError("no REF edge for the REF path's delays")
    start = after("start", origins)
    path = {"ref_inj": float(np.mean(after("ref_inj", origins))), "start": float(np.mean(start)),
            "clk_ref": float(np.mean(after("clk_ref", origins))), "clk_dac": float(np.mean(after("clk_dac", origins))),
            "clk_rt_after_start": float(np.mean(after("clk_rt", [o + d for o, d in zip(origins, start)])))}
    path["clk_ref_after_rt"] = path["clk_ref"] - path["start"] - path["clk_rt_after_start"]
    if path["clk_ref_after_rt"] <= 0:
        raise BenchError("clk_ref comes before clk_rt in the core run")
    if path["clk_dac"] <= path["clk_ref"]:
        raise BenchError("clk_dac comes before clk_ref in the core run, so the logic's word could miss it")
    return path


# CODE REGISTER

def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """The ports and body lines of one .subckt in a netlist's text."""
    lines = spice_lines(text)
    heads = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1] == name]
    if len(heads) != 1:
        raise BenchError(f"{len(heads)} definitions of subcircuit {name}, one expected")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return [word for word in lines[heads[0]].split()[2:] if "=" not in word], body
        body.append(line)
    raise BenchError(f"subcircuit {name} has no .ends")


def instances(body, model):
    """Instance name and nets of every X line of a body that instantiates model."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and words[-1] == model:
            found.append((words[0], words[1:-1]))
    return found


def code_register(core_text, netlist_text, cells_text):
    """The code register's flops as mdll_core sees them.

    Returns clock, the mdll_core net of their clock, and flops, which maps each of mdll_core's
    pins band0..5 and dac0..5 to the flop behind it: its instance path below mdll_core and the
    mdll_core-level path of its output net. Every one of the twelve pins must reach exactly one
    flop, on one clock.
    """
    _, core_body = subcircuit(core_text, "mdll_core")
    placed = instances(core_body, REGISTER)
    if len(placed) != 1:
        raise BenchError(f"mdll_core holds {len(placed)} instances of {REGISTER}, one expected")
    name, nets = placed[0]
    ports, body = subcircuit(netlist_text, REGISTER)
    if len(ports) != len(nets):
        raise BenchError(f"{REGISTER} has {len(ports)} ports and its instance in mdll_core {len(nets)} nets")
    outside = dict(zip(ports, nets))
    flop_pins, _ = subcircuit(cells_text, FLOP)
    if any(pin not in flop_pins for pin in ("CLK", "D", "Q")):
        raise BenchError(f"{FLOP} has no CLK, D or Q pin: {flop_pins}")
    flops, clocks = {}, set()
    for flop, connected in instances(body, FLOP):
        if len(connected) != len(flop_pins):
            raise BenchError(f"{REGISTER}'s {flop} has {len(connected)} nets, {FLOP} {len(flop_pins)} pins")
        at = dict(zip(flop_pins, connected))
        pin = outside.get(at["D"])
        if pin not in REGISTERED:
            raise BenchError(f"{REGISTER}'s {flop} takes D from {at['D']}, not one of mdll_core's band or dac pins")
        if pin in flops:
            raise BenchError(f"mdll_core's {pin} reaches two flops of {REGISTER}")
        output = outside[at["Q"]] if at["Q"] in outside else f"{name}.{at['Q']}"
        flops[pin] = {"flop": f"{name}.{flop}", "out": output}
        clocks.add(outside.get(at["CLK"], f"{name}.{at['CLK']}"))
    missing = [pin for pin in REGISTERED if pin not in flops]
    if missing:
        raise BenchError(f"no flop of {REGISTER} registers mdll_core's " + ", ".join(missing))
    if len(clocks) != 1:
        raise BenchError(f"{REGISTER}'s flops take {len(clocks)} clocks: {sorted(clocks)}")
    return {"clock": clocks.pop(), "flops": flops}


def read_register(env):
    return code_register((ROOT / "spice" / "mdll_core.spice").read_text(), Path(env["netlist"]).read_text(),
                         Path(env["cells"]).read_text())


def register_ic(register, levels, vdd, instance="X1"):
    """.ic lines that start every flop of the register holding its pin's level (0 or 1).

    A flop's slave latch is bistable at the operating point and can settle at mid-supply, so it is
    set to the word that the run starts with, as if loaded by an earlier clk_dac edge.
    """
    lines = []
    for pin, level in sorted(levels.items()):
        if pin not in register["flops"]:
            raise BenchError(f"{pin} is not a pin of the code register")
        node = f"{instance}.{register['flops'][pin]['flop']}.{FLOP_STATE}".lower()
        lines.append(f".ic v({node})={vdd if level else 0}")
    return lines


def arrival_deck(env, register, word, title="Gemline code register: clk_dac to the word at the DAC"):
    """The core with the register holding word (band, dac) and its inputs flipped to the word's
    complement at the one REF edge, so that the next clk_dac edge moves every flop."""
    vdd = env["vdd"]
    band, dac = word
    before = {**{f"band{bit}": (band >> bit) & 1 for bit in range(6)}, **{f"dac{bit}": (dac >> bit) & 1 for bit in range(6)}}
    static = {**{f"t{cell}_{bit}": (tdc.TRIM_RESET >> bit) & 1 for cell in range(8) for bit in range(4)},
              **{f"o{bit}": (tdc.OFFSET_MID >> bit) & 1 for bit in range(5)}, "inj_en": 0, "cal_tie": 0}
    stop = FIRST_EDGE + ARRIVAL_SPAN
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'spice' / 'mdll_core.spice'}", f".include {env['cells']}",
             "", "* SUPPLIES AND LOAD", f"Vdd vdd 0 {vdd}", f"Vdd_dig vdd_dig 0 {vdd}", "Vss vss 0 0",
             f"XCload clk vss {spice_run.KIT_CAP} w={LOAD_SIDE_UM} l={LOAD_SIDE_UM}", "", "* REFERENCE",
             f"Vref ref_source vss pwl(0 0 {FIRST_EDGE:.6e} 0 {FIRST_EDGE + 100e-12:.6e} {vdd})", "Rref ref_source ref 50",
             "", "* LOGIC LEVELS THROUGH KIT INVERTERS"]
    # the sources sit at the complement of their pins
    for net, level in {**static, **before}.items():
        source = f"{0 if level else vdd}"
        if net in before:
            after = f"{vdd if level else 0}"
            source = f"pwl(0 {source} {FIRST_EDGE:.6e} {source} {FIRST_EDGE + 30e-12:.6e} {after})"
        lines += [f"Vset_{net} set_{net} vss {source}",
                  f"Xset_{net} set_{net} vss vss vdd_dig vdd_dig {net} sky130_fd_sc_hd__inv_1"]
    outputs = [f"v(x1.{register['flops'][pin]['out']})" for pin in REGISTERED]
    saved = " ".join(["v(ref)", f"v(x1.{register['clock']})"] + outputs)
    lines += ["", "* CORE", "X1 " + " ".join(PORTS) + " mdll_core", ".ic v(x1.ring_out)=0",
              *register_ic(register, before, vdd), ".option klu", ".control", "set num_threads=1", "option method=trap",
              f"save {saved}", f"tran {ARRIVAL_STEP:.4g} {stop:.6e}", f"wrdata arrival.txt {saved}", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines), before


def arrival_figures(data, before, vdd):
    """REF to the clock edge that loads the flipped word, and each flop's clock-to-output (s).

    data maps "ref", "clock" and each of REGISTERED to (time, value). Every flop must hold its bit
    of the old word at the REF edge and move to its complement after that one clock edge.
    """
    level = vdd / 2
    ref = waves.crossings(*data["ref"], level, "rise")
    if len(ref) != 1:
        raise BenchError(f"arrival run: {len(ref)} REF edges, one expected")
    clock = waves.crossings(*data["clock"], level, "rise")
    clock = clock[clock > ref[0]]
    if not len(clock):
        raise BenchError("arrival run: no clk_dac edge after REF")
    edge = float(clock[0])
    delays = {}
    for pin in REGISTERED:
        time, value = data[pin]
        held = waves.levels_at(time, value, [ref[0]])[0] > level
        if held != bool(before[pin]):
            raise BenchError(f"arrival run: {pin}'s flop did not start at its bit of the old word")
        moved = waves.crossings(time, value, level, "fall" if before[pin] else "rise")
        late = moved[moved > ref[0]]
        if len(late) != 1 or late[0] < edge:
            raise BenchError(f"arrival run: {pin}'s flop moved {len(late)} times after REF, once after clk_dac expected")
        delays[pin] = float(late[0] - edge)
    return {"clk_dac": edge - float(ref[0]), "clock_to_q": delays}


def arrival_run(env, folder, register):
    """The code register's clock-to-output at this corner, in the core: the mean over the dac
    bits, both ways, with every bit's own delay."""
    work = Path(folder) / "arrival"
    deck, before = arrival_deck(env, register, ARRIVAL_WORD)
    simulate(work, "arrival", deck)
    data = waves.read_wrdata(work / "arrival.txt", ["ref", "clock"] + REGISTERED)
    found = arrival_figures(data, before, env["vdd"])
    word = [found["clock_to_q"][f"dac{bit}"] for bit in range(6)]
    return {**found, "mean": float(np.mean(word)), "least": float(min(word)), "most": float(max(word))}


# IMPULSE SENSITIVITY AND NOISE SOURCES

def kick_session(env, folder, rate, band, dac, period, probe):
    """One free-running transient with charge kicks spread over the cycle at each kicked node in turn."""
    work = Path(folder) / f"isf{rate}"
    work.mkdir(exist_ok=True)
    nodes = list(KICK_NODES)
    plan = []
    for index in range(KICKS):
        node = nodes[index % len(nodes)]
        turn = index // len(nodes)
        phase = (turn + (index % len(nodes)) / len(nodes)) / math.ceil(KICKS / len(nodes))
        plan.append((node, KICK_LEAD * period + index * KICK_SPACING * period + phase * period))
    stop = plan[-1][1] + (KICK_SPACING + 1) * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    extra = []
    for node in nodes:
        points = ["0 0"]
        for target, moment in plan:
            if target == node:
                points += [f"{moment:.6e} 0", f"{moment + KICK_WIDTH / 2:.6e} {peak:.6e}",
                           f"{moment + KICK_WIDTH:.6e} 0"]
        extra.append(f"Ikick_{node} 0 {node} pwl(" + " ".join(points) + ")")
    session = ring.Session(work)
    session.run("kicks", {**band_bits(band), **code_bits(dac), "sel_pin": 0, "ref_on": 0, "step_at": 1}, stop,
                KICK_STEP, [f"v({name})" for name in KICK_VECTORS])
    run_ring(env, work, f"isf{rate}", session, probe, extra)
    return work, plan


def impulse_sensitivity(work, plan, period, level):
    """Each kick's phase after out's rising edge and the delay that it caused per coulomb.

    The out edges are fitted at once to a slow cubic drift plus a step at every kick, so the
    run needs no kick-free twin; edges within 1.5 periods after a kick are left out.
    """
    time_axis, value = waves.read_wrdata(work / "kicks.txt", KICK_VECTORS)["out"]
    edges = waves.crossings(time_axis, value, level, "rise")
    edges = edges[edges > (KICK_LEAD - 6) * period]
    moments = np.array([moment for _, moment in plan])
    keep = np.ones(len(edges), dtype=bool)
    for moment in moments:
        keep &= ~((edges > moment) & (edges < moment + 1.5 * period))
    index = np.arange(len(edges), dtype=float)
    scale = index / index[-1]
    columns = [np.ones_like(index), index, scale ** 2, scale ** 3]
    columns += [(edges > moment).astype(float) for moment in moments]
    design = np.vstack(columns).T[keep]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BenchError(f"{work.name}: kicks too close together to separate their steps")
    solution, residual, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    fitted = design @ solution
    spread = float(np.std(edges[keep] - fitted))
    steps = solution[4:]
    found = {}
    for node in KICK_NODES:
        phases, delays = [], []
        for (target, moment), step in zip(plan, steps):
            if target != node:
                continue
            previous = edges[edges <= moment]
            if not len(previous):
                raise BenchError(f"kick at {moment * 1e9:.2f} ns: no edge of out before it")
            phases.append(((moment - previous[-1]) / period) % 1.0)
            delays.append(step / KICK_CHARGE)
        order = np.argsort(phases)
        found[node] = (np.array(phases)[order], np.array(delays)[order])
    return found, spread


def periodic(phases, values, at):
    return np.interp(at, phases, values, period=1.0)


def node_voltages(work, period, level):
    """Node voltages at PHASES points over a cycle before the first kick, and each node's slope."""
    names = KICK_VECTORS
    data = waves.read_wrdata(work / "kicks.txt", names)
    rises = waves.crossings(*data["out"], level, "rise")
    rises = rises[rises < (KICK_LEAD - 1) * period]
    if len(rises) < 3:
        raise BenchError("kick run: too few rising edges of out before the first kick")
    origin = rises[-2]
    phases = np.arange(PHASES) / PHASES
    moments = origin + phases * period
    found = {name: waves.levels_at(*data[name], moments) for name in names}
    slopes = {name: waves.levels_at(*data[name], moments + 2e-12) - waves.levels_at(*data[name], moments - 2e-12)
              for name in names}
    return phases, found, slopes


def forced_noise(env, folder, rate, band, dac, probe, voltages):
    """Current noise into each kicked node at every sampled phase, every ring node held at its level."""
    work = Path(folder) / f"noise{rate}"
    work.mkdir(exist_ok=True)
    extra = [".param " + " ".join(f"vf_{node}=0" for node in FORCED)] + NOISE_INPUT
    for node in FORCED:
        extra += [f"Rf_{node} {node} f_{node} 1 noisy=0", f"Vf_{node} f_{node} 0 {{vf_{node}}}"]
    lines = [f"alterparam {key} = {value}" for key, value in {**band_bits(band), **code_bits(dac), "sel_pin": 0,
                                                                "ref_on": 0}.items()]
    plot = 1
    files = {}
    for index in range(PHASES):
        lines += [f"alterparam vf_{node} = {voltages[node][index]:.6g}" for node in FORCED]
        lines.append("reset")
        for node in KICK_NODES:
            lines.append(f"noise v({node},f_{node}) Vnoise_in dec 3 1e3 1e10")
            name = f"n_{node}_{index}.txt"
            lines.append(f"wrdata {work}/{name} noise{plot}.onoise_spectrum")
            files[node, index] = work / name
            plot += 2
    simulate(work, f"noise{rate}", ring_deck(env, f"forced ring nodes at {rate} MHz", lines, probe, extra, klu=False))
    found = {}
    for key, path in files.items():
        rows = read_columns(path, 2)
        found[key] = (rows[:, 0], rows[:, 1] ** 2)
    return found


def read_columns(path, count, least=4):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != count or len(data) < least or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected rows of {count} finite numbers")
    return data


def control_noise(env, folder, rate, band, dac, probe):
    """Noise at both mirror gates with the ring held still, and each gate's voltage a DAC code."""
    work = Path(folder) / f"control{rate}"
    work.mkdir(exist_ok=True)
    lines = [f"alterparam {key} = {value}" for key, value in {**band_bits(band), "sel_pin": 1, "ref_on": 0}.items()]
    # plots are numbered in the order they are made, so the noise runs come first
    lines += [f"alterparam {key} = {value}" for key, value in code_bits(dac).items()]
    lines += ["reset", "noise v(iring) Vnoise_in dec 4 1e3 1e10", f"wrdata {work}/iring.txt noise1.onoise_spectrum",
              "noise v(vpb) Vnoise_in dec 4 1e3 1e10", f"wrdata {work}/vpb.txt noise3.onoise_spectrum"]
    levels = {}
    for code in (max(dac - NOISE_CODES, 0), min(dac + NOISE_CODES, 63)):
        lines += [f"alterparam {key} = {value}" for key, value in code_bits(code).items()]
        lines += ["reset", "op", f"wrdata {work}/op_{code}.txt v(iring) v(vpb)"]
        levels[code] = work / f"op_{code}.txt"
    simulate(work, f"control{rate}", ring_deck(env, f"mirror gate noise at {rate} MHz", lines, probe,
                                                    NOISE_INPUT, klu=False))
    low, high = (read_columns(levels[code], 4, 1)[0] for code in sorted(levels))
    span = max(levels) - min(levels)
    per_code = ((high[1] - low[1]) / span, (high[3] - low[3]) / span)
    iring = read_columns(work / "iring.txt", 2)
    vpb = read_columns(work / "vpb.txt", 2)
    if not np.allclose(iring[:, 0], vpb[:, 0]):
        raise BenchError("the two noise sweeps differ in frequency")
    return iring[:, 0], iring[:, 1], vpb[:, 1], per_code


def ring_sources(sensitivity, noise_map, phases, slopes, period):
    """White variance of a cycle and the flicker coefficient of the period, summed over the nodes."""
    white, flicker = 0.0, 0.0
    step = period / PHASES
    for node, weight in KICK_NODES.items():
        h = periodic(*sensitivity[node], phases)
        white_psd, flicker_k = [], []
        for index in range(PHASES):
            frequency, psd = noise_map[node, index]
            level_white = float(np.exp(np.interp(np.log(WHITE_HZ), np.log(frequency), np.log(psd))))
            level_low = float(np.exp(np.interp(np.log(FLICKER_HZ), np.log(frequency), np.log(psd))))
            white_psd.append(level_white)
            flicker_k.append(max(level_low - level_white, 0.0) * FLICKER_HZ)
        white_psd, flicker_k = np.array(white_psd), np.array(flicker_k)
        white += weight * float(np.sum(h ** 2 * white_psd / 2) * step)
        # rising and falling edges are set by different devices, whose flicker noise is independent
        rising = slopes[node] > 0
        for part in (rising, ~rising):
            flicker += weight * float(np.sum(h[part] * np.sqrt(flicker_k[part])) * step) ** 2
    return white, flicker


# FIT

def locking_band(params, rate):
    """The band that a band search picks (nearest the target at DAC 32) and the model's lock code there."""
    target = rate * 1e6
    band = min(range(64), key=lambda candidate: abs(params.frequency(candidate, CENTRE) - target))
    return band, int(round(frames.lock_code(params, band)))


def cpu_since(began):
    """CPU seconds of this process and its waited-for children since os.times() gave began."""
    done = os.times()
    return sum(getattr(done, name) - getattr(began, name) for name in ("user", "system", "children_user", "children_system"))


def fit(env, folder, noise_on=False, workers=WORKERS, rates=RATES, on_fit=None):
    """Measure the blocks at this corner and fit the model's parameters for the given rates."""
    rates = tuple(rates)
    if not rates or any(rate not in RATES for rate in rates) or len(set(rates)) != len(rates):
        raise BenchError(f"rates {rates}: 625, 500 or both")
    if ECHO_RATE not in rates:
        raise BenchError(f"kappa comes from the {ECHO_RATE} MHz core run, which rates {rates} leave out")
    began = os.times()
    with LEDGER_LOCK:
        LEDGER.clear()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = []
    level = env["vdd"] / 2
    register = read_register(env)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        arrival_job = pool.submit(arrival_run, env, folder, register)
        tdc_job = pool.submit(tdc_measure, env, folder)
        table = pool.submit(bands, env, folder, rates).result()
        chosen = {rate: nearest_band(table, rate * 1e6) for rate in rates}
        log.append("bands at DAC 32 (MHz): " + ", ".join(f"{band}:{hz / 1e6:.1f}" for band, hz in sorted(table.items())))
        details = {rate: pool.submit(dac_detail, env, folder, rate, chosen[rate], 1 / table[chosen[rate]])
                   for rate in rates}
        fits, taus, free = {}, {}, {}
        for rate in rates:
            codes, tau = details[rate].result()
            codes[CENTRE] = table[chosen[rate]]
            fits[rate] = dac_fit(codes)
            taus[rate] = tau
            gain, curve = fits[rate]
            target = rate * 1e6 / table[chosen[rate]] - 1
            roots = np.roots([curve, gain, -target]) if curve else np.array([target / gain])
            real = [root.real for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12 and -40 < root.real < 40]
            if not real:
                raise BenchError(f"{rate} MHz: band {chosen[rate]} cannot reach the target with the DAC")
            free[rate] = (chosen[rate], int(min(max(round(CENTRE + min(real, key=abs)), 0), 63)))
            log.append(f"{rate} MHz: band {chosen[rate]}, codes " + ", ".join(
                f"{code}:{hz / 1e6:.2f}" for code, hz in sorted(codes.items()))
                + f" MHz, DAC gain {gain * 1e6:.0f} ppm a code, curve {curve * 1e9:.0f} ppb, settling {tau * 1e9:.2f} ns,"
                f" free ring's lock code {free[rate][1]}")
        def stepcal_core():
            band, lock_code = free[STEPCAL_RATE]
            measured = tdc_job.result()
            levels = [measured["base"] + measured["ofs"][frames.OFS_CENTRE]]
            for cell in range(8):
                levels.append(levels[-1] + measured["steps"][cell][tdc.TRIM_RESET])
            return stepcal_run(env, folder, band, stepcal_code(lock_code), levels)

        stepcal_job = pool.submit(stepcal_core)
        def draft(rate, result, kappa, measured_tdc, tied_skew):
            """The model's parameters from one core run, its injection offset still zero."""
            band, dac = result["band"], result["dac"]
            alone = table[band] * (1 + fits[rate][0] * (dac - CENTRE) + fits[rate][1] * (dac - CENTRE) ** 2)
            # The ring runs at another frequency in the core than alone, so every band is scaled by
            # what the core's free-running frames show at the measured band and code.
            ratio = result["free_hz"] / alone
            return frames.Params(
                corner=env["corner"], source=f"model bench at {env['corner']}, on the netlists that signoff gives", ref_hz=rate * 1e6 / DIVIDE,
                band_points={b: hz * ratio for b, hz in table.items()}, dac_gain=fits[rate][0], dac_curve=fits[rate][1],
                dac_delay_s=frames.dac_arrival(result["path"]["clk_dac"], arrival_job.result()["mean"]),
                inject_delay_s=result["inject"], dac_tau_s=taus[rate],
                tdc_steps_s=measured_tdc["steps"], tdc_base_s=measured_tdc["base"], ofs_table_s=measured_tdc["ofs"],
                inj_offset_s=0.0, tied_skew_s=tied_skew, free_stop_s=free_stop(stepcal_job.result(), rate), kappa=kappa)

        def echo_core(rate):
            """The 625 MHz core run at the injected lock code, which a short finder run locates first.

            The echo and the level at lock are read where the loop locks: at the free ring's lock code
            the injected frames sit 60 to 150 ps off, and kappa fitted there was a third of the echo
            that the loop shows after a phase step at ss_hot.
            """
            found = core_run(env, folder, rate, *free[rate], steps=FINDER_STEPS, plan=FINDER)
            rough = draft(rate, found, 0.0, tdc_job.result(), 0.0)
            ideal = 8 * rough.period(found["band"], found["dac"]) - 1 / rough.ref_hz
            level = frames.echo_level(found["injected"], found["departures"], 0.0)
            rough = rough.replace(inj_offset_s=level - ideal)
            # the band that a band search picks, where the loop locks; the finder's own band where
            # that one was not measured, since the core run's figures scale the measured bands
            band, dac = locking_band(rough, rate)
            if band not in table:
                band, dac = found["band"], int(round(frames.lock_code(rough, found["band"])))
            dac = int(min(max(dac, 0), 63))
            finder_log.append(
                f"{rate} MHz finder core run at band {found['band']}, DAC {found['dac']} ({FINDER_STEPS} steps a cycle): "
                "injected frame errors " + " ".join(f"{value * 1e12:.2f}" for value in found["injected"])
                + f" ps, level {level * 1e12:.2f} ps; its injected lock code, band {band} at DAC {dac}, is where the "
                f"{rate} MHz core run is made")
            return core_run(env, folder, rate, band, dac)

        finder_log = []
        cores = {rate: pool.submit(echo_core, rate) if rate == ECHO_RATE else
                 pool.submit(core_run, env, folder, rate, *free[rate]) for rate in rates}
        probe = probe_subcircuit(env, folder) if noise_on else None
        kick_job, controls = None, {}
        if noise_on:
            band, dac = free[RING_NOISE_RATE]
            gain, curve = fits[RING_NOISE_RATE]
            ring_period = 1 / (table[band] * (1 + gain * (dac - CENTRE) + curve * (dac - CENTRE) ** 2))
            def kicks_and_noise():
                """The kicked run, then .noise at its node voltages, while the core runs go on."""
                work, plan = kick_session(env, folder, RING_NOISE_RATE, band, dac, ring_period, probe)
                phases, voltages, slopes = node_voltages(work, ring_period, level)
                noise_map = forced_noise(env, folder, RING_NOISE_RATE, band, dac, probe, voltages)
                return work, plan, phases, slopes, noise_map

            kick_job = pool.submit(kicks_and_noise)
            controls = {rate: pool.submit(control_noise, env, folder, rate, *free[rate], probe) for rate in rates}
        measured_tdc = tdc_job.result()
        core = {rate: job.result() for rate, job in cores.items()}

        log.extend(finder_log)
        echo = frames.fit_kappa(core[ECHO_RATE]["injected"], core[ECHO_RATE]["departures"])
        kappa = echo["kappa"]
        log.append(f"kappa = {kappa:.3f} from the {ECHO_RATE} MHz core run's injected frames, REF departures "
                   + " ".join(f"{value * 1e12:+.0f}" for value in core[ECHO_RATE]["departures"])
                   + f" ps, fit residual {echo['residual_s'] * 1e12:.2f} ps rms")
        params, power, lock, paths = {}, {}, {}, {}
        for rate in rates:
            result = core[rate]
            band, dac = result["band"], result["dac"]
            alone = table[band] * (1 + fits[rate][0] * (dac - CENTRE) + fits[rate][1] * (dac - CENTRE) ** 2)
            params_draft = draft(rate, result, kappa, measured_tdc, float(np.mean(core[ECHO_RATE]["tied"])))
            ideal = 8 * params_draft.period(band, dac) - 1 / params_draft.ref_hz
            if rate == ECHO_RATE:
                at_lock = float(np.mean(echo["levels_s"]))
            else:
                at_lock = frames.echo_level(result["injected"], result["departures"], kappa)
            params[rate] = params_draft.replace(inj_offset_s=at_lock - ideal)
            power[rate] = result["power"]
            paths[rate] = result["path"]
            lock[rate] = locking_band(params[rate], rate)
            tied = " ".join(f"{value * 1e12:.2f}" for value in result["tied"]) + " ps" if result["tied"] else "none"
            log.append(f"{rate} MHz core run at band {band}, DAC {dac}: free ring {result['free_hz'] / 1e6:.2f} MHz "
                       f"against {alone / 1e6:.2f} MHz alone, tied skew {tied}, injected frame errors "
                       + " ".join(f"{value * 1e12:.2f}" for value in result["injected"])
                       + f" ps, {at_lock * 1e12:.2f} ps at lock ({ideal * 1e12:.2f} ps from the free ring), REF to clk_ref"
                       f" {result['clk_ref'] * 1e9:.3f} ns, to clk_dac {result['path']['clk_dac'] * 1e9:.3f} ns, to the injected edge {result['inject'] * 1e9:.3f} ns, analog"
                       f" power {result['power'] * 1e3:.3f} mW; the model locks in band {lock[rate][0]} at DAC {lock[rate][1]}")
        code_step = {}
        checks = {rate: pool.submit(code_check, env, folder, rate, *lock[rate], params[rate].period(*lock[rate]))
                  for rate in rates}
        for rate, job in checks.items():
            band, dac = lock[rate]
            periods = job.result()
            direct, model = code_agreement(params[rate], band, periods)
            code_step[rate] = direct
            log.append(f"{rate} MHz DAC step at the lock, band {band}: ring alone {abs(direct) * 1e12:.3f} ps a code "
                       "through its periods " + ", ".join(f"{code}:{value * 1e12:.1f}" for code, value in sorted(periods.items()))
                       + f" ps; the fitted DAC curve {abs(model) * 1e12:.3f} ps a code over the same codes on the ring "
                       f"alone's period ({model / direct:.3f} of it); the loop's gain takes the ring alone's")
        arrival = arrival_job.result()
        log.append(f"code register: clk_dac to the DAC word {arrival['mean'] * 1e12:.0f} ps (dac bits "
                   f"{arrival['least'] * 1e12:.0f} to {arrival['most'] * 1e12:.0f} ps, band bits "
                   + " ".join(f"{arrival['clock_to_q'][f'band{bit}'] * 1e12:.0f}" for bit in range(6))
                   + f" ps), REF to clk_dac {arrival['clk_dac'] * 1e9:.3f} ns in its own run; DAC arrival "
                   + ", ".join(f"{rate} MHz {paths[rate]['clk_dac'] * 1e9:.3f} + {arrival['mean'] * 1e9:.3f} = "
                               f"{params[rate].dac_delay_s * 1e9:.3f} ns" for rate in rates)
                   + ", REF to clk_dac from each rate's core run")
        stepcal = stepcal_job.result()
        log.append(f"step calibration's state, {STEPCAL_RATE} MHz core run at band {stepcal['band']}, "
                   f"DAC {stepcal['dac']}, inj_en and cal_tie low, trims {tdc.TRIM_RESET}: ring period "
                   f"{stepcal['period'] * 1e12:.0f} ps, stop - start "
                   + " ".join(f"{value * 1e12:.0f}" for value in stepcal["readings"])
                   + f" ps, span {stepcal['span'] * 1e9:.2f} ns, {stepcal['inside']} of "
                   f"{len(stepcal['readings'])} frames inside the TDC's range; REF's STOP window opens at "
                   f"{stepcal['g0'] * 1e12:.0f} ps, the passed edge {stepcal['lag'] * 1e12:.0f} ps after ctset rises "
                   "(free_stop_s " + ", ".join(f"{rate} MHz {params[rate].free_stop_s * 1e12:.0f} ps" for rate in rates)
                   + ")")
        log.append(f"TDC trims {' '.join(map(str, measured_tdc['trim']))}, thresholds at them (ps) "
                   + " ".join(f"{value:.2f}" for value in measured_tdc["levels"]))
        if on_fit is not None:
            on_fit(dict(params), list(log), dict(paths))   # the parameters are whole; the noise runs go on

        sources = {}
        if noise_on:
            band, dac = free[RING_NOISE_RATE]
            work, plan, phases, slopes, noise_map = kick_job.result()
            sensitivity, _ = impulse_sensitivity(work, plan, ring_period, level)
            white, flicker = ring_sources(sensitivity, noise_map, phases, slopes, ring_period)
            transition = math.sqrt(white / 10)
            peak = {node: float(np.max(np.abs(sensitivity[node][1]))) for node in KICK_NODES}
            log.append(f"ring noise at {RING_NOISE_RATE} MHz, band {band}, DAC {dac}, for every rate: cycle jitter "
                       f"{math.sqrt(white) * 1e15:.1f} fs from white noise, flicker {flicker:.3g} s^2 (period spectrum K/f), "
                       "largest sensitivity " + ", ".join(f"{node} {value * 1e-3:.2f} ps/fC" for node, value in peak.items()))
        for rate, control_job in controls.items():
            band, dac = free[rate]
            frequency, iring_noise, vpb_noise, per_code = control_job.result()
            code_period = abs(params[rate].code_period(band, dac))
            # coherent sum of both gates, each carrying half of the period's sensitivity: an upper bound
            amplitude = code_period / 2 * (iring_noise / abs(per_code[0]) + vpb_noise / abs(per_code[1]))
            lsb = params[rate].lsb(measured_tdc["trim"], frames.OFS_CENTRE)
            sources[rate] = noise.Sources(
                ring_white_s2=white, ring_flicker_s2=flicker, control_hz=list(frequency),
                control_psd=list(amplitude ** 2), tdc_noise_s=transition * math.sqrt(TDC_STAGES), lsb_s=lsb,
                edge_s=transition * math.sqrt(BUFFER_STAGES), inject_s=transition * math.sqrt(INJECT_STAGES))
            log.append(f"{rate} MHz mirror gates {per_code[0] * 1e3:.2f} and {per_code[1] * 1e3:.2f} mV a code")
    cpu = cpu_since(began)
    with LEDGER_LOCK:
        log.append("ngspice CPU (s): " + ", ".join(f"{name} {value:.0f}" for name, value in sorted(LEDGER.items())))
    return Measurement(params=params, lock=lock, free=free, power_w=power, paths=paths, sources=sources,
                       code_step=code_step, log=log,
                       cpu_s=cpu)


def measure(env, folder, noise=False, workers=WORKERS, rates=RATES, on_fit=None):
    """The blocks at this corner and the fitted model, from block and core runs alone.

    rates names the rates to fit (625, 500 or both); 625 must be among them, since its core
    run fits kappa. No loop run takes part. Returns a Measurement:

    - params[rate]: frames.Params. band_points are the ring alone at DAC 32 of the measured
      bands, scaled by the core's free-running ring at the measured band and code; dac_gain
      and dac_curve the ring alone at five codes of the chosen band; dac_tau_s the delay plus
      time constant of the ring's period after a DAC step from 32 to 40 in that band, at this
      corner (period_settling); dac_delay_s frames.dac_arrival of REF to clk_dac in the core
      run and the code register's clock-to-output in the arrival run; inject_delay_s REF to the injected
      edge at ring_out; tdc_steps_s, tdc_base_s and ofs_table_s the TDC's trim walk,
      thresholds and offset bank alone; tied_skew_s the 625 MHz core's tied frame; kappa the echo fit
      of the 625 MHz core run's injected frames, whose REF edges step by +20 ps and back;
      inj_offset_s the injected frames' level at lock less 8 T - T_ref of the core's free ring.
      The 625 MHz core run is made at the injected lock code that a finder core run at the free
      ring's lock code (FINDER_STEPS a cycle, three injected frames) gives; the 500 MHz one at
      the free ring's lock code.
    - lock[rate]: the band that a band search picks and the model's injected lock code there.
    - free[rate]: the band and the free ring's lock code, where the DAC, noise and finder runs were made.
    - power_w[rate]: the analog power of the injected core run (W).
    - sources[rate]: noise.Sources, with noise only.
    - log: the lines to print; cpu_s: CPU seconds of this process and its simulators.

    - paths[rate]: the REF path's delays in the injected core run (ref_path), over its first
      DELAY_EDGES injected frames.

    on_fit, if given, is called with the parameters, the log so far and the paths as soon as both
    rates' parameters are fitted, before the noise runs are read.
    """
    return fit(env, folder, noise_on=noise, workers=workers, rates=rates, on_fit=on_fit)


# THE FIT, SHARED WITH THE LOOP BENCH

# The loop bench needs this corner's fit at 625 MHz, and in a signoff run it runs beside this
# bench on the same netlists. This bench holds SHARED_LOCK from its start until the fit is written
# to SHARED_FIT, so that the loop bench can wait for it and read it instead of making the same
# block runs again. The loop bench never holds anything that this bench waits for.
SHARED_LOCK = "fit.lock"
SHARED_FIT = "fit.json"
SHARED_RATES = RATES                # the loop bench's own fit, where none is shared, takes both rates too


def fit_inputs(env):
    """A digest of what the fit depends on beyond this checkout: the corner, the header and the cells.

    The cells file's comment lines name the bench that it was written for, so they are left out."""
    digest = hashlib.sha256()
    digest.update(f"{env['corner']} {env['vdd']} {env['temp']}\n".encode())
    digest.update(Path(env["header"]).read_bytes())
    for line in Path(env["netlist"]).read_text().splitlines():
        if not line.startswith("*"):
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def share_fit(env, folder, params, log, paths):
    """Write the fit for the loop bench, whole or not at all (a rename is atomic)."""
    with LEDGER_LOCK:
        ledger = dict(LEDGER)
    if sorted(paths) != sorted(params):
        raise BenchError(f"the REF path's delays are for rates {sorted(paths)}, the fit for {sorted(params)}")
    record = {"inputs": fit_inputs(env), "rates": list(params),
              "params": {str(rate): value.to_dict() for rate, value in params.items()},
              "paths": {str(rate): dict(value) for rate, value in paths.items()},
              "log": list(log), "cpu_by_run": ledger}
    path = Path(folder) / SHARED_FIT
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(record))
    partial.rename(path)


def shared_fit(env, other):
    """The fit that the model bench at this corner wrote in its folder other, once it is done; None
    when that bench is not running or has not begun, failed, or worked on other inputs."""
    lock = Path(other) / SHARED_LOCK
    if not lock.is_file():
        return None
    with open(lock) as handle:
        fcntl.flock(handle, fcntl.LOCK_SH)      # held by that bench until its fit is written
    path = Path(other) / SHARED_FIT
    if not path.is_file():
        return None
    record = json.loads(path.read_text())
    if record.get("inputs") != fit_inputs(env) or sorted(record.get("rates", [])) != sorted(SHARED_RATES):
        return None
    if sorted(record.get("paths", {})) != sorted(str(rate) for rate in SHARED_RATES):
        return None
    return record


# FIGURES

def coldstart(params, folder):
    """Cold start through the logic's RTL around the plant, when benches/logic.py offers it.

    params maps each rate to its fitted frames.Params."""
    try:
        import logic
    except ImportError:
        return None
    start = getattr(logic, "coldstart", None)
    if start is None:
        return None
    def one(rate):
        work = Path(folder) / f"coldstart{rate}"
        work.mkdir(parents=True, exist_ok=True)
        path = work / "params.json"
        params[rate].to_json(path)
        return start(str(path), rate, str(work))

    # both rates at once, each in its own folder and on its own core of the pool
    with concurrent.futures.ThreadPoolExecutor(len(RATES)) as pool:
        results = dict(zip(RATES, pool.map(one, RATES)))
    for rate, result in results.items():
        if "ok" not in result:
            raise BenchError(f"coldstart at {rate} MHz returned no ok: {result}")
    return results


def model_figures(measured, rate):
    """Bandwidth, random jitter and figure of merit at one rate, with the parts that made them."""
    params = measured.params[rate]
    band, dac = measured.lock[rate]
    linear = loop.from_params(params, band, dac, KI, frames.chip_trim(params), frames.OFS_CENTRE,
                              code_period_s=abs(measured.code_step[rate]))
    jitter = noise.contributions(linear, params, measured.sources[rate])
    power = measured.power_w[rate]
    return dict(bw_mhz=linear.bandwidth() / 1e6, rj_ps=jitter["total"] * 1e12,
                fom_db=noise.figure_of_merit(jitter["total"], power), power_mw=power * 1e3, gain=linear.gain,
                share=linear.share, lsb_ps=linear.lsb_s * 1e12,
                code_ps=linear.code_period_s * 1e12,
                parts={name: jitter[name] * 1e12 for name in ("ring", "control", "tdc", "edges")})


def main():
    parser = argparse.ArgumentParser(description="Block measurements, model fit and model figures at one corner.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args()
    began = os.times()
    env = spice_run.environment()
    folder = env["folder"]
    print(f"# model bench at {env['corner']}: figures are estimates from simulated sensitivities and device noise "
          "(schematic)", flush=True)
    # The cold starts need the fitted parameters alone, so they run beside the noise runs
    cold = concurrent.futures.ThreadPoolExecutor(1)
    started_job = {}
    with open(folder / SHARED_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        def publish(params, log, paths):
            share_fit(env, folder, params, log, paths)
            fcntl.flock(lock, fcntl.LOCK_UN)
            started_job["job"] = cold.submit(coldstart, dict(params), folder)

        try:
            measured = measure(env, folder, noise=True, workers=args.workers, on_fit=publish)
        finally:
            cold.shutdown(wait=True)
    for line in measured.log:
        print("# " + line)
    figures = {}
    for rate in RATES:
        measured.params[rate].to_json(folder / f"params_{rate}.json")
        found = model_figures(measured, rate)
        parts = found["parts"]
        print(f"# {rate} MHz: loop gain {found['gain']:.3f}, share {found['share']:.3f} (unsettled at the first frame's "
              f"end {measured.params[rate].unsettled():.3f}), LSB {found['lsb_ps']:.2f} ps, "
              f"{found['code_ps']:.2f} ps a code; jitter (ps) ring {parts['ring']:.2f}, DAC and bias "
              f"{parts['control']:.2f}, TDC {parts['tdc']:.2f}, buffer and injected edge {parts['edges']:.2f}")
        figures[f"bw_{rate}_mhz"] = found["bw_mhz"]
        figures[f"rj_{rate}_ps"] = found["rj_ps"]
        figures[f"fom_{rate}_db"] = found["fom_db"]
        figures[f"power_{rate}_mw"] = found["power_mw"]
    figures["kappa"] = measured.params[ECHO_RATE].kappa
    failure = None
    try:
        if "job" not in started_job:
            raise BenchError("the fit was never published, so no cold start ran")
        started = started_job["job"].result()
    except Exception as error:  # the other figures still print, and the bench then fails
        started, failure = None, f"coldstart failed: {type(error).__name__}: {error}"
    if started is None:
        print("# coldstart: no result, so no coldstart_ok is printed"
              + ("" if failure else " (benches/logic.py has no coldstart() yet)"))
    else:
        for rate, result in started.items():
            print(f"# coldstart at {rate} MHz: " + ", ".join(f"{key} {value}" for key, value in result.items()))
        figures["coldstart_ok"] = int(all(bool(result["ok"]) for result in started.values()))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    # the whole bench: its fit's block and core runs, the noise runs and the cold starts
    cpu = cpu_since(began)
    print(f"cpu_s = {cpu:.1f}")
    if failure:
        raise BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError, frames.ModelError, loop.LoopError, noise.NoiseError, OSError,
            ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
