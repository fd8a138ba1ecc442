import math
from pathlib import Path

import numpy as np

from . import blocks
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


def output_inductance(folder, position, parameters):
    """Series inductance of a follower's output, from benches/conveyor.sp's x-port run at 1 MHz, in H.

    The run drives 1 A into x with y at ac ground, so x sees the output impedance in parallel with the
    position's load and x's own capacitance. `parameters` are that position's from blocks.conveyor.
    As the loop gain falls, the output impedance rises like an inductance, which rings with c5.
    """
    names = blocks.POSITIONS[position]
    sweep = blocks.Sweep(Path(folder) / "xport.txt")
    w = 2 * math.pi * blocks.FIT_HZ
    vx = sweep.at(f"v({names['x']},vcm)", blocks.FIT_HZ)
    output = 1 / (1 / vx - 1 / parameters["R_load"] - 1j * w * parameters["cx"])
    inductance = output.imag / w
    if not 0 <= inductance < 1e-2:
        raise blocks.BlockError(f"u{position} output inductance {inductance:.4g} H is outside 0 to 10 mH")
    return float(inductance)


def follower_pole(folder, position, parameters, inductance):
    """The follower's own pole in Hz, once its output impedance rx + s lx is taken out of the x/y gain.

    blocks.conveyor takes the output as rx alone, so the inductance's phase under a 20 kohm load ends up in
    its pole. With c5 in place of that load the inductance acts by itself, and counting it twice would move
    the model's centre.
    """
    names = blocks.POSITIONS[position]
    follower = blocks.Sweep(Path(folder) / "follower.txt")
    hz = blocks.FIT_HZ
    w = 2 * math.pi * hz
    load = 1 / (1 / parameters["R_load"] + 1j * w * parameters["cx"])
    gain = follower.at(f"v({names['x']},vcm)", hz) / follower.at(f"v({names['y']},vcm)", hz)
    alpha = gain * (parameters["rx"] + 1j * w * inductance + load) / load
    lag = -np.angle(alpha / parameters["alpha0"])
    if not 0 < lag < math.pi / 2:
        raise blocks.BlockError(f"u{position} alpha lags {math.degrees(lag):.3g} degrees at {hz:g} Hz once the "
                                "output inductance is out, so no single pole fits it")
    return blocks._checked(f"u{position} pole_hz", hz / math.tan(lag), blocks.POLE_HZ, " Hz")
