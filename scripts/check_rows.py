"""Fails unless every row of a signoff sim run is met: python3 scripts/check_rows.py RUNS/table.md

signoff sim exits 0 even when a deck crashes or a row is missed, so the make targets read the
status that it wrote for each row.
"""

import sys
from pathlib import Path


def statuses(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("|") or "Status" not in lines[0]:
        raise SystemExit(f"check_rows: {path} is not a table of rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    column = header.index("Status")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"check_rows: {path}: garbled line: {line}")
        rows.append((cells[0], cells[column]))
    return rows


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: check_rows.py TABLE")
    try:
        rows = statuses(argv[0])
    except OSError as error:
        raise SystemExit(f"check_rows: {error}")
    failed = [(row, status) for row, status in rows if not status.startswith("met")]
    for row, status in failed:
        print(f"{status}: {row}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
