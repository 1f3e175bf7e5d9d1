# ------------------------------------------------------------------------------
# test_noisebench.py  known answers of the channel noise estimate
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from romer import noise, noisebench

FREQUENCY = np.logspace(0, 10, 201)


def lorentzian(variance, corner):
    """One-sided density whose integral is variance (a first-order roll-off)."""
    return variance * 4 / (2 * np.pi * corner) / (1 + (FREQUENCY / corner) ** 2)


def write_spectrum(path, total, parts):
    names = ["frequency", "onoise_spectrum"] + list(parts)
    columns = [FREQUENCY, total] + [parts[name] for name in parts]
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(names) + "\n")
        for row in zip(FREQUENCY, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_phases(folder, az=1e-8, level=4e-8, hold=9e-8, flicker=0.0):
    corner = 2e6
    thermal = lorentzian(az, corner)
    fl = flicker / FREQUENCY / (1 + (FREQUENCY / 1e4) ** 2)
    write_spectrum(folder / "az.txt", thermal + fl,
                   {"onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": fl,
                    "onoise_rbias_1overf": np.zeros_like(fl)})
    for name, value in (("level", level), ("hold", hold)):
        spectrum = lorentzian(value, corner)
        write_spectrum(folder / f"{name}.txt", spectrum, {"onoise_r1_1overf": np.zeros_like(spectrum)})
    (folder / "capacitance.txt").write_text("cside 2.2e-12\ncunit 28e-15\n")


def test_lorentzian_integrates_to_its_variance():
    assert noise.variance(FREQUENCY, lorentzian(3e-8, 2e6)) == pytest.approx(3e-8, rel=0.01, abs=0)


def test_estimate_known_answer(tmp_path):
    write_phases(tmp_path)
    total, density, cside, cunit = noisebench.estimate(tmp_path)
    expected = (2.2e-12 / 0.9) ** 2 * 1e-8 + (28e-15 / 0.9) ** 2 * (4e-8 + 9e-8)
    assert total == pytest.approx(np.sqrt(2 * expected / 100e3), rel=0.02, abs=0)
    assert density["az"] == pytest.approx(np.sqrt(2 * (2.2e-12 / 0.9) ** 2 * 1e-8 / 100e3), rel=0.02, abs=0)
    assert density["flicker"] == pytest.approx(0, abs=1e-22)


def test_flicker_is_split_and_cancelled(tmp_path):
    write_phases(tmp_path, flicker=1e-10)
    frequency, total, thermal, flicker = noisebench.spectrum(tmp_path / "az.txt")
    assert np.allclose(thermal + flicker, total)
    _, density, _, _ = noisebench.estimate(tmp_path)
    plain = (2.2e-12 / 0.9) ** 2 * noise.variance(frequency, flicker)
    residue = (density["flicker"] ** 2) * 100e3 / 2
    assert 0 < residue < 0.2 * plain


def test_missing_flicker_columns_fail(tmp_path):
    write_spectrum(tmp_path / "az.txt", lorentzian(1e-8, 2e6), {})
    with pytest.raises(noisebench.BenchError):
        noisebench.spectrum(tmp_path / "az.txt")


@pytest.mark.parametrize("text", ["cside 2.2e-12\n", "cside x\ncunit 28e-15\n", "cside 0\ncunit 28e-15\n"])
def test_garbled_capacitance_fails(tmp_path, text):
    (tmp_path / "capacitance.txt").write_text(text)
    with pytest.raises((noisebench.BenchError, ValueError)):
        noisebench.capacitances(tmp_path / "capacitance.txt")


def test_missing_phase_table_fails(tmp_path):
    write_phases(tmp_path)
    (tmp_path / "hold.txt").unlink()
    with pytest.raises(Exception):
        noisebench.estimate(tmp_path)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noisebench.main() == 1


# ------------------------------------------------------------------------------
# Parts of similar size
# ------------------------------------------------------------------------------

# Every comparison of a capacitance or a density sets abs=0, because
# pytest.approx otherwise accepts anything within 1e-12 of a value in the
# femto or atto range.

CSIDE = 2.2e-12
CUNIT = 28e-15


def part(capacitance, variance_v2):
    return np.sqrt(2 * (capacitance / 0.9) ** 2 * variance_v2 / 100e3)


def test_each_part_known_answer(tmp_path):
    # az 1e-10 V^2 on 2.2 pF is matched by level and hold of about 6e-7 V^2
    # on one 28 fF unit, so every part is of one size and each is asserted
    write_phases(tmp_path, az=1e-10, level=4e-7, hold=9e-7)
    total, density, cside, cunit = noisebench.estimate(tmp_path)
    assert (cside, cunit) == (pytest.approx(CSIDE, abs=0), pytest.approx(CUNIT, abs=0))
    expected = {"az": part(CSIDE, 1e-10), "level": part(CUNIT, 4e-7), "hold": part(CUNIT, 9e-7)}
    for name, value in expected.items():
        assert density[name] == pytest.approx(value, rel=0.02, abs=0), name
    assert density["flicker"] == pytest.approx(0, abs=1e-24)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in expected.values())), rel=0.02, abs=0)
    assert total > 1.3 * max(expected.values())


