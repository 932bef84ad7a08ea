# ==============================================================================
# bias_settle.py    Settling and junction figures of the bias nodes
# ==============================================================================

import argparse
import sys

import numpy as np

from . import signal
from .waves import MeasureError, add_record_argument, env_float, read_table, record_path, report

NS = 1e-9

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------
# Junction kinds, and the figure that each one's forward bias feeds
JUNCTIONS = {
    "p+ in n-well": "high",
    "n+ in p-substrate": "low",
    "none": None,
}

# node                          figure name         junction
NODES = (
    ("xdut.xcore.vbias",         "bias_line",        "p+ in n-well"),
    ("xdut.xcore.xcorei_pg",     "core_i_gate",      "none"),
    ("xdut.xcore.xcoreq_pg",     "core_q_gate",      "none"),
    ("xdut.xcore.xvari_gp",      "varactor_i_p",     "none"),
    ("xdut.xcore.xvari_gn",      "varactor_i_n",     "none"),
    ("xdut.xcore.xvarq_gp",      "varactor_q_p",     "none"),
    ("xdut.xcore.xvarq_gn",      "varactor_q_n",     "none"),
    ("xdut.xcore.xbanki_sw0p",   "bank_i_bit0_p",    "n+ in p-substrate"),
    ("xdut.xcore.xbanki_sw0n",   "bank_i_bit0_n",    "n+ in p-substrate"),
    ("xdut.xcore.xbanki_sw1p",   "bank_i_bit1_p",    "n+ in p-substrate"),
    ("xdut.xcore.xbanki_sw1n",   "bank_i_bit1_n",    "n+ in p-substrate"),
    ("xdut.xcore.xbankq_sw0p",   "bank_q_bit0_p",    "n+ in p-substrate"),
    ("xdut.xcore.xbankq_sw0n",   "bank_q_bit0_n",    "n+ in p-substrate"),
    ("xdut.xcore.xbankq_sw1p",   "bank_q_bit1_p",    "n+ in p-substrate"),
    ("xdut.xcore.xbankq_sw1n",   "bank_q_bit1_n",    "n+ in p-substrate"),
)

# ------------------------------------------------------------------------------
# Windows and bands
# ------------------------------------------------------------------------------
FINAL = (180 * NS, 200 * NS)
WINDOW = 2 * NS
GRID = 10e-12
BAND = 0.1
FLOOR = 0.1


def column(node):
    return f"v({node})"


def settle_time(time, value, vdd):
    """Time after which the running mean stays within the band around the final value."""
    final = signal.time_mean(time, value, *FINAL)
    band = max(BAND * abs(final), FLOOR * vdd / 2)
    grid = np.arange(time[0] + WINDOW / 2, time[-1] - WINDOW / 2, GRID)
    mean = signal.running_mean(time, value, WINDOW, grid)
    outside = np.nonzero(np.abs(mean - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(grid) - 1:
        raise MeasureError("running mean is outside the band at the end of the record")
    return float(grid[outside[-1] + 1])


def first_window(table):
    """The part of a longer record up to the end of the final window, cut there
    with a point interpolated at that time, as a record that stops there ends:
    the reenable bench's record runs on through the burst pattern, whose first
    400 ns are the start-up bench's enable transient."""
    time = table["time"]
    end = FINAL[1]
    # a point within a part in 1e9 of the end is the end (200 * NS is not 2e-07)
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1] / NS:.3f} ns, before {end / NS:.0f} ns")
    keep = time < end * (1 - 1e-9)
    cut = {name: values[keep] for name, values in table.items()}
    for name, values in table.items():
        point = end if name == "time" else np.interp(end, time, values)
        cut[name] = np.append(cut[name], point)
    return cut


def bias_figures(table, vdd, nodes=NODES):
    time = table["time"]
    if time[-1] < FINAL[1] * 0.999:
        raise MeasureError(f"record ends at {time[-1] / NS:.1f} ns, before {FINAL[1] / NS:.0f} ns")
    head, figures = {}, {}
    settle, low, high = [], [], []
    for node, name, junction in nodes:
        if junction not in JUNCTIONS:
            raise MeasureError(f"{node}: unknown junction kind {junction!r}")
        value = table[column(node)]
        try:
            seconds = settle_time(time, value, vdd)
        except MeasureError as error:
            raise MeasureError(f"{node}: {error}") from None
        lowest = float(value[time <= FINAL[1]].min())
        highest = float(value[time <= FINAL[1]].max())
        figures[f"{name}_settle_ns"] = seconds / NS
        figures[f"{name}_low_v"] = lowest
        figures[f"{name}_high_v"] = highest
        settle.append(seconds)

        # An array node of a bit that is off swings above vdd with the tank, and
        # its n+ junction is reverse biased there, so only p+ nodes feed the high figure.
        side = JUNCTIONS[junction]
        if side == "low":
            low.append(lowest)
        elif side == "high":
            high.append(highest - vdd)

    clash = set(figures) & {"bias_settle_ns", "bias_low_v", "bias_high_v"}
    if clash:
        raise MeasureError(f"node figures {', '.join(sorted(clash))} clash with the head figures")
    head["bias_settle_ns"] = max(settle) / NS
    if low:
        head["bias_low_v"] = min(low)
    if high:
        head["bias_high_v"] = max(high)
    head.update(figures)
    return head


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias node figures")
    add_record_argument(parser, "bias_settle.dat")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--trim", action="store_true",
                        help=f"read only the first {FINAL[1] / NS:.0f} ns of a longer record")
    arguments = parser.parse_args(argv)

    def compute():
        record = record_path(arguments.record, "bias_settle.dat")
        vdd = arguments.vdd if arguments.vdd is not None else env_float("SIGNOFF_VDD")
        columns = ("time",) + tuple(column(node) for node, _, _ in NODES)
        table = read_table(record, columns)
        if arguments.trim:
            table = first_window(table)
        return bias_figures(table, vdd)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
