from pathlib import Path

import numpy as np
import pytest

import tdc
from spice_run import BenchError


# CROSSINGS

def ramp(start, stop, low=0.0, high=1.8, points=200):
    time_axis = np.linspace(0.0, 2e-9, points)
    wave = np.clip(low + (high - low) * (time_axis - start) / (stop - start), low, high)
    return time_axis, wave


def test_rising_interpolates_the_crossing():
    time_axis, wave = ramp(0.5e-9, 0.7e-9)
    assert tdc.rising(time_axis, wave, 0.9, 0.0, 2e-9) == pytest.approx(0.6e-9, abs=1e-15)


def test_rising_keeps_to_its_window():
    time_axis, wave = ramp(0.5e-9, 0.7e-9)
    assert tdc.rising(time_axis, wave, 0.9, 0.8e-9, 2e-9) is None
    assert tdc.rising(time_axis, wave, 0.9, 0.0, 0.4e-9) is None


def test_rising_ignores_a_falling_edge():
    time_axis, wave = ramp(0.5e-9, 0.7e-9)
    assert tdc.rising(time_axis, wave[::-1].copy(), 0.9, 0.0, 2e-9) is None


# TABLES

def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_read_table_gives_time_and_named_columns(tmp_path):
    path = tmp_path / "frames.txt"
    rows = [(k * 1e-12, k * 0.1, 1.8 - k * 0.1) for k in range(12)]
    write(path, " time v(a) v(b)", rows)
    time_axis, waves = tdc.read_table(path, ["a", "b"])
    assert time_axis[3] == pytest.approx(3e-12)
    assert waves["b"][2] == pytest.approx(1.6)


def test_read_table_rejects_a_missing_column(tmp_path):
    path = tmp_path / "frames.txt"
    write(path, " time v(a)", [(k * 1e-12, 0.1) for k in range(12)])
    with pytest.raises(BenchError):
        tdc.read_table(path, ["a", "b"])


def test_read_table_rejects_garbage_and_short_files(tmp_path):
    path = tmp_path / "frames.txt"
    path.write_text(" time v(a)\n" + "\n".join(f"{k}e-12 nan" for k in range(12)) + "\n")
    with pytest.raises(BenchError):
        tdc.read_table(path, ["a"])
    path.write_text(" time v(a)\n1e-12 x\n")
    with pytest.raises(BenchError):
        tdc.read_table(path, ["a"])
    path.write_text(" time v(a)\n" + "\n".join(f"{k}e-12 0.1" for k in range(3)) + "\n")
    with pytest.raises(BenchError):
        tdc.read_table(path, ["a"])


def test_read_table_missing_file_is_an_error(tmp_path):
    with pytest.raises(OSError):
        tdc.read_table(tmp_path / "none.txt", ["a"])


# STEPS, TRIM AND CODES

def test_cell_steps_run_from_each_threshold_to_the_next():
    thresholds = [-60.0, -45.0, -31.0, -15.0, 0.0, 14.0, 30.0, 45.0, 61.0]
    assert tdc.cell_steps(thresholds) == [15.0, 14.0, 16.0, 15.0, 14.0, 16.0, 15.0, 16.0]


def test_choose_trim_takes_the_widest_step_at_or_below_the_target():
    walk = [[code * slope for slope in (1.0, 1.5, 2.0, 3.0, 1.0, 1.25, 1.9, 0.9)] for code in range(16)]
    assert tdc.choose_trim(walk) == [15, 10, 7, 5, 15, 12, 7, 15]


def test_chip_search_keeps_a_step_exactly_at_the_target():
    walk = [[1.875 * code, 15.0 + 0.01 * (code - 11)] + [1.8 * code] * 6 for code in range(16)]
    assert walk[8][0] == 15.0
    assert tdc.chip_search(walk) == ([8, 11, 8, 8, 8, 8, 8, 8], False)


def test_chip_search_ends_at_a_rail_when_no_code_reaches_the_target():
    walk = [[16.0 + 0.5 * code, 5.0 + 0.5 * code] + [1.8 * code] * 6 for code in range(16)]
    assert tdc.chip_search(walk) == ([0, 15, 8, 8, 8, 8, 8, 8], False)


