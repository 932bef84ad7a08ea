# ==============================================================================
# test_model.py    Model bench measurements, model cards and the compiled model
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model as bench  # noqa: E402
import model_cards  # noqa: E402
from measure import signal  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

from casefiles import BAD_RECORDS, CASES  # noqa: E402
NS = 1e-9
GRID = np.linspace(0.2, 1.4, 7)


def tone(frequency, amplitude=0.5, stop=100 * NS, step=5e-12):
    """Differential record whose frequency and amplitude may be functions of time."""
    time = np.arange(0.0, stop + step / 2, step)
    rate = frequency(time) if callable(frequency) else np.full(time.shape, frequency)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (rate[1:] + rate[:-1]))))
    envelope = amplitude(time) if callable(amplitude) else amplitude
    return time, envelope * np.sin(2 * np.pi * (cycles + 0.1))


# ==============================================================================
# Grid, frequency and slope
# ==============================================================================

def test_control_grid():
    grid = bench.control_grid(1.6)
    assert grid == pytest.approx(GRID)
    assert bench.control_grid(1.5)[-1] == pytest.approx(1.3)
    assert grid[bench.MIDDLE] == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        bench.control_grid(0.4)


@pytest.mark.parametrize("frequency", [2.5e9, 1.25e9])
def test_steady_frequency(frequency):
    time, tank = tone(frequency)
    measured = bench.steady_frequency(time, tank, *bench.BLOCK_WINDOW)
    assert measured == pytest.approx(frequency, rel=1e-5)


def test_steady_frequency_rejects_drift():
    time, tank = tone(lambda t: 2.5e9 * (1 + 0.1 * t / (100 * NS)))
    with pytest.raises(MeasureError, match="steady"):
        bench.steady_frequency(time, tank, *bench.BLOCK_WINDOW)


def test_steady_frequency_rejects_short_record():
    time, tank = tone(2.5e9, stop=60 * NS)
    with pytest.raises(MeasureError):
        bench.steady_frequency(time, tank, *bench.BLOCK_WINDOW)


def test_curve_value():
    values = 2.3e9 + 50e6 * np.arange(7) ** 1.5
    assert bench.curve_value(GRID, values, 0.8) == pytest.approx(values[3])
    assert bench.curve_value(GRID, values, 0.9) == pytest.approx(0.5 * (values[3] + values[4]))
    assert bench.curve_value(GRID, values, 0.65) == pytest.approx(0.75 * values[2] + 0.25 * values[3])
    assert bench.curve_value(GRID, values, 0.0) == pytest.approx(values[0])
    assert bench.curve_value(GRID, values, 1.6) == pytest.approx(values[-1])
    with pytest.raises(MeasureError):
        bench.curve_value(GRID[::-1], values, 0.8)
    with pytest.raises(MeasureError):
        bench.curve_value(GRID, values[:6], 0.8)


def test_local_slope():
    rising = 2.3e9 + 250e6 * (GRID - 0.2)
    assert bench.local_slope(GRID, rising, 3) == pytest.approx(250e6)
    assert bench.local_slope(GRID, rising[::-1], 3) == pytest.approx(-250e6)
    bent = np.where(GRID < 0.8, 2.3e9 + 100e6 * GRID, 2.38e9 + 350e6 * (GRID - 0.8))
    assert bench.local_slope(GRID, bent, 3) == pytest.approx(0.5 * (100e6 + 350e6))
    for index in (0, 6):
        with pytest.raises(MeasureError):
            bench.local_slope(GRID, rising, index)


def test_check_monotonic():
    bench.check_monotonic([1, 2, 3], 0)
    bench.check_monotonic([3, 2, 1], 0)
    for values in ([1, 3, 2], [1, 1, 2]):
        with pytest.raises(MeasureError, match="code 1"):
            bench.check_monotonic(values, 1)


def test_error_pct():
    assert bench.error_pct(2.525e9, 2.5e9) == pytest.approx(1.0)
    assert bench.error_pct(2.475e9, 2.5e9) == pytest.approx(1.0)
    assert bench.error_pct(2.5e9, 2.525e9) == pytest.approx(100 * 0.025 / 2.525)
    with pytest.raises(MeasureError):
        bench.error_pct(2.5e9, 0.0)


