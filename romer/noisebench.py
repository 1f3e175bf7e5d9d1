# ------------------------------------------------------------------------------
# noisebench.py  input-referred noise estimate of the channel from .noise
# ------------------------------------------------------------------------------

"""Estimate of the sampled and aliased noise of the channel, from .noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so each phase is frozen in its own configuration and its noise
is integrated into the variance that the phase leaves behind when it ends.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise
from .wave import WaveError, read_table

FS = 100e3
TICK = 312.5e-9
VEXC = 0.9
CDS_DELAY = (30.5 - 4.0) * TICK      # azi opens at 4.0, the tracking pair's tre at 30.5
# the last field asks ngspice for each device's share, which splits off flicker
SPECTRUM = "dec 20 1 1e10 1"
CPAR = "2p"

# Each noise phase is frozen in the sequencer's state at the instant its
# noise is sampled, in a period where pair A tracks: az just before azi opens,
# level just before A's top plate opens, and hold when the held output is
# read. open is the state just after azi opens with ls also closed, so that
# ree and ls hold vo on VCM: the frozen sense-node voltage is referred to
# charge with the neighbours as the estimate will hold them, and the OTA's
# open-loop gain must not multiply the off azi switch's capacitance.
SAMPLED_AT = {"az": 3.9, "level": 30.4, "hold": 29.4}

PHASES = {
    #          AZI AZ REE RE X LS RNG TREA TRA HDEA HDA TREB TRB HDEB HDB
    "az":     (1,  1, 1,  0, 0, 0, 0,  1,   1,  0,   0,  0,   0,  1,   1),
    "open":   (0,  1, 1,  0, 0, 1, 0,  1,   1,  0,   0,  0,   0,  1,   1),
    "level":  (0,  0, 0,  0, 1, 1, 0,  1,   1,  0,   0,  0,   0,  1,   1),
    "hold":   (0,  0, 0,  0, 1, 1, 0,  1,   1,  0,   0,  0,   0,  1,   1),
}
LOGIC = ("AZI", "AZ", "REE", "RE", "X", "LS", "RNG",
         "TREA", "TRA", "HDEA", "HDA", "TREB", "TRB", "HDEB", "HDB")

# The sampled quantity of each phase. The tracking pair's top plates sit on
# VCM, so the level left on it is the differential vout.
OUTPUTS = {
    "az":    "v(S1,S2)",
    "level": "v(VOUTP,VOUTN)",
    "hold":  "v(OUTP,OUTN)",
}

# DC paths for the nodes that float in a phase. Inductors are noiseless and
# open above a few hertz; resistors to VCM let junction leakage rail the OTA
# at 105 C. The buffer inputs hold through the holding pair only.
HOLDERS = {
    "open":  (("S1", "VCM"), ("S2", "VCM"), ("TOPP", "OUTP"), ("TOPN", "OUTN")),
    "az":    (("TOPP", "OUTP"), ("TOPN", "OUTN")),
    "level": (("S2", "VOUTP"), ("S1", "VOUTN"), ("VOUTP", "OP"), ("VOUTN", "ON"),
              ("TOPP", "OUTP"), ("TOPN", "OUTN")),
    "hold":  (("S2", "VOUTP"), ("S1", "VOUTN"), ("VOUTP", "OP"), ("VOUTN", "ON"),
              ("TOPP", "OUTP"), ("TOPN", "OUTN")),
}


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# Differential capacitance of the sense nodes, one side's worth, from a unit
# current into S1 and out of S2, and the lone Cf unit on cu from a unit voltage
CAPACITANCE_SOURCES = [
    "isen1 0  S1 dc 0 ac 1",
    "isen2 S2 0  dc 0 ac 1",
    "vcu   cu 0  dc 0 ac 1",
]
CAPACITANCE_RUN = [
    "ac lin 1 10k 10k",
    "let vsense = v(S1) - v(S2)",
    "let cside = 2 / (2 * pi * 10e3 * abs(vsense))",
    "let cunit = abs(i(vcu)) / (2 * pi * 10e3)",
    'echo "cside $&cside" > capacitance.txt',
    'echo "cunit $&cunit" >> capacitance.txt',
]


def deck(phase, header, netlist, root):
    levels = PHASES[phase]
    lines = [
        f"noise estimate: {phase} phase",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/ca.spice",
        f".include {root}/spice/sh.spice",
        f".include {root}/benches/sensor.spice",
        ".option num_threads=1",
        "vdd   VDD  0   {vdd}",
        "vexcs excs 0   0.9",
        "rexc  excs VEXC 50",
        "cexc  VEXC 0   100p",
        "xbias VDD 0 NB PB NC PC VCM bias",
        "xota  VDD 0 S1 S2 OP ON VCM NB PB NC PC ota_fd",
        "xovd  VDD 0 OP ON 0 NB OVL ovd",
        "xovv  VDD 0 VOUTP VOUTN 0 NB OVLV ovd",
        "xctb  VDD 0 VEXC VCM S1 S2 PM OP ON VOUTP VOUTN AZI AZ REE RE X LS RNG ctblock",
        "xsw   VDD 0 VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB",
        "+     shsw",
        "xshw  0 VOUTP VOUTN TOPP TOPN OUTP OUTN sh_routes",
        "xbp   VDD 0 VCM TOPP OUTP NB PB NC PC shbuf",
        "xbn   VDD 0 VCM TOPN OUTN NB PB NC PC shbuf",
        "cop   OUTP 0 2p",
        "con   OUTN 0 2p",
        "vdc   DC   0 0",
        f"xsen  PM S1 S2 DC sensor cpar={CPAR}",
        "vnin  NIN 0 dc 0 ac 1",
        "rnin  NIN 0 1k noisy=0",
    ]
    for name, level in zip(LOGIC, levels):
        lines.append(f"v{name.lower():4s} {name} 0 {{{level}*vdd}}")
    for number, (one, other) in enumerate(HOLDERS[phase]):
        lines.append(f"lhold{number} {one} {other} 1e12")

    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    if phase == "open":
        lines += CAPACITANCE_RUN
    else:
        lines += [
            f"noise {OUTPUTS[phase]} vnin {SPECTRUM}",
            "setplot noise1",
            f"wrdata {phase}.txt all",
        ]
    lines += [".endc"]
    if phase == "open":
        lines += CAPACITANCE_SOURCES
        lines.append("xcu   cu  0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6")
    lines += [".end", ""]
    return "\n".join(lines)


def run(phase, folder, header, netlist, root):
    path = Path(folder) / f"noise_{phase}.sp"
    path.write_text(deck(phase, header, netlist, root))
    log = Path(folder) / f"noise_{phase}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed in the {phase} phase; see {log}")


def spectrum(path):
    """Total and flicker parts of a noise1 table written with 'wrdata all'."""
    header = Path(path).read_text().splitlines()[0].split()
    flicker_names = [name for name in header if name.endswith("1overf")]
    table = read_table(path, ("onoise_spectrum",) + tuple(flicker_names))
    flicker = np.zeros_like(table["onoise_spectrum"])
    for name in flicker_names:
        flicker += table[name]
    if not flicker_names:
        raise BenchError(f"{path}: no flicker contribution, so the split cannot be made")
    total = table["onoise_spectrum"]
    return table["frequency"], total, np.clip(total - flicker, 0, None), flicker


def capacitances(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    for name in ("cside", "cunit"):
        if name not in values or not 0 < values[name] < 1e-9:
            raise BenchError(f"{path}: no usable {name}")
    return values["cside"], values["cunit"]


def variances(folder):
    """Sampled variances of each phase in V^2, and the capacitances they scale by.

    az and flicker are the differential voltage frozen on the sense nodes when
    azi opens (the OTA's low-frequency noise is sampled again at the end of
    the level shift and cancels, so flicker is weighted by that difference).
    level is the voltage left on the tracking pair when its top plate opens,
    and hold the buffers' own noise when the held output is read.
    """
    cside, cunit = capacitances(Path(folder) / "capacitance.txt")
    parts = {}
    frequency, _, thermal, flicker = spectrum(Path(folder) / "az.txt")
    parts["az"] = noise.variance(frequency, thermal)
    parts["flicker"] = noise.variance(frequency, flicker, noise.cds_weight(CDS_DELAY))
    for phase in ("level", "hold"):
        frequency, total, _, _ = spectrum(Path(folder) / f"{phase}.txt")
        parts[phase] = noise.variance(frequency, total)
    return parts, cside, cunit


def estimate(folder):
    """Input-referred density in F/rtHz and its parts, from the phase tables."""
    volts, cside, cunit = variances(folder)
    parts = {
        "az":      (cside / VEXC) ** 2 * volts["az"],
        "flicker": (cside / VEXC) ** 2 * volts["flicker"],
        "level":   (cunit / VEXC) ** 2 * volts["level"],
        "hold":    (cunit / VEXC) ** 2 * volts["hold"],
    }
    density = {name: noise.sampled_density(value, FS) for name, value in parts.items()}
    total = noise.sampled_density(sum(parts.values()), FS)
    return total, density, cside, cunit


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        root = str(Path.cwd())
        for phase in ("open", "az", "level", "hold"):
            run(phase, folder, header, netlist, root)
        total, density, cside, cunit = estimate(folder)
    except (BenchError, WaveError, noise.NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("note: an estimate from .noise in each phase's configuration, sampled at 100 kHz")
    print(f"in_af_rthz = {total * 1e18:.4g}")
    for name, value in density.items():
        print(f"{name}_af_rthz = {value * 1e18:.4g}")
    print(f"cside_pf = {cside * 1e12:.4g}")
    print(f"cunit_ff = {cunit * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
