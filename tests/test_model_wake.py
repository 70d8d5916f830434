import numpy as np
import pytest

from basram.model import BenchError
from basram.model_wake import TOP_NETLIST, TRACE, measure, periphery_subckt

VDD = 1.5
ON_NS = 5.2
STOP_NS = 46.0


def ramp(time_ns, start_ns, length_ns):
    return np.clip((time_ns - start_ns) / length_ns, 0.0, 1.0)


def wake_run(path, vddp=None, vdd=None, periph_on=None, log="Doing analysis at TEMP = 27.000000\n", drop=None):
    """A wake deck's folder: the rail ramps to vdd in 10 ns from periph_on, unless given."""
    time_ns = np.arange(0.0, STOP_NS, 0.01)
    columns = {
        "time": time_ns * 1e-9,
        "v(periph_on)": VDD * ramp(time_ns, ON_NS - 0.05, 0.1) if periph_on is None else periph_on(time_ns),
        "v(vdd)": np.full(time_ns.size, VDD) if vdd is None else vdd(time_ns),
        "v(xmac.vddp)": VDD * ramp(time_ns, ON_NS, 10.0) if vddp is None else vddp(time_ns),
        "v(xmac.vdda)": np.full(time_ns.size, 1.0),
        "i(vsupply)": np.where(np.abs(time_ns - 7.0) < 0.005, -2e-3, -1e-6),
    }
    names = [name for name in columns if name != drop]
    path.mkdir(exist_ok=True)
    np.savetxt(path / TRACE, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    if log is not None:
        (path / "wakerail.log").write_text(log)
    return path


def excursion(time_ns, start_ns, stop_ns, share):
    """vddp at vdd from 10 ns on, off by share of vdd between start and stop."""
    level = VDD * ramp(time_ns, ON_NS, 4.0)
    return np.where((time_ns >= start_ns) & (time_ns < stop_ns), level * (1 + share), level)


# settling

def test_ramp_settles_at_98_percent(tmp_path):
    figures = measure(wake_run(tmp_path / "run"), VDD)
    assert figures["vddp_settle_ns"] == pytest.approx(9.8, abs=0.03)
    assert figures["vddp_retention_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vddp_peak_ma"] == pytest.approx(2.0)


def test_slow_ramp_reads_longer(tmp_path):
    figures = measure(wake_run(tmp_path / "run", vddp=lambda t: VDD * ramp(t, ON_NS, 20.0)), VDD)
    assert figures["vddp_settle_ns"] == pytest.approx(19.6, abs=0.03)


@pytest.mark.parametrize("share", [-0.05, 0.05])
def test_last_excursion_counts_either_side(tmp_path, share):
    run = wake_run(tmp_path / "run", vddp=lambda t: excursion(t, 25.0, 26.0, share))
    assert measure(run, VDD)["vddp_settle_ns"] == pytest.approx(26.0 - ON_NS, abs=0.03)


@pytest.mark.parametrize("first, second, last_ns", [((12.0, 18.0), (25.0, 25.5), 25.5), ((12.0, 12.5), (25.0, 31.0), 31.0)])
def test_last_excursion_counts_not_the_longest(tmp_path, first, second, last_ns):
    def vddp(time_ns):
        return np.minimum(excursion(time_ns, *first, -0.05), excursion(time_ns, *second, -0.05))

    assert measure(wake_run(tmp_path / "run", vddp=vddp), VDD)["vddp_settle_ns"] == pytest.approx(last_ns - ON_NS, abs=0.03)


def test_rail_is_judged_against_vdd_itself(tmp_path):
    def sagging(time_ns):
        return VDD * (1 - 0.05 * ((time_ns >= 20.0) & (time_ns < 30.0)))

    run = wake_run(tmp_path / "run", vdd=sagging, vddp=lambda t: sagging(t) * ramp(t, ON_NS, 4.0))
    assert measure(run, VDD)["vddp_settle_ns"] == pytest.approx(0.98 * 4.0, abs=0.03)


# refusals

def test_unsettled_rail_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(wake_run(tmp_path / "run", vddp=lambda t: VDD * ramp(t, ON_NS, 60.0)), VDD)


def test_periph_on_that_never_rises_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(wake_run(tmp_path / "run", periph_on=lambda t: np.zeros(t.size)), VDD)


@pytest.mark.parametrize("column", ["v(xmac.vddp)", "v(vdd)", "v(periph_on)", "i(vsupply)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(BenchError):
        measure(wake_run(tmp_path / "run", drop=column), VDD)


def test_garbled_value_fails(tmp_path):
    run = wake_run(tmp_path / "run")
    lines = (run / TRACE).read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[3], "nope")
    (run / TRACE).write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        measure(run, VDD)


def test_nan_fails(tmp_path):
    with pytest.raises(BenchError):
        measure(wake_run(tmp_path / "run", vddp=lambda t: np.where(t > 30.0, np.nan, VDD)), VDD)


def test_missing_trace_fails(tmp_path):
    (tmp_path / "wakerail.log").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(BenchError):
        measure(tmp_path, VDD)


@pytest.mark.parametrize("log", [None, "Circuit: wake rail\n", "Note: Transient op finished successfully\nDoing analysis\n"])
def test_bad_log_fails(tmp_path, log):
    with pytest.raises(BenchError):
        measure(wake_run(tmp_path / "run", log=log), VDD)


# the one bit that stands for sixteen

def test_bit_zero_stands_for_all():
    pins, subckt = periphery_subckt(TOP_NETLIST.read_text())
    assert "din0" in pins and "din1" not in pins
    assert "xs1 " not in subckt and "xio1 " not in subckt
    mirrors = dict(line.split()[1::2] for line in subckt.splitlines() if line.startswith("fbit_"))
    assert {"vddp", "vdda", "vdd", "pre_n", "sae", "wl0", "dclk", "iso_n"} <= set(mirrors)
    assert not {"wd0", "sa0", "sab0", "din0", "dout0", "vss"} & set(mirrors)
    assert all(line.endswith(" 15") for line in subckt.splitlines() if line.startswith("fbit_"))


def test_top_netlist_short_of_a_bit_fails():
    text = TOP_NETLIST.read_text().replace("* bit 15\n", "* spare\n")
    with pytest.raises(BenchError):
        periphery_subckt(text)
