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

from basram.stats import DataError

ROOT = Path(__file__).resolve().parent.parent

# supplies of the stage fits, kept apart from every corner's own supply
FIT_SUPPLIES = (1.4, 1.65, 1.9)

# the read path, stage by stage for each read polarity, named by the nets that bound them
STAGES = {1: ("clk_wlen", "wlen_sae", "sae_out1", "out_dout1"), 0: ("clk_wlen", "wlen_sae", "sae_out0", "out_dout0")}

# array seen by ctrl, and the part of it that the access bench lumps as wire
SLICES = 16
ACCESS_OTHER_SLICES = 15
SLICE_CONTROL_NETS = ("pre_n", "rsel_n0", "rsel_n1", "wsel0", "wsel1", "wen", "sae")
IOBIT_CONTROL_NETS = ("sae", "dclk")

# cells read by the read deck, word 10 (row 5, column 0) holding 1 and word 5 (row 2, column 1) holding 0
READ_CELLS = {(5, 0): 1, (2, 1): 0}

# clock period of the benches
PERIOD_NS = 20.0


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


def bench_lines(name):
    """Lines of a bench deck after its title, without its includes and its .end."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return [line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end"]


def access_deck(supply):
    """The access bench's deck as it stands, circuit and measures, at another supply."""
    body = "\n".join([f".include {ROOT / 'benches' / 'access_loads.spice'}", *bench_lines("access.sp"), ".end", ""])
    return preamble("model access", supply) + flat_slice_nodes(body)


def access_times(supply, folder):
    """Clock to dout of the access bench at this supply, for a read of 1 and a read of 0."""
    log = ngspice(access_deck(supply), folder, f"access_{supply:.2f}")
    if printed(log, "read_errors") != 0:
        raise BenchError(f"access at {supply:.2f} V read a word wrong")
    return {1: printed(log, "tcq1_ns"), 0: printed(log, "tcq0_ns")}


