#!/usr/bin/env python3
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import cosim  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import frames as model_frames  # noqa: E402

REF_HZ = 78.125e6
DIVIDE = 8
KI = 4                      # Ki = 4/16
TRIM_MID = 8
OFS_MID = 16
OFS_CODES = range(32)
DAC_START_OFFSET = 2        # preset codes above the free-running lock code, so the first frames err early
FIRST_EDGE = 2e-9
FIRST_ROW_FRAME = 3         # REF edge of the logic's first trace row: injection is armed two frames after reset
LOCK_COUNT = 32             # the lock detector's count of good frames
JUDGED_FRAMES = 10
TIE_FRAMES = 3
TIE_DAC = 32

# RUN LENGTHS
# The closure run has room for about eight frames of closing before the lock count. The runs
# started in lock begin at the code that the finder run settles at, and settle over six trace
# rows, two of them the arming transient, before their judged frames.
CLOSURE_FRAMES = FIRST_ROW_FRAME + 8 + LOCK_COUNT + JUDGED_FRAMES + 3
SETTLE_ROWS = 6
SETTLED_FRAMES = FIRST_ROW_FRAME + SETTLE_ROWS + JUDGED_FRAMES + 1
FINDER_FRAMES = 20          # the run that finds the injected lock code, at twice the loop gain
FINDER_KI = 8
FINDER_ROWS = 4             # its last rows, whose mean code is the lock code
PHASE_STEP = 30e-12         # REF phase step, REF late
STEP_FRAME = FIRST_ROW_FRAME + SETTLE_ROWS   # first REF edge that carries a step
STEP_RUN_FRAMES = STEP_FRAME + 7
FREQUENCY_STEP_CODES = 3    # REF period step in DAC codes of frame error, within the TDC's range
FREQUENCY_RUN_FRAMES = STEP_FRAME + 11
CLOSED_FRAMES = 3           # frames within one code before a phase step that show the loop closed
CHECKED_ROWS = 10           # the step run's last rows, whose TDC counts are checked
COUNT_GUARD = 3e-12         # a frame this close to a threshold may read either code: the tdc bench's
                            # thresholds come from its own drivers, not from div_sel's gates
MIN_PEAK = 10e-12           # a step response smaller than this cannot be compared

# TIME STEPS
# The closure and step runs take 32 steps a ring cycle (50 ps), the behavioural settling run 50,
# and the runs that measure jitter and duty 223 (7.17 ps): at exactly 8 ps a run stopped on a REF
# edge with 'timestep too small'. ngspice keeps one maximum step through a run, so the fine step holds from time zero.
# While designing, GEMLINE_LOOP_STOP=offset ends the bench once the band, trims, offset and
# stand-ins are chosen.
COARSE_STEPS = 32
SETTLING_STEPS = 50         # the ring stand-in's period is accurate to 0.2 ps rms at 50, 3.4 ps at 32
FINE_STEPS = 223
WHOLE_LOOP_CORNERS = ("tt",)  # corners at which the whole transistor loop runs
PARALLEL_RUNS = 5             # the closure run and the finder, then every run that starts in lock

CORE = ROOT / "spice" / "mdll_core.spice"
STANDINS = ROOT / "benches" / "standins"
LOAD_SIDE_UM = 4.6          # about 50 fF of MIM capacitor, the serializer's clock load
WAVES = ["ref", "start", "stop", "clk", "supply"]
SEL_SHARE = 0.7             # the stand-in divider's SEL width in ring periods: past the injected
                            # edge (half a period after SEL rises) and before ring_in's next turn
OPEN_SHARE = 0.25           # its STOP gate opens this far into the window, clear of ring_out's fall

TRIM_NETS = [f"t{cell}_{bit}" for cell in range(8) for bit in range(4)]
PORTS = (["ref", "clk"] + [f"band{bit}" for bit in range(6)] + [f"dac{bit}" for bit in range(6)] + TRIM_NETS
         + [f"o{bit}" for bit in range(5)] + ["inj_en", "cal_tie"] + [f"q{bit}" for bit in range(8)]
         + ["q_cal", "div_clk", "clk_ref", "vdd", "vss"])


# DECK PIECES

def models(env, standins):
    """The cells, with the named blocks replaced by stand-ins (ngspice keeps the first definition).

    standins lists block names, whose stand-ins are taken as they stand, or maps names to fitted copies.
    """
    if not isinstance(standins, dict):
        standins = {block: STANDINS / (block + ".spice") for block in standins}
    lines = [f".include {path}" for _, path in sorted(standins.items())]
    return "\n".join(lines + [f".include {env['netlist']}", f".include {CORE}"])


def static_drivers(levels):
    """Logic levels on core inputs, each through a kit inverter as from the logic's output cells."""
    lines = []
    for net, level in levels.items():
        lines.append(f"Vset_{net} set_{net} vss {0 if level else '{vdd}'}")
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

