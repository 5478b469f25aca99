"""Frame-level model of the Gemline loop: parameters, plant and integral filter.

Every time is in seconds and every frequency in hertz. The API below is stable:

    Params                      one corner and one rate; Params.to_json(path), Params.from_json(path)
    default_params(rate_mhz)    the tt set typed in from the last CI run (625 or 500)
    Params.frequency(band, dac) ring frequency; Params.period(band, dac) its period
    Params.thresholds(trim, ofs)
                                the nine TDC thresholds (q0..q7, q_cal), ascending
    Params.code(d, trim, ofs)   TDC code -4..+4 for an input delay d
    Params.share()              part of a frame that a new DAC code acts on
    Plant(params, seed, jitter_s)
                                Plant.frame(band, dac, trim, ofs, inj_en, cal_tie, ref_error_s=0.0)
                                -> (q, q_cal, period_s), once a reference frame
    simulate(params, frames, band, dac, ...)
                                closed loop of the integral filter from a given state
    follow(params, state, frames, ...)
                                the same, started from a transistor run's state
    replay(params, state, codes, ref_steps=None, period_steps=None)
                                the plant driven by a transistor run's recorded TDC codes
    fit_kappa(errors_s, ref_errors_s)
                                the echo coefficient of injected frames at fixed codes
    dac_arrival(clk_dac_s, clock_to_q_s)
                                REF to a new DAC word at dac6's inputs, from its two measured parts
    ideal_trim(params), ideal_ofs(params, trim)
                                the codes that a correct calibration reaches
    chip_trim(params)           the trims that the chip's step calibration leaves
    lock_code(params, band)     the DAC code (not rounded) of zero injected frame error
"""
import dataclasses
import json
import math
import random
from pathlib import Path

DIVIDE = 8
TRIM_CODES = 16
OFS_CODES = 32
OFS_CENTRE = 16
ACC_MAX = 1023              # 6 integer and 4 fractional bits
LEVELS = 4                  # the TDC saturates at +-4
KI = 3                      # the filter's reset gain, in sixteenths (KI_RESET in rtl/mdll_ctrl.sv)

ECHO_MIN_FRAMES = 6         # injected frames that fit_kappa needs, the first one a regressor only
ECHO_MIN_STEP_S = 5e-12     # smallest REF departure that excites the echo enough to fit it


class ModelError(Exception):
    pass


def dac_arrival(clk_dac_s, clock_to_q_s):
    """REF to a new DAC word at dac6's inputs (s), the model's dac_delay_s.

    The band and dac words are registered at the DAC in kit flops clocked by clk_dac, a tap of
    div_sel's REF buffer, so the word arrives at REF to clk_dac plus the flops' clock-to-output,
    however early the logic drives it. Both parts must be measured at the corner, never assumed,
    so a missing or non-positive part is an error.
    """
    parts = {"REF to clk_dac": clk_dac_s, "clock-to-output": clock_to_q_s}
    for name, value in parts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"DAC arrival: {name} is {value!r}, not a measured time")
        if value <= 0:
            raise ModelError(f"DAC arrival: {name} of {value * 1e12:.1f} ps is not positive")
    if clock_to_q_s >= 2e-9:
        raise ModelError(f"DAC arrival: a clock-to-output of {clock_to_q_s * 1e9:.2f} ns is no flop's")
    return float(clk_dac_s) + float(clock_to_q_s)


