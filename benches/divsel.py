#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

FRAME = {625: 12.8e-9}
N = 8
STAGES = 5
EDGE = 100e-12                        # REF source rise and fall
SKEW = 1.37e-12                       # keeps source corners off the time-step grid
ARM_PHASES = 8
EARLY_LIMIT = 50e-12                  # first injected edge against the locked REF-to-out delay
RUNT_RING = 0.25                      # of a ring period, narrowest whole pulse on ring_out
RUNT_DIVIDED = 0.5e-9                 # narrowest whole pulse on div_clk, well above a kit flop's minimum
SEL_LONGEST = 10e-9                   # a sel pulse with REF stopped must end within this
RUNNING = 20e-9                       # the ring must show three rises within this at the end of a REF loss
RUN_LOCK = 70e-9                      # the calibration frame's reading, then its clk_dac loads the flipped DAC word
DAC_FLIP = 1.2e-9                     # the DAC word's D inputs flip this long before the calibration frame's REF
FLOP_CLOCK_PINS = 21.5e-15            # twelve kit flop clocks at 1.79 fF (Liberty, typical)
FLOP_STATE = ("a_891_413#", "a_466_413#")  # the kit flop's slave node, as Q, and its master node, inverted
STUCK = 26e-9                         # REF stuck high, then stopped low to the end of the arming run
STOPPED = 36e-9
DIVIDED_PERIODS = 10
DIVIDER_HZ = 1.1e9                    # at least 1.3 times the fastest band
STEP_LOCK = 10e-12
PROBE_FROM = 8e-9                     # a new code settles in the ring within 3 ns, so the period has by then
PROBE_CYCLES = 3
PROBE_SLOWEST = 7.5e-9                # longest period that a probe leaves room for (band 0 at ss_hot runs near 200 MHz)
END_RATIO = 3.5                       # band 0 over band 63 in period at DAC 32, at most; 2.3 to 2.8 is seen
STEP = 20e-12
END_FRAMES = 2                        # REF frames in each band-end run, the first one arms
END_SETTLE = 12e-9                    # free-running time before inj_en rises in a band-end run
END_STEPS = 60                        # time steps a ring period in a band-end run
STEPCAL_FRAMES = 6                    # judged REF frames in the step-calibration run, after the one that starts it
STEPCAL_DETUNE = 16                   # DAC codes from 32, as tdc_cal detunes


def fail(message):
    print(f"divsel bench: {message}", file=sys.stderr)
    sys.exit(1)


# NETLIST PIECES

def pwl(points):
    """PWL source text. Every corner after zero is moved off the time-step grid by SKEW, because
    this ngspice can end a run with "timestep too small" at a breakpoint on the grid."""
    return "pwl(" + " ".join(f"{t + SKEW if t > 0 else 0:.9g} {v:.6g}" for t, v in points) + ")"


def stop_time(t, step):
    """A stop time half a step off the grid, for the same reason."""
    return (round(t / step) + 0.5) * step