def ring_frequencies(env, folder, standins, points, name):
    """Free-running frequency at each (band, DAC code), with the divider and output buffer in place.

    The TDC hangs on the gated start and stop nodes, which are idle while the ring runs free, so its
    stand-in serves here and saves most of the run's devices.
    """
    vdd = env["vdd"]
    period = 1 / (REF_HZ * DIVIDE)
    stop = 24 * period
    levels = {**bits("band", 0, 6), **bits("dac", 0, 6), "inj_en": 0, "cal_tie": 0,
              **trim_bits([TRIM_MID] * 8), **bits("o", OFS_MID, 5)}
    runs = []
    for band, dac in points:
        runs += [f"alter Vset_band{bit} dc = {0 if (band >> bit) & 1 else vdd}" for bit in range(6)]
        runs += [f"alter Vset_dac{bit} dc = {0 if (dac >> bit) & 1 else vdd}" for bit in range(6)]
        runs += [f"tran {period / 50:.4g} {stop:.4g}", f"wrdata {name}_{band}_{dac}.txt v(x1.ring_out)", "destroy all"]
    deck = "\n".join([
        "Gemline ring frequency at the loop's bands",
        f".include {env['header']}",
        models(env, sorted({*standins, "vernier_tdc"})),
        f".include {env['cells']}",
        supplies(vdd),
        "Vref ref vss 0",
        core_instance(),
        static_drivers(levels),
        ".ic v(x1.ring_out)=0",
        ".option klu",
        ".control", "set num_threads=1", "save v(x1.ring_out)", *runs, ".endc", ".end", ""])
    spice_run.run(folder, name, deck)
    found = {}
    for band, dac in points:
        time, value = measure.read_wrdata(folder / f"{name}_{band}_{dac}.txt", ["out"])["out"]
        keep = time > 8 * period
        found[band, dac] = measure.frequency(time[keep], value[keep], vdd / 2)
    return found


def bracket(frequencies, target):
    """The bands either side of the target in a coarse sweep, and a first guess between them.

    The band step is close to geometric, so the guess interpolates in log frequency.
    """
    below = [band for band, frequency in frequencies.items() if frequency <= target]
    above = [band for band, frequency in frequencies.items() if frequency > target]
    if not below or not above:
        raise BenchError(f"no band reaches {target / 1e6:.1f} MHz at DAC 32: "
                         + ", ".join(f"{band}:{value / 1e6:.1f}" for band, value in sorted(frequencies.items())))
    low, high = max(below), min(above)
    if low > high:
        raise BenchError(f"band {low} runs faster than band {high}: the band code is not monotonic")
    share = np.log(target / frequencies[low]) / np.log(frequencies[high] / frequencies[low])
    return low, high, int(round(low + share * (high - low)))


def nearest_band(frequencies, target):
    """The band whose frequency lies nearest the target; a tie goes to the lower band."""
    if not frequencies:
        raise BenchError("no band was measured")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def lock_code(low_end, high_end, target):
    """The DAC code at which a band spanning low_end (code 0) to high_end (code 63) reaches the target."""
    if not low_end < high_end:
        raise BenchError(f"the band runs at {low_end / 1e6:.1f} MHz at code 0 and {high_end / 1e6:.1f} MHz at "
                         "code 63: the DAC does not raise the frequency")
    if not low_end < target < high_end:
        raise BenchError(f"the band spans {low_end / 1e6:.1f} to {high_end / 1e6:.1f} MHz, which misses "
                         f"{target / 1e6:.1f} MHz")
    return int(round(63 * (target - low_end) / (high_end - low_end)))


def coarse_bands(env, folder, standins):
    """Five bands at DAC 32, the two either side of the target and the guess between them."""
    target = REF_HZ * DIVIDE
    coarse = {band: f for (band, _), f in
              ring_frequencies(env, folder, standins, [(band, 32) for band in (0, 16, 32, 48, 63)], "coarse").items()}
    return (coarse, *bracket(coarse, target))


def finish_band(env, folder, standins, coarse, low, high, guess):
    """The band nearest the target at DAC 32 near the guess, its DAC ends, and the free-running lock code."""
    target = REF_HZ * DIVIDE
    near = [(band, 32) for band in range(guess - 2, guess + 3) if low < band < high]
    every = dict(coarse)
    if near:
        every.update({band: f for (band, _), f in ring_frequencies(env, folder, standins, near, "fine").items()})
    band = nearest_band(every, target)
    ends = ring_frequencies(env, folder, standins, [(band, 0), (band, 63)], "ends")
    low_end, high_end = ends[band, 0], ends[band, 63]
    return band, lock_code(low_end, high_end, target), every, (low_end, high_end)


def choose_band(env, folder, standins):
    """The band nearest the target at DAC 32, its DAC ends, and the free-running lock code."""
    return finish_band(env, folder, standins, *coarse_bands(env, folder, standins))


# TDC TRIM, THRESHOLDS AND OFFSET

def tdc_calibration(env, folder):
    """Trim codes from the TDC bench's own search at this corner, and the thresholds at every offset code."""
    import tdc

    work = folder / "tdc"
    work.mkdir(exist_ok=True)
    return tdc.calibrate(work, env["header"], env["netlist"], env["cells"], env["vdd"], list(OFS_CODES))


