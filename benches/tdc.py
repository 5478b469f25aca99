#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

CELLS = 8
TAPS = CELLS + 1                # q0..q7, then q_cal
TRIM_CODES = 16
OFFSET_CODES = 32
OFFSET_MID = 16
TRIM_RESET = 8
TARGET_PS = 15.0                # tdc_cal's target, compared exactly, a wider step clearing the bit
CAL_LOW_PS = 10.0               # tdc_cal's last pass fails a step outside these
CAL_HIGH_PS = 25.0
FAR_PS = 150.0                  # beyond every threshold at every corner and offset code
LEAD_NS = 0.03                  # first edge of a run after time zero
FRAME_NS = 2.8                  # spacing of frames within one run, whose windows it also sets
RETIME_NS = 1.5                 # clk_rt after start, as div_sel places it
REARM_NS = 0.5                  # clk_rt high time
PULSE_NS = 0.8                  # start and stop pins high time
CQ_FRAME_NS = 6.0               # clock-to-q frames, far enough apart for the lines to re-arm at ss_hot
SETTLE_NS = 0.8                 # clk_rt to the sampling of q, 0.4 ns more than ss_hot needs
TAIL_NS = 0.03                  # frame end after the last restored edge, on top of 2 %
MAX_STEP = "10p"                # thresholds within 0.5 ps of a 5 ps limit
FINE_STEP = "6p"                # offset walk: its 4 to 5 ps steps within 0.06 ps of a 4 ps limit at tt
LEVEL_STEP = "20p"              # level frames sit mid-bin, 6.5 ps or more from any threshold
CHECK_PS = (1.0, 2.5, 5.0, 10.0)  # cross-check frames out from each threshold, on the side of the flip
UNDECIDED_PS = 2.5              # a cross-check frame this close to its threshold may sample a balancing mutex

class Unresolved(BenchError):
    """An output still between the rails when it is sampled."""


ARMED = ("xtdc.s_arm", "xtdc.p_arm")

# arbiter of tap k: restored start and stop nodes; tap 8 is q_cal ahead of cell 7
ARBITERS = [f"a{k}" for k in range(CELLS)] + ["ac"]
OUTPUTS = [f"q{k}" for k in range(CELLS)] + ["q_cal"]


# DECK

def trim_pins():
    return [f"t{cell}_{bit}" for cell in range(CELLS) for bit in range(4)]


def offset_pins():
    return [f"o{bit}" for bit in range(5)]


