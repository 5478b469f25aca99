import importlib.util

import numpy as np
import pytest

from measure import (
    MeasureError,
    crossings,
    deterministic_jitter,
    duty_cycles,
    duty_max,
    duty_min,
    frame_errors,
    frequency,
    levels_at,
    lock_decision,
    read_trace,
    cycle_deviations,
    read_wrdata,
    supply_power,
    tdc_codes,
)

VDD = 1.8
PS = 1e-12
NS = 1e-9
T_REF = 12.8 * NS
T_OUT = T_REF / 8
LSB = 15 * PS


def clock(rises, falls, transition=50 * PS):
    """Piecewise-linear 0 to VDD clock whose VDD/2 crossings lie exactly on the given times."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    time, value = [0.0], [0.0 if edges[0][1] else VDD]
    for t, high in edges:
        time += [t - transition / 2, t + transition / 2]
        value += [0.0, VDD] if high else [VDD, 0.0]
    time.append(edges[-1][0] + T_OUT / 4)
    value.append(value[-1])
    return np.array(time), np.array(value)


def duty_clock(duties, period=T_OUT, start=1 * NS):
    rises = start + period * np.arange(len(duties) + 1)
    falls = rises[:-1] + period * np.asarray(duties) / 100
    return clock(rises, falls)


def locked_edges(errors, delay=0.35 * NS, ref_start=2 * NS):
    """Output rising edges for a frame of errors per row, each frame starting delay after its REF edge."""
    errors = np.asarray(errors)
    ref = ref_start + T_REF * np.arange(len(errors) + 1)
    out = ref[:-1, None] + delay + T_OUT * np.arange(8) + errors
    return out.ravel(), ref


def thermometer(d_lsb):
    """q0..q7 levels for a frame error in LSB, by the rule qK = 1 when D > (K - 3.5) LSB."""
    return np.where(d_lsb > np.arange(8) - 3.5, VDD, 0.0)


# WRDATA FILES

def test_cases_match_their_generator(cases, tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", cases / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_text() == (cases / made.name).read_text(), made.name


def test_wrdata_clean(cases):
    waves = read_wrdata(cases / "wrdata_clean.txt", ["out", "ref"])
    assert list(waves) == ["out", "ref"]
    np.testing.assert_array_equal(waves["out"][0], waves["ref"][0])
    assert frequency(*waves["out"], VDD / 2) == pytest.approx(625e6, rel=1e-9)
    np.testing.assert_allclose(crossings(*waves["ref"], VDD / 2, "rise"), [0.5 * NS, 13.3 * NS], rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(*waves["ref"], VDD / 2, "fall"), [6.9 * NS], rtol=0, atol=1e-16)
    np.testing.assert_allclose(duty_cycles(*waves["out"], VDD / 2), 48.0, rtol=0, atol=1e-6)


def test_wrdata_names_follow_column_order(cases):
    waves = read_wrdata(cases / "wrdata_clean.txt", ["ref", "out"])
    np.testing.assert_allclose(crossings(*waves["out"], VDD / 2, "rise"), [0.5 * NS, 13.3 * NS], rtol=0, atol=1e-16)
    assert frequency(*waves["ref"], VDD / 2) == pytest.approx(625e6, rel=1e-9)


def test_wrdata_vector_names_line(cases):
    named = read_wrdata(cases / "wrdata_named.txt", ["out", "ref"])
    clean = read_wrdata(cases / "wrdata_clean.txt", ["out", "ref"])
    for name in ("out", "ref"):
        np.testing.assert_array_equal(named[name][0], clean[name][0])
        np.testing.assert_array_equal(named[name][1], clean[name][1])


def test_wrdata_three_vectors(cases):
    waves = read_wrdata(cases / "wrdata_columns.txt", ["out", "ref", "idd"])
    np.testing.assert_array_equal(waves["idd"][1], -1e-3)


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("wrdata_missing.txt", ["out", "ref"], "no such file"),
        ("wrdata_garbled.txt", ["out", "ref"], "not a row of numbers"),
        ("wrdata_truncated.txt", ["out", "ref"], "2 columns, expected 4"),
        ("wrdata_columns.txt", ["out", "ref"], "6 columns, expected 4"),
        ("wrdata_clean.txt", ["out", "ref", "idd"], "4 columns, expected 6"),
        ("wrdata_named.txt", ["out"], "4 vector names, expected 2"),
        ("wrdata_nan.txt", ["out", "ref"], "not finite"),
        ("wrdata_short.txt", ["out", "ref"], "1 rows of data"),
        ("wrdata_appended.txt", ["out", "ref"], "time runs backwards after data row 5"),
        ("wrdata_headers.txt", ["out", "ref"], "headers.txt:3: not a row of numbers"),
        ("wrdata_scales.txt", ["out", "ref"], "time columns differ in data row 3"),
        ("wrdata_clean.txt", "out", "not the string"),
        ("wrdata_clean.txt", ["out", "out"], "distinct"),
    ],
)
def test_wrdata_rejects(cases, name, names, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name, names)


def test_wrdata_rejects_a_directory(cases):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(cases, ["out", "ref"])


# CROSSINGS AND FREQUENCY

def test_crossings_rise_and_fall():
    time, value = clock([1.0 * NS, 3.0 * NS], [1.7 * NS], transition=100 * PS)
    np.testing.assert_allclose(crossings(time, value, VDD / 2, "rise"), [1.0 * NS, 3.0 * NS], rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(time, value, VDD / 2, "fall"), [1.7 * NS], rtol=0, atol=1e-18)


def test_crossings_interpolate_off_the_middle():
    time = np.array([0.0, 1.0, 2.0]) * NS
    value = np.array([0.0, 1.8, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.45, "rise"), [0.25 * NS], rtol=1e-12)
    np.testing.assert_allclose(crossings(time, value, 0.45, "fall"), [1.75 * NS], rtol=1e-12)


def test_crossings_none_found():
    assert len(crossings([0.0, 1 * NS], [0.0, 0.5], VDD / 2, "rise")) == 0


@pytest.mark.parametrize(
    "time, value, direction, message",
    [
        ([0.0, 1.0], [0.0, 1.8], "up", "neither"),
        ([0.0, 1.0, 2.0], [0.0, 1.8], "rise", "3 points and value 2"),
        ([0.0], [0.0], "rise", "at least two points"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], "rise", "not finite"),
        ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], "rise", "backwards"),
        ("garbled", [0.0], "rise", "not a sequence"),
    ],
)
def test_crossings_rejects(time, value, direction, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, value, VDD / 2, direction)


def test_frequency_known():
    time, value = duty_clock([50] * 10)
    assert frequency(time, value, VDD / 2) == pytest.approx(625e6, rel=1e-9)


def test_frequency_skips_the_first_cycles():
    slow = 3.0 * NS + T_OUT * np.arange(8)
    rises = np.concatenate(([0.5 * NS, 1.5 * NS], slow))
    falls = rises[:-1] + 0.4 * NS
    time, value = clock(rises, falls)
    assert frequency(time, value, VDD / 2, skip=2) == pytest.approx(625e6, rel=1e-9)
    assert frequency(time, value, VDD / 2, skip=0) == pytest.approx(9 / (slow[-1] - 0.5 * NS), rel=1e-9)


@pytest.mark.parametrize("skip, message", [(8, "only 2 rising edges"), (-1, "skip"), (1.5, "skip")])
def test_frequency_rejects(skip, message):
    time, value = duty_clock([50] * 9)
    with pytest.raises(MeasureError, match=message):
        frequency(time, value, VDD / 2, skip=skip)


def test_levels_at_known():
    time = np.array([0.0, 1.0, 2.0]) * NS
    value = np.array([0.0, 1.8, 0.6])
    np.testing.assert_allclose(levels_at(time, value, [0.0, 0.25 * NS, 1.5 * NS, 2 * NS]), [0.0, 0.45, 1.2, 0.6], rtol=1e-12)


@pytest.mark.parametrize("at", [-1 * PS, 2 * NS + 1 * PS, np.nan])
def test_levels_at_rejects(at):
    with pytest.raises(MeasureError, match="outside the run|not finite"):
        levels_at([0.0, 1 * NS, 2 * NS], [0.0, 1.8, 0.6], [1 * NS, at])


def test_tdc_codes_from_sampled_waveforms():
    d_lsb = [2.6, -1.2, 0.3]
    strobes = 1.5 * NS + T_REF * np.arange(3)
    time = np.linspace(0.0, 3 * T_REF, 3001)
    rows = []
    for bit in range(8):
        high = [d > bit - 3.5 for d in d_lsb]
        value = np.select([time < 1 * NS + T_REF * k for k in range(1, 3)] + [time >= 0], [VDD * h for h in high])
        rows.append(levels_at(time, value, strobes))
    np.testing.assert_array_equal(tdc_codes(np.transpose(rows), VDD / 2), [3, -1, 0])


# FRAME ERROR

def test_frame_errors_known():
    delays = np.array([20, -35, 0, 7, 180]) * PS
    start = 1 * NS + T_REF * np.arange(5)
    stop = start + delays
    np.testing.assert_allclose(frame_errors(start, stop), delays, rtol=0, atol=1e-18)


def test_frame_errors_ignore_stops_outside_the_frames():
    start = 20 * NS + T_REF * np.arange(4)
    stop = np.concatenate(([2 * NS, 10 * NS], start + 12 * PS, [start[-1] + 9 * NS]))
    np.testing.assert_allclose(frame_errors(start, stop), 12 * PS, rtol=0, atol=1e-18)


@pytest.mark.parametrize(
    "start, stop, message",
    [
        ([0.0, T_REF, 2 * T_REF], [10 * PS, 2 * T_REF], "frame 1 .* holds 0 stop edges"),
        ([0.0, T_REF, 2 * T_REF], [10 * PS, T_REF, T_REF + 1 * NS, 2 * T_REF], "frame 1 .* holds 2 stop edges"),
        ([0.0, T_REF, 2 * T_REF], [10 * PS, T_REF], "frame 2 .* holds 0 stop edges"),
        ([0.0], [10 * PS], "at least two"),
        ([T_REF, 0.0], [0.0, T_REF], "does not follow"),
        ([0.0, T_REF], [np.nan, T_REF], "not finite"),
    ],
)
def test_frame_errors_rejects(start, stop, message):
    with pytest.raises(MeasureError, match=message):
        frame_errors(start, stop)


# TDC CODES

def test_tdc_codes_known():
    d_lsb = np.array([-5.0, -3.9, -3.4, -1.2, -0.4, 0.3, 0.6, 1.49, 2.6, 3.6, 4.2])
    levels = np.array([thermometer(d) for d in d_lsb])
    np.testing.assert_array_equal(tdc_codes(levels, VDD / 2), [-4, -4, -3, -1, 0, 0, 1, 1, 3, 4, 4])


def test_tdc_codes_single_frame():
    assert tdc_codes(thermometer(2.6), VDD / 2) == 3
    assert tdc_codes(thermometer(-2.6), VDD / 2) == -3


def test_tdc_codes_saturated_rows():
    np.testing.assert_array_equal(tdc_codes([[VDD] * 8, [0.0] * 8, [VDD] * 8], VDD / 2), [4, -4, 4])


def test_tdc_codes_threshold_between_levels():
    levels = np.where(thermometer(1.2) > 0, 1.1, 0.7)
    assert tdc_codes(levels, VDD / 2) == 1


def test_tdc_codes_count_ones_through_a_bubble():
    levels = np.array([thermometer(1.2), [VDD, VDD, 0, VDD, VDD, 0, 0, 0]])
    np.testing.assert_array_equal(tdc_codes(levels, VDD / 2, count_ones=True), [1, 0])


@pytest.mark.parametrize(
    "levels, message",
    [
        ([[VDD, VDD, 0, VDD, 0, 0, 0, 0]], "frame 0: q0..q7 = 11010000"),
        (thermometer(1.2)[::-1], "00011111 is not a thermometer"),
        ([thermometer(0.2), [VDD, VDD, VDD, VDD, VDD, 0, 0, VDD]], "frame 1"),
        ([VDD] * 7, "8 levels"),
        ([VDD, VDD, VDD, np.nan, 0, 0, 0, 0], "not finite"),
        ("garbled", "not an array"),
    ],
)
def test_tdc_codes_rejects(levels, message):
    with pytest.raises(MeasureError, match=message):
        tdc_codes(levels, VDD / 2)


# DETERMINISTIC JITTER

def ring_errors(frames, drift):
    """Edge errors of a ring whose period is off by drift, its phase reset by every injected edge."""
    return np.tile(drift * np.arange(8), (frames, 1))


@pytest.mark.parametrize("drift, injected", [(2 * PS, -16 * PS), (-2 * PS, 16 * PS)])
def test_deterministic_jitter_known(drift, injected):
    out, ref = locked_edges(ring_errors(6, drift))
    jitter = deterministic_jitter(out, ref)
    assert jitter.peak_to_peak == pytest.approx(14 * PS, abs=1e-16)
    np.testing.assert_allclose(jitter.injected, injected, rtol=0, atol=1e-16)
    assert jitter.injected_worst == pytest.approx(injected, abs=1e-16)
    assert jitter.tie.shape == (6, 8)
    assert jitter.injected.shape == (5,)
    assert abs(jitter.tie.mean()) < 1e-18


def test_deterministic_jitter_common_offset():
    errors = np.zeros((4, 8))
    errors[2, 5] = 8 * PS
    out, ref = locked_edges(errors, delay=1.1 * NS)
    jitter = deterministic_jitter(out, ref)
    assert jitter.peak_to_peak == pytest.approx(8 * PS, abs=1e-16)
    assert jitter.tie[2, 5] == pytest.approx(8 * PS - 8 * PS / 32, abs=1e-16)
    assert jitter.tie[0, 0] == pytest.approx(-8 * PS / 32, abs=1e-16)


def test_deterministic_jitter_ignores_edges_outside_the_frames():
    out, ref = locked_edges(ring_errors(4, 1 * PS))
    before = ref[0] - T_OUT * np.arange(1, 6)[::-1] + 0.35 * NS
    after = ref[-1] + 0.35 * NS + T_OUT * np.arange(3)
    jitter = deterministic_jitter(np.concatenate((before, out, after)), ref)
    assert jitter.peak_to_peak == pytest.approx(7 * PS, abs=1e-16)


@pytest.mark.parametrize("frame", [0, 3])
def test_deterministic_jitter_worst_frame_in_either_order(frame):
    errors = ring_errors(5, 1 * PS)
    errors[frame, 4] += 20 * PS
    errors[frame, 7] -= 6 * PS
    out, ref = locked_edges(errors)
    jitter = deterministic_jitter(out, ref)
    assert jitter.peak_to_peak == pytest.approx(24 * PS, abs=1e-16)
    assert jitter.injected[frame] == pytest.approx(-(1 * PS + 1 * PS / 7), abs=1e-16)
    assert jitter.injected_worst == pytest.approx(-8 * PS, abs=1e-16)


@pytest.mark.parametrize("frame", [0, 3])
def test_deterministic_jitter_injected_worst_keeps_its_sign(frame):
    errors = ring_errors(5, 0.0)
    errors[frame, 7] -= 4 * PS
    errors[3 - frame, 7] += 9 * PS
    out, ref = locked_edges(errors)
    jitter = deterministic_jitter(out, ref)
    assert jitter.injected[frame] == pytest.approx(4 * PS + 4 * PS / 7, abs=1e-16)
    assert jitter.injected_worst == pytest.approx(-(9 * PS + 9 * PS / 7), abs=1e-16)


def test_deterministic_jitter_other_division():
    ref = 1 * NS + 16 * NS * np.arange(4)
    out = (ref[:-1, None] + 0.2 * NS + 4 * NS * np.arange(4)).ravel()
    out[5] += 3 * PS
    jitter = deterministic_jitter(out, ref, n=4)
    assert jitter.peak_to_peak == pytest.approx(3 * PS, abs=1e-16)


@pytest.mark.parametrize(
    "change, message",
    [
        ("drop", "frame 2 .* holds 7 output edges"),
        ("extra", "frame 1 .* holds 9 output edges"),
        ("short", "at least three"),
        ("fast", "not locked"),
        ("none", "no output edge"),
        ("unsorted", "does not follow"),
    ],
)
def test_deterministic_jitter_rejects(change, message):
    out, ref = locked_edges(np.zeros((4, 8)))
    if change == "drop":
        out = np.delete(out, 19)
    elif change == "extra":
        out = np.sort(np.append(out, out[10] + 0.5 * NS))
    elif change == "short":
        ref = ref[:2]
    elif change == "fast":
        out = ref[0] + 0.35 * NS + T_OUT * 8 / 9 * np.arange(36)
    elif change == "none":
        out = ref[-1] + 1 * NS + T_OUT * np.arange(4)
    else:
        out = out[::-1]
    with pytest.raises(MeasureError, match=message):
        deterministic_jitter(out, ref)


# CYCLE DEVIATIONS

@pytest.mark.parametrize("drift", [2 * PS, -3 * PS])
def test_cycle_deviations_known(drift):
    out, ref = locked_edges(ring_errors(5, drift))
    deviations = cycle_deviations(out, ref)
    assert deviations.shape == (4, 8)
    np.testing.assert_allclose(deviations[:, :7], drift, rtol=0, atol=1e-16)
    np.testing.assert_allclose(deviations[:, 7], -7 * drift, rtol=0, atol=1e-16)


@pytest.mark.parametrize("cycle", [0, 5])
def test_cycle_deviations_long_cycle_in_either_place(cycle):
    errors = np.zeros((4, 8))
    errors[1, cycle + 1:] += 10 * PS
    out, ref = locked_edges(errors)
    deviations = cycle_deviations(out, ref)
    assert deviations[1, cycle] == pytest.approx(10 * PS, abs=1e-16)
    assert deviations[1, 7] == pytest.approx(-10 * PS, abs=1e-16)
    assert np.sum(np.abs(deviations) > 1e-15) == 2


def test_cycle_deviations_needs_two_frames():
    out, ref = locked_edges(np.zeros((1, 8)))
    with pytest.raises(MeasureError, match="at least three"):
        cycle_deviations(out, ref[:2])


# DUTY CYCLE

def test_duty_cycles_known():
    duties = [48.0, 52.5, 50.0, 49.25]
    np.testing.assert_allclose(duty_cycles(*duty_clock(duties), VDD / 2), duties, rtol=0, atol=1e-9)


def test_duty_cycles_of_the_complement():
    time, value = duty_clock([48.0] * 4)
    np.testing.assert_allclose(duty_cycles(time, VDD - value, VDD / 2), [52.0] * 3, rtol=0, atol=1e-9)


@pytest.mark.parametrize("duties", [[47.0, 50.0, 51.0, 53.5], [53.5, 51.0, 50.0, 47.0]])
def test_duty_min_and_max_in_either_order(duties):
    wave = duty_clock(duties)
    assert duty_min(*wave, VDD / 2) == pytest.approx(47.0, abs=1e-9)
    assert duty_max(*wave, VDD / 2) == pytest.approx(53.5, abs=1e-9)


def test_duty_cycles_rejects_a_single_cycle():
    with pytest.raises(MeasureError, match="1 whole cycles"):
        duty_cycles(*duty_clock([50.0]), VDD / 2)


def test_duty_cycles_rejects_a_flat_signal():
    with pytest.raises(MeasureError, match="0 whole cycles"):
        duty_min([0.0, 1 * NS, 2 * NS], [0.0, 0.0, 0.0], VDD / 2)


# LOCK

WINDOW = (-30 * PS, 17 * PS)     # an unequal TDC window, so a swapped sign shows


def judged(frames=10):
    flags = np.ones(frames)
    codes = np.full(frames, 33.0)
    codes[::2] = 34
    errors = np.linspace(-20 * PS, 10 * PS, frames)
    return flags, codes, errors


def test_lock_decision_locked():
    assert lock_decision(*judged(), WINDOW) == (1, [])


@pytest.mark.parametrize("index", [0, -1])
def test_lock_decision_flag_low_at_one_edge(index):
    flags, codes, errors = judged()
    flags[index] = 0
    locked, reasons = lock_decision(flags, codes, errors, WINDOW)
    assert locked == 0 and "flag" in reasons[0]


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("error", [-31 * PS, 18 * PS])
def test_lock_decision_one_frame_outside_either_side(index, error):
    flags, codes, errors = judged()
    errors[index] = error
    assert lock_decision(flags, codes, errors, WINDOW)[0] == 0


def test_lock_decision_window_is_not_symmetric():
    flags, codes, _ = judged()
    assert lock_decision(flags, codes, np.full(10, -25 * PS), WINDOW)[0] == 1
    assert lock_decision(flags, codes, np.full(10, 25 * PS), WINDOW)[0] == 0
    assert lock_decision(flags, codes, np.full(10, -25 * PS), (-17 * PS, 30 * PS))[0] == 0


def test_lock_decision_window_edges_are_outside():
    flags, codes, _ = judged()
    assert lock_decision(flags, codes, np.full(10, WINDOW[1]), WINDOW)[0] == 0
    assert lock_decision(flags, codes, np.full(10, WINDOW[0]), WINDOW)[0] == 0


@pytest.mark.parametrize("first, second", [(31, 34), (34, 31)])
def test_lock_decision_dac_moving_two_codes_in_either_order(first, second):
    flags, codes, errors = judged()
    codes[:] = 32
    codes[2], codes[7] = first, second
    locked, reasons = lock_decision(flags, codes, errors, WINDOW)
    assert locked == 0 and "DAC" in reasons[0]


def test_lock_decision_in_seconds():
    flags, codes, _ = judged()
    assert lock_decision(flags, codes, np.full(10, -20e-12), WINDOW)[0] == 1
    assert lock_decision(flags, codes, np.full(10, -20.0), WINDOW)[0] == 0


@pytest.mark.parametrize(
    "flags, codes, errors, window, message",
    [
        (np.ones(3), np.full(3, 32), np.zeros(0), WINDOW, "no frame"),
        (np.ones(3), np.full(3, 32), np.array([0, np.nan, 0]), WINDOW, "not finite"),
        (np.array([1, 2, 1]), np.full(3, 32), np.zeros(3), WINDOW, "0 or 1"),
        (np.ones(3), np.array([32, 32.5, 32]), np.zeros(3), WINDOW, "whole codes"),
        (np.ones(3), np.array([32, 64, 32]), np.zeros(3), WINDOW, "whole codes"),
        (np.ones(3), np.full(3, 32), np.zeros(3), (17 * PS, -30 * PS), "empty"),
        (np.ones(3), np.full(3, 32), np.zeros(3), (0.0,), "low, high"),
        (np.ones((2, 3)), np.full(3, 32), np.zeros(3), WINDOW, "one dimension"),
    ],
)
def test_lock_decision_rejects(flags, codes, errors, window, message):
    with pytest.raises(MeasureError, match=message):
        lock_decision(flags, codes, errors, window)


# LOGIC TRACE

def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("12800 2 35 8 0\n25600 -1 35 0 1\n")
    rows = read_trace(path)
    assert rows.shape == (2, 5)
    assert rows[1, 0] == pytest.approx(25.6e-9)
    assert list(rows[:, 1]) == [2, -1] and list(rows[:, 4]) == [0, 1]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no frame"),
        ("12800 2 35 8\n", "4 fields"),
        ("12800 2 35 8 0\n12800 1 35 8 0\n", "do not increase"),
        ("12800 5 35 8 0\n", "out of range"),
        ("12800 2 64 8 0\n", "out of range"),
        ("12800 2 35 8 x\n", "not a row of integers"),
    ],
)
def test_read_trace_rejects(tmp_path, text, message):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_trace(path)


def test_read_trace_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_trace(tmp_path / "absent.txt")


# POWER

def pulsed_current():
    """Source current of 0.5 mA with a triangular 4 mA, 0.2 ns pulse every 1.6 ns, sign as ngspice gives it."""
    time, current = [0.0], [-0.5e-3]
    for k in range(6):
        t = k * T_OUT + 0.4 * NS
        time += [t, t + 0.1 * NS, t + 0.2 * NS]
        current += [-0.5e-3, -4.5e-3, -0.5e-3]
    time.append(6 * T_OUT + 0.4 * NS)
    current.append(-0.5e-3)
    return np.array(time), np.array(current)


def test_supply_power_constant():
    time = np.linspace(0.0, 10 * NS, 11)
    assert supply_power(time, np.full(11, -1e-3), VDD, 2 * NS, 7.5 * NS) == pytest.approx(1.8e-3, rel=1e-12)


def test_supply_power_whole_cycles():
    time, current = pulsed_current()
    mean_current = 0.5e-3 + 0.5 * 4e-3 * 0.2 * NS / T_OUT
    start = 0.1 * NS
    power = supply_power(time, current, VDD, start, start + 4 * T_OUT)
    assert power == pytest.approx(VDD * mean_current, rel=1e-12)


def test_supply_power_window_cuts_a_pulse():
    time, current = pulsed_current()
    start, stop = 0.45 * NS, 0.55 * NS
    mean_current = 0.5e-3 + 4e-3 * 0.75
    assert supply_power(time, current, VDD, start, stop) == pytest.approx(VDD * mean_current, rel=1e-12)


def test_supply_power_voltage_waveform():
    time = np.array([0.0, 1.0, 2.0]) * NS
    volts = np.array([1.8, 1.7, 1.8])
    current = np.array([-1e-3, -1e-3, -1e-3])
    assert supply_power(time, current, volts, 0.0, 2 * NS) == pytest.approx(1.75e-3, rel=1e-12)


@pytest.mark.parametrize(
    "change, message",
    [
        ("sign", "current's sign is likely reversed"),
        ("early", "not within the run"),
        ("late", "not within the run"),
        ("empty", "is empty"),
        ("nan", "not finite"),
        ("volts", "volts has 3 points"),
    ],
)
def test_supply_power_rejects(change, message):
    time, current = pulsed_current()
    volts, start, stop = VDD, 1 * NS, 5 * NS
    if change == "sign":
        current = -current
    elif change == "early":
        start = -1 * NS
    elif change == "late":
        stop = time[-1] + 1 * PS
    elif change == "empty":
        stop = start
    elif change == "nan":
        current[4] = np.nan
    else:
        volts = np.array([1.8, 1.8, 1.8])
    with pytest.raises(MeasureError, match=message):
        supply_power(time, current, volts, start, stop)
