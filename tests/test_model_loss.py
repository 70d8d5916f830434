import math

import numpy as np
import pytest

import basram.model_loss as model_loss
from basram.model import BenchError
from basram.model_loss import (clamp_supplies, held_bitcell, nominal_margin, run_model, supply_rails, swept_rails, weakest,
                               widening, window)
from basram.stats import DataError

SIGMA_V = 0.01


def spread(m4s, pairs):
    """Margins of pairs whose mean less 4 sigma is exactly m4s, sigma SIGMA_V."""
    offsets = np.linspace(-1.0, 1.0, pairs)
    offsets *= SIGMA_V / offsets.std(ddof=1)
    return m4s + 4 * SIGMA_V + offsets


def fake_butterflies(screen, window_law, calls):
    """Stands in for the ngspice runs: mean less 4 sigma at each rail from a law of the rail."""
    def butterflies(folder, name, rails, pairs, nominal=False):
        calls.append((name, list(rails)))
        law = screen if name == "screen" else window_law
        return [spread(law(rail), pairs) for rail in rails]
    return butterflies


# weakest and nominal_margin

def test_weakest_is_mean_less_four_sigma():
    assert weakest([0.10, 0.20]) == pytest.approx(0.15 - 4 * 0.1 / math.sqrt(2))
    assert weakest(spread(0.0123, 256)) == pytest.approx(0.0123)


def test_weakest_refuses_a_run_without_mismatch():
    with pytest.raises(BenchError):
        weakest([0.05] * 256)


@pytest.mark.parametrize("margins", [[0.1], [0.1, float("nan")]])
def test_weakest_refuses_garbled_margins(margins):
    with pytest.raises((BenchError, DataError)):
        weakest(margins)


def test_nominal_margin_of_identical_pairs():
    assert nominal_margin([0.0421, 0.0421]) == pytest.approx(0.0421)


@pytest.mark.parametrize("margins", [[0.0421, 0.0431], [0.0431, 0.0421], [0.0421], [0.0421, float("nan")]])
def test_nominal_margin_refuses_pairs_that_differ_or_garbled(margins):
    with pytest.raises(BenchError):
        nominal_margin(margins)


# window and widening

def test_window_brackets_the_estimate():
    assert window(0.329) == pytest.approx([0.36, 0.34, 0.32, 0.30])
    assert window(0.658) == pytest.approx([0.68, 0.66, 0.64, 0.62])
    assert window(0.32) == pytest.approx([0.36, 0.34, 0.32, 0.30])


@pytest.mark.parametrize("estimate", [float("nan"), -0.2, 0.0, 0.01])
def test_window_refuses_an_estimate_it_cannot_hold(estimate):
    with pytest.raises(BenchError):
        window(estimate)


def test_widening_of_a_bracketed_window_is_empty():
    assert widening([0.36, 0.34, 0.32, 0.30], [0.02, 0.01, -0.005, -0.02]) == []
    assert widening([0.30, 0.32, 0.34, 0.36], [-0.02, -0.005, 0.01, 0.02]) == []


def test_widening_keeps_a_window_lost_in_its_middle():
    assert widening([0.36, 0.34, 0.32, 0.30], [0.02, 0.01, -0.005, 0.001]) == []


def test_widening_moves_up_when_already_lost_in_either_order():
    rails, margins = [0.36, 0.34, 0.32, 0.30], [-0.01, -0.02, -0.03, -0.04]
    assert widening(rails, margins) == pytest.approx([0.42, 0.40, 0.38, 0.36])
    assert widening(rails[::-1], margins[::-1]) == pytest.approx([0.42, 0.40, 0.38, 0.36])


def test_widening_moves_down_when_still_held_in_either_order():
    rails, margins = [0.36, 0.34, 0.32, 0.30], [0.04, 0.03, 0.02, 0.01]
    assert widening(rails, margins) == pytest.approx([0.30, 0.28, 0.26, 0.24])
    assert widening(rails[::-1], margins[::-1]) == pytest.approx([0.30, 0.28, 0.26, 0.24])


