import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))
from model import frames, loop, noise  # noqa: E402

TRIM = [8, 8, 9, 8, 9, 8, 9, 8]


@pytest.fixture
def params():
    return frames.default_params(625)


# PARAMETERS

def test_json_round_trip(params, tmp_path):
    path = tmp_path / "params.json"
    params.to_json(path)
    again = frames.Params.from_json(path)
    assert again.to_dict() == params.to_dict()
    assert again.period(46, 32) == params.period(46, 32)


def test_missing_or_garbled_parameters_fail(params, tmp_path):
    data = params.to_dict()
    del data["dac_tau_s"]
    with pytest.raises(frames.ModelError):
        frames.Params.from_dict(data)
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(frames.ModelError):
        frames.Params.from_json(path)
    with pytest.raises(frames.ModelError):
        params.replace(dac_gain=-1e-3)
    with pytest.raises(frames.ModelError):
        params.replace(ref_hz=float("nan"))
    with pytest.raises(frames.ModelError):
        params.replace(band_points={"3": 500e6, "9": 450e6})


def test_band_interpolation_is_geometric(params):
    between = params.band_frequency(8)
    assert between == pytest.approx(math.sqrt(355.1e6 * 417.5e6), rel=1e-9)
    assert params.frequency(46, 32) == pytest.approx(625e6)
    assert params.frequency(46, 63) > params.frequency(46, 0)


def test_thresholds_follow_trim_and_offset(params):
    levels = params.thresholds(TRIM, 16)
    assert levels[0] == pytest.approx(-61.69e-12)
    assert levels[1] - levels[0] == pytest.approx(14.45e-12)
    assert levels == sorted(levels)
    shifted = params.thresholds(TRIM, 18)
    assert shifted[4] - levels[4] == pytest.approx(9.57e-12)
    assert params.code(1e-9, TRIM, 16) == 4
    assert params.code(-1e-9, TRIM, 16) == -4
    with pytest.raises(frames.ModelError):
        params.thresholds(TRIM[:7], 16)
    with pytest.raises(frames.ModelError):
        params.thresholds(TRIM, 32)


# PLANT

def test_injected_frame_error(params):
    plant = frames.Plant(params)
    plant.prime(46, 40)
    plant.frame(46, 40, TRIM, 16, 1, 0)
    expected = 8 * params.period(46, 40) - 1 / params.ref_hz + params.inj_offset_s
    assert plant.last_d == pytest.approx(expected, abs=1e-16)
    # a faster ring reads negative, so the filter lowers the DAC code
    assert expected < 0


def test_new_code_acts_by_its_share(params):
    plant = frames.Plant(params)
    plant.prime(46, 30)
    _, _, period = plant.frame(46, 34, TRIM, 16, 1, 0)
    old, new = params.period(46, 30), params.period(46, 34)
    assert period == pytest.approx(old + params.share() * (new - old))
    assert 0.4 < params.share() < 0.8
    _, _, period = plant.frame(46, 34, TRIM, 16, 1, 0)
    assert period == pytest.approx(new)


def test_free_running_reading_walks_modulo_period_after_the_stop_gate(params):
    plant = frames.Plant(params, seed=3)
    plant.prime(46, 16)
    seen = []
    for _ in range(2000):
        plant.frame(46, 16, TRIM, 16, 0, 0)
        seen.append(plant.last_d)
    period = params.period(46, 16)
    low = params.free_stop_s
    assert max(seen) <= low + period and min(seen) > low
    counts = np.histogram(seen, bins=8, range=(low, low + period))[0]
    assert counts.min() > 150
    # the TDC's range lies inside the window, so every bin is reached
    levels = params.thresholds(TRIM, 16)
    assert low < levels[0] and levels[8] < low + period


def test_stop_gate_must_open_before_start(params):
    with pytest.raises(frames.ModelError):
        params.replace(free_stop_s=0.1e-9)


def test_tie_reads_the_tied_skew(params):
    plant = frames.Plant(params)
    q, q_cal, _ = plant.frame(46, 32, TRIM, 16, 0, 1)
    assert plant.last_d == params.tied_skew_s
    assert frames.ones(q) - 4 == params.code(params.tied_skew_s, TRIM, 16)
    assert q_cal == 0


def test_chip_trim_takes_the_widest_step_at_or_below_the_target(params):
    # cell 0's step at code 9 lies nearer 15 ps than code 8's, but above it
    steps = [[code * 1.0e-12 * slope for code in range(16)] for slope in (1.5, 1.875, 1.0, 3.0, 1.0, 1.25, 1.9, 0.9)]
    steps[0] = [1.75e-12 * code for code in range(16)]
    found = params.replace(tdc_steps_s=steps)
    assert frames.chip_trim(found) == [8, 8, 15, 5, 15, 12, 7, 15]
    assert frames.ideal_trim(found)[0] == 9
    assert found.lsb(frames.chip_trim(found)) < found.lsb(frames.ideal_trim(found))


def test_chip_trim_follows_the_passes_past_a_non_monotonic_code(params):
    # code 12 reads narrow, so the search keeps bit 2 and never looks at code 10
    steps = [[1.8e-12 * code for code in range(16)] for _ in range(8)]
    for cell in steps:
        cell[12] = 14.0e-12
    assert frames.chip_trim(params.replace(tdc_steps_s=steps)) == [12] * 8


def test_ideal_calibration(params):
    assert frames.ideal_trim(params) == TRIM
    ofs = frames.ideal_ofs(params, TRIM)
    levels = params.thresholds(TRIM, ofs)
    centre = (levels[3] + levels[4]) / 2
    assert abs(centre - params.tied_skew_s) < 5e-12


