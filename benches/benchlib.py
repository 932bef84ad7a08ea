# ==============================================================================
# benchlib.py    Netlist surgery, ngspice runs and wrdata files for bench commands
# ==============================================================================
"""Shared by the bench commands (buffer_loop.py, loop_gain.py), which copy a
leaf cell's netlist into a probe cell, run ngspice on their own decks and read
back the tables that the decks write, and by the benches that read the model
cards (model.py, bandsel_bench.py)."""

import os
import re
import subprocess

import numpy as np


class BenchError(Exception):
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
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def extract_subckt(text, name):
    """Lines of subcircuit `name`, .subckt and .ends included."""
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
                raise BenchError(f"nested .subckt inside {name}")
    if body is None:
        raise BenchError(f"subcircuit {name} not found")
    raise BenchError(f"subcircuit {name} has no .ends")


def mos_terminals(words):
    """(drain, gate, source, bulk, model) of a MOS instance, or None for R, C, L
    and subcircuits that are not MOS models."""
    name = words[0].lower()
    if name[0] in "rcl":
        return None
    if name[0] not in "mx":
        raise BenchError(f"unexpected line: {' '.join(words)}")
    nodes = [w for w in words[1:] if "=" not in w]
    if len(nodes) < 2:
        raise BenchError(f"cannot parse instance: {' '.join(words)}")
    if "fet" not in nodes[-1].lower():
        return None
    if len(nodes) != 5:
        raise BenchError(f"MOS instance without four terminals: {' '.join(words)}")
    return tuple(nodes)


# ==============================================================================
# ngspice
# ==============================================================================

def run_ngspice(deck, folder, outputs):
    """Run one deck in batch mode in `folder`, raising on any error.

    The files named in `outputs` are removed first, so a stale table is never
    read. The log goes beside the deck, and is also returned."""
    deck = os.path.abspath(deck)
    for name in outputs:
        stale = os.path.join(folder, name)
        if os.path.exists(stale):
            os.remove(stale)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = os.path.splitext(deck)[0] + ".log"
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on "
                         f"{os.path.basename(deck)}, see {os.path.basename(log_path)}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors: 0" not in line.lower():
            raise BenchError(f"ngspice reported: {line.strip()}")
    return log


def read_columns(path, count):
    """A wrdata file of `count` vectors on one rising scale, as rows of
    scale and values."""
    if not os.path.exists(path):
        raise BenchError(f"missing output {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if len(values) != count + 1:
                raise BenchError(f"{path}:{number}: expected {count + 1} columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: scale does not increase")
    return data


# ==============================================================================
# Model cards
# ==============================================================================
# The cards of model/cards/, read by the model bench and the band-select
# testbench around the model

def parse_card(text):
    """Parameters of the one .model card in text, as floats."""
    joined = re.sub(r"\n\+", " ", "\n".join(line for line in text.splitlines()
                                          if not line.lstrip().startswith("*")))
    models = re.findall(r"^\s*\.model\s+(\S+)\s+(\S+)\s*\(?(.*?)\)?\s*$", joined,
                        re.MULTILINE | re.IGNORECASE)
    if len(models) != 1:
        raise BenchError(f"expected one .model card, found {len(models)}")
    name, kind, body = models[0]
    parameters = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise BenchError(f"card {name}: {key}={value} is not a number") from None
    return name, kind, parameters


# ==============================================================================
# signoff's environment
# ==============================================================================

def command_environment():
    """Header, netlist, run folder and supply that signoff gives a bench command."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
