# ------------------------------------------------------------------------------
# core.py  sensitivity error of the core bench from its table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import cli
from . import post
from . import samples as S
from .wave import WaveError, read_table

TICK = 312.5e-9
PERIOD = 32 * TICK

# vout is taken at tick 30.9, just before tr lets go of the hold capacitors.
# dC must be still from tick 3, before the excitation step at 5.5, to then.
SAMPLE_TICK = 30.9
STILL_FROM_TICK = 3.0

# range level, number of Cf units, full scale, periods at -FS and +FS
RANGES = {
    "low": (0, 1, 25e-15, (1, 2)),
    "high": (1, 4, 100e-15, (4, 5)),
}


class CoreError(post.PostError):
    pass


def read_params(path):
    params = post.read_params(path, ("cf_unit", "vexc", "t0"))
    if not 0.5 < params["vexc"] < 1.5:
        raise CoreError(f"{path}: vexc {params['vexc']} is not an excitation")
    return params


def read_wave(path):
    """time, vod, dc (fF) and rng columns of a wrdata table."""
    wave = read_table(path, ("vod", "dc", "rng"))
    if np.any(np.diff(wave["time"]) <= 0):
        raise CoreError(f"{path}: time does not rise")
    return wave


def at(wave, name, when):
    time = wave["time"]
    if when < time[0] or when > time[-1]:
        raise CoreError(f"{when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, wave[name]))


def conversion(wave, t0, period, level, vdd):
    """vout and dC of one period, checked for a still dC and the right range."""
    start = t0 + period * PERIOD
    taken = start + SAMPLE_TICK * TICK
    inside = (wave["time"] >= start + STILL_FROM_TICK * TICK) & (wave["time"] <= taken)
    if not np.any(inside):
        raise CoreError(f"no points in period {period}")
    dc = wave["dc"][inside]
    if dc.max() - dc.min() > 1e-6:
        raise CoreError(f"dC moves during period {period}")
    rng = wave["rng"][(wave["time"] >= start) & (wave["time"] <= taken)]
    if np.any((rng > vdd / 2) != bool(level)):
        raise CoreError(f"period {period} is not wholly in range {level}")
    return at(wave, "vod", taken), at(wave, "dc", taken) * 1e-15


def sens_error_pct(wave, params, name, vdd):
    level, units, full_scale, periods = RANGES[name]
    (v_low, dc_low), (v_high, dc_high) = (
        conversion(wave, params["t0"], period, level, vdd) for period in periods)
    for dc, expected in ((dc_low, -full_scale), (dc_high, full_scale)):
        if abs(dc - expected) > 1e-3 * full_scale:
            raise CoreError(f"{name} range: dC {dc:.4g} F where {expected:.4g} F was planned")
    slope = (v_high - v_low) / (dc_high - dc_low)
    ideal = params["vexc"] / (units * params["cf_unit"])
    return 100 * (slope / ideal - 1)


def figures(folder, vdd):
    params = read_params(Path(folder) / "params.txt")
    wave = read_wave(Path(folder) / "wave.txt")
    errors = {name: sens_error_pct(wave, params, name, vdd) for name in RANGES}
    return {
        "sens_err_pct": S.worst(errors.values()),
        "sens_err_low_pct": errors["low"],
        "sens_err_high_pct": errors["high"],
        "cf_unit_ff": params["cf_unit"] * 1e15,
    }


def main(argv=None):
    args = cli.arguments("figures of the core bench", argv)
    return cli.report("core", lambda: figures(args.folder, cli.supply()), (post.PostError, WaveError))


if __name__ == "__main__":
    sys.exit(main())