def ref_wave(vdd, rises, falls, stop):
    """PWL of a REF with the given edge times, low before the first rise."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points, level = [(0, 0)], 0
    for t, new in edges:
        points += [(t - EDGE / 2, level * vdd), (t + EDGE / 2, new * vdd)]
        level = new
    points.append((stop, level * vdd))
    return pwl(points)


def logic_wave(vdd, spans):
    """A logic input high over the given spans, inverted at the source because a kit inverter follows."""
    points = [(0, vdd)]
    for begin, end in spans:
        points += [(begin, vdd), (begin + 50e-12, 0), (end, 0), (end + 50e-12, vdd)]
    return pwl(points)


def constant(vdd, high):
    return pwl([(0, vdd * (1 - high)), (1, vdd * (1 - high))])


def deck_head(env, title):
    # KLU gives the default solver's waves in less time; no deck here runs .noise, which KLU breaks
    return [f"* {title}", f".include {env['header']}", f".include {env['cells']}", f".include {env['netlist']}",
            f"Vdd vdd 0 {env['vdd']}", ".option klu"]


def code_bits(vdd, prefix, codes, switch=None):
    """Band and DAC bits through kit inverters; switch = (time, codes) changes them once."""
    lines = ["", "* BAND AND DAC BITS THROUGH KIT INVERTERS"]
    for index, kind in enumerate(("band", "dac")):
        for k in range(6):
            level = vdd * (1 - ((codes[index] >> k) & 1))
            if switch is None:
                source = f"{level:g}"
            else:
                later = vdd * (1 - ((switch[1][index] >> k) & 1))
                source = pwl([(0, level), (switch[0], level), (switch[0] + 50e-12, later)])
            lines += [f"V{kind}{k}{prefix} {kind}s{k}{prefix} 0 {source}",
                      f"X{kind}{k}{prefix} {kind}s{k}{prefix} 0 0 vdd vdd {kind}{k}{prefix} sky130_fd_sc_hd__inv_1"]
    return lines


def register_ic(name, codes, vdd):
    """.ic lines that start copy name's code register holding codes (band, dac), as if loaded by an
    earlier clk_dac edge. Both latches of a kit flop are set, because one of them is bistable at the
    operating point and can settle at either level or between them."""
    lines = []
    for kind, code in zip(("band", "dac"), codes):
        for k in range(6):
            bit = (code >> k) & 1
            prefix = f"xcode{name}.x{kind}{k}".lower()
            lines.append(f".ic v({prefix}.{FLOP_STATE[0]})={vdd * bit:g} v({prefix}.{FLOP_STATE[1]})={vdd * (1 - bit):g}")
    return lines


def copy(name, ref, inj_en, cal_tie, split_supply=False, bits="", register=None, vdd=None):
    """One ring with its DAC and bias, div_sel and outbuf, REF from a pad buffer, TDC inputs as kit inverters.

    With register = (band, dac), the code register stands between the bits and the ring and DAC, starting
    at those codes at supply vdd. Without it, the bits drive the ring and DAC directly and clk_dac carries the flops'
    clock pins as a capacitor."""
    s = name
    vd = f"vdd_d{s}" if split_supply else "vdd"
    vo = f"vdd_o{s}" if split_supply else "vdd"
    held = "_q" if register else ""
    band = " ".join(f"band{held}{k}{s if register else bits}" for k in range(6))
    dac = " ".join(f"dac{held}{k}{s if register else bits}" for k in range(6))
    lines = [
        "",
        f"* COPY {s}",
        f"Vref{s} pref{s} 0 {ref}",
        f"Rref{s} pref{s} prefr{s} 50",
        f"Xrefbuf{s} prefr{s} 0 0 vdd vdd ref{s} sky130_fd_sc_hd__buf_2",
        f"Vinj{s} injs{s} 0 {inj_en}",
        f"Xinj{s} injs{s} 0 0 vdd vdd inj_en{s} sky130_fd_sc_hd__inv_1",
        f"Vcal{s} cals{s} 0 {cal_tie}",
        f"Xcal{s} cals{s} 0 0 vdd vdd cal_tie{s} sky130_fd_sc_hd__inv_1",
        f"Xbias{s} vdd vbp{s} vdd 0 bias",
        f"Xdac{s} {dac} vbp{s} iring{s} vdd 0 dac6",
        f"Xring{s} ref_inj{s} sel{s} cal_tie{s} iring{s} {band} ring_out{s} ring_in{s} ring_tap{s} start_raw{s} "
        f"stop_raw{s} vdd 0 ring_osc",
        f"Vsro{s} ring_out{s} ro{s} 0",
        f"Vsri{s} ring_in{s} ri{s} 0",
        f"Vsob{s} ring_out{s} obi{s} 0",
        f"Xdiv{s} ref{s} ro{s} ri{s} ring_tap{s} start_raw{s} stop_raw{s} inj_en{s} cal_tie{s} sel{s} ref_inj{s} "
        f"start{s} stop{s} div_clk{s} clk_rt{s} clk_ref{s} clk_dac{s} {vd} 0 div_sel",
        f"Xob{s} obi{s} clk{s} {vo} 0 outbuf",
        f"Xload{s} clk{s} 0 {spice_run.KIT_CAP} w=5 l=5",
        f"Xtdca{s} start{s} 0 0 vdd vdd tdca{s} sky130_fd_sc_hd__inv_2",
        f"Xtdcb{s} stop{s} 0 0 vdd vdd tdcb{s} sky130_fd_sc_hd__inv_2",
        f"Xlogic{s} div_clk{s} 0 0 vdd vdd lgc{s} sky130_fd_sc_hd__inv_1",
        f"Cw_ring_out{s} ring_out{s} 0 6f",
        f"Cw_ring_in{s} ring_in{s} 0 4f",
        f"Cw_sel{s} sel{s} 0 4f",
        f"Cw_ref_inj{s} ref_inj{s} 0 4f",
        f"Cw_ring_tap{s} ring_tap{s} 0 4f",
        f"Cw_start_raw{s} start_raw{s} 0 6f",
        f"Cw_stop_raw{s} stop_raw{s} 0 6f",
        f"Cw_start{s} start{s} 0 6f",
        f"Cw_stop{s} stop{s} 0 6f",
        f"Cw_clk_rt{s} clk_rt{s} 0 6f",
        f"Cw_clk_dac{s} clk_dac{s} 0 10f",
        f".ic v(ring_out{s})=0",
    ]
    if register:
        words = ([f"clk_dac{s}"] + [f"band{k}{bits}" for k in range(6)] + [f"dac{k}{bits}" for k in range(6)]
                 + band.split() + dac.split())
        lines += [f"Xcode{s} " + " ".join(words) + " vdd 0 code_reg", *register_ic(s, register, vdd)]
    else:
        lines.append(f"Cflops{s} clk_dac{s} 0 {FLOP_CLOCK_PINS:.3g}")
    if split_supply:
        lines += [f"Vdd_d{s} vdd_d{s} 0 {{vdd}}", f"Vdd_o{s} vdd_o{s} 0 {{vdd}}"]
    return lines


def control(step, stop, name, vectors):
    return ["", ".control", "set num_threads=1", f"tran {step:.3g} {stop_time(stop, step):.9g}",
            f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]


# BAND AND DAC SEARCH

def code_lines(prefix, variable, vdd):
    """Control lines that drive the six bits of a control variable onto the kit inverters' sources."""
    lines = []
    for k in range(6):
        lines.append(f"let bit = floor(${variable}/{2 ** k}) - 2*floor(${variable}/{2 ** (k + 1)})")
        lines.append(f"alter v{prefix}{k} dc = {vdd}*(1 - bit)")
    return lines


def keep(name, expression):
    """Evaluate in the current plot and keep the result in a shell variable, which every later plot sees."""
    return [f"let tmp = {expression}", f'set {name} = "$&tmp"']


