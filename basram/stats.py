"""Sample statistics and the wrdata tables that the cell benches write."""

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A table or a sample set that cannot be measured."""


def load_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column name to array. Names are taken as written, so v(a0) and a0 are both
    looked up by the callers through column().
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """Look a node up as name or v(name), in the schematic's hierarchy or in an extracted cell's.

    An extracted cell is flat, so xa.xsa.st inside a drawn xa is written xa.xsa_st. Every split of
    the path is tried, and a name found in more than one form is an error.
    """
    parts = name.lower().split(".")
    forms = [".".join(parts)] + [".".join(parts[:depth]) + "." + "_".join(parts[depth:]) for depth in range(1, len(parts) - 1)]
    found = [key for form in forms for key in (form, f"v({form})") if key in table]
    if len(found) > 1:
        raise DataError(f"node {name} is found as {', '.join(found)}")
    if not found:
        raise DataError(f"no column {name}")
    return table[found[0]]


def summary(values, k=4.0):
    """Mean, sample sigma and mean less k sigma of a set of samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise DataError("at least two samples are needed")
    if not np.all(np.isfinite(values)):
        raise DataError("non-finite sample")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "m4s": mean - k * sigma, "min": float(values.min())}


def mean_less_sigma(values, k=4.0):
    return summary(values, k)["m4s"]


def print_figures(figures, digits=6):
    """Print figures as name = number lines, refusing any that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
        print(f"{name} = {value:.{digits}g}")


def print_millivolts(prefix, figures):
    """Print figures given in volts as prefix_name_mv = number lines."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{prefix}_{name} is not finite")
        print(f"{prefix}_{name}_mv = {value * 1e3:.2f}")
