# ==============================================================================
# test_loop_gain.py    Tests of the core loop-gain bench
# ==============================================================================

import math
import os

import numpy as np
import pytest

import loop_gain as lg
from casefiles import CASES, read_case


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# ==============================================================================
# Netlist surgery
# ==============================================================================

def probe_lines():
    probe, moved = lg.open_pair(read_case("loop_gain_cell.spice"))
    return probe.splitlines(), moved


def test_both_gates_moved():
    lines, moved = probe_lines()
    assert moved == {"pg": "pg_probe", "op": "op_probe"}
    assert lines[0] == ".subckt crcore_probe op on sp sn vbias vdd vss"
    assert lines[-1] == ".ends crcore_probe"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["XMp"][1:5] == ["op", "pg_probe", "spm", "vdd"]
    assert devices["XMn"][1:5] == ["on", "op_probe", "snm", "vss"]
    # continuation lines are joined, so no parameter is lost
    assert devices["XMp"][-3:] == ["sd=0", "mult=1", "m=1"]
    assert devices["XMn"][-4:] == ["sb=0", "sd=0", "mult=1", "m=1"]


def test_probe_elements_from_old_gate_to_ground():
    lines, _ = probe_lines()
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["Lprobe_pg"] == ["Lprobe_pg", "pg", "pg_probe", lg.PROBE_INDUCTANCE]
    assert devices["Cprobe_pg"] == ["Cprobe_pg", "pg_probe", "vss", lg.PROBE_CAPACITANCE]
    assert devices["Lprobe_op"] == ["Lprobe_op", "op", "op_probe", lg.PROBE_INDUCTANCE]
    assert devices["Cprobe_op"] == ["Cprobe_op", "op_probe", "vss", lg.PROBE_CAPACITANCE]


def test_other_lines_kept():
    lines, _ = probe_lines()
    original = lg.extract_subckt(read_case("loop_gain_cell.spice"), "crcore")[1:-1]
    kept = [line for line in original if line.split()[0] not in ("XMp", "XMn")]
    assert kept == [line for line in lines[1:-1] if line.split()[0] not in
                    ("XMp", "XMn", "Lprobe_pg", "Cprobe_pg", "Lprobe_op", "Cprobe_op")]
    assert len(lines) == len(original) + 2 + 4
    probe = "\n".join(lines)
    assert "XM9" not in probe and "XMa" not in probe


def test_pair_devices_by_drain():
    devices = lg.pair_devices(read_case("loop_gain_cell.spice"))
    assert devices == {"mp": ("xmp", "sky130_fd_pr__pfet_01v8", "pg"),
                       "mn": ("xmn", "sky130_fd_pr__nfet_01v8_lvt", "op")}


@pytest.mark.parametrize("device, kind", [("XMp", "mp"), ("XMn", "mn")])
def test_missing_gate_fails(device, kind):
    text = read_case("loop_gain_cell.spice")
    start = text.index(device + " ")
    end = text.index("m=1\n", start) + 4
    with pytest.raises(lg.LoopGainError, match=f"no {kind} "):
        lg.open_pair(text[:start] + text[end:])


def test_missing_ground_port_fails():
    with pytest.raises(lg.LoopGainError, match="not a port"):
        lg.open_pair(read_case("loop_gain_cell.spice"), ground="gnd")


def test_probe_node_clash_fails():
    text = read_case("loop_gain_cell.spice").replace("XCtp op on", "XCtp op pg_probe")
    with pytest.raises(lg.LoopGainError, match="already exists"):
        lg.open_pair(text)


# ==============================================================================
# Conductance and zero crossing
# ==============================================================================

INDUCTANCE = 3e-9
CAPACITANCE = 1.6e-12
F0 = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
FREQ = np.linspace(lg.F_START, lg.F_STOP, lg.F_POINTS)


def parallel_tank(conductance):
    omega = 2 * math.pi * FREQ
    return conductance + 1j * omega * CAPACITANCE + 1 / (1j * omega * INDUCTANCE)