@pytest.mark.parametrize("rails, margins", [([0.06, 0.04], [0.02, 0.01]), ([0.36, 0.34], [0.01]),
                                            ([0.36, 0.34], [0.01, float("nan")]), ([0.36], [0.01])])
def test_widening_refuses_garbled_or_hopeless_windows(rails, margins):
    with pytest.raises(BenchError):
        widening(rails, margins)


# loss_rail, with the ngspice runs stood in for

def test_loss_rail_known_crossing(monkeypatch, tmp_path):
    calls = []
    law = lambda rail: 2.0 * (rail - 0.317)
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(law, law, calls))
    loss, estimate, rails = model_loss.loss_rail(tmp_path)
    assert loss == pytest.approx(0.317, abs=1e-9)
    assert estimate == pytest.approx(0.317, abs=1e-9)
    assert [name for name, _ in calls] == ["screen", "loss"]
    assert rails == pytest.approx([0.28, 0.30, 0.32, 0.34])


def test_loss_rail_takes_the_highest_crossing(monkeypatch, tmp_path):
    calls = []
    law = lambda rail: rail - 0.33 if rail > 0.2 else 0.01
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(law, law, calls))
    assert model_loss.loss_rail(tmp_path)[0] == pytest.approx(0.33, abs=1e-9)


@pytest.mark.parametrize("true_rail", [0.41, 0.21])
def test_loss_rail_widens_a_window_that_misses(monkeypatch, tmp_path, true_rail):
    calls = []
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(lambda rail: rail - 0.31, lambda rail: rail - true_rail, calls))
    loss, estimate, _ = model_loss.loss_rail(tmp_path)
    assert estimate == pytest.approx(0.31, abs=1e-9)
    assert loss == pytest.approx(true_rail, abs=1e-9)
    assert [name for name, _ in calls][:3] == ["screen", "loss", "loss_wider1"]


def test_loss_rail_refuses_draws_that_move_between_runs(monkeypatch, tmp_path):
    calls = []
    window_law = lambda rail: rail - 0.41 + 0.001 * sum(name == "loss_wider1" for name, _ in calls)
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(lambda rail: rail - 0.31, window_law, calls))
    with pytest.raises(BenchError):
        model_loss.loss_rail(tmp_path)


def test_loss_rail_refuses_a_screen_without_crossing(monkeypatch, tmp_path):
    law = lambda rail: 0.05
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(law, law, []))
    with pytest.raises(BenchError):
        model_loss.loss_rail(tmp_path)


def test_loss_rail_gives_up_after_the_widenings(monkeypatch, tmp_path):
    monkeypatch.setattr(model_loss, "butterflies", fake_butterflies(lambda rail: rail - 0.31, lambda rail: rail - 0.59, []))
    with pytest.raises(BenchError):
        model_loss.loss_rail(tmp_path)


def test_nominal_rail_at_sixty_millivolts(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model_loss, "butterflies",
                        lambda folder, name, rails, pairs, nominal=False: calls.append(nominal) or
                        [np.full(pairs, 0.5 * (rail - 0.2)) for rail in rails])
    assert model_loss.nominal_rail(tmp_path) == pytest.approx(0.32, abs=1e-9)
    assert calls == [True]


# retention tables and logs

