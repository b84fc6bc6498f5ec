#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import application  # noqa: E402
import measure  # noqa: E402
import plot_chain  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.4 / 256
COLUMNS = ("row", "where", "value", "unit", "netlist")
RUNS = {"bonhold": "signoff run signoff/bonhold.toml", "bonhold_core": "signoff run signoff/bonhold_core.toml"}
LOOP_LEVELS = ("0.40", "0.55", "0.80")
FIGURE_SIZE = (8, 3.2)

# port table
PORTS = {
    "VDD": ("supply", "1.2 V (1.08 to 1.32 V)", "core and switch drivers"),
    "VSS": ("supply", "0 V", "ground of every block"),
    "VREFH": ("input", "0.8 V", "top reference of the ladder"),
    "VREFL": ("input", "0.4 V", "bottom reference of the ladder, and VOUT's level in power-down"),
    "VCM": ("input", "0.8 V", "OTA input common mode and sampling reference"),
    "IBIAS": ("input", "20 uA into the pin", "OTA bias, shunted to VSS in power-down"),
    "CLK": ("input", "20 MHz, 50 %", "high is phase 1, low is phase 2"),
    "PD": ("input", "CMOS, high is power-down", "must be high while VDD comes up, since it is the sequencer's only "
           "reset; asserted asynchronously, released through a synchroniser"),
    "READY": ("output", "CMOS", "high once VOUT is valid"),
    "VOUT": ("output", "0.4 to 0.8 V", "held output, 0.5 pF load"),
}
for bit in range(8):
    PORTS[f"D{bit}"] = ("input", "CMOS", f"code bit {bit}{' (LSB)' if bit == 0 else ' (MSB)' if bit == 7 else ''}, "
                        "may change 0 to 5 ns after each CLK edge")

# command benches that simulate no cell
LOGIC_SOURCES = {"seq_tb": "RTL (Icarus)", "seq_reset": "RTL (Icarus)", "seq_flow": "routed standard cells"}


class DatasheetError(Exception):
    pass


# inputs

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(ROOT / include)
        for key in merged:
            merged[key] += [dict(item, origin="specification") for item in inner[key]]
    for key in merged:
        merged[key] += [dict(item, origin="project") for item in config.get(key, [])]
    merged["library"] = config.get("library", {})
    return merged


def load_run(folder):
    folder = Path(folder)
    report_path, values_path, table_path = folder / "report.json", folder / "spec/values.csv", folder / "spec/table.md"
    for path in (report_path, values_path, table_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} is not JSON: {error}") from None
    if "checks" not in report or "spec" not in report["checks"]:
        raise DatasheetError(f"{report_path} holds no spec check")
    return {"folder": folder, "report": report, "values": read_values(values_path), "table": table_path.read_text()}


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                row["value"] = float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {row['value']!r} is not a number") from None
            if not math.isfinite(row["value"]):
                raise DatasheetError(f"{path}:{number}: {row['row']} is {row['value']}, not a number")
            rows.append(row)
    return rows


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pending = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def printed_figures(log):
    """name = number lines of a run log."""
    if not log.is_file():
        return {}
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# figures

def parse_where(where):
    """(corner, sample or None, statistic or None) of a values.csv 'where'."""
    match = re.match(r"^(\w+)(?: sample (\d+))?$", where)
    if match:
        return match.group(1), int(match.group(2)) if match.group(2) else None, None
    match = re.match(r"^(\w+), (\S+) of (\d+) samples$", where)
    if match:
        return match.group(1), None, match.group(2)
    raise DatasheetError(f"values.csv: where {where!r} is neither a corner, a sample nor a statistic")


def summarise(values, name):
    """Least, typical and greatest figure of a row, or None when the run holds no figure of it. Typical is the tt
    value, the mean of the tt samples, or the mean that a statistic row's two bounds straddle."""
    rows = [row for row in values if row["row"] == name]
    if not rows:
        return None
    numbers = [row["value"] for row in rows]
    typical, note = None, ""
    at_tt = [(parse_where(row["where"]), row["value"]) for row in rows if parse_where(row["where"])[0] == "tt"]
    plain = [value for (corner, sample, statistic), value in at_tt if sample is None and statistic is None]
    samples = [value for (corner, sample, statistic), value in at_tt if sample is not None]
    bounds = [(statistic, value) for (corner, sample, statistic), value in at_tt if statistic is not None]
    if plain:
        typical = plain[0]
    elif samples:
        typical, note = statistics.fmean(samples), f"mean of {len(samples)} samples"
    elif bounds:
        typical, note = statistics.fmean(value for statistic, value in bounds), f"mean, with min and max its {bounds[0][0]} bounds"
    return {"least": min(numbers), "typical": typical, "greatest": max(numbers), "count": len(numbers),
            "note": note, "unit": rows[0]["unit"], "rows": rows}


def best_figure(summary, spec):
    """The figure nearest to passing: the greatest of a min-only row, else the least."""
    if "min" in spec and "max" not in spec:
        return summary["greatest"]
    return summary["least"]


