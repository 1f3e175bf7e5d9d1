# ------------------------------------------------------------------------------
# storage.py  offset storage figure of the storage bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import samples as S
from .post import PostError, read_params, supply, wave
from .wave import WaveError

# A channel whose full-scale sample is further off than this is not converting,
# and its offset change would mean nothing
ALIVE_PCT = 10.0


def held_pair(folder, name, params, vdd):
    """Last held sample at dC = 0 and the full-scale sample of one run."""
    held = S.held_samples(wave(folder, name), vdd)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the storage bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = storage(args.folder, supply())
    except (PostError, WaveError, S.SampleError) as error:
        print(f"storage: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
