#!/usr/bin/env python3
import argparse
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

REF_HZ = 78.125e6
DIVIDE = 8
KI = 4                      # Ki = 4/16
TRIM_MID = 8
OFS_MID = 16
OFS_CODES = range(32)
DAC_START_OFFSET = 2        # preset codes above the free-running lock code, so the first frames err early
PHASE_STEP = 30e-12         # REF phase step, applied once the loop has closed
STEP_FRAME = 14             # REF frame that carries the step
CLOSED_FRAMES = 3           # frames within one code before the step that show the loop closed
LOCK_COUNT = 32             # the lock detector's count of good frames
SETTLE_FRAMES = 4
JUDGED_FRAMES = 10
FRAMES = STEP_FRAME + SETTLE_FRAMES + LOCK_COUNT + JUDGED_FRAMES + 2
SETTLED_FRAMES = 14 + JUDGED_FRAMES   # the runs started near lock, judged over their last frames
TIE_FRAMES = 5
# The closure run takes 50 steps a ring cycle (32 ps), the runs that measure jitter and duty 223
# (7.17 ps): at exactly 8 ps a run stopped on a REF edge with 'timestep too small'. While
# designing, GEMLINE_LOOP_STOP=offset ends the bench once the band, trims and offset are chosen.
CLOSURE_STEPS = 50
FINE_STEPS = 223
TRANSISTOR_CORNERS = ("tt",)  # corners at which the whole transistor loop runs
FIRST_EDGE = 2e-9
CORE = ROOT / "spice" / "mdll_core.spice"
STANDINS = ROOT / "benches" / "standins"
LOAD_SIDE_UM = 4.6          # about 50 fF of MIM capacitor, the serializer's clock load
WAVES = ["ref", "start", "stop", "clk", "supply"]

TRIM_NETS = [f"t{cell}_{bit}" for cell in range(8) for bit in range(4)]
PORTS = (["ref", "clk"] + [f"band{bit}" for bit in range(6)] + [f"dac{bit}" for bit in range(6)] + TRIM_NETS
         + [f"o{bit}" for bit in range(5)] + ["inj_en", "cal_tie"] + [f"q{bit}" for bit in range(8)]
         + ["q_cal", "div_clk", "clk_ref", "vdd", "vss"])


# DECK PIECES

def models(env, standins):
    """The cells, with the named blocks replaced by their behavioural stand-ins (ngspice keeps the first definition)."""
    lines = [f".include {STANDINS / (block + '.spice')}" for block in standins]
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


def ref_source(vdd, frames, step_at=None, step=0.0):
    """REF from a 50 ohm source with 100 ps edges, its phase stepped from frame step_at on."""
    period, edge = 1 / REF_HZ, 100e-12
    points = [(0.0, 0.0)]
    for frame in range(frames):
        start = FIRST_EDGE + frame * period + (step if step_at is not None and frame >= step_at else 0.0)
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


def choose_band(env, folder, standins):
    """The band nearest the target at DAC 32, its DAC ends, and the free-running lock code."""
    target = REF_HZ * DIVIDE
    coarse = {band: f for (band, _), f in
              ring_frequencies(env, folder, standins, [(band, 32) for band in (0, 16, 32, 48, 63)], "coarse").items()}
    low, high, guess = bracket(coarse, target)
    near = [(band, 32) for band in range(guess - 2, guess + 3) if low < band < high]
    every = dict(coarse)
    if near:
        every.update({band: f for (band, _), f in ring_frequencies(env, folder, standins, near, "fine").items()})
    band = nearest_band(every, target)
    ends = ring_frequencies(env, folder, standins, [(band, 0), (band, 63)], "ends")
    low_end, high_end = ends[band, 0], ends[band, 63]
    return band, lock_code(low_end, high_end, target), every, (low_end, high_end)


# TDC TRIM, THRESHOLDS AND OFFSET

def tdc_calibration(env, folder):
    """Trim codes from the TDC bench's own search at this corner, and the thresholds at every offset code."""
    import tdc

    work = folder / "tdc"
    work.mkdir(exist_ok=True)
    return tdc.calibrate(work, env["header"], env["netlist"], env["cells"], env["vdd"], list(OFS_CODES))


