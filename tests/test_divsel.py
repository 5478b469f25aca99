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
