import math
from pathlib import Path

import numpy as np

from . import wrdata

LOW_HZ = 1.0e4
FIT_HZ = 1.0e6
TOP_CODE = 15

# nodes and 0 V sources of each position in benches/conveyor.sp
POSITIONS = {
    1: {"y": "y1", "x": "xp1", "z": "zp1", "source_y": "vy1", "source_x": "vx1", "source_z": "vz1"},
    2: {"y": "y2", "x": "xn2", "z": "zn2", "source_y": "vy2", "source_x": "vx2", "source_z": "vz2"},
}

# expected sign of alpha0: the xp follower is non-inverting, the xn follower inverting
FOLLOWER_SIGN = {1: 1, 2: -1}

# plausible ranges, so that a wrong sign or a lost prefix is refused
RESISTANCE_OHM = (10e3, 40e3)
RX_OHM = (0.0, 2e3)
GAIN = (0.5, 1.5)
PORT_FARAD = (0.0, 1e-12)
CONDUCTANCE_SIEMENS = (0.0, 1e-4)
POLE_HZ = (1e5, 1e11)
NODE_FARAD = (1e-12, 50e-12)


class BlockError(ValueError):
    pass


class Sweep:
    """One wrdata file of an ac sweep, read at single frequencies."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise BlockError(f"{self.path}: no such file, so the bench did not write it")
        try:
            _, self.frequency, self.vectors = wrdata.read(self.path, scale="frequency")
        except ValueError as problem:
            raise BlockError(str(problem)) from None

    def at(self, name, hz):
        if name not in self.vectors:
            raise BlockError(f"{self.path}: no vector {name} (has {', '.join(self.vectors)})")
        values = np.asarray(self.vectors[name], dtype=complex)
        frequency = self.frequency
        if not frequency[0] * (1 - 1e-9) <= hz <= frequency[-1] * (1 + 1e-9):
            raise BlockError(f"{self.path}: {hz:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
        nearest = int(np.argmin(np.abs(frequency - hz)))
        if abs(frequency[nearest] - hz) <= 1e-9 * hz:
            return complex(values[nearest])

        # off the grid: linear in log frequency, real and imaginary parts apart
        position = np.log(hz)
        scale = np.log(frequency)
        return complex(np.interp(position, scale, values.real), np.interp(position, scale, values.imag))


def _checked(name, value, limits, unit=""):
    low, high = limits
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    if not low < value <= high:
        raise BlockError(f"{name} = {value:.4g}{unit} is outside {low:g} to {high:g}{unit}")
    return float(value)


def _omega(hz):
    return 2 * math.pi * hz


def _position(position, follower, xport, zport):
    names = POSITIONS[position]
    label = f"u{position}"
    y = f"v({names['y']},vcm)"
    x = f"v({names['x']},vcm)"
    z = f"v({names['z']},vcm)"
    current_y = f"i({names['source_y']})"
    current_x = f"i({names['source_x']})"
    current_z = f"i({names['source_z']})"

    # run a: y driven, x into its load, z held at vcm
    r_load = _checked(f"{label} R_load", (follower.at(x, LOW_HZ) / follower.at(current_x, LOW_HZ)).real,
                      RESISTANCE_OHM, " ohm")
    beta = (follower.at(current_z, LOW_HZ) / follower.at(current_x, LOW_HZ)).real
    _checked(f"{label} |beta|", abs(beta), GAIN)
    w = _omega(FIT_HZ)
    cx = _checked(f"{label} cx", (follower.at(current_z, FIT_HZ) / (beta * follower.at(x, FIT_HZ))).imag / w,
                  PORT_FARAD, " F")

    # the source's branch current flows out of y, so the current into y is its negative
    cy = _checked(f"{label} cy", (-follower.at(current_y, FIT_HZ) / follower.at(y, FIT_HZ)).imag / w,
                  PORT_FARAD, " F")

    # run b: 1 A into x with y at ac ground
    vx = xport.at(x, LOW_HZ)
    rx = _checked(f"{label} rx", (vx / (1 - vx / r_load)).real, RX_OHM, " ohm")

    # follower gain with the load and rx taken out
    def alpha(hz):
        load = 1 / (1 / r_load + 1j * _omega(hz) * cx)
        return follower.at(x, hz) / follower.at(y, hz) * (rx + load) / load

    alpha0 = alpha(LOW_HZ).real
    _checked(f"{label} |alpha0|", abs(alpha0), GAIN)
    if math.copysign(1, alpha0) != FOLLOWER_SIGN[position]:
        raise BlockError(f"{label} alpha0 = {alpha0:.4g} has the wrong sign for its follower")
    lag = -np.angle(alpha(FIT_HZ) / alpha0)
    if not 0 < lag < math.pi / 2:
        raise BlockError(f"{label} alpha lags {math.degrees(lag):.3g} degrees at {FIT_HZ:g} Hz, "
                         "so no single pole fits it")
    pole_hz = _checked(f"{label} pole_hz", FIT_HZ / math.tan(lag), POLE_HZ, " Hz")

    # run c: voltage on z with y at ac ground
    admittance_low = -zport.at(current_z, LOW_HZ) / zport.at(z, LOW_HZ)
    admittance_fit = -zport.at(current_z, FIT_HZ) / zport.at(z, FIT_HZ)
    gz = _checked(f"{label} gz", admittance_low.real, CONDUCTANCE_SIEMENS, " S")
    cz = _checked(f"{label} cz", admittance_fit.imag / w, PORT_FARAD, " F")

    return {"R_load": r_load, "beta": float(beta), "cx": cx, "rx": rx, "alpha0": float(alpha0),
            "pole_hz": pole_hz, "cy": cy, "gz": gz, "cz": cz}


def conveyor(folder):
    """Parameters of u1 and u2 from benches/conveyor.sp, as {1: {...}, 2: {...}}."""
    folder = Path(folder)
    follower = Sweep(folder / "follower.txt")
    xport = Sweep(folder / "xport.txt")
    zport = Sweep(folder / "zport.txt")
    return {position: _position(position, follower, xport, zport) for position in POSITIONS}


def passives(folder):
    """The 20 kohm resistor, both node capacitances at codes 0 and 15 and the fine bit's weight, from benches/passives.sp."""
    values = node_passives(folder, ("n1", "out"))
    fine = Sweep(Path(folder) / "fine0.txt")

    # the fine bit's own weight, set at code 0; it must lie between a quarter and one unit
    for node in ("n1", "out"):
        with_fine = (1 / fine.at(f"v({node})", FIT_HZ)).imag / _omega(FIT_HZ)
        unit = (values[f"c{TOP_CODE}_{node}"] - values[f"c0_{node}"]) / TOP_CODE
        weight = with_fine - values[f"c0_{node}"]
        if not 0.25 * unit < weight < unit:
            raise BlockError(f"node {node}: the fine bit adds {weight * 1e15:.4g} fF against a unit of "
                             f"{unit * 1e15:.4g} fF")
        values[f"cf_{node}"] = weight
    return values


