import numpy as np
import pytest

import divsel
from spice_run import BenchError


# LEAST MARGIN OVER THE BAND ENDS

def test_least_margin_in_seconds_and_stages():
    runs = {0: {"margin_selb": 300e-12, "stage": 280e-12}, 63: {"margin_selb": 150e-12, "stage": 115e-12}}
    seconds, stages = divsel.least_margin(runs, "margin_selb")
    assert seconds == pytest.approx(150e-12)
    assert stages == pytest.approx(300 / 280)


def test_least_margin_picks_the_worst_in_either_order():
    low = {"margin_sel": 100e-12, "stage": 200e-12}
    high = {"margin_sel": 180e-12, "stage": 120e-12}
    for runs in ({0: low, 63: high}, {0: high, 63: low}):
        seconds, stages = divsel.least_margin(runs, "margin_sel")
        assert seconds == pytest.approx(100e-12)
        assert stages == pytest.approx(0.5)


def test_least_margin_keeps_a_negative_margin():
    runs = {0: {"margin_selb": -20e-12, "stage": 100e-12}, 63: {"margin_selb": 50e-12, "stage": 100e-12}}
    assert divsel.least_margin(runs, "margin_selb") == (pytest.approx(-20e-12), pytest.approx(-0.2))


def test_least_margin_fails_on_a_missing_run_or_figure():
    with pytest.raises(BenchError):
        divsel.least_margin({}, "margin_selb")
    with pytest.raises(BenchError):
        divsel.least_margin({0: {"stage": 100e-12}}, "margin_selb")
    with pytest.raises(BenchError):
        divsel.least_margin({0: {"margin_selb": 50e-12, "stage": 0.0}}, "margin_selb")


# FREE CYCLES AFTER AN INJECTED EDGE

def test_free_window_runs_most_of_a_frame_when_nothing_changes():
    plan = divsel.lock_plan()
    begin, end = divsel.free_window(plan, 19e-9, 625)
    assert begin == pytest.approx(20e-9)
    assert end == pytest.approx(19e-9 + 0.8 * divsel.FRAME[625])


def test_free_window_stops_before_injection_ends():
    plan = divsel.lock_plan()
    stop = plan["inj"][0][1]
    begin, end = divsel.free_window(plan, stop - 7e-9, 625)
    assert end == pytest.approx(stop - 0.2e-9)
    assert end - begin > 3 * divsel.FRAME[625] / divsel.N


def test_free_window_fails_when_the_plan_changes_at_once():
    plan = divsel.lock_plan()
    with pytest.raises(BenchError):
        divsel.free_window(plan, plan["cal"][0] - 0.5e-9, 625)


# SEARCH DECK

def search_text():
    env = {"vdd": 1.8, "header": "h.spice", "cells": "c.spice", "netlist": "n.spice"}
    return divsel.search_deck(env)


def test_search_bounds_band_0_by_band_63():
    text = search_text()
    assert text.index("echo END 63 period") < text.index("echo END 0 period")
    lines = text.splitlines()
    bound = lines.index(f"if $bound > {divsel.PROBE_SLOWEST:.4g}")
    assert lines[bound - 1] == 'set bound = "$&tmp"'
    assert lines[bound - 2] == f"let tmp = {divsel.END_RATIO}*$p63"
    end0 = lines.index("echo END 0 period $per")
    assert any(line == "tran 2e-11 $tend" for line in lines[bound:end0])


def test_search_probe_length_on_the_grid_of_stop_time():
    # the control-language length must equal stop_time() for the same bound
    text = search_text()
    line = next(line for line in text.splitlines() if line.startswith("let tmp = (floor(("))
    bound = 3.3e-9
    expression = line.split("=", 1)[1].replace("$bound", repr(bound)).replace("floor", "np.floor")
    assert eval(expression) == pytest.approx(divsel.stop_time(divsel.PROBE_FROM + 4.5 * bound, divsel.STEP))


def test_every_deck_uses_klu():
    assert ".option klu" in divsel.deck_head({"vdd": 1.8, "header": "h", "cells": "c", "netlist": "n"}, "t")


# LOCK RUN

def test_lock_run_ends_after_the_calibration_reading():
    plan = divsel.lock_plan()
    assert plan["calibrated"] < divsel.RUN_LOCK
    assert max(plan["rises"]) == pytest.approx(plan["calibrated"])
    assert all(t < divsel.RUN_LOCK for t in plan["falls"])
    assert "stuck_high" not in plan and "stopped" not in plan


