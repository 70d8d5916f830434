#!/usr/bin/env python3
"""Monte Carlo Vmin sweep of the bitcell candidates, written up in doc/vmin.rst and doc/vmin.png.

Runs plain ngspice outside signoff with the kit's mismatch sections: for every candidate, corner
and part (butterfly, read, write) one process holds 256 separately instanced cells and steps the
supply from 1.95 V down to 1.3 V.
"""

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import cellbench  # noqa: E402
from basram.flip import read_table, write_table  # noqa: E402
from basram.snm import butterfly_table  # noqa: E402
from basram.stats import summary  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": 27, "ss": 0, "ff": 70, "sf": 0, "fs": 70}
SUPPLIES = [round(1.95 - 0.05 * step, 2) for step in range(14)]
SEED = 7
CELLS = 256
PARTS = ("butterfly", "read", "write")

# coarser than the signoff benches, to keep about 40 CPU s for each supply
SWEEP_STEP = 0.01
READ_WIDTH = 2.0
READ_END = 4.5
READ_MAX_STEP = 0.1
WRITE_RATE = 0.02
WRITE_MAX_STEP = 0.2

BUDGET = {"snm": 0.070, "wm": 0.220}
LIMIT = {"snm": 0.045, "wm": 0.150}

# widths and lengths in um: pull-down, access, pull-up
CANDIDATES = {
    "cr2.0": {"pd": (0.84, 0.15), "pg": (0.42, 0.15), "pu": (0.42, 0.5)},
    "cr1.5": {"pd": (0.64, 0.15), "pg": (0.42, 0.15), "pu": (0.42, 0.5)},
    "cr1.2": {"pd": (0.5, 0.15), "pg": (0.42, 0.15), "pu": (0.42, 0.5)},
    "long-access": {"pd": (1.0, 0.15), "pg": (0.5, 0.2), "pu": (0.42, 0.5)},
}


