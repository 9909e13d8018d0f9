"""Every figure of a signoff sim run as a Markdown table: python3 scripts/figure_table.py RUNS/spec BENCH..."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)(?:\s|$)")
SAMPLE = re.compile(r"_sample_\d+$")


def figures(folder):
    """Name to values of every 'name = number' line that the deck and its post script printed."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise SystemExit(f"figure_table: {logs[0]} is missing")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise SystemExit(f"figure_table: {folder} printed no figure")
    return found


def cell(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)})"


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: figure_table.py RUNS BENCH...")
    runs = Path(argv[0])
    columns = []
    rows = {}
    for bench in argv[1:]:
        folders = sorted(path for path in (runs / bench).glob("*") if path.is_dir())
        if not folders:
            raise SystemExit(f"figure_table: no run of {bench} in {runs}")
        for folder in folders:
            corner = SAMPLE.sub("", folder.name)
            if corner not in columns:
                columns.append(corner)
            for name, values in figures(folder).items():
                rows.setdefault((bench, name), {}).setdefault(corner, []).extend(values)

    print("| Figure | " + " | ".join(columns) + " |")
    print("|---|" + "---|" * len(columns))
    for (bench, name), by_corner in rows.items():
        cells = [cell(by_corner[corner]) if corner in by_corner else "" for corner in columns]
        print(f"| {bench}.{name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
