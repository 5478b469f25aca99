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


def synthetic_run(errors=None, duty=None, codes=None, dacs=None, flags=None, drift=0.0, current=-1e-3, rise=None,
                  frames=FRAMES):
    """Waves and trace of a locked loop: REF, start one ns after it, stop after start by each frame's
    error, the output at 8 edges a frame, one trace row 3 ns after each REF edge, and the lock flag
    rising at time rise."""
    stop_time = loop.FIRST_EDGE + (frames + 1) * T_REF
    ref = loop.FIRST_EDGE + T_REF * np.arange(frames + 1)
    errors = np.zeros(frames + 1) if errors is None else np.asarray(errors)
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
        "locked": square([] if rise is None else [rise], [], stop_time),
    }
    frames = len(ref) - 1
    codes = np.zeros(frames) if codes is None else np.asarray(codes)
    dacs = np.full(frames, 33) if dacs is None else np.asarray(dacs)
    flags = np.ones(frames) if flags is None else np.asarray(flags)
    trace = np.column_stack([ref[:-1] + 3 * NS, codes, dacs, np.full(frames, 8), flags])
    return waves, trace


def judged(**changes):
    waves, trace = synthetic_run(**changes)
    return loop.judge(waves, trace, VDD, FRAMES - 10, FRAMES)


# JUDGE

