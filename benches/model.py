#!/usr/bin/env python3
# ==============================================================================
# model.py    The committed model card against the macro; cards from block runs
# ==============================================================================
"""Run by signoff (the model bench), it runs the whole macro and the model with
the committed card of the corner, model/cards/<corner>.inc, and prints how far
apart their frequencies are at code 2, vctrl = vdd/2. It also checks that the
card belongs to the corner and that every code's curve is monotonic.

With --characterise (the model_card bench of benches/cards.toml, which
`make cards` runs) it measures a new card from block runs of qcore instead, and
compares the model with that card against the macro in the same way;
scripts/model_cards.py then writes the card into model/cards/.

The block runs hold qcore with both coils and their wire loads, and load
every tank node with a buffer netlist, its wiring and its 20 fF output load. A
buffer's input load depends on its self-bias state, which a fixed resistor and
capacitor from an AC run cannot follow through start-up.

tau is the time constant of a first-order envelope that reaches 90% of its
final amplitude when the block's tank I does, so tau = t90 / ln(10).
t_supply is the delay after vdd passes 95% on a 20 ns supply ramp, with en
tied high, at which that envelope must start to reach 90% when the block's
tank I does."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benchlib import BenchError, command_environment, parse_card, run_ngspice  # noqa: E402
from measure import signal  # noqa: E402
from measure.waves import MeasureError, emit, read_table  # noqa: E402

NS = 1e-9
CODES = (0, 1, 2, 3)
POINTS = 7
VCTRL_MARGIN = 0.2
MIDDLE = POINTS // 2
WORKERS = 3
CARDS = os.path.join(ROOT, "model", "cards")

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
# the block runs start at the amplitude loop's full current, which it brings
# down within about 90 ns; the window lies after that descent
BLOCK_STOP = 100 * NS
BLOCK_WINDOW = (90 * NS, 100 * NS)
START_STOP = 200 * NS
RAMP_RISE = 20 * NS
RAMP_STOP = 300 * NS
RAMP_FINAL = 20 * NS
SUPPLY_SHARE = 0.95
FINAL = (180 * NS, 200 * NS)
SETTLED_SHARE = 0.9
STEADY_SPREAD = 0.002
CARD_TOLERANCE = 1e-4


# ==============================================================================
# Measurements
# ==============================================================================

def control_grid(vdd, points=POINTS):
    """Equally spaced control voltages from 0.2 V to vdd - 0.2 V."""
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
    if high <= low:
        raise MeasureError(f"supply {vdd} V leaves no control range")
    return np.linspace(low, high, points)


def steady_frequency(time, tank, begin, finish):
    """Mean 8-cycle frequency of a differential record, from rising zero crossings.

    Every 8-cycle frequency inside the window must lie within 0.2% of the mean,
    a tenth of the model row, or the record is not in steady state."""
    crossings = signal.rising_crossings(time, tank)
    start, end, track = signal.frequency_track(crossings)
    inside = (start >= begin) & (end <= finish)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two 8-cycle runs inside {begin:.3g} to {finish:.3g} s")
    mean = float(np.mean(track[inside]))
    spread = float(np.max(np.abs(track[inside] - mean))) / mean
    if spread > STEADY_SPREAD:
        raise MeasureError(f"frequency moves by {100 * spread:.2f}% in the window, "
                           "not in steady state")
    return mean


def settling_tau(time, tank, final=FINAL, share=SETTLED_SHARE):
    """tau = t90 / ln(10) and t90, the time from which the cycle amplitude stays
    at or above 90% of its mean over the final window."""
    crossings = signal.rising_crossings(time, tank)
    centres, amplitudes = signal.cycle_amplitudes(time, tank, crossings)
    last = (centres >= final[0]) & (centres <= final[1])
    if not last.any():
        raise MeasureError("no whole cycle in the final window")
    target = share * float(np.mean(amplitudes[last]))
    low = np.nonzero(amplitudes < target)[0]
    if len(low) == 0:
        raise MeasureError("amplitude is above 90% of final from the first cycle, "
                           "no start-up in the record")
    index = low[-1]
    if index == len(amplitudes) - 1:
        raise MeasureError("amplitude is below 90% of final at the end of the record")

    # interpolate between the last low cycle and the next one
    before, after = amplitudes[index], amplitudes[index + 1]
    fraction = (target - before) / (after - before)
    t90 = centres[index] + fraction * (centres[index + 1] - centres[index])
    if t90 <= 0:
        raise MeasureError(f"settled at {t90 / NS:.2f} ns, not after the enable edge")
    return t90 / math.log(10), t90


def supply_settling(time, supply, tank, vdd, final_span=RAMP_FINAL,
                    share=SETTLED_SHARE, level=SUPPLY_SHARE):
    """Time from the supply's first rise through 95% of vdd until the cycle
    amplitude stays at or above 90% of its mean over the record's last
    final_span."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if supply.shape != time.shape or len(time) < 2:
        raise MeasureError("supply and time records differ in length")
    rising = signal.rising_crossings(time, supply, level * vdd)
    if len(rising) == 0:
        raise MeasureError(f"the supply never rises through {100 * level:.0f}% of {vdd} V")
    powered = rising[0]

    finish = time[-1]
    centres, amplitudes = signal.cycle_amplitudes(time, tank, signal.rising_crossings(time, tank))
    last = centres >= finish - final_span
    if np.count_nonzero(last) < 2:
        raise MeasureError("no oscillation in the final window")
    target = share * float(np.mean(amplitudes[last]))
    low = np.nonzero(amplitudes < target)[0]
    if len(low) == 0:
        raise MeasureError("amplitude is above 90% of final from the first cycle, "
                           "no start-up in the record")
    index = low[-1]
    if centres[index] >= finish - final_span:
        raise MeasureError("amplitude is below 90% of final in the final window")

    before, after = amplitudes[index], amplitudes[index + 1]
    fraction = (target - before) / (after - before)
    settled = centres[index] + fraction * (centres[index + 1] - centres[index])
    if settled <= powered:
        raise MeasureError(f"settled at {settled / NS:.2f} ns, before the supply reached "
                           f"{100 * level:.0f}% at {powered / NS:.2f} ns")
    return settled - powered


