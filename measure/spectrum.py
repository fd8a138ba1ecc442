import math

import numpy as np

from .samples import record

POINTS_PER_PERIOD = 200


def tone(time, value, frequency, start):
    """Complex peak amplitude of `frequency` in `value`, as value = |a| cos(2 pi f t + arg a)."""
    return _fourier(time, value, frequency, start, 1)[0]


def harmonics(time, value, frequency, start, count):
    """Peak amplitudes of harmonics 1..count of `frequency`."""
    return [abs(amplitude) for amplitude in _fourier(time, value, frequency, start, count)]


def thd_percent(time, value, frequency, start, count=5):
    """Total harmonic distortion over harmonics 2..count, in percent of the fundamental."""
    if count < 2:
        raise ValueError(f"count {count} leaves no harmonic to sum")
    levels = harmonics(time, value, frequency, start, count)
    if levels[0] == 0:
        raise ValueError("fundamental is zero")
    return 100 * math.sqrt(sum(level**2 for level in levels[1:])) / levels[0]


def gain_db(time, vin, vout, frequency, start):
    """Gain in dB from `vin` to `vout` at `frequency`."""
    reference = abs(tone(time, vin, frequency, start))
    if reference == 0:
        raise ValueError("input tone is zero")
    return 20 * math.log10(abs(tone(time, vout, frequency, start)) / reference)


def _fourier(time, value, frequency, start, count):
    # checks
    time, value = record(time, value)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not positive")
    if not (math.isfinite(start) and time[0] <= start < time[-1]):
        raise ValueError(f"start {start} is outside the record {time[0]}..{time[-1]}")
    if count < 1:
        raise ValueError(f"count {count} is below 1")

    # whole periods
    # The small allowance keeps a record of exactly N periods from losing one to rounding.
    periods = math.floor((time[-1] - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError(f"less than one period of {frequency} Hz after {start} s")
    # The record's own points join the grid, so a tone far above the harmonics (a blocker) is not aliased.
    stop = start + periods / frequency
    grid = np.linspace(start, stop, periods * POINTS_PER_PERIOD * count + 1)
    grid = np.union1d(grid, time[(time > start) & (time < stop)])
    samples = np.interp(grid, time, value)

    # fourier sum
    span = grid[-1] - grid[0]
    amplitudes = []
    for harmonic in range(1, count + 1):
        phasor = np.exp(-2j * np.pi * harmonic * frequency * grid)
        amplitudes.append(2 / span * _trapezoid(samples * phasor, grid))
    return [complex(amplitude) for amplitude in amplitudes]


def _trapezoid(y, x):
    return np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2
