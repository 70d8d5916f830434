"""Parameters of the real-number model from block runs at one corner, and the model against the extracted slice.

Run by signoff as the command of the model bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. Every simulation includes the corner's header
and the bench's cells, so the parameters are this corner's and this circuit's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from basram.snm import butterfly_table
from basram.stats import DataError

ROOT = Path(__file__).resolve().parent.parent

# supplies of the access fit, kept apart from every corner's own supply
FIT_SUPPLIES = (1.4, 1.65, 1.9)

# supplies of the clamp fit in retention
CLAMP_SUPPLIES = (0.6, 1.0, 1.5, 1.95)

# array rails of the loss sweep, high to low
LOSS_RAILS = (0.6, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1)

# hold SNM of the nominal cell at the loss rail, the specification's hold SNM limit
LOSS_SNM_V = 0.060

ARRAY_CELLS = 256


class BenchError(RuntimeError):
    """A block run that gave no usable figure."""


def ngspice(deck, folder, name):
    """Run a deck in batch mode and return its log; any error line or failed measure is fatal."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {done.returncode}: {bad[:2]}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def preamble(title, supply):
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".param vdd={supply:.4f}", ""])


def flat_slice_nodes(text):
    """The drawn slice is extracted flat, so xs.xr2c1.q inside it is xs.xr2c1_q."""
    return re.sub(r"(?i)\bxs\.((?:x\w*\.)+)(\w+)", lambda match: "xs." + match[1].replace(".", "_") + match[2], text)