def test_judge_known_answers():
    found = judged(errors=np.full(FRAMES + 1, -12 * PS), drift=0.0)
    np.testing.assert_allclose(found["frame_error_ps"], -12, atol=1e-6)
    assert len(found["frame_error_ps"]) == 10
    assert found["frames"] == (FRAMES - 10, FRAMES)
    assert found["dj_pp_ps"] == pytest.approx(0, abs=1e-3)
    assert found["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert found["power_mw"] == pytest.approx(1.8, rel=1e-9)
    assert found["lock_code"] == 33 and found["mean_code"] == pytest.approx(33.5)


def test_judge_deterministic_jitter_and_injected_cycle():
    found = judged(drift=2 * PS)
    assert found["dj_pp_ps"] == pytest.approx(14, abs=0.01)
    assert found["injected_ps"] == pytest.approx(-16, abs=0.01)
    np.testing.assert_allclose(found["cycle_ps"][:7], 2, atol=0.01)
    assert found["cycle_ps"][7] == pytest.approx(-14, abs=0.01)


def test_judge_frames_are_those_asked_for():
    errors = np.zeros(FRAMES + 1)
    errors[3] = 40 * PS
    waves, trace = synthetic_run(errors=errors)
    assert np.max(loop.judge(waves, trace, VDD, 5, 12)["frame_error_ps"]) == pytest.approx(0, abs=1e-6)
    assert np.max(loop.judge(waves, trace, VDD, 3, 12)["frame_error_ps"]) == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("order", [(0.47, 0.53), (0.53, 0.47)])
def test_judge_duty_extremes_in_either_order(order):
    duty = np.full(FRAMES * 8, 0.5)
    duty[-30], duty[-20] = order
    found = judged(duty=duty)
    assert found["duty_min_pct"] == pytest.approx(47, abs=0.01)
    assert found["duty_max_pct"] == pytest.approx(53, abs=0.01)


def test_judge_missing_node():
    waves, trace = synthetic_run()
    del waves["clk"]
    with pytest.raises(MeasureError, match="clk"):
        loop.judge(waves, trace, VDD, FRAMES - 10, FRAMES)


def test_judge_short_trace():
    waves, trace = synthetic_run()
    with pytest.raises(MeasureError, match="clk_ref edges"):
        loop.judge(waves, trace[:-4], VDD, FRAMES - 10, FRAMES)


# LOCK OVER THE LOCK COUNTER'S FRAMES

LONG = 40
ROSE_ROW = 35                       # the clk_ref edge that counts the 32nd good frame


def lock_run(errors=None, codes=None, dacs=None, rise=True, fall=None):
    """A run of LONG frames whose flag rises just after trace row ROSE_ROW, the lock counter's
    frames being rows 4 to 35, and which ends there."""
    rise_at = loop.FIRST_EDGE + ROSE_ROW * T_REF + 3 * NS + 0.1 * NS if rise else None
    waves, trace = synthetic_run(errors=errors, codes=codes, dacs=dacs, rise=rise_at, frames=LONG)
    if fall is not None:
        time, value = waves["locked"]
        waves["locked"] = (time, np.where(time > fall, 0.0, value))
    return waves, trace[:ROSE_ROW + 1]


def locked(**changes):
    return loop.judge_lock(*lock_run(**changes), VDD, WINDOW)


def test_lock_known_answer():
    found = locked(errors=np.full(LONG + 1, -12 * PS))
    assert found["locked"] == 1 and found["reasons"] == []
    assert len(found["frame_error_ps"]) == loop.LOCK_COUNT
    np.testing.assert_allclose(found["frame_error_ps"], -12, atol=1e-6)
    assert found["frames"] == (ROSE_ROW - loop.LOCK_COUNT + 1, ROSE_ROW)
    assert found["lock_code"] == 33 and found["first_error_ps"] == pytest.approx(-12, abs=1e-6)


def test_lock_doubled_error_leaves_the_window():
    assert locked(errors=np.full(LONG + 1, 14 * PS))["locked"] == 1
    assert locked(errors=np.full(LONG + 1, 28 * PS))["locked"] == 0


def test_lock_sign_of_the_frame_error():
    # The window is not symmetric, so a stop taken for a start shows.
    assert locked(errors=np.full(LONG + 1, -25 * PS))["locked"] == 1
    assert locked(errors=np.full(LONG + 1, 25 * PS))["locked"] == 0


@pytest.mark.parametrize("row", [ROSE_ROW - loop.LOCK_COUNT + 1, ROSE_ROW])
def test_lock_one_bad_frame_at_either_end(row):
    errors = np.zeros(LONG + 1)
    errors[row] = 20 * PS
    assert locked(errors=errors)["locked"] == 0


def test_lock_frames_before_the_counter_do_not_count():
    errors = np.zeros(LONG + 1)
    errors[ROSE_ROW - loop.LOCK_COUNT] = 40 * PS
    assert locked(errors=errors)["locked"] == 1


def test_lock_flag_never_rises():
    found = locked(rise=False)
    assert found["locked"] == 0 and "never rose" in found["reasons"][0]


def test_lock_flag_falls_again():
    found = locked(fall=loop.FIRST_EDGE + ROSE_ROW * T_REF + 3.5 * NS)
    assert found["locked"] == 0 and "fell" in found["reasons"][-1]


def test_lock_code_outside_one_lsb_in_the_counted_frames():
    codes = np.zeros(LONG)
    codes[20] = 2
    found = locked(codes=codes)
    assert found["locked"] == 0 and "outside one LSB" in found["reasons"][-1]


def test_lock_dac_walks():
    dacs = np.full(LONG, 33)
    dacs[10:] = 34
    dacs[30:] = 35
    assert locked(dacs=dacs)["locked"] == 1
    dacs[30:] = 36
    assert locked(dacs=dacs)["locked"] == 0


def test_lock_missing_stop_edge_is_not_lock():
    waves, trace = lock_run()
    time, value = waves["stop"]
    waves["stop"] = (time, np.where(time > loop.FIRST_EDGE + (ROSE_ROW - 3) * T_REF, 0.0, value))
    assert loop.judge_lock(waves, trace, VDD, WINDOW)["locked"] == 0


def test_lock_flag_away_from_a_clk_ref_edge():
    waves, trace = lock_run()
    waves["locked"] = square([loop.FIRST_EDGE + ROSE_ROW * T_REF + 8 * NS], [], loop.FIRST_EDGE + LONG * T_REF)
    with pytest.raises(MeasureError, match="after the last clk_ref edge"):
        loop.judge_lock(waves, trace, VDD, WINDOW)


def test_lock_flag_before_the_count_is_garbled():
    waves, trace = lock_run()
    with pytest.raises(MeasureError, match="fewer than"):
        loop.judge_lock(waves, trace[-20:], VDD, WINDOW)
    del waves["locked"]
    with pytest.raises(MeasureError, match="locked"):
        loop.judge_lock(waves, trace, VDD, WINDOW)


def test_read_run_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop.read_run(tmp_path)
    (tmp_path / "loop.txt").write_text("1e-9 0.1 1e-9 0.2 1e-9 0.3 1e-9 0.4\n2e-9 0.1 x\n")
    with pytest.raises(MeasureError):
        loop.read_run(tmp_path)


# BAND CHOICE

@pytest.mark.parametrize("frequencies", [{40: 619e6, 41: 627e6}, {41: 627e6, 40: 619e6}])
def test_nearest_band_in_either_order(frequencies):
    assert loop.nearest_band(frequencies, 625e6) == 41


# OFFSET CODE AND WINDOW

def thresholds(shift):
    return [shift + 15 * (k - 3.5) for k in range(8)]


def test_offset_code_nearest_centre():
    centres = {code: 5 * (code - 16) * PS for code in range(32)}
    assert loop.offset_code(centres, 21 * PS) == 20
    assert loop.offset_code(centres, -21 * PS) == 12
    # reversed insertion order changes nothing
    assert loop.offset_code(dict(reversed(list(centres.items()))), 21 * PS) == 20


def test_offset_code_at_the_end_of_the_codes_read():
    centres = {code: 5 * (code - 16) * PS for code in range(10, 23)}
    assert loop.offset_code(centres, 20 * PS) == 20
    with pytest.raises(BenchError, match="beyond"):
        loop.offset_code(centres, 40 * PS)
    everything = {code: 5 * (code - 16) * PS for code in range(32)}
    assert loop.offset_code(everything, 200 * PS) == 31


def test_offset_code_rejects_bad_centres():
    with pytest.raises(BenchError, match="do not rise"):
        loop.offset_code({15: 5 * PS, 16: 0.0, 17: 10 * PS}, 0.0)
    with pytest.raises(BenchError, match="no offset"):
        loop.offset_code({}, 0.0)


def test_thresholds_at_and_code_window():
    found = {"thresholds_ps": {17: thresholds(2), 18: thresholds(0)[::-1]}}
    values = loop.thresholds_at(found, 17)
    np.testing.assert_allclose(values / PS, thresholds(2))
    low, high = loop.code_window(values)
    assert low == pytest.approx(-20.5 * PS) and high == pytest.approx(24.5 * PS)
    with pytest.raises(BenchError, match="ascending"):
        loop.thresholds_at(found, 18)
    with pytest.raises(BenchError, match="ascending"):
        loop.thresholds_at(found, 3)


class FakeTdc:
    def __init__(self, form):
        self.form = form
        self.asked = None

    def calibrate_choose(self, folder, header, netlist, cells, vdd, ofs_codes=None, choose=None):
        assert ofs_codes is None
        shifts = [5 * (code - 16) for code in range(32)]
        self.asked = choose(thresholds(0), shifts)
        return {"trim": [8] * 8, "thresholds_ps": {code: thresholds(shifts[code]) for code in self.asked}}


def test_tdc_calibration_reads_the_chosen_code(tmp_path, monkeypatch):
    import tdc
    fake = FakeTdc("choose")
    monkeypatch.setattr(tdc, "calibrate", fake.calibrate_choose)
    env = dict(header=tmp_path, netlist=tmp_path, cells=tmp_path, vdd=1.8)
    found, centres, chosen = loop.tdc_calibration(env, tmp_path, lambda centres: [loop.offset_code(centres, 11 * PS)])
    assert chosen == [18]
    assert centres[18] == pytest.approx(10 * PS)
    np.testing.assert_allclose(loop.thresholds_at(found, 18) / PS, thresholds(10))
    assert fake.asked == [18]


# BAND, RING POINTS AND EXPECTED LOCK CODE FROM THE MODEL'S FIT

def test_model_band_from_the_fit():
    params = loop.model_frames.default_params(625)
    band, points, code = loop.model_band(params)
    assert band == loop.nearest_band({b: params.frequency(b, 32) for b in params.band_points}, 625e6)
    assert points == {c: pytest.approx(params.frequency(band, c)) for c in (0, 32, 63)}
    assert code == pytest.approx(loop.model_frames.lock_code(params, band))
    # the injected frame error is zero at that code
    assert 8 * params.period(band, code) - 1 / params.ref_hz + params.inj_offset_s == pytest.approx(0, abs=1e-15)


def test_model_band_needs_measured_neighbours():
    params = loop.model_frames.default_params(625)
    band, _, _ = loop.model_band(params)
    lone = params.replace(band_points={b: hz for b, hz in params.band_points.items() if b <= band})
    with pytest.raises(BenchError, match="both sides"):
        loop.model_band(lone)


def test_model_band_out_of_the_dacs_reach():
    params = loop.model_frames.default_params(625)
    band, _, _ = loop.model_band(params)
    # a band table three per cent slow everywhere and a DAC of a tenth of the gain cannot reach 625 MHz
    slow = params.replace(band_points={b: hz * 0.97 for b, hz in params.band_points.items()},
                          dac_gain=params.dac_gain / 10, dac_curve=0.0)
    with pytest.raises(BenchError, match="does not reach the lock point"):
        loop.model_band(slow)


# STAND-IN CHECK ON A DAC STEP

def test_step_periods_and_settling():
    period, at = 1.6 * NS, 10 * 1.6 * NS
    rises = [k * period for k in range(11)]
    tau = 2 * NS
    while rises[-1] < 30 * period:
        change = 20 * PS * (1 - np.exp(-(rises[-1] - at) / tau))
        rises.append(rises[-1] + period + change)
    changes, times = loop.step_periods(rises, at)
    assert changes[0] == pytest.approx(0, abs=1e-15)
    final, settled = loop.settling_figures(changes, times)
    assert final == pytest.approx(20 * PS, rel=0.02)
    # the period of the cycle that ends at t carries the change reached at its start
    assert settled == pytest.approx(tau + period, rel=0.1)
    falling = at + np.cumsum(np.full(12, period))
    with pytest.raises(MeasureError, match="before the DAC step"):
        loop.step_periods(falling, at)
    with pytest.raises(MeasureError, match="does not move"):
        loop.settling_figures(np.zeros(6), np.arange(6) * period)


def test_static_drivers_step():
    text = loop.static_drivers({"dac0": 1, "dac1": 0}, {"dac0": 0, "dac1": 0}, 5e-9)
    assert "Vset_dac0 set_dac0 vss pwl(0 0 5.000000e-09 0 5.030000e-09 {vdd})" in text
    assert "Vset_dac1 set_dac1 vss {vdd}" in text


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


@pytest.mark.parametrize("frame", [1, 4])
def test_step_error_largest_difference_in_either_order(frame):
    transistor = np.array([0, -30, -12, -6, -3]) * PS
    model = transistor.copy()
    model[1 if frame == 4 else 4] += 1.5 * PS
    model[frame] -= 6 * PS
    assert loop.step_error(transistor, model) == pytest.approx(20)


@pytest.mark.parametrize("order", [("phase", "frequency"), ("frequency", "phase")])
def test_worst_step_error_in_either_order(order):
    errors = dict(zip(order, (12.5, 21.0)))
    assert loop.worst_step_error(errors) == (21.0, order[1])
    with pytest.raises(MeasureError):
        loop.worst_step_error({})


# RESPONSES AGAINST THE TWIN

def run_rows(errors, codes=None, dacs=None, fracs=None, shift=0.0):
    count = len(errors)
    codes = np.zeros(count) if codes is None else np.asarray(codes)
    dacs = np.full(count, 27) if dacs is None else np.asarray(dacs)
    fracs = np.full(count, 8) if fracs is None else np.asarray(fracs)
    times = loop.FIRST_EDGE + (np.arange(count) + 4) * T_REF + 5 * NS + shift
    return np.column_stack([times, codes, dacs, fracs, np.zeros(count), np.asarray(errors) * PS])


def test_response_known_answer():
    twin = run_rows([-5, -6, -6.5, -7, -7.2, -7.5])
    stepped = run_rows([-5, -6, -36.5, -19, -10.2, -9.5], codes=[0, 0, -2, -1, 0, 0])
    np.testing.assert_allclose(loop.response(stepped, twin, 1) / PS, [0, -30, -12, -3, -2], atol=1e-9)


def test_response_missing_twin_fails():
    stepped = run_rows([-5, -6, -36.5, -19])
    with pytest.raises(MeasureError, match="no twin"):
        loop.response(stepped, None, 1)


def test_response_garbled_or_parted_twin_fails():
    twin = run_rows([-5, -6, -6.5, -7])
    stepped = run_rows([-5, -6, -36.5, -19])
    with pytest.raises(MeasureError, match="frames"):
        loop.response(stepped, twin[:-1], 1)
    with pytest.raises(MeasureError, match="6 fields"):
        loop.response(stepped, twin[:, :5], 1)
    with pytest.raises(MeasureError, match="parts"):
        loop.response(stepped, run_rows([-5, -7, -6.5, -7]), 1)
    with pytest.raises(MeasureError, match="parts"):
        loop.response(stepped, run_rows([-5, -6, -6.5, -7], dacs=[27, 28, 27, 27]), 1)
    with pytest.raises(MeasureError, match="clk_ref edges"):
        loop.response(stepped, run_rows([-5, -6, -6.5, -7], shift=0.5 * T_REF), 1)
    with pytest.raises(MeasureError, match="state frame"):
        loop.response(stepped, twin, 3)


class Replay:
    """A stand-in for model.frames.replay: a frame error that follows the REF steps and, from the
    next frame on, each DAC change at 12 ps a code (a lower code lengthens the frame)."""

    def __init__(self):
        self.calls = []

    def __call__(self, params, state, codes, ref_steps=None, period_steps=None):
        self.calls.append((dict(state), list(codes), dict(ref_steps or {})))
        acc = 16 * state["dac"] + state["acc_frac"]
        error, errors = state["error_s"], []
        for frame, code in enumerate(codes):
            errors.append(error)
            before = acc >> 4
            acc += 4 * code
            error += -(ref_steps or {}).get(frame + 1, 0.0) - 12 * PS * ((acc >> 4) - before)
        return errors


def test_replayed_response_drives_the_model_with_the_transistor_codes(monkeypatch):
    replay = Replay()
    monkeypatch.setattr(loop.model_frames, "replay", replay, raising=False)
    twin = run_rows([-5, -6, -6, -6, -6])
    stepped = run_rows([-5, -6, -36, -24, -24], codes=[0, 0, -2, -2, -1], fracs=[8, 8, 8, 0, 8])
    model = loop.replayed_response(None, stepped, twin, 1, 46, [8] * 8, 17, {1: 30 * PS})
    np.testing.assert_allclose(model / PS, [0, -30, -30, -18], atol=1e-9)
    (state, codes, steps), (twin_state, twin_codes, twin_steps) = replay.calls
    assert codes == [0, -2, -2, -1] and twin_codes == [0, 0, 0, 0]
    assert steps == {1: 30 * PS} and twin_steps == {}
    assert state["dac"] == 27 and state["previous_dac"] == 27 and state["error_s"] == pytest.approx(-6 * PS)


def test_replayed_response_without_replay_fails(monkeypatch):
    monkeypatch.delattr(loop.model_frames, "replay", raising=False)
    rows = run_rows([-5, -6, -36, -24])
    with pytest.raises(BenchError, match="replay"):
        loop.replayed_response(None, rows, rows, 1, 46, [8] * 8, 17, {1: 30 * PS})


def test_replayed_response_short_replay_fails(monkeypatch):
    monkeypatch.setattr(loop.model_frames, "replay", lambda *args, **kwargs: [0.0], raising=False)
    rows = run_rows([-5, -6, -36, -24])
    with pytest.raises(MeasureError, match="frames"):
        loop.replayed_response(None, rows, rows, 1, 46, [8] * 8, 17, {1: 30 * PS})


# CODE DIFFERENCES OF THE MODEL'S OWN LOOP

MODEL_THRESHOLDS = np.array([15 * (k - 3.5) for k in range(8)]) * PS   # zero bin -7.5 to 7.5 ps


def test_code_differences_known_answer():
    errors = np.array([0, -30, -12, -6, 9, -20]) * PS
    codes = [0, -2, -1, 0, 1, -1]
    assert loop.code_differences(errors, codes, MODEL_THRESHOLDS) == []
    # -12 ps reads -1; a transistor 0 there differs, 4.5 ps from the threshold
    assert loop.code_differences(errors, [0, -2, 0, 0, 1, -1], MODEL_THRESHOLDS) == [2]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_code_differences_near_a_threshold_in_either_order(order):
    # -8.2 ps lies 0.7 ps from the threshold at -7.5 ps, -9.0 ps lies 1.5 ps from it
    near, far = -8.2 * PS, -9.0 * PS
    errors = np.array([near, far])[list(order)]
    found = loop.code_differences(errors, [0, 0], MODEL_THRESHOLDS)
    assert found == [order.index(1)]


def test_code_differences_garbled_input():
    with pytest.raises(MeasureError, match="ascending"):
        loop.code_differences([0.0], [0], MODEL_THRESHOLDS[::-1])
    with pytest.raises(MeasureError, match="model frames"):
        loop.code_differences([0.0, 1e-12], [0], MODEL_THRESHOLDS)
    with pytest.raises(MeasureError, match="model frames"):
        loop.code_differences([np.nan], [0], MODEL_THRESHOLDS)


def test_followed_counts_against_the_model_itself():
    """The model's own loop, fed back as transistor rows, differs in no frame."""
    params = loop.model_frames.default_params(625)
    trim = loop.model_frames.ideal_trim(params)
    ofs = loop.model_frames.ideal_ofs(params, trim)
    made = loop.model_frames.simulate(params, 8, 46, 31, acc_frac=8, trim=trim, ofs=ofs, ref_steps={3: 30 * PS})
    acc_before = [31 * 16 + 8] + made["acc"][:-1]
    rows = run_rows(np.array(made["errors_s"]) / PS, codes=made["codes"], dacs=made["dac"],
                    fracs=np.array(acc_before) % 16)
    errors, codes = loop.followed(params, rows, 1, 46, trim, ofs, {2: 30 * PS})
    np.testing.assert_allclose(errors, made["errors_s"][1:], atol=1e-15)
    assert codes == made["codes"][1:]
    assert loop.code_differences(errors, rows[1:, 1], params.thresholds(trim, ofs)[:8]) == []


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
    delays = {"ref_inj": 0.4 * NS, "clk_rt_after_start": 1.0 * NS, "clk_ref_after_rt": 2.0 * NS,
              "clk_ref": 4.9 * NS, "clk_dac": 6.9 * NS}
    values = loop.fit_divider(delays, 625e6)
    assert values["ds_sel"] == pytest.approx(loop.SEL_SHARE * 1.6 * NS)
    assert values["ds_dac"] == pytest.approx(2.0 * NS)
    path = loop.standin_copy(tmp_path, "div_sel", values)
    line = [line for line in path.read_text().splitlines() if line.startswith(".param")][0]
    assert "ds_rt=1e-09" in line and "ds_ref=2e-09" in line and "ds_dac=2e-09" in line
    with pytest.raises(BenchError, match="clk_dac"):
        loop.fit_divider({key: value for key, value in delays.items() if key != "clk_dac"}, 625e6)
    with pytest.raises(BenchError, match="not positive"):
        loop.fit_divider({**delays, "clk_dac": 4.0 * NS}, 625e6)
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


def test_fit_lag():
    assert loop.fit_lag(3.03 * NS, 1.27 * NS) == pytest.approx(1.76 * NS)
    # a stand-in slower than the transistors keeps the least lag
    assert loop.fit_lag(1.0 * NS, 1.3 * NS) == loop.LAG_FLOOR
    with pytest.raises(BenchError, match="63 %"):
        loop.fit_lag(0.0, 1.3 * NS)


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no {name} in {path}")


@pytest.mark.parametrize("block", ["div_sel", "ring_osc", "dac6"])
def test_standin_ports_match_the_block(block):
    # mdll_core connects by position, so a stand-in must list the block's ports in its order
    assert subckt_ports(loop.STANDINS / f"{block}.spice", block) == subckt_ports(loop.ROOT / "spice" / f"{block}.spice", block)


def test_register_step_known_answer():
    time = np.linspace(0, 40 * NS, 4001)
    levels = {"dac0": 1, "dac1": 0}
    data = {"dac0": (time, np.where(time < 20 * NS, VDD, 0.0)), "dac1": (time, np.where(time < 20.2 * NS, 0.0, VDD))}
    at = loop.register_step(data, ["dac0", "dac1"], levels, 10 * NS, VDD)
    assert at == pytest.approx(20.1 * NS, abs=0.02 * NS)


def test_register_step_without_a_load_fails():
    time = np.linspace(0, 40 * NS, 4001)
    levels = {"dac0": 1}
    held = {"dac0": (time, np.full_like(time, VDD))}
    with pytest.raises(MeasureError, match="0 times"):
        loop.register_step(held, ["dac0"], levels, 10 * NS, VDD)
    twice = {"dac0": (time, np.where((time < 20 * NS) | ((time > 25 * NS) & (time < 30 * NS)), VDD, 0.0))}
    with pytest.raises(MeasureError, match="2 times"):
        loop.register_step(twice, ["dac0"], {"dac0": 1}, 10 * NS, VDD)
