#!/usr/bin/env python3
# ==============================================================================
# loop_gain.py    Start-up loop gain of one core
# ==============================================================================
"""Negative conductance of core I against its loaded tank.

Core I is built alone on coil A's primary, with coil B's secondaries in its
source leads. The intact core gives the net differential conductance at the
tank. A probe copy of crcore feeds the gates of the pair from their old nodes
through a large inductor and grounds them for AC through a large capacitor,
so the devices keep their operating point, output conductance and capacitance
and lose only their cross-coupled transconductance. That copy gives the loaded
tank's own conductance.
"""

import math
import os
import re
import sys

import numpy as np

from benchlib import (BenchError, command_environment, extract_subckt, mos_terminals,
                      read_columns, run_ngspice)

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import signal  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CELL = "crcore"
PROBE_CELL = "crcore_probe"
TANK_PORTS = ("op", "on")
GROUND_PORT = "vss"

# The probe L and C live only in this bench's copy of crcore, never in a
# product netlist. At 2.5 GHz they are 16 Mohm and 6 mohm.
PROBE_INDUCTANCE = "1m"
PROBE_CAPACITANCE = "10n"

SEED_CHARGE = 0.14e-15
SEED_WIDTH = 100e-12
STOP_TIME = 80e-9
ENVELOPE_LOW = 1e-3
ENVELOPE_HIGH = 100e-3
FIT_START = 10e-9
MIN_FIT_CYCLES = 10

F_START = 1.0e9
F_STOP = 4.0e9
F_POINTS = 601


class LoopGainError(BenchError):
    pass


# ==============================================================================
# Netlist surgery
# ==============================================================================

def pair_devices(text, cell=CELL, tank=TANK_PORTS):
    """Instance name, model and gate of the PMOS and NMOS whose drains are on the tank."""
    found = {}
    for line in extract_subckt(text, cell)[1:-1]:
        words = line.split()
        if words[0].startswith("."):
            continue
        terminals = mos_terminals(words)
        if terminals is None or terminals[0] not in tank:
            continue
        model = terminals[4].lower()
        kind = "mp" if "pfet" in model else "mn" if "nfet" in model else None
        if kind is None:
            raise LoopGainError(f"neither PMOS nor NMOS: {line}")
        if kind in found:
            raise LoopGainError(f"more than one {kind} on the tank in {cell}")
        found[kind] = (words[0].lower(), model, terminals[1])
    for kind in ("mp", "mn"):
        if kind not in found:
            raise LoopGainError(f"no {kind} with its drain on the tank in {cell}")
    return found


def open_pair(text, cell=CELL, probe_cell=PROBE_CELL, tank=TANK_PORTS, ground=GROUND_PORT,
              inductance=PROBE_INDUCTANCE, capacitance=PROBE_CAPACITANCE):
    """Probe copy of `cell` whose pair gates hang on an L from their nodes and a C to ground.

    Returns the copy and the moved gates as {old node: new node}.
    """
    body = extract_subckt(text, cell)
    header = body[0].split()
    ports = [w for w in header[2:] if "=" not in w]
    if ground not in ports:
        raise LoopGainError(f"{ground} is not a port of {cell}")
    devices = pair_devices(text, cell, tank)
    names = {name for name, _, _ in devices.values()}

    out = [" ".join([".subckt", probe_cell] + header[2:])]
    moved = {}
    for line in body[1:-1]:
        words = line.split()
        if words[0].startswith("."):
            if words[0].lower() in (".param", ".include", ".lib"):
                out.append(line)
                continue
            raise LoopGainError(f"unexpected control line in {cell}: {line}")
        if words[0].lower() in names:
            nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
            gate = words[nodes[1]]
            moved[gate] = f"{gate}_probe"
            words[nodes[1]] = moved[gate]
        out.append(" ".join(words))

    for gate, new in moved.items():
        if any(new in line.split() for line in body):
            raise LoopGainError(f"node {new} already exists in {cell}")
        out.append(f"Lprobe_{gate} {gate} {new} {inductance}")
        out.append(f"Cprobe_{gate} {new} {ground} {capacitance}")
    out.append(".ends " + probe_cell)
    return "\n".join(out) + "\n", moved


# ==============================================================================
# Admittance and envelope
# ==============================================================================

def zero_crossing(freq, admittance):
    """Frequency where the susceptance rises through zero, and the conductance there."""
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise LoopGainError(f"{rising.size} rising susceptance zero crossings "
                            f"from {freq[0]:.4g} to {freq[-1]:.4g} Hz, expected one")
    k = rising[0]
    fraction = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    frequency = freq[k] + fraction * (freq[k + 1] - freq[k])
    conductance = admittance.real[k] + fraction * (admittance.real[k + 1] - admittance.real[k])
    return float(frequency), float(conductance)


def loop_gain(g_tank, g_net):
    """Negative conductance of the pair against the loaded tank's conductance."""
    if not g_tank > 0:
        raise LoopGainError(f"loaded tank conductance {g_tank:.4g} S is not positive")
    return (g_tank - g_net) / g_tank


