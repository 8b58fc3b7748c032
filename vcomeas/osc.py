"""Frequency, amplitude and start-up time of a differential oscillation."""

from bisect import bisect_left, bisect_right

from .wave import MeasureError


def window(time, value, start, stop):
    """Samples with start <= time <= stop."""
    first = bisect_left(time, start)
    last = bisect_right(time, stop)
    if last - first < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return time[first:last], value[first:last]


def rising_crossings(time, value, level=0.0):
    """Interpolated times at which value rises through level."""
    crossings = []
    for index in range(1, len(time)):
        before = value[index - 1] - level
        after = value[index] - level
        if before < 0.0 <= after:
            share = -before / (after - before)
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return crossings


def frequency(time, value, start, stop, min_cycles=3):
    """Mean frequency over whole cycles inside the window, from rising zero crossings."""
    span_time, span_value = window(time, value, start, stop)
    crossings = rising_crossings(span_time, span_value)
    if len(crossings) < min_cycles + 1:
        raise MeasureError(
            f"{len(crossings)} rising crossings between {start:.4g} and {stop:.4g} s, "
            f"need {min_cycles + 1}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def amplitude(time, value, start, stop):
    """Peak amplitude, half the peak-to-peak value inside the window."""
    _, span_value = window(time, value, start, stop)
    return (max(span_value) - min(span_value)) / 2.0


def envelope(time, value):
    """Peak magnitude of each half cycle, with the time at which it occurs."""
    peaks = []
    best_time, best = None, 0.0
    sign = value[0] >= 0.0
    for sample_time, sample in zip(time, value):
        if (sample >= 0.0) != sign:
            if best_time is not None:
                peaks.append((best_time, best))
            best_time, best = None, 0.0
            sign = sample >= 0.0
        if abs(sample) >= best:
            best_time, best = sample_time, abs(sample)
    return peaks


def settle_time(time, value, final, share=0.9, start=0.0):
    """First time after start at which a half-cycle peak reaches share of final."""
    if final <= 0.0:
        raise MeasureError(f"final amplitude {final:.4g} is not positive")
    for peak_time, peak in envelope(time, value):
        if peak_time >= start and peak >= share * final:
            return peak_time
    raise MeasureError(f"the swing never reached {share:.0%} of {final:.4g} V")


def kick(time, value, start, stop, low, high):
    """Largest differential voltage in the kick window, checked against [low, high]."""
    _, span_value = window(time, value, start, stop)
    got = max(abs(sample) for sample in span_value)
    if not low <= got <= high:
        raise MeasureError(f"start imbalance {got * 1e3:.3f} mV is outside "
                           f"{low * 1e3:.2f} to {high * 1e3:.2f} mV")
    return got


def value_at(time, value, moment):
    """Linear interpolation of value at moment, which must lie inside the samples."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the samples")
    index = bisect_left(time, moment)
    if time[index] == moment:
        return value[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + share * (value[index] - value[index - 1])
