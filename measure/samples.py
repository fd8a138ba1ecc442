import numpy as np


def paired(scale, value, scale_name, value_name, points, value_type=float):
    """Return both as 1-d arrays of one length, at least `points` long and finite, or raise ValueError."""
    scale = np.asarray(scale, dtype=float)
    value = np.asarray(value, dtype=value_type)
    if scale.ndim != 1 or scale.shape != value.shape:
        raise ValueError(f"{scale_name} and {value_name} differ in shape: {scale.shape} and {value.shape}")
    if len(scale) < points:
        raise ValueError(f"fewer than {points} {scale_name} points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(value))):
        raise ValueError(f"{scale_name} or {value_name} holds NaN or inf")
    return scale, value


def record(time, value):
    """A transient record as two 1-d arrays with time strictly increasing, or raise ValueError."""
    time, value = paired(time, value, "time", "value", 2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value
