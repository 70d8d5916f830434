#!/usr/bin/env python3
"""Setup and hold at the pins: bisects the input change time of the pin_timing bench at each corner."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
PERIOD_NS = 20.0
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# change time after the edge (ns): (passing end, failing end) of each search
BRACKETS = {"hold": (0.5, -1.5), "setup": (18.0, 21.0)}
PIN_FIGURE = {"hold": "hold_pin_ns", "setup": "setup_pin_ns"}


class RunError(RuntimeError):
    pass


def simulate(config, corner, vdd, tin, out):
    words = ["signoff", "sim", config, "pin_timing", "--corner", corner, "--at", f"vdd={vdd:g}",
             "--at", f"tin={tin:.4f}", "-j", "1", "--out", str(out)]
    result = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out.with_suffix(".log").write_text(" ".join(words) + "\n" + result.stdout + f"exit status {result.returncode}\n")
    logs = sorted(out.glob("spec/pin_timing/*/run.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise RunError(f"{out}: signoff sim exit {result.returncode}, {len(logs)} run logs")
    values = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ["tin", "errors", "setup_pin_ns", "hold_pin_ns"]:
        if name not in values:
            raise RunError(f"{out}: no {name} in the run log")
    if abs(values["tin"] - tin) > 1e-3:
        raise RunError(f"{out}: the deck ran with tin = {values['tin']:g}, not {tin:g}")
    return values


def search(config, corner, vdd, side, steps, root):
    """Bisect between a passing and a failing change time; returns the last passing run's figures."""
    good, bad = BRACKETS[side]
    folder = root / corner

    def run(index, tin):
        values = simulate(config, corner, vdd, tin, folder / f"{side}-{index:02d}")
        print(f"{corner} {side} tin {tin:.4f} ns: {int(values['errors'])} errors", flush=True)
        return values

    passing = run(0, good)
    if passing["errors"] != 0:
        return {"status": "fails", "tin": good, "values": passing}
    failing = run(1, bad)
    if failing["errors"] == 0:
        return {"status": "beyond", "tin": bad, "values": failing}
    for index in range(steps):
        middle = (good + bad) / 2
        values = run(index + 2, middle)
        if values["errors"] == 0:
            good, passing = middle, values
        else:
            bad = middle
    return {"status": "found", "tin": good, "step": abs(bad - good), "values": passing}


def describe(side, result):
    pin = result["values"][PIN_FIGURE[side]]
    source = PERIOD_NS - result["tin"] if side == "setup" else result["tin"]
    if result["status"] == "fails":
        return f"fails at {source:.3f} (pins {pin:.3f})"
    if result["status"] == "beyond":
        return f"below {pin:.3f}, the search's end passes"
    return f"{pin:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/basram.toml")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--steps", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/pin_timing")
    arguments = parser.parse_args(argv)

    root = Path(arguments.out)
    for corner in arguments.corners:
        (root / corner).mkdir(parents=True, exist_ok=True)
    tasks = [(corner, side) for corner in arguments.corners for side in ("setup", "hold")]

    def one(task):
        corner, side = task
        try:
            return search(arguments.config, corner, arguments.vdd, side, arguments.steps, root)
        except RunError as error:
            return {"status": "error", "reason": str(error)}

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(zip(tasks, pool.map(one, tasks)))

    # table, setup and hold in ns between the clk pin and the input pins at half supply
    errors, lines = [], []
    header = ["corner", "setup (ns)", "hold (ns)", "change after the edge, setup and hold side (ns)", "resolution (ns)"]
    rows = []
    for corner in arguments.corners:
        cells, changes, steps = [], [], []
        for side in ("setup", "hold"):
            result = results[corner, side]
            if result["status"] == "error":
                errors.append(result["reason"])
                cells.append("no figure")
                changes.append("-")
                continue
            if result["status"] == "fails":
                errors.append(f"{corner} {side}: the access fails at the passing end of the search")
            cells.append(describe(side, result))
            changes.append(f"{result['tin']:.4f}")
            steps.append(f"{result.get('step', 0):.4f}")
        rows.append([corner] + cells + [", ".join(changes), ", ".join(steps)])
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    text = "\n".join(lines)
    (root / "table.rst").write_text(text)
    print(text)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
