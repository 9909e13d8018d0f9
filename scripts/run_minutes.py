"""Minutes of every run of a finished signoff run, a row a bench:
python3 scripts/run_minutes.py RUNS/spec

A run folder (RUNS/spec/BENCH/CORNER...) starts when signoff writes its command file (*.cmd) and ends
with the last file written in it. Each ngspice run of the project takes one thread, so a run's
minutes stand for its CPU-minutes when the machine has a core for every run at once.
"""

import sys
from pathlib import Path


class RunError(Exception):
    pass


def run_minutes(folder):
    """Minutes from the first command file to the last file written in one run folder."""
    commands = list(folder.glob("*.cmd"))
    if not commands:
        raise RunError(f"{folder} has no command file, so its start is unknown")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (end - start) / 60


def bench_minutes(spec):
    """Bench name to the minutes of each of its run folders, in folder order."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunError(f"{spec} is not a folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunError(f"{bench} holds no run folder")
        table[bench.name] = [run_minutes(run) for run in runs]
    if not table:
        raise RunError(f"{spec} holds no bench")
    return table


def markdown(table):
    """Rows with the longest bench first, and a total of all runs."""
    lines = ["| Bench | Runs | Minutes a run | Run-minutes |", "|---|---|---|---|"]
    for name, minutes in sorted(table.items(), key=lambda item: -sum(item[1])):
        spread = f"{minutes[0]:.1f}" if len(minutes) == 1 else f"{min(minutes):.1f} to {max(minutes):.1f}"
        lines.append(f"| {name} | {len(minutes)} | {spread} | {sum(minutes):.1f} |")
    total = sum(sum(minutes) for minutes in table.values())
    lines.append(f"| all | {sum(len(minutes) for minutes in table.values())} | | {total:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        raise RunError("usage: run_minutes.py RUNS/spec")
    print(markdown(bench_minutes(argv[0])))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        sys.exit(1)