def supply_delay(settling, tau):
    """Model delay after vdd passes 95%, so that its envelope, which then rises
    with tau, reaches 90% when the block's does. Never negative."""
    return max(0.0, settling - tau * math.log(10))


def curve_value(grid, values, vctrl):
    """Frequency at vctrl, linear between grid points and clamped at both ends,
    as the model computes it."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid.shape != values.shape or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise MeasureError("the grid must rise and match the values")
    return float(np.interp(vctrl, grid, values))


def local_slope(grid, values, index):
    """Slope at a grid point from its two neighbours."""
    if not 0 < index < len(grid) - 1:
        raise MeasureError(f"grid point {index} has no neighbour on both sides")
    return float((values[index + 1] - values[index - 1]) / (grid[index + 1] - grid[index - 1]))


def check_monotonic(values, code):
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"code {code}: frequency is not monotonic in vctrl")


def card_curves(parameters):
    """The control grid and {code: frequencies} of a card's parameters, each
    code's curve checked to be monotonic."""
    try:
        grid = np.linspace(parameters["vc_lo"], parameters["vc_hi"], POINTS)
        frequencies = {code: [parameters[f"f{code}_{k}"] for k in range(POINTS)] for code in CODES}
    except KeyError as missing:
        raise MeasureError(f"card has no parameter {missing}") from None
    for code in CODES:
        check_monotonic(frequencies[code], code)
    return grid, frequencies


