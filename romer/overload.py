# ------------------------------------------------------------------------------
# overload.py  figures of the overload, shock and reset benches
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
OUTPUT_FULL_SCALE = S.FULL_SCALE
COLUMNS = ("valid", "over", "vod", "dc", "range", "voutp", "voutn", "vop", "von")
SHOCK_COLUMNS = COLUMNS + ("ls",)
RESET_COLUMNS = COLUMNS + ("outp", "outn", "ovl", "ovlv")

# A conversion's flags, VALID or OVER, rise at tick 2.5 of the next period and
# fall at 30.5. Its excitation runs from tick 5.5 to 31.5 and the hold changes
# pairs at 31.5, so the held value is read at tick 29.5 of the slot. dC moves
# at tick 2, inside the sample phase, and must then be still to the hold
# unless the bench is a shock.
SLOT_CHECK = 10.0 * TICK
FLAG_RISE = 2.5 * TICK
SAMPLE_DELAY = 27.0 * TICK
CONVERSION_START = 32.0 * TICK
CONVERSION_END = 3.0 * TICK
CONVERSION_LENGTH = 34.5 * TICK

# The level shift ends where the tracking pair leaves vout, at tick 31.0, and
# ls opens half a tick later unless a decision opened it earlier
TRACK_END = 3.5 * TICK
LS_END = 3.0 * TICK
STROBE = 18.5

# The reset bench releases the channel with both hold buffers within this of
# VDD and an overload latch set, read at tick 30.5 before period 0
RAIL_BAND = 0.1
STALE_READ = -1.5 * TICK

# Inputs between full scale and this multiple of it may be flagged either
# way, so the benches hold none there
OVERLOAD_FACTOR = 1.6

# An overloaded slot holds the last normal sample, less its droop. A move of
# this share of the output full scale means that the hold took the overload.
KEPT_LIMIT = 0.05


class OverloadError(PostError):
    pass


