# ------------------------------------------------------------------------------
# startup.py  reference current and settling after supply ramps
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import cli
from .wave import WaveError, read_table

# The beta multiplier gives I = 1/(8 k' R^2) with K = 4 and W/L = 4, 10 uA at
# tt and 27 C. With R from +/-15% and its temperature coefficient and k' as
# T^-1.5, the corners span 5.5 uA (ss_cold) to 17.9 uA (ff_hot). The design
# range keeps about a quarter beyond each end for what the equation leaves out.
IREF_MIN = 4e-6
IREF_MAX = 24e-6

BAND = 0.05
ARRIVAL = 0.95


class StartupError(RuntimeError):
    pass


def arrival_time(time, vsupply):
    """First time the supply reaches 95% of its final value."""
    level = ARRIVAL * vsupply[-1]
    if level <= 0:
        raise StartupError("the supply never rises")
    above = np.nonzero(vsupply >= level)[0]
    k = above[0]
    if k == 0:
        raise StartupError("the supply starts above 95% of its final value")
    share = (level - vsupply[k - 1]) / (vsupply[k] - vsupply[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def settled_time(time, current):
    """Time after which the current stays within 5% of its final value and
    inside the design range; the end of the run if it never does."""
    final = current[-1]
    inside = (np.abs(current - final) <= BAND * abs(final)) & (current >= IREF_MIN) & (current <= IREF_MAX)
    if not inside[-1]:
        return time[-1]
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return time[0]
    return time[outside[-1] + 1]


def ramp(path):
    table = read_table(path, ("vsupply", "iref"))
    time, vsupply, current = table["time"], table["vsupply"], table["iref"]
    if np.any(np.diff(time) <= 0):
        raise StartupError(f"{path}: time does not rise")
    return time, vsupply, current


def figures(folder):
    folder = Path(folder)
    fast = ramp(folder / "ramp_fast.txt")
    slow = ramp(folder / "ramp_slow.txt")

    # The fast ramp is timed from its start, so its figure holds the ramp
    # itself and stays positive for any reference. The slow ramp is timed
    # from VDD at 95%, which a live reference usually beats.
    time, vsupply, current = fast
    settle_fast = settled_time(time, current) - time[0]
    time, vsupply, current = slow
    settle_slow = settled_time(time, current) - arrival_time(time, vsupply)

    final = {"fast": fast[2][-1], "slow": slow[2][-1]}
    larger = max(abs(final["fast"]), abs(final["slow"]))
    if larger == 0:
        raise StartupError("no reference current at the end of either ramp")
    split = abs(final["fast"] - final["slow"]) / larger
    return {
        "settle_us": 1e6 * max(settle_fast, settle_slow),
        "settle_fast_us": 1e6 * settle_fast,
        "settle_slow_us": 1e6 * settle_slow,
        "iref_fast_ua": 1e6 * final["fast"],
        "iref_slow_ua": 1e6 * final["slow"],
        "ramp_split_pct": 100 * split,
    }


def judged(folder):
    """The figures, with both final currents under the one judged name."""
    result = figures(folder)
    return list(result.items()) + [("iref_ua", result["iref_fast_ua"]), ("iref_ua", result["iref_slow_ua"])]


def main(argv=None):
    args = cli.arguments("figures of the start-up bench", argv)
    return cli.report("startup", lambda: judged(args.folder), (StartupError, WaveError))


if __name__ == "__main__":
    sys.exit(main())