def access_deck(supply):
    """The access bench's deck as it stands, circuit and measures, at another supply."""
    lines = (ROOT / "benches" / "access.sp").read_text().splitlines()[1:]
    body = [line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    body = "\n".join([f".include {ROOT / 'benches' / 'access_loads.spice'}", *body, ".end", ""])
    return preamble("model access", supply) + flat_slice_nodes(body)


def access_time(supply, folder):
    log = ngspice(access_deck(supply), folder, f"access_{supply:.2f}")
    if printed(log, "read_errors") != 0:
        raise BenchError(f"access at {supply:.2f} V read a word wrong")
    return printed(log, "tcq_ns")


def bitcell_subckt():
    lines = (ROOT / "spice" / "basram_bitcell.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def retention_deck():
    """The power switch in retention with the whole array on its rail, as the hold bench has it."""
    lines = [preamble("model retention", CLAMP_SUPPLIES[0]), bitcell_subckt(),
             "vsupply vdd 0 {vdd}", "rperiph_on periph_on 0 1k", "rarray_on array_on 0 1k",
             "xpsw periph_on array_on vdd vddp vdda 0 basram_pswitch", "rperiphery vddp 0 10meg"]
    for cell in range(ARRAY_CELLS):
        lines.append(f"xc{cell} 0 0 0 vdda 0 basram_bitcell")
        lines.append(f".ic v(xc{cell}.{'qb' if cell % 2 else 'q'})=0")
    supplies = " ".join(f"{supply:.3f}" for supply in CLAMP_SUPPLIES)
    lines += [".control", "save vdd vdda", f"foreach supply {supplies}", "  alter vsupply dc = $supply",
              "  tran 1p 2p", "  let rail = v(vdda)[0]", "  echo rail_at $supply = $&rail", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def clamp_law(supplies, rails):
    """Drop of the clamp against the supply, drop = a + b ln(vdd / 1 V), by least squares.

    Returns a, b and the worst residual, all in volts.
    """
    supplies, rails = np.asarray(supplies, dtype=float), np.asarray(rails, dtype=float)
    if supplies.ndim != 1 or supplies.shape != rails.shape or supplies.size < 3:
        raise BenchError("the clamp fit needs three supplies or more, each with its rail")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(rails))) or np.any(supplies <= 0):
        raise BenchError("non-finite or non-positive supply or rail")
    drops = supplies - rails
    if np.any(drops <= 0) or np.any(drops >= supplies):
        raise BenchError(f"clamp drop out of range: {drops}")
    slope, offset = np.polyfit(np.log(supplies), drops, 1)
    worst = float(np.max(np.abs(drops - (offset + slope * np.log(supplies)))))
    return float(offset), float(slope), worst


def clamp_fit(folder):
    log = ngspice(retention_deck(), folder, "retention")
    rails = {float(supply): float(rail) for supply, rail in re.findall(r"(?m)^rail_at (\S+) = (\S+)", log)}
    if sorted(rails) != sorted(CLAMP_SUPPLIES):
        raise BenchError(f"retention printed rails at {sorted(rails)}")
    return clamp_law(list(rails), list(rails.values()))


def loss_deck():
    lines = [preamble("model loss", LOSS_RAILS[0]), "vrail rail 0 {vdd}", "vsweep sweep 0 0",
             "xa0 sweep a0 0 0 rail 0 basram_half", "xb0 sweep b0 0 0 rail 0 basram_half",
             ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, rail in enumerate(LOSS_RAILS):
        step = rail / 200
        lines += [f"alter vrail dc = {rail}", f"dc vsweep 0 {rail + step / 2:.6g} {step:.6g}",
                  f"wrdata loss_{index}.dat v(sweep) v(rail) v(a0) v(b0)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def crossing(rails, margins, level):
    """Highest rail at which the margin falls to level, linear between the two rails around it.

    The margins must be above level at the highest rail and at or below it at the lowest.
    """
    rails, margins = np.asarray(rails, dtype=float), np.asarray(margins, dtype=float)
    if rails.ndim != 1 or rails.shape != margins.shape or rails.size < 2:
        raise BenchError("the loss sweep needs two rails or more, each with a margin")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(margins))):
        raise BenchError("non-finite rail or margin")
    order = np.argsort(rails)[::-1]
    rails, margins = rails[order], margins[order]
    if np.any(np.diff(rails) >= 0):
        raise BenchError("repeated rail in the loss sweep")
    above = margins - level
    if above[0] <= 0 or above[-1] > 0:
        raise BenchError(f"the margin does not cross {level:.4g} within the swept rails: {margins}")
    low = int(np.nonzero(above <= 0)[0][0])
    high = low - 1
    share = above[high] / (above[high] - above[low])
    return float(rails[high] + share * (rails[low] - rails[high]))


def loss_rail(folder):
    ngspice(loss_deck(), folder, "loss")
    margins = [butterfly_table(folder / f"loss_{index}.dat")[0] for index in range(len(LOSS_RAILS))]
    return crossing(LOSS_RAILS, margins, LOSS_SNM_V)


def alpha_power_fit(supplies, times):
    """K, vt and alpha of t = K * v / (v - vt) ** alpha through three points or more, by a search on vt.

    vt is searched in 0.5 mV steps from 0 to 50 mV below the lowest supply; for each, the law is
    a straight line in the logarithms, fitted by least squares.
    """
    supplies, times = np.asarray(supplies, dtype=float), np.asarray(times, dtype=float)
    if supplies.ndim != 1 or supplies.shape != times.shape or supplies.size < 3:
        raise BenchError("the access fit needs three supplies or more, each with its time")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(times))) or np.any(times <= 0) or np.any(supplies <= 0):
        raise BenchError("non-finite or non-positive supply or access time")
    if len(set(supplies.tolist())) != supplies.size:
        raise BenchError("repeated supply in the access fit")
    best = None
    for vt in np.arange(0.0, supplies.min() - 0.05, 0.0005):
        x = np.log(supplies - vt)
        y = np.log(times / supplies)
        slope, intercept = np.polyfit(x, y, 1)
        residual = float(np.sum((y - (intercept + slope * x)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(np.exp(intercept)), float(vt), float(-slope))
    _, scale, vt, alpha = best
    if alpha <= 0:
        raise BenchError(f"access time does not fall with the supply: {times}")
    return scale, vt, alpha


def run_model(parameters, supply, folder):
    """The model in Icarus at this supply: access time, wake clocks and the data-loss supply."""
    build = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(build), "-s", "model_figures", f"-Pmodel_figures.VDD={supply}"]
    command += [f"-Pmodel_figures.{name}={value!r}" for name, value in parameters.items()]
    command += [str(ROOT / "rtl" / "basram_seq.sv"), str(ROOT / "rtl" / "basram_model.sv"), str(ROOT / "benches" / "model_figures.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)", log):
        raise BenchError(f"model run failed: {log.strip()[-300:]}")
    return {name: printed(log, name) for name in ("access_ns", "wake_clocks", "loss_supply_v", "loss_vdda_v")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    fit_times = [access_time(fit_supply, folder) for fit_supply in FIT_SUPPLIES]
    scale, vt, alpha = alpha_power_fit(FIT_SUPPLIES, fit_times)
    offset, slope, clamp_error = clamp_fit(folder)
    loss = loss_rail(folder)
    parameters = {"ACCESS_SCALE_NS": scale, "ACCESS_VT_V": vt, "ACCESS_ALPHA": alpha,
                  "CLAMP_DROP_V": offset, "CLAMP_LOG_SLOPE_V": slope, "LOSS_VDDA_V": loss}
    (folder / "parameters.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in parameters.items()))

    model = run_model(parameters, supply, folder)
    extracted = access_time(supply, folder)
    figures = {"access_error_pct": abs(model["access_ns"] - extracted) / extracted * 100,
               "access_model_ns": model["access_ns"], "access_extracted_ns": extracted,
               "wake_clocks": model["wake_clocks"], "clamp_drop_v": offset + slope * np.log(supply), "clamp_fit_error_mv": clamp_error * 1e3,
               "loss_vdda_v": model["loss_vdda_v"], "loss_supply_v": model["loss_supply_v"],
               "access_vt_v": vt, "access_alpha": alpha, "access_scale_ns": scale}
    figures |= {"access_" + f"{fit_supply:.2f}".replace(".", "v") + "_ns": time for fit_supply, time in zip(FIT_SUPPLIES, fit_times)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
