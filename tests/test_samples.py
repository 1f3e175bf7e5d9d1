# ------------------------------------------------------------------------------
# test_samples.py  known answers of the held-sample figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from romer import post
from romer import samples as S
from romer.wave import WaveError, read_table

VDD = 1.8
VEXC = 0.9
CF = 28.125e-15


# The held output settles after VALID rises, from SETTLE volts off until tick
# SETTLED of the slot, so an early sample reads a wrong value
SETTLE = 0.05
SETTLED = 12.0


def synthetic(schedule, gain=1.0, start=3e-6, offset=0.0, invert_valid=False, step=20e-9):
    """A channel table: schedule is a list of (dC in fF, range), one a period.

    Conversion k is held in period k + 1 with VALID from tick 0.5 to 30.5."""
    periods = len(schedule) + 1
    time = np.arange(0, start + periods * S.PERIOD + 2 * S.TICK, step)
    tick = (time - start) / S.TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period

    valid = ((period >= 1) & (phase >= 0.5) & (phase < 30.5)).astype(float) * VDD
    if invert_valid:
        valid = VDD - valid
    dc = np.zeros_like(time)
    level = np.zeros_like(time)
    vod = np.zeros_like(time)
    for k, (value, rng) in enumerate(schedule):
        # dC and RANGE move at tick 2 of their period, while PM is low
        this = (period == k) & (phase >= 2) | (period == k + 1) & (phase < 2)
        dc[this] = value
        # RANGE moves at tick 20 of the period before
        level[(period == k - 1) & (phase >= 20) | (period == k) & (phase < 20)] = rng * VDD
        ideal = gain * VEXC * value * 1e-15 / (S.RANGE_UNITS[rng] * CF)
        vod[period == k + 1] = ideal + offset + np.where(phase[period == k + 1] < SETTLED, SETTLE, 0.0)
    level[(period < 0) | (period == 0) & (phase < 20)] = schedule[0][1] * VDD
    level[(period == len(schedule) - 1) & (phase >= 20) | (period >= len(schedule))] = schedule[-1][1] * VDD
    over = np.zeros_like(time)
    return {"time": time, "valid": valid, "over": over, "vod": vod, "dc": dc, "range": level}


def staircase(gain=1.0, **kwargs):
    schedule = [(x, 0) for x in np.linspace(-25, 25, 11)]
    schedule += [(x, 1) for x in np.linspace(-100, 100, 11)]
    return synthetic(schedule, gain=gain, **kwargs)


def test_slope_error_known():
    held = S.held_samples(staircase(gain=1.02), VDD)
    assert len(held) == 22
    for level in (0, 1):
        sens, inl = S.fit(held, VEXC, CF, level)
        assert sens == pytest.approx(2.0, abs=1e-6)
        assert inl == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_and_sign_are_seen():
    held = S.held_samples(staircase(gain=-1.0), VDD)
    assert S.fit(held, VEXC, CF, 0)[0] == pytest.approx(-200.0, abs=1e-6)
    held = S.held_samples(staircase(), VDD)
    assert S.fit(held, VEXC, 2 * CF, 1)[0] == pytest.approx(100.0, abs=1e-6)


def test_samples_hold_the_previous_conversion():
    schedule = [(10, 0), (-20, 0), (5, 0)]
    held = S.held_samples(synthetic(schedule), VDD)
    assert [s.dc * 1e15 for s in held] == pytest.approx([10, -20, 5])
    assert held[1].vod == pytest.approx(-20e-15 * VEXC / CF)


def test_nonlinearity_known():
    table = staircase()
    held = S.held_samples(table, VDD)
    bent = [S.Sample(s.time, s.vod + (0.004 if s.dc == 0 and s.range == 0 else 0), s.dc, s.range)
            for s in held]
    sens, inl = S.fit(bent, VEXC, CF, 0)
    assert inl == pytest.approx(100 * 0.004 * (1 - 1 / 11) / 0.8, rel=1e-3)


def test_sample_is_read_late_in_the_slot():
    # the output settles from 50 mV off until tick 12 of the slot
    held = S.held_samples(staircase(), VDD)
    for sample in held:
        ideal = sample.dc * S.ideal_slope(VEXC, CF, sample.range)
        assert sample.vod == pytest.approx(ideal, abs=1e-9)


def test_flagged_sample_fails_a_static_run():
    table = staircase()
    slot = (table["time"] >= 3e-6 + 4 * S.PERIOD) & (table["time"] < 3e-6 + 5 * S.PERIOD)
    table["over"][slot] = table["valid"][slot]
    table["valid"][slot] = 0.0
    assert len(S.held_samples(table, VDD)) == 22
    with pytest.raises(S.SampleError, match="OVER"):
        S.static_samples(table, VDD)


def test_step_without_a_held_sample_fails_a_static_run():
    table = staircase()
    slot = (table["time"] >= 3e-6 + 4 * S.PERIOD) & (table["time"] < 3e-6 + 5 * S.PERIOD)
    table["valid"][slot] = 0.0
    with pytest.raises(S.SampleError, match="no held sample"):
        S.static_samples(table, VDD)


def test_static_run_needs_over():
    table = staircase()
    del table["over"]
    with pytest.raises(S.SampleError, match="OVER"):
        S.static_samples(table, VDD)


def test_swapped_valid_edge_fails():
    with pytest.raises(S.SampleError):
        S.held_samples(staircase(invert_valid=True), VDD)


def test_stimulus_moving_inside_a_conversion_fails():
    table = staircase()
    middle = (table["time"] > 40e-6) & (table["time"] < 40.1e-6)
    table["dc"][middle] += 1
    with pytest.raises(S.SampleError):
        S.held_samples(table, VDD)


@pytest.mark.parametrize("values, expected", [([1.5, -2.5], -2.5), ([-2.5, 1.5], -2.5), ([0.2, 0.3], 0.3), ([0.3, 0.2], 0.3)])
def test_worst_in_both_orders(values, expected):
    assert S.worst(values) == expected


def write_table(path, table, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_channel_figures_from_files(tmp_path, monkeypatch):
    schedule = [(25, 0), (-25, 0), (100, 1), (-100, 1)]
    table = synthetic(schedule, gain=0.99)
    write_table(tmp_path / "wave.txt", table, post.WAVE_COLUMNS)
    (tmp_path / "params.txt").write_text(f"cf_unit {CF}\nvexc {VEXC}\n")
    figures = post.channel(tmp_path, VDD)
    assert figures["gain_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["first_err_pct"] == pytest.approx(-100 * 0.01 * 0.8 / 0.8, abs=1e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "none.txt", ("vod",))
    (tmp_path / "bad.txt").write_text("time vod\n0 1\n1 x\n2 3\n")
    with pytest.raises(WaveError):
        read_table(tmp_path / "bad.txt", ("vod",))
    (tmp_path / "short.txt").write_text("time vod\n0 1\n1\n2 3\n")
    with pytest.raises(WaveError):
        read_table(tmp_path / "short.txt", ("vod",))
    (tmp_path / "params.txt").write_text("cf_unit 2.8e-14\n")
    with pytest.raises(post.PostError):
        post.read_params(tmp_path / "params.txt")


def test_main_fails_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["channel", "--folder", str(tmp_path)]) == 1
