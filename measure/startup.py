# ==============================================================================
# startup.py    Figures of the start-up, quadrature and sequence benches
# ==============================================================================

import argparse
import sys

import numpy as np

from . import signal
from .waves import MeasureError, add_record_argument, env_float, read_table, record_path, report

NS = 1e-9
TANKS = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")
OUTPUTS = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
SUPPLY = "psup"

# ------------------------------------------------------------------------------
# Windows, seconds after enable
# ------------------------------------------------------------------------------
SETTLED = 100 * NS
FINAL = (180 * NS, 200 * NS)

# ------------------------------------------------------------------------------
# Settling bounds, as the rows read them
# ------------------------------------------------------------------------------
# The amplitude is bounded both ways, so an overshoot after enable counts as
# unsettled. amp_pct keeps the settle_amp row's one-sided reading, and
# AMPLITUDE_SHARE, its 90%, is still read by measure.code_step.
FREQUENCY_ERROR = 0.01
AMPLITUDE_ERROR = 0.1
AMPLITUDE_SHARE = 0.9


def output_lag(table, begin, finish):
    time = table["time"]
    in_phase = signal.rising_crossings(time, table["v(out_ip)"] - table["v(out_in)"])
    quadrature = signal.rising_crossings(time, table["v(out_qp)"] - table["v(out_qn)"])
    return signal.phase_lag_deg(in_phase, quadrature, begin, finish)


class Unsettled(MeasureError):
    """A bound that still does not hold at the end of the record."""


def settled_from(times, good, what):
    """Earliest of times from which every later entry is good."""
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return float(times[0])
    if bad[-1] == len(good) - 1:
        raise Unsettled(f"{what} is still outside its bound at the end of the record")
    return float(times[bad[-1] + 1])


def frequency_within(frequency, final):
    return np.abs(frequency - final) <= FREQUENCY_ERROR * final


def amplitude_within(amplitudes, final):
    return np.abs(amplitudes - final) <= AMPLITUDE_ERROR * final


def window_amplitudes(time, tanks, crossings, begin, finish):
    """Mean cycle amplitude of each tank over begin to finish."""
    finals = []
    for name, record, edges in zip(("I", "Q"), tanks, crossings):
        centres, amplitudes = signal.cycle_amplitudes(time, record, edges)
        window = (centres >= begin) & (centres <= finish)
        if not window.any():
            raise MeasureError(f"no whole tank {name} cycle from {begin / NS:.0f} to {finish / NS:.0f} ns")
        finals.append(float(amplitudes[window].mean()))
    return finals


def settled_within(time, tanks, crossings, frequency, amplitudes):
    """Time from which tank I's frequency and each tank's cycle amplitude stay within the
    bounds of frequency and of that tank's entry in amplitudes, to the end of the crossings."""
    start, _, track = signal.frequency_track(crossings[0])
    latest = settled_from(start, frequency_within(track, frequency), "tank I frequency")
    for name, record, edges, final in zip(("I", "Q"), tanks, crossings, amplitudes):
        centres, values = signal.cycle_amplitudes(time, record, edges)
        latest = max(latest, settled_from(centres, amplitude_within(values, final),
                                          f"tank {name} amplitude"))
    return latest


def settle_time(time, tanks, crossings, final):
    """Time from which tank I's frequency and both tanks' cycle amplitudes stay within bounds."""
    amplitudes = window_amplitudes(time, tanks, crossings, *FINAL)
    return settled_within(time, tanks, crossings, final, amplitudes)


def duty_cycles(table, vdd, period):
    """Share of time above vdd/2 of each output over whole periods from the final window's start."""
    count = int((FINAL[1] - FINAL[0]) / period)
    if count < 1:
        raise MeasureError("final window shorter than one period")
    finish = FINAL[0] + count * period
    return [signal.share_above(table["time"], table[name], vdd / 2, FINAL[0], finish)
            for name in OUTPUTS]


def startup_figures(table, vdd, enable=0.0):
    """Figures with times counted from the enable edge at enable seconds into the record.

    Samples before the edge stay in, so a settling time below zero says that the
    bounds held from before the edge on."""
    if not 0.0 <= enable < table["time"][-1]:
        raise MeasureError(f"enable edge at {enable / NS:.1f} ns is outside the record")
    table = dict(table, time=table["time"] - enable)
    time = table["time"]
    if time[-1] < FINAL[1] * 0.999:
        raise MeasureError(f"record ends at {time[-1] / NS:.1f} ns after enable, "
                           f"before {FINAL[1] / NS:.0f} ns")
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

    # settling
    settle = settle_time(time, (tank_i, tank_q), (crossings_i, crossings_q), final)

    # outputs
    period = 1.0 / final
    swing = min(signal.window_peak_to_peak(time, table[name], SETTLED, FINAL[1], period)
                for name in OUTPUTS)
    duties = duty_cycles(table, vdd, period)

    return {
        "q_lag_deg": output_lag(table, *FINAL),
        "f_err_pct": 100.0 * abs(error),
        "amp_pct": 100.0 * least_share,
        "swing_pct": 100.0 * swing / vdd,
        "power_mw": 1e3 * signal.time_mean(time, table[SUPPLY], *FINAL),
        "imbalance_pct": 100.0 * imbalance,
        "tank_amp_v": min(finals),
        "f_final_ghz": final / 1e9,
        "settle_ns": settle / NS,
        "duty_low_pct": 100.0 * min(duties),
        "duty_high_pct": 100.0 * max(duties),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures")
    add_record_argument(parser, "startup.dat")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--quadrature", action="store_true", help="print q_err_deg only")
    parser.add_argument("--enable-ns", type=float, default=0.0,
                        help="time of the enable edge in the record, ns (default 0)")
    arguments = parser.parse_args(argv)

    def compute():
        record = record_path(arguments.record, "startup.dat")
        vdd = arguments.vdd if arguments.vdd is not None else env_float("SIGNOFF_VDD")
        table = read_table(record, ("time",) + TANKS + OUTPUTS + (SUPPLY,))
        figures = startup_figures(table, vdd, arguments.enable_ns * NS)
        if arguments.quadrature:
            return {"q_err_deg": figures["q_lag_deg"] - 90.0}
        return figures

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
