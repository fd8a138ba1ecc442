import math

import numpy as np

from .samples import paired, record


def held(time, value, first, period, stop):
    """Return (instants, values) of `value` at first + k period up to `stop`, the instants that an ADC holds."""
    time, value = record(time, value)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"sampling period {period} is not positive")
    if not (math.isfinite(first) and math.isfinite(stop) and time[0] <= first <= stop <= time[-1]):
        raise ValueError(f"instants {first} to {stop} are outside the record {time[0]}..{time[-1]}")
    count = math.floor((stop - first) / period + 1e-9) + 1
    instants = first + period * np.arange(count)
    return instants, np.interp(instants, time, value)


def tone(instants, values, frequency, start):
    """Complex peak amplitude of `frequency` in evenly held samples from `start`, over whole periods of it."""
    period = _period(instants, values)
    if not (math.isfinite(frequency) and 0 < frequency * period < 0.5):
        raise ValueError(f"{frequency} Hz is not between 0 and half the sampling rate {0.5 / period} Hz")
    chosen = instants >= start - 1e-6 * period
    instants, values = instants[chosen], values[chosen]

    # whole periods
    # The small allowance keeps a window of exactly N periods from losing one to rounding.
    periods = math.floor(len(instants) * period * frequency + 1e-9)
    if periods < 1:
        raise ValueError(f"less than one period of {frequency} Hz in the samples from {start} s")
    count = periods / (frequency * period)
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{periods} periods of {frequency} Hz are not a whole number of samples ({count:.4f})")
    count = round(count)

    # discrete fourier sum
    phasor = np.exp(-2j * np.pi * frequency * instants[:count])
    return complex(2 / count * np.sum(values[:count] * phasor))


def step_gain(instants, vin, vout, before, after):
    """Output step over input step, each the change of the mean over the windows `before` and `after` (start, stop)."""
    _period(instants, vin)
    _period(instants, vout)
    levels = []
    for start, stop in (before, after):
        chosen = (instants >= start) & (instants < stop)
        if not chosen.any():
            raise ValueError(f"no sample between {start} and {stop} s")
        levels.append((np.mean(vin[chosen]), np.mean(vout[chosen])))
    (in_before, out_before), (in_after, out_after) = levels
    if abs(in_after - in_before) <= 1e-6 * max(abs(in_before), abs(in_after)):
        raise ValueError("the input does not step")
    return float((out_after - out_before) / (in_after - in_before))


def _period(instants, values):
    instants, values = paired(instants, values, "instants", "samples", 2)
    steps = np.diff(instants)
    if np.any(steps <= 0):
        raise ValueError("instants do not increase")
    period = float(np.mean(steps))
    if np.max(np.abs(steps - period)) > 1e-6 * period:
        raise ValueError("instants are not evenly spaced")
    return period
