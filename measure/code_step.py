# ==============================================================================
# code_step.py    Array settling after a code change while running
# ==============================================================================

import argparse
import sys

import numpy as np

from . import signal
from .startup import AMPLITUDE_SHARE, FREQUENCY_ERROR, settled_from
from .waves import MeasureError, add_record_argument, read_table, record_path, report

NS = 1e-9
TANKS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")

# last 20 ns of the record
FINAL_SPAN = 20 * NS
# the record must run this long before the step
BEFORE_SPAN = 20 * NS


def step_figures(table, step):
    """Frequencies before and after a code step at `step` seconds, and the time
    after the step from which tank I's frequency stays within 1% of its final
    value and both tanks' cycle amplitudes within 90% of theirs."""
    time = table["time"]
    end = time[-1]
    if not BEFORE_SPAN <= step <= end - FINAL_SPAN - BEFORE_SPAN:
        raise MeasureError(f"step at {step / NS:.1f} ns leaves too little record on one side")
    final_window = (end - FINAL_SPAN, end)
    tank_i = table["v(xdut.ip)"] - table["v(xdut.in)"]
    tank_q = table["v(xdut.qp)"] - table["v(xdut.qn)"]
    crossings_i = signal.rising_crossings(time, tank_i)
    crossings_q = signal.rising_crossings(time, tank_q)

    before = signal.window_mean_frequency(crossings_i, step - BEFORE_SPAN, step)
    final = signal.window_mean_frequency(crossings_i, *final_window)

    start, _, frequency = signal.frequency_track(crossings_i)
    after = start >= step
    latest = settled_from(start[after], np.abs(frequency[after] - final) <= FREQUENCY_ERROR * final,
                          "tank I frequency")
    for name, record, crossings in (("I", tank_i, crossings_i), ("Q", tank_q, crossings_q)):
        centres, amplitudes = signal.cycle_amplitudes(time, record, crossings)
        last = (centres >= final_window[0]) & (centres <= final_window[1])
        if not last.any():
            raise MeasureError(f"no whole tank {name} cycle in the final window")
        final_amplitude = float(amplitudes[last].mean())
        after = centres >= step
        good = amplitudes[after] >= AMPLITUDE_SHARE * final_amplitude
        latest = max(latest, settled_from(centres[after], good, f"tank {name} amplitude"))

    return {
        "f_before_ghz": before / 1e9,
        "f_after_ghz": final / 1e9,
        "step_pct": 100.0 * (final - before) / before,
        "array_settle_ns": (latest - step) / NS,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="array settling after a code step")
    add_record_argument(parser, "code_step.dat")
    parser.add_argument("--step-ns", type=float, required=True, help="time of the code step in ns")
    arguments = parser.parse_args(argv)

    def compute():
        path = record_path(arguments.record, "code_step.dat")
        return step_figures(read_table(path, ("time",) + TANKS), arguments.step_ns * NS)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
