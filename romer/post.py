# ------------------------------------------------------------------------------
# post.py  figures of the channel benches from their tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import cli
from . import samples as S
from .wave import WaveError, read_table

WAVE_COLUMNS = ("valid", "over", "vod", "dc", "range")


class PostError(RuntimeError):
    pass


def read_params(path, required=("cf_unit", "vexc")):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise PostError(f"{path}:{number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise PostError(f"{path}:{number}: {fields[1]} is not a number") from None
    for name in required:
        if name not in params:
            raise PostError(f"{path}: no {name}")
    if not 1e-15 < params["cf_unit"] < 1e-13:
        raise PostError(f"{path}: cf_unit {params['cf_unit']} is not a unit capacitor")
    return params


def wave(folder, name="wave.txt", extra=()):
    return read_table(Path(folder) / name, WAVE_COLUMNS + tuple(extra))


def operating(table, held):
    """Points from the start of the first held conversion on, after the supply ramp."""
    return table["time"] >= held[0].time - S.CONVERSION_START


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def channel(folder, vdd):
    params = read_params(Path(folder) / "params.txt")
    table = wave(folder)
    held = S.static_samples(table, vdd)
    errors = [S.slope_error_pct(held, params["vexc"], params["cf_unit"], level) for level in (0, 1)]

    first = held[0]
    ideal = first.dc * S.ideal_slope(params["vexc"], params["cf_unit"], first.range)
    return {
        "gain_err_pct": S.worst(errors),
        "gain_err_low_pct": errors[0],
        "gain_err_high_pct": errors[1],
        "first_valid_us": first.time * 1e6,
        "first_err_pct": 100 * (first.vod - ideal) / S.FULL_SCALE,
    }


def transfer(folder, vdd):
    params = read_params(Path(folder) / "params.txt")
    table = wave(folder, extra=("topp", "topn"))
    held = S.static_samples(table, vdd)
    figures = {}
    for level, name in ((0, "low"), (1, "high")):
        sens, inl = S.fit(held, params["vexc"], params["cf_unit"], level)
        figures[f"sens_err_{name}_pct"] = sens
        figures[f"inl_{name}_pct"] = inl
    running = operating(table, held)
    top = np.concatenate([table["topp"][running], table["topn"][running]])
    figures["top_excursion_mv"] = 1e3 * max(top.max() - vdd, -top.min())
    return figures


def parasitic(folder, vdd):
    params = read_params(Path(folder) / "params.txt")
    slopes = {}
    for cpar in ("2p", "6p"):
        held = S.static_samples(wave(folder, f"wave_{cpar}.txt"), vdd)
        slopes[cpar] = S.slope_error_pct(held, params["vexc"], params["cf_unit"], 0)
    residue = read_table(Path(folder) / "estimate_6p.txt", ("estimate", "final"))
    final = residue["final"]
    if np.any(np.abs(final) < 1e-3):
        raise PostError("estimate residue needs a non-zero output")
    return {
        "shift_pct": 100 * ((1 + slopes["6p"] / 100) / (1 + slopes["2p"] / 100) - 1),
        "sens_err_2p_pct": slopes["2p"],
        "sens_err_6p_pct": slopes["6p"],
        "estimate_residue_6p_pct": float(np.max(np.abs(100 * (1 - residue["estimate"] / final)))),
    }


def offset(folder, vdd):
    held = S.static_samples(wave(folder), vdd)
    zero = [s for s in held if s.dc == 0]
    if not zero:
        raise PostError("no sample at dC = 0")
    return {"vod_mv": 1e3 * zero[-1].vod}


def toggles(held):
    """Indices of the first sample after each change of range."""
    return [i for i in range(1, len(held)) if held[i].range != held[i - 1].range]


def after_toggle(held, first, count):
    """The count samples from a change of range, with one range and one dC."""
    run = held[first:first + count]
    if len(run) < count:
        raise PostError(f"run ends before sample {count} after the change at {held[first].time:.4g} s")
    if any(s.range != run[0].range or s.dc != run[0].dc for s in run):
        raise PostError(f"range or dC moves within {count} samples of the change at {held[first].time:.4g} s")
    if any(s.over for s in run):
        raise PostError(f"a sample within {count} of the change at {held[first].time:.4g} s is flagged OVER")
    if run[0].dc == 0 or abs(run[0].dc) > S.RANGE_FS[run[0].range]:
        raise PostError(f"dC of {run[0].dc * 1e15:.4g} fF after the change is not inside the full scale")
    return run


def range_toggle(folder, vdd, count=8, settled=9):
    params = read_params(Path(folder) / "params.txt")
    table = wave(folder, extra=("voutp", "voutn"))
    held = S.held_samples(table, vdd)
    changes = toggles(held)
    if len(changes) != 2:
        raise PostError(f"{len(changes)} range changes in the run, expected one up and one down")
    up, down = (after_toggle(held, first, settled) for first in changes)
    if (up[0].range, down[0].range) != (1, 0):
        raise PostError("the first change must go to the high range and the second back down")

    errors = []
    for run in (up, down):
        eighth = run[count - 1]
        ideal = eighth.dc * S.ideal_slope(params["vexc"], params["cf_unit"], eighth.range)
        errors.append(100 * abs(eighth.vod - ideal) / S.FULL_SCALE)

    # step between the ranges
    if up[-1].dc != down[-1].dc:
        raise PostError("the step between the ranges needs one dC in both")
    ratio = down[-1].vod / up[-1].vod

    running = operating(table, held)
    vout = np.concatenate([table["voutp"][running], table["voutn"][running]])
    margin = min(vdd - vout.max(), vout.min())
    return {
        "err8_pct": max(errors),
        "err8_up_pct": errors[0],
        "err8_down_pct": errors[1],
        "step_ratio": ratio,
        "rail_margin_mv": 1e3 * margin,
    }


# A channel whose full-scale sample is further off than this is not converting,
# and its offset change would mean nothing
ALIVE_PCT = 10.0


def held_pair(folder, name, params, vdd):
    """Last held sample at dC = 0 and the full-scale sample of one run."""
    held = S.static_samples(wave(folder, name), vdd)
    zero = [s for s in held if s.dc == 0 and s.range == 0]
    full = [s for s in held if s.dc > 0 and s.range == 0]
    if not zero or not full:
        raise PostError(f"{name}: needs samples at dC = 0 and at full scale in the low range")
    ideal = full[-1].dc * S.ideal_slope(params["vexc"], params["cf_unit"], 0)
    error = 100 * (full[-1].vod - ideal) / ideal
    if abs(error) > ALIVE_PCT:
        raise PostError(f"{name}: full-scale sample {error:+.3g}% off, the channel is not converting")
    return zero[-1].vod, error


def storage(folder, vdd):
    params = read_params(Path(folder) / "params.txt")
    if "vos_mv" not in params or params["vos_mv"] == 0:
        raise PostError("params.txt gives no non-zero vos_mv")
    vos = params["vos_mv"]
    base, base_error = held_pair(folder, "wave_0mv.txt", params, vdd)
    shifted, shifted_error = held_pair(folder, f"wave_{vos:g}mv.txt", params, vdd)
    return {
        "vos_gain": 1e3 * (shifted - base) / vos,
        "vod_0_mv": 1e3 * base,
        "vod_shift_mv": 1e3 * shifted,
        "fs_err_pct": S.worst([base_error, shifted_error]),
    }


BENCHES = {
    "channel": channel,
    "transfer": transfer,
    "parasitic": parasitic,
    "offset": offset,
    "range": range_toggle,
    "storage": storage,
}



def main(argv=None):
    args = cli.arguments("figures of a channel bench", argv, BENCHES)
    return cli.report(args.bench, lambda: BENCHES[args.bench](args.folder, cli.supply()),
                      (PostError, WaveError, S.SampleError))


if __name__ == "__main__":
    sys.exit(main())
