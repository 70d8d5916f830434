#!/usr/bin/env python3
"""Runs one bench over corners and supplies through signoff sim and tables the figures it prints."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
RESULT = re.compile(r"^\w+=")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_name(corner, vdd):
    return f"{corner}-{vdd:.2f}".replace(".", "v")


def command(config, bench, corner, vdd, samples, out):
    words = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"vdd={vdd:g}", "-j", "1", "--out", str(out)]
    if samples is not None:
        words += ["--samples", str(samples)]
    return words


def simulate(words, log):
    result = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(words) + "\n" + result.stdout + f"exit status {result.returncode}\n")
    return result.returncode


def last_values(path):
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def bounds(config, bench):
    """min and max of every row of the configuration and its includes that judges a figure of the bench."""
    found, files = {}, [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        included = data.get("include", [])
        files += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            owner, _, name = row["figure"].partition(".")
            if owner != bench:
                continue
            low, high = found.get(name, (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[name] = (low, high)
    return found


def collect(folder, bench, corner, names):
    """Worst value of each figure over the sample runs of one signoff sim folder, or a reason for none."""
    log = folder.with_suffix(".log")
    if not log.is_file():
        return None, "not run"
    lines = [line for line in log.read_text().splitlines() if line.startswith(f"{bench} {corner} ")]
    if not lines:
        return None, "no result line from signoff sim"
    for line in lines:
        verdict = line.split(": ", 1)[-1]
        if not RESULT.match(verdict):
            return None, "no figure from signoff sim, " + verdict[:160]
    runs = sorted(run.parent for run in (folder / "spec" / bench).glob("*/run.log"))
    if not runs:
        return None, "no run log"
    samples = []
    for run in runs:
        values = last_values(run / "run.log")
        if (run / "post.log").is_file():
            values.update(last_values(run / "post.log"))
        samples.append(values)
    values = {}
    for name, (low, high) in names.items():
        found = [sample[name] for sample in samples if name in sample]
        if len(found) != len(samples):
            return None, f"{name} missing"
        values[name] = min(found) if low is not None and high is None else max(found)
    return values, None


def cell(value, low, high, digits):
    text = f"{value:.{digits}f}"
    if (low is not None and value < low) or (high is not None and value > high):
        return text + " fails"
    return text


def table(title, supplies, corners, entries):
    header = ["supply (V)"] + corners
    rows = [[f"{vdd:.2f}"] + [entries[corner, vdd] for corner in corners] for vdd in supplies]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/basram.toml")
    parser.add_argument("--vdd", type=float, nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--figure", nargs="+", required=True, help="NAME or NAME:DIGITS")
    parser.add_argument("--max", nargs="*", default=[], help="NAME=BOUND for a figure that no row judges")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--record", action="store_true", help="table the existing runs without simulating")
    arguments = parser.parse_args(argv)

    root = Path(arguments.out) / arguments.bench
    runs = [(corner, vdd) for vdd in arguments.vdd for corner in arguments.corners]

    # simulations
    if not arguments.record:
        root.mkdir(parents=True, exist_ok=True)
        def one(run):
            corner, vdd = run
            folder = root / run_name(corner, vdd)
            words = command(arguments.config, arguments.bench, corner, vdd, arguments.samples, folder)
            print(" ".join(words), flush=True)
            return simulate(words, folder.with_suffix(".log"))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(one, runs))

    # figures and their bounds
    limits = bounds(arguments.config, arguments.bench)
    for item in arguments.max:
        name, _, value = item.partition("=")
        limits[name] = (limits.get(name, (None, None))[0], float(value))
    digits = {}
    for item in arguments.figure:
        name, _, places = item.partition(":")
        digits[name] = int(places or 0)
    names = {name: limits.get(name, (None, None)) for name in digits}

    results, problems = {}, []
    for corner, vdd in runs:
        values, reason = collect(root / run_name(corner, vdd), arguments.bench, corner, names)
        results[corner, vdd] = values or reason
        if reason:
            problems.append(f"{corner} {vdd:.2f} V: {reason}")

    # one table, the figures of a run side by side
    entries = {}
    for run, result in results.items():
        if isinstance(result, str):
            entries[run] = result
        else:
            entries[run] = " / ".join(cell(result[name], low, high, digits[name]) for name, (low, high) in names.items())
    titles = []
    for name, (low, high) in names.items():
        bound = " and ".join(text for text in [f"at least {low:g}" if low is not None else "",
                                                  f"at most {high:g}" if high is not None else ""] if text)
        titles.append(f"{arguments.bench}.{name}" + (f" ({bound})" if bound else ""))
    lines = table(" / ".join(titles), arguments.vdd, arguments.corners, entries)
    text = "\n".join(lines)
    (root / "table.rst").write_text(text)
    print(text)

    # a run that left no figure fails the sweep
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
