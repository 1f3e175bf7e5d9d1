# ------------------------------------------------------------------------------
# samples.py  held output samples of a channel transient
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

TICK = 312.5e-9
PERIOD = 32 * TICK
FULL_SCALE = 0.8
RANGE_FS = {0: 25e-15, 1: 100e-15}
RANGE_UNITS = {0: 1, 1: 4}

# VALID rises at tick 2.5 and falls at 30.5 of the period after the
# conversion it holds. That conversion's excitation rises at tick 5.5 and its
# sample is taken when the tracking pair's tre opens at 30.5, so dC must be
# still from 5.5 to 31.5. The held value is read one tick before VALID falls.
# RANGE is taken at tick 0.5 through two flops, so it must be still from tick
# -4 to tick 1.5 of the conversion.
SAMPLE_DELAY = 27.0 * TICK
CONVERSION_START = 29.0 * TICK
CONVERSION_END = 3.0 * TICK
RANGE_SETUP = 38.5 * TICK
RANGE_HOLD = 33.0 * TICK


class SampleError(RuntimeError):
    pass


@dataclass
class Sample:
    time: float
    vod: float
    dc: float
    range: int
    over: bool = False


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise SampleError(f"sample time outside the run ({when.min():.4g} to {when.max():.4g} s)")
    return np.interp(when, time, signal)


def steady(time, signal, start, end, tolerance):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise SampleError(f"no points between {start:.4g} and {end:.4g} s")
    span = value_at(time, signal, [start, end])
    values = np.concatenate([signal[inside], span])
    return values.max() - values.min() <= tolerance


def held_samples(wave, vdd):
    """Every held sample, with the dC and range of the conversion it holds.

    wave needs time, valid, vod, dc (in fF) and range (the RANGE pin). With an
    over column, the samples of overloaded conversions, flagged by OVER in
    place of VALID, are held too and marked over.
    """
    time = wave["time"]
    flagged = wave["valid"] if "over" not in wave else np.maximum(wave["valid"], wave["over"])
    edges = rising_edges(time, flagged, vdd / 2)
    samples = []
    for edge in edges:
        taken = edge + SAMPLE_DELAY
        if taken > time[-1]:
            break
        if value_at(time, flagged, taken)[0] < vdd / 2:
            raise SampleError(f"VALID low at the sample time {taken:.4g} s")

        start, end = edge - CONVERSION_START, edge - CONVERSION_END
        if not steady(time, wave["dc"], start, end, 1e-6):
            raise SampleError(f"dC changed during the conversion held at {edge:.4g} s")
        if not steady(time, wave["range"], edge - RANGE_SETUP, edge - RANGE_HOLD, 0.1 * vdd):
            raise SampleError(f"RANGE changed too close to the conversion held at {edge:.4g} s")

        dc = value_at(time, wave["dc"], start)[0] * 1e-15
        level = int(value_at(time, wave["range"], edge - RANGE_HOLD)[0] > vdd / 2)
        vod = value_at(time, wave["vod"], taken)[0]
        over = "over" in wave and value_at(time, wave["over"], taken)[0] > vdd / 2
        samples.append(Sample(edge, vod, dc, level, bool(over)))
    if not samples:
        raise SampleError("no held sample in the run")
    return samples


def static_samples(wave, vdd):
    """Held samples of a static run, which must hold every step of dC unflagged.

    wave needs an over column. A step of the stimulus whose conversion has no
    held sample, or a held sample flagged by OVER, fails the run.
    """
    if "over" not in wave:
        raise SampleError("a static run must save OVER")
    held = held_samples(wave, vdd)
    flagged = [s for s in held if s.over]
    if flagged:
        raise SampleError(f"{len(flagged)} held samples flagged OVER, the first at "
                          f"{flagged[0].time:.4g} s with dC {flagged[0].dc * 1e15:.4g} fF")

    # every stretch of constant dC that holds a whole conversion within the
    # run must be held at least once
    time, dc = wave["time"], wave["dc"]
    moves = np.nonzero(np.abs(np.diff(dc)) > 1e-6)[0]
    starts = np.concatenate([[time[0]], time[moves + 1]])
    ends = np.concatenate([time[moves], [time[-1]]])
    for start, end in zip(starts, ends):
        room = end - start >= CONVERSION_START - CONVERSION_END
        read = start + CONVERSION_START + SAMPLE_DELAY <= time[-1]
        if not (room and read):
            continue
        if not any(start <= s.time - CONVERSION_START and s.time - CONVERSION_END <= end for s in held):
            raise SampleError(f"the step of dC from {start:.4g} to {end:.4g} s has no held sample")
    return held


def ideal_slope(vexc, cf_unit, level):
    return vexc / (RANGE_UNITS[level] * cf_unit)


def slope_error_pct(samples, vexc, cf_unit, level):
    """Slope between the most negative and most positive dC of one range."""
    points = [s for s in samples if s.range == level]
    if len(points) < 2:
        raise SampleError(f"fewer than two samples in range {level}")
    low = min(points, key=lambda s: s.dc)
    high = max(points, key=lambda s: s.dc)
    if high.dc <= low.dc:
        raise SampleError(f"range {level} has one dC only")
    slope = (high.vod - low.vod) / (high.dc - low.dc)
    return 100 * (slope / ideal_slope(vexc, cf_unit, level) - 1)


def fit(samples, vexc, cf_unit, level):
    """Least-squares slope error and nonlinearity of one range's staircase."""
    points = [s for s in samples if s.range == level]
    dc = np.array([s.dc for s in points])
    vod = np.array([s.vod for s in points])
    if len(np.unique(dc)) < 3:
        raise SampleError(f"range {level} has fewer than three dC values")
    slope, intercept = np.polyfit(dc, vod, 1)
    residual = vod - (slope * dc + intercept)
    sens = 100 * (slope / ideal_slope(vexc, cf_unit, level) - 1)
    inl = 100 * np.max(np.abs(residual)) / FULL_SCALE
    return sens, inl


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise SampleError("nothing to choose the worst from")
    return max(values, key=abs)
