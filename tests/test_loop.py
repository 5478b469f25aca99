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


# STEP ERROR

def test_step_error_known_answer():
    transistor = np.array([0, -30, -12, -6, -3]) * PS
    model = transistor.copy()
    model[2] += 3 * PS
    assert loop.step_error(transistor, model) == pytest.approx(10)
    assert loop.step_error(transistor, transistor) == pytest.approx(0)


def test_step_error_doubled_and_swapped():
    transistor = np.array([2, -28, -10, -4, -1]) * PS
    response = transistor - transistor[0]
    doubled = transistor[0] + 2 * response
    swapped = transistor[0] - response
    assert loop.step_error(transistor, doubled) == pytest.approx(100)
    assert loop.step_error(transistor, swapped) == pytest.approx(200)
    # The peak is the transistors' own, so the order of the arguments matters
    assert loop.step_error(doubled, transistor) == pytest.approx(50)


@pytest.mark.parametrize("model", [np.array([0, -30, -12]) * PS, [], np.array([0, np.nan, -12, -6]) * PS])
def test_step_error_garbled_input(model):
    with pytest.raises(MeasureError):
        loop.step_error(np.array([0, -30, -12, -6]) * PS, model)


def test_step_error_no_response():
    with pytest.raises(MeasureError, match="peaks"):
        loop.step_error(np.array([0, 2, -1, 1]) * PS, np.zeros(4))


# STEP RUNS

def step_rows(errors, codes, dacs=None, fracs=None):
    count = len(errors)
    dacs = np.full(count, 31) if dacs is None else np.asarray(dacs)
    fracs = np.full(count, 8) if fracs is None else np.asarray(fracs)
    times = loop.FIRST_EDGE + (np.arange(count) + 3) * T_REF + 4 * NS
    return np.column_stack([times, codes, dacs, fracs, np.ones(count), np.asarray(errors) * PS])


THRESHOLDS = np.array([15 * (k - 3.5) - 2 for k in range(8)]) * PS   # -54.5 ... 50.5 ps


def test_count_check_known_answer():
    errors = [0, -30, 12, 20, -60, 70, 5]
    codes = [0, -2, 1, 2, -4, 4, 0]
    assert loop.count_check(step_rows(errors, codes), THRESHOLDS) == (1, [])


@pytest.mark.parametrize("code", [-1, 1])
def test_count_check_wrong_code_either_side(code):
    ok, reasons = loop.count_check(step_rows([0, 20], [code * 2, 2]), THRESHOLDS)
    assert ok == 0 and "expected 0" in reasons[0]


def test_count_check_guard_at_a_threshold():
    # 6 ps lies 1.5 ps above the threshold at 4.5 ps, so 0 or +1 may be read; 10 ps may not read 0
    assert loop.count_check(step_rows([6], [0]), THRESHOLDS)[0] == 1
    assert loop.count_check(step_rows([6], [1]), THRESHOLDS)[0] == 1
    assert loop.count_check(step_rows([10], [0]), THRESHOLDS)[0] == 0
    assert loop.count_check(step_rows([6], [-1]), THRESHOLDS)[0] == 0


def test_count_check_garbled_thresholds():
    with pytest.raises(MeasureError, match="ascending"):
        loop.count_check(step_rows([0], [0]), THRESHOLDS[::-1])
    with pytest.raises(MeasureError, match="ascending"):
        loop.count_check(step_rows([0], [0]), THRESHOLDS[:7])
    with pytest.raises(MeasureError, match="rows"):
        loop.count_check(np.zeros((0, 6)), THRESHOLDS)


def test_sign_check():
    # acc = 16 * dac + fraction: 31.8 to 31.0 after a frame 30 ps short, with REF 30 ps late
    rows = step_rows([0, -30, -2], [0, -2, 0], dacs=[31, 31, 31], fracs=[8, 8, 0])
    assert loop.sign_check(rows, 1, 30 * PS) == (1, [])
    assert loop.sign_check(rows, 1, -30 * PS)[0] == 0
    wrong = step_rows([0, -30, -2], [0, -2, 0], dacs=[31, 31, 32], fracs=[8, 8, 0])
    assert "moves" in loop.sign_check(wrong, 1, 30 * PS)[1][0]
    still = step_rows([0, -30, -2], [0, -2, 0], dacs=[31, 31, 31], fracs=[8, 8, 8])
    assert "stays" in loop.sign_check(still, 1, 30 * PS)[1][0]
    with pytest.raises(MeasureError):
        loop.sign_check(rows, 2, 30 * PS)


