#!/usr/bin/env python3
# ==============================================================================
# buffer_loop.py    Buffer self-bias loop gain by double injection
# ==============================================================================
"""Tian's double injection at the inputs of the buffer's two stages.

Each loop is broken between the node that its resistor and capacitor drive
(gin, g2) and the gates of the stage, which move to a new node. A 0 V source in series and a 0 A source
in shunt sit at the break, so the DC path through R1 is kept. One AC run drives
the voltage source, the other the current source.
"""

import os
import sys

import numpy as np

from benchlib import (BenchError, command_environment, extract_subckt, mos_terminals,
                      read_columns, run_ngspice)

CELL = "buffer"
PROBE_CELL = "buffer_probe"
GATE_NODE = "gin"
BREAK_NODE = "gin_break"

# first stage at gin, output stage at g2, each self-biased through its resistor
LOOPS = (("gin", ""), ("g2", "_out"))


class LoopError(BenchError):
    pass


# ==============================================================================
# Netlist surgery
# ==============================================================================

def mos_gate_index(words):
    """Index of the gate node in an instance line, or None when not a MOS."""
    return None if mos_terminals(words) is None else 2


def break_loop(text, cell=CELL, gate_node=GATE_NODE, probe_cell=PROBE_CELL,
               break_node=BREAK_NODE):
    """Probe copy of `cell` with every MOS gate on `gate_node` moved to `break_node`.

    Both nodes are appended to the port list, so the deck places the probe
    between them.
    """
    body = extract_subckt(text, cell)
    header = body[0].split()
    ports = [w for w in header[2:] if "=" not in w]
    params = [w for w in header[2:] if "=" in w]
    if gate_node in ports or break_node in ports:
        raise LoopError(f"{gate_node} or {break_node} is already a port of {cell}")

    out = [" ".join([".subckt", probe_cell] + ports + [gate_node, break_node] + params)]
    moved = 0
    for line in body[1:-1]:
        words = line.split()
        if words[0].startswith("."):
            if words[0].lower() in (".param", ".include", ".lib"):
                out.append(line)
                continue
            raise LoopError(f"unexpected control line in {cell}: {line}")
        index = mos_gate_index(words)
        if index is not None and words[index] == gate_node:
            words[index] = break_node
            moved += 1
        out.append(" ".join(words))
    out.append(".ends " + probe_cell)
    if moved == 0:
        raise LoopError(f"no MOS gate on node {gate_node} in {cell}")
    return "\n".join(out) + "\n", moved


# ==============================================================================
# Deck and simulation
# ==============================================================================

DECK = """buffer loop gain by double injection
.include {header}
.include {netlist}
{probe}
vdd      vdd      0        {vdd}
ven      en       0        {vdd}
vtank    tank     0        dc 0.65
rtank    tank     in       100
xdut     in out en vdd 0 {gate} {brk} {probe_cell}
cload    out      0        25f
vinj     {brk} {gate}      dc 0 ac 1
iinj     0        {gate}   dc 0 ac 0
.save v({gate}) v({brk}) i(vinj)

.control
set num_threads=1
set wr_singlescale
op
ac dec {points} {fstart} {fstop}
let vl_re = real(v({gate}))
let vl_im = imag(v({gate}))
let vr_re = real(v({brk}))
let vr_im = imag(v({brk}))
wrdata {voltage_file} vl_re vl_im vr_re vr_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec {points} {fstart} {fstop}
let ir_re = -real(i(vinj))
let ir_im = -imag(i(vinj))
wrdata {current_file} ir_re ir_im
.endc
.end
"""


def write_deck(folder, header, netlist, probe, vdd, points=40, fstart=1e3, fstop=1e11,
               gate_node=GATE_NODE, break_node=BREAK_NODE, stem="loop"):
    voltage_file = os.path.join(folder, f"{stem}_voltage.dat")
    current_file = os.path.join(folder, f"{stem}_current.dat")
    deck = DECK.format(header=header, netlist=netlist, probe=probe, vdd=vdd,
                       gate=gate_node, brk=break_node, probe_cell=PROBE_CELL,
                       points=points, fstart=fstart, fstop=fstop,
                       voltage_file=voltage_file, current_file=current_file)
    path = os.path.join(folder, f"buffer_{stem}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, voltage_file, current_file


# ==============================================================================
# AC data and Tian's formula
# ==============================================================================

def tian_loop_gain(v_left, v_right, i_right, i_inject=1.0):
    """Loop gain from the two injections.

    v_left, v_right: voltages on the returning side and on the gate side of the
    series source, voltage run. i_right: current from the probe into the gate
    side, current run. The loop gain is positive at DC for negative feedback.
    """
    i_left = i_inject - i_right
    t_voltage = -v_left / v_right
    t_current = i_left / i_right
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_from_files(voltage_file, current_file):
    voltage = read_columns(voltage_file, 4)
    current = read_columns(current_file, 2)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise LoopError("the two AC runs have different frequency points")
    v_left = voltage[:, 1] + 1j * voltage[:, 2]
    v_right = voltage[:, 3] + 1j * voltage[:, 4]
    i_right = current[:, 1] + 1j * current[:, 2]
    return voltage[:, 0], tian_loop_gain(v_left, v_right, i_right)


def phase_margin(freq, loop):
    """Phase margin in degrees and unity-gain frequency in Hz."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz, no unity crossing")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls to unity")
    k = below[0]
    log_f = np.log10(freq[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    log_ugf = log_f[0] + (0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_ugf = np.interp(log_ugf, np.log10(freq), phase)
    return 180 + np.degrees(phase_ugf), 10 ** log_ugf


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        header, netlist, folder, vdd = command_environment()
    except BenchError as error:
        print(f"buffer_loop: {error}", file=sys.stderr)
        return 2

    figures = {}
    try:
        with open(netlist) as handle:
            text = handle.read()
        for gate_node, suffix in LOOPS:
            probe, _ = break_loop(text, gate_node=gate_node, break_node=f"{gate_node}_break")
            deck, voltage_file, current_file = write_deck(
                folder, header, netlist, probe, vdd, gate_node=gate_node,
                break_node=f"{gate_node}_break", stem=f"loop{suffix}")
            run_ngspice(deck, folder, (voltage_file, current_file))
            freq, loop = loop_from_files(voltage_file, current_file)
            margin, ugf = phase_margin(freq, loop)
            figures[f"pm{suffix}_deg"] = margin
            figures[f"ugf{suffix}_mhz"] = ugf / 1e6
    except (BenchError, OSError) as error:
        print(f"buffer_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
