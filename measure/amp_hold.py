# ==============================================================================
# amp_hold.py    Drift of the amplitude loop's vc while en is low
# ==============================================================================

import argparse
import sys

import numpy as np

from . import signal
from .waves import MeasureError, add_record_argument, read_table, record_path, report

NS = 1e-9
VC = "v(xdut.xcore.xamp_vc)"
TANK = "tank"

# ------------------------------------------------------------------------------
# Schedule of benches/amp_hold.sp
# ------------------------------------------------------------------------------
FALL = 300 * NS
GAP = 10000 * NS
END = FALL + GAP

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
# vc carries a ripple at the tank frequency while the loop runs, so its value
# at the fall is a mean over the last 2 ns.
HELD = 2 * NS
EARLIER = 50 * NS


def hold_figures(table):
    time, vc = table["time"], table[VC]
    if time[0] > 0.0 or time[-1] < END * (1 - 1e-6):
        raise MeasureError(f"record covers {time[0] / NS:.1f} to {time[-1] / NS:.1f} ns, "
                           f"not the whole gap to {END / NS:.0f} ns")
    at_fall = signal.time_mean(time, vc, FALL - HELD, FALL)
    before = signal.time_mean(time, vc, FALL - EARLIER - HELD, FALL - EARLIER)
    at_end = float(np.interp(END, time, vc))
    running = (time >= FALL - HELD) & (time <= FALL)
    if np.count_nonzero(running) < 4:
        raise MeasureError(f"fewer than 4 samples in the {HELD / NS:.0f} ns before the fall")
    amplitude = float(np.ptp(table[TANK][running])) / 2

    # every sample of the gap, with both ends
    inner = (time > FALL) & (time < END)
    gap = np.concatenate(([np.interp(FALL, time, vc)], vc[inner], [at_end]))
    drift = at_end - at_fall
    return {
        "vc_fall_v": at_fall,
        "vc_end_v": at_end,
        "vc_drift_mv": 1e3 * drift,
        "vc_drift_abs_mv": 1e3 * abs(drift),
        "vc_drift_max_mv": 1e3 * float(np.max(np.abs(gap - at_fall))),
        "vc_last_50ns_mv": 1e3 * (at_fall - before),
        "tank_amp_v": amplitude,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="drift of vc while en is low")
    add_record_argument(parser, "amp_hold.dat")
    arguments = parser.parse_args(argv)

    def compute():
        record = record_path(arguments.record, "amp_hold.dat")
        return hold_figures(read_table(record, ("time", VC, TANK)))

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