@pytest.mark.parametrize("line", ["doAnalyses: matrix is singular", "Warning: source stepping failed"])
def test_run_deck_rejects_failed_operating_point(monkeypatch, line):
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, outputs: f"Note: ok\n{line}\n")
    with pytest.raises(bench.BenchError, match="block.sp"):
        bench.run_deck("block.sp", ".", [])
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, outputs: "Note: ok\n")
    assert bench.run_deck("block.sp", ".", []) == "Note: ok\n"


# ==============================================================================
# Envelope
# ==============================================================================

@pytest.mark.parametrize("tau", [3 * NS, 8 * NS])
def test_settling_tau(tau):
    time, tank = tone(2.5e9, lambda t: 0.4 * (1 - np.exp(-t / tau)), stop=200 * NS)
    measured, t90 = bench.settling_tau(time, tank)
    assert t90 == pytest.approx(tau * math.log(10), rel=0.03)
    assert measured == pytest.approx(tau, rel=0.03)


def test_settling_tau_after_overshoot():
    # the amplitude passes 90% at 10 ns and never falls back under it
    shape = lambda t: np.interp(t, [0, 10 * NS, 20 * NS, 60 * NS, 200 * NS], [0.0, 0.54, 1.0, 0.6, 0.6])
    time, tank = tone(2.5e9, shape, stop=200 * NS)
    _, t90 = bench.settling_tau(time, tank)
    assert t90 == pytest.approx(10 * NS, abs=0.3 * NS)


def test_settling_tau_later_dip():
    # a dip under 90% at 100 ns moves t90 past it
    shape = lambda t: np.interp(t, [0, 10 * NS, 90 * NS, 100 * NS, 110 * NS, 200 * NS],
                                [0.0, 0.6, 0.6, 0.4, 0.6, 0.6])
    time, tank = tone(2.5e9, shape, stop=200 * NS)
    _, t90 = bench.settling_tau(time, tank)
    assert 100 * NS < t90 < 110 * NS


def test_settling_tau_failures():
    time, tank = tone(2.5e9, 0.4, stop=200 * NS)
    with pytest.raises(MeasureError, match="no start-up"):
        bench.settling_tau(time, tank)
    time, tank = tone(2.5e9, lambda t: np.where(t < 199 * NS, 0.4, 0.1), stop=200 * NS)
    with pytest.raises(MeasureError):
        bench.settling_tau(time, tank)
    time, tank = tone(2.5e9, 0.4, stop=150 * NS)
    with pytest.raises(MeasureError, match="final window"):
        bench.settling_tau(time, tank)


# ==============================================================================
# Envelope on a rising supply
# ==============================================================================

def ramp_record(rise=20 * NS, start=60 * NS, tau=5 * NS, vdd=1.6, stop=300 * NS):
    """Supply rising from 0 over `rise`, and a tank whose envelope starts at `start`
    and rises with tau from there."""
    shape = lambda t: 0.5 * np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    time, tank = tone(2.4e9, shape, stop=stop)
    supply = vdd * np.clip(time / rise, 0.0, 1.0)
    return time, supply, tank


@pytest.mark.parametrize("rise, start, tau", [(20 * NS, 60 * NS, 5 * NS), (20 * NS, 120 * NS, 10 * NS),
                                              (40 * NS, 60 * NS, 5 * NS)])
def test_supply_settling(rise, start, tau):
    time, supply, tank = ramp_record(rise, start, tau)
    expected = start + tau * math.log(10) - 0.95 * rise
    assert bench.supply_settling(time, supply, tank, 1.6) == pytest.approx(expected, abs=0.3 * NS)


def test_supply_settling_counts_from_the_rise():
    # a supply that falls back under 95% late in the record changes nothing
    time, supply, tank = ramp_record()
    supply = np.where(time > 250 * NS, 1.4, supply)
    expected = 60 * NS + 5 * NS * math.log(10) - 19 * NS
    assert bench.supply_settling(time, supply, tank, 1.6) == pytest.approx(expected, abs=0.3 * NS)


def test_supply_delay():
    assert bench.supply_delay(52.5 * NS, 2.5 * NS) == pytest.approx(52.5 * NS - 2.5 * NS * math.log(10))
    assert bench.supply_delay(3 * NS, 2.5 * NS) == 0.0