def tied_skew(env, folder, band, dac, trim):
    """Stop minus start at the TDC's pins with cal_tie high, and the REF path's delays.

    With the tie both mux-branch replicas carry REF's edge, so the skew is what the TDC must read
    as zero. Every block is transistors, driven at static codes. The delays (s) fit the stand-in
    divider and the model: ref_inj, start and clk_ref after REF, clk_rt after start and clk_ref
    after clk_rt, as means over the frames.
    """
    vdd = env["vdd"]
    name = "tie"
    stop = FIRST_EDGE + TIE_FRAMES / REF_HZ
    levels = {**bits("band", band, 6), **bits("dac", dac, 6), "inj_en": 0, "cal_tie": 1,
              **trim_bits(trim), **bits("o", OFS_MID, 5)}
    names = ["ref", "start", "stop", "ref_inj", "clk_rt", "clk_ref"]
    saved = "v(ref) v(x1.start) v(x1.stop) v(x1.ref_inj) v(x1.clk_rt) v(clk_ref)"
    deck = "\n".join([
        "Gemline tied start and stop at the TDC's pins",
        f".include {env['header']}",
        models(env, []),
        f".include {env['cells']}",
        supplies(vdd),
        ref_source(vdd, TIE_FRAMES + 1),
        core_instance(),
        static_drivers(levels),
        ".ic v(x1.ring_out)=0",
        ".option klu",
        ".control", "set num_threads=1", f"save {saved}",
        f"tran {time_step():.4g} {stop:.4g}", f"wrdata {name}.txt {saved}", ".endc", ".end", ""])
    _, cpu = spice_run.run_timed(folder, name, deck)
    waves = measure.read_wrdata(folder / f"{name}.txt", names)
    skew, errors, delays = tie_figures(waves, vdd)
    return skew, errors, delays, cpu


def tie_figures(waves, vdd):
    """The tied run's mean skew, its frame errors and the REF path's delays (s)."""
    period = 1 / REF_HZ
    edges = {name: measure.crossings(*waves[name], vdd / 2, "rise") for name in waves}
    ref = edges["ref"][(edges["ref"] > FIRST_EDGE + 0.5 * period) & (edges["ref"] < FIRST_EDGE + (TIE_FRAMES - 0.5) * period)]
    if len(ref) < 1:
        raise measure.MeasureError("no REF edge in the tied run's measured frames")
    start = edges["start"][(edges["start"] > ref[0]) & (edges["start"] < ref[-1] + 0.5 * period)]
    errors = measure.frame_errors(start, edges["stop"])

    def after(name, origins):
        found = []
        for origin in origins:
            later = edges[name][(edges[name] > origin) & (edges[name] < origin + 0.9 * period)]
            if len(later) == 0:
                raise measure.MeasureError(f"no {name} edge within 0.9 frame after {origin:.6e} s")
            found.append(later[0] - origin)
        return float(np.mean(found))

    delays = {"ref_inj": after("ref_inj", ref), "start": after("start", ref), "clk_ref": after("clk_ref", ref),
              "clk_rt_after_start": after("clk_rt", start)}
    delays["clk_ref_after_rt"] = delays["clk_ref"] - delays["start"] - delays["clk_rt_after_start"]
    if delays["clk_ref_after_rt"] <= 0:
        raise measure.MeasureError("clk_ref comes before clk_rt in the tied run")
    return float(np.mean(errors)), errors, delays


def offset_code(thresholds, skew):
    """The offset code whose zero bin is centred nearest the tied skew (s)."""
    if not thresholds:
        raise BenchError("no offset code has thresholds")
    centres = {}
    for code, values in thresholds.items():
        values = np.asarray(values, dtype=float) * 1e-12
        if len(values) != 8 or np.any(np.diff(values) <= 0):
            raise BenchError(f"offset code {code}: thresholds are not eight ascending values: {values}")
        centres[code] = 0.5 * (values[3] + values[4])
    return min(sorted(centres), key=lambda code: abs(centres[code] - skew)), centres


def code_window(thresholds):
    """Input delays (s) over which the TDC reads -1, 0 or +1."""
    values = np.asarray(thresholds, dtype=float) * 1e-12
    return float(values[2]), float(values[5])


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
    return {"ro_f0": table[band], "ro_band": band, "ro_step": step, "ro_imid": 100e-6, "ro_alpha": 1.0}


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


def fit_divider(delays, ring_hz):
    """Stand-in divider delays from the transistor divider's REF path at this corner."""
    values = {"ds_hold": delays["ref_inj"], "ds_rt": delays["clk_rt_after_start"], "ds_ref": delays["clk_ref_after_rt"],
              "ds_sel": SEL_SHARE / ring_hz, "ds_tail": 0.5e-9, "ds_open": OPEN_SHARE / ring_hz}
    if any(value <= 0 for value in values.values()):
        raise BenchError(f"stand-in divider: a delay is not positive: {values}")
    return values


