import numpy as np

from .samples import paired


def line_deviation(x, y):
    """Return (slope, offset, largest deviation) of y from its least-squares straight line in x."""
    x, y = paired(x, y, "x", "y", 3)
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset), float(np.max(np.abs(y - (slope * x + offset))))
