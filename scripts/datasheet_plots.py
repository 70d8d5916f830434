#!/usr/bin/env python3
"""Generates doc/access_model.png, doc/retention_model.png and doc/wake.png for the datasheet.

The first two are drawn from the real-number model's parameters as the model and model_loss benches
of a sign-off run fitted them at each corner; the third from the wake.dat of its wake run at tt.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
STAGES = {1: ("CLK_WLEN", "WLEN_SAE", "SAE_OUT1", "OUT_DOUT1"), 0: ("CLK_WLEN", "WLEN_SAE", "SAE_OUT0", "OUT_DOUT0")}
LAW_PARAMETERS = [f"{stage}_{part}" for stage in ("CLK_WLEN", "WLEN_SAE", "SAE_OUT1", "SAE_OUT0", "OUT_DOUT1", "OUT_DOUT0")
                  for part in ("SCALE_NS", "VT_V", "ALPHA")]
LOSS_PARAMETERS = ["CLAMP_DROP_V", "CLAMP_LOG_SLOPE_V", "LOSS_VDDA_V"]
SAMPLES = (1, 2)
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}

# clock of the wake bench, whose wake edge is its fourth rising edge
FIRST_EDGE_NS = 5.0
PERIOD_NS = 20.0
WAKE_EDGE = 3
WAKE_STEPS = ["0: rails on", "1: count", "2: iso_n, ready", "3: read", "4: captured"]


class PlotError(RuntimeError):
    pass


def read_numbers(path, names):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def model_run(spec, corner):
    """Stage laws of the model bench at the corner, and its own figures."""
    folder = Path(spec) / "model" / corner
    parameters = read_numbers(folder / "parameters.txt", LAW_PARAMETERS)
    figures = read_numbers(folder / "command.log", ["access_extracted_ns", "access_error_pct"])
    return parameters, figures


def loss_run(spec, corner):
    """Retention parameters of the model_loss sample with the higher data-loss supply, and its figures."""
    runs = []
    for sample in SAMPLES:
        folder = Path(spec) / "model_loss" / f"{corner}_sample_{sample}"
        parameters = read_numbers(folder / "parameters.txt", LOSS_PARAMETERS)
        runs.append((loss_supply(parameters), parameters, read_numbers(folder / "command.log", ["loss_supply_v"])))
    _, parameters, figures = max(runs, key=lambda run: run[0])
    return parameters, figures


def stage_ns(parameters, stage, supply):
    scale, vt, alpha = (parameters[f"{stage}_{part}"] for part in ("SCALE_NS", "VT_V", "ALPHA"))
    return scale * supply / (supply - vt) ** alpha


def access_ns(parameters, supply):
    """The slower read polarity, each the sum of its stages, as the model has it."""
    return np.maximum(*(sum(stage_ns(parameters, stage, supply) for stage in STAGES[polarity]) for polarity in (1, 0)))


def retention_rail(parameters, supply):
    return supply - (parameters["CLAMP_DROP_V"] + parameters["CLAMP_LOG_SLOPE_V"] * np.log(supply))


def loss_supply(parameters, target=None):
    """Supply at which the retention rail falls to the loss rail, by bisection."""
    target = parameters["LOSS_VDDA_V"] if target is None else target
    low, high = 0.2, 1.95
    if not retention_rail(parameters, low) < target < retention_rail(parameters, high):
        raise PlotError("the retention rail does not cross the loss rail between 0.2 and 1.95 V")
    for _ in range(60):
        middle = (low + high) / 2
        if retention_rail(parameters, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def signoff_access(path):
    """Clock to dout at 1.5 V from a sign-off run's values.csv, nominal rows only."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) >= 3 and fields[0] == "access" and fields[1].endswith(" vdd=1.5"):
            found[fields[1].split()[0]] = float(fields[2])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no access row at {', '.join(missing)}")
    return found


