# ==============================================================================
# test_measure_code_step.py    Array settling figures on known-answer records
# ==============================================================================

import numpy as np
import pytest

from measure import code_step
from measure.waves import MeasureError, read_table
from synth import NS, STARTUP_COLUMNS, startup_record, write_table

STEP = 100 * NS


def settling(tau, before=2.454e9, after=2.337e9):
    return lambda t: np.where(t < STEP, before, after + (before - after) * np.exp(-(t - STEP) / tau))


def figures_of(tmp_path, frequency, amp_i=0.8, amp_q=0.8, step=STEP, stop=250 * NS):
    record = startup_record(frequency=frequency, amp_i=amp_i, amp_q=amp_q, stop=stop)
    path = write_table(tmp_path / "code_step.dat", record, STARTUP_COLUMNS)
    return code_step.step_figures(read_table(str(path)), step)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_frequencies_and_step(tmp_path):
    figures = figures_of(tmp_path, settling(5 * NS))
    assert figures["f_before_ghz"] == pytest.approx(2.454, rel=1e-4)
    assert figures["f_after_ghz"] == pytest.approx(2.337, rel=1e-4)
    assert figures["step_pct"] == pytest.approx(100 * (2.337 - 2.454) / 2.454, abs=0.02)


@pytest.mark.parametrize("tau", [5 * NS, 10 * NS])
def test_settling_time_follows_tau(tmp_path, tau):
    # 5% step into a 1% band: tau ln(5.0), less up to the 8-cycle window that
    # the settled frequency is averaged over
    figures = figures_of(tmp_path, settling(tau))
    expected = tau * np.log((2.454 - 2.337) / (0.01 * 2.337)) / NS
    assert expected - 8 / 2.337 <= figures["array_settle_ns"] <= expected + 0.5


def test_rising_step_reads_the_same(tmp_path):
    figures = figures_of(tmp_path, settling(10 * NS, before=2.337e9, after=2.454e9))
    expected = 10 * np.log((2.454 - 2.337) / (0.01 * 2.454))
    assert figures["step_pct"] > 0
    assert expected - 8 / 2.454 <= figures["array_settle_ns"] <= expected + 0.5


def test_slow_amplitude_sets_the_time(tmp_path):
    # frequency jumps cleanly, tank Q's amplitude dips to half and recovers with 20 ns
    dip = lambda t: np.where(t < STEP, 0.8, 0.8 - 0.4 * np.exp(-(t - STEP) / (20 * NS)))
    figures = figures_of(tmp_path, settling(1 * NS), amp_q=dip)
    expected = 20 * np.log(0.4 / (0.1 * 0.8))
    assert expected - 1 <= figures["array_settle_ns"] <= expected + 1


def test_either_tank_can_be_slowest(tmp_path):
    dip = lambda t: np.where(t < STEP, 0.8, 0.8 - 0.4 * np.exp(-(t - STEP) / (20 * NS)))
    on_i = figures_of(tmp_path, settling(1 * NS), amp_i=dip)
    on_q = figures_of(tmp_path, settling(1 * NS), amp_q=dip)
    assert on_i["array_settle_ns"] == pytest.approx(on_q["array_settle_ns"], abs=0.5)
    assert on_i["array_settle_ns"] > 25


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_unsettled_record_fails(tmp_path):
    wobble = lambda t: 2.337e9 * (1 + 0.03 * np.sin(2 * np.pi * t / (40 * NS)) * (t > STEP))
    with pytest.raises(MeasureError):
        figures_of(tmp_path, wobble)


def test_step_outside_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, settling(5 * NS), step=240 * NS)


def test_missing_record_fails(tmp_path):
    assert code_step.main([str(tmp_path / "none.dat"), "--step-ns", "100"]) != 0


def test_garbled_record_fails():
    assert code_step.main(["tests/cases/garbled.dat", "--step-ns", "100"]) != 0