def subcircuits(path):
    """Subcircuits of a netlist file and the files it includes: {name: (ports, device lines)}."""
    found = {}
    lines = Path(path).read_text().splitlines()
    current = None
    for line in lines:
        fields = line.split("$", 1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".include":
            found |= subcircuits(Path(path).parent / fields[1])
        elif head == ".subckt":
            current = fields[1].lower()
            found[current] = (fields[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def gate_widths(path, cell, nets):
    """Gate width of every transistor of cell whose gate is one of its ports nets, summed by net, type and length.

    Subcircuit instances are followed down to the transistors. Returns {(net, "nfet" or "pfet",
    length): width} in um.
    """
    library = subcircuits(path)
    widths = {}

    def walk(name, connections, depth):
        if name not in library or depth > 8:
            raise BenchError(f"{path}: no subcircuit {name}")
        ports, devices = library[name]
        mapping = dict(zip(ports, connections))
        for fields in devices:
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            pins = [field for field in fields[1:] if "=" not in field]
            model = pins[-1].lower()
            if "_01v8" in model and model.startswith("sky130_fd_pr__"):
                gate = mapping.get(pins[1])
                if gate in nets:
                    if "w" not in values or "l" not in values:
                        raise BenchError(f"{path}: {fields[0]} has no w or l")
                    key = (gate, "pfet" if "pfet" in model else "nfet", float(values["l"]))
                    widths[key] = widths.get(key, 0.0) + float(values["w"])
            else:
                walk(model, [mapping.get(pin) for pin in pins[:-1]], depth + 1)

    walk(cell, library[cell][0] if cell in library else [], 0)
    missing = set(nets) - {net for net, _, _ in widths}
    if missing:
        raise BenchError(f"{path}: no gate on {sorted(missing)}")
    return widths


def gate_load(name, widths, copies):
    """One kit device for each net, type and length, that stands for copies of the block's gates on that net."""
    lines = []
    for index, ((net, kind, length), width) in enumerate(sorted(widths.items())):
        total = width * copies
        rail = "vddp" if kind == "pfet" else "vss"
        junction = f"ad={total * 0.29:.4g} as={total * 0.29:.4g} pd={2 * (total + 0.29):.4g} ps={2 * (total + 0.29):.4g}"
        lines.append(f"x{name}{index} {rail} {net} {rail} {rail} sky130_fd_pr__{kind}_01v8 w={total:.4g} l={length:g} {junction}")
    return lines


def wire_loads(copies):
    """The access bench's wire of the other slices on each ctrl output, scaled to copies slices."""
    loads = []
    for line in bench_lines("access.sp"):
        match = re.match(r"(?i)^c(\w+)\s+(wl\d|pre_n|rsel_n\d|wsel\d|wen|sae|dclk)\s+0\s+([\d.]+)f\s*$", line)
        if match:
            loads.append(f"cw{match[1]} {match[2]} 0 {float(match[3]) * copies / ACCESS_OTHER_SLICES:.4g}f")
    if len(loads) != 16:
        raise BenchError(f"access.sp gave {len(loads)} wire loads on the ctrl outputs, not 16")
    return loads


def control_deck(supply, slices=SLICES):
    """ctrl and rowdec reading word 10 at one edge, every output loaded by the whole array's gates and wire."""
    lines = [preamble("model control", supply), bitcell_subckt(),
             "vsupply supply 0 {vdd}", "rsupply supply supply_l 1", "lsupply supply_l vdd 1n",
             "xpsw periph_on array_on vdd vddp vdda vss basram_pswitch", "vvss vss 0 0",
             "rperiph_on vdd periph_on 2k", "rarray_on vdd array_on 2k", "rready vdd ready 2k", "riso_n vdd iso_n 2k",
             "vclk clk_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)", "rclk clk_s clk 200"]
    for pin, level in (("ce", 1), ("we", 0), ("a0", 0), ("a1", 1), ("a2", 0), ("a3", 1)):
        lines += [f"v{pin} {pin}_s 0 {'{vdd}' if level else 0}", f"r{pin} {pin}_s {pin} 500"]
    lines += ["xctrl clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss basram_ctrl",
              "xrowdec ra1 ra2 ra3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss basram_rowdec", ""]
    lines += ["* gates of the slices and iobits"]
    lines += gate_load("lslice", gate_widths(ROOT / "spice" / "basram_colslice.spice", "basram_colslice", SLICE_CONTROL_NETS), slices)
    lines += gate_load("liobit", gate_widths(ROOT / "spice" / "basram_iobit.spice", "basram_iobit", IOBIT_CONTROL_NETS), SLICES)
    lines += [f"xcell{cell} vddp vddp wl5 vdda vss basram_bitcell" for cell in range(2 * slices)]
    lines += ["* wire"] + wire_loads(slices)
    lines += [".tran 20p 12n 0 50p", ".control", "save clk supply wl_en sae wl5", "run",
              "meas tran vsup find v(supply) at=1n", "let half = vsup/2",
              "meas tran clk_wlen trig v(clk) val=$&half rise=1 targ v(wl_en) val=$&half rise=1",
              "meas tran wlen_sae trig v(wl_en) val=$&half rise=1 targ v(sae) val=$&half rise=1",
              "meas tran wlen_wl trig v(wl_en) val=$&half rise=1 targ v(wl5) val=$&half rise=1",
              "let clk_wlen_ns = 1e9*clk_wlen", "let wlen_sae_ns = 1e9*wlen_sae", "let wlen_wl_ns = 1e9*wlen_wl",
              "print clk_wlen_ns wlen_sae_ns wlen_wl_ns", ".endc", ".end", ""]
    return "\n".join(lines)


def read_deck(supply):
    """The access bench's circuit reading word 10 (1) at 2 ns and word 5 (0) at 22 ns, dout starting low."""
    keep = []
    for line in bench_lines("access.sp"):
        if line.lower().startswith(".tran"):
            break
        if not re.match(r"(?i)^(v(ce|we|a\d|din)\s|\.ic\s)", line):
            keep.append(line)
    sources = ["vce ce_s 0 {vdd}", "vwe we_s 0 0", "vdin din_s 0 0",
               "va0 a0_s 0 pwl(0 0 2.5n 0 2.7n {vdd})", "va1 a1_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0)",
               "va2 a2_s 0 pwl(0 0 2.5n 0 2.7n {vdd})", "va3 a3_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0)"]
    states = []
    for row in range(8):
        for col in range(2):
            high = (row + col) % 2 if (row, col) not in READ_CELLS else READ_CELLS[(row, col)]
            states.append(f".ic v(xs.xr{row}c{col}.q)={'{vdd}' if high else 0} v(xs.xr{row}c{col}.qb)={0 if high else '{vdd}'}")
    # sense nodes high as the precharge pulse of an access before would leave them, and dout low
    states.append(".ic v(xs.xsa.st)={vdd} v(xs.xsa.sc)={vdd} v(xio.q)=0 v(xio.q_b)={vdd}")
    control = [".tran 50p 32n 0 100p", ".control", "save clk supply sae sa_out sa_outb dout xs.bl0 xs.blb0 xs.bl1 xs.blb1", "run",
               "meas tran vsup find v(supply) at=1n", "let half = vsup/2",
               "meas tran sae_out1 trig v(sae) val=$&half rise=1 td=1n targ v(sa_out) val=$&half rise=1 td=1n",
               "meas tran out_dout1 trig v(sa_out) val=$&half rise=1 td=1n targ v(dout) val=$&half rise=1 td=1n",
               "meas tran sae_out0 trig v(sae) val=$&half rise=1 td=21n targ v(sa_outb) val=$&half rise=1 td=21n",
               "meas tran out_dout0 trig v(sa_outb) val=$&half rise=1 td=21n targ v(dout) val=$&half fall=1 td=21n",
               "meas tran tcq1 trig v(clk) val=$&half rise=1 td=1n targ v(dout) val=$&half rise=1 td=1n",
               "meas tran tcq0 trig v(clk) val=$&half rise=1 td=21n targ v(dout) val=$&half fall=1 td=21n",
               "meas tran bl1 find v(xs.bl0) when v(sae)=$&half rise=1 td=1n",
               "meas tran blb1 find v(xs.blb0) when v(sae)=$&half rise=1 td=1n",
               "meas tran bl0 find v(xs.bl1) when v(sae)=$&half rise=1 td=21n",
               "meas tran blb0 find v(xs.blb1) when v(sae)=$&half rise=1 td=21n",
               "let sae_out1_ns = 1e9*sae_out1", "let out_dout1_ns = 1e9*out_dout1",
               "let sae_out0_ns = 1e9*sae_out0", "let out_dout0_ns = 1e9*out_dout0",
               "let read_tcq1_ns = 1e9*tcq1", "let read_tcq0_ns = 1e9*tcq0",
               "let split1_mv = 1e3*(bl1 - blb1)", "let split0_mv = 1e3*(blb0 - bl0)",
               "print sae_out1_ns out_dout1_ns sae_out0_ns out_dout0_ns read_tcq1_ns read_tcq0_ns split1_mv split0_mv",
               ".endc", ".end", ""]
    body = "\n".join([f".include {ROOT / 'benches' / 'access_loads.spice'}", *keep, *sources, *states, *control])
    return preamble("model read", supply) + flat_slice_nodes(body)


def stage_times(supply, folder):
    """Every stage of the read path at this supply, in ns, from the control and read decks."""
    control = ngspice(control_deck(supply), folder, f"control_{supply:.2f}")
    read = ngspice(read_deck(supply), folder, f"read_{supply:.2f}")
    times = {name: printed(control, f"{name}_ns") for name in ("clk_wlen", "wlen_sae", "wlen_wl")}
    times |= {name: printed(read, f"{name}_ns") for name in ("sae_out1", "out_dout1", "sae_out0", "out_dout0", "read_tcq1", "read_tcq0")}
    times |= {name: printed(read, f"{name}_mv") for name in ("split1", "split0")}
    return times


def bitcell_subckt():
    lines = (ROOT / "spice" / "basram_bitcell.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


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


def run_model(parameters, supply, folder, top="model_figures", names=("access1_ns", "access0_ns", "wake_clocks", "vddp_late")):
    """The model in Icarus at this supply, under one of the model benches' tops; returns the figures it prints."""
    build = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(build), "-s", top, f"-P{top}.VDD={supply}"]
    command += [f"-P{top}.{name}={float(value)!r}" for name, value in parameters.items()]
    command += [str(ROOT / "rtl" / "basram_seq.sv"), str(ROOT / "rtl" / "basram_model.sv"), str(ROOT / "benches" / f"{top}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)", log):
        raise BenchError(f"model run failed: {log.strip()[-300:]}")
    return {name: printed(log, name) for name in names}


def stage_laws(folder):
    """Each stage's law in the supply, fitted through its times at FIT_SUPPLIES, and the runs' own figures."""
    runs = {fit_supply: stage_times(fit_supply, folder) for fit_supply in FIT_SUPPLIES}
    laws = {}
    for stage in sorted(set(STAGES[1] + STAGES[0])):
        laws[stage] = alpha_power_fit(FIT_SUPPLIES, [runs[fit_supply][stage] for fit_supply in FIT_SUPPLIES])
    return laws, runs


def law_ns(law, supply):
    scale, vt, alpha = law
    return scale * supply / (supply - vt) ** alpha


def main():
    # the retention and wake decks' modules take their deck helpers from this one
    from basram.model_loss import clamp_supplies, clamp_sweep
    from basram.model_wake import vddp_settle

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    laws, runs = stage_laws(folder)
    offset, slope, clamp_error = clamp_law(clamp_supplies(), clamp_sweep(folder))
    settle = vddp_settle(folder)
    parameters = {}
    for stage, (scale, vt, alpha) in laws.items():
        parameters |= {f"{stage.upper()}_SCALE_NS": scale, f"{stage.upper()}_VT_V": vt, f"{stage.upper()}_ALPHA": alpha}
    parameters |= {"CLAMP_DROP_V": offset, "CLAMP_LOG_SLOPE_V": slope, "VDDP_SETTLE_NS": settle["vddp_settle_ns"]}
    (folder / "parameters.txt").write_text("".join(f"{name} = {float(value)!r}\n" for name, value in parameters.items()))

    model = run_model(parameters, supply, folder)
    extracted = access_times(supply, folder)
    errors = {polarity: abs(model[f"access{polarity}_ns"] - extracted[polarity]) / extracted[polarity] * 100 for polarity in (1, 0)}
    figures = {"access_error_pct": max(errors.values()),
               "access_model_ns": max(model["access1_ns"], model["access0_ns"]), "access_extracted_ns": max(extracted.values())}
    for polarity in (1, 0):
        figures |= {f"access{polarity}_model_ns": model[f"access{polarity}_ns"], f"access{polarity}_extracted_ns": extracted[polarity],
                    f"access{polarity}_error_pct": errors[polarity]}
        figures |= {f"stage_{stage}_ns": law_ns(laws[stage], supply) for stage in STAGES[polarity]}
        figures[f"access{polarity}_sum_ns"] = sum(law_ns(laws[stage], supply) for stage in STAGES[polarity])
    for fit_supply, run in runs.items():
        tag = f"{fit_supply:.2f}".replace(".", "v")
        figures |= {f"wlen_sae_{tag}_ns": run["wlen_sae"], f"wlen_wl_{tag}_ns": run["wlen_wl"],
                    f"split_at_sae_{tag}_mv": min(run["split1"], run["split0"])}
    figures |= {"wake_clocks": model["wake_clocks"], "vddp_late": model["vddp_late"], "vddp_settle_ns": settle["vddp_settle_ns"],
                "vddp_settle_margin_ns": 2 * PERIOD_NS - settle["vddp_settle_ns"],
                "clamp_drop_v": offset + slope * np.log(supply), "clamp_fit_error_mv": clamp_error * 1e3}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
