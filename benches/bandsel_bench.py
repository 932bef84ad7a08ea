#!/usr/bin/env python3
# ==============================================================================
# bandsel_bench.py    Self-checking band-select testbench around the model
# ==============================================================================
"""bandsel and a behavioural divide-by-16 run in Icarus under d_cosim and
drive the Verilog-A model of the macro (model/qvco.va) in ngspice. The model
parameters come from the committed cards model/cards/<corner>.inc, which the
model bench writes from block runs of qcore at each corner. Every case is one
deck run in its own folder, two at a time."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from benchlib import BenchError, parse_card, read_columns, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ==============================================================================
# Conditions
# ==============================================================================

SUPPLY = {"tt": 1.6, "ss_cold": 1.5, "ss_hot": 1.5, "ff_hot": 1.7}
TARGETS_GHZ = (2.40, 2.45, 2.50, 2.55, 2.60)
REFCLK_DIVIDE = 25
EDGE_NS = 0.1
RESET_NS = 50.0

SETTLED_NS = 20.0
RAMP_NS = 500.0
WORKERS = 2

COLUMNS = ("refclk", "rst_n", "manual", "en", "b1_pin", "b0_pin",
           "b1", "b0", "en_core", "prun", "pdone", "pdiv")


@dataclass
class Case:
    name: str
    corner: str
    target_ghz: float
    en: list
    tstop_ns: float
    manual: list = field(default_factory=lambda: [(0.0, 0)])
    pins: tuple = (0, 0)
    refclk_stop_ns: float = None
    restart_ns: float = RESET_NS
    ramp_ns: float = None


def cases():
    """Every target at every corner, each powered up with en low, then the
    sequence cases at tt."""
    found = []
    for corner in SUPPLY:
        for target in TARGETS_GHZ:
            found.append(Case(f"{corner}_{target:.2f}", corner, target,
                              en=[(0.0, 0), (1900.0, 1), (2100.0, 0)], tstop_ns=2200.0))
    found.append(Case("en_toggled", "tt", 2.45,
                      en=[(0.0, 1), (500.0, 0), (700.0, 1), (1200.0, 0), (1250.0, 1),
                          (1900.0, 0), (2100.0, 1)],
                      tstop_ns=2200.0))
    found.append(Case("refclk_stopped", "tt", 2.50,
                      en=[(0.0, 1), (1800.0, 0), (2100.0, 1)], pins=(1, 0),
                      refclk_stop_ns=1300.0, tstop_ns=2200.0))
    found.append(Case("manual_mid_search", "tt", 2.55,
                      en=[(0.0, 0), (3200.0, 1)], pins=(1, 1),
                      manual=[(0.0, 0), (1000.0, 1), (1400.0, 0)],
                      restart_ns=1400.0, tstop_ns=3300.0))

    # The supply rises from 0 as rst_n is released, with en tied to it. Code 1
    # misses 2.40 GHz at tt, so a search that clears the MSB fails here.
    found.append(Case("supply_ramp", "tt", 2.40, en=[(0.0, 1)], ramp_ns=RAMP_NS,
                      tstop_ns=2800.0))
    return found


# ==============================================================================
# Model cards
# ==============================================================================

def check_supply(parameters, corner):
    """The card's supply entries, without which the model would wait for a
    supply level that a 1.5 V corner never reaches."""
    for key in ("t_supply", "vdd_nom"):
        if key not in parameters:
            raise BenchError(f"card of {corner} has no {key}, regenerate it with scripts/model_cards.py")
    if abs(parameters["vdd_nom"] - SUPPLY[corner]) > 1e-6:
        raise BenchError(f"card of {corner} has vdd_nom = {parameters['vdd_nom']} V, "
                         f"not the corner's {SUPPLY[corner]} V")


def code_range(parameters, code):
    """Lowest and highest frequency (Hz) of a code over the control range."""
    try:
        points = [parameters[f"f{code}_{index}"] for index in range(7)]
    except KeyError as missing:
        raise BenchError(f"card has no parameter {missing}") from None
    return min(points), max(points)


# ==============================================================================
# Stimulus
# ==============================================================================

def steps_pwl(events, vdd, edge=EDGE_NS):
    """PWL points (ns, V) of a level that takes each (time, bit) in turn."""
    points = [(0.0, events[0][1] * vdd)]
    for time, bit in events[1:]:
        points.append((time, points[-1][1]))
        points.append((time + edge, bit * vdd))
    return points


def clock_pwl(period_ns, stop_ns, vdd, edge=EDGE_NS):
    """PWL points of a clock from 0 until stop_ns, low afterwards."""
    points = [(0.0, 0.0)]
    start = period_ns / 2
    while start + period_ns / 2 <= stop_ns:
        fall = start + period_ns / 2
        points += [(start, 0.0), (start + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        start += period_ns
    return points


def pwl_source(name, node, points):
    words = [f"{time:.4f}n {value:.4g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def supply_pwl(case, vdd):
    """PWL points of a supply that rises from 0 over ramp_ns as rst_n is released."""
    return [(0.0, 0.0), (RESET_NS, 0.0), (RESET_NS + case.ramp_ns, vdd)]


def case_include(case, card_path, model_name):
    vdd = SUPPLY[case.corner]
    period = REFCLK_DIVIDE / case.target_ghz
    stop = case.tstop_ns if case.refclk_stop_ns is None else case.refclk_stop_ns
    b1_pin, b0_pin = case.pins
    if case.ramp_ns is None:
        supply = f"vsup vsupply 0 {vdd}"
        enable = steps_pwl(case.en, vdd)
    else:
        supply = pwl_source("vsup", "vsupply", supply_pwl(case, vdd))
        enable = supply_pwl(case, vdd)
    lines = [
        f"* case {case.name}: {case.corner}, target {case.target_ghz:.2f} GHz",
        f".param vdd   = {vdd}",
        f".param tstop = {case.tstop_ns * 1e-9:.6g}",
        ".csparam tstop = {tstop}",
        f".include {card_path}",
        f"nvco out_ip out_qp out_in out_qn vctrl b1 b0 en_core vdd 0 {model_name}",
        supply,
        pwl_source("vrefclk", "refclk_src", clock_pwl(period, stop, vdd)),
        pwl_source("vrst", "rst_src", steps_pwl([(0.0, 0), (RESET_NS, 1)], vdd)),
        pwl_source("ven", "en_src", enable),
        pwl_source("vmanual", "manual_src", steps_pwl(case.manual, vdd)),
        f"vb1pin b1_pin_src 0 {b1_pin * vdd}",
        f"vb0pin b0_pin_src 0 {b0_pin * vdd}",
    ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Checks
# ==============================================================================

def logic(record, name, vdd):
    return record[name] > vdd / 2


def first_rise(time, level, after=0.0):
    """First time after `after` at which a logic level is high, or None."""
    index = np.nonzero(level & (time >= after))[0]
    return None if len(index) == 0 else time[index[0]]


def window(time, begin, end):
    return (time >= begin) & (time <= end)


def steady(time, record, name, vdd, settle=SETTLED_NS):
    """Samples at least `settle` after the last edge of an input."""
    level = logic(record, name, vdd)
    edges = time[1:][level[1:] != level[:-1]]
    keep = np.ones(len(time), bool)
    for edge in edges:
        keep &= ~window(time, edge, edge + settle)
    return keep


def check_search(record, vdd, target_hz, parameters, start_ns):
    """Failures of a search that starts at start_ns, and its code and done time."""
    time = record["time"] * 1e9
    failures = []
    done = logic(record, "pdone", vdd)
    done_ns = first_rise(time, done, start_ns)
    if done_ns is None:
        return ["done never rose"], None, None

    if not np.all(done[time >= done_ns]):
        failures.append("done fell after it rose")
    if np.any(done[window(time, 0, start_ns)]):
        failures.append("done was high before the search")

    held = time >= done_ns + SETTLED_NS
    code_bits = 2 * logic(record, "b1", vdd).astype(int) + logic(record, "b0", vdd).astype(int)
    code = int(code_bits[-1])
    if np.any(code_bits[held] != code):
        failures.append("code changed after done")
    low, high = code_range(parameters, code)
    if not low <= target_hz <= high:
        failures.append(f"code {code} covers {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
                        f"not {target_hz / 1e9:.3f} GHz")

    search = window(time, start_ns + 100.0, done_ns - 1.0)
    if not np.all(logic(record, "en_core", vdd)[search]):
        failures.append("cores not forced on during the search")
    if not np.all(logic(record, "prun", vdd)[search]):
        failures.append("prescaler stopped during the search")

    after = held & steady(time, record, "en", vdd)
    if np.any(logic(record, "en_core", vdd)[after] != logic(record, "en", vdd)[after]):
        failures.append("en_core did not follow en after done")
    if np.any(logic(record, "prun", vdd)[held]):
        failures.append("prun high after done")
    return failures, code, done_ns


def check_pin_code(record, vdd, begin_ns, end_ns, what):
    """Failures where the pin code and en must apply from begin_ns to end_ns."""
    time = record["time"] * 1e9
    span = window(time, begin_ns, end_ns)
    failures = []
    if np.any(logic(record, "pdone", vdd)[span]):
        failures.append(f"done high {what}")
    if np.any(logic(record, "prun", vdd)[span]):
        failures.append(f"prun high {what}")
    for pin in ("b1", "b0"):
        if np.any(logic(record, pin, vdd)[span] != logic(record, pin + "_pin", vdd)[span]):
            failures.append(f"{pin} not the pin code {what}")
    follow = span & steady(time, record, "en", vdd)
    if np.any(logic(record, "en_core", vdd)[follow] != logic(record, "en", vdd)[follow]):
        failures.append(f"en_core did not follow en {what}")
    return failures


def check_case(case, record, parameters):
    """Failed checks of one case and a short summary of what it did."""
    vdd = SUPPLY[case.corner]
    target = case.target_ghz * 1e9
    time = record["time"] * 1e9
    if time[-1] < case.tstop_ns - 1.0:
        raise BenchError(f"{case.name}: record ends at {time[-1]:.0f} ns")

    if case.refclk_stop_ns is not None:
        stop = case.refclk_stop_ns
        failures = []
        if not np.all(logic(record, "prun", vdd)[window(time, stop - 200.0, stop)]):
            failures.append("search not running when refclk stopped")
        if np.any(logic(record, "pdone", vdd)):
            failures.append("done rose without refclk")
        failures += check_pin_code(record, vdd, stop + 700.0, case.tstop_ns,
                                   "after the timeout")
        return failures, "timeout"

    failures = []
    if case.manual[1:]:
        rise, fall = case.manual[1][0], case.manual[2][0]
        failures += check_pin_code(record, vdd, rise + 50.0, fall, "while manual was high")
    found, code, done_ns = check_search(record, vdd, target, parameters, case.restart_ns)
    failures += found
    summary = "no code" if code is None else f"code {code}, done at {done_ns / 1e3:.2f} us"
    return failures, summary


# ==============================================================================
# Runs
# ==============================================================================

def compile_sources(folder, model):
    for tool in ("iverilog", "openvaf", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = os.path.join(folder, "bandsel_cosim.vvp")
    sources = [os.path.join(ROOT, "benches", "bandsel_cosim.v"),
               os.path.join(ROOT, "rtl", "bandsel.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}".strip())
    osdi = os.path.join(folder, "qvco.osdi")
    result = subprocess.run(["openvaf", model, "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed on {model}: {result.stdout}{result.stderr}".strip())


def run_case(case, folder, cards):
    card_path = os.path.join(cards, f"{case.corner}.inc")
    if not os.path.isfile(card_path):
        raise BenchError(f"no model card {card_path}")
    with open(card_path) as handle:
        model_name, _, parameters = parse_card(handle.read())
    check_supply(parameters, case.corner)

    run_folder = os.path.join(folder, case.name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "case.inc"), "w") as handle:
        handle.write(case_include(case, os.path.abspath(card_path), model_name))
    deck = os.path.join(run_folder, "bandsel_bench.sp")
    shutil.copyfile(os.path.join(ROOT, "benches", "bandsel_bench.sp"), deck)

    run_ngspice(deck, run_folder, ("bandsel.dat",))
    data = read_columns(os.path.join(run_folder, "bandsel.dat"), len(COLUMNS))
    record = {"time": data[:, 0]}
    record.update({name: data[:, index + 1] for index, name in enumerate(COLUMNS)})
    return check_case(case, record, parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cards", default=os.path.join(ROOT, "model", "cards"),
                        help="folder of <corner>.inc model cards")
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "qvco.va"))
    parser.add_argument("--only", nargs="*", help="case names to run")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "bandsel", "bench"))
    os.makedirs(folder, exist_ok=True)
    print(f"Verilog-A model {os.path.relpath(options.model, ROOT)} with the cards "
          f"{os.path.relpath(options.cards, ROOT)}/<corner>.inc, no transistors")

    failures = 0
    chosen = [case for case in cases() if not options.only or case.name in options.only]
    try:
        compile_sources(folder, options.model)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(run_case, case, folder, options.cards) for case in chosen]
            for case, job in zip(chosen, jobs):
                found, summary = job.result()
                failures += len(found)
                verdict = "pass" if not found else "FAIL: " + "; ".join(found)
                print(f"case {case.name}: {summary}, {verdict}", flush=True)
    except (BenchError, OSError) as error:
        print(f"bandsel_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
