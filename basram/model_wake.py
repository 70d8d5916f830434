"""Settling of the periphery rail vddp after wake, from a short run of the power switch and its real load."""

import os
import re
import resource
import sys
from pathlib import Path

from basram.model import BenchError, ngspice, preamble
from basram.retention import (FIRST_EDGE_NS, PERIOD_NS, Trace, edge_ns, header_peaks, operating_point_log, settle_time,
                              storage_node, word_value)
from basram.stats import DataError

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "spice" / "basram.spice"

BITS = 16

# the deck wakes at its first clock edge and ends at the edge at which ready rises
WAKE_EDGE = 0
READY_EDGES = 2
END_MARGIN_NS = 0.5

# sequencer outputs as the wake bench's bridges give them, 0.16 ns after the clock crosses half
# supply with 0.1 ns edges, through 300 ohm
SEQUENCER_DELAY_NS = 0.16
SEQUENCER_EDGE_NS = 0.1
SEQUENCER_OHMS = 300
INPUT_OHMS = 200
DOUT_LOAD_FF = 20

# the rail's last excursion is timed to this step at most
MAX_STEP_NS = 0.05

DECK = "wakerail"
TRACE = f"{DECK}.dat"
SAVED = ("v(periph_on)", "v(vdd)", "v(xmac.vddp)", "v(xmac.vdda)", "i(vsupply)")


def top_body(text):
    """Pins and body lines of the basram subcircuit in the top netlist."""
    match = re.search(r"(?ms)^\.subckt basram (.*?)$(.*?)^\.ends basram\b", text)
    if not match:
        raise BenchError("no basram subcircuit in the top netlist")
    return match[1].split(), match[2].splitlines()


def sections(lines):
    """Groups of lines between blank lines."""
    groups, group = [], []
    for line in lines:
        if line.strip():
            group.append(line)
        elif group:
            groups.append(group)
            group = []
    if group:
        groups.append(group)
    return groups


def bit_number(group):
    found = re.fullmatch(r"\*\s*bit (\d+)\s*", group[0])
    return int(found[1]) if found else None


def instance_nodes(line):
    fields = line.split()
    return fields[0], fields[1:-1], fields[-1]


def shared_nets(first, second):
    """Nets that bit 0's blocks share with bit 1's, position by position, ground aside."""
    first = [line for line in first if line.lower().startswith("x")]
    second = [line for line in second if line.lower().startswith("x")]
    if not first or len(first) != len(second):
        raise BenchError("bits 0 and 1 of the top netlist hold different blocks")
    shared = []
    for one, other in zip(first, second):
        _, nodes, cell = instance_nodes(one)
        _, other_nodes, other_cell = instance_nodes(other)
        if cell != other_cell or len(nodes) != len(other_nodes):
            raise BenchError(f"bits 0 and 1 differ in {cell}")
        shared += [node for node, other_node in zip(nodes, other_nodes)
                   if node == other_node and node != "vss" and node not in shared]
    return shared


def periphery_subckt(text):
    """The macro of the top netlist with bit 0 alone standing for all sixteen bits.

    Every bit sees the same controls and rails in a wake, so the current into each port that bit 0
    shares with the others is drawn fifteen times more by a current-controlled source. The blocks
    are kept in place of a lumped capacitance because the rising rail also charges the bitlines
    through the precharge and the control lines through ctrl's drivers, and one bit costs little.
    The whole macro in the same deck read the same settling time at tt (6.830 ns against 6.831 ns)
    for 425 CPU seconds, most of them in its operating point.
    """
    pins, body = top_body(text)
    groups = sections(body)
    bits = {bit_number(group): group for group in groups if bit_number(group) is not None}
    if sorted(bits) != list(range(BITS)):
        raise BenchError(f"the top netlist holds bits {sorted(bits)}")
    shared = shared_nets(bits[0], bits[1])

    kept = [group for group in groups if bit_number(group) in (None, 0)]
    lines = []
    for group in kept:
        if bit_number(group) == 0:
            group = [group[0]] + [re.sub(r"\S+", lambda node: f"{node[0]}_bit" if node[0] in shared else node[0], line)
                                  for line in group[1:]]
            group += [f"vbit_{net} {net} {net}_bit 0" for net in shared]
            group += [f"fbit_{net} {net} vss vbit_{net} {BITS - 1}" for net in shared]
        lines += group + [""]
    used = set(" ".join(lines).split())
    pins = [pin for pin in pins if pin in used]
    return pins, "\n".join([".subckt wake_periphery " + " ".join(pins), "", *lines, ".ends wake_periphery"])


