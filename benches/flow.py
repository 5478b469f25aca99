#!/usr/bin/env python3
import argparse
import fcntl
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
from spice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = REPO / "flow" / "run.sh"
SDC = REPO / "flow" / "mdll_ctrl.sdc"
WORK = REPO / "build" / "flow"
FLOW_CORES = 2                    # the flow's NUM_CORES, held from the pool while it runs
ACTIVITY_CASE = "lock_and_track"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


# PARSERS

def parse_drc_report(text):
    """Violations in a detailed-route DRC report, one 'violation type:' line each."""
    if text is None:
        raise BenchError("no detailed-route DRC report")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise BenchError(f"DRC report: unreadable first line {lines[0]!r}")
    return sum(line.startswith("violation type:") for line in lines)


def parse_antennas(text):
    """Net and pin violations from check_antennas' summary, which must appear once each."""
    if text is None:
        raise BenchError("no antenna check output")
    found = {}
    for kind in ("net", "pin"):
        hits = re.findall(rf"Found (\d+) {kind} violations", text)
        if len(hits) != 1:
            raise BenchError(f"antenna check: {len(hits)} summaries of {kind} violations")
        found[kind] = int(hits[0])
    return found["net"] + found["pin"]


def parse_figures(text, names):
    """The named 'name = number' lines printed by a report script, each exactly once."""
    if text is None:
        raise BenchError("no report")
    values = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(hits) != 1:
            raise BenchError(f"report: {len(hits)} lines for {name}")
        if not re.fullmatch(NUMBER, hits[0]):
            raise BenchError(f"report: {name} = {hits[0]} is no number")
        values[name] = float(hits[0])
    return values


# OpenSTA's counts of pins past their Liberty's max slew, capacitance and fanout, which the route
# row counts with the detailed router's DRC and the antennas
CHECK_TYPES = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


def check_type_violations(figures):
    """The three check-type counts of one corner, each a whole number at or above zero."""
    found = {}
    for name in CHECK_TYPES:
        value = figures[name]
        if value < 0 or value != int(value):
            raise BenchError(f"report: {name} = {value} is no count")
        found[name] = int(value)
    return found


def parse_power(text):
    """Total power in mW from the Total row of report_power, whose columns are in watts."""
    if text is None:
        raise BenchError("no power report")
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise BenchError(f"power report: {len(rows)} Total rows")
    fields = rows[0]
    if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
        raise BenchError(f"power report: unreadable Total row {' '.join(fields)!r}")
    internal, switching, leakage, total = (float(field) for field in fields[1:5])
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise BenchError(f"power report: columns do not add up to {total}")
    return total * 1e3


def read_if_there(path):
    path = Path(path)
    return path.read_text(errors="replace") if path.is_file() else None


# VCD ACTIVITY

def vcd_activity(text, scope, after=None):
    """{signal bit: (transitions a second, duty)} for every bit under scope (dotted path).

    Names are dotted below the scope, with [i] for a bit of a vector, as the flat netlist
    names its registers. With after (a bit's name below the scope) only the time from that
    bit's first rise to the end counts.
    """
    lines = iter(text.splitlines())
    stack, ids, timescale = [], {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            body = " ".join(words[1:]) if len(words) > 1 else next(lines)
            match = re.match(r"\s*(\d+)\s*(s|ms|us|ns|ps|fs)", body)
            if not match:
                raise BenchError(f"VCD: unreadable timescale {body!r}")
            timescale = int(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                         "fs": 1e-15}[match[2]]
        elif words[0] == "$scope":
            stack.append(words[2])
        elif words[0] == "$upscope":
            stack.pop()
        elif words[0] == "$var":
            path = ".".join(stack)
            if path == scope or path.startswith(scope + "."):
                below = path[len(scope) + 1:]
                name = (below + "." if below else "") + words[4]
                width = int(words[2])
                bounds = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", words[5]) if len(words) > 6 else None
                if bounds:
                    low = int(bounds[2] if bounds[2] is not None else bounds[1])
                    bits = [f"{name}[{low + index}]" for index in range(width)]
                else:
                    bits = [name] if width == 1 else [f"{name}[{index}]" for index in range(width)]
                ids.setdefault(words[3], []).append(bits)
        elif words[0] == "$enddefinitions":
            break
    if timescale is None or not ids:
        raise BenchError(f"VCD: no timescale or no signals under {scope}")

    state, toggles, high, since = {}, {}, {}, {}
    now, start = 0, None if after else 0

    def change(code, bit_values):
        nonlocal start
        for bits in ids[code]:
            values = bit_values.rjust(len(bits), bit_values[0] if bit_values[0] in "xz" else "0")
            for bit, value in zip(bits, reversed(values[-len(bits):])):
                old = state.get(bit)
                if old == "1":
                    high[bit] = high.get(bit, 0) + now - since[bit]
                if old in ("0", "1") and value in ("0", "1") and value != old:
                    toggles[bit] = toggles.get(bit, 0) + 1
                state[bit], since[bit] = value, now
                if start is None and bit == after and value == "1":
                    # the window opens here: what came before is forgotten
                    start = now
                    toggles.clear()
                    high.clear()
                    for name in since:
                        since[name] = now

    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
        elif line[0] in "bBrR":
            value, code = line[1:].split()
            if code in ids and line[0] in "bB":
                change(code, value.lower())
        elif line[1:] in ids:
            change(line[1:], line[0].lower())
    if start is None:
        raise BenchError(f"VCD: {after} never rises")
    if now == start:
        raise BenchError("VCD: no time passes")
    for bit, value in state.items():
        if value == "1":
            high[bit] = high.get(bit, 0) + now - since[bit]
    seconds = (now - start) * timescale
    return {bit: (toggles.get(bit, 0) / seconds, high.get(bit, 0) / (now - start)) for bit in state}


# FLOPS CLOCKED IN LOCK

def parse_registers(text):
    """{register: clock source} from the 'register NAME SOURCE' lines of the clock trace; the source is
    a clock port or a clock gate's instance."""
    if text is None:
        raise BenchError("no clock trace")
    registers = {}
    for line in text.splitlines():
        if not line.startswith("register "):
            continue
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"clock trace: unreadable line {line!r}")
        name, source = words[1], words[2]
        if source.startswith(("none", "unknown", "loop")):
            raise BenchError(f"clock trace: {name} has no clock source ({source})")
        registers[name] = source
    if not registers:
        raise BenchError("clock trace: no register")
    return registers


