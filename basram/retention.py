"""Figures of the retention benches: hold SNM on the clamp's rail, standby and wake checks, and the loss rail of a hold SNM sweep."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from basram.snm import butterfly_table
from basram.stats import DataError, column, load_table, print_figures, summary

BITS = 16
WORDS = 16
MASK = (1 << BITS) - 1
HOLD_CELLS = 256

# a resolved cell holds at least this share of its rail across q and qb
RESOLVED_SHARE = 0.8

# a dout bit is read as a level only within this share of the rail from it
LEVEL_SHARE = 0.3

# clock and wake schedule of the whole-macro benches, in ns and clock edges
PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
SAMPLE_BEFORE_NS = 0.5
WAKE_EDGE = 3
WAKE_LIMIT = 6
LAST_CAPTURE_EDGE = WAKE_EDGE + WAKE_LIMIT + WORDS - 1

# entry bench: a write registered at the edge that samples sleep high, the first edge after wake
# that accepts an access, then retention and a second wake that reads the word back
ENTRY_EDGE = WAKE_EDGE + 3
RETENTION_EDGES = 2
SECOND_WAKE_EDGE = ENTRY_EDGE + 4 + RETENTION_EDGES
SECOND_CAPTURE_EDGE = SECOND_WAKE_EDGE + 4
ENTRY_WORD = 1
PEAK_WINDOW_EDGES = 2
SETTLE_SHARE = 0.02

# standby: vdda at its DC level moves less than VDDA_DRIFT_V from the window start to the end of
# the run (20 mV off that level it moves about 1 mV), and less than VDDA_RELEASE_V before it
STANDBY_EDGES = 20
STANDBY_FROM_EDGE = 2
VDDA_DRIFT_V = 0.0005
VDDA_RELEASE_V = 0.002


def edge_ns(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def word_value(word):
    """Stored pattern: word pairs complementary, word 0 all ones, and no word repeated."""
    if not 0 <= word < WORDS:
        raise ValueError(f"no word {word}")
    base = MASK if word < 2 else (0x9E37 * (word >> 1) + 0x1234) & MASK
    return base ^ MASK if word & 1 else base


def storage_node(word, bit):
    """Cell instance of word w, bit b inside the macro."""
    return f"xs{bit}.xr{word >> 1}c{word & 1}"


# the drawn slice is extracted flat, so a cell's storage nodes inside it are xr<row>c<col>_q and _qb
DRAWN_SEPARATOR = "_"


def storage_net(word, bit, side):
    """Storage node q or qb of word w, bit b, inside the macro with the drawn slice."""
    return f"{storage_node(word, bit)}{DRAWN_SEPARATOR}{side}"


def wake_reads():
    """(edge that registers the read, word): word 0 from the wake edge on, then the rest in pair order."""
    reads = [(WAKE_EDGE + step, 0) for step in range(WAKE_LIMIT)]
    reads += [(WAKE_EDGE + WAKE_LIMIT + word - 1, word) for word in range(1, WORDS)]
    return reads


def hold_state(cell):
    """Value that the hold array's cell stores, 1 when q is high."""
    return cell % 2


def read_row(path):
    """Last row of a wrdata table written with wr_vecnames, as a dict of column name to value."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data row")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names")
    if len(lines[-1]) != len(names):
        raise DataError(f"{path}: {len(lines[-1])} fields, header has {len(names)}")
    try:
        values = [float(field) for field in lines[-1]]
    except ValueError:
        raise DataError(f"{path}: not a number in the last row") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}: non-finite value")
    return dict(zip(names, values))


def operating_point_log(path):
    """Raise unless the ngspice log exists and shows no transient fallback of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if re.search(r"transient op", text, re.I):
        raise DataError(f"{path}: an operating point converged only through the transient fallback")
    if "Doing analysis" not in text:
        raise DataError(f"{path}: no analysis ran")


def cell_states(row, cells, rail, separator="."):
    """Least split |q - qb| in volts over cells, a dict of instance path to the value it must hold.
    The storage nodes are the path, the separator, then q or qb.

    A missing node, a cell holding the other value or one split by less than RESOLVED_SHARE of the
    rail (near its metastable point) raises.
    """
    if not cells:
        raise DataError("no cells to check")
    if not rail > 0:
        raise DataError(f"rail of {rail} V")
    least = math.inf
    for name, value in cells.items():
        try:
            split = row[f"v({name}{separator}q)"] - row[f"v({name}{separator}qb)"]
        except KeyError:
            raise DataError(f"no storage nodes of {name}") from None
        if abs(split) < RESOLVED_SHARE * rail:
            raise DataError(f"{name} is unresolved: q - qb = {split:.3f} V on a {rail:.3f} V rail")
        if int(split > 0) != value:
            raise DataError(f"{name} holds {int(split > 0)}, expected {value}")
        least = min(least, abs(split))
    return least


