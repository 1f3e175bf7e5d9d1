# ------------------------------------------------------------------------------
# datasheet.py  generated tables and plots of doc/datasheet.rst
# ------------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import post as P
from . import samples as S
from .wave import WaveError, read_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/romer.toml")
DOCUMENT = Path("doc/datasheet.rst")
FIGURES = Path("doc/datasheet")
RECORDS = Path("doc/long")
TOP = Path("spice/romer.spice")
LAYOUT_PNG = Path("doc/ctcore_layout.png")

NOISE_PARTS = ("az", "flicker", "level", "hold")
DPI = 100


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Words of the tables
# ------------------------------------------------------------------------------

# Short names of the rows; a row not listed takes the first clause of its about
TITLES = {
    "function_typ":             "Slope error of the whole channel, both ranges",
    "function":                 "Slope error of the whole channel, both ranges",
    "sens_low":                 "Sensitivity error, low range",
    "sens_high":                "Sensitivity error, high range",
    "inl_low":                  "Nonlinearity, low range, 11 points",
    "inl_high":                 "Nonlinearity, high range, 11 points",
    "noise":                    "Input-referred noise at 500 Hz, estimate",
    "noise_stretch":            "Input-referred noise at 500 Hz, estimate",
    "parasitic":                "Sensitivity shift, 2 to 6 pF",
    "offset":                   "Differential output offset at dC = 0",
    "range_toggle":             "Error of the 8th sample after RANGE toggles",
    "range_step":               "Low over high range output at 20 fF",
    "range_rails":              "vout from the rails, 100 fF in the low range",
    "supply":                   "Supply current with the sequencer",
    "storage":                  "Output offset per mV of OTA input offset",
    "overload_rails":           "vo and vout from the rails, 100 fF overloads",
    "overload_recovery":        "Error of the first sample after an overload",
    "overload_flags":           "Wrongly flagged samples through overloads",
    "shock":                    "Wrongly flagged samples through shocks",
    "shock_rails":              "vo and vout from the rails through shocks",
    "shock_lead":               "Decision on a shock before the track ends",
    "square":                   "Slope, alternating against repeated input",
    "square_vo":                "vo at the end of the level shift",
    "square_settle":            "Output settling where VALID rises",
    "reset_flags":              "Flagged conversions after a long reset",
    "reset_sens":               "Error of the conversions after a long reset",
    "startup_sense_cm":         "Sense-node common mode after a short reset",
    "ovd_fs_margin":            "Overload threshold above full scale",
    "ovd_fs_margin_low_supply": "Overload threshold above full scale",
    "ovd_trip_error":           "Overload comparator trip error",
    "ovd_offset_pos":           "Overload comparator offset, OP side",
    "ovd_offset_neg":           "Overload comparator offset, ON side",
    "ovd_latch":                "Overload latch errors",
    "ovd_kick":                 "Overload strobe kickback",
    "stab_ca":                  "Phase margin, charge amplifier",
    "stab_cm":                  "Phase margin, common-mode loop",
    "stab_sh":                  "Phase margin, sample-and-hold buffers",
    "stab_boost":               "Phase margin, gain-boost loops",
    "stab_vcm":                 "Phase margin, VCM buffer",
    "startup":                  "Reference settling after the supply ramp",
    "startup_iref":             "Reference current",
    "startup_agree":            "Reference currents of two ramps apart",
    "ota_gain_mid":             "OTA gain at VCM",
    "ota_gain_ends":            "OTA gain at VCM +/- 0.42 V",
    "ota_gain_average":         "OTA gain, average over the swing",
    "model_agree":              "Model sensitivity against the transistors",
    "model_sndr":               "Model SNDR, 500 Hz 20 fF tone",
    "area":                     "Area of the drawn core",
    "sequence_bench":           "Sequencer testbench failures",
    "logic_bench":              "Logic bench failures around the model",
    "logic_reset":              "Unknown outputs after reset",
    "flow_route":               "Sequencer routing violations",
    "flow_setup":               "Sequencer setup slack, 5% derate",
    "flow_hold":                "Sequencer hold slack, 5% derate",
}

