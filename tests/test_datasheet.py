import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

VALUES_HEADER = "row,where,value,unit,netlist\n"


# noise integral

def test_flat_density_integrates_over_the_span():
    frequency = np.logspace(3, 6, 61)
    rms = datasheet.band_rms(frequency, np.full(61, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_flicker_density_is_exact_on_a_coarse_grid():
    # density^2 = K / f gives K ln(f2 / f1), whatever the spacing
    frequency = np.array([1e3, 1e4, 3e4, 1e6])
    rms = datasheet.band_rms(frequency, np.sqrt(1e-12 / frequency))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-9)


def test_band_rms_rejects_bad_spectra():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_rms(frequency[::-1], np.ones(10))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_rms(frequency, np.zeros(10))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_rms(frequency[:1], np.ones(1))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_rms(frequency, np.full(10, np.nan))


# calibration error

def test_cal_deck_nominal_is_read():
    assert datasheet.nominal_rc_ns(ROOT / "benches" / "cal.sp") == 32
    assert datasheet.nominal_rc_ns(ROOT / "benches" / "cal.sp", "rc2") == 14.09


def test_each_integrator_reads_its_own_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("let rc2_error_pct = abs(rc2_ns/14.09 - 1)*100\nlet rc_error_pct = abs(rc_ns/32 - 1)*100\n")
    assert datasheet.nominal_rc_ns(deck) == 32
    assert datasheet.nominal_rc_ns(deck, "rc2") == 14.09
    deck.write_text("let rc2_error_pct = abs(rc2_ns/14.09 - 1)*100\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nominal_rc_ns(deck)


def test_signed_error_keeps_the_sign():
    assert datasheet.signed_rc_error_pct(32.8672, 32, 2.71) == pytest.approx(2.71, abs=1e-3)
    assert datasheet.signed_rc_error_pct(31.7001, 32, 0.937) == pytest.approx(-0.937, abs=1e-3)


def test_signed_error_must_match_the_log():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signed_rc_error_pct(32.8672, 32, 1.355)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signed_rc_error_pct(32.8672, 0, 2.71)


def test_deck_without_the_error_line_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* cal\nlet rc_ns = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nominal_rc_ns(deck)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nominal_rc_ns(tmp_path / "missing.sp")


# reading a run

def write_values(path, lines):
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return path


def test_worst_sample_is_the_lowest_in_either_order(tmp_path):
    lines = ["sndr_peak,tt sample 1,75.5,dB,schematic", "sndr_peak,tt sample 2,72.25,dB,schematic",
             "sndr_peak,ss sample 1,71,dB,schematic", "sndr_peak,ss sample 2,74,dB,schematic",
             "noise_in,tt,10,uV,schematic"]
    for order in (lines, lines[::-1]):
        values = datasheet.read_values(write_values(tmp_path / "values.csv", order))
        worst = datasheet.worst_samples(values, "sndr_peak")
        assert worst == {"tt": ("tt sample 2", 72.25), "ss": ("ss sample 1", 71.0)}


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "missing.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value\nnoise_in,tt,10\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(bad)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(bad, ["noise_in,tt,ten,uV,schematic"]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(bad, ["noise_in,tt,10,uV"]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(bad, []))


def test_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: x = y\ncode = 12\nrc_ns = 32.4283\n")
    figures = datasheet.log_figures(log)
    assert datasheet.need(figures, log, "code", "rc_ns") == [12, 32.4283]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.need(figures, log, "rc_error_pct")
    log.write_text("code = 12\ncode = 13\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figures(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figures(tmp_path / "missing.log")


def test_run_folders(tmp_path):
    for name in ("tt", "tt_sample_3", "tt_temp_36.5"):
        (tmp_path / "cal" / name).mkdir(parents=True)
    assert datasheet.run_folder(tmp_path, "cal", "tt sample 3").name == "tt_sample_3"
    assert datasheet.run_folder(tmp_path, "cal", "tt temp=36.5").name == "tt_temp_36.5"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_folder(tmp_path, "cal", "ss")


# figure table

def small_config():
    return {"corner": [{"name": "tt"}, {"name": "ss"}],
            "cell": [{"name": "rc1"}, {"name": "ota1_core"}, {"name": "ota1_cmfb"}],
            "bench": [],
            "spec": [{"name": "gain", "figure": "loop1.gain_db", "min": 50, "unit": "dB", "about": "Gain"},
                     {"name": "delay", "figure": "comp.delay_ns", "max": 3, "unit": "ns", "about": "Delay",
                      "corners": ["ss"]},
                     {"name": "sndr", "figure": "model.sndr_db", "min": 70, "unit": "dB", "about": "SNDR"}]}


def test_table_takes_the_worst_value_and_the_netlist(tmp_path):
    int1 = "* rc1, extracted by Magic\n* ota1_core, extracted by Magic\n* ota1_cmfb, extracted by Magic\n"
    for bench, corner, text in (("loop1", "tt", int1), ("loop1", "ss", int1),
                                ("comp", "ss", "* comparator\n")):
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "gain,tt,60,dB,schematic", "gain,tt,55,dB,schematic", "gain,ss,58,dB,schematic",
        "delay,ss,0.5,ns,schematic", "delay,ss,0.7,ns,schematic"]))
    table = datasheet.figure_table(tmp_path, values, small_config(), "a test run")
    lines = table.splitlines()
    assert "a test run" in lines[0]
    assert "| `gain` | Gain | at least 50 dB | 55 | 58 | extracted int1 |" in lines
    assert "| `delay` | Delay | at most 3 ns |  | 0.7 | schematic |" in lines
    assert "| `sndr` | SNDR | at least 70 dB | not run | not run |  |" in lines


