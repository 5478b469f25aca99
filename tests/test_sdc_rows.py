import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow" / "mdll_ctrl.sdc"
CONFIG = ROOT / "signoff" / "gemline.toml"


def sdc_numbers(text):
    """The SDC's `set NAME NUMBER` lines at the top level, each name once."""
    found = {}
    for name, value in re.findall(r"^set\s+(\w+)\s+(-?\d+(?:\.\d+)?)\b", text, re.MULTILINE):
        if name in found:
            raise ValueError(f"{name} is set twice in the SDC")
        found[name] = float(value)
    return found


def rows(config_text):
    return {row["name"]: row for row in tomllib.loads(config_text).get("spec", [])}


# Each timing assumption of the SDC is held by a row of the bench that measures it, with the same
# number, so that neither can move alone.
PAIRS = [
    ("retime_cq", "tdc_retime_cq", "max", lambda value: value),
    ("dac_tap_slow", "dac_clock_slow", "min", lambda value: value),
    ("dac_tap_fast", "dac_clock_fast", "min", lambda value: value),
    ("div_period", "div_clk_period", "max", lambda value: 8e3 / value),   # ring MHz from div_clk ns
]


@pytest.mark.parametrize("variable, row, bound, convert", PAIRS, ids=[pair[0] for pair in PAIRS])
def test_sdc_assumption_is_a_row(variable, row, bound, convert):
    numbers = sdc_numbers(SDC.read_text())
    spec = rows(CONFIG.read_text())
    assert variable in numbers, f"the SDC sets no {variable}"
    assert row in spec, f"signoff/gemline.toml has no row {row}"
    assert spec[row][bound] == pytest.approx(convert(numbers[variable]))


def test_repeated_variable_fails():
    with pytest.raises(ValueError):
        sdc_numbers("set a 1.0\nset a 2.0\n")


def test_numbers_only_at_line_start():
    assert sdc_numbers("set period 12.8 ;# clk_ref\n  # set x 1\nset name word\n") == {"period": 12.8}
