import numpy as np
import pytest

from basram.sense import crossings, main, offsets, splits, threshold
from basram.stats import DataError

VDD = 1.8
PERIOD = 3e-9


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4e-9, 401)
    wave = VDD / 2 * (1 - np.cos(2 * np.pi * time / 2e-9))
    assert crossings(time, wave, VDD / 2, rising=True) == pytest.approx([0.5e-9, 2.5e-9], abs=2e-12)
    assert crossings(time, wave, VDD / 2, rising=False) == pytest.approx([1.5e-9, 3.5e-9], abs=2e-12)


def test_threshold_step():
    inputs = np.arange(-0.09, 0.0901, 0.003)
    assert threshold(inputs, inputs > 0.0131) == pytest.approx(0.0135, abs=1e-9)
    assert threshold(inputs[::-1], inputs[::-1] > -0.0251) == pytest.approx(-0.0255, abs=1e-9)


def test_threshold_fails_without_a_step_or_with_a_reversed_one():
    inputs = np.arange(-0.09, 0.0901, 0.003)
    with pytest.raises(DataError):
        threshold(inputs, np.ones(inputs.size))
    with pytest.raises(DataError):
        threshold(inputs, inputs < 0.01)


def _offset_table(limits):
    """Amplifiers fired every 3 ns that read 1 once inp - inn exceeds their own limit."""
    time = np.arange(0, 185e-9, 10e-12)
    difference = -0.09 + 0.18 * time / 185e-9
    phase = (time - 2e-9) % PERIOD
    table = {"time": time, "inp": VDD - 0.1 + difference / 2, "inn": VDD - 0.1 - difference / 2,
             "sel_n": np.where((phase > 0.95e-9) & (phase < 1.75e-9), 0.0, VDD),
             "asae": np.where((phase > 2.0e-9) & (phase < 2.8e-9), VDD, 0.0)}
    start = time - phase + 1.75e-9
    held = np.interp(start, time, difference)
    for index, limit in enumerate(limits):
        reads_one = held > limit
        firing = table["asae"] > 0
        table[f"out{index}"] = np.where(firing & reads_one, VDD, 0.0)
        table[f"outb{index}"] = np.where(firing & ~reads_one, VDD, 0.0)
    return table


def test_offsets_known_answer():
    limits = [0.012, -0.025, 0.0]
    table = _offset_table(limits)
    found = offsets(table, [(f"out{i}", f"outb{i}") for i in range(3)], VDD / 2)
    assert found == pytest.approx(limits, abs=2e-3)


def test_offsets_swapped_outputs_fail():
    table = _offset_table([0.01])
    with pytest.raises(DataError):
        offsets(table, [("outb0", "out0")], VDD / 2)


def _split_table(highs, lows):
    time = np.arange(0, 40e-9, 10e-12)
    table = {"time": time, "sae": np.where((time % 20e-9) > 13e-9, VDD, 0.0)}
    for index, (high, low) in enumerate(zip(highs, lows)):
        table[f"h{index}"] = np.full(time.size, high)
        table[f"l{index}"] = np.full(time.size, low)
    return table


def test_splits_pick_each_pair_in_both_orders():
    pairs = [("h0", "l0"), ("h1", "l1")]
    for highs, lows in (((1.8, 1.7), (0.3, 1.5)), ((1.7, 1.8), (1.5, 0.3))):
        found = splits(_split_table(highs, lows), pairs, VDD / 2)
        assert found.shape == (2, 2)
        assert found.min() == pytest.approx(0.2)
        assert found.max() == pytest.approx(1.5)


def test_splits_keep_the_sign_of_a_wrong_read():
    found = splits(_split_table((0.2,), (1.7,)), [("h0", "l0")], VDD / 2)
    assert found.min() == pytest.approx(-1.5)


def _write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="")


def test_main_prints_figures(tmp_path, capsys):
    limits = np.linspace(-0.02, 0.02, 8)
    _write(tmp_path / "offset.txt", _offset_table(limits))
    _write(tmp_path / "split.txt", _split_table((1.8,), (0.6,)))
    main([str(tmp_path), "--vdd", str(VDD), "--amplifiers", "8", "--pair", "h0:l0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sa_offset_sigma_mv"]) == pytest.approx(limits.std(ddof=1) * 1e3, rel=0.1)
    assert float(printed["split_min_mv"]) == pytest.approx(1200, rel=1e-3)
    assert float(printed["split_over_offset"]) == pytest.approx(1.2 / limits.std(ddof=1), rel=0.1)


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    arguments = [str(tmp_path), "--vdd", str(VDD), "--amplifiers", "2", "--pair", "h0:l0"]
    with pytest.raises(DataError):
        main(arguments)
    _write(tmp_path / "split.txt", _split_table((1.8,), (0.6,)))
    (tmp_path / "offset.txt").write_text("time v(inp)\n0 1.7\n1e-9 oops\n")
    with pytest.raises(DataError):
        main(arguments)


def test_main_fails_without_mismatch(tmp_path):
    _write(tmp_path / "offset.txt", _offset_table([0.01, 0.01]))
    _write(tmp_path / "split.txt", _split_table((1.8,), (0.6,)))
    with pytest.raises(DataError):
        main([str(tmp_path), "--vdd", str(VDD), "--amplifiers", "2", "--pair", "h0:l0"])


def _blur(table, index, limit, width):
    """Leave the firings within width of the limit half decided, as a slow latch does."""
    held = np.interp(table["time"] - (table["time"] - 2e-9) % PERIOD + 1.75e-9, table["time"],
                     table["inp"] - table["inn"])
    near = (np.abs(held - limit) < width) & (table["asae"] > 0)
    table[f"out{index}"] = np.where(near, VDD / 2, table[f"out{index}"])
    table[f"outb{index}"] = np.where(near, VDD / 2, table[f"outb{index}"])


def test_offsets_skip_a_few_undecided_firings():
    table = _offset_table([0.02])
    _blur(table, 0, 0.02, 0.004)
    assert offsets(table, [("out0", "outb0")], VDD / 2) == pytest.approx([0.02], abs=2e-3)


def test_offsets_fail_with_many_undecided_firings():
    table = _offset_table([0.02])
    _blur(table, 0, 0.02, 0.02)
    with pytest.raises(DataError):
        offsets(table, [("out0", "outb0")], VDD / 2)


def test_splits_on_another_strobe():
    table = _split_table((1.8,), (0.6,))
    table["rsel_n0"] = np.where((table["time"] % 20e-9) > 12e-9, VDD, 0.0)
    table["h0"] = np.where((table["time"] % 20e-9) > 12.5e-9, 1.8, 1.7)
    assert splits(table, [("h0", "l0")], VDD / 2, "rsel_n0").min() == pytest.approx(1.1)
    assert splits(table, [("h0", "l0")], VDD / 2).min() == pytest.approx(1.2)


def test_splits_skip_strobes_before_the_first_access():
    table = _split_table((1.8,), (0.6,))
    table["h0"] = np.where(table["time"] < 20e-9, 0.6, 1.8)
    assert splits(table, [("h0", "l0")], VDD / 2).min() == pytest.approx(0.0)
    assert splits(table, [("h0", "l0")], VDD / 2, after=20e-9).min() == pytest.approx(1.2)
    with pytest.raises(DataError):
        splits(table, [("h0", "l0")], VDD / 2, after=40e-9)