def test_supply_settling_failures():
    time, supply, tank = ramp_record()
    with pytest.raises(MeasureError, match="never rises"):
        bench.supply_settling(time, 0.9 * supply, tank, 1.6)
    with pytest.raises(MeasureError, match="before the supply"):
        bench.supply_settling(time, np.clip(time / (200 * NS), 0, 1) * 1.6, tank, 1.6)
    with pytest.raises(MeasureError, match="no start-up"):
        bench.supply_settling(*tone_with_supply(0.5), 1.6)
    with pytest.raises(MeasureError, match="final window"):
        bench.supply_settling(*ramp_record(start=290 * NS), 1.6)
    with pytest.raises(MeasureError):
        bench.supply_settling(time[:-1], supply, tank, 1.6)


def tone_with_supply(amplitude):
    time, tank = tone(2.4e9, amplitude, stop=300 * NS)
    return time, 1.6 * np.clip(time / (20 * NS), 0, 1), tank


def test_ramp_record_files(tmp_path):
    time, supply, tank = ramp_record()
    path = tmp_path / "block_ramp.dat"
    rows = np.column_stack([time, supply, tank / 2, -tank / 2])[::2]
    np.savetxt(path, rows, header="time v(vdd) v(ip) v(in)", comments="")
    expected = 60 * NS + 5 * NS * math.log(10) - 19 * NS
    assert bench.ramp_settling(str(path), 1.6) == pytest.approx(expected, abs=0.3 * NS)
    with pytest.raises(MeasureError):
        bench.ramp_settling(str(tmp_path / "missing.dat"), 1.6)
    for record in BAD_RECORDS:
        with pytest.raises(MeasureError):
            bench.ramp_settling(record, 1.6)


# ==============================================================================
# Tank impedance
# ==============================================================================

def test_impedance_peak():
    frequency, magnitude = bench.read_impedance(os.path.join(CASES, "model_tank_z.dat"))
    assert bench.impedance_peak(frequency, magnitude) == pytest.approx(2.5031e9, abs=1e6)
    with pytest.raises(MeasureError, match="edge"):
        bench.impedance_peak(frequency[:15], magnitude[:15])


def test_impedance_file_errors(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_impedance(str(tmp_path / "missing.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency zmag\n 2.4e9 12.0\n 2.5e9 twelve\n 2.6e9 11.0\n")
    with pytest.raises(MeasureError, match="unparsed"):
        bench.read_impedance(str(garbled))
    short = tmp_path / "short.dat"
    short.write_text(" frequency zmag\n 2.4e9\n 2.5e9\n 2.6e9\n")
    with pytest.raises(MeasureError):
        bench.read_impedance(str(short))


# ==============================================================================
# Model cards
# ==============================================================================

def test_card_parameters():
    frequencies = {code: [2.0e9 + 1e8 * code + 1e7 * k for k in range(7)] for code in range(4)}
    parameters = bench.card_parameters([0.2, 1.4], frequencies, 3e-9, 40e-9, 1.5)
    names = [name for name, _ in parameters]
    assert names[:3] == ["vc_lo", "vc_hi", "f0_0"]
    assert names[-3:] == ["tau", "t_supply", "vdd_nom"]
    assert len(names) == 33
    assert dict(parameters)["f2_4"] == pytest.approx(2.24e9)
    assert dict(parameters)["t_supply"] == pytest.approx(40e-9)
    assert dict(parameters)["vdd_nom"] == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        bench.card_parameters([0.2, 1.4], frequencies, 3e-9, -1e-9, 1.5)
    frequencies[3] = frequencies[3][:6]
    with pytest.raises(MeasureError):
        bench.card_parameters([0.2, 1.4], frequencies, 3e-9, 40e-9, 1.5)


def make_run(tmp_path, edit=lambda text: text):
    """Folder of a tt model_card run as `signoff sim --out` leaves it."""
    run = tmp_path / "run"
    folder = run / "spec" / "model_card" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "model_cells.spice"), folder / "cells.spice")
    with open(os.path.join(CASES, "model_command.log")) as handle:
        (folder / "command.log").write_text(edit(handle.read()))
    return str(run)