def holds(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def number(value):
    if value is None:
        return "--"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    return f"at most {number(spec['max'])}"


# sources

def bench_cells(folder, bench):
    """{cell: extracted} from the cell netlist of the bench's first run folder, or None without a run folder."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir()) if (folder / "spec" / bench).is_dir() else []
    if not runs:
        return None
    netlist = runs[0] / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} is missing, so the source of {bench} can't be told")
    cells = {}
    for line in netlist.read_text(errors="replace").splitlines():
        match = re.match(r"^\* (\w+)(, extracted by (Magic|the project))?$", line)
        if match:
            cells[match.group(1)] = cells.get(match.group(1), False) or bool(match.group(2))
    return cells


def macro_drawn(folder):
    """Whether the wake bench of the run simulated the drawn macro's extraction, routed sequencer and wires included."""
    cells = bench_cells(folder, "wake")
    if cells is None:
        raise DatasheetError("the run has no wake folder, so whether it simulated the drawn macro can't be told")
    return bool(cells.get("bonhold"))


def source_of(folder, bench):
    if bench == "model":
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    cells = bench_cells(folder, bench)
    if cells is None:
        return "not in this run"
    extracted = sorted(cell for cell, drawn in cells.items() if drawn)
    if not cells:
        raise DatasheetError(f"the cell netlist of {bench} names no cell")
    text = f"extracted {', '.join(extracted)}" if extracted else "schematic"
    return f"model against {text}" if bench == "ramp16" else text


# the electrical table

def electrical_rows(config_name, config, run, pending):
    items = {item["name"]: item for item in run["report"]["checks"]["spec"]["items"]}
    benches = {bench["name"] for bench in config["bench"]}
    folder = run["folder"]
    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        summary = summarise(run["values"], name)
        item = items.get(name)
        in_run = summary is not None or (folder / "spec" / bench).is_dir() or (
            item is not None and "no [[bench]]" not in item["text"])
        key = f"{config_name}:spec:{name}"
        reason = next((text for pending_key, text in pending if pending_key == key), None)
        if not in_run:
            status = "not in this run"
        elif spec.get("stretch"):
            status = "stretch, not measured" if summary is None else (
                "stretch, met" if all(holds(spec, row["value"]) for row in summary["rows"]) else "stretch, missed")
        elif item is None:
            raise DatasheetError(f"the report of {config_name} has no item for row {name}")
        else:
            status = {"pass": "met", "fail": "missed", "error": "no value"}.get(item["status"], item["status"])
        if reason and in_run:
            status += " (pending)"
        rows.append({"name": name, "spec": spec, "bench": bench, "summary": summary, "status": status,
                     "source": source_of(folder, bench) if in_run else "not in this run", "reason": reason,
                     "item": item, "config": config_name, "known": bench in benches})
    return rows


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if str(cell) else '..'}")
    return "\n".join(lines) + "\n"


