# ==============================================================================
# test_measure_tuning.py    Coverage and sequence figures on known answers
# ==============================================================================

import numpy as np
import pytest

from measure import sequence, tuning
from measure.waves import MeasureError
from synth import NS, phase_of, startup_record, write_table


def point_record(frequency, vctrl, stop=50 * NS, step=4e-12):
    time = np.arange(0.0, stop + step / 2, step)
    angle = 2 * np.pi * (phase_of(time, frequency) + 0.2)
    return {"time": time, "v(xdut.ip)": 0.65 + 0.4 * np.sin(angle),
            "v(xdut.in)": 0.65 - 0.4 * np.sin(angle), "v(vctrl)": np.full_like(time, vctrl)}


def bands(low_edges, span=0.2e9):
    """Each code rising linearly by span over vctrl 0.2, 0.8, 1.4 V."""
    return {(code, point): (low + span * point / 2, 0.2 + 0.6 * point)
            for code, low in enumerate(low_edges) for point in range(3)}


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
def test_full_coverage():
    figures = tuning.coverage_figures(bands([2.7e9, 2.55e9, 2.4e9, 2.25e9]))
    assert figures["gap_mhz"] == pytest.approx(0.0, abs=1e-9)
    assert figures["f_low_ghz"] == pytest.approx(2.25)
    assert figures["f_high_ghz"] == pytest.approx(2.9)
    assert figures["vctrl_c2_v1"] == pytest.approx(0.8)


def test_gap_between_codes():
    # codes 1 and 2 leave 2.45 to 2.5 GHz uncovered
    figures = tuning.coverage_figures(bands([2.7e9, 2.5e9, 2.25e9, 2.1e9]))
    assert figures["gap_mhz"] == pytest.approx(50.0)


def test_gap_at_band_edges():
    # 2.4 to 2.41 GHz below every code, 2.56 to 2.6 GHz above
    figures = tuning.coverage_figures(bands([2.46e9, 2.44e9, 2.42e9, 2.41e9], span=0.1e9))
    assert figures["gap_mhz"] == pytest.approx(10.0 + 40.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_unequal_ranges_in_both_orders(order):
    points = bands([2.7e9, 2.55e9, 2.4e9, 2.25e9])
    first, second = order
    points[(first, 0)] = (2.0e9, 0.2)
    points[(second, 2)] = (3.0e9, 1.4)
    figures = tuning.coverage_figures(points)
    assert figures["f_low_ghz"] == pytest.approx(2.0)
    assert figures["f_high_ghz"] == pytest.approx(3.0)


def test_not_monotonic_fails():
    points = bands([2.7e9, 2.55e9, 2.4e9, 2.25e9])
    points[(2, 1)] = (2.7e9, 0.8)
    with pytest.raises(MeasureError, match="not monotonic"):
        tuning.coverage_figures(points)


def test_missing_point_fails():
    points = bands([2.7e9, 2.55e9, 2.4e9, 2.25e9])
    del points[(3, 2)]
    with pytest.raises(MeasureError, match="missing"):
        tuning.coverage_figures(points)


def test_point_frequency_and_control(tmp_path):
    table = point_record(2.5e9, 0.8)
    frequency, vctrl = tuning.point_figures(table)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert vctrl == pytest.approx(0.8)


def test_stepped_point_reads_last_window():
    # the frequency steps 30 ns into the record; only the settled value counts
    step = lambda t: np.where(t < 30 * NS, 2.3e9, 2.5e9)
    frequency, _ = tuning.point_figures(point_record(step(np.arange(0, 50 * NS + 2e-12, 4e-12)), 0.2))
    assert frequency == pytest.approx(2.5e9, rel=1e-4)


def test_folder_reader(tmp_path):
    for (code, point), (frequency, vctrl) in bands([2.7e9, 2.55e9, 2.4e9, 2.25e9]).items():
        write_table(tmp_path / f"tuning_c{code}_v{point}.dat", point_record(frequency, vctrl),
                    ("v(xdut.ip)", "v(xdut.in)", "v(vctrl)"))
    assert tuning.main([str(tmp_path)]) == 0
    (tmp_path / "tuning_c1_v1.dat").unlink()
    assert tuning.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lag", [90.0, 270.0])
def test_sequence_lag(tmp_path, lag):
    table = startup_record(lag_deg=lag, stop=230 * NS, step=4e-12)
    figures = sequence.sequence_figures(table)
    assert figures["q_lag_100_deg"] == pytest.approx(lag, abs=0.5)
    assert figures["q_lag_final_deg"] == pytest.approx(lag, abs=0.5)


def test_sequence_short_record_fails():
    with pytest.raises(MeasureError):
        sequence.sequence_figures(startup_record(stop=200 * NS, step=4e-12))