def test_lock_code_zeroes_the_frame_error(params):
    code = frames.lock_code(params, 46)
    assert 31 < code < 34
    error = 8 / params.frequency(46, code) - 1 / params.ref_hz + params.inj_offset_s
    assert abs(error) < 1e-15
    with pytest.raises(frames.ModelError):
        frames.lock_code(params, 20)


# CLOSED LOOP

def test_loop_settles_from_either_side(params):
    for start in (26, 38):
        found = frames.simulate(params, 80, 46, start)
        assert all(abs(code) <= 1 for code in found["codes"][-20:])
        assert abs(found["dac"][-1] - 32) <= 2


def test_loop_with_the_sign_swapped_runs_away(params):
    found = frames.simulate(params, 80, 46, 30, ki=-4)
    assert found["dac"][-1] in (0, 63)


def test_phase_step_reads_in_one_frame(params):
    calm = frames.simulate(params, 20, 46, 32)
    stepped = frames.simulate(params, 20, 46, 32, ref_steps={10: 30e-12})
    assert stepped["errors_s"][10] - calm["errors_s"][10] == pytest.approx(-30e-12)
    assert stepped["errors_s"][:10] == calm["errors_s"][:10]


def test_follow_matches_the_first_frame(params):
    state = dict(band=46, dac=33, acc_frac=8, trim=TRIM, ofs=17, error_s=-3.5e-12)
    errors = frames.follow(params, state, 10, ref_steps={4: 30e-12})
    assert errors[0] == pytest.approx(-3.5e-12)
    with pytest.raises(frames.ModelError):
        frames.follow(params, {k: v for k, v in state.items() if k != "ofs"}, 10)


# ECHO

def echoing(params, kappa=0.25):
    return params.replace(kappa=kappa)


def test_old_parameter_files_load_without_kappa(params):
    data = params.to_dict()
    del data["kappa"]
    assert frames.Params.from_dict(data).kappa == 0.0
    with pytest.raises(frames.ModelError):
        params.replace(kappa=1.0)
    with pytest.raises(frames.ModelError):
        params.replace(kappa="big")


def test_phase_step_echoes_with_kappa(params):
    state = dict(band=46, dac=33, acc_frac=8, trim=TRIM, ofs=17)
    for kappa in (0.25, -0.25, 0.0):
        model = echoing(params, kappa)
        calm = frames.replay(model, state, [0] * 6)
        stepped = frames.replay(model, state, [0] * 6, ref_steps={2: 30e-12})
        response = [(b - a) * 1e12 for a, b in zip(calm, stepped)]
        expected = [0, 0, -30, 30 * kappa, -30 * kappa ** 2, 30 * kappa ** 3]
        assert response == pytest.approx(expected, abs=1e-6)


def test_echo_starts_afresh_after_a_free_frame(params):
    plant = frames.Plant(echoing(params))
    plant.prime(46, 33)
    plant.frame(46, 33, TRIM, 16, 1, 0, 30e-12)
    plant.frame(46, 33, TRIM, 16, 0, 0)
    plant.frame(46, 33, TRIM, 16, 1, 0)
    assert plant.last_d == pytest.approx(8 * params.period(46, 33) - 1 / params.ref_hz + params.inj_offset_s,
                                         abs=1e-16)


def synthetic_echo(kappa, departures, level=-30e-12, drift=0.8e-12, first=40e-12):
    errors, past = [], first
    for n, step in enumerate(departures):
        past = first if n == 0 else -step - kappa * past
        errors.append(level + drift * n + past)
    return errors


STEPS = [0, 0, 20e-12, 0, -20e-12, 0, 0]


def test_kappa_fit_known_answer():
    found = frames.fit_kappa(synthetic_echo(0.25, STEPS), STEPS)
    assert found["kappa"] == pytest.approx(0.25, abs=1e-9)
    assert found["levels_s"][3] == pytest.approx(-30e-12 + 3 * 0.8e-12, abs=1e-18)
    assert found["residual_s"] < 1e-18


def test_kappa_fit_sees_a_doubled_or_swapped_echo():
    single = frames.fit_kappa(synthetic_echo(0.2, STEPS), STEPS)["kappa"]
    double = frames.fit_kappa(synthetic_echo(0.4, STEPS), STEPS)["kappa"]
    swapped = frames.fit_kappa(synthetic_echo(-0.2, STEPS), STEPS)["kappa"]
    assert double == pytest.approx(2 * single, rel=1e-6)
    assert swapped == pytest.approx(-single, rel=1e-6)
    # REF moved the other way round gives the same kappa
    flipped = [-step for step in STEPS]
    assert frames.fit_kappa(synthetic_echo(0.2, flipped), flipped)["kappa"] == pytest.approx(single, rel=1e-6)


def test_kappa_fit_with_noise_stays_near():
    generator = np.random.default_rng(3)
    errors = np.array(synthetic_echo(0.25, STEPS)) + generator.normal(0, 0.3e-12, len(STEPS))
    assert frames.fit_kappa(errors, STEPS)["kappa"] == pytest.approx(0.25, abs=0.05)


def test_kappa_fit_rejects_too_few_frames_or_no_step():
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(synthetic_echo(0.25, STEPS[:5]), STEPS[:5])
    quiet = [0.0] * 7
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(synthetic_echo(0.25, quiet), quiet)
    late = [0.0] * 6 + [20e-12]
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(synthetic_echo(0.25, late), late)


