#!/usr/bin/env python3
"""Types out the bitcell benches benches/rsnm.sp and benches/wm.sp.

scripts/vmin.py builds its Monte Carlo decks from the same pieces, with candidate sizes.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = 256
ROW_CELLS = 32
SWEEP_STEP = 0.005
SOURCE_OHMS = 200

# read timing in ns; the wordline pulse outlasts the macro's longest one at 50 MHz (3.7 ns at
# ss, 1.5 V in the access bench), so a cell whose low node creeps has the whole stress
PRECHARGE_OFF = 1.0
WORDLINE_ON = 1.5
WORDLINE_WIDTH = 6.0
READ_END = 9.5

# read-disturb bitlines stand this far above the rail, more than the highest bitline level over
# vdda at wordline rise that the pattern runs print (bl_over_mv, 47 mV at tt, 1.5 V)
BITLINE_LIFT = 0.075
READ_STEP = 0.02
READ_MAX_STEP = 0.05
EDGE = 0.2

# wire loads, estimated for a column of 8 cells with its periphery and a row of 32
BITLINE_WIRE = "8f"
WORDLINE_WIRE = "12f"
OTHER_CELLS = 7

# write ramp: the bitline falls at 10 mV/ns, slow against the cell's flip, and moves at most
# 2.5 mV a time step, which bounds the error of the trip level
RAMP_START = 5.0
RAMP_VOLTS_PER_NS = 0.01
RAMP_MAX_STEP = 0.25


def access_device(half_text):
    """w, l, ad, pd of the access device xpg in a basram_half netlist."""
    for line in half_text.splitlines():
        if line.lower().startswith("xpg"):
            sizes = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
            return {key: float(sizes[key]) for key in ("w", "l", "ad", "pd")}
    raise SystemExit("no access device xpg in the half cell")


def butterfly(cells=CELLS):
    """Half-cell pairs in read condition, every input on one swept node."""
    lines = ["* half-cell pairs in read condition, bit and wordline at the rail",
             "vsweep sweep_source 0 0",
             f"rsweep sweep_source sweep {SOURCE_OHMS}"]
    for index in range(cells):
        lines.append(f"xa{index} sweep a{index} rail rail rail 0 basram_half")
        lines.append(f"xb{index} sweep b{index} rail rail rail 0 basram_half")
    return lines


def _inverter(name, input_node, output, nmos_width, pmos_width, supply="rail"):
    def device(kind, source, width):
        area = width * 0.29
        perimeter = 2 * width + 0.58
        return (f"x{name}{kind[0]} {output} {input_node} {source} {source} sky130_fd_pr__{kind}_01v8 "
                f"w={width:g} l=0.15 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return [device("nfet", "0", nmos_width), device("pfet", supply, pmos_width)]


def read_array(access, cells=CELLS, width=WORDLINE_WIDTH, lift=0.0):
    """Cells read with precharge, wordline drivers and the bitline load of a column of 8."""
    rows = cells // ROW_CELLS
    idle_width = access["w"] * OTHER_CELLS
    area = access["ad"] * OTHER_CELLS
    perimeter = access["pd"] * OTHER_CELLS
    wordline_off = WORDLINE_ON + width
    lines = ["* read: every row has its wordline and precharge drivers",
             f"vwordline wordline_source 0 pwl(0 0 {WORDLINE_ON}n 0 {WORDLINE_ON + EDGE:g}n {{vdd}} "
             f"{wordline_off}n {{vdd}} {wordline_off + EDGE:g}n 0)",
             f"rwordline wordline_source wordline_in {SOURCE_OHMS}",
             f"vprecharge precharge_source 0 pwl(0 0 {PRECHARGE_OFF}n 0 {PRECHARGE_OFF + EDGE:g}n {{vdd}} "
             f"{wordline_off + 0.5}n {{vdd}} {wordline_off + 0.5 + EDGE:g}n 0)",
             f"rprecharge precharge_source precharge_in {SOURCE_OHMS}",
             f"vbitline_rail bitline_rail 0 {{vdd + {lift:g}}}"]
    for row in range(rows):
        lines += _inverter(f"wd{row}a", "wordline_in", f"wlb{row}", 0.84, 1.68)
        lines += _inverter(f"wd{row}b", f"wlb{row}", f"wl{row}", 2.0, 4.0)
        lines += _inverter(f"pd{row}a", "precharge_in", f"preb{row}", 0.84, 1.68)
        lines += _inverter(f"pd{row}b", f"preb{row}", f"pre_n{row}", 2.0, 4.0)
        lines.append(f"cwl{row} wl{row} 0 {WORDLINE_WIRE}")

    lines.append("* cells, each bitline with precharge, equalize and the junctions of 7 idle cells")
    for index in range(cells):
        row = index // ROW_CELLS
        lines.append(f"xc{index} bl{index} blb{index} wl{row} rail 0 basram_bitcell")
        for side in ("bl", "blb"):
            node = f"{side}{index}"
            lines.append(f"xp{node} {node} pre_n{row} bitline_rail bitline_rail sky130_fd_pr__pfet_01v8 "
                         "w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
            lines.append(f"xi{node} {node} 0 rail 0 sky130_fd_pr__nfet_01v8 w={idle_width:g} l={access['l']:g} "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
            lines.append(f"c{node} {node} 0 {BITLINE_WIRE}")
        lines.append(f"xe{index} bl{index} pre_n{row} blb{index} bitline_rail sky130_fd_pr__pfet_01v8 "
                     "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    return lines


def states(cells):
    """.ic lines, half the cells storing 1 in a checkerboard.

    No .nodeset is given because ngspice applies it again at every point of the butterfly sweep,
    which makes that sweep eight times slower.
    """
    lines = []
    for index in range(cells):
        high, low = ("q", "qb") if index % 2 == 0 else ("qb", "q")
        lines.append(f".ic v(xc{index}.{high})={{vdd}} v(xc{index}.{low})=0")
    return lines


def write_array(cells=CELLS, rate=RAMP_VOLTS_PER_NS):
    """Cells storing 1 whose bitlines fall together, each through its own resistor."""
    lines = ["* write: bitlines fall from the rail with the wordline held on",
             f"rwordline rail wl {SOURCE_OHMS}",
             f"vbitline bitline_source 0 pwl(0 {{vdd}} {RAMP_START}n {{vdd}} "
             f"{{{RAMP_START}e-9 + vdd*{1e-9 / rate:g}}} 0)"]
    for index in range(cells):
        lines.append(f"xc{index} bl{index} blb{index} wl rail 0 basram_bitcell")
        lines.append(f"rbl{index} bitline_source bl{index} {SOURCE_OHMS}")
        lines.append(f"rblb{index} rail blb{index} {SOURCE_OHMS}")
    for index in range(cells):
        lines.append(f".ic v(xc{index}.q)={{vdd}} v(xc{index}.qb)=0")
    return lines


def storage_nodes(cells):
    return " ".join(f"xc{index}.q xc{index}.qb" for index in range(cells))


def save(names):
    """Keep only the written vectors, since saving every node of the 256-cell decks takes
    gigabytes and gets ngspice killed when several runs share the machine."""
    return [".save " + " ".join(f"v({name})" for name in names.split()[i:i + 16])
            for i in range(0, len(names.split()), 16)]


def rsnm_deck(access, cells=CELLS):
    lines = ["basram rsnm: read static noise margin of half-cell pairs, then read disturb of whole cells",
             "* generated by scripts/cellbench.py",
             ".include ../spice/basram_bitcell.spice",
             ".csparam rail_level = {vdd}",
             "",
             "vrail rail 0 {vdd}"]
    lines += butterfly(cells) + read_array(access, cells, lift=BITLINE_LIFT)
    lines += states(cells)
    sweep_names = "sweep rail " + " ".join(f"a{index} b{index}" for index in range(cells))
    lines += save(f"{sweep_names} wl0 bl0 {storage_nodes(cells)}")
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vsweep 0 $&rail_level {SWEEP_STEP}",
              f"wrdata butterfly.txt {sweep_names}",
              f"tran {READ_STEP}n {READ_END}n 0 {READ_MAX_STEP}n",
              f"wrdata read.txt rail {storage_nodes(cells)}",
              "let half_rail = rail_level / 2",
              "meas tran read_pulse trig v(wl0) val=$&half_rail rise=1 targ v(wl0) val=$&half_rail fall=1",
              "meas tran bitline_start find v(bl0) at=" + f"{WORDLINE_ON}n",
              "let read_pulse_ns = read_pulse * 1e9",
              "let bitline_over_mv = (bitline_start - rail_level) * 1000",
              'echo "read_pulse_ns = $&read_pulse_ns"',
              'echo "bitline_over_mv = $&bitline_over_mv"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def wm_deck(cells=CELLS):
    lines = ["basram wm: write margin, the bitline level at which each cell flips",
             "* generated by scripts/cellbench.py",
             ".include ../spice/basram_bitcell.spice",
             f".csparam write_stop = {{{RAMP_START + 2}e-9 + vdd*{1e-9 / RAMP_VOLTS_PER_NS:g}}}",
             "",
             "vrail rail 0 {vdd}"]
    lines += write_array(cells)
    bitlines = " ".join(f"bl{index}" for index in range(cells))
    lines += save(f"rail {bitlines} {storage_nodes(cells)}")
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 0.1n $&write_stop 0 {RAMP_MAX_STEP}n",
              f"wrdata write.txt rail {bitlines} {storage_nodes(cells)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main(folder=ROOT / "benches"):
    folder = Path(folder)
    access = access_device((ROOT / "spice" / "basram_half.spice").read_text())
    (folder / "rsnm.sp").write_text(rsnm_deck(access))
    (folder / "wm.sp").write_text(wm_deck())


if __name__ == "__main__":
    main(*sys.argv[1:])