def cell_separator(netlist):
    """An extracted slice is flat, so its storage nodes are xr0c0_q and not xr0c0.q."""
    return "_" if re.search(r"(?i)\bxr0c0_q\b", netlist) else "."


def wake_deck(supply, top, netlist):
    pins, subckt = periphery_subckt(top)
    wake_ns = edge_ns(WAKE_EDGE)
    on_ns = wake_ns + SEQUENCER_DELAY_NS
    stop_ns = edge_ns(WAKE_EDGE + READY_EDGES) + END_MARGIN_NS
    half = PERIOD_NS / 2
    lines = [preamble("basram wake rail: power switch opening from retention into the periphery's own load", supply),
             "* generated by basram/model_wake.py at the corner's supply",
             "* every bit sees the same controls and rails in a wake, so bit 0 stands for all sixteen",
             subckt, "",
             "* supply through 1 ohm and 1 nH",
             "vsupply supply 0 {vdd}", "rsupply supply supply_l 1", "lsupply supply_l vdd 1n", "",
             "xmac " + " ".join("0" if pin == "vss" else pin for pin in pins) + " wake_periphery", "",
             "* clock, ce high and the other inputs low, as the wake bench has them at its wake edge",
             f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - 0.1:.2f}n 0.20n 0.20n {half - 0.2:.2f}n {PERIOD_NS:.2f}n)",
             f"rclk clk_s clk {INPUT_OHMS}", "vce ce_s 0 {vdd}", f"rce ce_s ce {INPUT_OHMS}"]
    lines += [f"r{pin} {pin} 0 {INPUT_OHMS}" for pin in pins if re.fullmatch(r"we|a\d|din\d+", pin)]
    lines += [f"c{pin} {pin} 0 {DOUT_LOAD_FF}f" for pin in pins if re.fullmatch(r"dout\d+", pin)]
    lines += ["", "* sequencer outputs, both rails opened at the wake edge and ready held low",
              f"vperiph_on periph_on_s 0 pwl(0 0 {on_ns:.3f}n 0 {on_ns + SEQUENCER_EDGE_NS:.3f}n {{vdd}})",
              f"rperiph_on periph_on_s periph_on {SEQUENCER_OHMS}",
              f"varray_on array_on_s 0 pwl(0 0 {on_ns:.3f}n 0 {on_ns + SEQUENCER_EDGE_NS:.3f}n {{vdd}})",
              f"rarray_on array_on_s array_on {SEQUENCER_OHMS}",
              f"rready ready 0 {SEQUENCER_OHMS}", f"riso_n iso_n 0 {SEQUENCER_OHMS}", "",
              "* stored words of bit 0, the low node of every cell pinned through the operating point"]
    separator = cell_separator(netlist)
    for word in range(BITS):
        low = "qb" if word_value(word) & 1 else "q"
        lines.append(f".ic v(xmac.{storage_node(word, 0)}{separator}{low})=0")
    lines += ["", ".save " + " ".join(SAVED),
              f".tran {MAX_STEP_NS}n {stop_ns:.2f}n 0 {MAX_STEP_NS}n", "",
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              f"wrdata {TRACE} " + " ".join(SAVED), ".endc", ".end", ""]
    return "\n".join(lines)


def settle_figures(path, supply):
    """Figures of a wake trace: settling as the wake bench measures it, the rail before wake, the peaks."""
    trace = Trace(path)
    header, wake = header_peaks(trace, WAKE_EDGE)
    return {"vddp_settle_ns": settle_time(trace, supply, WAKE_EDGE),
            "vddp_retention_v": trace.at("xmac.vddp", edge_ns(WAKE_EDGE) * 1e-9),
            "vddp_peak_ma": header * 1e3, "vddp_wake_peak_ma": wake * 1e3}


def measure(folder, supply):
    """Figures of the wake deck's run in folder; a missing or unusable trace raises BenchError."""
    folder = Path(folder)
    try:
        operating_point_log(folder / f"{DECK}.log")
        return settle_figures(folder / TRACE, supply)
    except DataError as error:
        raise BenchError(f"wake rail: {error}") from None


def vddp_settle(folder):
    """Run the wake deck at this corner in folder and return its figures."""
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ngspice(wake_deck(supply, TOP_NETLIST.read_text(), netlist), Path(folder), DECK)
    return measure(folder, supply)


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    start = children_cpu_s()
    figures = vddp_settle(os.environ["SIGNOFF_DIR"])
    figures["wakerail_cpu_s"] = children_cpu_s() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"wake rail failed: {error}", file=sys.stderr)
        sys.exit(1)
