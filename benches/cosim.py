import subprocess
from pathlib import Path

from spice_run import CELLS

REPO = Path(__file__).resolve().parent.parent
RTL = REPO / "rtl"
WRAPPER = REPO / "benches" / "loop_logic.sv"
TRACE_NAME = "logic_trace.txt"
VVP_NAME = "loop_logic.vvp"

# Deck nets in the order of the wrapper's vectors, most significant bit first,
# which is the order in which d_cosim numbers an Icarus port's bits.
INPUTS = ["clk_ref", "div_clk", "q_cal"] + [f"q{bit}" for bit in range(7, -1, -1)]
OUTPUTS = (
    [f"band{bit}" for bit in range(5, -1, -1)]
    + [f"dac{bit}" for bit in range(5, -1, -1)]
    + [f"o{bit}" for bit in range(4, -1, -1)]
    + ["inj_en", "cal_tie", "locked", "cal_fail", "ref_lost"]
    + [f"t{cell}_{bit}" for cell in range(7, -1, -1) for bit in range(3, -1, -1)]
)


# BRIDGE TIMING
# d_cosim and adc_bridge default to 1 ns of delay. The logic's outputs take 1 ps after clk_ref,
# ngspice's least, which sets the timing of trim, ofs, inj_en and cal_tie. band and dac are
# retimed by the code register at the DAC on clk_dac, so this delay does not move their arrival.
# The receivers take the same 1 ps, and the dac_bridge ramp stands for a flip-flop's edge.
LOGIC_OUTPUT_DELAY = 1e-12
RECEIVE_DELAY = 1e-12
DRIVE_EDGE = 30e-12


def _check(name, value, low, high):
    if not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer in {low}..{high}, got {value!r}")


def write_preset(folder, band, dac, trim, ofs, ki):
    """Write the include that sets the preset registers of loop_logic."""
    _check("band", band, 0, 63)
    _check("dac", dac, 0, 63)
    _check("ofs", ofs, 0, 31)
    _check("ki", ki, 1, 8)
    if len(trim) != 8:
        raise ValueError(f"trim needs 8 cell codes, got {len(trim)}")
    for cell, code in enumerate(trim):
        _check(f"trim[{cell}]", code, 0, 15)
    word = sum(code << (4 * cell) for cell, code in enumerate(trim))

    # The trace path is relative, so that the file lands in the folder that ngspice runs in
    # and a copy of the deck rerun elsewhere writes a trace of its own.
    folder = Path(folder).resolve()
    (folder / "loop_preset.svh").write_text(
        f"localparam logic [5:0]  PRESET_BAND = 6'd{band};\n"
        f"localparam logic [5:0]  PRESET_DAC  = 6'd{dac};\n"
        f"localparam logic [31:0] PRESET_TRIM = 32'h{word:08x};\n"
        f"localparam logic [4:0]  PRESET_OFS  = 5'd{ofs};\n"
        f"localparam logic [3:0]  PRESET_KI   = 4'd{ki};\n"
        f'localparam string       TRACE_FILE  = "{TRACE_NAME}";\n'
    )


def compile_logic(folder):
    """Compile the RTL and the wrapper into folder/loop_logic.vvp."""
    folder = Path(folder).resolve()
    vvp = folder / VVP_NAME
    sources = sorted(RTL.glob("*.sv")) + [WRAPPER]
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-I", str(folder), "-o", str(vvp), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def logic_block(folder, band, dac, trim, ofs, ki, vdd=1.8, include_cells=True):
    """Compile the logic into folder and return the SPICE text of the block.

    The deck names the vvp and the logic names its trace relative to folder, so ngspice must run
    there, as spice_run does.

    trim lists the eight cells' 4-bit codes, cell 0 first. vdd must match the
    deck's vdd_dig, since the bridges drive the boundary cells' inputs at that
    level. With include_cells false the deck must include CELLS itself.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_preset(folder, band, dac, trim, ofs, ki)
    compile_logic(folder)

    received = " ".join(f"logic_rx_{net}" for net in INPUTS)
    sampled = " ".join(f"logic_in_{net}" for net in INPUTS)
    produced = " ".join(f"logic_out_{net}" for net in OUTPUTS)
    inverted = " ".join(f"~logic_out_{net}" for net in OUTPUTS)
    driven = " ".join(f"logic_tx_{net}" for net in OUTPUTS)

    lines = ["* MDLL LOGIC IN D_COSIM"]
    if include_cells:
        lines.append(f".include {CELLS}")
    lines += [
        f'.model logic_cosim d_cosim simulation="ivlng" sim_args=["{VVP_NAME}"] delay={LOGIC_OUTPUT_DELAY:g}',
        f".model logic_receive adc_bridge in_low={0.45 * vdd:g} in_high={0.55 * vdd:g}"
        f" rise_delay={RECEIVE_DELAY:g} fall_delay={RECEIVE_DELAY:g}",
        f".model logic_drive dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g}"
        f" t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g}",
        "",
        "* RECEIVERS",
    ]
    lines += [f"Xlogic_rx_{net} {net} vss vss vdd_dig vdd_dig logic_rx_{net} sky130_fd_sc_hd__buf_1" for net in INPUTS]
    lines += [
        f"Alogic_receive [{received}] [{sampled}] logic_receive",
        "",
        "* LOGIC",
        f"Alogic [{sampled}] [{produced}] logic_cosim",
        "",
        "* DRIVERS",
        "* Each output is bridged inverted into a kit inverter, which restores its sense.",
        f"Alogic_drive [{inverted}] [{driven}] logic_drive",
    ]
    lines += [f"Xlogic_tx_{net} logic_tx_{net} vss vss vdd_dig vdd_dig {net} sky130_fd_sc_hd__inv_1" for net in OUTPUTS]
    return "\n".join(lines) + "\n"
