# ==============================================================================
# test_measure_noise.py    Leeson estimate on known answers
# ==============================================================================

import math

import pytest

from measure import noise
from measure.waves import MeasureError


def test_leeson_known_answer():
    # F = 1 at 300 K, 1 mW in 1 kohm, Q of 10 at 2.5 GHz: -170.8 + 41.9 dB
    resistance, kelvin = 1e3, 300.0
    current = 4 * noise.BOLTZMANN * kelvin / resistance
    amplitude = math.sqrt(2 * resistance * 1e-3)
    value = noise.leeson_dbc(current, resistance, amplitude, 2.5e9, 10.0)
    expected = 10 * math.log10(2 * noise.BOLTZMANN * 300 / 1e-3 * (1 + 125.0 ** 2))
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-128.9, abs=0.1)


def test_leeson_scales_with_noise_and_amplitude():
    base = noise.leeson_dbc(1e-22, 300, 0.5, 2.5e9, 10)
    assert noise.leeson_dbc(2e-22, 300, 0.5, 2.5e9, 10) - base == pytest.approx(3.01, abs=0.01)
    assert noise.leeson_dbc(1e-22, 300, 1.0, 2.5e9, 10) - base == pytest.approx(-6.02, abs=0.01)


def test_tank_resistance_of_the_coil():
    resistance, quality = noise.tank_resistance(2.5e9)
    assert quality == pytest.approx(9.99, abs=0.01)
    assert resistance == pytest.approx(4.7 * (1 + quality ** 2))


def test_noise_factor_of_a_quiet_tank():
    resistance, _ = noise.tank_resistance(2.5e9)
    current = 4 * noise.BOLTZMANN * 300 / resistance
    assert noise.figures(current, 0.8, 2.5e9, 300)["noise_factor"] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", "noise_density = nan", "noise_density = -1e-22", "density 1e-22"])
def test_bad_noise_output_fails(text):
    with pytest.raises(MeasureError):
        noise.parse_density(text)


def test_noise_output_parsed():
    assert noise.parse_density("x\nnoise_density = 2.5e-22\n") == pytest.approx(2.5e-22)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
