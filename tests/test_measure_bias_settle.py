# ==============================================================================
# test_measure_bias_settle.py    Bias node figures on known-answer records
# ==============================================================================

import math
import re

import numpy as np
import pytest

from measure import bias_settle
from measure.waves import MeasureError, read_table
from casefiles import BAD_RECORDS
from synth import NS, bias_record, write_table

VDD = 1.6
NODES = [node for node, _, _ in bias_settle.NODES]
NAMES = {node: name for node, name, _ in bias_settle.NODES}
SWITCH = "xdut.xcore.xbanki_sw1n"
GATE = "xdut.xcore.xcoreq_pg"
LINE = "xdut.xcore.vbias"


def decay(initial, final, tau):
    return lambda t: final + (initial - final) * np.exp(-t / tau)


def figures_of(levels, nodes=bias_settle.NODES, **options):
    table = bias_record([node for node, _, _ in nodes], levels, **options)
    return bias_settle.bias_figures(table, VDD, nodes)


def write_record(tmp_path, levels=None, columns=None, **options):
    table = bias_record(NODES, levels, **options)
    columns = columns or [f"v({node})" for node in NODES]
    return str(write_table(tmp_path / "bias_settle.dat", table, columns))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_node_near_zero_settles_to_floor():
    # band is the floor, 0.08 V, so the mean leaves it at tau ln(0.7 / 0.08)
    figures = figures_of({SWITCH: decay(-0.7, 0.0, 10 * NS)})
    expected = 10 * math.log(0.7 / 0.08)
    assert figures[f"{NAMES[SWITCH]}_settle_ns"] == pytest.approx(expected, abs=0.3)
    assert figures["bias_settle_ns"] == pytest.approx(expected, abs=0.3)


def test_node_settles_to_share_of_final():
    # band is 10% of 1.0 V, above the floor
    figures = figures_of({GATE: decay(1.6, 1.0, 10 * NS)})
    assert figures[f"{NAMES[GATE]}_settle_ns"] == pytest.approx(10 * math.log(6.0), abs=0.3)


def test_settled_node_with_off_band_carrier_reads_settled():
    figures = figures_of({}, carrier=2.3e9)
    assert figures["bias_settle_ns"] < 1.0


@pytest.mark.parametrize("taus", [(10, 20), (20, 10)])
def test_worst_settling_node(taus):
    levels = {SWITCH: decay(-0.7, 0.0, taus[0] * NS), GATE: decay(1.3, 0.5, taus[1] * NS)}
    figures = figures_of(levels)
    switch = taus[0] * math.log(0.7 / 0.08)
    gate = taus[1] * math.log(0.8 / 0.08)
    assert figures[f"{NAMES[SWITCH]}_settle_ns"] == pytest.approx(switch, abs=0.3)
    assert figures[f"{NAMES[GATE]}_settle_ns"] == pytest.approx(gate, abs=0.3)
    assert figures["bias_settle_ns"] == pytest.approx(max(switch, gate), abs=0.3)


def test_node_still_moving_at_end_fails():
    with pytest.raises(MeasureError, match="end of the record"):
        figures_of({GATE: lambda t: 0.5 + 2.0 * (t / (200 * NS)) ** 8})


# ------------------------------------------------------------------------------
# Junction figures
# ------------------------------------------------------------------------------
def test_low_reads_lowest_n_plus_node():
    levels = {SWITCH: decay(-0.4, 0.0, 50 * NS), GATE: decay(-1.0, 0.5, 50 * NS)}
    figures = figures_of(levels)
    assert figures["bias_low_v"] == pytest.approx(-0.7, abs=0.01)
    assert figures[f"{NAMES[GATE]}_low_v"] == pytest.approx(-1.3, abs=0.01)


@pytest.mark.parametrize("dips", [(-0.5, -0.2), (-0.2, -0.5)])
def test_low_takes_worst_of_two_switch_nodes(dips):
    other = "xdut.xcore.xbankq_sw0p"
    levels = {SWITCH: decay(dips[0], 0.0, 5 * NS), other: decay(dips[1], 0.0, 5 * NS)}
    assert figures_of(levels, swing=0.01)["bias_low_v"] == pytest.approx(-0.5, abs=0.02)


def test_high_reads_above_vdd_on_p_plus_node_only():
    # the off bit's array node rides above vdd and must not count
    levels = {LINE: decay(VDD + 0.15, 0.5, 5 * NS), SWITCH: lambda t: np.full_like(t, VDD + 0.3)}
    figures = figures_of(levels, swing=0.01)
    assert figures["bias_high_v"] == pytest.approx(0.15, abs=0.02)
    assert figures[f"{NAMES[SWITCH]}_high_v"] == pytest.approx(VDD + 0.31, abs=0.005)


def test_high_below_vdd_reads_negative():
    assert figures_of({}, swing=0.01)["bias_high_v"] == pytest.approx(0.51 - VDD, abs=0.005)


@pytest.mark.parametrize("peaks", [(0.25, 0.05), (0.05, 0.25)])
def test_high_takes_worst_of_two_p_plus_nodes(peaks):
    nodes = bias_settle.NODES + (("xdut.xcore.xbias_extra", "bias_extra", "p+ in n-well"),)
    levels = {LINE: decay(VDD + peaks[0], 0.5, 5 * NS),
              "xdut.xcore.xbias_extra": decay(VDD + peaks[1], 0.5, 5 * NS)}
    assert figures_of(levels, nodes=nodes, swing=0.01)["bias_high_v"] == pytest.approx(0.25, abs=0.02)


def test_unknown_junction_fails():
    nodes = bias_settle.NODES[:-1] + ((NODES[-1], "bank_q_bit1_n", "nokind"),)
    with pytest.raises(MeasureError, match="junction"):
        figures_of({}, nodes=nodes)


