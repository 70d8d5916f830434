import numpy as np
import pytest

from basram.snm import butterfly_table, lobes, main, snm
from basram.stats import DataError

RAIL = 1.5
STEP = 0.005
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def ramp_inverter(start, stop, step=STEP, rail=RAIL, low=0.0):
    """Output at the rail below start, at low above stop, linear in between."""
    inputs = np.round(np.arange(0, rail + step / 2, step), 9)
    outputs = np.interp(inputs, [0, start, stop, rail], [rail, rail, low, low])
    return inputs, outputs


# Curve A falls over 0.5 to 0.6 V and curve B over 0.8 to 0.9 V, both with a slope of -15.
# Upper-left lobe: the square's lower-left corner sits at (0, 0.9) where mirrored B leaves the
# y axis, and its upper-right corner on A's ramp, so 0.9 + s = 1.5 - 15 (s - 0.5), s = 8.1/16.
# Lower-right lobe: lower-left corner at (0.6, 0) where A reaches 0, upper-right corner on
# mirrored B's ramp x = 15 (0.9 - y), so 0.6 + s = 15 (0.9 - s), s = 12.9/16.
UPPER_LEFT = 8.1 / 16
LOWER_RIGHT = 12.9 / 16


def test_ramp_pair_known_squares():
    assert lobes(*ramp_inverter(0.5, 0.6), *ramp_inverter(0.8, 0.9), RAIL) == pytest.approx(
        (UPPER_LEFT, LOWER_RIGHT), abs=1e-9)
    assert snm(*ramp_inverter(0.5, 0.6), *ramp_inverter(0.8, 0.9)) == pytest.approx(UPPER_LEFT, abs=1e-9)


def test_curves_in_either_order():
    a, b = ramp_inverter(0.5, 0.6), ramp_inverter(0.8, 0.9)
    assert lobes(*b, *a) == pytest.approx((LOWER_RIGHT, UPPER_LEFT), abs=1e-9)
    assert snm(*b, *a) == pytest.approx(snm(*a, *b), abs=1e-12)


def test_symmetric_steep_pair_is_half_the_rail():
    # an almost ideal inverter switching at mid-rail leaves two squares of half the rail
    pair = ramp_inverter(0.745, 0.755)
    assert snm(*pair, *pair) == pytest.approx(0.75, abs=0.006)


def test_reversed_sweep_direction():
    inputs, outputs = ramp_inverter(0.5, 0.6)
    other = ramp_inverter(0.8, 0.9)
    assert snm(inputs[::-1], outputs[::-1], *other, RAIL) == pytest.approx(UPPER_LEFT, abs=1e-9)


def smooth_inverter(step, rail=RAIL, threshold=0.7, gain=12.0, low=0.12):
    inputs = np.round(np.arange(0, rail + step / 2, step), 9)
    outputs = low + (rail - low) / (1 + np.exp(gain * (inputs - threshold)))
    return inputs, outputs


def test_five_millivolt_grid_is_exact_to_a_tenth_of_a_millivolt():
    coarse = snm(*smooth_inverter(0.005), *smooth_inverter(0.005, threshold=0.78, low=0.08))
    fine = snm(*smooth_inverter(0.0001), *smooth_inverter(0.0001, threshold=0.78, low=0.08))
    assert 0.1 < fine < 0.6
    assert abs(coarse - fine) < 1e-4


def test_closed_lobe_is_not_positive():
    # B's low level of 0.5 V holds A's input above A's switching point, so one lobe is left
    assert snm(*ramp_inverter(0.2, 0.3), *ramp_inverter(1.3, 1.4, low=0.5)) <= 0


def test_truncated_sweep_fails():
    inputs, outputs = ramp_inverter(0.5, 0.6)
    other = ramp_inverter(0.8, 0.9)
    keep = inputs <= 1.0
    with pytest.raises(DataError):
        snm(inputs[keep], outputs[keep], *other)
    with pytest.raises(DataError):
        snm(*other, inputs[keep], outputs[keep])


def test_sweep_short_of_the_rail_fails():
    inputs, outputs = ramp_inverter(0.5, 0.6)
    keep = inputs <= 1.45
    with pytest.raises(DataError):
        snm(inputs[keep], outputs[keep], inputs[keep], outputs[keep], RAIL)


@pytest.mark.parametrize("damage", ["nan", "length", "unsorted", "rising", "short"])
def test_garbled_curve_fails(damage):
    inputs, outputs = ramp_inverter(0.5, 0.6)
    other = ramp_inverter(0.8, 0.9)
    if damage == "nan":
        outputs = outputs.copy()
        outputs[40] = np.nan
    elif damage == "length":
        outputs = outputs[:-1]
    elif damage == "unsorted":
        inputs = inputs.copy()
        inputs[[10, 11]] = inputs[[11, 10]]
    elif damage == "rising":
        outputs = inputs.copy()
    else:
        inputs, outputs = inputs[:2], outputs[:2]
    with pytest.raises(DataError):
        snm(inputs, outputs, *other)


def test_table_of_two_pairs():
    margins = butterfly_table(CASES / "butterfly_two_pairs.txt")
    # pair 0 is the ramp pair above, pair 1 the same with its halves swapped
    assert margins == pytest.approx([0.1, 0.1], abs=1e-9)


def test_cli_prints_figures(capsys):
    assert main([str(CASES / "butterfly_two_pairs.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mean_mv"]) == pytest.approx(100.0, abs=1e-6)
    assert float(printed["snm_m4s_mv"]) == pytest.approx(100.0, abs=1e-6)
    assert printed["snm_pairs"] == "2"


@pytest.mark.parametrize("name", ["butterfly_garbled.txt", "butterfly_truncated.txt", "no_such_file.txt"])
def test_cli_fails_on_bad_table(name, capsys):
    assert main([str(CASES / name)]) != 0
