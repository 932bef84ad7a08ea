# ==============================================================================
# test_measure_amp_hold.py    Drift of vc on known-answer records
# ==============================================================================

import numpy as np
import pytest

from measure import amp_hold
from measure.waves import MeasureError, read_table
from casefiles import BAD_RECORDS
from synth import NS, write_table

VC = "v(xdut.xcore.xamp_vc)"
TANK = "tank"
FALL = 300 * NS
END = 10300 * NS


def hold_record(after, level=0.95, ripple=0.0, amplitude=0.38, stop=END):
    """vc at level with a 2.5 GHz ripple until the fall, then level plus after(time since the fall);
    the tank rings at 2.5 GHz with amplitude until the fall and is quiet after it.

    Steps are 10 ps while the loop runs and 1 ns in the gap, as the bench's
    truncation error control gives them."""
    time = np.concatenate((np.arange(0.0, FALL - 5e-12, 10e-12), np.arange(FALL, stop + 0.5 * NS, 1 * NS)))
    since = np.maximum(time - FALL, 0.0)
    running = level + ripple * np.sin(2 * np.pi * 2.5e9 * time)
    vc = np.where(time <= FALL, running, level + after(since))
    tank = np.where(time <= FALL, amplitude * np.sin(2 * np.pi * 2.5e9 * time + 0.3), 0.0)
    return {"time": time, VC: vc, TANK: tank}


def toward(target, tau, level=0.95):
    return lambda since: (target - level) * (1 - np.exp(-since / tau))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_drift_toward_vdd():
    # 0.65 V short of vdd with a 5 us time constant: 0.65 (1 - e^-2) = 562 mV
    figures = amp_hold.hold_figures(hold_record(toward(1.6, 5000 * NS)))
    expected = 650 * (1 - np.exp(-2))
    assert figures["vc_fall_v"] == pytest.approx(0.95, abs=1e-4)
    assert figures["vc_end_v"] == pytest.approx(0.95 + expected / 1e3, abs=1e-4)
    assert figures["vc_drift_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["vc_drift_abs_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["vc_drift_max_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["tank_amp_v"] == pytest.approx(0.38, abs=2e-3)


def test_drift_downward_is_negative():
    figures = amp_hold.hold_figures(hold_record(lambda since: -12e-3 * since / (10000 * NS)))
    assert figures["vc_drift_mv"] == pytest.approx(-12.0, abs=0.01)
    assert figures["vc_drift_abs_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["vc_drift_max_mv"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("dip, final", [(-80e-3, 10e-3), (-10e-3, 40e-3), (30e-3, -50e-3)])
def test_largest_drift_in_either_order(dip, final):
    # a glitch at the fall that decays with 100 ns, and a slow drift to final
    after = lambda since: dip * np.exp(-since / (100 * NS)) + final * since / (10000 * NS)
    figures = amp_hold.hold_figures(hold_record(after))
    assert figures["vc_drift_mv"] == pytest.approx(1e3 * final, abs=0.05)
    assert figures["vc_drift_max_mv"] == pytest.approx(1e3 * max(abs(dip), abs(final)), rel=0.02)


def test_ripple_is_averaged_at_fall():
    figures = amp_hold.hold_figures(hold_record(lambda since: np.zeros_like(since), ripple=0.02))
    assert figures["vc_fall_v"] == pytest.approx(0.95, abs=2e-4)
    assert abs(figures["vc_drift_mv"]) < 0.2


def test_unsettled_loop_shows_before_fall():
    record = hold_record(lambda since: np.zeros_like(since))
    time = record["time"]
    record[VC] = np.where(time < FALL, 0.95 + 0.2e-3 * (time - FALL) / NS, record[VC])
    figures = amp_hold.hold_figures(record)
    assert figures["vc_last_50ns_mv"] == pytest.approx(10.0, abs=0.1)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_record_ending_inside_gap_fails(tmp_path):
    path = write_table(tmp_path / "amp_hold.dat", hold_record(toward(1.6, 5000 * NS), stop=5000 * NS), (VC, TANK))
    assert amp_hold.main([str(path)]) == 1
    with pytest.raises(MeasureError, match="whole gap"):
        amp_hold.hold_figures(read_table(str(path)))


def test_missing_column_fails(tmp_path):
    table = hold_record(toward(1.6, 5000 * NS))
    table["v(vc)"] = table.pop(VC)
    path = write_table(tmp_path / "amp_hold.dat", table, ("v(vc)", TANK))
    assert amp_hold.main([str(path)]) == 1


def test_missing_tank_column_fails(tmp_path):
    path = write_table(tmp_path / "amp_hold.dat", hold_record(toward(1.6, 5000 * NS)), (VC,))
    assert amp_hold.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert amp_hold.main([str(tmp_path / "none.dat")]) == 1


@pytest.mark.parametrize("record", BAD_RECORDS)
def test_garbled_input_fails(record):
    assert amp_hold.main([record]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "amp_hold.dat", hold_record(toward(1.6, 5000 * NS)), (VC, TANK))
    assert amp_hold.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vc_drift_abs_mv"]) == pytest.approx(650 * (1 - np.exp(-2)), abs=0.1)
    assert set(printed) >= {"vc_fall_v", "vc_end_v", "vc_drift_mv", "vc_drift_max_mv"}
