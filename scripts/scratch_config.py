"""Configurations for the runs outside CI, written under build/: python3 scripts/scratch_config.py KIND OUT."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/tumctsd.toml")
LIMITS = Path("signoff/tumctsd.limits.toml")

# process corner with its own supply and temperature, or a crossing of them
CROSSINGS = [
    {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
    {"name": "ff_low_supply", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_low_passives", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_high_passives", "process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"},
]

# The locked cal rows take samples, which the crossings leave out, so these judge the nominal run.
CROSSING_ROWS = [
    {"name": "crossing_rc_cal", "figure": "cal.rc_error_pct", "max": 5, "unit": "%",
     "about": "RC error after calibration at a crossing, nominal models"},
    {"name": "crossing_cal_time", "figure": "cal.cal_clocks", "max": 64, "unit": "clocks",
     "about": "Calibration time at a crossing, nominal models"},
    {"name": "crossing_rc2_cal", "figure": "cal.rc2_error_pct", "max": 5, "unit": "%",
     "about": "Second integrator's RC error after calibration at a crossing, nominal models"},
]

POWERUP = {
    "bench": {
        "name": "powerup",
        "deck": "benches/powerup.sp",
        "post": "python3 benches/measure.py dc powerup_dout.dat --first 8e-6 --count 100 --window 0 100 0.5",
        "minutes": 150,
    },
    "spec": [
        {"name": "powerup_cal_time", "figure": "powerup.cal_clocks", "max": 64, "unit": "clocks",
         "about": "Power-up at 1.71 V: clocks from reset release to calibration done",
         "corners": ["ss"], "reason": "power-up is run at the slow, cold corner"},
        {"name": "powerup_dc_error", "figure": "powerup.dc_error_pct", "max": 1, "unit": "%",
         "about": "Power-up at 1.71 V: decimated output against +0.5 V, as % of full scale",
         "corners": ["ss"], "reason": "power-up is run at the slow, cold corner"},
    ],
}


LONG = {
    "name": "top_long",
    "deck": "benches/top_long.sp",
    "post": "python3 benches/measure.py sndr top_long_dout.dat --first 1.265625e-6 --count 2048 --tone-bin 10 --band-bin 32",
    "minutes": 150,
}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(header, entries):
    lines = [header]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines) + "\n"


def standalone(limits, project, corners):
    """Kind, models, corners, library and drawn cells of the project, with no rows or benches."""
    text = table("", {key: limits[key] for key in ("kind", "kit")}).lstrip("\n")
    text += "\n" + table("[models]", limits["models"])
    for corner in corners:
        text += "\n" + table("[[corner]]", corner)
    text += "\n" + table("[library]", project["library"])
    for cell in project.get("cell", []):
        text += "\n" + table("[[cell]]", cell)
    return text


def crossings():
    """The project's benches at the lock's corners and the crossings, as a standalone copy.

    Rows that take samples or sweep with `at` would add runs that the crossings don't need, so
    they are left out, and the cal rows of this file judge the nominal cal run in their place.
    """
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIG.read_text())
    text = standalone(limits, project, limits["corner"] + CROSSINGS)
    for bench in project["bench"]:
        text += "\n" + table("[[bench]]", bench)
    rows = [row for row in limits["spec"] + project.get("spec", []) if "samples" not in row and "at" not in row]
    for row in rows + CROSSING_ROWS:
        text += "\n" + table("[[spec]]", row)
    return text


def powerup():
    text = f'include = "{CONFIG}"\n\n' + table("[[bench]]", POWERUP["bench"])
    for row in POWERUP["spec"]:
        text += "\n" + table("[[spec]]", row)
    return text


def long():
    return f'include = "{CONFIG}"\n\n' + table("[[bench]]", LONG)


def mismatch(bench, samples):
    """The project's configuration cut down to one bench whose every row takes samples.

    Rows without samples would add a run with nominal models, so the locked limits are not
    included and their rows for the bench are copied with samples set.
    """
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIG.read_text())
    benches = [entry for entry in project["bench"] if entry["name"] == bench]
    rows = [row for row in limits["spec"] if row["figure"].split(".")[0] == bench]
    if not benches or not rows:
        raise SystemExit(f"scratch_config: no bench or row named {bench}")

    text = standalone(limits, project, limits["corner"])
    text += "\n" + table("[[bench]]", benches[0])
    for row in rows:
        row = {key: entry for key, entry in row.items() if key not in ("corners", "reason", "samples")}
        row.update(corners=["tt"], reason="a mismatch run outside CI", samples=samples)
        text += "\n" + table("[[spec]]", row)
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog="scratch_config.py")
    parser.add_argument("kind", choices=["crossings", "powerup", "mismatch", "long"])
    parser.add_argument("out")
    parser.add_argument("--bench", default="top")
    parser.add_argument("--samples", type=int, default=2)
    args = parser.parse_args(argv)

    if args.kind == "crossings":
        text = crossings()
    elif args.kind == "powerup":
        text = powerup()
    elif args.kind == "long":
        text = long()
    else:
        text = mismatch(args.bench, args.samples)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
