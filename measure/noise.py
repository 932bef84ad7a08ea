# ==============================================================================
# noise.py    Leeson estimate of phase noise from .noise
# ==============================================================================
# An estimate, not a periodic noise analysis: ngspice has none. The tank's
# equivalent noise current comes from .noise at the enabled operating point,
# the signal power and frequency from a short transient at code 2.

import math
import os
import subprocess
import sys

import numpy as np

from . import signal
from .waves import MeasureError, emit, env_float, read_table

BOLTZMANN = 1.380649e-23
LP = 2.99e-9
RS = 4.7
OFFSET = 1e6
NS = 1e-9


def leeson_dbc(noise_current, resistance, amplitude, frequency, quality, offset=OFFSET):
    """Single-sideband phase noise from the tank noise current density (A^2/Hz)."""
    power = amplitude ** 2 / (2 * resistance)
    factor_kt = noise_current * resistance / 4
    spread = 1 + (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * factor_kt / power * spread)


def tank_resistance(frequency):
    """Parallel resistance of the primary, Rs (1 + Q^2), at the oscillation."""
    quality = 2 * math.pi * frequency * LP / RS
    return RS * (1 + quality ** 2), quality


def figures(noise_current, amplitude, frequency, kelvin):
    resistance, quality = tank_resistance(frequency)
    return {
        "pn_1mhz_dbc": leeson_dbc(noise_current, resistance, amplitude, frequency, quality),
        "noise_factor": noise_current * resistance / (4 * BOLTZMANN * kelvin),
        "f0_ghz": frequency / 1e9,
        "amp_v": amplitude,
    }


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
CIRCUIT = """\
.include {header}
.include {netlist}
.param code = 2
.param vctrl_set = {{vdd/2}}
.include {root}/benches/qvco_fixture.inc
ven       en_src  0      {{vdd}}
"""

TRANSIENT = """\
noise bench: steady oscillation at code 2
{circuit}
iseed     xdut.in xdut.ip pulse(0 0.14m 50p 10p 10p 100p 1)
.save v(xdut.ip) v(xdut.in)
.control
tran 5p 60n 0 5p
set wr_singlescale
set wr_vecnames
wrdata steady.dat v(xdut.ip) v(xdut.in)
.endc
.end
"""

NOISE = """\
noise bench: tank noise current at the operating point
{circuit}
iac       xdut.in xdut.ip dc 0 ac 1
.control
noise v(xdut.ip, xdut.in) iac lin 1 {frequency} {frequency}
setplot noise1
let density = inoise_spectrum ^ 2
echo "noise_density = $&density"
.endc
.end
"""


def run_deck(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=1200)
    with open(path + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed on {name}, see {path}.log")
    return result.stdout


def parse_density(output):
    for line in output.splitlines():
        if line.startswith("noise_density = "):
            value = float(line.split("=")[1])
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"noise density {value} is not positive")
            return value
    raise MeasureError("no noise_density line in the .noise output")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        kelvin = env_float("SIGNOFF_TEMP") + 273.15
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                         f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )\n")
        circuit = CIRCUIT.format(header=header, netlist=netlist, root=os.getcwd())

        run_deck(folder, "steady.sp", TRANSIENT.format(circuit=circuit))
        table = read_table(os.path.join(folder, "steady.dat"), ("time", "v(xdut.ip)", "v(xdut.in)"))
        time, tank = table["time"], table["v(xdut.ip)"] - table["v(xdut.in)"]
        crossings = signal.rising_crossings(time, tank)
        frequency = signal.window_mean_frequency(crossings, 45 * NS, 60 * NS)
        centres, amplitudes = signal.cycle_amplitudes(time, tank, crossings)
        late = centres >= 50 * NS
        if not late.any():
            raise MeasureError("no whole cycle after 50 ns")
        amplitude = float(np.mean(amplitudes[late]))

        output = run_deck(folder, "noise.sp", NOISE.format(circuit=circuit, frequency=f"{frequency:.6g}"))
        emit(figures(parse_density(output), amplitude, frequency, kelvin))
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
