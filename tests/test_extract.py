import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import extract  # noqa: E402
import loop  # noqa: E402


class CannedRunner:
    """Stands in for blocks.Runner: each deck's log is given, and data files sit in a folder."""

    def __init__(self, folder, logs):
        self.folder = Path(folder)
        self.logs = logs

    def run(self, template, name, csparams=None, params=None):
        return self.logs[name]

    def path(self, name):
        return self.folder / name


def first_order_step(time, start, tau, low, high):
    rising = np.clip(time - start, 0, None)
    return low + (high - low) * (1 - np.exp(-rising / tau))


def write_columns(path, time, *vectors):
    # wrdata layout: a scale column before every vector
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# charge-equivalent edge

def test_equivalent_edge_of_a_lagged_step_is_its_first_moment():
    time = np.linspace(0, 40e-9, 8001)
    for low, high in ((0.0, 1.0), (1.0, -1.0)):
        value = first_order_step(time, 5e-9, 2e-9, low, high)
        edge, seen_low, seen_high = extract.equivalent_edge(time, value, 4e-9, 38e-9)
        assert edge == pytest.approx(7e-9, abs=5e-12)
        assert seen_low == pytest.approx(low, abs=1e-6)
        assert seen_high == pytest.approx(high, abs=1e-5)


def test_equivalent_edge_needs_a_step():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(blocks.SimulationError):
        extract.equivalent_edge(time, np.ones_like(time), 2e-9, 9e-9)
    with pytest.raises(blocks.SimulationError):
        extract.equivalent_edge(time[:5], np.arange(5.0), 2e-9, 9e-9)


# resonance peak

def test_peak_frequency_refines_between_points():
    frequency = np.linspace(200e3, 1.4e6, 601)
    peak = 563.3e3
    magnitude = 1 / np.abs(1 - (frequency / peak) ** 2 + 0.02j * frequency / peak)
    assert extract.peak_frequency(frequency, magnitude) == pytest.approx(peak, abs=300)


def test_peak_frequency_at_the_sweep_end_fails():
    frequency = np.linspace(200e3, 1.4e6, 601)
    with pytest.raises(blocks.SimulationError):
        extract.peak_frequency(frequency, frequency)


# model against transistors

def test_edge_error_takes_the_largest_difference_in_either_order():
    measured = np.array([0.1, 0.4, 0.8, 1.0])
    for model in ([0.1, 0.45, 0.8, 1.0], [0.1, 0.4, 0.8, 0.95]):
        assert extract.edge_error(model, measured) == pytest.approx(5.0)
    assert extract.edge_error([0.1, 0.4, 0.9, 1.0], measured) == pytest.approx(10.0)
    assert extract.edge_error([0.1, 0.4, 0.7, 1.0], measured) == pytest.approx(10.0)
    # against a falling response the peak is its magnitude
    assert extract.edge_error(-np.array([0.1, 0.4, 0.9, 1.0]), -measured) == pytest.approx(10.0)


