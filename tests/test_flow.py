import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from spice_run import BenchError  # noqa: E402

DRC_REPORT = """\
violation type: Short
    srcs: net812 net813
    congestion information: 
    bbox = ( 101.2, 40.5 ) - ( 101.4, 40.7 ) on Layer met1
violation type: EOL spacing
    srcs: net5 PIN/VPWR
    bbox = ( 20.1, 3.3 ) - ( 20.3, 3.6 ) on Layer li1
"""

ANTENNA_REPORT = """\
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""

TIMING_REPORT = """\
worst slack ...
setup_slack_ns = -0.2500
hold_slack_ns = 0.0420
"""

POWER_REPORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-04   2.00e-05   1.00e-09   1.20e-04  60.0%
Combinational          3.00e-05   5.00e-05   1.00e-09   8.00e-05  40.0%
----------------------------------------------------------------
Total                  1.30e-04   7.00e-05   2.00e-09   2.00e-04 100.0%
                          65.0%      35.0%       0.0%
"""

VCD = """\
$timescale 1ps $end
$scope module logic_harness $end
$var reg 1 ! ref_clk $end
$scope module dut $end
$var wire 1 " clk_ref $end
$var wire 2 # code [1:0] $end
$scope module filter $end
$var reg 3 $ acc [2:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
0"
b00 #
b000 $
#500
1"
b01 #
b100 $
#1000
0"
b10 #
#2000
"""


# DRC
def test_drc_counts_each_violation():
    assert flow.parse_drc_report(DRC_REPORT) == 2


def test_drc_empty_report_is_clean():
    assert flow.parse_drc_report("") == 0


def test_drc_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        flow.parse_drc_report(None)
    with pytest.raises(BenchError):
        flow.parse_drc_report("%%% truncated @@@\nviolation type: Short\n")


# ANTENNAS
def test_antennas_add_nets_and_pins():
    assert flow.parse_antennas(ANTENNA_REPORT) == 8


def test_antennas_need_both_summaries():
    with pytest.raises(BenchError):
        flow.parse_antennas("[INFO ANT-0002] Found 3 net violations.\n")
    with pytest.raises(BenchError):
        flow.parse_antennas(None)


# SLACK
def test_slack_lines_read_with_sign():
    values = flow.parse_figures(TIMING_REPORT, ["setup_slack_ns", "hold_slack_ns"])
    assert values == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.042}


def test_slack_missing_garbled_or_twice_fails():
    with pytest.raises(BenchError):
        flow.parse_figures("hold_slack_ns = 0.1\n", ["setup_slack_ns"])
    with pytest.raises(BenchError):
        flow.parse_figures("setup_slack_ns = INF\n", ["setup_slack_ns"])
    with pytest.raises(BenchError):
        flow.parse_figures("setup_slack_ns = 1\nsetup_slack_ns = 2\n", ["setup_slack_ns"])
    with pytest.raises(BenchError):
        flow.parse_figures(None, ["setup_slack_ns"])


# POWER
def test_power_total_in_milliwatts():
    assert flow.parse_power(POWER_REPORT) == pytest.approx(0.2)


def test_power_garbled_or_missing_fails():
    with pytest.raises(BenchError):
        flow.parse_power(POWER_REPORT.replace("2.00e-04", "-nan"))
    with pytest.raises(BenchError):
        flow.parse_power(POWER_REPORT.replace("2.00e-04 100.0%", "9.00e-04 100.0%"))
    with pytest.raises(BenchError):
        flow.parse_power(POWER_REPORT.replace("Total", "Totl"))
    with pytest.raises(BenchError):
        flow.parse_power(None)


# VCD ACTIVITY
def test_vcd_density_and_duty():
    activity = flow.vcd_activity(VCD, "logic_harness.dut")
    seconds = 2000e-12
    density, duty = activity["clk_ref"]
    assert density == pytest.approx(2 / seconds)
    assert duty == pytest.approx(0.25)
    assert activity["code[0]"] == (pytest.approx(2 / seconds), pytest.approx(0.25))
    assert activity["code[1]"] == (pytest.approx(1 / seconds), pytest.approx(0.5))
    assert activity["filter.acc[2]"] == (pytest.approx(1 / seconds), pytest.approx(0.75))
    assert activity["filter.acc[0]"] == (0.0, 0.0)
    assert "ref_clk" not in activity


def test_vcd_without_scope_or_time_fails():
    with pytest.raises(BenchError):
        flow.vcd_activity(VCD, "logic_harness.nothing")
    with pytest.raises(BenchError):
        flow.vcd_activity(VCD.split("#500")[0].replace("#0\n", ""), "logic_harness.dut")


