import pytest

from basram.retention import cell_states, hold, loss_voltage, operating_point_log, read_row
from basram.stats import DataError


def write(path, text):
    path.write_text(text)
    return path


# read_row

def test_read_row_takes_the_last_row(tmp_path):
    table = write(tmp_path / "op.dat", "v(vdd) v(VDDA)\n 1.8 1.21\n")
    assert read_row(table) == {"v(vdd)": 1.8, "v(vdda)": 1.21}


def test_read_row_fails_on_missing_file(tmp_path):
    with pytest.raises(DataError):
        read_row(tmp_path / "absent.dat")


def test_read_row_fails_on_short_row(tmp_path):
    with pytest.raises(DataError):
        read_row(write(tmp_path / "op.dat", "v(vdd) v(vdda)\n 1.8\n"))


def test_read_row_fails_on_text(tmp_path):
    with pytest.raises(DataError):
        read_row(write(tmp_path / "op.dat", "v(vdd) v(vdda)\n 1.8 nope\n"))


def test_read_row_fails_on_header_only(tmp_path):
    with pytest.raises(DataError):
        read_row(write(tmp_path / "op.dat", "v(vdd) v(vdda)\n"))


# operating_point_log

def test_clean_log_passes(tmp_path):
    operating_point_log(write(tmp_path / "run.log", "Doing analysis at TEMP = 27.000000\n"))


