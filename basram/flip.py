"""Cell flips: the write trip point along a bitline sweep, and flips and disturb in a read."""

import argparse
import re
import sys

import numpy as np

from basram.stats import DataError, column, load_table, print_millivolts, summary


def _signals(*signals):
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise DataError("signals must be 1-d and of one length")
    if arrays[0].size < 2:
        raise DataError("fewer than two samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise DataError("non-finite sample")
    return arrays


def flip_level(sweep, node, node_b):
    """Value of the sweep where node and node_b first cross, or None when they never do.

    The samples are taken in the order given, so a sweep may rise or fall. The crossing is
    interpolated linearly between the two samples around it. The nodes must start apart.
    """
    sweep, node, node_b = _signals(sweep, node, node_b)
    split = node - node_b
    if split[0] == 0:
        raise DataError("the nodes start equal, the cell holds no state")
    crossed = np.flatnonzero(np.sign(split) != np.sign(split[0]))
    if crossed.size == 0:
        return None
    after = crossed[0]
    before = after - 1
    share = split[before] / (split[before] - split[after])
    return float(sweep[before] + share * (sweep[after] - sweep[before]))


def read_disturb(node, node_b):
    """(flipped, disturb) of one cell read: whether the final state differs from the first,
    and the largest rise of the node that started low above its starting level, in volts."""
    node, node_b = _signals(node, node_b)
    start = node[0] - node_b[0]
    if start == 0:
        raise DataError("the nodes start equal, the cell holds no state")
    end = node[-1] - node_b[-1]
    low = node if start < 0 else node_b
    return bool(np.sign(end) != np.sign(start)), float(np.max(low) - low[0])


def _cells(table):
    indices = sorted({int(match.group(1)) for name in table
                      if (match := re.fullmatch(r"(?:v\()?xc(\d+)\.q\)?", name))})
    if not indices:
        raise DataError("no xc<i>.q columns")
    if indices != list(range(len(indices))):
        raise DataError(f"cells are not numbered 0 to {len(indices) - 1}")
    return indices


def _nodes(table, index, rail):
    q, qb = column(table, f"xc{index}.q"), column(table, f"xc{index}.qb")
    if abs(q[0] - qb[0]) < rail / 2:
        raise DataError(f"cell {index} starts with its nodes {abs(q[0] - qb[0]):.3f} V apart, its state was not set")
    return q, qb


def write_table(path, rail="rail"):
    """Write trip levels of the cells xc<i> on their own bitlines bl<i>, which start high.

    A cell that never flips gets a trip level of zero, as its write margin is gone.
    """
    table = load_table(path)
    level_of_rail = float(np.median(column(table, rail)))
    levels = []
    for index in _cells(table):
        q, qb = _nodes(table, index, level_of_rail)
        if q[0] < qb[0]:
            raise DataError(f"cell {index} starts at 0, the bitline sweep cannot write it")
        level = flip_level(column(table, f"bl{index}"), q, qb)
        levels.append(0.0 if level is None else level)
    return np.array(levels)


def read_table(path, rail="rail"):
    """Flipped flags and disturbs of the cells xc<i> of a read transient."""
    table = load_table(path)
    level_of_rail = float(np.median(column(table, rail)))
    flips, disturbs = [], []
    for index in _cells(table):
        flipped, disturb = read_disturb(*_nodes(table, index, level_of_rail))
        flips.append(flipped)
        disturbs.append(disturb)
    return np.array(flips), np.array(disturbs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m basram.flip",
                                     description="print write trip or read disturb figures from a wrdata table")
    parser.add_argument("mode", choices=["write", "read"])
    parser.add_argument("table")
    parser.add_argument("--name", help="figure prefix (default wm for write, read for read)")
    parser.add_argument("--rail", default="rail", help="column holding the cell supply")
    parser.add_argument("--sigmas", type=float, default=4.0)
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "write":
            name = arguments.name or "wm"
            levels = write_table(arguments.table, arguments.rail)
            print_millivolts(name, summary(levels, arguments.sigmas))
            print(f"{name}_unflipped = {int(np.count_nonzero(levels == 0))}")
        else:
            name = arguments.name or "read"
            flips, disturbs = read_table(arguments.table, arguments.rail)
            print(f"flips = {int(np.count_nonzero(flips))}")
            print_millivolts(name, {"disturb_max": float(disturbs.max()), "disturb_mean": float(disturbs.mean())})
            print(f"{name}_cells = {flips.size}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