def test_lock_plan_judges_three_frames_at_625_mhz_only():
    plan = divsel.lock_plan()
    assert list(plan["locked"]) == [625]
    frame = divsel.FRAME[625]
    assert np.diff(plan["locked"][625]) == pytest.approx([frame, frame])
    begin, end = plan["inj"][0]
    assert all(begin < t < end for t in plan["locked"][625])


# ARMING RUN AND REF LOSS

def test_arm_plan_arms_each_phase_after_a_locked_frame():
    plan = divsel.arm_plan()
    period = divsel.FRAME[625] / divsel.N
    rises = plan["rises"][:2 * divsel.ARM_PHASES + 1]
    arming = rises[1::2]
    # against the locked frame before it, episode k's REF comes k/8 of a ring period late
    gaps = np.array(arming) - np.array(rises[0:-1:2]) - divsel.FRAME[625]
    assert gaps == pytest.approx([k * period / divsel.ARM_PHASES for k in range(divsel.ARM_PHASES)], abs=1e-15)
    assert np.array(rises[2::2]) - np.array(arming) == pytest.approx([divsel.FRAME[625]] * divsel.ARM_PHASES)
    assert len(plan["starts"]) == divsel.ARM_PHASES
    for start, rise, locked, (begin, end) in zip(plan["starts"], arming, rises[2::2], plan["spans"][1:]):
        assert begin == pytest.approx(start) and start < rise and end == pytest.approx(locked + 2e-9)


def test_arm_plan_ends_with_ref_stuck_high_then_stopped_low():
    plan = divsel.arm_plan()
    stuck, low = plan["stuck_high"][0], plan["stopped"][0]
    assert plan["starts"][-1] < plan["armings_end"] < stuck
    assert plan["rises"][-1] == pytest.approx(stuck) and plan["falls"][-1] == pytest.approx(low)
    assert low - stuck == pytest.approx(divsel.STUCK)
    assert plan["end"] - low >= 35.5e-9
    begin, end = plan["spans"][-1]
    assert begin < stuck and end > plan["end"]          # injection armed through the whole REF loss


def ref_loss_wave(plan, sel_pulses, ring_until):
    """ring_out at 1.6 ns up to ring_until, and sel high over the given (rise, fall) pulses."""
    time = np.arange(0.0, plan["end"], 10e-12)
    ring = np.where((time % 1.6e-9 < 0.8e-9) & (time < ring_until), 1.8, 0.0)
    sel = np.zeros_like(time)
    for rise, fall in sel_pulses:
        sel[(time >= rise) & (time < fall)] = 1.8
    return {"ring_outP": (time, ring), "selP": (time, sel)}


def test_ref_loss_passes_short_sel_pulses_with_the_ring_running():
    plan = divsel.arm_plan()
    pulses = [(plan["stuck_high"][0] + 1e-9, plan["stuck_high"][0] + 4.6e-9), (plan["stopped"][0] + 2e-9,
                                                                                plan["stopped"][0] + 5.6e-9)]
    stuck, longest = divsel.ref_loss_results({"vdd": 1.8}, ref_loss_wave(plan, pulses, plan["end"]), plan)
    assert stuck == 0
    assert longest == pytest.approx(3.6e-9, abs=20e-12)


@pytest.mark.parametrize("window", ["stuck_high", "stopped"])
def test_ref_loss_flags_a_long_sel_pulse_in_either_window(window):
    plan = divsel.arm_plan()
    since = plan[window][0]
    wave = ref_loss_wave(plan, [(since + 1e-9, since + 1e-9 + 1.2 * divsel.SEL_LONGEST)], plan["end"])
    assert divsel.ref_loss_results({"vdd": 1.8}, wave, plan)[0] == 1


def test_ref_loss_flags_a_stopped_ring():
    plan = divsel.arm_plan()
    wave = ref_loss_wave(plan, [(plan["stopped"][0] + 1e-9, plan["stopped"][0] + 3e-9)], plan["stopped"][0] + 5e-9)
    assert divsel.ref_loss_results({"vdd": 1.8}, wave, plan)[0] == 1


