import numpy as np
import pytest

from basram.stats import DataError
from basram.wpath import cells, flip, main, measure, written

VDD = 1.5


def test_written_alternates_by_word_and_bit():
    assert [written(0, bit) for bit in range(4)] == [0, 1, 0, 1]
    assert [written(1, bit) for bit in range(4)] == [1, 0, 1, 0]


def test_cells_follow_the_word_map():
    found = list(cells(2, 4))
    assert found[0] == ("xs0.xr0c0.q", "xs0.bl0", 0)
    assert found[1] == ("xs1.xr0c0.qb", "xs1.blb0", 0)
    assert found[2] == ("xs0.xr0c1.qb", "xs0.blb1", 1)
    assert found[7] == ("xs1.xr1c1.q", "xs1.bl1", 1)
    assert len(found) == 8


def _wave(time, start, fall):
    """High until start, then a linear fall over fall seconds."""
    return np.clip(VDD * (1 - (time - start) / fall), 0, VDD)


def test_flip_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    select = np.where(time > 2e-9, VDD, 0.0)
    node = _wave(time, 3e-9, 1e-9)
    bitline = np.where(time > 3.5e-9, 0.04, VDD)
    level, delay = flip(time, node, bitline, select, VDD / 2)
    assert level == pytest.approx(0.04)
    assert delay == pytest.approx(1.5e-9, abs=2e-11)


def test_flip_none_when_the_node_holds():
    time = np.linspace(0, 10e-9, 101)
    assert flip(time, np.full(101, VDD), np.zeros(101), np.full(101, VDD), VDD / 2) is None


def test_flip_before_select_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(DataError):
        flip(time, _wave(time, 1e-9, 1e-9), np.zeros(1001), np.where(time > 5e-9, VDD, 0.0), VDD / 2)


def _table(levels, holds=()):
    """Two slices, two words: each cell falls in its own cycle with its bitline at the given level."""
    time = np.linspace(0, 60e-9, 6001)
    table = {"time": time,
             "wsel0": np.where((time % 40e-9 > 20e-9) & (time % 40e-9 < 30e-9), VDD, 0.0),
             "wsel1": np.where((time % 40e-9 > 0) & (time % 40e-9 < 10e-9) & (time > 40e-9), VDD, 0.0)}
    for index, ((node, bitline, col), level) in enumerate(zip(cells(2, 2), levels)):
        start = 21e-9 if col == 0 else 41e-9
        table[node] = np.full(time.size, VDD) if index in holds else _wave(time, start + index * 1e-10, 1e-9)
        table[bitline] = np.where(time > start, level, VDD)
    return table


def test_measure_picks_the_worst_in_both_orders():
    for levels in ((0.01, 0.03, 0.02, 0.015), (0.03, 0.01, 0.015, 0.02)):
        figures = measure(_table(levels), 2, 2, VDD)
        assert figures["write_failures"] == 0
        assert figures["bl_flip_worst_mv"] == pytest.approx(30)
        assert figures["cells_written"] == 4


def test_measure_counts_a_cell_that_holds():
    figures = measure(_table((0.01, 0.03, 0.02, 0.015), holds=(1,)), 2, 2, VDD)
    assert figures["write_failures"] == 1
    assert figures["bl_flip_worst_mv"] == pytest.approx(20)


def test_measure_fails_when_a_cell_starts_wrong():
    table = _table((0.01, 0.03, 0.02, 0.015))
    table["xs0.xr0c0.q"] = np.zeros(table["time"].size)
    with pytest.raises(DataError):
        measure(table, 2, 2, VDD)


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    arguments = [str(tmp_path), "--vdd", str(VDD), "--slices", "2", "--words", "2"]
    with pytest.raises(DataError):
        main(arguments)
    (tmp_path / "wpath.txt").write_text("time v(wsel0)\n0 0\n1e-9\n")
    with pytest.raises(DataError):
        main(arguments)
    (tmp_path / "wpath.txt").write_text("time v(wsel0)\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(DataError):
        main(arguments)