def electrical_table(rows):
    body = []
    for row in rows:
        summary = row["summary"]
        if row.get("withdrawn"):
            least = typical = greatest = "withdrawn"
        elif summary is None:
            least = typical = greatest = "not in this run" if row["status"] == "not in this run" else "no value"
        else:
            least, greatest = number(summary["least"]), number(summary["greatest"])
            typical = number(summary["typical"]) + (f" ({summary['note']})" if summary["note"] else "")
            if summary["typical"] is None:
                typical = "-- (no tt run)"
        run = f"``{row['bench']}`` of ``{RUNS[row['config']]}``"
        body.append([f"``{row['name']}``", row["spec"].get("about", ""), least, typical, greatest,
                     limit_text(row["spec"]), row["spec"].get("unit", ""), row["source"], run, row["status"]])
    return rst_table(["Row", "What it is", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run", "Status"], body,
                     [8, 22, 6, 9, 6, 7, 4, 10, 14, 8])


def clean(text):
    return re.sub(r"/\S*?/build/signoff/", "build/signoff/", text)


def open_rows(rows):
    lines = []
    for row in rows:
        if row["status"].startswith("met") or row["status"] == "stretch, met":
            continue
        summary, spec = row["summary"], row["spec"]
        unit = spec.get("unit", "")
        if row["status"] == "not in this run":
            figure = "The run has no bench for it."
        elif summary is None:
            figure = f"The run gave no value: {clean(row['item']['text'])}." if row["item"] else "The run gave no value."
        else:
            worst = summary["greatest"] if "max" in spec else summary["least"]
            figure = f"Best figure {number(best_figure(summary, spec))} {unit}, worst {number(worst)} {unit}.".replace(" ,", ",").replace(" .", ".")
            if row.get("withdrawn"):
                figure = f"{figure[:-1]}; these were {WITHDRAWN}, so they are not the macro's."
        if row["reason"]:
            reason = f"Pending: {row['reason']}."
        elif spec.get("stretch"):
            reason = "A stretch row, which gates nothing."
        else:
            reason = "The row has no item in signoff/pending."
        lines.append(f"- ``{row['name']}``, {row['status']}. {figure} {reason}")
    return "\n".join(lines) + "\n" if lines else "Every row of the run is met.\n"


# curves

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over 100 kB")


def worst_corner(values, name):
    rows = [row for row in values if row["row"] == name]
    if not rows:
        raise DatasheetError(f"values.csv has no figure of {name}")
    return max(rows, key=lambda row: row["value"])["where"]


def step_curve(folder, corner, out):
    wave = measure.read_wrdata(folder / "spec/chain_step" / corner / "chain.txt")
    vdd = supply_of(folder / "spec/chain_step" / corner)
    levels = measure.held_levels(wave, vdd)
    time, vout = wave["time"], wave["vout"]
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for panel, (start, end) in zip(panels, ((0, 255), (255, 0))):
        step = next((level for level in levels if level[1] == start and level[2] == end), None)
        if step is None:
            raise DatasheetError(f"chain_step at {corner} holds no {start} to {end} step")
        edge = step[4]
        final = measure.value_at(time, vout, edge + measure.HOLD_END)
        shown = [(at - edge, (level - final) / LSB) for at, level in zip(time, vout) if edge - 2e-9 <= at <= edge + 26e-9]
        panel.axvspan(measure.SETTLE_FROM * 1e9, measure.HOLD_END * 1e9, color="tab:green", alpha=0.12, label="settle window")
        panel.axhspan(-0.5, 0.5, color="tab:orange", alpha=0.25, label="+-0.5 LSB")
        panel.plot([at * 1e9 for at, error in shown], [error for at, error in shown], lw=0.9, label="VOUT")
        panel.set_ylim(-3, 3)
        panel.set_xlim(-2, 26)
        panel.set_title(f"code {start} to {end}", fontsize=9)
        panel.set_xlabel("time from CLK edge (ns)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("VOUT - held level (LSB)")
    panels[1].legend(loc="lower right", fontsize=7)
    save(figure, out)


def supply_of(run_folder):
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    match = re.search(r"^\.param vdd=([\d.]+)", deck.read_text(), re.M)
    if not match:
        raise DatasheetError(f"{deck} sets no vdd")
    return float(match.group(1))


def loop_written(run_folder):
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    return "loop_ac_" in deck.read_text()


def read_columns(path, names):
    """{column: [values]} of a wrdata file with vector names, each of names present."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no curve")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word.lower()).split(".")[-1] for word in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number_, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{number_}: {len(words)} values for {len(header)} columns")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: a value is not a number") from None
    return columns


def loop_curve(run_folder, out):
    figure, (gain_panel, phase_panel) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    margins = {}
    for level in LOOP_LEVELS:
        wave = read_columns(run_folder / f"loop_ac_{level}.txt", ("frequency", "magh", "phh"))
        frequency, gain, phase = wave["frequency"], wave["magh"], [value - 180 for value in wave["phh"]]
        crossing = measure.crossings(frequency, gain, 0.0)
        if not crossing:
            raise DatasheetError(f"the hold loop gain at VOUT = {level} V never crosses 0 dB")
        margins[level] = (crossing[0], measure.value_at(frequency, wave["phh"], crossing[0]))
        gain_panel.semilogx(frequency, gain, lw=0.9, label=f"VOUT = {level} V")
        phase_panel.semilogx(frequency, phase, lw=0.9, label=f"{level} V: PM {margins[level][1]:.1f} deg at {margins[level][0] / 1e6:.0f} MHz")
    gain_panel.axhline(0, color="k", lw=0.6)
    phase_panel.axhline(-180, color="k", lw=0.6)
    gain_panel.set_ylabel("loop gain (dB)")
    phase_panel.set_ylabel("loop phase (deg)")
    for panel in (gain_panel, phase_panel):
        panel.set_xlabel("frequency (Hz)")
        panel.grid(alpha=0.3, which="both")
    gain_panel.legend(fontsize=7)
    phase_panel.legend(fontsize=6, loc="lower left")
    save(figure, out)
    return margins


def inl_profile(path):
    """End-point INL in LSB of each branch, by code, from a transfer.txt of the model bench."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["code", "ladder_v", "held_a_v", "held_b_v"]:
        raise DatasheetError(f"{path} does not start with code ladder_v held_a_v held_b_v")
    try:
        table = [[float(word) for word in words] for words in lines[1:]]
    except ValueError:
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if len(table) != 256 or any(len(words) != 4 for words in table):
        raise DatasheetError(f"{path} holds {len(table)} codes, not 256 rows of 4 values")
    profiles = {}
    for branch, index in (("A", 2), ("B", 3)):
        held = [words[index] for words in table]
        step = (held[-1] - held[0]) / 255
        if step == 0:
            raise DatasheetError(f"{path}: branch {branch} has no span")
        profiles[branch] = [(value - held[0] - code * step) / step for code, value in enumerate(held)]
    return profiles


def inl_curve(folder, values, out):
    rows = [row for row in values if row["row"] == "inl"]
    worst = max(rows, key=lambda row: row["value"])
    typical = [row for row in rows if parse_where(row["where"])[0] == "tt"]
    typical = min(typical, key=lambda row: parse_where(row["where"])[1] or 0) if typical else None
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    shown = []
    for row, colour in ((worst, "tab:red"), (typical, "tab:blue")):
        if row is None or row in [item for item, _ in shown]:
            continue
        run = folder / "spec/model" / row["where"].replace(" sample ", "_sample_")
        profiles = inl_profile(run / "transfer.txt")
        largest = max(max(abs(value) for value in profile) for profile in profiles.values())
        if abs(largest - row["value"]) > 1e-3 * max(1.0, row["value"]):
            raise DatasheetError(f"{run}/transfer.txt gives {largest:.4g} LSB, not the run's {row['value']:.4g} LSB")
        name = "worst" if row is worst else "typical"
        if row is worst and row is typical:
            name = "worst and typical"
        for branch, style in (("A", "-"), ("B", "--")):
            axes.plot(range(256), profiles[branch], style, color=colour, lw=0.8, label=f"{row['where']} ({name}), branch {branch}")
        shown.append((row, largest))
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, 255)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)
    return shown


