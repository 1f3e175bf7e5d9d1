# ------------------------------------------------------------------------------
# stability.py  phase margins from the stability bench tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from . import cli
from .loop import LoopError, blackman_gain, follower_gain, loop_gain, phase_margin
from .wave import WaveError, read_table

CASES = ("az2", "az6", "es2", "es6", "ls2", "ls6")


def complex_table(path, names):
    return read_table(path, names, complex_names=names)


def margin(frequency, gain, case):
    try:
        return phase_margin(frequency, gain)
    except LoopError as error:
        raise LoopError(f"{case}: {error}") from None


def margins(folder):
    folder = Path(folder)
    figures = {}

    names = tuple(f"v{case}" for case in CASES)
    voltage = complex_table(folder / "dm_voltage.txt", names)
    current = complex_table(folder / "dm_current.txt", tuple(f"i{case}" for case in CASES))
    frequency = voltage["frequency"]
    for case in CASES:
        gain = loop_gain(voltage[f"v{case}"], current[f"i{case}"])
        figures[f"pm_dm_{case}_deg"], figures[f"fu_dm_{case}_mhz"] = margin(frequency, gain, f"differential {case}")

    # Blackman: the closed-loop impedance is the killed one over 1 + T
    names = tuple(f"z{case}" for case in CASES)
    closed = complex_table(folder / "cm_closed.txt", names)
    killed = complex_table(folder / "cm_killed.txt", names)
    for case in CASES:
        gain = killed[f"z{case}"] / closed[f"z{case}"] - 1
        figures[f"pm_cm_{case}_deg"], figures[f"fu_cm_{case}_mhz"] = margin(frequency, gain, f"common mode {case}")

    voltage = complex_table(folder / "sh_voltage.txt", ("vhold", "vtrack"))
    current = complex_table(folder / "sh_current.txt", ("ihold", "itrack"))
    for case in ("hold", "track"):
        gain = loop_gain(voltage[f"v{case}"], current[f"i{case}"])
        figures[f"pm_sh_{case}_deg"], figures[f"fu_sh_{case}_mhz"] = margin(frequency, gain, f"buffer {case}")

    # boosters, by Blackman at the fold node
    for side in ("n", "p"):
        closed = complex_table(folder / f"boost_{side}_closed.txt", names)
        killed = complex_table(folder / f"boost_{side}_killed.txt", names)
        for case in CASES:
            gain = blackman_gain(closed[f"z{case}"], killed[f"z{case}"])
            figures[f"pm_boost_{side}_{case}_deg"], figures[f"fu_boost_{side}_{case}_mhz"] = \
                margin(closed["frequency"], gain, f"booster {side} {case}")

    # VCM buffer, from its closed-loop transfer
    follow = complex_table(folder / "vcm_follow.txt", tuple(f"h{case}" for case in CASES))
    for case in CASES:
        gain = follower_gain(follow[f"h{case}"])
        figures[f"pm_vcm_{case}_deg"], figures[f"fu_vcm_{case}_mhz"] = \
            margin(follow["frequency"], gain, f"VCM buffer {case}")

    for name in list(figures):
        if name.startswith("fu_"):
            figures[name] /= 1e6
    figures["pm_ca_deg"] = min(figures[f"pm_dm_{case}_deg"] for case in CASES)
    figures["pm_cm_deg"] = min(figures[f"pm_cm_{case}_deg"] for case in CASES)
    figures["pm_sh_deg"] = min(figures["pm_sh_hold_deg"], figures["pm_sh_track_deg"])
    figures["pm_boost_deg"] = min(figures[f"pm_boost_{side}_{case}_deg"] for side in ("n", "p") for case in CASES)
    figures["pm_vcm_deg"] = min(figures[f"pm_vcm_{case}_deg"] for case in CASES)
    return figures


def main(argv=None):
    args = cli.arguments("phase margins of the stability bench", argv)
    return cli.report("stability", lambda: margins(args.folder), (LoopError, WaveError, OSError), "{:.5g}")


if __name__ == "__main__":
    sys.exit(main())
