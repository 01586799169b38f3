import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt

from khasp import measure
from khasp.measure import MeasureError, read_scalars, read_table, real_column
from khasp.post import pulse_of, signed_charge

CONFIG = Path("signoff/khasp.toml")
PULSE_CORNERS = ("tt", "ss_hot", "ff_cold")
TRIM_CORNERS = ("tt", "ss_cold")
TRIM_CODES = (0, 8, 15)
WINDOW_NS = (-20, 200)   # plotted time, from half the strip charge
COLOURS = ("#1f77b4", "#d62728", "#2ca02c")
DPI = 100


# PULSE RECORDS

def read_pulse(folder):
    """OUT less its baseline (mV) against time from half the strip charge (ns), and the pulse figures."""
    table = read_table(folder / "pulse.txt")
    figures = pulse_of(table, "v(out)", signed_charge(folder))
    time = real_column(table, "time")
    half_charge = measure.half_charge_time(time, real_column(table, "i(vstrip)"))
    out_mv = real_column(table, "v(out)") * 1e3 - figures["baseline_mv"]
    return (time - half_charge) * 1e9, out_mv, figures


def run_folder(runs, name):
    folder = Path(runs) / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def pulse_axes(axes):
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlim(*WINDOW_NS)
    axes.set_xlabel("time from half charge (ns)")
    axes.grid(True, linewidth=0.3)


def plot_pulse(runs, png):
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=DPI)
    for corner, colour in zip(PULSE_CORNERS, COLOURS):
        time_ns, out_mv, figures = read_pulse(run_folder(runs, corner))
        label = f"{corner}: {figures['peak_mv']:.1f} mV at {figures['peaking_ns']:.1f} ns"
        axes.plot(time_ns, out_mv, color=colour, linewidth=1.2, label=label)
    pulse_axes(axes)
    axes.set_ylabel("OUT from baseline (mV)")
    axes.set_title("24,000 e at 10 pF, code 8", fontsize=10)
    axes.legend(fontsize=8, frameon=False)
    save(figure, png)


def plot_trim(runs, png):
    figure, panels = plt.subplots(1, len(TRIM_CORNERS), figsize=(6.4, 3.2), dpi=DPI, sharey=True)
    highest = 0
    for corner, axes in zip(TRIM_CORNERS, panels):
        for code, colour in zip(TRIM_CODES, COLOURS):
            time_ns, out_mv, figures = read_pulse(run_folder(runs, f"{corner}_code_{code:.1f}"))
            label = (f"code {code}: {figures['peak_mv']:.1f} mV at {figures['peaking_ns']:.1f} ns, "
                     f"spill {figures['spill_pct']:.0f}%")
            axes.plot(time_ns, out_mv, color=colour, linewidth=1.2, label=label)
            highest = max(highest, figures["peak_mv"])
        pulse_axes(axes)
        axes.set_title(corner, fontsize=10)
        axes.legend(fontsize=7, frameon=False, loc="upper right")

    # Headroom above the peaks for the legends
    panels[0].set_ylim(top=1.6 * highest)
    panels[0].set_ylabel("OUT from baseline (mV)")
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Software": "python3 -m khasp.datasheet"})
    plt.close(figure)
    print(f"datasheet: {png} ({Path(png).stat().st_size // 1024} kB)")


# RESULTS TABLE