def wake_curve(run_folder, out):
    wave = read_columns(run_folder / "chain.txt", ("time", "pd", "ug", "ready", "vout"))
    vdd = supply_of(run_folder)
    time = [at * 1e6 for at in wave["time"]]
    figure, (logic, analog) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1.4]})
    for offset, name in enumerate(("pd", "ug", "ready")):
        logic.plot(time, [2.4 - 1.2 * offset + 0.9 * value / vdd for value in wave[name]], lw=0.8, label=name.upper())
    logic.set_yticks([2.85, 1.65, 0.45], ["PD", "UG", "READY"], fontsize=7)
    logic.grid(alpha=0.3)
    analog.plot(time, wave["vout"], lw=0.7)
    analog.set_ylabel("VOUT (V)")
    analog.set_xlabel("time (us)")
    analog.grid(alpha=0.3)
    save(figure, out)


def wake_events(run_folder):
    """(release, UG falls, READY rises) of each wake, and READY falling after each PD entry, in ns."""
    wave = read_columns(run_folder / "chain.txt", ("time", "pd", "ug", "ready"))
    vdd = supply_of(run_folder)
    time = wave["time"]

    def edges(name, rising):
        return [at for at in measure.crossings(time, wave[name], vdd / 2)
                if (measure.value_at(time, wave[name], min(at + 1e-10, time[-1])) > vdd / 2) == rising]

    wakes = []
    for release in edges("pd", False):
        ug_fall = next((at for at in edges("ug", False) if at > release), None)
        ready_rise = next((at for at in edges("ready", True) if at > release), None)
        wakes.append((release * 1e9, ug_fall and ug_fall * 1e9, ready_rise and ready_rise * 1e9))
    entries = [(entry * 1e9, next((at * 1e9 for at in edges("ready", False) if at >= entry), None)) for entry in edges("pd", True)]
    return wakes, entries


def gds_size(path):
    import gdstk

    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{path} has {len(tops)} top cells")
    box = tops[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path} is empty")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


# the document

RUN_COMMIT = None


def provenance(report):
    date = report.get("date") or report.get("started") or report.get("time")
    commit = report.get("commit") or report.get("revision")
    if date and commit:
        return f"of {date}, commit {commit}"
    if RUN_COMMIT:
        today = datetime.date.today().isoformat()
        return f"(its report records no date or commit; the run was of commit {RUN_COMMIT}, written {today})"
    today = datetime.date.today().isoformat()
    return f"(its report records no date or commit; written {today} at commit {head_commit()})"


def head_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError(f"git rev-parse failed: {head.stderr.strip()}")
    return head.stdout.strip()


def run_commit(report):
    """The commit that the run was made of: the report's, the one given with --commit, or the work tree's."""
    return report.get("commit") or report.get("revision") or RUN_COMMIT or head_commit()


def port_names(netlist):
    match = re.search(r"^\.subckt bonhold ((?:\S+ ?)+)$", netlist.read_text(), re.M)
    if not match:
        raise DatasheetError(f"{netlist} has no .subckt bonhold line")
    return match.group(1).split()


def section(title, mark="-"):
    return f"\n{title}\n{mark * len(title)}\n\n"