def clocked_in_lock(registers, lock_activity, ports=("clk_ref", "div_clk")):
    """Registers whose clock runs in lock: those on a clock port, and those behind a gate whose gated
    clock toggles in the lock window. A gate's instance (a kit_gate under the RTL's clock_gate) names its
    gated clock in the VCD."""
    count = 0
    for source in registers.values():
        if source in ports:
            count += 1
            continue
        gate = source.replace("\\", "")
        if not gate.endswith(".kit_gate"):
            raise BenchError(f"clock trace: {source} is neither a clock port nor a clock gate")
        clock = gate.removesuffix(".kit_gate") + ".gclk"
        if clock not in lock_activity:
            raise BenchError(f"VCD: no {clock} for the gate {source}")
        count += lock_activity[clock][0] > 0
    return count


def activity_tcl(activity):
    """Tcl that sets each port's and each register output's activity from the VCD."""
    lines = ["set vcd_activity {"]
    for bit, (density, duty) in sorted(activity.items()):
        lines.append(f"    {{{bit}}} {{{density:.6g} {duty:.6g}}}")
    lines.append("}")
    lines.append(ACTIVITY_APPLY)
    return "\n".join(lines) + "\n"


ACTIVITY_APPLY = r"""
# densities are in transitions a second, and the command takes them in the session's time unit
set per_unit [sta::time_ui_sta 1.0]
set annotated 0
set clock_ports {}
foreach clock [all_clocks] {
    foreach source [get_property $clock sources] { lappend clock_ports [get_full_name $source] }
}
foreach port [get_ports *] {
    set name [get_full_name $port]
    if {[get_property $port direction] ne "input" || ![dict exists $vcd_activity $name]} continue
    if {$name in $clock_ports} continue
    lassign [dict get $vcd_activity $name] density duty
    set_power_activity -input_ports $port -density [expr {$density * $per_unit}] -duty $duty
    incr annotated
}
foreach cell [get_cells *] {
    set name [string map {\\ {}} [get_full_name $cell]]
    if {![regexp {^(.*)\$_[A-Z0-9_]+_$} $name -> signal]} continue
    if {![dict exists $vcd_activity $signal]} continue
    lassign [dict get $vcd_activity $signal] density duty
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        set_power_activity -pins $pin -density [expr {$density * $per_unit}] -duty $duty
    }
    incr annotated
}
puts "vcd_annotated = $annotated"
"""