def test_az_takes_the_thermal_part_only(tmp_path):
    write_phases(tmp_path, az=1e-10, flicker=1e-9)
    _, density, _, _ = noisebench.estimate(tmp_path)
    assert density["az"] == pytest.approx(part(CSIDE, 1e-10), rel=0.02, abs=0)


def test_flicker_residue_over_the_sample_delay(tmp_path):
    # The residue of a 1/f density k/f after a difference of two samples tau
    # apart, from an independent fine integral
    write_phases(tmp_path, az=1e-10, flicker=1e-9)
    frequency, _, _, flicker = noisebench.spectrum(tmp_path / "az.txt")
    tau = 26.5 * 312.5e-9
    fine = np.logspace(0, 10, 200001)
    density = np.interp(np.log(fine), np.log(frequency), flicker)
    residue = np.trapezoid(density * 4 * np.sin(np.pi * fine * tau) ** 2, fine)
    _, parts, _, _ = noisebench.estimate(tmp_path)
    assert parts["flicker"] == pytest.approx(part(CSIDE, residue), rel=0.03, abs=0)


def test_deck_holds_the_specified_parasitic():
    for phase in noisebench.PHASES:
        text = noisebench.deck(phase, "header", "netlist", "root")
        assert "xsen  PM S1 S2 DC sensor cpar=2p" in text.splitlines()


# ------------------------------------------------------------------------------
# Capacitance measure through ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c1, c2, cu", [(2.4e-12, 2.4e-12, 28e-15), (2.4e-12, 3.0e-12, 112e-15)])
def test_capacitance_measure_known_answer(tmp_path, c1, c2, cu):
    deck = ["capacitance measure on known capacitors", ".option num_threads=1",
            f"c1 S1 0 {c1}", f"c2 S2 0 {c2}", f"ccu cu 0 {cu}", ".control"]
    deck += noisebench.CAPACITANCE_RUN + [".endc"] + noisebench.CAPACITANCE_SOURCES + [".end", ""]
    (tmp_path / "cap.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    cside, cunit = noisebench.capacitances(tmp_path / "capacitance.txt")
    # one side's worth: the series pair is counted twice
    assert cside == pytest.approx(2 / (1 / c1 + 1 / c2), rel=0.01, abs=0)
    assert cunit == pytest.approx(cu, rel=0.01, abs=0)


# ------------------------------------------------------------------------------
# Phase table against the sequencer
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("AZI", "AZ", "REE", "RE", "X", "LS", "RNG",
         "TREA", "TRA", "HDEA", "HDA", "TREB", "TRB", "HDEB", "HDB")


def sequencer_levels(tmp_path):
    """Levels of every phase output each tenth of a tick, from Icarus."""
    image = tmp_path / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/seq.sv"),
                    str(ROOT / "tests/cases/phase_levels/levels_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    levels = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "level":
            levels[int(fields[1])] = tuple(int(value) for value in fields[2:])
    if len(levels) < 300:
        raise AssertionError(f"the level testbench printed {len(levels)} instants")
    return levels


def test_phase_table_is_the_sequencer_state(tmp_path):
    assert noisebench.LOGIC == NAMES
    levels = sequencer_levels(tmp_path)
    for phase, tick in noisebench.SAMPLED_AT.items():
        assert noisebench.PHASES[phase] == levels[round(10 * tick)], phase


def test_phase_check_sees_a_moved_row(tmp_path):
    levels = sequencer_levels(tmp_path)
    assert noisebench.PHASES["az"] != levels[round(10 * noisebench.SAMPLED_AT["level"])]
    assert noisebench.PHASES["level"] != levels[round(10 * noisebench.SAMPLED_AT["az"])]