def standin_ring_run(env, folder, values):
    """The ring stand-in free-running at DAC 0, 32 and 63 in the settling run's loads: frequency (Hz)
    and the DAC's current (A).

    DAC, bias and output buffer are transistors as in that run, and the divider is its stand-in,
    whose bridges do not load the ring. The TDC hangs on the divider's outputs, so its stand-in
    serves here.
    """
    vdd = env["vdd"]
    name = "standin_ring"
    path = standin_copy(folder, "ring_osc", values)
    period = 1 / (REF_HZ * DIVIDE)
    stop = 24 * period
    band = int(values["ro_band"])
    levels = {**bits("band", band, 6), **bits("dac", 0, 6), "inj_en": 0, "cal_tie": 0,
              **trim_bits([TRIM_MID] * 8), **bits("o", OFS_MID, 5)}
    runs = []
    for dac in (0, 32, 63):
        runs += [f"alter Vset_dac{bit} dc = {0 if (dac >> bit) & 1 else vdd}" for bit in range(6)]
        runs += [f"tran {period / SETTLING_STEPS:.4g} {stop:.4g}", f"wrdata {name}_{dac}.txt v(x1.ring_out) v(x1.iring)",
                 "destroy all"]
    deck = "\n".join([
        "Gemline ring stand-in in the loop's loads",
        f".include {env['header']}",
        models(env, {"ring_osc": path, "div_sel": STANDINS / "div_sel.spice", "vernier_tdc": STANDINS / "vernier_tdc.spice"}),
        f".include {env['cells']}",
        supplies(vdd),
        "Vref ref vss 0",
        core_instance(),
        static_drivers(levels),
        ".ic v(x1.ring_out)=0",
        ".control", "set num_threads=1", "save v(x1.ring_out) v(x1.iring)", *runs, ".endc", ".end", ""])
    _, cpu = spice_run.run_timed(folder, name, deck)
    found = {"current": {}}
    for dac in (0, 32, 63):
        waves = measure.read_wrdata(Path(folder) / f"{name}_{dac}.txt", ["out", "iring"])
        time, value = waves["out"]
        keep = time > 8 * period
        found[dac] = measure.frequency(time[keep], value[keep], vdd / 2)
        time, sense = waves["iring"]
        found["current"][dac] = float(np.mean(sense[keep])) / 1e3   # across the stand-in's 1 kohm
    return found, cpu


def standin_fit(env, folder, band, table, ends):
    """The ring stand-in fitted in two passes of its own run, so that the loads' share of the
    frequency is taken at the fitted exponent. Returns the parameters, the last run's figures
    and the runs' CPU (s)."""
    target = {0: ends[0], 32: table[band], 63: ends[1]}
    values = ring_guess(band, table)
    cpu = 0.0
    for _ in range(2):
        measured, seconds = standin_ring_run(env, folder, values)
        cpu += seconds
        values = fit_ring(values, target, measured)
    return values, measured, cpu


# LOOP

def loop_run(env, folder, standins, band, dac, trim, ofs, name, frames, steps, step_at=None, step=0.0,
             period_step=0.0, ki=KI):
    """One closed-loop run entered by preset; returns its waves, the logic's trace and its CPU (s)."""
    folder = folder / name
    folder.mkdir(exist_ok=True)
    vdd = env["vdd"]
    logic = cosim.logic_block(folder, band=band, dac=dac, trim=trim, ofs=ofs, ki=ki, vdd=vdd)
    stop = FIRST_EDGE + frames / REF_HZ
    saved = "v(ref) v(x1.start) v(x1.stop) v(clk) i(vdd)"
    deck = "\n".join([
        "Gemline closed loop",
        f".include {env['header']}",
        models(env, standins),
        logic,
        supplies(vdd),
        ref_source(vdd, frames + 1, step_at, step, period_step),
        core_instance(),
        ".ic v(x1.ring_out)=0",
        ".option klu",
        ".control", "set num_threads=1", f"save {saved}",
        f"tran {time_step(steps):.4g} {stop:.4g}", f"wrdata loop.txt {saved}", ".endc", ".end", ""])
    _, cpu = spice_run.run_timed(folder, "loop", deck)
    return (*read_run(folder), cpu)


def read_run(folder):
    """The saved waves of a loop run and the logic's frame trace."""
    waves = measure.read_wrdata(Path(folder) / "loop.txt", WAVES)
    return waves, measure.read_trace(Path(folder) / "logic_trace.txt")


