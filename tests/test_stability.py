# ------------------------------------------------------------------------------
# test_stability.py  known answers of the stability bench figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from romer import stability
from romer.loop import LoopError, phase_margin

FREQUENCY = np.logspace(3, 9.5, 651)


def two_pole(second_pole):
    s = 1j * FREQUENCY
    return 1e4 / ((1 + s / 1e3) * (1 + s / second_pole))


def write_complex(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for k, frequency in enumerate(FREQUENCY):
            values = [frequency]
            for name in names:
                values += [columns[name][k].real, columns[name][k].imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_bench(folder, dm, cm, sh, boost_n=None, boost_p=None, vcm=None):
    """Tables whose loops are the given loop-gain vectors (no shunt current)."""
    boost_n = boost_n or loops([3e7] * 6)
    boost_p = boost_p or loops([3e7] * 6)
    vcm = vcm or loops([3e7] * 6)
    write_complex(folder / "dm_voltage.txt", {f"v{c}": -gain / (1 + gain) for c, gain in dm.items()})
    write_complex(folder / "dm_current.txt", {f"i{c}": np.zeros_like(gain) for c, gain in dm.items()})
    write_complex(folder / "cm_closed.txt", {f"z{c}": np.ones_like(gain) for c, gain in cm.items()})
    write_complex(folder / "cm_killed.txt", {f"z{c}": 1 + gain for c, gain in cm.items()})
    write_complex(folder / "sh_voltage.txt", {f"v{c}": -gain / (1 + gain) for c, gain in sh.items()})
    write_complex(folder / "sh_current.txt", {f"i{c}": np.zeros_like(gain) for c, gain in sh.items()})
    for side, boost in (("n", boost_n), ("p", boost_p)):
        write_complex(folder / f"boost_{side}_closed.txt", {f"z{c}": 2 / (1 + gain) for c, gain in boost.items()})
        write_complex(folder / f"boost_{side}_killed.txt", {f"z{c}": 2 * np.ones_like(gain) for c, gain in boost.items()})
    write_complex(folder / "vcm_follow.txt", {f"h{c}": gain / (1 + gain) for c, gain in vcm.items()})


def loops(poles):
    return {case: two_pole(pole) for case, pole in zip(stability.CASES, poles)}


def expected(pole):
    return phase_margin(FREQUENCY, two_pole(pole))[0]


@pytest.mark.parametrize("order", [1, -1])
def test_each_case_and_the_worst(tmp_path, order):
    poles = [3e7, 1e7, 5e7, 8e7, 2e8, 6e7][::order]
    sh = [2e7, 9e6][::order]
    write_bench(tmp_path, loops(poles), loops(poles[::-1]),
                {"hold": two_pole(sh[0]), "track": two_pole(sh[1])},
                boost_n=loops([4e7] * 6), boost_p=loops(poles), vcm=loops(poles[::-1]))
    figures = stability.margins(tmp_path)
    for case, pole in zip(stability.CASES, poles):
        assert figures[f"pm_dm_{case}_deg"] == pytest.approx(expected(pole), abs=0.05)
        assert figures[f"pm_boost_p_{case}_deg"] == pytest.approx(expected(pole), abs=0.05)
    assert figures["pm_ca_deg"] == pytest.approx(expected(1e7), abs=0.05)
    assert figures["pm_cm_deg"] == pytest.approx(expected(1e7), abs=0.05)
    assert figures["pm_sh_deg"] == pytest.approx(expected(9e6), abs=0.05)
    assert figures["pm_boost_deg"] == pytest.approx(expected(1e7), abs=0.05)
    assert figures["pm_vcm_deg"] == pytest.approx(expected(1e7), abs=0.05)
    assert 40 < figures["pm_ca_deg"] < 60


@pytest.mark.parametrize("worse", ["n", "p"])
def test_worse_booster_is_taken(tmp_path, worse):
    poles = {"n": [4e7] * 6, "p": [4e7] * 6}
    poles[worse] = [4e7, 4e7, 4e7, 8e6, 4e7, 4e7]
    write_bench(tmp_path, loops([3e7] * 6), loops([3e7] * 6), {"hold": two_pole(2e7), "track": two_pole(2e7)},
                boost_n=loops(poles["n"]), boost_p=loops(poles["p"]))
    figures = stability.margins(tmp_path)
    assert figures[f"pm_boost_{worse}_es6_deg"] == pytest.approx(expected(8e6), abs=0.05)
    assert figures["pm_boost_deg"] == pytest.approx(expected(8e6), abs=0.05)


TABLES = ["dm_voltage", "dm_current", "cm_closed", "cm_killed", "sh_voltage", "sh_current",
          "boost_n_closed", "boost_n_killed", "boost_p_closed", "boost_p_killed", "vcm_follow"]


@pytest.mark.parametrize("table", TABLES)
def test_missing_table_fails(tmp_path, table):
    write_bench(tmp_path, loops([3e7] * 6), loops([3e7] * 6), {"hold": two_pole(2e7), "track": two_pole(2e7)})
    assert stability.main(["--folder", str(tmp_path)]) == 0
    (tmp_path / f"{table}.txt").unlink()
    assert stability.main(["--folder", str(tmp_path)]) == 1


def test_dead_booster_and_buffer_fail_with_their_names(tmp_path):
    dead = loops([3e7] * 6)
    dead["az2"] = np.full(len(FREQUENCY), 1e-3 + 0j)
    write_bench(tmp_path, loops([3e7] * 6), loops([3e7] * 6), {"hold": two_pole(2e7), "track": two_pole(2e7)},
                boost_p=dead)
    with pytest.raises(LoopError, match="booster p az2"):
        stability.margins(tmp_path)
    write_bench(tmp_path, loops([3e7] * 6), loops([3e7] * 6), {"hold": two_pole(2e7), "track": two_pole(2e7)},
                vcm=dead)
    with pytest.raises(LoopError, match="VCM buffer az2"):
        stability.margins(tmp_path)


def test_loop_that_never_crosses_fails_with_its_name(tmp_path):
    dm = loops([3e7] * 6)
    dm["es6"] = np.full(len(FREQUENCY), 0.5 + 0j)
    write_bench(tmp_path, dm, loops([3e7] * 6), {"hold": two_pole(2e7), "track": two_pole(2e7)})
    with pytest.raises(LoopError, match="es6"):
        stability.margins(tmp_path)
