# ------------------------------------------------------------------------------
# long.py  long sweeps of make long and their records
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cli, modelbench
from . import spectrum as tones
from . import samples as S
from .post import PostError, read_params, wave
from .wave import WaveError

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path("build/long")
RECORDS = Path("doc/long")
POINTS = 101
GENERATOR = "make long (python3 -m romer.long)"
TRANSISTORS = "extracted core"

SENS_LIMIT = 3.0
INL_LIMIT = 0.5
OFFSET_LIMIT = 20.0
OFFSET_SAMPLES = 100

# ------------------------------------------------------------------------------
# Tone of the model's spectrum
# ------------------------------------------------------------------------------

# 20000 conversions at 100 kHz hold exactly 100 cycles of 500 Hz, so the
# record is coherent and needs no window.
FS = 100e3
TONE_HZ = 500.0
TONE_FF = 20.0
TONE_CONVERSIONS = 20000
TONE_SETTLE = 8
SPECTRUM_GROUP = 4

MODEL_SOURCES = ("model/romer.sv", "model/channel.sv", "model/static_tb.sv", "model/tone_tb.sv",
                 "romer/modelbench.py")


class LongError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transfer over 101 points
# ------------------------------------------------------------------------------

def grid(level):
    scale = S.RANGE_FS[level] * 1e15
    return np.linspace(-scale, scale, POINTS)


def staircase(held):
    """The last held sample at each dC of the grid, in the one range of the run.

    A leading conversion at the first dC, the first after reset, is so left out.
    """
    levels = {s.range for s in held}
    if len(levels) != 1:
        raise LongError(f"samples of {len(levels)} ranges in a one-range run")
    level = levels.pop()
    expected = grid(level)
    chosen = {}
    for sample in held:
        dc = sample.dc * 1e15
        index = int(np.argmin(np.abs(expected - dc)))
        if abs(expected[index] - dc) > 1e-3:
            raise LongError(f"dC of {dc:.6g} fF at {sample.time:.4g} s is off the grid")
        chosen[index] = sample
    missing = [f"{expected[i]:g}" for i in range(POINTS) if i not in chosen]
    if missing:
        raise LongError(f"no held sample at {len(missing)} points of the grid, first {missing[0]} fF")
    return level, [chosen[i] for i in range(POINTS)]


def residuals(points):
    dc = np.array([p.dc for p in points])
    vod = np.array([p.vod for p in points])
    slope, intercept = np.polyfit(dc, vod, 1)
    return 100 * (vod - (slope * dc + intercept)) / S.FULL_SCALE


def transfer(folder, vdd):
    """Figures of one range's staircase, and its table in transfer.csv."""
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    held = S.static_samples(wave(folder), vdd)
    level, points = staircase(held)
    sens, inl = S.fit(points, params["vexc"], params["cf_unit"], level)
    residual = residuals(points)
    worst = int(np.argmax(np.abs(residual)))
    rows = [(p.dc * 1e15, p.vod, r) for p, r in zip(points, residual)]
    write_table(folder / "transfer.csv", ("dc_fF", "vod_V", "residual_pct_fs"), rows,
                "written by romer/long.py from wave.txt")
    return {
        "range": level,
        "points": len(points),
        "sens_err_pct": sens,
        "inl_pct": inl,
        "inl_at_ff": points[worst].dc * 1e15,
        "cf_unit_ff": params["cf_unit"] * 1e15,
    }


def model_transfer(path, params, level):
    """Figures and table of the model's staircase, from lines 'range dc_fF vod_V'."""
    table = read_columns(path, 3)
    if np.any(table[:, 0] != level):
        raise LongError(f"{path}: a point outside range {level}")
    points = [S.Sample(0.0, vod, dc * 1e-15, level) for _, dc, vod in table]
    dc = np.array([p.dc * 1e15 for p in points])
    if len(points) != POINTS or np.max(np.abs(dc - grid(level))) > 1e-6:
        raise LongError(f"{path}: {len(points)} points, expected the {POINTS} of the grid in order")
    sens, inl = S.fit(points, params["vexc"], params["cf_unit"], level)
    residual = residuals(points)
    rows = [(p.dc * 1e15, p.vod, r) for p, r in zip(points, residual)]
    return {"sens_err_pct": sens, "inl_pct": inl}, rows


# ------------------------------------------------------------------------------
# Offset over mismatch samples
# ------------------------------------------------------------------------------