@dataclasses.dataclass
class Params:
    """The loop's blocks at one corner and one rate.

    The ring's frequency at band b and DAC code c is

        f(b, c) = f_b * (1 + dac_gain * (c - dac_centre) + dac_curve * (c - dac_centre) ** 2)

    where f_b is band_points[b] if that band was measured, else interpolated in log frequency
    between the nearest measured bands (the band step is close to geometric).

    The TDC's input is d = t_stop - t_start at its pins. Threshold k of q0..q7 and q_cal is

        t_0 = tdc_base_s + ofs_table_s[ofs],    t_(k+1) = t_k + tdc_steps_s[k][trim[k]]

    and the code is the number of q0..q7 thresholds below d, minus 4. ofs_table_s holds 32
    shifts, zero at code 16. With injection on, the TDC reads

        d = 8 * T_frame - T_ref + inj_offset_s

    with cal_tie high it reads tied_skew_s, and with both low div_sel passes the first ring edge
    after its STOP gate opens, so a free frame reads within (free_stop_s, free_stop_s + T].
    The model bench fits inj_offset_s to the core's
    injected frames, so it holds stop minus start with the edges coincident at out and also what
    the core's loads and the injection change in the frame against the free ring. A new DAC code
    reaches the DAC dac_delay_s after the REF edge, settles through the mirrors with time
    constant dac_tau_s, and the frame starts at the injected edge, inject_delay_s after REF.

    The injected edge echoes the previous frame's departure from lock. An injected frame n reads

        d[n] = 8 * T[n] - (T_ref + r[n]) + inj_offset_s - kappa * (d[n-1] - d_lock[n-1])

    where T[n] is the ring's mean period over the frame (a new code acting by its share), r[n]
    the REF period's departure from nominal in that frame (a phase step of x is r = x in one
    frame, a frequency step is r in every frame from its start), and

        d_lock[n] = 8 * (T_settled(band[n], dac[n]) + shift[n]) - T_ref + inj_offset_s

    the frame error that frame n would have in steady state at the codes in force during it:
    the settled period of those codes (Params.period), any shift of the ring's tuning that a
    bench applies, and the nominal REF period. So d[n] - d_lock[n] is the frame's departure
    from a frame at its own codes, made of REF departures, the part of a new code not yet
    settled, and earlier echoes. The first injected frame after the ring ran free or tied has
    no echo, and the TDC's own noise takes no part in it. kappa is positive when the edge
    overshoots a REF step (at ss_hot a 30 ps step read -29.3, +7.45, -2.03 ps), and 0 leaves
    the model without the echo.
    """
    corner: str
    source: str
    ref_hz: float
    band_points: dict
    dac_gain: float
    dac_curve: float
    dac_delay_s: float
    inject_delay_s: float
    dac_tau_s: float
    tdc_steps_s: list
    tdc_base_s: float
    ofs_table_s: list
    inj_offset_s: float
    tied_skew_s: float
    free_stop_s: float
    tdc_noise_s: float = 0.0
    kappa: float = 0.0
    dac_centre: int = 32
    divide: int = DIVIDE

    def __post_init__(self):
        self.band_points = {int(band): float(hz) for band, hz in self.band_points.items()}
        try:
            self.tdc_steps_s = [[float(value) for value in row] for row in self.tdc_steps_s]
            self.ofs_table_s = [float(value) for value in self.ofs_table_s]
        except (TypeError, ValueError) as error:
            raise ModelError(f"TDC tables: {error}")
        for name in ("ref_hz", "dac_gain", "dac_curve", "dac_delay_s", "inject_delay_s", "dac_tau_s", "tdc_base_s",
                     "inj_offset_s", "tied_skew_s", "free_stop_s", "tdc_noise_s", "kappa"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)):
                raise ModelError(f"{name} = {value!r} is not a number")
            setattr(self, name, float(value))
        self.check()
        self._bands = sorted(self.band_points)
        self._periods = {}
        self._thresholds = {}

    # CHECKS

    def check(self):
        if self.ref_hz <= 0 or not math.isfinite(self.ref_hz):
            raise ModelError(f"reference frequency {self.ref_hz} is not positive")
        if len(self.band_points) < 2:
            raise ModelError("at least two measured bands are needed")
        if any(not 0 <= band < 64 or not hz > 0 for band, hz in self.band_points.items()):
            raise ModelError(f"band points out of range: {self.band_points}")
        ordered = [self.band_points[band] for band in sorted(self.band_points)]
        if any(b <= a for a, b in zip(ordered, ordered[1:])):
            raise ModelError("band frequencies do not rise with the band code")
        if not self.dac_gain > 0:
            raise ModelError(f"DAC gain {self.dac_gain} per code: the DAC must raise the frequency")
        if len(self.tdc_steps_s) != 8 or any(len(row) != TRIM_CODES for row in self.tdc_steps_s):
            raise ModelError("tdc_steps_s must hold 16 trim codes for each of 8 cells")
        if len(self.ofs_table_s) != OFS_CODES:
            raise ModelError("ofs_table_s must hold 32 offset codes")
        for name in ("dac_delay_s", "inject_delay_s", "dac_tau_s", "tdc_base_s", "inj_offset_s", "tied_skew_s",
                     "free_stop_s", "tdc_noise_s", "dac_curve", "kappa"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")
        if self.dac_tau_s < 0 or self.tdc_noise_s < 0:
            raise ModelError("dac_tau_s and tdc_noise_s cannot be negative")
        if not self.free_stop_s < 0:
            raise ModelError(f"free_stop_s = {self.free_stop_s}: the STOP gate must open before START")
        if not abs(self.kappa) < 1:
            raise ModelError(f"kappa = {self.kappa}: an echo of magnitude 1 or more never dies out")

    # JSON

    def to_dict(self):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        data["band_points"] = {str(band): hz for band, hz in sorted(self.band_points.items())}
        return data

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ModelError("unknown parameters: " + ", ".join(sorted(unknown)))
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(str(error))

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}")
        return cls.from_dict(data)

    def replace(self, **changes):
        data = self.to_dict()
        data.update(changes)
        return Params.from_dict(data)

    # RING

    def band_frequency(self, band):
        """Ring frequency of a band at the DAC's centre code."""
        if band in self.band_points:
            return self.band_points[band]
        bands = self._bands
        if band < bands[0]:
            low, high = bands[0], bands[1]
        elif band > bands[-1]:
            low, high = bands[-2], bands[-1]
        else:
            high = next(b for b in bands if b > band)
            low = max(b for b in bands if b < band)
        slope = math.log(self.band_points[high] / self.band_points[low]) / (high - low)
        return self.band_points[low] * math.exp(slope * (band - low))

    def frequency(self, band, dac):
        offset = dac - self.dac_centre
        return self.band_frequency(band) * (1 + self.dac_gain * offset + self.dac_curve * offset * offset)

    def period(self, band, dac):
        key = (band, dac)
        found = self._periods.get(key)
        if found is None:
            found = self._periods[key] = 1.0 / self.frequency(band, dac)
        return found

    def code_period(self, band, dac):
        """Period change (s, negative) of one DAC code at this band and code."""
        return self.period(band, dac + 0.5) - self.period(band, dac - 0.5)

    def frame_period(self):
        return 1.0 / self.ref_hz

    def share(self):
        """Part of the frame's period error that a new code carries in its first frame.

        The code changes dac_delay_s after REF, that is dac_delay_s - inject_delay_s into the
        frame, and settles exponentially. The frame error is the integral of the period error
        over the frame, so the first frame gets this share and the next ones all of it. What is
        still unsettled at the end of the first frame (unsettled()) is left out of the next one.
        """
        frame = self.frame_period()
        start = min(max(self.dac_delay_s - self.inject_delay_s, 0.0), frame)
        left = frame - start
        tau = self.dac_tau_s
        settled = left - tau * (1 - math.exp(-left / tau)) if tau > 0 else left
        return settled / frame

    def unsettled(self):
        """Part of a new code's period change still to come at the end of its first frame."""
        frame = self.frame_period()
        left = frame - min(max(self.dac_delay_s - self.inject_delay_s, 0.0), frame)
        return math.exp(-left / self.dac_tau_s) if self.dac_tau_s > 0 else 0.0

    # TDC

    def thresholds(self, trim, ofs):
        key = (tuple(trim), ofs)
        found = self._thresholds.get(key)
        if found is None:
            if len(key[0]) != 8 or not all(0 <= code < TRIM_CODES for code in key[0]):
                raise ModelError(f"trim codes {trim} are not eight codes 0..15")
            if not 0 <= ofs < OFS_CODES:
                raise ModelError(f"offset code {ofs} is not 0..31")
            level = self.tdc_base_s + self.ofs_table_s[ofs]
            found = [level]
            for cell, code in enumerate(key[0]):
                level += self.tdc_steps_s[cell][code]
                found.append(level)
            self._thresholds[key] = found
        return found

    def code(self, d, trim, ofs):
        levels = self.thresholds(trim, ofs)
        return sum(1 for level in levels[:8] if d > level) - LEVELS

    def lsb(self, trim=None, ofs=OFS_CENTRE):
        """Mean step of the eight cells (s)."""
        levels = self.thresholds(trim if trim is not None else ideal_trim(self), ofs)
        return (levels[8] - levels[0]) / 8


