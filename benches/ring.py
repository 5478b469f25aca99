#!/usr/bin/env python3
import functools
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_run import BenchError, environment, run_timed  # noqa: E402

BANDS = range(64)
CODES = (0, 63)
GROUP = 16                       # bands stepped in one transient
STARTUP = 4.8                    # predicted periods of a group's first band before its window
SETTLE = 0.8                     # predicted periods after a band switch that no window holds
WINDOW = 2                       # periods in each band's window
SEGMENT_MARGIN = 1.05            # on the predicted period
CORNER_RUNS = {0: 36e-9, 63: 20e-9}   # long enough for band 0 at 4.5 ns and band 63 at 2.5 ns
STEPS_PER_CYCLE = 50
DETAIL_STEPS_PER_CYCLE = 100
TARGET = 625e6
SUPPLIES = (1.71, 1.8, 1.89)
SUPPLY_PERIODS = 11              # predicted periods at the corner's supply in each supply run
STEP_CODES = (32, 40)            # DAC step for the settling figure
STEP_AFTER = 25                  # cycles, so that the bias has settled from the operating point
END_CODES = (0, 4, 59, 63)       # ps a code at both DAC ends
CODE_PERIODS = 8
SKEW_BANDS = (0, 63)
SKEW_CODE = 32
SKEW_PERIODS = 14
DUTY_PERIODS = 16

# first-stage devices of outbuf and div_sel on each ring output: name, net, PMOS and NMOS width (um)
LOADS = (
    ("outbuf", "out", 1.2, 0.5),
    ("ring_out", "out", 0.84, 1.26),
    ("ring_in", "ring_in", 1.68, 0.84),
    ("ring_tap", "ring_tap", 0.84, 0.42),
    ("start_raw", "start_raw", 0.84, 0.84),
    ("stop_raw", "stop_raw", 0.84, 0.84),
)


def bits(value):
    return [(value >> k) & 1 for k in range(6)]


# DECK