def test_source_names_each_drawn_integrator(tmp_path):
    both = "".join(f"* {cell}, extracted by Magic\n" for cell in
                   ("rc1", "ota1_core", "ota1_cmfb", "rc2", "ota2_core", "ota2_cmfb"))
    every = both + "* comparator, extracted by Magic\n* ladder, extracted by Magic\n"
    cases = (("both", both, "extracted int1 and int2"),
             ("every", every, "extracted int1, int2 and quantizer"),
             ("comparator", "* comparator, extracted by Magic\n", "extracted comparator"),
             ("part", "* rc2, extracted by Magic\n* ota1_core, extracted by Magic\n", "extracted ota1_core and rc2"),
             ("none", "* comparator\n", "schematic"))
    for name, text, label in cases:
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(text)
        assert datasheet.source_label("loop2", [folder], small_config()) == label
    assert datasheet.source_label("model", [], small_config()) == "model"


def test_table_rejects_a_wrong_unit_or_corner(tmp_path):
    (tmp_path / "loop1" / "tt").mkdir(parents=True)
    for line in ("gain,tt,60,MHz,schematic", "gain,xx,60,dB,schematic"):
        values = datasheet.read_values(write_values(tmp_path / "values.csv", [line]))
        with pytest.raises(datasheet.DatasheetError):
            datasheet.figure_table(tmp_path, values, small_config(), "a test run")


def test_markers_must_be_there(tmp_path):
    text = "head\n<!-- curves: generated by scripts/datasheet.py -->\nold\n<!-- end of curves -->\ntail\n"
    out = datasheet.replace_block(text, "curves", "new", "doc")
    assert out.startswith("head\n") and out.endswith("tail\n") and "new" in out and "old" not in out
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("head\n", "curves", "new", "doc")


def test_missing_spec_folder_fails(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main([str(tmp_path / "spec"), "--run", "test", "--doc", str(doc)])
    (tmp_path / "spec").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main([str(tmp_path / "spec"), "--run", "test", "--doc", str(doc)])


def test_model_curve_needs_its_run(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "sndr_peak,tt sample 1,75,dB,schematic", "sndr_peak,ss sample 1,75,dB,schematic"]))
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.draw_sndr_sweep(tmp_path, values, small_config(), tmp_path / "sndr.png")
    folder = tmp_path / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = 75.00\n")
    (folder / "model_params.json").write_text("{")
    (tmp_path / "model" / "ss_sample_1").mkdir()
    (tmp_path / "model" / "ss_sample_1" / "command.log").write_text("sndr_db = 75.00\n")
    with pytest.raises(datasheet.DatasheetError, match="JSON"):
        datasheet.draw_sndr_sweep(tmp_path, values, small_config(), tmp_path / "sndr.png")
    assert not (tmp_path / "sndr.png").exists()
