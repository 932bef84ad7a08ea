# ==============================================================================
# test_measure_prescaler.py    Prescaler divide ratio on known answers
# ==============================================================================

import numpy as np
import pytest

from measure import prescaler
from measure.waves import MeasureError
from synth import NS, write_table

COLUMNS = ("v(out_ip)", "v(pdiv)")


def square(time, period, delay=0.0, high=1.6, edge=30e-12):
    """Square wave rising at delay + k * period, with linear edges."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def divider_record(ratio=16, period=0.36 * NS, delay=0.25 * NS, stop=200 * NS, step=5e-12,
                   high_in=1.6, high_out=1.6):
    time = np.arange(0.0, stop + step / 2, step)
    return {"time": time,
            "v(out_ip)": square(time, period, high=high_in),
            "v(pdiv)": square(time, ratio * period, delay=delay, high=high_out)}


# ------------------------------------------------------------------------------
# Known ratios
# ------------------------------------------------------------------------------
def test_divide_by_16():
    figures = prescaler.divide_figures(divider_record())
    assert figures["cycles_min"] == 16
    assert figures["cycles_max"] == 16
    assert figures["output_cycles"] >= 16
    assert figures["f_in_ghz"] == pytest.approx(1 / 0.36, rel=1e-3)


def test_divide_by_8_is_not_16():
    figures = prescaler.divide_figures(divider_record(ratio=8))
    assert figures["cycles_min"] == 8
    assert figures["cycles_max"] == 8


def test_divide_by_32_is_not_16():
    figures = prescaler.divide_figures(divider_record(ratio=32))
    assert figures["cycles_min"] == 32
    assert figures["cycles_max"] == 32


def test_reduced_input_swing():
    # out_ip reaches only 0.07 to 1.06 V at the slow cold corner
    record = divider_record()
    record["v(out_ip)"] = 0.07 + record["v(out_ip)"] * (0.99 / 1.6)
    figures = prescaler.divide_figures(record)
    assert (figures["cycles_min"], figures["cycles_max"]) == (16, 16)


def test_swapped_edges():
    # inverted records count falling edges as rising ones; the ratio holds
    record = divider_record()
    for name in COLUMNS:
        record[name] = 1.6 - record[name]
    figures = prescaler.divide_figures(record)
    assert (figures["cycles_min"], figures["cycles_max"]) == (16, 16)


def test_swapped_signals():
    record = divider_record()
    record["v(out_ip)"], record["v(pdiv)"] = record["v(pdiv)"], record["v(out_ip)"]
    figures = prescaler.divide_figures(record)
    assert (figures["cycles_min"], figures["cycles_max"]) == (0, 1)


# ------------------------------------------------------------------------------
# Missed and extra edges, in both orders
# ------------------------------------------------------------------------------
def missed_input_edge(record, at):
    """Holds out_ip low through one of its cycles near time at."""
    time = record["time"]
    period = 0.36 * NS
    start = np.floor(at / period) * period - period / 4
    hold = (time >= start) & (time < start + period)
    record["v(out_ip)"] = np.where(hold, 0.0, record["v(out_ip)"])
    return record


@pytest.mark.parametrize("at", [120 * NS, 180 * NS])
def test_missed_input_edge(at):
    figures = prescaler.divide_figures(missed_input_edge(divider_record(), at))
    assert figures["cycles_min"] == 15
    assert figures["cycles_max"] == 16


@pytest.mark.parametrize("order", ["long_first", "short_first"])
def test_unequal_cycles_in_both_orders(order):
    # one output cycle of 17 input cycles and one of 15, in either order
    record = divider_record()
    time = record["time"]
    period = 0.36 * NS
    edges = 0.25 * NS + period * np.array([16 * k for k in range(40)], dtype=float)
    shift = period if order == "long_first" else -period
    edges[25] += shift
    output = np.zeros_like(time)
    for rise in edges:
        output = np.where((time >= rise) & (time < rise + 8 * period), 1.6, output)
    record["v(pdiv)"] = output
    figures = prescaler.divide_figures(record)
    assert figures["cycles_min"] == 15
    assert figures["cycles_max"] == 17


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------
def test_stuck_output_fails():
    record = divider_record()
    record["v(pdiv)"] = np.full_like(record["time"], 0.002)
    with pytest.raises(MeasureError, match="does not toggle"):
        prescaler.divide_figures(record)


def test_too_few_output_cycles_fails():
    with pytest.raises(MeasureError, match="fewer than 4"):
        prescaler.divide_figures(divider_record(ratio=96))


def test_short_record_fails():
    with pytest.raises(MeasureError, match="not"):
        prescaler.divide_figures(divider_record(stop=150 * NS))


def test_folder_reader(tmp_path):
    write_table(tmp_path / "prescaler.dat", divider_record(), COLUMNS)
    assert prescaler.main([str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert prescaler.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "prescaler.dat").write_text("time v(out_ip) v(pdiv)\n0.0 0.1 0.2\n1e-12 0.1 zz\n")
    assert prescaler.main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "prescaler.dat", divider_record(), ("v(out_ip)",))
    assert prescaler.main([str(tmp_path)]) == 1
