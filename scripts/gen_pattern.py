#!/usr/bin/env python3
"""Types out the whole-macro benches benches/pattern.sp and benches/march.sp."""

import sys
from pathlib import Path

BITS = 16
WORDS = 16
PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 0.5
EDGE_NS = 0.2
SAMPLE_NS = 19.5
MASK = (1 << BITS) - 1


def checkerboard(word):
    """Cell (row, column) holds (row + column) mod 2, so word w holds w[1] xor w[0] in every bit."""
    return MASK if ((word >> 1) ^ word) & 1 else 0


def march_word(word):
    """A distinct word at every address, complementary within each word pair, every bit lane told apart."""
    lane_codes = [(lane * 37 + 11) & 0xFF for lane in range(BITS)]
    base = sum(((lane_codes[lane] >> (word >> 1)) & 1) << lane for lane in range(BITS))
    return base ^ MASK if word & 1 else base


def alternating(value, start):
    """Order the word pairs so that every read expects the complement of the one before."""
    order, expected = [], start
    for pair in range(0, WORDS, 2):
        first = pair if value(pair) == expected else pair + 1
        second = pair + 1 if first == pair else pair
        if value(first) != expected or value(second) != expected ^ MASK:
            raise SystemExit(f"words {pair} and {pair + 1} do not alternate")
        order += [first, second]
        expected = value(second) ^ MASK
    return order


def accesses(kind):
    """(operation, address, data) per clock: idle, write, prime, read, write inverse, read."""
    value = checkerboard if kind == "pattern" else march_word
    inverse = (lambda word: value(word) ^ MASK)
    if kind == "pattern":
        first_pass = alternating(value, MASK)
        second_pass = alternating(inverse, value(first_pass[-1]) ^ MASK)
    else:
        # distinct words can't all alternate, so only each word pair reads complementary
        first_pass = second_pass = list(range(WORDS))
    prime = next(word for word in range(WORDS) if value(word) == value(first_pass[0]) ^ MASK)
    steps = [("idle", 0, 0)]
    steps += [("write", word, value(word)) for word in range(WORDS)]
    steps += [("read", word, value(word)) for word in [prime] + first_pass]
    steps += [("write", word, inverse(word)) for word in range(WORDS)]
    steps += [("read", word, inverse(word)) for word in second_pass]
    return steps


def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def pwl(levels):
    """A PWL in units of vdd whose level for clock k is set 0.5 ns after edge k-1."""
    points = [f"0 {levels[0]}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge(cycle - 1) + INPUT_DELAY_NS
            points += [f"{start:.2f}n {levels[cycle - 1]}", f"{start + EDGE_NS:.2f}n {levels[cycle]}"]
    return "pwl(" + " ".join(points) + ")"


def deck(kind):
    steps = accesses(kind)
    cycles = len(steps)
    title = {"pattern": "basram pattern: checkerboard and its inverse written and read on all 256 cells",
             "march": "basram march: a distinct word at every address, each bit at both polarities"}[kind]
    lines = [title, ".include ../spice/basram.spice", ""]

    lines += ["* supply through 1 ohm and 1 nH", "vsupply supply 0 {vdd}", "rsupply supply supply_l 1", "lsupply supply_l vdd 1n", ""]
    lines += ["* sequencer outputs held awake through their drivers' resistance"]
    lines += [f"r{net} vdd {net} 2k" for net in ("ready", "iso_n", "periph_on", "array_on")]
    lines += ["", "* clock and inputs through 200 ohm, 0.2 ns edges"]
    lines += [f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.2f}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
              "rclk clk_s clk 200"]

    def source(name, levels):
        scaled = [f"{{{level}*vdd}}" if level else "0" for level in levels]
        return [f"v{name} {name}_s 0 {pwl(scaled)}", f"r{name} {name}_s {name} 200"]

    lines += source("ce", [0 if step[0] == "idle" else 1 for step in steps])
    lines += source("we", [1 if step[0] == "write" else 0 for step in steps])
    for bit in range(4):
        lines += source(f"a{bit}", [(step[1] >> bit) & 1 for step in steps])
    for bit in range(BITS):
        lines += source(f"din{bit}", [(step[2] >> bit) & 1 if step[0] == "write" else 0 for step in steps])

    pins = " ".join(["clk ce we a0 a1 a2 a3"] + [f"din{bit}" for bit in range(BITS)] + [f"dout{bit}" for bit in range(BITS)])
    lines += ["", "* macro and its 20 fF output loads", f"xmac {pins} ready iso_n periph_on array_on vdd 0 basram"]
    lines += [f"cdout{bit} dout{bit} 0 20f" for bit in range(BITS)]

    stop = edge(cycles) + 1.0
    saved = [f"v(dout{bit})" for bit in range(BITS)] + ["v(supply)", "v(clk)", "v(xmac.sae)"]
    saved += [f"v(xmac.xs{bit}.{line})" for bit in range(BITS) for line in ("bl0", "blb0", "bl1", "blb1")]
    lines += ["", ".save " + " ".join(saved), f".tran 0.05n {stop:.1f}n 0 0.5n", "", ".control", "run", "meas tran supply_level find v(supply) at=1n", "let half = supply_level / 2",
              "let errors = 0", "let split_min = 10"]
    reads = [(cycle, step) for cycle, step in enumerate(steps) if step[0] == "read"]
    for number, (cycle, (_, word, data)) in enumerate(reads):
        sample = edge(cycle) + SAMPLE_NS
        lines.append(f"meas tran tsae{number} when v(xmac.sae)=$&half rise=1 td={edge(cycle):.2f}n")
        for bit in range(BITS):
            wrong = "lt" if (data >> bit) & 1 else "gt"
            lines.append(f"meas tran q{number}_{bit} find v(dout{bit}) at={sample:.2f}n")
            lines.append(f"let errors = errors + (q{number}_{bit} {wrong} half)")
            column = word & 1
            lines.append(f"meas tran bl{number}_{bit} find v(xmac.xs{bit}.bl{column}) at=$&tsae{number}")
            lines.append(f"meas tran blb{number}_{bit} find v(xmac.xs{bit}.blb{column}) at=$&tsae{number}")
            lines.append(f"let split = abs(bl{number}_{bit} - blb{number}_{bit})")
            lines.append("let split_min = split_min * (split ge split_min) + split * (split lt split_min)")
    lines += ["let split_min_mv = split_min * 1000", 'echo "errors = $&errors"', 'echo "split_min_mv = $&split_min_mv"', ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent.parent / "benches")
    for kind in ("pattern", "march"):
        (folder / f"{kind}.sp").write_text(deck(kind))