def check_card(name, kind, parameters, corner, vdd):
    """The card is the corner's own: its name, its model and its supply."""
    if name != f"qvco_{corner}" or kind != "qvco_model":
        raise MeasureError(f"card {name} of {kind} is not qvco_{corner} of qvco_model")
    if abs(parameters.get("vdd_nom", -1.0) - vdd) > 1e-6:
        raise MeasureError(f"card {name} has vdd_nom = {parameters.get('vdd_nom')} V, "
                           f"not the corner's {vdd} V")


def impedance_peak(frequency, magnitude):
    """Frequency of the largest magnitude, refined by a parabola through three points."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise MeasureError("impedance peak at the edge of the sweep")
    left, centre, right = magnitude[index - 1:index + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    step = frequency[index + 1] - frequency[index]
    return float(frequency[index] + offset * step)


def error_pct(model, macro):
    if macro <= 0:
        raise MeasureError(f"macro frequency {macro} is not positive")
    return 100.0 * abs(model - macro) / macro


# ==============================================================================
# Model card
# ==============================================================================

def card_parameters(grid, frequencies, tau, t_supply, vdd):
    """Ordered parameters of qvco_model from the grid, {code: 7 frequencies}, the
    envelope's tau and supply delay, and the corner's vdd."""
    parameters = [("vc_lo", grid[0]), ("vc_hi", grid[-1])]
    for code in CODES:
        values = frequencies[code]
        if len(values) != POINTS:
            raise MeasureError(f"code {code} has {len(values)} points, not {POINTS}")
        parameters += [(f"f{code}_{k}", values[k]) for k in range(POINTS)]
    if t_supply < 0 or vdd <= 0:
        raise MeasureError(f"t_supply {t_supply} s must not be negative and vdd {vdd} V must be positive")
    parameters += [("tau", tau), ("t_supply", t_supply), ("vdd_nom", vdd)]
    return parameters


def card_text(name, parameters):
    lines = [f".model {name} qvco_model ("]
    for key, value in parameters:
        lines.append(f"+ {key:<8} = {value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Decks
# ==============================================================================

BLOCK = """\
* 10 ps steps with KLU, as in benches/startup_run.inc
.options klu
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/wireload.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code      = {code}
.param vctrl_set = {vctrl}
.param seed_q    = {seed_q}
.param seed_w    = 100p

* ------------------------------------------------------------------------------
* Core, coils and wiring
* ------------------------------------------------------------------------------
vsup      vsupply  0     {supply}
vsupd     vsupplyd 0     {supply_digital}
.include {root}/benches/pin_sources.inc

xcore     ip in qp qn spi sni spq snq footi footq vctrl b1 b0 en ena vdd 0  qcore
xcoila    ip in spq vdd footq snq         coil
xcoilb    qp qn vdd spi sni footi         coil
xwla      ip in 0                         wire_coil
xwlb      qp qn 0                         wire_coil

* ------------------------------------------------------------------------------
* Buffers as load
* ------------------------------------------------------------------------------
xbip      ip out_ip ena vdd 0             buffer
xbqp      qp out_qp ena vdd 0             buffer
xbin      in out_in ena vdd 0             buffer
xbqn      qn out_qn ena vdd 0             buffer
xwbip     ip out_ip 0                     wire_buffer
xwbqp     qp out_qp 0                     wire_buffer
xwbin     in out_in 0                     wire_buffer
xwbqn     qn out_qn 0                     wire_buffer
cip       out_ip  0      20f
cqp       out_qp  0      20f
cin       out_in  0      20f
cqn       out_qn  0      20f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      {enable}
iseed     in      ip     pulse(0 {{seed_q/seed_w}} {seed_at} 10p 10p {{seed_w}} 1)
iac       in      ip     dc 0 ac 1

