# ==============================================================================
# test_measure_supply_settle.py    Settling from the supply's 95% point
# ==============================================================================

import numpy as np
import pytest

from measure import supply_settle
from measure.waves import MeasureError, read_table
from casefiles import BAD_RECORDS
from synth import NS, STARTUP_COLUMNS, startup_record, write_table

VDD = 1.6
COLUMNS = STARTUP_COLUMNS + ("v(vsupply)",)


def ramp_record(reach=60 * NS, start=80 * NS, start_q=None, stop=300 * NS, vdd=VDD):
    """Supply that crosses 95% at reach; tank amplitudes switch on at start and start_q."""
    start_q = start if start_q is None else start_q
    table = startup_record(amp_i=lambda t: np.where(t < start, 1e-4, 0.8),
                           amp_q=lambda t: np.where(t < start_q, 1e-4, 0.8),
                           stop=stop, step=5e-12)
    time = table["time"]
    table["v(vsupply)"] = np.minimum(vdd, 0.95 * vdd * time / reach)
    return table


def figures_of(tmp_path, vdd=VDD, **options):
    path = write_table(tmp_path / "startup.dat", ramp_record(vdd=vdd, **options), COLUMNS)
    return supply_settle.supply_settle_figures(read_table(str(path)), vdd)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_supply_point_of_linear_ramp():
    time = np.linspace(0, 200 * NS, 2001)
    table = {"time": time, "v(vsupply)": VDD * time / (100 * NS)}
    assert supply_settle.supply_reached(table, VDD) == pytest.approx(95 * NS, rel=1e-6)


def test_supply_point_follows_vdd():
    # the same ramp read against half the supply reaches 95% at half the time
    time = np.linspace(0, 200 * NS, 2001)
    table = {"time": time, "v(vsupply)": VDD * time / (100 * NS)}
    assert supply_settle.supply_reached(table, VDD / 2) == pytest.approx(47.5 * NS, rel=1e-6)


def test_settling_counts_from_supply_point(tmp_path):
    figures = figures_of(tmp_path, reach=60 * NS, start=80 * NS)
    assert figures["supply_95_ns"] == pytest.approx(60.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(20.0, abs=0.5)


def test_later_start_reads_longer(tmp_path):
    figures = figures_of(tmp_path, reach=60 * NS, start=100 * NS)
    assert figures["settle_ns"] == pytest.approx(40.0, abs=0.5)


def test_start_before_supply_point_reads_negative(tmp_path):
    figures = figures_of(tmp_path, reach=60 * NS, start=50 * NS)
    assert figures["settle_ns"] == pytest.approx(-10.0, abs=0.5)


@pytest.mark.parametrize("start, start_q, expected", [(80, 110, 50.0), (110, 80, 50.0)])
def test_later_tank_sets_settling(tmp_path, start, start_q, expected):
    figures = figures_of(tmp_path, reach=60 * NS, start=start * NS, start_q=start_q * NS)
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.5)


def test_overshoot_after_supply_point_counts(tmp_path):
    # twice the final amplitude at 80 ns, decaying with 10 ns: within 10% at
    # 80 + 10 ln 10 ns, 43.0 ns after the supply point at 60 ns
    shape = lambda t: np.where(t < 80 * NS, 1e-4, 0.8 * (1 + np.exp(-(t - 80 * NS) / (10 * NS))))
    table = startup_record(amp_i=shape, amp_q=shape, stop=300 * NS, step=5e-12)
    table["v(vsupply)"] = np.minimum(VDD, 0.95 * VDD * table["time"] / (60 * NS))
    path = write_table(tmp_path / "startup.dat", table, COLUMNS)
    figures = supply_settle.supply_settle_figures(read_table(str(path)), VDD)
    assert figures["settle_ns"] == pytest.approx(20 + 10 * np.log(10), abs=0.5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_supply_never_reaching_fails():
    time = np.linspace(0, 200 * NS, 201)
    table = {"time": time, "v(vsupply)": np.full_like(time, 0.9 * VDD)}
    with pytest.raises(MeasureError):
        supply_settle.supply_reached(table, VDD)


def test_record_starting_above_supply_point_fails():
    time = np.linspace(0, 200 * NS, 201)
    table = {"time": time, "v(vsupply)": np.full_like(time, VDD)}
    with pytest.raises(MeasureError):
        supply_settle.supply_reached(table, VDD)


def test_record_too_short_after_supply_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, reach=150 * NS, start=170 * NS, stop=300 * NS)


def test_missing_supply_column_fails(tmp_path):
    path = write_table(tmp_path / "startup.dat", ramp_record(), STARTUP_COLUMNS)
    assert supply_settle.main([str(path), "--vdd", "1.6"]) == 1


def test_missing_record_fails(tmp_path):
    assert supply_settle.main([str(tmp_path / "none.dat"), "--vdd", "1.6"]) == 1


@pytest.mark.parametrize("record", BAD_RECORDS)
def test_garbled_input_fails(record):
    assert supply_settle.main([record, "--vdd", "1.6"]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "startup.dat", ramp_record(), COLUMNS)
    assert supply_settle.main([str(path), "--vdd", "1.6"]) == 0
    assert "settle_ns = " in capsys.readouterr().out