def test_card_from_run(tmp_path):
    module = model_cards.bench_module()
    path = model_cards.write_card(make_run(tmp_path), module, str(tmp_path / "cards"))
    text = open(path).read()
    assert os.path.basename(path) == "tt.inc"
    assert "Generated by scripts/model_cards.py" in text
    assert "benches/cards.toml model_card --corner tt" in text and "extracted qcore" in text
    card = card_numbers(text)
    assert card["f2_3"] == pytest.approx(2.33694e9)
    assert card["f0_6"] == pytest.approx(2.77867e9)
    assert card["tau"] == pytest.approx(2.52567e-9)
    assert card["t_supply"] == pytest.approx(46.7014e-9)
    assert card["vdd_nom"] == pytest.approx(1.6)
    assert card["vc_hi"] == pytest.approx(1.4)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("f_c1_v4_ghz = 2.5343", "f_c1_v4_ghz = 2.53.43"),
    lambda text: text.replace("tau_ns", "tau_us"),
    lambda text: text.replace("t_supply_ns", "t_supply"),
    lambda text: text.replace("vdd_v = 1.6", "vdd_v = -1.6"),
    lambda text: text.replace("f_err_pct", "f_error"),
    lambda text: "",
])
def test_card_rejects_bad_run(tmp_path, edit):
    run = make_run(tmp_path, edit)
    with pytest.raises(model_cards.CardError):
        model_cards.write_card(run, model_cards.bench_module(), str(tmp_path / "cards"))


def test_card_rejects_missing_run(tmp_path):
    with pytest.raises(model_cards.CardError):
        model_cards.write_card(str(tmp_path), model_cards.bench_module(), str(tmp_path / "cards"))


# ------------------------------------------------------------------------------
# The committed card judged by the model bench
# ------------------------------------------------------------------------------

SUPPLY = {"tt": 1.6, "ss_cold": 1.5, "ss_hot": 1.5, "ff_hot": 1.7}


def card_of(frequencies, vdd=1.6):
    parameters = dict(bench.card_parameters([0.2, vdd - 0.2], frequencies, 3e-9, 1e-9, vdd))
    return {name.lower(): value for name, value in parameters.items()}


def rising(code):
    return [2.0e9 + 1e8 * code + 1e7 * k * k for k in range(7)]


def test_card_curves_known_answer():
    grid, frequencies = bench.card_curves(card_of({code: rising(code) for code in range(4)}))
    assert grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(1.4)
    assert grid[3] == pytest.approx(0.8)
    assert frequencies[2][3] == pytest.approx(2.29e9)
    assert bench.curve_value(grid, frequencies[2], 0.8) == pytest.approx(2.29e9)
    # half way between the points at 0.8 and 1.0 V
    assert bench.curve_value(grid, frequencies[1], 0.9) == pytest.approx(2.1e9 + 1e7 * 12.5)


@pytest.mark.parametrize("code", [0, 3])
def test_card_curves_refuse_a_bent_curve(code):
    frequencies = {c: rising(c) for c in range(4)}
    frequencies[code][5], frequencies[code][6] = frequencies[code][6], frequencies[code][5]
    with pytest.raises(MeasureError, match=f"code {code}"):
        bench.card_curves(card_of(frequencies))


def test_card_curves_refuse_a_missing_point():
    parameters = card_of({code: rising(code) for code in range(4)})
    del parameters["f3_6"]
    with pytest.raises(MeasureError, match="f3_6"):
        bench.card_curves(parameters)


def test_check_card():
    parameters = card_of({code: rising(code) for code in range(4)}, vdd=1.5)
    bench.check_card("qvco_ss_hot", "qvco_model", parameters, "ss_hot", 1.5)
    with pytest.raises(MeasureError):
        bench.check_card("qvco_tt", "qvco_model", parameters, "ss_hot", 1.5)
    with pytest.raises(MeasureError):
        bench.check_card("qvco_ss_hot", "other_model", parameters, "ss_hot", 1.5)
    with pytest.raises(MeasureError):
        bench.check_card("qvco_ss_hot", "qvco_model", parameters, "ss_hot", 1.6)
    del parameters["vdd_nom"]
    with pytest.raises(MeasureError):
        bench.check_card("qvco_ss_hot", "qvco_model", parameters, "ss_hot", 1.5)


def test_judge_refuses_a_missing_card(tmp_path):
    with pytest.raises(MeasureError, match="no model card"):
        bench.judge(str(tmp_path), "header", "netlist", 1.6, "qvco.osdi", "tt", cards=str(tmp_path))


@pytest.mark.parametrize("corner", sorted(SUPPLY))
def test_committed_card_is_the_corners(corner):
    with open(os.path.join(ROOT, "model", "cards", f"{corner}.inc")) as handle:
        name, kind, parameters = bench.parse_card(handle.read())
    bench.check_card(name, kind, parameters, corner, SUPPLY[corner])
    grid, frequencies = bench.card_curves(parameters)
    assert grid[3] == pytest.approx(SUPPLY[corner] / 2)
    assert len(frequencies) == 4