@pytest.mark.parametrize("conductance", [2.5e-3, -1.2e-3])
def test_zero_crossing_of_known_tank(conductance):
    frequency, found = lg.zero_crossing(FREQ, parallel_tank(conductance))
    assert F0 == pytest.approx(2.2972e9, rel=1e-4)
    assert frequency == pytest.approx(F0, rel=1e-4)
    assert found == pytest.approx(conductance, rel=1e-9)


def test_conductance_interpolated_at_the_crossing():
    conductance = 3e-3 * (FREQ / F0) ** 2
    admittance = conductance + parallel_tank(0)
    _, found = lg.zero_crossing(FREQ, admittance)
    assert found == pytest.approx(3e-3, rel=1e-4)


def test_no_or_two_crossings_fail():
    with pytest.raises(lg.LoopGainError, match="0 rising"):
        lg.zero_crossing(FREQ, np.conj(parallel_tank(1e-3)))
    twice = np.concatenate([parallel_tank(1e-3)[::2], parallel_tank(1e-3)[::2]])
    with pytest.raises(lg.LoopGainError, match="2 rising"):
        lg.zero_crossing(np.linspace(lg.F_START, lg.F_STOP, twice.size), twice)


def test_loop_gain_arithmetic():
    assert lg.loop_gain(3e-3, -1.5e-3) == pytest.approx(1.5)
    assert lg.loop_gain(3e-3, 1.5e-3) == pytest.approx(0.5)
    assert lg.loop_gain(3e-3, 0) == pytest.approx(1.0)
    # the arguments are not interchangeable
    with pytest.raises(lg.LoopGainError, match="not positive"):
        lg.loop_gain(-1.5e-3, 3e-3)


# ==============================================================================
# Envelope fit
# ==============================================================================

def growing_tone(tau, stop=lg.STOP_TIME, seed=100e-6, frequency=2.4e9, step=5e-12):
    time = np.arange(0, stop, step)
    return time, seed * np.exp(time / tau) * np.sin(2 * math.pi * frequency * time)


@pytest.mark.parametrize("tau", [2.5e-9, 5e-9, 10e-9])
def test_envelope_of_known_growth(tau):
    centres, amplitudes = lg.cycle_amplitudes(*growing_tone(tau))
    found, start, stop = lg.envelope_fit(centres, amplitudes)
    assert found == pytest.approx(tau, rel=0.01)
    # the fit starts where the envelope passes 1 mV
    assert start == pytest.approx(tau * math.log(10), abs=0.5e-9)
    assert stop == pytest.approx(tau * math.log(1000), abs=0.5e-9)


def test_slow_envelope_uses_the_stated_stretch():
    # 40 ns never reaches 1 mV in 80 ns from 100 uV
    centres, amplitudes = lg.cycle_amplitudes(*growing_tone(40e-9))
    found, start, stop = lg.envelope_fit(centres, amplitudes)
    assert found == pytest.approx(40e-9, rel=0.02)
    assert start == pytest.approx(lg.FIT_START, abs=0.5e-9)
    assert stop == pytest.approx(lg.STOP_TIME, abs=1e-9)


def test_decaying_envelope_reads_negative():
    time, value = growing_tone(-20e-9, seed=10e-3)
    found, _, _ = lg.envelope_fit(*lg.cycle_amplitudes(time, value))
    assert found == pytest.approx(-20e-9, rel=0.02)


def test_envelope_needs_cycles():
    time, value = growing_tone(5e-9, stop=2e-9)
    with pytest.raises(lg.LoopGainError, match="fewer than"):
        lg.envelope_fit(*lg.cycle_amplitudes(time, value))
    with pytest.raises(lg.LoopGainError, match="rising crossings"):
        lg.cycle_amplitudes(time, np.abs(value) + 1e-3)
    with pytest.raises(lg.LoopGainError, match="positive"):
        lg.envelope_fit([1e-9, 2e-9], [1e-3, 0.0])


# ==============================================================================
# Output files
# ==============================================================================

def test_admittance_from_file(tmp_path):
    # 1 A into a 100 ohm, +45 degree impedance
    path = write_text(tmp_path / "ac.dat", "1e9 70.7106781 70.7106781\n2e9 100 0\n")
    freq, admittance, _ = lg.tank_admittance(path)
    np.testing.assert_allclose(freq, [1e9, 2e9])
    np.testing.assert_allclose(admittance, [(1 - 1j) / 141.421356, 0.01], rtol=1e-6)