.save v(ip) v(in) v(vctrl)
"""

def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def block_deck(folder, environment, codes, vdd):
    """Every grid point of `codes`, each from its own enabled operating point.
    At the middle point an AC run gives the tank impedance for f_lc."""
    header, netlist = environment
    name = "block_" + "".join(str(code) for code in codes)
    lines = [f"model bench: qcore block, codes {', '.join(map(str, codes))}",
             BLOCK.format(header=header, netlist=netlist, root=ROOT, code=codes[0],
                          vctrl=VCTRL_MARGIN, seed_q="14f", seed_at="50p", enable="{vdd}",
                          supply="{vdd}", supply_digital="{vddd}"),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for code in codes:
        lines += [f"alter vb1 dc = {vdd if code >= 2 else 0}",
                  f"alter vb0 dc = {vdd if code in (1, 3) else 0}"]
        for point, vctrl in enumerate(control_grid(vdd)):
            lines.append(f"alter vvc dc = {vctrl:.6g}")
            if point == MIDDLE:
                impedance = f"tank_z_c{code}.dat"
                lines += ["ac lin 401 1.6g 3.6g",
                          "let zmag = mag(v(ip) - v(in))",
                          f"wrdata {impedance} zmag", "destroy all"]
                outputs.append(impedance)
            record = f"block_c{code}_v{point}.dat"
            lines += [f"tran 10p {BLOCK_STOP:.6g} 0 10p",
                      f"wrdata {record} v(ip) v(in) v(vctrl)", "destroy all"]
            outputs.append(record)
    lines += [".endc", ".end", ""]
    return write(folder, name + ".sp", "\n".join(lines)), outputs


def start_deck(folder, environment, vdd):
    """Block start-up at code 2, vctrl = vdd/2, with the start-up bench's enable edge and seed."""
    header, netlist = environment
    lines = ["model bench: qcore block start-up, code 2",
             BLOCK.format(header=header, netlist=netlist, root=ROOT, code=2,
                          vctrl=f"{vdd / 2:.6g}", seed_q="0.14f", seed_at="50p",
                          enable="pwl(0 0 100p {vdd})", supply="{vdd}", supply_digital="{vddd}"),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {START_STOP:.6g} 0 10p",
             "wrdata block_start.dat v(ip) v(in)",
             ".endc", ".end", ""]
    return write(folder, "block_start.sp", "\n".join(lines)), ["block_start.dat"]


def ramp_deck(folder, environment, vdd):
    """Block start-up at code 2, vctrl = vdd/2, on a supply that rises from 0 with
    en tied to it, seeded as vdd passes 95%."""
    header, netlist = environment
    rise = f"pwl(0 0 {RAMP_RISE:.6g} {{vdd}})"
    rise_digital = f"pwl(0 0 {RAMP_RISE:.6g} {{vddd}})"
    seed_at = f"{SUPPLY_SHARE * RAMP_RISE:.6g}"
    lines = ["model bench: qcore block on a rising supply, code 2",
             BLOCK.format(header=header, netlist=netlist, root=ROOT, code=2,
                          vctrl=f"{vdd / 2:.6g}", seed_q="0.14f", seed_at=seed_at,
                          enable=rise, supply=rise, supply_digital=rise_digital),
             ".save v(vdd)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {RAMP_STOP:.6g} 0 10p",
             "wrdata block_ramp.dat v(vdd) v(ip) v(in)",
             ".endc", ".end", ""]
    return write(folder, "block_ramp.sp", "\n".join(lines)), ["block_ramp.dat"]


MACRO = """\
model bench: whole macro start-up, code 2, vctrl = vdd/2
.include {header}
.include {netlist}
.param code = 2
.include {root}/benches/startup_stimulus.inc
.save v(xdut.ip) v(xdut.in)
.options klu
.control
tran 10p {stop} 0 10p
set wr_singlescale
set wr_vecnames
wrdata macro_start.dat v(xdut.ip) v(xdut.in)
.endc
.end
"""

