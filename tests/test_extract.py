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

    def run(self, template, name, csparams=None, params=None, die=None, nominal=False):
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


def write_dac1_step(folder):
    """dac1_step.dat of a driver 0.15 ns late and a unit line of 2 ns."""
    time = np.linspace(0, 62e-9, 12401)
    voltage = (first_order_step(time, extract.DAC1_UP + 0.15e-9, 1e-12, -1, 1)
               - 2 * (time > extract.DAC1_DOWN) * first_order_step(time, extract.DAC1_DOWN + 0.15e-9, 1e-12, 0, 1))
    current = (first_order_step(time, extract.DAC1_UP + 0.15e-9, 2e-9, -1e-4, 1e-4)
               - (time > extract.DAC1_DOWN) * first_order_step(time, extract.DAC1_DOWN + 0.15e-9, 2e-9, 0, 2e-4))
    write_columns(folder / "dac1_step.dat", time, voltage, current)


def test_dac1_block_reads_weights_code_and_line_lag(tmp_path):
    weights = [1.0, 1.0, 1.01, 1.0, 1.0, 0.99, 1.0]
    # R_in1 is 10 kOhm less the source's 50 Ohm, so code 12 gives exactly the nominal RC
    c1 = [loop.C1 * (1 + 0.02 * (k - 12)) for k in range(32)]
    write_dac1_step(tmp_path)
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


def tanh_sweep(swing, gain, offset=0.0, points=301):
    """An OTA whose output is swing * tanh(gain (vin - offset) / swing)."""
    vin = offset + np.linspace(-3e-3, 3e-3, points)
    return vin, swing * np.tanh(gain * (vin - offset) / swing)


def test_sampling_block_lag_and_threshold_signs(tmp_path):
    up = [800, 800, 800, 900, 800, 800, 800]
    down = [800, 800, 800, 700, 800, 800, 800]
    lines = ["clock_buffer_ps = 100"]
    for k in range(7):
        lines += [f"preamp{k + 1}_up_ps = {up[k]}", f"preamp{k + 1}_down_ps = {down[k]}"]
    lag, thresholds = extract.sampling_block(CannedRunner(tmp_path, {"sampling": "\n".join(lines)}))
    assert lag == pytest.approx(0.7e-9)
    # comparator 4 crosses 100 ps late going up and 100 ps early going down: 1 mV high at 10 mV/ns
    assert thresholds[3] == pytest.approx(1e-3)
    assert thresholds[0] == pytest.approx(-0.45)
    assert thresholds[6] == pytest.approx(0.45)


def test_swing_block_reads_both_otas(tmp_path):
    for k, swing in ((1, 0.8), (2, 0.9)):
        vin, vout = tanh_sweep(swing, 600)
        write_columns(tmp_path / f"swing_int{k}.dat", vin, vin, vout)
    swings = extract.swing_block(CannedRunner(tmp_path, {"swing": ""}))
    # tanh's slope halves where tanh^2 = 1/2
    assert swings[0] == pytest.approx([-0.8 * 0.5 ** 0.5, 0.8 * 0.5 ** 0.5], abs=2e-3)
    assert swings[1][1] == pytest.approx(0.9 * 0.5 ** 0.5, abs=2e-3)


def test_swing_limits_of_an_offset_and_lopsided_output():
    vin, vout = tanh_sweep(1.0, 600, offset=-2e-3, points=601)
    # The negative side scaled by 0.8 starts at 0.8 of the peak gain and reaches half of it
    # where sech^2 = 0.625, that is tanh^2 = 0.375.
    vout = np.where(vout < 0, 0.8 * vout, vout)
    low, high = extract.swing_limits(vin, vout)
    assert high == pytest.approx(0.5 ** 0.5, abs=3e-3)
    assert low == pytest.approx(-0.8 * 0.375 ** 0.5, abs=3e-3)
    low, high = extract.swing_limits(-vin[::-1], -vout[::-1])
    assert (low, high) == pytest.approx((-0.5 ** 0.5, 0.8 * 0.375 ** 0.5), abs=3e-3)


def test_swing_limits_refuse_a_short_or_garbled_sweep():
    vin, vout = tanh_sweep(1.0, 600)
    with pytest.raises(blocks.SimulationError):
        extract.swing_limits(vin[140:160], vout[140:160])
    with pytest.raises(blocks.SimulationError):
        extract.swing_limits(vin[::-1], vout)
    with pytest.raises(blocks.SimulationError):
        extract.swing_limits(vin, np.where(vin > 0, np.nan, vout))
    with pytest.raises(blocks.SimulationError):
        extract.read_swing(ROOT / "tests" / "cases" / "garbled_wrdata.dat")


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


# one die in every deck

NETLIST = """* cells
.subckt rc1 inp inn sp sn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
X12 dp3 n1 vss sky130_fd_pr__res_high_po_2p85 l=152.15
X165 net_7 dp4 vss sky130_fd_pr__res_high_po_2p85
+ l=152.15
.ends rc1
.subckt comparator inp inn tp tn clk q qb vbn vdd vss
XMI1 pa inp sa vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5
.ends comparator
"""


def test_die_devices_follow_the_netlist():
    devices = blocks.die_devices(NETLIST)
    assert devices["dac1_unit"] == "@r.xcells.xint1.xrc.x165.x0.rbody[resistance]"
    assert devices["comparator"] == "@m.xcells.xcmp4.xmi1.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    schematic = NETLIST.replace("X165 net_7 dp4 vss sky130_fd_pr__res_high_po_2p85",
                                "XRUP4a dp4 up4a vss sky130_fd_pr__res_high_po w=2.85")
    assert blocks.die_devices(schematic)["dac1_unit"] == "@r.xcells.xint1.xrc.xrup4a.rbody[resistance]"
    with pytest.raises(blocks.SimulationError):
        blocks.die_devices(NETLIST.replace("dp4", "dp9"))


