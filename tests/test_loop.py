# ------------------------------------------------------------------------------
# test_loop.py  known answers of the loop-gain probe
# ------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from romer import loop
from romer.wave import read_table

G, RO, CO, RS, CL = 1e-3, 1e6, 1e-12, 10e3, 5e-12


def analytic(frequency):
    s = 2j * np.pi * frequency
    zo = RO / (1 + s * RO * CO)
    zl = RS + 1 / (s * CL)
    forward = G * zo / (1 + s * RS * CL)
    return forward * zl / (zo + zl)


def probe_answers(frequency):
    s = 2j * np.pi * frequency
    zo = RO / (1 + s * RO * CO)
    zl = RS + 1 / (s * CL)
    forward = G * zo / (1 + s * RS * CL)
    d = zo + zl * (1 + forward)
    return zl / d, -zl * (1 + forward) / d


def test_algebra_recovers_the_loop():
    frequency = np.logspace(0, 9, 200)
    v_load, i_probe = probe_answers(frequency)
    assert np.allclose(loop.loop_gain(v_load, i_probe), analytic(frequency), rtol=1e-9)


def test_phase_margin_of_a_known_loop():
    frequency = np.logspace(0, 10, 2001)
    margin, unity = loop.phase_margin(frequency, analytic(frequency))
    exact = np.abs(analytic(np.array([unity])))[0]
    assert exact == pytest.approx(1, rel=1e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(analytic(np.array([unity]))))[0], abs=0.1)