def card_numbers(text):
    return {name: float(value) for name, value in re.findall(r"^\+ (\w+)\s+= (\S+)$", text, re.MULTILINE)}


def model_defaults():
    with open(os.path.join(ROOT, "model", "qvco.va")) as handle:
        text = handle.read()
    return {name: float(value) for name, value in
            re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", text)}


def test_defaults_are_tt_card():
    with open(os.path.join(ROOT, "model", "cards", "tt.inc")) as handle:
        card = card_numbers(handle.read())
    defaults = model_defaults()
    assert len(card) == 33
    for name, value in card.items():
        assert defaults[name] == pytest.approx(value, rel=1e-9), name


# ==============================================================================
# Compiled model in ngspice
# ==============================================================================

KNOWN_CARD = """\
.model qvco_known qvco_model (
+ vc_lo = 0.2 vc_hi = 1.4
+ f0_0 = 2.0e9 f0_1 = 2.0e9 f0_2 = 2.0e9 f0_3 = 2.0e9 f0_4 = 2.0e9 f0_5 = 2.0e9 f0_6 = 2.0e9
+ f1_0 = 2.1e9 f1_1 = 2.1e9 f1_2 = 2.1e9 f1_3 = 2.1e9 f1_4 = 2.1e9 f1_5 = 2.1e9 f1_6 = 2.1e9
+ f2_0 = 2.30e9 f2_1 = 2.32e9 f2_2 = 2.35e9 f2_3 = 2.40e9 f2_4 = 2.50e9 f2_5 = 2.55e9 f2_6 = 2.57e9
+ f3_0 = 2.9e9 f3_1 = 2.9e9 f3_2 = 2.9e9 f3_3 = 2.9e9 f3_4 = 2.9e9 f3_5 = 2.9e9 f3_6 = 2.9e9
+ tau = 2e-9 )
"""

# instance: (vctrl, b1, b0, en)
INSTANCES = {
    "point": (0.8, 1, 0, 1),
    "between": (0.95, 1, 0, 1),
    "below": (0.1, 1, 0, 1),
    "above": (1.55, 1, 0, 1),
    "code1": (0.8, 0, 1, 1),
    "off": (0.8, 1, 0, 0),
}

KNOWN_DECK = """model test: known card
.param vdd = 1.6
{card}
vsupply   vdd     0      {{vdd}}
{instances}
.control
pre_osdi {osdi}
set num_threads=1
tran 2p 30n 0 2p
set wr_singlescale
set wr_vecnames
wrdata model_known.dat {vectors}
.endc
.end
"""


def known_deck(osdi):
    lines, vectors = [], []
    for name, (vctrl, b1, b0, en) in INSTANCES.items():
        for pin, level in (("vc", vctrl), ("b1", b1 * 1.6), ("b0", b0 * 1.6), ("en", en * 1.6)):
            edge = f"pwl(0 0 1n 0 1.1n {level})" if pin == "en" else f"{level}"
            lines.append(f"v{pin}_{name}  {pin}_{name}_src 0 {edge}")
            lines.append(f"r{pin}_{name}  {pin}_{name}_src {pin}_{name} 1k")
        outputs = [f"{phase}_{name}" for phase in ("ip", "qp", "in", "qn")]
        lines.append(f"n{name} {' '.join(outputs)} vc_{name} b1_{name} b0_{name} en_{name} vdd 0 qvco_known")
        lines += [f"c{output} {output} 0 20f" for output in outputs]
        vectors += [f"v({output})" for output in outputs]
    return KNOWN_DECK.format(card=KNOWN_CARD, instances="\n".join(lines), osdi=osdi,
                             vectors=" ".join(vectors))


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    source = os.path.join(ROOT, "model", "qvco.va")
    osdi = os.path.join(ROOT, "build", "qvco.osdi")
    if not os.path.isfile(osdi) or os.path.getmtime(osdi) < os.path.getmtime(source):
        os.makedirs(os.path.dirname(osdi), exist_ok=True)
        subprocess.run(["openvaf", source, "-o", osdi], check=True, capture_output=True, timeout=120)
    folder = tmp_path_factory.mktemp("model")
    (folder / "known.sp").write_text(known_deck(osdi))
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    from measure.waves import read_table
    return read_table(str(folder / "model_known.dat"))


def differential(table, name, phase):
    return table[f"v({phase}p_{name})"] - table[f"v({phase}n_{name})"]


@pytest.mark.parametrize("name, expected", [("point", 2.40e9), ("between", 2.475e9), ("below", 2.30e9),
                                            ("above", 2.57e9), ("code1", 2.1e9)])
def test_model_frequency(known_run, name, expected):
    time = known_run["time"]
    crossings = signal.rising_crossings(time, differential(known_run, name, "i"))
    assert signal.window_mean_frequency(crossings, 10 * NS, 30 * NS) == pytest.approx(expected, rel=2e-4)


def test_model_q_lags(known_run):
    time = known_run["time"]
    in_phase = signal.rising_crossings(time, differential(known_run, "point", "i"))
    quadrature = signal.rising_crossings(time, differential(known_run, "point", "q"))
    assert signal.phase_lag_deg(in_phase, quadrature, 10 * NS, 30 * NS) == pytest.approx(90, abs=1)


def test_model_swing_and_park(known_run):
    late = known_run["time"] > 20 * NS
    for phase in ("ip", "qp", "in", "qn"):
        running = known_run[f"v({phase}_point)"][late]
        assert running.max() > 1.55 and running.min() < 0.05
        assert np.abs(known_run[f"v({phase}_off)"]).max() < 1e-3


# ==============================================================================
# Compiled model on a rising supply
# ==============================================================================

SUPPLY_CARD = KNOWN_CARD.replace("+ tau = 2e-9 )", "+ tau = 2e-9 t_supply = 30e-9 vdd_nom = 1.6 )")

# instance: supply source, en edge at 1 ns or tied to the supply
SUPPLY_INSTANCES = {
    "rising": ("pwl(0 0 20n 1.6)", False),
    "low": ("pwl(0 0 20n 1.44)", False),
    "steady": ("1.6", True),
}

SUPPLY_DECK = """model test: rising supply
{card}
{instances}
.control
pre_osdi {osdi}
set num_threads=1
tran 5p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata model_supply.dat {vectors}
.endc
.end
"""


def supply_deck(osdi):
    lines, vectors = [], []
    for name, (supply, edge) in SUPPLY_INSTANCES.items():
        enable = f"ven_{name} en_{name} 0 pwl(0 0 1n 0 1.1n 1.6)" if edge else \
                 f"ren_{name} vdd_{name} en_{name} 1k"
        outputs = [f"{phase}_{name}" for phase in ("ip", "qp", "in", "qn")]
        lines += [f"vsup_{name} vdd_{name} 0 {supply}", enable,
                  f"vc_{name} vc_{name} 0 0.8", f"vb1_{name} b1_{name} 0 1.6", f"vb0_{name} b0_{name} 0 0",
                  f"n{name} {' '.join(outputs)} vc_{name} b1_{name} b0_{name} en_{name} vdd_{name} 0 qvco_known"]
        lines += [f"c{output} {output} 0 20f" for output in outputs]
        vectors += [f"v(ip_{name})", f"v(vdd_{name})"]
    return SUPPLY_DECK.format(card=SUPPLY_CARD, instances="\n".join(lines), osdi=osdi,
                              vectors=" ".join(vectors))


@pytest.fixture(scope="module")
def supply_run(tmp_path_factory, known_run):
    osdi = os.path.join(ROOT, "build", "qvco.osdi")
    folder = tmp_path_factory.mktemp("model_supply")
    (folder / "supply.sp").write_text(supply_deck(osdi))
    result = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    from measure.waves import read_table
    return read_table(str(folder / "model_supply.dat"))


def first_toggle(table, name):
    high = np.nonzero(table[f"v(ip_{name})"] > 0.8)[0]
    return None if len(high) == 0 else table["time"][high[0]]


def test_model_waits_for_supply(supply_run):
    # vdd passes 95% at 19 ns, so the outputs start 30 ns later
    assert first_toggle(supply_run, "rising") == pytest.approx(49 * NS, abs=1 * NS)
    assert first_toggle(supply_run, "steady") < 3 * NS
    assert first_toggle(supply_run, "low") is None
    early = supply_run["time"] < 48 * NS
    assert np.abs(supply_run["v(ip_rising)"][early]).max() < 1e-3
