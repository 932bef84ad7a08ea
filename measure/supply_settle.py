# ==============================================================================
# supply_settle.py    Start-up figures counted from the supply's 95% point
# ==============================================================================

import argparse
import sys

import numpy as np

from .startup import OUTPUTS, SUPPLY, TANKS, startup_figures
from .waves import MeasureError, add_record_argument, env_float, read_table, record_path, report

NS = 1e-9
SUPPLY_PIN = "v(vsupply)"
SUPPLY_SHARE = 0.95


def supply_reached(table, vdd):
    """Time at which the supply first reaches 95% of vdd, interpolated."""
    time, supply = table["time"], table[SUPPLY_PIN]
    level = SUPPLY_SHARE * vdd
    above = np.nonzero(supply >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the supply never reaches {level:.3f} V")
    first = above[0]
    if first == 0:
        raise MeasureError("the record starts with the supply already at 95%")
    share = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
    return float(time[first - 1] + share * (time[first] - time[first - 1]))


def supply_settle_figures(table, vdd):
    reached = supply_reached(table, vdd)
    figures = startup_figures(table, vdd, reached)
    return {
        "supply_95_ns": reached / NS,
        "settle_ns": figures["settle_ns"],
        "f_final_ghz": figures["f_final_ghz"],
        "amp_pct": figures["amp_pct"],
        "power_mw": figures["power_mw"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures from the supply's 95% point")
    add_record_argument(parser, "startup.dat")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    def compute():
        record = record_path(arguments.record, "startup.dat")
        vdd = arguments.vdd if arguments.vdd is not None else env_float("SIGNOFF_VDD")
        table = read_table(record, ("time",) + TANKS + OUTPUTS + (SUPPLY, SUPPLY_PIN))
        return supply_settle_figures(table, vdd)

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
