# ------------------------------------------------------------------------------
# test_modelbench.py  known answers of the model bench and the model
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from romer import modelbench as M
from romer import samples as S

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_agreement_sign_and_size():
    assert M.agreement(32.32e12, 32.0e12) == pytest.approx(1.0, abs=1e-9)
    assert M.agreement(32.0e12, 32.32e12) == pytest.approx(-0.990099, abs=1e-6)
    assert M.agreement(16.0e12, 32.0e12) == pytest.approx(-50.0, abs=1e-9)


def test_agreement_needs_a_live_channel():
    with pytest.raises(M.BenchError):
        M.agreement(32e12, 0.0)
    with pytest.raises(M.BenchError):
        M.agreement(32e12, -32e12)


def test_static_points_take_the_last_sample_of_each_dc():
    points = M.static_points(CASES / "model_static", VDD)
    assert [round(dc * 1e15, 6) for dc, _ in points] == [-20, 0, 20]
    assert [vod for _, vod in points] == pytest.approx([-0.64, 0.001, 0.641], abs=1e-9)
    assert M.slope(points) * 1e-15 == pytest.approx((0.641 + 0.64) / 40, rel=1e-9)


def test_static_points_need_all_three(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "model_static", folder)
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    names = lines[1].split()
    column = names.index("dc")
    rows = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        if fields[column] == "20":
            fields[column] = "25"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(M.BenchError):
        M.static_points(folder, VDD)


def test_static_points_refuse_a_sample_flagged_over(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "model_static", folder)
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    names = lines[1].split()
    valid, over, vod = (names.index(name) for name in ("valid", "over", "vod"))
    rows = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        if fields[valid] == "1.8" and fields[vod] == "0.001":
            fields[valid], fields[over] = "0", "1.8"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(S.SampleError):
        M.static_points(folder, VDD)


def test_slope_needs_two_values():
    with pytest.raises(M.BenchError):
        M.slope([(1e-15, 0.1), (1e-15, 0.2)])


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def loop_tables(folder, gains, frequencies=(100, 200, 300)):
    """Tables whose two injections give the loop gains asked for at 100 Hz,
    falling as 1/f above it: with no current the load side moves by v, and
    the probe current is -1 - v + s where s = -T / (1 + T) - v sets T."""
    cases = ("esl", "esh", "lsl", "lsh")
    voltage = {case: 0.01 * (k + 1) for k, case in enumerate(cases)}
    tables = {"loop_voltage.txt": ("v", []), "loop_current.txt": ("i", [])}
    for f in frequencies:
        gain = {case: gains[case] * 100 / f for case in cases}
        current = {case: -gain[case] / (1 + gain[case]) - voltage[case] for case in cases}
        for name, values in (("loop_voltage.txt", voltage), ("loop_current.txt", current)):
            tables[name][1].append(f" {f:.6e} " + " ".join(f"{values[case]:.12e} 0" for case in cases))
    for name, (prefix, rows) in tables.items():
        header = " frequency " + " ".join(f"{prefix}{case} {prefix}{case}" for case in cases)
        (folder / name).write_text("\n".join([header] + rows) + "\n")


def test_loop_gains_by_configuration(tmp_path):
    wanted = {"esl": 104.0, "esh": 415.0, "lsl": 90.0, "lsh": 353.0}
    loop_tables(tmp_path, wanted)
    gains = M.loop_gains(tmp_path)
    for case, value in wanted.items():
        assert gains[case] == pytest.approx(value, rel=1e-9)


def test_loop_gains_are_read_at_100_hz_wherever_the_row_is(tmp_path):
    wanted = {"esl": 104.0, "esh": 415.0, "lsl": 90.0, "lsh": 353.0}
    loop_tables(tmp_path, wanted, frequencies=(50, 100, 200))
    gains = M.loop_gains(tmp_path)
    for case, value in wanted.items():
        assert gains[case] == pytest.approx(value, rel=1e-9)


def test_loop_gains_need_a_point_at_100_hz(tmp_path):
    loop_tables(tmp_path, {"esl": 104.0, "esh": 415.0, "lsl": 90.0, "lsh": 353.0}, frequencies=(200, 300))
    with pytest.raises(M.BenchError):
        M.loop_gains(tmp_path)


def test_a_dead_loop_fails(tmp_path):
    loop_tables(tmp_path, {"esl": 104.0, "esh": 0.5, "lsl": 90.0, "lsh": 353.0})
    with pytest.raises(M.BenchError):
        M.loop_gains(tmp_path)


def test_printed_reads_echo_and_measure_lines():
    log = "gain_vcm_db         =  8.082407e+01\nother = 3\ngain_end_db = 79.7203\n"
    assert M.printed(log, "gain_vcm_db") == pytest.approx(80.82407)
    assert M.printed(log, "gain_end_db") == pytest.approx(79.7203)
    a_mid, a_end = M.ota_gain(log)
    assert 20 * math.log10(a_mid) == pytest.approx(80.82407)


def test_printed_fails_on_none_or_two():
    with pytest.raises(M.BenchError):
        M.printed("gain = 1\n", "hold_gain")
    with pytest.raises(M.BenchError):
        M.printed("hold_gain = 1\nhold_gain = 1\n", "hold_gain")
    with pytest.raises(M.BenchError):
        M.hold_gain("hold_gain = 0.5\n")


