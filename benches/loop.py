#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import json
import os
import sys
import threading
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import cores  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import frames as model_frames  # noqa: E402

REF_HZ = 78.125e6
DIVIDE = 8
KI = 3                      # Ki = 3/16, the filter's reset gain (KI_RESET in rtl/mdll_ctrl.sv)
TRIM_MID = 8
OFS_MID = 16
# The closure and settling runs enter one code above the model's injected lock code, so the
# first frames err early (at 50 steps a cycle the ring runs about a code slower than at 223). The lock counter counts every frame within one LSB, so a DAC
# further off walks more than a code through the counted frames (doc/notes/loop-lock-window.md).
CLOSURE_OFFSET = 1
SETTLING_OFFSET = 1         # the settling run's stand-ins are fitted to the model's ring
FIRST_EDGE = 2e-9
FIRST_ROW_FRAME = 3         # REF edge of the logic's first trace row: injection is armed two frames after reset
LOCK_COUNT = 32             # the lock detector's count of good frames

# RUN LENGTHS
# The closure and settling runs stop at the clk_ref edge that raises the lock flag, so their
# judged frames are the lock counter's own; the frame count below only bounds a loop that
# never locks. The runs started in lock carry ten injected frames: two of arming, then the
# state frame, then the step and its response.
CLOSURE_LIMIT = FIRST_ROW_FRAME + 16 + LOCK_COUNT
IN_LOCK_FRAMES = FIRST_ROW_FRAME + 10
STEP_FRAME = FIRST_ROW_FRAME + 3     # first REF edge that carries a step
JUDGED_FROM = FIRST_ROW_FRAME + 2    # first REF edge of the twin's frames that give DJ, duty and power
PHASE_STEP = 30e-12         # REF phase step, REF late
FREQUENCY_STEP_CODES = 3    # REF period step in DAC codes of frame error, within the TDC's range
TRACE_MARGIN = 0.5e-9       # a run ends this long after its last clk_ref edge
COUNT_GUARD = 3e-12         # a frame this close to a threshold may read either code: the tdc bench's
                            # thresholds come from its own drivers, not from div_sel's gates
CODE_MARGIN = 1e-12         # a model frame this close to a threshold may read either code
MIN_PEAK = 10e-12           # a step response smaller than this cannot be compared
TWIN_MATCH = 0.5e-12        # largest difference of a stepped run from its twin before the step

# TIME STEPS
# The closure and settling runs take 50 steps a ring cycle, the runs that give frame errors,
# jitter and duty 223 (7.17 ps): at exactly 8 ps a run stopped on a REF edge with 'timestep too
# small'. ngspice keeps one maximum step through a run, so the fine step holds from time zero.
# The tt twin deck of a CI run, rerun four times side by side at 223, 150, 100 and 70 steps,
# took 437, 315, 295 and 279 CPU-s, and its frame errors moved by up to 2.1, 4.6 and 8.2 ps
# against 223 (doc/notes/loop-time-step.md), so the fine step stays.
# While designing, GEMLINE_LOOP_STOP=offset ends the bench once the band, trims, offset and
# stand-ins are chosen.
COARSE_STEPS = 50
FINE_STEPS = 223
WHOLE_LOOP_CORNERS = ("tt",)  # corners at which the whole transistor loop runs
PARALLEL_RUNS = 6

CORE = ROOT / "spice" / "mdll_core.spice"
STANDINS = ROOT / "benches" / "standins"
LOAD_SIDE_UM = 4.6          # about 50 fF of MIM capacitor, the serializer's clock load
WAVES = ["ref", "start", "stop", "clk", "supply", "locked"]
SEL_SHARE = 0.7             # the stand-in divider's SEL width in ring periods: past the injected
                            # edge (half a period after SEL rises) and before ring_in's next turn
OPEN_SHARE = 0.25           # its STOP gate opens this far into the window, clear of ring_out's fall
LAG_FLOOR = 1e-12           # the stand-in ring's least lag, which leaves it unlagged
DAC_CHECK_CODES = 4         # the stand-in check steps the DAC this many codes either side of lock
DAC_CHECK_CYCLES = (10, 36) # ring cycles before the DAC step's REF edge and in all
STANDIN_CYCLES = (8, 24)    # ring cycles before the stand-in ring's frequency is read, and in all

TRIM_NETS = [f"t{cell}_{bit}" for cell in range(8) for bit in range(4)]
PORTS = (["ref", "clk"] + [f"band{bit}" for bit in range(6)] + [f"dac{bit}" for bit in range(6)] + TRIM_NETS
         + [f"o{bit}" for bit in range(5)] + ["inj_en", "cal_tie"] + [f"q{bit}" for bit in range(8)]
         + ["q_cal", "div_clk", "clk_ref", "vdd", "vss"])

CPU = {}                    # ngspice CPU seconds by run
CPU_LOCK = threading.Lock()
BENCH = {}


def model_bench():
    """benches/model.py, loaded by path once, since its name would hide the model package."""
    if "model" not in BENCH:
        spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        BENCH["model"] = module
    return BENCH["model"]


def register_start(env, levels):
    """.ic lines that start the code register at the DAC holding the band and dac bits of levels."""
    bench = model_bench()
    held = {net: level for net, level in levels.items() if net in bench.REGISTERED}
    return "\n".join(bench.register_ic(bench.read_register(env), held, env["vdd"]))


def simulate(folder, name, deck, label=None):
    """One ngspice run through the core pool; its CPU goes into CPU under label."""
    log, seconds = spice_run.run_timed(folder, name, deck)
    with CPU_LOCK:
        CPU[label or name] = CPU.get(label or name, 0.0) + seconds
    return log, seconds


# DECK PIECES

def models(env, standins):
    """The cells, with the named blocks replaced by stand-ins (ngspice keeps the first definition).

    standins lists block names, whose stand-ins are taken as they stand, or maps names to fitted copies.
    """
    if not isinstance(standins, dict):
        standins = {block: STANDINS / (block + ".spice") for block in standins}
    lines = [f".include {path}" for _, path in sorted(standins.items())]
    return "\n".join(lines + [f".include {env['netlist']}", f".include {CORE}"])


