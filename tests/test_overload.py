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


def conversion_table(schedule, flags=None, gains=None, step=20e-9, wrong_after=None, moved=None):
    """A channel table with one conversion a period from period 0 on.

    schedule holds dC in fF, low range. flags gives "valid", "over", "both" or
    "none" for each conversion, by default the right one. gains scales each
    held value against VEXC dC/Cf. A normal conversion is held from tick 31.5
    of its period, and an overloaded one leaves the last normal sample held,
    or the value in moved if given. wrong_after replaces the held value with
    garbage from that tick of the slot until the next hold.
    """
    count = len(schedule)
    if flags is None:
        flags = ["over" if abs(dc) > 25 else "valid" for dc in schedule]
    if gains is None:
        gains = [1.0] * count
    # the run ends in the slot of the last conversion, after tick 29.5
    time = np.arange(0, START + (count * 32 + 30) * TICK, step)
    tick = (time - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period

    dc = np.full_like(time, float(schedule[0]))
    valid = np.zeros_like(time)
    over = np.zeros_like(time)
    vod = np.zeros_like(time)
    ls = np.zeros_like(time)
    for k, value in enumerate(schedule):
        dc[(period == k) & (phase >= 2) | (period == k + 1) & (phase < 2)] = value
        slot = (period == k + 1) & (phase >= 2.5) & (phase < 30.5)
        if flags[k] in ("valid", "both"):
            valid[slot] = VDD
        if flags[k] in ("over", "both"):
            over[slot] = VDD
        ls[(period == k) & (phase >= 20) & (phase < 31.5)] = VDD
        from_hold = (period == k) & (phase >= 31.5) | (period > k)
        if abs(value) > 25:
            if moved is not None:
                vod[from_hold] = moved
            continue
        vod[from_hold] = VEXC * value * 1e-15 / CF * gains[k]
        if wrong_after is not None:
            vod[(period == k + 1) & (phase >= wrong_after) & (phase < 31.5)] = -9.0
    dc[period >= count] = schedule[-1]
    level = np.zeros_like(time)
    return {
        "time": time, "valid": valid, "over": over, "vod": vod, "dc": dc, "range": level,
        "voutp": np.full_like(time, 1.2), "voutn": np.full_like(time, 0.6),
        "vop": np.full_like(time, 1.3), "von": np.full_like(time, 0.5), "ls": ls,
    }


SCHEDULE = [100, 100, -25, -100, 25, 50, -25]


def write_run(folder, table, cf=CF, vexc=VEXC, columns=O.COLUMNS):
    names = ["time"] + list(columns)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "wave.txt", data, header=" ".join(names), comments="")
    (folder / "params.txt").write_text(f"cf_unit {cf}\nvexc {vexc}\n")


# ------------------------------------------------------------------------------
# Conversions and flags
# ------------------------------------------------------------------------------

def test_conversions_from_the_first_flag():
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


def test_slot_with_no_flag_stays_on_the_grid():
    # Conversion 3 raises neither flag, so it has no edge of its own
    flags = ["over" if abs(dc) > 25 else "valid" for dc in SCHEDULE]
    flags[3] = "none"
    held = O.conversions(conversion_table(SCHEDULE, flags=flags), VDD)
    assert [round(c.dc * 1e15) for c in held] == SCHEDULE
    assert O.flag_errors(held) == 1


def test_flag_off_the_grid_fails():
    table = conversion_table(SCHEDULE)
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period
    table["valid"][(period == 3) & (phase >= 31) & (phase < 31.4)] = VDD
    with pytest.raises(O.OverloadError, match="grid"):
        O.conversions(table, VDD)


def test_no_flag_fails():
    table = conversion_table(SCHEDULE)
    table["valid"][:] = 0
    table["over"][:] = 0
    with pytest.raises(O.OverloadError):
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
    # The held value is garbage from tick 30 of the slot on; a sample taken
    # one tick late reads it
    held = O.conversions(conversion_table(SCHEDULE, wrong_after=30.0), VDD)
    assert S.worst(O.recovery_errors(held, VEXC, CF)) == pytest.approx(0.0, abs=1e-6)
    held = O.conversions(conversion_table(SCHEDULE, wrong_after=29.0), VDD)
    assert abs(S.worst(O.recovery_errors(held, VEXC, CF))) > 100