def read_config(path, locked=False):
    """Corners and rows of a configuration, its included files first, which are the locked ones."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    corners, rows = [], []
    included = config.get("include", [])
    for include in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(include, locked=True)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, locked=locked) for row in config.get("spec", [])]
    return corners, rows


def read_values(path):
    """Figures of values.csv by row, then by corner, in the order written."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    reader = csv.DictReader(lines)
    needed = {"row", "where", "value", "unit"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise MeasureError(f"{path}: header is {reader.fieldnames!r}, not {sorted(needed)}")
    values = {}
    for line_number, record in enumerate(reader, 2):
        if None in record or any(record[name] in (None, "") for name in needed):
            raise MeasureError(f"{path}:{line_number}: ragged or empty field")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{line_number}: value {record['value']!r} is not finite")
        corner = record["where"].replace(",", " ").split()[0]
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def read_report(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def row_status(report, path):
    """Status of each row in the report's spec check. Stretch rows are only in its notes."""
    try:
        check = report["checks"]["spec"]
        items, notes = check["items"], check["notes"]
    except (KeyError, TypeError):
        raise MeasureError(f"{path}: no spec check with items and notes") from None
    status = {}
    for item in items:
        if item.get("status") == "pass":
            status[item["name"]] = "met"
        elif "pending" in item:
            status[item["name"]] = "pending"
        else:
            status[item["name"]] = "unmet"
    for note in notes:
        if note.startswith("stretch row "):
            name, _, verdict = note.removeprefix("stretch row ").partition(", ")
            status[name] = "met" if verdict.startswith("met") else verdict.partition(":")[0]
    return status


def netlist_kinds(folder):
    """Each cell of a run as simulated, extracted or schematic, from the run's netlists folder."""
    kinds = {}
    for path in sorted(Path(folder).glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            kinds[path.name.removesuffix(".schematic.spice")] = "schematic"
            continue
        with path.open() as netlist:
            first = netlist.readline()
        if "extracted" not in first:
            raise MeasureError(f"{path}: neither a schematic nor marked as extracted ({first.strip()!r})")
        kinds[path.stem] = "extracted"
    if not kinds:
        raise MeasureError(f"{folder}: no netlists")
    return kinds


def number(value):
    """Four significant figures from 10 up and three below, grouped, with no exponent above 0.01."""
    if value == 0:
        return "0"
    if abs(value) < 0.01:
        return f"{value:.2g}"
    magnitude = int(math.floor(math.log10(abs(value))))
    decimals = (3 if magnitude >= 1 else 2) - magnitude
    if decimals < 0:
        return f"{round(value, decimals):,.0f}"
    return f"{value:,.{decimals}f}"


def bound(value):
    return f"{value:,g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{bound(row['min'])} to {bound(row['max'])} {unit}"
    elif "min" in row:
        text = f"at least {bound(row['min'])} {unit}"
    else:
        text = f"at most {bound(row['max'])} {unit}"
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text


def cell_text(figures):
    if len(figures) == 1:
        return number(figures[0])
    return f"{number(min(figures))} to {number(max(figures))}"


UNROWED = (
    # bench, figure, what it is
    ("write", "opening_change_pct", "Change of the written amplitude when the switch opens (%)"),
    ("supply", "vss_step_e", "10 mV VSS step as input charge (e)"),
    ("power", "vdd_ma", "VDD current, IREF included (mA)"),
    ("power", "vddi_ma", "VDDI current (mA)"),
)


def unrowed_figures(spec_folder, corners):
    """Figures that the post scripts print and no row holds, by corner, from each run's post.log.

    A bench runs only at the corners of the rows that read it, so a corner may be missing.
    """
    table = []
    for bench, name, what in UNROWED:
        figures = {}
        for corner in corners:
            log = Path(spec_folder) / bench / corner / "post.log"
            if log.exists():
                printed = read_scalars(log)
                if name not in printed:
                    raise MeasureError(f"{log}: no value for {name}")
                figures[corner] = printed[name]
        if not figures:
            raise MeasureError(f"{Path(spec_folder) / bench}: no post.log at any corner")
        table.append((what, figures))
    return table


def spoken_list(names):
    if len(names) < 2:
        return "".join(names) or "no cell"
    return f"{', '.join(names[:-1])} and {names[-1]}"


def list_table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + rows:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def write_results(values_path, report_path, rst):
    corners, rows = read_config(CONFIG)
    values = read_values(values_path)
    report = read_report(report_path)
    status = row_status(report, report_path)
    if not report.get("verdict"):
        raise MeasureError(f"{report_path}: no verdict")
    spec_folder = Path(values_path).parent
    kinds = netlist_kinds(spec_folder.parent / "netlists")

    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    transistors = "extracted core" if extracted else "schematic"

    table = []
    for row in rows:
        figures = values.get(row["name"], {})
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not row["locked"]:
            name += " (project)"
        if row["figure"].startswith("model."):
            source = "model against the extracted core"
        elif row["figure"].startswith("noise."):
            source = f"{transistors}, .noise estimate"
        else:
            source = transistors
        if row["name"] not in status:
            raise MeasureError(f"{report_path}: no status for row {row['name']}")
        cells = [cell_text(figures[corner]) if corner in figures else "" for corner in corners]
        if row.get("samples") and not row.get("statistic"):
            cells = [f"{cell} ({row['samples']} samples)" if cell else "" for cell in cells]
        table.append([name, limit_text(row)] + cells
                     + [source if figures else "no figure", status[row["name"]]])

    unrowed = [[what] + [number(figures[corner]) if corner in figures else "" for corner in corners]
               for what, figures in unrowed_figures(spec_folder, corners)]

    lines = [
        ".. Generated by python3 -m khasp.datasheet results from spec/values.csv, report.json",
        "   and the post logs of one whole run of signoff/khasp.toml. Do not edit.",
        "",
    ]
    lines += list_table(["Row", "Limit"] + corners + ["Source", "Status"], table)
    lines += [
        f"The run simulated {spoken_list(extracted)} as extracted from "
        f"{'its layout' if len(extracted) == 1 else 'their layouts'}, and "
        f"{spoken_list(schematic)} as transistor schematics. "
        f"It ended with SIGNOFF {report['verdict']}.",
        "",
        "The same run prints these figures, which no row holds.",
        "",
    ]
    lines += list_table(["Figure"] + corners, unrowed)
    Path(rst).write_text("\n".join(lines))
    print(f"datasheet: {rst}")


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m khasp.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    pulse = commands.add_parser("pulse", help="pulse at tt, ss_hot and ff_cold")
    pulse.add_argument("runs", help="folder of the pulse bench's runs, one folder a corner")
    pulse.add_argument("png")
    trim = commands.add_parser("trim", help="pulse at codes 0, 8 and 15, tt and ss_cold")
    trim.add_argument("runs", help="folder of the trim record's runs")
    trim.add_argument("png")
    results = commands.add_parser("results", help="per-corner table from a signoff run")
    results.add_argument("values", help="spec/values.csv of signoff run")
    results.add_argument("report", help="report.json of the same run")
    results.add_argument("rst")
    arguments = parser.parse_args(argv)
    plt.switch_backend("Agg")

    try:
        if arguments.command == "pulse":
            plot_pulse(arguments.runs, arguments.png)
        elif arguments.command == "trim":
            plot_trim(arguments.runs, arguments.png)
        else:
            write_results(arguments.values, arguments.report, arguments.rst)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