def record_activity(folder):
    """Runs the logic bench's preset entry with a VCD of mdll_ctrl; returns the VCD's path."""
    import logic as logic_bench
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "activity.vcd"
    dumper = folder / "flow_dump.sv"
    dumper.write_text(
        "module flow_dump;\n"
        f"    initial begin\n        $dumpfile(\"{vcd}\");\n        $dumpvars(0, logic_harness.dut);\n    end\n"
        "endmodule\n")
    # The runner passes vvp -none without waves, which silences $dumpvars, and FST with them,
    # which OpenSTA can't read, so its command asks for VCD instead.
    class VcdIcarus(type(get_runner("icarus"))):
        def _test_command(self):
            return [["-vcd" if word == "-none" else word for word in command] for command in super()._test_command()]

    sources = sorted((REPO / "rtl").glob("*.sv"))
    runner = VcdIcarus()
    try:
        with cores.held():
            runner.build(sources=[*sources, logic_bench.HARNESS, dumper], hdl_toplevel=logic_bench.TOPLEVEL,
                         build_dir=folder / "build", build_args=["-g2012", "-s", "flow_dump"],
                         timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the cocotb build failed ({error})")
    outcome = logic_bench.run_cases(runner, folder, [ACTIVITY_CASE])
    if outcome[ACTIVITY_CASE] is not None:
        raise BenchError(f"{ACTIVITY_CASE} failed: {outcome[ACTIVITY_CASE]}")
    if not vcd.is_file():
        raise BenchError(f"{ACTIVITY_CASE} wrote no VCD")
    return vcd


# OPENROAD SESSIONS

LOAD = """
read_liberty {lib}
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
set ::clock_tree_built 1
set ::dac_tap_corner {corner}
read_sdc {sdc}
set_propagated_clock [all_clocks]
"""

TIMING = LOAD + """
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
set tdc [get_ports {{tdc_q[*] tdc_cal}}]
proc worst {{side args}} {{
    set slacks {{}}
    foreach end [find_timing_paths -path_delay $side -group_path_count 1 {{*}}$args] {{
        lappend slacks [$end slack]
    }}
    if {{![llength $slacks]}} {{ return "none" }}
    return [format %.4f [sta::time_sta_ui [tcl::mathfunc::min {{*}}$slacks]]]
}}
puts "setup_slack_ns = [worst max]"
puts "hold_slack_ns = [worst min]"
puts "setup_slack_tdc_ns = [worst max -from $tdc]"
set words [lindex [find_timing_paths -path_delay max -to [get_ports {{band[*] dac[*]}}]] 0]
puts "dac_word_pin = [get_full_name [[$words vertex] pin]]"
puts "dac_word_arrival_ns = [format %.4f [sta::time_sta_ui [$words data_arrival_time]]]"
puts "dac_word_slack_ns = [format %.4f [sta::time_sta_ui [$words slack]]]"
set_false_path -from $tdc
puts "setup_slack_other_ns = [worst max]"
"""

CLOCK_TRACE = """
read_db {odb}
# Each register's clock pin is followed back through the tree's buffers to a port or a clock gate.
proc clock_source {{iterm}} {{
    for {{set step 0}} {{$step < 64}} {{incr step}} {{
        set net [$iterm getNet]
        if {{$net eq "NULL"}} {{ return none }}
        foreach bterm [$net getBTerms] {{ return [$bterm getName] }}
        set driver ""
        foreach other [$net getITerms] {{ if {{[$other isOutputSignal]}} {{ set driver $other }} }}
        if {{$driver eq ""}} {{ return none }}
        set inst [$driver getInst]
        set master [[$inst getMaster] getName]
        if {{[string match *dlclkp* $master]}} {{ return [$inst getName] }}
        set inputs {{}}
        foreach other [$inst getITerms] {{ if {{[$other isInputSignal]}} {{ lappend inputs $other }} }}
        if {{[llength $inputs] != 1}} {{ return unknown:$master }}
        set iterm [lindex $inputs 0]
    }}
    return loop
}}
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    if {{![$master isSequential] || [string match *dlclkp* [$master getName]]}} continue
    set clock [$inst findITerm CLK]
    if {{$clock eq "NULL"}} {{ puts "register [$inst getName] none"; continue }}
    puts "register [$inst getName] [clock_source $clock]"
}}
"""

ANTENNA = """
read_db {odb}
check_antennas -verbose
"""

POWER = LOAD + """
{activity}
report_activity_annotation
report_power -digits 6
"""


def timing_session(corner, lib, files):
    """The timing session of one Liberty corner, which times the DAC tap at its own analog corner."""
    if corner not in CORNERS:
        raise BenchError(f"no DAC tap for the corner {corner}")
    return TIMING.format(lib=lib, corner=corner, **files)


def openroad(folder, name, script):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    with cores.held():
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                                cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"openroad {name} failed ({result.returncode}); see {folder / name}.log")
    return result.stdout


def flow_variables(names):
    """Values of the flow's own make variables, as the flow script sets them."""
    result = subprocess.run([str(FLOW_SCRIPT), *(f"print-{name}" for name in names)], capture_output=True,
                            text=True, env=flow_environment())
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise BenchError("flow variables not found: " + ", ".join(missing or names))
    return values


# FLOW

def flow_environment(work=None):
    environment = {**os.environ, "FLOW_CORES": str(FLOW_CORES)}
    if work is not None:
        environment["FLOW_WORK"] = str(work)
    return environment


