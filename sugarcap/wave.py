"""ngspice waveform files."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that cannot be used."""


def read_wrdata(path, names):
    """Read the time column and the named vectors from a wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames set,
    so that it has one header line of vector names starting with time.
    Names are matched without regard to case, as ngspice lowercases them.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    text = path.read_text().splitlines()
    lines = [(number, line.split()) for number, line in enumerate(text, start=1) if line.split()]
    if not lines:
        raise WaveError(f"{path}: empty waveform file")

    # Locate columns
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise WaveError(f"{path}: header starts with {lines[0][1][0]!r}, not time")
    columns = {"time": 0}
    for name in names:
        if name.lower() not in header:
            raise WaveError(f"{path}: no column {name!r} among {' '.join(header)}")
        columns[name] = header.index(name.lower())

    # Parse rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    data = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[index])):
            raise WaveError(f"{path}:{number}: NaN or infinite value")

    # Check time order
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise WaveError(f"{path}:{number}: time does not increase")

    return {name: data[:, column].copy() for name, column in columns.items()}
