# ------------------------------------------------------------------------------
# test_post_cases.py  known answers of the channel benches from tests/cases
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from romer import post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
VEXC = 0.9
CF = 27.5e-15


def ideal(dc, units):
    return VEXC * dc / (units * CF)


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


# ------------------------------------------------------------------------------
# Range toggles
# ------------------------------------------------------------------------------

# Each sample j after a change is off by error * 2^(7 - j). The voltage
# margins of voutp and voutn differ, and swap between the two cases.
@pytest.mark.parametrize("case, up, down, worst, up_last, down_last", [
    ("range_up", 0.4, 0.2, 0.4, 0.0016, -0.0008),
    ("range_down", 0.2, 0.45, 0.45, 0.0008, -0.0018),
])
def test_range_toggle_known(case, up, down, worst, up_last, down_last):
    figures = post.range_toggle(CASES / case, VDD)
    assert figures["err8_up_pct"] == pytest.approx(up, abs=1e-7)
    assert figures["err8_down_pct"] == pytest.approx(down, abs=1e-7)
    assert figures["err8_pct"] == pytest.approx(worst, abs=1e-7)
    ratio = (ideal(20e-15, 1) + down_last) / (ideal(20e-15, 4) + up_last)
    assert figures["step_ratio"] == pytest.approx(ratio, rel=1e-7)
    assert figures["rail_margin_mv"] == pytest.approx(150, abs=1e-6)


def test_range_toggle_sees_a_stuck_output(tmp_path):
    folder = copy_case("range_up", tmp_path)
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    names = lines[1].split()
    column = names.index("vod")

    # the clipped overload output stays put through both changes
    rows = [lines[0], lines[1]]
    for line in lines[2:]:
        fields = line.split()
        if float(fields[0]) > 30e-6:
            fields[column] = "1.75"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    figures = post.range_toggle(folder, VDD)
    assert figures["err8_up_pct"] == pytest.approx(100 * (1.75 - ideal(20e-15, 4)) / 0.8, rel=1e-9)
    assert figures["err8_pct"] > 50


def test_range_toggle_holds_the_overload_under_over(tmp_path):
    from romer import samples as S
    table = post.wave(CASES / "range_up", extra=("over",))
    held = S.held_samples(table, VDD)
    assert [s.over for s in held[:3]] == [True, True, False]
    assert [s.range for s in held[:3]] == [0, 0, 1]


def test_range_toggle_rejects_an_over_flag_after_the_change(tmp_path):
    folder = copy_case("range_up", tmp_path)
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    names = lines[1].split()
    valid, over = names.index("valid"), names.index("over")

    # the fifth slot after the up change carries OVER in place of VALID
    rows = [lines[0], lines[1]]
    start, stop = 3e-6 + 7 * 32 * 312.5e-9, 3e-6 + 8 * 32 * 312.5e-9
    for line in lines[2:]:
        fields = line.split()
        if start <= float(fields[0]) < stop:
            fields[over], fields[valid] = fields[valid], "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(post.PostError, match="OVER"):
        post.range_toggle(folder, VDD)


def test_range_toggle_uses_the_measured_unit(tmp_path):
    folder = copy_case("range_up", tmp_path)
    (folder / "params.txt").write_text(f"cf_unit {2 * CF}\nvexc {VEXC}\n")
    figures = post.range_toggle(folder, VDD)
    assert figures["err8_up_pct"] == pytest.approx(100 * (ideal(20e-15, 8) + 0.0032) / 0.8, rel=1e-9)


def test_range_toggle_needs_params(tmp_path):
    folder = copy_case("range_up", tmp_path)
    (folder / "params.txt").unlink()
    with pytest.raises(post.PostError):
        post.range_toggle(folder, VDD)


def test_range_toggle_rejects_a_dc_outside_the_new_range(tmp_path):
    folder = copy_case("range_up", tmp_path)
    path = folder / "wave.txt"
    text = path.read_text().replace(" 20 ", " 30 ")
    path.write_text(text)
    with pytest.raises(post.PostError, match="full scale"):
        post.range_toggle(folder, VDD)


def test_range_toggle_needs_both_changes(tmp_path):
    folder = copy_case("range_up", tmp_path)
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    column = lines[1].split().index("range")
    rows = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        if float(fields[0]) > 100e-6:
            fields[column] = "1.8"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(post.PostError, match="range changes"):
        post.range_toggle(folder, VDD)


# ------------------------------------------------------------------------------
# Offset, transfer, parasitic and channel
# ------------------------------------------------------------------------------

def test_offset_is_the_last_sample_in_millivolts():
    # the first sample holds 4.5 mV, the second -1.25 mV
    assert post.offset(CASES / "offset", VDD) == {"vod_mv": pytest.approx(-1.25, abs=1e-9)}


@pytest.mark.parametrize("case", ["transfer_top", "transfer_bottom"])
def test_transfer_known(case):
    figures = post.transfer(CASES / case, VDD)
    assert figures["sens_err_low_pct"] == pytest.approx(1.5, abs=1e-7)
    assert figures["sens_err_high_pct"] == pytest.approx(-2.0, abs=1e-7)

    # parabolas of 0.16 mV and -0.128 mV times i^2 - 10, largest at the ends
    assert figures["inl_low_pct"] == pytest.approx(100 * 15 * 0.00016 / 0.8, abs=1e-7)
    assert figures["inl_high_pct"] == pytest.approx(100 * 15 * 0.000128 / 0.8, abs=1e-7)
    assert figures["top_excursion_mv"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("case, low, high, residue", [
    ("parasitic_first", -0.5, -1.5, 1.25),
    ("parasitic_second", -1.2, 0.3, 1.5),
])
def test_parasitic_known(case, low, high, residue):
    figures = post.parasitic(CASES / case, VDD)
    assert figures["sens_err_2p_pct"] == pytest.approx(low, abs=1e-7)
    assert figures["sens_err_6p_pct"] == pytest.approx(high, abs=1e-7)
    assert figures["shift_pct"] == pytest.approx(100 * ((1 + high / 100) / (1 + low / 100) - 1), abs=1e-7)
    assert figures["estimate_residue_6p_pct"] == pytest.approx(residue, abs=1e-7)


@pytest.mark.parametrize("case, low, high, worst", [
    ("channel_high", 1.0, -2.0, -2.0),
    ("channel_low", -2.5, 1.5, -2.5),
])
def test_channel_known(case, low, high, worst):
    figures = post.channel(CASES / case, VDD)
    assert figures["gain_err_low_pct"] == pytest.approx(low, abs=1e-7)
    assert figures["gain_err_high_pct"] == pytest.approx(high, abs=1e-7)
    assert figures["gain_err_pct"] == pytest.approx(worst, abs=1e-7)
    assert figures["first_err_pct"] == pytest.approx(100 * low / 100 * ideal(25e-15, 1) / 0.8, abs=1e-7)


@pytest.mark.parametrize("bench, name", [
    ("range", "range_up"), ("offset", "offset"), ("transfer", "transfer_top"),
    ("parasitic", "parasitic_first"), ("channel", "channel_high"),
])
def test_garbled_table_fails(tmp_path, monkeypatch, bench, name):
    folder = copy_case(name, tmp_path)
    table = sorted(folder.glob("wave*.txt"))[0]
    lines = table.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    table.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main([bench, "--folder", str(folder)]) == 1