def judge(waves, trace, vdd, frames, window, step_time=None):
    """Figures of the last judged frames of a loop run.

    window is the TDC's span of input delays for codes -1 to +1 at this corner (s). step_time is
    the time of REF's phase step, whose frames before it must show the loop already closed.
    """
    period = 1 / REF_HZ
    found, reasons = {}, []
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise measure.MeasureError("no wave of " + ", ".join(missing))
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 5:
        raise measure.MeasureError(f"trace: expected rows of 5 fields, got shape {trace.shape}")
    ref = measure.crossings(*waves["ref"], vdd / 2, "rise")
    end = FIRST_EDGE + frames * period
    edges = ref[ref < end - 0.5 * period][-(JUDGED_FRAMES + 1):]
    if len(edges) < JUDGED_FRAMES + 1:
        raise measure.MeasureError(f"{len(edges)} REF edges in the judged part, {JUDGED_FRAMES + 1} needed")
    opened, closed = edges[0], edges[-1]

    # Logic's trace: one row a clk_ref edge, each edge 1.2 to 4 ns after its REF edge
    rows = trace[(trace[:, 0] > opened) & (trace[:, 0] < closed)]
    if len(rows) != JUDGED_FRAMES:
        raise measure.MeasureError(f"{len(rows)} clk_ref edges in the trace over the judged frames, "
                                   f"{JUDGED_FRAMES} expected")
    start = measure.crossings(*waves["start"], vdd / 2, "rise")
    stop = measure.crossings(*waves["stop"], vdd / 2, "rise")
    start = start[(start > opened - 0.5 * period) & (start < closed - 0.5 * period)]
    stop = stop[(stop > opened - period) & (stop < closed)]
    try:
        errors = measure.frame_errors(start, stop)
        found["frame_error_ps"] = errors * 1e12
        found["locked"], why = measure.lock_decision(rows[:, 4], rows[:, 2], errors, window)
        reasons += why
    except measure.MeasureError as error:
        # A loop that drops its stop edges has not locked.
        found["locked"] = 0
        reasons.append(f"frame errors not measured: {error}")
    found["lock_code"] = int(np.round(np.median(rows[:, 2])))

    if step_time is not None:
        before = trace[trace[:, 0] < step_time]
        if len(before) < CLOSED_FRAMES or np.any(np.abs(before[-CLOSED_FRAMES:, 1]) > 1):
            found["locked"] = 0
            reasons.append(f"the phase step at {step_time * 1e9:.1f} ns came before the loop had closed "
                           f"(codes before it: {[int(code) for code in before[-CLOSED_FRAMES:, 1]]})")

    time, clk = waves["clk"]
    jitter = measure.deterministic_jitter(measure.crossings(time, clk, vdd / 2, "rise"), edges, DIVIDE)
    found["dj_pp_ps"] = jitter.peak_to_peak * 1e12
    found["injected_ps"] = jitter.injected_worst * 1e12
    found["cycle_ps"] = measure.cycle_deviations(measure.crossings(time, clk, vdd / 2, "rise"), edges,
                                                 DIVIDE).mean(axis=0) * 1e12
    keep = (time > opened) & (time < closed)
    duty = measure.duty_cycles(time[keep], clk[keep], vdd / 2)
    found["duty_min_pct"], found["duty_max_pct"] = float(duty.min()), float(duty.max())
    time, current = waves["supply"]
    found["power_mw"] = measure.supply_power(time, current, vdd, opened, closed) * 1e3
    found["reasons"] = reasons
    found["frames"] = (int(round((opened - FIRST_EDGE) * REF_HZ)), int(round((closed - FIRST_EDGE) * REF_HZ)))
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


def step_rows(waves, trace, vdd, count=CHECKED_ROWS):
    """frame_rows() of a step run's last count frames, which leave out the arming frames, whose
    stop edge the divider may not pass."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or len(trace) < count:
        raise measure.MeasureError(f"trace: {len(trace)} rows, at least {count} needed")
    return frame_rows(waves, trace[-count:], vdd)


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

def model_params(corner, table, band, ends, thresholds, ofs, delays, skew):
    """The frame model fitted to this corner's own measurements in this bench.

    The TDC's thresholds come from the tdc calibration at the chosen trim for every offset code,
    the ring's from the band choice and the chosen band's ends, and the delays from the tied run.
    The DAC's settling time constant is not measured here and keeps the frame model's tt value.
    """
    f0, f32, f63 = ends[0], table[band], ends[1]
    # f = f32 * (1 + gain * x + curve * x^2) through x = -32 and x = 31
    gain, curve = np.linalg.solve(np.array([[-32.0, 1024.0], [31.0, 961.0]]), [f0 / f32 - 1, f63 / f32 - 1])
    for code in OFS_CODES:
        if len(thresholds.get(code, [])) != 8:
            raise BenchError(f"offset code {code}: no eight thresholds for the model")
    centre = thresholds[OFS_MID][0] * 1e-12
    return model_frames.Params(
        corner=corner, source="loop bench: band choice, tdc calibration and tied run at this corner, on the netlists that signoff gives",
        ref_hz=REF_HZ, band_points=dict(table), dac_gain=float(gain), dac_curve=float(curve),
        dac_delay_s=delays["clk_ref"], inject_delay_s=delays["start"],
        dac_tau_s=model_frames.default_params(625).dac_tau_s,
        tdc_steps_s=_cell_steps(np.asarray(thresholds[ofs], dtype=float) * 1e-12), tdc_base_s=centre,
        ofs_table_s=[thresholds[code][0] * 1e-12 - centre for code in OFS_CODES],
        inj_offset_s=0.0, tied_skew_s=skew)


def _cell_steps(levels):
    """Each cell's step at every trim code, all equal to the step measured at the chosen trim."""
    steps = list(np.diff(levels)) + [float(np.mean(np.diff(levels)))]
    return [[float(step)] * model_frames.TRIM_CODES for step in steps]


