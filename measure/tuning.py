# ==============================================================================
# tuning.py    Coverage figures of the tuning bench
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from . import signal
from .waves import MeasureError, read_table, report

NS = 1e-9
CODES = (0, 1, 2, 3)
POINTS = (0, 1, 2)
BAND = (2.4e9, 2.6e9)
WINDOW = 10 * NS


def point_figures(table):
    """Steady frequency and control voltage over the last 10 ns of one point."""
    time = table["time"]
    finish = time[-1]
    crossings = signal.rising_crossings(time, table["v(xdut.ip)"] - table["v(xdut.in)"])
    frequency = signal.window_mean_frequency(crossings, finish - WINDOW, finish)
    vctrl = signal.time_mean(time, table["v(vctrl)"], finish - WINDOW, finish)
    return frequency, vctrl


def uncovered(ranges, band=BAND):
    """Width of band that no (low, high) range reaches."""
    edges = sorted((max(low, band[0]), min(high, band[1])) for low, high in ranges
                   if high > band[0] and low < band[1])
    covered, reach = 0.0, band[0]
    for low, high in edges:
        if high <= reach:
            continue
        covered += high - max(low, reach)
        reach = high
    return (band[1] - band[0]) - covered


def coverage_figures(points):
    """points: {(code, index): (frequency, vctrl)} for every code and index."""
    missing = [key for key in ((c, p) for c in CODES for p in POINTS) if key not in points]
    if missing:
        raise MeasureError(f"missing tuning points {missing}")
    figures, ranges = {}, []
    for code in CODES:
        ordered = sorted((points[(code, index)][1], points[(code, index)][0]) for index in POINTS)
        vctrls = np.array([v for v, _ in ordered])
        frequencies = np.array([f for _, f in ordered])
        if np.any(np.diff(vctrls) <= 0):
            raise MeasureError(f"code {code}: control voltages are not distinct")
        steps = np.diff(frequencies)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise MeasureError(f"code {code}: frequency is not monotonic in vctrl "
                               f"({', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz)")
        ranges.append((frequencies.min(), frequencies.max()))
        for index in POINTS:
            frequency, vctrl = points[(code, index)]
            figures[f"f_c{code}_v{index}_ghz"] = frequency / 1e9
            figures[f"vctrl_c{code}_v{index}"] = vctrl
    low = min(r[0] for r in ranges)
    high = max(r[1] for r in ranges)
    head = {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "gap_mhz": uncovered(ranges) / 1e6,
    }
    head.update(figures)
    return head


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning coverage figures")
    parser.add_argument("folder", nargs="?", help="folder of tuning_cC_vP.dat (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        points = {}
        for code in CODES:
            for index in POINTS:
                path = os.path.join(folder, f"tuning_c{code}_v{index}.dat")
                table = read_table(path, ("time", "v(xdut.ip)", "v(xdut.in)", "v(vctrl)"))
                points[(code, index)] = point_figures(table)
        return coverage_figures(points)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