def test_frame_rows_and_step_row():
    errors = np.linspace(-20, 20, FRAMES + 1) * PS
    waves, trace = synthetic_run(errors=errors)
    rows = loop.frame_rows(waves, trace, VDD)
    np.testing.assert_allclose(rows[:, 5], errors[:FRAMES], atol=1e-15)
    assert loop.step_row(rows, loop.FIRST_EDGE + 5 * T_REF) == 5
    with pytest.raises(MeasureError):
        loop.step_row(rows, 0.0)


def test_frame_rows_missing_edges():
    waves, trace = synthetic_run()
    del waves["start"]
    with pytest.raises(MeasureError, match="start"):
        loop.frame_rows(waves, trace, VDD)
    waves, trace = synthetic_run()
    time, value = waves["stop"]
    waves["stop"] = (time, np.where(time > loop.FIRST_EDGE + 5.5 * T_REF, 0.0, value))
    with pytest.raises(MeasureError, match="stop edges"):
        loop.frame_rows(waves, trace, VDD)


# MODEL COMPARISON

def test_compare_with_the_model_itself():
    """Rows made by the model itself compare at 0 %; rows with the step doubled do not."""
    params = loop.model_frames.default_params(625)
    trim = loop.model_frames.ideal_trim(params)
    ofs = loop.model_frames.ideal_ofs(params, trim)
    made = loop.model_frames.simulate(params, 12, 46, 31, acc_frac=8, trim=trim, ofs=ofs, ref_steps={6: 30 * PS})
    count = len(made["errors_s"])
    times = loop.FIRST_EDGE + (np.arange(count) + 3) * T_REF + 4 * NS
    rows = np.column_stack([times, made["codes"], made["dac"], np.array(made["acc"]) % 16, np.ones(count),
                            made["errors_s"]])
    # acc after each frame's update; the trace holds it before, so shift by one frame
    rows[1:, 3] = np.array(made["acc"][:-1]) % 16
    rows[0, 3] = 8
    step_time = times[6] - 2 * NS
    error, transistor, model = loop.compare(params, rows, step_time, 46, trim, ofs, 30 * PS)
    assert error == pytest.approx(0, abs=1e-6)
    assert transistor[1] - transistor[0] == pytest.approx(-30 * PS, abs=1 * PS)
    doubled = rows.copy()
    doubled[6:, 5] += -30 * PS
    assert loop.compare(params, doubled, step_time, 46, trim, ofs, 30 * PS)[0] > 40


def test_model_params_from_bench_figures():
    table = {44: 604e6, 46: 625e6, 48: 646e6}
    thresholds = {code: [15 * (k - 3.5) + 5 * (code - 16) for k in range(8)] for code in range(32)}
    delays = {"clk_ref": 4.3 * NS, "start": 1.0 * NS}
    params = loop.model_params("tt", table, 46, (603e6, 645e6), thresholds, 18, delays, 0.0)
    assert params.frequency(46, 0) == pytest.approx(603e6)
    assert params.frequency(46, 63) == pytest.approx(645e6)
    assert params.frequency(46, 32) == pytest.approx(625e6)
    np.testing.assert_allclose(params.thresholds([8] * 8, 18)[:8], np.array(thresholds[18]) * PS, atol=1e-18)
    assert params.code(0.0, [8] * 8, 18) == -1
    del thresholds[3]
    with pytest.raises(BenchError, match="offset code 3"):
        loop.model_params("tt", table, 46, (603e6, 645e6), thresholds, 18, delays, 0.0)


# STAND-INS AND REF

