# ==============================================================================
# test_measure_startup.py    Start-up figures on known-answer records
# ==============================================================================

import numpy as np
import pytest

from measure import signal, startup
from measure.waves import MeasureError, read_table
from casefiles import BAD_RECORDS
from synth import NS, STARTUP_COLUMNS, startup_record, write_table



def figures_of(tmp_path, **options):
    path = write_table(tmp_path / "startup.dat", startup_record(**options), STARTUP_COLUMNS)
    return startup.startup_figures(read_table(str(path)), 1.6)


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------
def test_crossings_of_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    found = signal.rising_crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.3))
    expected = (np.arange(10) + 0.3 / (2 * np.pi)) * 1e-9
    assert found == pytest.approx(expected[: len(found)], abs=1e-14)


@pytest.mark.parametrize("frequency", [2.5e9, 1.25e9])
def test_final_frequency(tmp_path, frequency):
    figures = figures_of(tmp_path, frequency=frequency)
    assert figures["f_final_ghz"] == pytest.approx(frequency / 1e9, rel=1e-4)
    assert figures["f_err_pct"] < 1e-3


def test_stepped_frequency_inside_window(tmp_path):
    # 2.45 GHz until 120 ns, then 2.5 GHz: the error window sees 2%
    step = lambda t: np.where(t < 120 * NS, 2.45e9, 2.5e9)
    figures = figures_of(tmp_path, frequency=step)
    assert figures["f_err_pct"] == pytest.approx(2.0, abs=0.02)


def test_stepped_frequency_before_window(tmp_path):
    step = lambda t: np.where(t < 90 * NS, 2.3e9, 2.5e9)
    assert figures_of(tmp_path, frequency=step)["f_err_pct"] < 1e-3


def test_downward_step_reads_positive(tmp_path):
    step = lambda t: np.where(t < 120 * NS, 2.55e9, 2.5e9)
    assert figures_of(tmp_path, frequency=step)["f_err_pct"] == pytest.approx(2.0, abs=0.02)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lag", [90.0, 60.0, 135.0, 270.0])
def test_output_lag(tmp_path, lag):
    assert figures_of(tmp_path, lag_deg=lag)["q_lag_deg"] == pytest.approx(lag, abs=0.3)


@pytest.mark.parametrize("lag", [0.5, 359.5, 180.0])
def test_output_lag_near_in_phase(tmp_path, lag):
    found = figures_of(tmp_path, lag_deg=lag)["q_lag_deg"]
    assert min(abs(found - lag), 360 - abs(found - lag)) < 0.3


def test_lag_of_signals_at_two_frequencies_fails():
    time = np.arange(0, 200 * NS, 2e-12)
    reference = signal.rising_crossings(time, np.sin(2 * np.pi * 2.5e9 * time))
    doubled = signal.rising_crossings(time, np.sin(2 * np.pi * 5.0e9 * time - 1.0))
    with pytest.raises(MeasureError, match="one frequency"):
        signal.phase_lag_deg(reference, doubled, 180 * NS, 200 * NS)