MODEL = """\
model bench: behavioural model start-up, code 2, vctrl = vdd/2
.param vdd       = {vdd}
.param vddd      = {vddd}
.param code      = 2
.param vctrl_set = {vctrl}
.include {card}

vsup      vsupply  0     {{vdd}}
vsupd     vsupplyd 0     {{vddd}}
.include {root}/benches/pin_sources.inc
ven       en_src  0      pwl(0 0 100p {{vdd}})

nvco      out_ip out_qp out_in out_qn vctrl b1 b0 en vdd 0  {name}
cip       out_ip  0      20f
cqp       out_qp  0      20f
cin       out_in  0      20f
cqn       out_qn  0      20f

.save v(out_ip) v(out_in)
.control
pre_osdi {osdi}
tran 5p {stop} 0 5p
set wr_singlescale
set wr_vecnames
wrdata model_start.dat v(out_ip) v(out_in)
.endc
.end
"""


def run_deck(deck, folder, outputs):
    """run_ngspice, and an error on a singular matrix or a failed operating
    point, which ngspice would otherwise replace by a transient one."""
    log = run_ngspice(deck, folder, outputs)
    for line in log.splitlines():
        if "singular" in line.lower() or "stepping failed" in line.lower():
            raise BenchError(f"{os.path.basename(deck)}: {line.strip()}")
    return log


