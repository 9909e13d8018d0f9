"""Figure table and curves of the datasheet from a signoff run's spec folder."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import plot_psd  # noqa: E402

CURVES = ("top", "model", "noise", "loop1", "cal")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_SIZE = (6.4, 4.0)
COLORS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
MARKERS = {"tt": "o", "ss": "s", "ff": "^"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic", re.M)
COMMAND_SOURCES = {"model": "model", "rtl": "RTL in Icarus", "flow": "routed sky130hd"}
DRAWN_BLOCKS = {"int1": {"ota1_core", "ota1_cmfb", "rc1"}, "int2": {"ota2_core", "ota2_cmfb", "rc2"},
                "quantizer": {"comparator", "ladder"}}


class DatasheetError(Exception):
    pass


# reading a run

def read_values(path):
    """Rows of values.csv as dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: expected the columns {','.join(COLUMNS)}, found {header}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS) or not all(fields[:2]):
                raise DatasheetError(f"{path}, line {number}: not a row of five fields: {fields}")
            row = dict(zip(COLUMNS, fields))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {row['value']!r} is not a number") from None
            if not math.isfinite(row["value"]):
                raise DatasheetError(f"{path}, line {number}: value is not finite")
            rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no figure")
    return rows


def run_folder(spec, bench, where):
    """Run folder of a values.csv entry: 'tt', 'tt sample 3' or 'tt temp=27'."""
    name = where.replace(" sample ", "_sample_").replace(" ", "_").replace("=", "_")
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing (run of {bench} at {where})")
    return folder


def log_figures(path):
    """Every 'name = number' line of a log; a name printed twice is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in found:
            raise DatasheetError(f"{path}: {name} is printed twice")
        found[name] = value
    return found


def need(figures, path, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: {', '.join(missing)} not printed")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise DatasheetError(f"{path}: {', '.join(bad)} is not a number")
    return [figures[name] for name in names]


def extracted_cells(folder):
    cells = set()
    for netlist in Path(folder).glob("*.spice"):
        cells.update(EXTRACTED.findall(netlist.read_text(errors="replace")))
    return cells


# configuration

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, "rb") as file:
        config = tomllib.load(file)
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(ROOT / include)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def bench_of(row):
    return row["figure"].split(".")[0]


def row_corners(row, config):
    return row.get("corners", [corner["name"] for corner in config["corner"]])


# measurements

def band_rms(frequency, density):
    """RMS of a noise density (unit/sqrt(Hz)) over its whole span, power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.size != power.size:
        raise DatasheetError("a noise spectrum needs at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError("noise frequencies must be positive and rise")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise DatasheetError("noise density must be positive")
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    segments = np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio),
                        power[:-1] * frequency[:-1] / exponent * (ratio ** exponent - 1))
    return float(np.sqrt(segments.sum()))


