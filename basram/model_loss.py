"""Data-loss rail of the real-number model at the weakest cell, its clamp law down to 0.4 V, and the model's loss supply.

Run by signoff as the command of the model_loss bench, whose rows take mismatch samples, so the
header draws the kit's mismatch. The loss rail is the hold bench's: the highest rail at which hold
SNM, mean less 4 sigma over 256 cells, reaches zero.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from basram.model import BenchError, bitcell_subckt, clamp_law, ngspice, preamble, printed
from basram.model import run_model as model_run
from basram.retention import HOLD_CELLS, hold_state, loss_voltage, operating_point_log
from basram.snm import butterfly_table
from basram.stats import DataError, column, load_table, summary

ROOT = Path(__file__).resolve().parent.parent

SIGMAS = 4.0
SWEEP_POINTS = 40

# a few pairs find the crossing roughly on a coarse grid, then the whole set sweeps a window around it
SCREEN_PAIRS = 32
SCREEN_RAILS = (0.6, 0.55, 0.5, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1, 0.05)
LOSS_PAIRS = 256
RAIL_STEP = 0.02
WIDENINGS = 2

# nominal cell, at the specification's hold SNM limit as the model bench took it
NOMINAL_PAIRS = 2
NOMINAL_RAILS = tuple(round(0.6 - 0.02 * index, 2) for index in range(26))
NOMINAL_SNM_V = 0.060

# clamp law from the top of the supply range down to below the lowest loss supply (about 0.45 V at fs)
CLAMP_HIGH_V = 1.95
CLAMP_LOW_V = 0.4
CLAMP_STEP_V = 0.05
PRINTED_SUPPLIES = (0.4, 0.5, 0.6, 1.0, 1.5, 1.95)


def simulate(deck, folder, name):
    """ngspice's log of a deck, refused where an operating point fell back to a transient."""
    log = ngspice(deck, folder, name)
    operating_point_log(folder / f"{name}.log")
    return log