def write_deck(path, header, netlist, cells, vdd, rest=None):
    lines = [
        "* vernier_tdc thresholds, trim and offset",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "* ARMED AT THE OPERATING POINT",
        "* The keepers make both arm nodes bistable, and the operating point may settle with a line",
        "* fired (seen at ff_cold), so both are held high while it is found. Every transient then",
        "* starts from lines at rest, with no re-arm to wait for.",
        ".ic " + " ".join(f"v({name})={vdd:g}" for name in ARMED),
        "",
        "* SUPPLIES",
        "Vsupply vdd 0 {vdd}",
        "Vtdc vdd vdd_tdc 0",
        "",
        "* EDGES",
        "Vstart start_src 0 pwl(0 0 1 0)",
        "Vstop stop_src 0 pwl(0 0 1 0)",
        "Vclock clock_src 0 pwl(0 0 1 0)",
        "Xstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2",
        "Xstop stop_src 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2",
        "Xclock clock_src 0 0 vdd vdd clk_rt sky130_fd_sc_hd__buf_2",
        "",
        "* TRIM AND OFFSET BITS",
    ]
    for pin in trim_pins() + offset_pins():
        lines.append(f"V{pin} {pin}_src 0 0")
        lines.append(f"X{pin} {pin}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_1")
    lines += ["", "* DEVICE UNDER TEST",
              "Xtdc start stop clk_rt " + " ".join(trim_pins() + offset_pins()),
              "+ " + " ".join(OUTPUTS) + " vdd_tdc 0 vernier_tdc",
              "", "* OUTPUT LOADS, AS THE LOGIC'S INPUT BUFFERS IN THE LOOP DECK"]
    for name in OUTPUTS:
        lines.append(f"Xload_{name} {name} 0 0 vdd vdd {name}_load sky130_fd_sc_hd__buf_1")
    if rest:
        names = [name for name in rest if name not in ARMED]
        lines += ["", "* REST STATE",
                  "* From zero Newton fails on the operating point at ff_cold, and gmin stepping then takes over",
                  "* 1,000 iterations a frame. These guesses, the solution of a first run, converge in about ten."]
        lines += [".nodeset " + " ".join(f"v({name})={rest[name]}" for name in names[index:index + 6])
                  for index in range(0, len(names), 6)]
    lines += ["", "* KLU reads the same thresholds as the default solver and factors in less time", ".option klu",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


# SIMULATOR

class Session:
    """One interactive ngspice process, so the mismatch sample holds across every run."""
    FAILURES = ("error", "timestep too small", "singular matrix", "aborted", "no such vector", "failed")

    def __init__(self, deck, log, earlier=(0.0, 0)):
        self.earlier = earlier          # CPU and Newton iterations of an earlier session that found the rest state
        self.log = open(log, "a")
        self.core = cores.held()
        self.core.__enter__()
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(Path(deck).resolve())], cwd=Path(deck).parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap")

    def command(self, text):
        if self.process.poll() is not None:
            raise BenchError("ngspice is no longer running")
        self.process.stdin.write(text + "\necho @@ready\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError("ngspice ended unexpectedly")
            self.log.write(line)
            if line.strip() == "@@ready":
                break
            output.append(line)
        for line in output:
            low = line.lower()
            if "->" not in low and any(word in low for word in self.FAILURES):
                raise BenchError("ngspice: " + line.strip())
        return output

    def cpu(self):
        """CPU seconds of the ngspice process so far, and of any session before it."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return self.earlier[0] + (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def iterations(self):
        """Newton iterations of every analysis so far, and of any session before it."""
        for line in self.command("rusage totiter"):
            name, _, value = line.partition("=")
            if name.strip() == "Total iterations":
                return self.earlier[1] + int(value)
        raise BenchError("ngspice printed no iteration count")

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.release()
        self.log.close()

    def release(self):
        """Give the session's core back to the pool while it waits idle on its caller."""
        if self.core is not None:
            self.core.__exit__(None, None, None)
            self.core = None

    def retake(self):
        if self.core is None:
            self.core = cores.held()
            self.core.__enter__()


def stepped(lines):
    """True when ngspice reached the operating point only by gmin or source stepping."""
    return any(line.startswith("Note: Starting") and "stepping" in line for line in lines)


def rest_voltages(lines):
    """Node voltages, as printed, from ngspice's table of the initial transient solution."""
    values = {}
    inside = False
    for line in lines:
        text = line.strip()
        if text == "Initial Transient Solution":
            inside = True
            continue
        if not inside:
            continue
        parts = text.split()
        if values and not parts:
            break
        if len(parts) != 2 or parts[0] == "Node" or set(parts[0]) == {"-"}:
            continue
        try:
            float(parts[1])
        except ValueError:
            raise BenchError(f"operating point: unparsed line {text!r}")
        if "#" not in parts[0]:
            values[parts[0]] = parts[1]
    if not any(name.startswith("xtdc.") for name in values):
        raise BenchError("no operating point of the TDC in ngspice's output")
    return values


def read_table(path, names):
    """A wrdata file with one time column and a header of vector names."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: table is short or not finite")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def crossing(time_axis, wave, level, start, stop):
    """First crossing of level either way inside [start, stop), linearly interpolated, and whether
    it rises, or None."""
    inside = (time_axis[1:] >= start) & (time_axis[:-1] < stop)
    above = wave >= level
    found = np.nonzero(inside & (above[:-1] != above[1:]))[0]
    if len(found) == 0:
        return None
    k = found[0]
    share = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time_axis[k] + share * (time_axis[k + 1] - time_axis[k]), bool(above[k + 1])


def rising(time_axis, wave, level, start, stop):
    """First rising crossing of level inside [start, stop), linearly interpolated, or None."""
    inside = (time_axis[1:] >= start) & (time_axis[:-1] < stop)
    above = wave >= level
    found = np.nonzero(inside & ~above[:-1] & above[1:])[0]
    if len(found) == 0:
        return None
    k = found[0]
    share = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time_axis[k] + share * (time_axis[k + 1] - time_axis[k])


# TDC OPERATIONS

class Tdc:
    """Frames of start and stop edges through kit buffers, read at the pins, the restored taps and q."""

    def __init__(self, session, folder, vdd):
        self.session = session
        self.folder = Path(folder)
        self.vdd = vdd
        self.runs = 0
        self.frames_run = 0
        self.stepped = 0                # runs whose operating point needed gmin or source stepping
        self.single_ns = None
        self.flips = []
        self.skew = 0.0                 # pin delay less source delay, from the last frame
        self.waves = None               # time axis and waves of the last run
        nodes = ["start", "stop", "clk_rt"]
        for arbiter in ARBITERS:
            nodes += [f"xtdc.{arbiter}_s", f"xtdc.{arbiter}_p"]
        self.nodes = nodes + OUTPUTS
        self.session.command("save " + " ".join(f"v({node})" for node in self.nodes))

    def set_bits(self, prefix, code, width):
        commands = []
        for bit in range(width):
            # the kit inverter between source and pin inverts the bit
            level = 0.0 if (code >> bit) & 1 else self.vdd
            commands.append(f"alter V{prefix}{bit} dc = {level}")
        self.session.command("\n".join(commands))

    def set_trim(self, codes):
        for cell, code in enumerate(codes):
            if not 0 <= code < TRIM_CODES:
                raise BenchError(f"trim code {code} out of range")
            self.set_bits(f"t{cell}_", code, 4)

    def set_offset(self, code):
        if not 0 <= code < OFFSET_CODES:
            raise BenchError(f"offset code {code} out of range")
        self.set_bits("o", code, 5)

    def pwl(self, edges, width_ns):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 40e-12, self.vdd), (edge + width_ns * 1e-9, self.vdd),
                       (edge + width_ns * 1e-9 + 40e-12, 0.0)]
        return " ".join(f"{t:.7e} {v:g}" for t, v in points)

    def run(self, delays, retime, arbiters=ARBITERS, step=MAX_STEP, spacing=FRAME_NS):
        """Consecutive frames, one per stop delay (ps, at the sources). Returns a record per frame:
        the pin delay, the nine tap differences (stop minus start after the restoring stages) and,
        when retimed, the nine q bits. Frames 2.8 ns apart read up to 6 ps early at ss_hot, since
        the lines have not recovered from the re-arm, so the bench runs its frames one at a time."""
        frame = spacing * 1e-9
        lead = LEAD_NS * 1e-9 + max(0.0, -min(delays)) * 1e-12
        starts = [lead + k * frame for k in range(len(delays))]
        stops = [start + delay * 1e-12 for start, delay in zip(starts, delays)]
        clock = [(0.0, 0.0)]
        if retime:
            for start in starts:
                rise = start + RETIME_NS * 1e-9
                clock += [(rise, 0.0), (rise + 40e-12, self.vdd), (rise + REARM_NS * 1e-9, self.vdd),
                          (rise + REARM_NS * 1e-9 + 40e-12, 0.0)]
            end = starts[-1] + (RETIME_NS + SETTLE_NS + 0.05) * 1e-9
        else:
            if len(delays) != 1:
                raise BenchError("frames without retiming run one at a time")
            length = self.single_ns if arbiters == ARBITERS else self.offset_ns
            end = starts[0] + max(delays[0], 0.0) * 1e-12 + length * 1e-9
        clock_text = " ".join(f"{t:.7e} {v:g}" for t, v in clock)
        self.session.command(f"alter @Vstart[pwl] = [ {self.pwl(starts, PULSE_NS)} ]\n"
                             f"alter @Vstop[pwl] = [ {self.pwl(stops, PULSE_NS)} ]\n"
                             f"alter @Vclock[pwl] = [ {clock_text} ]")
        table = self.folder / "frames.txt"
        if table.exists():
            table.unlink()
        output = self.session.command(f"tran 1p {end:.6e} 0 {step}\n"
                                      f"wrdata {table.name} " + " ".join(f"v({node})" for node in self.nodes))
        self.stepped += stepped(output)
        self.runs += 1
        self.frames_run += len(delays)
        time_axis, waves = read_table(table, self.nodes)
        self.waves = time_axis, waves, starts
        half = self.vdd / 2
        records = []
        for index, start in enumerate(starts):
            low, high = start - 0.3e-9, start + frame - 0.3e-9
            pins = [rising(time_axis, waves[pin], half, low, high) for pin in ("start", "stop")]
            if None in pins:
                raise BenchError(f"frame {index}: no edge at the start or stop pin")
            taps = []
            for arbiter in arbiters:
                edges = [rising(time_axis, waves[f"xtdc.{arbiter}_{line}"], half, low, high) for line in "sp"]
                if None in edges:
                    raise BenchError(f"frame {index}: no restored edge at arbiter {arbiter}")
                taps.append((edges[1] - edges[0]) * 1e12)
            last = max(rising(time_axis, waves[f"xtdc.{a}_{l}"], half, low, high) for a in arbiters for l in "sp")
            record = dict(delay=(pins[1] - pins[0]) * 1e12, taps=taps, last=(last - pins[0]) * 1e9,
                          lag=(last - start) * 1e9)
            if retime:
                sample = start + (RETIME_NS + SETTLE_NS) * 1e-9
                k = int(np.searchsorted(time_axis, sample))
                bits = []
                for name in OUTPUTS:
                    level = waves[name][min(k, len(time_axis) - 1)] / self.vdd
                    if 0.2 < level < 0.8:
                        raise Unresolved(f"frame {index}: {name} unresolved when sampled")
                    bits.append(level > 0.5)
                record["bits"] = bits
            records.append(record)
            self.skew = record["delay"] - delays[index]
        return records

    def calibrate_length(self):
        """Length of the single-frame runs: the last restored edge with a margin, from a frame with
        every trim bit set. That edge is on the stop line, whose trim banks slow it by more than the
        offset bank can slow the start line. Returns the latency from the start pin and the
        thresholds of that frame, which are those of trim code 15."""
        self.set_trim([TRIM_CODES - 1] * CELLS)
        self.single_ns = RETIME_NS + 0.1
        record = self.run([0.0], retime=False)[0]
        if record["last"] > RETIME_NS - 0.2:
            raise BenchError(f"last restored edge {record['last']:.2f} ns after start, too close to clk_rt")
        self.single_ns = 1.02 * record["lag"] + TAIL_NS
        return record["last"], [record["delay"] - tap for tap in record["taps"]]

    def calibrate_offset_length(self):
        """Length of the frames that read q_cal alone, from a frame at the slowest offset code.
        Returns q_cal's threshold at that code."""
        self.set_offset(OFFSET_CODES - 1)
        self.offset_ns = self.single_ns
        record = self.run([0.0], retime=False, arbiters=["ac"], step=FINE_STEP)[0]
        self.offset_ns = 1.02 * record["lag"] + TAIL_NS
        return record["delay"] - record["taps"][0]

    def thresholds(self, delay=0.0):
        """All nine thresholds from one frame. Each tap's difference after the restoring stages is
        nearly linear in the pin delay, so the threshold is the pin delay at which it would be zero."""
        record = self.run([delay], retime=False)[0]
        return [record["delay"] - tap for tap in record["taps"]]

    def thresholds_near(self, estimate):
        """The thresholds again, each from whichever of three frames lies nearest it: the reading
        drifts by up to 1.1 ps over 60 ps of pin delay at tt."""
        delays = [0.0, (estimate[1] + estimate[2]) / 2, (estimate[6] + estimate[7]) / 2]
        frames = [estimate] + [self.thresholds(delay) for delay in delays[1:]]
        return [frames[min(range(3), key=lambda f: abs(delays[f] - estimate[k]))][k] for k in range(TAPS)]

    def cal_threshold(self, delay=0.0):
        """q_cal's threshold alone, from a frame that ends after its tap."""
        record = self.run([delay], retime=False, arbiters=["ac"], step=FINE_STEP)[0]
        return record["delay"] - record["taps"][0]

    def clock_to_q(self):
        """Delay from clk_rt at the pin to every q at half supply, rising and falling, from three
        retimed frames far below, far above and far below every threshold. Returns the delays (ns)
        by output as {"rise": [...], "fall": [...]}."""
        self.run([-FAR_PS, FAR_PS, -FAR_PS], retime=True, spacing=CQ_FRAME_NS)
        time_axis, waves, starts = self.waves
        half = self.vdd / 2
        delays = {name: {"rise": [], "fall": []} for name in OUTPUTS}
        for index, start in enumerate(starts):
            clock = start + RETIME_NS * 1e-9
            edge = rising(time_axis, waves["clk_rt"], half, clock - 0.3e-9, clock + REARM_NS * 1e-9)
            if edge is None:
                raise BenchError(f"frame {index}: no clk_rt edge at the pin")
            for name in OUTPUTS:
                found = crossing(time_axis, waves[name], half, edge, clock + SETTLE_NS * 1e-9)
                if found is not None:
                    delays[name]["rise" if found[1] else "fall"].append((found[0] - edge) * 1e9)
        for name in OUTPUTS:
            for way in ("rise", "fall"):
                if not delays[name][way]:
                    raise BenchError(f"{name}: no {way} after clk_rt in the clock-to-q frames")
        return delays

    def levels(self, thresholds):
        """Retimed frames swept from far below to far above the thresholds, each run alone."""
        return [self.run([delay], retime=True, step=LEVEL_STEP)[0] for delay in frame_delays(thresholds)]


def count_levels(words):
    """Distinct codes among the words that are thermometer codes, and the number of words that
    are not. A word with a bubble reads no level, so a sweep of nine frames gives nine levels only
    when every word is a thermometer code of its own."""
    codes = [code_of(bits) for bits in words]
    return len(set(code for code, thermometer in codes if thermometer)), sum(1 for _, ok in codes if not ok)


def frame_delays(thresholds):
    """Far beyond both ends and the middle of every bin between q0's and q7's thresholds."""
    inner = [(thresholds[k] + thresholds[k + 1]) / 2 for k in range(CELLS - 1)]
    return [-FAR_PS] + inner + [FAR_PS]


def cell_steps(thresholds):
    """Cell K sets the bin from qK's threshold up to the next one (q_cal above q7)."""
    return [thresholds[cell + 1] - thresholds[cell] for cell in range(CELLS)]


def code_of(bits):
    ones = sum(bits[:CELLS])
    return ones - 4, list(bits[:CELLS]) == [True] * ones + [False] * (CELLS - ones)


# TRIM

def walk_trim(tdc, top=None):
    """Every trim code on all eight cells at once; steps[code][cell]. A cell's step depends on its
    own trim alone, so one frame a code serves the eight searches. top, when given, holds the
    thresholds at code 15 that the length calibration has already read."""
    steps = []
    for code in range(TRIM_CODES if top is None else TRIM_CODES - 1):
        tdc.set_trim([code] * CELLS)
        steps.append(cell_steps(tdc.thresholds()))
    return steps if top is None else steps + [cell_steps(top)]


def chip_search(walk):
    """tdc_cal's step calibration replayed on the walk. Every cell starts at 1000, and each of
    four passes clears its trial bit where the step is wider than the target and sets the next
    bit down, so a cell ends at the widest step at or below the target (code 0 when none is, 15
    when all are). The last pass reads the code with bit 0 set and flags a failure when that step
    is below 10 ps or above 25 ps. Returns the codes and that flag."""
    codes = []
    fail = False
    for cell in range(CELLS):
        code = TRIM_RESET
        for bit in (8, 4, 2, 1):
            step = walk[code][cell]
            if bit == 1 and not CAL_LOW_PS <= step <= CAL_HIGH_PS:
                fail = True
            if step > TARGET_PS:
                code &= ~bit
            code |= bit >> 1
        codes.append(code)
    return codes, fail


def choose_trim(walk):
    """For each cell the code that the chip's calibration chooses."""
    return chip_search(walk)[0]


def trim_search(tdc, log, top=None):
    walk = walk_trim(tdc, top)
    codes, fail = chip_search(walk)
    tdc.set_trim(codes)
    log.append("search (cell: code, step in the walk): " + "  ".join(
        f"{cell}: {codes[cell]} {walk[codes[cell]][cell]:.1f}" for cell in range(CELLS)))
    if fail:
        log.append(f"the calibration's last pass reads a step outside {CAL_LOW_PS:g} to {CAL_HIGH_PS:g} ps "
                   "and would set cal_fail")
    return codes, walk


def write_walk(path, walk, corner, sample):
    """The walk as the cells' steps (ps) at codes 0..15, one line a cell."""
    lines = [f"# Trim walk written by benches/tdc.py, corner {corner}, {f'sample {sample}' if sample else 'nominal'}.",
             "# Step of each cell (ps) at trim codes 0 to 15, offset code 16, one line a cell from cell 0."]
    lines += [" ".join(f"{walk[code][cell]:.2f}" for code in range(TRIM_CODES)) for cell in range(CELLS)]
    Path(path).write_text("\n".join(lines) + "\n")


def walk_offset(tdc):
    """q_cal's threshold at every offset code. The bank sits ahead of every tap, so it moves all
    nine thresholds alike."""
    last = tdc.calibrate_offset_length()
    found = []
    for code in range(OFFSET_CODES - 1):
        tdc.set_offset(code)
        found.append(tdc.cal_threshold())
    tdc.set_offset(OFFSET_MID)
    return found + [last]


def cross_check(tdc, thresholds):
    """Frames around every threshold read through the arbiters and retiming flops. Returns the
    largest distance between a threshold and the flip point that its own q shows."""
    # Each frame runs alone from the operating point, as the thresholds were read. A frame that
    # follows another 2.8 ns later reads 1 to 2 ps later, which would swamp the comparison.
    worst = 0.0
    for k in range(TAPS):
        def frame(offset):
            # Within UNDECIDED_PS of its threshold the mutex may still be balancing when q is
            # sampled, which marks the flip's neighbourhood and gives no reading.
            try:
                record = tdc.run([thresholds[k] + offset - tdc.skew], retime=True)[0]
            except Unresolved:
                if abs(offset) > UNDECIDED_PS:
                    raise
                return None
            return record["delay"], record["bits"][k]

        def bracketed(seen):
            return any(bit for _, bit in seen) and not all(bit for _, bit in seen)

        # a frame at the threshold, then outwards on the side where q has not flipped yet, or on
        # both sides when the frame at the threshold gave no reading
        first = frame(0.0)
        seen = [first] if first else []
        sides = ((-1.0 if first[1] else 1.0),) if first else (-1.0, 1.0)
        for offset in CHECK_PS:
            if bracketed(seen):
                break
            seen += [found for found in (frame(side * offset) for side in sides) if found]
        seen.sort()
        ones = [delay for delay, bit in seen if bit]
        zeros = [delay for delay, bit in seen if not bit]
        if not ones or not zeros:
            raise BenchError(f"{OUTPUTS[k]} did not flip within {CHECK_PS[-1]} ps of its threshold")
        if max(zeros) > min(ones):
            raise BenchError(f"{OUTPUTS[k]} is not monotonic around its threshold")
        flip = (max(zeros) + min(ones)) / 2
        tdc.flips.append(flip - thresholds[k])
        worst = max(worst, abs(flip - thresholds[k]))
    return worst


# LOOP BENCH INTERFACE

def open_tdc(folder, header, netlist, cells, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "tdc.cir"
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    write_deck(deck, header, netlist, cells, vdd)
    session = Session(deck, log)

    # Where Newton needs gmin or source stepping for the operating point, the session starts again
    # from the rest state that it found, so that every frame is spared the stepping. The state is
    # read with every code bit set, since one read at offset code 16 left 31 of the 32 frames of
    # the offset walk stepping at ff_cold.
    try:
        tdc = Tdc(session, folder, vdd)
        tdc.set_offset(OFFSET_CODES - 1)
        tdc.set_trim([TRIM_CODES - 1] * CELLS)
        output = session.command("tran 1p 2p")
        if stepped(output):
            rest = rest_voltages(output)
            spent = (session.cpu(), session.iterations())
            session.close()
            write_deck(deck, header, netlist, cells, vdd, rest)
            session = Session(deck, log, earlier=spent)
            tdc = Tdc(session, folder, vdd)
    except BaseException:
        session.close()
        raise
    return session, tdc


def calibrate(folder, header, netlist, cells, vdd, ofs_codes=None, choose=None):
    """Trim codes and thresholds of the TDC at this corner and mismatch sample, in one ngspice
    session (so one mismatch sample) in folder.

    d is the stop-minus-start delay of the rising edges at the TDC's start and stop pins, so a
    positive d means stop later than start. The code (number of ones in q0..q7, minus 4) rises
    with d: it is the number of thresholds below d, minus 4. Every figure is in ps at the pins.

    Both forms first run the tdc bench's own trim search at offset code 16 and return its eight
    codes (cell 0 first) as "trim". Every later reading uses those trims.

    Full form, calibrate(..., vdd, ofs_codes): "thresholds_ps" maps each code in ofs_codes to the
    eight thresholds of q0..q7, ascending. It costs one full frame a code.

    Short form, calibrate(..., vdd, choose=function): reads the eight thresholds at code 16, then
    the offset bank's shift at every code from q_cal's threshold alone (as the tdc bench's offset
    walk does, at its finer step). It then calls

        choose(thresholds, shifts) -> offset codes

    with thresholds the eight ascending thresholds of q0..q7 at code 16 and shifts a list of 32
    floats, shifts[code] being how far that code moves q_cal's threshold from code 16 (shifts[16]
    is 0; a working bank gives negative shifts below 16 and positive ones above). The bank sits
    ahead of every tap, so it moves all nine thresholds nearly alike, but not exactly: at tt,
    nominal, q0..q7 read in full at codes 0, 8, 24 and 31 sat 0.35 to 1.05 ps nearer code 16's
    than the shift put them. Read in full every code whose thresholds are used. The codes that
    choose returns (ints in 0..31, in any order, repeats ignored) are read in full in the same
    session. calibrate returns "trim", "thresholds_ps" mapping 16 and every chosen code to its
    eight thresholds, and "shifts_ps", the 32 shifts.

    The short form makes 17 full frames, 32 frames that read q_cal alone and one full frame for
    each chosen code other than 16. The full form makes 16 full frames and one for each code
    listed. A q_cal frame costs 0.7 of a full one at tt and 0.9 at ss_hot and ff_cold (nominal),
    so the short form costs 40 to 46 full frames plus one a code chosen, against 48 for the full
    form over all 32 codes.

    Any simulation failure, thresholds out of order, or a chosen code that is not an int in
    0..31 raises BenchError, and the session is closed either way.
    """
    if (ofs_codes is None) == (choose is None):
        raise BenchError("calibrate takes either ofs_codes or choose")
    session, tdc = open_tdc(folder, header, netlist, cells, vdd)
    log = []
    try:
        if choose is None:
            found = calibrate_codes(tdc, log, ofs_codes)
        else:
            def waiting(middle, shifts):
                # the caller may wait on runs of its own, so the idle session frees its core meanwhile
                session.release()
                try:
                    return choose(middle, shifts)
                finally:
                    session.retake()

            found = calibrate_chosen(tdc, log, waiting)
    finally:
        session.close()
    (Path(folder) / "calibrate.txt").write_text("\n".join(log) + "\n")
    return found


def calibrate_codes(tdc, log, ofs_codes):
    """The full form of calibrate() on an open Tdc."""
    tdc.set_offset(OFFSET_MID)
    _, top = tdc.calibrate_length()
    trim, _ = trim_search(tdc, log, top)
    thresholds = {}
    centre = 0.0
    for code in ofs_codes:
        tdc.set_offset(code)
        found = read_ordered(tdc, code, centre)
        centre = (found[3] + found[4]) / 2
        thresholds[code] = found
    return {"trim": trim, "thresholds_ps": thresholds}


def calibrate_chosen(tdc, log, choose):
    """The short form of calibrate() on an open Tdc."""
    tdc.set_offset(OFFSET_MID)
    _, top = tdc.calibrate_length()
    trim, _ = trim_search(tdc, log, top)
    middle = read_ordered(tdc, OFFSET_MID, 0.0)
    centre = (middle[3] + middle[4]) / 2
    cal = walk_offset(tdc)
    shifts = [float(value - cal[OFFSET_MID]) for value in cal]
    log.append(f"offset shifts from code {OFFSET_MID} (ps, codes 0..31): " + fmt(shifts))

    codes = []
    for code in choose(list(middle), list(shifts)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < OFFSET_CODES:
            raise BenchError(f"chosen offset code {code!r} is not a code from 0 to {OFFSET_CODES - 1}")
        if int(code) not in codes:
            codes.append(int(code))
    log.append("offset codes read in full: " + " ".join(str(code) for code in codes))

    # each chosen code is read about its own zero-bin centre, as the full form reads it
    thresholds = {OFFSET_MID: middle}
    for code in codes:
        if code == OFFSET_MID:
            continue
        tdc.set_offset(code)
        thresholds[code] = read_ordered(tdc, code, centre + shifts[code])
    tdc.set_offset(OFFSET_MID)
    return {"trim": trim, "thresholds_ps": thresholds, "shifts_ps": shifts}


def read_ordered(tdc, code, delay):
    """The eight thresholds of q0..q7 from one frame, which must be ascending."""
    found = tdc.thresholds(delay=delay)
    values = [float(value) for value in found[:CELLS]]
    if values != sorted(values):
        raise BenchError(f"offset code {code}: thresholds out of order {fmt(found)}")
    return values


# MAIN

def fmt(values):
    return " ".join(f"{value:.2f}" for value in values)


def monotonic(values):
    return all(b > a for a, b in zip(values, values[1:]))


def main():
    began = time.process_time()
    settings = spice_run.environment()
    folder = settings["folder"]
    sample = settings["seed"]
    session, tdc = open_tdc(folder, settings["header"], settings["netlist"], settings["cells"], settings["vdd"])
    log = [f"corner {settings['corner']}, sample {sample or 'nominal'}"]
    spent = [("netlist", session.cpu(), session.iterations())]
    try:
        tdc.set_offset(OFFSET_MID)
        latency, top = tdc.calibrate_length()
        log.append(f"start pin to the last restored tap: {latency:.3f} ns")

        # trim search and the walk of the trim banks
        codes, walk = trim_search(tdc, log, top)
        spent.append(("trim walk", session.cpu(), session.iterations()))
        thresholds = tdc.thresholds_near(tdc.thresholds())
        spent.append(("trimmed thresholds", session.cpu(), session.iterations()))
        steps = cell_steps(thresholds)
        if thresholds != sorted(thresholds):
            log.append("thresholds out of order, so a step is negative")

        # levels and the offset bank on the nominal run, where their rows are judged
        cal = disagreement = levels = clock_to_q = None
        if not sample:
            records = tdc.levels(thresholds)
            levels, bubbles = count_levels([record["bits"] for record in records])
            spent.append(("levels", session.cpu(), session.iterations()))
            clock_to_q = tdc.clock_to_q()
            spent.append(("clock to q", session.cpu(), session.iterations()))
            cal = walk_offset(tdc)
            spent.append(("offset walk", session.cpu(), session.iterations()))

        # arbiters against the thresholds on the first sample
        if sample == "1":
            disagreement = cross_check(tdc, thresholds)
            spent.append(("cross-check", session.cpu(), session.iterations()))
        cpu = session.cpu()
    finally:
        session.close()
    cpu += time.process_time() - began

    trim_steps = [[walk[code][cell] for code in range(TRIM_CODES)] for cell in range(CELLS)]
    trim_ok = all(monotonic(cell) for cell in trim_steps)
    reach_down = min(cell[TRIM_RESET] - cell[0] for cell in trim_steps)
    reach_up = min(cell[TRIM_CODES - 1] - cell[TRIM_RESET] for cell in trim_steps)
    for cell in range(CELLS):
        log.append(f"trim walk, cell {cell} steps (ps, codes 0..15): " + fmt(trim_steps[cell]))
    write_walk(folder / "trim_walk.txt", walk, settings["corner"], sample)
    if levels is not None:
        words = [code_of(record["bits"]) for record in records]
        log += ["level frames (ps): " + fmt([record["delay"] for record in records]),
                "level codes: " + " ".join(str(code) if ok else "bubble" for code, ok in words)]
    if clock_to_q is not None:
        worst_cq = max(max(times["rise"] + times["fall"]) for times in clock_to_q.values())
        for way in ("rise", "fall"):
            log.append(f"clk_rt to q, {way} (ns, q0..q7, q_cal): "
                       + " ".join(f"{max(clock_to_q[name][way]):.3f}" for name in OUTPUTS))
    if cal is not None:
        offsets = [value - cal[OFFSET_MID] for value in cal]
        offset_steps = [b - a for a, b in zip(offsets, offsets[1:])]
        log.append("offset walk, q_cal threshold from code 16 (ps, codes 0..31): " + fmt(offsets))
    log += ["trim codes (cells 0..7): " + " ".join(str(code) for code in codes),
            "thresholds at the pins (ps, q0..q7, q_cal): " + fmt(thresholds),
            "trimmed steps (ps, cells 0..7): " + fmt(steps),
            f"zero-bin centre at offset code {OFFSET_MID}: {(thresholds[3] + thresholds[4]) / 2:.2f} ps",
            f"runs: {tdc.runs}, frames: {tdc.frames_run}, runs stepping to their operating point: {tdc.stepped}, "
            f"cpu: {cpu:.1f} s",
            "ngspice CPU by step (s): " + ", ".join(
                f"{now[0]} {now[1] - before[1]:.1f}" for now, before in zip(spent, [("", 0.0, 0)] + spent)),
            "Newton iterations by step: " + ", ".join(
                f"{now[0]} {now[2] - before[2]}" for now, before in zip(spent, [("", 0.0, 0)] + spent))]
    if tdc.flips:
        log.append("q flip points from the thresholds (ps, q0..q7, q_cal): " + fmt(tdc.flips))
    (folder / "tdc_summary.txt").write_text("\n".join(log) + "\n")
    for line in log:
        print("# " + line)
    print(f"step_min_ps = {min(steps):.2f}")
    print(f"step_max_ps = {max(steps):.2f}")
    print(f"trim_monotonic = {int(trim_ok)}")
    print(f"trim_reach_down_ps = {reach_down:.2f}")
    print(f"trim_reach_up_ps = {reach_up:.2f}")
    if levels is not None:
        print(f"levels = {levels}")
        print(f"level_bubbles = {bubbles}")
    if clock_to_q is not None:
        print(f"retime_cq_ns = {worst_cq:.3f}")
    if cal is not None:
        print(f"ofs_range_neg_ps = {offsets[0]:.2f}")
        print(f"ofs_range_pos_ps = {offsets[-1]:.2f}")
        print(f"ofs_step_min_ps = {min(offset_steps):.2f}")
        print(f"ofs_step_max_ps = {max(offset_steps):.2f}")
        print(f"ofs_monotonic = {int(monotonic(offsets))}")
    if disagreement is not None:
        print(f"arbiter_disagreement_ps = {disagreement:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
