import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
RTL = REPO / "rtl"
LOGIC_BENCH = REPO / "benches" / "logic.py"

sys.path.insert(0, str(REPO / "benches"))
import cosim  # noqa: E402
import logic  # noqa: E402
from spice_run import BenchError  # noqa: E402

sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests" / "logic"))
import plant_truth  # noqa: E402
from model import frames as model_frames  # noqa: E402

# Each script line is "op a b": 1 writes b to register a, 2 runs one frame
# with a ones on tdc_q, 3 reads register a. Writes and frames take one
# clk_ref edge each and print the outputs after it.
FRAME_BENCH = r"""
`timescale 1ns/1ps
module frame_bench;
    logic        clk_ref   = 1'b0;
    logic        rst_n;
    logic        rate_sel  = 1'b0;
    logic [7:0]  tdc_q     = 8'h0F;
    logic        tdc_cal   = 1'b0;
    logic        div_clk   = 1'b0;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [5:0]  band;
    logic [5:0]  dac;
    logic [31:0] trim;
    logic [4:0]  ofs;
    logic        inj_en;
    logic        cal_tie;
    logic        locked;
    logic        cal_fail;
    logic        ref_lost;
    int          script;
    int          op;
    int          a;
    int          b;

    mdll_ctrl dut (.*);

    task automatic clock();
        #6.4 clk_ref = 1'b1;
        #6.4 clk_ref = 1'b0;
        $display("edge dac=%0d locked=%0d inj_en=%0d band=%0d trim=%h ofs=%0d",
                 dac, locked, inj_en, band, trim, ofs);
    endtask

    initial begin
        #0.5 rst_n = 1'b0;
        clock();
        clock();
        rst_n = 1'b1;
        script = $fopen("script.txt", "r");
        while ($fscanf(script, "%d %d %d", op, a, b) == 3) begin
            case (op)
                1: begin
                    reg_addr  = a[3:0];
                    reg_wdata = b[7:0];
                    reg_we    = 1'b1;
                    clock();
                    reg_we    = 1'b0;
                end
                2: begin
                    tdc_q = 8'((9'd1 << a) - 9'd1);
                    clock();
                end
                3: begin
                    reg_addr = a[3:0];
                    #1 $display("read %0d %0d", a, reg_rdata);
                end
                default: $fatal(1, "bad script line");
            endcase
        end
        $finish;
    end
endmodule
"""

WRITE, FRAME, READ = 1, 2, 3
CTRL, BAND, DAC, KI, TRIM01, OFS, STATUS, DAC_NOW = 0x0, 0x1, 0x2, 0x3, 0x4, 0x8, 0xC, 0xD


def run_script(folder, ops, rtl=RTL):
    """Run the ops on mdll_ctrl; return the outputs after each write or frame and the reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "frame_bench.sv").write_text(FRAME_BENCH)
    (folder / "script.txt").write_text("".join(f"{op} {a} {b}\n" for op, a, b in ops))
    sources = [str(path) for path in sorted(Path(rtl).glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "frame_bench", "-o", "bench.vvp", *sources, "frame_bench.sv"],
                   cwd=folder, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True)

    edges, reads = [], []
    for line in run.stdout.splitlines():
        if line.startswith("edge "):
            fields = dict(item.split("=") for item in line.split()[1:])
            edges.append({name: int(value, 16 if name == "trim" else 10) for name, value in fields.items()})
        elif line.startswith("read "):
            reads.append(int(line.split()[2]))
    edges = edges[2:]
    assert len(edges) == sum(op != READ for op, _, _ in ops)
    return edges, reads


def preset(ki, dac, band=32, trim=0x88888888, ofs=8):
    ops = [(WRITE, KI, ki), (WRITE, DAC, dac), (WRITE, BAND, band), (WRITE, OFS, ofs)]
    ops += [(WRITE, TRIM01 + n, (trim >> (8 * n)) & 0xFF) for n in range(4)]
    return ops + [(WRITE, CTRL, 1)]


def frames(ones, count):
    return [(FRAME, ones, 0)] * count


def after_preset(ops, edges):
    """Outputs after each frame that follows the last preset write."""
    written = [op for op, _, _ in ops if op != READ]
    last = max(n for n, (op, a, b) in enumerate(ops) if (op, a) == (WRITE, CTRL) and b & 1)
    start = sum(1 for op, _, _ in ops[: last + 1] if op != READ)
    assert all(op == FRAME for op in written[start:])
    return edges[start:]


def expected_dac(start, ki, ones, count):
    """dac after each frame, from the accumulator's definition (start at code + 1/2)."""
    acc = start + 0.5
    codes = []
    for _ in range(count):
        acc = min(max(acc + ki / 16 * (ones - 4), 0), 63 + 15 / 16)
        codes.append(math.floor(acc))
    return codes


