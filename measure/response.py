import math

import numpy as np

from .samples import paired


def pole_frequency(freq, h):
    """Frequency where the phase of h has fallen 90 degrees from its DC value."""
    freq, h = _checked(freq, h)
    if abs(h[0]) == 0:
        raise ValueError("response is zero at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(h)))

    # a network's gain at DC is real, so its phase there is the multiple of 180 degrees nearest the
    # lowest frequency's. Taking the lowest frequency itself would read f0 2% high from 10 kHz
    dc_phase = 180 * round(phase[0] / 180)
    if abs(phase[0] - dc_phase) > 45:
        raise ValueError(f"phase at {freq[0]:.3g} Hz is {phase[0]:.1f} degrees, too far from DC to tell its value")
    shift = phase - dc_phase
    below = np.flatnonzero(shift <= -90)
    if len(below) == 0:
        raise ValueError(f"phase falls only {-shift.min():.1f} degrees, never 90")
    return _log_crossing(freq, shift, below[0], -90)


def attenuation_db(freq, h, at):
    """Attenuation at `at` relative to the lowest frequency, in dB."""
    return dc_gain_db(freq, h) - gain_db(freq, h, at)


def gain_db(freq, h, at):
    """Gain at `at` in dB, interpolated in log frequency."""
    freq, h = _checked(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz is outside the sweep {freq[0]}..{freq[-1]} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("response has a zero in the sweep")
    return float(np.interp(math.log(at), np.log(freq), 20 * np.log10(magnitude)))


def dc_gain_db(freq, h):
    """Gain at the lowest frequency, in dB."""
    freq, h = _checked(freq, h)
    if abs(h[0]) == 0:
        raise ValueError("response is zero at the lowest frequency")
    return 20 * math.log10(abs(h[0]))


def _log_crossing(freq, curve, index, level):
    low, high = math.log(freq[index - 1]), math.log(freq[index])
    fraction = (level - curve[index - 1]) / (curve[index] - curve[index - 1])
    return math.exp(low + fraction * (high - low))


def _checked(freq, h):
    freq, h = paired(freq, h, "frequency", "response", 2, complex)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    return freq, h