def spiceinit(folder):
    write(folder, ".spiceinit", "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


# ==============================================================================
# Records
# ==============================================================================

def differential(path, positive, negative):
    table = read_table(path, ("time", positive, negative))
    return table["time"], table[positive] - table[negative]


def ramp_settling(path, vdd):
    """supply_settling of a block_ramp.dat record."""
    table = read_table(path, ("time", "v(vdd)", "v(ip)", "v(in)"))
    return supply_settling(table["time"], table["v(vdd)"], table["v(ip)"] - table["v(in)"], vdd)


def read_impedance(path):
    """Frequency and magnitude columns of an AC wrdata table with its header line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected rows of frequency and magnitude")
    return data[:, 0], data[:, 1]


# ==============================================================================
# Main
# ==============================================================================

def macro_deck(folder, header, netlist):
    """The whole macro's start-up at code 2, vctrl = vdd/2."""
    deck = write(folder, "macro_start.sp", MACRO.format(header=header, netlist=netlist, root=ROOT,
                                                        stop=f"{START_STOP:.6g}"))
    return deck, ["macro_start.dat"]


def model_against_macro(folder, vdd, osdi, card, name, expected):
    """Runs the model with `card`, whose frequency at code 2, vctrl = vdd/2 is
    `expected`, and compares it with the macro run of macro_deck, both read
    over the final window."""
    time, tank = differential(os.path.join(folder, "macro_start.dat"), "v(xdut.ip)", "v(xdut.in)")
    macro_frequency = signal.window_mean_frequency(signal.rising_crossings(time, tank), *FINAL)
    deck = write(folder, "model_start.sp",
                 MODEL.format(vdd=vdd, vddd=os.environ.get("SIGNOFF_VDDD", vdd), vctrl=f"{vdd / 2:.6g}",
                              card=card, root=ROOT, name=name, osdi=osdi,
                              stop=f"{START_STOP:.6g}"))
    run_deck(deck, folder, ["model_start.dat"])
    time, output = differential(os.path.join(folder, "model_start.dat"), "v(out_ip)", "v(out_in)")
    model_frequency = signal.window_mean_frequency(signal.rising_crossings(time, output), *FINAL)
    if abs(model_frequency - expected) > CARD_TOLERANCE * expected:
        raise MeasureError(f"model runs at {model_frequency / 1e9:.5f} GHz, "
                           f"its card gives {expected / 1e9:.5f} GHz")
    return {"f_err_pct": error_pct(model_frequency, macro_frequency),
            "f_model_ghz": model_frequency / 1e9,
            "f_macro_ghz": macro_frequency / 1e9}


def judge(folder, header, netlist, vdd, osdi, corner, cards=CARDS):
    """The committed card of `corner` against the macro."""
    card = os.path.join(cards, f"{corner}.inc")
    if not os.path.isfile(card):
        raise MeasureError(f"{card}: no model card of {corner}; make cards writes it")
    with open(card) as handle:
        name, kind, parameters = parse_card(handle.read())
    check_card(name, kind, parameters, corner, vdd)
    grid, frequencies = card_curves(parameters)
    expected = curve_value(grid, frequencies[2], vdd / 2)
    spiceinit(folder)
    deck, outputs = macro_deck(folder, header, netlist)
    run_deck(deck, folder, outputs)
    figures = model_against_macro(folder, vdd, osdi, card, name, expected)
    figures["f_card_ghz"] = expected / 1e9
    return figures


def characterise(folder, header, netlist, vdd, osdi):
    spiceinit(folder)
    environment = (header, netlist)
    grid = control_grid(vdd)

    # transistor runs, three ngspice processes at most
    decks = [block_deck(folder, environment, (0, 1), vdd),
             block_deck(folder, environment, (2, 3), vdd),
             start_deck(folder, environment, vdd),
             ramp_deck(folder, environment, vdd)]
    decks.append(macro_deck(folder, header, netlist))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_deck, deck, folder, outputs) for deck, outputs in decks]
        for job in jobs:
            job.result()

    # block frequencies
    frequencies, lc = {}, {}
    for code in CODES:
        values = []
        for point in range(POINTS):
            time, tank = differential(os.path.join(folder, f"block_c{code}_v{point}.dat"),
                                      "v(ip)", "v(in)")
            try:
                values.append(steady_frequency(time, tank, *BLOCK_WINDOW))
            except MeasureError as error:
                raise MeasureError(f"code {code}, point {point}: {error}") from None
        check_monotonic(values, code)
        frequencies[code] = values
        lc[code] = impedance_peak(*read_impedance(os.path.join(folder, f"tank_z_c{code}.dat")))

    # envelope
    time, tank = differential(os.path.join(folder, "block_start.dat"), "v(ip)", "v(in)")
    tau, t90 = settling_tau(time, tank)

    # envelope on a rising supply
    settling = ramp_settling(os.path.join(folder, "block_ramp.dat"), vdd)
    t_supply = supply_delay(settling, tau)

    # model with this corner's new card, against the macro
    parameters = card_parameters(grid, frequencies, tau, t_supply, vdd)
    card = write(folder, "qvco_card.inc", card_text("qvco_bench", parameters))
    figures = model_against_macro(folder, vdd, osdi, card, "qvco_bench",
                                  curve_value(grid, frequencies[2], vdd / 2))
    for code in CODES:
        figures[f"f_code{code}_ghz"] = frequencies[code][MIDDLE] / 1e9
    figures["kvco_mhz_v"] = local_slope(grid, frequencies[2], MIDDLE) / 1e6
    figures["tau_ns"] = tau / NS
    figures["t90_ns"] = t90 / NS
    figures["t_supply_ns"] = t_supply / NS
    figures["t_settle_supply_ns"] = settling / NS
    figures["vdd_v"] = vdd
    for code in CODES:
        for point in range(POINTS):
            figures[f"f_c{code}_v{point}_ghz"] = frequencies[code][point] / 1e9
    figures["vc_lo_v"] = grid[0]
    figures["vc_hi_v"] = grid[-1]
    for code in CODES:
        figures[f"f_lc_c{code}_ghz"] = lc[code] / 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model card against the macro, or a new card")
    parser.add_argument("--characterise", action="store_true",
                        help="measure a new card from block runs (make cards)")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd = command_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    osdi = os.path.join(ROOT, "build", "qvco.osdi")
    try:
        if not os.path.isfile(osdi):
            raise BenchError(f"{osdi} is missing, run make model")
        if arguments.characterise:
            figures = characterise(folder, header, netlist, vdd, osdi)
        else:
            figures = judge(folder, header, netlist, vdd, osdi, corner)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