def check_direction(edges, start):
    """Code +4 at Ki = 1/4 must raise dac by exactly one code a frame."""
    assert [edge["dac"] for edge in edges] == [start + n for n in range(1, len(edges) + 1)]


def mutate(tmp_path, file, old, new):
    """Copy the RTL into tmp_path with one exact replacement in one file."""
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    text = (copy / file).read_text()
    assert text.count(old) == 1, f"{old!r} not found exactly once in {file}"
    (copy / file).write_text(text.replace(old, new))
    return copy


def logic_bench(tmp_path, rtl=RTL, options=("--reset-only",)):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "signoff"))
    return subprocess.run([sys.executable, str(LOGIC_BENCH), "--rtl", str(rtl), *options],
                          env=env, capture_output=True, text=True)


def figures(result):
    """The bench's "name = value" lines."""
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("#"):
            found[name] = int(value)
    return found


# FILTER
def test_one_code_a_frame_at_plus_four(tmp_path):
    ops = preset(ki=4, dac=20) + frames(8, 12)
    edges, _ = run_script(tmp_path, ops)
    check_direction(after_preset(ops, edges), 20)


def test_one_code_a_frame_down_at_minus_four(tmp_path):
    ops = preset(ki=4, dac=40) + frames(0, 12)
    edges, _ = run_script(tmp_path, ops)
    assert [edge["dac"] for edge in after_preset(ops, edges)] == [40 - n for n in range(1, 13)]


@pytest.mark.parametrize("ki", [1, 2, 5, 8])
@pytest.mark.parametrize("ones", [1, 3, 5, 7])
def test_filter_gain(tmp_path, ki, ones):
    ops = preset(ki=ki, dac=30) + frames(ones, 20)
    edges, _ = run_script(tmp_path, ops)
    assert [edge["dac"] for edge in after_preset(ops, edges)] == expected_dac(30, ki, ones, 20)


