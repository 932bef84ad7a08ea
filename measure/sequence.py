# ==============================================================================
# sequence.py    Phase order after wrong-order starts
# ==============================================================================

import argparse
import sys

from .startup import OUTPUTS, output_lag
from .waves import MeasureError, add_record_argument, read_table, record_path, report

NS = 1e-9

# 10 ns windows ending 105 ns after each enable edge (at 0 and 125 ns)
FIRST = (95 * NS, 105 * NS)
AGAIN = (220 * NS, 230 * NS)


def sequence_figures(table):
    if table["time"][-1] < AGAIN[1] * 0.999:
        raise MeasureError(f"record ends at {table['time'][-1] / NS:.1f} ns, before {AGAIN[1] / NS:.0f} ns")
    return {
        "q_lag_100_deg": output_lag(table, *FIRST),
        "q_lag_final_deg": output_lag(table, *AGAIN),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase order figures")
    add_record_argument(parser, "sequence.dat")
    arguments = parser.parse_args(argv)
    record = record_path(arguments.record, "sequence.dat")
    return report(lambda: sequence_figures(read_table(record, ("time",) + OUTPUTS)))


if __name__ == "__main__":
    sys.exit(main())
