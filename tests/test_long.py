# ------------------------------------------------------------------------------
# test_long.py  known answers of the long sweeps and their records
# ------------------------------------------------------------------------------

import csv
import json
import math

import numpy as np
import pytest

from romer import long as L
from romer import samples as S

from test_samples import CF, VDD, VEXC, synthetic


def write_wave(folder, table, over_at=None):
    table = dict(table)
    if over_at is not None:
        # flag one conversion: OVER for its slot and VALID low
        start, end = over_at
        inside = (table["time"] >= start) & (table["time"] <= end)
        table["over"][inside] = table["valid"][inside]
        table["valid"][inside] = 0.0
    names = ["valid", "over", "vod", "dc", "range"]
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([table["time"]] + [table[name] for name in names])
    np.savetxt(folder / "wave.txt", data, header="time " + " ".join(names), comments="", fmt="%.10g")
    (folder / "params.txt").write_text(f"cf_unit {CF}\nvexc {VEXC}\n")
    return folder


def bent_staircase(level, gain=1.0, bump_at=None, bump=0.0):
    """The 101-point staircase of one range, with one output moved by bump volts."""
    scale = 25 if level == 0 else 100
    table = synthetic([(x, level) for x in np.linspace(-scale, scale, 101)], gain=gain, step=80e-9)
    if bump_at is not None:
        held = S.held_samples(table, VDD)
        target = [s for s in held if abs(s.dc * 1e15 - bump_at) < 1e-9][0]
        # the held value stands from the start of its period to tick 31
        start = target.time - 0.5 * S.TICK
        inside = (table["time"] >= start) & (table["time"] < start + 31 * S.TICK)
        table["vod"][inside] += bump
    return table


def fit_answer(level, gain, bump_at, bump):
    scale = 25 if level == 0 else 100
    dc = np.linspace(-scale, scale, 101) * 1e-15
    vod = gain * VEXC * dc / (S.RANGE_UNITS[level] * CF)
    vod[np.argmin(np.abs(dc * 1e15 - bump_at))] += bump
    slope, intercept = np.polyfit(dc, vod, 1)
    residual = vod - slope * dc - intercept
    return 100 * (slope * S.RANGE_UNITS[level] * CF / VEXC - 1), 100 * np.max(np.abs(residual)) / 0.8