def test_quadrature_error_prints_difference(tmp_path, capsys):
    path = write_table(tmp_path / "startup.dat", startup_record(lag_deg=93.0), STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6", "--quadrature"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("q_err_deg = ")
    assert float(out.split("=")[1]) == pytest.approx(3.0, abs=0.3)


# ------------------------------------------------------------------------------
# Amplitude, swing, power
# ------------------------------------------------------------------------------
def ramp(low, at):
    return lambda t: np.where(t < at, low, 1.0)


@pytest.mark.parametrize("lower", ["i", "q"])
def test_least_amplitude_of_either_tank(tmp_path, lower):
    grow = lambda t: np.clip(0.8 + 0.2 * (t - 100 * NS) / (50 * NS), 0.8, 1.0)
    options = {"amp_i": grow, "amp_q": 1.0} if lower == "i" else {"amp_i": 1.0, "amp_q": grow}
    assert figures_of(tmp_path, **options)["amp_pct"] == pytest.approx(80.0, abs=0.5)


def test_amplitude_against_own_final(tmp_path):
    figures = figures_of(tmp_path, amp_i=1.0, amp_q=0.5)
    assert figures["amp_pct"] == pytest.approx(100.0, abs=0.2)


@pytest.mark.parametrize("order", [(1.0, 0.9), (0.9, 1.0)])
def test_imbalance_both_orders(tmp_path, order):
    figures = figures_of(tmp_path, amp_i=order[0], amp_q=order[1])
    assert figures["imbalance_pct"] == pytest.approx(100 * 0.1 / 0.95, abs=0.05)


# differential peak, so a tank of 0.42 V peak reads 0.42 and not its 0.84 V swing
@pytest.mark.parametrize("order", [(0.42, 0.5), (0.5, 0.42)])
def test_tank_amplitude_is_lesser_final_peak(tmp_path, order):
    figures = figures_of(tmp_path, amp_i=order[0], amp_q=order[1])
    assert figures["tank_amp_v"] == pytest.approx(0.42, rel=0.01)


def test_tank_amplitude_reads_final_window_only(tmp_path):
    grow = ramp(0.2, 170 * NS)
    figures = figures_of(tmp_path, amp_i=lambda t: 0.4 * grow(t), amp_q=0.6)
    assert figures["tank_amp_v"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("weak", range(4))
def test_least_swing_of_any_output(tmp_path, weak):
    swings = [1.6, 1.4, 1.5, 1.55]
    swings[weak] = 0.8
    assert figures_of(tmp_path, swings=tuple(swings))["swing_pct"] == pytest.approx(50.0, abs=0.2)


def test_power(tmp_path):
    assert figures_of(tmp_path, power=6.2e-3)["power_mw"] == pytest.approx(6.2, rel=1e-6)


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------
def frequency_step(at):
    return lambda t: np.where(t < at, 2.0e9, 2.5e9)


def amplitude_ramp(at):
    """0.8 V tank amplitude that reaches 90% of final at `at`."""
    return lambda t: 0.8 * np.clip(0.9 * t / at, 0.05, 1.0)


def test_settle_of_frequency_step(tmp_path):
    assert figures_of(tmp_path, frequency=frequency_step(60 * NS))["settle_ns"] == pytest.approx(60, abs=0.8)


def test_settle_of_amplitude_ramp(tmp_path):
    ramp_i = amplitude_ramp(45 * NS)
    figures = figures_of(tmp_path, amp_i=ramp_i, amp_q=ramp_i)
    assert figures["settle_ns"] == pytest.approx(45, abs=0.8)


@pytest.mark.parametrize("frequency_at, amplitude_at", [(80, 40), (30, 70)])
def test_settle_takes_later_of_frequency_and_amplitude(tmp_path, frequency_at, amplitude_at):
    ramp_i = amplitude_ramp(amplitude_at * NS)
    figures = figures_of(tmp_path, frequency=frequency_step(frequency_at * NS), amp_i=ramp_i, amp_q=ramp_i)
    assert figures["settle_ns"] == pytest.approx(max(frequency_at, amplitude_at), abs=0.8)


@pytest.mark.parametrize("at_i, at_q", [(40, 70), (70, 40)])
def test_settle_takes_later_tank(tmp_path, at_i, at_q):
    figures = figures_of(tmp_path, amp_i=amplitude_ramp(at_i * NS), amp_q=amplitude_ramp(at_q * NS))
    assert figures["settle_ns"] == pytest.approx(max(at_i, at_q), abs=0.8)


# Amplitude overshoot and undershoot: the bound is 10% of final both ways
def overshoot(peak, at, tau):
    """0.8 V final amplitude that ramps to peak times final by at, then decays to final with tau."""
    ramp = lambda t: 0.8 * np.clip(peak * t / at, 0.02, peak)
    decay = lambda t: 0.8 * (1 + (peak - 1) * np.exp(-(t - at) / tau))
    return lambda t: np.where(t < at, ramp(t), decay(t))


@pytest.mark.parametrize("tank", ["i", "q"])
def test_settle_of_overshoot_at_upper_bound(tmp_path, tank):
    # 2x final at 10 ns, 15 ns decay: 1.1x at 10 + 15 ln 10 = 44.5 ns, where a
    # one-sided bound would read the 90% crossing at 4.5 ns
    shape = overshoot(2.0, 10 * NS, 15 * NS)
    options = {"amp_i": shape, "amp_q": 0.8} if tank == "i" else {"amp_i": 0.8, "amp_q": shape}
    figures = figures_of(tmp_path, **options)
    assert figures["settle_ns"] == pytest.approx(10 + 15 * np.log(10), abs=0.8)
    assert figures["amp_pct"] == pytest.approx(100.0, abs=0.2)


@pytest.mark.parametrize("tank", ["i", "q"])
def test_settle_of_undershoot_at_lower_bound(tmp_path, tank):
    # final by 5 ns, a dip to half at 20 ns, recovery with 12 ns: 0.9x at
    # 20 + 12 ln 5 = 39.3 ns
    dip = lambda t: 0.8 * np.where(t < 5 * NS, np.clip(t / (5 * NS), 0.02, 1.0),
                                   np.where(t < 20 * NS, 1.0, 1 - 0.5 * np.exp(-(t - 20 * NS) / (12 * NS))))
    options = {"amp_i": dip, "amp_q": 0.8} if tank == "i" else {"amp_i": 0.8, "amp_q": dip}
    assert figures_of(tmp_path, **options)["settle_ns"] == pytest.approx(20 + 12 * np.log(5), abs=0.8)


@pytest.mark.parametrize("peak", [1.6, 0.4])
def test_mirrored_excess_settles_at_same_time(tmp_path, peak):
    # 60% above or below final at 10 ns, decaying with 10 ns: 10% at 10 + 10 ln 6 = 27.9 ns
    shape = overshoot(peak, 10 * NS, 10 * NS)
    figures = figures_of(tmp_path, amp_i=shape, amp_q=shape)
    assert figures["settle_ns"] == pytest.approx(10 + 10 * np.log(6), abs=0.8)


# A later enable edge: the same ramp 100 ns into a 300 ns record settles 45 ns after it
@pytest.mark.parametrize("edge", [100, 60])
def test_settle_after_later_enable_edge(tmp_path, edge):
    ramp = lambda t: amplitude_ramp(45 * NS)(t - edge * NS) * (t >= edge * NS) + 0.02 * (t < edge * NS)
    path = write_table(tmp_path / "startup.dat", startup_record(amp_i=ramp, amp_q=ramp, stop=300 * NS),
                       STARTUP_COLUMNS)
    figures = startup.startup_figures(read_table(str(path)), 1.6, edge * NS)
    assert figures["settle_ns"] == pytest.approx(45, abs=0.8)


def test_settle_before_enable_edge_reads_negative(tmp_path):
    ramp = amplitude_ramp(45 * NS)
    path = write_table(tmp_path / "startup.dat", startup_record(amp_i=ramp, amp_q=ramp, stop=300 * NS),
                       STARTUP_COLUMNS)
    assert startup.startup_figures(read_table(str(path)), 1.6, 100 * NS)["settle_ns"] == \
        pytest.approx(45 - 100, abs=0.8)


@pytest.mark.parametrize("edge", ["-5", "120", "400"])
def test_enable_edge_without_200_ns_after_fails(tmp_path, edge):
    path = write_table(tmp_path / "startup.dat", startup_record(stop=300 * NS), STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6", "--enable-ns", edge]) == 1


def test_enable_edge_given_on_command_line(tmp_path, capsys):
    ramp = lambda t: amplitude_ramp(45 * NS)(t - 100 * NS) * (t >= 100 * NS) + 0.02 * (t < 100 * NS)
    path = write_table(tmp_path / "startup.dat", startup_record(amp_i=ramp, amp_q=ramp, stop=300 * NS),
                       STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6", "--enable-ns", "100"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_ns"]) == pytest.approx(45, abs=0.8)


def test_drifting_frequency_has_no_settled_stretch(tmp_path):
    chirp = lambda t: 2.0e9 + 1.0e9 * t / (200 * NS)
    path = write_table(tmp_path / "startup.dat", startup_record(frequency=chirp), STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1
    with pytest.raises(MeasureError, match="frequency"):
        startup.startup_figures(read_table(str(path)), 1.6)


def test_collapsing_amplitude_has_no_settled_stretch(tmp_path):
    collapse = lambda t: np.where(t < 198 * NS, 0.8, 0.3)
    path = write_table(tmp_path / "startup.dat", startup_record(amp_q=collapse), STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1
    with pytest.raises(MeasureError, match="tank Q amplitude"):
        startup.startup_figures(read_table(str(path)), 1.6)


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------
def test_even_duty(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["duty_low_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["duty_high_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("odd", range(4))
@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_odd_duty_of_any_output(tmp_path, odd, duty):
    duties = [0.5, 0.5, 0.5, 0.5]
    duties[odd] = duty
    figures = figures_of(tmp_path, duties=tuple(duties))
    assert figures["duty_low_pct"] == pytest.approx(100 * min(duty, 0.5), abs=0.2)
    assert figures["duty_high_pct"] == pytest.approx(100 * max(duty, 0.5), abs=0.2)


def test_duty_reads_share_above_half_supply(tmp_path):
    figures = figures_of(tmp_path, duties=(0.3, 0.5, 0.5, 0.5))
    assert figures["duty_low_pct"] == pytest.approx(30.0, abs=0.2)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert startup.main([str(tmp_path / "none.dat"), "--vdd", "1.6"]) == 1


@pytest.mark.parametrize("record", BAD_RECORDS)
def test_garbled_input_fails(record):
    assert startup.main([record, "--vdd", "1.6"]) == 1


def test_missing_column_fails(tmp_path):
    columns = tuple(name for name in STARTUP_COLUMNS if name != "v(out_qn)")
    path = write_table(tmp_path / "startup.dat", startup_record(), columns)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1


def test_missing_tank_column_fails(tmp_path):
    columns = tuple(name for name in STARTUP_COLUMNS if name != "v(xdut.qn)")
    path = write_table(tmp_path / "startup.dat", startup_record(), columns)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1


def test_short_record_fails(tmp_path):
    path = write_table(tmp_path / "startup.dat", startup_record(stop=150 * NS), STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1


def test_dead_oscillator_fails(tmp_path):
    table = startup_record()
    for name in STARTUP_COLUMNS[:4]:
        table[name] = np.full_like(table["time"], 0.65)
    path = write_table(tmp_path / "startup.dat", table, STARTUP_COLUMNS)
    assert startup.main([str(path), "--vdd", "1.6"]) == 1


def test_missing_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_table(tmp_path / "startup.dat", startup_record(), STARTUP_COLUMNS)
    assert startup.main([str(path)]) == 1
