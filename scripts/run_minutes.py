#!/usr/bin/env python3
"""Minutes of every simulation run of a signoff spec folder, summed by bench.

A run's time is taken from its deck being written to its log's last change, so it is wall time
of a single-thread ngspice run, including any slowing from runs beside it.
"""

import sys
from collections import defaultdict
from pathlib import Path


def bench_minutes(spec):
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for deck in sorted(Path(spec).glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise SystemExit(f"{deck.parent}: no run.log")
        bench = deck.parent.parent.name
        minutes[bench] += (log.stat().st_mtime - deck.stat().st_mtime) / 60
        runs[bench] += 1
    if not runs:
        raise SystemExit(f"{spec}: no runs")
    return minutes, runs


def main(spec):
    minutes, runs = bench_minutes(spec)
    print("| bench | runs | run-minutes |")
    print("|---|---|---|")
    for bench in sorted(minutes, key=minutes.get, reverse=True):
        print(f"| {bench} | {runs[bench]} | {minutes[bench]:.1f} |")
    print(f"| all | {sum(runs.values())} | {sum(minutes.values()):.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/basram/spec")
