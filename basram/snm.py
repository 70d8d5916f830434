"""Static noise margin from butterfly curves.

Curve A is out_a as a function of in_a, curve B likewise. The butterfly plots A as it is and B
mirrored about y = x. The square in each lobe is found on the lines y = x + c, where its
lower-left and upper-right corners sit on the two curves and its side is the x distance between
them. Both curves are linear between samples, so that distance is linear in c between the
samples' own c values, and taking its extremes there is exact for the interpolated curves.
"""

import argparse
import re
import sys

import numpy as np

from basram.stats import DataError, column, load_table, print_millivolts, summary


def _curve(inputs, outputs, name):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise DataError(f"curve {name}: needs matching 1-d input and output of three points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise DataError(f"curve {name}: non-finite value")
    if inputs[0] > inputs[-1]:
        inputs, outputs = inputs[::-1], outputs[::-1]
    if np.any(np.diff(inputs) <= 0):
        raise DataError(f"curve {name}: input is not a monotonic sweep")
    return inputs, outputs


def lobes(in_a, out_a, in_b, out_b, rail=None):
    """Side of the largest square in each lobe, in volts, upper-left lobe first.

    A lobe that has closed gives zero or a negative side (the least x distance between the curves,
    with its sign), so a cell that lost bistability never reads as a pass. A sweep that does not
    reach both rails (rail given) or does not cover the other curve's output range fails.
    """
    x_a, y_a = _curve(in_a, out_a, "A")
    x_b, y_b = _curve(in_b, out_b, "B")

    # the sweeps must reach the rails that the outputs swing to
    for (x, name), (y, other) in (((x_a, "A"), (y_b, "B")), ((x_b, "B"), (y_a, "A"))):
        step = float(np.max(np.diff(x)))
        if x[0] > y.min() + step / 2 or x[-1] < y.max() - step / 2:
            raise DataError(f"sweep {name} ({x[0]:.4g} to {x[-1]:.4g} V) does not span curve {other}'s output")
        if rail is not None and (x[0] > step / 2 or x[-1] < rail - step / 2):
            raise DataError(f"sweep {name} ({x[0]:.4g} to {x[-1]:.4g} V) does not span 0 to {rail:.4g} V")

    # curve A meets y = x + c where out_a - in_a = c, falling with the input
    c_a = y_a - x_a
    # mirrored B, points (out_b, in_b), meets it where in_b - out_b = c, rising with the input
    c_b = x_b - y_b
    if np.any(np.diff(c_a) >= 0) or np.any(np.diff(c_b) <= 0):
        raise DataError("a curve rises with a slope of one or more, not an inverter")

    low = max(c_a.min(), c_b.min())
    high = min(c_a.max(), c_b.max())
    offsets = np.union1d(c_a, c_b)
    offsets = offsets[(offsets >= low) & (offsets <= high)]
    if offsets.size < 2:
        raise DataError("the curves share no diagonal")
    x_on_a = np.interp(offsets, c_a[::-1], x_a[::-1])
    x_on_b = np.interp(np.interp(offsets, c_b, x_b), x_b, y_b)
    distance = x_on_b - x_on_a
    return float(np.max(-distance)), float(np.max(distance))


def snm(in_a, out_a, in_b, out_b, rail=None):
    """Static noise margin in volts: the smaller lobe's square side."""
    return min(lobes(in_a, out_a, in_b, out_b, rail))


def butterfly_table(path, sweep="sweep", rail="rail", prefix_a="a", prefix_b="b"):
    """SNM of every pair a<i>, b<i> in a wrdata table whose halves share one input sweep."""
    table = load_table(path)
    inputs = column(table, sweep)
    level = float(np.median(column(table, rail)))
    indices = sorted({int(match.group(1)) for name in table
                      if (match := re.fullmatch(rf"(?:v\()?{prefix_a}(\d+)\)?", name))})
    if not indices:
        raise DataError(f"{path}: no {prefix_a}<i> columns")
    if indices != list(range(len(indices))):
        raise DataError(f"{path}: pairs are not numbered 0 to {len(indices) - 1}")
    margins = [snm(inputs, column(table, f"{prefix_a}{index}"), inputs, column(table, f"{prefix_b}{index}"), level)
               for index in indices]
    return np.array(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m basram.snm",
                                     description="print SNM statistics of the butterfly pairs in a wrdata table")
    parser.add_argument("table")
    parser.add_argument("--name", default="snm", help="figure prefix (default snm)")
    parser.add_argument("--sweep", default="sweep")
    parser.add_argument("--rail", default="rail")
    parser.add_argument("--sigmas", type=float, default=4.0)
    arguments = parser.parse_args(argv)
    try:
        margins = butterfly_table(arguments.table, arguments.sweep, arguments.rail)
        figures = summary(margins, arguments.sigmas)
        print_millivolts(arguments.name, figures)
        print(f"{arguments.name}_pairs = {margins.size}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
