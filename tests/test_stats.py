from pathlib import Path

import numpy as np
import pytest

from basram.stats import DataError, column, load_table, mean_less_sigma, print_figures, print_millivolts, summary

CASES = Path(__file__).parent / "cases"


def test_mean_less_four_sigma_known():
    # mean 2, sample sigma 1
    assert mean_less_sigma([1.0, 2.0, 3.0]) == pytest.approx(-2.0)
    assert mean_less_sigma([1.0, 2.0, 3.0], k=1) == pytest.approx(1.0)


def test_summary_in_either_order():
    forward = summary([0.30, 0.10, 0.25, 0.05])
    backward = summary([0.05, 0.25, 0.10, 0.30])
    assert forward == pytest.approx(backward)
    assert forward["min"] == pytest.approx(0.05)
    assert forward["sigma"] == pytest.approx(np.std([0.30, 0.10, 0.25, 0.05], ddof=1))


@pytest.mark.parametrize("values", [[], [0.1], [0.1, np.nan], [[0.1, 0.2], [0.3, 0.4]]])
def test_bad_samples_fail(values):
    with pytest.raises(DataError):
        summary(values)


def test_table_columns_by_node_name():
    table = load_table(CASES / "butterfly_two_pairs.txt")
    assert column(table, "a0")[:3] == pytest.approx([1.0, 1.0, 0.0])
    assert column(table, "SWEEP")[-1] == pytest.approx(1.0)
    with pytest.raises(DataError):
        column(table, "a7")


def test_extracted_cell_nodes_by_schematic_name():
    table = {"v(xa.xsa_st)": np.array([1.0, 2.0]), "v(xmac.xs0.xr0c0_q)": np.array([3.0, 4.0])}
    assert column(table, "xa.xsa.st")[1] == pytest.approx(2.0)
    assert column(table, "xmac.xs0.xr0c0.q")[0] == pytest.approx(3.0)
    with pytest.raises(DataError):
        column(table, "xa.xsa.sc")


def test_node_in_two_forms_fails():
    table = {"v(xa.xsa.st)": np.array([1.0]), "v(xa.xsa_st)": np.array([2.0])}
    with pytest.raises(DataError):
        column(table, "xa.xsa.st")


@pytest.mark.parametrize("text", ["", " a b\n 1 2\n", " a b\n 1 2\n 3\n", " a b\n 1 x\n 3 4\n", " a a\n 1 2\n 3 4\n",
                                  " a b\n 1 nan\n 3 4\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        load_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        load_table(tmp_path / "absent.txt")


def test_printed_in_millivolts(capsys):
    print_millivolts("snm", {"m4s": 0.0705})
    assert capsys.readouterr().out == "snm_m4s_mv = 70.50\n"
    with pytest.raises(DataError):
        print_millivolts("snm", {"m4s": float("nan")})


def test_print_figures_rounds_and_refuses_non_finite(capsys):
    print_figures({"tcq_ns": 3.80262, "flips": 0.0}, digits=3)
    assert capsys.readouterr().out == "tcq_ns = 3.8\nflips = 0\n"
    with pytest.raises(DataError):
        print_figures({"snm_m4s_mv": float("nan")})