def test_kappa_fit_rejects_garbled_input():
    errors = synthetic_echo(0.25, STEPS)
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(errors[:-1], STEPS)
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(errors[:3] + [float("nan")] + errors[4:], STEPS)
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(errors[:3] + ["x"] + errors[4:], STEPS)
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(None, STEPS)
    # an echo that grows is no echo of this plant
    with pytest.raises(frames.ModelError):
        frames.fit_kappa(synthetic_echo(1.3, STEPS, first=1e-12), STEPS)


def test_echo_level_takes_out_the_first_frame():
    departures = [0.0, 0.0, 0.0, 0.0]
    errors = synthetic_echo(0.25, departures, drift=0.0)
    assert frames.echo_level(errors, departures, 0.25) == pytest.approx(-30e-12, abs=1e-18)
    assert abs(frames.echo_level(errors, departures, 0.0) + 30e-12) > 2e-12
    with pytest.raises(frames.ModelError):
        frames.echo_level(errors[:1], departures[:1], 0.25)
    with pytest.raises(frames.ModelError):
        frames.echo_level(errors, departures, 1.0)


# REPLAY

STATE = dict(band=46, dac=33, acc_frac=8, trim=TRIM, ofs=17)


def test_replay_known_answer(params):
    model = echoing(params)
    errors = frames.replay(model, STATE, [0, 4, 0, 0, 0])
    base = -1 / params.ref_hz + params.inj_offset_s
    old, new = params.period(46, 33), params.period(46, 34)
    share = params.share()
    departure = 8 * (old + share * (new - old)) - 8 * new
    expected = [8 * old + base, 8 * old + base, 8 * (old + share * (new - old)) + base,
                8 * new + base - 0.25 * departure, 8 * new + base + 0.25 ** 2 * departure]
    assert errors == pytest.approx(expected, abs=1e-16)
    aligned = frames.replay(model, {**STATE, "error_s": -3e-12}, [0, 4, 0, 0, 0])
    assert aligned[0] == pytest.approx(-3e-12)
    assert aligned[4] - aligned[0] == pytest.approx(errors[4] - errors[0], abs=1e-18)


def test_replay_follows_the_codes_not_its_own_tdc(params):
    model = echoing(params)
    single = np.array(frames.replay(model, STATE, [0, 2, 2, 0, 0, 0]))
    double = np.array(frames.replay(model, STATE, [0, 4, 4, 0, 0, 0]))
    swapped = np.array(frames.replay(model, STATE, [0, -2, -2, 0, 0, 0]))
    step = single - single[0]
    assert (double - double[0])[5] == pytest.approx(2 * step[5], rel=0.02)
    assert (swapped - swapped[0])[5] == pytest.approx(-step[5], rel=0.02)
    assert step[5] < -5e-12          # a higher code, a faster ring, an earlier stop
    single = np.array(frames.replay(model, STATE, [0, 4, 0, 0, 0]))
    # four codes of +1 at ki 4 make one DAC code, as the RTL's sixteenths do
    empty = {**STATE, "acc_frac": 0}
    slow = np.array(frames.replay(model, empty, [0, 1, 1, 1, 1, 0, 0]))
    assert slow[5] == pytest.approx(frames.replay(model, empty, [0, 4, 0])[2], abs=1e-16)
    assert slow[4] == pytest.approx(slow[0], abs=1e-16)
    halved = np.array(frames.replay(model, {**empty, "ki": 2}, [0, 4, 0, 0, 0]))
    assert halved[4] == pytest.approx(halved[0], abs=1e-16)
    assert frames.replay(model, {**empty, "ki": 4}, [0, 4, 0, 0, 0])[4] < halved[4] - 5e-12


def test_replay_frequency_step(params):
    model = echoing(params)
    calm = np.array(frames.replay(model, STATE, [0] * 6))
    stepped = np.array(frames.replay(model, STATE, [0] * 6, period_steps={2: 10e-12}))
    response = (stepped - calm) * 1e12
    # every frame from 2 on departs by -10 ps, and the echo leaves -10 / (1 + kappa) in the end
    assert response[:2] == pytest.approx([0, 0], abs=1e-9)
    assert response[2] == pytest.approx(-10, abs=1e-9)
    assert response[3] == pytest.approx(-10 + 2.5, abs=1e-9)
    assert response[-1] == pytest.approx(-10 / 1.25, abs=0.05)
    both = np.array(frames.replay(model, STATE, [0] * 6, ref_steps={2: 30e-12}, period_steps={2: 10e-12}))
    assert (both - calm)[2] * 1e12 == pytest.approx(-40, abs=1e-9)


def test_replay_rejects_missing_state_or_garbled_codes(params):
    for key in ("band", "dac", "acc_frac", "trim", "ofs"):
        with pytest.raises(frames.ModelError):
            frames.replay(params, {k: v for k, v in STATE.items() if k != key}, [0, 1])
    with pytest.raises(frames.ModelError):
        frames.replay(params, None, [0, 1])
    for codes in ([], [0, 5], [0, 1.5], [0, "x"], None):
        with pytest.raises(frames.ModelError):
            frames.replay(params, STATE, codes)
    with pytest.raises(frames.ModelError):
        frames.replay(params, {**STATE, "ki": 0}, [0, 1])


# LINEAR LOOP

def test_bandwidth_matches_closed_forms():
    for gain in (0.1, 0.2, 0.3):
        code = gain * 15e-12 / (0.25 * 8)
        plain = loop.Loop(78.125e6, code, 15e-12, 0.25, 1.0)
        assert plain.bandwidth() == pytest.approx(loop.first_order_bandwidth(gain, 78.125e6), rel=1e-3)
        late = loop.Loop(78.125e6, code, 15e-12, 0.25, 1.0, extra_frames=1)
        assert late.bandwidth() == pytest.approx(loop.one_frame_late_bandwidth(gain, 78.125e6), rel=1e-3)


