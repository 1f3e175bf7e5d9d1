# ------------------------------------------------------------------------------
# overload.py  figures of the overload bench from its table
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cli
from . import samples as S
from .post import PostError, read_params
from .wave import WaveError, read_table

TICK = S.TICK
PERIOD = S.PERIOD
FULL_SCALE = {0: 25e-15, 1: 100e-15}
RANGE_UNITS = {0: 1, 1: 4}
COLUMNS = ("valid", "over", "vod", "dc", "range", "hd", "voutp", "voutn", "vop", "von")

# hd closes at tick 31.5 of a conversion and VALID or OVER follows one tick
# later for 19 ticks. The held value is read 17.5 ticks into that slot. dC
# moves at tick 2, so it must be still from tick 2.5 to the hold.
SLOT_DELAY = 1.0 * TICK
SLOT_CHECK = 10.0 * TICK
SAMPLE_DELAY = 18.5 * TICK
CONVERSION_START = 29.0 * TICK
CONVERSION_LENGTH = 32.0 * TICK

# Inputs between full scale and this multiple of it may be flagged either
# way, so the bench holds none there
OVERLOAD_FACTOR = 1.6


class OverloadError(PostError):
    pass


@dataclass
class Conversion:
    hold: float
    dc: float
    range: int
    valid: bool
    over: bool
    vod: float

    @property
    def overloaded(self):
        return abs(self.dc) > FULL_SCALE[self.range]


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise OverloadError(f"{when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def conversions(table, vdd):
    """Every conversion held after the first, with its flags and held value.

    The first hold after the release takes the reset level, so it is skipped.
    """
    time = table["time"]
    edges = S.rising_edges(time, table["hd"], vdd / 2)
    if len(edges) == 0:
        raise OverloadError("hd never closes in the run")

    # hd stays closed through an overloaded conversion, so the holds are the
    # period grid from its first closing, and every closing must lie on it
    holds = edges[0] + PERIOD * np.arange(int((time[-1] - edges[0]) / PERIOD) + 1)
    slips = np.abs((edges - edges[0]) / PERIOD - np.round((edges - edges[0]) / PERIOD)) * PERIOD
    if np.any(slips > 5e-9):
        raise OverloadError("hd closes off the period grid")
    if len(holds) < 2:
        raise OverloadError(f"{len(holds)} holds in the run, expected a conversion after the first")
    found = []
    for hold in holds[1:]:
        if hold + SAMPLE_DELAY > time[-1]:
            break
        start = hold - CONVERSION_START
        inside = (time >= start) & (time <= hold)
        span = table["dc"][inside]
        if span.size == 0 or span.max() - span.min() > 1e-6:
            raise OverloadError(f"dC moved during the conversion held at {hold:.4g} s")
        level = int(value_at(time, table["range"], start) > vdd / 2)
        if (value_at(time, table["range"], hold) > vdd / 2) != bool(level):
            raise OverloadError(f"RANGE moved during the conversion held at {hold:.4g} s")
        dc = value_at(time, table["dc"], start) * 1e-15
        scale = FULL_SCALE[level]
        if scale < abs(dc) < OVERLOAD_FACTOR * scale:
            raise OverloadError(f"dC of {dc * 1e15:.4g} fF at {hold:.4g} s lies between full scale "
                                f"and {OVERLOAD_FACTOR} times it")
        check = hold + SLOT_CHECK
        found.append(Conversion(
            hold=hold,
            dc=dc,
            range=level,
            valid=value_at(time, table["valid"], check) > vdd / 2,
            over=value_at(time, table["over"], check) > vdd / 2,
            vod=value_at(time, table["vod"], hold + SAMPLE_DELAY),
        ))
    if not found:
        raise OverloadError("no conversion held in the run")
    return found


def flag_errors(held):
    """Conversions with VALID high while overloaded, OVER high while normal, or neither."""
    errors = 0
    for conversion in held:
        if conversion.overloaded:
            errors += conversion.valid or not conversion.over
        else:
            errors += conversion.over or not conversion.valid
    return errors


def recovery_errors(held, vexc, cf_unit):
    """Error of the first normal sample after each overload, in % of VEXC dC/Cf."""
    errors = []
    for before, after in zip(held, held[1:]):
        if before.overloaded and not after.overloaded:
            if after.dc == 0:
                raise OverloadError(f"the sample after the overload at {before.hold:.4g} s has dC = 0")
            ideal = vexc * after.dc / (RANGE_UNITS[after.range] * cf_unit)
            errors.append(100 * (after.vod / ideal - 1))
    if not errors:
        raise OverloadError("no normal conversion follows an overload")
    return errors


def rail_margin(table, held, vdd, names):
    """Least distance of the named nodes from either rail, from the first held conversion on."""
    time = table["time"]
    running = time >= held[0].hold - CONVERSION_LENGTH
    if not np.any(running):
        raise OverloadError("no points after the first conversion starts")
    values = np.concatenate([table[name][running] for name in names])
    return min(vdd - values.max(), values.min())


def figures_from(table, vdd, vexc, cf_unit):
    held = conversions(table, vdd)
    if not any(c.overloaded for c in held):
        raise OverloadError("no overloaded conversion in the run")
    recovery = recovery_errors(held, vexc, cf_unit)
    return {
        "rail_margin_mv": 1e3 * rail_margin(table, held, vdd, ("voutp", "voutn", "vop", "von")),
        "vout_margin_mv": 1e3 * rail_margin(table, held, vdd, ("voutp", "voutn")),
        "vo_margin_mv": 1e3 * rail_margin(table, held, vdd, ("vop", "von")),
        "first_err_pct": S.worst(recovery),
        "flag_errors": flag_errors(held),
        "conversions": len(held),
        "overloads": sum(c.overloaded for c in held),
    }


def figures(folder, vdd):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    table = read_table(folder / "wave.txt", COLUMNS)
    return figures_from(table, vdd, params["vexc"], params["cf_unit"])


def main(argv=None):
    args = cli.arguments("figures of the overload bench", argv)
    return cli.report("overload", lambda: figures(args.folder, cli.supply()),
                      (PostError, S.SampleError, WaveError))


if __name__ == "__main__":
    sys.exit(main())
