"""Tone measurements: amplitude, THD, envelope, overshoot and dip."""

import numpy as np

from measure.waveform import MeasureError, resample


def harmonics(time, value, frequency, start, cycles, count=9):
    """Peak amplitudes of the fundamental and its harmonics up to `count`, over whole cycles."""
    points = max(256, 4 * count)
    samples = resample(time, value, frequency, start, cycles, points)
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = cycles * np.arange(1, count + 1)
    return 2.0 * np.abs(spectrum[bins])


def spectrum(time, value, frequency, start, cycles, points=64):
    """Peak amplitude of every line over whole tone cycles: (frequencies, amplitudes), DC excluded.

    The resolution is the tone frequency over `cycles`; `points` samples a cycle set the highest line.
    """
    samples = resample(time, value, frequency, start, cycles, points)
    lines = 2.0 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequencies = np.arange(len(lines)) * frequency / cycles
    return frequencies[1:], lines[1:]


def amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the fundamental."""
    return float(harmonics(time, value, frequency, start, cycles, count=1)[0])


def settled_amplitude(time, value, frequency, cycles):
    """Peak amplitude of the fundamental over the last `cycles` cycles of a record."""
    return amplitude(time, value, frequency, time[-1] - cycles / frequency, cycles)


def thd_dbc(time, value, frequency, start, cycles, count=9):
    """Total harmonic distortion, harmonics 2 to `count`, in dB below the fundamental."""
    levels = harmonics(time, value, frequency, start, cycles, count)
    if levels[0] <= 0:
        raise MeasureError("no fundamental in the THD window")
    return float(20 * np.log10(np.sqrt(np.sum(levels[1:] ** 2)) / levels[0]))


def envelope(time, value, frequency, start=None, stop=None):
    """Half the peak-to-peak swing of each whole cycle: (cycle start times, amplitudes)."""
    period = 1.0 / frequency
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("record holds no whole cycle")
    starts = start + period * np.arange(count)
    amplitudes = np.empty(count)
    for index, cycle_start in enumerate(starts):
        samples = resample(time, value, frequency, cycle_start, 1, 128)
        amplitudes[index] = 0.5 * (samples.max() - samples.min())
    return starts, amplitudes


def step_response(time, value, frequency, step_time, settle_cycles=10):
    """Peak-to-settled ratio and dip below settled, both in dB, of the envelope after a step.

    The settled level is the mean envelope over the last `settle_cycles` cycles. The dip is how far
    the envelope falls below that level after its peak (0 when it never does).
    """
    starts, amplitudes = envelope(time, value, frequency, start=step_time)
    if len(amplitudes) < settle_cycles + 2:
        raise MeasureError("too few cycles after the step to find a settled level")
    settled = amplitudes[-settle_cycles:].mean()
    if settled <= 0:
        raise MeasureError("settled envelope is zero")
    peak_index = int(np.argmax(amplitudes))
    ratio = 20 * np.log10(amplitudes[peak_index] / settled)
    lowest = amplitudes[peak_index:].min()
    dip = max(0.0, 20 * np.log10(settled / lowest))
    return float(ratio), float(dip)


def envelope_after(time, value, frequency, step_time, delay, settle_cycles=10):
    """Envelope of the cycle that starts `delay` after the step, in dB against the settled level."""
    starts, amplitudes = envelope(time, value, frequency, start=step_time)
    index = int(round(delay * frequency))
    if index >= len(amplitudes) - settle_cycles:
        raise MeasureError("the record ends before the settled cycles that follow the delay")
    settled = amplitudes[-settle_cycles:].mean()
    if settled <= 0 or amplitudes[index] <= 0:
        raise MeasureError("zero envelope after the step")
    return float(20 * np.log10(amplitudes[index] / settled))


def settling_time(starts, amplitudes, band_db, cycles):
    """Start of the first cycle after which every cycle stays within band_db of the end level.

    The end level is the mean of the last `cycles` cycles.
    """
    if len(amplitudes) < cycles + 1:
        raise MeasureError("too few cycles to find an end level")
    final = amplitudes[-cycles:].mean()
    if final <= 0:
        raise MeasureError("end level is zero")
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error > band_db)[0]
    if len(outside) == 0:
        return float(starts[0])
    last = outside[-1]
    if last >= len(amplitudes) - cycles:
        raise MeasureError("the envelope has not settled within the record")
    return float(starts[last + 1])


def largest_within(inputs, thds, limit):
    """Largest input amplitude whose THD is at or below `limit`, interpolated in log amplitude.

    The sweep must start within the limit. Where every point is within it, the largest input is returned.
    """
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, dtype=float)[order]
    thds = np.asarray(thds, dtype=float)[order]
    if thds[0] > limit:
        raise MeasureError(f"THD at the smallest input, {thds[0]:.1f} dBc, is already above {limit} dBc")
    above = np.nonzero(thds > limit)[0]
    if len(above) == 0:
        return float(inputs[-1])
    upper = above[0]
    lower = upper - 1
    fraction = (limit - thds[lower]) / (thds[upper] - thds[lower])
    return float(10 ** (np.log10(inputs[lower]) + fraction * np.log10(inputs[upper] / inputs[lower])))