# ------------------------------------------------------------------------------
# Output kept through an overload
# ------------------------------------------------------------------------------

def test_overloaded_slot_keeps_the_last_normal_sample():
    held = O.conversions(conversion_table(SCHEDULE), VDD)
    # 100 (none before), 100 (none), -25, 100 (kept -25), 25, 50 (kept 25), -25
    assert O.kept_shifts(held) == pytest.approx([0.0, 0.0], abs=1e-12)


def test_overload_taken_into_the_hold_counts():
    held = O.conversions(conversion_table(SCHEDULE, moved=1.5), VDD)
    # two overloaded slots follow a normal one, and both moved
    assert O.flag_errors(held) == 2
    assert S.worst(O.kept_shifts(held)) == pytest.approx((1.5 + 0.8) / O.OUTPUT_FULL_SCALE)


def test_droop_in_an_overloaded_slot_is_measured_not_counted():
    table = conversion_table(SCHEDULE)
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    # conversion 3 (100 fF) is read in period 4 and holds the -25 fF sample
    table["vod"][period == 4] += 0.008
    held = O.conversions(table, VDD)
    assert O.flag_errors(held) == 0
    assert S.worst(O.kept_shifts(held)) == pytest.approx(0.01, abs=1e-9)
    table["vod"][period == 4] += 0.040
    assert O.flag_errors(O.conversions(table, VDD)) == 1


# ------------------------------------------------------------------------------
# Rail margin
# ------------------------------------------------------------------------------

def test_rail_margin_known_both_sides():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    running = np.nonzero(table["time"] > held[2].slot)[0]
    table["voutp"][running[10]] = VDD - 0.07
    table["von"][running[40]] = 0.03
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn", "vop", "von")) == pytest.approx(0.03)
    table["von"][running[40]] = 0.5
    assert O.rail_margin(table, held, VDD, ("voutp", "voutn", "vop", "von")) == pytest.approx(0.07)


def test_rail_margin_negative_past_a_rail():
    table = conversion_table(SCHEDULE)
    held = O.conversions(table, VDD)
    running = np.nonzero(table["time"] > held[1].slot)[0]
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
    moving = (table["time"] > held[3].slot - 10 * TICK) & (table["time"] < held[3].slot - 9 * TICK)
    table["dc"][moving] = 0.0
    with pytest.raises(O.OverloadError):
        O.conversions(table, VDD)


