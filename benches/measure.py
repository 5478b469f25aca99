import dataclasses
import math
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _finite(name, array):
    if not np.all(np.isfinite(array)):
        index = int(np.nonzero(~np.isfinite(array))[0][0])
        raise MeasureError(f"{name}: value {array[index]} at index {index} is not finite")
    return array


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    return _finite(name, array)


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {number} is not finite")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name}: {number} is not positive")
    return number


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{name}: {value!r} is not an integer of at least {least}")
    return int(value)


def _edges(name, edges):
    array = _vector(name, edges)
    if np.any(np.diff(array) <= 0):
        index = int(np.nonzero(np.diff(array) <= 0)[0][0])
        raise MeasureError(f"{name}: edge {index + 1} at {array[index + 1]:.6e} s does not follow edge {index}")
    return array


def _waveform(time, value):
    time, value = _vector("time", time), _vector("value", value)
    if len(time) != len(value):
        raise MeasureError(f"time has {len(time)} points and value {len(value)}")
    if len(time) < 2:
        raise MeasureError(f"a waveform needs at least two points, got {len(time)}")
    if np.any(np.diff(time) < 0):
        index = int(np.nonzero(np.diff(time) < 0)[0][0])
        raise MeasureError(f"time runs backwards after point {index} ({time[index]:.6e} s)")
    return time, value


# WAVEFORMS

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}, in the order they were written.

    Leading lines that begin with '#' and the vector-name line written under wr_vecnames are
    skipped. Every row must hold a (time, value) pair for each name, and all pairs share the time.
    """
    if isinstance(names, str):
        raise MeasureError(f"names must be a sequence of names, not the string {names!r}")
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names must be distinct and at least one: {names!r}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    columns = 2 * len(names)
    rows, header = [], False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not rows and not header and words[0].startswith("#"):
            continue

        # Vector-name line from wr_vecnames
        if not rows and not header and not any(_is_number(word) for word in words):
            header = True
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} vector names, expected {columns}")
            if len(set(words[0::2])) != 1:
                raise MeasureError(f"{path}:{number}: pairs do not share one scale: {line[:60]!r}")
            continue

        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{number}: value that is not finite: {line[:60]!r}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data, at least two are needed")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        index = int(np.nonzero(np.any(data[:, 0::2] != time[:, None], axis=1))[0][0])
        raise MeasureError(f"{path}: time columns differ in data row {index + 1}")
    if np.any(np.diff(time) < 0):
        index = int(np.nonzero(np.diff(time) < 0)[0][0])
        raise MeasureError(f"{path}: time runs backwards after data row {index + 1}")
    return {name: (time.copy(), data[:, 2 * k + 1].copy()) for k, name in enumerate(names)}


# EDGES

def crossings(time, value, level, direction):
    """Times (s) at which value crosses level, by linear interpolation; direction is 'rise' or 'fall'.

    A waveform that never crosses gives an empty array, which the caller must check.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    time, value = _waveform(time, value)
    level = _scalar("level", level)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=2):
    """Mean frequency (Hz) from the rising crossings, leaving out the first skip of them."""
    skip = _count("skip", skip, 0)
    edges = crossings(time, value, level, "rise")[skip:]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after the first {skip}, at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def levels_at(time, value, at):
    """Values of a waveform at the given times, by linear interpolation.

    A time outside the run fails, where np.interp would quietly return the end value.
    """
    time, value = _waveform(time, value)
    at = _vector("sample times", np.atleast_1d(at))
    outside = (at < time[0]) | (at > time[-1])
    if np.any(outside):
        index = int(np.nonzero(outside)[0][0])
        raise MeasureError(f"sample time {at[index]:.6e} s lies outside the run, {time[0]:.6e} s to {time[-1]:.6e} s")
    return np.interp(at, time, value)


# FRAME ERROR

def frame_errors(start_edges, stop_edges):
    """Frame error D = t_stop - t_start (s), one for each start edge.

    A stop edge belongs to the start edge nearest it, so each frame reaches half a start period
    either side of its start edge. Stop edges outside every frame are ignored. A frame with no
    stop edge or with two fails, the last frame included, so a start edge too close to the end
    of the run must be left out by the caller.
    """
    start = _edges("start edges", start_edges)
    stop = _edges("stop edges", stop_edges)
    if len(start) < 2:
        raise MeasureError(f"{len(start)} start edges, at least two are needed to bound a frame")

    middle = 0.5 * (start[:-1] + start[1:])
    lower = np.concatenate(([start[0] - (middle[0] - start[0])], middle))
    upper = np.concatenate((middle, [start[-1] + (start[-1] - middle[-1])]))
    first = np.searchsorted(stop, lower, side="left")
    after = np.searchsorted(stop, upper, side="left")

    for k, count in enumerate(after - first):
        if count != 1:
            raise MeasureError(f"frame {k} (start edge at {start[k]:.6e} s) holds {count} stop edges, expected 1")
    return stop[first] - start


