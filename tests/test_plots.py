import importlib.util
import math

import pytest

from conftest import ROOT


def load_plots():
    spec = importlib.util.spec_from_file_location("doc_plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def plots():
    return load_plots()


@pytest.fixture(scope="module")
def bench(plots):
    return plots.model_bench()


@pytest.fixture
def params(bench):
    return bench.frames.default_params(625)


def sources(bench, **values):
    base = dict(ring_white_s2=0.0, ring_flicker_s2=0.0, control_hz=[], control_psd=[], tdc_noise_s=0.0,
                lsb_s=1e-15, edge_s=0.0, inject_s=0.0)
    base.update(values)
    return bench.noise.Sources(**base)


# BUDGET BY SOURCE

def test_budget_total_is_the_bench_total(bench, params):
    noise = bench.noise
    linear = bench.loop.from_params(params, 46, 32)
    mixed = sources(bench, ring_white_s2=0.25e-24, ring_flicker_s2=1e-27, control_hz=[1e3, 1e6, 1e9],
                    control_psd=[1e-30, 1e-33, 1e-34], tdc_noise_s=0.3e-12, lsb_s=15e-12, edge_s=0.2e-12,
                    inject_s=0.4e-12)
    reference = noise.contributions(linear, params, mixed)
    frequency, spectra = noise.source_spectra(linear, params, mixed)
    found = noise.jitter_budget(frequency, spectra, 625e6)
    for name in ("ring", "control", "tdc", "edges", "total"):
        assert found[name] == pytest.approx(reference[name], rel=1e-9)
    assert found["ring"] == pytest.approx(math.hypot(found["ring_white"], found["ring_flicker"]), rel=0.03)
    assert found["edges"] == pytest.approx(math.hypot(found["inject"], found["buffer"]), rel=0.03)
    assert found["total_parts"] == pytest.approx(found["total"], rel=0.03)


def test_buffer_noise_lands_in_its_own_row(bench, params):
    noise = bench.noise
    linear = bench.loop.from_params(params, 46, 32)
    frequency, spectra = noise.source_spectra(linear, params, sources(bench, edge_s=2e-12))
    found = noise.jitter_budget(frequency, spectra, 625e6)
    assert found["buffer"] == pytest.approx(2e-12, rel=0.02)
    assert found["inject"] == 0.0 and found["ring_white"] == 0.0

    frequency, spectra = noise.source_spectra(linear, params, sources(bench, inject_s=2e-12))
    found = noise.jitter_budget(frequency, spectra, 625e6)
    assert found["buffer"] == 0.0 and found["inject"] > 1e-12


def test_missing_spectrum_fails(bench, params):
    noise = bench.noise
    linear = bench.loop.from_params(params, 46, 32)
    frequency, spectra = noise.source_spectra(linear, params, sources(bench, edge_s=1e-12))
    del spectra["tdc"]
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(frequency, spectra, 625e6)
    with pytest.raises(noise.NoiseError):
        noise.source_spectra(linear, params, sources(bench, edge_s=None))


def test_log_average_known_spectra(bench):
    noise = bench.noise
    frequency = [1e3 * k for k in range(1, 100001)]
    centres, levels = noise.log_average(frequency, [2e-30] * len(frequency))
    assert levels == pytest.approx([2e-30] * len(levels))
    assert all(b > a for a, b in zip(centres, centres[1:]))
    assert centres[0] >= 10e3
    centres, levels = noise.log_average(frequency, [1e-24 / f for f in frequency])
    assert [level * centre for level, centre in zip(levels, centres)] == pytest.approx([1e-24] * len(levels), rel=0.06)


def test_log_average_rejects_bad_spectra(bench):
    noise = bench.noise
    with pytest.raises(noise.NoiseError):
        noise.log_average([1e3, 2e3], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.log_average([1e4, 2e4, 3e4], [1.0, float("nan"), 1.0])
    with pytest.raises(noise.NoiseError):
        noise.log_average([1e4, 2e4], [1.0])


# MODEL RUN FILES

LOG = """# model bench at tt: figures are estimates from simulated sensitivities and device noise (schematic)
# 625 MHz core run at band 46, DAC 28: free ring 626.90 MHz, analog power 2.373 mW; the model locks in band 46 at DAC 27
# 500 MHz core run at band 12, DAC 35: free ring 502.41 MHz, analog power 2.140 mW; the model locks in band 12 at DAC 36
# TDC trims 11 10 10 10 10 9 11 10, thresholds at them (ps) -66.42 -50.67
bw_625_mhz = 3.536
rj_625_ps = 3.281
fom_625_db = -225.936
power_625_mw = 2.373
bw_500_mhz = 3.912
rj_500_ps = 4.012
fom_500_db = -224.640
power_500_mw = 2.140
"""


def test_bench_figures_of_each_rate(plots):
    found = plots.bench_figures(LOG, 625)
    assert (found["band"], found["dac"], found["rj"], found["power"]) == (46, 28, 3.281, 2.373)
    assert found["trim"] == [11, 10, 10, 10, 10, 9, 11, 10]
    assert found["corner"] == "tt"
    found = plots.bench_figures(LOG, 500)
    assert (found["band"], found["dac"], found["rj"], found["fom"]) == (12, 35, 4.012, -224.64)


def test_bench_figures_missing_line_fails(plots):
    with pytest.raises(plots.PlotError):
        plots.bench_figures(LOG.replace("rj_500_ps = 4.012\n", ""), 500)
    with pytest.raises(plots.PlotError):
        plots.bench_figures(LOG.replace("# TDC trims", "# trims"), 625)
    with pytest.raises(plots.PlotError):
        plots.run_folder(ROOT / "build" / "no_such_run")


def kick_deck(bench, period):
    """Kick sources laid out as the bench lays them out."""
    nodes = list(bench.KICK_NODES)
    turns = math.ceil(bench.KICKS / len(nodes))
    lines = []
    for position, node in enumerate(nodes):
        points = ["0 0"]
        for index in range(position, bench.KICKS, len(nodes)):
            phase = (index // len(nodes) + position / len(nodes)) / turns
            moment = (bench.KICK_LEAD + index * bench.KICK_SPACING + phase) * period
            points += [f"{moment:.6e} 0", f"{moment + 5e-12:.6e} 4e-4", f"{moment + 10e-12:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {node} pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def test_kick_plan_known_answer(plots, bench):
    plan, period = plots.kick_plan(kick_deck(bench, 1.6e-9))
    assert period == pytest.approx(1.6e-9, rel=1e-6)
    assert len(plan) == bench.KICKS
    assert [node for node, _ in plan[:3]] == list(bench.KICK_NODES)
    assert all(b[1] > a[1] for a, b in zip(plan, plan[1:]))


def test_kick_plan_missing_or_garbled_fails(plots, bench):
    deck = kick_deck(bench, 1.6e-9)
    with pytest.raises(plots.PlotError):
        plots.kick_plan("\n".join(line for line in deck.splitlines() if not line.startswith("Ikick_out")))
    with pytest.raises(plots.PlotError):
        plots.kick_plan(deck.replace(" 0)\n", ")\n", 1))


# POWER BY BLOCK

def test_read_power_known_answer(plots, tmp_path):
    path = tmp_path / "power.csv"
    path.write_text("block,power_mw\ndiv,0.6\nout,0.2\nring,1.2\ntdc,0.4\nsum,2.4\n")
    found = plots.read_power(path)
    assert (found["ring"], found["tdc"], found["div"], found["out"]) == (1.2, 0.4, 0.6, 0.2)


def test_read_power_rejects_bad_tables(plots, tmp_path):
    path = tmp_path / "power.csv"
    for text in ("block,power_mw\ndiv,0.6\nout,0.2\nring,1.2\ntdc,0.4\nsum,4.8\n",
                 "block,power_mw\ndiv,0.6\nout,0.2\nring,1.2\nsum,2.0\n",
                 "block,power_mw\ndiv,0.6\nout,x\nring,1.2\ntdc,0.4\nsum,2.4\n",
                 "div,0.6\nout,0.2\nring,1.2\ntdc,0.4\nsum,2.4\n"):
        path.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_power(path)
    with pytest.raises(plots.PlotError):
        plots.read_power(tmp_path / "missing.csv")


def test_blocks_must_add_up_to_the_total(plots):
    assert plots.check_sum(2.40, 2.375) == pytest.approx(2.40 / 2.375 - 1)
    with pytest.raises(plots.PlotError):
        plots.check_sum(2.50, 2.375)
    with pytest.raises(plots.PlotError):
        plots.check_sum(2.25, 2.375)
    with pytest.raises(plots.PlotError):
        plots.check_sum(2.4, 0.0)
