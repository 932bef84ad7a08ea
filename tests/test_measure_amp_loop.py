# ==============================================================================
# test_measure_amp_loop.py    Amplitude loop step figures on known answers
# ==============================================================================

import numpy as np
import pytest

from measure import amp_loop
from measure.waves import MeasureError, read_table
from synth import NS, STARTUP_COLUMNS, startup_record, write_table

STEP = 150 * NS


def second_order(damping, before=0.45, after=0.50, natural=2 * np.pi * 12e6):
    """Envelope of a closed loop of this damping after a step at STEP."""
    def envelope(t):
        late = np.clip(t - STEP, 0.0, None)
        ringing = natural * np.sqrt(1 - damping ** 2)
        decay = np.exp(-damping * natural * late)
        response = 1 - decay * (np.cos(ringing * late)
                                + damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * late))
        return np.where(t < STEP, before, before + (after - before) * response)
    return envelope


def figures_of(tmp_path, envelope, step=STEP, stop=500 * NS):
    record = startup_record(amp_i=envelope, amp_q=envelope, stop=stop, step=5e-12)
    path = write_table(tmp_path / "amp_loop.dat", record, STARTUP_COLUMNS)
    return amp_loop.step_figures(read_table(str(path)), step)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_formulas():
    assert amp_loop.phase_margin_deg(0.42) == pytest.approx(45.0, abs=0.3)
    assert amp_loop.phase_margin_deg(amp_loop.damping_of(0.163)) == pytest.approx(51.8, abs=0.5)
    assert amp_loop.damping_of(0.0) == 1.0


@pytest.mark.parametrize("damping, margin", [(0.42, 45.0), (0.21, 23.8)])
def test_margin_follows_damping(tmp_path, damping, margin):
    figures = figures_of(tmp_path, second_order(damping))
    assert figures["amp_before_v"] == pytest.approx(0.45, rel=2e-3)
    assert figures["amp_after_v"] == pytest.approx(0.50, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=2.0)


def test_falling_step_reads_the_same(tmp_path):
    figures = figures_of(tmp_path, second_order(0.42, before=0.50, after=0.45))
    assert figures["amp_after_v"] < figures["amp_before_v"]
    assert figures["pm_deg"] == pytest.approx(45.0, abs=2.0)


def test_undershoot_is_not_overshoot(tmp_path):
    # a rise that stops short of its final value and creeps up has no overshoot
    creep = lambda t: np.where(t < STEP, 0.45, 0.50 - 0.05 * np.exp(-np.clip(t - STEP, 0, None) / (30 * NS)))
    figures = figures_of(tmp_path, creep)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["pm_deg"] > 70


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_no_step_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, lambda t: np.full_like(t, 0.45))


def test_step_outside_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, second_order(0.42), step=490 * NS)


def test_missing_record_fails(tmp_path):
    assert amp_loop.main([str(tmp_path / "none.dat"), "--step-ns", "150"]) != 0


def test_garbled_record_fails():
    assert amp_loop.main(["tests/cases/garbled.dat", "--step-ns", "150"]) != 0


# ------------------------------------------------------------------------------
# Loops with no margin to read
# ------------------------------------------------------------------------------
def limit_cycle(t):
    """0.38 to 0.52 V at 39 MHz throughout, as a loop that cycles."""
    return 0.45 + 0.07 * np.sin(2 * np.pi * 39e6 * t)


def test_limit_cycle_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, limit_cycle)


def test_cycle_after_the_step_fails(tmp_path):
    cycling = lambda t: np.where(t < STEP, 0.45, 0.50 + 0.06 * np.sin(2 * np.pi * 39e6 * (t - STEP)))
    with pytest.raises(MeasureError, match="overshoot"):
        figures_of(tmp_path, cycling)
