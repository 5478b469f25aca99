import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

REPO = Path(os.environ.get("GEMLINE_REPO", Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import frames  # noqa: E402
from plant_truth import band_error, band_step_codes, lock_code, lock_window, nearest_band  # noqa: E402

# STATES, AS STATUS[7:5] READS THEM
IDLE, BAND, STEP, OFFSET, LOCK, TRACK = range(6)
CTRL, BAND_REG, DAC_REG, KI_REG, TRIM01, OFS_REG, CONFIG, STEP_REG, BAND_NOW, STATUS = (
    0x0, 0x1, 0x2, 0x3, 0x4, 0x8, 0x9, 0xA, 0xB, 0xC)
PRESET, COLD_START, RELOCK, STOP, CLEAR = 1, 2, 4, 8, 16

# LIMITS OF THE CHECKS
COLD_START_FRAMES = 560_000        # 4 passes of 2^17 frames, the searches and margin
SEARCH_FRAMES = 9000               # band search: six short counts and five long ones, with margin
LOCK_FRAMES = 200                  # lock entry to locked
HOLD_FRAMES = 200                  # frames judged once locked
REF_LOST_EDGES = 4                 # div_clk edges from the first missing REF edge
BAND_ERROR = 0.022


def chip_trim(params, target_s=15e-12):
    """For each cell the code that tdc_cal's successive approximation aims at: the largest code
    whose step is at most the target, or code 0 when none is. The calibration's own counts then
    move it by about one code either way."""
    return [max([code for code in range(frames.TRIM_CODES) if params.tdc_steps_s[cell][code] <= target_s],
                default=0) for cell in range(8)]


class Loop:
    """mdll_ctrl closed around the model's plant, one call of the plant a REF edge."""

    def __init__(self, dut, params, rate_sel=0, seed=1):
        self.dut = dut
        self.params = params
        self.rate_sel = rate_sel
        self.seed = seed
        self.plant = None
        self.frames = 0
        self.frame_fs = round(1e15 / params.ref_hz)
        self.trim_word = None
        self.trim = None
        self.word = None
        self.div_fs = None
        self.value = 0

    # OUTPUTS
    @property
    def trims(self):
        return [(self.value >> (22 + 4 * cell)) & 15 for cell in range(8)]

    @property
    def band(self):
        return (self.value >> 16) & 63

    @property
    def dac(self):
        return (self.value >> 10) & 63

    @property
    def ofs(self):
        return (self.value >> 5) & 31

    def flag(self, name):
        return (self.value >> ("ref_lost", "cal_fail", "locked", "cal_tie", "inj_en").index(name)) & 1

    def sample(self):
        self.value = self.dut.observed.value.to_unsigned()
        return self.value

    # SET-UP
    async def reset(self, frames_low=2):
        dut = self.dut
        dut.ref_mode.value = 0
        dut.ref_period.value = self.frame_fs
        dut.div_period.value = self.frame_fs
        dut.rate_sel.value = self.rate_sel
        dut.reg_we.value = 0
        dut.tdc_word.value = 0x00F
        await Timer(1, "ns")
        dut.rst_n.value = 0
        for _ in range(frames_low):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.plant = frames.Plant(self.params, seed=self.seed, jitter_s=0.0)
        self.word = None
        self.div_fs = None
        self.trim_word = None

    async def write(self, address, data):
        """One register write, taken at the next clk_ref edge; the frame runs as usual."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.run(1)
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        return self.dut.reg_rdata.value.to_unsigned()

    async def state(self):
        return (await self.read(STATUS)) >> 5

    # FRAMES
    async def run(self, count, until=None, hook=None):
        """Up to count frames; stops after the frame whose outputs make until(loop) true.

        hook(loop) runs at each REF edge before the plant is called.
        """
        dut = self.dut
        plant = self.plant
        ref = dut.ref_clk
        observed = dut.observed
        tdc_word = dut.tdc_word
        div_period = dut.div_period
        eight = 8e15
        for _ in range(count):
            await RisingEdge(ref)
            if hook is not None:
                hook(self)
            value = observed.value.to_unsigned()
            self.value = value
            self.frames += 1
            trim_word = value >> 22
            if trim_word != self.trim_word:
                self.trim_word = trim_word
                self.trim = [(trim_word >> (4 * cell)) & 15 for cell in range(8)]
            inj_en = (value >> 4) & 1
            q, q_cal, period = plant.frame((value >> 16) & 63, (value >> 10) & 63, self.trim, (value >> 5) & 31,
                                           inj_en, (value >> 3) & 1)
            word = q | (q_cal << 8)
            if word != self.word:
                tdc_word.value = word
                self.word = word
            div_fs = self.frame_fs if inj_en else round(eight * period)
            if div_fs != self.div_fs:
                div_period.value = div_fs
                self.div_fs = div_fs
            if until is not None and until(self):
                return True
        return False


def record(name, **values):
    folder = os.environ.get("LOGIC_RECORD")
    if folder:
        Path(folder, f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


def params_for(rate_mhz):
    path = os.environ.get("LOGIC_PARAMS")
    if path and int(os.environ.get("LOGIC_RATE", rate_mhz)) == rate_mhz:
        return frames.Params.from_json(path)
    return frames.default_params(rate_mhz)


# CHECKS
async def hold_lock(loop, name):
    """Locked within LOCK_FRAMES, then locked with the DAC within one code for HOLD_FRAMES."""
    start = loop.frames
    trail = []
    assert await loop.run(LOCK_FRAMES, until=lambda loop: trail.append((loop.dac, loop.band, loop.flag("inj_en"),
                                                                        round(loop.plant.last_d * 1e12)))
                          or loop.flag("locked")), \
        f"{name}: not locked {LOCK_FRAMES} frames after lock entry: {trail[:12]} .. {trail[-6:]}"
    to_lock = loop.frames - start
    codes = []
    assert not await loop.run(HOLD_FRAMES, until=lambda loop: codes.append(loop.dac) or not loop.flag("locked")), \
        f"{name}: lock dropped after {len(codes)} frames"
    assert max(codes) - min(codes) <= 2, f"{name}: DAC wandered over {min(codes)}..{max(codes)} in lock"
    return to_lock, codes


async def cold_start(dut, rate_mhz, rate_sel):
    params = params_for(rate_mhz)
    loop = Loop(dut, params, rate_sel)
    await loop.reset()

    entered = await loop.run(COLD_START_FRAMES, until=lambda loop: loop.flag("inj_en") or loop.flag("cal_fail"))
    result = dict(ok=False, rate_mhz=rate_mhz, band=loop.band, trim=loop.trims, ofs=loop.ofs,
                  cal_fail=loop.flag("cal_fail"), frames_to_entry=loop.frames, frames_to_lock=None)
    try:
        assert entered and not loop.flag("cal_fail"), \
            f"no lock entry after {loop.frames} frames (cal_fail {loop.flag('cal_fail')})"
        best = nearest_band(params)
        assert loop.band == best, f"band {loop.band}, the plant's nearest is {best}"
        assert abs(band_error(params, loop.band)) <= BAND_ERROR, \
            f"band {loop.band} is {100 * band_error(params, loop.band):.2f} % off"
        aimed = chip_trim(params)
        assert all(abs(got - want) <= 1 for got, want in zip(loop.trims, aimed)), \
            f"trims {loop.trims}, the calibration's aim {aimed}"
        steps = [params.tdc_steps_s[cell][code] * 1e12 for cell, code in enumerate(loop.trims)]
        assert all(10 <= step <= 25 for step in steps), f"trimmed steps {steps} ps"
        ofs = frames.ideal_ofs(params, loop.trims)
        assert abs(loop.ofs - ofs) <= 1, f"ofs {loop.ofs}, ideal {ofs} for these trims"
        to_lock, codes = await hold_lock(loop, "cold start")
        window = lock_window(params, loop.band, loop.trims, loop.ofs)
        result.update(frames_to_lock=loop.frames - HOLD_FRAMES, lock_code=codes[-1],
                      plant_lock_code=lock_code(params, loop.band), lock_window=window)
        assert set(codes) <= set(window), \
            f"locked at DAC {sorted(set(codes))}, where the plant's TDC reads within one LSB at {window}"
        result["ok"] = True
    finally:
        record(f"cold_start_{rate_mhz}", **result)
        dut._log.info("cold start at %d MHz: %s", rate_mhz, result)


async def preset_into_lock(loop, band=None, offset_codes=-3):
    """The transistor loop bench's entry: presets written, then one CTRL write."""
    params = loop.params
    band = nearest_band(params) if band is None else band
    trim = frames.ideal_trim(params)
    ofs = frames.ideal_ofs(params, trim)
    dac = lock_code(params, band) + offset_codes
    await loop.write(BAND_REG, band)
    await loop.write(DAC_REG, dac)
    for pair in range(4):
        await loop.write(TRIM01 + pair, trim[2 * pair] | (trim[2 * pair + 1] << 4))
    await loop.write(OFS_REG, ofs)
    await loop.write(CTRL, PRESET)
    return band, dac, trim, ofs


async def until_state(loop, wanted, limit, step=64):
    """Runs frames in groups of step until STATUS shows one of the wanted states."""
    for _ in range(0, limit, step):
        if await loop.state() in wanted:
            return True
        await loop.run(step)
    return await loop.state() in wanted


async def move_div_phase(loop, offset_fs):
    """Puts div_clk's rising edges offset_fs after REF's."""
    dut = loop.dut
    await RisingEdge(dut.div_clk)
    phase = (round(get_sim_time("fs")) - round(dut.last_ref_rise.value * 1e3)) % loop.frame_fs
    dut.div_delay.value = int((offset_fs - phase) % loop.frame_fs)
    await RisingEdge(dut.div_clk)
    await RisingEdge(dut.div_clk)


async def reference_loss(dut, mode, name):
    """REF stopped in lock at three phases of div_clk, the first just after clk_ref's edge, then
    returned: the flags must clear within REF_LOST_EDGES div_clk edges of the first clk_ref edge
    that does not come, and the loop must relock."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(2)
    await preset_into_lock(loop)
    clk_ref_delay = 2_700_000                                  # fs, as the harness places clk_ref
    for offset in (0.5e6, 5e6, 10.5e6):
        await hold_lock(loop, name)
        await move_div_phase(loop, round(clk_ref_delay + offset))
        await loop.run(1)

        # STOP
        dut.ref_mode.value = mode
        seen = []
        for _ in range(12):
            await RisingEdge(dut.div_clk)
            await Timer(1, "ps")
            loop.sample()
            seen.append((get_sim_time("fs"), loop.flag("ref_lost") and not loop.flag("inj_en")
                         and not loop.flag("locked")))
            if not loop.flag("inj_en"):
                # the ring runs free once injection is off
                dut.div_period.value = round(8e15 * params.period(loop.band, loop.dac))
        missing = round(dut.last_ref_rise.value * 1e3) + loop.frame_fs + clk_ref_delay
        after = [cleared for time, cleared in seen if time > missing]
        assert True in after, f"{name}: ref_lost, inj_en and locked not all cleared in {len(after)} div_clk edges"
        edges = after.index(True) + 1
        dut._log.info("%s, div_clk %.1f ns after clk_ref: cleared at the div_clk edge %d after the first "
                      "missing clk_ref edge", name, offset / 1e6, edges)
        assert edges <= REF_LOST_EDGES, f"{name}: cleared at div_clk edge {edges}"
        assert all(after[edges - 1:]), f"{name}: flags did not hold while REF was away"

        # RETURN AND RELOCK
        dut.ref_mode.value = 0
        loop.plant = frames.Plant(params, seed=2, jitter_s=0.0)
        assert await loop.run(8000, until=lambda loop: loop.flag("inj_en")), f"{name}: no relock after REF returned"
        status = await loop.read(STATUS)
        assert status & 0x10, f"{name}: STATUS does not show the loss of reference ({status:#04x})"
        assert loop.band == nearest_band(params), f"{name}: relocked in band {loop.band}"
        await loop.write(CTRL, CLEAR)


# CASES
@cocotb.test()
async def cold_start_625(dut):
    await cold_start(dut, 625, 0)


@cocotb.test()
async def cold_start_500(dut):
    await cold_start(dut, 500, 1)


@cocotb.test()
async def calibration_fails(dut):
    """Cell 3 can't come below 30 ps: cal_fail, injection stays off, the sequencer idles."""
    params = frames.default_params(625)
    steps = [list(row) for row in params.tdc_steps_s]
    steps[3] = [(30 + 0.5 * code) * 1e-12 for code in range(16)]
    loop = Loop(dut, params.replace(tdc_steps_s=steps))
    await loop.reset()
    ties = []
    assert await loop.run(COLD_START_FRAMES, until=lambda loop: ties.append(loop.flag("cal_tie")) or
                          loop.flag("cal_fail") or loop.flag("inj_en")), "no outcome of the calibration"
    assert loop.flag("cal_fail") and not loop.flag("inj_en"), "cal_fail not set, or injection armed"
    assert not any(ties), "the offset calibration ran after a failed step calibration"
    await loop.run(200)
    assert loop.flag("cal_fail") and not loop.flag("inj_en") and not loop.flag("cal_tie")
    assert await loop.state() == IDLE, "the sequencer is not idle after cal_fail"
    good = [code for cell, code in enumerate(loop.trims) if cell != 3]
    aimed = [code for cell, code in enumerate(chip_trim(params)) if cell != 3]
    assert all(abs(a - b) <= 1 for a, b in zip(good, aimed)), f"the good cells' trims {loop.trims}"
    assert loop.trims[3] == 0, f"cell 3 trimmed to {loop.trims[3]}, expected the bottom code"

    # a cold start command clears the flag and starts again
    await loop.write(CTRL, COLD_START)
    assert not loop.flag("cal_fail") and await loop.state() == BAND


@cocotb.test()
async def reference_stopped_low(dut):
    await reference_loss(dut, 1, "REF stopped low")


@cocotb.test()
async def reference_stuck_high(dut):
    await reference_loss(dut, 2, "REF stuck high")


@cocotb.test()
async def relock_after_loss(dut):
    """A jump of the ring's period beyond what band steps follow in time: loss of lock, then relock."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(2)
    await preset_into_lock(loop)
    await hold_lock(loop, "before the jump")

    shift = 0.06 * params.period(loop.band, 32)
    loop.plant.period_shift = shift
    assert await loop.run(400, until=lambda loop: not loop.flag("inj_en")), "no loss of lock after the jump"
    status = await loop.read(STATUS)
    assert status & 0x08, f"STATUS does not show the loss of lock ({status:#04x})"
    assert await loop.run(8000, until=lambda loop: loop.flag("inj_en")), "no relock"
    assert loop.band == nearest_band(params, shift), \
        f"relocked in band {loop.band}, the plant's nearest is now {nearest_band(params, shift)}"
    await hold_lock(loop, "after relock")


@cocotb.test()
async def preset_entry(dut):
    """Straight to lock with the presets, one frame after reset, as the transistor loop enters."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    band, dac, trim, ofs = await preset_into_lock(loop)
    assert (loop.band, loop.dac, loop.trims, loop.ofs) == (band, dac, trim, ofs), \
        f"outputs after the entry: band {loop.band} dac {loop.dac} trim {loop.trims} ofs {loop.ofs}"
    assert loop.flag("inj_en") and not loop.flag("cal_tie")
    to_lock, codes = await hold_lock(loop, "preset entry")
    assert to_lock <= 48, f"{to_lock} frames to lock from three codes off"
    window = lock_window(params, band, trim, ofs)
    assert set(codes) <= set(window), \
        f"locked at DAC {sorted(set(codes))}, where the plant's TDC reads within one LSB at {window}"
    assert await loop.state() == TRACK


@cocotb.test()
async def lock_and_track(dut):
    """Lock and track alone, the activity that the flow's power reads: a stop before band search's
    first count, a preset entry, then a slow drift of the ring that track follows with a band step."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(CTRL, STOP)
    assert await loop.state() == IDLE
    band, _, _, _ = await preset_into_lock(loop)
    await hold_lock(loop, "preset entry")
    assert await loop.state() == TRACK

    ramp = 1000
    shift = 0.03 * params.period(band, 32)
    seen = dict(bands=[band], locked=0, injection=1, frames=0)

    def drift(loop):
        loop.plant.period_shift = shift * min(seen["frames"], ramp) / ramp

    def watch(loop):
        seen["frames"] += 1
        seen["locked"] += loop.flag("locked")
        seen["injection"] &= loop.flag("inj_en")
        if loop.band != seen["bands"][-1]:
            seen["bands"].append(loop.band)
        return False

    await loop.run(ramp + 200, until=watch, hook=drift)
    assert seen["injection"], "injection dropped during the drift"
    assert len(seen["bands"]) > 1, f"no band step in the drift (DAC {loop.dac})"
    assert seen["locked"] >= 0.95 * seen["frames"], f"locked in {seen['locked']} of {seen['frames']} frames"


@cocotb.test()
async def reset_mid_run(dut):
    """Reset during the band search and again in lock: outputs at once to their reset values."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    reset_value = (32, 32, [8] * 8, 16)

    async def check_reset(where):
        await Timer(3, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        loop.sample()
        assert (loop.band, loop.dac, loop.trims, loop.ofs) == reset_value, f"{where}: outputs not at reset"
        assert not any(loop.flag(name) for name in ("inj_en", "cal_tie", "locked", "cal_fail", "ref_lost")), \
            f"{where}: a flag stayed set in reset"
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        await loop.run(8)
        assert await loop.state() == BAND, f"{where}: no band search after reset"

    await loop.run(3000)
    assert await loop.state() == BAND
    await check_reset("band search")

    await preset_into_lock(loop)
    await hold_lock(loop, "before the second reset")
    await check_reset("lock")


async def track_ramp(dut, rate_mhz, rate_sel):
    """Ring period ramped up and down after lock: the band steps before the DAC rails, and lock holds."""
    params = frames.default_params(rate_mhz)
    loop = Loop(dut, params, rate_sel)
    await loop.reset()
    await loop.run(2)
    await preset_into_lock(loop)
    await hold_lock(loop, "preset")
    await loop.write(CTRL, RELOCK)
    assert await loop.run(8000, until=lambda loop: loop.flag("inj_en")), "no relock after the relock command"
    await hold_lock(loop, "relock")
    band = loop.band
    step = await loop.read(STEP_REG)
    truth = band_step_codes(params, band)
    assert abs(step - truth) <= 5, f"band search's step estimate {step} codes, the plant's {truth:.1f}"

    period = params.period(band, 32)
    rise, fall = 6000, 12000
    profile = ([0.04 * period * n / rise for n in range(rise)] + [0.04 * period] * 500
               + [0.04 * period * (1 - 2 * n / fall) for n in range(fall)] + [-0.04 * period] * 500)
    seen = dict(bands=[band], dac=[], locked=0, injection=1)

    def follow(loop):
        loop.plant.period_shift = profile[min(len(seen["dac"]), len(profile) - 1)]

    def watch(loop):
        seen["dac"].append(loop.dac)
        seen["locked"] += loop.flag("locked")
        seen["injection"] &= loop.flag("inj_en")
        if loop.band != seen["bands"][-1]:
            seen["bands"].append(loop.band)
        return False

    await loop.run(len(profile), until=watch, hook=follow)
    status = await loop.read(STATUS)
    steps = [b - a for a, b in zip(seen["bands"], seen["bands"][1:])]
    dut._log.info("track: bands %s, DAC %d..%d, locked in %d of %d frames", seen["bands"], min(seen["dac"]),
                  max(seen["dac"]), seen["locked"], len(profile))
    assert seen["injection"] and not status & 0x08, "lock was lost during the ramp"
    assert 1 in steps and -1 in steps and all(abs(s) == 1 for s in steps), f"band steps {steps}"
    assert 2 <= min(seen["dac"]) and max(seen["dac"]) <= 61, "the DAC reached its rail"
    assert seen["locked"] >= 0.95 * len(profile), "locked for less than 95 % of the ramp"
    assert loop.flag("locked")


@cocotb.test()
async def track_ramp_625(dut):
    await track_ramp(dut, 625, 0)


@cocotb.test()
async def track_ramp_500(dut):
    await track_ramp(dut, 500, 1)


@cocotb.test()
async def opposite_steps(dut):
    """A band step far larger than the DAC span: the opposite step that follows within 64 frames drops
    the lock, and with auto-relock off the sequencer idles. Ki of 1/2 brings the DAC to the other rail
    before the code has been saturated for 16 frames, so the saturation rule can't be what fires."""
    params = frames.default_params(625)
    points = dict(params.band_points)
    points[47] = points[46] * 1.065
    points[48] = points[47] * 1.017
    params = params.replace(band_points={str(band): hz for band, hz in points.items()})
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(2)
    await loop.write(CONFIG, 0)
    await loop.write(KI_REG, 8)
    await preset_into_lock(loop, band=46)
    await hold_lock(loop, "preset")
    seen = dict(bands=[loop.band], stepped=None)

    def drift(loop):
        loop.plant.period_shift += 2e-6 * params.period(46, 32)

    def watch(loop):
        if loop.band != seen["bands"][-1]:
            seen["bands"].append(loop.band)
            seen["stepped"] = loop.frames
        return not loop.flag("inj_en")

    assert await loop.run(20000, until=watch, hook=drift), "lock was never dropped"
    assert seen["bands"] == [46, 47], f"band sequence {seen['bands']}"
    after = loop.frames - seen["stepped"]
    assert after < 16, f"lock dropped {after} frames after the step, too late for the opposite-step rule"
    status = await loop.read(STATUS)
    assert status & 0x08 and status >> 5 == IDLE, f"STATUS {status:#04x}: no loss of lock, or not idle"


async def straddle(dut, rate_mhz, rate_sel):
    """Adjacent bands either side of the target (DR-01): the nearer one is kept, whichever side."""
    base = frames.default_params(rate_mhz)
    target = base.ref_hz * base.divide
    band = 46 if rate_mhz == 625 else 31
    for low, high in ((0.9992, 1.034), (0.966, 1.003)):
        points = {0: base.band_frequency(0), band - 1: target * low / 1.017, band: target * low,
                  band + 1: target * high, band + 2: target * high * 1.017, 63: base.band_frequency(63)}
        params = base.replace(band_points={str(b): hz for b, hz in points.items()})
        loop = Loop(dut, params, rate_sel)
        await loop.reset()
        assert await until_state(loop, (STEP,), 8000), "band search did not end"
        best = nearest_band(params)
        assert loop.band == best, f"bands at {low:.4f} and {high:.4f} of the target: chose {loop.band}, " \
                                  f"nearest {best}"
        assert abs(band_error(params, loop.band)) <= BAND_ERROR
        await loop.write(CTRL, STOP)


@cocotb.test()
async def straddle_625(dut):
    await straddle(dut, 625, 0)


@cocotb.test()
async def straddle_500(dut):
    await straddle(dut, 500, 1)


@cocotb.test()
async def slow_ring_search(dut):
    """Band search with the ring at 0.61 of the target rate from band 32 down: no false loss of
    reference while div_clk runs below the reference rate, and the search leaves its state."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    loop.plant.period_shift = params.period(32, 32) * (1 / 0.61 - 1)
    lost = []
    await loop.run(SEARCH_FRAMES, until=lambda loop: lost.append(loop.flag("ref_lost")) or loop.flag("cal_tie")
                   or loop.flag("cal_fail"))
    assert not any(lost), f"ref_lost raised {sum(lost)} times during the search"
    assert await loop.state() != BAND, f"still in band search after {SEARCH_FRAMES} frames"


# SEQUENCER CASES OF THE REVIEW (DR-37 TO DR-39)
def switch_rate(loop, params, rate_sel):
    """The other rate without a reset: REF's period, rate_sel and the plant change, the logic keeps
    whatever state it holds."""
    dut = loop.dut
    loop.params = params
    loop.rate_sel = rate_sel
    loop.frame_fs = round(1e15 / params.ref_hz)
    dut.rate_sel.value = rate_sel
    dut.ref_period.value = loop.frame_fs
    loop.plant = frames.Plant(params, seed=loop.seed, jitter_s=0.0)
    loop.div_fs = None


@cocotb.test()
async def preset_out_of_reach(dut):
    """A preset entry in a band whose lock code lies beyond the DAC's reach (DR-37): the DAC rails
    with the code saturated, and loss of lock must rise and injection stop; with auto-relock off the
    sequencer then idles."""
    params = frames.default_params(625)
    best = nearest_band(params)
    band = best - 4
    at_rail = params.divide * params.period(band, 63) - params.frame_period() + params.inj_offset_s
    assert params.code(at_rail, frames.ideal_trim(params), frames.ideal_ofs(params, frames.ideal_trim(params))) == 4, \
        f"band {band} is not beyond the DAC's reach: {at_rail * 1e12:.1f} ps at DAC 63"
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(2)
    await loop.write(CONFIG, 0)
    await preset_into_lock(loop, band=band)
    assert await loop.run(1200, until=lambda loop: not loop.flag("inj_en")), \
        f"injection still on 1200 frames after an entry out of reach (DAC {loop.dac}, locked {loop.flag('locked')})"
    status = await loop.read(STATUS)
    assert status & 0x08 and status >> 5 == IDLE, f"STATUS {status:#04x}: no loss of lock, or not idle"
    assert not loop.flag("locked")


@cocotb.test()
async def stop_mid_search(dut):
    """A stop at each frame around the end of band search's first count at 625 MHz, then a cold start
    at 500 MHz without a reset (DR-38): every search starts afresh and picks the 500 MHz plant's
    nearest band. The 500 MHz ring runs 15 % fast, so that its nearest band lies well below 32 and a
    search that kept the stopped one's bit 5 cannot reach it through the neighbours it compares."""
    fast = frames.default_params(625)
    base = frames.default_params(500)
    slow = base.replace(band_points={str(band): 1.15 * base.band_frequency(band) for band in range(64)})
    assert nearest_band(slow) <= 24, f"the 500 MHz plant's nearest band is {nearest_band(slow)}"
    loop = Loop(dut, fast)
    await loop.reset()
    # the band output first changes two clk_ref edges after the first count ends
    assert await loop.run(SEARCH_FRAMES, until=lambda loop: loop.band != 32), "band search never left band 32"
    changed = loop.frames
    best = nearest_band(slow)
    for stop_at in range(changed - 6, changed + 2):
        loop = Loop(dut, fast)
        await loop.reset()
        await loop.run(stop_at - loop.frames - 1)
        await loop.write(CTRL, STOP)
        switch_rate(loop, slow, 1)
        await loop.run(2)
        await loop.write(CTRL, COLD_START)
        assert await until_state(loop, (STEP,), SEARCH_FRAMES), f"stop at frame {stop_at}: band search did not end"
        assert loop.band == best, f"stop at frame {stop_at}: the 500 MHz search chose band {loop.band}, nearest {best}"
        await loop.write(CTRL, STOP)


@cocotb.test()
async def recalibration_from_trims(dut):
    """Recalibration from trims away from their reset value (DR-39): every cell starts again from
    1000 and ends within a code of where the calibration aims. The plant's cells aim at 1011, so that
    a first trial of 0111 | 1000 = 1111 is too wide and leaves the stale 0111."""
    base = frames.default_params(625)
    steps = [[value - row[11] + 14.5e-12 for value in row] for row in base.tdc_steps_s]
    params = base.replace(tdc_steps_s=steps)
    assert chip_trim(params) == [11] * 8, f"the calibration's aim {chip_trim(params)}"
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(2)
    band = nearest_band(params)
    await loop.write(BAND_REG, band)
    await loop.write(DAC_REG, lock_code(params, band))
    for pair in range(4):
        await loop.write(TRIM01 + pair, 0x77)
    await loop.write(CTRL, PRESET)
    assert loop.trims == [7] * 8, f"preset trims {loop.trims}"
    await loop.write(CONFIG, 3)                 # recalibrate on the next relock, auto-relock on
    await loop.write(CTRL, RELOCK)
    assert await loop.run(COLD_START_FRAMES, until=lambda loop: loop.flag("inj_en") or loop.flag("cal_fail")), \
        "no lock entry after the recalibration"
    assert not loop.flag("cal_fail"), "the recalibration failed"
    aimed = chip_trim(params)
    assert all(abs(got - want) <= 1 for got, want in zip(loop.trims, aimed)), \
        f"trims {loop.trims} after recalibrating from 0111, the calibration's aim {aimed}"


@cocotb.test()
async def takeover_mid_search(dut):
    """A preset entry in the middle of band search takes over and locks; the cold start after it
    searches afresh."""
    params = frames.default_params(625)
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(1500)
    assert await loop.state() == BAND, "not in band search"
    band, dac, trim, ofs = await preset_into_lock(loop)
    assert (loop.band, loop.trims, loop.ofs) == (band, trim, ofs), "the presets did not take over"
    await hold_lock(loop, "entry during the search")
    assert await loop.state() == TRACK
    await loop.write(CONFIG, 1)                 # auto-relock on, no recalibration
    await loop.write(CTRL, COLD_START)
    assert await until_state(loop, (STEP,), SEARCH_FRAMES), "the cold start's band search did not end"
    assert loop.band == nearest_band(params), f"the cold start's search chose band {loop.band}"
