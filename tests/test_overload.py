# ------------------------------------------------------------------------------
# test_overload.py  known answers of the overload bench figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from romer import overload as O
from romer import post
from romer import samples as S
from romer.wave import WaveError

VDD = 1.8
VEXC = 0.9
CF = 28.125e-15
TICK = O.TICK
START = 3e-6


def conversion_table(schedule, flags=None, gains=None, step=20e-9, wrong_after=None):
    """A channel table with one conversion a period from period 0 on.

    schedule holds dC in fF, low range. flags gives "valid", "over", "both" or
    "none" for each conversion, by default the right one. gains scales each
    held value against VEXC dC/Cf. wrong_after replaces the held value with
    garbage from that many ticks after the hold until the next hold.
    """
    count = len(schedule)
    if flags is None:
        flags = ["over" if abs(dc) > 25 else "valid" for dc in schedule]
    if gains is None:
        gains = [1.0] * count
    # the run ends in the slot of the last conversion, before the next hold
    time = np.arange(0, START + (count * 32 + 20) * TICK, step)
    tick = (time - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period

    hd = ((period >= -1) & (phase >= 31.5) | (period >= 0) & (phase < 20)).astype(float) * VDD
    dc = np.full_like(time, float(schedule[0]))
    valid = np.zeros_like(time)
    over = np.zeros_like(time)
    vod = np.zeros_like(time)
    for k, value in enumerate(schedule):
        dc[(period == k) & (phase >= 2) | (period == k + 1) & (phase < 2)] = value
        slot = (period == k + 1) & (phase >= 0.5) & (phase < 19.5)
        if flags[k] in ("valid", "both"):
            valid[slot] = VDD
        if flags[k] in ("over", "both"):
            over[slot] = VDD
        held = (period == k) & (phase >= 31.5) | (period == k + 1) & (phase < 31.5)
        ideal = VEXC * value * 1e-15 / CF
        vod[held] = ideal * gains[k]
        if wrong_after is not None:
            late = held & ~((period == k) | (phase < wrong_after - 0.5))
            vod[late] = -9.0
    dc[period >= count] = schedule[-1]
    level = np.zeros_like(time)
    return {
        "time": time, "valid": valid, "over": over, "vod": vod, "dc": dc, "range": level,
        "hd": hd,
        "voutp": np.full_like(time, 1.2), "voutn": np.full_like(time, 0.6),
        "vop": np.full_like(time, 1.3), "von": np.full_like(time, 0.5),
    }


SCHEDULE = [100, 100, -25, -100, 25, 50, -25]


def write_run(folder, table, cf=CF, vexc=VEXC):
    names = ["time"] + list(O.COLUMNS)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "wave.txt", data, header=" ".join(names), comments="")
    (folder / "params.txt").write_text(f"cf_unit {cf}\nvexc {vexc}\n")


# ------------------------------------------------------------------------------
# Conversions and flags
# ------------------------------------------------------------------------------

def test_conversions_skip_the_reset_hold():
    held = O.conversions(conversion_table(SCHEDULE), VDD)
    assert [round(c.dc * 1e15) for c in held] == SCHEDULE
    assert [c.overloaded for c in held] == [True, True, False, True, False, True, False]


def test_right_flags_give_no_error():
    held = O.conversions(conversion_table(SCHEDULE), VDD)
    assert O.flag_errors(held) == 0


@pytest.mark.parametrize("index, flag", [
    (0, "valid"),    # VALID for an overload
    (2, "over"),     # OVER for a normal sample
    (4, "none"),     # neither for a settled sample
    (5, "none"),     # neither for an overload
    (1, "both"),
    (6, "both"),
])
def test_each_wrong_flag_counts_once(index, flag):
    flags = ["over" if abs(dc) > 25 else "valid" for dc in SCHEDULE]
    flags[index] = flag
    held = O.conversions(conversion_table(SCHEDULE, flags=flags), VDD)
    assert O.flag_errors(held) == 1


