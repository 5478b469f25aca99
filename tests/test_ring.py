import numpy as np
import pytest

import ring
from spice_run import BenchError


def write_square(path, period, shares, columns=1, level=0.9):
    """A square wave at out with one high share a period; a second column carries a current."""
    points = [(0.0, 0.0)]
    for index, share in enumerate(shares):
        start = (index + 0.5) * period
        points += [(start - 5e-12, 0.0), (start + 5e-12, 2 * level), (start + share * period - 5e-12, 2 * level),
                   (start + share * period + 5e-12, 0.0)]
    rows = [" ".join(f"{t:.12e} {v:.6f}" for _ in range(columns)) for t, v in points]
    path.write_text("\n".join(rows) + "\n")


# DUTY CYCLE

def test_duty_run_is_the_supply_run_at_the_corner_supply():
    assert ring.duty_run({"vdd": 1.8}) == "supply_1.80"
    assert ring.duty_run({"vdd": 1.71}) == "supply_1.71"
    assert ring.duty_run({"vdd": 1.89}) == "supply_1.89"
    assert ring.duty_run({"vdd": 1.75}) is None


def test_duty_known_answer(tmp_path):
    period = 1.6e-9
    write_square(tmp_path / "code_32.txt", period, [0.42] * 15)
    ring.wave.cache_clear()
    assert ring.duty(tmp_path, "code_32", 0.9, period) == pytest.approx(42.0, abs=0.01)


def test_duty_keeps_to_the_first_sixteen_periods(tmp_path):
    # a supply run is 10 % longer than the code run that it stands for
    period = 1.6e-9
    write_square(tmp_path / "supply_1.80.txt", period, [0.45] * 16 + [0.65] * 2, columns=2)
    ring.wave.cache_clear()
    assert ring.duty(tmp_path, "supply_1.80", 0.9, period) == pytest.approx(45.0, abs=0.01)


def test_duty_fails_on_a_short_or_missing_run(tmp_path):
    period = 1.6e-9
    write_square(tmp_path / "code_32.txt", period, [0.5] * 6)
    ring.wave.cache_clear()
    with pytest.raises(BenchError):
        ring.duty(tmp_path, "code_32", 0.9, period)
    with pytest.raises(BenchError):
        ring.duty(tmp_path, "code_40", 0.9, period)


# SWEEP PLAN

def test_sweep_segments_hold_the_settling_and_measuring_cycles():
    corners = {(0, 0): 3e-9, (0, 63): 2.8e-9, (63, 0): 1.2e-9, (63, 63): 1.1e-9}
    plan = ring.sweep_plan(corners)
    starts, stop = plan[0, 1]
    first = ring.predicted_period(corners, 16, 0) * ring.SEGMENT_MARGIN
    second = ring.predicted_period(corners, 17, 0) * ring.SEGMENT_MARGIN
    assert starts[0] == pytest.approx(4 * first)
    assert starts[1] - starts[0] == pytest.approx((ring.SETTLE_CYCLES + ring.MEASURE_CYCLES) * first)
    assert starts[2] - starts[1] == pytest.approx((ring.SETTLE_CYCLES + ring.MEASURE_CYCLES) * second)
    assert len(plan) == 64 // ring.GROUP * len(ring.CODES)


def test_sweep_table_counts_edges_after_the_settling_cycles(tmp_path, monkeypatch):
    corners = {(0, 0): 2e-9, (0, 63): 2e-9, (63, 0): 2e-9, (63, 63): 2e-9}
    plan = {(0, 0): ([0.0, 20e-9], 40e-9)}
    period = 2e-9
    edges = np.arange(0.5, 20) * period
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 5e-12, 0.0), (edge + 5e-12, 1.8), (edge + period / 2 - 5e-12, 1.8),
                   (edge + period / 2 + 5e-12, 0.0)]
    (tmp_path / "sweep_0_0.txt").write_text("\n".join(f"{t:.12e} {v:.6f}" for t, v in points) + "\n")
    ring.wave.cache_clear()
    monkeypatch.setattr(ring, "GROUP", 2)
    table = ring.sweep_table({"vdd": 1.8}, tmp_path, corners, plan)
    assert table[0, 0] == pytest.approx(1 / period, rel=1e-6)
    assert table[1, 0] == pytest.approx(1 / period, rel=1e-6)


# DECK

def test_deck_uses_klu_unless_told_not_to():
    env = {"header": "h.spice", "netlist": "n.spice", "cells": "c.spice", "vdd": 1.8}
    assert ".option klu" in ring.deck(env, "t", ring.static_band_pins(), ["op"])
    assert ".option klu" not in ring.deck(env, "t", ring.static_band_pins(), ["noise v(out) V1 dec 3 1e3 1e9"],
                                          klu=False)