def search_deck(env):
    """Band by regula falsi at DAC 32 for each rate, a linear DAC step from the nearest band, then the top code."""
    vdd = env["vdd"]
    lines = deck_head(env, "div_sel bench: band and DAC search with injection off")
    lines += code_bits(vdd, "", (0, 0))
    lines += copy("S", ref_wave(vdd, [1e-9], [7.4e-9], 30e-9), constant(vdd, 0), constant(vdd, 0))
    lines += ["", ".control", "set num_threads=1",
              "* Each tran opens a plot of its own and hides the vectors of the last one, so the search",
              "* keeps its state in shell variables.",
              f"set half = {vdd / 2}"]

    def probe(band, dac, period=PROBE_SLOWEST):
        if isinstance(period, str):
            # a bound known only to the running search, on the grid as stop_time() puts it
            length = f"{PROBE_FROM:.4g} + {PROBE_CYCLES + 1.5}*({period})"
            stop = keep("tend", f"(floor(({length})/{STEP:.3g} + 0.5) + 0.5)*{STEP:.3g}")
            tran = f"tran {STEP:.3g} $tend"
        else:
            stop = []
            tran = f"tran {STEP:.3g} {stop_time(PROBE_FROM + (PROBE_CYCLES + 1.5) * period, STEP):.4g}"
        return [
            *keep("band", band), *keep("dac", dac),
            *code_lines("band", "band", vdd), *code_lines("dac", "dac", vdd),
            *stop, tran,
            "let ta = -1", "let tb = -1",
            f"meas tran ta when v(ring_outS)=$half rise=1 from={PROBE_FROM:.4g}",
            f"meas tran tb when v(ring_outS)=$half rise={1 + PROBE_CYCLES} from={PROBE_FROM:.4g}",
            "if ta < 0 | tb < 0",
            "  echo SEARCH_FAIL no period at band $band dac $dac",
            "  quit 1",
            "end",
            *keep("per", f"(tb - ta)/{PROBE_CYCLES}"),
            "echo PROBE band $band dac $dac period $per",
        ]

    # band 63 first, so that its period bounds the length of band 0's probe
    lines += ["* ENDS OF THE BAND RANGE", *probe(63, 32, 1.5e-9), "set p63 = $per", "echo END 63 period $per",
              *keep("bound", f"{END_RATIO}*$p63"), f"if $bound > {PROBE_SLOWEST:.4g}", f"set bound = {PROBE_SLOWEST:.4g}", "end",
              *probe(0, 32, "$bound"), "set p0 = $per", "echo END 0 period $per"]
    for rate in FRAME:
        lines += [f"* SEARCH {rate}", f"set target = {FRAME[rate] / N:.6g}",
                  "set lo = 0", "set plo = $p0", "set hi = 63", "set phi = $p63",
                  "set best = 0", "set pbest = $p0",
                  "if abs($p63 - $target) < abs($p0 - $target)", "set best = 63", "set pbest = $p63", "end",
                  "repeat 2", "if $hi - $lo > 1",
                  *keep("mid", "floor($lo + ($hi - $lo)*($plo - $target)/($plo - $phi) + 0.5)"),
                  "if $mid < $lo + 1", *keep("mid", "$lo + 1"), "end",
                  "if $mid > $hi - 1", *keep("mid", "$hi - 1"), "end",
                  *probe("$mid", 32, 1.3 * FRAME[rate] / N),
                  "if abs($per - $target) < abs($pbest - $target)", "set best = $mid", "set pbest = $per", "end",
                  "if $per > $target", "set lo = $mid", "set plo = $per", "else", "set hi = $mid", "set phi = $per",
                  "end", "end", "end",
                  "set code = 63", "if $pbest < $target", "set code = 0", "end",
                  *probe("$best", "$code", 1.3 * FRAME[rate] / N),
                  *keep("slope", "($per - $pbest)/($code - 32)"),
                  *keep("code", "floor(32 + ($code - 32)*($pbest - $target)/($pbest - $per) + 0.5)"),
                  "if $code < 0", "set code = 0", "end", "if $code > 63", "set code = 63", "end",
                  f"echo RESULT {rate} band $best dac $code period32 $pbest slope $slope"]
    lines += ["* FASTEST CODE", *probe(63, 63, 1.5e-9), "echo FASTEST period $per",
              "* The deck has no analysis of its own, which batch mode reports as a failure on the way out.",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_search(text):
    result, slopes = {}, {}
    for rate, band, dac, slope in re.findall(r"^RESULT (\d+) band (\S+) dac (\S+) period32 \S+ slope (\S+)",
                                             text, re.MULTILINE):
        result[int(rate)] = (int(float(band)), int(float(dac)))
        slopes[int(rate)] = float(slope)
    ends = {int(band): float(period) for band, period in re.findall(r"^END (\d+) period (\S+)", text, re.MULTILINE)}
    fastest = re.findall(r"^FASTEST period (\S+)", text, re.MULTILINE)
    if set(result) != set(FRAME) or set(ends) != {0, 63} or len(fastest) != 1:
        raise BenchError("band search printed no result, see search.log")
    return result, slopes, ends, float(fastest[0])


# DIVIDER AT SPEED

def divider_deck(env, hertz):
    vdd = env["vdd"]
    half = 0.5 / hertz
    lines = deck_head(env, f"div_sel bench: divider at {hertz / 1e9:.3f} GHz with ring_out from a kit inverter chain")
    lines += [
        f"Vclk clks 0 pulse(0 {vdd} 0 30p 30p {half - 30e-12:.6g} {2 * half:.6g})",
        "XK1 clks 0 0 vdd vdd k1 sky130_fd_sc_hd__inv_2",
        "XK2 k1 0 0 vdd vdd ring_inK sky130_fd_sc_hd__inv_1",
        "XK3 ring_inK 0 0 vdd vdd ring_outK sky130_fd_sc_hd__inv_1",
        "XK4 ring_outK 0 0 vdd vdd tapnK sky130_fd_sc_hd__inv_1",
        "XK5 tapnK 0 0 vdd vdd ring_tapK sky130_fd_sc_hd__inv_1",
        "Xob_K ring_outK clkK vdd 0 outbuf",
        f"XloadK clkK 0 {spice_run.KIT_CAP} w=5 l=5",
        f"VinjK injsK 0 {vdd}",
        "XinjK injsK 0 0 vdd vdd inj_enK sky130_fd_sc_hd__inv_1",
        f"VcalK calsK 0 {vdd}",
        "XcalK calsK 0 0 vdd vdd cal_tieK sky130_fd_sc_hd__inv_1",
        "XdivK 0 ring_outK ring_inK ring_tapK 0 0 inj_enK cal_tieK selK ref_injK startK stopK div_clkK clk_rtK "
        "clk_refK clk_dacK vdd 0 div_sel",
        "Cw_selK selK 0 14f",
        f"Cw_clk_dacK clk_dacK 0 {10e-15 + FLOP_CLOCK_PINS:.3g}",
        "XlogicK div_clkK 0 0 vdd vdd lgcK sky130_fd_sc_hd__inv_1",
    ]
    lines += control(STEP, (DIVIDED_PERIODS + 3) * N * 2 * half, "divider", ["v(ring_outk)", "v(div_clkk)"])
    return "\n".join(lines) + "\n"


def divider_results(env, wave):
    half = env["vdd"] / 2
    clock = edges(wave, "ring_outK", "rise", half, 40)
    divided = edges(wave, "div_clkK", "rise", half, 3)
    counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(divided[1:-1], divided[2:])]
    return int(len(counts) >= DIVIDED_PERIODS and all(c == N for c in counts)), counts


# LOCK, CALIBRATION TIE, REF LOSS

def lock_plan():
    """One ring: 625 MHz lock, then a cal_tie frame with injection off. REF stays high after the calibration frame,
    since the run ends in it. The DAC word's D inputs flip after the last locked frame's clk_dac, so that only the
    calibration frame's clk_dac moves the flops, once every figure before it has been taken."""
    t6 = FRAME[625]
    calibrated = 5e-9 + 4 * t6
    return dict(
        rises=[5e-9 + k * t6 for k in range(5)],
        falls=[5e-9 + (k + 0.5) * t6 for k in range(4)],
        inj=[(2.5e-9, calibrated - 4.7e-9)],
        cal=(calibrated - 4.2e-9, calibrated + 5.3e-9),
        locked={625: [5e-9 + k * t6 for k in (1, 2, 3)]},
        calibrated=calibrated,
        flip=calibrated - DAC_FLIP,
    )


def free_window(plan, injected, rate):
    """Times between which the ring_in falls after an injected edge count as free cycles: from 1 ns after it to
    0.8 of a frame, or to 0.2 ns before the plan next changes inj_en or cal_tie, if that is sooner.
    cal_tie takes the stop replica's input off ring_in, which moves ring_in's edge by tens of ps."""
    events = [t for span in plan["inj"] for t in span] + list(plan["cal"])
    later = [t for t in events if t > injected]
    end = min([injected + 0.8 * FRAME[rate]] + [t - 0.2e-9 for t in later])
    if end <= injected + 1e-9:
        raise BenchError(f"no free cycles after the injected edge at {injected * 1e9:.3f} ns before the plan changes")
    return injected + 1e-9, end


LOCK_SIGNALS = ["refA", "ring_outA", "ring_inA", "ring_tapA", "ref_injA", "selA", "div_clkA", "startA", "stopA",
                "start_rawA", "stop_rawA", "clk_rtA", "clk_refA", "clkA", "xringA.selb", "xringA.refs", "clk_dacA"]
