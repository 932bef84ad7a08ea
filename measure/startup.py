# ==============================================================================
# startup.py    Figures of the start-up, quadrature and sequence benches
# ==============================================================================

import argparse
import os
import sys

from . import signal
from .waves import MeasureError, env_float, read_table, report

NS = 1e-9
TANKS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")
OUTPUTS = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
SUPPLY = "psup"

# ------------------------------------------------------------------------------
# Windows, seconds after enable
# ------------------------------------------------------------------------------
SETTLED = 100 * NS
FINAL = (180 * NS, 200 * NS)


def output_lag(table, begin, finish):
    time = table["time"]
    in_phase = signal.rising_crossings(time, table["v(out_ip)"] - table["v(out_in)"])
    quadrature = signal.rising_crossings(time, table["v(out_qp)"] - table["v(out_qn)"])
    return signal.phase_lag_deg(in_phase, quadrature, begin, finish)


def startup_figures(table, vdd):
    time = table["time"]
    if time[-1] < FINAL[1] * 0.999:
        raise MeasureError(f"record ends at {time[-1] / NS:.1f} ns, before {FINAL[1] / NS:.0f} ns")
    tank_i = table["v(xdut.ip)"] - table["v(xdut.in)"]
    tank_q = table["v(xdut.qp)"] - table["v(xdut.qn)"]
    crossings_i = signal.rising_crossings(time, tank_i)
    crossings_q = signal.rising_crossings(time, tank_q)

    # frequency
    final = signal.window_mean_frequency(crossings_i, *FINAL)
    error = signal.worst_frequency_error(crossings_i, final, SETTLED, FINAL[0])

    # amplitude
    least_share, finals = None, []
    for record, crossings in ((tank_i, crossings_i), (tank_q, crossings_q)):
        centres, amplitudes = signal.cycle_amplitudes(time, record, crossings)
        last = (centres >= FINAL[0]) & (centres <= FINAL[1])
        late = (centres >= SETTLED) & (centres <= FINAL[1])
        if not last.any() or not late.any():
            raise MeasureError("no whole tank cycle in the amplitude windows")
        final_amplitude = float(amplitudes[last].mean())
        finals.append(final_amplitude)
        share = float(amplitudes[late].min()) / final_amplitude
        least_share = share if least_share is None else min(least_share, share)
    imbalance = abs(finals[0] - finals[1]) / (0.5 * (finals[0] + finals[1]))

    # outputs
    period = 1.0 / final
    swing = min(signal.window_peak_to_peak(time, table[name], SETTLED, FINAL[1], period)
                for name in OUTPUTS)

    return {
        "q_lag_deg": output_lag(table, *FINAL),
        "f_err_pct": 100.0 * abs(error),
        "amp_pct": 100.0 * least_share,
        "swing_pct": 100.0 * swing / vdd,
        "power_mw": 1e3 * signal.time_mean(time, table[SUPPLY], *FINAL),
        "imbalance_pct": 100.0 * imbalance,
        "f_final_ghz": final / 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures")
    parser.add_argument("record", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--quadrature", action="store_true", help="print q_err_deg only")
    arguments = parser.parse_args(argv)

    def compute():
        record = arguments.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
        vdd = arguments.vdd if arguments.vdd is not None else env_float("SIGNOFF_VDD")
        figures = startup_figures(read_table(record, ("time",) + TANKS + OUTPUTS + (SUPPLY,)), vdd)
        if arguments.quadrature:
            return {"q_err_deg": figures["q_lag_deg"] - 90.0}
        return figures

    return report(compute)

if __name__ == "__main__":
    sys.exit(main())