# FLOW CORES
FAKE_FLOW = """\
#!{python}
import fcntl, os, sys
from pathlib import Path
free = 0
for index in range(int(os.environ["GEMLINE_CORES"])):
    with open(Path(os.environ["GEMLINE_CORE_DIR"]) / f"core{{index}}", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            free += 1
        except BlockingIOError:
            pass
for argument in sys.argv[1:]:
    print(argument.removeprefix("print-") + ": " + os.environ.get("FLOW_CORES", ""))
print(f"free={{free}} flow_cores={{os.environ.get('FLOW_CORES')}} work={{os.environ.get('FLOW_WORK')}}")
sys.exit({status})
"""


def fake_flow(monkeypatch, tmp_path, status=0, pool=None):
    script = tmp_path / "run.sh"
    script.write_text(FAKE_FLOW.format(python=sys.executable, status=status))
    script.chmod(0o755)
    monkeypatch.setattr(flow, "FLOW_SCRIPT", script)
    (tmp_path / "cores").mkdir()
    monkeypatch.setenv("GEMLINE_CORE_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("GEMLINE_CORES", str(pool if pool is not None else flow.FLOW_CORES))
    monkeypatch.delenv("FLOW_CORES", raising=False)
    (tmp_path / "run").mkdir()
    (tmp_path / "work").mkdir()
    return tmp_path / "run", tmp_path / "work"


def test_flow_holds_its_cores_and_passes_the_count(monkeypatch, tmp_path):
    count = flow.FLOW_CORES
    folder, work = fake_flow(monkeypatch, tmp_path, pool=count + 1)
    flow.run_flow(folder, work)
    assert (folder / "flow.log").read_text().split() == ["free=1", f"flow_cores={count}", f"work={work}"]
    with flow.cores.held(count + 1):
        pass


def test_flow_variables_get_the_count(monkeypatch, tmp_path):
    fake_flow(monkeypatch, tmp_path)
    assert flow.flow_variables(["NUM_CORES"]) == {"NUM_CORES": str(flow.FLOW_CORES)}


def test_failed_flow_fails_and_frees_its_cores(monkeypatch, tmp_path):
    folder, work = fake_flow(monkeypatch, tmp_path, status=3)
    with pytest.raises(BenchError):
        flow.run_flow(folder, work)
    with flow.cores.held(flow.FLOW_CORES):
        pass


def test_flow_beyond_the_pool_fails(monkeypatch, tmp_path):
    folder, work = fake_flow(monkeypatch, tmp_path, pool=flow.FLOW_CORES - 1)
    with pytest.raises(BenchError):
        flow.run_flow(folder, work)
    assert not (folder / "flow.log").exists()


def test_flow_script_needs_the_count(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_CORES"}
    result = subprocess.run([str(flow.REPO / "flow" / "run.sh"), "print-NUM_CORES"], capture_output=True,
                            text=True, env={**environment, "FLOW_WORK": str(tmp_path)})
    assert result.returncode != 0
    assert "FLOW_CORES" in result.stderr


def test_openroad_session_holds_one_core_and_one_thread(monkeypatch, tmp_path):
    fake_flow(monkeypatch, tmp_path, pool=2)
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "openroad").write_text((tmp_path / "run.sh").read_text().replace(
        'print(f"free=', 'print(" ".join(sys.argv[1:5]))\nprint(f"free='))
    (tool / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    output = flow.openroad(tmp_path / "run", "session", "puts hello\n")
    assert output.splitlines()[-2] == "-no_init -no_splash -threads 1"
    assert output.splitlines()[-1].startswith("free=1 ")
    assert (tmp_path / "run" / "session.tcl").read_text() == "puts hello\n"


def test_failed_openroad_session_fails(monkeypatch, tmp_path):
    fake_flow(monkeypatch, tmp_path, status=1)
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "openroad").write_text((tmp_path / "run.sh").read_text())
    (tool / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    with pytest.raises(BenchError):
        flow.openroad(tmp_path / "run", "session", "puts hello\n")


def test_check_type_violations_counted():
    text = ("max_slew_violations = 3\nmax_capacitance_violations = 0\nmax_fanout_violations = 2\n")
    figures = flow.parse_figures(text, list(flow.CHECK_TYPES))
    assert flow.check_type_violations(figures) == {"max_slew_violations": 3, "max_capacitance_violations": 0,
                                                   "max_fanout_violations": 2}
    with pytest.raises(BenchError, match="no count"):
        flow.check_type_violations({**figures, "max_fanout_violations": 1.5})
    with pytest.raises(BenchError, match="no count"):
        flow.check_type_violations({**figures, "max_slew_violations": -1})
    # a report without the fanout count cannot be judged
    with pytest.raises(BenchError, match="0 lines for max_fanout_violations"):
        flow.parse_figures(text.replace("max_fanout_violations = 2\n", ""), list(flow.CHECK_TYPES))


# WINDOW FROM THE FIRST LOCK
def test_vcd_window_opens_at_the_first_rise():
    activity = flow.vcd_activity(VCD, "logic_harness.dut", after="clk_ref")
    seconds = 1500e-12
    assert activity["clk_ref"] == (pytest.approx(1 / seconds), pytest.approx(500 / 1500))
    assert activity["code[1]"] == (pytest.approx(1 / seconds), pytest.approx(1000 / 1500))
    # a change in the same time step as the rise falls inside the window
    assert activity["filter.acc[2]"] == (pytest.approx(1 / seconds), pytest.approx(1.0))


def test_vcd_window_needs_its_rise():
    with pytest.raises(BenchError, match="never rises"):
        flow.vcd_activity(VCD, "logic_harness.dut", after="filter.acc[0]")


# FLOPS CLOCKED IN LOCK
CLOCK_TRACE = """\
OpenROAD banner
register state\\[0\\]$_DFF_PN0_ clk_ref
register regs.ki\\[1\\]$_DFF_PN1_ regs.write_gate.kit_gate
register filter.sums\\[3\\]\\[2\\]$_DFF_PN0_ clk_ref
register monitor.lost$_DFF_PN0_ div_clk
register calibration.frames\\[0\\]$_DFF_PN0_ calibration.counter_gate.kit_gate
register track.frames\\[0\\]$_DFF_PN0_ track_gate.kit_gate
"""


def test_registers_and_their_clocks():
    registers = flow.parse_registers(CLOCK_TRACE)
    assert len(registers) == 6
    activity = {"regs.write_gate.gclk": (0.0, 0.0), "calibration.counter_gate.gclk": (0.0, 0.0),
                "track_gate.gclk": (7.8e7, 0.5)}
    assert flow.clocked_in_lock(registers, activity) == 4


def test_clock_trace_gaps_fail():
    with pytest.raises(BenchError, match="no clock source"):
        flow.parse_registers(CLOCK_TRACE + "register lonely$_DFF_P_ none\n")
    with pytest.raises(BenchError, match="no register"):
        flow.parse_registers("OpenROAD banner\n")
    with pytest.raises(BenchError):
        flow.parse_registers(None)
    registers = flow.parse_registers(CLOCK_TRACE)
    with pytest.raises(BenchError, match="no track_gate.gclk"):
        flow.clocked_in_lock(registers, {"regs.write_gate.gclk": (0.0, 0.0),
                                         "calibration.counter_gate.gclk": (0.0, 0.0)})
    with pytest.raises(BenchError, match="neither"):
        flow.clocked_in_lock({"x": "clkbuf_0_clk_ref"}, {})


# DAC TAP AT EACH CORNER
# Every command of the session other than the SDC's own Tcl is recorded and
# passed over, so the session runs in a bare Tcl up to its read_sdc.
SDC_HARNESS = r"""
rename source tcl_source
proc source {path} {
    if {[string match */signoff/sdc.tcl $path]} return
    uplevel #0 [list tcl_source $path]
}
proc read_sdc {path} { uplevel #0 [list source $path]; puts "dac_budget = $::dac_budget"; exit 0 }
proc unknown {command args} {
    if {$command eq "set_output_delay" && [string match {*dac*} [lindex $args end]]} {
        set at [lsearch -exact $args -max]
        if {$at >= 0} { set ::dac_budget [lindex $args $at+1] }
    }
    return [lindex $args end]
}
"""


def sdc_value(name):
    text = flow.SDC.read_text()
    hits = re.findall(rf"^set {name}\s+(\S+)", text, re.MULTILINE)
    assert len(hits) == 1, name
    return float(hits[0])


def run_session(session):
    before_read = session.split("read_sdc")[0] + "read_sdc " + session.split("read_sdc")[1].splitlines()[0]
    script = SDC_HARNESS + "if {[catch {\n" + before_read + "\n} message]} { puts $message; exit 1 }\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("corner", flow.CORNERS)
def test_each_corner_times_the_tap_of_its_own_corner(corner):
    files = dict(odb="design.odb", sdc=flow.SDC, rcx="rules")
    session = flow.timing_session(corner, "cells.lib", files)
    status, output = run_session(session)
    assert status == 0, output
    budget = sdc_value("period") - sdc_value(f"dac_tap_{corner}") + sdc_value("dac_setup")
    assert flow.parse_figures(output, ["dac_budget"])["dac_budget"] == pytest.approx(budget)


def test_the_flow_reads_the_slow_tap():
    status, output = run_session(f"read_sdc {flow.SDC}\n")
    assert status == 0, output
    budget = sdc_value("period") - sdc_value("dac_tap_slow") + sdc_value("dac_setup")
    assert flow.parse_figures(output, ["dac_budget"])["dac_budget"] == pytest.approx(budget)


def test_unknown_tap_corner_fails():
    status, output = run_session(f"set ::dac_tap_corner typical\nread_sdc {flow.SDC}\n")
    assert status != 0
    assert "not slow or fast" in output
    with pytest.raises(BenchError):
        flow.timing_session("typical", "cells.lib", dict(odb="design.odb", sdc=flow.SDC, rcx="rules"))