DAC_OUTPUTS = [f"dac_q{k}A" for k in range(6)]


def lock_deck(env, codes):
    vdd = env["vdd"]
    plan = lock_plan()
    lines = deck_head(env, "div_sel bench: lock at 625 MHz and the cal_tie reading")
    band, dac = codes[625]
    lines += code_bits(vdd, "", (band, dac), switch=(plan["flip"], (band, 63 - dac)))
    lines += copy("A", ref_wave(vdd, plan["rises"], plan["falls"], RUN_LOCK + 1e-9), logic_wave(vdd, plan["inj"]),
                  logic_wave(vdd, [plan["cal"]]), split_supply=True, register=(band, dac), vdd=vdd)
    vectors = ([f"v({n})" for n in LOCK_SIGNALS + DAC_OUTPUTS]
               + ["i(vdd_da)", "i(vdd_oa)", "i(vsroa)", "i(vsria)", "i(vsoba)"])
    names = LOCK_SIGNALS + DAC_OUTPUTS + ["idiv", "iob", "iro", "iri", "iobin"]
    return "\n".join(lines + control(STEP_LOCK, RUN_LOCK, "lock", vectors)) + "\n", names


# BAND ENDS

END_SIGNALS = ["ref{s}", "ring_out{s}", "ring_in{s}", "ring_tap{s}", "ref_inj{s}", "sel{s}", "xring{s}.selb",
               "xring{s}.refs"]


def end_deck(env, band, period):
    """Band 0 or 63 at DAC 32 with REF at an eighth of the ring's own rate, injection armed in the first frame."""
    vdd = env["vdd"]
    frame = N * period
    s = f"E{band}"
    first = END_SETTLE + 3 * period
    rises = [first + k * frame for k in range(END_FRAMES)]
    falls = [t + frame / 2 for t in rises]
    stop = rises[-1] + 0.9 * frame
    lines = deck_head(env, f"div_sel bench: injection at band {band}, DAC 32")
    lines += code_bits(vdd, s, (band, 32))
    lines += copy(s, ref_wave(vdd, rises, falls, stop + 1e-9), logic_wave(vdd, [(END_SETTLE, stop + 1e-9)]),
                  constant(vdd, 0), bits=s)
    names = [n.format(s=s) for n in END_SIGNALS]
    return "\n".join(lines + control(period / END_STEPS, stop, f"end{band}", [f"v({n})" for n in names])) + "\n", names, rises


# INJECTION ARMING AT EIGHT RING PHASES

