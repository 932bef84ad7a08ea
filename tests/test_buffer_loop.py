# ==============================================================================
# test_buffer_loop.py    Tests of the buffer loop-gain bench
# ==============================================================================

import os
import sys

import numpy as np
import pytest

import buffer_loop as bl
from casefiles import CASES, read_case


# ==============================================================================
# Netlist surgery
# ==============================================================================

def test_break_moves_both_gates():
    probe, moved = bl.break_loop(read_case("buffer_loop_cell.spice"))
    lines = probe.splitlines()
    assert moved == 2
    assert lines[0] == ".subckt buffer_probe in out en vdd vss gin gin_break"
    assert lines[-1] == ".ends buffer_probe"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["XM1"][1:5] == ["x", "gin_break", "vdd", "vdd"]
    assert devices["XM2"][1:5] == ["x", "gin_break", "foot", "vss"]
    # coupling capacitor and feedback resistor stay on the returning side
    assert devices["XC1"][1:3] == ["gin", "in"]
    assert devices["XR1"][1:3] == ["gin", "x"]
    assert devices["XM4"][1:5] == ["out", "x", "vdd", "vdd"]
    # continuation lines are joined, so no parameter is lost
    assert devices["XM1"][-3:] == ["sd=0", "mult=1", "m=1"]


def test_break_leaves_other_cells_alone():
    probe, _ = bl.break_loop(read_case("buffer_loop_cell.spice"))
    assert "XM9" not in probe
    assert "tail_cell" not in probe


def test_missing_gate_node_raises():
    with pytest.raises(bl.LoopError, match="no MOS gate"):
        bl.break_loop(read_case("buffer_loop_cell.spice"), gate_node="gate_in")


# ==============================================================================
# Tian's formula on synthetic two-ports
# ==============================================================================

def probe_readings(y11, y12, y21, y22):
    """Probe readings of a two-port (L, R) for both injections of 1 unit."""
    # voltage run: v_right - v_left = 1 and no net current into the probe
    v_right = (y11 + y21) / (y11 + y12 + y21 + y22)
    v_left = v_right - 1
    # current run: both sides at one voltage, 1 A injected
    v_both = 1 / (y11 + y12 + y21 + y22)
    i_right = (y21 + y22) * v_both
    return v_left, v_right, i_right


def test_tian_matches_unilateral_return_ratio():
    freq = np.logspace(3, 10, 50)
    s = 2j * np.pi * freq
    gm = 2e-3
    y11 = 1 / 5e3 + s * 50e-15
    y22 = s * 80e-15
    y12 = gm * np.ones_like(s)
    loop = bl.tian_loop_gain(*probe_readings(y11, y12, 0 * s, y22))
    expected = gm / (y11 + y22)
    np.testing.assert_allclose(loop, expected, rtol=1e-9)
    assert loop[0].real == pytest.approx(10, rel=1e-3)


def test_tian_zeros_are_closed_loop_poles():
    # with a bilateral path, 1 + T must vanish exactly where the closed loop does
    s = 2j * np.pi * np.logspace(6, 10, 20)
    y11 = 1 / 5e3 + s * 50e-15
    y22 = s * 80e-15 + 1e-5
    y12 = 2e-3 - s * 10e-15
    y21 = -s * 10e-15
    loop = bl.tian_loop_gain(*probe_readings(y11, y12, y21, y22))
    total = y11 + y12 + y21 + y22
    one_plus = 1 + loop
    # (1 + T) is proportional to the squared closed-loop admittance
    ratio = one_plus / total**2
    den = (y12 + y22) * (y21 + y22) + (y11 + y12) * (y11 + y21) + 2 * (y11 + y21) * (y21 + y22)
    np.testing.assert_allclose(ratio, 1 / den, rtol=1e-9)


# ==============================================================================
# Phase margin on synthetic loops
# ==============================================================================