def test_transient_fallback_fails(tmp_path):
    log = write(tmp_path / "run.log", "Warning: source stepping failed\nNote: Transient op finished successfully\n"
                                      "Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(DataError):
        operating_point_log(log)


def test_log_without_analysis_fails(tmp_path):
    with pytest.raises(DataError):
        operating_point_log(write(tmp_path / "run.log", "Circuit: hold\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(DataError):
        operating_point_log(tmp_path / "run.log")


# cell_states

def states(first, second):
    return {"v(xc0.q)": first[0], "v(xc0.qb)": first[1], "v(xc1.q)": second[0], "v(xc1.qb)": second[1]}


@pytest.mark.parametrize("first, second", [((1.2, 0.0), (0.1, 1.1)), ((0.1, 1.1), (1.2, 0.0))])
def test_least_split_in_either_order(first, second):
    row = states(first, second)
    cells = {"xc0": int(first[0] > first[1]), "xc1": int(second[0] > second[1])}
    assert cell_states(row, cells, 1.2) == pytest.approx(1.0)


def test_flipped_cell_fails():
    with pytest.raises(DataError):
        cell_states(states((1.2, 0.0), (0.0, 1.2)), {"xc0": 1, "xc1": 1}, 1.2)


def test_metastable_cell_fails():
    with pytest.raises(DataError):
        cell_states(states((1.2, 0.0), (0.65, 0.55)), {"xc0": 1, "xc1": 1}, 1.2)


def test_missing_cell_fails():
    with pytest.raises(DataError):
        cell_states(states((1.2, 0.0), (0.0, 1.2)), {"xc0": 1, "xc2": 0}, 1.2)


# loss_voltage

def test_loss_voltage_of_a_straight_line():
    rails = [0.4, 0.3, 0.2, 0.1]
    margins = [0.5 * (rail - 0.23) for rail in rails]
    assert loss_voltage(rails, margins) == pytest.approx(0.23)


def test_loss_voltage_in_either_order():
    rails = [0.1, 0.2, 0.3, 0.4]
    margins = [-0.02, -0.004, 0.03, 0.06]
    assert loss_voltage(rails, margins) == pytest.approx(loss_voltage(rails[::-1], margins[::-1]))
    assert loss_voltage(rails, margins) == pytest.approx(0.2 + 0.1 * 0.004 / 0.034)


def test_loss_voltage_takes_the_highest_crossing():
    # a margin that comes back positive below the loss is noise, the higher crossing counts
    assert loss_voltage([0.1, 0.2, 0.3, 0.4], [0.01, -0.01, 0.01, 0.03]) == pytest.approx(0.25)


def test_loss_not_reached_fails():
    with pytest.raises(DataError):
        loss_voltage([0.1, 0.2, 0.3], [0.01, 0.02, 0.03])


def test_loss_above_the_sweep_fails():
    with pytest.raises(DataError):
        loss_voltage([0.1, 0.2, 0.3], [-0.03, -0.02, -0.01])


def test_loss_of_a_single_rail_fails():
    with pytest.raises(DataError):
        loss_voltage([0.3], [0.01])


def test_loss_with_nan_fails():
    with pytest.raises(DataError):
        loss_voltage([0.1, 0.2, 0.3], [-0.01, float("nan"), 0.02])


# hold

def test_hold_without_run_files_fails(tmp_path):
    with pytest.raises(DataError):
        hold(tmp_path)


# wake and standby, on synthetic traces

import numpy as np  # noqa: E402

from basram.retention import (ENTRY_EDGE, ENTRY_WORD, LAST_CAPTURE_EDGE, MASK, SECOND_WAKE_EDGE, WAKE_EDGE,  # noqa: E402
                              edge_ns, entry, macro_cells, standby, wake, wake_reads, word_value)

VDD = 1.8


def trace_table(path, name, last_edge, shown, wakes, settle_ns=12.0, swap=None):
    """A wrdata table whose dout shows each (edge, word) from 5 ns after that edge, with vddp
    ramping up after each (wake edge, header peak)."""
    time = np.arange(0.0, edge_ns(last_edge + 1), 0.05) * 1e-9
    words = np.zeros(time.size, dtype=int)
    for edge, word in shown:
        words[time >= (edge_ns(edge) + 5.0) * 1e-9] = word
    columns = {"time": time}
    for bit in range(16):
        lane = swap.get(bit, bit) if swap else bit
        columns[f"v(dout{bit})"] = VDD * ((words >> lane) & 1)
    columns["v(vdd)"] = np.full(time.size, VDD)
    periph_on = np.zeros(time.size)
    vddp = np.zeros(time.size)
    current = np.full(time.size, -1e-4)
    for edge, height in wakes:
        on = (edge_ns(edge) + 0.2) * 1e-9
        periph_on[time >= on] = VDD
        ramp = np.clip((time - on) / (settle_ns * 1e-9), 0, 1)
        vddp = np.where(time >= on, VDD * (0.97 * ramp + 0.03 * (ramp >= 1)), vddp)
        current[np.argmin(np.abs(time - on - 2e-9))] = -height
        current[np.argmin(np.abs(time - on - 12e-9))] = -5e-3
    columns["v(xmac.vdda)"] = np.full(time.size, 1.3)
    columns["v(xmac.vddp)"] = vddp
    columns["v(periph_on)"] = periph_on
    columns["i(vsupply)"] = current
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.mkdir(exist_ok=True)
    (path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    np.savetxt(path / name, rows, header=" ".join(names), comments="")
    return path


def wake_table(path, capture_delay=4, swap=None, peak=3e-3, settle_ns=12.0):
    """A wake.dat whose dout follows the schedule, each read showing up capture_delay edges after the wake."""
    shift = capture_delay - 4
    shown = [(edge + shift, word_value(word)) for edge, word in wake_reads() if edge >= WAKE_EDGE + 3]
    return trace_table(path, "wake.dat", LAST_CAPTURE_EDGE, shown, [(WAKE_EDGE, peak)], settle_ns, swap)


def entry_table(path, written=None, capture_delay=4, peak=3e-3):
    """An entry.dat that shows the written word capture_delay edges after the second wake."""
    word = word_value(ENTRY_WORD) ^ MASK if written is None else written
    shown = [(SECOND_WAKE_EDGE - 5, 0), (SECOND_WAKE_EDGE + capture_delay - 1, word)]
    return trace_table(path, "entry.dat", SECOND_WAKE_EDGE + 6, shown, [(WAKE_EDGE, 1e-3), (SECOND_WAKE_EDGE, peak)])


def test_wake_of_the_design(tmp_path):
    figures = wake(wake_table(tmp_path / "run"), VDD)
    assert figures["clocks"] == 4
    assert figures["errors"] == 0
    assert figures["peak_ma"] == pytest.approx(3.0)
    assert figures["wake_peak_ma"] == pytest.approx(5.0)
    assert figures["vddp_settle_ns"] == pytest.approx(12.0, abs=0.1)
    assert figures["vdda_wake_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("peak", [2e-3, 4e-3])
def test_header_peak(tmp_path, peak):
    assert wake(wake_table(tmp_path / "run", peak=peak), VDD)["peak_ma"] == pytest.approx(peak * 1e3)


def test_one_more_count_reads_five(tmp_path):
    figures = wake(wake_table(tmp_path / "run", capture_delay=5), VDD)
    assert figures["clocks"] == 5


def test_swapped_lanes_are_errors(tmp_path):
    figures = wake(wake_table(tmp_path / "run", swap={1: 2, 2: 1}), VDD)
    assert figures["clocks"] == 4
    assert figures["errors"] > 0


def test_no_capture_fails(tmp_path):
    with pytest.raises(DataError):
        wake(wake_table(tmp_path / "run", capture_delay=8), VDD)


def test_unsettled_periphery_fails(tmp_path):
    with pytest.raises(DataError):
        wake(wake_table(tmp_path / "run", settle_ns=60.0), VDD)


def test_wake_without_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(DataError):
        wake(tmp_path, VDD)


def test_entry_of_the_design(tmp_path):
    figures = entry(entry_table(tmp_path / "run"), VDD)
    assert figures["errors"] == 0
    assert figures["clocks"] == 4
    assert figures["peak_ma"] == pytest.approx(3.0)


def test_entry_dropped_write_fails(tmp_path):
    with pytest.raises(DataError):
        entry(entry_table(tmp_path / "run", written=word_value(ENTRY_WORD)), VDD)


def test_entry_late_capture_reads_five(tmp_path):
    assert entry(entry_table(tmp_path / "run", capture_delay=5), VDD)["clocks"] == 5


def test_entry_edge_comes_after_ready():
    assert ENTRY_EDGE == WAKE_EDGE + 3
    assert SECOND_WAKE_EDGE > ENTRY_EDGE + 3


def test_entry_without_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(DataError):
        entry(tmp_path, VDD)


def standby_files(path, drift, pattern_ok=True):
    names = ["time", "v(xmac.vdda)", "v(xmac.vddp)"]
    start = [0.0, 1.29, 0.05]
    for name, value in macro_cells().items():
        held = value if pattern_ok else 1 - value
        names += [f"v({name}_q)", f"v({name}_qb)"]
        start += [1.29 * held, 1.29 * (1 - held)]
    end = list(start)
    end[0], end[1] = 4.05e-7, 1.29 + drift
    (path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    rows = [start, [4.5e-8, 1.29] + start[2:], [2e-7, 1.29 + drift / 2] + start[2:], end]
    (path / "standby.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return path


def test_standby_at_its_dc_level(tmp_path):
    figures = standby(standby_files(tmp_path, 1e-4))
    assert figures["vdda_v"] == pytest.approx(1.29)
    assert figures["vdda_drift_mv"] == pytest.approx(0.1)
    assert figures["standby_split_min_v"] == pytest.approx(1.29, abs=1e-3)


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_standby_drifting_rail_fails(tmp_path, drift):
    with pytest.raises(DataError):
        standby(standby_files(tmp_path, drift))


def test_standby_jump_at_release_fails(tmp_path):
    path = standby_files(tmp_path, 0.0)
    lines = (path / "standby.dat").read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "1.30"
    lines[1] = " ".join(fields)
    (path / "standby.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        standby(path)


def test_standby_wrong_pattern_fails(tmp_path):
    with pytest.raises(DataError):
        standby(standby_files(tmp_path, 0.0, pattern_ok=False))


def test_standby_without_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(DataError):
        standby(tmp_path)


# schedule and pattern

def test_words_are_distinct_and_pairs_complementary():
    values = [word_value(word) for word in range(16)]
    assert len(set(values)) == 16
    assert values[0] == MASK
    assert all(values[word] ^ values[word + 1] == MASK for word in range(0, 16, 2))


def test_every_word_is_read_once_after_word_zero():
    reads = wake_reads()
    assert [word for _, word in reads[6:]] == list(range(1, 16))
    assert [edge for edge, _ in reads] == list(range(WAKE_EDGE, WAKE_EDGE + 21))