def model_response(params, rows, index, band, trim, ofs, frames, ref_steps):
    """The model's frame errors (s) from the state of rows[index], over frames frames."""
    state = {"band": band, "dac": int(rows[index, 2]), "acc_frac": int(rows[index, 3]), "trim": list(trim),
             "ofs": ofs, "previous_dac": int(rows[index - 1, 2]) if index > 0 else None,
             "error_s": float(rows[index, 5])}
    return np.asarray(model_frames.follow(params, state, frames, ki=KI, ref_steps=ref_steps))


def step_error(transistor, model):
    """Largest frame difference of the model from the transistors, as % of the transistors' peak response.

    Both sequences start at the state frame, where the model is aligned to the transistors; the
    peak response is the largest departure of the transistors' frame error from that frame's.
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


def compare(params, rows, step_time, band, trim, ofs, ref_step, period_step=0.0):
    """Model against transistors from the frame before a REF step to the run's end.

    Returns the step error (%) and both frame-error sequences (s).
    """
    index = step_row(rows, step_time) - 1
    frames = len(rows) - index
    ref_steps = {frame: period_step + (ref_step if frame == 1 else 0.0) for frame in range(1, frames)}
    model = model_response(params, rows, index, band, trim, ofs, frames, ref_steps)
    transistor = rows[index:, 5]
    return step_error(transistor, model), transistor, model


def ps_list(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


def run_plan(whole, lock, found, trim, params, band, standins):
    """The corner's loop runs: name to loop_run's arguments.

    lock is the free-running lock code and found the code at which the finder run settled. The
    closure run enters off the free-running code, and the behavioural settling run off the found
    one, since the stand-ins' own lock under injection lies as far from their free-running code.
    """
    period_step = FREQUENCY_STEP_CODES * DIVIDE * abs(params.code_period(band, found))
    plan = {}
    if whole:
        plan["closure"] = dict(dac=min(max(lock + DAC_START_OFFSET, 0), 63), trim=trim, frames=CLOSURE_FRAMES,
                               steps=COARSE_STEPS)
    else:
        plan["settling"] = dict(dac=min(max(found + DAC_START_OFFSET, 0), 63), trim=trim, frames=CLOSURE_FRAMES,
                                steps=SETTLING_STEPS, standins=standins)
    plan["trimmed"] = dict(dac=found, trim=trim, frames=SETTLED_FRAMES, steps=FINE_STEPS)
    if whole:
        plan["untrimmed"] = dict(dac=found, trim=[TRIM_MID] * 8, frames=SETTLED_FRAMES, steps=FINE_STEPS)
    plan["phase_step"] = dict(dac=found, trim=trim, frames=STEP_RUN_FRAMES, steps=COARSE_STEPS, step_at=STEP_FRAME,
                              step=PHASE_STEP)
    if whole:
        plan["frequency_step"] = dict(dac=found, trim=trim, frames=FREQUENCY_RUN_FRAMES, steps=COARSE_STEPS,
                                      step_at=STEP_FRAME, period_step=period_step)
    return plan


def found_code(trace):
    """The mean DAC code, fraction included, over the finder run's last rows, rounded."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or len(trace) < FINDER_ROWS:
        raise measure.MeasureError(f"finder trace: {len(trace)} rows, at least {FINDER_ROWS} needed")
    last = trace[-FINDER_ROWS:]
    return int(np.round(np.mean(last[:, 2] + last[:, 3] / 16)))


def submit(pool, env, folder, band, ofs, name, run):
    return pool.submit(loop_run, env, folder, run.get("standins", []), band, run["dac"], run["trim"], ofs, name,
                       run["frames"], run["steps"], run.get("step_at"), run.get("step", 0.0),
                       run.get("period_step", 0.0), run.get("ki", KI))


def describe(name, run):
    text = (f"# {name} run: {run['frames']} frames from DAC {run['dac']} at {run['steps']} steps a ring cycle, "
            + ("behavioural ring and divider" if run.get("standins") else "every block transistors"))
    if run.get("step"):
        text += f", REF {run['step'] * 1e12:.0f} ps late from frame {run['step_at']}"
    if run.get("period_step"):
        text += f", REF period {run['period_step'] * 1e12:.1f} ps longer from frame {run['step_at']}"
    return text