def test_zero_tank_voltage_fails(tmp_path):
    with pytest.raises(lg.LoopGainError, match="zero tank"):
        lg.tank_admittance(write_text(tmp_path / "e.dat", "1e9 1 0\n2e9 0 0\n"))


def test_echoed_values():
    log = "x\nprobe_gm_mp_ms = 10.5\nprobe_gm_mn_ms = 21\n"
    assert lg.echoed(log, ("probe_gm_mp_ms", "probe_gm_mn_ms")) == {
        "probe_gm_mp_ms": 10.5, "probe_gm_mn_ms": 21.0}
    with pytest.raises(lg.LoopGainError, match="no value"):
        lg.echoed(log, ("probe_core_ma",))
    with pytest.raises(lg.LoopGainError, match="no value"):
        lg.echoed("probe_gm_mp_ms = \n", ("probe_gm_mp_ms",))
    with pytest.raises(lg.LoopGainError, match="unparsed"):
        lg.echoed("probe_gm_mp_ms = abc\n", ("probe_gm_mp_ms",))
    with pytest.raises(lg.LoopGainError, match="not finite"):
        lg.echoed("probe_gm_mp_ms = nan\n", ("probe_gm_mp_ms",))


def test_code_bits():
    assert lg.code_bits(3, 1.6) == (1.6, 1.6)
    assert lg.code_bits(2, 1.6) == (1.6, 0.0)
    assert lg.code_bits(1, 1.6) == (0.0, 1.6)
    with pytest.raises(lg.LoopGainError):
        lg.code_bits(4, 1.6)


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert lg.main() != 0


def test_main_fails_on_a_netlist_without_the_core(tmp_path, monkeypatch):
    netlist = write_text(tmp_path / "cells.spice", ".subckt other a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", write_text(tmp_path / "header.spice", "* no models\n"))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert lg.main() == 1


# ==============================================================================
# Known tank through ngspice
# ==============================================================================

KNOWN_ROOT = os.path.join(CASES, "loop_gain_root")
KNOWN_NETLIST = os.path.join(CASES, "loop_gain_known.spice")


def test_probe_deck_reads_the_known_tank(tmp_path):
    # 500 ohm, 1.6 pF and the stand-in coil's 3 nH; the pair's 5 mS must be gone
    header = write_text(tmp_path / "header.spice", "* no models\n")
    paths = lg.write_decks(str(tmp_path), header, KNOWN_NETLIST, KNOWN_ROOT, 1.6, 3, 0.2)
    lg.run_ngspice(paths["probe"], str(tmp_path), ("probe_ac.dat",))
    freq, admittance, _ = lg.tank_admittance(str(tmp_path / "probe_ac.dat"))
    frequency, conductance = lg.zero_crossing(freq, admittance)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 1.6e-12)), rel=1e-4)
    assert conductance == pytest.approx(2e-3, rel=1e-4)


def test_ngspice_error_fails(tmp_path):
    header = write_text(tmp_path / "header.spice", "* no models\n")
    netlist = write_text(tmp_path / "cells.spice", read_case("loop_gain_known.spice")
                         .replace("Rbias vbias vss 1k", "Rbias vbias vss nokit_res"))
    paths = lg.write_decks(str(tmp_path), header, netlist, KNOWN_ROOT, 1.6, 3, 0.2)
    with pytest.raises(lg.BenchError, match="ngspice"):
        lg.run_ngspice(paths["probe"], str(tmp_path), ("probe_ac.dat",))


def test_pmos_gate_on_a_port_fails(tmp_path):
    netlist = write_text(tmp_path / "cells.spice", read_case("loop_gain_known.spice")
                         .replace("XMp op pg sp", "XMp op on sp"))
    with pytest.raises(lg.LoopGainError, match="is a port"):
        lg.write_decks(str(tmp_path), "header.spice", netlist, KNOWN_ROOT, 1.6, 3, 0.2)