def device_text(width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def half_netlist(sizes):
    return "\n".join([
        ".subckt basram_half in out bit wl vdda vss",
        f"xpu out in vdda vdda sky130_fd_pr__pfet_01v8 {device_text(*sizes['pu'])}",
        f"xpd out in vss vss sky130_fd_pr__nfet_01v8 {device_text(*sizes['pd'])}",
        f"xpg bit wl out vss sky130_fd_pr__nfet_01v8 {device_text(*sizes['pg'])}",
        ".ends basram_half",
        ".subckt basram_bitcell bl blb wl vdda vss",
        "xa qb q bl wl vdda vss basram_half",
        "xb q qb blb wl vdda vss basram_half",
        ".ends basram_bitcell"])


def gate_area(sizes):
    return 2 * sum(width * length for width, length in sizes.values())


def deck(sizes, corner, part):
    access = {"w": sizes["pg"][0], "l": sizes["pg"][1], "ad": sizes["pg"][0] * 0.29,
              "pd": 2 * (sizes["pg"][0] + 0.29)}
    lines = [f"basram vmin {part} at {corner}",
             f".lib {LIBRARY} {corner}_mm",
             f".option seed={SEED} klu bypass=1",
             f".temp {CORNERS[corner]}",
             f".param vdd={SUPPLIES[0]}",
             half_netlist(sizes),
             "vrail rail 0 {vdd}"]
    if part == "butterfly":
        lines += cellbench.butterfly(CELLS)
        names = "sweep rail " + " ".join(f"a{index} b{index}" for index in range(CELLS))
    elif part == "read":
        lines += cellbench.read_array(access, CELLS, READ_WIDTH) + cellbench.states(CELLS)
        names = "rail " + cellbench.storage_nodes(CELLS)
    else:
        lines += cellbench.write_array(CELLS, WRITE_RATE)
        names = "rail " + " ".join(f"bl{index}" for index in range(CELLS)) + " " + cellbench.storage_nodes(CELLS)
    lines += cellbench.save(names)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for supply in SUPPLIES:
        lines += [f"alterparam vdd={supply}", "reset"]
        if part == "butterfly":
            lines.append(f"dc vsweep 0 {supply} {SWEEP_STEP}")
        elif part == "read":
            lines.append(f"tran {cellbench.READ_STEP}n {READ_END}n 0 {READ_MAX_STEP}n")
        else:
            stop = cellbench.RAMP_START + supply / WRITE_RATE + 2
            lines.append(f"tran 0.1n {stop:g}n 0 {WRITE_MAX_STEP}n")
        lines += [f"wrdata {part}_{supply:.2f}.txt {names}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_job(job):
    name, corner, part = job
    folder = ROOT / "build" / "vmin" / name / corner / part
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck(CANDIDATES[name], corner, part))
    for old in folder.glob(f"{part}_*.txt"):
        old.unlink()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    missing = [supply for supply in SUPPLIES if not (folder / f"{part}_{supply:.2f}.txt").is_file()]
    if done.returncode != 0 or missing:
        raise SystemExit(f"{folder}: ngspice exited {done.returncode}, missing supplies {missing}")
    return job


def measure(name, corner, supply):
    folder = ROOT / "build" / "vmin" / name / corner
    margins = butterfly_table(folder / "butterfly" / f"butterfly_{supply:.2f}.txt")
    flips, disturbs = read_table(folder / "read" / f"read_{supply:.2f}.txt")
    levels = write_table(folder / "write" / f"write_{supply:.2f}.txt")
    return {"snm": summary(margins), "wm": summary(levels), "flips": int(flips.sum()),
            "disturb_max": float(disturbs.max()), "unflipped": int((levels == 0).sum())}


def passes(point, bars):
    return point["snm"]["m4s"] >= bars["snm"] and point["wm"]["m4s"] >= bars["wm"] and point["flips"] == 0


def vmin(results, name, bars):
    """Lowest supply from which every supply up to 1.95 V passes at every corner, or None."""
    lowest = None
    for supply in SUPPLIES:
        if all(passes(results[name][corner][f"{supply:.2f}"], bars) for corner in CORNERS):
            lowest = supply
        else:
            break
    return lowest


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for name in results:
        for axis, key in zip(axes, ("snm", "wm")):
            worst = [min(results[name][corner][f"{supply:.2f}"][key]["m4s"] for corner in CORNERS) * 1e3
                     for supply in SUPPLIES]
            axis.plot(SUPPLIES, worst, marker=".", label=name)
    for axis, key, title in zip(axes, ("snm", "wm"), ("read SNM", "write margin")):
        axis.axhline(LIMIT[key] * 1e3, color="k", linestyle="--", linewidth=0.8)
        axis.axhline(BUDGET[key] * 1e3, color="k", linestyle=":", linewidth=0.8)
        axis.set_title(f"{title}, worst corner, mean less 4 sigma", fontsize=9)
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("mV")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def cell_ratio(sizes):
    return (sizes["pd"][0] / sizes["pd"][1]) / (sizes["pg"][0] / sizes["pg"][1])


def chosen(results):
    """Smallest candidate that clears the budgets at 1.5 V at every corner, else the smallest
    that clears the limits, with the bar that it cleared."""
    by_area = sorted(results, key=lambda name: gate_area(CANDIDATES[name]))
    for bars, label in ((BUDGET, "budgets"), (LIMIT, "limits")):
        for name in by_area:
            if all(passes(results[name][corner]["1.50"], bars) for corner in CORNERS):
                return name, label
    return None, None


def _size(pair):
    return f"{pair[0]:g}/{pair[1]:g}"


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def spread(results, key):
    """0.2 of the median sigma at 1.5 V, in mV."""
    sigmas = [results[name][corner]["1.50"][key]["sigma"] for name in results for corner in CORNERS]
    return 0.2 * sorted(sigmas)[len(sigmas) // 2] * 1e3


def process_seconds(names):
    """Wall time of every ngspice process, from its deck to the last line of its log."""
    total = 0.0
    for name in names:
        for folder in (ROOT / "build" / "vmin" / name).glob("*/*"):
            total += (folder / "ngspice.log").stat().st_mtime - (folder / "deck.sp").stat().st_mtime
    return total


def report(results, cpu_seconds):
    names = list(results)
    mv = lambda value: f"{value * 1e3:.0f}"  # noqa: E731
    lines = [".. generated by scripts/vmin.py from the runs in build/vmin, do not edit",
             "",
             "Bitcell Vmin sweep",
             "==================",
             "",
             "The cell sizes are chosen from a Monte Carlo sweep over candidate cell ratios. Each candidate is",
             "simulated at every corner (tt 27 C, ss 0 C, ff 70 C, sf 0 C, fs 70 C) with the supply stepped",
             "from 1.95 V down to 1.3 V in 50 mV steps. Every point is one fixed-seed run of 256 separately",
             "instanced cells with the kit's mismatch sections, and gives read SNM, write margin (the bitline",
             "level at which the cell flips) and read-disturb flips. A point passes when the read SNM and the",
             "write margin, each as mean less 4 sigma, clear their bars and no cell flips. Two sets of bars are",
             "used: the specification's limits (45 mV and 150 mV) and the tighter design budgets (70 mV and",
             "220 mV).",
             "",
             "Candidates",
             "----------",
             "",
             "Sizes are width over length in um. The cell ratio is the pull-down W/L over the access W/L. The",
             "gate area is that of all six devices.",
             ""]
    rows = [[name, _size(CANDIDATES[name]["pd"]), _size(CANDIDATES[name]["pg"]), _size(CANDIDATES[name]["pu"]),
             f"{cell_ratio(CANDIDATES[name]):.2f}", f"{gate_area(CANDIDATES[name]):.3f}"] for name in names]
    lines += _table(["candidate", "pull-down", "access", "pull-up", "cell ratio", "gate area (um2)"], rows)

    lines += ["Vmin",
              "----",
              "",
              "Vmin is the lowest supply from which every supply up to 1.95 V passes at every corner. A",
              "candidate that fails at 1.95 V has no Vmin (none), and one that passes at 1.3 V may hold lower,",
              "since the sweep stops there.",
              ""]
    rows = []
    for name in names:
        found = [vmin(results, name, bars) for bars in (LIMIT, BUDGET)]
        rows.append([name] + ["none" if value is None else f"{value:.2f} V or lower" if value == SUPPLIES[-1]
                              else f"{value:.2f} V" for value in found])
    lines += _table(["candidate", "Vmin, limits", "Vmin, budgets"], rows)

    lines += ["Worst corner against supply",
              "---------------------------",
              "",
              "Each cell gives the worst corner's read SNM and write margin (mean less 4 sigma, mV) and the",
              "read-disturb flips summed over the corners.",
              ""]
    rows = []
    for supply in SUPPLIES:
        row = [f"{supply:.2f}"]
        for name in names:
            points = [results[name][corner][f"{supply:.2f}"] for corner in CORNERS]
            row.append(f"{mv(min(p['snm']['m4s'] for p in points))} / {mv(min(p['wm']['m4s'] for p in points))}"
                       f" / {sum(p['flips'] for p in points)}")
        rows.append(row)
    lines += _table(["supply (V)"] + names, rows)
    lines += ["The plot shows the same worst-corner figures. The dashed line is the specification's limit and",
              "the dotted line the design budget.",
              "",
              ".. image:: vmin.png", "   :alt: worst-corner read SNM and write margin against supply", ""]

    lines += ["Results at 1.5 V",
              "----------------",
              "",
              "Figures in mV. A point that misses a limit is marked FAIL, one that clears the limits but",
              "misses a budget is marked low.",
              ""]
    rows = []
    for name in names:
        for corner in CORNERS:
            point = results[name][corner]["1.50"]
            verdict = "pass" if passes(point, BUDGET) else "low" if passes(point, LIMIT) else "FAIL"
            rows.append([name, corner, mv(point["snm"]["mean"]), mv(point["snm"]["sigma"]), mv(point["snm"]["m4s"]),
                         mv(point["wm"]["mean"]), mv(point["wm"]["sigma"]), mv(point["wm"]["m4s"]),
                         point["flips"], mv(point["disturb_max"]), verdict])
    lines += _table(["candidate", "corner", "SNM mean", "SNM sigma", "SNM m-4s", "WM mean", "WM sigma", "WM m-4s",
                     "flips", "disturb max", "result"], rows)

    name, label = chosen(results)
    lines += ["Choice", "------", ""]
    if name is None:
        lines += ["No candidate clears the specification's limits at 1.5 V at every corner.", ""]
    else:
        sizes = CANDIDATES[name]
        bar = "design budgets" if label == "budgets" else "specification's limits"
        lines += [f"The smallest candidate that clears the {bar} at 1.5 V at every corner is {name}.",
                  f"Its sizes (pull-down {_size(sizes['pd'])}, access {_size(sizes['pg'])}, pull-up "
                  f"{_size(sizes['pu'])}) are those of the half cell.", ""]
        if label == "limits":
            lines += ["No candidate clears the design budgets, so the choice is held to the specification's limits.", ""]

    lines += ["Method and accuracy",
              "-------------------",
              "",
              "The runs use the circuits of the rsnm and wm benches with coarser settings, to keep each supply",
              "near 40 CPU seconds. The butterfly is swept on a 10 mV grid (5 mV in the bench), the write ramp",
              "falls at 20 mV/ns with time steps of at most 0.2 ns (10 mV/ns and 0.25 ns in the bench), and the",
              "read wordline pulse is 2 ns long (4 ns in the bench). One seed serves every candidate, so the",
              "candidates are compared on the same draws. Note that 256 cells estimate mean less 4 sigma to",
              "about 0.2 sigma (one standard error), which is "
              f"{spread(results, 'snm'):.0f} mV for the read SNM and {spread(results, 'wm'):.0f} mV for the write",
              "margin at 1.5 V here.",
              "",
              "The sweep is run with ``make vmin``, which calls ``python3 scripts/vmin.py``. It runs at most",
              "three ngspice processes, one thread each, in build/vmin, and writes this page and vmin.png.",
              "``python3 scripts/vmin.py --report-only`` rewrites them from runs already there."]
    if cpu_seconds is not None:
        lines += [f"The runs recorded here took {cpu_seconds / 60:.0f} minutes of single-thread ngspice processes."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, at most 3")
    parser.add_argument("--report-only", action="store_true", help="write up the runs already in build/vmin")
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES))
    arguments = parser.parse_args(argv)
    names = arguments.candidates
    if unknown := set(names) - set(CANDIDATES):
        raise SystemExit(f"unknown candidates {sorted(unknown)}")
    if not arguments.report_only:
        jobs = [(name, corner, part) for name in names for corner in CORNERS for part in PARTS]
        began = time.time()
        with ThreadPoolExecutor(max_workers=min(arguments.jobs, 3)) as pool:
            for name, corner, part in pool.map(run_job, jobs):
                print(f"{name} {corner} {part} done at {time.time() - began:.0f} s", flush=True)
        children = os.times()
        print(f"ngspice CPU time: {children.children_user + children.children_system:.0f} s")

    results = {name: {corner: {f"{supply:.2f}": measure(name, corner, supply) for supply in SUPPLIES}
                      for corner in CORNERS} for name in names}
    (ROOT / "build" / "vmin" / "results.json").write_text(json.dumps(results, indent=1))
    (ROOT / "doc" / "vmin.rst").write_text(report(results, process_seconds(names)))
    plot(results, ROOT / "doc" / "vmin.png")


if __name__ == "__main__":
    main()