def offset_samples(folder, bench="offset", figure="vod_mv"):
    """Per-sample figures from the post logs that signoff leaves in spec/BENCH/tt_sample_N."""
    paths = sorted(Path(folder, "spec", bench).glob("tt_sample_*"))
    values = {}
    for path in paths:
        match = re.fullmatch(r"tt_sample_(\d+)", path.name)
        if not match:
            raise LongError(f"{path}: not a sample folder")
        log = path / "post.log"
        if not log.is_file():
            raise LongError(f"{log}: no such file")
        found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", log.read_text())
        if len(found) != 1:
            raise LongError(f"{log}: {len(found)} values of {figure}, expected one")
        try:
            values[int(match[1])] = float(found[0])
        except ValueError:
            raise LongError(f"{log}: {figure} is '{found[0]}'") from None
    if not values:
        raise LongError(f"{Path(folder, 'spec', bench)}: no mismatch sample")
    return dict(sorted(values.items()))


def judged_values(path, row):
    """The values that signoff wrote for one row in spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise LongError(f"{path}: no such file")
    with open(path, newline="") as stream:
        found = [line["value"] for line in csv.DictReader(stream) if line.get("row") == row]
    try:
        return [float(value) for value in found]
    except ValueError:
        raise LongError(f"{path}: a value of {row} is not a number") from None


def offset_statistics(values):
    numbers = np.array(list(values), dtype=float)
    if numbers.size < 2 or not np.all(np.isfinite(numbers)):
        raise LongError("the offset statistics need two or more finite values")
    mean = float(np.mean(numbers))
    sigma = float(np.std(numbers, ddof=1))
    return {
        "mean_mv": mean,
        "sigma_mv": sigma,
        "mean_3sigma_mv": abs(mean) + 3 * sigma,
        "largest_mv": float(np.max(np.abs(numbers))),
    }


# ------------------------------------------------------------------------------
# Spectrum of the model's tone
# ------------------------------------------------------------------------------

def spectrum(vod, tone_bin):
    """Power of each bin, DC left out, and the SNDR over 0 to FS/2 of a
    coherent record whose tone lies in bin tone_bin."""
    try:
        power = tones.power_spectrum(vod)
        sndr = tones.sndr_db(vod, FS, tone_bin * FS / len(vod), FS / 2)
    except tones.SpectrumError as error:
        raise LongError(str(error)) from None
    power[0] = 0.0
    return power, sndr


def grouped(power, group, fs):
    """Power summed over groups of bins, DC left out, with each group's centre."""
    count = (len(power) - 1) // group
    sums = power[1:1 + count * group].reshape(count, group).sum(axis=1)
    width = fs / (2 * (len(power) - 1))
    centres = (1 + np.arange(count) * group + (group - 1) / 2) * width
    reference = S.FULL_SCALE ** 2 / 2
    return centres, 10 * np.log10(np.maximum(sums, 1e-30) / reference)


# ------------------------------------------------------------------------------
# Tables and records
# ------------------------------------------------------------------------------

def read_columns(path, width):
    try:
        return modelbench.read_rows(path, width)
    except modelbench.BenchError as error:
        raise LongError(str(error)) from None


def write_table(path, names, rows, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {note}\n")
        table = csv.writer(stream)
        table.writerow(names)
        for row in rows:
            table.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])


@dataclass
class Run:
    command: str
    commit: str
    date: str
    wall_s: float = None
    cpu_s: float = None
    status: int = None
    reason: str = ""

    def words(self):
        return f"{self.command}, commit {self.commit}, {self.date}"


@dataclass
class Record:
    record: str
    figure: str
    value: object
    unit: str
    limit: str
    status: str
    view: str
    corner: str
    run: Run

    def row(self):
        value = f"{self.value:.6g}" if isinstance(self.value, float) else self.value
        return [self.record, self.figure, value, self.unit, self.limit, self.status, self.view,
                self.corner, self.run.command, self.run.commit, self.run.date]


COLUMNS = ("record", "figure", "value", "unit", "limit", "status", "view", "corner",
           "command", "commit", "date")


def within(value, low, high):
    return "met" if low <= value <= high else "missed"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise LongError("git describe gave no commit")
    return done.stdout.strip()


def now():
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())


def run_file(name):
    return BUILD / f"{name}.run.json"


