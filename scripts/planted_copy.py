#!/usr/bin/env python3
"""Applies a planted bug to a copy of the project, runs benches there and checks what they must show."""

import argparse
import operator
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RESULT = re.compile(r"^\w+=")
EXPECTATION = re.compile(r"^(\w+)\.(\w+)\s*(==|!=|>=|<=|>|<)\s*([-+0-9.eE]+)$")
COMPARE = {"==": operator.eq, "!=": operator.ne, ">=": operator.ge, "<=": operator.le, ">": operator.gt, "<": operator.lt}


def step(words, cwd=None):
    print("+ " + " ".join(words), flush=True)
    subprocess.run(words, cwd=cwd, check=True)


def simulate(copy, bench, corner, vdd):
    out = Path("build/signoff") / bench
    words = ["signoff", "sim", "signoff/basram.toml", bench, "--corner", corner, "--at", f"vdd={vdd:g}", "-j", "1", "--out", str(out)]
    print(f"+ (cd {copy} && {' '.join(words)})", flush=True)
    result = subprocess.run(words, cwd=copy, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (copy / out.with_name(bench + ".log")).write_text(result.stdout + f"exit status {result.returncode}\n")


def verdict(copy, bench, corner):
    """signoff sim's own line on the run: its figures, or why it gave none."""
    log = copy / "build/signoff" / (bench + ".log")
    if not log.is_file():
        return "not run"
    lines = [line for line in log.read_text().splitlines() if line.startswith(f"{bench} {corner} ")]
    if not lines:
        return "no result line"
    text = lines[0].split(": ", 1)[-1]
    return "figures given" if RESULT.match(text) else "no figure, " + text[:200]


def figures(copy, bench):
    """Last value of every name = number line in the logs of the bench's one run."""
    runs = sorted((copy / "build/signoff" / bench / "spec" / bench).glob("*/"))
    if len(runs) != 1:
        raise SystemExit(f"error: {len(runs)} run folders of {bench}, expected one")
    values = {}
    for log in sorted(runs[0].glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patch")
    parser.add_argument("copy")
    parser.add_argument("--bench", nargs="+", required=True)
    parser.add_argument("--expect", nargs="+", required=True, help="BENCH.FIGURE OP NUMBER, e.g. march.errors>0")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--record", action="store_true", help="judge the runs already in the copy")
    arguments = parser.parse_args(argv)

    expectations = []
    for text in arguments.expect:
        match = EXPECTATION.match(text.replace(" ", ""))
        if not match:
            raise SystemExit(f"error: cannot read the expectation {text!r}")
        expectations.append((match.group(1), match.group(2), match.group(3), float(match.group(4))))

    # patched copy, built as the project is
    copy = Path(arguments.copy)
    if not arguments.record:
        copy.mkdir(parents=True, exist_ok=True)
        step(["rsync", "-a", "--delete", "--exclude", "/build/", "--exclude", "/.git/", "./", f"{copy}/"])
        with open(arguments.patch) as patch:
            print(f"+ patch -p1 --forward -d {copy} < {arguments.patch}", flush=True)
            subprocess.run(["patch", "-p1", "--forward", "-d", str(copy)], stdin=patch, check=True)
        step(["make", "cosim", "layout"], cwd=copy)

        # benches
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(lambda bench: simulate(copy, bench, arguments.corner, arguments.vdd), arguments.bench))

    # a run that signoff gives no figure for fails the target: the expected figures must be ones
    # that signoff accepts, not only lines that the deck printed
    failed = 0
    for bench in arguments.bench:
        said = verdict(copy, bench, arguments.corner)
        held = said == "figures given"
        print(f"{bench}, signoff sim: {said}{'' if held else ', FAIL'}")
        failed += not held

    # expectations
    found = {bench: figures(copy, bench) for bench in arguments.bench}
    for bench, name, sign, bound in expectations:
        if name not in found.get(bench, {}):
            print(f"{bench}.{name}: no figure, FAIL")
            failed += 1
            continue
        value = found[bench][name]
        held = COMPARE[sign](value, bound)
        print(f"{bench}.{name} = {value:g}, expected {sign} {bound:g}, {'as expected' if held else 'FAIL'}")
        failed += not held
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