# PLANT

class Plant:
    """The analog side of the loop, stepped once a reference frame.

    Call frame() once a frame, right after the logic's clk_ref edge, with the codes that the
    logic drives from that edge on. It returns the TDC's word for the frame that ends at the
    next REF edge, which the logic reads at its next clk_ref edge: q (bit k is q_k) and q_cal,
    and the ring's mean period over that frame, from which a bench makes div_clk.

    The new band and DAC codes act on the frame with Params.share() of their effect, and fully
    from the next frame on. With inj_en low the ring runs free and div_sel passes the first ring
    edge after its STOP gate opens, so the reading walks by 8 * T - T_ref a frame, modulo T, within
    (free_stop_s, free_stop_s + T], starting from a seeded random place. ref_error_s
    is this frame's reference period less nominal (a REF phase step of x is x in one frame).
    Injected frames carry the echo of Params.kappa, and departure holds the last injected
    frame's d - d_lock (0 after a free or tied frame). jitter_s adds seeded Gaussian noise to
    every TDC input.
    """

    def __init__(self, params, seed=1, jitter_s=None):
        self.params = params
        self.random = random.Random(seed)
        self.jitter = params.tdc_noise_s if jitter_s is None else jitter_s
        self.share = params.share()
        self.frame_s = params.frame_period()
        self.divide = params.divide
        self.previous = None
        self.phase = None
        self.last_d = 0.0
        self.departure = 0.0
        self.period_shift = 0.0          # added to the ring period, for drift and frequency steps

    def prime(self, band, dac):
        """Codes held before the first frame."""
        self.previous = (band, dac)

    def frame(self, band, dac, trim, ofs, inj_en, cal_tie, ref_error_s=0.0):
        params = self.params
        new = params.period(band, dac)
        old = params.period(*self.previous) if self.previous is not None else new
        self.previous = (band, dac)
        period = old + self.share * (new - old) + self.period_shift
        walk = self.divide * period - (self.frame_s + ref_error_s)

        if inj_en and not cal_tie:
            lock = self.divide * (new + self.period_shift) - self.frame_s + params.inj_offset_s
            d = walk + params.inj_offset_s - params.kappa * self.departure
            self.departure = d - lock
            self.phase = d
        elif inj_en:
            self.departure = 0.0
            d = walk + params.inj_offset_s
            self.phase = d
        else:
            self.departure = 0.0
            low = params.free_stop_s
            if self.phase is None:
                self.phase = low + (1 - self.random.random()) * period
            phase = self.phase + walk
            self.phase = phase - period * (math.ceil((phase - low) / period) - 1)
            d = self.phase
        if cal_tie:
            d = params.tied_skew_s
        if self.jitter:
            d += self.random.gauss(0.0, self.jitter)
        self.last_d = d

        levels = params.thresholds(trim, ofs)
        q = 0
        for bit in range(8):
            if d > levels[bit]:
                q |= 1 << bit
        return q, int(d > levels[8]), period