# Benches whose view the run folder cannot show
FIXED_VIEWS = {
    "logic": "RTL",
    "flow":  "gates, routed",
}

PORTS = {
    "VDD":   ("supply", "1.62 to 1.98 V"),
    "VSS":   ("supply", "ground"),
    "VEXC":  ("input",  "0.9 V excitation reference, may be present before VDD"),
    "CLK":   ("input",  "3.2 MHz master clock"),
    "RST_N": ("input",  "asynchronous reset, active low"),
    "RANGE": ("input",  "0 selects 25 fF full scale, 1 selects 100 fF"),
    "PM":    ("output", "proof-mass drive, VSS in the sample phase, VEXC otherwise"),
    "S1":    ("input",  "sense node of C1, wired to the OTA's positive input"),
    "S2":    ("input",  "sense node of C2, wired to the OTA's negative input"),
    "OUTP":  ("output", "differential output, positive side"),
    "OUTN":  ("output", "differential output, negative side"),
    "VALID": ("output", "high while a settled sample is held"),
    "OVER":  ("output", "high, in VALID's slot, for an overloaded conversion"),
}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load_config(path, seen=()):
    """[[spec]] rows and [[corner]] entries of a configuration and its includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    if path.resolve() in seen:
        raise DatasheetError(f"{path}: included twice")
    data = tomllib.loads(path.read_text())
    rows, corners = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = load_config(ROOT / name, seen + (path.resolve(),))
        rows += more_rows
        corners += more_corners
    rows += [row for row in data.get("spec", []) if row.get("figure")]
    corners += data.get("corner", [])
    return rows, corners


@dataclass
class SignoffRun:
    folder: Path
    values: dict
    statuses: dict
    verdict: str
    command: str
    commit: str
    date: str

    def words(self):
        return f"``{self.command}`` on commit {self.commit}, {self.date}"


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; a full signoff run writes it")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise DatasheetError(f"{path}: the header needs row, where and value")
        for number, line in enumerate(table, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: '{line['value']}' is not a number") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {value} is not finite")
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_statuses(report):
    """Each row's outcome in report.json: pass, fail or the stretch row's word, and pending."""
    spec = report.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError("report.json has no spec check")
    statuses = {}
    for item in spec["items"]:
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"report.json: row {item.get('name')} has status {item.get('status')}")
        statuses[item["name"]] = (item["status"], bool(item.get("pending")))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), ([a-z ]+?)(?: on the schematic)?: ", note)
        if match:
            statuses[match[1]] = ("stretch " + match[2], False)
    return statuses


def status_words(outcome, values):
    kind, pending = outcome
    if kind == "pass":
        word = "met"
    elif kind == "fail":
        word = "missed" if values else "not measured"
    else:
        word = "stretch, " + {"measured": "reported"}.get(kind.removeprefix("stretch "), kind.removeprefix("stretch "))
    return word + ", pending" * pending


def git(repository, *words):
    done = subprocess.run(["git", "-C", str(repository), *words], capture_output=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} failed: {done.stderr.decode().strip()}")
    return done.stdout


def run_commit(folder, inputs, commit=None):
    """The commit whose files the run read, checked against report.json's digests.

    A run folder outside any repository is taken as the project's own.
    """
    inside = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True)
    repository = inside.stdout.decode().strip() if inside.returncode == 0 else str(ROOT)
    commit = commit or git(repository, "rev-parse", "--short", "HEAD").decode().strip()
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        done = subprocess.run(["git", "-C", repository, "show", f"{commit}:{path}"], capture_output=True)
        if done.returncode != 0:
            raise DatasheetError(f"{path}, read by the run, is not in commit {commit}")
        if hashlib.sha256(done.stdout).hexdigest() != digest:
            raise DatasheetError(f"{path} of the run differs from commit {commit}; "
                                 "name the run's own commit with --commit")
    return commit


def load_run(folder, config, commit=None):
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such file; run signoff run {config} first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    verdict = report.get("verdict", "")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report_path}: verdict '{verdict}' is not that of a whole run")
    values = read_values(folder / "spec" / "values.csv")
    statuses = read_statuses(report)
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report_path.stat().st_mtime))
    return SignoffRun(folder, values, statuses, verdict, f"signoff run {config}",
                      run_commit(folder, report.get("inputs", {}), commit), date)


# ------------------------------------------------------------------------------
# Electrical characteristics
# ------------------------------------------------------------------------------

def number(value):
    text = f"{value:.5g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    elif high is not None:
        text = f"<= {number(high)}"
    else:
        text = "reported"
    return text + " (stretch)" * bool(row.get("stretch") and (low is not None or high is not None))


def title(row):
    if row["name"] in TITLES:
        return TITLES[row["name"]]
    return re.split(r"[;.]\s", row.get("about", row["name"]))[0]


def spread(row, values, corners):
    """Conditions, minimum, typical and maximum of one row's values."""
    if not values:
        return "", "--", "--", "--"
    numbers = [value for _, value in values]
    low, high = number(min(numbers)), number(max(numbers))
    places = [where for where, _ in values]
    statistic = row.get("statistic")
    if statistic and statistic != "worst":
        match = re.match(r"(\w+), (\S+) of (\d+) samples", places[0])
        if not match or statistic != "3sigma":
            raise DatasheetError(f"row {row['name']}: cannot read the {statistic} at '{places[0]}'")
        mean = (min(numbers) + max(numbers)) / 2
        return f"{match[1]}, mean and 3 sigma of {match[3]} samples", low, number(mean), high
    named = [where.split()[0] for where in places]
    if not set(named) <= set(corners):
        return places[0], low, low if len(set(numbers)) == 1 else "--", high
    typical = sorted({value for where, value in values if where == "tt"})
    if not typical:
        shown = "--"
    elif len(typical) == 1:
        shown = number(typical[0])
    else:
        shown = f"{number(typical[0])} to {number(typical[-1])}"
    changes = sorted({" ".join(where.split()[1:]) for where in places} - {""})
    seen = list(dict.fromkeys(named))
    conditions = "every corner" if set(seen) == set(corners) else ", ".join(seen)
    if changes:
        conditions += " at " + ", ".join(changes)
    return conditions, low, shown, high


