from pathlib import Path

import numpy as np
import pytest

from basram.flip import flip_level, main, read_disturb, read_table, write_table
from basram.stats import DataError

CASES = Path(__file__).parent / "cases"


def cell_sweep(trip, start, stop, points=301, rail=1.5):
    """A cell that holds q high until the sweep passes trip, then snaps over."""
    sweep = np.linspace(start, stop, points)
    passed = sweep < trip if start > stop else sweep > trip
    q = np.where(passed, 0.05, rail - 0.05)
    return sweep, q, rail - q


@pytest.mark.parametrize("start, stop", [(1.5, 0.0), (0.0, 1.5)])
def test_flip_at_known_level_in_both_directions(start, stop):
    # the trip lies midway between two samples 5 mV apart, so interpolation lands on it
    assert flip_level(*cell_sweep(0.4125, start, stop)) == pytest.approx(0.4125, abs=1e-9)


def test_crossing_is_interpolated_by_the_split():
    sweep = np.array([1.0, 0.9, 0.8])
    q = np.array([1.5, 1.0, 0.2])
    qb = np.array([0.0, 0.4, 1.4])
    # split goes 0.6 to -1.2, so a third of the way from 0.9 to 0.8
    assert flip_level(sweep, q, qb) == pytest.approx(0.9 - 0.1 / 3, abs=1e-12)


def test_no_flip_is_none():
    sweep, q, qb = cell_sweep(-1.0, 1.5, 0.0)
    assert flip_level(sweep, q, qb) is None


@pytest.mark.parametrize("damage", ["nan", "length", "single", "equal"])
def test_garbled_sweep_fails(damage):
    sweep, q, qb = cell_sweep(0.4, 1.5, 0.0)
    if damage == "nan":
        q = q.copy()
        q[3] = np.nan
    elif damage == "length":
        qb = qb[:-2]
    elif damage == "single":
        sweep, q, qb = sweep[:1], q[:1], qb[:1]
    else:
        qb = q.copy()
    with pytest.raises(DataError):
        flip_level(sweep, q, qb)


def test_read_disturb_of_held_and_flipped_cells():
    assert read_disturb([1.5, 1.45, 1.5], [0.0, 0.21, 0.02]) == (False, pytest.approx(0.21))
    assert read_disturb([0.0, 0.21, 0.02], [1.5, 1.45, 1.5]) == (False, pytest.approx(0.21))
    assert read_disturb([0.1, 0.8, 1.4], [1.4, 0.6, 0.1]) == (True, pytest.approx(1.3))


def test_write_table_levels_in_cell_order():
    assert write_table(CASES / "write_two_cells.txt") == pytest.approx([0.55, 0.25], abs=1e-9)


def test_read_table_counts_the_flip():
    flips, disturbs = read_table(CASES / "read_two_cells.txt")
    assert list(flips) == [False, True]
    assert disturbs == pytest.approx([0.2, 1.5], abs=1e-9)


def test_cli_write(capsys):
    assert main(["write", str(CASES / "write_two_cells.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wm_mean_mv"]) == pytest.approx(400.0, abs=1e-6)
    assert float(printed["wm_sigma_mv"]) == pytest.approx(300 / np.sqrt(2), abs=1e-2)
    assert float(printed["wm_m4s_mv"]) == pytest.approx(400.0 - 1200 / np.sqrt(2), abs=1e-2)
    assert printed["wm_unflipped"] == "0"


def test_cli_read(capsys):
    assert main(["read", str(CASES / "read_two_cells.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["flips"] == "1"
    assert float(printed["read_disturb_max_mv"]) == pytest.approx(1500.0, abs=1e-6)


@pytest.mark.parametrize("mode, name", [("read", "read_misnumbered.txt"), ("read", "no_such_file.txt"),
                                        ("write", "butterfly_two_pairs.txt"), ("read", "butterfly_garbled.txt")])
def test_cli_fails_on_bad_table(mode, name):
    assert main([mode, str(CASES / name)]) != 0


def test_unset_cell_fails(tmp_path):
    table = tmp_path / "unset.txt"
    table.write_text(" time rail xc0.q xc0.qb\n 0 1.5 0.75 0.74\n 1e-9 1.5 0.8 0.7\n")
    with pytest.raises(DataError):
        read_table(table)