def write(build, doc):
    main = load_run(build / "bonhold")
    core = load_run(build / "bonhold_core")
    config = load_config(ROOT / "signoff/bonhold.toml")
    core_config = load_config(ROOT / "signoff/bonhold_core.toml")
    pending = read_pending(ROOT / "signoff/pending")
    folder = main["folder"]
    command = RUNS["bonhold"]

    rows = electrical_rows("bonhold", config, main, pending)
    core_rows = electrical_rows("bonhold_core", core_config, core, pending)
    specification_rows = [row for row in rows if row["spec"]["origin"] == "specification"]
    project_rows = [row for row in rows if row["spec"]["origin"] == "project"] + core_rows
    by_name = {row["name"]: row for row in rows}
    drawn = macro_drawn(folder)
    by_name["pd_current"]["withdrawn"] = not drawn

    text = [f"Generated by scripts/datasheet.py from the run of ``{command}`` and ``{RUNS['bonhold_core']}`` in "
            f"build/signoff {provenance(main['report'])}.\n\n"]
    text.append("bonhold datasheet\n=================\n")

    # description
    text.append(section("Description"))
    text.append(
        "bonhold is an 8-bit, 40 MS/s voltage DAC hard macro for IHP SG13G2 that drives one activation input of an "
        "analog multiply-accumulate array. An R-2R ladder converts each code, and a stray-insensitive double-sampling "
        "sample-delay-hold buffer with one OTA samples the ladder on one clock phase and holds the previous sample on "
        "the other (Rijns and Wallinga, \"Stray-Insensitive Sample-Delay-Hold Buffers for High-Frequency "
        "Switched-Capacitor Filters\", section III). Each code appears at VOUT at the CLK edge after it arrived and "
        "stays flat for the whole 25 ns sample. A non-overlapping clock generator drives the switches, and a wake-up "
        "sequencer holds the buffer in unity gain after power-down until its bias has settled, then raises READY. "
        "The output spans 0.4 to 0.8 V into 0.5 pF, so 1 LSB is 1.5625 mV.\n\n")
    text.append(
        "::\n\n"
        "    CLK ---+------------------------+\n"
        "           v                        v\n"
        "    PD --> seq --UG---------------> clkgen --switch drives--+\n"
        "           '--> READY                                       v\n"
        "    D[7:0] --> r2r_dac ---------VLAD---------------------> sdh_network --INN--> ota --+--> VOUT (0.5 pF)\n"
        "    VREFH, VREFL --'                             VCM --'     ^                      |\n"
        "                                                             '-------- VOUT --------'\n"
        "    IBIAS --> ota bias mirror\n"
        "    PD --> ota, r2r_dac, clkgen (power-down); seq --CLAMP--> sdh_network (VOUT on VREFL)\n\n")

    # pins
    text.append(section("Pins"))
    ports = port_names(ROOT / "cells/bonhold.spice")
    unknown = [name for name in ports if name not in PORTS]
    if unknown:
        raise DatasheetError(f"the bonhold subcircuit has ports with no entry in the pin table: {', '.join(unknown)}")
    stale = [name for name in PORTS if name not in ports]
    if stale:
        raise DatasheetError(f"the pin table names ports that bonhold does not have: {', '.join(stale)}")
    text.append("The pins are the ports of the bonhold subcircuit, in its order.\n\n")
    text.append(rst_table(["Pin", "Direction", "Level", "Function"], [[name, *PORTS[name]] for name in ports]))

    # operating conditions
    text.append(section("Operating conditions"))
    text.append(rst_table(["Quantity", "Value"], [
        ["Supply VDD", "1.2 V, 1.08 to 1.32 V"], ["Temperature", "-20 to 105 C"],
        ["VREFH", "0.8 V"], ["VREFL", "0.4 V"], ["VCM", "0.8 V"], ["IBIAS", "20 uA into the pin"],
        ["CLK", "20 MHz, 50 % (40 MS/s, one code on each edge)"], ["Load on VOUT", "0.5 pF"]]))
    text.append("\nThe run holds every row at the corners below (mismatch samples at tt where a row names them).\n\n")
    text.append(rst_table(["Corner", "Devices", "VDD (V)", "Temperature (C)", "Resistors, capacitors, HBT"],
                          [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                            corner.get("res", "typical")] for corner in config["corner"]]))

    # electrical characteristics
    text.append(section("Electrical characteristics"))
    text.append(
        f"Every figure below comes from one run of ``{command}`` (and ``{RUNS['bonhold_core']}`` for the rows on the "
        "drawn blocks alone). Min and max are taken over the corners and mismatch samples of the run, and typical is "
        "the tt figure, or the mean over the samples at tt for a sampled row. A limit is the specification's. "
        "Status is met or missed against it; a stretch row gates nothing. A row whose bench is not in the run says "
        "so and carries no figure.\n\n")
    text.append("Rows of the specification\n~~~~~~~~~~~~~~~~~~~~~~~~~\n\n")
    text.append(electrical_table(specification_rows))
    text.append("\nRows of the project\n~~~~~~~~~~~~~~~~~~~\n\n")
    text.append(electrical_table(project_rows))
    text.append(
        "\nSource is read from the cell netlist of each bench's run folder, in which the sign-off names every cell "
        "that the bench instantiates and marks those extracted. The netlist column of values.csv says "
        "'configured' for decks whose netlist it does not name and 'schematic' for some decks that simulate the "
        "extracted cells, so it is not used. r2r_dac, ota, sdh_network and clkgen are extracted wherever a bench "
        "instantiates them, because signoff/bonhold.toml gives their layouts, as Magic's extraction with the parallel "
        "fingers of each device merged (scripts/merge_fingers.py). "
        + f"The figures come from the run of ``{command}`` of commit {run_commit(main['report'])}, "
        + ("in which the benches that instantiate the macro simulate its drawn extraction, routed sequencer and wires "
           "between the blocks included. " if drawn else
           "which predates the drawn macro: in it the sequencer's standard cells and the wires between the blocks are "
           f"schematic estimates. Its power-down figures were {WITHDRAWN}, so they are withdrawn below; the README "
           "gives the drawn macro's figure at ff_hot. ")
        + "The model's ladder deck takes the "
        "ladder's legs and resistors from the schematic with the drawn reference routes. The model rows come from the "
        "Python model, whose "
        "parameters come from block runs at the same corner, and the sequencer's logic rows from its RTL in Icarus "
        "and from the stock flow's routed netlist.\n\n")
    text.append("Rows not met in this run, with the best figure and the reason that signoff/pending gives:\n\n")
    text.append(open_rows(rows + core_rows))
    text += power_down(build.parent / "pd_breakdown", drawn)
    text += model_agreement(folder, command)

    # timing
    text.append(section("Timing"))
    text += timing(folder, main["values"], by_name, command, [corner["name"] for corner in config["corner"]], drawn)

    # curves
    text.append(section("Typical curves"))
    text += curves(folder, main["values"], by_name, command, doc)

    # layout
    text.append(section("Layout"))
    text += layout(core, core_config, doc)

    text.append(application_section(doc))

    # pending
    text.append(section("What remains unmet"))
    text.append("Every item of signoff/pending, with its reason as written there:\n\n")
    text.append(rst_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in pending], [20, 80]))
    (doc / "datasheet.rst").write_text("".join(text))


