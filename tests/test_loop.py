import numpy as np
import pytest

import loop
from measure import MeasureError
from spice_run import BenchError

PS = 1e-12
NS = 1e-9
VDD = 1.8
T_REF = 1 / loop.REF_HZ
T_OUT = T_REF / 8
EDGE = 20 * PS
WINDOW = (-30 * PS, 17 * PS)
FRAMES = 16
STEP_TIME = loop.FIRST_EDGE + 3 * T_REF


# SYNTHETIC RUN

def square(rises, falls, stop):
    """A wave between 0 and VDD with 20 ps ramps, low before the first rise."""
    edges = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    time, value, level = [0.0], [0.0], 0.0
    for t, new in edges:
        time += [t - EDGE / 2, t + EDGE / 2]
        value += [level, new]
        level = new
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def synthetic_run(errors=None, duty=None, codes=None, dacs=None, flags=None, drift=0.0, current=-1e-3):
    """Waves and trace of a locked loop: REF, start one ns after it, stop after start by each frame's
    error, the output at 8 edges a frame, and one trace row 3 ns after each REF edge."""
    stop_time = loop.FIRST_EDGE + (FRAMES + 1) * T_REF
    ref = loop.FIRST_EDGE + T_REF * np.arange(FRAMES + 1)
    errors = np.zeros(FRAMES + 1) if errors is None else np.asarray(errors)
    start = ref + 1 * NS
    stop = start + errors
    out = (ref[:-1, None] + 0.4 * NS + (T_OUT + drift) * np.arange(8)).ravel()
    duty = np.full(len(out), 0.5) if duty is None else np.asarray(duty)
    periods = np.diff(np.append(out, out[-1] + T_OUT))
    waves = {
        "ref": square(ref, ref + T_REF / 2, stop_time),
        "start": square(start, start + 2 * NS, stop_time),
        "stop": square(stop, stop + 2 * NS, stop_time),
        "clk": square(out, out + duty * periods, stop_time),
        "supply": (np.array([0.0, stop_time]), np.array([current, current])),
    }
    frames = len(ref) - 1
    codes = np.zeros(frames) if codes is None else np.asarray(codes)
    dacs = np.full(frames, 33) if dacs is None else np.asarray(dacs)
    flags = np.ones(frames) if flags is None else np.asarray(flags)
    trace = np.column_stack([ref[:-1] + 3 * NS, codes, dacs, np.full(frames, 8), flags])
    return waves, trace


def judged(**changes):
    waves, trace = synthetic_run(**changes)
    return loop.judge(waves, trace, VDD, FRAMES, WINDOW, STEP_TIME)


# JUDGE

