# ==============================================================================
# test_measure_reenable.py    Settling after each enable on known-answer records
# ==============================================================================

import numpy as np
import pytest

from measure import reenable
from measure.waves import MeasureError, read_table
from casefiles import BAD_RECORDS
from synth import NS, startup_record, write_table

COLUMNS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)", "psup")
BURSTS = ((0, 400), (700, 900), (1000, 1040), (1140, 1340))


def ramp(at):
    """0.8 V final amplitude that reaches 90% of final `at` ns after its edge."""
    return lambda since: 0.8 * np.clip(0.9 * since / (at * NS), 0.02, 1.0)


def gated(shapes):
    """Amplitude of each burst from its own shape of the time since its edge, 0.1 mV while en is low."""
    def amplitude(time):
        value = np.full_like(time, 1e-4)
        for (edge, fall), shape in zip(BURSTS, shapes):
            burst = (time >= edge * NS) & (time < fall * NS)
            value[burst] = shape(time[burst] - edge * NS)
        return value
    return amplitude


def burst_record(shapes_i, shapes_q=None, frequency=2.5e9, stop=1340 * NS, power=6e-3):
    return startup_record(frequency=frequency, amp_i=gated(shapes_i), amp_q=gated(shapes_q or shapes_i),
                          power=power, stop=stop, step=10e-12)


def default_shapes(first=45, gap300=30, short=30, after_burst=60):
    return [ramp(first), ramp(gap300), ramp(short), ramp(after_burst)]


def figures_of(table):
    return reenable.reenable_figures(table)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_settling_of_each_edge():
    figures = figures_of(burst_record(default_shapes(first=45, gap300=30, after_burst=60)))
    assert figures["settle_first_ns"] == pytest.approx(45, abs=0.8)
    assert figures["settle_gap300_ns"] == pytest.approx(30, abs=0.8)
    assert figures["settle_after_burst_ns"] == pytest.approx(60, abs=0.8)
    assert figures["f_final_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["tank_amp_v"] == pytest.approx(0.8, rel=0.01)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("first, gap300, after_burst", [(20, 35, 70), (70, 35, 20), (20, 70, 35)])
def test_worst_edge_in_any_order(first, gap300, after_burst):
    figures = figures_of(burst_record(default_shapes(first=first, gap300=gap300, after_burst=after_burst)))
    assert figures["settle_ns"] == pytest.approx(70, abs=0.8)


def test_short_burst_is_not_judged():
    # the 40 ns burst reaches half its final amplitude, which never settles
    figures = figures_of(burst_record(default_shapes(short=72)))
    assert figures["short_burst_amp_pct"] == pytest.approx(50, abs=1.0)
    assert figures["settle_ns"] == pytest.approx(60, abs=0.8)


def test_overshoot_after_edge_settles_at_upper_bound():
    # twice final at 10 ns, 15 ns decay: within 10% at 10 + 15 ln 10 = 44.5 ns
    overshoot = lambda since: 0.8 * np.where(since < 10 * NS, np.clip(2 * since / (10 * NS), 0.02, 2),
                                             1 + np.exp(-(since - 10 * NS) / (15 * NS)))
    shapes = default_shapes(first=20, after_burst=20)
    shapes[1] = overshoot
    figures = figures_of(burst_record(shapes))
    assert figures["settle_gap300_ns"] == pytest.approx(10 + 15 * np.log(10), abs=0.8)
    assert figures["settle_ns"] == pytest.approx(10 + 15 * np.log(10), abs=0.8)


def test_frequency_sets_settling():
    # 2.4 GHz for the first 50 ns after the edge at 700 ns
    frequency = lambda t: np.where((t >= 700 * NS) & (t < 750 * NS), 2.4e9, 2.5e9)
    figures = figures_of(burst_record(default_shapes(gap300=10), frequency=frequency))
    assert figures["settle_gap300_ns"] == pytest.approx(50, abs=0.8)


@pytest.mark.parametrize("lower", ["i", "q"])
def test_amplitude_at_100_ns_of_lesser_tank(lower):
    # 90% at 120 ns after the edge at 1140 ns: 75% of final at 100 ns
    slow = default_shapes(after_burst=120)
    quick = default_shapes(after_burst=20)
    shapes = (slow, quick) if lower == "i" else (quick, slow)
    figures = figures_of(burst_record(*shapes))
    assert figures["amp_100_after_burst_pct"] == pytest.approx(75, abs=1.0)
    assert figures["amp_100_first_pct"] == pytest.approx(100, abs=1.0)
    assert figures["settle_after_burst_ns"] == pytest.approx(120, abs=0.8)


# ------------------------------------------------------------------------------
# Edges that never settle
# ------------------------------------------------------------------------------
def test_dead_burst_reads_its_length():
    shapes = default_shapes()
    shapes[1] = lambda since: np.full_like(since, 1e-4)
    figures = figures_of(burst_record(shapes))
    assert figures["settle_gap300_ns"] == pytest.approx(200, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(200, abs=1e-6)
    assert figures["amp_100_gap300_pct"] < 0.1


def test_collapse_before_fall_reads_burst_length():
    # the first burst drops to 70% at 398 ns, so it is outside its bound at the fall
    shapes = default_shapes()
    shapes[0] = lambda since: np.where(since < 398 * NS, ramp(45)(since), 0.56)
    figures = figures_of(burst_record(shapes))
    assert figures["settle_first_ns"] == pytest.approx(400, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(400, abs=1e-6)


def test_last_edge_judged_to_end_of_record():
    shapes = default_shapes()
    shapes[3] = lambda since: np.where(since < 195 * NS, ramp(30)(since), 0.4)
    figures = figures_of(burst_record(shapes))
    assert figures["settle_after_burst_ns"] == pytest.approx(200, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_record_missing_last_edge_fails(tmp_path):
    path = write_table(tmp_path / "reenable.dat", burst_record(default_shapes(), stop=1100 * NS), COLUMNS)
    assert reenable.main([str(path)]) == 1
    with pytest.raises(MeasureError, match="not every burst"):
        figures_of(read_table(str(path)))


def test_record_ending_inside_last_burst_fails(tmp_path):
    path = write_table(tmp_path / "reenable.dat", burst_record(default_shapes(), stop=1300 * NS), COLUMNS)
    assert reenable.main([str(path)]) == 1


@pytest.mark.parametrize("dropped", ["v(xdut.qn)", "psup"])
def test_missing_column_fails(tmp_path, dropped):
    columns = tuple(name for name in COLUMNS if name != dropped)
    path = write_table(tmp_path / "reenable.dat", burst_record(default_shapes()), columns)
    assert reenable.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert reenable.main([str(tmp_path / "none.dat")]) == 1


@pytest.mark.parametrize("record", BAD_RECORDS)
def test_garbled_input_fails(record):
    assert reenable.main([record]) == 1


def test_dead_final_window_fails():
    shapes = default_shapes()
    shapes[0] = lambda since: np.zeros_like(since)
    with pytest.raises(MeasureError):
        figures_of(burst_record(shapes))


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "reenable.dat", burst_record(default_shapes()), COLUMNS)
    assert reenable.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(60, abs=0.8)
    assert set(printed) >= {"settle_first_ns", "settle_gap300_ns", "settle_after_burst_ns",
                            "amp_100_first_pct", "amp_100_gap300_pct", "amp_100_after_burst_pct",
                            "short_burst_amp_pct"}