def test_rail_holds_at_63(tmp_path):
    ops = preset(ki=8, dac=60) + frames(8, 10)
    codes = [edge["dac"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert codes == [62, 63, 63, 63, 63, 63, 63, 63, 63, 63]


def test_rail_holds_at_0(tmp_path):
    ops = preset(ki=8, dac=3) + frames(0, 10)
    codes = [edge["dac"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert codes == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_leaves_rail_without_windup(tmp_path):
    ops = preset(ki=8, dac=62) + frames(8, 10) + frames(0, 3)
    codes = [edge["dac"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert codes[-3:] == [61, 59, 57]


def test_sign_error_is_caught(tmp_path):
    rtl = mutate(tmp_path, "loop_filter.sv", "(c - 4) * $signed", "(4 - c) * $signed")
    ops = preset(ki=4, dac=20) + frames(8, 12)
    edges, _ = run_script(tmp_path / "bench", ops, rtl)
    with pytest.raises(AssertionError):
        check_direction(after_preset(ops, edges), 20)


def test_ki_is_held_in_range(tmp_path):
    ops = [(WRITE, KI, 0), (READ, KI, 0), (WRITE, KI, 15), (READ, KI, 0), (WRITE, KI, 6), (READ, KI, 0)]
    _, reads = run_script(tmp_path, ops)
    assert reads == [1, 8, 6]


# LOCK DETECTOR
def test_31_frames_do_not_lock_and_32_do(tmp_path):
    ops = preset(ki=4, dac=32) + frames(4, 33)
    locked = [edge["locked"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert locked[:31] == [0] * 31
    assert locked[31:] == [1, 1]


def test_codes_of_one_lock(tmp_path):
    ops = preset(ki=1, dac=32) + [(FRAME, 3 + 2 * (n % 2), 0) for n in range(32)]
    locked = [edge["locked"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert locked == [0] * 31 + [1]


# The detector reads each code from the pins' register, a frame after the filter.
def test_code_of_two_restarts_the_count(tmp_path):
    ops = preset(ki=4, dac=32) + frames(4, 20) + frames(6, 1) + frames(4, 33)
    locked = [edge["locked"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert locked[:53] == [0] * 53
    assert locked[53] == 1


def test_code_of_minus_two_drops_lock(tmp_path):
    ops = preset(ki=4, dac=32) + frames(4, 32) + frames(2, 1) + frames(4, 2)
    locked = [edge["locked"] for edge in after_preset(ops, run_script(tmp_path, ops)[0])]
    assert locked[31:] == [1, 1, 0, 0]


def test_lock_waits_for_preset(tmp_path):
    ops = frames(4, 40)
    edges, _ = run_script(tmp_path, ops)
    assert all(edge["locked"] == 0 and edge["inj_en"] == 0 and edge["dac"] == 32 for edge in edges)


# PRESET ENTRY
def test_preset_loads_outputs_and_starts_the_loop(tmp_path):
    ops = preset(ki=4, dac=17, band=45, trim=0xFEDCBA98, ofs=5)
    edges, _ = run_script(tmp_path, ops + [(READ, STATUS, 0), (READ, DAC_NOW, 0)])
    before, after = edges[-2], edges[-1]
    assert (before["band"], before["trim"], before["ofs"], before["inj_en"]) == (32, 0x88888888, 16, 0)
    assert (after["band"], after["trim"], after["ofs"], after["inj_en"], after["dac"]) == (45, 0xFEDCBA98, 5, 1, 17)


def test_register_readback(tmp_path):
    ops = preset(ki=3, dac=9, band=50, trim=0x76543210, ofs=11)
    ops += [(READ, address, 0) for address in (BAND, DAC, KI, TRIM01, TRIM01 + 1, TRIM01 + 2, TRIM01 + 3, OFS, DAC_NOW)]
    _, reads = run_script(tmp_path, ops)
    assert reads == [50, 9, 3, 0x10, 0x32, 0x54, 0x76, 11, 9]


# RESET TEST
def test_reset_leaves_no_unknown_output(tmp_path):
    result = logic_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "x_outputs = 0" in result.stdout.splitlines()


def test_reset_test_sees_a_missing_reset(tmp_path):
    rtl = mutate(tmp_path, "loop_filter.sv", "sums[c] <= '0;", "sums[c] <= sums[c];")
    result = logic_bench(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    count = [int(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("x_outputs =")]
    assert count and count[0] > 0


def test_reset_test_fails_on_broken_rtl(tmp_path):
    rtl = mutate(tmp_path, "mdll_ctrl.sv", "endmodule", "")
    result = logic_bench(tmp_path, rtl)
    assert result.returncode != 0
    assert "x_outputs" not in result.stdout


# CO-SIMULATION BLOCK
WIDTH_BENCH = r"""
module width_bench;
    loop_logic top ();
    initial $display("widths %0d %0d %0d", $bits(top.din), $bits(top.dout), $bits(top.trim_out));
endmodule
"""


def test_block_text_and_port_widths(tmp_path):
    text = cosim.logic_block(tmp_path, band=41, dac=20, trim=list(range(8, 16)), ofs=5, ki=4)
    assert (tmp_path / "loop_logic.vvp").is_file()
    # the deck and the logic name their files relative to the run folder
    assert 'sim_args=["loop_logic.vvp"]' in text
    assert str(tmp_path) not in text
    assert 'TRACE_FILE  = "logic_trace.txt"' in (tmp_path / "loop_preset.svh").read_text()
    lines = text.splitlines()
    assert sum("sky130_fd_sc_hd__buf_1" in line for line in lines) == len(cosim.INPUTS) == 11
    assert sum("sky130_fd_sc_hd__inv_1" in line for line in lines) == len(cosim.OUTPUTS) == 54
    assert "delay=1e-12" in text and "rise_delay=1e-12" in text

    # d_cosim numbers the wrapper's ports in order, at most 32 bits each
    (tmp_path / "width_bench.sv").write_text(WIDTH_BENCH)
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))] + [str(cosim.WRAPPER), "width_bench.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "width_bench", "-I", str(tmp_path), "-o", "width.vvp", *sources],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "width.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    widths = [int(word) for word in run.stdout.split("widths")[1].split()]
    assert widths[0] == len(cosim.INPUTS)
    assert widths[1] + widths[2] == len(cosim.OUTPUTS)
    assert max(widths) <= 32


@pytest.mark.parametrize("change", [{"band": 64}, {"ki": 0}, {"ki": 9}, {"ofs": 32}, {"trim": [8] * 7}])
def test_block_rejects_bad_presets(tmp_path, change):
    preset_values = dict(band=32, dac=32, trim=[8] * 8, ofs=8, ki=4) | change
    with pytest.raises(ValueError):
        cosim.logic_block(tmp_path, **preset_values)


# PLANT TRUTH
def test_nearest_band_at_both_rates():
    assert plant_truth.nearest_band(model_frames.default_params(625)) == 46
    assert plant_truth.nearest_band(model_frames.default_params(500)) == 31


def test_nearest_band_follows_a_slower_ring_upward():
    params = model_frames.default_params(625)
    slower = 0.034 * params.period(46, 32)
    assert plant_truth.nearest_band(params, slower) == 48
    assert plant_truth.nearest_band(params, -slower) == 44


def test_band_error_sign_and_size():
    params = model_frames.default_params(625)
    assert plant_truth.band_error(params, 46) == pytest.approx(0.0, abs=1e-9)
    assert plant_truth.band_error(params, 48) == pytest.approx(646.4 / 625 - 1, rel=1e-6)
    assert plant_truth.band_error(params, 44) < 0


def test_lock_code_moves_against_the_injection_offset():
    params = model_frames.default_params(625)
    assert plant_truth.lock_code(params, 46) == 32
    # an offset lower by 5 codes of frame error needs a ring slower by 5 codes
    lower = params.replace(inj_offset_s=params.inj_offset_s + 5 * 8 * params.code_period(46, 32))
    assert plant_truth.lock_code(lower, 46) == 27


def test_band_step_in_codes():
    params = model_frames.default_params(625)
    assert plant_truth.band_step_codes(params, 46) == pytest.approx((635.9 / 625 - 1) / 1.071e-3, rel=1e-3)


def test_lock_window_surrounds_the_lock_code():
    params = model_frames.default_params(625)
    trim = model_frames.ideal_trim(params)
    ofs = model_frames.ideal_ofs(params, trim)
    window = plant_truth.lock_window(params, 46, trim, ofs)
    # three LSB of about 15 ps, and a code moves the frame by about 13.6 ps
    assert window == list(range(window[0], window[-1] + 1)) and 3 <= len(window) <= 4
    assert window[0] < plant_truth.lock_code(params, 46) < window[-1]
    # every threshold 3 LSB higher needs a slower ring, about 3 codes lower
    higher = params.replace(tdc_base_s=params.tdc_base_s + 3 * params.lsb(trim, ofs))
    moved = plant_truth.lock_window(higher, 46, trim, ofs)
    assert window[0] - 4 <= moved[0] <= window[0] - 2


# RESULTS OF THE COCOTB BENCH
RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="band 45, the plant's nearest is 46"/></testcase>
</testsuite></testsuites>
"""


def test_results_read_a_pass_and_a_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic.read_results(path, ["first", "second"]) == {"first": None,
                                                             "second": "band 45, the plant's nearest is 46"}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", RESULTS.replace("first", "second")])
def test_garbled_results_are_an_error(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(BenchError):
        logic.read_results(path, ["first", "second"])


def test_a_case_without_a_result_is_an_error(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(BenchError):
        logic.read_results(path, ["first", "second", "third"])
    with pytest.raises(BenchError):
        logic.read_results(tmp_path / "missing.xml", ["first"])


def test_cases_are_found():
    names = logic.case_names()
    assert len(names) >= 8 and len(set(names)) == len(names)
    assert {"cold_start_625", "cold_start_500", "calibration_fails", "preset_entry"} <= set(names)


def test_coldstart_refuses_bad_input(tmp_path):
    with pytest.raises(BenchError):
        logic.coldstart(tmp_path / "missing.json", 625, tmp_path)
    model_frames.default_params(625).to_json(tmp_path / "params.json")
    with pytest.raises(BenchError):
        logic.coldstart(tmp_path / "params.json", 600, tmp_path)


# SHORT CASES, WITH AND WITHOUT THE FILTER FAULT
QUICK = ("--case", "preset_entry", "--case", "straddle_625")


def test_quick_cases_pass(tmp_path):
    result = logic_bench(tmp_path, options=QUICK)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"x_outputs": 0, "failures": 0, "cases": 2}


def test_filter_sign_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    patch = REPO / "tests" / "faults" / "filter_sign.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = logic_bench(tmp_path, copy / "rtl", QUICK)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"x_outputs": 0, "failures": 1, "cases": 2}
    assert "failed case: preset_entry" in result.stderr


def test_unknown_case_stops_the_bench(tmp_path):
    result = logic_bench(tmp_path, options=("--case", "no_such_case"))
    assert result.returncode != 0
    assert "failures" not in result.stdout


# SYNTHESIS FRONT END
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("kit_gate", [False, True])
def test_yosys_reads_the_rtl(tmp_path, kit_gate):
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    steps = [f"read_liberty -lib {KIT_LIBERTY}"] if kit_gate else []
    steps += [f"read_slang {'-DSKY130_CELLS ' if kit_gate else ''}{sources} --top mdll_ctrl",
              "hierarchy -check -top mdll_ctrl", "proc", "stat"]
    result = subprocess.run(["yosys", "-p", "; ".join(steps)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "Build succeeded: 0 errors" in result.stdout
    assert ("sky130_fd_sc_hd__dlclkp_1" in result.stdout) == kit_gate