def test_main_prints_figures_and_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, conversion_table(SCHEDULE))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert O.main(["overload", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "flag_errors = 0" in printed
    assert "rail_margin_mv = 500" in printed
    (tmp_path / "wave.txt").write_text("time valid\n0 x\n1 2\n")
    assert O.main(["overload", "--folder", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert O.main(["overload", "--folder", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Shock after the strobe
# ------------------------------------------------------------------------------

SHOCK = [-12, 20, 15, -20, -22]


def shock_table(decisions=(26.0, 23.5), peak=100.0):
    """Conversions 1 and 3 hold +/-20 fF at the strobe and ramp to +/-peak by
    tick 28; ls opens at the given ticks of those two conversions."""
    table = conversion_table(SHOCK)
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period
    for k, decision in zip((1, 3), decisions):
        sign = np.sign(SHOCK[k])
        rising = (period == k) & (phase >= 18.5)
        table["dc"][rising] = sign * np.minimum(20 + (phase[rising] - 18.5) * (peak - 20) / 9.5, peak)
        table["dc"][(period == k + 1) & (phase < 2)] = sign * peak
        table["over"][(period == k + 1) & (phase >= 2.5) & (phase < 30.5)] = VDD
        table["valid"][period == k + 1] = 0
        held = (period == k) & (phase >= 31.5) | (period == k + 1) & (phase < 31.5)
        table["vod"][held] = VEXC * SHOCK[k - 1] * 1e-15 / CF
        if decision is None:
            table["ls"][period == k] = 0
        else:
            table["ls"][(period == k) & (phase >= decision)] = 0
    return table


def test_shock_flagged_and_kept():
    held = O.conversions(shock_table(), VDD, moving=True)
    assert [c.overloaded for c in held] == [False, True, False, True, False]
    assert [round(c.peak * 1e15) for c in held] == [-12, 100, 15, -100, -22]
    assert O.flag_errors(held) == 0


def test_shock_needs_moving_allowed():
    with pytest.raises(O.OverloadError, match="moved"):
        O.conversions(shock_table(), VDD)


def test_shock_lead_and_flagged_dc_from_both_signs():
    table = shock_table(decisions=(26.0, 23.5))
    figures = O.shock_figures_from(table, VDD, VEXC, CF)
    # latest decision 26.0 is 5 ticks before the track ends at 31.0, where
    # dC is 20 + 7.5 * 80 / 9.5 fF
    assert figures["lead_ticks"] == pytest.approx(5.0, abs=0.05)
    assert figures["flagged_dc_ff"] == pytest.approx(20 + 7.5 * 80 / 9.5, abs=0.2)
    assert figures["flag_errors"] == 0
    figures = O.shock_figures_from(shock_table(decisions=(23.5, 26.0)), VDD, VEXC, CF)
    assert figures["lead_ticks"] == pytest.approx(5.0, abs=0.05)
    assert figures["flagged_dc_ff"] == pytest.approx(20 + 7.5 * 80 / 9.5, abs=0.2)


def test_shock_undecided_until_the_track_ends():
    # ls opening at 31.5 is the ordinary end of the level shift
    figures = O.shock_figures_from(shock_table(decisions=(31.5, 23.5)), VDD, VEXC, CF)
    assert figures["lead_ticks"] == pytest.approx(-0.5, abs=0.05)


def test_shock_decided_at_the_strobe():
    figures = O.shock_figures_from(shock_table(decisions=(None, None)), VDD, VEXC, CF)
    assert figures["lead_ticks"] == pytest.approx(12.5, abs=1e-9)


def test_shock_taken_into_the_hold_counts():
    table = shock_table()
    tick = (table["time"] - START) / TICK
    period = np.floor(tick / 32).astype(int)
    phase = tick - 32 * period
    # conversion 1 let through as a valid 1.6 V sample
    table["vod"][(period == 1) & (phase >= 31.5) | (period == 2) & (phase < 31.5)] = 1.6
    table["over"][period == 2] = 0
    table["valid"][(period == 2) & (phase >= 2.5) & (phase < 30.5)] = VDD
    held = O.conversions(table, VDD, moving=True)
    assert O.flag_errors(held) == 1


def test_shock_run_from_files(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, shock_table(), columns=O.SHOCK_COLUMNS)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert O.main(["shock", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "flag_errors = 0" in printed
    assert "lead_ticks = 5.0" in printed
    assert "rail_margin_mv = 500" in printed
    write_run(tmp_path, shock_table())
    assert O.main(["shock", "--folder", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Release from a long reset
# ------------------------------------------------------------------------------

RELEASE = [20, -10, 25, -25, 5, -15]


def release_table(schedule=RELEASE, gap=0.02, latches=(VDD, 0.0), **changes):
    """conversion_table with OUT gap below VDD and the latches (ovl, ovlv) at
    the given levels throughout."""
    table = conversion_table(schedule, **changes)
    table["outp"] = np.full_like(table["time"], VDD - gap)
    table["outn"] = np.full_like(table["time"], VDD - gap / 2)
    table["ovl"] = np.full_like(table["time"], latches[0])
    table["ovlv"] = np.full_like(table["time"], latches[1])
    return table


def release_figures(**changes):
    return O.release_figures_from(release_table(**changes), VDD, VEXC, CF, START)


def test_release_known_answer():
    figures = release_figures(gains=[1.0, 1.012, 1.0, 0.985, 1.0, 1.004])
    assert figures["flag_errors"] == 0
    assert figures["conversions"] == len(RELEASE) - 1
    assert figures["err_pct"] == pytest.approx(-1.5, abs=1e-6)


def test_release_worst_in_both_orders():
    figures = release_figures(gains=[1.0, 0.985, 1.0, 1.012, 1.0, 1.0])
    assert figures["err_pct"] == pytest.approx(-1.5, abs=1e-6)
    figures = release_figures(gains=[1.0, 1.0, 0.988, 1.0, 1.015, 1.0])
    assert figures["err_pct"] == pytest.approx(1.5, abs=1e-6)


def test_release_sees_factor_of_two_and_sign():
    assert release_figures(gains=[1, 1, 2.0, 1, 1, 1])["err_pct"] == pytest.approx(100.0, abs=1e-6)
    assert release_figures(gains=[1, 1, 1, -1.0, 1, 1])["err_pct"] == pytest.approx(-200.0, abs=1e-6)
    figures = O.release_figures_from(release_table(), VDD, VEXC, 2 * CF, START)
    assert figures["err_pct"] == pytest.approx(100.0, abs=1e-6)


def test_release_high_range_against_four_units():
    table = release_table(gains=[0.25] * len(RELEASE))
    table["range"][:] = VDD
    figures = O.release_figures_from(table, VDD, VEXC, CF, START)
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_release_leaves_out_the_first_conversion_only():
    flags = ["over", "valid", "valid", "valid", "valid", "valid"]
    figures = release_figures(flags=flags, gains=[2.0, 1, 1, 1, 1, 1])
    assert figures["flag_errors"] == 0
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-6)
    flags = ["valid", "over", "valid", "valid", "valid", "valid"]
    figures = release_figures(flags=flags, gains=[1, 2.0, 1, 1, 1, 1])
    assert figures["flag_errors"] == 1
    assert figures["err_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("flag", ["over", "none", "both"])
def test_release_each_wrong_flag_counts(flag):
    flags = ["valid"] * len(RELEASE)
    flags[4] = flag
    assert release_figures(flags=flags)["flag_errors"] == 1


def test_release_every_conversion_flagged_over():
    flags = ["over"] * len(RELEASE)
    assert release_figures(flags=flags)["flag_errors"] == len(RELEASE) - 1


def test_release_slots_from_period_zero_not_from_the_flags():
    # Conversions 0 to 2 raise no flag, so the first edge lies at conversion 3
    flags = ["none", "none", "none", "valid", "valid", "valid"]
    assert release_figures(flags=flags)["flag_errors"] == 2


def test_release_sample_taken_at_its_own_time():
    assert release_figures(wrong_after=30.0)["err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert abs(release_figures(wrong_after=29.0)["err_pct"]) > 100


def test_release_input_at_zero_or_beyond_full_scale_fails():
    for schedule in ([20, -10, 0, 5], [20, -10, 100, 5]):
        with pytest.raises(O.OverloadError):
            O.release_figures_from(release_table(schedule), VDD, VEXC, CF, START)


def test_release_run_too_short_fails():
    with pytest.raises(O.OverloadError):
        O.release_figures_from(release_table([20]), VDD, VEXC, CF, START)
    table = release_table()
    with pytest.raises(O.OverloadError):
        O.release_figures_from(table, VDD, VEXC, CF, table["time"][-1])


def test_release_state_known():
    figures = release_figures(gap=0.035, latches=(0.0, VDD))
    assert figures["rail_gap_mv"] == pytest.approx(35.0)
    assert figures["latches_set"] == 1
    assert release_figures(latches=(VDD, VDD))["latches_set"] == 2


def test_release_state_read_before_period_zero():
    # OUT leaves the rail and the latch clears at tick 31.0, after the read
    table = release_table()
    later = table["time"] > START - TICK
    table["outp"][later] = VDD / 2
    table["ovl"][later] = 0.0
    figures = O.release_figures_from(table, VDD, VEXC, CF, START)
    assert figures["rail_gap_mv"] == pytest.approx(20.0)
    table["outp"][table["time"] > START - 2 * TICK] = VDD / 2
    with pytest.raises(O.OverloadError, match="rail"):
        O.release_figures_from(table, VDD, VEXC, CF, START)


def test_release_off_the_rail_or_no_latch_fails():
    with pytest.raises(O.OverloadError, match="rail"):
        release_figures(gap=0.3)
    with pytest.raises(O.OverloadError, match="latch"):
        release_figures(latches=(0.0, 0.0))


def test_release_run_from_files(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, release_table(gains=[1, 1, 1, 1.02, 1, 1]), columns=O.RESET_COLUMNS)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert O.main(["reset", "--folder", str(tmp_path)]) == 1
    with open(tmp_path / "params.txt", "a") as params:
        params.write(f"t_zero {START}\n")
    assert O.main(["reset", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "flag_errors = 0" in printed
    assert "err_pct = 2" in printed
    assert "conversions = 5" in printed