def ones(q):
    return bin(q & 0xFF).count("1")


# INTEGRAL FILTER IN CLOSED LOOP

def simulate(params, frames, band, dac, acc_frac=8, ki=KI, trim=None, ofs=None, previous_dac=None,
             ref_steps=None, dac_steps=None, error_offset_s=0.0, seed=1, jitter_s=0.0):
    """The locked loop (injection on) from a given state, frame by frame.

    acc holds dac * 16 + acc_frac; every frame acc += ki * code (ki in sixteenths) held within
    0..1023 and dac = acc // 16, acting on the next frame. ref_steps maps a frame to a REF phase
    step (s) arriving at its end; dac_steps maps a frame to a shift (codes, may be fractional)
    of the ring's tuning from that frame on, a frequency step. error_offset_s is added to every
    frame error. trim and ofs default to ideal_trim and ideal_ofs.

    Returns a dict of lists, one entry a frame: errors_s (TDC input), codes, dac (the code in
    force during the frame) and acc (after the frame's update).
    """
    if frames < 1:
        raise ModelError("at least one frame")
    if not 0 <= dac <= 63 or not 0 <= acc_frac <= 15:
        raise ModelError(f"state out of range: dac {dac}, acc fraction {acc_frac}")
    trim = list(trim) if trim is not None else ideal_trim(params)
    ofs = ofs if ofs is not None else ideal_ofs(params, trim)
    ref_steps = dict(ref_steps or {})
    dac_steps = dict(dac_steps or {})
    plant = Plant(params, seed=seed, jitter_s=jitter_s)
    plant.prime(band, dac if previous_dac is None else previous_dac)
    acc = dac * 16 + acc_frac
    found = {"errors_s": [], "codes": [], "dac": [], "acc": []}
    for frame in range(frames):
        if frame in dac_steps:
            plant.period_shift += dac_steps[frame] * params.code_period(band, acc >> 4)
        plant.frame(band, acc >> 4, trim, ofs, 1, 0, ref_steps.get(frame, 0.0))
        d = plant.last_d + error_offset_s
        code = params.code(d, trim, ofs)
        found["errors_s"].append(d)
        found["codes"].append(code)
        found["dac"].append(acc >> 4)
        acc = min(max(acc + ki * code, 0), ACC_MAX)
        found["acc"].append(acc)
    return found


