# ==============================================================================
# prescaler.py    Input cycles per prescaler output cycle
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from .waves import MeasureError, read_table, report

NS = 1e-9
PS = 1e-12
WINDOW = (100 * NS, 200 * NS)
LEAST_SWING = 0.3
LEAST_CYCLES = 4


def rising_edges(time, value, name):
    """Rising edges with hysteresis at 25% and 75% of the swing, timed at 50%."""
    low_level, high_level = float(np.min(value)), float(np.max(value))
    swing = high_level - low_level
    if swing < LEAST_SWING:
        raise MeasureError(f"{name} swings {swing:.3g} V, it does not toggle")
    low = low_level + 0.25 * swing
    middle = low_level + 0.5 * swing
    high = low_level + 0.75 * swing
    edges, armed, start = [], False, 0
    for index, sample in enumerate(value):
        if sample <= low:
            armed, start = True, index
        elif armed and sample >= high:
            # time of the last 50% crossing between the low and high levels
            segment = value[start:index + 1] - middle
            crossing = start + int(np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0][-1])
            fraction = -segment[crossing - start] / (segment[crossing - start + 1] - segment[crossing - start])
            edges.append(time[crossing] + fraction * (time[crossing + 1] - time[crossing]))
            armed = False
    return np.array(edges)


def divide_figures(table, window=WINDOW):
    """Input rising edges between consecutive output rising edges inside window."""
    time = table["time"]
    begin, finish = window
    if time[0] > begin + PS or time[-1] < finish - PS:
        raise MeasureError(f"record covers {time[0]:.3g} to {time[-1]:.3g} s, "
                           f"not {begin:.3g} to {finish:.3g} s")
    inside = (time >= begin) & (time <= finish)
    time = time[inside]
    inputs = rising_edges(time, table["v(out_ip)"][inside], "out_ip")
    outputs = rising_edges(time, table["v(pdiv)"][inside], "pdiv")
    if len(outputs) < LEAST_CYCLES + 1:
        raise MeasureError(f"{max(len(outputs) - 1, 0)} complete pdiv cycles, "
                           f"fewer than {LEAST_CYCLES}")
    counts = np.array([np.count_nonzero((inputs >= first) & (inputs < second))
                       for first, second in zip(outputs[:-1], outputs[1:])])
    return {
        "cycles_min": int(counts.min()),
        "cycles_max": int(counts.max()),
        "output_cycles": len(counts),
        "f_in_ghz": (len(inputs) - 1) / (inputs[-1] - inputs[0]) / 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="prescaler divide ratio")
    parser.add_argument("folder", nargs="?", help="folder of prescaler.dat (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        path = os.path.join(folder, "prescaler.dat")
        return divide_figures(read_table(path, ("time", "v(out_ip)", "v(pdiv)")))

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