def test_a_frame_of_latency_moves_the_bandwidth_as_computed():
    plain = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 1.0)
    late = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 1.0, extra_frames=1)
    assert plain.bandwidth() == pytest.approx(2.786e6, rel=2e-3)
    assert late.bandwidth() == pytest.approx(3.857e6, rel=2e-3)


def test_doubled_gain_is_seen():
    single = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6)
    double = loop.Loop(78.125e6, 3.0e-12, 15e-12, 0.25, 0.6)
    assert double.gain == pytest.approx(2 * single.gain)
    assert double.bandwidth() > 1.7 * single.bandwidth()


def test_swapped_sign_or_missing_input_fails():
    with pytest.raises(loop.LoopError):
        loop.Loop(78.125e6, -1.5e-12, 15e-12, 0.25, 0.6)
    with pytest.raises(loop.LoopError):
        loop.Loop(78.125e6, None, 15e-12, 0.25, 0.6)
    with pytest.raises(loop.LoopError):
        loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 1.4)
    with pytest.raises(loop.LoopError):
        loop.Loop(78.125e6, 40e-12, 15e-12, 0.5, 0.6).bandwidth()


def test_echo_in_the_linear_loop():
    plain = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6)
    assert loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6, echo=0.0).bandwidth() == plain.bandwidth()
    echoed = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6, echo=0.25)
    swapped = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6, echo=-0.25)
    # the echo delays the unsettled part of a new code, so it lowers the bandwidth a little
    assert plain.bandwidth() - 0.2e6 < echoed.bandwidth() < plain.bandwidth() - 0.02e6
    assert swapped.bandwidth() > plain.bandwidth() + 0.02e6
    # with the whole code in its first frame nothing is left to echo
    assert (loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 1.0, echo=0.25).bandwidth()
            == pytest.approx(loop.first_order_bandwidth(0.2, 78.125e6), rel=1e-3))
    # the poles agree with the open loop: a loop on the edge of stability shows in both
    for echo in (0.0, 0.25, -0.25):
        found = loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6, echo=echo)
        z = found.poles()
        assert np.allclose(1 + found.open_loop(z), 0, atol=1e-6)
    with pytest.raises(loop.LoopError):
        loop.Loop(78.125e6, 1.5e-12, 15e-12, 0.25, 0.6, echo=1.0)


def test_default_loop_near_the_plan(params):
    found = loop.from_params(params, 46, 32)
    assert 0.15 < found.gain < 0.3
    assert 2.5e6 < found.bandwidth() < 4.5e6


# NOISE

def test_integration_of_a_flat_spectrum():
    frequency = np.linspace(0, 1e9, 1001)
    psd = np.full_like(frequency, 4e-30)
    assert noise.integrate(frequency, psd, 0, 1e9) == pytest.approx(math.sqrt(4e-30 * 1e9))
    assert noise.integrate(frequency, psd, 250e6, 500e6) == pytest.approx(math.sqrt(4e-30 * 250e6))


def test_integration_of_one_over_f():
    frequency = np.logspace(4, 8, 20001)
    psd = 1e-28 / frequency
    assert noise.integrate(frequency, psd) == pytest.approx(math.sqrt(1e-28 * math.log(1e4)), rel=1e-4)


def test_integration_rejects_bad_spectra():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0], [1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0], 0)
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0, 3.0], [1.0, -1.0, 1.0], 0)


def test_shaped_noise_has_its_spectrum():
    generator = np.random.default_rng(1)
    sequence = noise.shaped(1 << 18, 1e9, lambda f: np.full_like(f, 2e-30), generator)
    assert np.std(sequence) == pytest.approx(math.sqrt(2e-30 * 0.5e9), rel=0.02)


def quiet(lsb):
    return noise.Sources(ring_white_s2=0.0, ring_flicker_s2=0.0, control_hz=[], control_psd=[], tdc_noise_s=0.0,
                         lsb_s=lsb, edge_s=0.0, inject_s=0.0)


def test_white_edge_noise_comes_through_whole(params):
    linear = loop.from_params(params, 46, 32)
    sources = quiet(1e-15)
    sources.edge_s = 2e-12
    found = noise.contributions(linear, params, sources)
    # Welch's Hann window and the bins under 10 kHz take a few per mille
    assert found["edges"] == pytest.approx(2e-12, rel=0.02)


def test_injected_edge_echoes_into_the_next_frames(params):
    shares = noise.cycle_shares(params)
    frames_count = 6
    zero_cycles = np.zeros((frames_count, 8))
    inject = np.zeros(frames_count + 1)
    inject[1] = 1e-12
    for kappa in (0.25, 0.5, -0.25):
        # a loop too slow to correct within these frames shows the echo alone
        linear = loop.Loop(params.ref_hz, 1e-18, 15e-12, 0.25, params.share(), echo=kappa)
        error = noise.output_error(linear, shares, zero_cycles, inject, np.zeros(frames_count), zero_cycles)
        by_frame = error.reshape(frames_count, 8)[:, 0] * 1e12
        # frame 0 ends 1 ps early against the late next edge, frame 1 starts 1 ps late and ends on time
        assert by_frame == pytest.approx([0, 1 + kappa, -kappa * (1 + kappa), kappa ** 2 * (1 + kappa),
                                          -kappa ** 3 * (1 + kappa), kappa ** 4 * (1 + kappa)], abs=1e-6)
    plain = loop.Loop(params.ref_hz, 1e-18, 15e-12, 0.25, params.share())
    error = noise.output_error(plain, shares, zero_cycles, inject, np.zeros(frames_count), zero_cycles)
    assert error.reshape(frames_count, 8)[:, 0] * 1e12 == pytest.approx([0, 1, 0, 0, 0, 0], abs=1e-6)