def test_ref_loss_fails_on_a_short_run_or_a_missing_signal():
    plan = divsel.arm_plan()
    wave = ref_loss_wave(plan, [(plan["stopped"][0] + 1e-9, plan["stopped"][0] + 3e-9)], plan["end"])
    time, ring = wave["ring_outP"]
    short = {name: (t[t < plan["end"] - 5e-9], v[t < plan["end"] - 5e-9]) for name, (t, v) in wave.items()}
    with pytest.raises(BenchError):
        divsel.ref_loss_results({"vdd": 1.8}, short, plan)
    with pytest.raises(KeyError):
        divsel.ref_loss_results({"vdd": 1.8}, {"ring_outP": (time, ring)}, plan)


# SEARCH RESULT

SEARCH_LOG = """PROBE band 63 dac 32 period 1.12674E-09
END 63 period 1.12674E-09
END 0 period 2.80739E-09
RESULT 625 band 46 dac 27 period32 1.59121E-09 slope -1.80906E-12
FASTEST period 1.09871E-09
"""


def test_parse_search_known_answer():
    codes, slopes, ends, fastest = divsel.parse_search(SEARCH_LOG)
    assert codes == {625: (46, 27)}
    assert slopes[625] == pytest.approx(-1.80906e-12)
    assert ends == {63: pytest.approx(1.12674e-9), 0: pytest.approx(2.80739e-9)}
    assert fastest == pytest.approx(1.09871e-9)


@pytest.mark.parametrize("missing", ["RESULT 625", "END 0", "FASTEST"])
def test_parse_search_fails_on_a_missing_line(missing):
    text = "\n".join(line for line in SEARCH_LOG.splitlines() if not line.startswith(missing))
    with pytest.raises(BenchError):
        divsel.parse_search(text)


def test_search_deck_searches_625_mhz_only():
    text = search_text()
    assert text.count("echo RESULT") == 1
    assert "echo RESULT 625 band $best" in text


# CODE REGISTER

def test_register_ic_sets_both_latches_of_every_flop():
    lines = divsel.register_ic("A", (0b100001, 0b011010), 1.8)
    assert len(lines) == 12
    assert lines[0] == ".ic v(xcodea.xband0.a_891_413#)=1.8 v(xcodea.xband0.a_466_413#)=0"
    assert lines[1] == ".ic v(xcodea.xband1.a_891_413#)=0 v(xcodea.xband1.a_466_413#)=1.8"
    assert lines[5] == ".ic v(xcodea.xband5.a_891_413#)=1.8 v(xcodea.xband5.a_466_413#)=0"
    assert lines[7] == ".ic v(xcodea.xdac1.a_891_413#)=1.8 v(xcodea.xdac1.a_466_413#)=0"
    assert lines[11] == ".ic v(xcodea.xdac5.a_891_413#)=0 v(xcodea.xdac5.a_466_413#)=1.8"


def test_only_the_lock_copy_holds_the_register():
    registered = "\n".join(divsel.copy("A", "0", "0", "0", register=(46, 27), vdd=1.8))
    plain = "\n".join(divsel.copy("S", "0", "0", "0"))
    assert "XcodeA clk_dacA band0 " in registered and " vdd 0 code_reg" in registered
    assert "XdacA dac_q0A dac_q1A" in registered and "iringA band_q0A band_q1A" in registered
    assert "code_reg" not in plain and "CflopsS clk_dacS 0 " in plain
    assert "XdacS dac0 dac1" in plain


def word_wave(flip_at=50e-9, clock_at=57.2e-9, moves=None, extra_clock=None):
    """Synthetic lock waves around one REF rise at 50 ns: clk_rt, clk_ref and clk_dac, and six DAC outputs."""
    t = np.linspace(0, 70e-9, 70001)

    def step(at, rising=True):
        v = np.where(t < at, 0.0, 1.8)
        return v if rising else 1.8 - v

    def pulse(begin):
        return np.where((t >= begin) & (t < begin + 5e-9), 1.8, 0.0)

    clocks = pulse(clock_at)
    if extra_clock is not None:
        clocks = np.maximum(clocks, pulse(extra_clock))
    wave = {"clk_rtA": (t, pulse(52.8e-9)), "clk_refA": (t, pulse(54.9e-9)), "clk_dacA": (t, clocks)}
    for k, name in enumerate(divsel.DAC_OUTPUTS):
        at = (moves or {}).get(k, clock_at + 0.2e-9 + k * 10e-12)
        wave[name] = (t, step(at, rising=k % 2 == 0))
    return wave