def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_poles():
    # gain 100, poles at 1 MHz and 100 MHz: unity at 78.6 MHz, margin 52.6 deg
    freq = np.logspace(3, 11, 801)
    margin, ugf = bl.phase_margin(freq, two_pole(freq, 100, 1e6, 100e6))
    w = np.sqrt(((-(1e6**2 + 100e6**2)) + np.sqrt((1e6**2 + 100e6**2)**2 + 4 * (1e4 - 1) * 1e12 * 1e16)) / 2)
    expected = 180 - np.degrees(np.arctan(w / 1e6) + np.arctan(w / 100e6))
    assert ugf == pytest.approx(w, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin == pytest.approx(52.56, abs=0.1)


def test_phase_margin_sees_gain_and_sign():
    freq = np.logspace(3, 11, 801)
    loop = two_pole(freq, 100, 1e6, 100e6)
    margin, ugf = bl.phase_margin(freq, loop)
    doubled, ugf_doubled = bl.phase_margin(freq, 2 * loop)
    assert ugf_doubled > 1.3 * ugf
    assert doubled < margin - 8
    with pytest.raises(bl.LoopError):
        bl.phase_margin(freq, -loop / 200)


def test_no_crossing_raises():
    freq = np.logspace(3, 11, 801)
    with pytest.raises(bl.LoopError, match="unity"):
        bl.phase_margin(freq, two_pole(freq, 0.5, 1e6, 100e6))
    with pytest.raises(bl.LoopError, match="never falls"):
        bl.phase_margin(freq, 1e6 * np.ones_like(freq))


# ==============================================================================
# AC output files
# ==============================================================================

def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_mismatched_frequencies_raise(tmp_path):
    voltage = write_text(tmp_path / "v.dat", "1e3 1 0 2 0\n1e4 1 0 2 0\n")
    current = write_text(tmp_path / "i.dat", "1e3 0.5 0\n2e4 0.5 0\n")
    with pytest.raises(bl.LoopError, match="frequency"):
        bl.loop_from_files(voltage, current)


# ==============================================================================
# Known loop through ngspice
# ==============================================================================

def known_loop(freq):
    """Return ratio of the known netlist: gm times the gate-to-drain transimpedance."""
    gm, ra, ca, rf, cc, cg, rtank = 1e-3, 20e3, 0.2e-12, 100e3, 1e-12, 0.2e-12, 100.0
    loop = []
    for f in freq:
        s = 2j * np.pi * f
        # nodes a, gin, in
        y = np.array([
            [1 / ra + s * ca + 1 / rf, -1 / rf, 0],
            [-1 / rf, 1 / rf + s * cc + s * cg, -s * cc],
            [0, -s * cc, s * cc + 1 / rtank],
        ])
        z = np.linalg.inv(y)
        loop.append(gm * z[1, 0])
    return np.array(loop)


def known_output_loop(freq):
    """Return ratio of the output stage: its gm times the gate-to-drain transimpedance,
    with the bench's 25 fF on out and node ab held by the 1 ohm copy."""
    gm, rout, cload, rf, cc, cg = 2e-3, 1e3, 25e-15, 50e3, 1e-12, 0.1e-12
    loop = []
    for f in freq:
        s = 2j * np.pi * f
        # nodes out, g2
        y = np.array([
            [1 / rout + s * cload + 1 / rf, -1 / rf],
            [-1 / rf, 1 / rf + s * cc + s * cg],
        ])
        loop.append(gm * np.linalg.inv(y)[1, 0])
    return np.array(loop)


def run_known(tmp_path):
    header = write_text(tmp_path / "header.spice", "* no models\n")
    netlist = os.path.join(CASES, "buffer_loop_known.spice")
    probe, moved = bl.break_loop(read_case("buffer_loop_known.spice"))
    assert moved == 1
    deck, voltage_file, current_file = bl.write_deck(str(tmp_path), header, netlist, probe, 1.6)
    bl.run_ngspice(deck, str(tmp_path), (voltage_file, current_file))
    return bl.loop_from_files(voltage_file, current_file)


def test_known_loop_through_ngspice(tmp_path):
    freq, loop = run_known(tmp_path)
    expected = known_loop(freq)
    # no DC current flows in Rf, so the DC loop gain is gm Ra
    assert loop[0].real == pytest.approx(1e-3 * 20e3, rel=1e-3)
    np.testing.assert_allclose(np.abs(loop), np.abs(expected), rtol=1e-3)
    np.testing.assert_allclose(np.angle(loop), np.angle(expected), atol=1e-3)
    margin, ugf = bl.phase_margin(freq, loop)
    margin_expected, ugf_expected = bl.phase_margin(freq, expected)
    assert margin == pytest.approx(margin_expected, abs=0.2)
    assert ugf == pytest.approx(ugf_expected, rel=0.005)


def test_ngspice_error_raises(tmp_path):
    header = write_text(tmp_path / "header.spice", "* no models\n")
    netlist = os.path.join(CASES, "buffer_loop_known.spice")
    probe, _ = bl.break_loop(read_case("buffer_loop_known.spice"))
    probe = probe.replace("vccs_fet gm=1m", "missing_fet gm=1m")
    deck, voltage_file, current_file = bl.write_deck(str(tmp_path), header, netlist, probe, 1.6)
    with pytest.raises(bl.BenchError, match="ngspice"):
        bl.run_ngspice(deck, str(tmp_path), (voltage_file, current_file))


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bl.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    header = write_text(tmp_path / "header.spice", "* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "buffer_loop_known.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert bl.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"pm_deg", "ugf_mhz", "pm_out_deg", "ugf_out_mhz"}
    margin, ugf = bl.phase_margin(np.logspace(3, 11, 321), known_loop(np.logspace(3, 11, 321)))
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["ugf_mhz"]) == pytest.approx(ugf / 1e6, rel=0.01)
    margin, ugf = bl.phase_margin(np.logspace(3, 11, 321), known_output_loop(np.logspace(3, 11, 321)))
    assert float(figures["pm_out_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["ugf_out_mhz"]) == pytest.approx(ugf / 1e6, rel=0.01)
    assert float(figures["ugf_out_mhz"]) != pytest.approx(float(figures["ugf_mhz"]), rel=0.2)
