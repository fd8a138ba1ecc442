import math
from collections.abc import Mapping
from typing import NamedTuple

BITS = 4
FINE_BITS = 5


class Trim(NamedTuple):
    code: int
    f0: float
    visited: dict


def production_search(f0_of, target=1.0e6, bits=BITS):
    """Return Trim(code, f0 in Hz, visited {code: f0}) from the tester's MSB-first search over `bits` bits.

    With the fine bit the code has five bits, the coarse code times two plus trimf.
    """
    if bits < 1:
        raise ValueError(f"a search needs at least one bit, not {bits}")
    top_code = (1 << bits) - 1
    visited = {}

    def measure(code):
        if code not in visited:
            f0 = float(f0_of(code))
            if not math.isfinite(f0):
                raise ValueError(f"code {code} gives f0 {f0}")
            visited[code] = f0
        return visited[code]

    # successive approximation
    code = 0
    for position in reversed(range(bits)):
        trial = code | (1 << position)
        if measure(trial) > target:
            code = trial

    # nearer neighbour
    neighbours = [code, code + 1] if code < top_code else [code]
    best = min(neighbours, key=lambda candidate: abs(measure(candidate) - target))
    return Trim(best, visited[best], visited)


def nearest_code(f0_by_code, target=1.0e6):
    """Return (code, f0) of the code nearest the target, the lower code on a tie."""
    if not isinstance(f0_by_code, Mapping):
        f0_by_code = dict(enumerate(f0_by_code))
    if not f0_by_code:
        raise ValueError("empty f0 table")
    for code, f0 in f0_by_code.items():
        if not math.isfinite(f0):
            raise ValueError(f"code {code} gives f0 {f0}")
    best = min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] - target))
    return best, f0_by_code[best]