def test_chip_search_fails_on_the_last_pass_outside_10_to_25_ps():
    # the last pass reads code 1 for the first cell and code 15 for the second
    high = [[25.5 + code, 1.8 * code] + [1.8 * code] * 6 for code in range(16)]
    assert tdc.chip_search(high) == ([0, 8, 8, 8, 8, 8, 8, 8], True)
    low = [[1.8 * code, 0.6 * code] + [1.8 * code] * 6 for code in range(16)]
    assert tdc.chip_search(low) == ([8, 15, 8, 8, 8, 8, 8, 8], True)
    edge = [[24.0 + code, 10.0 * code / 15] + [1.8 * code] * 6 for code in range(16)]
    assert tdc.chip_search(edge) == ([0, 15, 8, 8, 8, 8, 8, 8], False)


def test_chip_search_follows_the_passes_past_a_non_monotonic_code():
    # code 12 reads narrow, so the search keeps bit 2 and never looks at code 10
    walk = [[1.8 * code] * 8 for code in range(16)]
    walk[12] = [14.0] * 8
    assert tdc.choose_trim(walk) == [12] * 8


def test_code_counts_ones_and_checks_the_thermometer():
    assert tdc.code_of([True] * 3 + [False] * 5 + [True]) == (-1, True)
    assert tdc.code_of([False] * 8 + [False]) == (-4, True)
    assert tdc.code_of([True] * 8 + [False]) == (4, True)
    assert tdc.code_of([True, False, True] + [False] * 6)[1] is False


def test_frame_delays_cover_every_level_and_beyond():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    delays = tdc.frame_delays(thresholds)
    assert delays[0] < -4 * 15 and delays[-1] > 4 * 15
    codes = [sum(delay > t for t in thresholds[:8]) - 4 for delay in delays]
    assert codes == list(range(-4, 5))


def words_for(thresholds, delays, swapped=()):
    """q0..q7 and q_cal for each delay, with the arbiters in swapped reading the wrong way round."""
    return [[(delay > t) != (k in swapped) for k, t in enumerate(thresholds)] for delay in delays]


def test_count_levels_sees_nine_levels_in_a_clean_sweep():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    assert tdc.count_levels(words_for(thresholds, tdc.frame_delays(thresholds))) == (9, 0)


def test_count_levels_loses_levels_to_a_swapped_arbiter():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    levels, bubbles = tdc.count_levels(words_for(thresholds, tdc.frame_delays(thresholds), swapped=(3,)))
    assert levels == 2
    assert bubbles == 7


def test_count_levels_counts_a_repeated_code_once():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    delays = tdc.frame_delays(thresholds)
    delays[5] = delays[4]
    assert tdc.count_levels(words_for(thresholds, delays)) == (8, 0)
    assert tdc.count_levels([]) == (0, 0)


def test_monotonic_is_strict():
    assert tdc.monotonic([0.0, 1.0, 2.5])
    assert not tdc.monotonic([0.0, 1.0, 1.0])
    assert not tdc.monotonic([0.0, 2.0, 1.0])


class Walk:
    """Stands in for Tdc in the trim walk: every cell's step is 1.8 ps a code."""

    def __init__(self):
        self.frames = 0
        self.code = None

    def set_trim(self, codes):
        self.code = codes[0]

    def thresholds(self):
        self.frames += 1
        return [-4.5 * 1.8 * self.code + 1.8 * self.code * k for k in range(9)]


def test_walk_trim_reads_code_15_from_the_length_frame():
    walk = Walk()
    top = [-100.0 + 30.0 * k for k in range(9)]
    steps = tdc.walk_trim(walk, top)
    assert walk.frames == tdc.TRIM_CODES - 1
    assert len(steps) == tdc.TRIM_CODES
    assert steps[15] == [30.0] * 8
    assert steps[5] == pytest.approx([9.0] * 8)
    assert tdc.choose_trim(steps) == [8] * 8


def test_walk_trim_runs_every_code_without_the_length_frame():
    walk = Walk()
    steps = tdc.walk_trim(walk)
    assert walk.frames == tdc.TRIM_CODES
    assert steps[15] == pytest.approx([27.0] * 8)


# CROSS-CHECK

class Frames:
    """Stands in for Tdc.run: an arbiter decides 1 once the delay passes its flip point."""

    def __init__(self, flips):
        self.flips = flips
        self.runs = []

    def run(self, delays, retime):
        self.runs.append(delays)
        return [dict(delay=delay, bits=[delay > flip for flip in self.flips]) for delay in delays]