def test_dac_word_arrival_is_the_latest_output():
    word = divsel.dac_word_arrival(word_wave(), 50e-9, 48.8e-9, 0.9)
    assert word["clock"] == pytest.approx(7.2e-9, abs=2e-12)
    assert word["outputs"][0] == pytest.approx(7.4e-9, abs=2e-12)
    assert word["arrival"] == pytest.approx(7.45e-9, abs=2e-12)


def test_dac_word_arrival_fails_on_an_output_before_its_clock():
    with pytest.raises(BenchError):
        divsel.dac_word_arrival(word_wave(moves={3: 55e-9}), 50e-9, 48.8e-9, 0.9)


def test_dac_word_arrival_fails_on_an_output_that_never_moves():
    with pytest.raises(BenchError):
        divsel.dac_word_arrival(word_wave(moves={2: 80e-9}), 50e-9, 48.8e-9, 0.9)


def test_dac_word_arrival_fails_on_a_clock_between_flip_and_ref():
    with pytest.raises(BenchError):
        divsel.dac_word_arrival(word_wave(extra_clock=49.2e-9), 50e-9, 48.8e-9, 0.9)


# STEP CALIBRATION

def pulses(spans, end, vdd=1.8, edge=10e-12, step=2e-12):
    """A wave that is high over each (rise, fall) span, with linear edges."""
    t = np.arange(0.0, end, step)
    v = np.zeros_like(t)
    for rise, fall in spans:
        v = np.maximum(v, vdd * np.clip(np.minimum((t - rise) / edge, (fall - t) / edge), 0, 1))
    return t, v


def stepcal_wave(extra_stop=None):
    plan = divsel.stepcal_plan()
    end = plan["end"] + 1e-9
    refok, tsel, tset, raw, stop, start = [], [], [], [], [], []
    for rise in plan["rises"]:
        falls = rise + 0.1e-9
        opening = falls + 0.5e-9
        refok.append((falls - 5e-9, falls))
        tsel.append((falls - 4e-9, falls + 0.2e-9))
        tset.append((opening, opening + 0.3e-9))
        raw.append((opening + 0.4e-9, opening + 1.1e-9))
        stop.append((opening + 0.55e-9, opening + 1.25e-9))
        start.append((rise + 1.3e-9, rise + 7e-9))
    if extra_stop is not None:
        stop.append(extra_stop)
    ring = [(k * 1.5e-9, k * 1.5e-9 + 0.75e-9) for k in range(int(end / 1.5e-9))]
    wave = {"ring_outT": pulses(ring, end), "startT": pulses(start, end), "stopT": pulses(stop, end),
            "stop_rawT": pulses(raw, end), "xdivT.refok": pulses(refok, end), "xdivT.rtap": pulses([(0, end)], end),
            "xdivT.tsel": pulses(tsel, end), "xdivT.ctset": pulses(tset, end)}
    return plan, wave


def test_stepcal_window_known_answer():
    plan, wave = stepcal_wave()
    found = divsel.stepcal_results(1.8, wave, plan)
    assert found["faults"] == 0
    assert found["period"] == pytest.approx(1.5e-9, abs=1e-12)
    assert found["arm_delay"] == pytest.approx(0.2e-9, abs=2e-12)
    assert [row["d"] for row in found["frames"]] == pytest.approx([-0.15e-9] * divsel.STEPCAL_FRAMES, abs=2e-12)
    # tset rises 0.31 ns after tsel's fall at the crossings of these 10 ps edges, so a ring_tap
    # fall just after tsel's would have passed an edge that much earlier
    assert found["g0"] == pytest.approx(-0.46e-9, abs=3e-12)
    # the passed edge rises 0.55 ns after ctset, both crossings mid-edge
    assert found["lag"] == pytest.approx(0.55e-9, abs=2e-12)


def test_stepcal_second_stop_edge_is_a_fault():
    plan, _ = stepcal_wave()
    late = plan["judged"][2][0] + 6e-9
    _, wave = stepcal_wave(extra_stop=(late, late + 0.7e-9))
    assert divsel.stepcal_results(1.8, wave, plan)["faults"] == 1


def test_stepcal_detunes_to_the_faster_code():
    assert divsel.stepcal_dac(-2e-12) == 48
    assert divsel.stepcal_dac(2e-12) == 16