def test_same_die_passes_equal_decks_and_names_a_difference():
    unit = "@r.xcells.xint1.xrc.x165.x0.rbody[resistance]"
    device = "@m.xcells.xcmp4.xmi1.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    log = f"{unit} = 1.739677252845e+04\n{device} = -2.65122948485e-03\n"
    full = blocks.die_values(log)
    assert full == {unit: 17396.77252845, device: -2.65122948485e-3}
    dac1 = blocks.die_values(log.splitlines()[0])
    assert blocks.same_die({"dac1": dac1, "loops": full, "pulses": full}) == full
    other = dict(full, **{unit: 17396.77252846})
    for decks in ({"loops": full, "pulses": other}, {"pulses": other, "loops": full}):
        with pytest.raises(blocks.SimulationError, match="different dies"):
            blocks.same_die(decks)
    with pytest.raises(blocks.SimulationError):
        blocks.same_die({"loops": full, "sampling": {}})
    with pytest.raises(blocks.SimulationError):
        blocks.same_die({})


def test_instance_order_follows_the_netlist_and_needs_its_subcircuit():
    netlist = ".subckt top a b\nxb a b\n+ vss inner\nr1 a b 1k\nxa b a\n+ vss outer\n.ends top\n"
    assert blocks.instance_order(netlist, "top") == ["inner", "outer"]
    with pytest.raises(blocks.SimulationError, match="no subcircuit"):
        blocks.instance_order(netlist, "other")


def test_whole_circuit_draws_the_model_decks_die():
    # the model's cells, then the retiming block as in the model's retime deck, then the replica
    cells = blocks.instance_order((ROOT / "benches" / "model" / "cells.inc").read_text(), "model_cells")
    whole = blocks.instance_order((ROOT / "circuits" / "tumctsd.spice").read_text(), "tumctsd")
    assert whole == cells + ["retime", "replica"]


# bank code from the calibration

def test_calibration_block_reads_the_code():
    runner = CannedRunner(".", {"cal": "cal_done_ns = 556.02\ncal_code = 12\n"})
    assert extract.calibration_block(runner) == 12


@pytest.mark.parametrize("log", ["cal_done_ns = 556.02\n", "cal_code = 12.5\n", "cal_code = 32\n",
                                 "cal_code = -1\n", "cal_code = nan\n"])
def test_calibration_block_refuses_a_missing_or_impossible_code(log):
    with pytest.raises(blocks.SimulationError):
        extract.calibration_block(CannedRunner(".", {"cal": log}))


def test_extract_takes_the_calibrated_code_over_the_nominal_one(tmp_path, monkeypatch):
    # dac1's C1 puts code 12 nearest the nominal RC, and calibration lands on 14
    seen = []

    def stop(runner, code):
        seen.append(code)
        raise blocks.SimulationError("stop after the code")

    c1 = [loop.C1 * (1 + 0.02 * (k - 12)) for k in range(32)]
    write_dac1_step(tmp_path)
    monkeypatch.setattr(extract, "loop_block", stop)
    logs = {"dac1": dac1_log([1.0] * 7, c1), "cal": "cal_code = 14\n"}
    for with_cal, expected in ((True, 14), (False, 12)):
        with pytest.raises(blocks.SimulationError, match="stop"):
            extract.extract(CannedRunner(tmp_path, logs), "tt", 1, with_retime=False, with_cal=with_cal)
        assert seen.pop() == expected


def test_inline_includes_takes_project_files_in_and_leaves_others():
    deck = "* title\n.include $ROOT/benches/cal_logic.inc\n.include /opt/other.spice\nr1 a 0 1k\n"
    text = blocks.inline_includes(deck)
    assert 'sim_args=["$ROOT/build/cal_sar.vvp"]' in text
    assert ".include /opt/other.spice" in text and "$ROOT/benches/cal_logic.inc" not in text
    assert text.splitlines()[0] == "* title" and text.splitlines()[-1] == "r1 a 0 1k"
    with pytest.raises(blocks.SimulationError, match="no such file"):
        blocks.inline_includes(".include $ROOT/benches/missing.inc\n")


def test_calibration_deck_draws_the_whole_circuits_die():
    # the loop's cells, the retiming block and the replica, in the whole circuit's order
    deck = (ROOT / "benches" / "model" / "cal.sp").read_text().split(".control")[0]
    order = blocks.instance_order(".subckt deck\n" + deck + "\n.ends deck\n", "deck")
    whole = blocks.instance_order((ROOT / "circuits" / "tumctsd.spice").read_text(), "tumctsd")
    assert order == ["model_cells", "retime", "replica"]
    assert order[1:] == whole[-2:]


# co-simulation modules

def test_runner_links_a_module_under_the_root(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "cal_sar.vvp").write_text("module")
    monkeypatch.setattr(blocks, "ROOT", root)
    runner = object.__new__(blocks.Runner)
    runner.folder = tmp_path / "Run"
    runner.folder.mkdir()
    deck = runner.link_modules('.model sar d_cosim sim_args=["$ROOT/build/cal_sar.vvp"] delay=1n\n')
    assert 'sim_args=["./cal_sar.vvp"]' in deck
    assert (tmp_path / "Run" / "cal_sar.vvp").resolve() == root / "build" / "cal_sar.vvp"
    with pytest.raises(blocks.SimulationError):
        runner.link_modules('sim_args=["$ROOT/build/missing.vvp"]')