def envelope_fit(centres, amplitudes, low=ENVELOPE_LOW, high=ENVELOPE_HIGH,
                 start=FIT_START, least=MIN_FIT_CYCLES):
    """Time constant of an exponential envelope, with the span it was fitted over.

    The fit takes the cycles from `low` to `high`. When fewer than `least` cycles
    lie there, it takes every cycle from `start` up to `high` instead, which also
    gives a negative time constant for a decaying envelope.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if centres.size != amplitudes.size or centres.size == 0:
        raise LoopGainError("no cycle amplitudes to fit")
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise LoopGainError("cycle amplitudes must be positive and finite")
    window = (amplitudes >= low) & (amplitudes <= high)
    if np.count_nonzero(window) < least:
        below = amplitudes <= high
        past = np.nonzero(~below)[0]
        end = centres[past[0]] if past.size else np.inf
        window = (centres >= start) & (centres < end)
    if np.count_nonzero(window) < least:
        raise LoopGainError(f"fewer than {least} cycles to fit the envelope")
    time = centres[window]
    slope, _ = np.polyfit(time, np.log(amplitudes[window]), 1)
    if slope == 0:
        raise LoopGainError("flat envelope")
    return 1 / slope, float(time[0]), float(time[-1])


def cycle_amplitudes(time, value):
    """Centre and half the peak-to-peak value of each cycle between rising zero crossings."""
    crossings = signal.rising_crossings(time, value)
    if crossings.size < 3:
        raise LoopGainError("fewer than three rising crossings in the transient")
    try:
        return signal.cycle_amplitudes(time, value, crossings)
    except MeasureError as error:
        raise LoopGainError(str(error)) from None


# ==============================================================================
# Output files
# ==============================================================================

def tank_admittance(path, count=2):
    """Frequency and differential admittance from an AC file of 1 A injected."""
    data = read_columns(path, count)
    impedance = data[:, 1] + 1j * data[:, 2]
    if np.any(impedance == 0):
        raise LoopGainError(f"{path}: zero tank voltage")
    return data[:, 0], 1 / impedance, data


ECHO = re.compile(r"^(probe_\w+) = (\S+)$")


def echoed(log, names):
    """Values of the `probe_...` lines that the deck echoed."""
    values = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LoopGainError(f"unparsed value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopGainError(f"no value for {', '.join(missing)} in the log")
    for name in names:
        if not math.isfinite(values[name]):
            raise LoopGainError(f"{name} is not finite")
    return values


# ==============================================================================
# Decks
# ==============================================================================

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/wireload.spice
{probe}
* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vsupply 0       {vdd}
rsup      vsupply vdd     1
ven       en      0       {vdd}
vb1       b1_src  0       {b1}
rb1       b1_src  b1      1k
vb0       b0_src  0       {b0}
rb0       b0_src  b0      1k
vvc       vc_src  0       {vctrl}
rvc       vc_src  vctrl   10k
cvc       vctrl   0       20p

* ------------------------------------------------------------------------------
* Core I
* ------------------------------------------------------------------------------
xcore     ip in spi sni vbias vdd 0        {core}
xvar      ip in vctrl vdd 0                varactor
xbank     ip in b1 b0 vdd 0                capbank
xbias     vbias ena vdd 0                  pbias
* With no swing the amplitude loop holds vc at vdd, the full current the start
* sees. Core Q is absent, so its detector inputs sit on tank I.
xamp      ip in ip in vbias ena vdd 0      amploop
xenable   en ena footi footq vdd 0         enable

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------
* coil A's secondaries and coil B's primary each hang from a rail at one end
xcoila    ip in open_a1 vdd open_a2 0      coil
xcoilb    open_b vdd vdd spi sni footi     coil

* ------------------------------------------------------------------------------
* Buffers and wiring of the I side
* ------------------------------------------------------------------------------
xbip      ip out_ip ena vdd 0              buffer
xbin      in out_in ena vdd 0              buffer
cip       out_ip  0       20f
cin       out_in  0       20f
xwti      ip in 0                          wire_core_tank
xwla      ip in 0                          wire_coil
xwbip     ip out_ip 0                      wire_buffer
xwbin     in out_in 0                      wire_buffer

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
iinj      in      ip      dc 0 ac 1
"""

CORE_DECK = """loop gain bench: core I intact
{circuit}
iseed     in      ip      pulse(0 {seed_current:.6g} 50p 10p 10p {seed_width:.6g} 1)
.save v(ip) v(in) v(xcore.{gate})

.control
set num_threads=1
set wr_singlescale
op
let gm_mp = 1e3 * @m.xcore.{mp}.m{mp_model}[gm]
let gm_mn = 1e3 * @m.xcore.{mn}.m{mn_model}[gm]
let id_mp = 1e3 * abs(@m.xcore.{mp}.m{mp_model}[id])
echo "probe_gm_mp_ms = $&gm_mp"
echo "probe_gm_mn_ms = $&gm_mn"
echo "probe_core_ma = $&id_mp"
ac lin {points} {fstart} {fstop}
let tank_re = real(v(ip) - v(in))
let tank_im = imag(v(ip) - v(in))
let gate_re = real(v(xcore.{gate}))
let gate_im = imag(v(xcore.{gate}))
wrdata core_ac.dat tank_re tank_im gate_re gate_im
tran 5p {stop:.6g} 0 5p
let tank = v(ip) - v(in)
wrdata core_tran.dat tank
.endc
.end
"""