def main():
    env = spice_run.environment()
    folder, corner, vdd = env["folder"], env["corner"], env["vdd"]
    whole = corner in WHOLE_LOOP_CORNERS
    cpu = {}

    print(f"# loop bench at {corner}: band choice, TDC trim and thresholds, tied skew", flush=True)
    # The tie runs at the coarse sweep's guess, DAC 32 and mid trims, beside the fine sweep. Its skew
    # moved by under 0.01 ps against the chosen band, lock code and trims at tt (doc/notes/loop-tie-early.md).
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        calibrated = pool.submit(tdc_calibration, env, folder)
        coarse, low, high, guess = coarse_bands(env, folder, [])
        tie = pool.submit(tied_skew, env, folder, guess, TIE_DAC, [TRIM_MID] * 8)
        band, lock, table, ends = finish_band(env, folder, [], coarse, low, high, guess)
        if not whole:
            standin = pool.submit(standin_fit, env, folder, band, table, ends)
        calibration = calibrated.result()
        skew, tied, delays, cpu["tie"] = tie.result()
        if not whole:
            ring, measured, cpu["standin_ring"] = standin.result()
    trim = calibration["trim"]
    print(f"# band {band} at DAC 32: " + ", ".join(f"{key}:{value / 1e6:.1f}" for key, value in sorted(table.items())))
    print(f"# band {band} spans {ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz; free-running lock code {lock}")
    print(f"# trim codes at this corner, cells 0 to 7: {' '.join(map(str, trim))}")
    print(f"# tied run at band {guess}, DAC {TIE_DAC}, trims {TRIM_MID}", flush=True)
    ofs, centres = offset_code(calibration["thresholds_ps"], skew)
    window = code_window(calibration["thresholds_ps"][ofs])
    thresholds = np.asarray(calibration["thresholds_ps"][ofs]) * 1e-12
    print(f"# tied skew at the TDC's pins {skew * 1e12:.2f} ps (frames: {ps_list(tied)}); offset code {ofs}, zero "
          f"bin centred at {centres[ofs] * 1e12:.2f} ps; codes -1..+1 span {window[0] * 1e12:.1f} to "
          f"{window[1] * 1e12:.1f} ps")
    print("# REF path in the tied run: ref_inj {:.0f} ps, start {:.0f} ps and clk_ref {:.0f} ps after REF; clk_rt "
          "{:.0f} ps after start, clk_ref {:.0f} ps after clk_rt".format(
              *(delays[key] * 1e12 for key in ("ref_inj", "start", "clk_ref", "clk_rt_after_start", "clk_ref_after_rt"))),
          flush=True)

    params = model_params(corner, table, band, ends, calibration["thresholds_ps"], ofs, delays, skew)
    standins = {}
    if not whole:
        divider = fit_divider(delays, REF_HZ * DIVIDE)
        print("# stand-in ring in the settling run's loads before its last fit, DAC 0, 32, 63: "
              + ", ".join(f"{measured[code] / 1e6:.1f} MHz at {measured['current'][code] * 1e6:.1f} uA"
                          for code in (0, 32, 63)))
        print("# fitted stand-ins: " + ", ".join(f"{key} {value:.4g}" for key, value in {**ring, **divider}.items()))
        standins = {"ring_osc": standin_copy(folder, "ring_osc", ring), "div_sel": standin_copy(folder, "div_sel", divider)}

    if os.environ.get("GEMLINE_LOOP_STOP") == "offset":
        print("# GEMLINE_LOOP_STOP=offset: no loop run, no figure")
        return

    # The runs in lock start where the finder settles; the closure run needs no finder
    finder = dict(dac=lock, trim=trim, frames=FINDER_FRAMES, steps=COARSE_STEPS, ki=FINDER_KI)
    print(describe("finder", finder) + f", Ki {FINDER_KI}/16", flush=True)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {}
        if whole:
            closure = run_plan(whole, lock, lock, trim, params, band, standins)["closure"]
            print(describe("closure", closure), flush=True)
            futures["closure"] = submit(pool, env, folder, band, ofs, "closure", closure)
        waves, trace, cpu["finder"] = submit(pool, env, folder, band, ofs, "finder", finder).result()
        found = found_code(trace)
        print("# finder run: DAC and fraction, code: " + ", ".join(f"{row[2]:.0f}.{row[3]:.0f} {row[1]:+.0f}"
                                                                  for row in trace) + f"; lock code {found}", flush=True)
        plan = run_plan(whole, lock, found, trim, params, band, standins)
        for name, run in plan.items():
            if name not in futures:
                print(describe(name, run), flush=True)
                futures[name] = submit(pool, env, folder, band, ofs, name, run)
        results = {name: future.result() for name, future in futures.items()}
    for name, result in results.items():
        cpu[name] = result[2]

    # JUDGED RUNS
    judged = {}
    for name in ("closure", "settling", "trimmed", "untrimmed"):
        if name in results:
            judged[name] = judge(*results[name][:2], vdd, plan[name]["frames"], window)
    for name, result in judged.items():
        kind = "behavioural ring and divider" if name == "settling" else "transistors"
        print(f"# {name} run ({kind}): judged frames {result['frames'][0]} to {result['frames'][1]}; DJ "
              f"{result['dj_pp_ps']:.2f} ps, injected cycle {result['injected_ps']:.2f} ps, duty "
              f"{result['duty_min_pct']:.2f} to {result['duty_max_pct']:.2f} %, lock code {result['lock_code']}, "
              f"locked {result['locked']}")
        if "frame_error_ps" in result:
            print(f"# {name} run: frame errors at the TDC's pins (ps): "
                  + " ".join(f"{value:.1f}" for value in result["frame_error_ps"]))
        print(f"# {name} run: each cycle's period less REF's over 8, cycle 0 starting at the injected edge (ps): "
              + " ".join(f"{value:.1f}" for value in result["cycle_ps"]))
        for reason in result["reasons"]:
            print(f"# {name} run: not locked: {reason}")

    # STEP RUNS
    step_time = FIRST_EDGE + STEP_FRAME / REF_HZ
    rows = step_rows(*results["phase_step"][:2], vdd)
    checked = rows[-CHECKED_ROWS:]
    count_ok, count_reasons = count_check(checked, thresholds)
    sign_ok, sign_reasons = sign_check(rows, step_row(rows, step_time), PHASE_STEP)
    print("# phase_step run: frame errors (ps), TDC code, DAC and fraction of the checked frames: "
          + ", ".join(f"{row[5] * 1e12:.1f} {row[1]:+.0f} {row[2]:.0f}.{row[3]:.0f}" for row in checked))
    for reason in count_reasons + sign_reasons:
        print(f"# phase_step run: {reason}")
    errors = {}
    errors["phase"], transistor, model = compare(params, rows, step_time, band, trim, ofs, PHASE_STEP)
    print(f"# 30 ps phase step from the state of the frame before it (ps): transistors {ps_list(transistor)}; "
          f"model {ps_list(model)}; error {errors['phase']:.1f} %")
    if "frequency_step" in results:
        period_step = plan["frequency_step"]["period_step"]
        rows = step_rows(*results["frequency_step"][:2], vdd, FREQUENCY_RUN_FRAMES - STEP_FRAME + 2)
        errors["frequency"], transistor, model = compare(params, rows, step_time, band, trim, ofs, 0.0, period_step)
        print(f"# frequency step of {FREQUENCY_STEP_CODES} codes ({period_step * 1e12:.1f} ps a frame) from the state "
              f"of the frame before it (ps): transistors {ps_list(transistor)}; model {ps_list(model)}; error "
              f"{errors['frequency']:.1f} %")
    else:
        print(f"# no frequency step at {corner}: step_error_pct is the phase step's alone")

    for name, seconds in cpu.items():
        print(f"# {name}: {seconds:.0f} s of ngspice CPU")
    used = os.times()
    print(f"# every child process of the bench: {used.children_user + used.children_system:.0f} s of CPU", flush=True)

    # FIGURES
    trimmed = judged["trimmed"]
    if whole:
        print(f"# figures from transistor runs at {corner} on the netlists that signoff gives (the TDC extracted where it has a layout): locked and lock_code from the closure run, "
              "dj_untrimmed from the untrimmed run, step_error_pct the larger of the phase and frequency step "
              "runs' against the model, corner_count_ok and corner_sign_ok from the phase step run, the rest from "
              "the trimmed run")
        locked, lock_code = judged["closure"]["locked"], judged["closure"]["lock_code"]
    else:
        settling = judged["settling"]
        print(f"# figures at {corner}, on the netlists that signoff gives (the TDC extracted where it has a layout): settling_behavioural_* from the settling run with the behavioural "
              "ring and divider; corner_count_ok, corner_sign_ok and step_error_pct from the phase step run on "
              "transistors; locked is 1 only when the behavioural settling run locked and both checks hold; dj, "
              "duty and power from the trimmed run on transistors; dj_untrimmed is not run here")
        locked = int(settling["locked"] and count_ok and sign_ok)
        lock_code = None
    figures = [("locked", locked, "{}"), ("dj_pp_ps", trimmed["dj_pp_ps"], "{:.2f}")]
    if "untrimmed" in judged:
        figures.append(("dj_untrimmed_pp_ps", judged["untrimmed"]["dj_pp_ps"], "{:.2f}"))
    figures += [("duty_min_pct", trimmed["duty_min_pct"], "{:.2f}"), ("duty_max_pct", trimmed["duty_max_pct"], "{:.2f}"),
                ("power_mw", trimmed["power_mw"], "{:.3f}"), ("step_error_pct", max(errors.values()), "{:.1f}"),
                ("phase_step_error_pct", errors["phase"], "{:.1f}")]
    if "frequency" in errors:
        figures.append(("frequency_step_error_pct", errors["frequency"], "{:.1f}"))
    figures += [("corner_count_ok", count_ok, "{}"), ("corner_sign_ok", sign_ok, "{}"),
                ("injected_ps", trimmed["injected_ps"], "{:.2f}"), ("trimmed_lock_code", trimmed["lock_code"], "{}")]
    if lock_code is not None:
        figures.append(("lock_code", lock_code, "{}"))
    else:
        figures += [("settling_behavioural_locked", settling["locked"], "{}"),
                    ("settling_behavioural_lock_code", settling["lock_code"], "{}")]
    figures += [("free_lock_code", lock, "{}"), ("found_lock_code", found, "{}"), ("tied_skew_ps", skew * 1e12, "{:.2f}"),
                ("ofs_code", ofs, "{}")]
    figures += [(f"{name}_cpu_s", seconds, "{:.0f}") for name, seconds in cpu.items()]
    for name, value, form in figures:
        print(f"{name} = " + form.format(value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model_frames.ModelError, RuntimeError, ValueError, KeyError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
