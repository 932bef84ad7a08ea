# ==============================================================================
# test_deck_threads.py    Every hand-written deck runs ngspice on one thread
# ==============================================================================
# ngspice takes its thread count from its own variable num_threads, read when
# an analysis sets up the circuit, and defaults to 2; OMP_NUM_THREADS does not
# reach it. On the start-up bench at tt a second thread saved 1.7 of 37.5 s of
# wall time and nearly doubled the CPU time (69.0 against 37.2 s), and sign-off
# already runs one deck a core. So each .control block sets num_threads=1
# before its first analysis.

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALYSIS = re.compile(r"^\s*(tran|op|ac|dc|noise|pz|sens|tf|disto)\b", re.IGNORECASE)
SETTING = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE)


def unthreaded_blocks(text):
    """Line numbers (from 1) of the .control lines whose block runs an
    analysis before it sets num_threads=1, or never sets it."""
    found = []
    start = None
    set_here = False
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip().lower()
        if word == ".control":
            start, set_here = number, False
        elif start is None:
            continue
        elif word == ".endc":
            if not set_here:
                found.append(start)
            start = None
        elif SETTING.match(line):
            set_here = True
        elif ANALYSIS.match(line) and not set_here:
            found.append(start)
            start = None
    if start is not None:
        found.append(start)
    return found


def decks():
    paths = []
    for pattern in ("benches/*.sp", "benches/*.inc", "measure/*.inc"):
        paths += glob.glob(os.path.join(ROOT, pattern))
    return sorted(path for path in paths if ".control" in open(path).read())


def test_decks_found():
    names = {os.path.basename(path) for path in decks()}
    assert {"startup_run.inc", "tuning.sp", "reenable.sp", "coupling_phase.inc"} <= names


@pytest.mark.parametrize("path", decks(), ids=os.path.basename)
def test_deck_sets_one_thread(path):
    with open(path) as handle:
        assert unthreaded_blocks(handle.read()) == []


def test_block_without_setting_is_found():
    assert unthreaded_blocks(".control\ntran 1p 1n\n.endc\n") == [1]


def test_setting_after_analysis_is_found():
    assert unthreaded_blocks("* deck\n.control\nop\nset num_threads=1\n.endc\n") == [2]


def test_setting_of_two_threads_is_found():
    assert unthreaded_blocks(".control\nset num_threads=2\ntran 1p 1n\n.endc\n") == [1]


def test_unclosed_block_is_found():
    assert unthreaded_blocks(".control\nset wr_singlescale\n") == [1]


def test_setting_before_analysis_passes():
    text = ".control\npre_osdi a.osdi\nset num_threads=1\ntran 1p 1n\n.endc\n"
    assert unthreaded_blocks(text) == []