# ------------------------------------------------------------------------------
# Transfer over 101 points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, gain, bump_at, bump", [
    (0, 1.012, 7.5, 0.004),
    (0, 0.985, -20.0, -0.006),
    (1, 1.004, 36.0, -0.003),
])
def test_transfer_known(tmp_path, level, gain, bump_at, bump):
    folder = write_wave(tmp_path / "run", bent_staircase(level, gain, bump_at, bump))
    figures = L.transfer(folder, VDD)
    sens, inl = fit_answer(level, gain, bump_at, bump)
    assert figures["range"] == level
    assert figures["points"] == 101
    assert figures["sens_err_pct"] == pytest.approx(sens, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(inl, abs=1e-6)
    assert figures["inl_at_ff"] == pytest.approx(bump_at)

    rows = list(csv.reader(line for line in (folder / "transfer.csv").open() if not line.startswith("#")))
    assert rows[0] == ["dc_fF", "vod_V", "residual_pct_fs"]
    assert len(rows) == 102
    worst = max(rows[1:], key=lambda row: abs(float(row[2])))
    assert float(worst[0]) == pytest.approx(bump_at)
    assert math.copysign(1, float(worst[2])) == math.copysign(1, bump)


def test_transfer_sees_a_factor_of_two_and_a_swapped_sign(tmp_path):
    folder = write_wave(tmp_path / "half", bent_staircase(0, gain=0.5))
    assert L.transfer(folder, VDD)["sens_err_pct"] == pytest.approx(-50, abs=1e-6)
    folder = write_wave(tmp_path / "swapped", bent_staircase(0, gain=-1.0))
    assert L.transfer(folder, VDD)["sens_err_pct"] == pytest.approx(-200, abs=1e-6)


def test_transfer_of_a_stuck_output_is_missed(tmp_path):
    folder = write_wave(tmp_path / "stuck", bent_staircase(0, gain=0.0))
    figures = L.transfer(folder, VDD)
    assert figures["sens_err_pct"] == pytest.approx(-100, abs=1e-6)
    assert L.within(figures["sens_err_pct"], -L.SENS_LIMIT, L.SENS_LIMIT) == "missed"


def test_transfer_leaves_out_the_first_conversion_after_reset(tmp_path):
    schedule = [(-25, 0)] + [(x, 0) for x in np.linspace(-25, 25, 101)]
    table = synthetic(schedule, gain=1.01, step=80e-9)
    first = S.held_samples(table, VDD)[0]
    inside = (table["time"] >= first.time - 0.5 * S.TICK) & (table["time"] < first.time + 19.5 * S.TICK)
    table["vod"][inside] += 0.001
    figures = L.transfer(write_wave(tmp_path / "run", table), VDD)
    assert figures["points"] == 101
    assert figures["sens_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_fails_on_a_missing_point(tmp_path):
    table = synthetic([(x, 0) for x in np.linspace(-25, 25, 101) if x != 10], step=80e-9)
    with pytest.raises(L.LongError, match="no held sample at 1 points"):
        L.transfer(write_wave(tmp_path / "run", table), VDD)


def test_transfer_fails_off_the_grid(tmp_path):
    points = list(np.linspace(-25, 25, 101))
    points[40] += 0.2
    table = synthetic([(x, 0) for x in points], step=80e-9)
    with pytest.raises(L.LongError, match="off the grid"):
        L.transfer(write_wave(tmp_path / "run", table), VDD)


def test_transfer_fails_on_a_flagged_sample(tmp_path):
    table = bent_staircase(0)
    held = S.held_samples(table, VDD)
    slot = (held[30].time - 0.2 * S.TICK, held[30].time + 30.2 * S.TICK)
    with pytest.raises(S.SampleError, match="flagged OVER"):
        L.transfer(write_wave(tmp_path / "run", table, over_at=slot), VDD)


def test_transfer_fails_on_two_ranges(tmp_path):
    schedule = [(x, 0) for x in np.linspace(-25, 25, 51)] + [(x, 1) for x in np.linspace(-100, 100, 50)]
    with pytest.raises(L.LongError, match="2 ranges"):
        L.transfer(write_wave(tmp_path / "run", synthetic(schedule, step=80e-9)), VDD)


def test_transfer_fails_without_its_table(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        L.transfer(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def sample_folders(root, values, extracted=True):
    for number, value in values.items():
        folder = root / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vod_mv = {value}\n")
        first = "* ctcore, extracted by Magic" if extracted else "* ctcore"
        (folder / "cells.spice").write_text(f"* The cells of bench offset\n{first}\n.subckt ctcore A\n.ends\n")
    return root


def test_offset_statistics_known():
    values = [4.0, -2.0, 1.0, 9.0]
    figures = L.offset_statistics(values)
    sigma = math.sqrt(sum((v - 3.0) ** 2 for v in values) / 3)
    assert figures["mean_mv"] == pytest.approx(3.0)
    assert figures["sigma_mv"] == pytest.approx(sigma)
    assert figures["mean_3sigma_mv"] == pytest.approx(3.0 + 3 * sigma)
    assert figures["largest_mv"] == pytest.approx(9.0)


def test_offset_statistics_take_either_sign():
    figures = L.offset_statistics([-4.0, 2.0, -1.0, -9.0])
    assert figures["mean_mv"] == pytest.approx(-3.0)
    assert figures["mean_3sigma_mv"] == pytest.approx(3.0 + 3 * figures["sigma_mv"])
    assert figures["largest_mv"] == pytest.approx(9.0)


def test_offset_samples_by_number(tmp_path):
    root = sample_folders(tmp_path, {1: 2.5, 2: -1.25, 10: 7.0})
    assert L.offset_samples(root) == {1: 2.5, 2: -1.25, 10: 7.0}


def test_offset_samples_fail_on_a_garbled_log(tmp_path):
    root = sample_folders(tmp_path, {1: 2.5, 2: "nan-ish"})
    with pytest.raises(L.LongError, match="tt_sample_2"):
        L.offset_samples(root)


def test_offset_samples_fail_on_a_missing_log(tmp_path):
    root = sample_folders(tmp_path, {1: 2.5})
    (root / "spec" / "offset" / "tt_sample_2").mkdir()
    with pytest.raises(L.LongError, match="no such file"):
        L.offset_samples(root)


def test_offset_samples_fail_on_no_samples(tmp_path):
    with pytest.raises(L.LongError, match="no mismatch sample"):
        L.offset_samples(tmp_path)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def tone(count=2000, cycles=10, amplitude=0.4, harmonic=0.004, offset=0.01):
    k = np.arange(count)
    return (offset + amplitude * np.sin(2 * np.pi * cycles * k / count)
            + harmonic * np.sin(2 * np.pi * 3 * cycles * k / count))


def test_sndr_known():
    _, sndr = L.spectrum(tone(), 10)
    assert sndr == pytest.approx(40.0, abs=1e-9)
    _, sndr = L.spectrum(tone(harmonic=0.008), 10)
    assert sndr == pytest.approx(20 * math.log10(50), abs=1e-9)


def test_sndr_of_the_wrong_bin_is_low():
    _, sndr = L.spectrum(tone(), 30)
    assert sndr == pytest.approx(-40.0, abs=1e-9)


def test_spectrum_in_db_of_full_scale():
    power, _ = L.spectrum(tone(amplitude=0.8, harmonic=0.008), 10)
    centres, level = L.grouped(power, 4, 100e3)
    # bin 10 lies in the third group, bins 9 to 12, and bin 30 in group 8
    assert level[2] == pytest.approx(0.0, abs=1e-9)
    assert level[7] == pytest.approx(-40.0, abs=1e-9)
    assert centres[2] == pytest.approx(10.5 * 100e3 / 2000)
    assert np.all(level[[0, 1, 3, 4, 5, 6]] < -200)


def test_spectrum_fails_on_a_short_record():
    with pytest.raises(L.LongError):
        L.spectrum(tone(count=16, cycles=10), 10)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setattr(L, "BUILD", tmp_path / "build")
    monkeypatch.setattr(L, "RECORDS", tmp_path / "doc")
    (tmp_path / "build").mkdir()
    return tmp_path


def run_json(place, name, status):
    run = {"command": f"signoff sim {name}", "commit": "abc1234", "date": "2026-01-01 00:00 UTC",
           "wall_s": 600.0, "cpu_s": 590.0, "status": status}
    (place / "build" / f"{name}.run.json").write_text(json.dumps(run))


def test_records_replace_only_their_own_rows(place):
    path = place / "records.csv"
    run = L.Run("cmd", "abc1234", "date")
    L.write_records(path, {"offset"}, [L.Record("offset", "mean_mv", 1.5, "mV", "", "not judged", "v", "tt", run)])
    L.write_records(path, {"transfer_low"}, [L.Record("transfer_low", "inl_pct", 0.1, "% FS", "at most 0.5",
                                                      "met", "v", "tt", run)])
    L.write_records(path, {"offset"}, [L.Record("offset", "mean_mv", 2.5, "mV", "", "not judged", "v", "tt", run)])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by make long")
    rows = L.read_records(path)
    assert [(row[0], row[2]) for row in rows] == [("transfer_low", "0.1"), ("offset", "2.5")]


def test_records_fail_on_a_garbled_header(place):
    path = place / "records.csv"
    path.write_text("record,figure\nx,y\n")
    with pytest.raises(L.LongError, match="header"):
        L.read_records(path)


def test_a_failed_run_is_recorded_as_failed(place):
    run_json(place, "transfer_low", 1)
    (place / "build" / "transfer_low.log").write_text(
        "transfer_low tt: ngspice: timestep too small; see run.log\nNot a sign-off.\n")
    records = L.record_transfer("transfer_low")
    assert records[0].status.startswith("failed: signoff sim exited with status 1")
    assert "timestep too small" in records[0].status
    assert [r.figure for r in records[1:]] == ["cpu_min", "wall_min"]


def test_a_run_never_made_is_not_run(place):
    records = L.record_step("offset")
    assert records[0].status.startswith("not run:")
    assert L.judge(records) == 1


def test_missing_model_is_not_run(place, monkeypatch):
    monkeypatch.setattr(L, "MODEL_SOURCES", ("model/nothing_here.sv",))
    for name in ("model", "model_transfer_low", "model_transfer_high", "model_spectrum"):
        records = L.record_step(name)
        assert len(records) == 1
        assert records[0].status == "not run: the model is not built"
        assert records[0].view == "model"


def test_offset_record_against_signoff(place):
    values = {k: 0.5 * k - 20 for k in range(1, 101)}
    sample_folders(place / "build" / "offset", values)
    run_json(place, "offset", 0)
    figures = L.offset_statistics(values.values())
    low = figures["mean_mv"] - 3 * figures["sigma_mv"]
    high = figures["mean_mv"] + 3 * figures["sigma_mv"]
    (place / "build" / "offset" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset,"tt, 3sigma of 100 samples",{low!r},mV,schematic\n'
        f'offset,"tt, 3sigma of 100 samples",{high!r},mV,schematic\n')
    records = {r.figure: r for r in L.record_offset()}
    assert records["mean_3sigma_mv"].value == pytest.approx(abs(figures["mean_mv"]) + 3 * figures["sigma_mv"])
    assert records["mean_3sigma_mv"].status == "missed"
    assert records["mean_3sigma_mv"].view == "extracted core"
    assert records["largest_mv"].value == pytest.approx(30.0)
    assert (place / "doc" / "offset.csv").read_text().startswith("# generated by make long")

    # a values.csv from another draw does not match these samples
    (place / "build" / "offset" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset,"tt, 3sigma of 100 samples",{low + 1},mV,schematic\n'
        f'offset,"tt, 3sigma of 100 samples",{high},mV,schematic\n')
    assert L.record_offset()[0].status.startswith("failed: signoff's mean plus and minus 3 sigma")


def test_a_step_that_cannot_start_is_not_recorded_from_an_older_run(place, monkeypatch):
    run_json(place, "model_transfer_low", 0)
    monkeypatch.setattr(L, "model_missing", lambda: [])

    def no_params():
        raise L.LongError("0 model.params in build/long/model, expected one from the model bench")

    monkeypatch.setattr(L, "model_params", no_params)
    L.simulate_step("model_transfer_low")
    records = L.record_step("model_transfer_low")
    assert len(records) == 1
    assert records[0].status == "failed: 0 model.params in build/long/model, expected one from the model bench"


def test_the_view_follows_the_netlist(tmp_path):
    assert L.view_of(sample_folders(tmp_path / "drawn", {1: 1.0})) == "extracted core"
    assert L.view_of(sample_folders(tmp_path / "plain", {1: 1.0}, extracted=False)) == "schematic"
    with pytest.raises(L.LongError, match="view is not known"):
        L.view_of(tmp_path / "none")
