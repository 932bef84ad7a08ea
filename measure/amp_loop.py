# ==============================================================================
# amp_loop.py    Phase margin of the amplitude loop from a target step
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from . import signal
from .waves import MeasureError, add_record_argument, read_table, record_path, report

NS = 1e-9
TANK = ("v(xdut.ip)", "v(xdut.in)")

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
BEFORE_SPAN = 20 * NS
FINAL_SPAN = 30 * NS

# cycles in the running mean that takes the ripple off the cycle amplitudes
SMOOTHING = 8

# A step that moves the amplitude by less than this share is not read, since
# the loop is then open or stuck and the overshoot would be noise.
LEAST_STEP = 0.01

# share of the step by which the amplitude may move in the window before it
UNSTEADY = 0.25

# end of that window before the step, clear of the running mean's reach
GUARD = 5 * NS


def damping_of(overshoot):
    """Damping ratio of a second-order step response with this overshoot share."""
    if overshoot <= 0.0:
        return 1.0
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def phase_margin_deg(damping):
    """Phase margin of an integrator and one pole whose closed loop has this damping."""
    crossover = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan2(2 * damping, crossover))


def step_figures(table, step):
    """Overshoot of tank I's cycle amplitude after a target step at `step` seconds,
    the damping and phase margin it implies, and the step's size."""
    time = table["time"]
    end = time[-1]
    if not BEFORE_SPAN <= step <= end - FINAL_SPAN - BEFORE_SPAN:
        raise MeasureError(f"step at {step / NS:.1f} ns leaves too little record on one side")

    tank = table[TANK[0]] - table[TANK[1]]
    centres, amplitudes = signal.cycle_amplitudes(time, tank, signal.rising_crossings(time, tank))
    if len(amplitudes) < 4 * SMOOTHING:
        raise MeasureError(f"only {len(amplitudes)} tank cycles in the record")
    kernel = np.ones(SMOOTHING) / SMOOTHING
    amplitudes = np.convolve(amplitudes, kernel, mode="valid")
    centres = np.convolve(centres, kernel, mode="valid")
    before = (centres >= step - BEFORE_SPAN) & (centres < step)
    final = centres >= end - FINAL_SPAN
    after = centres >= step
    if not before.any() or not final.any():
        raise MeasureError("no whole tank cycle before the step or in the final window")

    start = float(amplitudes[before].mean())
    settled = float(amplitudes[final].mean())
    change = settled - start
    if abs(change) < LEAST_STEP * start:
        raise MeasureError(f"amplitude moved {100 * change / start:.2f}% after the step, "
                           f"less than {100 * LEAST_STEP:.0f}%")

    # A loop that rings or cycles before the step has no margin to read.
    steady = before & (centres < step - GUARD)
    if not steady.any():
        raise MeasureError("no whole tank cycle in the steady window before the step")
    drift = float(np.ptp(amplitudes[steady]))
    if drift > UNSTEADY * abs(change):
        raise MeasureError(f"amplitude moved {1e3 * drift:.1f} mV before the step, "
                           f"more than {100 * UNSTEADY:.0f}% of the step")

    # the extreme beyond the final value, on the side the step went
    if change > 0:
        beyond = float(amplitudes[after].max()) - settled
    else:
        beyond = settled - float(amplitudes[after].min())
    overshoot = max(beyond, 0.0) / abs(change)
    if overshoot >= 1.0:
        raise MeasureError(f"overshoot of {100 * overshoot:.0f}%: the loop rings or cycles")
    damping = damping_of(overshoot)

    return {
        "amp_before_v": start,
        "amp_after_v": settled,
        "overshoot_pct": 100.0 * overshoot,
        "pm_deg": phase_margin_deg(damping),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="amplitude loop step response")
    add_record_argument(parser, "amp_loop.dat")
    parser.add_argument("--step-ns", type=float, required=True, help="time of the target step in ns")
    arguments = parser.parse_args(argv)

    def compute():
        path = record_path(arguments.record, "amp_loop.dat")
        return step_figures(read_table(path, ("time",) + TANK), arguments.step_ns * NS)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