def nominal_rc_ns(deck, figure="rc"):
    """Nominal RC (ns) that the cal deck measures an integrator's error against: figure is rc for
    int1 and rc2 for int2."""
    deck = Path(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    pattern = rf"(?<![\w]){figure}_error_pct\s*=\s*abs\(\s*{figure}_ns\s*/\s*([0-9.eE+-]+)\s*-\s*1\s*\)"
    found = re.findall(pattern, deck.read_text(errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"{deck}: no single {figure}_error_pct = abs({figure}_ns/NOMINAL - 1)*100 line")
    return float(found[0])


def signed_rc_error_pct(rc_ns, nominal_ns, logged_pct, source="cal run"):
    """RC error (%) with its sign, checked against the magnitude that the bench printed."""
    if not nominal_ns > 0 or not rc_ns > 0:
        raise DatasheetError(f"{source}: RC {rc_ns} ns against {nominal_ns} ns")
    error = 100 * (rc_ns / nominal_ns - 1)
    if abs(abs(error) - logged_pct) > 1e-3 * max(1.0, logged_pct):
        raise DatasheetError(f"{source}: rc_ns = {rc_ns} gives {abs(error):.4g}%, "
                             f"but the bench printed {logged_pct:.4g}%")
    return error


def worst_samples(values, row_name):
    """Per corner, the (where, value) of the lowest value of a row."""
    worst = {}
    for row in values:
        if row["row"] != row_name:
            continue
        corner = row["where"].split()[0]
        if corner not in worst or row["value"] < worst[corner][1]:
            worst[corner] = (row["where"], row["value"])
    return worst


# figure table

def source_label(bench, folders, config):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    labels = set()
    for folder in folders:
        cells = extracted_cells(folder)
        if not cells:
            labels.add("schematic")
            continue
        names = []
        for block, leaves in DRAWN_BLOCKS.items():
            if leaves <= cells:
                names.append(block)
                cells = cells - leaves
        names += sorted(cells)
        labels.add("extracted " + (", ".join(names[:-1]) + " and " if len(names) > 1 else "") + names[-1])
    return ", ".join(sorted(labels))


def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3g}"


def figure_table(spec, values, config, run):
    corners = [corner["name"] for corner in config["corner"]]
    lines = [f"Figures from {run}. Each cell holds the worst value at that corner over its mismatch "
             "samples, bank codes or temperatures.", "",
             "| Row | Figure | Limit | " + " | ".join(corners) + " | From |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in config["spec"]:
        name, unit, bench = row["name"], row["unit"], bench_of(row)
        found = [item for item in values if item["row"] == name]
        for item in found:
            if item["unit"] != unit:
                raise DatasheetError(f"values.csv: {name} in {item['unit']}, the row is in {unit}")
        if "min" in row:
            limit, pick = f"at least {number(row['min'])} {unit}", min
        else:
            limit, pick = f"at most {number(row['max'])} {unit}", max
        about = row["about"]
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"

        cells = []
        for corner in corners:
            here = [item["value"] for item in found if item["where"].split()[0] == corner]
            if corner not in row_corners(row, config):
                cells.append("")
            elif here:
                cells.append(number(pick(here)))
            else:
                cells.append("not run")
        unknown = {item["where"].split()[0] for item in found} - set(corners)
        if unknown:
            raise DatasheetError(f"values.csv: {name} at unknown corner(s) {', '.join(sorted(unknown))}")
        folders = [run_folder(spec, bench, item["where"]) for item in found]
        source = source_label(bench, folders, config) if found else ""
        lines.append(f"| `{name}` | {about} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


# curves

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_spectrum(spec, values, config, out):
    counts = Path(spec) / "top" / "tt" / "top_dout.dat.counts"
    if not counts.is_file():
        raise DatasheetError(f"{counts} is missing")
    try:
        plot_psd.main([str(counts), str(out), "Output spectrum at tt, 1024 samples, Hann window"])
    except ValueError as error:
        raise DatasheetError(f"{counts}: {error}") from None
    sndr = [item["value"] for item in values if item["row"] == "tran_sndr" and item["where"] == "tt"]
    if len(sndr) != 1:
        raise DatasheetError("values.csv: no single tran_sndr at tt")
    source = source_label("top", [counts.parent], config)
    return (f"The output spectrum of the top bench at tt ({source}), a -2.5 dBFS sine at 312.5 kHz "
            f"(bin 5 of 1024 samples), gives {sndr[0]:.1f} dB SNDR over the 1 MHz band (dashed line).")


def draw_sndr_sweep(spec, values, config, out):
    import modulator
    import parameters
    import run as model_run

    worst = worst_samples(values, "sndr_peak")
    corners = [corner["name"] for corner in config["corner"]]
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise DatasheetError(f"values.csv: no sndr_peak at {', '.join(missing)}, so the model bench did not run "
                             "there (--skip model leaves the curve out)")

    sweeps, picked = [], []
    for corner in corners:
        where, value = worst[corner]
        folder = run_folder(spec, "model", where)
        logged, = need(log_figures(folder / "command.log"), folder / "command.log", "sndr_db")
        if abs(logged - value) > 0.01:
            raise DatasheetError(f"{folder}: command.log gives sndr_db = {logged}, values.csv {value}")
        try:
            params = parameters.load(folder / "model_params.json")
            rows = modulator.sndr_vs_amplitude(params, model_run.SWEEP_DBFS)
        except (parameters.ParameterError, measure.MeasurementError) as error:
            raise DatasheetError(str(error)) from None
        if not np.any(np.isfinite(rows[:, 1])):
            raise DatasheetError(f"{folder}: the sweep gave no SNDR at any amplitude")
        sweeps.append((where, rows))
        picked.append(f"{where} ({value:.1f} dB at -2.5 dBFS)")
    model_run.plot_sweep(sweeps, out)
    return ("SNDR against input amplitude from the model, 16384 samples a point, for the mismatch sample "
            "with the lowest peak SNDR at each corner: " + ", ".join(picked) + ".")


def draw_noise(spec, values, config, out):
    row = next(r for r in config["spec"] if r["name"] == "noise_in")
    figure, (axes,) = new_figure()
    totals = ["| Corner | Density integrated over 1 kHz to 1 MHz (uV) | vn_in_uv (uV) |", "|---|---|---|"]
    for corner in row_corners(row, config):
        folder = run_folder(spec, "noise", corner)
        data = measure.read_columns(folder / "noise_spectrum.dat", 2)
        frequency, density = data[:, 0], data[:, 1]
        vn, = need(log_figures(folder / "run.log"), folder / "run.log", "vn_in_uv")
        totals.append(f"| {corner} | {band_rms(frequency, density) * 1e6:.1f} | {vn:.1f} |")
        axes.loglog(frequency, density * 1e9, color=COLORS.get(corner), label=corner)
    plain = matplotlib.ticker.FormatStrFormatter("%g")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/sqrt(Hz))")
    axes.set_title("Loop filter, differential, bank code 13 (.noise)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, out)
    source = source_label("noise", [run_folder(spec, "noise", c) for c in row_corners(row, config)], config)
    return ("The input-referred noise density of the loop filter from .noise (" + source + "), "
            "differential, at bank code 13. The table gives its integral beside the bench's figure. "
            "ngspice's own total (vn_in_uv, the figure of the row) comes out higher, and it moves with "
            "where the frequency points fall on the resonator's notch (see the design notes), so the "
            "row keeps the larger figure.", "\n".join(totals))


def draw_loop_gain(spec, values, config, out):
    row = next(r for r in config["spec"] if r["name"] == "ota1_ugf")
    figure, (magnitude_axes, phase_axes) = new_figure(2)
    margins = ["| Corner | Bank code | Unity-gain frequency (MHz) | Phase margin (deg) |", "|---|---|---|---|"]
    folders = []
    for corner in row_corners(row, config):
        folder = run_folder(spec, "loop1", corner)
        folders.append(folder)
        for code, style in ((0, "-"), (31, "--")):
            data = measure.read_columns(folder / f"loop1_dm_code{code}.dat", 4)
            frequency = data[:, 0]
            loop_gain = data[:, 1] + 1j * data[:, 3]
            _, ugf, pm = measure.margins(frequency, loop_gain)
            phase = np.degrees(np.unwrap(np.angle(loop_gain)))
            color = COLORS.get(corner)
            label = f"{corner}, code {code}"
            magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), style, color=color,
                                    linewidth=0.9, label=label)
            phase_axes.semilogx(frequency, phase, style, color=color, linewidth=0.9)
            magnitude_axes.plot(ugf, 0, "o", color=color, markersize=4)
            phase_axes.plot(ugf, pm - 180, "o", color=color, markersize=4)
            margins.append(f"| {corner} | {code} | {ugf / 1e6:.1f} | {pm:.1f} |")
    magnitude_axes.axhline(0, color="grey", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.set_title("OTA1 differential loop gain T in its integrator")
    magnitude_axes.legend(fontsize=7, ncol=3)
    phase_axes.set_ylabel("Phase of T (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)
    return ("OTA1's differential loop gain in its integrator (" + source_label("loop1", folders, config) +
            ") from its peak above 2 MHz, at bank codes 0 (solid) and 31 (dashed). The dots mark the "
            "unity-gain crossing, where the phase margin is 180 deg plus the phase of T.", "\n".join(margins))


def draw_calibration(spec, values, config, out):
    figure, (axes,) = new_figure()
    folders, corners_seen = [], []
    groups = [("rc_cal", "samples", "rc", "int1"), ("rc_sweep", "temperatures", "rc", "int1"),
              ("rc2_cal", "samples", "rc2", "int2")]
    for row_name, kind, figure_name, block in groups:
        entries = [item for item in values if item["row"] == row_name]
        if not entries:
            raise DatasheetError(f"values.csv: no {row_name} row")
        by_corner = {}
        for item in entries:
            folder = run_folder(spec, "cal", item["where"])
            folders.append(folder)
            log = folder / "run.log"
            code, rc_ns, logged = need(log_figures(log), log, "code", f"{figure_name}_ns", f"{figure_name}_error_pct")
            if abs(logged - item["value"]) > 1e-3 * max(1.0, logged):
                raise DatasheetError(f"{log}: {figure_name}_error_pct = {logged}, values.csv {item['value']}")
            if code != int(code) or not 0 <= code <= 31:
                raise DatasheetError(f"{log}: code = {code} is not a bank code")
            nominal = nominal_rc_ns(folder / "run.sp", figure_name)
            error = signed_rc_error_pct(rc_ns, nominal, logged, str(log))
            by_corner.setdefault(item["where"].split()[0], []).append((code, error))
        for corner, points in by_corner.items():
            codes, errors = zip(*points)
            filled = kind == "samples"
            marker = MARKERS.get(corner, "o") if block == "int1" else "x"
            axes.plot(codes, errors, marker, color=COLORS.get(corner),
                      markerfacecolor=COLORS.get(corner) if filled else "none",
                      label=f"{block} {corner}, {len(points)} {kind}")
            corners_seen.append(corner)
    for limit in (-5, 5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(-1, 32)
    axes.set_ylim(-6, 6)
    axes.set_xlabel("Bank code chosen by calibration")
    axes.set_ylabel("RC error after calibration (%)")
    axes.set_title("RC calibration on transistors, limits dashed")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return ("The RC error after calibration against the bank code that the search chose, " +
            source_label("cal", folders, config) + ". The code shows where the process and temperature put "
            "the RC. Filled markers are int1's mismatch samples at each corner, open ones its temperature "
            "sweep at tt (27 to 65 C), and crosses int2 on the same dies. The error is signed (positive "
            "for a long RC).")


DRAWINGS = {
    "top": ("datasheet_spectrum.png", "Output spectrum at tt", draw_spectrum),
    "model": ("datasheet_sndr.png", "SNDR against input amplitude", draw_sndr_sweep),
    "noise": ("datasheet_noise.png", "Input-referred noise density", draw_noise),
    "loop1": ("datasheet_loop1.png", "OTA1 loop gain and phase", draw_loop_gain),
    "cal": ("datasheet_cal.png", "RC error after calibration", draw_calibration),
}


def curves(spec, values, config, run, out_dir, skip):
    sections = []
    for bench in CURVES:
        png, title, draw = DRAWINGS[bench]
        sections.append(f"### {title}")
        sections.append("")
        if bench in skip:
            sections.append(f"Not drawn for {run}, because the datasheet was generated with `--skip {bench}`.")
        else:
            caption = draw(spec, values, config, out_dir / png)
            caption, table = caption if isinstance(caption, tuple) else (caption, None)
            sections.append(f"![{title}]({png})")
            sections.append("")
            sections.append(f"{caption} From {run}.")
            if table:
                sections += ["", table]
        sections.append("")
    for block, title, leaves in (("int1", "first integrator", "ota1_core, ota1_cmfb and rc1"),
                                 ("int2", "second integrator", "ota2_core, ota2_cmfb and rc2"),
                                 ("quantizer", "quantizer", "seven comparators above the ladder")):
        sections.append(f"### Layout of the {title}")
        sections.append("")
        sections.append(f"![{title.capitalize()} layout]({block}_layout.png)")
        sections.append("")
        sections.append(f"The drawn {block} ({leaves}), as `make layout` draws it.")
        sections.append("")
    sections.pop()
    return "\n".join(sections)


def replace_block(text, name, body, source):
    begin = f"<!-- {name}: generated by scripts/datasheet.py -->"
    end = f"<!-- end of {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{source}: needs exactly one '{begin}' and one '{end}' after it")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    note = "This part is generated by `make datasheet` (scripts/datasheet.py); edits are overwritten."
    return f"{head}{begin}\n{note}\n\n{body}\n{end}{tail}"


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("spec", nargs="?", default="build/signoff/tumctsd/spec")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the headings")
    parser.add_argument("--skip", action="append", default=[], choices=CURVES,
                        help="a bench whose curve is not drawn, said so in the datasheet")
    parser.add_argument("--config", default=str(ROOT / "signoff/tumctsd.toml"))
    parser.add_argument("--doc", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        raise DatasheetError("--run must name the run")

    spec = Path(args.spec)
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is not a folder")
    doc = Path(args.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc} is missing")
    config = load_config(args.config)
    values = read_values(spec / "values.csv")

    text = doc.read_text()
    text = replace_block(text, "figure table", figure_table(spec, values, config, args.run), doc)
    text = replace_block(text, "curves", curves(spec, values, config, args.run, doc.parent, set(args.skip)), doc)
    doc.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, measure.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
