import numpy as np
import pytest

from pathlib import Path

from basram.model import BenchError, alpha_power_fit, clamp_law, gate_widths, law_ns, wire_loads

CASES = Path(__file__).parent / "cases"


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


def test_gate_widths_follow_the_hierarchy():
    widths = gate_widths(CASES / "gate_load_slice.spice", "load_slice", ("en", "sel"))
    assert widths == {("en", "pfet", 0.15): pytest.approx(1.2), ("en", "nfet", 0.15): pytest.approx(0.84),
                      ("sel", "nfet", 0.45): pytest.approx(2.0)}


def test_gate_widths_skip_inner_nets():
    widths = gate_widths(CASES / "gate_load_slice.spice", "load_slice", ("en",))
    assert ("en_b", "nfet", 0.15) not in widths
    assert sum(widths.values()) == pytest.approx(2.04)


def test_gate_widths_refuse_a_net_without_gates():
    with pytest.raises(BenchError):
        gate_widths(CASES / "gate_load_slice.spice", "load_slice", ("en", "out"))


def test_gate_widths_refuse_a_device_without_width():
    with pytest.raises(BenchError):
        gate_widths(CASES / "gate_load_no_width.spice", "load_slice", ("en",))


def test_gate_widths_refuse_an_unknown_cell():
    with pytest.raises(BenchError):
        gate_widths(CASES / "gate_load_slice.spice", "load_column", ("en",))


def test_law_is_the_alpha_power_law():
    assert law_ns((1.2, 0.8, 1.5), 1.8) == pytest.approx(1.2 * 1.8 / 1.0 ** 1.5)
    assert law_ns((1.2, 0.8, 2.0), 1.3) == pytest.approx(1.2 * 1.3 / 0.25)


def test_wire_loads_scale_the_access_bench_wire():
    loads = wire_loads(15)
    assert len(loads) == 16
    assert "cwsae sae 0 30f" in loads
    assert "cwsae sae 0 2f" in wire_loads(1)