def bench_view(folder, bench):
    """What a bench simulated. The model bench compares the model with the
    transistors of its own netlist."""
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    if bench == "model":
        seen = netlist_view(folder, bench)
        return f"model against {seen}" if seen else "model"
    return netlist_view(folder, bench)


def netlist_view(folder, bench):
    netlists = sorted(Path(folder, "spec", bench).glob("*/cells.spice"))
    if not netlists:
        return ""
    text = netlists[0].read_text()
    if not re.search(r"(?m)^\* ctcore, extracted by Magic", text):
        return "schematic"
    deck = netlists[0].parent / "run.sp"
    if deck.is_file() and "seq_gates" in deck.read_text():
        return "extracted core, sequencer as gates"
    return "extracted core"


def characteristics(rows, run, names):
    table = []
    for row in rows:
        name = row["name"]
        values = run.values.get(name, [])
        if name not in run.statuses:
            raise DatasheetError(f"row {name} has no status in {run.folder / 'report.json'}")
        status = status_words(run.statuses[name], values)
        if not values and "not measured" not in status:
            raise DatasheetError(f"row {name} is {status} but has no value in {run.folder / 'spec/values.csv'}")
        bench, quantity = row["figure"].split(".", 1)
        if quantity == "area_um2":
            view = "layout"
        else:
            view = bench_view(run.folder, bench)
            if not view and values:
                raise DatasheetError(f"row {name} has values but {run.folder / 'spec' / bench} "
                                     "holds no run folder")
        conditions, low, typical, high = spread(row, values, names)
        table.append([f"{title(row)} (``{name}``)", conditions or "--", low, typical, high,
                      limit(row), row.get("unit", ""), view or "not run", status])
    return table


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([*|`\\])", r"\\\1", str(text)) if "``" not in str(text) else str(text)


def simple_table(header, rows):
    cells = [[escape(cell) for cell in row] for row in [header] + list(rows)]
    if any(not row[0] for row in cells):
        raise DatasheetError("a table row has an empty first cell")
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def replace_section(text, name, body):
    start = f".. generated by make datasheet: {name}"
    end = f".. end of generated {name}"
    pattern = re.compile(rf"(?ms)^{re.escape(start)}\n.*?^{re.escape(end)}$")
    if not pattern.search(text):
        raise DatasheetError(f"{DOCUMENT}: no section between '{start}' and '{end}'")
    return pattern.sub(lambda _: f"{start}\n\n{body.strip()}\n\n{end}", text, count=1)


def paragraph(text, indent=""):
    return textwrap.fill(text, 78, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def figure(path, caption, width=None):
    lines = [f".. figure:: {Path(path).relative_to(DOCUMENT.parent).as_posix()}"]
    if width:
        lines.append(f"   :width: {width}")
    lines += ["", paragraph(caption, "   ")]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ports and corners
# ------------------------------------------------------------------------------

def top_ports(path):
    text = Path(path).read_text()
    match = re.search(r"(?ms)^\.subckt romer ([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise DatasheetError(f"{path}: no .subckt romer")
    words = match[1].replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def ports_table(path):
    ports = top_ports(path)
    unknown = [port for port in ports if port not in PORTS]
    gone = [port for port in PORTS if port not in ports]
    if unknown or gone:
        raise DatasheetError(f"{path}: ports without a description {unknown}, "
                             f"descriptions without a port {gone}")
    return simple_table(["Port", "Direction", "Description"],
                        [[port, *PORTS[port]] for port in ports])


def corners_table(corners):
    rows = []
    for corner in corners:
        passives = "typical" if "res" not in corner else f"R {corner['res']}, C {corner.get('cap', '')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", passives])
    return simple_table(["Corner", "Devices", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], rows)


# ------------------------------------------------------------------------------
# Records of the long sweeps
# ------------------------------------------------------------------------------

@dataclass
class LongRecords:
    rows: list = field(default_factory=list)

    def of(self, record):
        return [row for row in self.rows if row["record"] == record]

    def run(self, record):
        rows = self.of(record)
        if not rows:
            raise DatasheetError(f"{RECORDS / 'records.csv'}: no record {record}; run make long")
        row = rows[0]
        return f"``{row['command']}`` on commit {row['commit']}, {row['date']}"


def load_records(folder):
    path = Path(folder) / "records.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; make long writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    needed = {"record", "figure", "value", "unit", "limit", "status", "view", "corner", "command", "commit", "date"}
    if not rows or not needed <= set(rows[0]):
        raise DatasheetError(f"{path}: no rows, or a header without {', '.join(sorted(needed))}")
    return LongRecords(rows)


def records_runs(records):
    runs = {}
    for row in records.rows:
        runs.setdefault(row["record"], f"``{row['command']}`` on commit {row['commit']}, {row['date']}")
    lines = ["The runs of the records are listed below.", ""]
    lines += [paragraph(f"{record}: {words}", "  ").replace("  ", "- ", 1) for record, words in runs.items()]
    return "\n".join(lines)


def records_table(records):
    rows = []
    for row in records.rows:
        if row["figure"] in ("cpu_min", "wall_min"):
            continue
        value = row["value"]
        try:
            value = number(float(value))
        except ValueError:
            pass
        name = row["record"] if row["figure"] == "run" else f"{row['record']} {row['figure']}"
        rows.append([name, value or "--", row["unit"],
                     row["limit"], row["status"], row["view"], row["corner"], row["commit"]])
    return simple_table(["Record", "Value", "Unit", "Limit", "Status", "View", "Corner", "Commit"], rows)


def read_long_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; make long writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != tuple(names):
        raise DatasheetError(f"{path}: the header is not {','.join(names)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: not a number") from None
    if data.ndim != 2 or len(data) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    return data


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, chart, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.tight_layout()
    chart.savefig(path, dpi=DPI, metadata={"Software": None, "Comment": "Generated by romer/datasheet.py"})
    plt.close(chart)
    return path


def transfer_plot(records, path):
    plt = pyplot()
    chart, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for column, (name, scale) in enumerate((("transfer_low", 25), ("transfer_high", 100))):
        data = read_long_table(RECORDS / f"{name}.csv", ("dc_fF", "vod_V", "residual_pct_fs"))
        axes[0, column].plot(data[:, 0], data[:, 1], ".", markersize=2, label="extracted core")
        axes[1, column].plot(data[:, 0], data[:, 2], ".-", markersize=2, linewidth=0.6, label="extracted core")
        model = RECORDS / f"model_{name}.csv"
        if model.is_file():
            fitted = read_long_table(model, ("dc_fF", "vod_V", "residual_pct_fs"))
            axes[1, column].plot(fitted[:, 0], fitted[:, 2], "--", linewidth=0.8, label="model")
        axes[0, column].set_title(f"{'Low' if scale == 25 else 'High'} range, +/-{scale} fF")
        axes[0, column].set_ylabel("OUTP - OUTN (V)")
        axes[1, column].set_ylabel("residual (% FS)")
        axes[1, column].set_xlabel("dC (fF)")
        axes[1, column].legend(loc="best")
    save(plt, chart, path)
    model = "" if (RECORDS / "model_transfer_low.csv").is_file() else " The model's staircase is not run yet."
    return (f"Transfer and residual from the least-squares line over 101 points in each range at tt, on "
            f"the extracted core (runs {records.run('transfer_low')} and "
            f"{records.run('transfer_high')}).{model}")


def noise_figures(folder, corners):
    parts = {}
    for corner in corners:
        log = Path(folder, "spec", "noise", corner, "command.log")
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file; the noise bench ran at no corner {corner}")
        text = log.read_text()
        found = {}
        for name in ("in",) + NOISE_PARTS:
            match = re.search(rf"(?m)^{name}_af_rthz\s*=\s*(\S+)\s*$", text)
            if not match:
                raise DatasheetError(f"{log}: no {name}_af_rthz")
            found[name] = float(match[1])
        parts[corner] = found
    return parts


def noise_plot(run, corners, path):
    parts = noise_figures(run.folder, corners)
    plt = pyplot()
    chart, axis = plt.subplots(figsize=(7, 3.4))
    width = 0.16
    positions = np.arange(len(corners))
    labels = {"az": "OTA, sampled on the sense nodes", "flicker": "flicker residue",
              "level": "level shift at vout", "hold": "sample-and-hold", "in": "total"}
    for index, name in enumerate(NOISE_PARTS + ("in",)):
        heights = [parts[corner][name] for corner in corners]
        axis.bar(positions + (index - 2) * width, heights, width, label=labels[name])
    axis.axhline(1.5, color="k", linewidth=0.8, linestyle="--")
    axis.axhline(1.0, color="k", linewidth=0.6, linestyle=":")
    axis.set_xticks(positions, corners)
    axis.set_ylabel("aF/rtHz at 500 Hz")
    axis.legend(loc="upper left", fontsize=7, ncols=3)
    axis.set_ylim(0, 1.9)
    save(plt, chart, path)
    return (f"Input-referred noise estimate from .noise in each phase's configuration, and its parts, at each "
            f"corner, low range with 2 pF (run {run.words()}, view {bench_view(run.folder, 'noise')}). "
            "The dashed line is the limit of 1.5 aF/rtHz and the dotted line the stretch limit of 1.0.")


def corner_supply(corners, name):
    for corner in corners:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise DatasheetError(f"no corner {name}")


def range_plot(run, corners, path):
    names = [corner["name"] for corner in corners]
    plt = pyplot()
    chart, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5))
    for name in names:
        folder = Path(run.folder, "spec", "range", name)
        vdd = corner_supply(corners, name)
        try:
            params = P.read_params(folder / "params.txt")
            table = P.wave(folder, extra=("over",))
            held = S.held_samples(table, vdd)
        except (P.PostError, WaveError, S.SampleError) as error:
            raise DatasheetError(f"range bench at {name}: {error}") from None
        changes = P.toggles(held)
        if len(changes) != 2:
            raise DatasheetError(f"{folder}: {len(changes)} range changes, expected two")
        for first, style in zip(changes, ("-o", "--s")):
            run_after = held[first:first + 9]
            errors = [100 * (s.vod - s.dc * S.ideal_slope(params["vexc"], params["cf_unit"], s.range))
                      / S.FULL_SCALE for s in run_after]
            direction = "up" if run_after[0].range == 1 else "down"
            bottom.plot(range(1, len(errors) + 1), errors, style, markersize=3, linewidth=0.8,
                        label=f"{name} {direction}")
        if name == "tt":
            time = table["time"] * 1e6
            top.plot(time, table["vod"], linewidth=0.7, label="OUTP - OUTN")
            top.plot(time, table["range"] / vdd, linewidth=0.7, label="RANGE (/VDD)")
            top.plot([s.time * 1e6 for s in held], [s.vod for s in held], "k.", markersize=3,
                     label="held samples")
    top.set_xlabel("time (us)")
    top.set_ylabel("V")
    top.set_title("tt, 100 fF in the low range, then 20 fF in the high range and back")
    top.legend(loc="upper right", fontsize=7)
    bottom.axhline(0.5, color="k", linewidth=0.6, linestyle=":")
    bottom.axhline(-0.5, color="k", linewidth=0.6, linestyle=":")
    bottom.axvline(8, color="k", linewidth=0.6)
    bottom.set_xlabel("sample after the change of range")
    bottom.set_ylabel("error (% FS)")
    bottom.set_ylim(-1, 1)
    bottom.legend(loc="lower right", fontsize=6, ncols=4)
    save(plt, chart, path)
    return (f"Settling after RANGE toggles: the output at tt, and the error of each held sample after a change "
            f"at every corner, against 0.5% of full scale at the 8th sample (run {run.words()}, "
            f"view {bench_view(run.folder, 'range')}).")


def overload_plot(run, corners, path):
    folder = Path(run.folder, "spec", "overload", "tt")
    vdd = corner_supply(corners, "tt")
    try:
        table = read_table(folder / "wave.txt", ("valid", "over", "vod", "dc", "voutp", "voutn", "vop", "von"))
    except WaveError as error:
        raise DatasheetError(f"overload bench at tt: {error}") from None
    time = table["time"] * 1e6
    plt = pyplot()
    chart, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 5.6), sharex=True,
                                                gridspec_kw={"height_ratios": [2, 2, 1]})
    top.plot(time, table["vod"], linewidth=0.8, label="OUTP - OUTN")
    top.plot(time, table["dc"] / 100, linewidth=0.8, label="dC / 100 fF")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7)
    for name in ("vop", "von", "voutp", "voutn"):
        middle.plot(time, table[name], linewidth=0.6, label=name)
    middle.axhline(0, color="k", linewidth=0.6)
    middle.axhline(vdd, color="k", linewidth=0.6)
    middle.set_ylabel("V")
    middle.legend(loc="upper right", fontsize=7, ncols=4)
    bottom.plot(time, table["valid"] / vdd, linewidth=0.8, label="VALID")
    bottom.plot(time, table["over"] / vdd + 1.2, linewidth=0.8, label="OVER")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncols=2)
    save(plt, chart, path)
    return (f"Overloads of +100 and -100 fF in the low range at tt: the output, the OTA outputs vo and the "
            f"channel outputs vout against the rails, and the flags (run {run.words()}, "
            f"view {bench_view(run.folder, 'overload')}).")


def spectrum_section(records, path):
    table = RECORDS / "model_spectrum.csv"
    if not table.is_file():
        rows = records.of("model_spectrum")
        reason = rows[0]["status"] if rows else "not run"
        return paragraph(f"The model's output spectrum is not run yet ({reason}). It will be the spectrum "
                         "of a 500 Hz, 20 fF tone in the low range over 20000 conversions, from ``make long``.")
    data = read_long_table(table, ("frequency_hz", "level_dbfs"))
    plt = pyplot()
    chart, axis = plt.subplots(figsize=(7, 3.2))
    axis.semilogx(data[:, 0], data[:, 1], linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB of a 0.8 V sine")
    save(plt, chart, ROOT / path)
    sndr = [row for row in records.of("model_spectrum") if row["figure"] == "sndr_db"]
    words = f" The SNDR is {number(float(sndr[0]['value']))} dB." if sndr else ""
    caption = (f"Spectrum of the model's output for a 500 Hz, 20 fF tone in the low range, power summed over "
               f"groups of bins (run {records.run('model_spectrum')}, view model).{words}")
    return figure(path, caption)


def layout_section():
    if not (ROOT / LAYOUT_PNG).is_file():
        raise DatasheetError(f"{LAYOUT_PNG}: no such file; make layout-png draws it")
    commit = git(ROOT, "log", "-1", "--format=%h", "--", str(LAYOUT_PNG)).decode().strip()
    if not commit:
        raise DatasheetError(f"{LAYOUT_PNG} is not committed")
    return figure(LAYOUT_PNG, f"The drawn charge-transfer core, from its GDS (``make layout-png`` on commit "
                              f"{commit}, view layout).", width="90%")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def generate(folder, config=CONFIG, commit=None, document=DOCUMENT):
    rows, corners = load_config(ROOT / config)
    if not corners:
        raise DatasheetError(f"{config}: no corners")
    names = [corner["name"] for corner in corners]
    run = load_run(folder, config, commit)
    records = load_records(ROOT / RECORDS)
    text = (ROOT / document).read_text()

    sections = {
        "run": paragraph(f"The figures come from {run.words()}, which ended SIGNOFF {run.verdict}. The view "
                         "is what was simulated: the extraction of the drawn core with every other cell as its "
                         "schematic (extracted core), the schematic alone, the gates or the RTL of the "
                         "sequencer, or the model."),
        "ports": ports_table(ROOT / TOP),
        "corners": corners_table(corners),
        "characteristics": simple_table(
            ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "View", "Status"],
            characteristics(rows, run, names)),
        "long": records_table(records) + "\n\n" + records_runs(records),
        "transfer": figure(FIGURES / "transfer.png", transfer_plot(records, ROOT / FIGURES / "transfer.png")),
        "noise": figure(FIGURES / "noise.png", noise_plot(run, names, ROOT / FIGURES / "noise.png")),
        "range": figure(FIGURES / "range.png", range_plot(run, corners, ROOT / FIGURES / "range.png")),
        "overload": figure(FIGURES / "overload.png", overload_plot(run, corners, ROOT / FIGURES / "overload.png")),
        "spectrum": spectrum_section(records, FIGURES / "spectrum.png"),
        "layout": layout_section(),
    }
    for name, body in sections.items():
        text = replace_section(text, name, body)
    (ROOT / document).write_text(text)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables and plots of the datasheet")
    parser.add_argument("folder", nargs="?", default="build/signoff/romer",
                        help="folder of a whole signoff run of signoff/romer.toml")
    parser.add_argument("--commit", help="the commit of that run, when it is not the folder's HEAD")
    args = parser.parse_args(argv)
    try:
        run = generate(Path(args.folder).resolve(), commit=args.commit)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {DOCUMENT} from {run.command} on commit {run.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