def application_section(doc):
    """The application figures from the committed results files in doc, which make targets outside CI write."""
    try:
        body = application.section(doc)
    except application.ApplicationError as error:
        raise DatasheetError(str(error)) from None
    return (section("Application") + "The figures below come from the results files doc/application_*.csv, each "
            "of which names the run that wrote it: ``make inl-vs-rref`` (the model over the reference source "
            "resistance), ``make slow-clock`` (the chain at slow CLK rates), and the runs named in doc/application.rst, "
            "which gives the same tables with their runs.\n\n" + body)


PD_PINS = [("seq", "vdd"), ("clkgen", "vdd"), ("r2r_dac", "vdd"), ("r2r_dac", "vrefh"), ("r2r_dac", "vrefl"),
           ("sdh_network", "vdd"), ("sdh_network", "vrefl"), ("sdh_network", "vcm"), ("ota", "vdd"), ("ota", "vcm"),
           ("ota", "ibias")]


WITHDRAWN = "measured before the macro was drawn, and the drawn macro draws more"


def power_down(folder, drawn):
    """The power-down current by block and pin, from the run of make pd-breakdown when there is one."""
    text = ["\nPower-down current by block\n~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"]
    log = folder / "spec/pd_breakdown/ff_hot/run.log"
    if not log.is_file():
        text.append("``make pd-breakdown`` was not run beside this sign-off run, so the breakdown is not given here; "
                    "doc/pd_current.rst holds its last record.\n")
        return text
    figures = printed_figures(log)
    names = [f"{block}_{pin}_ua" for block, pin in PD_PINS] + ["ipd_ua"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{log} prints no {', '.join(missing)}")
    text.append("Current into each supply pin in power-down at ff_hot, CLK running, averaged over the wake bench's "
                "window, from ``make pd-breakdown`` (``signoff sim benches/pd.toml pd_breakdown --corner ff_hot``; "
                "the four analog blocks extracted, the sequencer's cells schematic, the blocks joined by estimated "
                "wires and not by the drawn macro's). IBIAS is the bench's 20 uA, shunted to VSS in power-down; the "
                "stretch row counts VDD, VREFH and VCM. "
                + ("The sum is the blocks' estimate; the pd_current row gives the drawn macro's figure.\n\n" if drawn
                   else f"These figures were {WITHDRAWN}.\n\n"))
    rows = [[block, pin.upper(), number(figures[f"{block}_{pin}_ua"])] for block, pin in PD_PINS]
    rows.append(["sum of VDD, VREFH and VCM (ipd_ua)", "", number(figures["ipd_ua"])])
    text.append(rst_table(["Block", "Pin", "Current (uA)"], rows))
    return text


def model_agreement(folder, command):
    """The model's agreement with the transistors and its account of the memory, from the ramp16 run."""
    text = ["\nModel\n~~~~~\n\n"]
    log = folder / "spec/ramp16/tt/command.log"
    figures = printed_figures(log)
    if "agree_mv" not in figures:
        text.append("ramp16 is not in this run, so the model's agreement is not given here.\n")
        return text
    text.append(
        "The Python model in model/ (doc/model.rst) takes the ladder's 256 DC levels, the OTA's open-loop transfer "
        "and the charge that each branch leaves on the summing node from block runs at the same corner and sample, "
        "and solves the charge equation of each hold. Against the whole chain on transistors at tt (ramp16 of "
        f"``{command}``, {source_of(folder, 'ramp16').replace('model against ', '')}) its held levels of the 16-code ramp agree within "
        f"{number(figures['agree_mv'])} mV (mean {number(figures.get('agree_mean_mv', float('nan')))} mV). On the "
        f"codes of chain_step it gives a previous-code memory of {number(figures.get('model_memory_lsb', float('nan')))} "
        "LSB; with each coupling left out in turn:\n\n")
    rows = [[name.replace("model_memory_no_", "").replace("_lsb", "").replace("_", " "), number(value)]
            for name, value in figures.items() if name.startswith("model_memory_no_")]
    text.append(rst_table(["Coupling left out", "Memory (LSB)"], rows))
    return text


def timing(folder, values, by_name, command, corners, drawn):
    text = []
    chain = measure.read_wrdata(folder / "spec/chain_step/tt/chain.txt")
    frequency = measure.clock_frequency(chain, supply_of(folder / "spec/chain_step/tt"))
    margin = by_name["code_delay_margin"]["summary"]
    if margin is None:
        raise DatasheetError("the run holds no figure of code_delay_margin")
    worst_margin = min(margin["rows"], key=lambda row: row["value"])
    delays = {row["where"]: printed_figures(folder / "spec/r2r_delay" / row["where"] / "run.log") for row in margin["rows"]}
    if any("delay_ns" not in figures or "early_ns" not in figures for figures in delays.values()):
        raise DatasheetError("a r2r_delay run log lacks delay_ns or early_ns")
    cycles = re.search(r"parameter int unsigned UG_CYCLES = (\d+)", (ROOT / "rtl/seq.sv").read_text())
    if not cycles:
        raise DatasheetError("rtl/seq.sv sets no UG_CYCLES")
    cycles = int(cycles.group(1))
    text.append(
        f"CLK runs at 20 MHz with a 50 % duty cycle (the chain benches of the run clock at {frequency / 1e6:.2f} MHz). "
        "Each edge starts a sample of one branch and a hold of the other, so a new code is taken on both edges "
        "(40 MS/s) and appears at VOUT one edge later.\n\n"
        "D may change from 0 to 5 ns after each CLK edge, with no hold time. r2r_dac delays every bit through a copy "
        "of the clock generator's path to the early phase, so the ladder moves only after the VCM switch of the "
        "ending sample has opened. r2r_delay launches the code 0.1 ns after the edge and prints that margin as "
        f"code_delay_margin, at least {number(worst_margin['value'])} ns at {worst_margin['where']} against the "
        "specification's 0.5 ns. chain_step launches D 0.1 ns after one edge and 5 ns after the other, and its settle "
        "and function_corners rows hold with both.\n\n")
    text.append(rst_table(["Corner", "CLK to VCM switch open (ns)", "D to ladder moving (ns)", "Margin (ns)",
                           "Ladder within 0.5 LSB after D (ns)"],
                          [[corner, number(figures["early_ns"]), number(figures["delay_ns"]),
                            number(figures.get("margin_ns")), number(figures.get("settle_ns"))]
                           for corner, figures in delays.items()]))
    text.append(f"\nThese are the r2r_delay figures of ``{command}``, {source_of(folder, 'r2r_delay')}.\n\n")

    wake_folder = folder / "spec/wake/tt"
    wakes, entries = wake_events(wake_folder)
    text.append(
        "PD asserts asynchronously in any phase. The OTA's bias is switched off and IBIAS shunted to VSS, the ladder "
        "legs go to VREFL, CLK is stopped at the clock generator's input, the buffer is parked in unity gain (UG "
        "high), VOUT is tied to VREFL (CLAMP high) and READY falls. Only the two flops of the release synchroniser "
        "stay clocked. ")
    for entry, ready_fall in entries:
        text.append(f"In the wake run at tt, READY fell {number(ready_fall - entry) if ready_fall else 'never'} ns "
                    f"after PD rose at {entry:.1f} ns. ")
    text.append("\n\n")
    text.append(
        f"On release, PD passes the two-flop synchroniser, which ends CLAMP, so VOUT stays on VREFL while the OTA's "
        f"bias restarts. The sequencer then holds UG for UG_CYCLES = {cycles} CLK "
        f"cycles ({cycles * 50} ns at 20 MHz) with the OTA in unity gain through its switch and both branches "
        "sampling, and raises READY one cycle after UG falls. The first hold after UG is already valid.\n\n")
    text.append(rst_table(["PD released (ns)", "UG falls (ns after release)", "READY rises (ns after release)"],
                          [[f"{release:.1f}", number(ug - release) if ug else "never",
                            number(ready - release) if ready else "never"] for release, ug, ready in wakes]))
    text.append(f"\nWake run at tt of ``{command}``, {source_of(folder, 'wake')}.\n\n")

    wake_row = by_name["wake"]
    rows = []
    for corner_folder in [folder / "spec/wake" / corner for corner in corners]:
        if not corner_folder.is_dir():
            raise DatasheetError(f"{corner_folder} is missing")
        printed = printed_figures(corner_folder / "post.log")
        figures = printed_figures(corner_folder / "run.log")
        ipd = "withdrawn" if not drawn else number(figures.get("ipd_ua")) if "ipd_ua" in figures else "no value"
        rows.append([corner_folder.name, number(printed.get("wake_us")) if "wake_us" in printed else "no value", ipd])
    text.append(
        "The wake row (release to READY high with VOUT within 1 LSB, at most 1.5 us) and the power-down current "
        "(stretch row at ff_hot, at most 5 uA) of each wake run:\n\n")
    text.append(rst_table(["Corner", "wake_us (us)", "ipd_ua (uA)"], rows))
    if not drawn:
        text.append(f"\nThe ipd_ua figures of this run were {WITHDRAWN}.\n")
    if wake_row["status"] != "met":
        text.append(f"\nThe wake row is {wake_row['status']} in this run, not met ({clean(wake_row['item']['text'])}). "
                    "The figures above are those that each wake run printed.\n")
    return text


def curves(folder, values, by_name, command, doc):
    text = []

    # held output of chain_seq
    plot_chain.draw(folder / "spec/chain_seq/tt/chain.txt", doc / "chain_seq_tt.png")
    text.append(f".. figure:: chain_seq_tt.png\n\n   Held output of the 32-code pseudo-random sequence, chain_seq at tt "
                f"of ``{command}``, {source_of(folder, 'chain_seq')}.\n\n")

    # full-scale steps at the worst settle corner
    corner = worst_corner(values, "settle")
    step_curve(folder, corner, doc / "datasheet_step.png")
    text.append(f".. figure:: datasheet_step.png\n\n   Full-scale steps at {corner}, the corner of the largest settle "
                f"figure, chain_step of ``{command}``, {source_of(folder, 'chain_step')}. VOUT is shown against its "
                "held level at 24.5 ns after the edge, cut at 3 LSB, so the slewing part of the step is off the "
                "scale. The shaded window from 12 ns is where the settle row holds it within 0.5 LSB.\n\n")

    # hold loop
    loop_folder = folder / "spec/loop/tt"
    if not loop_folder.is_dir():
        raise DatasheetError(f"{loop_folder} is missing")
    if loop_written(loop_folder):
        margins = loop_curve(loop_folder, doc / "datasheet_loop.png")
        worst = min(margins.values(), key=lambda margin: margin[1])
        text.append(f".. figure:: datasheet_loop.png\n\n   Loop gain and phase of the hold loop at tt, loop of "
                    f"``{command}``, {source_of(folder, 'loop')}, at three VOUT levels; the worst phase margin is "
                    f"{worst[1]:.1f} deg at {worst[0] / 1e6:.0f} MHz.\n\n")
    else:
        (doc / "datasheet_loop.png").unlink(missing_ok=True)
        text.append("The loop gain and phase curve of the hold loop is not in this run: its loop deck wrote no curve. "
                    "The phase margins stand in the table above.\n\n")

    # INL from the model
    if summarise(values, "inl") is None:
        (doc / "datasheet_inl.png").unlink(missing_ok=True)
        text.append("The INL curve of the model is not in this run: the run has no model bench, so no INL plot is "
                    "drawn.\n\n")
    else:
        shown = inl_curve(folder, values, doc / "datasheet_inl.png")
        names = " and ".join(f"{row['where']} ({largest:.3g} LSB)" for row, largest in shown)
        text.append(f".. figure:: datasheet_inl.png\n\n   End-point INL against code, model of ``{command}`` with "
                    f"mismatch: {names}, each branch.\n\n")

    # wake
    wake_curve(folder / "spec/wake/tt", doc / "datasheet_wake.png")
    text.append(f".. figure:: datasheet_wake.png\n\n   Both wakes of the wake bench at tt of ``{command}``, "
                f"{source_of(folder, 'wake')}: PD, UG, READY and VOUT.\n\n")
    return text


def layout(core, core_config, doc):
    cells = core_config["library"]["cells"]
    text = [f"{', '.join(cells[:-1])} and {cells[-1]} are drawn, each by a gdstk script that reads its devices, sizes "
            f"and nets from the cell's netlist. Every cell is DRC-clean and LVS-matched in ``{RUNS['bonhold_core']}``, "
            "which also extracts it.\n\n"]
    area_rows = {spec["figure"].split(".")[0]: spec["name"] for spec in core_config["spec"] if spec["figure"].endswith(".area_um2")}
    rows = []
    for cell in cells:
        picture = doc / f"layout_{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture} is missing")
        summary = summarise(core["values"], area_rows[cell]) if cell in area_rows else None
        if summary is not None:
            area = summary["greatest"]
            rows.append([cell, "--", "--", f"{area:.0f}", f"area figure of ``{RUNS['bonhold_core']}``"])
            continue
        gds = core["folder"] / "cells" / cell / "flat.gds"
        where = f"bounding box of the GDS that ``{RUNS['bonhold_core']}`` judged"
        if not gds.is_file():
            gds, where = ROOT / "build/layout" / f"{cell}.gds", "bounding box of build/layout, not of the run"
        if not gds.is_file():
            raise DatasheetError(f"{gds} is missing, so the size of {cell} can't be given")
        width, height = gds_size(gds)
        rows.append([cell, f"{width:.2f}", f"{height:.2f}", f"{width * height:.0f}", where])
    text.append(rst_table(["Cell", "Width (um)", "Height (um)", "Area (um2)", "From"], rows))
    for cell in cells:
        text.append(f"\n.. figure:: layout_{cell}.png\n\n   {cell}, drawn by layout/{cell}.py (layout/picture.py).\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst and its curves from a whole sign-off run")
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="folder holding bonhold/ and bonhold_core/")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--commit", help="the commit that the run was made of, when it is not the work tree's")
    args = parser.parse_args(argv)
    global RUN_COMMIT
    RUN_COMMIT = args.commit
    try:
        write(Path(args.build), Path(args.doc))
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