def test_ring_white_noise_accumulates_over_the_frame(params):
    linear = loop.from_params(params, 46, 32)
    sources = quiet(1e-15)
    sources.ring_white_s2 = 1e-24
    found = noise.contributions(linear, params, sources)
    # edges 0..7 of a frame carry 0..7 cycles: mean variance 3.5 cycles
    assert found["ring"] == pytest.approx(math.sqrt(3.5) * 1e-12, rel=0.1)


def test_missing_source_fails(params):
    linear = loop.from_params(params, 46, 32)
    sources = quiet(15e-12)
    sources.tdc_noise_s = None
    with pytest.raises(noise.NoiseError):
        noise.contributions(linear, params, sources)


def test_figure_of_merit():
    assert noise.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.figure_of_merit(10e-12, 2e-3) == pytest.approx(-220 + 10 * math.log10(2))
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(0.0, 1e-3)


# BENCH MEASUREMENTS

def load_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load_bench()


def test_dac_fit_known_answer(bench):
    table = {code: 600e6 * (1 + 1.1e-3 * (code - 32) - 2e-6 * (code - 32) ** 2) for code in (0, 16, 32, 48, 63)}
    gain, curve = bench.dac_fit(table)
    assert gain == pytest.approx(1.1e-3, rel=1e-6)
    assert curve == pytest.approx(-2e-6, rel=1e-4)
    falling = {code: 600e6 * (1 - 1e-3 * (code - 32)) for code in (0, 32, 63)}
    with pytest.raises(bench.BenchError):
        bench.dac_fit(falling)


def test_code_agreement_compares_the_step_on_one_period(bench, params):
    # the ring alone runs 2 % slower than the model's core-scaled ring: same step, ratio 1
    periods = {22: 1.02 * params.period(46, 22), 18: 1.02 * params.period(46, 18)}
    direct, model = bench.code_agreement(params, 46, periods)
    assert direct < 0 and model < 0
    assert model / direct == pytest.approx(1.0, abs=1e-9)
    assert direct == pytest.approx(1.02 * (params.period(46, 22) - params.period(46, 18)) / 4, rel=1e-9)
    # a ring alone twice as steep about the same period reads the model at half of it
    middle = (periods[22] + periods[18]) / 2
    steep = {code: middle + 2 * (value - middle) for code, value in periods.items()}
    direct, model = bench.code_agreement(params, 46, steep)
    assert model / direct == pytest.approx(0.5, rel=1e-9)


def test_band_guess_and_pick(bench):
    table = {0: 350e6, 16: 420e6, 32: 500e6, 48: 640e6, 63: 880e6}
    guess = bench.guess_band(table, 625e6)
    assert 44 <= guess <= 48
    assert bench.guess_band(table, 900e6) == 63
    assert bench.guess_band(table, 300e6) == 0
    assert bench.nearest_band({45: 611e6, 46: 622e6, 47: 633e6}, 625e6) == 46
    assert bench.nearest_band({45: 611e6, 46: 628e6, 47: 633e6}, 625e6) == 46


def test_locking_band_of_the_default_set(bench):
    band, code = bench.locking_band(frames.default_params(625), 625)
    assert band == 46
    assert abs(code - 32) <= 2


def write_kick_run(folder, period, kicks, level=0.9):
    """A square wave at out whose edges move by each kick's step, with a slow drift."""
    edges = []
    time, shift = 0.0, 0.0
    for index in range(160):
        for moment, step in kicks:
            if time - period < moment <= time:
                shift += step
        edges.append(time + shift + 1e-16 * index ** 2)
        time += period
    # straight edges 20 ps long, so each crossing of the level falls exactly on its edge time
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, 2 * level), (edge + period / 2 - 10e-12, 2 * level),
                   (edge + period / 2 + 10e-12, 0.0)]
    names = ["out", "n1", "n2", "n3", "ring_in", "iring", "vpb"]
    rows = [" ".join(f"{t:.12e} {v:.6f}" for _ in names) for t, v in points[1:]]
    (folder / "kicks.txt").write_text("\n".join(rows) + "\n")


def test_impulse_sensitivity_recovers_known_steps(bench, tmp_path):
    period = 1.6e-9
    plan, kicks = [], []
    for index in range(bench.KICKS):
        node = list(bench.KICK_NODES)[index % 3]
        moment = (bench.KICK_LEAD + index * bench.KICK_SPACING + 0.3) * period
        step = (index % 5 - 2) * 1e-12
        plan.append((node, moment))
        kicks.append((moment, step))
    write_kick_run(tmp_path, period, kicks)
    found, spread = bench.impulse_sensitivity(tmp_path, plan, period, 0.9)
    assert spread < 0.05e-12
    steps = sorted(step / bench.KICK_CHARGE for (node, _), (_, step) in zip(plan, kicks) if node == "n1")
    assert sorted(found["n1"][1]) == pytest.approx(steps, abs=0.05e-12 / bench.KICK_CHARGE)


def test_read_columns_rejects_garbled_files(bench, tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n3 x\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, 2, 1)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "missing.txt", 2)


# SOLVER OF THE RING DECKS

class Captured(Exception):
    pass


def captured_deck(bench, monkeypatch, call):
    decks = []

    def simulate(folder, name, deck):
        decks.append(deck)
        raise Captured()

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(Captured):
        call()
    return decks[0]