PROBE_DECK = """loop gain bench: probe copy of core I without its transconductance
{circuit}
.save v(ip) v(in)

.control
set num_threads=1
set wr_singlescale
ac lin {points} {fstart} {fstop}
let tank_re = real(v(ip) - v(in))
let tank_im = imag(v(ip) - v(in))
wrdata probe_ac.dat tank_re tank_im
.endc
.end
"""


def code_bits(code, vdd):
    if code not in (0, 1, 2, 3):
        raise LoopGainError(f"array code {code} is not 0 to 3")
    return (vdd if code >= 2 else 0.0), (vdd if code % 2 else 0.0)


def write_decks(folder, header, netlist, root, vdd, code, vctrl):
    with open(netlist) as handle:
        text = handle.read()
    probe, moved = open_pair(text)
    devices = pair_devices(text)
    mp, mp_model, gate = devices["mp"]
    mn, mn_model, _ = devices["mn"]
    ports = extract_subckt(text, CELL)[0].split()[2:]
    if gate in ports:
        raise LoopGainError(f"the PMOS gate {gate} is a port of {CELL}, not its coupled node")
    b1, b0 = code_bits(code, vdd)
    common = dict(header=header, netlist=netlist, root=root, vdd=vdd, b1=b1, b0=b0, vctrl=vctrl)
    sweep = dict(points=F_POINTS, fstart=F_START, fstop=F_STOP)

    core = CORE_DECK.format(circuit=CIRCUIT.format(probe="", core=CELL, **common),
                            seed_current=SEED_CHARGE / SEED_WIDTH, seed_width=SEED_WIDTH,
                            gate=gate.lower(), mp=mp, mn=mn, mp_model=mp_model,
                            mn_model=mn_model, stop=STOP_TIME, **sweep)
    probe_deck = PROBE_DECK.format(circuit=CIRCUIT.format(probe=probe, core=PROBE_CELL, **common),
                                   **sweep)
    paths = {}
    for name, deck in (("core", core), ("probe", probe_deck)):
        paths[name] = os.path.join(folder, f"loop_gain_{name}.sp")
        with open(paths[name], "w") as handle:
            handle.write(deck)
    return paths


# ==============================================================================
# Figures
# ==============================================================================

def figures(folder, log):
    values = echoed(log, ("probe_gm_mp_ms", "probe_gm_mn_ms", "probe_core_ma"))

    freq, net, data = tank_admittance(os.path.join(folder, "core_ac.dat"), count=4)
    f_res, g_net = zero_crossing(freq, net)
    tank = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 3] + 1j * data[:, 4]
    ratio = np.interp(f_res, freq, np.abs(gate / tank))

    freq_probe, loaded, _ = tank_admittance(os.path.join(folder, "probe_ac.dat"))
    f_tank, g_tank = zero_crossing(freq_probe, loaded)

    record = read_columns(os.path.join(folder, "core_tran.dat"), 1)
    time, value = record[:, 0], record[:, 1] - record[0, 1]
    centres, amplitudes = cycle_amplitudes(time, value)
    tau, start, stop = envelope_fit(centres, amplitudes)

    return {
        "g_tank_ms": 1e3 * g_tank,
        "g_net_ms": 1e3 * g_net,
        "loop_gain": loop_gain(g_tank, g_net),
        "f_res_ghz": f_res / 1e9,
        "f_tank_ghz": f_tank / 1e9,
        "growth_tau_ns": tau / 1e-9,
        "growth_fit_start_ns": start / 1e-9,
        "growth_fit_stop_ns": stop / 1e-9,
        "gm_mp_ms": values["probe_gm_mp_ms"],
        "gm_mn_ms": values["probe_gm_mn_ms"],
        "core_ma": values["probe_core_ma"],
        "gate_ratio_mp": float(ratio),
    }


# ==============================================================================
# Main
# ==============================================================================

def parameter(name, default):
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if key in os.environ:
            return float(os.environ[key])
    return default


def main():
    try:
        header, netlist, folder, vdd = command_environment()
    except BenchError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 2

    try:
        code = parameter("code", 3)
        if code != int(code):
            raise LoopGainError(f"array code {code} is not a whole number")
        vctrl = parameter("vctrl_set", 0.2)
        paths = write_decks(folder, header, netlist, os.getcwd(), vdd, int(code), vctrl)
        run_ngspice(paths["probe"], folder, ("probe_ac.dat",))
        log = run_ngspice(paths["core"], folder, ("core_ac.dat", "core_tran.dat"))
        results = figures(folder, log)
    except (BenchError, OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
