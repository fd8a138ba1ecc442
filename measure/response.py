import math

import numpy as np

from .samples import paired


def pole_frequency(freq, h):
    """Frequency where the phase of h has fallen 90 degrees from its lowest-frequency value."""
    freq, h = _checked(freq, h)
    if abs(h[0]) == 0:
        raise ValueError("response is zero at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(h)))
    shift = phase - phase[0]
    below = np.flatnonzero(shift <= -90)
    if len(below) == 0:
        raise ValueError(f"phase falls only {-shift.min():.1f} degrees, never 90")
    return _log_crossing(freq, shift, below[0], -90)


def attenuation_db(freq, h, at):
    """Attenuation at `at` relative to the lowest frequency, in dB."""
    freq, h = _checked(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz is outside the sweep {freq[0]}..{freq[-1]} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("response has a zero in the sweep")
    level_db = np.interp(math.log(at), np.log(freq), 20 * np.log10(magnitude))
    return float(20 * math.log10(magnitude[0]) - level_db)


def dc_gain_db(freq, h):
    """Gain at the lowest frequency, in dB."""
    freq, h = _checked(freq, h)
    if abs(h[0]) == 0:
        raise ValueError("response is zero at the lowest frequency")
    return 20 * math.log10(abs(h[0]))


def phase_margin(freq, h, inverting):
    """Return (margin in degrees, unity-gain frequency) of a follower loop from its closed-loop response."""
    freq, h = _checked(freq, h)

    # sign at dc
    if inverting and h[0].real >= 0:
        raise ValueError(f"inverting follower has dc gain {h[0]:.3g}, expected near -1")
    if not inverting and h[0].real <= 0:
        raise ValueError(f"non-inverting follower has dc gain {h[0]:.3g}, expected near +1")

    # loop gain
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -h / (1 + h) if inverting else h / (1 - h)
    if not np.all(np.isfinite(loop)):
        raise ValueError("closed-loop gain is exactly unity, loop gain is undefined")
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise ValueError(f"loop gain is {magnitude_db[0]:.1f} dB at the lowest frequency")
    below = np.flatnonzero(magnitude_db <= 0)
    if len(below) == 0:
        raise ValueError(f"loop gain stays above unity up to {freq[-1]} Hz")
    index = below[0]

    # phase at unity
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = _log_crossing(freq, magnitude_db, index, 0)
    fraction = math.log(unity / freq[index - 1]) / math.log(freq[index] / freq[index - 1])
    phase_at_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + phase_at_unity), unity


def _log_crossing(freq, curve, index, level):
    low, high = math.log(freq[index - 1]), math.log(freq[index])
    fraction = (level - curve[index - 1]) / (curve[index] - curve[index - 1])
    return math.exp(low + fraction * (high - low))


def _checked(freq, h):
    freq, h = paired(freq, h, "frequency", "response", 2, complex)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    return freq, h