def test_cross_check_reports_the_largest_distance_to_a_flip():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = [t + 0.4 for t in thresholds]
    flips[5] = thresholds[5] - 0.6
    frames = Frames(flips)
    bench = type("Bench", (), {})()
    bench.run = frames.run
    bench.flips = []
    bench.skew = 0.0
    assert tdc.cross_check(bench, thresholds) == pytest.approx(0.5)
    assert bench.flips[5] == pytest.approx(-0.5)


def test_cross_check_fails_when_an_arbiter_never_flips():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = list(thresholds)
    flips[2] = thresholds[2] + 12.0
    bench = type("Bench", (), {})()
    bench.run = Frames(flips).run
    bench.flips = []
    bench.skew = 0.0
    with pytest.raises(BenchError):
        tdc.cross_check(bench, thresholds)


def test_cross_check_widens_until_the_flip_is_bracketed():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = list(thresholds)
    flips[4] = thresholds[4] + 3.0
    bench = type("Bench", (), {})()
    bench.run = Frames(flips).run
    bench.flips = []
    bench.skew = 0.0
    assert tdc.cross_check(bench, thresholds) == pytest.approx(3.75)


def test_cross_check_takes_two_frames_a_tap_near_the_flip():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = [t + (0.4 if k % 2 else -0.4) for k, t in enumerate(thresholds)]
    frames = Frames(flips)
    bench = type("Bench", (), {})()
    bench.run = frames.run
    bench.flips = []
    bench.skew = 0.0
    assert tdc.cross_check(bench, thresholds) == pytest.approx(0.5)
    assert len(frames.runs) == 2 * tdc.TAPS


def test_deck_uses_klu(tmp_path):
    tdc.write_deck(tmp_path / "tdc.cir", "h.spice", "n.spice", "c.spice", 1.8)
    lines = (tmp_path / "tdc.cir").read_text().splitlines()
    assert ".option klu" in lines
    assert lines[-1] == ".end"


def test_cross_check_steps_past_a_frame_left_undecided_at_its_threshold():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = [t + 0.4 for t in thresholds]
    frames = Frames(flips)

    def run(delays, retime):
        if any(delay in thresholds for delay in delays):
            raise tdc.Unresolved("q unresolved when sampled")
        return frames.run(delays, retime)

    bench = type("Bench", (), {})()
    bench.run = run
    bench.flips = []
    bench.skew = 0.0
    # frames 1 ps either side bracket each flip, whose midpoint is the threshold itself
    assert tdc.cross_check(bench, thresholds) == pytest.approx(0.0)
    assert not any(delay in thresholds for delays in frames.runs for delay in delays)


def test_cross_check_steps_past_frames_undecided_beside_the_threshold():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]
    flips = [t + 1.0 for t in thresholds]
    frames = Frames(flips)

    def run(delays, retime):
        if any(abs(delay - flip) <= 1.0 for delay in delays for flip in flips):
            raise tdc.Unresolved("q unresolved when sampled")
        return frames.run(delays, retime)

    bench = type("Bench", (), {})()
    bench.run = run
    bench.flips = []
    bench.skew = 0.0
    # frames at -1 and +2.5 ps bracket each flip
    assert tdc.cross_check(bench, thresholds) == pytest.approx(0.75)


def test_cross_check_fails_when_frames_far_from_the_threshold_stay_undecided():
    thresholds = [-60.0 + 15.0 * k for k in range(9)]

    def run(delays, retime):
        raise tdc.Unresolved("q unresolved when sampled")

    bench = type("Bench", (), {})()
    bench.run = run
    bench.flips = []
    bench.skew = 0.0
    with pytest.raises(BenchError):
        tdc.cross_check(bench, thresholds)


# CALIBRATION FOR THE LOOP BENCH