def deck(env, title, band_pins, control, klu=True):
    """A deck of bias, dac6 and ring_osc with their loads; band_pins gives the band drivers' sources.
    KLU gives the same waves as the default solver in less time, but breaks .noise, so a deck
    with a noise analysis passes klu=False."""
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['cells']}",
        "",
        "* SUPPLY",
        f".param supply={env['vdd']:g}",
        "Vdd vdd 0 {supply}",
        "",
        "* CONTROL PINS",
        "* Each pin is driven by a kit inverter, so a source sits at the complement of its pin.",
        ".param sel_pin=0 cal_pin=0 ref_on=0 ref_period=2n ref_delay=1n",
        ".param " + " ".join(f"d{k}=0 e{k}=0" for k in range(6)) + " step_at=1",
    ]
    lines += band_pins
    for pin, param in (("en", "1"), ("sel", "sel_pin"), ("cal_tie", "cal_pin")):
        lines.append(f"V{pin}_src {pin}_src 0 {{supply*(1-{param})}}")
    for k in range(6):
        lines.append(f"Vd{k}_src d{k}_src 0 PWL(0 {{supply*(1-d{k})}} {{step_at}} {{supply*(1-d{k})}} "
                     f"{{step_at+40p}} {{supply*(1-e{k})}})")
    lines.append("Vref_src ref_src 0 PULSE({supply} {supply*(1-ref_on)} {ref_delay} 40p 40p {ref_period/2-40p} {ref_period})")
    drivers = ["en", "sel", "cal_tie", "ref_inj"] + [f"b{k}" for k in range(6)] + [f"d{k}" for k in range(6)]
    for pin in drivers:
        source = "ref_src" if pin == "ref_inj" else f"{pin}_src"
        lines.append(f"X{pin}_drv {source} 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1")
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xbias en vbp vdd 0 bias",
        "Xdac d0 d1 d2 d3 d4 d5 vbp iring vdd 0 dac6",
        "Xring ref_inj sel cal_tie iring b0 b1 b2 b3 b4 b5 out ring_in ring_tap start_raw stop_raw vdd 0 ring_osc",
        "",
        "* LOADS",
        "* Each output carries the first devices that the output buffer and the divider hang on it",
    ]
    for name, net, pwidth, nwidth in LOADS:
        for kind, width, rail in (("pfet", pwidth, "vdd"), ("nfet", nwidth, "0")):
            area, perimeter = 0.29 * width, 2 * width + 0.58
            lines.append(f"X{kind[0]}load_{name} load_{name} {net} {rail} {rail} sky130_fd_pr__{kind}_01v8 w={width} l=0.15 "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines += [
        "Cw_ring_in ring_in 0 4f",
        "Cw_ring_out out 0 6f",
        "Cw_start_raw start_raw 0 6f",
        "Cw_stop_raw stop_raw 0 6f",
        "",
    ]
    lines += [
        "* Start from a defined ring state so that no run sits at the metastable point",
        ".ic v(out)=0 v(ring_in)={supply}",
        "",
    ]
    if klu:
        lines.append(".option klu")
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    lines += control
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_band_pins():
    lines = [".param " + " ".join(f"b{k}=0" for k in range(6))]
    lines += [f"Vb{k}_src b{k}_src 0 {{supply*(1-b{k})}}" for k in range(6)]
    return lines


def stepped_band_pins():
    """Bits 0 to 3 step through 16 bands at the times t1..t15; bits 4 and 5 hold a group."""
    lines = [".param b4=0 b5=0 " + " ".join(f"t{s}=1" for s in range(1, GROUP))]
    for k in range(4):
        points = [f"0 {{supply*(1-{bits(0)[k]})}}"]
        for segment in range(1, GROUP):
            before, after = bits(segment - 1)[k], bits(segment)[k]
            points.append(f"{{t{segment}}} {{supply*(1-{before})}}")
            points.append(f"{{t{segment}+40p}} {{supply*(1-{after})}}")
        lines.append(f"Vb{k}_src b{k}_src 0 PWL(" + " ".join(points) + ")")
    lines += [f"Vb{k}_src b{k}_src 0 {{supply*(1-b{k})}}" for k in (4, 5)]
    return lines


class Session:
    """The control lines of one ngspice session: alterparam only what changes, then reset and run."""

    def __init__(self, folder):
        self.folder = folder
        self.state = {}
        self.lines = []

    def run(self, name, params, tstop, tmax, vectors):
        for key, value in params.items():
            if self.state.get(key) != value:
                self.lines.append(f"alterparam {key} = {value:.6g}")
                self.state[key] = value
        self.lines += [
            "reset",
            f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
            f"wrdata {self.folder}/{name}.txt " + " ".join(vectors),
        ]


def code_params(code, after=None):
    after = code if after is None else after
    params = {f"d{k}": bit for k, bit in enumerate(bits(code))}
    params.update({f"e{k}": bit for k, bit in enumerate(bits(after))})
    return params


def band_params(band):
    return {f"b{k}": bit for k, bit in enumerate(bits(band))}


# MEASUREMENTS

@functools.lru_cache(maxsize=None)
def wave(folder, name, names=("out",)):
    try:
        return measure.read_wrdata(folder / f"{name}.txt", list(names))
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def rises(folder, name, level, start=0.0, stop=np.inf, least=4):
    time, value = wave(folder, name)["out"]
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise BenchError(f"{name}: {len(edges)} rising edges of out between {start * 1e9:.2f} and "
                         f"{min(stop, time[-1]) * 1e9:.2f} ns, at least {least} are needed")
    return edges


def mean_period(folder, name, level, skip=3):
    edges = rises(folder, name, level)[skip:]
    if len(edges) < 4:
        raise BenchError(f"{name}: only {len(edges)} rising edges after the first {skip}")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def predicted_period(corners, band, code):
    """Period from the four corner runs, linear in the band's capacitance and in the code."""
    low = corners[0, code_end(code)]
    high = corners[63, code_end(code)]
    return high + (low - high) * (63 - band) / 63


def code_end(code):
    return 0 if code < 32 else 63


def interpolated_period(corners, band, code):
    at0 = predicted_period(corners, band, 0)
    at63 = predicted_period(corners, band, 63)
    return at0 + (at63 - at0) * code / 63


# SESSIONS

def corner_session(env, folder):
    """Bands 0 and 63 at both DAC ends, to size every later window."""
    session = Session(folder)
    period = 4e-9
    for band in (0, 63):
        for code in CODES:
            session.run(f"corner_{band}_{code}", {**band_params(band), **code_params(code)},
                        CORNER_RUNS[band], period / STEPS_PER_CYCLE, ["v(out)"])
    _, cpu = run_timed(folder, "ring_corners", deck(env, "ring_osc corner bands", static_band_pins(), session.lines))
    level = env["vdd"] / 2
    periods = {(band, code): mean_period(folder, f"corner_{band}_{code}", level) for band in (0, 63) for code in CODES}
    return periods, cpu


def sweep_plan(corners):
    """Switch times of every band in each group transient, and the transient's end, from the predicted periods.

    The first band of a group starts with the transient and is given STARTUP periods before its window opens.
    """
    plan = {}
    for code in CODES:
        for group in range(64 // GROUP):
            starts, time = [], 0.0
            for index in range(GROUP):
                period = predicted_period(corners, group * GROUP + index, code)
                if index == 0:
                    time += (STARTUP - SETTLE) * period
                starts.append(time)
                time += (SETTLE + WINDOW) * SEGMENT_MARGIN * period
            plan[code, group] = (starts, time)
    return plan


def sweep_session(env, folder, corners, plan, code_run):
    """The band sweep's transients at one DAC end, in one session of their own: the two ends run at
    once, each on a core of the pool."""
    session = Session(folder)
    for (code, group), (starts, stop) in plan.items():
        if code != code_run:
            continue
        fastest = min(predicted_period(corners, group * GROUP + index, code) for index in range(GROUP))
        params = {"b4": bits(group * GROUP)[4], "b5": bits(group * GROUP)[5], **code_params(code)}
        params.update({f"t{s}": starts[s] for s in range(1, GROUP)})
        session.run(f"sweep_{group}_{code}", params, stop, fastest / STEPS_PER_CYCLE, ["v(out)"])
    _, cpu = run_timed(folder, f"ring_sweep_{code_run}", deck(env, f"ring_osc, 16 bands a transient at DAC code {code_run}",
                                                            stepped_band_pins(), session.lines))
    return cpu


def window_frequency(rises, falls, begin, end, name):
    """Frequency from the rising and the falling crossings within begin..end, at least two of each.

    A window of two periods gives two readings this way, where rising edges alone give one.
    """
    rises = rises[(rises > begin) & (rises < end)]
    falls = falls[(falls > begin) & (falls < end)]
    if len(rises) < 2 or len(falls) < 2:
        raise BenchError(f"{name}: {len(rises)} rising and {len(falls)} falling edges of out between "
                         f"{begin * 1e9:.3f} and {end * 1e9:.3f} ns, at least two of each are needed")
    cycles = len(rises) + len(falls) - 2
    return cycles / (rises[-1] - rises[0] + falls[-1] - falls[0])


def sweep_table(env, folder, corners, plan):
    level = env["vdd"] / 2
    table = {}
    for (code, group), (starts, stop) in plan.items():
        name = f"sweep_{group}_{code}"
        time, value = wave(folder, name)["out"]
        rises = measure.crossings(time, value, level, "rise")
        falls = measure.crossings(time, value, level, "fall")
        bounds = list(starts[1:]) + [stop]
        for index in range(GROUP):
            band = group * GROUP + index
            begin = starts[index] + SETTLE * predicted_period(corners, band, code)
            table[band, code] = window_frequency(rises, falls, begin, bounds[index], f"{name} band {band}")
    return table


def detail_session(env, folder, corners, band):
    """Runs at the band nearest 625 MHz and at bands 0 and 63, all with static bands."""
    session = Session(folder)
    base = {**band_params(band), "supply": env["vdd"], "sel_pin": 0, "ref_on": 0, "step_at": 1}
    fine = DETAIL_STEPS_PER_CYCLE

    for code in END_CODES:
        period = interpolated_period(corners, band, code)
        session.run(f"code_{code}", {**base, **code_params(code)}, CODE_PERIODS * period, period / fine, ["v(out)"])

    # the DAC step run holds code 32 at the corner's own supply until the step, so it is that supply's run
    period = interpolated_period(corners, band, 32)
    for supply in SUPPLIES:
        if supply_run(env, supply) != "dac_step":
            session.run(f"supply_{supply:.2f}", {**base, **code_params(32), "supply": supply},
                        SUPPLY_PERIODS * period, period / fine, ["v(out)", "i(Vdd)"])

    step_at = STEP_AFTER * period
    session.run("dac_step", {**base, **code_params(STEP_CODES[0], STEP_CODES[1]), "step_at": step_at},
                step_at + 30 * period, period / fine, ["v(out)", "i(Vdd)"])

    for skew_band in SKEW_BANDS:
        period = interpolated_period(corners, skew_band, SKEW_CODE)
        params = {**base, **band_params(skew_band), **code_params(SKEW_CODE), "step_at": 1}
        session.run(f"free_{skew_band}", params, SKEW_PERIODS * period, period / fine, ["v(out)", "v(ring_in)"])
        params.update({"sel_pin": 1, "ref_on": 1, "ref_period": round(period, 13), "ref_delay": round(2 * period, 13)})
        session.run(f"inject_{skew_band}", params, SKEW_PERIODS * period, period / fine, ["v(out)", "v(xring.refs)"])
    _, cpu = run_timed(folder, "ring_detail", deck(env, "ring_osc at the band nearest 625 MHz, and the mux skew",
                                                   static_band_pins(), session.lines))
    return cpu


def supply_run(env, volts):
    """The run that holds code 32 at this supply: the DAC step run at the corner's own supply."""
    return "dac_step" if abs(volts - env["vdd"]) < 1e-6 else f"supply_{volts:.2f}"


def supply_frequency(folder, name, volts, stop):
    """Frequency of out over the rising edges up to stop, leaving out the first three, and the wave's current."""
    data = wave(folder, name, ("out", "i(Vdd)"))
    time, out = data["out"]
    edges = measure.crossings(time, out, volts / 2, "rise")
    edges = edges[3:][edges[3:] <= stop]
    if len(edges) < 6:
        raise BenchError(f"{name}: only {len(edges)} rising edges after the first three and before "
                         f"{stop * 1e9:.2f} ns")
    return dict(freq=(len(edges) - 1) / (edges[-1] - edges[0]), edges=edges, time=time, current=data["i(Vdd)"][1])


def duty(folder, name, level, period):
    """Mean duty cycle of out over the first DUTY_PERIODS periods, leaving out the first three cycles."""
    names = ("out", "i(Vdd)") if name.startswith("supply_") or name == "dac_step" else ("out",)
    time, out = wave(folder, name, names)["out"]
    inside = time <= DUTY_PERIODS * period * (1 + 1e-9)
    cycles = measure.duty_cycles(time[inside], out[inside], level)[3:]
    if len(cycles) < 6:
        raise BenchError(f"{name}: only {len(cycles)} duty cycles after the first three")
    return float(np.mean(cycles))


def settling(folder, level, step_at):
    """Time constant (s) of the ring period after the DAC step, from both edges' periods.

    The ring's period drifts slowly on its own after start-up, while the floating plates of
    the switched-off band capacitors charge, so the drift is fitted on the periods before
    the step and taken out of those after it.
    """
    time, value = wave(folder, "dac_step", ("out", "i(Vdd)"))["out"]
    points = []
    for direction in ("rise", "fall"):
        edges = measure.crossings(time, value, level, direction)
        points += [((a + b) / 2, b - a) for a, b in zip(edges[:-1], edges[1:])]
    points = np.array(sorted(points))
    early = points[points[:, 0] < step_at][-20:]
    late = points[points[:, 0] > step_at]
    if len(early) < 20 or len(late) < 20:
        raise BenchError(f"dac_step: {len(early)} periods before the step and {len(late)} after it")
    slope, offset = np.polyfit(early[:, 0] - step_at, early[:, 1], 1)
    before = offset
    trend = slope * (late[:, 0] - step_at)
    periods = late[:, 1] - trend
    after = float(np.mean(periods[-10:]))
    start = before - after
    if abs(start) < 1e-12:
        raise BenchError(f"dac_step: the step moved the period by {start * 1e12:.3f} ps only")
    error = (periods - after) / start
    for k in range(len(error) - 1):
        if error[k] <= np.exp(-1):
            return late[k, 0] - step_at
        if error[k + 1] <= np.exp(-1):
            # a period sampled at its middle lags the current by half a period
            t0, t1 = late[k, 0], late[k + 1, 0]
            crossing = t0 + (t1 - t0) * (error[k] - np.exp(-1)) / (error[k] - error[k + 1])
            return crossing - step_at - 0.25 * (periods[k] + periods[k + 1])
    raise BenchError("dac_step: the period never came within 1/e of its final value")


def mux_skew(folder, level, band):
    """Delay from refs to out less the delay from ring_in to out, both on out's rising edge."""
    def delay(name, node):
        data = wave(folder, name, ("out", node))
        time, out = data["out"]
        _, source = data[node]
        falls = measure.crossings(time, source, level, "fall")[3:]
        rises_out = measure.crossings(time, out, level, "rise")
        delays = []
        for fall in falls:
            later = rises_out[rises_out > fall]
            if len(later):
                delays.append(later[0] - fall)
        if len(delays) < 3:
            raise BenchError(f"{name}: only {len(delays)} {node} falls followed by a rise of out")
        return float(np.mean(delays[:-1] if len(delays) > 3 else delays))
    return delay(f"inject_{band}", "xring.refs") - delay(f"free_{band}", "ring_in")


def overlap(table):
    least = None
    for band in BANDS[:-1]:
        low = sorted((table[band, 0], table[band, 63]))
        high = sorted((table[band + 1, 0], table[band + 1, 63]))
        shared = min(low[1], high[1]) - max(low[0], high[0])
        smaller = min(low[1] - low[0], high[1] - high[0])
        if smaller <= 0:
            raise BenchError(f"band {band} or {band + 1} has no fine range")
        share = 100 * shared / smaller
        least = share if least is None else min(least, share)
    return least


def main():
    env = environment()
    folder = env["folder"]
    for old in list(folder.glob("*.txt")):
        old.unlink()
    level = env["vdd"] / 2

    corners, corner_cpu = corner_session(env, folder)
    centre = {band: 1 / interpolated_period(corners, band, 32) for band in BANDS}
    band = min(BANDS, key=lambda b: abs(centre[b] - TARGET))
    plan = sweep_plan(corners)

    with ThreadPoolExecutor(max_workers=len(CODES) + 1) as pool:
        sweeps = [pool.submit(sweep_session, env, folder, corners, plan, code) for code in CODES]
        detail = pool.submit(detail_session, env, folder, corners, band)
        sweep_cpu = sum(job.result() for job in sweeps)
        detail_cpu = detail.result()

    table = sweep_table(env, folder, corners, plan)
    with open(folder / "ring_table.csv", "w") as handle:
        handle.write("band,f_code0_mhz,f_code63_mhz\n")
        for b in BANDS:
            handle.write(f"{b},{table[b, 0] / 1e6:.3f},{table[b, 63] / 1e6:.3f}\n")

    periods = {code: mean_period(folder, f"code_{code}", level) for code in END_CODES}
    window = SUPPLY_PERIODS * interpolated_period(corners, band, 32)
    supply = {volts: supply_frequency(folder, supply_run(env, volts), volts, window) for volts in SUPPLIES}
    nominal = supply[1.8]
    shift = max(abs(supply[v]["freq"] / nominal["freq"] - 1) for v in SUPPLIES) * 100
    edges = nominal["edges"]
    power = measure.supply_power(nominal["time"], nominal["current"], 1.8, edges[0], edges[-1])
    duty_pct = duty(folder, "dac_step", level, interpolated_period(corners, band, 32))
    settle = settling(folder, level, STEP_AFTER * interpolated_period(corners, band, 32))
    skews = {b: mux_skew(folder, level, b) for b in SKEW_BANDS}
    steps = [table[b + 1, code] / table[b, code] - 1 for b in BANDS[:-1] for code in CODES]
    span = table[band, 63] / table[band, 0] - 1

    cpu = corner_cpu + sweep_cpu + detail_cpu
    print(f"ring bench: {env['corner']} at {env['temp']:g} C, ngspice CPU {cpu:.1f} s (corners {corner_cpu:.1f}, "
          f"sweep {sweep_cpu:.1f}, detail {detail_cpu:.1f}); "
          f"detail band {band} ({table[band, 0] / 1e6:.1f} to {table[band, 63] / 1e6:.1f} MHz); "
          f"mux skew band 0 {skews[0] * 1e12:.2f} ps, band 63 {skews[63] * 1e12:.2f} ps",
          file=sys.stderr)

    print(f"fmin_mhz = {min(table.values()) / 1e6:.2f}")
    print(f"fmax_mhz = {max(table.values()) / 1e6:.2f}")
    print(f"overlap_pct = {overlap(table):.2f}")
    print(f"range_ratio = {max(table.values()) / min(table.values()):.3f}")
    print(f"band_step_max_pct = {100 * max(steps):.2f}")
    print(f"band_step_min_pct = {100 * min(steps):.2f}")
    print(f"detail_band = {band}")
    print(f"dac_span_pct = {100 * span:.2f}")
    print(f"ps_per_code_low = {(periods[0] - periods[4]) / 4 * 1e12:.3f}")
    print(f"ps_per_code_high = {(periods[59] - periods[63]) / 4 * 1e12:.3f}")
    print(f"supply_shift_pct = {shift:.2f}")
    print(f"dac_settle_ns = {settle * 1e9:.3f}")
    print(f"mux_skew_ps = {max(abs(s) for s in skews.values()) * 1e12:.2f}")
    print(f"duty_pct = {duty_pct:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"f_detail_mhz = {nominal['freq'] / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