@dataclass
class Conversion:
    slot: float
    dc: float
    range: int
    valid: bool
    over: bool
    vod: float
    peak: float = 0.0

    @property
    def overloaded(self):
        return abs(self.peak or self.dc) > FULL_SCALE[self.range]


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise OverloadError(f"{when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def slots(table, vdd):
    """Start of every slot on the period grid of the first VALID or OVER edge."""
    time = table["time"]
    flagged = np.maximum(table["valid"], table["over"])
    edges = S.rising_edges(time, flagged, vdd / 2)
    if len(edges) == 0:
        raise OverloadError("neither VALID nor OVER rises in the run")

    # A slot with neither flag has no edge, so the slots come from the grid,
    # and every edge must lie on it
    places = (edges - edges[0]) / PERIOD
    if np.any(np.abs(places - np.round(places)) * PERIOD > 5e-9):
        raise OverloadError("VALID or OVER rises off the period grid")
    count = int((time[-1] - edges[0] - SAMPLE_DELAY) / PERIOD) + 1
    return edges[0] + PERIOD * np.arange(max(count, 0))


def conversions(table, vdd, moving=False, grid=None):
    """Every conversion read in its slot, with its flags and held value.

    The slots lie on the grid of the first flag edge, or at the times in grid.
    With moving set, dC may move during a conversion, which is then judged
    by its largest magnitude between tick 2.5 and the hold.
    """
    time = table["time"]
    found = []
    for slot in slots(table, vdd) if grid is None else grid:
        start, end = slot - CONVERSION_START, slot - CONVERSION_END
        if start < time[0]:
            raise OverloadError(f"the conversion read at {slot:.4g} s starts before the run")
        inside = (time >= start) & (time <= end)
        span = np.concatenate([table["dc"][inside], [value_at(time, table["dc"], t) for t in (start, end)]])
        if not moving and span.max() - span.min() > 1e-6:
            raise OverloadError(f"dC moved during the conversion read at {slot:.4g} s")
        level = int(value_at(time, table["range"], start) > vdd / 2)
        if (value_at(time, table["range"], end) > vdd / 2) != bool(level):
            raise OverloadError(f"RANGE moved during the conversion read at {slot:.4g} s")
        dc = value_at(time, table["dc"], start) * 1e-15
        peak = span[np.argmax(np.abs(span))] * 1e-15 if moving else 0.0
        scale = FULL_SCALE[level]
        if scale < abs(peak or dc) < OVERLOAD_FACTOR * scale:
            raise OverloadError(f"dC of {(peak or dc) * 1e15:.4g} fF at {slot:.4g} s lies between full "
                                f"scale and {OVERLOAD_FACTOR} times it")
        check = slot + SLOT_CHECK
        found.append(Conversion(
            slot=slot,
            dc=dc,
            range=level,
            valid=value_at(time, table["valid"], check) > vdd / 2,
            over=value_at(time, table["over"], check) > vdd / 2,
            vod=value_at(time, table["vod"], slot + SAMPLE_DELAY),
            peak=peak,
        ))
    if not found:
        raise OverloadError("no conversion read in the run")
    return found


def kept_shifts(held):
    """Move of the held output in each overloaded slot from the last normal
    sample, as a share of the output full scale."""
    shifts = []
    last = None
    for conversion in held:
        if not conversion.overloaded:
            last = conversion.vod
        elif last is not None:
            shifts.append((conversion.vod - last) / OUTPUT_FULL_SCALE)
    return shifts


def flag_errors(held):
    """Conversions with VALID high while overloaded, OVER high while normal,
    neither, or an overloaded slot whose output left the last normal sample."""
    errors = 0
    last = None
    for conversion in held:
        if conversion.overloaded:
            moved = last is not None and abs(conversion.vod - last) > KEPT_LIMIT * OUTPUT_FULL_SCALE
            errors += conversion.valid or not conversion.over or moved
        else:
            errors += conversion.over or not conversion.valid
            last = conversion.vod
    return errors


def sample_error(conversion, vexc, cf_unit):
    """Error of a held sample in % of VEXC dC/Cf."""
    ideal = vexc * conversion.dc / (RANGE_UNITS[conversion.range] * cf_unit)
    return 100 * (conversion.vod / ideal - 1)


def recovery_errors(held, vexc, cf_unit):
    """Error of the first normal sample after each overload, in % of VEXC dC/Cf."""
    errors = []
    for before, after in zip(held, held[1:]):
        if before.overloaded and not after.overloaded:
            if after.dc == 0:
                raise OverloadError(f"the sample after the overload at {before.slot:.4g} s has dC = 0")
            errors.append(sample_error(after, vexc, cf_unit))
    if not errors:
        raise OverloadError("no normal conversion follows an overload")
    return errors


def rail_margin(table, held, vdd, names):
    """Least distance of the named nodes from either rail, from the first
    conversion read on."""
    time = table["time"]
    running = time >= held[0].slot - CONVERSION_LENGTH
    if not np.any(running):
        raise OverloadError("no points after the first conversion starts")
    values = np.concatenate([table[name][running] for name in names])
    return min(vdd - values.max(), values.min())


def decision_leads(table, held, vdd):
    """For each moving overload, the time from the decision that opened ls to
    the end of the track, in ticks, and dC at that decision."""
    time = table["time"]
    leads = []
    for conversion in held:
        if not (conversion.overloaded and conversion.peak and conversion.peak != conversion.dc):
            continue
        window = (time >= conversion.slot - CONVERSION_START) & (time <= conversion.slot - LS_END / 2)
        falls = S.rising_edges(time[window], vdd - table["ls"][window], vdd / 2)
        if len(falls) == 0 and table["ls"][window].max() < vdd / 2:
            # decided at the strobe, so ls never closed
            fall = conversion.slot - CONVERSION_LENGTH + STROBE * TICK
        elif len(falls) == 0:
            raise OverloadError(f"ls never opens in the conversion read at {conversion.slot:.4g} s")
        else:
            fall = falls[-1]
        leads.append(((conversion.slot - TRACK_END - fall) / TICK, value_at(time, table["dc"], fall)))
    if not leads:
        raise OverloadError("no overload moves during its conversion")
    return leads


def figures_from(table, vdd, vexc, cf_unit, moving=False):
    held = conversions(table, vdd, moving=moving)
    if not any(c.overloaded for c in held):
        raise OverloadError("no overloaded conversion in the run")
    recovery = recovery_errors(held, vexc, cf_unit)
    kept = kept_shifts(held)
    return {
        "rail_margin_mv": 1e3 * rail_margin(table, held, vdd, ("voutp", "voutn", "vop", "von")),
        "vout_margin_mv": 1e3 * rail_margin(table, held, vdd, ("voutp", "voutn")),
        "vo_margin_mv": 1e3 * rail_margin(table, held, vdd, ("vop", "von")),
        "first_err_pct": S.worst(recovery),
        "flag_errors": flag_errors(held),
        "kept_shift_pct": 100 * S.worst(kept) if kept else 0.0,
        "conversions": len(held),
        "overloads": sum(c.overloaded for c in held),
    }


def shock_figures_from(table, vdd, vexc, cf_unit):
    figures = figures_from(table, vdd, vexc, cf_unit, moving=True)
    leads = decision_leads(table, conversions(table, vdd, moving=True), vdd)
    figures["lead_ticks"] = min(lead for lead, _ in leads)
    figures["flagged_dc_ff"] = max(abs(dc) for _, dc in leads)
    return figures


def release_grid(table, t_zero):
    """Slots of conversions 0 on, where period 0 starts at t_zero."""
    last = table["time"][-1] - SAMPLE_DELAY - t_zero - PERIOD - FLAG_RISE
    if last < 0:
        raise OverloadError("the run ends before conversion 0 is read")
    return t_zero + PERIOD + FLAG_RISE + PERIOD * np.arange(int(last / PERIOD) + 1)


def release_state(table, vdd, t_zero):
    """OUT's distance from VDD and the overload latches set at the release,
    where a stale latch would be read."""
    time = table["time"]
    when = t_zero + STALE_READ
    gap = vdd - min(value_at(time, table[name], when) for name in ("outp", "outn"))
    latches = sum(value_at(time, table[name], when) > vdd / 2 for name in ("ovl", "ovlv"))
    if gap > RAIL_BAND:
        raise OverloadError(f"OUT is {1e3 * gap:.4g} mV below VDD at the release, not at the rail")
    if latches == 0:
        raise OverloadError("no overload latch is set at the release")
    return gap, latches


def release_figures_from(table, vdd, vexc, cf_unit, t_zero):
    """Flag errors and worst error against VEXC dC/Cf of every conversion
    after the first complete one since the release."""
    gap, latches = release_state(table, vdd, t_zero)
    held = conversions(table, vdd, grid=release_grid(table, t_zero))[1:]
    if not held:
        raise OverloadError("no conversion after the first is read")
    if any(c.overloaded or c.dc == 0 for c in held):
        raise OverloadError("the release bench holds an input at zero or beyond full scale")
    return {
        "flag_errors": flag_errors(held),
        "err_pct": S.worst([sample_error(c, vexc, cf_unit) for c in held]),
        "conversions": len(held),
        "rail_gap_mv": 1e3 * gap,
        "latches_set": latches,
    }


def figures(folder, vdd, bench="overload"):
    folder = Path(folder)
    if bench == "reset":
        params = read_params(folder / "params.txt", ("cf_unit", "vexc", "t_zero"))
        table = read_table(folder / "wave.txt", RESET_COLUMNS)
        return release_figures_from(table, vdd, params["vexc"], params["cf_unit"], params["t_zero"])
    params = read_params(folder / "params.txt")
    if bench == "shock":
        table = read_table(folder / "wave.txt", SHOCK_COLUMNS)
        return shock_figures_from(table, vdd, params["vexc"], params["cf_unit"])
    table = read_table(folder / "wave.txt", COLUMNS)
    return figures_from(table, vdd, params["vexc"], params["cf_unit"])


def main(argv=None):
    args = cli.arguments("figures of the overload, shock and reset benches", argv, benches=("overload", "reset", "shock"))
    return cli.report(args.bench, lambda: figures(args.folder, cli.supply(), args.bench),
                      (PostError, S.SampleError, WaveError))


if __name__ == "__main__":
    sys.exit(main())