def static_drivers(levels, changes=None, at=None):
    """Logic levels on core inputs, each through a kit inverter as from the logic's output cells.

    changes maps nets to the level they take at time at, with a 30 ps edge.
    """
    changes = changes or {}
    lines = []
    for net, level in levels.items():
        source = "0" if level else "{vdd}"
        if net in changes and changes[net] != level:
            after = "0" if changes[net] else "{vdd}"
            source = f"pwl(0 {source} {at:.6e} {source} {at + 30e-12:.6e} {after})"
        lines.append(f"Vset_{net} set_{net} vss {source}")
        lines.append(f"Xset_{net} set_{net} vss vss vdd_dig vdd_dig {net} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def core_instance():
    return "X1 " + " ".join(PORTS) + " mdll_core"


def supplies(vdd):
    return "\n".join([f"Vdd vdd 0 {vdd}", f"Vdd_dig vdd_dig 0 {vdd}", "Vss vss 0 0",
                      f"XCload clk vss {spice_run.KIT_CAP} w={LOAD_SIDE_UM} l={LOAD_SIDE_UM}"])


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def trim_bits(trim):
    return {f"t{cell}_{bit}": (code >> bit) & 1 for cell, code in enumerate(trim) for bit in range(4)}


def ref_source(vdd, frames, step_at=None, step=0.0, period_step=0.0):
    """REF from a 50 ohm source with 100 ps edges.

    From edge step_at on, every edge is late by step, plus period_step for each frame from there,
    so that frame step_at is longer by step + period_step and each later frame by period_step.
    """
    period, edge = 1 / REF_HZ, 100e-12
    points = [(0.0, 0.0)]
    for frame in range(frames):
        shift = 0.0
        if step_at is not None and frame >= step_at:
            shift = step + (frame - step_at + 1) * period_step
        start = FIRST_EDGE + frame * period + shift
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    text = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    return f"Vref ref_source vss pwl({text})\nRref ref_source ref 50"


def time_step(steps=FINE_STEPS):
    return 1 / (REF_HZ * DIVIDE * steps)


# BAND CHOICE

def free_ring_deck(env, standins, levels, title, changes=None, at=None, ref_edge=None):
    """The core with the ring free at static codes. The code register at the DAC loads a change of
    band or dac only on clk_dac, so such a change needs the one REF edge at ref_edge (s)."""
    vdd = env["vdd"]
    ref = "Vref ref vss 0"
    if ref_edge is not None:
        ref = f"Vref ref vss pwl(0 0 {ref_edge:.6e} 0 {ref_edge + 100e-12:.6e} {vdd:g})"
    return "\n".join([
        title,
        f".include {env['header']}",
        models(env, standins),
        f".include {env['cells']}",
        supplies(vdd),
        ref,
        core_instance(),
        static_drivers(levels, changes, at),
        ".ic v(x1.ring_out)=0",
        register_start(env, levels),
        ".option klu"])


def model_band(params):
    """The band nearest 625 MHz at DAC 32 among the bands that the model bench measured (scaled to the
    core by its free-running frames), the ring there at DAC 0, 32 and 63 (Hz), and the model's
    injected lock code in it (not rounded).

    The model bench's 625 MHz core run is made at this lock code, so its injection offset is read
    where the loop locks (doc/notes/model-echo-at-lock.md).
    """
    target = REF_HZ * DIVIDE
    band = nearest_band({b: params.frequency(b, 32) for b in params.band_points}, target)
    lower = [b for b in params.band_points if b < band]
    upper = [b for b in params.band_points if b > band]
    if not lower or not upper:
        raise BenchError(f"band {band}: the model bench measured no band on both sides of it")
    points = {code: params.frequency(band, code) for code in (0, 32, 63)}
    try:
        code = model_frames.lock_code(params, band)
    except model_frames.ModelError as error:
        raise BenchError(f"the model bench's fit: {error}") from error
    return band, points, code


def nearest_band(frequencies, target):
    """The band whose frequency lies nearest the target; a tie goes to the lower band."""
    if not frequencies:
        raise BenchError("no band was measured")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


# TDC TRIM, THRESHOLDS AND OFFSET

def tdc_calibration(env, folder, choose):
    """Trim codes from the TDC bench's own search at this corner, and thresholds at the offset codes
    that choose() asks for.

    choose(centres) takes the zero bin's centre (s) at each offset code, from the thresholds at the
    middle code and the bank's shift at every code, and returns the codes whose thresholds the loop
    needs; the calibration then reads those in full.
    """
    import tdc

    work = folder / "tdc"
    work.mkdir(exist_ok=True)
    arguments = (work, env["header"], env["netlist"], env["cells"], env["vdd"])
    held = {}

    def pick(middle, shifts):
        centre = 0.5 * (middle[3] + middle[4])
        held["centres"] = {code: (centre + shift) * 1e-12 for code, shift in enumerate(shifts)}
        held["chosen"] = choose(held["centres"])
        return held["chosen"]

    found = tdc.calibrate(*arguments, choose=pick)
    if "centres" not in held:
        raise BenchError("the TDC's calibration never asked for the offset codes")
    return found, held["centres"], held["chosen"]


def offset_code(centres, skew):
    """The offset code whose zero bin is centred nearest the tied skew (s).

    centres maps offset codes to their zero bin's centre (s). A code at the end of the codes given
    fails unless it is the bank's own end, since the nearest one may lie beyond.
    """
    if not centres:
        raise BenchError("no offset code has a zero-bin centre")
    codes = sorted(centres)
    values = [centres[code] for code in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise BenchError("zero-bin centres do not rise with the offset code: "
                         + ", ".join(f"{code}:{centres[code] * 1e12:.1f}" for code in codes))
    chosen = min(codes, key=lambda code: abs(centres[code] - skew))
    if len(codes) > 1 and chosen in (codes[0], codes[-1]) and chosen not in (0, model_frames.OFS_CODES - 1):
        raise BenchError(f"offset code {chosen} ends the codes read ({codes[0]} to {codes[-1]}): the tied skew of "
                         f"{skew * 1e12:.1f} ps may need one beyond")
    return chosen


def thresholds_at(found, code):
    """The eight thresholds (s) at one offset code, checked ascending."""
    values = np.asarray(found["thresholds_ps"].get(code, []), dtype=float) * 1e-12
    if values.shape != (8,) or np.any(np.diff(values) <= 0):
        raise BenchError(f"offset code {code}: thresholds are not eight ascending values: {values}")
    return values


def code_window(thresholds):
    """Input delays (s) over which the TDC reads -1, 0 or +1, from the eight thresholds (s)."""
    values = np.asarray(thresholds, dtype=float)
    return float(values[2]), float(values[5])


# MODEL PARAMETERS

def model_parameters(env, folder, ready=None):
    """The frame model's parameters at 625 MHz from the model bench's block runs at this corner,
    the bench's log lines, and the REF path's delays in its 625 MHz core run (model.ref_path).

    In a signoff run the model bench at this corner runs beside this one, in the folder
    spec/model/CORNER next to this one's spec/loop/CORNER, and shares its fit: once ready is set
    (the TDC's trim search has run, by when a model bench started beside this one holds its lock),
    the fit is read from there if that bench is at work on the same inputs, and made here with the
    same block runs and rates otherwise. Both give the same parameters.
    """
    bench = model_bench()
    if ready is not None:
        ready.wait()
    other = folder.parent.parent / "model" / folder.name
    shared = bench.shared_fit(env, other)
    if shared is not None:
        with CPU_LOCK:
            CPU["model_blocks"] = 0.0
        lines = [f"(read from the model bench's fit at this corner, {other.relative_to(folder.parent.parent)}, "
                 f"whose block runs took {sum(shared['cpu_by_run'].values()):.0f} s of ngspice CPU there)"]
        return (model_frames.Params.from_dict(shared["params"]["625"]), lines + list(shared["log"]),
                dict(shared["paths"]["625"]))
    work = folder / "model"
    found = bench.measure(env, work, noise=False, rates=bench.SHARED_RATES)
    params = found.params[625]
    lines = list(found.log)
    with bench.LEDGER_LOCK:
        seconds = float(sum(bench.LEDGER.values()))
    with CPU_LOCK:
        CPU["model_blocks"] = seconds
    return model_frames.Params.from_dict(params.to_dict()), lines, dict(found.paths[625])


# STAND-IN FIT

def standin_copy(folder, block, values):
    """A copy of a block's stand-in in folder with its .param line set to values."""
    lines = (STANDINS / f"{block}.spice").read_text().splitlines()
    head = next((index for index, line in enumerate(lines) if line.startswith(".subckt")), len(lines))
    found = [index for index, line in enumerate(lines[:head]) if line.startswith(".param ")]
    if len(found) != 1:
        raise BenchError(f"the {block} stand-in must hold exactly one top-level .param line")
    names = [word.split("=")[0] for word in lines[found[0]].split()[1:]]
    if sorted(names) != sorted(values):
        raise BenchError(f"the {block} stand-in's parameters are {names}, the fit gives {sorted(values)}")
    lines[found[0]] = ".param " + " ".join(f"{name}={values[name]:.6g}" for name in names)
    path = Path(folder) / f"{block}_fitted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ring_guess(band, table):
    """Stand-in ring parameters before its own run: the chosen band's frequency at DAC 32, a unit
    current exponent, and the band step from the nearest measured neighbours."""
    lower = [b for b in table if b < band]
    upper = [b for b in table if b > band]
    if not lower or not upper:
        raise BenchError(f"band {band} has no measured band on both sides")
    low, high = max(lower), min(upper)
    step = (table[high] / table[low]) ** (1 / (high - low))
    return {"ro_f0": table[band], "ro_band": band, "ro_step": step, "ro_imid": 100e-6, "ro_alpha": 1.0,
            "ro_tau": LAG_FLOOR}


def fit_ring(guess, target, measured):
    """Stand-in ring parameters that give the transistor ring's frequencies at DAC 0, 32 and 63.

    target and measured map those codes to frequencies (Hz): the transistor ring's, and the
    stand-in's with the guess in the loop's own loads. measured also maps them to the DAC's
    current into the stand-in (A), under "current". The exponent fits the transistor ring's span
    to the DAC's current ratio, and the frequency scale takes out the loads, which slow the
    stand-in by a factor that its own run shows.
    """
    current = measured["current"]
    for code in (0, 32, 63):
        if not (target[code] > 0 and measured[code] > 0 and current[code] > 0):
            raise BenchError(f"stand-in fit: no positive figure at DAC {code}")
    if not current[0] < current[32] < current[63]:
        raise BenchError(f"stand-in fit: the DAC's current does not rise with the code: {current}")
    if not target[0] < target[63]:
        raise BenchError("stand-in fit: the transistor ring does not speed up with the DAC code")
    alpha = np.log(target[63] / target[0]) / np.log(current[63] / current[0])
    load = measured[32] / (guess["ro_f0"] * (current[32] / guess["ro_imid"]) ** guess["ro_alpha"])
    return {**guess, "ro_f0": target[32] / load, "ro_imid": current[32], "ro_alpha": float(alpha)}


def fit_lag(transistor_s, standin_s):
    """The stand-in ring's lag (s): the transistor ring's 63 % time after a DAC step less the
    stand-in's without a lag, since a first-order lag adds about its own time constant to the
    period's 63 % point; at least LAG_FLOOR."""
    if not (transistor_s > 0 and standin_s > 0):
        raise BenchError(f"stand-in lag: 63 % times of {transistor_s:.3g} and {standin_s:.3g} s")
    return max(transistor_s - standin_s, LAG_FLOOR)


def fit_divider(delays, ring_hz):
    """Stand-in divider delays from the transistor divider's REF path at this corner."""
    missing = [key for key in ("ref_inj", "clk_rt_after_start", "clk_ref_after_rt", "clk_ref", "clk_dac")
               if key not in delays]
    if missing:
        raise BenchError("stand-in divider: the REF path has no " + ", ".join(missing))
    values = {"ds_hold": delays["ref_inj"], "ds_rt": delays["clk_rt_after_start"], "ds_ref": delays["clk_ref_after_rt"],
              "ds_dac": delays["clk_dac"] - delays["clk_ref"], "ds_sel": SEL_SHARE / ring_hz, "ds_tail": 0.5e-9,
              "ds_open": OPEN_SHARE / ring_hz}
    if any(value <= 0 for value in values.values()):
        raise BenchError(f"stand-in divider: a delay is not positive: {values}")
    return values


def standin_ring_run(env, folder, values):
    """The ring stand-in free-running at DAC 0, 32 and 63 in the settling run's loads: frequency (Hz)
    and the DAC's current (A).

    DAC, bias and output buffer are transistors as in that run, and the divider is its stand-in,
    whose bridges do not load the ring. The TDC hangs on the divider's outputs, so its stand-in
    serves here. Each code has a deck of its own, with the code register at the DAC started at
    that code: in one session the stand-in divider's digital nodes kept their last state from run
    to run, so no clk_dac edge came to load the altered code and all three runs read DAC 0.
    """
    vdd = env["vdd"]
    name = "standin_ring"
    path = standin_copy(folder, "ring_osc", values)
    period = 1 / (REF_HZ * DIVIDE)
    settle, cycles = STANDIN_CYCLES
    band = int(values["ro_band"])
    found = {"current": {}}
    for dac in (0, 32, 63):
        label = f"{name}_{dac}"
        levels = {**bits("band", band, 6), **bits("dac", dac, 6), "inj_en": 0, "cal_tie": 0,
                  **trim_bits([TRIM_MID] * 8), **bits("o", OFS_MID, 5)}
        deck = "\n".join([
            "Gemline ring stand-in in the loop's loads",
            f".include {env['header']}",
            models(env, {"ring_osc": path, "div_sel": STANDINS / "div_sel.spice",
                         "vernier_tdc": STANDINS / "vernier_tdc.spice"}),
            f".include {env['cells']}",
            supplies(vdd),
            "Vref ref vss 0",
            core_instance(),
            static_drivers(levels),
            ".ic v(x1.ring_out)=0",
            register_start(env, levels),
            ".control", "set num_threads=1", "save v(x1.ring_out) v(x1.iring)",
            f"tran {period / COARSE_STEPS:.4g} {cycles * period:.4g}", f"wrdata {label}.txt v(x1.ring_out) v(x1.iring)",
            ".endc", ".end", ""])
        simulate(folder, label, deck, label=name)
        waves = measure.read_wrdata(Path(folder) / f"{label}.txt", ["out", "iring"])
        time, value = waves["out"]
        keep = time > settle * period
        found[dac] = measure.frequency(time[keep], value[keep], vdd / 2)
        time, sense = waves["iring"]
        found["current"][dac] = float(np.mean(sense[keep])) / 1e3   # across the stand-in's 1 kohm
    return found


def standin_fit(env, folder, band, table, target):
    """The ring stand-in fitted in two passes of its own run, so that the loads' share of the
    frequency is taken at the fitted exponent. target maps DAC 0, 32 and 63 to the transistor
    ring's frequency (Hz). Returns the parameters and the last run's figures."""
    values = ring_guess(band, table)
    for _ in range(2):
        measured = standin_ring_run(env, folder, values)
        values = fit_ring(values, target, measured)
    return values, measured


def dac_step_run(env, folder, name, standins, band, before, after):
    """The free ring's cycles across a DAC step from code before to after: each cycle's period less
    the mean before the step (s), from the step on, and the time of the step (s).

    The new code goes to the core's pins with a REF edge, whose clk_dac loads it into the register
    at the DAC, and the step is timed where the register's changed outputs cross mid-supply.
    Every block is transistors but those named in standins (a list or a map to fitted copies);
    the TDC's stand-in serves as in the band sweep, since nothing gates its inputs.
    """
    vdd = env["vdd"]
    period = 1 / (REF_HZ * DIVIDE)
    lead, cycles = DAC_CHECK_CYCLES
    at = lead * period
    levels = {**bits("band", band, 6), **bits("dac", before, 6), "inj_en": 0, "cal_tie": 0,
              **trim_bits([TRIM_MID] * 8), **bits("o", OFS_MID, 5)}
    if isinstance(standins, dict):
        blocks = {**standins, "vernier_tdc": STANDINS / "vernier_tdc.spice"}
    else:
        blocks = sorted({*standins, "vernier_tdc"})
    changed = [net for net, level in bits("dac", after, 6).items() if level != levels[net]]
    if not changed:
        raise BenchError(f"DAC step from {before} to {after}: no bit changes")
    register = model_bench().read_register(env)
    outputs = [f"v(x1.{register['flops'][net]['out']})" for net in changed]
    saved = " ".join(["v(x1.ring_out)"] + outputs)
    deck = free_ring_deck(env, blocks, levels, "Gemline free ring across a DAC step", bits("dac", after, 6), at, at)
    deck += "\n" + "\n".join([".control", "set num_threads=1", f"save {saved}",
                               f"tran {period / COARSE_STEPS:.4g} {cycles * period:.4g}",
                               f"wrdata {name}.txt {saved}", ".endc", ".end", ""])
    simulate(folder, name, deck)
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["out"] + changed)
    time, value = data["out"]
    return step_periods(measure.crossings(time, value, vdd / 2, "rise"), register_step(data, changed, levels, at, vdd))


def register_step(data, changed, levels, at, vdd):
    """The time (s) of a code step at the DAC: the mean of the register outputs' mid-supply
    crossings after time at, each changed output crossing once, the way its bit moves."""
    found = []
    for net in changed:
        time, value = data[net]
        edges = measure.crossings(time, value, vdd / 2, "fall" if levels[net] else "rise")
        late = edges[edges > at]
        if len(late) != 1:
            raise measure.MeasureError(f"the register's {net} crossed {len(late)} times after the step's REF edge, "
                                       "once expected")
        found.append(float(late[0]))
    return float(np.mean(found))


def step_periods(rises, at, settle=3):
    """Each cycle's period less the mean of the cycles before a step at time at (s), for the cycles
    that end after it. The first settle cycles are left out of the mean as the ring's start."""
    rises = np.asarray(rises, dtype=float)
    periods = np.diff(rises)
    ends = rises[1:]
    early = periods[settle:][ends[settle:] <= at]
    if len(early) < 3:
        raise measure.MeasureError(f"{len(early)} whole cycles before the DAC step, at least 3 needed")
    late = periods[ends > at]
    if len(late) < 4:
        raise measure.MeasureError(f"{len(late)} cycles after the DAC step, at least 4 needed")
    return late - float(np.mean(early)), ends[ends > at] - at


def settling_figures(changes, times):
    """The final period change (s, the mean of the last three cycles) and the time (s) at which the
    change first reaches 63 % of it, interpolated between cycle ends."""
    changes = np.asarray(changes, dtype=float)
    final = float(np.mean(changes[-3:]))
    if final == 0:
        raise measure.MeasureError("the DAC step does not move the period")
    share = changes / final
    reached = np.nonzero(share >= 1 - np.exp(-1))[0]
    if len(reached) == 0:
        raise measure.MeasureError("the period never reaches 63 % of its final change")
    k = int(reached[0])
    if k == 0:
        return final, float(times[0])
    t = times[k - 1] + (1 - np.exp(-1) - share[k - 1]) * (times[k] - times[k - 1]) / (share[k] - share[k - 1])
    return final, float(t)

# LOOP

def loop_run(env, folder, standins, band, dac, trim, ofs, name, frames, steps, clk_ref_s, step_at=None, step=0.0,
             period_step=0.0, ki=KI, until_lock=False, ready=None):
    """One closed-loop run entered by preset; returns its waves and the logic's trace.

    The run ends TRACE_MARGIN after the clk_ref edge of REF edge frames - 1, clk_ref_s after it,
    or with until_lock as soon as the logic raises its lock flag. ready, an event, is set once the
    logic is compiled and the run asks for a core.
    """
    folder = folder / name
    folder.mkdir(exist_ok=True)
    vdd = env["vdd"]
    logic = cosim.logic_block(folder, band=band, dac=dac, trim=trim, ofs=ofs, ki=ki, vdd=vdd)
    stop = FIRST_EDGE + (frames - 1) / REF_HZ + clk_ref_s + TRACE_MARGIN
    saved = "v(ref) v(x1.start) v(x1.stop) v(clk) i(vdd) v(locked)"
    control = [".control", "set num_threads=1", f"save {saved}"]
    if until_lock:
        armed = FIRST_EDGE + FIRST_ROW_FRAME / REF_HZ
        control.append(f"stop when time > {armed:.6e} when v(locked) > {vdd / 2:g}")
    deck = "\n".join([
        "Gemline closed loop",
        f".include {env['header']}",
        models(env, standins),
        logic,
        supplies(vdd),
        ref_source(vdd, frames, step_at, step, period_step),
        core_instance(),
        ".ic v(x1.ring_out)=0",
        register_start(env, {**bits("band", band, 6), **bits("dac", dac, 6)}),
        ".option klu",
        *control,
        f"tran {time_step(steps):.4g} {stop:.4g}", f"wrdata loop.txt {saved}", ".endc", ".end", ""])
    if ready is not None:
        ready.set()
    simulate(folder, "loop", deck, label=name)
    return read_run(folder)


def read_run(folder):
    """The saved waves of a loop run and the logic's frame trace."""
    waves = measure.read_wrdata(Path(folder) / "loop.txt", WAVES)
    return waves, measure.read_trace(Path(folder) / cosim.TRACE_NAME)


def frame_index(time):
    """The REF edge (counted from 0 at FIRST_EDGE) nearest before a time (s)."""
    return int(np.floor((time - FIRST_EDGE) * REF_HZ + 0.05))


def judge(waves, trace, vdd, first, last):
    """Jitter, duty, power and frame errors over the frames from REF edge first to REF edge last.

    The trace must hold one row for each of those frames, at the clk_ref edge that follows its
    REF edge.
    """
    period = 1 / REF_HZ
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise measure.MeasureError("no wave of " + ", ".join(missing))
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 5:
        raise measure.MeasureError(f"trace: expected rows of 5 fields, got shape {trace.shape}")
    if not last > first:
        raise measure.MeasureError(f"judged frames {first} to {last}: none")
    ref = measure.crossings(*waves["ref"], vdd / 2, "rise")
    edges = np.array([edge for edge in ref if first <= frame_index(edge) <= last])
    if len(edges) != last - first + 1:
        raise measure.MeasureError(f"{len(edges)} REF edges over frames {first} to {last}, {last - first + 1} needed")
    opened, closed = edges[0], edges[-1]

    rows = trace[(trace[:, 0] > opened) & (trace[:, 0] < closed)]
    if len(rows) != last - first:
        raise measure.MeasureError(f"{len(rows)} clk_ref edges in the trace over the judged frames, "
                                   f"{last - first} expected")
    found = {"frames": (first, last), "frame_error_ps": frame_rows(waves, rows, vdd)[:, 5] * 1e12,
             "lock_code": int(np.round(np.median(rows[:, 2]))),
             "mean_code": float(np.mean(rows[:, 2] + rows[:, 3] / 16))}

    time, clk = waves["clk"]
    rises = measure.crossings(time, clk, vdd / 2, "rise")
    jitter = measure.deterministic_jitter(rises, edges, DIVIDE)
    found["dj_pp_ps"] = jitter.peak_to_peak * 1e12
    found["injected_ps"] = jitter.injected_worst * 1e12
    found["cycle_ps"] = measure.cycle_deviations(rises, edges, DIVIDE).mean(axis=0) * 1e12
    keep = (time > opened) & (time < closed)
    duty = measure.duty_cycles(time[keep], clk[keep], vdd / 2)
    found["duty_min_pct"], found["duty_max_pct"] = float(duty.min()), float(duty.max())
    time, current = waves["supply"]
    found["power_mw"] = measure.supply_power(time, current, vdd, opened, closed) * 1e3
    return found


def judge_lock(waves, trace, vdd, window, count=LOCK_COUNT):
    """Lock of a run that stops when the logic raises its flag, judged over the lock counter's frames.

    The flag rises at the clk_ref edge that counts the last of count frames with the code within
    one LSB, so those frames are the trace's rows up to that edge. locked is 1 when the flag rose
    and stayed high to the run's end, those rows hold codes within one LSB (the counter's own
    condition, read back), the DAC stays within one code, and every frame error lies inside window,
    the TDC's span of input delays (s) for codes -1 to +1 at this corner.
    """
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise measure.MeasureError("no wave of " + ", ".join(missing))
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 5 or len(trace) == 0:
        raise measure.MeasureError(f"trace: expected rows of 5 fields, got shape {trace.shape}")
    time, flag = waves["locked"]
    high = flag > vdd / 2
    rises = measure.crossings(time, flag, vdd / 2, "rise")
    rises = rises[rises > trace[0, 0]]
    # the first injected frame may lack its stop edge, so the entry's phase error is the first one measured
    found = {"reasons": [], "first_error_ps": float("nan")}
    for row in trace[:3]:
        try:
            found["first_error_ps"] = frame_rows(waves, row[None, :], vdd)[0, 5] * 1e12
            break
        except measure.MeasureError:
            continue
    if len(rises) == 0:
        found.update(locked=0, rows=np.zeros((0, 6)), frame_error_ps=np.array([]))
        found["reasons"].append(f"the lock flag never rose in {len(trace)} frames")
        found["lock_code"] = int(np.round(np.median(trace[-count:, 2])))
        found["mean_code"] = float(np.mean(trace[-count:, 2] + trace[-count:, 3] / 16))
        return found
    rose = rises[-1]
    last = int(np.nonzero(trace[:, 0] < rose)[0][-1])
    if rose - trace[last, 0] > 0.5e-9:
        raise measure.MeasureError(f"the lock flag rose at {rose * 1e9:.2f} ns, {(rose - trace[last, 0]) * 1e9:.2f} ns "
                                   "after the last clk_ref edge")
    if last + 1 < count:
        raise measure.MeasureError(f"the lock flag rose after {last + 1} trace rows, fewer than the {count} it counts")
    window_rows = trace[last + 1 - count:last + 1]
    try:
        judged = frame_rows(waves, window_rows, vdd)
    except measure.MeasureError as error:
        # A loop that drops its stop edges has not locked.
        found.update(locked=0, rows=np.zeros((0, 6)), frame_error_ps=np.array([]))
        found["reasons"].append(f"frame errors not measured: {error}")
        found["lock_code"] = int(np.round(np.median(window_rows[:, 2])))
        found["mean_code"] = float(np.mean(window_rows[:, 2] + window_rows[:, 3] / 16))
        return found
    found["rows"] = judged
    found["frame_error_ps"] = judged[:, 5] * 1e12
    found["lock_code"] = int(np.round(np.median(judged[:, 2])))
    found["mean_code"] = float(np.mean(judged[:, 2] + judged[:, 3] / 16))
    locked, reasons = measure.lock_decision(np.ones(count), judged[:, 2], judged[:, 5], window)
    if np.any(np.abs(judged[:, 1]) > 1):
        locked = 0
        reasons.append("the trace holds codes outside one LSB in the frames that the lock counter counted: "
                       + " ".join(f"{code:+.0f}" for code in judged[:, 1]))
    if not np.all(high[time >= rose + 0.1e-9]):
        locked = 0
        reasons.append("the lock flag fell again before the run ended")
    found["locked"] = locked
    found["reasons"] = reasons
    found["frames"] = (frame_index(window_rows[0, 0]), frame_index(window_rows[-1, 0]))
    return found


# STEP RUNS

def frame_rows(waves, trace, vdd):
    """The trace rows with each frame's error at the TDC's pins (s) appended as a sixth column.

    A row's frame is the start edge in the three quarters of a frame before its clk_ref edge.
    """
    period = 1 / REF_HZ
    for name in ("start", "stop"):
        if name not in waves:
            raise measure.MeasureError(f"no wave of {name}")
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 5 or len(trace) == 0:
        raise measure.MeasureError(f"trace: expected rows of 5 fields, got shape {trace.shape}")
    start = measure.crossings(*waves["start"], vdd / 2, "rise")
    stop = measure.crossings(*waves["stop"], vdd / 2, "rise")
    rows = []
    for row in trace:
        near = start[(start < row[0]) & (start > row[0] - 0.75 * period)]
        if len(near) != 1:
            raise measure.MeasureError(f"{len(near)} start edges in the 0.75 frame before the clk_ref edge at "
                                       f"{row[0]:.6e} s, expected 1")
        stops = stop[np.abs(stop - near[0]) < 0.5 * period]
        if len(stops) != 1:
            raise measure.MeasureError(f"{len(stops)} stop edges within half a frame of the start edge at "
                                       f"{near[0]:.6e} s, expected 1")
        rows.append([*row, stops[0] - near[0]])
    return np.array(rows)


def step_rows(waves, trace, vdd):
    """frame_rows() of a run started in lock, less its first row, the first injected frame, whose
    stop edge the divider may not pass."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or len(trace) < 3:
        raise measure.MeasureError(f"trace: {len(trace)} rows, at least 3 needed")
    return frame_rows(waves, trace[1:], vdd)


def expected_code(error, thresholds):
    """The TDC code for a frame error (s): the thresholds (s) below it, less four."""
    return int(np.sum(np.asarray(thresholds) < error)) - 4


def count_check(rows, thresholds, guard=COUNT_GUARD):
    """1 when every row's TDC code is the one that its frame error calls for, else 0, with reasons.

    A code one away from the expected one passes when the threshold between them lies within
    guard (s) of the frame error.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (8,) or np.any(np.diff(thresholds) <= 0):
        raise measure.MeasureError(f"thresholds: expected eight ascending values, got {thresholds}")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or len(rows) == 0:
        raise measure.MeasureError(f"rows: expected rows of 6 fields, got shape {rows.shape}")
    reasons = []
    for row in rows:
        code, error = int(row[1]), row[5]
        expected = expected_code(error, thresholds)
        if code == expected:
            continue
        between = thresholds[min(code, expected) + 4] if abs(code - expected) == 1 else None
        if between is not None and abs(error - between) <= guard:
            continue
        reasons.append(f"frame at {row[0] * 1e9:.1f} ns: code {code} for {error * 1e12:.1f} ps, expected {expected}")
    return int(not reasons), reasons


def sign_check(rows, index, step):
    """1 when the frame at rows[index], which carries a REF step of step (s), moves the
    accumulator against its frame error and in the direction the step calls for, else 0."""
    rows = np.asarray(rows, dtype=float)
    if not 0 <= index < len(rows) - 1:
        raise measure.MeasureError(f"row {index} has no row after it among {len(rows)}")
    before = 16 * rows[index, 2] + rows[index, 3]
    after = 16 * rows[index + 1, 2] + rows[index + 1, 3]
    error, change = rows[index, 5], after - before
    reasons = []
    if change == 0:
        reasons.append(f"the accumulator stays at {before:.0f} sixteenths after a frame error of {error * 1e12:.1f} ps")
    elif np.sign(change) != np.sign(error):
        reasons.append(f"the accumulator moves by {change:+.0f} sixteenths after a frame error of {error * 1e12:+.1f} ps")
    elif np.sign(change) != -np.sign(step):
        reasons.append(f"a REF step of {step * 1e12:+.1f} ps moved the accumulator by {change:+.0f} sixteenths")
    return int(not reasons), reasons


def step_row(rows, step_time):
    """Index of the first row whose frame ends at or after the stepped REF edge."""
    rows = np.asarray(rows, dtype=float)
    later = np.nonzero(rows[:, 0] > step_time)[0]
    if len(later) == 0 or later[0] == 0:
        raise measure.MeasureError(f"no row both before and after the step at {step_time * 1e9:.1f} ns")
    return int(later[0])


# MODEL COMPARISON

def response(stepped, twin, index):
    """The stepped run's frame errors less its twin's (s), frame by frame from rows[index], the frame
    before the step. The two runs must hold the same frames and agree up to that frame."""
    if twin is None or stepped is None:
        raise measure.MeasureError("a step run has no twin" if twin is None else "a twin has no step run")
    stepped, twin = np.asarray(stepped, dtype=float), np.asarray(twin, dtype=float)
    for name, rows in (("stepped", stepped), ("twin", twin)):
        if rows.ndim != 2 or rows.shape[1] != 6:
            raise measure.MeasureError(f"{name} rows: expected rows of 6 fields, got shape {rows.shape}")
    if stepped.shape != twin.shape:
        raise measure.MeasureError(f"the stepped run has {len(stepped)} frames and its twin {len(twin)}")
    if not 0 < index < len(stepped) - 1:
        raise measure.MeasureError(f"state frame {index} leaves no frame before it or after it among {len(stepped)}")
    if np.any(np.abs(stepped[:, 0] - twin[:, 0]) > 0.25 / REF_HZ):
        raise measure.MeasureError("the stepped run's clk_ref edges are not its twin's frames")
    before = np.abs(stepped[:index + 1, 5] - twin[:index + 1, 5])
    if np.any(before > TWIN_MATCH) or np.any(stepped[:index + 1, 1:4] != twin[:index + 1, 1:4]):
        raise measure.MeasureError(f"the stepped run parts from its twin before the step, by up to "
                                   f"{before.max() * 1e12:.2f} ps")
    return stepped[index:, 5] - twin[index:, 5]


def model_state(rows, index, band, trim, ofs):
    """The frame model's state at rows[index]: DAC code and accumulator fraction in force, the code of
    the frame before and the transistors' frame error."""
    return {"band": band, "dac": int(rows[index, 2]), "acc_frac": int(rows[index, 3]), "trim": list(trim),
            "ofs": ofs, "previous_dac": int(rows[index - 1, 2]), "error_s": float(rows[index, 5])}


def frame_errors_of(result):
    errors = result["errors_s"] if isinstance(result, dict) else result
    return np.asarray(errors, dtype=float)


def replayed_response(params, stepped, twin, index, band, trim, ofs, ref_steps=None, period_steps=None):
    """The model's response with its filter driven by the transistors' own TDC codes (s): the replay
    of the stepped run's codes with the REF steps, less the replay of the twin's codes without.
    Frames count from the state frame, rows[index]."""
    replay = getattr(model_frames, "replay", None)
    if replay is None:
        raise BenchError("model.frames has no replay(): the plant cannot be compared on the transistors' codes")
    errors = {}
    for name, rows, steps in (("stepped", stepped, (ref_steps, period_steps)), ("twin", twin, (None, None))):
        codes = [int(code) for code in rows[index:, 1]]
        errors[name] = frame_errors_of(replay(params, model_state(rows, index, band, trim, ofs), codes,
                                              ref_steps=steps[0], period_steps=steps[1]))
        if errors[name].shape != (len(codes),):
            raise measure.MeasureError(f"the model's replay gave {errors[name].shape} frames for {len(codes)} codes")
    return errors["stepped"] - errors["twin"]


def step_error(transistor, model):
    """Largest frame difference of the model from the transistors, as % of the transistors' peak response.

    Both sequences start at the state frame, the frame before the step; the peak response is the
    largest departure of the transistors' sequence from that frame's value.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.shape != transistor.shape or len(transistor) < 2:
        raise measure.MeasureError(f"step error: sequences of {transistor.shape} and {model.shape} frames")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("step error: a frame error is not finite")
    peak = float(np.max(np.abs(transistor[1:] - transistor[0])))
    if peak < MIN_PEAK:
        raise measure.MeasureError(f"step error: the transistors' response peaks at {peak * 1e12:.1f} ps, "
                                   f"under {MIN_PEAK * 1e12:.0f} ps")
    return 100 * float(np.max(np.abs(model[1:] - transistor[1:]))) / peak


def worst_step_error(errors):
    """The largest of the step errors (%), with its name."""
    if not errors:
        raise measure.MeasureError("no step was compared")
    name = max(sorted(errors), key=lambda key: errors[key])
    return errors[name], name


def code_differences(model_errors, transistor_codes, thresholds, margin=CODE_MARGIN):
    """Frames (indices) whose model code differs from the transistors' while the model's frame error
    (s) lies more than margin from each of the model's eight thresholds (s)."""
    errors = np.asarray(model_errors, dtype=float)
    codes = np.asarray(transistor_codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (8,) or np.any(np.diff(thresholds) <= 0):
        raise measure.MeasureError(f"thresholds: expected eight ascending values, got {thresholds}")
    if errors.ndim != 1 or errors.shape != codes.shape or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"code differences: {errors.shape} model frames against {codes.shape} codes")
    found = []
    for frame, (error, code) in enumerate(zip(errors, codes)):
        if expected_code(error, thresholds) != code and np.min(np.abs(thresholds - error)) > margin:
            found.append(frame)
    return found


def followed(params, rows, index, band, trim, ofs, ref_steps):
    """The model's own closed loop from the state at rows[index]: its frame errors (s) and codes."""
    errors = frame_errors_of(model_frames.follow(params, model_state(rows, index, band, trim, ofs),
                                                 len(rows) - index, ki=KI, ref_steps=ref_steps))
    return errors, [params.code(error, trim, ofs) for error in errors]


def ps_list(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


# RUN PLAN

def in_lock_runs(whole, dac, trim, period_step):
    """The runs started in lock, all from one state: name to loop_run's arguments."""
    plan = {"twin": dict(dac=dac, trim=trim, frames=IN_LOCK_FRAMES, steps=FINE_STEPS),
            "phase_step": dict(dac=dac, trim=trim, frames=IN_LOCK_FRAMES, steps=FINE_STEPS, step_at=STEP_FRAME,
                               step=PHASE_STEP)}
    if whole:
        plan["frequency_step"] = dict(dac=dac, trim=trim, frames=IN_LOCK_FRAMES, steps=FINE_STEPS,
                                      step_at=STEP_FRAME, period_step=period_step)
        plan["untrimmed"] = dict(dac=dac, trim=[TRIM_MID] * 8, frames=IN_LOCK_FRAMES, steps=FINE_STEPS)
    return plan


def submit(pool, env, folder, band, ofs, clk_ref_s, name, run, ahead=False):
    """Start one loop run. With ahead, return only once it asks for a core, so that it takes the
    first free one ahead of the runs started after it."""
    ready = threading.Event()
    future = pool.submit(loop_run, env, folder, run.get("standins", []), band, run["dac"], run["trim"], ofs, name,
                         run["frames"], run["steps"], clk_ref_s, run.get("step_at"), run.get("step", 0.0),
                         run.get("period_step", 0.0), run.get("ki", KI), run.get("until_lock", False), ready)
    while ahead and not ready.wait(0.1) and not future.done():
        pass
    return future


def describe(name, run):
    kind = "behavioural ring and divider" if run.get("standins") else "every block transistors"
    if run.get("until_lock"):
        text = f"# {name} run: from DAC {run['dac']} to the lock flag (at most {run['frames']} frames)"
    else:
        text = f"# {name} run: {run['frames']} frames from DAC {run['dac']}"
    text += f" at {run['steps']} steps a ring cycle, {kind}"
    if run.get("step"):
        text += f", REF {run['step'] * 1e12:.0f} ps late from frame {run['step_at']}"
    if run.get("period_step"):
        text += f", REF period {run['period_step'] * 1e12:.1f} ps longer from frame {run['step_at']}"
    return text


# PREPARATION

def prepare(env, folder, whole):
    """Model parameters, band, TDC trims and thresholds and, away from the whole-loop corners, the
    fitted stand-ins, in parallel where they can be.

    The band, the ring at DAC 0, 32 and 63, the expected lock code, the tied skew and the REF
    path's delays come from the model bench's fit at this corner, whose block and core runs
    measured them; the loop bench repeats no band sweep and no tied run.
    """
    model = {}
    had = threading.Event()
    searched = threading.Event()

    def choose(centres):
        searched.set()
        had.wait()
        if "params" not in model:
            raise BenchError("no tied skew: the model's parameters were not had")
        return [offset_code(centres, model["params"].tied_skew_s)]

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        # the TDC's trim search runs first: by its end a model bench started beside this one
        # holds its lock, so that its fit is read rather than made again
        tdc_job = pool.submit(tdc_calibration, env, folder, choose)
        tdc_job.add_done_callback(lambda _: searched.set())
        model_job = pool.submit(model_parameters, env, folder, searched)
        try:
            params, model_log, path = model_job.result()
            model["params"] = params
        finally:
            had.set()
        band, points, expected = model_band(params)
        standin = pool.submit(standin_fit, env, folder, band, params.band_points, points) if not whole else None
        found = dict(band=band, points=points, expected=expected, params=params, model_log=model_log, delays=path,
                     skew=params.tied_skew_s)
        found["calibration"], found["centres"], chosen = tdc_job.result()
        if standin is not None:
            found["ring"], found["measured"] = standin.result()
    found["ofs"] = chosen[0]
    return found


def print_preparation(prep, corner):
    band, points, params = prep["band"], prep["points"], prep["params"]
    delays = prep["delays"]
    for line in prep["model_log"]:
        print(f"# model bench's block runs: {line}")
    print(f"# band {band}, nearest {REF_HZ * DIVIDE / 1e6:.0f} MHz at DAC 32 of the bands in the model bench's fit (MHz, "
          "the ring alone scaled to the core): " + ", ".join(
              f"{key}:{value / 1e6:.1f}" for key, value in sorted(params.band_points.items())))
    print(f"# band {band} in the fit at DAC 0, 32 and 63: " + ", ".join(f"{points[code] / 1e6:.2f}" for code in (0, 32, 63))
          + f" MHz; the model's injected lock code there {prep['expected']:.2f}")
    print(f"# trim codes at this corner, cells 0 to 7: {' '.join(map(str, prep['calibration']['trim']))}")
    thresholds = thresholds_at(prep["calibration"], prep["ofs"])
    window = code_window(thresholds)
    print(f"# tied skew at the TDC's pins {prep['skew'] * 1e12:.2f} ps (the model bench's 625 MHz core run, its tied "
          "frame, trims at reset); offset code "
          f"{prep['ofs']}, zero bin centred at {prep['centres'][prep['ofs']] * 1e12:.2f} ps; codes -1..+1 span "
          f"{window[0] * 1e12:.1f} to {window[1] * 1e12:.1f} ps; thresholds {ps_list(thresholds)} ps")
    print("# REF path in the model bench's 625 MHz core run: ref_inj {:.0f} ps, start {:.0f} ps and clk_ref {:.0f} ps after REF; clk_rt "
          "{:.0f} ps after start, clk_ref {:.0f} ps after clk_rt".format(
              *(delays[key] * 1e12 for key in ("ref_inj", "start", "clk_ref", "clk_rt_after_start", "clk_ref_after_rt"))))
    print(f"# model at {corner} from the model bench's block runs ({params.source}): injection offset "
          f"{params.inj_offset_s * 1e12:.2f} ps" + "".join(
              f", {name} {getattr(params, name):.4g}" for name in ("kappa", "dac_tau_s", "dac_delay_s")
              if hasattr(params, name)), flush=True)
    return thresholds, window


def print_cpu():
    with CPU_LOCK:
        listed = dict(CPU)
    for name, seconds in listed.items():
        print(f"# {name}: {seconds:.0f} s of ngspice CPU")
    used = os.times()
    total = used.children_user + used.children_system
    print(f"# every child process of the bench: {total:.0f} s of CPU; the TDC calibration's session and the "
          f"logic's compiles are the {total - sum(listed.values()):.0f} s not listed above", flush=True)
    return listed


def main():
    env = spice_run.environment()
    folder, corner, vdd = env["folder"], env["corner"], env["vdd"]
    whole = corner in WHOLE_LOOP_CORNERS
    if whole:
        # the whole loop at tt is the longest bench, so its runs take cores ahead of the others
        cores.first()

    print(f"# loop bench at {corner}: model parameters and band from the model bench's fit, TDC trim and "
          "thresholds, tied skew", flush=True)
    prep = prepare(env, folder, whole)
    thresholds, window = print_preparation(prep, corner)
    band, trim, ofs, params = prep["band"], prep["calibration"]["trim"], prep["ofs"], prep["params"]
    clk_ref_s = prep["delays"]["clk_ref"]
    expected = prep["expected"]
    period_step = FREQUENCY_STEP_CODES * DIVIDE * abs(params.code_period(band, expected))
    params.to_json(folder / "model_params.json")
    (folder / "loop_prep.json").write_text(json.dumps(
        {"band": band, "trim": trim, "ofs": ofs, "thresholds_s": list(thresholds), "window_s": list(window),
         "clk_ref_s": clk_ref_s, "period_step_s": period_step, "expected_code": expected,
         "points_hz": {str(k): v for k, v in prep["points"].items()}, "skew_s": prep["skew"]}, indent=1) + "\n")

    standins = {}
    if not whole:
        divider = fit_divider(prep["delays"], REF_HZ * DIVIDE)
        measured = prep["measured"]
        print("# stand-in ring in the settling run's loads before its last fit, DAC 0, 32, 63: "
              + ", ".join(f"{measured[code] / 1e6:.1f} MHz at {measured['current'][code] * 1e6:.1f} uA"
                          for code in (0, 32, 63))
              + "; transistor ring in the model bench's fit at " + ", ".join(
                  f"{prep['points'][code] / 1e6:.1f}" for code in (0, 32, 63)) + " MHz")
        print("# fitted stand-ins: " + ", ".join(f"{key} {value:.4g}" for key, value in {**prep["ring"], **divider}.items()))
        standins = {"ring_osc": standin_copy(folder, "ring_osc", prep["ring"]),
                    "div_sel": standin_copy(folder, "div_sel", divider)}

    if os.environ.get("GEMLINE_LOOP_STOP") == "offset":
        print("# GEMLINE_LOOP_STOP=offset: no loop run, no figure")
        print_cpu()
        return

    # LOOP RUNS
    lock_dac = int(min(max(round(expected), 0), 63))
    results, plan = {}, {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {}
        if whole:
            plan["closure"] = dict(dac=int(min(max(lock_dac + CLOSURE_OFFSET, 0), 63)),
                                   trim=trim, frames=CLOSURE_LIMIT, steps=COARSE_STEPS, until_lock=True)
            plan.update(in_lock_runs(True, lock_dac, trim, period_step))
        # The closure run is the longest, so it takes its core first
        for name, run in plan.items():
            print(describe(name, run), flush=True)
            futures[name] = submit(pool, env, folder, band, ofs, clk_ref_s, name, run, ahead=run.get("until_lock", False))
        if not whole:
            # The transistor frames start at the expected lock code beside the settling run, and
            # are the longest runs here, so they start first.
            for name, run in in_lock_runs(False, lock_dac, trim, period_step).items():
                plan[name] = run
                print(describe(name, run) + ", at the expected lock code", flush=True)
                futures[name] = submit(pool, env, folder, band, ofs, clk_ref_s, name, run, ahead=True)
            # The stand-in ring's lag comes from the transistor ring's DAC step, before the settling run
            checked = int(min(max(lock_dac, DAC_CHECK_CODES), 63 - DAC_CHECK_CODES))
            check = (checked + DAC_CHECK_CODES, checked - DAC_CHECK_CODES)
            steps_in = {"dac_step_transistors": [],
                        "dac_step_standins": {"ring_osc": standins["ring_osc"], "div_sel": STANDINS / "div_sel.spice"}}
            stepped = {name: pool.submit(dac_step_run, env, folder, name, blocks, band, *check)
                       for name, blocks in steps_in.items()}
            for name, job in stepped.items():
                results[name] = job.result()
            settle = {name: settling_figures(*results[name])[1] for name in steps_in}
            ring_values = {**prep["ring"], "ro_tau": fit_lag(settle["dac_step_transistors"], settle["dac_step_standins"])}
            print(f"# stand-in ring's lag {ring_values['ro_tau'] * 1e9:.2f} ns: 63 % of a DAC step's period change "
                  f"after {settle['dac_step_transistors'] * 1e9:.2f} ns in the transistor ring, "
                  f"{settle['dac_step_standins'] * 1e9:.2f} ns in the stand-in without a lag", flush=True)
            standins["ring_osc"] = standin_copy(folder, "ring_osc", ring_values)
            futures["dac_step_lagged"] = pool.submit(dac_step_run, env, folder, "dac_step_lagged",
                                                     {"ring_osc": standins["ring_osc"],
                                                      "div_sel": STANDINS / "div_sel.spice"}, band, *check)
            plan["settling"] = dict(dac=int(min(max(lock_dac + SETTLING_OFFSET, 0), 63)), trim=trim,
                                    frames=CLOSURE_LIMIT, steps=COARSE_STEPS, standins=standins, until_lock=True)
            print(describe("settling", plan["settling"]), flush=True)
            futures["settling"] = submit(pool, env, folder, band, ofs, clk_ref_s, "settling", plan["settling"])
        results.update({name: future.result() for name, future in futures.items()})

    # LOCK
    lock_name = "closure" if whole else "settling"
    lock = judge_lock(*results[lock_name], vdd, window)
    kind = "transistors" if whole else "behavioural ring and divider"
    print(f"# {lock_name} run ({kind}, {COARSE_STEPS} steps a cycle): first injected frame error "
          f"{lock['first_error_ps']:.1f} ps; lock flag after {len(results[lock_name][1])} trace rows; judged frames "
          f"{lock.get('frames', ('-', '-'))[0]} to {lock.get('frames', ('-', '-'))[1]}, lock code {lock['lock_code']} "
          f"(mean {lock['mean_code']:.2f}), locked {lock['locked']}")
    print(f"# {lock_name} run: frame errors at the TDC's pins over the lock counter's frames (ps): "
          + " ".join(f"{value:.1f}" for value in lock["frame_error_ps"]))
    print(f"# {lock_name} run: codes and DAC over those frames: "
          + " ".join(f"{row[1]:+.0f}/{row[2]:.0f}.{row[3]:.0f}" for row in lock["rows"]))
    for reason in lock["reasons"]:
        print(f"# {lock_name} run: not locked: {reason}")
    if "frame_error_ps" in lock and len(lock["frame_error_ps"]):
        _, disagree = count_check(lock["rows"], thresholds)
        print(f"# {lock_name} run: {len(disagree)} of {len(lock['rows'])} codes at {COARSE_STEPS} steps a cycle differ "
              f"from the tdc calibration's thresholds by more than {COUNT_GUARD * 1e12:.0f} ps")

    # JUDGED RUNS STARTED IN LOCK
    judged = {name: judge(*results[name], vdd, JUDGED_FROM, IN_LOCK_FRAMES - 1)
              for name in ("twin", "untrimmed") if name in results}
    for name, result in judged.items():
        print(f"# {name} run (transistors, {FINE_STEPS} steps a cycle): frames {result['frames'][0]} to "
              f"{result['frames'][1]}; DJ {result['dj_pp_ps']:.2f} ps, injected cycle {result['injected_ps']:.2f} ps, "
              f"duty {result['duty_min_pct']:.2f} to {result['duty_max_pct']:.2f} %, power {result['power_mw']:.3f} mW, "
              f"DAC {result['mean_code']:.2f}")
        print(f"# {name} run: frame errors at the TDC's pins (ps): " + " ".join(f"{v:.1f}" for v in result["frame_error_ps"]))
        print(f"# {name} run: each cycle's period less REF's over 8, cycle 0 starting at the injected edge (ps): "
              + " ".join(f"{value:.1f}" for value in result["cycle_ps"]))
    twin = judged["twin"]
    outside = [value for value in twin["frame_error_ps"] if not window[0] * 1e12 < value < window[1] * 1e12]
    print(f"# twin run: {len(outside)} of {len(twin['frame_error_ps'])} frame errors outside the TDC's -1..+1 window")
    if whole:
        shift = lock["mean_code"] - twin["mean_code"]
        print(f"# time-step bias: the closure run at {COARSE_STEPS} steps a cycle settled at DAC {lock['mean_code']:.2f}, "
              f"the twin at {FINE_STEPS} at {twin['mean_code']:.2f}: {shift:+.2f} codes, "
              f"{shift * abs(params.code_period(band, twin['mean_code'])) * DIVIDE * 1e12:.1f} ps a frame")
    else:
        print(f"# settling run (behavioural) frame errors beside the twin's on transistors (ps): "
              f"{' '.join(f'{v:.1f}' for v in lock['frame_error_ps'][-len(twin['frame_error_ps']):])} | "
              f"{' '.join(f'{v:.1f}' for v in twin['frame_error_ps'])}; lock code {lock['mean_code']:.2f} against "
              f"{twin['mean_code']:.2f}")
        for name in ("dac_step_transistors", "dac_step_standins", "dac_step_lagged"):
            changes, times = results[name]
            final, settle = settling_figures(changes, times)
            print(f"# {name}: DAC {check[0]} to {check[1]} at {COARSE_STEPS} steps a cycle, period change "
                  f"{final * 1e12:.2f} ps, 63 % after {settle * 1e9:.2f} ns; cycles (ps): {ps_list(changes[:12])}")

    # STEP RUNS
    step_time = FIRST_EDGE + STEP_FRAME / REF_HZ
    rows = {name: step_rows(*results[name], vdd) for name in ("twin", "phase_step", "frequency_step") if name in results}
    phase = rows["phase_step"]
    stepped = step_row(phase, step_time)
    index = stepped - 1
    count_ok, count_reasons = count_check(phase, thresholds)
    sign_ok, sign_reasons = sign_check(phase, stepped, PHASE_STEP)
    print("# phase_step run: frame errors (ps), TDC code, DAC and fraction of the checked frames: "
          + ", ".join(f"{row[5] * 1e12:.1f} {row[1]:+.0f} {row[2]:.0f}.{row[3]:.0f}" for row in phase))
    for reason in count_reasons + sign_reasons:
        print(f"# phase_step run: {reason}")
    print(f"# twin drift from the state frame (ps): {ps_list(rows['twin'][index:, 5] - rows['twin'][index, 5])}")

    steps = {"phase": ("phase_step", {1: PHASE_STEP}, None, "30 ps phase step")}
    if "frequency_step" in rows:
        frames = len(rows["twin"]) - index
        steps["frequency"] = ("frequency_step", {frame: period_step for frame in range(1, frames)}, {1: period_step},
                              f"frequency step of {FREQUENCY_STEP_CODES} codes ({period_step * 1e12:.1f} ps a frame)")
    errors, differences = {}, 0
    model_thresholds = params.thresholds(trim, ofs)[:8]
    for key, (name, ref_steps, period_steps, text) in steps.items():
        transistor = response(rows[name], rows["twin"], index)
        if period_steps:
            model = replayed_response(params, rows[name], rows["twin"], index, band, trim, ofs, None, period_steps)
        else:
            model = replayed_response(params, rows[name], rows["twin"], index, band, trim, ofs, ref_steps)
        errors[key] = step_error(transistor, model)
        print(f"# {text}, stepped less twin from the state frame (ps): transistors {ps_list(transistor)}; model "
              f"replaying their codes {ps_list(model)}; error {errors[key]:.1f} %")
        for run, steps_in in ((name, ref_steps), ("twin", None)):
            if key != "phase" and run == "twin":
                continue
            own, codes = followed(params, rows[run], index, band, trim, ofs, steps_in)
            found = code_differences(own, rows[run][index:, 1], model_thresholds)
            differences += len(found)
            print(f"# model's own loop from the state of {run}: frame errors (ps) {ps_list(own)}, codes "
                  f"{' '.join(f'{c:+d}' for c in codes)} against {' '.join(f'{c:+.0f}' for c in rows[run][index:, 1])}; "
                  f"{len(found)} differ more than {CODE_MARGIN * 1e12:.0f} ps from a threshold")
    if not whole:
        print(f"# no frequency step at {corner}: step_error_pct is the phase step's alone")
    worst, worst_name = worst_step_error(errors)
    print(f"# step_error_pct is the {worst_name} step's")
    listed = print_cpu()

    # FIGURES
    if whole:
        print(f"# figures from transistor runs at {corner} on the netlists that signoff gives (the TDC extracted where "
              "it has a layout): locked and lock_code from the closure run, dj, duty and power from the twin, "
              "dj_untrimmed from the untrimmed run, step_error_pct the larger of the phase and frequency steps' "
              "against the model replaying the transistors' codes, corner_count_ok and corner_sign_ok from the "
              "phase step run; the model's parameters from the model bench's block runs at this corner")
        locked = lock["locked"]
    else:
        print(f"# figures at {corner}, on the netlists that signoff gives (the TDC extracted where it has a layout): "
              "settling_behavioural_* from the settling run with the behavioural ring and divider; corner_count_ok, "
              "corner_sign_ok and step_error_pct from the phase step run and its twin on transistors; locked is 1 "
              "only when the behavioural settling run locked and both checks hold; dj, duty and power from the "
              "twin on transistors; dj_untrimmed is not run here")
        locked = int(lock["locked"] and count_ok and sign_ok)
    figures = [("locked", locked, "{}"), ("dj_pp_ps", twin["dj_pp_ps"], "{:.2f}")]
    if "untrimmed" in judged:
        figures.append(("dj_untrimmed_pp_ps", judged["untrimmed"]["dj_pp_ps"], "{:.2f}"))
    figures += [("duty_min_pct", twin["duty_min_pct"], "{:.2f}"), ("duty_max_pct", twin["duty_max_pct"], "{:.2f}"),
                ("power_mw", twin["power_mw"], "{:.3f}"), ("step_error_pct", worst, "{:.1f}"),
                ("phase_step_error_pct", errors["phase"], "{:.1f}")]
    if "frequency" in errors:
        figures.append(("frequency_step_error_pct", errors["frequency"], "{:.1f}"))
    figures += [("code_differences", differences, "{}"), ("corner_count_ok", count_ok, "{}"),
                ("corner_sign_ok", sign_ok, "{}"), ("injected_ps", twin["injected_ps"], "{:.2f}"),
                ("twin_lock_code", twin["lock_code"], "{}")]
    if whole:
        figures.append(("lock_code", lock["lock_code"], "{}"))
    else:
        figures += [("settling_behavioural_locked", lock["locked"], "{}"),
                    ("settling_behavioural_lock_code", lock["lock_code"], "{}")]
    figures += [("expected_lock_code", lock_dac, "{}"), ("tied_skew_ps", prep["skew"] * 1e12, "{:.2f}"),
                ("ofs_code", ofs, "{}")]
    figures += [(f"{name}_cpu_s", seconds, "{:.0f}") for name, seconds in listed.items()]
    for name, value, form in figures:
        print(f"{name} = " + form.format(value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model_frames.ModelError, RuntimeError, ValueError, KeyError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
