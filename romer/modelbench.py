# ------------------------------------------------------------------------------
# modelbench.py  block runs, model parameters and the model's figures
# ------------------------------------------------------------------------------

"""Parameters of the channel model from block runs at one corner, and the
model against the transistors.

The blocks are simulated through the corner's header and netlist: the OTA's
gain over its swing, the loop gain of the charge amplifier in the estimate
and level-shift configurations of each range, the lone Cf unit, the
sample-and-hold's gain, the noise of the .noise phases, and the whole
channel over three static points in the low range.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noisebench, spectrum
from . import samples as S
from .loop import LoopError, loop_gain
from .noise import NoiseError
from .noisebench import BenchError, environment
from .wave import WaveError, read_table

VEXC = 0.9
POINTS_FF = (-20.0, 0.0, 20.0)
LOOP_FREQUENCY = 100.0

# Constants of the design, not block runs at the corner: vod_swing from the
# folded cascode's output range, ovl_vod from the ovd trip point, and
# hold_memory from the square bench at tt (0.015 mV of a full-scale 0.8 V
# sample kept after a reversal, design note 14.5)
LOGIC_THRESHOLD = 9 / 11           # ovd trip point as a share of VDD
SWING_MARGIN = 0.25                # output range from each rail, in V
HOLD_MEMORY = 0.015e-3 / 0.8

TONE_FREQUENCY = 500.0
TONE_AMPLITUDE_FF = 20.0
TONE_CONVERSIONS = 10000           # 50 whole cycles at 100 kHz
BAND = 50e3

MODEL_SOURCES = ("rtl/seq.sv", "model/romer.sv", "model/channel.sv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline(path, root):
    """A project deck with each include of a project file replaced by the
    file, and $ROOT set, as signoff does for its own decks. A relative path
    is taken from the including file's folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not Path(match.group(1)).is_absolute():
            name = match.group(1)
            source = Path(root) / name[6:] if name.startswith("$ROOT/") else Path(path).parent / name
            lines.append(f"* from {source.relative_to(root)}")
            lines.extend(inline(source, root).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def simulate(deck, name, folder, header, netlist, root):
    """Runs a project deck at this corner and returns its log."""
    body = inline(Path(root) / deck, root).splitlines()
    text = "\n".join([body[0], f".include {header}", f".include {netlist}",
                      ".option num_threads=1"] + body[1:]) + "\n"
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|error:", output, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    return output


def printed(log, name):
    values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the log holds {len(values)} lines '{name} = number', not one")
    return float(values[0])


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def ota_gain(log):
    """Differential gain at VCM and the worse of the two ends, in V/V."""
    return 10 ** (printed(log, "gain_vcm_db") / 20), 10 ** (printed(log, "gain_end_db") / 20)


def hold_gain(log):
    value = printed(log, "hold_gain")
    if not 0.9 < value < 1.1:
        raise BenchError(f"sample-and-hold gain {value:.4g} is no gain of a working hold")
    return value


def frequency_row(table, name):
    """Index of the one row of an ac table at LOOP_FREQUENCY."""
    rows = np.nonzero(np.isclose(table["frequency"], LOOP_FREQUENCY, rtol=1e-6, atol=0))[0]
    if len(rows) != 1:
        raise BenchError(f"{name} holds {len(rows)} rows at {LOOP_FREQUENCY:g} Hz, not one")
    return rows[0]


def loop_gains(folder):
    """Loop gain at LOOP_FREQUENCY of each configuration, taken as real and positive."""
    cases = ("esl", "esh", "lsl", "lsh")
    voltage = read_table(Path(folder) / "loop_voltage.txt",
                         tuple(f"v{case}" for case in cases), complex_names=tuple(f"v{case}" for case in cases))
    current = read_table(Path(folder) / "loop_current.txt",
                         tuple(f"i{case}" for case in cases), complex_names=tuple(f"i{case}" for case in cases))
    row = frequency_row(voltage, "loop_voltage.txt")
    if frequency_row(current, "loop_current.txt") != row:
        raise BenchError("the two loop tables hold their point at different rows")
    gains = {}
    for case in cases:
        gain = complex(loop_gain(voltage[f"v{case}"], current[f"i{case}"])[row])
        if gain.real <= 1 or abs(gain.imag) > 0.2 * gain.real:
            raise BenchError(f"loop gain {gain:.4g} in {case} is not that of a working loop "
                             f"at {LOOP_FREQUENCY:g} Hz")
        gains[case] = gain.real
    return gains


def lone_unit(folder):
    path = Path(folder) / "cunit.txt"
    fields = path.read_text().split() if path.is_file() else []
    if len(fields) != 2 or fields[0] != "cunit":
        raise BenchError(f"{path}: no 'cunit value' line")
    value = float(fields[1])
    if not 1e-15 < value < 1e-13:
        raise BenchError(f"{path}: {value} is not a unit capacitor")
    return value


def noise_runs(folder, header, netlist, root):
    for phase in ("open", "az", "level", "hold"):
        noisebench.run(phase, folder, header, netlist, root)
    return noisebench.variances(folder)


def static_points(folder, vdd):
    """The last held sample of each dC of the static run, as (dc in F, vod).
    Every step of dC must be held with OVER low."""
    table = read_table(Path(folder) / "wave.txt", ("valid", "over", "vod", "dc", "range"))
    held = S.static_samples(table, vdd)
    last = {}
    for sample in held:
        if sample.range != 0:
            raise BenchError("a sample of the static run is not in the low range")
        last[round(sample.dc * 1e18)] = sample
    found = sorted(last)
    wanted = sorted(round(point * 1e3) for point in POINTS_FF)
    if found != wanted:
        raise BenchError(f"the static run holds dC {found} aF, not {wanted}")
    return [(last[key].dc, last[key].vod) for key in found]


def slope(points):
    """Least-squares slope of vod over dC, in V/F."""
    dc = np.array([point[0] for point in points]) * 1e15
    vod = np.array([point[1] for point in points])
    if len(np.unique(dc)) < 2:
        raise BenchError("a slope needs two dC values")
    return float(np.polyfit(dc, vod, 1)[0]) * 1e15


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(vdd, cf_unit, gains, a_mid, a_end, g_sh, volts, cside):
    """The model's parameter set, in SI units."""
    return {
        "vdd":           vdd,
        "vexc":          VEXC,
        "cf_unit":       cf_unit,
        "c_sense":       cside,
        "a_mid":         a_mid,
        "a_end":         a_end,
        "beta_es_low":   gains["esl"] / a_mid,
        "beta_es_high":  gains["esh"] / a_mid,
        "beta_ls_low":   gains["lsl"] / a_mid,
        "beta_ls_high":  gains["lsh"] / a_mid,
        "g_sh":          g_sh,
        "vod_swing":     2 * (vdd / 2 - SWING_MARGIN),      # constant, not a block run
        "ovl_vod":       2 * (LOGIC_THRESHOLD - 0.5) * vdd,  # constant, not a block run
        "sense_sigma":   float(np.sqrt(volts["az"])),
        "flicker_sigma": float(np.sqrt(volts["flicker"])),
        "out_sigma":     float(np.sqrt(volts["level"])),
        "hold_sigma":    float(np.sqrt(volts["hold"])),
        "hold_memory":   HOLD_MEMORY,                       # constant, not a block run
    }


def write_parameters(path, params, corner):
    lines = [f"# romer_model parameters at {corner}, written by python3 -m romer.modelbench",
             "# from block runs at that corner, except vod_swing, ovl_vod and hold_memory"]
    lines += [f"{name:14s} {value:.9e}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(testbench, folder, root):
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise BenchError(f"{tool} is not on the PATH")
    image = Path(folder).resolve() / f"{Path(testbench).stem}.vvp"
    sources = [str(Path(root) / source) for source in MODEL_SOURCES + (testbench,)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{testbench} did not compile: {result.stderr.strip()}")
    return image


def run_model(image, folder, arguments):
    log = Path(folder) / f"{image.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise BenchError(f"the model run failed; see {log}")


def read_rows(path, width):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != width:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
    if not rows:
        raise BenchError(f"{path}: no rows")
    return np.array(rows)


def model_static(folder, root, params_path):
    points = Path(folder).resolve() / "points.txt"
    points.write_text("".join(f"0 {point:g}\n" for point in POINTS_FF))
    image = compile_model("model/static_tb.sv", folder, root)
    out = Path(folder).resolve() / "model_static.txt"
    run_model(image, folder, [f"+params={params_path}", f"+points={points}", f"+out={out}", "+noise=0"])
    rows = read_rows(out, 3)
    if list(rows[:, 1]) != list(POINTS_FF) or np.any(rows[:, 0] != 0):
        raise BenchError(f"{out}: the model did not convert the low-range points {POINTS_FF}")
    return [(dc * 1e-15, vod) for dc, vod in zip(rows[:, 1], rows[:, 2])]


def model_tone(folder, root, params_path, seed):
    image = compile_model("model/tone_tb.sv", folder, root)
    out = Path(folder).resolve() / "model_tone.txt"
    run_model(image, folder, [f"+params={params_path}", f"+out={out}", "+noise=1", f"+seed={seed}",
                              f"+periods={TONE_CONVERSIONS}", f"+amplitude_fF={TONE_AMPLITUDE_FF:g}",
                              f"+frequency={TONE_FREQUENCY:g}"])
    rows = read_rows(out, 3)
    if len(rows) != TONE_CONVERSIONS:
        raise BenchError(f"{out}: {len(rows)} conversions, expected {TONE_CONVERSIONS}")
    steps = np.diff(rows[:, 0])
    if np.any(np.abs(steps - S.PERIOD) > 1e-9):
        raise BenchError(f"{out}: the samples are not one a period")
    return rows[:, 1]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def agreement(model_slope, transistor_slope):
    """Model's sensitivity against the transistors', in %."""
    if transistor_slope <= 0:
        raise BenchError(f"the transistors' sensitivity {transistor_slope:.4g} V/F is not positive")
    return 100 * (model_slope / transistor_slope - 1)


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        root = Path.cwd()
        run = lambda deck, name: simulate(deck, name, folder, header, netlist, root)

        a_mid, a_end = ota_gain(run("benches/ota.sp", "ota"))
        g_sh = hold_gain(run("benches/model/hold.sp", "hold"))
        run("benches/model/loop.sp", "loop")
        gains = loop_gains(folder)
        cf_unit = lone_unit(folder)
        volts, cside, _ = noise_runs(folder, header, netlist, str(root))

        params = parameters(vdd, cf_unit, gains, a_mid, a_end, g_sh, volts, cside)
        params_path = Path(folder) / "model.params"
        write_parameters(params_path, params, corner)

        run("benches/model/static.sp", "static")
        transistors = slope(static_points(folder, vdd))
        model = slope(model_static(folder, root, params_path))
        sndr = spectrum.sndr_db(model_tone(folder, root, params_path, seed), noisebench.FS,
                                TONE_FREQUENCY, BAND)
    except (BenchError, LoopError, NoiseError, WaveError, S.SampleError, spectrum.SpectrumError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("note: sens_agree_pct and sndr_db come from the model; its parameters from block runs at this corner")
    print("note: sens_transistor_mv_ff comes from the whole channel over -20, 0 and +20 fF in the low range")
    print(f"sens_agree_pct = {agreement(model, transistors):.4g}")
    print(f"sndr_db = {sndr:.4g}")
    print(f"sens_transistor_mv_ff = {transistors * 1e-12:.6g}")
    print(f"sens_model_mv_ff = {model * 1e-12:.6g}")
    print(f"sens_ideal_mv_ff = {VEXC / cf_unit * 1e-12:.6g}")
    print(f"cf_unit_ff = {cf_unit * 1e15:.5g}")
    print(f"a_mid_db = {20 * np.log10(a_mid):.4g}")
    print(f"a_end_db = {20 * np.log10(a_end):.4g}")
    for name in ("esl", "esh", "lsl", "lsh"):
        print(f"loop_{name} = {gains[name]:.5g}")
    print(f"hold_gain = {g_sh:.6g}")
    for name in ("sense_sigma", "flicker_sigma", "out_sigma", "hold_sigma"):
        print(f"{name}_uv = {params[name] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
