# ------------------------------------------------------------------------------
# test_storage.py  known answers of the offset storage figure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from romer import post
from romer import samples as S
from romer.wave import WaveError

from test_samples import CF, VDD, VEXC, synthetic

SCHEDULE = [(0, 0), (0, 0), (0, 0), (25, 0)]


def write_run(folder, name, offset=0.0, gain=1.0, first_offset=None):
    table = synthetic(SCHEDULE, gain=gain, offset=offset)
    if first_offset is not None:
        # the first held sample alone carries another offset
        edges = S.rising_edges(table["time"], table["valid"], VDD / 2)
        first = (table["time"] >= edges[0]) & (table["time"] < edges[0] + 31 * S.TICK)
        table["vod"] = np.where(first, first_offset, table["vod"])
    names = ("time", "valid", "over", "vod", "dc", "range")
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / name, rows, header=" ".join(names), comments="")


def write_params(folder, vos="5"):
    lines = [f"cf_unit {CF}", f"vexc {VEXC}"]
    if vos is not None:
        lines.append(f"vos_mv {vos}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")


def test_gain_known(tmp_path):
    write_params(tmp_path)
    write_run(tmp_path, "wave_0mv.txt", offset=0.2e-3)
    write_run(tmp_path, "wave_5mv.txt", offset=1.7e-3)
    figures = post.storage(tmp_path, VDD)
    assert figures["vos_gain"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vod_0_mv"] == pytest.approx(0.2, abs=1e-6)


def test_sign_and_input_step_are_kept(tmp_path):
    write_params(tmp_path, vos="-2.5")
    write_run(tmp_path, "wave_0mv.txt")
    write_run(tmp_path, "wave_-2.5mv.txt", offset=1.5e-3)
    assert post.storage(tmp_path, VDD)["vos_gain"] == pytest.approx(-0.6, abs=1e-6)


def test_last_zero_sample_is_used(tmp_path):
    write_params(tmp_path)
    write_run(tmp_path, "wave_0mv.txt")
    write_run(tmp_path, "wave_5mv.txt", offset=1e-3, first_offset=0.1)
    assert post.storage(tmp_path, VDD)["vos_gain"] == pytest.approx(0.2, abs=1e-6)


def test_worst_full_scale_error_either_run(tmp_path):
    write_params(tmp_path)
    write_run(tmp_path, "wave_0mv.txt", gain=1.01)
    write_run(tmp_path, "wave_5mv.txt", gain=0.97)
    assert post.storage(tmp_path, VDD)["fs_err_pct"] == pytest.approx(-3.0, abs=1e-3)
    write_run(tmp_path, "wave_0mv.txt", gain=0.97)
    write_run(tmp_path, "wave_5mv.txt", gain=1.01)
    assert post.storage(tmp_path, VDD)["fs_err_pct"] == pytest.approx(-3.0, abs=1e-3)


def test_dead_channel_fails(tmp_path):
    write_params(tmp_path)
    write_run(tmp_path, "wave_0mv.txt", gain=0.0)
    write_run(tmp_path, "wave_5mv.txt", gain=0.0)
    with pytest.raises(post.PostError):
        post.storage(tmp_path, VDD)


def test_missing_input_step_fails(tmp_path):
    write_params(tmp_path, vos=None)
    write_run(tmp_path, "wave_0mv.txt")
    with pytest.raises(post.PostError):
        post.storage(tmp_path, VDD)


def test_missing_run_fails(tmp_path):
    write_params(tmp_path)
    write_run(tmp_path, "wave_0mv.txt")
    with pytest.raises(WaveError):
        post.storage(tmp_path, VDD)
