"""Sense amplifier offset and bitline split from the tables of the sense bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from basram.stats import DataError, column, load_table, print_figures


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linear between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise DataError("a wave needs matching 1-d time and value arrays of two points or more")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def firings(time, select_n, enable, level):
    """(isolation, sample) times of each firing of a clocked amplifier.

    The inputs are taken where select_n rises (the mux shuts), and the decision just before the
    enable falls, after the last isolation before that enable pulse.
    """
    opens = crossings(time, select_n, level, rising=True)
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        earlier = opens[opens < rise]
        if later.size == 0 or earlier.size == 0:
            continue
        fall = later[0]
        result.append((earlier[-1], fall - 0.1 * (fall - rise)))
    if not result:
        raise DataError("no complete firing of the amplifiers")
    return np.array(result)


def threshold(inputs, decisions):
    """Input at which decisions step from 0 to 1, placed where the fewest decisions disagree.

    Fails when every decision is the same, or the best step falls outside the inputs swept.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 4:
        raise DataError("a threshold needs four decisions or more")
    order = np.argsort(inputs, kind="stable")
    inputs, decisions = inputs[order], decisions[order]
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    if best[0] == 0 or best[-1] == inputs.size:
        raise DataError("the decision does not change within the inputs swept")
    return float(np.mean((inputs[best - 1] + inputs[best]) / 2))


def offsets(table, pairs, level):
    """Offset of each amplifier, in volts, as the input difference at which it starts to read 1."""
    time = column(table, "time")
    difference = column(table, "inp") - column(table, "inn")
    times = firings(time, column(table, "sel_n"), column(table, "asae"), level)
    inputs = np.interp(times[:, 0], time, difference)
    result = []
    for true, complement in pairs:
        high = np.interp(times[:, 1], time, column(table, true))
        low = np.interp(times[:, 1], time, column(table, complement))
        # a firing right at the threshold may still be resolving when sampled, so it is left out
        decided = np.abs(high - low) >= level
        if np.count_nonzero(~decided) > 4:
            raise DataError(f"{true}: more than four firings were left undecided")
        result.append(threshold(inputs[decided], high[decided] > low[decided]))
    return np.array(result)


def splits(table, pairs, level, strobe="sae", after=0.0):
    """Split at each rise of the strobe past a time, high side less low side, for each pair.

    Rows are strobes. A strobe before the first access (a register settling from the operating
    point) is left out by the time given.
    """
    time = column(table, "time")
    when = crossings(time, column(table, strobe), level, rising=True)
    when = when[when > after]
    if when.size == 0:
        raise DataError(f"{strobe} never rises after {after:g} s")
    return np.array([[np.interp(t, time, column(table, high)) - np.interp(t, time, column(table, low))
                      for high, low in pairs] for t in when])


def _pair(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not HIGH:LOW")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding offset.txt and split.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--amplifiers", type=int, required=True, help="outputs out0/outb0 and up")
    parser.add_argument("--pair", type=_pair, action="append", required=True,
                        help="bitlines HIGH:LOW of a read, the high one on the side that holds 1")
    parser.add_argument("--after", type=float, default=0.0, help="seconds before the first access")
    parser.add_argument("--latch", type=_pair, action="append", default=[],
                        help="sense nodes HIGH:LOW, taken as the read mux shuts (rsel_n0 rises)")
    arguments = parser.parse_args(argv)
    if not arguments.vdd > 0 or arguments.amplifiers < 2:
        raise DataError("a positive vdd and two amplifiers or more are needed")

    level = arguments.vdd / 2
    outputs = [(f"out{index}", f"outb{index}") for index in range(arguments.amplifiers)]
    offset = offsets(load_table(arguments.folder / "offset.txt"), outputs, level)
    table = load_table(arguments.folder / "split.txt")
    split = splits(table, arguments.pair, level, "sae", arguments.after)
    latched = splits(table, arguments.latch, level, "rsel_n0", arguments.after) if arguments.latch else None

    sigma = float(offset.std(ddof=1))
    if not sigma > 0:
        raise DataError("every amplifier has the same offset, so the run has no mismatch")
    figures = {
        "sa_offset_sigma_mv": sigma * 1e3,
        "sa_offset_mean_mv": float(offset.mean()) * 1e3,
        "sa_offset_worst_mv": float(np.abs(offset).max()) * 1e3,
        "split_min_mv": float(split.min()) * 1e3,
        "split_over_offset": float(split.min()) / sigma,
        "split_reads": float(split.size),
    }
    if latched is not None:
        figures["latch_split_min_mv"] = float(latched.min()) * 1e3
    print_figures(figures, digits=4)


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"error: {error}")
