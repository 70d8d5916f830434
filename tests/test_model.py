import numpy as np
import pytest

from basram.model import BenchError, alpha_power_fit, clamp_law, crossing


def access_law(supplies, scale, vt, alpha):
    supplies = np.asarray(supplies)
    return scale * supplies / (supplies - vt) ** alpha


def test_alpha_power_recovers_known_law():
    supplies = [1.4, 1.65, 1.9]
    scale, vt, alpha = alpha_power_fit(supplies, access_law(supplies, 1.2, 0.8, 1.5))
    assert scale == pytest.approx(1.2, rel=0.01)
    assert vt == pytest.approx(0.8, abs=0.002)
    assert alpha == pytest.approx(1.5, rel=0.01)


def test_alpha_power_in_either_order():
    supplies = [1.9, 1.4, 1.65, 1.3]
    times = access_law(supplies, 1.6, 0.75, 1.9)
    forward = alpha_power_fit(supplies, times)
    backward = alpha_power_fit(supplies[::-1], times[::-1])
    assert forward == pytest.approx(backward, rel=1e-6)
    assert forward[2] == pytest.approx(1.9, rel=0.01)


def test_alpha_power_catches_a_doubled_time():
    supplies = [1.4, 1.65, 1.9]
    times = access_law(supplies, 1.2, 0.8, 1.5)
    scale, vt, alpha = alpha_power_fit(supplies, 2 * times)
    assert scale == pytest.approx(2.4, rel=0.01)
    assert alpha == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("times", [[3.0, 2.0], [3.0, float("nan"), 2.0], [3.0, -1.0, 2.0]])
def test_alpha_power_refuses_bad_input(times):
    with pytest.raises(BenchError):
        alpha_power_fit([1.4, 1.65, 1.9][: len(times)], times)


def test_alpha_power_refuses_a_rising_time():
    with pytest.raises(BenchError):
        alpha_power_fit([1.4, 1.65, 1.9], [1.0, 2.0, 3.0])


def test_clamp_law_recovers_known_drop():
    supplies = np.array([0.6, 1.0, 1.5, 1.95])
    rails = supplies - (0.41 + 0.16 * np.log(supplies))
    offset, slope, worst = clamp_law(supplies, rails)
    assert offset == pytest.approx(0.41, abs=1e-6)
    assert slope == pytest.approx(0.16, abs=1e-6)
    assert worst < 1e-9
    assert clamp_law(supplies[::-1], rails[::-1])[:2] == pytest.approx((offset, slope))


def test_clamp_law_refuses_rail_above_supply():
    with pytest.raises(BenchError):
        clamp_law([0.6, 1.0, 1.5], [0.3, 1.1, 1.0])


def test_clamp_law_refuses_missing_rail():
    with pytest.raises(BenchError):
        clamp_law([0.6, 1.0, 1.5], [0.3, 0.6])


def test_crossing_interpolates():
    rails = [0.6, 0.5, 0.4, 0.3]
    margins = [0.20, 0.15, 0.08, 0.04]
    assert crossing(rails, margins, 0.06) == pytest.approx(0.35)
    assert crossing(rails[::-1], margins[::-1], 0.06) == pytest.approx(0.35)


def test_crossing_takes_the_highest_rail_of_loss():
    assert crossing([0.6, 0.5, 0.4, 0.3], [0.2, 0.05, 0.1, 0.01], 0.06) == pytest.approx(0.6 - 0.1 * 0.14 / 0.15)


@pytest.mark.parametrize("margins", [[0.2, 0.15, 0.1, 0.07], [0.05, 0.04, 0.03, 0.02], [0.2, float("nan"), 0.1, 0.0]])
def test_crossing_refuses_unbracketed_or_garbled(margins):
    with pytest.raises(BenchError):
        crossing([0.6, 0.5, 0.4, 0.3], margins, 0.06)
