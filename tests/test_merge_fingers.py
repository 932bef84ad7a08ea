# ==============================================================================
# test_merge_fingers.py    Merging extracted fingers into devices
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_fingers as mf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            parameters = dict(word.split("=") for word in words[6:] if "=" in word)
            found[words[0]] = (words[1:6], {key: float(value) for key, value in parameters.items()})
    return found


# ==============================================================================
# Merging
# ==============================================================================

def test_alternating_fingers_become_one_device():
    text, removed = mf.merge(read_case("fingers_extracted.spice"))
    merged = devices(text)
    nets, parameters = merged["X1"]
    assert nets == ["op", "pg", "spm", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert parameters["w"] == pytest.approx(20.0)
    assert parameters["nf"] == 4
    assert parameters["l"] == pytest.approx(0.2)
    # op holds the drains of X1 and X3 and the sources of X2 and X4
    assert parameters["ad"] == pytest.approx(1.0 + 1.0 + 3.0 + 3.0)
    assert parameters["as"] == pytest.approx(2.0 + 2.0 + 4.0 + 4.0)
    assert parameters["pd"] == pytest.approx(10.0 + 10.0 + 30.0 + 30.0)
    assert parameters["ps"] == pytest.approx(20.0 + 20.0 + 40.0 + 40.0)
    assert removed == 3 + 1


def test_other_gate_length_or_width_stays_apart():
    merged = devices(mf.merge(read_case("fingers_extracted.spice"))[0])
    assert merged["X5"][1]["nf"] == 1 and merged["X5"][0][1] == "other"
    assert merged["X6"][1]["l"] == pytest.approx(0.5) and merged["X6"][1]["nf"] == 1
    assert merged["X7"][1]["w"] == pytest.approx(2.0) and merged["X7"][1]["nf"] == 1


def test_shorted_varactor_splits_its_area():
    merged = devices(mf.merge(read_case("fingers_extracted.spice"))[0])
    nets, parameters = merged["X8"]
    assert nets[0] == nets[2] == "vctrl"
    assert parameters["nf"] == 2 and parameters["w"] == pytest.approx(10.0)
    assert parameters["ad"] == pytest.approx((423.4 + 0.725 + 0.725 + 0.0) / 2)
    assert parameters["ad"] == pytest.approx(parameters["as"])


def test_kept_lines_and_suffixes():
    text, _ = mf.merge(read_case("fingers_extracted.spice"))
    assert "Cw0 op pg 1.5e-15" in text
    assert "X20 vdd gp vss sky130_fd_pr__res_high_po_0p35 l=2" in text
    assert text.splitlines()[1].startswith(".subckt cell")
    assert text.splitlines()[-1] == ".ends cell"
    merged = devices(text)
    # ps=3.08936k on the varactor is read with its suffix
    assert merged["X8"][1]["ps"] == pytest.approx((3089.36 + 5.29 + 5.29 + 0.0) / 2)


# ==============================================================================
# Inputs that must fail
# ==============================================================================

def test_no_subckt_fails():
    with pytest.raises(mf.MergeError, match="no .subckt"):
        mf.merge("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n.ends\n")


def test_garbled_parameter_fails():
    text = read_case("fingers_extracted.spice").replace("w=5 l=0.2", "w=five l=0.2", 1)
    with pytest.raises(mf.MergeError, match="not a number"):
        mf.merge(text)


def test_missing_area_fails():
    text = read_case("fingers_extracted.spice").replace("ad=1 pd=10 ", "", 1)
    with pytest.raises(mf.MergeError, match="no ad"):
        mf.merge(text)


def test_missing_file_fails(tmp_path, capsys):
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers:" in capsys.readouterr().err


def test_writes_target(tmp_path):
    target = tmp_path / "merged.spice"
    assert mf.main([os.path.join(CASES, "fingers_extracted.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* written by scripts/merge_fingers.py")
    assert "nf=4" in text
