# ==============================================================================
# test_coupling.py    Coupling-phase control lines on a known network
# ==============================================================================

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "coupling_known.sp")
CONTROL = os.path.join(ROOT, "measure", "coupling_phase.inc")

FIGURE = re.compile(r"^(coupling_\w+) = (\S+)$")

# path values of the known network
PATH_A = (100.0, 3.7e-9)
PATH_B = (150.0, 8e-9)


def run_case(tmp_path, edit=lambda text: text):
    """Run the known network, edited, with the shared control lines."""
    with open(CASE) as handle:
        text = handle.read()
    text = text.replace(".include ../../measure/coupling_phase.inc", f".include {CONTROL}")
    assert CONTROL in text
    deck = tmp_path / "coupling.sp"
    deck.write_text(edit(text))
    # one thread, as signoff's own .spiceinit gives the benches
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def lag_deg(path, frequency):
    resistance, inductance = path
    return math.degrees(math.atan(2 * math.pi * frequency * inductance / resistance))


def size_ms(path, frequency):
    resistance, inductance = path
    return 1e3 / abs(complex(resistance, 2 * math.pi * frequency * inductance))


def test_known_network(tmp_path):
    result, figures = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    for tank, path in (("a", PATH_A), ("b", PATH_B)):
        assert figures[f"coupling_{tank}_2g2_deg"] == pytest.approx(lag_deg(path, 2.2e9), abs=0.01)
        assert figures[f"coupling_{tank}_deg"] == pytest.approx(lag_deg(path, 2.5e9), abs=0.01)
        assert figures[f"coupling_{tank}_2g8_deg"] == pytest.approx(lag_deg(path, 2.8e9), abs=0.01)
        assert figures[f"coupling_{tank}_ms"] == pytest.approx(size_ms(path, 2.5e9), rel=1e-4)
    # 30.2 and 40.0 degrees: a swapped pair of paths or a halved lag is seen
    assert figures["coupling_a_deg"] == pytest.approx(30.16, abs=0.01)
    assert figures["coupling_b_deg"] == pytest.approx(39.95, abs=0.01)


def test_same_sense_path_b_reads_far_outside(tmp_path):
    # path B in the sense of path A, as with coil B's primary swapped
    result, figures = run_case(tmp_path, lambda text: text.replace("in      qn      qp", "in      qp      qn"))
    assert result.returncode == 0, result.stderr
    assert figures["coupling_a_deg"] == pytest.approx(lag_deg(PATH_A, 2.5e9), abs=0.01)
    assert figures["coupling_b_deg"] == pytest.approx(lag_deg(PATH_B, 2.5e9) - 180, abs=0.01)


def test_leading_path_reads_negative(tmp_path):
    # a series R-C leads by atan(1 / wRC), which must not read as a lag
    result, figures = run_case(tmp_path, lambda text: text.replace("la        ma      qp      3.7n",
                                                                   "ca        ma      qp      1p"))
    assert result.returncode == 0, result.stderr
    expected = -math.degrees(math.atan(1 / (2 * math.pi * 2.5e9 * 100 * 1e-12)))
    assert figures["coupling_a_deg"] == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-32.48, abs=0.01)


def test_missing_short_fails(tmp_path):
    result, figures = run_case(tmp_path, lambda text: re.sub(r"(?m)^vtankq.*\n", "", text))
    assert result.returncode != 0
    assert not figures
    assert "no current in tank Q's short" in result.stdout


def test_uncoupled_tanks_fail(tmp_path):
    result, figures = run_case(tmp_path, lambda text: re.sub(r"(?m)^e[ab] .*\n", "", text))
    assert result.returncode != 0
    assert not figures


def test_path_b_missing_fails_after_path_a(tmp_path):
    result, figures = run_case(tmp_path, lambda text: re.sub(r"(?m)^eb .*\n", "", text))
    assert result.returncode != 0
    assert "coupling_b_deg" not in figures
    assert "no current in tank I's short" in result.stdout


def test_degree_units_are_cleared(tmp_path):
    # a control block that sets units=degrees first must not scale the figures
    include = f".include {CONTROL}"
    result, figures = run_case(tmp_path, lambda text: text.replace(
        include, ".control\nset units=degrees\n.endc\n" + include))
    assert result.returncode == 0, result.stderr
    assert figures["coupling_a_deg"] == pytest.approx(lag_deg(PATH_A, 2.5e9), abs=0.01)