def tied_skew(env, folder, band, dac, trim):
    """Stop minus start at the TDC's pins with cal_tie high: both mux-branch replicas carry REF's edge.

    That is the skew that the TDC must read as zero, since the two replicas stand for the two paths
    into the injection point. Every block is transistors, driven at static codes.
    """
    vdd = env["vdd"]
    name = "tie"
    stop = FIRST_EDGE + TIE_FRAMES / REF_HZ
    levels = {**bits("band", band, 6), **bits("dac", dac, 6), "inj_en": 0, "cal_tie": 1,
              **trim_bits(trim), **bits("o", OFS_MID, 5)}
    saved = "v(ref) v(x1.start) v(x1.stop)"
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
    spice_run.run(folder, name, deck)
    waves = measure.read_wrdata(folder / f"{name}.txt", ["ref", "start", "stop"])
    start = measure.crossings(*waves["start"], vdd / 2, "rise")
    stop_edges = measure.crossings(*waves["stop"], vdd / 2, "rise")
    start = start[start > FIRST_EDGE + 1.5 / REF_HZ]
    start = start[start < FIRST_EDGE + (TIE_FRAMES - 0.5) / REF_HZ]
    errors = measure.frame_errors(start, stop_edges)
    return float(np.mean(errors)), errors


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


# LOOP

def loop_run(env, folder, standins, band, dac, trim, ofs, name, frames, steps, step_at=None, step=0.0):
    folder = folder / name
    folder.mkdir(exist_ok=True)
    vdd = env["vdd"]
    logic = cosim.logic_block(folder, band=band, dac=dac, trim=trim, ofs=ofs, ki=KI, vdd=vdd)
    stop = FIRST_EDGE + frames / REF_HZ
    saved = "v(ref) v(x1.start) v(x1.stop) v(clk) i(vdd)"
    deck = "\n".join([
        "Gemline transistor loop",
        f".include {env['header']}",
        models(env, standins),
        logic,
        supplies(vdd),
        ref_source(vdd, frames + 1, step_at, step),
        core_instance(),
        ".ic v(x1.ring_out)=0",
        ".option klu",
        ".control", "set num_threads=1", f"save {saved}",
        f"tran {time_step(steps):.4g} {stop:.4g}", f"wrdata loop.txt {saved}", ".endc", ".end", ""])
    began = os.times()
    spice_run.run(folder, "loop", deck)
    done = os.times()
    return (*read_run(folder), done.children_user - began.children_user)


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


