"""Reading ngspice wrdata files."""

import numpy as np


def read_wrdata(path):
    """Return a dict of columns from a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name; it is returned as one complex array.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise ValueError(f"{path}: empty file")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: expected a scale column and at least one vector")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")

    # pair repeated names as real and imaginary parts
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if len(header) != data.shape[1]:
        raise ValueError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    return columns
