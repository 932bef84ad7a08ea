# ==============================================================================
# test_bandsel_bench.py    Band-select testbench checks on known records
# ==============================================================================

import os

import numpy as np
import pytest

import bandsel_bench as bench
from benchlib import BenchError
from casefiles import CASES


VDD = 1.6


def card_parameters():
    with open(os.path.join(CASES, "bandsel_card.inc")) as handle:
        return bench.parse_card(handle.read())[2]


def record(stop_ns=2500, **levels):
    """A 1 ns record whose logic signals are high over the given (start, end)
    spans in ns and low elsewhere."""
    time = np.arange(0.0, stop_ns + 0.5, 1.0)
    signals = {"time": time * 1e-9}
    for name in bench.COLUMNS:
        high = np.zeros(len(time), bool)
        for start, end in levels.get(name, ()):
            high |= (time >= start) & (time < end)
        signals[name] = np.where(high, VDD, 0.0)
    return signals


def good_search(code=1, done_ns=1700, **changes):
    """A search from 50 ns that ends at done_ns with `code`, en high 2000 to 2300 ns."""
    levels = {
        "rst_n": [(50, 3000)],
        "en": [(2000, 2300)],
        "en_core": [(60, done_ns + 5), (2001, 2301)],
        "prun": [(60, done_ns + 5)],
        "pdone": [(done_ns, 3000)],
        "b1": [(60, 900)] + ([(900, 3000)] if code & 2 else []),
        "b0": [(900, 3000)] if code & 1 else [],
    }
    levels.update(changes)
    return record(**levels)


def search_failures(signals, target_ghz):
    return bench.check_search(signals, VDD, target_ghz * 1e9, card_parameters(), 50.0)


# ==============================================================================
# Cards
# ==============================================================================

def test_card_parameters():
    name, kind, parameters = bench.parse_card(open(os.path.join(CASES, "bandsel_card.inc")).read())
    assert (name, kind) == ("qvco_tt", "qvco_model")
    assert parameters["vc_hi"] == pytest.approx(1.4)
    assert parameters["f3_6"] == pytest.approx(2.5e9)
    assert parameters["tau"] == pytest.approx(8e-9)


def test_card_one_parameter_a_line():
    lines = ["* generated card", ".model qvco_ss_hot qvco_model ("]
    lines += [f"+ f3_{index}   = {2.1e9 + 0.02e9 * index:.6g}" for index in range(7)]
    lines += ["+ tau    = 2.5e-09", "+ )"]
    name, _, parameters = bench.parse_card("\n".join(lines))
    assert name == "qvco_ss_hot"
    assert bench.code_range(parameters, 3) == (pytest.approx(2.1e9), pytest.approx(2.22e9))
    assert parameters["tau"] == pytest.approx(2.5e-9)


@pytest.mark.parametrize("code, low, high", [(0, 2.6e9, 2.8e9), (2, 2.4e9, 2.6e9)])
def test_code_range_in_both_orders(code, low, high):
    # code 0 rises with vctrl and code 2 falls
    assert bench.code_range(card_parameters(), code) == (pytest.approx(low), pytest.approx(high))


def test_card_missing_point_fails():
    with pytest.raises(BenchError, match="f1_6"):
        bench.code_range({f"f1_{index}": 2.5e9 for index in range(6)}, 1)


@pytest.mark.parametrize("text", [
    "* no card\n",
    ".model a qvco_model (f0_0=1)\n.model b qvco_model (f0_0=2)\n",
    ".model a qvco_model (f0_0=2.5x9)\n",
])
def test_garbled_card_fails(text):
    with pytest.raises(BenchError):
        bench.parse_card(text)


# ==============================================================================
# Stimulus
# ==============================================================================

def test_clock_edges_and_stop():
    points = bench.clock_pwl(10.0, 40.0, VDD)
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value > before]
    falls = [time for (time, value), (_, before) in zip(points[1:], points) if value < before]
    assert rises == pytest.approx([5.1, 15.1, 25.1, 35.1])
    assert falls == pytest.approx([10.1, 20.1, 30.1, 40.1])
    assert points[-1][1] == 0.0


def test_level_steps():
    points = bench.steps_pwl([(0.0, 0), (100.0, 1), (300.0, 0)], VDD)
    assert points == [(0.0, 0.0), (100.0, 0.0), (pytest.approx(100.1), VDD),
                      (300.0, VDD), (pytest.approx(300.1), 0.0)]


def test_refclk_is_a_25th_of_the_target():
    case = bench.Case("probe", "tt", 2.5, en=[(0.0, 0)], tstop_ns=100.0)
    text = bench.case_include(case, "/cards/tt.inc", "qvco_tt")
    assert "5.0000n 0 5.1000n 1.6 10.0000n 1.6 10.1000n 0" in " ".join(text.split())
    assert "nvco out_ip out_qp out_in out_qn vctrl b1 b0 en_core vdd 0 qvco_tt" in text