def node_passives(folder, nodes):
    """The 20 kohm resistor and the capacitance of each of `nodes` at codes 0 and 15, from code0.txt and
    code15.txt of a passive bench that drives the resistor with 1 V and each node with 1 A.
    """
    folder = Path(folder)
    if not nodes:
        raise BlockError("no node to read")
    sweeps = {code: Sweep(folder / f"code{code}.txt") for code in (0, TOP_CODE)}

    # the source's branch current flows out of the resistor
    low = sweeps[0]
    r_ohm = (low.at("v(end,vcm)", LOW_HZ) / -low.at("i(vr)", LOW_HZ)).real
    values = {"r_ohm": _checked("r_ohm", r_ohm, RESISTANCE_OHM, " ohm")}

    # 1 A of ac current is injected into each node
    for node in nodes:
        for code, sweep in sweeps.items():
            capacitance = (1 / sweep.at(f"v({node})", FIT_HZ)).imag / _omega(FIT_HZ)
            values[f"c{code}_{node}"] = _checked(f"c{code}_{node}", capacitance, NODE_FARAD, " F")
        if values[f"c{TOP_CODE}_{node}"] <= values[f"c0_{node}"]:
            raise BlockError(f"node {node} has no more capacitance at code {TOP_CODE} than at code 0")
    return values