def loss_voltage(rails, margins):
    """Rail at which mean less 4 sigma of hold SNM reaches zero, linear between the swept rails.

    The sweep must bracket the crossing: a margin still positive at the lowest rail, or already
    negative at the highest, is an error and never a figure.
    """
    rails = np.asarray(rails, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if rails.ndim != 1 or rails.shape != margins.shape or rails.size < 2:
        raise DataError("the loss sweep needs two rails or more, each with a margin")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(margins))):
        raise DataError("non-finite rail or margin")
    order = np.argsort(rails)
    rails, margins = rails[order], margins[order]
    if np.any(np.diff(rails) <= 0):
        raise DataError("repeated rail in the loss sweep")
    if margins[-1] <= 0:
        raise DataError(f"hold SNM is already lost at the highest swept rail, {rails[-1]:.3g} V")
    # the highest rail at which the margin is still not positive
    lost = np.nonzero(margins <= 0)[0]
    if lost.size == 0:
        raise DataError(f"hold SNM is still positive at the lowest swept rail, {rails[0]:.3g} V")
    low = lost[-1]
    high = low + 1
    share = -margins[low] / (margins[high] - margins[low])
    return float(rails[low] + share * (rails[high] - rails[low]))


def hold(folder, sigmas=4.0):
    folder = Path(folder)
    operating_point_log(folder / "run.log")
    row = read_row(folder / "retention.dat")
    vdd, vdda = row["v(vdd)"], row["v(vdda)"]
    split = cell_states(row, {f"xc{cell}": hold_state(cell) for cell in range(HOLD_CELLS)}, vdda)
    figures = {"vdda_ret_v": vdda, "clamp_drop_v": vdd - vdda, "ret_split_min_v": split}

    on_rail = summary(butterfly_table(folder / "hold_ret.dat"), sigmas)
    at_0v8 = summary(butterfly_table(folder / "hold_0v8.dat"), sigmas)
    figures |= {"snm_m4s_mv": on_rail["m4s"] * 1e3, "snm_mean_mv": on_rail["mean"] * 1e3,
                "snm_sigma_mv": on_rail["sigma"] * 1e3, "snm_0v8_m4s_mv": at_0v8["m4s"] * 1e3}
    return figures


def macro_cells():
    """Instance path of every storage cell in the macro and the value that it holds."""
    return {f"xmac.{storage_node(word, bit)}": word_value(word) >> bit & 1 for word in range(WORDS) for bit in range(BITS)}


def standby(folder):
    """Checks that every cell holds its word at both ends of the run and that vdda starts at its DC level.

    Releasing the pinned low nodes moves vdda by a fraction of a millivolt in the first steps, so
    the drift is taken from the start of the averaging window.
    """
    folder = Path(folder)
    operating_point_log(folder / "run.log")
    table = load_table(folder / "standby.dat")
    time, vdda = column(table, "time"), column(table, "xmac.vdda")
    split = min(cell_states({name: values[index] for name, values in table.items()}, macro_cells(), vdda[index],
                            DRAWN_SEPARATOR)
                for index in (0, -1))
    settled = float(np.interp(edge_ns(STANDBY_FROM_EDGE) * 1e-9, time, vdda))
    if abs(settled - vdda[0]) > VDDA_RELEASE_V:
        raise DataError(f"vdda moves {(settled - vdda[0]) * 1e3:.2f} mV as the pinned nodes are released")
    drift = float(vdda[-1]) - settled
    if abs(drift) > VDDA_DRIFT_V:
        raise DataError(f"vdda moves {drift * 1e3:.2f} mV over the run, so it did not start at its DC level")
    return {"vdda_v": settled, "standby_split_min_v": split, "vdda_drift_mv": drift * 1e3}


