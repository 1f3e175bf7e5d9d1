# ------------------------------------------------------------------------------
# test_datasheet.py  known answers of the datasheet tables
# ------------------------------------------------------------------------------

import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from romer import datasheet as D

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["slow", "tt", "fast"]


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def table(folder):
    rows, corners = D.load_config(CASE / "config.toml")
    run = D.load_run(folder, "config.toml", commit="HEAD")
    return {row[0].split("``")[1]: row for row in D.characteristics(rows, run, CORNERS)}


# ------------------------------------------------------------------------------
# Minimum, typical and maximum
# ------------------------------------------------------------------------------

# gain has its least value first and its greatest second, margin the other way
# round, and tt sits between them in neither place
def test_min_typ_max_known():
    rows = table(CASE / "run")
    assert rows["gain"][1:5] == ["every corner", "-1.25", "0.75", "2.5"]
    assert rows["margin"][1:5] == ["every corner", "-5", "40", "90"]


def test_typical_is_taken_at_tt(run_folder):
    path = run_folder / "spec" / "values.csv"
    text = path.read_text().replace("margin,tt,40.0", "margin,tt,60.0")
    path.write_text(text)
    assert table(run_folder)["margin"][3] == "60"


def test_no_typical_without_tt(run_folder):
    path = run_folder / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("gain,tt")]
    path.write_text("\n".join(lines) + "\n")
    row = table(run_folder)["gain"]
    assert row[1:5] == ["slow, fast", "-1.25", "--", "2.5"]


def test_statistic_row_gives_mean_and_three_sigma():
    row = table(CASE / "run")["offset"]
    assert row[1:5] == ["tt, mean and 3 sigma of 4 samples", "-7", "2", "11"]


def test_limits_and_statuses():
    rows = table(CASE / "run")
    assert rows["gain"][5:] == ["-3 to 3", "%", "extracted core", "met"]
    assert rows["margin"][5:] == [">= 0", "mV", "extracted core", "missed"]
    assert rows["spread"][5] == "<= 1 (stretch)"
    assert rows["spread"][8] == "stretch, missed"
    assert rows["later"][2:5] == ["--", "--", "--"]
    assert rows["later"][7:] == ["model", "not measured, pending"]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_a_row_missing_from_the_run_fails(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "margin"]
    (run_folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(D.DatasheetError, match="row margin has no status"):
        table(run_folder)


def test_a_met_row_without_values_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("gain,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(D.DatasheetError, match="row gain is met but has no value"):
        table(run_folder)


@pytest.mark.parametrize("name", ["spec/values.csv", "report.json"])
def test_a_missing_file_fails(run_folder, name):
    (run_folder / name).unlink()
    with pytest.raises(D.DatasheetError, match="no such file"):
        table(run_folder)


def test_a_garbled_value_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("margin,tt,40.0", "margin,tt,forty"))
    with pytest.raises(D.DatasheetError, match="'forty' is not a number"):
        table(run_folder)


def test_a_partial_run_fails(run_folder):
    report = json.loads((run_folder / "report.json").read_text())
    report["verdict"] = "PARTIAL"
    (run_folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(D.DatasheetError, match="not that of a whole run"):
        table(run_folder)


def test_an_input_of_another_commit_fails(run_folder):
    path = "benches/sensor.spice"
    text = subprocess.run(["git", "-C", str(D.ROOT), "show", f"HEAD:{path}"], capture_output=True).stdout
    report = json.loads((run_folder / "report.json").read_text())
    report["inputs"] = {path: hashlib.sha256(text).hexdigest()}
    (run_folder / "report.json").write_text(json.dumps(report))
    table(run_folder)
    report["inputs"] = {path: hashlib.sha256(text + b"*").hexdigest()}
    (run_folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(D.DatasheetError, match="differs from commit HEAD"):
        table(run_folder)


# ------------------------------------------------------------------------------
# Noise parts, ports and sections
# ------------------------------------------------------------------------------

def test_noise_figures_known():
    parts = D.noise_figures(CASE / "run", ["tt", "slow"])
    assert parts["tt"]["in"] == pytest.approx(1.2)
    assert parts["slow"]["in"] == pytest.approx(0.9)
    assert parts["slow"]["level"] == pytest.approx(0.3)


def test_noise_figures_fail_on_a_missing_corner():
    with pytest.raises(D.DatasheetError, match="fast"):
        D.noise_figures(CASE / "run", ["tt", "slow", "fast"])


def test_noise_figures_fail_on_a_missing_part(run_folder):
    log = run_folder / "spec" / "noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("hold_af_rthz", "held_af_rthz"))
    with pytest.raises(D.DatasheetError, match="no hold_af_rthz"):
        D.noise_figures(run_folder, ["tt"])


def test_ports_need_a_description(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt romer VDD VSS VEXC CLK RST_N RANGE PM S1 S2 OUTP OUTN VALID OVER\n.ends\n")
    assert "RST_N" in D.ports_table(path)
    path.write_text(".subckt romer VDD VSS VEXC CLK RST_N RANGE PM S1 S2 OUTP OUTN VALID OVER\n+ EXTRA\n.ends\n")
    with pytest.raises(D.DatasheetError, match="EXTRA"):
        D.ports_table(path)


def test_sections_are_replaced_between_markers():
    text = "a\n.. generated by make datasheet: ports\nold\n.. end of generated ports\nb\n"
    assert D.replace_section(text, "ports", "new") == (
        "a\n.. generated by make datasheet: ports\n\nnew\n\n.. end of generated ports\nb\n")
    with pytest.raises(D.DatasheetError, match="no section"):
        D.replace_section(text, "corners", "new")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(D.DatasheetError, match="records.csv: no such file"):
        D.load_records(tmp_path)
    (tmp_path / "records.csv").write_text("# note\nrecord,figure\n")
    with pytest.raises(D.DatasheetError, match="header"):
        D.load_records(tmp_path)


def test_spectrum_section_names_its_plot_from_the_document(tmp_path, monkeypatch):
    project = Path(__file__).resolve().parents[1]
    shutil.copytree(project / "doc" / "long", tmp_path / "doc" / "long")
    (tmp_path / "doc" / "datasheet").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(D, "ROOT", tmp_path)
    records = D.load_records(tmp_path / "doc" / "long")
    text = D.spectrum_section(records, D.FIGURES / "spectrum.png")
    assert text.startswith(".. figure:: datasheet/spectrum.png")
    assert "The SNDR is" in text
    assert (tmp_path / "doc" / "datasheet" / "spectrum.png").is_file()


def test_model_view_names_the_transistors_it_was_held_to(tmp_path):
    for view, first in (("extracted core", "* ctcore, extracted by Magic\n"), ("schematic", "* ctcore\n")):
        folder = tmp_path / view.replace(" ", "_")
        cells = folder / "spec" / "model" / "tt" / "cells.spice"
        cells.parent.mkdir(parents=True)
        cells.write_text(first + ".subckt ctcore a b\n.ends\n")
        assert D.bench_view(folder, "model") == f"model against {view}"
    assert D.bench_view(tmp_path / "none", "model") == "model"