def test_fit_ring_known_answer():
    guess = {"ro_f0": 625e6, "ro_band": 46, "ro_step": 1.017, "ro_imid": 100e-6, "ro_alpha": 1.0}
    # Stand-in 10 % slow in its loads; the transistor ring follows the square root of the current
    current = {0: 80e-6, 32: 100e-6, 63: 125e-6}
    measured = {code: 0.9 * 625e6 * current[code] / 100e-6 for code in current}
    measured["current"] = current
    target = {code: 625e6 * (current[code] / 100e-6) ** 0.5 for code in current}
    fitted = loop.fit_ring(guess, target, measured)
    assert fitted["ro_alpha"] == pytest.approx(0.5)
    assert fitted["ro_f0"] == pytest.approx(625e6 / 0.9)
    assert fitted["ro_imid"] == pytest.approx(100e-6)
    measured["current"] = {0: 125e-6, 32: 100e-6, 63: 80e-6}
    with pytest.raises(BenchError, match="does not rise"):
        loop.fit_ring(guess, target, measured)


def test_fit_divider_and_standin_copy(tmp_path):
    delays = {"ref_inj": 0.4 * NS, "clk_rt_after_start": 1.0 * NS, "clk_ref_after_rt": 2.0 * NS}
    values = loop.fit_divider(delays, 625e6)
    assert values["ds_sel"] == pytest.approx(loop.SEL_SHARE * 1.6 * NS)
    path = loop.standin_copy(tmp_path, "div_sel", values)
    line = [line for line in path.read_text().splitlines() if line.startswith(".param")][0]
    assert "ds_rt=1e-09" in line and "ds_ref=2e-09" in line
    with pytest.raises(BenchError, match="parameters"):
        loop.standin_copy(tmp_path, "div_sel", {"ds_rt": 1e-9})
    delays["clk_ref_after_rt"] = -1e-12
    with pytest.raises(BenchError, match="not positive"):
        loop.fit_divider(delays, 625e6)


def test_ref_source_steps():
    def rises(text):
        values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
        points = list(zip(values[0::2], values[1::2]))
        return np.array([time for (time, volts), (_, after) in zip(points[:-1], points[1:])
                         if volts == 0 and after == VDD])
    plain = rises(loop.ref_source(VDD, 6))
    stepped = rises(loop.ref_source(VDD, 6, step_at=3, step=30 * PS, period_step=5 * PS))
    np.testing.assert_allclose((stepped - plain) / PS, [0, 0, 0, 35, 40, 45], atol=1e-3)


def test_found_code_from_the_last_rows():
    trace = np.array([[t, -1, dac, frac, 0] for t, (dac, frac) in
                      enumerate([(41, 8), (39, 0), (33, 12), (33, 4), (32, 12), (32, 8)])], dtype=float)
    # (33.75 + 33.25 + 32.75 + 32.5) / 4 rounds to 33
    assert loop.found_code(trace[[0, 1, 3, 4, 5, 2]]) == 33
    assert loop.found_code(trace[-4:]) == 33
    with pytest.raises(MeasureError, match="rows"):
        loop.found_code(trace[:3])


def test_tie_figures_known_delays():
    stop_time = loop.FIRST_EDGE + (loop.TIE_FRAMES + 1) * T_REF
    ref = loop.FIRST_EDGE + T_REF * np.arange(loop.TIE_FRAMES + 1)
    start = ref + 1.7 * NS
    waves = {"ref": square(ref, ref + T_REF / 2, stop_time),
             "start": square(start, start + 2 * NS, stop_time),
             "stop": square(start - 0.3 * PS, start + 2 * NS, stop_time),
             "ref_inj": square(ref + 1.0 * NS, ref + 5 * NS, stop_time),
             "clk_rt": square(start + 1.5 * NS, start + 2 * NS, stop_time),
             "clk_ref": square(ref + 6.5 * NS, ref + 8 * NS, stop_time)}
    skew, errors, delays = loop.tie_figures(waves, VDD)
    assert skew == pytest.approx(-0.3 * PS, abs=1e-15)
    assert delays["ref_inj"] == pytest.approx(1.0 * NS) and delays["start"] == pytest.approx(1.7 * NS)
    # clk_ref 6.5 ns after REF lies beyond half a frame, as at ss_hot
    assert delays["clk_ref"] == pytest.approx(6.5 * NS)
    assert delays["clk_ref_after_rt"] == pytest.approx(3.3 * NS)
    waves["clk_ref"] = square(ref + 0.5 * NS, ref + 0.6 * NS, stop_time)
    with pytest.raises(MeasureError, match="before clk_rt"):
        loop.tie_figures(waves, VDD)