def test_single_pole_has_ninety_degrees():
    frequency = np.logspace(0, 9, 901)
    gain = 1e4 / (1 + 1j * frequency / 100)
    margin, unity = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(90, abs=0.1)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_inverted_loop_and_no_crossing_fail():
    frequency = np.logspace(0, 9, 901)
    gain = 1e4 / (1 + 1j * frequency / 100)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, -gain)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, 0.5 * np.ones(901))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, 1e4 * np.ones(901))
    with pytest.raises(loop.LoopError):
        loop.loop_gain(np.ones(3), np.ones(4))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probe_through_ngspice(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(
        "* two-pole loop with a probe\n"
        ".option num_threads=1\n"
        f"g1 x 0 c 0 {G}\n"
        f"ro x 0 {RO}\n"
        f"co x 0 {CO}\n"
        "vt y x dc 0 ac {vac}\n"
        "it 0 y dc 0 ac {iac}\n"
        f"rs y c {RS}\n"
        f"cl c 0 {CL}\n"
        "rdc c 0 1e15\n"
        ".param vac=1 iac=0\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "ac dec 100 1 10g\n"
        "let vload = v(y)\n"
        "wrdata run1.txt vload\n"
        "alterparam vac=0\n"
        "alterparam iac=1\n"
        "reset\n"
        "ac dec 100 1 10g\n"
        "let iprobe = -i(vt)\n"
        "wrdata run2.txt iprobe\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    one = read_table(tmp_path / "run1.txt", ("vload",), complex_names=("vload",))
    two = read_table(tmp_path / "run2.txt", ("iprobe",), complex_names=("iprobe",))
    gain = loop.loop_gain(one["vload"], two["iprobe"])
    frequency = one["frequency"]
    margin, unity = loop.phase_margin(frequency, gain)
    expected, expected_unity = loop.phase_margin(frequency, analytic(frequency))
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)


# ------------------------------------------------------------------------------
# Booster and follower probes
# ------------------------------------------------------------------------------

# A booster that holds the source of a cascode: the sense node f has GF and
# CF to ground and the cascode's gmc (v_f - v_b) out of it, and the booster
# drives its gate b with -GB v_f into RB and CB.
GF, CF, GMC, GB, RB, CB = 1e-5, 5e-12, 1e-3, 1e-4, 1e8, 2e-12

# A two-stage follower: v_o = A (v_r - v_o), A = gm1 Zm gm2 Zo.
GM1, RM, CM, GM2, RO2, CO2 = 1e-5, 1e7, 1e-12, 1e-3, 1e3, 1e-10


def booster_loop(frequency):
    s = 2j * np.pi * frequency
    zb = RB / (1 + s * RB * CB)
    return GB * zb * GMC / (GF + s * CF + GMC)


def follower_loop(frequency):
    s = 2j * np.pi * frequency
    return GM1 * RM / (1 + s * RM * CM) * GM2 * RO2 / (1 + s * RO2 * CO2)


def test_blackman_and_follower_algebra():
    frequency = np.logspace(0, 9, 200)
    gain = booster_loop(frequency)
    z_killed = 1 / (GF + 2j * np.pi * frequency * CF + GMC)
    z_closed = z_killed / (1 + gain)
    assert np.allclose(loop.blackman_gain(z_closed, z_killed), gain, rtol=1e-9)
    gain = follower_loop(frequency)
    assert np.allclose(loop.follower_gain(gain / (1 + gain)), gain, rtol=1e-9)


def test_blackman_and_follower_reject_bad_input():
    with pytest.raises(loop.LoopError):
        loop.blackman_gain(np.ones(3), np.ones(4))
    with pytest.raises(loop.LoopError):
        loop.blackman_gain(np.zeros(3), np.ones(3))
    with pytest.raises(loop.LoopError):
        loop.blackman_gain(np.ones(3), np.array([1, np.nan, 1]))
    with pytest.raises(loop.LoopError):
        loop.follower_gain(np.array([0.5, 1.0, 0.5]))
    with pytest.raises(loop.LoopError):
        loop.follower_gain(np.array([0.5, np.inf, 0.5]))


def run_deck(tmp_path, text):
    deck = tmp_path / "probe.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("sign", [1, -1])
def test_booster_probe_through_ngspice(tmp_path, sign):
    # sign -1 turns the booster into positive feedback
    run_deck(tmp_path,
             "* booster loop held at its output\n"
             ".option num_threads=1\n"
             f"rf f 0 {1 / GF}\n"
             f"cf f 0 {CF}\n"
             f"gc f 0 f b {GMC}\n"
             f"gb b 0 f 0 {sign * GB}\n"
             f"rb b 0 {RB}\n"
             f"cb b 0 {CB}\n"
             "chold b 0 1e-18\n"
             "iin 0 f dc 0 ac 1\n"
             ".control\n"
             "set wr_singlescale\n"
             "set wr_vecnames\n"
             "ac dec 50 10 10g\n"
             "let z = v(f)\n"
             "wrdata closed.txt z\n"
             "alter chold c = 1\n"
             "ac dec 50 10 10g\n"
             "let z = v(f)\n"
             "wrdata killed.txt z\n"
             ".endc\n"
             ".end\n")
    closed = read_table(tmp_path / "closed.txt", ("z",), complex_names=("z",))
    killed = read_table(tmp_path / "killed.txt", ("z",), complex_names=("z",))
    frequency = closed["frequency"]
    gain = loop.blackman_gain(closed["z"], killed["z"])
    if sign < 0:
        with pytest.raises(loop.LoopError):
            loop.phase_margin(frequency, gain)
        return
    assert np.allclose(gain, booster_loop(frequency), rtol=1e-4)
    margin, unity = loop.phase_margin(frequency, gain)
    expected, expected_unity = loop.phase_margin(frequency, booster_loop(frequency))
    assert margin == pytest.approx(expected, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert 60 < margin < 85


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("gm1", [GM1, GM1 / 1e3])
def test_follower_probe_through_ngspice(tmp_path, gm1):
    # gm1 / 1000 leaves a loop gain below one
    run_deck(tmp_path,
             "* two-stage follower driven at its reference node\n"
             ".option num_threads=1\n"
             "rr r 0 1e5\n"
             "cr r 0 1e-12\n"
             f"g1 0 m r o {gm1}\n"
             f"rm m 0 {RM}\n"
             f"cm m 0 {CM}\n"
             f"g2 0 o m 0 {GM2}\n"
             f"ro o 0 {RO2}\n"
             f"co o 0 {CO2}\n"
             "iin 0 r dc 0 ac 1\n"
             ".control\n"
             "set wr_singlescale\n"
             "set wr_vecnames\n"
             "ac dec 50 10 10g\n"
             "let h = v(o) / v(r)\n"
             "wrdata follow.txt h\n"
             ".endc\n"
             ".end\n")
    table = read_table(tmp_path / "follow.txt", ("h",), complex_names=("h",))
    frequency = table["frequency"]
    gain = loop.follower_gain(table["h"])
    expected = gm1 / GM1 * follower_loop(frequency)
    assert np.allclose(gain, expected, rtol=1e-4)
    if gm1 < GM1:
        with pytest.raises(loop.LoopError):
            loop.phase_margin(frequency, gain)
        return
    margin, unity = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(loop.phase_margin(frequency, expected)[0], abs=0.1)
    assert 40 < margin < 70
