# ==============================================================================
# test_bandsel_reset.py    Reading the Icarus reset test's log
# ==============================================================================

import pytest

import bandsel_reset as reset
from benchlib import BenchError


def log(cases=reset.CASES, x_outputs=0, extra=""):
    return f"{extra}cases = {cases}\nx_outputs = {x_outputs}\nbandsel_reset_tb.sv:78: $finish called\n"


def test_clean_log():
    assert reset.parse_log(log()) == 0


def test_unknown_outputs_counted():
    text = log(x_outputs=3, extra="unknown b1: refclk mode 2, pdiv mode 4, manual x, en 1, pins 10\n")
    assert reset.parse_log(text) == 3


def test_short_run_fails():
    with pytest.raises(BenchError, match="ran 799 cases"):
        reset.parse_log(log(cases=reset.CASES - 1))


@pytest.mark.parametrize("text", [
    "",
    "cases = 800\n",
    "cases = 800\nx_outputs = none\n",
    "cases = 800\nx_outputs = 0\nx_outputs = 0\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        reset.parse_log(text)