def test_edge_error_fails_on_bad_samples():
    with pytest.raises(blocks.SimulationError):
        extract.edge_error([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(blocks.SimulationError):
        extract.edge_error([0.1, np.nan], [0.1, 0.2])
    with pytest.raises(blocks.SimulationError):
        extract.edge_error([0.1, 0.2], [0.0, 0.0])


# block runs read back

def dac1_log(weights, codes_c1, per_100mv=-1e-5):
    lines = [f"input_a_per_100mv = {per_100mv}"]
    lines += [f"dac_unit{k + 1}_a = {2 * w * 1e-4 / 7}" for k, w in enumerate(weights)]
    lines += [f"c1_code{k} = {c}" for k, c in enumerate(codes_c1)]
    return "\n".join(lines)


def test_dac1_block_reads_weights_code_and_line_lag(tmp_path):
    weights = [1.0, 1.0, 1.01, 1.0, 1.0, 0.99, 1.0]
    # R_in1 is 10 kOhm less the source's 50 Ohm, so code 12 gives exactly the nominal RC
    c1 = [loop.C1 * (1 + 0.02 * (k - 12)) for k in range(32)]
    time = np.linspace(0, 62e-9, 12401)
    voltage = (first_order_step(time, extract.DAC1_UP + 0.15e-9, 1e-12, -1, 1)
               - 2 * (time > extract.DAC1_DOWN) * first_order_step(time, extract.DAC1_DOWN + 0.15e-9, 1e-12, 0, 1))
    current = (first_order_step(time, extract.DAC1_UP + 0.15e-9, 2e-9, -1e-4, 1e-4)
               - (time > extract.DAC1_DOWN) * first_order_step(time, extract.DAC1_DOWN + 0.15e-9, 2e-9, 0, 2e-4))
    write_columns(tmp_path / "dac1_step.dat", time, voltage, current)
    runner = CannedRunner(tmp_path, {"dac1": dac1_log(weights, c1)})
    block = extract.dac1_block(runner)
    assert block.weights == pytest.approx(weights, rel=1e-9)
    assert block.r_in1 == pytest.approx(9950)
    assert block.code == 12
    assert block.lag1 == pytest.approx(2e-9, abs=10e-12)
    assert block.driver_delay == pytest.approx(0.1e-9, abs=10e-12)


def test_dac1_block_fails_on_a_missing_figure(tmp_path):
    log = dac1_log([1.0] * 7, [loop.C1] * 32).replace("dac_unit5_a", "dac_unit5")
    with pytest.raises(blocks.SimulationError):
        extract.dac1_block(CannedRunner(tmp_path, {"dac1": log}))


def test_sampling_block_lag_and_threshold_signs():
    up = [800, 800, 800, 900, 800, 800, 800]
    down = [800, 800, 800, 700, 800, 800, 800]
    lines = ["clock_buffer_ps = 100"]
    for k in range(7):
        lines += [f"preamp{k + 1}_up_ps = {up[k]}", f"preamp{k + 1}_down_ps = {down[k]}"]
    lag, thresholds = extract.sampling_block(CannedRunner(".", {"sampling": "\n".join(lines)}))
    assert lag == pytest.approx(0.7e-9)
    # comparator 4 crosses 100 ps late going up and 100 ps early going down: 1 mV high at 10 mV/ns
    assert thresholds[3] == pytest.approx(1e-3)
    assert thresholds[0] == pytest.approx(-0.45)
    assert thresholds[6] == pytest.approx(0.45)


def test_retime_block_needs_every_bit():
    log = "\n".join(f"info: bit {k} up 720.5 ps, down 719.5 ps after the falling edge" for k in range(1, 7))
    with pytest.raises(blocks.SimulationError):
        extract.retime_block(CannedRunner(".", {"retime": log}))
    log += "\ninfo: bit 7 up 731 ps, down 730 ps after the falling edge"
    rise, fall = extract.retime_block(CannedRunner(".", {"retime": log}))
    assert rise[0] == pytest.approx(720.5e-12) and fall[6] == pytest.approx(730e-12)


def test_figures_parse_and_refuse():
    log = "a = 1.5\nnoise b = 2\nc = 3e-3\n"
    assert blocks.figures(log, "a", "c") == {"a": 1.5, "c": 3e-3}
    with pytest.raises(blocks.SimulationError):
        blocks.figures(log, "b")
    with pytest.raises(blocks.SimulationError):
        blocks.figures("a = nan\n", "a")


class Started:
    def __init__(self, log):
        self.log = log
        self.stopped = False

    def wait(self):
        return self.log

    def stop(self):
        self.stopped = True


class StartingRunner(CannedRunner):
    """A canned runner that also starts decks in the background, as blocks.Runner does."""

    def __init__(self, folder, logs):
        super().__init__(folder, logs)
        self.started = []

    def start(self, template, name, csparams=None, params=None):
        self.started.append(Started(self.logs[name]))
        return self.started[-1]


def test_extract_with_two_jobs_starts_retime_first_and_stops_it_on_a_failure():
    # dac1's log lacks its figures, so extraction fails after retime has started
    runner = StartingRunner(".", {"retime": "", "dac1": "nothing printed"})
    with pytest.raises(blocks.SimulationError):
        extract.extract(runner, "tt", 1, with_retime=True, jobs=2)
    assert len(runner.started) == 1 and runner.started[0].stopped
    # one job runs everything in turn, and starts nothing
    runner = StartingRunner(".", {"retime": "", "dac1": "nothing printed"})
    with pytest.raises(blocks.SimulationError):
        extract.extract(runner, "tt", 1, with_retime=True, jobs=1)
    assert runner.started == []


def test_run_reports_a_failed_or_erroring_deck(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* a deck that names a missing model\nm1 d g 0 0 nomodel\n.end\n")
    run = blocks.Run(deck, tmp_path / "bad.log")
    with pytest.raises(blocks.SimulationError):
        run.wait()


def test_model_jobs_takes_one_or_two_and_refuses_anything_else(monkeypatch):
    import bench
    import parameters
    monkeypatch.delenv("MODEL_JOBS", raising=False)
    assert bench.jobs() == 1
    monkeypatch.setenv("MODEL_JOBS", "2")
    assert bench.jobs() == 2
    for value in ("3", "0", "two", ""):
        monkeypatch.setenv("MODEL_JOBS", value)
        with pytest.raises(parameters.ParameterError):
            bench.jobs()
