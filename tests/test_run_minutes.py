import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_minutes  # noqa: E402

START = 1_800_000_000


def make_run(folder, start, end, command="run.log.cmd"):
    """A run folder whose command file was written at start and its last file at end (seconds)."""
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    os.utime(folder / command, (start, start))
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (start, start))
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log", (end, end))


def test_a_run_lasts_from_its_command_to_its_last_file(tmp_path):
    make_run(tmp_path / "top" / "tt", START, START + 90 * 60)
    assert run_minutes.run_minutes(tmp_path / "top" / "tt") == pytest.approx(90)


def test_a_file_in_a_subfolder_ends_the_run(tmp_path):
    run = tmp_path / "model" / "tt"
    make_run(run, START, START + 60, command="command.log.cmd")
    (run / "plain").mkdir()
    (run / "plain" / "late.log").write_text("x\n")
    os.utime(run / "plain" / "late.log", (START + 300, START + 300))
    assert run_minutes.run_minutes(run) == pytest.approx(5)


@pytest.mark.parametrize("order", [("ss", "tt"), ("tt", "ss")])
def test_benches_sum_their_runs_and_the_longest_comes_first(tmp_path, order):
    long, short = order
    make_run(tmp_path / "cal" / long, START, START + 120)
    make_run(tmp_path / "cal" / short, START, START + 60)
    make_run(tmp_path / "top" / "tt", START, START + 600)
    table = run_minutes.bench_minutes(tmp_path)
    assert sorted(table["cal"]) == pytest.approx([1, 2])
    rows = run_minutes.markdown(table).splitlines()
    assert rows[2] == "| top | 1 | 10.0 | 10.0 |"
    assert rows[3] == "| cal | 2 | 1.0 to 2.0 | 3.0 |"
    assert rows[4] == "| all | 3 | | 13.0 |"


def test_a_run_without_a_command_file_fails(tmp_path):
    make_run(tmp_path / "top" / "tt", START, START + 60)
    (tmp_path / "top" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(run_minutes.RunError, match="no command file"):
        run_minutes.bench_minutes(tmp_path)


@pytest.mark.parametrize("layout", ["missing", "empty", "bench without runs"])
def test_a_missing_or_empty_spec_fails(tmp_path, layout):
    spec = tmp_path / "spec"
    if layout != "missing":
        spec.mkdir()
    if layout == "bench without runs":
        (spec / "top").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_minutes.py"), str(spec)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("run_minutes: ")