def load_run(name):
    path = run_file(name)
    if not path.is_file():
        raise LongError(f"{path}: no such file, so {name} was not run")
    data = json.loads(path.read_text())
    return Run(**data)


def execute(name, command):
    """Run one command with its log in build/long/NAME.log, timed."""
    BUILD.mkdir(parents=True, exist_ok=True)
    run = Run(" ".join(command), commit(), now())
    run_file(name).write_text(json.dumps(run.__dict__, indent=1) + "\n")
    start = time.monotonic()
    with open(BUILD / f"{name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        # wait4 counts the CPU time of every process below the command. The
        # status goes back to Popen, which would otherwise wait a second time.
        _, status, usage = os.wait4(process.pid, 0)
    run.wall_s = time.monotonic() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime
    run.status = os.waitstatus_to_exitcode(status)
    process.returncode = run.status
    run_file(name).write_text(json.dumps(run.__dict__, indent=1) + "\n")
    return run


def fault(name, run, reason, view=TRANSISTORS):
    return Record(name, "run", "", "", "", f"failed: {reason}", view, "tt", run)


def not_run(name, view, reason):
    return Record(name, "run", "", "", "", f"not run: {reason}", view, "tt", Run("make long", commit(), now()))


def timing(name, run, view):
    rows = []
    if run.cpu_s is not None:
        rows.append(Record(name, "cpu_min", run.cpu_s / 60, "min", "", "not judged", view, "tt", run))
        rows.append(Record(name, "wall_min", run.wall_s / 60, "min", "", "not judged", view, "tt", run))
    return rows


def signoff_fault(name, bench, run):
    """The reason signoff gave for a bench that failed, from its log."""
    log = BUILD / f"{name}.log"
    lines = log.read_text().splitlines() if log.is_file() else []
    said = [line.split(": ", 1)[1] for line in lines if line.startswith(f"{bench} ") and ": " in line]
    broken = [line for line in said if "failed" in line or "error" in line.lower() or "=" not in line]
    reason = broken[0] if broken else (lines[-1] if lines else "no log")
    return f"signoff sim exited with status {run.status}: {reason}"


def post_figures(folder, bench):
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/post.log"))
    if len(logs) != 1:
        raise LongError(f"{folder}: {len(logs)} post logs of {bench}, expected one")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, logs[0].parent


def view_of(folder):
    """extracted core where signoff simulated the core's extraction, else schematic."""
    netlists = sorted(Path(folder).glob("spec/*/*/cells.spice"))
    if not netlists:
        raise LongError(f"{folder}: no cells.spice, so the view is not known")
    extracted = re.search(r"(?m)^\* ctcore, extracted by Magic", netlists[0].read_text())
    return TRANSISTORS if extracted else "schematic"


def generated(run):
    return f"generated by {GENERATOR}; run {run.words()}; do not edit"


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def simulate_transfer(name):
    return execute(name, ["signoff", "sim", "benches/long.toml", name, "--corner", "tt",
                          "--out", str(BUILD / name)])


def record_transfer(name):
    run = load_run(name)
    records = timing(name, run, TRANSISTORS)
    if run.status != 0:
        return [fault(name, run, signoff_fault(name, name, run))] + records
    try:
        figures, folder = post_figures(BUILD / name, name)
        table = read_columns_csv(folder / "transfer.csv")
        view = view_of(BUILD / name)
    except LongError as error:
        return [fault(name, run, str(error))] + records
    level = 1 if name.endswith("high") else 0
    if figures.get("range") != level or figures.get("points") != POINTS:
        return [fault(name, run, f"the run held range {figures.get('range')} and "
                                 f"{figures.get('points')} points")] + records
    write_table(RECORDS / f"{name}.csv", ("dc_fF", "vod_V", "residual_pct_fs"), table, generated(run))
    sens, inl = figures["sens_err_pct"], figures["inl_pct"]
    return [
        Record(name, "sens_err_pct", sens, "%", f"-{SENS_LIMIT:g} to {SENS_LIMIT:g}",
               within(sens, -SENS_LIMIT, SENS_LIMIT), view, "tt", run),
        Record(name, "inl_pct", inl, "% FS", f"at most {INL_LIMIT:g}", within(inl, 0, INL_LIMIT), view, "tt", run),
        Record(name, "inl_at_ff", figures["inl_at_ff"], "fF", "", "not judged", view, "tt", run),
        Record(name, "points", POINTS, "", "", "not judged", view, "tt", run),
        Record(name, "cf_unit_ff", figures["cf_unit_ff"], "fF", "", "not judged", view, "tt", run),
    ] + records


def read_columns_csv(path):
    path = Path(path)
    if not path.is_file():
        raise LongError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if len(rows) < 2:
        raise LongError(f"{path}: no rows")
    try:
        return [tuple(float(word) for word in row) for row in rows[1:]]
    except ValueError:
        raise LongError(f"{path}: not a number") from None


def simulate_offset(name, cores):
    return execute(name, ["signoff", "sim", "signoff/romer.toml", "offset", "--corner", "tt",
                          "--samples", str(OFFSET_SAMPLES), "-j", str(cores), "--out", str(BUILD / name)])


def record_offset(name="offset"):
    run = load_run(name)
    records = timing(name, run, TRANSISTORS)
    try:
        values = offset_samples(BUILD / name)
        if sorted(values) != list(range(1, OFFSET_SAMPLES + 1)):
            raise LongError(f"{len(values)} of {OFFSET_SAMPLES} samples gave an offset")
        statistics = offset_statistics(values.values())
        view = view_of(BUILD / name)

        # the same samples that signoff judged: its mean plus and minus 3 sigma
        judged = sorted(judged_values(BUILD / name / "spec" / "values.csv", "offset"))
        ours = [statistics["mean_mv"] - 3 * statistics["sigma_mv"],
                statistics["mean_mv"] + 3 * statistics["sigma_mv"]]
        if len(judged) != 2 or not np.allclose(judged, ours, rtol=0, atol=1e-6):
            raise LongError(f"signoff's mean plus and minus 3 sigma {judged} differ from the "
                            f"samples' {ours}")
    except LongError as error:
        reason = f"{error}; " + signoff_fault(name, "offset", run) if run.status else str(error)
        return [fault(name, run, reason)] + records
    write_table(RECORDS / "offset.csv", ("sample", "vod_mv"), list(values.items()), generated(run))
    figure = statistics["mean_3sigma_mv"]
    return [
        Record(name, "mean_mv", statistics["mean_mv"], "mV", "", "not judged", view, "tt", run),
        Record(name, "sigma_mv", statistics["sigma_mv"], "mV", "", "not judged", view, "tt", run),
        Record(name, "mean_3sigma_mv", figure, "mV", f"at most {OFFSET_LIMIT:g}",
               within(figure, 0, OFFSET_LIMIT), view, "tt", run),
        Record(name, "largest_mv", statistics["largest_mv"], "mV", "", "not judged", view, "tt", run),
        Record(name, "samples", len(values), "", "", "not judged", view, "tt", run),
    ] + records


# ------------------------------------------------------------------------------
# Model steps
# ------------------------------------------------------------------------------

def model_missing():
    missing = [path for path in MODEL_SOURCES if not (ROOT / path).is_file()]
    text = (ROOT / "signoff/romer.toml").read_text()
    if not re.search(r'(?m)^name\s*=\s*"model"', text):
        missing.append("the model bench in signoff/romer.toml")
    return missing


def model_params():
    found = sorted((BUILD / "model").glob("spec/model/*/model.params"))
    if len(found) != 1:
        raise LongError(f"{len(found)} model.params in {BUILD / 'model'}, expected one from the model bench")
    return found[0]


def simulate_model(name="model"):
    return execute(name, ["signoff", "sim", "signoff/romer.toml", "model", "--corner", "tt",
                          "--out", str(BUILD / name)])


def record_model(name="model"):
    run = load_run(name)
    records = timing(name, run, "model")
    try:
        values = {}
        with open(BUILD / name / "spec" / "values.csv", newline="") as stream:
            for line in csv.DictReader(stream):
                values[line["row"]] = float(line["value"])
        model_params()
    except (OSError, KeyError, ValueError, LongError) as error:
        reason = signoff_fault(name, "model", run) if run.status else str(error)
        return [fault(name, run, reason, "model")] + records
    rows = []
    if "model_agree" in values:
        agree = values["model_agree"]
        rows.append(Record(name, "sens_agree_pct", agree, "%", "-2 to 2", within(agree, -2, 2),
                           "model against extracted core", "tt", run))
    else:
        rows.append(fault(name, run, "no value of the row model_agree", "model"))
    if "model_sndr" in values:
        rows.append(Record(name, "sndr_db", values["model_sndr"], "dB", "", "not judged", "model", "tt", run))
    return rows + records


def icarus(name, bench, plusargs):
    """Compile the sequencer and the model with one testbench, and run it."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{bench}.vvp"
    build = ["iverilog", "-g2012", "-o", str(binary)] + list(modelbench.MODEL_SOURCES) + [f"model/{bench}.sv"]
    done = subprocess.run(build, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise LongError(f"iverilog failed on {bench}: {done.stderr.strip()[:200]}")
    return execute(name, ["vvp", "-n", str(binary)] + plusargs)


def simulate_model_transfer(name):
    level = 1 if name.endswith("high") else 0
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    points = folder / "points.txt"
    points.write_text("".join(f"{level} {dc:.9g}\n" for dc in grid(level)))
    return icarus(name, "static_tb", [f"+params={model_params()}", f"+points={points}",
                                      f"+out={folder / 'out.txt'}", "+noise=0"])


def record_model_transfer(name):
    level = 1 if name.endswith("high") else 0
    run = load_run(name)
    records = timing(name, run, "model")
    if run.status != 0:
        return [fault(name, run, f"the static testbench exited with status {run.status}; "
                                 f"see {BUILD / name}.log", "model")] + records
    try:
        params = read_params(model_params())
        figures, rows = model_transfer(BUILD / name / "out.txt", params, level)
    except (LongError, PostError, S.SampleError) as error:
        return [fault(name, run, str(error), "model")] + records
    write_table(RECORDS / f"{name}.csv", ("dc_fF", "vod_V", "residual_pct_fs"), rows, generated(run))
    sens, inl = figures["sens_err_pct"], figures["inl_pct"]
    result = [
        Record(name, "sens_err_pct", sens, "%", f"-{SENS_LIMIT:g} to {SENS_LIMIT:g}",
               within(sens, -SENS_LIMIT, SENS_LIMIT), "model", "tt", run),
        Record(name, "inl_pct", inl, "% FS", f"at most {INL_LIMIT:g}", within(inl, 0, INL_LIMIT),
               "model", "tt", run),
    ]
    transistors = RECORDS / f"{name.removeprefix('model_')}.csv"
    if transistors.is_file():
        measured = np.array(read_columns_csv(transistors))
        if measured.shape[0] == POINTS:
            apart = 100 * np.max(np.abs(np.array([r[1] for r in rows]) - measured[:, 1])) / S.FULL_SCALE
            result.append(Record(name, "apart_pct_fs", float(apart), "% FS", "", "not judged",
                                 "model against extracted core", "tt", run))
    return result + records


def simulate_model_spectrum(name="model_spectrum"):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    return icarus(name, "tone_tb", [f"+params={model_params()}", f"+out={folder / 'out.txt'}",
                                    f"+amplitude_fF={TONE_FF:g}", f"+frequency={TONE_HZ:g}",
                                    f"+periods={TONE_CONVERSIONS + TONE_SETTLE}", "+noise=1", "+seed=1"])


def record_model_spectrum(name="model_spectrum"):
    run = load_run(name)
    records = timing(name, run, "model")
    if run.status != 0:
        return [fault(name, run, f"the tone testbench exited with status {run.status}; "
                                 f"see {BUILD / name}.log", "model")] + records
    try:
        table = read_columns(BUILD / name / "out.txt", 3)
        if len(table) < TONE_CONVERSIONS + TONE_SETTLE:
            raise LongError(f"{len(table)} samples, expected {TONE_CONVERSIONS + TONE_SETTLE}")
        record = table[-TONE_CONVERSIONS:]
        steps = np.diff(record[:, 0])
        if np.max(np.abs(steps - 1 / FS)) > 1e-9:
            raise LongError("the samples are not one a period")
        power, sndr = spectrum(record[:, 1], int(round(TONE_HZ * TONE_CONVERSIONS / FS)))
    except LongError as error:
        return [fault(name, run, str(error), "model")] + records
    centres, level = grouped(power, SPECTRUM_GROUP, FS)
    write_table(RECORDS / "model_spectrum.csv", ("frequency_hz", "level_dbfs"),
                list(zip(centres.tolist(), level.tolist())),
                generated(run) + f"; power of {SPECTRUM_GROUP} bins summed")
    return [
        Record(name, "sndr_db", sndr, "dB", "", "not judged", "model", "tt", run),
        Record(name, "conversions", TONE_CONVERSIONS, "", "", "not judged", "model", "tt", run),
    ] + records


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

@dataclass
class Step:
    simulate: object
    record: object
    view: str
    model: bool = False
    pair: str = ""


STEPS = {
    "transfer_low": Step(lambda: simulate_transfer("transfer_low"), lambda: record_transfer("transfer_low"),
                         TRANSISTORS, pair="transfer"),
    "transfer_high": Step(lambda: simulate_transfer("transfer_high"), lambda: record_transfer("transfer_high"),
                          TRANSISTORS, pair="transfer"),
    "offset": Step(lambda: simulate_offset("offset", 2), record_offset, TRANSISTORS),
    "model": Step(simulate_model, record_model, "model", model=True),
    "model_transfer_low": Step(lambda: simulate_model_transfer("model_transfer_low"),
                               lambda: record_model_transfer("model_transfer_low"), "model",
                               model=True, pair="model_transfer"),
    "model_transfer_high": Step(lambda: simulate_model_transfer("model_transfer_high"),
                                lambda: record_model_transfer("model_transfer_high"), "model",
                                model=True, pair="model_transfer"),
    "model_spectrum": Step(simulate_model_spectrum, record_model_spectrum, "model", model=True),
}


def read_records(path):
    path = Path(path)
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise LongError(f"{path}: the header is not {','.join(COLUMNS)}")
    return rows[1:]


def write_records(path, names, records):
    """Replace the rows of the named records and keep the others."""
    kept = [row for row in read_records(path) if row[0] not in names]
    order = list(STEPS)
    rows = kept + [record.row() for record in records]
    rows.sort(key=lambda row: order.index(row[0]) if row[0] in order else len(order))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR}; do not edit\n")
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        table.writerows(rows)


def record_step(name):
    step = STEPS[name]
    if step.model and model_missing():
        return [not_run(name, step.view, "the model is not built")]
    try:
        run = load_run(name)
        if run.reason:
            return [fault(name, run, run.reason, step.view)]
        return step.record()
    except LongError as error:
        return [not_run(name, step.view, str(error))]
    except (PostError, WaveError, S.SampleError, OSError, KeyError, ValueError) as error:
        return [Record(name, "run", "", "", "", f"failed: {type(error).__name__}: {error}", step.view, "tt",
                       Run("make long", commit(), now()))]


def simulate_step(name):
    """Simulate one step. A step that cannot start leaves its reason in place of
    its run, so that an older run is never recorded again."""
    step = STEPS[name]
    if step.model and model_missing():
        return
    run_file(name).unlink(missing_ok=True)
    try:
        step.simulate()
    except LongError as error:
        BUILD.mkdir(parents=True, exist_ok=True)
        run = Run("make long", commit(), now(), reason=str(error))
        run_file(name).write_text(json.dumps(run.__dict__, indent=1) + "\n")


def simulate(names):
    """At most two simulations at once: the pairs of ranges side by side."""
    done = set()
    for name in names:
        if name in done:
            continue
        partners = [other for other in names if STEPS[name].pair and STEPS[other].pair == STEPS[name].pair]
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(simulate_step, partners or [name]))
        done.update(partners or [name])


def judge(records):
    bad = [r for r in records if r.status.startswith(("failed", "not run", "missed"))]
    for record in bad:
        print(f"long: {record.record} {record.figure}: {record.status}", file=sys.stderr)
    return 1 if bad else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="long sweeps and their records")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("transfer", help="figures of a 101-point staircase")
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    for word in ("run", "record"):
        sub = commands.add_parser(word, help=f"{word} the named steps, every step by default")
        sub.add_argument("steps", nargs="*", metavar="STEP", help=", ".join(STEPS))
    args = parser.parse_args(argv)
    if args.command != "transfer" and (unknown := [name for name in args.steps if name not in STEPS]):
        parser.error(f"no step {', '.join(unknown)}; the steps are {', '.join(STEPS)}")

    if args.command == "transfer":
        return cli.report("transfer", lambda: transfer(args.folder, cli.supply()),
                          (PostError, WaveError, S.SampleError, LongError))

    os.chdir(ROOT)
    names = args.steps or list(STEPS)
    if args.command == "run":
        simulate(names)
    records = [record for name in names for record in record_step(name)]
    write_records(RECORDS / "records.csv", set(names), records)
    for record in records:
        print(",".join(str(word) for word in record.row()[:6]))
    return judge(records)


if __name__ == "__main__":
    sys.exit(main())
