"""Phase and gain margins of a loop gain sampled by an .ac sweep."""

import numpy as np

from measure.waveform import MeasureError


def wrapped(phase_deg):
    return (np.asarray(phase_deg) + 180.0) % 360.0 - 180.0


def margins(frequency, gain_db, phase_deg):
    """(phase margin in deg, gain margin in dB, highest unity crossing in Hz) of a loop gain.

    The phase is that of the loop gain with its sign taken so that negative feedback reads 0 deg at
    low frequency. A loop opened inside other loops can cross unity several times, so the phase
    margin is the smallest distance from +-180 deg at any crossing. The gain margin is read at the
    first +-180 deg crossing above the highest unity crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase = wrapped(phase_deg)
    if frequency.size < 3 or not (frequency.size == gain_db.size == phase.size):
        raise MeasureError("a loop sweep needs at least three points of frequency, gain and phase")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase))):
        raise MeasureError("a loop sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("a loop sweep has a frequency column that does not rise")

    # UNITY CROSSINGS
    above = gain_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError("the loop gain never crosses unity in the sweep")
    phase_margins = []
    for index in crossings:
        share = -gain_db[index] / (gain_db[index + 1] - gain_db[index])
        step = wrapped(phase[index + 1] - phase[index])
        phase_margins.append(180.0 - abs(wrapped(phase[index] + share * step)))
        unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    last = crossings[-1]

    # GAIN MARGIN ABOVE THE LAST CROSSING
    # The wrapped phase jumps from +180 to -180 there, so a sign change between two points both
    # beyond 90 deg is the crossing.
    for index in range(last + 1, frequency.size - 1):
        first, second = phase[index], phase[index + 1]
        if abs(first) > 90 and abs(second) > 90 and (first > 0) != (second > 0):
            share = (180.0 - abs(first)) / ((180.0 - abs(first)) + (180.0 - abs(second)))
            return min(phase_margins), -(gain_db[index] + share * (gain_db[index + 1] - gain_db[index])), unity
    raise MeasureError("the phase does not reach 180 deg above the last unity crossing in the sweep")