def follow(params, state, frames, ki=KI, ref_steps=None, dac_steps=None):
    """The model's frame errors (s) from a transistor run's state.

    state holds band, dac, acc_frac, trim, ofs, and optionally previous_dac (the code of the
    frame before) and error_s (the transistor run's frame error in the first frame). With
    error_s, a constant is added to every model frame so that the first frames agree, which
    takes out the static offset that the comparison does not judge.
    """
    _check_state(state)
    arguments = dict(band=state["band"], dac=state["dac"], acc_frac=state["acc_frac"], ki=ki,
                     trim=state["trim"], ofs=state["ofs"], previous_dac=state.get("previous_dac"),
                     ref_steps=ref_steps, dac_steps=dac_steps)
    offset = 0.0
    if state.get("error_s") is not None:
        first = simulate(params, 1, **arguments)["errors_s"][0]
        offset = state["error_s"] - first
    return simulate(params, frames, error_offset_s=offset, **arguments)["errors_s"]


STATE_KEYS = ("band", "dac", "acc_frac", "trim", "ofs")


def _check_state(state):
    if not isinstance(state, dict):
        raise ModelError(f"state must be a dict, got {type(state).__name__}")
    missing = [key for key in STATE_KEYS if key not in state or state[key] is None]
    if missing:
        raise ModelError("state lacks " + ", ".join(missing))


def replay(params, state, codes, ref_steps=None, period_steps=None):
    """The plant's frame errors (s) with the DAC driven by a transistor run's recorded TDC codes.

    state is the transistor run's state in its first frame, as follow() takes it: band; dac, the
    code in force during that frame, and acc_frac, the accumulator's four fractional bits with
    it (acc = dac * 16 + acc_frac); trim and ofs; optionally previous_dac, the code of the frame
    before, whose change the first frame still settles; error_s, the transistor run's frame
    error in the first frame, to which the model's first frame is then aligned by a constant
    added to every frame; and ki, the filter's gain in sixteenths (default KI).

    codes[k] is the TDC code (-4..+4) that the transistors read for frame k. After frame k the
    accumulator takes acc += ki * codes[k], held within 0..1023, and acc // 16 drives frame
    k + 1, as the RTL does. The model's own TDC takes no part, so the returned errors are the
    plant's response to the transistors' decisions, echo included. One error is returned a
    code, frame 0 first; the last code only updates the accumulator.

    ref_steps maps a frame to a REF phase step (s) that arrives at its end, so that frame's REF
    period is longer by the step. period_steps maps a frame to a change of the REF period (s)
    from that frame on, a frequency step; several add up. Both are departures from the nominal
    REF period, against which d_lock is taken, so the echo acts on them alike.
    """
    _check_state(state)
    try:
        sequence = [int(code) for code in codes]
    except (TypeError, ValueError) as error:
        raise ModelError(f"TDC codes: {error}")
    if not sequence:
        raise ModelError("no TDC codes to replay")
    if any(sequence[k] != codes[k] or not -LEVELS <= sequence[k] <= LEVELS for k in range(len(sequence))):
        raise ModelError(f"TDC codes must be whole numbers in -4..+4: {list(codes)}")
    band, dac, fraction = state["band"], state["dac"], state["acc_frac"]
    ki = state.get("ki", KI)
    if not 0 <= dac <= 63 or not 0 <= fraction <= 15 or not 0 <= band <= 63:
        raise ModelError(f"state out of range: band {band}, dac {dac}, acc fraction {fraction}")
    if not isinstance(ki, int) or not 1 <= ki <= 8:
        raise ModelError(f"ki = {ki!r}: 1..8 sixteenths")
    ref_steps = dict(ref_steps or {})
    period_steps = dict(period_steps or {})
    trim, ofs = list(state["trim"]), state["ofs"]
    plant = Plant(params, jitter_s=0.0)
    previous = state.get("previous_dac")
    plant.prime(band, dac if previous is None else previous)

    acc = dac * 16 + fraction
    period_change = 0.0
    errors = []
    for frame, code in enumerate(sequence):
        period_change += period_steps.get(frame, 0.0)
        plant.frame(band, acc >> 4, trim, ofs, 1, 0, period_change + ref_steps.get(frame, 0.0))
        errors.append(plant.last_d)
        acc = min(max(acc + ki * code, 0), ACC_MAX)
    if state.get("error_s") is not None:
        offset = state["error_s"] - errors[0]
        errors = [error + offset for error in errors]
    return errors


