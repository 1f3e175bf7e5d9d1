# ------------------------------------------------------------------------------
# test_core.py  known answers for the core bench's sensitivity figure
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from romer import core, post
from romer.wave import WaveError

TICK = core.TICK
PERIOD = core.PERIOD
VDD = 1.8
T0 = 8e-6
CF = 28e-15
VEXC = 0.9

# Planned dC of each period in fF, and whether the high range is selected
PLAN = [(-25, 0), (-25, 0), (25, 0), (-100, 1), (-100, 1), (100, 1)]


def sample_time(period):
    return T0 + period * PERIOD + core.SAMPLE_TICK * TICK


def build(folder, gain_low=1.0, gain_high=1.0, offset=0.0, plan=PLAN, decoy=0.0,
          dc_step=None, range_step=None):
    """A table in which vout steps to its settled value at tick 20.

    decoy adds to vout everywhere except a window around the sample time,
    so that a sample taken anywhere else reads a different value.
    """
    time = np.arange(0, T0 + len(plan) * PERIOD, TICK / 20)
    vod = np.zeros_like(time)
    dc = np.zeros_like(time)
    rng = np.zeros_like(time)
    for period, (dc_ff, level) in enumerate(plan):
        start = T0 + period * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        units = 4 if level else 1
        gain = gain_high if level else gain_low
        settled = offset + gain * VEXC * dc_ff * 1e-15 / (units * CF)
        after = inside & (time >= start + 20 * TICK)
        vod[after] = settled
        near = np.abs(time - sample_time(period)) < 0.3 * TICK
        vod[after & ~near] += decoy
        dc[inside & (time >= start + 2 * TICK)] = dc_ff
        before = inside & (time < start + 2 * TICK)
        dc[before] = plan[period - 1][0] if period else dc_ff
        rng[inside] = VDD * level
    if dc_step is not None:
        dc[np.abs(time - dc_step) < TICK] += 5
    if range_step is not None:
        rng[np.abs(time - range_step) < TICK] = VDD - rng[np.abs(time - range_step) < TICK]
    folder = Path(folder)
    with open(folder / "wave.txt", "w") as handle:
        handle.write("time vod dc rng\n")
        for row in zip(time, vod, dc, rng):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "params.txt").write_text(f"cf_unit {CF}\nvexc {VEXC}\nt0 {T0}\n")
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_transfer_reads_zero(tmp_path):
    values = core.figures(build(tmp_path), VDD)
    assert values["sens_err_low_pct"] == pytest.approx(0, abs=1e-6)
    assert values["sens_err_high_pct"] == pytest.approx(0, abs=1e-6)


def test_gain_error_of_each_range(tmp_path):
    values = core.figures(build(tmp_path, gain_low=0.98, gain_high=1.01), VDD)
    assert values["sens_err_low_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert values["sens_err_high_pct"] == pytest.approx(1.0, abs=1e-6)
    assert values["sens_err_pct"] == pytest.approx(-2.0, abs=1e-6)


def test_offset_does_not_move_the_slope(tmp_path):
    values = core.figures(build(tmp_path, gain_low=0.99, offset=0.03), VDD)
    assert values["sens_err_low_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_half_the_gain_reads_minus_fifty(tmp_path):
    values = core.figures(build(tmp_path, gain_low=0.5, gain_high=0.5), VDD)
    assert values["sens_err_pct"] == pytest.approx(-50.0, abs=1e-6)


def test_a_unit_twice_the_bank_reads_plus_hundred(tmp_path):
    folder = build(tmp_path)
    (folder / "params.txt").write_text(f"cf_unit {2 * CF}\nvexc {VEXC}\nt0 {T0}\n")
    assert core.figures(folder, VDD)["sens_err_pct"] == pytest.approx(100.0, abs=1e-6)


def test_swapped_sides_read_minus_two_hundred(tmp_path):
    values = core.figures(build(tmp_path, gain_low=-1.0, gain_high=-1.0), VDD)
    assert values["sens_err_pct"] == pytest.approx(-200.0, abs=1e-6)


def test_dead_output_reads_minus_hundred(tmp_path):
    values = core.figures(build(tmp_path, gain_low=0.0, gain_high=0.0, offset=0.9), VDD)
    assert values["sens_err_pct"] == pytest.approx(-100.0, abs=1e-6)


def test_sample_is_taken_at_its_tick(tmp_path):
    values = core.figures(build(tmp_path, gain_low=1.01, decoy=0.2), VDD)
    assert values["sens_err_low_pct"] == pytest.approx(1.0, abs=1e-6)


def test_the_sample_tick_precedes_the_hold():
    assert 30.5 < core.SAMPLE_TICK < 31.0


# ------------------------------------------------------------------------------
# Worst of both ranges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, expected", [
    (0.98, 1.015, -2.0),
    (1.015, 0.98, -2.0),
    (1.02, 0.985, 2.0),
    (0.985, 1.02, 2.0),
])
def test_worst_range_in_either_order(tmp_path, low, high, expected):
    values = core.figures(build(tmp_path, gain_low=low, gain_high=high), VDD)
    assert values["sens_err_pct"] == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    folder = build(tmp_path)
    (folder / "wave.txt").unlink()
    with pytest.raises(WaveError):
        core.figures(folder, VDD)


def test_missing_params_fails(tmp_path):
    folder = build(tmp_path)
    (folder / "params.txt").unlink()
    with pytest.raises(post.PostError):
        core.figures(folder, VDD)


@pytest.mark.parametrize("text", [
    f"cf_unit {CF}\nvexc {VEXC}\n",
    f"cf_unit {CF}\nvexc {VEXC}\nt0 eight\n",
    f"cf_unit 28\nvexc {VEXC}\nt0 {T0}\n",
    f"cf_unit {CF}\nvexc 0\nt0 {T0}\n",
    f"cf_unit {CF} extra\nvexc {VEXC}\nt0 {T0}\n",
])
def test_garbled_params_fail(tmp_path, text):
    folder = build(tmp_path)
    (folder / "params.txt").write_text(text)
    with pytest.raises(post.PostError):
        core.figures(folder, VDD)


def test_garbled_table_fails(tmp_path):
    folder = build(tmp_path)
    lines = (folder / "wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan")
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        core.figures(folder, VDD)


def test_short_row_fails(tmp_path):
    folder = build(tmp_path)
    lines = (folder / "wave.txt").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:3])
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        core.figures(folder, VDD)


def test_run_cut_short_fails(tmp_path):
    folder = build(tmp_path, plan=PLAN[:5])
    with pytest.raises(core.CoreError):
        core.figures(folder, VDD)


def test_moving_dc_fails(tmp_path):
    folder = build(tmp_path, dc_step=T0 + 4 * PERIOD + 12 * TICK)
    with pytest.raises(core.CoreError):
        core.figures(folder, VDD)


def test_wrong_range_fails(tmp_path):
    folder = build(tmp_path, range_step=T0 + 2 * PERIOD + 12 * TICK)
    with pytest.raises(core.CoreError):
        core.figures(folder, VDD)


def test_unplanned_full_scale_fails(tmp_path):
    plan = list(PLAN)
    plan[2] = (20, 0)
    folder = build(tmp_path, plan=plan)
    with pytest.raises(core.CoreError):
        core.figures(folder, VDD)


def test_main_fails_without_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert core.main(["--folder", str(build(tmp_path))]) != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert core.main(["--folder", str(build(tmp_path, gain_low=0.97))]) == 0
    out = capsys.readouterr().out
    assert "sens_err_pct = -3" in out