def test_flags_of_every_conversion_swapped():
    flags = ["valid" if abs(dc) > 25 else "over" for dc in SCHEDULE]
    held = O.conversions(conversion_table(SCHEDULE, flags=flags), VDD)
    assert O.flag_errors(held) == len(SCHEDULE)


def test_hd_held_through_overloads():
    # hd stays closed through an overloaded conversion and does not rise at
    # its end, so the conversions come from the period grid
    table = conversion_table(SCHEDULE)
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    for k, value in enumerate(SCHEDULE):
        if abs(value) > 25:
            table["hd"][period == k] = VDD
    held = O.conversions(table, VDD)
    assert [round(c.dc * 1e15) for c in held] == SCHEDULE
    assert O.flag_errors(held) == 0


def test_hd_off_the_grid_fails():
    table = conversion_table(SCHEDULE)
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period
    table["hd"][(period == 3) & (phase >= 25) & (phase < 31.5)] = VDD
    with pytest.raises(O.OverloadError, match="grid"):
        O.conversions(table, VDD)


def test_flags_read_in_the_own_slot():
    # Flags one period late belong to the next conversion and must not count
    table = conversion_table(SCHEDULE)
    shift = int(round(32 * TICK / (table["time"][1] - table["time"][0])))
    for name in ("valid", "over"):
        table[name] = np.concatenate([np.zeros(shift), table[name][:-shift]])
    held = O.conversions(table, VDD)
    assert O.flag_errors(held) > 0


# ------------------------------------------------------------------------------
# First sample after an overload
# ------------------------------------------------------------------------------

def test_recovery_error_known():
    gains = [1.0, 1.0, 1.012, 1.0, 0.985, 1.0, 1.004]
    held = O.conversions(conversion_table(SCHEDULE, gains=gains), VDD)
    errors = O.recovery_errors(held, VEXC, CF)
    assert errors == pytest.approx([1.2, -1.5, 0.4], abs=1e-6)
    assert S.worst(errors) == pytest.approx(-1.5, abs=1e-6)