# ECHO FIT

def fit_kappa(errors_s, ref_errors_s):
    """The echo coefficient from injected frames at fixed codes, with REF departures.

    errors_s[n] is frame n's error at the TDC pins and ref_errors_s[n] that frame's REF period
    less nominal (s), the first injected frame first. At fixed codes the plant gives

        d[n] = L[n] - r[n] - kappa * (d[n-1] - L[n-1]),    L[n] = c0 + c1 * n

    where L is the frames' level at lock, which may drift slowly. Then

        d[n] + r[n] = A + B * n - kappa * d[n-1]

    is linear in A, B and kappa and is solved by least squares over n = 1.., so the first frame
    serves only as a regressor and may still carry what came before it. Returns kappa, the
    level L[n] of every frame (s) and the rms residual (s).
    """
    try:
        errors = [float(value) for value in errors_s]
        refs = [float(value) for value in ref_errors_s]
    except (TypeError, ValueError) as error:
        raise ModelError(f"echo fit: {error}")
    if len(errors) != len(refs):
        raise ModelError(f"echo fit: {len(errors)} frame errors against {len(refs)} REF departures")
    if not all(math.isfinite(value) for value in errors + refs):
        raise ModelError("echo fit: a frame error or REF departure is not finite")
    if len(errors) < ECHO_MIN_FRAMES:
        raise ModelError(f"echo fit: {len(errors)} frames, at least {ECHO_MIN_FRAMES} needed")
    if max(abs(value) for value in refs[:-1]) < ECHO_MIN_STEP_S:
        raise ModelError("echo fit: no REF departure of 5 ps or more before the last frame excites the echo")
    rows = [[1.0, float(n), -errors[n - 1]] for n in range(1, len(errors))]
    target = [errors[n] + refs[n] for n in range(1, len(errors))]
    solution, residual, rank = _least_squares(rows, target)
    if rank < 3:
        raise ModelError("echo fit: the frames do not separate the level, its drift and the echo")
    a, b, kappa = solution
    if not abs(kappa) < 1:
        raise ModelError(f"echo fit: kappa = {kappa:.3f}, not a decaying echo")
    slope = b / (1 + kappa)
    level = (a + kappa * slope) / (1 + kappa)
    return {"kappa": kappa, "levels_s": [level + slope * n for n in range(len(errors))], "residual_s": residual}