class Bank:
    """Stands in for Tdc in calibrate(): cell K's step is 7 ps plus (0.6 + 0.05 K) ps a trim code,
    and offset code C moves every threshold by 4.5 (C - 16) + 0.01 (C - 16)^2 ps. The bank pulls
    q0..q7 0.02 ps a code further than q_cal, so a shifted reading differs from a full one."""

    def __init__(self):
        self.trim = [tdc.TRIM_RESET] * 8
        self.offset = None
        self.full = []
        self.cal = []
        self.closed = False
        self.released = 0
        self.retaken = 0

    def set_trim(self, codes):
        self.trim = list(codes)

    def set_offset(self, code):
        assert 0 <= code < tdc.OFFSET_CODES
        self.offset = code

    def shift(self, code):
        return 4.5 * (code - 16) + 0.01 * (code - 16) ** 2

    def nine(self):
        steps = [7.0 + (0.6 + 0.05 * cell) * self.trim[cell] for cell in range(8)]
        values = [-2.0 - sum(steps[:4])]
        for step in steps:
            values.append(values[-1] + step)
        pull = 0.02 * (self.offset - 16)
        return [value + self.shift(self.offset) + (pull if k < 8 else 0.0) for k, value in enumerate(values)]

    def thresholds(self, delay=0.0):
        self.full.append((self.offset, delay))
        return self.nine()

    def calibrate_length(self):
        self.set_trim([15] * 8)
        self.full.append((self.offset, 0.0))
        return 0.8, self.nine()

    def calibrate_offset_length(self):
        self.set_offset(31)
        return self.cal_threshold()

    def cal_threshold(self, delay=0.0):
        self.cal.append(self.offset)
        return self.nine()[8]

    def close(self):
        self.closed = True

    def release(self):
        self.released += 1

    def retake(self):
        self.retaken += 1


@pytest.fixture
def bank(monkeypatch):
    stand_in = Bank()
    monkeypatch.setattr(tdc, "open_tdc", lambda *args: (stand_in, stand_in))
    return stand_in


def expected_trim():
    return [max(code for code in range(16) if 7.0 + (0.6 + 0.05 * cell) * code <= 15.0) for cell in range(8)]


def test_calibrate_full_form_reads_every_code(bank, tmp_path):
    found = tdc.calibrate(tmp_path, "h", "n", "c", 1.8, list(range(32)))
    assert found["trim"] == expected_trim()
    assert sorted(found["thresholds_ps"]) == list(range(32))
    assert "shifts_ps" not in found
    assert len(bank.full) == 1 + 15 + 32
    assert bank.closed


def test_calibrate_short_form_passes_the_middle_code_and_the_shifts(bank, tmp_path):
    seen = []

    def choose(thresholds, shifts):
        seen.append((thresholds, shifts))
        return [20, 3, 20, 16]

    found = tdc.calibrate(tmp_path, "h", "n", "c", 1.8, choose=choose)
    thresholds, shifts = seen[0]
    bank.set_offset(16)
    assert thresholds == pytest.approx(bank.nine()[:8])
    assert len(shifts) == 32 and shifts[16] == 0.0
    assert shifts[0] == pytest.approx(bank.shift(0)) and shifts[31] == pytest.approx(bank.shift(31))
    assert shifts[3] == pytest.approx(-56.81)
    assert found["shifts_ps"] == shifts
    assert found["trim"] == expected_trim()
    assert sorted(found["thresholds_ps"]) == [3, 16, 20]
    bank.set_offset(3)
    assert found["thresholds_ps"][3] == pytest.approx(bank.nine()[:8])
    assert found["thresholds_ps"][3][0] - thresholds[0] == pytest.approx(shifts[3] - 0.26)
    assert bank.closed
    # the session frees its core while the caller chooses
    assert bank.released == bank.retaken == 1


def test_calibrate_short_form_reads_few_full_frames(bank, tmp_path):
    tdc.calibrate(tmp_path, "h", "n", "c", 1.8, choose=lambda thresholds, shifts: [5, 27])
    # length frame, 15 trim codes, code 16, then the two chosen codes about their own centres
    assert len(bank.full) == 1 + 15 + 1 + 2
    assert sorted(bank.cal) == list(range(32))
    assert bank.offset == 16
    centre = sum(bank.nine()[3:5]) / 2
    (code_a, delay_a), (code_b, delay_b) = bank.full[-2:]
    assert (code_a, code_b) == (5, 27)
    assert delay_a == pytest.approx(centre + bank.shift(5))
    assert delay_b == pytest.approx(centre + bank.shift(27))
    assert delay_a < delay_b


@pytest.mark.parametrize("codes", [[32], [-1], [3.0], ["7"], [True]])
def test_calibrate_short_form_rejects_a_chosen_code_out_of_range(bank, tmp_path, codes):
    with pytest.raises(BenchError):
        tdc.calibrate(tmp_path, "h", "n", "c", 1.8, choose=lambda thresholds, shifts: codes)
    assert bank.closed


