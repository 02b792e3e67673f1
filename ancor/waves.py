"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names, scale="time"):
    """Return {name: array} for the requested vectors, plus the scale from the first column.

    The scale is "time" for a transient and "frequency" for ac or noise. Names are
    matched without regard to case, as ngspice treats them.
    """
    if isinstance(names, str):
        raise TypeError("read_wrdata: names must be a list of vector names, not one string")
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    header = lines[0].split()
    if header[0].lower() != scale or len(header) < 2:
        raise WaveError(f"{path}: header does not start with {scale} and a vector: {lines[0]!r}")
    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise WaveError(f"{path}: repeated name in header {header}")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no vector {missing} among {header[1:]}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: value that is not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveError(f"{path}:{row + 2}: {header[column]} is {data[row, column]}")
    axis = data[:, 0]
    steps = np.flatnonzero(np.diff(axis) <= 0)
    if steps.size:
        raise WaveError(f"{path}:{steps[0] + 3}: {scale} does not increase ({axis[steps[0] + 1]:g} "
                        f"after {axis[steps[0]]:g})")

    waves = {scale: axis}
    for name in names:
        waves[name] = data[:, columns.index(name.lower())]
    return waves
