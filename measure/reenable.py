# ==============================================================================
# reenable.py    Settling after each enable edge of the burst pattern
# ==============================================================================

import argparse
import sys

import numpy as np

from . import signal
from .startup import SUPPLY, TANKS, Unsettled, settled_within, window_amplitudes
from .waves import MeasureError, add_record_argument, read_table, record_path, report

NS = 1e-9

# ------------------------------------------------------------------------------
# Schedule of benches/reenable.sp
# ------------------------------------------------------------------------------
# name           rising edge   fall of en
JUDGED = (
    ("first",        0 * NS,    400 * NS),
    ("gap300",     700 * NS,    900 * NS),
    ("after_burst", 1140 * NS, 1340 * NS),
)
SHORT_BURST = (1000 * NS, 1040 * NS)
END = 1340 * NS

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
FINAL = (380 * NS, 400 * NS)
AMPLITUDE_AT = 100 * NS


def inside(crossings, begin, finish):
    return crossings[(crossings >= begin) & (crossings <= finish)]


def final_values(time, tanks, crossings):
    """Tank I frequency and each tank's cycle amplitude over the final window."""
    first = JUDGED[0]
    crossings = [inside(edges, first[1], first[2]) for edges in crossings]
    frequency = signal.window_mean_frequency(crossings[0], *FINAL)
    return frequency, window_amplitudes(time, tanks, crossings, *FINAL)


def burst_settle(time, tanks, crossings, edge, fall, frequency, amplitudes):
    """Time after edge from which every bound holds until fall; the burst's length if none does."""
    crossings = [inside(edges, edge, fall) for edges in crossings]
    if len(crossings[0]) <= 8 or len(crossings[1]) < 2:
        return fall - edge
    try:
        return settled_within(time, tanks, crossings, frequency, amplitudes) - edge
    except Unsettled:
        return fall - edge


def amplitude_share(time, tanks, amplitudes, begin, finish):
    """Least share of final of half the peak-to-peak tank value from begin to finish."""
    shares = []
    for record, final in zip(tanks, amplitudes):
        span = (time >= begin) & (time <= finish)
        if np.count_nonzero(span) < 4:
            raise MeasureError(f"fewer than 4 samples from {begin / NS:.1f} to {finish / NS:.1f} ns")
        shares.append(float(np.ptp(record[span])) / 2 / final)
    return min(shares)


def reenable_figures(table):
    time = table["time"]
    if time[0] > 0.0 or time[-1] < END * 0.999:
        raise MeasureError(f"record covers {time[0] / NS:.1f} to {time[-1] / NS:.1f} ns, "
                           f"not every burst from 0 to {END / NS:.0f} ns")
    tanks = (table["v(xdut.ip)"] - table["v(xdut.in)"], table["v(xdut.qp)"] - table["v(xdut.qn)"])
    crossings = [signal.rising_crossings(time, record) for record in tanks]
    frequency, amplitudes = final_values(time, tanks, crossings)
    period = 1.0 / frequency

    # settling and amplitude of each judged edge
    settles, shares = {}, {}
    for name, edge, fall in JUDGED:
        settles[name] = burst_settle(time, tanks, crossings, edge, fall, frequency, amplitudes) / NS
        moment = edge + AMPLITUDE_AT
        shares[name] = amplitude_share(time, tanks, amplitudes, moment - period / 2, moment + period / 2)

    # the short burst only sets up the edge after it
    fall = SHORT_BURST[1]
    short_share = amplitude_share(time, tanks, amplitudes, fall - period, fall)

    figures = {"settle_ns": max(settles.values())}
    figures.update({f"settle_{name}_ns": value for name, value in settles.items()})
    figures.update({f"amp_100_{name}_pct": 100.0 * value for name, value in shares.items()})
    figures.update({
        "short_burst_amp_pct": 100.0 * short_share,
        "f_final_ghz": frequency / 1e9,
        "tank_amp_v": min(amplitudes),
        "power_mw": 1e3 * signal.time_mean(time, table[SUPPLY], *FINAL),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling after each enable of the burst pattern")
    add_record_argument(parser, "reenable.dat")
    arguments = parser.parse_args(argv)

    def compute():
        record = record_path(arguments.record, "reenable.dat")
        return reenable_figures(read_table(record, ("time",) + TANKS + (SUPPLY,)))

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