def test_supply_ramp_case():
    case = bench.Case("ramp", "tt", 2.4, en=[(0.0, 1)], ramp_ns=500.0, tstop_ns=2800.0)
    text = " ".join(bench.case_include(case, "/cards/tt.inc", "qvco_tt").split())
    ramp = "0.0000n 0 50.0000n 0 550.0000n 1.6 + )"
    assert f"vsup vsupply 0 pwl( + {ramp}" in text
    assert f"ven en_src 0 pwl( + {ramp}" in text
    assert "vrst rst_src 0 pwl( + 0.0000n 0 50.0000n 0 50.1000n 1.6 + )" in text
    steady = bench.Case("steady", "tt", 2.4, en=[(0.0, 1)], tstop_ns=2800.0)
    assert "vsup vsupply 0 1.6" in bench.case_include(steady, "/cards/tt.inc", "qvco_tt")


def test_card_supply_entries():
    parameters = card_parameters()
    bench.check_supply(parameters, "tt")
    with pytest.raises(BenchError, match="not the corner's 1.5 V"):
        bench.check_supply(parameters, "ss_cold")
    for key in ("t_supply", "vdd_nom"):
        with pytest.raises(BenchError, match=f"no {key}"):
            bench.check_supply({name: value for name, value in parameters.items() if name != key}, "tt")


def test_cases_keep_their_names():
    names = [case.name for case in bench.cases()]
    assert len(names) == len(set(names)) == 24
    assert names[-1] == "supply_ramp"


# ==============================================================================
# Search checks
# ==============================================================================

def test_good_search_passes():
    failures, code, done_ns = search_failures(good_search(code=1), 2.55)
    assert failures == []
    assert code == 1
    assert done_ns == pytest.approx(1700)


def test_code_outside_its_range_fails():
    # code 3 spans 2.3 to 2.5 GHz
    failures, code, _ = search_failures(good_search(code=3), 2.55)
    assert code == 3
    assert failures == ["code 3 covers 2.300 to 2.500 GHz, not 2.550 GHz"]


def test_done_never_rising_fails():
    failures, code, _ = search_failures(good_search(pdone=[]), 2.55)
    assert failures == ["done never rose"]
    assert code is None


def test_cores_not_forced_on_fails():
    failures, _, _ = search_failures(good_search(en_core=[(60, 600), (2001, 2301)]), 2.55)
    assert failures == ["cores not forced on during the search"]


def test_en_core_not_following_en_fails():
    failures, _, _ = search_failures(good_search(en_core=[(60, 2400)]), 2.55)
    assert failures == ["en_core did not follow en after done"]


def test_prun_after_done_fails():
    failures, _, _ = search_failures(good_search(prun=[(60, 2500)]), 2.55)
    assert failures == ["prun high after done"]


def test_code_change_after_done_fails():
    failures, _, _ = search_failures(good_search(b0=[(900, 2100)]), 2.55)
    assert "code changed after done" in failures


def test_pin_code_checks():
    signals = record(b1_pin=[(0, 2500)], b1=[(0, 2500)], en=[(0, 1000)], en_core=[(0, 1001)])
    assert bench.check_pin_code(signals, VDD, 500, 2500, "here") == []
    signals = record(b1_pin=[(0, 2500)], b0=[(0, 2500)], prun=[(600, 700)])
    assert bench.check_pin_code(signals, VDD, 500, 2500, "here") == [
        "prun high here", "b1 not the pin code here", "b0 not the pin code here"]


def test_refclk_stop_case():
    case = bench.Case("stop", "tt", 2.5, en=[(0.0, 1), (1800.0, 0)], pins=(1, 0),
                      refclk_stop_ns=1300.0, tstop_ns=2500.0)
    good = record(en=[(0, 1800)], en_core=[(0, 1801)], prun=[(60, 1750)],
                  b1_pin=[(0, 2500)], b1=[(1750, 2500)], b0=[(900, 1750)])
    assert bench.check_case(case, good, card_parameters()) == ([], "timeout")
    late = record(en=[(0, 1800)], en_core=[(0, 2500)], prun=[(60, 2500)],
                  b1_pin=[(0, 2500)], b0=[(900, 2500)])
    failures, _ = bench.check_case(case, late, card_parameters())
    assert len(failures) == 4


def test_short_record_fails():
    case = bench.Case("short", "tt", 2.5, en=[(0.0, 0)], tstop_ns=2500.0)
    with pytest.raises(BenchError, match="ends at"):
        bench.check_case(case, record(stop_ns=2000), card_parameters())