def test_recovery_worst_in_both_orders():
    gains = [1.0, 1.0, 0.985, 1.0, 1.012, 1.0, 1.0]
    held = O.conversions(conversion_table(SCHEDULE, gains=gains), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(-1.5, abs=1e-6)
    gains = [1.0, 1.0, 1.015, 1.0, 0.988, 1.0, 1.0]
    held = O.conversions(conversion_table(SCHEDULE, gains=gains), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(1.5, abs=1e-6)


def test_recovery_sees_factor_of_two_and_sign():
    gains = [1.0, 1.0, 2.0, 1.0, 1.0, 1.0, 1.0]
    held = O.conversions(conversion_table(SCHEDULE, gains=gains), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(100.0, abs=1e-6)
    gains = [1.0, 1.0, 1.0, 1.0, -1.0, 1.0, 1.0]
    held = O.conversions(conversion_table(SCHEDULE, gains=gains), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(-200.0, abs=1e-6)


def test_recovery_against_the_unit_capacitor():
    held = O.conversions(conversion_table(SCHEDULE), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, 2 * CF)) == pytest.approx(100.0, abs=1e-6)


def test_sample_taken_at_its_own_time():
    # The held value is garbage from tick 19.5 of the slot on; a sample taken
    # one tick late reads it
    held = O.conversions(conversion_table(SCHEDULE, wrong_after=19.5), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(0.0, abs=1e-6)
    held = O.conversions(conversion_table(SCHEDULE, wrong_after=18.0), VDD)
    assert abs(S.worst(O.recovery_errors(held, VEXC, CF))) > 100


def test_hold_taken_at_the_rising_edge():
    # With hd inverted, its rising edges fall at tick 20 and every slot moves
    table = conversion_table(SCHEDULE)
    table["hd"] = VDD - table["hd"]
    with pytest.raises(O.OverloadError):
        O.figures_from(table, VDD, VEXC, CF)


# ------------------------------------------------------------------------------
# Rail margin
# ------------------------------------------------------------------------------

def test_rail_margin_known_both_sides():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    running = np.nonzero(table["time"] > held[2].hold)[0]
    table["voutp"][running[10]] = VDD - 0.07
    table["von"][running[40]] = 0.03
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn", "vop", "von")) == pytest.approx(0.03)
    table["von"][running[40]] = 0.5
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn", "vop", "von")) == pytest.approx(0.07)


def test_rail_margin_negative_past_a_rail():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    running = np.nonzero(table["time"] > held[1].hold)[0]
    table["voutn"][running[5]] = -0.53
    table["voutp"][running[6]] = VDD + 0.34
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn")) == pytest.approx(-0.53)
    table["voutn"][running[5]] = -0.2
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn")) == pytest.approx(-0.34)


def test_rail_margin_ignores_the_power_up():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    table["voutp"][5] = VDD + 1.0
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn")) == pytest.approx(0.6)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_whole_run_from_files(tmp_path):
    write_run(tmp_path, conversion_table(SCHEDULE, gains=[1, 1, 1.01, 1, 1, 1, 1]))
    result = O.figures(tmp_path, VDD)
    assert result["flag_errors"] == 0
    assert result["conversions"] == len(SCHEDULE)
    assert result["overloads"] == 4
    assert result["first_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["vout_margin_mv"] == pytest.approx(600.0)
    assert result["vo_margin_mv"] == pytest.approx(500.0)
    assert result["rail_margin_mv"] == pytest.approx(500.0)


def test_missing_params(tmp_path):
    write_run(tmp_path, conversion_table(SCHEDULE))
    (tmp_path / "params.txt").unlink()
    with pytest.raises(post.PostError):
        O.figures(tmp_path, VDD)


def test_garbled_params(tmp_path):
    write_run(tmp_path, conversion_table(SCHEDULE))
    (tmp_path / "params.txt").write_text("cf_unit 2.8e-14\nvexc zero\n")
    with pytest.raises(post.PostError):
        O.figures(tmp_path, VDD)
    (tmp_path / "params.txt").write_text("cf_unit 2.8e-10\nvexc 0.9\n")
    with pytest.raises(post.PostError):
        O.figures(tmp_path, VDD)


def test_missing_column(tmp_path):
    table = conversion_table(SCHEDULE)
    del table["over"]
    names = ["time"] + [n for n in O.COLUMNS if n != "over"]
    np.savetxt(tmp_path / "wave.txt", np.column_stack([table[n] for n in names]),
               header=" ".join(names), comments="")
    (tmp_path / "params.txt").write_text(f"cf_unit {CF}\nvexc {VEXC}\n")
    with pytest.raises(WaveError):
        O.figures(tmp_path, VDD)


def test_missing_wave(tmp_path):
    (tmp_path / "params.txt").write_text(f"cf_unit {CF}\nvexc {VEXC}\n")
    with pytest.raises(WaveError):
        O.figures(tmp_path, VDD)


def test_no_overload_fails():
    table = conversion_table([25, -25, 25])
    with pytest.raises(O.OverloadError):
        O.figures_from(table, VDD, VEXC, CF)


def test_no_recovery_fails():
    with pytest.raises(O.OverloadError):
        O.figures_from(conversion_table([25, 100, 100]), VDD, VEXC, CF)


def test_input_between_full_scale_and_overload_fails():
    with pytest.raises(O.OverloadError):
        O.conversions(conversion_table([100, 30, 25]), VDD)


def test_dc_moving_in_a_conversion_fails():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    moving = (table["time"] > held[3].hold - 10 * TICK) & (table["time"] < held[3].hold - 9 * TICK)
    table["dc"][moving] = 0.0
    with pytest.raises(O.OverloadError):
        O.conversions(table, VDD)


def test_no_hold_fails():
    table = conversion_table(SCHEDULE)
    table["hd"] = np.zeros_like(table["hd"])
    with pytest.raises(O.OverloadError):
        O.conversions(table, VDD)


def test_main_prints_figures_and_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, conversion_table(SCHEDULE))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert O.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "flag_errors = 0" in printed
    assert "rail_margin_mv = 500" in printed
    (tmp_path / "wave.txt").write_text("time valid\n0 x\n1 2\n")
    assert O.main(["--folder", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert O.main(["--folder", str(tmp_path)]) == 1
