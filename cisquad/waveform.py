"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure could not be taken from the data given."""


def read_wrdata(path, names):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency) and is returned under 'scale'.
    Every requested name must be a column; every row must be numeric and complete.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few rows")

    header = lines[0]
    columns = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = header.index(name)

    rows = []
    for line in lines[1:]:
        if len(line) != len(header):
            raise MeasurementError(f"{path}: row of {len(line)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in line])
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable row {' '.join(line)}") from error
    data = np.array(rows)
    if len(data) < 3:
        raise MeasurementError(f"{path}: too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    result = {"scale": scale}
    for name, index in columns.items():
        result[name] = data[:, index]
    return result