def test_noise_decks_keep_the_default_solver(bench, monkeypatch, tmp_path):
    env = {"header": "h.spice", "netlist": "n.spice", "cells": "c.spice", "vdd": 1.8}
    probe = {"path": tmp_path / "probe.spice", "ports": ("n1", "n2", "n3", "vpb")}
    control = captured_deck(bench, monkeypatch, lambda: bench.control_noise(env, tmp_path, 625, 46, 30, probe))
    assert "noise v(iring)" in control and ".option klu" not in control
    voltages = {node: [0.9] * bench.PHASES for node in bench.FORCED}
    forced = captured_deck(bench, monkeypatch,
                           lambda: bench.forced_noise(env, tmp_path, 625, 46, 30, probe, voltages))
    assert "noise v(n1,f_n1)" in forced and ".option klu" not in forced
    kicks = captured_deck(bench, monkeypatch,
                          lambda: bench.kick_session(env, tmp_path, 625, 46, 30, 1.6e-9, probe))
    assert ".option klu" in kicks


def test_core_run_plan(bench):
    inject_on, first, last, shifts = bench.core_timing(625)
    assert first > inject_on + 1 and last - first + 1 == bench.INJECTED_FRAMES[625]
    departures = bench.ref_departures(625)
    assert [value * 1e12 for value in departures] == pytest.approx([0, 0, 20, 0, -20, 0, 0])
    assert sum(departures) == 0
    # kappa needs its frames, and the frames that give the delays stay unmoved
    frames.fit_kappa(synthetic_echo(0.1, departures), departures)
    assert all(edge >= first + bench.DELAY_EDGES for edge in shifts)
    assert bench.TIED_FRAMES[bench.ECHO_RATE] >= 1


def test_finder_plan(bench):
    # the finder has free frames for the ring's frequency and unmoved injected frames for the level
    inject_on, first, last, shifts = bench.core_timing(bench.FINDER)
    assert bench.TIED_FRAMES[bench.FINDER] == 0 and not shifts
    assert last - first + 1 == bench.INJECTED_FRAMES[bench.FINDER] >= 2
    assert bench.ref_departures(bench.FINDER) == [0.0] * bench.INJECTED_FRAMES[bench.FINDER]
    assert inject_on == bench.FREE_UNTIL


def test_free_stop_scales_the_lag_alone_with_the_period(bench):
    stepcal = {"g0": -500e-12, "lag": 800e-12}
    assert bench.free_stop(stepcal, 625) == pytest.approx(-500e-12)
    # a 2 ns ring period at 500 MHz lags the passed edge 200 ps more than the 1.6 ns one at 625 MHz
    assert bench.free_stop(stepcal, 500) == pytest.approx(-300e-12)


def test_step_calibration_detunes_away_from_the_target(bench):
    # a ring that locks below DAC 32 runs fast at 32, so the calibration moves it faster still
    assert bench.stepcal_code(20) == 48
    assert bench.stepcal_code(40) == 16
    assert bench.stepcal_code(32) == 16


PATH = {"ref_inj": 1.0e-9, "start": 1.7e-9, "clk_ref": 6.5e-9, "clk_dac": 8.6e-9, "clk_rt_after_start": 1.5e-9,
        "clk_ref_after_rt": 3.3e-9}


def paths_of(rates):
    return {rate: dict(PATH) for rate in rates}


def fit_env(tmp_path, corner="tt", header="* tt\n.temp 27\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n.subckt a x\nR1 x 0 1k\n.ends\n")
    return {"corner": corner, "vdd": 1.8, "temp": 27.0, "header": tmp_path / "header.spice",
            "netlist": tmp_path / "cells.spice"}


def test_shared_fit_round_trip(bench, tmp_path):
    other = tmp_path / "model"
    other.mkdir()
    env = fit_env(other)
    params = {rate: frames.default_params(rate) for rate in bench.SHARED_RATES}
    (other / bench.SHARED_LOCK).write_text("")
    bench.share_fit(env, other, params, ["a line"], paths_of(params))
    record = bench.shared_fit(env, other)
    assert record is not None and record["log"] == ["a line"]
    assert record["paths"]["625"] == PATH
    assert frames.Params.from_dict(record["params"]["625"]).to_dict() == params[625].to_dict()
    # the cells file's own comment line names its bench, and only that may differ
    loop_side = tmp_path / "loop"
    loop_side.mkdir()
    mine = fit_env(loop_side)
    (loop_side / "cells.spice").write_text("* The cells of bench loop\n.subckt a x\nR1 x 0 1k\n.ends\n")
    assert bench.shared_fit(mine, other) is not None


def test_shared_fit_refused(bench, tmp_path):
    other = tmp_path / "model"
    other.mkdir()
    env = fit_env(other)
    params = {rate: frames.default_params(rate) for rate in bench.SHARED_RATES}
    # no model bench at work there
    assert bench.shared_fit(env, other) is None
    # a model bench that began but wrote no fit (it failed)
    (other / bench.SHARED_LOCK).write_text("")
    assert bench.shared_fit(env, other) is None
    bench.share_fit(env, other, params, [], paths_of(params))
    # other inputs: another corner, header or netlist
    assert bench.shared_fit({**env, "corner": "ss_hot"}, other) is None
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    assert bench.shared_fit(fit_env(elsewhere, header="* tt\n.temp 125\n"), other) is None
    changed = fit_env(elsewhere)
    (elsewhere / "cells.spice").write_text("* The cells of bench loop\n.subckt a x\nR1 x 0 2k\n.ends\n")
    assert bench.shared_fit(changed, other) is None
    # a fit of one rate alone is not the loop bench's fit
    bench.share_fit(env, other, {625: params[625]}, [], paths_of([625]))
    assert bench.shared_fit(env, other) is None
    # a fit without the REF path's delays is not shared, and none is written with them missing
    with pytest.raises(bench.BenchError, match="REF path"):
        bench.share_fit(env, other, params, [], paths_of([625]))