def test_calibrate_takes_exactly_one_form(bank, tmp_path):
    with pytest.raises(BenchError):
        tdc.calibrate(tmp_path, "h", "n", "c", 1.8)
    with pytest.raises(BenchError):
        tdc.calibrate(tmp_path, "h", "n", "c", 1.8, [16], choose=lambda thresholds, shifts: [16])


def test_calibrate_fails_on_thresholds_out_of_order(bank, tmp_path, monkeypatch):
    monkeypatch.setattr(bank, "nine", lambda: [0.0, 15.0, 10.0, 30.0, 45.0, 60.0, 75.0, 90.0, 105.0])
    with pytest.raises(BenchError):
        tdc.calibrate(tmp_path, "h", "n", "c", 1.8, choose=lambda thresholds, shifts: [16])
    assert bank.closed


# REST STATE

REST_OUTPUT = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
start                              5.00429e-09
xtdc.s_arm                                1.89
xtdc.w0                            6.62717e-08
xtdc.x384.x0.rb                           1.89
vsupply#branch                    -8.43695e-09

No. of Data Rows : 3
xtdc.late                                 0.5
""".splitlines(keepends=True)


def test_rest_voltages_reads_the_table_as_printed():
    values = tdc.rest_voltages(REST_OUTPUT)
    assert values == {"vdd": "1.89", "start": "5.00429e-09", "xtdc.s_arm": "1.89", "xtdc.w0": "6.62717e-08",
                      "xtdc.x384.x0.rb": "1.89"}


def test_rest_voltages_fails_without_a_table_or_on_garbage():
    with pytest.raises(BenchError):
        tdc.rest_voltages(REST_OUTPUT[:6])
    with pytest.raises(BenchError):
        tdc.rest_voltages([line.replace("6.62717e-08", "6.6e-08x") for line in REST_OUTPUT])
    with pytest.raises(BenchError):
        tdc.rest_voltages([line for line in REST_OUTPUT if "xtdc." not in line])


def test_deck_starts_from_the_rest_state_but_holds_the_arm_nodes(tmp_path):
    tdc.write_deck(tmp_path / "tdc.cir", "h.spice", "n.spice", "c.spice", 1.8, tdc.rest_voltages(REST_OUTPUT))
    lines = (tmp_path / "tdc.cir").read_text().splitlines()
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert "v(xtdc.w0)=6.62717e-08" in nodesets and "v(start)=5.00429e-09" in nodesets
    assert "s_arm" not in nodesets
    assert ".ic v(xtdc.s_arm)=1.8 v(xtdc.p_arm)=1.8" in lines
    assert lines[-1] == ".end"
    tdc.write_deck(tmp_path / "bare.cir", "h.spice", "n.spice", "c.spice", 1.8)
    assert not any(line.startswith(".nodeset") for line in (tmp_path / "bare.cir").read_text().splitlines())


class Probe:
    """Stands in for Session in open_tdc(): the first transient prints the given output."""

    def __init__(self, output, sessions):
        self.output = output
        self.sessions = sessions

    def __call__(self, deck, log, earlier=(0.0, 0)):
        self.deck_text = Path(deck).read_text()
        self.earlier = earlier
        self.commands = []
        self.closed = False
        self.sessions.append(self)
        return self

    def command(self, text):
        self.commands.append(text)
        return self.output if text.startswith("tran") else []

    def cpu(self):
        return self.earlier[0] + 4.25

    def iterations(self):
        return self.earlier[1] + 1200

    def close(self):
        self.closed = True


def test_open_tdc_starts_again_from_the_rest_state_after_gmin_stepping(tmp_path, monkeypatch):
    sessions = []
    monkeypatch.setattr(tdc, "Session", lambda *args, **kw: Probe(REST_OUTPUT, sessions)(*args, **kw))
    session, _ = tdc.open_tdc(tmp_path, "h.spice", "n.spice", "c.spice", 1.8)
    first = sessions[0]
    assert len(sessions) == 2 and session is sessions[1]
    assert ".nodeset" not in first.deck_text and first.closed
    # every code bit is set before the operating point is read
    assert first.commands[-1] == "tran 1p 2p"
    alters = "\n".join(first.commands[:-1]).splitlines()
    assert sum(line.startswith("alter Vo") and line.endswith("dc = 0.0") for line in alters) == 5
    assert sum(line.startswith("alter Vt") and line.endswith("dc = 0.0") for line in alters) == 32
    assert "v(xtdc.w0)=6.62717e-08" in session.deck_text
    assert session.cpu() == pytest.approx(8.5)
    assert session.iterations() == 2400
    assert not session.closed


def test_open_tdc_keeps_its_session_when_newton_converges(tmp_path, monkeypatch):
    sessions = []
    output = [line for line in REST_OUTPUT if not line.startswith("Note:")]
    monkeypatch.setattr(tdc, "Session", lambda *args, **kw: Probe(output, sessions)(*args, **kw))
    session, _ = tdc.open_tdc(tmp_path, "h.spice", "n.spice", "c.spice", 1.8)
    assert sessions == [session]
    assert ".nodeset" not in session.deck_text and not session.closed
    assert session.cpu() == pytest.approx(4.25)


def test_open_tdc_closes_its_session_on_an_unreadable_operating_point(tmp_path, monkeypatch):
    sessions = []
    output = [line for line in REST_OUTPUT if "xtdc." not in line]
    monkeypatch.setattr(tdc, "Session", lambda *args, **kw: Probe(output, sessions)(*args, **kw))
    with pytest.raises(BenchError):
        tdc.open_tdc(tmp_path, "h.spice", "n.spice", "c.spice", 1.8)
    assert len(sessions) == 1 and sessions[0].closed


def test_session_counts_iterations_with_the_earlier_session():
    session = object.__new__(tdc.Session)
    session.earlier = (1.0, 50)
    session.command = lambda text: ["Total iterations = 119\n"]
    assert session.iterations() == 169
    session.command = lambda text: ["Total analysis time (seconds) = 0.1\n"]
    with pytest.raises(BenchError):
        session.iterations()


def test_stepped_sees_gmin_and_source_stepping_only():
    assert tdc.stepped(REST_OUTPUT)
    assert tdc.stepped(["Note: Starting source stepping\n"])
    assert not tdc.stepped([line for line in REST_OUTPUT if not line.startswith("Note:")])
    assert not tdc.stepped([])


# CLOCK TO Q

def clocked(run_delays, stuck=None):
    """A Tdc whose run gives clk_rt at the pin 20 ps after its source and q(k) 0.30 + 0.01 k ns
    later, following each frame's delay; the output named stuck never moves."""
    bench = object.__new__(tdc.Tdc)
    bench.vdd = 1.8
    time_axis = np.arange(0.0, 20e-9, 5e-12)

    def run(delays, retime, spacing):
        run_delays.append((delays, spacing))
        starts = [0.18e-9 + k * spacing * 1e-9 for k in range(len(delays))]
        waves = {"clk_rt": np.zeros_like(time_axis)}
        for start in starts:
            edge = start + tdc.RETIME_NS * 1e-9 + 20e-12
            waves["clk_rt"] += np.clip((time_axis - edge) / 40e-12 + 0.5, 0, 1)
            waves["clk_rt"] -= np.clip((time_axis - edge - tdc.REARM_NS * 1e-9) / 40e-12 + 0.5, 0, 1)
        for k, name in enumerate(tdc.OUTPUTS):
            level = np.full_like(time_axis, float(k % 2))
            if name != stuck:
                for start, delay in zip(starts, delays):
                    edge = start + tdc.RETIME_NS * 1e-9 + 20e-12 + (0.30 + 0.01 * k) * 1e-9
                    level = np.where(time_axis > edge, float(delay > 0), level)
            waves[name] = level * 1.8
        waves["clk_rt"] *= 1.8
        bench.waves = time_axis, waves, starts

    bench.run = run
    return bench


def test_clock_to_q_reads_every_output_both_ways():
    runs = []
    delays = clocked(runs).clock_to_q()
    assert runs == [([-tdc.FAR_PS, tdc.FAR_PS, -tdc.FAR_PS], tdc.CQ_FRAME_NS)]
    for k, name in enumerate(tdc.OUTPUTS):
        assert delays[name]["rise"] == pytest.approx([0.30 + 0.01 * k], abs=3e-3)
        assert delays[name]["fall"][-1] == pytest.approx(0.30 + 0.01 * k, abs=3e-3)


def test_clock_to_q_fails_on_an_output_that_never_moves():
    with pytest.raises(BenchError):
        clocked([], stuck="q5").clock_to_q()