def sweep_table(path, supplies, rails):
    lines = ["v-sweep v(vdda)"] + [f"{supply:.6e} {rail:.6e}" for supply, rail in zip(supplies, rails)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_clamp_supplies_span_the_range():
    supplies = clamp_supplies()
    assert supplies[0] == pytest.approx(0.4)
    assert supplies[-1] == pytest.approx(1.95)
    assert supplies.size == 32


def test_swept_rails_in_either_order(tmp_path):
    supplies = clamp_supplies()
    rails = supplies - (0.41 + 0.16 * np.log(supplies))
    down = swept_rails(sweep_table(tmp_path / "down.dat", supplies[::-1], rails[::-1]), supplies)
    up = swept_rails(sweep_table(tmp_path / "up.dat", supplies, rails), supplies)
    assert down == pytest.approx(rails, abs=1e-6)
    assert up == pytest.approx(rails, abs=1e-6)


def test_swept_rails_refuses_a_short_sweep(tmp_path):
    supplies = clamp_supplies()
    with pytest.raises(BenchError):
        swept_rails(sweep_table(tmp_path / "short.dat", supplies[4:], supplies[4:] / 2), supplies)


def test_swept_rails_refuses_a_rail_above_its_supply(tmp_path):
    supplies = clamp_supplies()
    rails = supplies / 2
    rails[3] = supplies[3] + 0.01
    with pytest.raises(BenchError):
        swept_rails(sweep_table(tmp_path / "above.dat", supplies, rails), supplies)


def test_swept_rails_refuses_a_missing_table(tmp_path):
    with pytest.raises(DataError):
        swept_rails(tmp_path / "absent.dat", clamp_supplies())


def test_supply_rails_in_the_order_asked():
    log = "rail_at 1.9500 = 1.42781\nNote: done\nrail_at 0.6840 = 0.328700\n"
    assert supply_rails(log, [0.684, 1.95]) == pytest.approx([0.3287, 1.42781])
    assert supply_rails(log, [1.95, 0.684]) == pytest.approx([1.42781, 0.3287])


@pytest.mark.parametrize("log", ["", "rail_at 0.6840 = 0.3287\nrail_at 0.6840 = 0.3290\n", "rail_at 0.6840 = nan\n",
                                 "rail_at 0.6840 = 0.7000\n", "rail_at 0.6850 = 0.3287\n", "rail_at 0.6840 = -0.0100\n"])
def test_supply_rails_refuses_missing_repeated_or_garbled(log):
    with pytest.raises(BenchError):
        supply_rails(log, [0.684])


def test_held_bitcell_brings_out_the_storage_nodes():
    text = held_bitcell()
    assert ".subckt basram_bitcell_held q qb bl blb wl vdda vss" in text
    assert ".ends basram_bitcell_held" in text


# the model in Icarus

def expected_loss_supply(offset, slope, loss, start):
    supply = start
    for _ in range(round(start / 0.001)):
        if supply - (offset + slope * math.log(supply)) < loss:
            return supply
        supply -= 0.001
    raise AssertionError("no loss")


@pytest.mark.parametrize("loss", [0.329, 0.19])
def test_model_loses_the_words_where_its_rail_meets_the_loss_rail(tmp_path, loss):
    parameters = {"CLAMP_DROP_V": 0.4136, "CLAMP_LOG_SLOPE_V": 0.1621, "LOSS_VDDA_V": loss}
    figures = run_model(parameters, 1.95, tmp_path)
    assert figures["loss_supply_v"] == pytest.approx(expected_loss_supply(0.4136, 0.1621, loss, 1.95), abs=1e-4)
    assert figures["loss_vdda_model_v"] < loss
    assert figures["loss_vdda_model_v"] > loss - 0.002
    assert figures["loss_steps"] > 0


def test_model_lost_at_the_start_supply(tmp_path):
    figures = run_model({"CLAMP_DROP_V": 0.4136, "CLAMP_LOG_SLOPE_V": 0.1621, "LOSS_VDDA_V": 1.5}, 1.95, tmp_path)
    assert figures["loss_supply_v"] == pytest.approx(1.95)
    assert figures["loss_steps"] == 0


def test_model_refuses_a_missing_loss_rail(tmp_path):
    with pytest.raises(BenchError):
        run_model({"CLAMP_DROP_V": 0.4136, "CLAMP_LOG_SLOPE_V": 0.1621}, 1.95, tmp_path)