def test_shared_fit_waits_for_the_lock(bench, tmp_path):
    import fcntl
    import threading
    other = tmp_path / "model"
    other.mkdir()
    env = fit_env(other)
    params = {rate: frames.default_params(rate) for rate in bench.SHARED_RATES}
    order = []
    with open(other / bench.SHARED_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        asked = threading.Event()

        def reader():
            asked.set()
            order.append(("read", bench.shared_fit(env, other) is not None))

        thread = threading.Thread(target=reader)
        thread.start()
        asked.wait()
        # the reader cannot pass the held lock, so the fit written now is the one that it reads
        bench.share_fit(env, other, params, [], paths_of(params))
        order.append(("written", True))
        fcntl.flock(lock, fcntl.LOCK_UN)
        thread.join()
    assert order == [("written", True), ("read", True)]


def test_tied_skew_from_the_nearest_stop(bench):
    starts = [10e-9, 22.8e-9]
    assert bench.nearest_errors(starts, [10.002e-9, 22.797e-9, 30e-9], 6.4e-9) == pytest.approx([2e-12, -3e-12])
    with pytest.raises(bench.BenchError):
        bench.nearest_errors(starts, [10.002e-9], 6.4e-9)
    with pytest.raises(bench.BenchError):
        bench.nearest_errors(starts, [10.002e-9, 10.01e-9, 22.8e-9], 6.4e-9)
    with pytest.raises(bench.BenchError):
        bench.nearest_errors([], [10e-9], 6.4e-9)


def test_ref_path_known_delays(bench):
    frame = 12.8e-9
    ref = 2e-9 + frame * np.arange(3)
    start = ref + 1.7e-9
    edges = {"ref_inj": ref + 1.0e-9, "start": start, "clk_rt": start + 1.5e-9,
             # clk_ref 6.5 ns after REF lies beyond half a frame, as at ss_hot
             "clk_ref": ref + 6.5e-9, "clk_dac": ref + 8.6e-9}
    path = bench.ref_path(ref[:2], edges, frame)
    assert path["ref_inj"] == pytest.approx(1.0e-9) and path["start"] == pytest.approx(1.7e-9)
    assert path["clk_ref"] == pytest.approx(6.5e-9) and path["clk_dac"] == pytest.approx(8.6e-9)
    assert path["clk_rt_after_start"] == pytest.approx(1.5e-9)
    assert path["clk_ref_after_rt"] == pytest.approx(3.3e-9)
    with pytest.raises(bench.BenchError, match="before clk_rt"):
        bench.ref_path(ref[:2], {**edges, "clk_ref": ref + 0.5e-9}, frame)
    with pytest.raises(bench.BenchError, match="no clk_rt edge"):
        bench.ref_path(ref[:2], {**edges, "clk_rt": ref[:1] + 1.7e-9 + 1.5e-9}, frame)
    with pytest.raises(bench.BenchError, match="no REF edge"):
        bench.ref_path(ref[:0], edges, frame)
    with pytest.raises(KeyError):
        bench.ref_path(ref[:2], {name: value for name, value in edges.items() if name != "clk_dac"}, frame)
    with pytest.raises(bench.BenchError, match="no clk_dac edge"):
        bench.ref_path(ref[:2], {**edges, "clk_dac": ref[:1] + 8.6e-9}, frame)
    with pytest.raises(bench.BenchError, match="before clk_ref"):
        bench.ref_path(ref[:2], {**edges, "clk_dac": ref + 6.0e-9}, frame)


# CODE REGISTER AND THE DAC ARRIVAL

def test_dac_arrival_adds_its_parts():
    assert frames.dac_arrival(6.9e-9, 0.3e-9) == pytest.approx(7.2e-9)


@pytest.mark.parametrize("parts", [(None, 0.3e-9), (6.9e-9, None), (float("nan"), 0.3e-9), (6.9e-9, 0.0),
                                   (-1e-9, 0.3e-9), (6.9e-9, "0.3n"), (True, 0.3e-9), (6.9e-9, 2.5e-9)])
def test_dac_arrival_needs_both_measured_parts(parts):
    with pytest.raises(frames.ModelError, match="DAC arrival"):
        frames.dac_arrival(*parts)


CORE_TEXT = """.subckt mdll_core ref band0 band1 band2 band3 band4 band5 dac0 dac1 dac2 dac3 dac4 dac5 vdd vss
xdiv ref clk_dac vdd vss div_sel
xreg clk_dac band0 band1 band2 band3 band4 band5 dac0 dac1 dac2 dac3 dac4 dac5
+ bq0 bq1 bq2 bq3 bq4 bq5 dq0 dq1 dq2 dq3 dq4 dq5 vdd vss code_reg
xdac dq0 dq1 dq2 dq3 dq4 dq5 vdd vss dac6
.ends
"""
CELLS_TEXT = """.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def register_text(skip=None, clocks=("clk",)):
    ports = ["clk"] + [f"b{bit}" for bit in range(6)] + [f"d{bit}" for bit in range(6)]
    ports += [f"bo{bit}" for bit in range(6)] + [f"do{bit}" for bit in range(6)] + ["vdd", "vss"]
    lines = [".subckt code_reg " + " ".join(ports)]
    for index, (kind, out) in enumerate([("b", "bo")] * 6 + [("d", "do")] * 6):
        bit = index % 6
        if f"{kind}{bit}" == skip:
            continue
        clock = clocks[index % len(clocks)]
        lines.append(f"xff_{kind}{bit} {clock} {kind}{bit} vss vss vdd vdd {out}{bit} sky130_fd_sc_hd__dfxtp_1 $ flop")
    return "\n".join(lines + [".ends", ""])


def test_code_register_known_answer(bench):
    found = bench.code_register(CORE_TEXT, register_text(), CELLS_TEXT)
    assert found["clock"] == "clk_dac"
    assert found["flops"]["dac3"] == {"flop": "xreg.xff_d3", "out": "dq3"}
    assert found["flops"]["band5"] == {"flop": "xreg.xff_b5", "out": "bq5"}
    lines = bench.register_ic(found, {"dac3": 1, "band5": 0}, 1.8)
    assert lines == [".ic v(x1.xreg.xff_b5.a_891_413#)=0", ".ic v(x1.xreg.xff_d3.a_891_413#)=1.8"]
    with pytest.raises(bench.BenchError, match="not a pin"):
        bench.register_ic(found, {"inj_en": 1}, 1.8)


def test_code_register_missing_flop_or_second_clock_fails(bench):
    with pytest.raises(bench.BenchError, match="dac4"):
        bench.code_register(CORE_TEXT, register_text(skip="d4"), CELLS_TEXT)
    with pytest.raises(bench.BenchError, match="2 clocks"):
        bench.code_register(CORE_TEXT, register_text(clocks=("clk", "vdd")), CELLS_TEXT)
    with pytest.raises(bench.BenchError, match="0 instances"):
        bench.code_register(CORE_TEXT.replace("code_reg", "other_reg"), register_text(), CELLS_TEXT)
    with pytest.raises(bench.BenchError, match="0 definitions"):
        bench.code_register(CORE_TEXT, register_text().replace("code_reg", "other_reg"), CELLS_TEXT)


def arrival_waves(clock_at=8.9e-9, delays=None, stuck=None, before=None):
    time = np.linspace(0, 14e-9, 14001)
    ramp = 20e-12

    def step(at, rising):
        rise = np.clip((time - at) / ramp + 0.5, 0, 1) * 1.8
        return rise if rising else 1.8 - rise

    before = before or {pin: (index % 2) for index, pin in enumerate(["band0", "band1", "band2", "band3", "band4",
                                                                       "band5", "dac0", "dac1", "dac2", "dac3",
                                                                       "dac4", "dac5"])}
    delays = delays or {pin: 250e-12 + 10e-12 * index for index, pin in enumerate(before)}
    data = {"ref": (time, step(2e-9, True)), "clock": (time, step(clock_at, True))}
    for pin, bit in before.items():
        data[pin] = (time, np.full_like(time, 1.8 * bit)) if pin == stuck else (time, step(clock_at + delays[pin], not bit))
    return data, before, delays


def test_arrival_figures_known_answer(bench):
    data, before, delays = arrival_waves()
    found = bench.arrival_figures(data, before, 1.8)
    assert found["clk_dac"] == pytest.approx(6.9e-9, abs=2e-12)
    for pin, delay in delays.items():
        assert found["clock_to_q"][pin] == pytest.approx(delay, abs=2e-12)


def test_arrival_figures_fail_without_a_load(bench):
    data, before, _ = arrival_waves(stuck="dac2")
    with pytest.raises(bench.BenchError, match="dac2"):
        bench.arrival_figures(data, before, 1.8)
    data, before, _ = arrival_waves()
    flipped = {**before, "dac0": 1 - before["dac0"]}
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.arrival_figures(data, flipped, 1.8)
    data, before, _ = arrival_waves(clock_at=1.0e-9)
    with pytest.raises(bench.BenchError, match="no clk_dac edge"):
        bench.arrival_figures(data, before, 1.8)


def settling_wave(tau, period=1.6e-9, change=-14e-12, step_at=40e-9, drift=2e-4, stop=90e-9, delay=0.0):
    """A square wave whose period drifts slowly and steps by change, settling with tau after delay.

    The phase is integrated on a fine grid, so every period is the ring's mean state over it.
    """
    grid = np.arange(0.0, stop, 0.5e-12)
    settled = np.where(grid > step_at + delay, 1 - np.exp(-(grid - step_at - delay) / tau), 0.0)
    now = period * (1 + drift * grid / stop) + change * settled
    phase = np.cumsum(0.5e-12 / now)
    return grid, np.where((phase * 2).astype(int) % 2 == 0, 1.8, 0.0), step_at


def test_period_settling_known_answer(bench):
    for tau in (1.0e-9, 2.0e-9, 4.0e-9):
        time_axis, value, step_at = settling_wave(tau)
        assert bench.period_settling(time_axis, value, 0.9, step_at) == pytest.approx(tau, rel=0.08)
    # a step the other way gives the same time constant, and a delay adds to it
    time_axis, value, step_at = settling_wave(2e-9, change=14e-12)
    assert bench.period_settling(time_axis, value, 0.9, step_at) == pytest.approx(2e-9, rel=0.05)
    time_axis, value, step_at = settling_wave(2e-9, delay=0.5e-9)
    assert bench.period_settling(time_axis, value, 0.9, step_at) == pytest.approx(2.5e-9, rel=0.05)


def test_period_settling_rejects_short_or_flat_runs(bench):
    time_axis, value, step_at = settling_wave(2e-9, stop=50e-9)
    with pytest.raises(bench.BenchError):
        bench.period_settling(time_axis, value, 0.9, step_at)
    time_axis, value, step_at = settling_wave(2e-9, change=0.0)
    with pytest.raises(bench.BenchError):
        bench.period_settling(time_axis, value, 0.9, step_at)
    with pytest.raises(bench.BenchError):
        bench.period_settling(time_axis, value, 0.9, 1e-6)