def run_flow(folder, work):
    """Runs the flow from scratch; returns its CPU seconds (user plus system) and wall seconds."""
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    try:
        pool = cores.count()
    except ValueError as error:
        raise BenchError(str(error))
    if FLOW_CORES > pool:
        raise BenchError(f"the flow's {FLOW_CORES} threads don't fit a pool of {pool} cores")
    with cores.held(FLOW_CORES):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        with open(folder / "flow.log", "w") as log:
            result = subprocess.run([str(FLOW_SCRIPT)], stdout=log, stderr=subprocess.STDOUT,
                                    env=flow_environment(work))
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "".join((folder / "flow.log").read_text(errors="replace").splitlines(True)[-30:])
        raise BenchError(f"the flow failed ({result.returncode}):\n{tail}")
    return cpu, wall


def main():
    parser = argparse.ArgumentParser(description="The stock OpenROAD flow on mdll_ctrl, timed and its power read.")
    parser.add_argument("--no-flow", action="store_true", help="report on the last run's results")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="flow_"))

    try:
        work = Path(os.environ.get("FLOW_WORK", WORK)).resolve()
        work.mkdir(parents=True, exist_ok=True)
        # A second run into the same folder would wipe this one's results midway, so runs take turns.
        lock = open(work / ".lock", "w")
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not args.no_flow:
            cpu, wall = run_flow(folder, work)
            print(f"# flow: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes of wall time")
        os.environ["FLOW_WORK"] = str(work)
        variables = flow_variables(["RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES",
                                    "RCX_RULES"])
        results, reports = Path(variables["RESULTS_DIR"]), Path(variables["REPORTS_DIR"])
        odb = results / "6_final.odb"
        if not odb.is_file():
            raise BenchError(f"{odb}: no such file")
        files = dict(odb=odb, sdc=SDC, rcx=variables["RCX_RULES"])

        drc = parse_drc_report(read_if_there(reports / "5_route_drc.rpt"))
        antennas = parse_antennas(openroad(folder, "antennas", ANTENNA.format(**files)))

        checked = {}
        for corner in CORNERS:
            lib = variables[f"{corner.upper()}_LIB_FILES"]
            if len(lib.split()) != 1:
                raise BenchError(f"{corner}: one Liberty file expected, got {lib}")
            text = openroad(folder, f"timing_{corner}", timing_session(corner, lib, files))
            figures = parse_figures(text, ["setup_slack_ns", "hold_slack_ns", "setup_slack_tdc_ns",
                                           "setup_slack_other_ns", "dac_word_arrival_ns", "dac_word_slack_ns",
                                           *CHECK_TYPES])
            checked[corner] = check_type_violations(figures)
            print(f"# {corner}: worst setup from tdc_q and tdc_cal {figures['setup_slack_tdc_ns']:.3f} ns, "
                  f"from every other start {figures['setup_slack_other_ns']:.3f} ns")
            print(f"# {corner}: DAC and band words at the tap of its own corner, latest arrival "
                  f"{figures['dac_word_arrival_ns']:.3f} ns, slack {figures['dac_word_slack_ns']:.3f} ns")
            print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
            print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")

        print(f"# route DRC {drc}, antenna {antennas}; max slew, capacitance and fanout "
              + ", ".join(f"{' '.join(str(count) for count in checked[corner].values())} at {corner}"
                          for corner in CORNERS))
        print(f"violations = {drc + antennas + sum(sum(found.values()) for found in checked.values())}")

        registers = parse_registers(openroad(folder, "clock_trace", CLOCK_TRACE.format(**files)))

        # The count in lock needs the VCD, so without it the bench stops here.
        try:
            vcd = record_activity(folder / "activity")
        except ImportError as error:
            raise BenchError(f"no VCD of {ACTIVITY_CASE} ({error})")
        text = vcd.read_text()
        activity = vcd_activity(text, "logic_harness.dut")
        print(f"flops = {len(registers)}")
        print(f"flops_clocked_in_lock = {clocked_in_lock(registers, vcd_activity(text, 'logic_harness.dut', 'locked'))}")
        setting = activity_tcl(activity)
        source = f"activity from a VCD of the logic bench's {ACTIVITY_CASE} case"
        lib = variables["LIB_FILES"].split()[0]
        text = openroad(folder, "power", POWER.format(lib=lib, corner="slow", activity=setting, **files))
        if "vcd_annotated" in setting and parse_figures(text, ["vcd_annotated"])["vcd_annotated"] < 1:
            raise BenchError("the VCD annotated no pin")
        print(f"# power: typical Liberty, 78.125 MHz, {source}")
        print(f"power_mw = {parse_power(text):.4f}")
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