def main():
    parser = argparse.ArgumentParser(description="Closed MDLL loop at one corner.")
    parser.add_argument("--standins", default="", help="blocks to replace by behavioural stand-ins, with commas")
    args = parser.parse_args()
    standins = [block for block in args.standins.split(",") if block]

    env = spice_run.environment()
    folder, corner = env["folder"], env["corner"]
    if corner not in TRANSISTOR_CORNERS:
        print(f"# loop bench at {corner}: band choice", flush=True)
        # The whole transistor loop takes over 30 CPU-minutes a corner, and the pair of runs that
        # stands in for it there is not built yet, so at this corner only the band is measured.
        band, lock, table, ends = choose_band(env, folder, standins)
        print(f"# band {band} at DAC 32: " + ", ".join(f"{key}:{value / 1e6:.1f}" for key, value in sorted(table.items())))
        print(f"# band {band} spans {ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz; free-running lock code {lock}")
        print(f"# the transistor loop is not run at {corner}: no loop figure is printed here")
        return

    print(f"# loop bench at {corner}: band choice, TDC trim and thresholds, tied skew", flush=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        chosen = pool.submit(choose_band, env, folder, standins)
        calibrated = pool.submit(tdc_calibration, env, folder)
        band, lock, table, ends = chosen.result()
        calibration = calibrated.result()
    trim = calibration["trim"]
    print(f"# band {band} at DAC 32: " + ", ".join(f"{key}:{value / 1e6:.1f}" for key, value in sorted(table.items())))
    print(f"# band {band} spans {ends[0] / 1e6:.1f} to {ends[1] / 1e6:.1f} MHz; free-running lock code {lock}")
    print(f"# trim codes at this corner, cells 0 to 7: {' '.join(map(str, trim))}", flush=True)

    skew, tied = tied_skew(env, folder, band, lock, trim)
    ofs, centres = offset_code(calibration["thresholds_ps"], skew)
    window = code_window(calibration["thresholds_ps"][ofs])
    print(f"# tied skew at the TDC's pins {skew * 1e12:.2f} ps (frames: "
          + " ".join(f"{value * 1e12:.2f}" for value in tied) + f"); offset code {ofs}, zero bin centred at "
          f"{centres[ofs] * 1e12:.2f} ps; codes -1..+1 span {window[0] * 1e12:.1f} to {window[1] * 1e12:.1f} ps",
          flush=True)

    if os.environ.get("GEMLINE_LOOP_STOP") == "offset":
        print("# GEMLINE_LOOP_STOP=offset: no loop run, no figure")
        return

    # The closure run enters a few codes off and takes a phase step once closed. The runs that
    # measure jitter and duty start at the free-running lock code and settle for 14 frames before
    # their judged frames, at the fine step.
    step_time = FIRST_EDGE + STEP_FRAME / REF_HZ
    start_code = min(max(lock + DAC_START_OFFSET, 0), 63)
    runs = {"closure": dict(dac=start_code, trim=trim, frames=FRAMES, steps=CLOSURE_STEPS, step_at=STEP_FRAME,
                            step=PHASE_STEP),
            "trimmed": dict(dac=lock, trim=trim, frames=SETTLED_FRAMES, steps=FINE_STEPS),
            "untrimmed": dict(dac=lock, trim=[TRIM_MID] * 8, frames=SETTLED_FRAMES, steps=FINE_STEPS)}
    print(f"# closure run: {FRAMES} frames from DAC {start_code} at {CLOSURE_STEPS} steps a ring cycle, "
          f"{PHASE_STEP * 1e12:.0f} ps REF step at frame {STEP_FRAME}; trimmed and untrimmed runs: "
          f"{SETTLED_FRAMES} frames from DAC {lock} at {FINE_STEPS} steps a cycle", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(loop_run, env, folder, standins, band, run["dac"], run["trim"], ofs, name,
                                     run["frames"], run["steps"], run.get("step_at"), run.get("step", 0.0))
                   for name, run in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    judged = {"closure": judge(*results["closure"][:2], env["vdd"], FRAMES, window, step_time)}
    for name in ("trimmed", "untrimmed"):
        judged[name] = judge(*results[name][:2], env["vdd"], SETTLED_FRAMES, window)
    for name, result in judged.items():
        print(f"# {name} run: judged frames {result['frames'][0]} to {result['frames'][1]}, "
              f"{results[name][2]:.0f} s of ngspice CPU; DJ {result['dj_pp_ps']:.2f} ps, injected cycle "
              f"{result['injected_ps']:.2f} ps, duty {result['duty_min_pct']:.2f} to {result['duty_max_pct']:.2f} %, "
              f"lock code {result['lock_code']}")
        if "frame_error_ps" in result:
            print(f"# {name} run: frame errors at the TDC's pins (ps): "
                  + " ".join(f"{value:.1f}" for value in result["frame_error_ps"]))
        print(f"# {name} run: each cycle's period less REF's over 8, cycle 0 starting at the injected edge (ps): "
              + " ".join(f"{value:.1f}" for value in result["cycle_ps"]))
    for reason in judged["closure"]["reasons"]:
        print(f"# closure run: not locked: {reason}")

    print("# figures from schematic transistor runs at tt: locked and lock_code from the closure run, "
          "dj_untrimmed from the untrimmed run, the rest from the trimmed run")
    closure, trimmed = judged["closure"], judged["trimmed"]
    figures = [("locked", closure["locked"], "{}"), ("dj_pp_ps", trimmed["dj_pp_ps"], "{:.2f}"),
               ("dj_untrimmed_pp_ps", judged["untrimmed"]["dj_pp_ps"], "{:.2f}"),
               ("duty_min_pct", trimmed["duty_min_pct"], "{:.2f}"), ("duty_max_pct", trimmed["duty_max_pct"], "{:.2f}"),
               ("power_mw", trimmed["power_mw"], "{:.3f}"), ("injected_ps", trimmed["injected_ps"], "{:.2f}"),
               ("lock_code", closure["lock_code"], "{}"), ("free_lock_code", lock, "{}"),
               ("tied_skew_ps", skew * 1e12, "{:.2f}"), ("ofs_code", ofs, "{}")]
    for name, value, form in figures:
        print(f"{name} = " + form.format(value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, RuntimeError, ValueError, KeyError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
