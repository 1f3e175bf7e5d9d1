# ------------------------------------------------------------------------------
# make_cases.py  write the known-answer tables of the measurement tests
# ------------------------------------------------------------------------------

# Run from the project's root: python3 tests/cases/make_cases.py
# The tables hold the corners of piecewise-linear signals on a grid of four
# ticks, so they stay small and interpolate exactly. The answers they encode
# are in the tests.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from romer.samples import PERIOD, TICK  # noqa: E402

NOTE = "# written by tests/cases/make_cases.py\n"

VDD = 1.8
VEXC = 0.9
CF = 27.5e-15
START = 3e-6
EDGE = 1e-9
UNITS = {0: 1, 1: 4}


def ideal(dc, level):
    return VEXC * dc * 1e-15 / (UNITS[level] * CF)


# ------------------------------------------------------------------------------
# Piecewise-linear tables
# ------------------------------------------------------------------------------

class Step:
    """A signal that starts at initial and steps to each value at each time."""

    def __init__(self, initial, steps=()):
        self.initial = initial
        self.steps = sorted(steps)

    def at(self, time):
        value = self.initial
        for when, level in self.steps:
            if when + EDGE <= time + 1e-15:
                value = level
        return value

    def corners(self):
        return [t for when, _ in self.steps for t in (when, when + EDGE)]


def write_table(path, signals, end):
    names = list(signals)
    grid = {k * 4 * TICK for k in range(int(end / (4 * TICK)) + 1)}
    times = sorted({0.0, end} | grid | {t for s in signals.values() for t in s.corners() if 0 < t < end})
    with open(path, "w") as handle:
        handle.write(NOTE)
        handle.write("time " + " ".join(names) + "\n")
        for time in times:
            values = [time] + [signals[name].at(time) for name in names]
            handle.write(" ".join(f"{value:.10g}" for value in values) + "\n")


def write_params(folder):
    (folder / "params.txt").write_text(NOTE + f"cf_unit {CF:.6e}\nvexc {VEXC}\n")


def period(k, phase=0.0):
    return START + k * PERIOD + phase * TICK


# The held output settles for a few ticks after VALID rises, from a value this
# far off, so a sample taken early reads the wrong value
SETTLE = 0.05
SETTLED = 12.0


def channel(schedule, outputs, overloaded=()):
    """valid, over, vod, dc and range for conversions of (dC in fF, range),
    one a period. Conversion k is held in period k + 1, from 0.5 to 30.5 with
    VALID, or with OVER for the conversions listed in overloaded. Its output
    stands from the start of that period, SETTLE off until tick SETTLED."""
    count = len(schedule)
    valid = []
    over = []
    for k in range(1, count + 1):
        flag = over if k - 1 in overloaded else valid
        flag += [(period(k, 0.5), VDD), (period(k, 30.5), 0.0)]
    dc = [(period(k, 2), schedule[k][0]) for k in range(1, count)]
    level = [(period(k - 1, 20), schedule[k][1] * VDD) for k in range(1, count)]
    vod = []
    for k in range(count):
        vod += [(period(k + 1), outputs[k] + SETTLE), (period(k + 1, SETTLED), outputs[k])]
    signals = {
        "valid": Step(0.0, valid),
        "over": Step(0.0, over),
        "vod": Step(0.0, vod),
        "dc": Step(schedule[0][0], dc),
        "range": Step(schedule[0][1] * VDD, level),
    }
    return signals, period(count, 31)


