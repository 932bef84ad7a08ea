# ==============================================================================
# test_benchlib.py    Tests of the helpers shared by the bench commands
# ==============================================================================

import os

import numpy as np
import pytest

import benchlib


CELLS = """\
* two cells
.subckt first a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=1 nf=1
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=2
.ends

.subckt second a vss
R1 a vss 1k
.ends
"""


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# ==============================================================================
# Netlist surgery
# ==============================================================================

def test_subckt_with_continuation_joined():
    body = benchlib.extract_subckt(CELLS, "FIRST")
    assert body[0] == ".subckt first a b vss"
    assert body[1] == "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1"
    assert body[-1] == ".ends"
    assert len(body) == 4


def test_missing_or_unterminated_subckt_fails():
    with pytest.raises(benchlib.BenchError, match="not found"):
        benchlib.extract_subckt(CELLS, "third")
    with pytest.raises(benchlib.BenchError, match="no .ends"):
        benchlib.extract_subckt(CELLS[:CELLS.index(".ends")], "first")
    with pytest.raises(benchlib.BenchError, match="nested"):
        benchlib.extract_subckt(CELLS.replace(".ends\n\n.subckt second", "\n.subckt second", 1),
                                "first")
    with pytest.raises(benchlib.BenchError, match="nothing to continue"):
        benchlib.logical_lines("+ W=1\n")


def test_mos_terminals_in_order():
    words = "XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.2 W=5".split()
    assert benchlib.mos_terminals(words) == ("d", "g", "s", "b", "sky130_fd_pr__pfet_01v8")
    # swapped drain and source read back swapped
    words = "XM1 s g d b sky130_fd_pr__pfet_01v8 L=0.2".split()
    assert benchlib.mos_terminals(words)[0] == "s"
    assert benchlib.mos_terminals("XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=2".split()) is None
    assert benchlib.mos_terminals("C1 a b 1p".split()) is None


def test_unknown_or_short_instance_fails():
    with pytest.raises(benchlib.BenchError, match="unexpected line"):
        benchlib.mos_terminals("E1 a b c d 1".split())
    with pytest.raises(benchlib.BenchError, match="four terminals"):
        benchlib.mos_terminals("XM1 d g s sky130_fd_pr__nfet_01v8 L=0.15".split())
    with pytest.raises(benchlib.BenchError, match="cannot parse"):
        benchlib.mos_terminals("XM1 W=1".split())


# ==============================================================================
# wrdata files
# ==============================================================================

def test_columns_read_back(tmp_path):
    data = benchlib.read_columns(write_text(tmp_path / "a.dat", "1e9 1 -2\n2e9 3 4\n"), 2)
    np.testing.assert_allclose(data, [[1e9, 1, -2], [2e9, 3, 4]])


def test_garbled_columns_fail(tmp_path):
    cases = {
        "unparsed": "1e9 1 0\n2e9 nan(ind) 0\n",
        "columns": "1e9 1 0\n2e9 1\n",
        "non-finite": "1e9 1 0\n2e9 inf 0\n",
        "does not increase": "2e9 1 0\n1e9 1 0\n",
        "no data": "",
    }
    for message, text in cases.items():
        with pytest.raises(benchlib.BenchError, match=message):
            benchlib.read_columns(write_text(tmp_path / "c.dat", text), 2)
    with pytest.raises(benchlib.BenchError, match="missing"):
        benchlib.read_columns(str(tmp_path / "absent.dat"), 2)


# ==============================================================================
# ngspice
# ==============================================================================

DECK = """\
runner test
v1 a 0 1
r1 a 0 {resistor}
.control
set num_threads=1
op
wrdata out.dat v(a)
.endc
.end
"""


def test_run_removes_stale_output_and_keeps_log(tmp_path):
    stale = write_text(tmp_path / "out.dat", "stale\n")
    deck = write_text(tmp_path / "good.sp", DECK.format(resistor="1k"))
    log = benchlib.run_ngspice(deck, str(tmp_path), ("out.dat",))
    assert os.path.exists(tmp_path / "good.log")
    assert "stale" not in open(stale).read()
    assert isinstance(log, str)


def test_run_error_fails(tmp_path):
    deck = write_text(tmp_path / "bad.sp", DECK.format(resistor="nokit_res"))
    with pytest.raises(benchlib.BenchError, match="ngspice"):
        benchlib.run_ngspice(deck, str(tmp_path), ("out.dat",))
    assert not os.path.exists(tmp_path / "out.dat")


# ==============================================================================
# signoff's environment
# ==============================================================================

def test_environment_read(monkeypatch):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", "run"), ("VDD", "1.5")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert benchlib.command_environment() == ("h.spice", "n.spice", "run", 1.5)


def test_environment_missing_or_garbled_fails(monkeypatch):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", "run"), ("VDD", "1.5")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.5V")
    with pytest.raises(benchlib.BenchError, match="not a number"):
        benchlib.command_environment()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(benchlib.BenchError, match="SIGNOFF_DIR"):
        benchlib.command_environment()
