# ==============================================================================
# signal.py    Crossings, frequency, amplitude and phase of records
# ==============================================================================

import numpy as np

from .waves import MeasureError

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, by linear interpolation."""
    shifted = value - level
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_track(crossings, cycles=8):
    """Frequency over each run of `cycles` periods, with the run's start and end."""
    if len(crossings) <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} rising crossings")
    start = crossings[:-cycles]
    end = crossings[cycles:]
    return start, end, cycles / (end - start)


def window_mean_frequency(crossings, begin, finish, cycles=8):
    start, end, frequency = frequency_track(crossings, cycles)
    inside = (start >= begin) & (end <= finish)
    if not np.any(inside):
        raise MeasureError(f"no {cycles}-cycle run inside {begin:.3g} to {finish:.3g} s")
    return float(np.mean(frequency[inside]))


def worst_frequency_error(crossings, final, begin, finish, cycles=8):
    """Largest relative error, signed, of the frequency against final."""
    start, end, frequency = frequency_track(crossings, cycles)
    inside = (start >= begin) & (end <= finish)
    if not np.any(inside):
        raise MeasureError(f"no {cycles}-cycle run inside {begin:.3g} to {finish:.3g} s")
    error = (frequency[inside] - final) / final
    return float(error[np.argmax(np.abs(error))])


def cycle_amplitudes(time, value, crossings):
    """Half the peak-to-peak value of each cycle between rising crossings."""
    centres, amplitudes = [], []
    for first, second in zip(crossings[:-1], crossings[1:]):
        amplitudes.append(_span(time, value, first, second) / 2)
        centres.append((first + second) / 2)
    return np.array(centres), np.array(amplitudes)


def _span(time, value, begin, finish):
    low, high = np.searchsorted(time, [begin, finish], side="left")
    if high - low < 4:
        raise MeasureError("fewer than 4 samples in a cycle")
    return float(np.ptp(value[low:high]))


def window_peak_to_peak(time, value, begin, finish, period):
    """Least peak-to-peak value over whole periods from begin to finish."""
    count = int((finish - begin) / period)
    if count < 1:
        raise MeasureError("window shorter than one period")
    least = None
    for index in range(count):
        start = begin + index * period
        swing = _span(time, value, start, start + period)
        least = swing if least is None else min(least, swing)
    return least


def time_mean(time, value, begin, finish):
    inside = (time >= begin) & (time <= finish)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples inside {begin:.3g} to {finish:.3g} s")
    span = time[inside]
    return float(_trapezoid(value[inside], span) / (span[-1] - span[0]))


def phase_lag_deg(reference, lagging, begin, finish):
    """Mean delay of the next lagging crossing after each reference one, in degrees of its period."""
    inside_reference = np.count_nonzero((reference >= begin) & (reference <= finish))
    inside_lagging = np.count_nonzero((lagging >= begin) & (lagging <= finish))
    if abs(inside_reference - inside_lagging) > 1:
        raise MeasureError(f"{inside_lagging} lagging against {inside_reference} reference crossings: "
                           "the signals do not run at one frequency")
    lags = []
    for first, second in zip(reference[:-1], reference[1:]):
        if first < begin or second > finish:
            continue
        later = lagging[lagging >= first]
        if len(later) == 0:
            raise MeasureError("no lagging crossing after a reference crossing")
        lags.append(360.0 * (later[0] - first) / (second - first))
    if not lags:
        raise MeasureError(f"no whole reference cycle inside {begin:.3g} to {finish:.3g} s")
    angle = np.deg2rad(lags)
    mean = np.rad2deg(np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    return float(mean % 360.0)


def running_mean(time, value, window, centres):
    """Mean of value over window, centred on each of centres, from the running integral."""
    if np.any(centres - window / 2 < time[0]) or np.any(centres + window / 2 > time[-1]):
        raise MeasureError("running-mean window reaches outside the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    upper = np.interp(centres + window / 2, time, integral)
    lower = np.interp(centres - window / 2, time, integral)
    return (upper - lower) / window


def share_above(time, value, level, begin, finish):
    """Share of begin to finish during which value lies above level, by linear interpolation."""
    if begin < time[0] or finish > time[-1] or finish <= begin:
        raise MeasureError(f"window {begin:.3g} to {finish:.3g} s is not inside the record")
    inner = (time > begin) & (time < finish)
    span = np.concatenate(([begin], time[inner], [finish]))
    shifted = np.interp(span, time, value) - level
    first, second = shifted[:-1], shifted[1:]
    width = np.diff(span)
    above = np.where((first >= 0) & (second >= 0), width, 0.0)
    rising = (first < 0) & (second >= 0)
    falling = (first >= 0) & (second < 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(rising, second / (second - first), np.where(falling, first / (first - second), 0.0))
    above = above + np.where(rising | falling, part * width, 0.0)
    return float(above.sum() / (finish - begin))