def test_node_names_are_unique_and_clear_of_head():
    names = [name for _, name, _ in bias_settle.NODES]
    assert len(set(names)) == len(names)
    assert len(set(NODES)) == len(NODES)
    figures = figures_of({})
    assert len(figures) == 3 + 3 * len(names)


# ------------------------------------------------------------------------------
# The first 200 ns of a longer record
# ------------------------------------------------------------------------------
def gate_falls_at(fall):
    """Settles from 1.6 to 1.0 V with tau 10 ns, then drops to 0.2 V at `fall`,
    as the bias nodes do when en falls in the burst pattern."""
    settle = decay(1.6, 1.0, 10 * NS)
    return lambda t: np.where(t < fall, settle(t), 0.2)


def test_trim_reads_the_first_window():
    table = bias_record(NODES, {GATE: gate_falls_at(400 * NS)}, stop=1340 * NS)
    figures = bias_settle.bias_figures(bias_settle.first_window(table), VDD)
    assert figures[f"{NAMES[GATE]}_settle_ns"] == pytest.approx(10 * math.log(6.0), abs=0.3)
    assert figures[f"{NAMES[GATE]}_low_v"] == pytest.approx(1.0 - 0.3, abs=0.01)


def test_untrimmed_long_record_reads_the_later_fall():
    # the same record read whole takes the fall at 400 ns for the final level
    table = bias_record(NODES, {GATE: gate_falls_at(400 * NS)}, stop=1340 * NS)
    with pytest.raises(MeasureError):
        bias_settle.bias_figures(table, VDD)


def test_trim_cuts_at_200_ns_between_points():
    # points at 199.995 and 200.005 ns: the cut ends with a point at 200 ns,
    # half way between their values
    time = np.array([0.0, 100e-9, 199.995e-9, 200.005e-9, 300e-9])
    values = np.array([0.0, 1.0, 2.0, 4.0, 9.0])
    cut = bias_settle.first_window({"time": time, "v(a)": values})
    assert cut["time"][-1] == pytest.approx(200e-9, abs=1e-18)
    assert len(cut["time"]) == 4
    assert cut["v(a)"][-1] == pytest.approx(3.0)
    assert list(cut["v(a)"][:3]) == [0.0, 1.0, 2.0]


def test_trim_keeps_a_point_at_200_ns():
    time = np.array([0.0, 200e-9, 300e-9])
    cut = bias_settle.first_window({"time": time, "v(a)": np.array([1.0, 2.0, 5.0])})
    assert len(cut["time"]) == 2
    assert float(cut["time"][-1]) == pytest.approx(200e-9, abs=1e-18)
    assert float(cut["v(a)"][0]) == 1.0
    assert float(cut["v(a)"][1]) == pytest.approx(2.0, rel=1e-12)


def test_trim_of_a_short_record_fails():
    with pytest.raises(MeasureError, match="before 200 ns"):
        bias_settle.first_window(bias_record(NODES, stop=150 * NS))


def test_main_trims(tmp_path, capsys):
    path = write_record(tmp_path, {GATE: gate_falls_at(400 * NS)}, stop=600 * NS)
    assert bias_settle.main([path, "--vdd", "1.6"]) == 1
    capsys.readouterr()
    assert bias_settle.main([path, "--vdd", "1.6", "--trim"]) == 0
    printed = capsys.readouterr().out
    settle = float(re.search(r"^core_q_gate_settle_ns = (\S+)$", printed, re.MULTILINE).group(1))
    assert settle == pytest.approx(10 * math.log(6.0), abs=0.3)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("deck, record", [("benches/bias_settle.sp", "bias_settle.dat"),
                                          ("benches/reenable.sp", "reenable_bias.dat")])
def test_deck_saves_and_writes_every_node(deck, record):
    with open(deck) as handle:
        deck = handle.read()
    saved = set(re.findall(r"v\((xdut\.xcore\.[^)]+)\)", " ".join(line for line in deck.splitlines()
                                                                  if line.startswith(".save"))))
    written = re.search(rf"^wrdata {re.escape(record)} (.*)$", deck, re.MULTILINE).group(1)
    assert saved == set(NODES)
    assert set(re.findall(r"v\(([^)]+)\)", written)) == set(NODES)


# ------------------------------------------------------------------------------
# Printed figures and bad input
# ------------------------------------------------------------------------------
def test_main_prints_head_and_node_figures(tmp_path, capsys):
    path = write_record(tmp_path, {SWITCH: decay(-0.7, 0.0, 10 * NS)})
    assert bias_settle.main([path, "--vdd", "1.6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bias_settle_ns"]) == pytest.approx(10 * math.log(0.7 / 0.08), abs=0.3)
    assert float(printed["bias_low_v"]) == pytest.approx(-1.0, abs=0.03)
    for name in NAMES.values():
        assert {f"{name}_settle_ns", f"{name}_low_v", f"{name}_high_v"} <= set(printed)


def test_missing_file_fails(tmp_path):
    assert bias_settle.main([str(tmp_path / "none.dat"), "--vdd", "1.6"]) == 1


@pytest.mark.parametrize("record", BAD_RECORDS)
def test_garbled_input_fails(record):
    assert bias_settle.main([record, "--vdd", "1.6"]) == 1


def test_missing_column_fails(tmp_path):
    columns = [f"v({node})" for node in NODES if node != GATE]
    assert bias_settle.main([write_record(tmp_path, columns=columns), "--vdd", "1.6"]) == 1


def test_short_record_fails(tmp_path):
    assert bias_settle.main([write_record(tmp_path, stop=150 * NS), "--vdd", "1.6"]) == 1


def test_missing_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bias_settle.main([write_record(tmp_path)]) == 1
