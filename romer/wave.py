# ------------------------------------------------------------------------------
# wave.py  read ngspice wrdata tables
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    pass


def read_table(path, names, complex_names=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns (real, imaginary) under one name. Lines
    starting with # ahead of the header are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")

    header = lines[0].split()
    columns = {}
    index = 1
    for name in header[1:]:
        if name in columns:
            continue
        if name in complex_names:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    width = index

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")

    result = {header[0]: data[:, 0]}
    for name in names:
        if name not in columns:
            raise WaveError(f"{path}: no column {name}")
        cols = columns[name]
        if len(cols) == 2:
            result[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            result[name] = data[:, cols[0]]
    return result