def folder(name):
    path = HERE / name
    path.mkdir(exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def range_case(name, up_error, down_error, top_margin, bottom_margin):
    """Overload, then nine conversions at 20 fF in each range. The error of
    the j-th sample after a change is error * 2^(7 - j), so the eighth sample
    carries error itself and its neighbours twice and half of it."""
    schedule = [(100, 0)] * 2 + [(20, 1)] * 9 + [(20, 0)] * 9
    outputs = [1.75, 1.75]
    outputs += [ideal(20, 1) + up_error * 2 ** (7 - j) for j in range(9)]
    outputs += [ideal(20, 0) + down_error * 2 ** (7 - j) for j in range(9)]
    signals, end = channel(schedule, outputs, overloaded=(0, 1))

    # an excursion before the first conversion, during the supply ramp,
    # lies outside the judged window
    signals["voutp"] = Step(1.2, [(1e-6, 2.1), (2e-6, 1.2), (period(5, 10), VDD - top_margin), (period(5, 12), 1.2)])
    signals["voutn"] = Step(0.6, [(1e-6, -0.4), (2e-6, 0.6), (period(14, 10), bottom_margin), (period(14, 12), 0.6)])
    path = folder(name)
    write_table(path / "wave.txt", signals, end)
    write_params(path)


def offset_case():
    signals, end = channel([(0, 0), (0, 0)], [0.0045, -0.00125])
    write_table(folder("offset") / "wave.txt", signals, end)


def transfer_case(name, top_over, bottom_under):
    """Both staircases with a gain error, an offset and a parabola of
    residuals, which the straight-line fit leaves whole."""
    points = range(-5, 6)
    schedule = [(5 * i, 0) for i in points] + [(20 * i, 1) for i in points]
    outputs = [(1 + 0.015) * ideal(5 * i, 0) + 0.003 + 0.00016 * (i * i - 10) for i in points]
    outputs += [(1 - 0.02) * ideal(20 * i, 1) + 0.003 - 0.000128 * (i * i - 10) for i in points]
    signals, end = channel(schedule, outputs)
    signals["topp"] = Step(1.2, [(1e-6, 2.5), (2e-6, 1.2), (period(4, 10), VDD + top_over), (period(4, 12), 1.2)])
    signals["topn"] = Step(0.6, [(1e-6, -0.5), (2e-6, 0.6), (period(17, 10), -bottom_under), (period(17, 12), 0.6)])
    path = folder(name)
    write_table(path / "wave.txt", signals, end)
    write_params(path)


def parasitic_case(name, error_2p, error_6p, residues):
    path = folder(name)
    for cpar, error in (("2p", error_2p), ("6p", error_6p)):
        outputs = [(1 + error / 100) * ideal(dc, 0) + 0.002 for dc in (25, -25)]
        signals, end = channel([(25, 0), (-25, 0)], outputs)
        write_table(path / f"wave_{cpar}.txt", signals, end)
    lines = [NOTE, "index estimate final\n"]
    lines += [f"{k} {estimate} {final}\n" for k, (estimate, final) in enumerate(residues)]
    (path / "estimate_6p.txt").write_text("".join(lines))
    write_params(path)


def channel_case(name, low_error, high_error):
    schedule = [(25, 0), (-25, 0), (100, 1), (-100, 1)]
    errors = [low_error, low_error, high_error, high_error]
    outputs = [(1 + e / 100) * ideal(dc, level) for (dc, level), e in zip(schedule, errors)]
    signals, end = channel(schedule, outputs)
    path = folder(name)
    write_table(path / "wave.txt", signals, end)
    write_params(path)


def ramp_table(path, ramp, end, current):
    """A supply ramp from zero to VDD and a current given by its corners."""
    points = [(0.0, 0.0), (ramp, VDD), (end, VDD)]
    times = sorted({t for t, _ in points} | {t for t, _ in current})
    with open(path, "w") as handle:
        handle.write(NOTE)
        handle.write("time vsupply iref\n")
        for time in times:
            vsupply = VDD * min(time / ramp, 1.0)
            iref = interpolate(current, time)
            handle.write(f"{time:.10g} {vsupply:.10g} {iref:.10g}\n")


def interpolate(corners, time):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(f"{time} outside the corners")


def model_static_case():
    """The model bench's three points, with a first sample at -20 fF that
    start-up leaves off by 60 mV. Only the last sample of each dC counts."""
    schedule = [(-20, 0), (-20, 0), (0, 0), (20, 0)]
    outputs = [-0.70, -0.64, 0.001, 0.641]
    signals, end = channel(schedule, outputs)
    write_table(folder("model_static") / "wave.txt", signals, end)


def startup_case(name, fast, slow):
    path = folder(name)
    ramp_table(path / "ramp_fast.txt", 1e-6, 40e-6, fast)
    ramp_table(path / "ramp_slow.txt", 100e-6, 140e-6, slow)


def main():
    range_case("range_up", 0.0032, -0.0016, 0.150, 0.250)
    range_case("range_down", 0.0016, -0.0036, 0.250, 0.150)
    offset_case()
    model_static_case()
    transfer_case("transfer_top", 0.100, 0.040)
    transfer_case("transfer_bottom", 0.040, 0.100)
    parasitic_case("parasitic_first", -0.5, -1.5, [(0.79, 0.8), (-0.796, -0.8)])
    parasitic_case("parasitic_second", -1.2, 0.3, [(0.799, 0.8), (-0.788, -0.8)])
    channel_case("channel_high", 1.0, -2.0)
    channel_case("channel_low", -2.5, 1.5)

    live_fast = [(0, 0), (0.6e-6, 0), (1.1e-6, 13e-6), (1.5e-6, 12e-6), (40e-6, 12e-6)]
    live_slow = [(0, 0), (50e-6, 0), (90e-6, 11.7e-6), (100e-6, 12e-6), (140e-6, 12e-6)]
    late_slow = [(0, 0), (110e-6, 0), (118e-6, 12e-6), (140e-6, 12e-6)]
    startup_case("startup_fast", live_fast, live_slow)
    startup_case("startup_slow", live_fast, late_slow)
    startup_case("startup_dead", [(0, 2e-12), (40e-6, 2e-12)], [(0, 2e-12), (140e-6, 2e-12)])
    high = [(0, 0), (0.6e-6, 0), (1.5e-6, 30e-6), (40e-6, 30e-6)]
    startup_case("startup_high", high, [(0, 0), (50e-6, 0), (90e-6, 30e-6), (140e-6, 30e-6)])


if __name__ == "__main__":
    main()