def arm_plan():
    """Before episode k REF jumps k/8 of a ring period later, against the phase that the previous lock left, and
    inj_en rises a fixed time before REF, so that the arming sample sweeps one ring period around REF's edge.
    Each episode holds injection through one more REF frame, so that the next one starts from a lock.

    After the last episode inj_en rises again as REF falls, REF sticks high from its next rise and then stops low.
    """
    period = FRAME[625] / N

    def shift(k):
        return k * (k + 1) / 2 * period / ARM_PHASES

    rises = [5e-9] + [5e-9 + j * FRAME[625] + shift((j - 1) // 2) for j in range(1, 2 * ARM_PHASES + 1)]
    falls = [t + 0.5 * FRAME[625] for t in rises]
    spans, starts = [(2.5e-9, rises[0] + 2e-9)], []
    for k in range(ARM_PHASES):
        at = rises[2 * k + 1] - 0.2e-9 - period
        starts.append(at)
        spans.append((at, rises[2 * k + 2] + 2e-9))

    armed = falls[-1] - 0.1e-9
    stuck = rises[-1] + FRAME[625]
    low = stuck + STUCK
    end = low + STOPPED
    spans.append((armed, end + 1e-9))
    return dict(rises=rises + [stuck], falls=falls + [low], spans=spans, starts=starts, armings_end=armed,
                stuck_high=(stuck, low - 1.5e-9), stopped=(low, end), end=end)


ARM_SIGNALS = ["refP", "ring_outP", "ring_inP", "selP", "div_clkP", "ref_injP", "xringP.refs"]


def arm_deck(env, codes):
    vdd = env["vdd"]
    plan = arm_plan()
    lines = deck_head(env, "div_sel bench: injection armed at eight ring phases, then REF stuck high and stopped low")
    lines += code_bits(vdd, "", codes[625])
    lines += copy("P", ref_wave(vdd, plan["rises"], plan["falls"], plan["end"] + 1e-9), logic_wave(vdd, plan["spans"]),
                  constant(vdd, 0))
    return "\n".join(lines + control(STEP, plan["end"], "arm", [f"v({n})" for n in ARM_SIGNALS])) + "\n", plan


# STEP CALIBRATION

def stepcal_plan():
    """REF frames at 625 MHz with inj_en and cal_tie low. The first frame starts the run, and each later one is
    judged from its REF rise to the next; the run ends a frame after the last REF rise."""
    frame = FRAME[625]
    rises = [5e-9 + k * frame for k in range(STEPCAL_FRAMES + 1)]
    bounds = rises + [rises[-1] + frame]
    return dict(rises=rises, falls=[t + frame / 2 for t in rises], judged=list(zip(bounds[1:-1], bounds[2:])),
                end=bounds[-1])


def stepcal_dac(slope):
    """The faster of the two detuned codes; slope is the period per DAC code."""
    return 32 + STEPCAL_DETUNE if slope < 0 else 32 - STEPCAL_DETUNE


STEPCAL_SIGNALS = ["ring_outT", "startT", "stopT", "stop_rawT", "xdivT.refok", "xdivT.rtap", "xdivT.tsel", "xdivT.ctset"]


def stepcal_deck(env, codes, slope):
    vdd = env["vdd"]
    plan = stepcal_plan()
    band, dac = codes[625][0], stepcal_dac(slope)
    lines = deck_head(env, f"div_sel bench: step calibration at 625 MHz, band {band} and DAC {dac}")
    lines += code_bits(vdd, "", (band, dac))
    lines += copy("T", ref_wave(vdd, plan["rises"], plan["falls"], plan["end"] + 1e-9), constant(vdd, 0),
                  constant(vdd, 0), register=(band, dac), vdd=vdd)
    text = "\n".join(lines + control(STEP, plan["end"], "stepcal", [f"v({n})" for n in STEPCAL_SIGNALS])) + "\n"
    return text, plan, (band, dac)


def stepcal_results(vdd, wave, plan):
    """Stop faults, the window's opening g0 (s), the ring period (s) and the mean lag (s) from ctset's opening rise to
    the STOP edge that it passes, half a ring period and the gate, of the step-calibration run, and its frames.

    A fault is a judged frame that passes other than one STOP rise, or a STOP runt. g0 is the earliest stop minus
    start at the TDC's pins that a passed edge can have. tsel falls a fixed delay after refok falls, or once rtap
    rises if rtap is low then, and the gate opens at the first rise of ctset after that. The STOP edge then follows
    that rise of ctset by the same delay in every frame, through the ring and the STOP gate, so a fall of ring_tap
    just after tsel's would have passed an edge earlier by the time between the two. Each frame gives
    g0 = stop - start - (opening rise of ctset - refok's fall - arming delay), never later than the frame's own
    stop - start, with the arming delay the mean over the frames in which rtap stayed high from refok's fall to
    tsel's. The latest g0 over the frames is kept.
    """
    half = vdd / 2
    (begin, _), (_, end) = plan["judged"][0], plan["judged"][-1]
    t, stop = wave["stopT"]
    ring = edges(wave, "ring_outT", "rise", half, 3)
    ring = ring[(ring > begin) & (ring < end)]
    if len(ring) < 3:
        raise BenchError(f"ring_outT: {len(ring)} rises in the judged frames")
    period = float(np.mean(np.diff(ring)))
    stops = edges(wave, "stopT", "rise", half)
    raws = edges(wave, "stop_rawT", "rise", half, 3)
    starts = edges(wave, "startT", "rise", half, len(plan["judged"]))
    refok = edges(wave, "xdivT.refok", "fall", half, len(plan["judged"]))
    armed = edges(wave, "xdivT.tsel", "fall", half)
    opened = edges(wave, "xdivT.ctset", "rise", half, 2)
    clock_t, clock_v = wave["xdivT.rtap"]
    clock_moves = np.sort(np.concatenate([measure.crossings(clock_t, clock_v, half, d) for d in ("rise", "fall")]))
    faults = runts(t, stop, vdd, RUNT_RING * period, (begin, end))
    frames = []
    for k, (first, last) in enumerate(plan["judged"], 1):
        passed = stops[(stops >= first) & (stops < last)]
        row = dict(frame=k, edges=len(passed))
        if len(passed) != 1:
            faults += 1
        else:
            falls = after(refok, first, "xdivT.refok")
            arm = after(armed, falls, "xdivT.tsel")
            held = np.interp(falls, clock_t, clock_v) < half or np.any((clock_moves > falls) & (clock_moves < arm))
            row.update(d=passed[0] - after(starts, first, "startT"), refok=falls, arm=arm, held=bool(held),
                       opening=before(opened, passed[0], "xdivT.ctset"),
                       gate=passed[0] - before(raws, passed[0] + 1e-12, "stop_rawT"))
            row["lag"] = passed[0] - row["opening"]
        frames.append(row)
    delays = [r["arm"] - r["refok"] for r in frames if r["edges"] == 1 and not r["held"]]
    if not delays:
        raise BenchError("no judged frame with one STOP edge in which tsel fell while rtap was high")
    delay = float(np.mean(delays))
    for r in frames:
        if r["edges"] == 1:
            r["g0"] = min(r["d"], r["d"] - (r["opening"] - r["refok"] - delay))
    return dict(faults=int(faults), period=period, arm_delay=delay, frames=frames,
                g0=max(r["g0"] for r in frames if "g0" in r),
                lag=float(np.mean([r["lag"] for r in frames if "lag" in r])))


# MEASUREMENTS

def edges(wave, name, direction, half, least=1):
    t, v = wave[name]
    found = measure.crossings(t, v, half, direction)
    if len(found) < least:
        raise BenchError(f"{name}: {len(found)} {direction} edges, at least {least} expected")
    return found


def after(found, t, name):
    later = found[found > t]
    if not len(later):
        raise BenchError(f"{name}: no edge after {t * 1e9:.3f} ns")
    return later[0]


def before(found, t, name):
    earlier = found[found < t]
    if not len(earlier):
        raise BenchError(f"{name}: no edge before {t * 1e9:.3f} ns")
    return earlier[-1]


def runts(t, v, vdd, shortest, window):
    """Pulses that leave a rail by 30 % of the supply and return without reaching 80 % of the
    other, plus whole pulses narrower than `shortest` at mid-rail."""
    inside = (t >= window[0]) & (t <= window[1])
    t, v = t[inside], v[inside]
    count, rail, excursion = 0, None, False
    for value in v:
        if value < 0.2 * vdd:
            count += rail == "low" and excursion
            rail, excursion = "low", False
        elif value > 0.8 * vdd:
            count += rail == "high" and excursion
            rail, excursion = "high", False
        elif (rail == "low" and value > 0.3 * vdd) or (rail == "high" and value < 0.7 * vdd):
            excursion = True
    marks = np.sort(np.concatenate([measure.crossings(t, v, 0.5 * vdd, "rise"),
                                    measure.crossings(t, v, 0.5 * vdd, "fall")]))
    return int(count) + int(np.sum(np.diff(marks) < shortest))


def injected_frame(e, t_ref, name):
    """Timing of sel and the ring around the injected edge that follows the REF rise at t_ref.

    e holds the edge arrays of one copy. The injected edge is the first ring_out rise after ref_inj rises.
    """
    ri = after(e["ref_inj_r"], t_ref, name + " ref_inj")
    inj = after(e["out_r"], ri, name + " ring_out")
    refs = after(e["refs_f"], t_ref, name + " refs")
    sel_rise = before(e["sel_r"], inj, name + " sel")
    sel_fall = after(e["sel_f"], inj, name + " sel")
    selb_rise = after(e["selb_r"], inj, name + " selb")
    ring_in_next = min(after(e["in_r"], inj, name + " ring_in"), after(e["in_f"], inj, name + " ring_in"))
    tap = after(e["tap_r"], inj, name + " ring_tap")
    return dict(injected=inj, ref_inj=ri, refs=refs, sel_rise=sel_rise, sel_fall=sel_fall, selb_rise=selb_rise,
                ring_in_next=ring_in_next, tap=tap,
                lead_ref_inj=ri - sel_rise, lead_refs=refs - sel_rise,
                margin_sel=ring_in_next - sel_fall, margin_selb=ring_in_next - selb_rise,
                tap_to_sel=sel_fall - tap, delay=inj - t_ref)


def edge_sets(wave, s, half):
    return dict(
        out_r=edges(wave, f"ring_out{s}", "rise", half, 4),
        in_r=edges(wave, f"ring_in{s}", "rise", half, 4),
        in_f=edges(wave, f"ring_in{s}", "fall", half, 4),
        tap_r=edges(wave, f"ring_tap{s}", "rise", half, 2),
        ref_inj_r=edges(wave, f"ref_inj{s}", "rise", half, 1),
        refs_f=edges(wave, f"xring{s}.refs", "fall", half, 1),
        sel_r=edges(wave, f"sel{s}", "rise", half, 1),
        sel_f=edges(wave, f"sel{s}", "fall", half, 1),
        selb_r=edges(wave, f"xring{s}.selb", "rise", half, 1),
    )


def dac_word_arrival(wave, t_ref, flip, half):
    """REF at t_ref to the clk_dac edge that follows it and to each DAC flop's output (s), for a word whose D
    inputs flipped at flip. Every output must move once, and only on that clk_dac edge."""
    t_rt = after(edges(wave, "clk_rtA", "rise", half), t_ref, "clk_rtA")
    t_cr = after(edges(wave, "clk_refA", "rise", half), t_rt, "clk_refA")
    clocks = edges(wave, "clk_dacA", "rise", half)
    t_dac = after(clocks, t_cr, "clk_dacA")
    if np.any((clocks > flip) & (clocks < t_dac)) or t_dac < flip:
        raise BenchError(f"clk_dacA rises between the DAC word's flip at {flip * 1e9:.3f} ns and REF's clk_dac")
    outputs = []
    for name in DAC_OUTPUTS:
        t, v = wave[name]
        moves = np.sort(np.concatenate([measure.crossings(t, v, half, "rise"), measure.crossings(t, v, half, "fall")]))
        moves = moves[moves > flip]
        if len(moves) != 1:
            raise BenchError(f"{name}: {len(moves)} edges after the DAC word flips at {flip * 1e9:.3f} ns, one expected")
        if moves[0] < t_dac:
            raise BenchError(f"{name} moves at {moves[0] * 1e9:.3f} ns, before its clock at {t_dac * 1e9:.3f} ns")
        outputs.append(moves[0] - t_ref)
    return dict(clock=t_dac - t_ref, outputs=outputs, arrival=max(outputs))


def lock_results(env, wave):
    vdd = env["vdd"]
    half = vdd / 2
    plan = lock_plan()
    out = {}
    e = edge_sets(wave, "A", half)
    refs = edges(wave, "refA", "rise", half, 5)
    starts = edges(wave, "startA", "rise", half, 2)
    stops = edges(wave, "stopA", "rise", half, 2)

    # Logic clocks
    t_ref = refs[np.argmin(abs(refs - plan["locked"][625][0]))]
    t_rt = after(edges(wave, "clk_rtA", "rise", half), t_ref, "clk_rtA")
    t_cr = after(edges(wave, "clk_refA", "rise", half), t_rt, "clk_refA")
    t_dac = after(edges(wave, "clk_dacA", "rise", half), t_cr, "clk_dacA")
    out["clk_rt_delay_ns"] = (t_rt - t_ref) * 1e9
    out["clk_ref_after_rt_ns"] = (t_cr - t_rt) * 1e9
    out["dac_clock_after_ref_ns"] = (t_dac - t_cr) * 1e9
    out["clk_rt_after_start_ns"] = (t_rt - after(starts, t_ref, "startA")) * 1e9

    # DAC word at the flops' outputs, loaded by the calibration frame's clk_dac
    t_word = refs[np.argmin(abs(refs - plan["calibrated"]))]
    out["dac_arrival"] = dac_word_arrival(wave, t_word, plan["flip"], half)

    # Select window and offsets in lock
    frames = {}
    for rate, locked in plan["locked"].items():
        rows = []
        for nominal in locked:
            t_ref = refs[np.argmin(abs(refs - nominal))]
            row = injected_frame(e, t_ref, f"lock at {rate} MHz")
            inj = row["injected"]
            # The ring's own would-be edge: the fall of ring_in that the injected edge replaces, plus the delay
            # from a ring_in fall to the ring_out rise through branch a, taken from the frame's free cycles.
            begin, end = free_window(plan, inj, rate)
            free = [after(e["out_r"], x, "ring_outA") - x for x in e["in_f"][(e["in_f"] > begin) & (e["in_f"] < end)]]
            if len(free) < 3:
                raise BenchError(f"lock at {rate} MHz: {len(free)} free cycles after {inj * 1e9:.3f} ns")
            branch_a = float(np.mean(free))
            would_be = e["in_f"][np.argmin(np.abs(e["in_f"] + branch_a - inj))] + branch_a
            row["error"] = would_be - inj
            row["d"] = after(stops, t_ref, "stopA") - after(starts, t_ref, "startA")
            row["branch_a"] = branch_a
            row["branch_b"] = inj - row["refs"]
            row["stage"] = float(np.mean(np.diff(e["out_r"][(e["out_r"] > inj) & (e["out_r"] < inj + 0.8 * FRAME[rate])]))) / (2 * STAGES)
            rows.append(row)
        frames[rate] = rows
    out["frames"] = frames
    out["sel_width_ps"] = float(np.mean([r["sel_fall"] - r["sel_rise"] for r in frames[625]])) * 1e12
    out["nominal_delay"] = float(np.mean([r["delay"] for r in frames[625]]))

    # Tied calibration reading, injection off
    t_ref = refs[np.argmin(abs(refs - plan["calibrated"]))]
    out["cal_offset_ps"] = (after(stops, t_ref, "stopA") - after(starts, t_ref, "startA")) * 1e12
    # D less the coincidence error is the reading that the TDC would give with the two edges coincident at
    # ring_out; the frame nearest coincidence stands for it.
    nearest = min(frames[625], key=lambda r: abs(r["error"]))
    out["start_stop_offset_ps"] = (nearest["d"] - nearest["error"]) * 1e12
    out["offset_at_out_ps"] = out["start_stop_offset_ps"] - out["cal_offset_ps"]

    # Output duty, power and pin capacitance over the locked frames at 625 MHz
    t0, t1 = plan["locked"][625][0], plan["locked"][625][-1]
    t, clk = wave["clkA"]
    inside = (t >= t0) & (t <= t1)
    cycles = measure.duty_cycles(t[inside], clk[inside], half)
    ring_cycles = measure.duty_cycles(t[inside], wave["ring_outA"][1][inside], half)
    out["outbuf_duty_pct"] = float(np.mean(cycles))
    out["outbuf_duty_err_pct"] = abs(float(np.mean(cycles)) - 50.0)
    out["outbuf_shift_pct"] = float(np.mean(cycles)) - float(np.mean(ring_cycles))
    out["duty_detail"] = (float(cycles.min()), float(cycles.max()), float(np.mean(ring_cycles)))
    for key, name in (("power_div_mw", "idiv"), ("power_outbuf_mw", "iob")):
        tt, current = wave[name]
        out[key] = measure.supply_power(tt, current, vdd, t0, t1) * 1e3
    for key, name, node in (("cin_ring_out_ff", "iro", "ring_outA"), ("cin_ring_in_ff", "iri", "ring_inA"),
                            ("cin_outbuf_ff", "iobin", "ring_outA")):
        tt, current = wave[name]
        mask = (tt >= t0) & (tt <= t1)
        charge = np.trapezoid(np.abs(current[mask]), tt[mask])
        rises = edges(wave, node, "rise", half)
        out[key] = charge / (2 * int(np.sum((rises > t0) & (rises <= t1))) * vdd) * 1e15
    return out


def ref_loss_results(env, wave, plan):
    """1 if a sel pulse outlasts SEL_LONGEST, or the ring stops, while REF sticks high and after it stops low, and the
    longest sel pulse (s). A pulse still high at the end of a window counts to that end."""
    half = env["vdd"] / 2
    outs = edges(wave, "ring_outP", "rise", half, 3)
    sel_rises = edges(wave, "selP", "rise", half, 1)
    sel_falls = edges(wave, "selP", "fall", half)
    stuck, longest = 0, 0.0
    for since, check in (plan["stuck_high"], plan["stopped"]):
        check = min(check, wave["selP"][0][-1]) - 0.5e-9
        if plan["stopped"][0] == since and check - since < 35e-9:
            raise BenchError(f"the run leaves {(check - since) * 1e9:.1f} ns after REF stops, 35 ns are needed")
        if np.sum((outs > check - RUNNING) & (outs <= check)) < 3:
            stuck = 1
        for rise in sel_rises[(sel_rises > since) & (sel_rises < check)]:
            later = sel_falls[sel_falls > rise]
            width = later[0] - rise if len(later) else check - rise
            longest = max(longest, width)
            if width > SEL_LONGEST or (not len(later) and check - rise > SEL_LONGEST):
                stuck = 1
    return stuck, longest


def end_results(env, wave, band, rises, period):
    half = env["vdd"] / 2
    e = edge_sets(wave, f"E{band}", half)
    rows = [injected_frame(e, t, f"band {band}") for t in rises[1:]]
    worst = min(rows, key=lambda r: r["margin_sel"])
    return dict(worst, margin_selb=min(r["margin_selb"] for r in rows), stage=period / (2 * STAGES), rows=rows)


def arm_results(env, wave, plan, nominal):
    """Runts and early edges at each arming, and the least lead of sel over refs that any REF phase could give:
    REF's delay to the fall of refs less the longest time from the arming rise of ring_in to sel."""
    vdd = env["vdd"]
    half = vdd / 2
    period = FRAME[625] / N
    refs = edges(wave, "refP", "rise", half, 2)
    outs = edges(wave, "ring_outP", "rise", half)
    ins = edges(wave, "ring_inP", "rise", half)
    ref_inj = edges(wave, "ref_injP", "rise", half, 2)
    refs_f = edges(wave, "xringP.refs", "fall", half, 2)
    t, ring = wave["ring_outP"]
    divided, sel = wave["div_clkP"][1], wave["selP"][1]
    held = measure.crossings(t, sel, half, "rise")
    runt_count, early, details, latencies, ref_paths = 0, 0, [], [], []
    starts = plan["starts"]
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else plan["armings_end"]
        count = runts(t, ring, vdd, RUNT_RING * period, (start, end)) + runts(t, divided, vdd, RUNT_DIVIDED, (start, end))
        runt_count += count
        delay = lead = lead_refs = None
        first = held[(held > start) & (held < end)]
        if len(first):
            edge = outs[outs > first[0]]
            source = refs[refs < edge[0]] if len(edge) else []
            if len(source):
                delay = edge[0] - source[-1]
                lead = after(ref_inj, source[-1], "ref_injP") - first[0]
                lead_refs = after(refs_f, source[-1], "xringP.refs") - first[0]
                ref_paths.append(after(refs_f, source[-1], "xringP.refs") - source[-1])
                if first[0] < source[-1]:
                    latencies.append(first[0] - before(ins, first[0], "ring_inP"))
        if delay is None or abs(delay - nominal) > EARLY_LIMIT:
            early += 1
        details.append((k, count, delay, lead, lead_refs))
    if not latencies:
        raise BenchError("no arming ahead of REF: the least lead cannot be found")
    least = min(ref_paths) - max(latencies)
    return runt_count, early, details, least, max(latencies)


def least_margin(band_ends, key):
    """Least margin (s) over the band-end runs, and the least in stage delays of each run's own band."""
    if not band_ends:
        raise BenchError(f"no band-end run for the {key} margin")
    for band, run in band_ends.items():
        if key not in run or not run.get("stage", 0) > 0:
            raise BenchError(f"band {band}: no {key} or no stage delay")
    seconds = min(run[key] for run in band_ends.values())
    stages = min(run[key] / run["stage"] for run in band_ends.values())
    return seconds, stages


def ps(x):
    return f"{x * 1e12:.0f}"


def main():
    try:
        env = spice_run.environment()
        begun = os.times()
        folder = env["folder"]

        search_log, search_cpu = spice_run.run_timed(folder, "search", search_deck(env))
        codes, slopes, ends, fastest_period = parse_search(search_log)
        divider_hz = max(DIVIDER_HZ, 1.3 / fastest_period)
        lock_text, lock_names = lock_deck(env, codes)
        arm_text, arm = arm_deck(env, codes)
        end_decks = {band: end_deck(env, band, ends[band]) for band in (0, 63)}
        stepcal_text, stepcal, stepcal_codes = stepcal_deck(env, codes, slopes[625])

        # Every run at once, the longest first; each takes a core of the pool, so that the bench,
        # which signoff starts last, finishes sooner once the other benches leave their cores
        with ThreadPoolExecutor(max_workers=6) as pool:
            decks = {"arm": arm_text, "lock": lock_text, "stepcal": stepcal_text, "end0": end_decks[0][0],
                     "end63": end_decks[63][0], "divider": divider_deck(env, divider_hz)}
            jobs = {name: pool.submit(spice_run.run_timed, folder, name, text) for name, text in decks.items()}
            cpu = {"search": search_cpu, **{name: job.result()[1] for name, job in jobs.items()}}

        div_ok, div_counts = divider_results(env, measure.read_wrdata(folder / "divider.dat", ["ring_outK", "div_clkK"]))
        figures = lock_results(env, measure.read_wrdata(folder / "lock.dat", lock_names))
        band_ends = {band: end_results(env, measure.read_wrdata(folder / f"end{band}.dat", end_decks[band][1]),
                                       band, end_decks[band][2], ends[band]) for band in (0, 63)}
        arm_wave = measure.read_wrdata(folder / "arm.dat", ARM_SIGNALS)
        runt_count, early, details, arm_lead, arm_latency = arm_results(env, arm_wave, arm, figures["nominal_delay"])
        figures["sel_stuck"], figures["sel_longest_ns"] = ref_loss_results(env, arm_wave, arm)
        figures["sel_longest_ns"] *= 1e9
        steps = stepcal_results(env["vdd"], measure.read_wrdata(folder / "stepcal.dat", STEPCAL_SIGNALS), stepcal)
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    done = os.times()
    used = done.children_user + done.children_system - begun.children_user - begun.children_system

    print(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C (schematic); band and DAC codes from the "
          f"free-running search at 625 MHz {codes[625]}; period per DAC code {slopes[625] * 1e12:.2f} ps; "
          f"fastest period {fastest_period * 1e12:.0f} ps")
    print(f"divider case at {divider_hz / 1e9:.3f} GHz, ring_out periods in each div_clk period: {div_counts}")
    for rate, rows in figures["frames"].items():
        for r in rows:
            print(f"lock {rate} MHz frame (ps): stage {ps(r['stage'])}, sel rise to ref_inj rise {ps(r['lead_ref_inj'])}, "
                  f"to refs fall {ps(r['lead_refs'])}, ring_tap rise to sel fall {ps(r['tap_to_sel'])}, "
                  f"sel fall and selb rise to ring_in's next edge {ps(r['margin_sel'])} and {ps(r['margin_selb'])}, "
                  f"REF to ring_out {ps(r['delay'])}, would-be less injected edge {r['error'] * 1e12:.1f}, "
                  f"D {r['d'] * 1e12:.1f}, refs and ring_in to ring_out {r['branch_b'] * 1e12:.1f} and "
                  f"{r['branch_a'] * 1e12:.1f}")
    for band in (0, 63):
        b = band_ends[band]
        for r in b["rows"]:
            print(f"band {band}, DAC 32 frame (ps): stage {ps(b['stage'])}, sel rise to ref_inj rise "
                  f"{ps(r['lead_ref_inj'])}, ring_tap rise to sel fall {ps(r['tap_to_sel'])}, sel fall and selb rise "
                  f"to ring_in's next edge {ps(r['margin_sel'])} and {ps(r['margin_selb'])}")
    print(f"calibration tie: D {figures['cal_offset_ps']:.1f} ps; clk_rt after start {figures['clk_rt_after_start_ns']:.3f} ns")
    word = figures["dac_arrival"]
    print(f"DAC word at the calibration frame's REF (ns): clk_dac {word['clock'] * 1e9:.3f}, flop outputs dac0 to dac5 "
          + " ".join(f"{x * 1e9:.3f}" for x in word["outputs"]))
    low, high, ring = figures["duty_detail"]
    print(f"duty at 625 MHz over the locked frames (%): clk cycles {low:.2f} to {high:.2f}; ring_out mean {ring:.2f}")
    print(f"power at 625 MHz in lock (mW): div_sel {figures['power_div_mw']:.3f}, outbuf {figures['power_outbuf_mw']:.3f}")
    print(f"pin capacitance from the switching charge (fF): div_sel ring_out {figures['cin_ring_out_ff']:.2f}, "
          f"div_sel ring_in {figures['cin_ring_in_ff']:.2f}, outbuf in {figures['cin_outbuf_ff']:.2f}")
    print(f"REF path delay to ring_out in lock at 625 MHz {ps(figures['nominal_delay'])} ps; longest sel with REF "
          f"stuck or stopped {figures['sel_longest_ns']:.2f} ns")
    for k, count, delay, lead, lead_refs in details:
        shown = "none" if delay is None else (f"{ps(delay)} ps after REF, sel {ps(lead)} ps before ref_inj rises and "
                                             f"{ps(lead_refs)} ps before refs falls")
        print(f"arming phase {k}: runts {count}, first injected ring_out rise {shown}")
    print(f"arming: ring_in rise to sel rise at most {ps(arm_latency)} ps; least lead of sel over the fall of refs "
          f"for a REF edge just after the arming sample {ps(arm_lead)} ps, against a stage delay of "
          f"{ps(FRAME[625] / N / (2 * STAGES))} ps at 625 MHz")
    print(f"step calibration at 625 MHz, band {stepcal_codes[0]} and DAC {stepcal_codes[1]}: ring period "
          f"{ps(steps['period'])} ps, tsel {ps(steps['arm_delay'])} ps after refok falls")
    for r in steps["frames"]:
        if r["edges"] == 1:
            print(f"# stepcal frame {r['frame']}: stop - start {r['d'] * 1e12:.1f} ps, g0 {r['g0'] * 1e12:.1f} ps, "
                  f"STOP {r['gate'] * 1e12:.1f} ps after stop_raw" + (", tsel held by rtap" if r["held"] else ""))
        else:
            print(f"# stepcal frame {r['frame']}: {r['edges']} STOP edges")
    print(f"ngspice CPU time {used:.0f} s (" + ", ".join(f"{name} {seconds:.0f}" for name, seconds in cpu.items()) + ")")

    # sel reaches the mux through its inverter selb, which turns branch a's NMOS on again after the window
    sel_ps, sel_stages = least_margin(band_ends, "margin_sel")
    selb_ps, selb_stages = least_margin(band_ends, "margin_selb")
    print(f"stage delay at band 0 and 63, DAC 32: {ps(band_ends[0]['stage'])} and {ps(band_ends[63]['stage'])} ps")
    for key in ("clk_rt_delay_ns", "clk_ref_after_rt_ns", "dac_clock_after_ref_ns", "sel_width_ps", "sel_stuck"):
        print(f"{key} = {figures[key]:.4g}")
    print(f"dac_arrival_ns = {word['arrival'] * 1e9:.4g}")
    print(f"sel_margin_ps = {sel_ps * 1e12:.4g}")
    print(f"sel_margin_stages = {sel_stages:.4g}")
    print(f"selb_margin_ps = {selb_ps * 1e12:.4g}")
    print(f"selb_margin_stages = {selb_stages:.4g}")
    print(f"arm_runts = {runt_count}")
    print(f"arm_early = {early}")
    print(f"arm_lead_ps = {arm_lead * 1e12:.4g}")
    print(f"div_ok = {div_ok}")
    print(f"start_stop_offset_ps = {figures['start_stop_offset_ps']:.4g}")
    print(f"offset_at_out_ps = {figures['offset_at_out_ps']:.4g}")
    print(f"outbuf_duty_pct = {figures['outbuf_duty_pct']:.4g}")
    print(f"outbuf_duty_err_pct = {figures['outbuf_duty_err_pct']:.4g}")
    print(f"outbuf_shift_pct = {figures['outbuf_shift_pct']:.4g}")
    print(f"stepcal_open_ps = {steps['g0'] * 1e12:.4g}")
    print(f"stepcal_close_ps = {(steps['g0'] + steps['period']) * 1e12:.4g}")
    print(f"stepcal_stop_faults = {steps['faults']}")


if __name__ == "__main__":
    main()
