#!/usr/bin/env python3
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
PARALLEL = int(os.environ.get("CROSSINGS_JOBS", "3"))

CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.5, "temp": 0, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.5, "temp": 70, "res": "low", "cap": "low"},
    {"name": "ff_cold_high", "process": "ff", "vdd": 1.95, "temp": 0, "res": "low", "cap": "low"},
    {"name": "sf_hot", "process": "sf", "vdd": 1.5, "temp": 70},
    {"name": "fs_cold", "process": "fs", "vdd": 1.5, "temp": 0},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.95, "temp": 70, "res": "high", "cap": "high"},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.5, "temp": 0, "res": "low", "cap": "low"},
]

# configuration, bench, samples, crossings (None for all)
BENCHES = [
    ("basram", "pattern", 0, ["ff_cold_high"]),
    ("basram", "rsnm", 2, None),
    ("basram", "wpath", 2, None),
    ("basram", "access", 2, None),
    ("basram", "sense", 2, None),
    ("basram", "wm", 2, None),
    ("basram", "hold", 2, None),
    ("basram_colslice", "colslice", 0, None),
]

# resident size of one run in GB, for the start guard
MEMORY = {"pattern": 3.0, "rsnm": 3.6}
DEFAULT_MEMORY = 2.0


def corner_text():
    blocks = []
    for crossing in CROSSINGS:
        lines = ["[[corner]]"] + [f"{key} = {json.dumps(value)}" for key, value in crossing.items()]
        blocks.append("\n".join(lines))
    return "\n\n" + "\n\n".join(blocks) + "\n"


def write_copies():
    OUT.mkdir(parents=True, exist_ok=True)
    limits = Path("signoff/basram.limits.toml")
    main = Path("signoff/basram.toml")
    # the locked corners stay in the copies, because rows and signoff's own checks name them
    (OUT / limits.name).write_text(limits.read_text() + corner_text())
    text = main.read_text().replace(f'include = "{limits}"', f'include = "{OUT / limits.name}"')
    if str(OUT / limits.name) not in text:
        sys.exit(f"{main} does not include {limits}")
    (OUT / main.name).write_text(text)
    slice_config = Path("signoff/basram_colslice.toml")
    (OUT / slice_config.name).write_text(slice_config.read_text() + corner_text())
    for name in (limits.name, main.name, slice_config.name):
        tomllib.loads((OUT / name).read_text())


def planned(patterns):
    runs = []
    for config, bench, samples, where in BENCHES:
        for crossing in CROSSINGS:
            if where is not None and crossing["name"] not in where:
                continue
            name = f"{crossing['name']}-{bench}"
            keys = (name, bench, crossing["name"])
            if patterns and not any(fnmatch.fnmatch(key, pattern) for key in keys for pattern in patterns):
                continue
            runs.append({"name": name, "config": config, "bench": bench, "samples": samples, "crossing": crossing})
    return runs


def command_of(run):
    command = [SIGNOFF, "sim", str(OUT / f"{run['config']}.toml"), run["bench"],
               "--corner", run["crossing"]["name"], "--at", f"vdd={run['crossing']['vdd']}",
               "-j", "1", "--out", str(OUT / "runs" / run["name"])]
    if run["samples"]:
        command += ["--samples", str(run["samples"])]
    return command


def available_gb():
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 2**20
    return 0.0


def run_all(runs):
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    waiting, running = list(runs), {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            # other simulations share the machine, so a run starts only when its memory is free
            free = available_gb() - 1.0
            fitting = [run for run in waiting if not running or MEMORY.get(run["bench"], DEFAULT_MEMORY) < free]
            if not fitting:
                break
            run = fitting[0]
            waiting.remove(run)
            log = open(OUT / "logs" / f"{run['name']}.log", "w")
            log.write(" ".join(command_of(run)) + "\n")
            log.flush()
            process = subprocess.Popen(command_of(run), stdout=log, stderr=subprocess.STDOUT)
            # the Popen object is kept, since one that is dropped gets reaped by the next Popen
            running[process.pid] = (run, log, time.time(), process)
            print(f"started {run['name']}", flush=True)
            time.sleep(20)
        time.sleep(5)
        for pid in list(running):
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if not done:
                continue
            run, log, start, _ = running.pop(pid)
            cpu = (usage.ru_utime + usage.ru_stime) / 60
            log.write(f"exit {os.waitstatus_to_exitcode(status)}, {cpu:.2f} cpu minutes, "
                      f"{(time.time() - start) / 60:.2f} wall minutes\n")
            log.close()
            print(f"finished {run['name']} in {cpu:.1f} cpu minutes", flush=True)


def holds_slice(run):
    cells = (OUT / "runs" / run["name"]).glob("spec/*/*/cells.spice")
    return any(re.search(r"^\.subckt basram_colslice\s", path.read_text(), re.M | re.I) for path in cells)


def report(runs):
    header = ["crossing", "bench", "row", "worst", "limit", "status", "netlist"]
    table, total = [], 0.0
    stretch = set()
    for config in ("basram.limits.toml", "basram.toml", "basram_colslice.toml"):
        stretch |= {row["name"] for row in tomllib.loads((OUT / config).read_text()).get("spec", []) if row.get("stretch")}
    for run in runs:
        path = OUT / "logs" / f"{run['name']}.log"
        text = path.read_text() if path.exists() else ""
        found = re.search(r"([\d.]+) cpu minutes", text)
        total += float(found.group(1)) if found else 0.0
        footer = re.search(r"^Not a sign-off\. (.*)$", text, re.M)
        netlist = "none"
        if footer and footer.group(1).startswith("Extracted"):
            netlist = "extracted slice"
        elif footer:
            extracted = "basram_colslice" not in footer.group(1) and holds_slice(run)
            netlist = "schematic, extracted slice" if extracted else "schematic"
        rows = re.findall(r"^row (\S+), ([^:]+): (.*)$", text, re.M)
        for name, status, result in rows:
            figure = re.match(r"(\S+(?: \S+)?) \(([^)]*)\) at", result)
            worst, limit = (figure.group(1), figure.group(2)) if figure else ("none", result)
            status += " (stretch)" * (name in stretch)
            table.append([run["crossing"]["name"], run["bench"], name, worst, limit, status, netlist])
        if not rows and not found:
            table.append([run["crossing"]["name"], run["bench"], "-", "none", "", "not run" if not text else "not finished", netlist])
        elif not rows:
            failed = re.findall(r"^\S+ .*?: (.*failed.*|.*error.*)$", text, re.M | re.I)
            last = failed[0] if failed else (text.strip().splitlines() or ["not run"])[-1]
            table.append([run["crossing"]["name"], run["bench"], "-", "none", last[:80], "no figure", netlist])
    widths = [max(len(str(line[column])) for line in [header, *table]) for column in range(len(header))]
    lines = [" | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header, *table]]
    lines.insert(1, "-+-".join("-" * width for width in widths))
    lines.append(f"\n{len(runs)} runs, {total:.1f} cpu minutes")
    (OUT / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return all(line[5].startswith(("met", "measured")) or line[5].endswith("(stretch)") for line in table)


def main():
    parser = argparse.ArgumentParser(description="the shortest benches at the crossings of the specification's ranges")
    parser.add_argument("only", nargs="*", help="run names, benches or crossings (glob)")
    parser.add_argument("--report", action="store_true", help="print the table from the last runs")
    args = parser.parse_args()
    os.chdir(ROOT)

    write_copies()
    runs = planned(args.only)
    if not args.report:
        run_all(runs)
    return 0 if report(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