def butterfly_deck(title, rails, pairs, prefix, nominal=False):
    """Hold butterflies of pairs of half cells, each half its own draw, one sweep per rail."""
    lines = [preamble(title, rails[0])]
    # the kit scales every mismatch draw by MC_MM_SWITCH, and this later .param overrides the
    # header's, which nominal_margin confirms by finding the pairs identical
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += ["vrail rail 0 {vdd}", "vsweep sweep 0 0"]
    for pair in range(pairs):
        lines.append(f"xa{pair} sweep a{pair} 0 0 rail 0 basram_half")
        lines.append(f"xb{pair} sweep b{pair} 0 0 rail 0 basram_half")
    curves = " ".join(["v(sweep) v(rail)"] + [f"v(a{pair}) v(b{pair})" for pair in range(pairs)])
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, rail in enumerate(rails):
        step = rail / SWEEP_POINTS
        lines += [f"alter vrail dc = {rail}", f"dc vsweep 0 {rail + step / 2:.6g} {step:.6g}",
                  f"wrdata {prefix}_{index}.dat {curves}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def butterflies(folder, name, rails, pairs, nominal=False):
    """SNM of every pair at each rail, one array per rail."""
    simulate(butterfly_deck(f"model loss {name}", rails, pairs, name, nominal), folder, name)
    margins = [butterfly_table(folder / f"{name}_{index}.dat") for index in range(len(rails))]
    for rail, values in zip(rails, margins):
        if values.size != pairs:
            raise BenchError(f"{name}: {values.size} pairs at {rail} V, expected {pairs}")
    return margins


def weakest(margins):
    """Mean less 4 sigma of hold SNM; a set with no spread was drawn without mismatch."""
    figures = summary(margins, SIGMAS)
    if not figures["sigma"] > 1e-9:
        raise BenchError("hold SNM has no spread, so the run drew no mismatch")
    return figures["m4s"]


def nominal_margin(margins):
    """The one SNM of identical pairs; pairs that differ still carry mismatch."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size < 2 or not np.all(np.isfinite(margins)):
        raise BenchError("the nominal check needs two finite margins or more")
    if np.ptp(margins) > 1e-9:
        raise BenchError(f"nominal pairs differ by {np.ptp(margins) * 1e3:.3f} mV, so mismatch is still on")
    return float(margins[0])


def window(estimate, step=RAIL_STEP):
    """Rails on a grid of step, high to low, from the grid point below the estimate less a step to two steps above it."""
    if not (math.isfinite(estimate) and estimate > 0):
        raise BenchError(f"no window around a loss rail of {estimate}")
    base = math.floor(estimate / step + 1e-9)
    rails = [round((base + offset) * step, 6) for offset in (2, 1, 0, -1)]
    if rails[-1] <= 0:
        raise BenchError(f"window around {estimate:.3f} V reaches 0 V")
    return rails


def widening(rails, margins, step=RAIL_STEP):
    """Rails that bracket the crossing beside the swept ones, or none when it is bracketed.

    A margin already lost at the highest rail moves the window up, and margins still positive at
    every rail move it down. The new window starts at the rail it leaves, which is swept again so the
    two runs can be compared.
    """
    rails, margins = np.asarray(rails, dtype=float), np.asarray(margins, dtype=float)
    if rails.ndim != 1 or rails.shape != margins.shape or rails.size < 2:
        raise BenchError("the window needs two rails or more, each with a margin")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(margins))):
        raise BenchError("non-finite rail or margin")
    order = np.argsort(rails)
    rails, margins = rails[order], margins[order]
    if margins[-1] <= 0:
        return [round(rails[-1] + offset * step, 6) for offset in (3, 2, 1, 0)]
    if np.all(margins > 0):
        lower = [round(rails[0] - offset * step, 6) for offset in (0, 1, 2, 3)]
        if lower[-1] <= 0:
            raise BenchError(f"hold SNM is still positive at {rails[0]:.3f} V, and the window would reach 0 V")
        return lower
    return []


def loss_rail(folder):
    """Loss rail and the rails swept for it, from a screen of a few pairs and a window of the whole set."""
    screen = butterflies(folder, "screen", SCREEN_RAILS, SCREEN_PAIRS)
    try:
        estimate = loss_voltage(SCREEN_RAILS, [weakest(margins) for margins in screen])
    except DataError as error:
        raise BenchError(f"screen: {error}") from None

    swept = {}
    rails = window(estimate)
    for attempt in range(WIDENINGS + 1):
        name = "loss" if attempt == 0 else f"loss_wider{attempt}"
        for rail, margins in zip(rails, butterflies(folder, name, rails, LOSS_PAIRS)):
            margin = weakest(margins)
            if rail in swept and abs(swept[rail] - margin) > 1e-9:
                raise BenchError(f"{name}: {rail} V gave {margin:.6f} V, {swept[rail]:.6f} V before, so the draws moved")
            swept[rail] = margin
        rails = widening(list(swept), list(swept.values()))
        if not rails:
            return loss_voltage(list(swept), list(swept.values())), estimate, sorted(swept)
    raise BenchError(f"no crossing within {sorted(swept)} V after {WIDENINGS} widenings")


def nominal_rail(folder):
    """Rail at which the nominal cell's hold SNM falls to the specification's 60 mV, the model bench's loss rail."""
    margins = [nominal_margin(values) for values in butterflies(folder, "nominal", NOMINAL_RAILS, NOMINAL_PAIRS, nominal=True)]
    try:
        return loss_voltage(NOMINAL_RAILS, np.array(margins) - NOMINAL_SNM_V)
    except DataError as error:
        raise BenchError(f"nominal: {error}") from None


def held_bitcell():
    """The bitcell with its storage nodes brought out as ports q and qb, named basram_bitcell_held."""
    text, count = re.subn(r"(?im)^\.subckt\s+basram_bitcell\s", ".subckt basram_bitcell_held q qb ", bitcell_subckt())
    text, ends = re.subn(r"(?im)^\.ends\s+basram_bitcell\s*$", ".ends basram_bitcell_held", text)
    if count != 1 or ends != 1 or not re.search(r"(?m)^x\S*\s+.*\bqb?\b", text):
        raise BenchError("the bitcell netlist has no single basram_bitcell with nodes q and qb")
    return text


def retention_deck(control):
    """The power switch in retention with the whole array on its rail, as the hold bench has it.

    The hold bench holds each cell's low node at 0 V with .ic, which acts only in a transient's
    operating point. A 0 V source holds it here, which gives the same operating point and lets a
    dc sweep step the supply from one solution to the next (a third of the time at ss).
    """
    lines = [preamble("model loss retention", CLAMP_HIGH_V), held_bitcell(),
             "vsupply vdd 0 {vdd}", "rperiph_on periph_on 0 1k", "rarray_on array_on 0 1k",
             "xpsw periph_on array_on vdd vddp vdda 0 basram_pswitch", "rperiphery vddp 0 10meg"]
    for cell in range(HOLD_CELLS):
        low = f"qb{cell}" if hold_state(cell) else f"q{cell}"
        lines += [f"xc{cell} q{cell} qb{cell} 0 0 0 vdda 0 basram_bitcell_held", f"vlow{cell} {low} 0 0"]
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def clamp_supplies():
    count = round((CLAMP_HIGH_V - CLAMP_LOW_V) / CLAMP_STEP_V) + 1
    return np.round(CLAMP_LOW_V + CLAMP_STEP_V * np.arange(count), 4)


def clamp_sweep(folder):
    """Rails of the power switch in retention at clamp_supplies(), swept from the top down."""
    simulate(retention_deck(["set wr_vecnames", "set wr_singlescale", "save vdda",
                            f"dc vsupply {CLAMP_HIGH_V:.4f} {CLAMP_LOW_V - CLAMP_STEP_V / 2:.4f} {-CLAMP_STEP_V:.4f}",
                            "wrdata retention.dat v(vdda)"]), folder, "retention")
    return swept_rails(folder / "retention.dat", clamp_supplies())


def swept_rails(path, supplies):
    """Rails at the given rising supplies from a dc sweep table; every rail must lie between 0 V and its supply."""
    table = load_table(path)
    swept, rails = column(table, "v-sweep"), column(table, "vdda")
    order = np.argsort(swept)
    swept, rails = swept[order], rails[order]
    if swept.shape != np.shape(supplies) or np.any(np.abs(swept - supplies) > 1e-6):
        raise BenchError(f"{path}: swept {swept.size} supplies from {swept[0]:.4g} to {swept[-1]:.4g} V, "
                         f"expected {len(supplies)} from {supplies[0]:.4g} to {supplies[-1]:.4g} V")
    if np.any(rails <= 0) or np.any(rails >= swept):
        raise BenchError(f"{path}: a rail outside 0 V and its supply")
    return rails


def check_rail(folder, supply):
    """Rail of the power switch in retention at one supply, from its own operating point."""
    log = simulate(retention_deck([f"alter vsupply dc = {supply:.4f}", "op", "let rail = v(vdda)",
                                  f"echo rail_at {supply:.4f} = $&rail"]), folder, "check")
    return supply_rails(log, [supply])[0]


def supply_rails(log, supplies):
    """Rail printed at each supply, in the order of supplies; a missing, repeated or garbled one raises."""
    found = re.findall(r"(?m)^rail_at (\S+) = (\S+)\s*$", log)
    rails = {}
    for supply, rail in found:
        try:
            supply, rail = float(supply), float(rail)
        except ValueError:
            raise BenchError(f"rail_at {supply} = {rail} is not a number") from None
        if supply in rails:
            raise BenchError(f"rail at {supply} V printed twice")
        if not (math.isfinite(rail) and 0 < rail < supply):
            raise BenchError(f"rail of {rail} V at {supply} V")
        rails[supply] = rail
    wanted = [round(supply, 4) for supply in supplies]
    if sorted(rails) != sorted(wanted):
        raise BenchError(f"retention printed rails at {sorted(rails)} V, expected {sorted(wanted)} V")
    return [rails[supply] for supply in wanted]


def run_model(parameters, start, folder):
    """The model in Icarus, in retention with every word written, its supply lowered from start until the words are lost."""
    return model_run(parameters, start, folder, top="model_loss_figures", names=("loss_supply_v", "loss_vdda_model_v", "loss_steps"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    loss, estimate, rails = loss_rail(folder)
    nominal = nominal_rail(folder)

    supplies, rails_at = clamp_supplies(), clamp_sweep(folder)
    offset, slope, fit_error = clamp_law(supplies, rails_at)
    parameters = {"CLAMP_DROP_V": offset, "CLAMP_LOG_SLOPE_V": slope, "LOSS_VDDA_V": loss}
    (folder / "parameters.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in parameters.items()))

    model = run_model(parameters, CLAMP_HIGH_V, folder)
    lost_at_start = model["loss_steps"] == 0
    if lost_at_start:
        print(f"the model flags the words lost already at {CLAMP_HIGH_V} V, the top of the supply range", file=sys.stderr)
    switch_vdda = check_rail(folder, model["loss_supply_v"])

    figures = {"loss_vdda_v": loss, "loss_vdda_nominal_v": nominal, "loss_screen_v": estimate,
               "loss_window_high_v": max(rails), "loss_window_low_v": min(rails),
               "clamp_drop_v": offset, "clamp_log_slope_v": slope, "clamp_fit_error_mv": fit_error * 1e3,
               "loss_supply_v": model["loss_supply_v"], "loss_vdda_model_v": model["loss_vdda_model_v"],
               "loss_switch_vdda_v": switch_vdda, "loss_rail_error_mv": abs(switch_vdda - loss) * 1e3,
               "loss_at_start": float(lost_at_start)}
    for supply in PRINTED_SUPPLIES:
        figures["clamp_rail_" + f"{supply:.2f}".replace(".", "v") + "_v"] = float(np.interp(supply, supplies, rails_at))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError, KeyError, OSError) as error:
        print(f"model_loss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