def echo_level(errors_s, ref_errors_s, kappa):
    """The mean level at lock (s) of injected frames at fixed codes, for a known kappa.

    From d[n] + r[n] = L + kappa * (L - d[n-1]) each frame n = 1.. gives
    L = (d[n] + r[n] + kappa * d[n-1]) / (1 + kappa), so the first frame's own departure,
    which the frames before it leave, is taken out through its echo.
    """
    try:
        errors = [float(value) for value in errors_s]
        refs = [float(value) for value in ref_errors_s]
        kappa = float(kappa)
    except (TypeError, ValueError) as error:
        raise ModelError(f"echo level: {error}")
    if len(errors) != len(refs) or len(errors) < 2:
        raise ModelError(f"echo level: {len(errors)} frame errors and {len(refs)} REF departures, two frames at least")
    if not all(math.isfinite(value) for value in errors + refs + [kappa]) or not abs(kappa) < 1:
        raise ModelError("echo level: a value is not finite, or kappa is not within -1..1")
    levels = [(errors[n] + refs[n] + kappa * errors[n - 1]) / (1 + kappa) for n in range(1, len(errors))]
    return sum(levels) / len(levels)


def _least_squares(rows, target):
    """Solution, rms residual and rank of rows x = target, by the normal equations on columns
    scaled to unit size."""
    count = len(rows[0])
    scale = [max(math.sqrt(sum(row[k] ** 2 for row in rows)), 1e-300) for k in range(count)]
    scaled = [[row[k] / scale[k] for k in range(count)] for row in rows]
    normal = [[sum(row[i] * row[j] for row in scaled) for j in range(count)] for i in range(count)]
    right = [sum(row[i] * value for row, value in zip(scaled, target)) for i in range(count)]
    # Gaussian elimination with partial pivoting; a pivot under 1e-9 of the largest marks a lost rank
    matrix = [normal[i] + [right[i]] for i in range(count)]
    largest = max(abs(matrix[i][i]) for i in range(count))
    rank = 0
    for column in range(count):
        pivot = max(range(column, count), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) <= 1e-9 * largest:
            continue
        rank += 1
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(count):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    if rank < count:
        return None, None, rank
    solution = [matrix[k][count] / matrix[k][k] / scale[k] for k in range(count)]
    fitted = [sum(value * x for value, x in zip(row, solution)) for row in rows]
    residual = math.sqrt(sum((f - t) ** 2 for f, t in zip(fitted, target)) / len(rows))
    return solution, residual, rank


def lock_code(params, band):
    """The DAC code, not rounded, at which the injected frame error is zero in this band."""
    def error(code):
        return params.divide / params.frequency(band, code) - params.frame_period() + params.inj_offset_s

    low, high = 0.0, 63.0
    if error(low) * error(high) > 0:
        raise ModelError(f"band {band} does not reach the lock point within DAC codes 0 to 63 "
                         f"(frame errors {error(low) * 1e12:.1f} and {error(high) * 1e12:.1f} ps)")
    for _ in range(60):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# CALIBRATION REFERENCES

def ideal_trim(params, target_s=15e-12):
    """For each cell the trim code whose step lies nearest the target."""
    return [min(range(TRIM_CODES), key=lambda code: abs(params.tdc_steps_s[cell][code] - target_s))
            for cell in range(8)]


def chip_trim(params, target_s=15e-12):
    """For each cell the trim code that the chip's step calibration (tdc_cal) leaves.

    Every cell starts at 1000, and each of four passes clears its trial bit where the step is
    wider than the target and sets the next bit down, so a cell ends at the widest step at or
    below the target (code 0 when none is, 15 when all are). The nearest step (ideal_trim) can
    lie above the target, so these steps, and the LSB that they make, are narrower or equal.
    """
    codes = []
    for cell in range(8):
        code = TRIM_CODES // 2
        for bit in (8, 4, 2, 1):
            if params.tdc_steps_s[cell][code] > target_s:
                code &= ~bit
            code |= bit >> 1
        codes.append(code)
    return codes


def ideal_ofs(params, trim):
    """The midpoint of the two offset codes at which the tied reading leaves 0.

    Raising ofs raises every threshold, so the tied reading falls as ofs rises. The midpoint
    is rounded down.
    """
    readings = [params.code(params.tied_skew_s, trim, ofs) for ofs in range(OFS_CODES)]
    above = [ofs for ofs, code in enumerate(readings) if code > 0]
    below = [ofs for ofs, code in enumerate(readings) if code < 0]
    if not above or not below:
        raise ModelError(f"the tied reading does not leave 0 on both sides: {readings}")
    return (max(above) + min(below)) // 2


