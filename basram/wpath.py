"""Write failures and the bitline level at the flip from the table of the wpath bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from basram.sense import crossings
from basram.stats import DataError, column, load_table, print_figures


def written(word, bit):
    """Value that the bench writes to bit of word; neighbours differ in both directions."""
    return (word + bit) & 1


def cells(slices, words):
    """(node that must fall, bitline pulled low, column) of every cell written, word by word."""
    for word in range(words):
        row, col = word >> 1, word & 1
        for bit in range(slices):
            cell = f"xs{bit}.xr{row}c{col}"
            if written(word, bit):
                yield f"{cell}.qb", f"xs{bit}.blb{col}", col
            else:
                yield f"{cell}.q", f"xs{bit}.bl{col}", col


def flip(time, node, bitline, select, level):
    """(bitline volts, seconds since the select rose) where node first falls through level, or None."""
    falls = crossings(time, node, level, rising=False)
    if falls.size == 0:
        return None
    when = falls[0]
    rises = crossings(time, select, level, rising=True)
    rises = rises[rises < when]
    if rises.size == 0:
        raise DataError("a cell flipped before its write select rose")
    return float(np.interp(when, time, bitline)), float(when - rises[-1])


def measure(table, slices, words, vdd):
    time = column(table, "time")
    level = vdd / 2
    failures, levels, delays = 0, [], []
    for node, bitline, col in cells(slices, words):
        wave = column(table, node)
        if wave[0] < 0.9 * vdd:
            raise DataError(f"{node} does not start high, so the bench did not set the cell up")
        found = flip(time, wave, column(table, bitline), column(table, f"wsel{col}"), level)
        if found is None or wave[-1] > 0.1 * vdd:
            failures += 1
        else:
            levels.append(found[0])
            delays.append(found[1])
    if not levels:
        raise DataError("no cell was written")
    return {"write_failures": failures, "cells_written": slices * words,
            "bl_flip_worst_mv": max(levels) * 1e3, "write_time_worst_ns": max(delays) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding wpath.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--slices", type=int, default=16)
    parser.add_argument("--words", type=int, default=16)
    arguments = parser.parse_args(argv)
    if not arguments.vdd > 0 or arguments.slices < 1 or not 1 <= arguments.words <= 16:
        raise DataError("a positive vdd, one slice or more and 1 to 16 words are needed")
    figures = measure(load_table(arguments.folder / "wpath.txt"), arguments.slices, arguments.words, arguments.vdd)
    print_figures(figures, digits=4)


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"error: {error}")