class Trace:
    """A wrdata transient table, sampled by linear interpolation."""

    def __init__(self, path):
        self.table = load_table(path)
        self.time = column(self.table, "time")
        if np.any(np.diff(self.time) <= 0):
            raise DataError(f"{path}: time does not rise")

    def at(self, name, seconds):
        if not self.time[0] <= seconds <= self.time[-1]:
            raise DataError(f"{seconds * 1e9:.2f} ns lies outside the run")
        return float(np.interp(seconds, self.time, column(self.table, name)))

    def window(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if start < self.time[0] or stop > self.time[-1] or inside.sum() < 2:
            raise DataError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
        return self.time[inside], column(self.table, name)[inside]


def wrong_bits(trace, edge, expected, vdd):
    """Bits of dout, sampled just before the edge, that are not at the expected word's levels."""
    seconds = (edge_ns(edge) - SAMPLE_BEFORE_NS) * 1e-9
    wrong = 0
    for bit in range(BITS):
        level = trace.at(f"dout{bit}", seconds) / vdd
        wrong += level < 1 - LEVEL_SHARE if expected >> bit & 1 else level > LEVEL_SHARE
    return wrong


def first_capture(trace, wake_edge, expected, vdd):
    """Rising edges from the wake edge to the one that captures the expected word."""
    for clocks in range(1, WAKE_LIMIT + 1):
        if wrong_bits(trace, wake_edge + clocks, expected, vdd) == 0:
            return clocks
    raise DataError(f"no correct word captured within {WAKE_LIMIT} clocks of the wake at edge {wake_edge}")


def settle_time(trace, vdd, wake_edge):
    """ns from periph_on rising to the last moment that vddp lies outside SETTLE_SHARE of vdd, before ready."""
    start, stop = edge_ns(wake_edge) * 1e-9, edge_ns(wake_edge + 2) * 1e-9
    time, control = trace.window("periph_on", start, stop)
    rising = np.nonzero(control > vdd / 2)[0]
    if rising.size == 0:
        raise DataError(f"periph_on does not rise after edge {wake_edge}")
    turned_on = time[rising[0]]
    time, periphery = trace.window("xmac.vddp", turned_on, stop)
    _, supply = trace.window("vdd", turned_on, stop)
    outside = np.nonzero(np.abs(supply - periphery) > SETTLE_SHARE * supply)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise DataError(f"vddp is still outside {SETTLE_SHARE:.0%} of vdd when ready rises")
    last = time[outside[-1]] if outside.size else turned_on
    return (last - turned_on) * 1e9


def header_peaks(trace, edge):
    """Peak supply current while the headers open (the first half clock after the wake edge), and
    over the first PEAK_WINDOW_EDGES clocks, in amperes."""
    start = edge_ns(edge) * 1e-9
    _, current = trace.window("i(vsupply)", start, start + PERIOD_NS / 2 * 1e-9)
    header = float(np.max(-current))
    _, current = trace.window("i(vsupply)", start, edge_ns(edge + PEAK_WINDOW_EDGES) * 1e-9)
    return header, float(np.max(-current))


def wake(folder, vdd):
    folder = Path(folder)
    operating_point_log(folder / "run.log")
    trace = Trace(folder / "wake.dat")
    clocks = first_capture(trace, WAKE_EDGE, word_value(0), vdd)

    last_read = {}
    for edge, word in wake_reads():
        last_read[word] = edge
    errors = sum(wrong_bits(trace, edge + 1, word_value(word), vdd) for word, edge in last_read.items())

    header_peak, wake_peak = header_peaks(trace, WAKE_EDGE)
    seconds = edge_ns(WAKE_EDGE) * 1e-9
    return {"clocks": clocks, "errors": errors,
            "vdda_wake_v": trace.at("xmac.vdda", seconds),
            "vddp_wake_v": trace.at("xmac.vddp", seconds), "peak_ma": header_peak * 1e3,
            "wake_peak_ma": wake_peak * 1e3,
            "vddp_settle_ns": settle_time(trace, vdd, WAKE_EDGE)}


def entry(folder, vdd):
    """The write registered at the entry edge, read back after retention and a second wake."""
    folder = Path(folder)
    operating_point_log(folder / "run.log")
    trace = Trace(folder / "entry.dat")
    written = word_value(ENTRY_WORD) ^ MASK
    clocks = first_capture(trace, SECOND_WAKE_EDGE, written, vdd)
    errors = wrong_bits(trace, SECOND_CAPTURE_EDGE, written, vdd)
    header_peak, wake_peak = header_peaks(trace, SECOND_WAKE_EDGE)
    return {"errors": errors, "clocks": clocks,
            "peak_ma": header_peak * 1e3, "wake_peak_ma": wake_peak * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m basram.retention", description="figures of the retention benches")
    parser.add_argument("bench", choices=["hold", "standby", "wake", "entry"])
    parser.add_argument("folder", help="the run folder that the deck wrote")
    parser.add_argument("--vdd", type=float, help="supply of the run in volts (wake, entry)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench in ("wake", "entry"):
            if not arguments.vdd or arguments.vdd <= 0:
                raise DataError(f"{arguments.bench} needs --vdd")
            figures = {"wake": wake, "entry": entry}[arguments.bench](arguments.folder, arguments.vdd)
        else:
            figures = {"hold": hold, "standby": standby}[arguments.bench](arguments.folder)
        print_figures(figures)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
