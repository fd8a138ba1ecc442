import numpy as np


def line_deviation(x, y):
    """Return (slope, offset, largest deviation) of y from its least-squares straight line in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y differ in shape: {x.shape} and {y.shape}")
    if len(x) < 3:
        raise ValueError("a line needs three points or more to judge")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds NaN or inf")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset), float(np.max(np.abs(y - (slope * x + offset))))