def test_lone_unit(tmp_path):
    (tmp_path / "cunit.txt").write_text("cunit 2.8125E-14\n")
    assert M.lone_unit(tmp_path) == pytest.approx(28.125e-15, rel=1e-9, abs=0)
    (tmp_path / "cunit.txt").write_text("cunit 2.8125E-10\n")
    with pytest.raises(M.BenchError):
        M.lone_unit(tmp_path)


def test_inline_follows_both_kinds_of_include(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".include inner.spice\nxtop\n")
    (tmp_path / "spice" / "inner.spice").write_text("rinner a b 1\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/spice/top.spice\n"
                                      ".include /abs/models.spice\nx $ROOT/lib.so\n")
    text = M.inline(tmp_path / "deck.sp", tmp_path)
    assert "rinner a b 1" in text and "xtop" in text
    assert ".include /abs/models.spice" in text
    assert f"x {tmp_path}/lib.so" in text


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_from_block_runs():
    gains = {"esl": 104.0, "esh": 415.0, "lsl": 90.0, "lsh": 353.0}
    volts = {"az": 4e-9, "flicker": 1e-10, "level": 1e-6, "hold": 4e-8}
    params = M.parameters(1.62, 28e-15, gains, 1e4, 5e3, 0.999, volts, 3e-12)
    assert params["beta_es_low"] == pytest.approx(0.0104)
    assert params["beta_ls_high"] == pytest.approx(0.0353)
    assert params["ovl_vod"] == pytest.approx(2 * (9 / 11 - 0.5) * 1.62)
    assert params["sense_sigma"] == pytest.approx(6.32455532e-5, rel=1e-8, abs=0)
    assert params["out_sigma"] == pytest.approx(1e-3)
    assert params["a_end"] == 5e3 and params["c_sense"] == 3e-12
    assert params["hold_memory"] == pytest.approx(0.015e-3 / 0.8, rel=1e-12)


# ------------------------------------------------------------------------------
# The model against its own equations
# ------------------------------------------------------------------------------

def read_case_params():
    values = {}
    for line in (CASES / "model_typical.params").read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def expected(p, dc, high, before=0.0):
    """Held output of the equations, written out here on their own, after the
    sample before on OUT."""
    units = 4 if high else 1
    cf = units * p["cf_unit"]
    v = p["vexc"] * dc / cf
    a = 1 / (1 / p["a_mid"] + (1 / p["a_end"] - 1 / p["a_mid"]) * (v / 0.84) ** 2)
    k_e = a * p["beta_es_high" if high else "beta_es_low"]
    k_ls = p["a_mid"] * p["beta_ls_high" if high else "beta_ls_low"]
    return p["g_sh"] * v * (1 - 1 / ((1 + k_e) * (1 + k_ls))) + p["hold_memory"] * before


def test_model_follows_its_equations(tmp_path):
    points = [(0, -20.0), (0, 0.0), (0, 20.0), (1, 75.0), (1, -100.0)]
    (tmp_path / "points.txt").write_text("".join(f"{r} {dc}\n" for r, dc in points))
    image = M.compile_model("model/static_tb.sv", tmp_path, ROOT)
    out = tmp_path / "out.txt"
    M.run_model(image, tmp_path, [f"+params={CASES / 'model_typical.params'}",
                                  f"+points={tmp_path / 'points.txt'}", f"+out={out}", "+noise=0"])
    rows = M.read_rows(out, 3)
    params = read_case_params()
    before = 0.0
    for (level, dc), row in zip(points, rows):
        assert row[0] == level and row[1] == dc
        assert row[2] == pytest.approx(expected(params, dc * 1e-15, level == 1, before), rel=0, abs=1e-9)
        before = row[2]


def test_model_static_points_keep_their_sign(tmp_path):
    params = read_case_params()
    points = M.model_static(tmp_path, ROOT, CASES / "model_typical.params")
    assert [round(dc * 1e15, 9) for dc, _ in points] == [-20.0, 0.0, 20.0]
    before = 0.0
    for dc, vod in points:
        value = expected(params, dc, False, before)
        assert vod == pytest.approx(value, rel=0, abs=1e-9)
        before = value
    assert M.slope(points) == pytest.approx(params["vexc"] / params["cf_unit"], rel=0.01)


# ------------------------------------------------------------------------------
# The parameter copy against its generating run
# ------------------------------------------------------------------------------

def parameter_lines(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = fields[1]
    return values


def printed_step(text):
    """Half a unit of the last digit printed in text."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10 ** (int(exponent or 0) - decimals)


def test_parameter_copy_is_labelled_with_its_run():
    head = (CASES / "model_typical.params").read_text().split("\n\n")[1]
    for word in ("signoff sim signoff/romer.toml model --corner tt", "commit", "extracted", "schematic"):
        assert word in head, word


def test_parameter_copy_matches_a_fresh_model_bench_run():
    runs = [path for path in (ROOT / "build" / "signoff").rglob("model.params")
            if path.read_text().startswith("# romer_model parameters at tt,")]
    if not runs:
        pytest.skip("no model.params of a model-bench run at tt under build/signoff")
    fresh = parameter_lines(max(runs, key=lambda path: path.stat().st_mtime))
    copy = parameter_lines(CASES / "model_typical.params")
    assert sorted(copy) == sorted(fresh)
    for name, text in copy.items():
        assert abs(float(text) - float(fresh[name])) <= printed_step(text), name


def test_printed_step():
    assert printed_step("1.099520928e+04") == pytest.approx(0.5e-5, rel=1e-12)
    assert printed_step("2.8125e-14") == pytest.approx(0.5e-18, rel=1e-12)
    assert printed_step("0.25") == pytest.approx(0.005, rel=1e-12)