def test_judge_known_answers():
    found = judged(errors=np.full(FRAMES + 1, -12 * PS), drift=0.0)
    assert found["locked"] == 1 and found["reasons"] == []
    np.testing.assert_allclose(found["frame_error_ps"], -12, atol=1e-6)
    assert len(found["frame_error_ps"]) == loop.JUDGED_FRAMES
    assert found["dj_pp_ps"] == pytest.approx(0, abs=1e-3)
    assert found["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert found["power_mw"] == pytest.approx(1.8, rel=1e-9)
    assert found["lock_code"] == 33


def test_judge_deterministic_jitter_and_injected_cycle():
    found = judged(drift=2 * PS)
    assert found["dj_pp_ps"] == pytest.approx(14, abs=0.01)
    assert found["injected_ps"] == pytest.approx(-16, abs=0.01)
    np.testing.assert_allclose(found["cycle_ps"][:7], 2, atol=0.01)
    assert found["cycle_ps"][7] == pytest.approx(-14, abs=0.01)


def test_judge_doubled_step_leaves_the_window():
    assert judged(errors=np.full(FRAMES + 1, 14 * PS))["locked"] == 1
    assert judged(errors=np.full(FRAMES + 1, 28 * PS))["locked"] == 0


def test_judge_sign_of_the_frame_error():
    # The window is not symmetric, so a stop taken for a start shows.
    assert judged(errors=np.full(FRAMES + 1, -25 * PS))["locked"] == 1
    assert judged(errors=np.full(FRAMES + 1, 25 * PS))["locked"] == 0


@pytest.mark.parametrize("index", [-3, -loop.JUDGED_FRAMES - 2])
def test_judge_one_bad_frame_at_either_end(index):
    errors = np.zeros(FRAMES + 1)
    errors[index] = 20 * PS
    assert judged(errors=errors)["locked"] == 0


def test_judge_frames_before_the_window_do_not_count():
    errors = np.zeros(FRAMES + 1)
    errors[-loop.JUDGED_FRAMES - 3] = 40 * PS
    assert judged(errors=errors)["locked"] == 1


def test_judge_flag_low_in_the_window():
    flags = np.ones(FRAMES)
    flags[-3] = 0
    found = judged(flags=flags)
    assert found["locked"] == 0 and "flag" in found["reasons"][0]


def test_judge_phase_step_before_closure():
    codes = np.zeros(FRAMES)
    codes[1] = 3
    found = judged(codes=codes)
    assert found["locked"] == 0 and "phase step" in found["reasons"][-1]


@pytest.mark.parametrize("order", [(0.47, 0.53), (0.53, 0.47)])
def test_judge_duty_extremes_in_either_order(order):
    duty = np.full(FRAMES * 8, 0.5)
    duty[-30], duty[-20] = order
    found = judged(duty=duty)
    assert found["duty_min_pct"] == pytest.approx(47, abs=0.01)
    assert found["duty_max_pct"] == pytest.approx(53, abs=0.01)


def test_judge_missing_stop_edge_is_not_lock():
    waves, trace = synthetic_run()
    time, value = waves["stop"]
    waves["stop"] = (time, np.where(time > loop.FIRST_EDGE + (FRAMES - 3) * T_REF, 0.0, value))
    assert loop.judge(waves, trace, VDD, FRAMES, WINDOW, STEP_TIME)["locked"] == 0


def test_judge_missing_node():
    waves, trace = synthetic_run()
    del waves["clk"]
    with pytest.raises(MeasureError, match="clk"):
        loop.judge(waves, trace, VDD, FRAMES, WINDOW, STEP_TIME)


def test_judge_short_trace():
    waves, trace = synthetic_run()
    with pytest.raises(MeasureError, match="clk_ref edges"):
        loop.judge(waves, trace[:-4], VDD, FRAMES, WINDOW, STEP_TIME)


def test_read_run_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop.read_run(tmp_path)
    (tmp_path / "loop.txt").write_text("1e-9 0.1 1e-9 0.2 1e-9 0.3 1e-9 0.4\n2e-9 0.1 x\n")
    with pytest.raises(MeasureError):
        loop.read_run(tmp_path)


# BAND CHOICE

def test_bracket_and_guess():
    coarse = {0: 400e6, 16: 500e6, 32: 600e6, 48: 700e6, 63: 800e6}
    low, high, guess = loop.bracket(coarse, 625e6)
    assert (low, high) == (32, 48)
    assert guess == 36


def test_bracket_target_out_of_reach():
    with pytest.raises(BenchError, match="no band reaches"):
        loop.bracket({0: 400e6, 63: 600e6}, 625e6)


def test_bracket_reversed_band_code():
    with pytest.raises(BenchError, match="monotonic"):
        loop.bracket({0: 700e6, 63: 500e6}, 625e6)


@pytest.mark.parametrize("frequencies", [{40: 619e6, 41: 627e6}, {41: 627e6, 40: 619e6}])
def test_nearest_band_in_either_order(frequencies):
    assert loop.nearest_band(frequencies, 625e6) == 41


def test_lock_code_known_and_checked():
    assert loop.lock_code(600e6, 640e6, 625e6) == 39
    assert loop.lock_code(620e6, 660e6, 625e6) == 8
    with pytest.raises(BenchError, match="does not raise"):
        loop.lock_code(640e6, 600e6, 625e6)
    with pytest.raises(BenchError, match="misses"):
        loop.lock_code(630e6, 660e6, 625e6)


# OFFSET CODE AND WINDOW

def thresholds(shift):
    return [shift + 15 * (k - 3.5) for k in range(8)]


def test_offset_code_nearest_centre():
    table = {code: thresholds(5 * (code - 16)) for code in range(32)}
    code, centres = loop.offset_code(table, 21e-12)
    assert code == 20
    assert centres[20] == pytest.approx(20e-12)
    assert loop.offset_code(table, -21e-12)[0] == 12


def test_offset_code_rejects_bad_thresholds():
    with pytest.raises(BenchError, match="ascending"):
        loop.offset_code({0: thresholds(0)[::-1]}, 0.0)
    with pytest.raises(BenchError, match="no offset"):
        loop.offset_code({}, 0.0)


def test_code_window():
    low, high = loop.code_window(thresholds(0))
    assert low == pytest.approx(-22.5e-12) and high == pytest.approx(22.5e-12)
