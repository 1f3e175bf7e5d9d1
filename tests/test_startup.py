# ------------------------------------------------------------------------------
# test_startup.py  known answers of the start-up figures
# ------------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from romer import startup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Fast ramp: 13 uA at 1.1 us, 12 uA from 1.5 us. Slow ramp: 11.7 uA at
# 90 us, VDD at 95% at 95 us. The late slow ramp reaches 12 uA at 118 us.
@pytest.mark.parametrize("case, fast, slow, worst", [
    ("startup_fast", 1.5, -5.0, 1.5),
    ("startup_slow", 1.5, 23.0, 23.0),
])
def test_settling_known(case, fast, slow, worst):
    figures = startup.figures(CASES / case)
    assert figures["settle_fast_us"] == pytest.approx(fast, abs=1e-9)
    assert figures["settle_slow_us"] == pytest.approx(slow, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(worst, abs=1e-9)
    assert figures["iref_fast_ua"] == pytest.approx(12, abs=1e-9)
    assert figures["iref_slow_ua"] == pytest.approx(12, abs=1e-9)
    assert figures["ramp_split_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, current", [("startup_dead", 2e-6), ("startup_high", 30)])
def test_reference_outside_its_range_never_settles(case, current):
    figures = startup.figures(CASES / case)
    assert figures["settle_fast_us"] == pytest.approx(40, abs=1e-9)
    assert figures["settle_slow_us"] == pytest.approx(45, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(45, abs=1e-9)
    assert figures["iref_fast_ua"] == pytest.approx(current, rel=1e-9)


def test_ramps_that_end_apart_are_seen(tmp_path):
    folder = tmp_path / "split"
    shutil.copytree(CASES / "startup_fast", folder)
    path = folder / "ramp_slow.txt"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = "1.1e-05"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    figures = startup.figures(folder)
    assert figures["iref_slow_ua"] == pytest.approx(11, abs=1e-9)
    assert figures["ramp_split_pct"] == pytest.approx(100 / 12, rel=1e-9)


def test_arrival_is_interpolated():
    time = np.array([0, 1e-6, 2e-6])
    assert startup.arrival_time(time, np.array([0, 1.0, 2.0])) == pytest.approx(1.9e-6, rel=1e-12)
    with pytest.raises(startup.StartupError):
        startup.arrival_time(time, np.array([2.0, 2.0, 2.0]))


def test_main_prints_both_currents_under_one_name(capsys):
    assert startup.main(["--folder", str(CASES / "startup_slow")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("iref_ua = 12") == 2
    assert "settle_us = 23" in lines


def test_missing_or_garbled_table_fails(tmp_path):
    folder = tmp_path / "broken"
    shutil.copytree(CASES / "startup_fast", folder)
    (folder / "ramp_slow.txt").unlink()
    assert startup.main(["--folder", str(folder)]) == 1
    shutil.copy(CASES / "startup_fast" / "ramp_fast.txt", folder / "ramp_slow.txt")
    path = folder / "ramp_fast.txt"
    path.write_text(path.read_text().replace("1.5e-06", "1.5e-06 7", 1))
    assert startup.main(["--folder", str(folder)]) == 1


def test_design_range_matches_the_row():
    config = tomllib.loads((ROOT / "signoff" / "romer.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    row = rows["startup_iref"]
    assert row["figure"] == "startup.iref_ua"
    assert row["min"] * 1e-6 == pytest.approx(startup.IREF_MIN)
    assert row["max"] * 1e-6 == pytest.approx(startup.IREF_MAX)