# TDC CODES

def tdc_codes(q_levels, threshold, count_ones=False):
    """TDC code n - 4 from the sampled levels of q0..q7, one row a frame.

    A row must be a thermometer with its ones from q0 upward. A bubble fails unless count_ones
    is set, in which case the ones are counted wherever they stand.
    """
    threshold = _scalar("threshold", threshold)
    try:
        levels = np.asarray(q_levels, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("q levels: not an array of numbers") from None
    if levels.ndim not in (1, 2) or levels.shape[-1] != 8:
        raise MeasureError(f"q levels: expected 8 levels a frame, got shape {levels.shape}")
    _finite("q levels", levels.ravel())

    bits = np.atleast_2d(levels > threshold)
    if not count_ones:
        bubble = np.any(bits[:, 1:] & ~bits[:, :-1], axis=1)
        if np.any(bubble):
            frame = int(np.nonzero(bubble)[0][0])
            pattern = "".join("1" if bit else "0" for bit in bits[frame])
            raise MeasureError(f"frame {frame}: q0..q7 = {pattern} is not a thermometer")
    codes = bits.sum(axis=1) - 4
    return int(codes[0]) if levels.ndim == 1 else codes


# DETERMINISTIC JITTER

@dataclasses.dataclass(frozen=True)
class Jitter:
    peak_to_peak: float  # s, time interval error over every frame
    tie: np.ndarray  # s, one row a frame, one column an output edge
    injected: np.ndarray  # s, injected period less the mean of its frame's other periods

    @property
    def injected_worst(self):
        """The injected-cycle error of largest magnitude (s), with its sign."""
        return float(self.injected[np.argmax(np.abs(self.injected))])


def frame_edges(out_edges, ref_edges, n=8):
    """The output's rising edges grouped by frame, one row a frame of n edges.

    Frame k runs from REF edge k to edge k + 1 and must hold exactly n output edges. The first
    edge of a frame is taken to be the one that REF's edge replaced, so the delay from REF to that
    edge must be less than one output period.
    """
    n = _count("n", n, 2)
    out = _edges("output edges", out_edges)
    ref = _edges("REF edges", ref_edges)
    if len(ref) < 3:
        raise MeasureError(f"{len(ref)} REF edges, at least three (two frames) are needed")
    step = np.diff(ref) / n

    # Offset of the grid, as a fraction of a step
    inside = out[(out >= ref[0]) & (out < ref[-1])]
    if len(inside) == 0:
        raise MeasureError("no output edge between the first and the last REF edge")
    frame = np.searchsorted(ref, inside, side="right") - 1
    phasor = np.mean(np.exp(2j * np.pi * (inside - ref[frame]) / step[frame]))
    if abs(phasor) < 0.5:
        raise MeasureError(f"output edges are not locked to a grid of {n} a REF period")
    offset = (np.angle(phasor) / (2 * np.pi)) % 1.0

    bounds = ref + (offset - 0.5) * np.append(step, step[-1])
    first = np.searchsorted(out, bounds[:-1], side="left")
    after = np.searchsorted(out, bounds[1:], side="left")
    for k, count in enumerate(after - first):
        if count != n:
            raise MeasureError(f"frame {k} (REF edge at {ref[k]:.6e} s) holds {count} output edges, expected {n}")
    return out[first[:, None] + np.arange(n)], ref, step


def deterministic_jitter(out_edges, ref_edges, n=8):
    """Time interval error of the output's rising edges over the frames bounded by the REF edges.

    Each frame's ideal grid has period (ref[k + 1] - ref[k]) / n from REF edge k, and one common
    offset (the mean error) is removed.
    """
    edges, ref, step = frame_edges(out_edges, ref_edges, n)
    error = edges - (ref[:-1, None] + np.arange(n) * step[:, None])
    tie = error - error.mean()
    injected = (edges[1:, 0] - edges[:-1, -1]) - (edges[:-1, -1] - edges[:-1, 0]) / (n - 1)
    return Jitter(float(tie.max() - tie.min()), tie, injected)


def cycle_deviations(out_edges, ref_edges, n=8):
    """Each output cycle's period less REF's period over n (s), one row a frame but the last.

    Column 0 is the cycle that starts at the injected edge, and column n - 1 the cycle that ends
    at the next frame's injected edge.
    """
    edges, ref, step = frame_edges(out_edges, ref_edges, n)
    periods = np.diff(np.concatenate((edges[:-1], edges[1:, :1]), axis=1), axis=1)
    return periods - step[:-1, None]


# DUTY CYCLE

def duty_cycles(time, value, level):
    """High time over period (%) of every whole cycle, each cycle starting on a rising crossing."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 3:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole cycles, at least two are needed")

    high = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return 100.0 * high / np.diff(rises)


def duty_min(time, value, level):
    """Least duty cycle (%) over the whole cycles."""
    return float(duty_cycles(time, value, level).min())


def duty_max(time, value, level):
    """Greatest duty cycle (%) over the whole cycles."""
    return float(duty_cycles(time, value, level).max())


# LOCK

def lock_decision(flags, dac_codes, frame_errors, window):
    """1 when the loop holds lock over the judged frames, else 0, with the reasons for a 0.

    flags are the logic's locked flag (0 or 1) and dac_codes its DAC code at each clk_ref edge of
    the judged frames. Lock needs the flag high at every edge, every DAC code within one code of
    the window's median, and every frame error (s) inside window = (low, high), the span of input
    delays over which the TDC reads -1, 0 or +1 at this corner.
    """
    flags = _vector("lock flags", flags)
    codes = _vector("DAC codes", dac_codes)
    errors = _vector("frame errors", frame_errors)
    for name, values in (("lock flags", flags), ("DAC codes", codes), ("frame errors", errors)):
        if len(values) == 0:
            raise MeasureError(f"{name}: no frame to judge")
    if np.any((flags != 0) & (flags != 1)):
        raise MeasureError(f"lock flags: not all 0 or 1: {flags}")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 63)):
        raise MeasureError(f"DAC codes: not all whole codes from 0 to 63: {codes}")
    if len(window) != 2:
        raise MeasureError(f"window: expected (low, high), got {window!r}")
    low, high = _scalar("window low", window[0]), _scalar("window high", window[1])
    if not high > low:
        raise MeasureError(f"window: {low:.3e} s to {high:.3e} s is empty")

    reasons = []
    if not np.all(flags == 1):
        reasons.append(f"the locked flag is low at {int(np.sum(flags != 1))} of {len(flags)} clk_ref edges")
    centre = np.round(np.median(codes))
    if np.any(np.abs(codes - centre) > 1):
        reasons.append(f"the DAC code moves over {int(codes.min())} to {int(codes.max())}")
    outside = (errors <= low) | (errors >= high)
    if np.any(outside):
        reasons.append(f"{int(np.sum(outside))} of {len(errors)} frame errors lie outside "
                       f"{low * 1e12:.1f} to {high * 1e12:.1f} ps")
    return int(not reasons), reasons


def read_trace(path):
    """Rows of the logic's frame trace: time (s), code, DAC code, accumulator fraction and lock flag."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [int(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of integers: {line[:60]!r}") from None
        if len(values) != 5:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected 5")
        time, code, dac, frac, flag = values
        if not (-4 <= code <= 4 and 0 <= dac <= 63 and 0 <= frac <= 15 and flag in (0, 1)):
            raise MeasureError(f"{path}:{number}: field out of range: {line[:60]!r}")
        rows.append((time * 1e-12, code, dac, frac, flag))
    if not rows:
        raise MeasureError(f"{path}: no frame in the trace")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: trace times do not increase")
    return np.array(rows)


# POWER

def supply_power(time, current, volts, start, stop):
    """Mean power (W) drawn from a supply over start..stop (s), by trapezoidal integration.

    current is ngspice's source current (A), negative while the source delivers. volts is the
    supply voltage, a number or a waveform on the same time points. A window that the run does
    not cover fails, and so does a negative mean, which points to a current of the wrong sign.
    """
    time, current = _waveform(time, current)
    if np.ndim(volts) == 0:
        volts = np.full_like(time, _scalar("volts", volts))
    else:
        volts = _vector("volts", volts)
        if len(volts) != len(time):
            raise MeasureError(f"volts has {len(volts)} points and time {len(time)}")
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not stop > start:
        raise MeasureError(f"window {start:.6e} s to {stop:.6e} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6e} s to {stop:.6e} s is not within the run, {time[0]:.6e} s to {time[-1]:.6e} s")

    power = -volts * current
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inner], [np.interp(stop, time, power)]))
    mean = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (stop - start))
    if mean < 0:
        raise MeasureError(f"the supply absorbs {-mean:.6e} W on average; the current's sign is likely reversed")
    return mean