def access_sweep(path):
    """Clock to dout of each corner against supply from the table that make sweep-access writes."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    columns, points = None, {corner: [] for corner in CORNERS}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["supply", "(V)"]:
            columns = fields[2:]
        elif columns and fields and re.fullmatch(r"\d\.\d+", fields[0]):
            cells = re.findall(r"(\S+) / (\S+)", line)
            if len(cells) != len(columns):
                raise PlotError(f"{path}: row {fields[0]} has {len(cells)} cells")
            for corner, (tcq, errors) in zip(columns, cells):
                if corner in points and float(errors) == 0:
                    points[corner].append((float(fields[0]), float(tcq)))
    if not all(points.values()):
        raise PlotError(f"{path}: a corner has no passing point")
    return points


def plot_access(runs, signoff, sweep, path):
    supplies = np.linspace(1.3, 1.95, 131)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axvspan(1.5, 1.95, color="0.93", zorder=0)
    for corner in CORNERS:
        parameters, _ = runs[corner]
        color = COLORS[corner]
        axes.plot(supplies, access_ns(parameters, supplies), color=color, label=corner)
        axes.plot([1.5], [signoff[corner]], "x", color=color, markersize=6)
        if sweep:
            supplies_run, times = zip(*sweep[corner])
            axes.plot(supplies_run, times, "s", color=color, markersize=4, markerfacecolor="none")
    axes.axvline(1.4, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("clock to dout (ns)")
    axes.set_title("Read access, real-number model from its stage runs (lines)\nextracted: sign-off at 1.5 V (crosses)"
                   + (", supply sweep (squares)" if sweep else ""), fontsize=10)
    axes.set_xlim(1.28, 1.97)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_retention(losses, path):
    supplies = np.linspace(0.4, 1.95, 156)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        parameters, _ = losses[corner]
        color = COLORS[corner]
        axes.plot(supplies, retention_rail(parameters, supplies), color=color, label=corner)
        axes.axhline(parameters["LOSS_VDDA_V"], color=color, linestyle=":", linewidth=0.8)
        crossing = loss_supply(parameters)
        axes.plot([crossing], [parameters["LOSS_VDDA_V"]], "o", color=color, markersize=4)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("vdda in retention (V)")
    axes.set_title("Retention rail and loss rail (dotted), real-number model\nworse of two mismatch samples", fontsize=10)
    axes.set_xlim(0.4, 1.95)
    axes.set_ylim(0, 1.6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def read_trace(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: rows do not match the header")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot_wake(trace, path, start_ns, stop_ns):
    needed = ["time", "v(xmac.vdda)", "v(xmac.vddp)", "v(periph_on)", "v(dout0)", "i(vsupply)"]
    missing = [name for name in needed if name not in trace]
    if missing:
        raise PlotError(f"wake trace has no {', '.join(missing)}")
    time = trace["time"] * 1e9
    keep = (time >= start_ns) & (time <= stop_ns)
    time = time[keep]

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True)
    axes[0].plot(time, trace["v(xmac.vdda)"][keep], label="vdda")
    axes[0].plot(time, trace["v(xmac.vddp)"][keep], label="vddp")
    axes[0].set_ylabel("rails (V)")
    axes[0].legend(fontsize=8, loc="center right")
    axes[1].plot(time, trace["v(periph_on)"][keep], color="tab:purple")
    axes[1].set_ylabel("periph_on (V)")
    axes[2].plot(time, trace["v(dout0)"][keep], color="tab:green")
    axes[2].set_ylabel("dout0 (V)")
    axes[3].plot(time, -1e3 * trace["i(vsupply)"][keep], color="tab:red", linewidth=0.8)
    axes[3].set_ylabel("supply (mA)")
    axes[3].set_xlabel("time (ns)")

    for step, label in enumerate(WAKE_STEPS):
        edge = FIRST_EDGE_NS + PERIOD_NS * (WAKE_EDGE + step)
        for axis in axes:
            axis.axvline(edge, color="0.5", linestyle=":", linewidth=0.8)
        axes[0].text(edge + 0.5, 1.95, label, fontsize=7, va="bottom")
    axes[0].set_ylim(0, 2.3)
    for axis in axes:
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0].set_title("Wake from retention at tt, 1.8 V, 27 C (extracted slice)", fontsize=10, pad=14)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/basram/spec",
                        help="spec folder of a sign-off run, with the model, model_loss and wake runs and values.csv")
    parser.add_argument("--access-sweep", help="table.rst of make sweep-access, drawn as points when given")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args(argv)
    doc, spec = Path(arguments.doc), Path(arguments.spec)

    try:
        runs = {corner: model_run(spec, corner) for corner in CORNERS}
        losses = {corner: loss_run(spec, corner) for corner in CORNERS}
        for corner in CORNERS:
            parameters, _ = runs[corner]
            retention, figures = losses[corner]
            at_1v3 = access_ns(parameters, 1.3)
            print(f"{corner}: access {at_1v3:.3f} ns at 1.3 V, {access_ns(parameters, 1.5):.3f} ns at 1.5 V, "
                  f"{access_ns(parameters, 1.95):.3f} ns at 1.95 V; data-loss supply {loss_supply(retention):.3f} V "
                  f"(bench {figures['loss_supply_v']:.3f} V)")
            if not math.isfinite(at_1v3):
                raise PlotError(f"{corner}: no access time at 1.3 V")
        sweep = access_sweep(Path(arguments.access_sweep)) if arguments.access_sweep else None
        plot_access(runs, signoff_access(spec / "values.csv"), sweep, doc / "access_model.png")
        plot_retention(losses, doc / "retention_model.png")
        plot_wake(read_trace(spec / "wake" / "tt" / "wake.dat"), doc / "wake.png", 40.0, 170.0)
    except PlotError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
