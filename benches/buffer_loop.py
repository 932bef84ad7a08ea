#!/usr/bin/env python3
# ==============================================================================
# buffer_loop.py    Buffer self-bias loop gain by double injection
# ==============================================================================
"""Tian's double injection at the first stage input of the buffer.

The loop is broken between the node that R1 and C1 drive (gin) and the gates
of M1 and M2, which move to a new node. A 0 V source in series and a 0 A source
in shunt sit at the break, so the DC path through R1 is kept. One AC run drives
the voltage source, the other the current source.
"""

import os
import re
import subprocess
import sys

import numpy as np

CELL = "buffer"
PROBE_CELL = "buffer_probe"
GATE_NODE = "gin"
BREAK_NODE = "gin_break"


class LoopError(Exception):
    pass


# ==============================================================================
# Netlist surgery
# ==============================================================================

def logical_lines(text):
    """Join SPICE continuation lines, dropping blank lines and comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def extract_subckt(text, name):
    """Return the lines of subcircuit `name`, .subckt and .ends included."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                body = [line]
        else:
            body.append(line)
            if keyword == ".ends":
                return body
            if keyword == ".subckt":
                raise LoopError(f"nested .subckt inside {name}")
    if body is None:
        raise LoopError(f"subcircuit {name} not found")
    raise LoopError(f"subcircuit {name} has no .ends")


def mos_gate_index(words):
    """Index of the gate node in an instance line, or None when not a MOS."""
    name = words[0].lower()
    if name.startswith("m"):
        return 2
    if name.startswith("x"):
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2:
            raise LoopError(f"cannot parse instance: {' '.join(words)}")
        model = nodes[-1].lower()
        if "fet" in model:
            if len(nodes) != 5:
                raise LoopError(f"MOS instance without four terminals: {' '.join(words)}")
            return 2
        return None
    if name[0] in "rcl":
        return None
    raise LoopError(f"unexpected line in {CELL}: {' '.join(words)}")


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


def write_deck(folder, header, netlist, probe, vdd, points=40, fstart=1e3, fstop=1e11):
    voltage_file = os.path.join(folder, "loop_voltage.dat")
    current_file = os.path.join(folder, "loop_current.dat")
    deck = DECK.format(header=header, netlist=netlist, probe=probe, vdd=vdd,
                       gate=GATE_NODE, brk=BREAK_NODE, probe_cell=PROBE_CELL,
                       points=points, fstart=fstart, fstop=fstop,
                       voltage_file=voltage_file, current_file=current_file)
    path = os.path.join(folder, "buffer_loop.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, voltage_file, current_file


def run_ngspice(deck, folder):
    """Run one deck in batch mode, raising on any error."""
    for stale in ("loop_voltage.dat", "loop_current.dat"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "buffer_loop.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}, see buffer_loop.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors: 0" not in line.lower():
            raise LoopError(f"ngspice reported: {line.strip()}")
    return log


# ==============================================================================
# AC data and Tian's formula
# ==============================================================================

def read_columns(path, count):
    """Read a wrdata file of `count` vectors on one frequency scale."""
    if not os.path.exists(path):
        raise LoopError(f"missing AC output {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise LoopError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if len(values) != count + 1:
                raise LoopError(f"{path}:{number}: expected {count + 1} columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: no AC data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: non-finite values")
    return data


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
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"buffer_loop: {missing} is not set", file=sys.stderr)
        return 2

    try:
        with open(netlist) as handle:
            probe, _ = break_loop(handle.read())
        deck, voltage_file, current_file = write_deck(folder, header, netlist, probe, vdd)
        run_ngspice(deck, folder)
        freq, loop = loop_from_files(voltage_file, current_file)
        margin, ugf = phase_margin(freq, loop)
    except (LoopError, OSError) as error:
        print(f"buffer_loop: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