# DEFAULTS

# tt, 1.8 V, 25 C, from the third clean-clone CI run (schematic): bands at DAC 32 from the loop
# bench's band choice; DAC gain fitted to band 46's ends (603.0 and 645.2 MHz) and the divsel
# bench's 2.40 ps a code at 500 MHz; settling between the ring bench's 1.29 ns at -40 C and 2.87 ns
# at 125 C; clk_ref 4.28 ns and the injected edge 1.05 ns after REF, injection offset and tie from
# the divsel bench; TDC steps and offset bank from the tdc bench's nominal walk.
_TT_BANDS = {0: 355.1e6, 16: 417.5e6, 32: 507.1e6, 44: 604.4e6, 45: 614.5e6, 46: 625.0e6, 47: 635.9e6,
             48: 646.4e6, 63: 880.4e6}
_TT_STEPS_PS = [
    [0.10, 1.64, 3.75, 5.57, 6.96, 9.37, 11.06, 13.15, 14.45, 16.08, 18.04, 19.33, 21.04, 23.00, 24.81, 26.59],
    [-0.14, 2.07, 4.13, 6.05, 7.91, 9.98, 11.90, 13.75, 15.75, 18.02, 19.88, 21.86, 23.24, 25.06, 27.15, 28.73],
    [0.02, 1.90, 3.74, 5.64, 7.29, 9.10, 10.83, 12.80, 14.02, 15.76, 17.40, 19.51, 21.25, 22.70, 24.07, 26.33],
    [-0.02, 2.04, 3.98, 6.01, 7.80, 9.84, 11.76, 13.69, 15.50, 17.56, 19.58, 21.55, 23.42, 25.46, 27.40, 29.29],
    [-0.26, 1.77, 3.57, 5.44, 7.16, 8.92, 10.85, 12.60, 13.98, 15.73, 17.55, 19.50, 21.13, 23.11, 24.79, 26.83],
    [0.10, 2.08, 4.11, 6.22, 7.97, 10.09, 11.90, 14.02, 15.64, 17.71, 19.54, 21.50, 23.22, 25.08, 27.15, 28.97],
    [-0.08, 1.81, 3.55, 5.35, 7.01, 8.97, 10.77, 12.56, 13.79, 15.69, 17.55, 19.40, 21.00, 22.77, 24.57, 26.52],
    [-0.50, 1.60, 3.72, 5.83, 7.64, 9.61, 11.57, 13.66, 15.49, 17.43, 19.28, 21.23, 23.05, 25.10, 26.94, 28.80]]
_TT_OFS_PS = [-77.32, -72.40, -67.50, -62.64, -57.76, -52.91, -48.01, -43.16, -38.35, -33.52, -28.63, -23.81,
              -18.92, -14.10, -9.22, -4.42, 0.00, 4.76, 9.57, 14.29, 19.06, 23.69, 28.39, 33.00, 37.60, 42.19,
              46.83, 51.36, 56.03, 60.57, 65.20, 69.74]


def default_params(rate_mhz=625):
    if rate_mhz not in (625, 500):
        raise ModelError(f"rate {rate_mhz} MHz: 625 or 500")
    return Params(
        corner="tt",
        source="typed in from the third clean-clone CI run at tt (loop, ring, divsel and tdc benches, schematic)",
        ref_hz=rate_mhz * 1e6 / DIVIDE,
        band_points=dict(_TT_BANDS),
        dac_gain=1.071e-3 if rate_mhz == 625 else 1.20e-3,
        dac_curve=-9.1e-7,
        dac_delay_s=4.28e-9,
        inject_delay_s=1.05e-9,
        dac_tau_s=2.1e-9,
        tdc_steps_s=[[value * 1e-12 for value in row] for row in _TT_STEPS_PS],
        tdc_base_s=-61.69e-12,
        ofs_table_s=[value * 1e-12 for value in _TT_OFS_PS],
        inj_offset_s=-4.14e-12,
        tied_skew_s=-0.40e-12,
        free_stop_s=-0.57e-9)   # the divsel bench's REF window at tt, 625 MHz (schematic)
