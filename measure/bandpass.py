import math

import numpy as np

from .response import gain_db
from .samples import paired


def centre_frequency(freq, h):
    """Frequency where the phase of a band-pass response h has fallen 90 degrees from its low-frequency value.

    Below the band the response rises as s, so its phase there is an odd multiple of 90 degrees: the one
    nearest the highest phase of the sweep. The lowest frequency is not taken, since the series
    capacitor's dc leak turns the phase there by up to about 50 degrees at the smallest c5.
    """
    freq, h = _checked(freq, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    top = int(np.argmax(phase))
    low_phase = 180 * round((phase[top] - 90) / 180) + 90
    if abs(phase[top] - low_phase) > 45:
        raise ValueError(f"phase reaches only {phase[top]:.1f} degrees, too far from a rising slope to tell "
                         "its low-frequency value")
    shift = phase - low_phase
    below = top + np.flatnonzero(shift[top:] <= -90)
    if len(below) == 0:
        raise ValueError(f"phase falls only {-shift[top:].min():.1f} degrees, never 90")
    index = below[0]
    low, high = math.log(freq[index - 1]), math.log(freq[index])
    fraction = (-90 - shift[index - 1]) / (shift[index] - shift[index - 1])
    return math.exp(low + fraction * (high - low))


def peak_gain_db(freq, h):
    """Largest gain of the sweep in dB; the peak must lie inside it, not at either end."""
    freq, h = _checked(freq, h)
    magnitude = np.abs(h)
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise ValueError(f"gain is largest at the end of the sweep, {freq[top]:.4g} Hz, so no peak is inside it")
    return 20 * math.log10(magnitude[top])


def rejection_db(freq, h, at):
    """How far the gain at `at` lies below the peak, in dB."""
    return peak_gain_db(freq, h) - gain_db(freq, h, at)


def _checked(freq, h):
    freq, h = paired(freq, h, "frequency", "response", 3, complex)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    return freq, h
