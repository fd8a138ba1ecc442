"""Phase and gain margin of every follower loop, from the stability deck's injection runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import loop, wrdata  # noqa: E402

LOOPS = ["u1.xp", "u1.xn", "u2.xp", "u2.xn"]


def injection_run(path, index):
    """(frequency, sense voltage, current into the sense side) of one run at break `index`."""
    _, frequency, vectors = wrdata.read(path, "frequency")
    # i(vinj) flows from the sense node into the source, so the current into the sense side is its negative
    return frequency, vectors[f"v(s{index})"], -vectors[f"i(vinj{index})"]


def margins(name, index, voltage_path, current_path):
    """(phase margin in degrees, gain margin in dB, note) of loop `name` from its two injection runs."""
    frequency, *voltage_run = injection_run(voltage_path, index)
    current_frequency, *current_run = injection_run(current_path, index)
    if not np.array_equal(frequency, current_frequency):
        raise ValueError(f"loop {name}: the voltage and current runs have different frequencies")
    gain = loop.loop_gain(voltage_run, current_run)

    margin, unity = loop.phase_margin(frequency, gain)

    # a phase that stays above -180 degrees to 1 GHz gets the loss at the top of the sweep as a lower bound,
    # on the assumption that the gain keeps falling above the sweep as it does over its whole last decade
    # (checked); a wider sweep would rest on fet models whose ac non-quasi-static mode is off
    try:
        gain_db, phase_hz = loop.gain_margin(frequency, gain)
        note = f"unity gain at {unity / 1e6:.4g} MHz, phase -180 degrees at {phase_hz / 1e6:.4g} MHz"
    except loop.NoCrossing:
        gain_db = loop.gain_margin_bound(frequency, gain)
        note = (f"unity gain at {unity / 1e6:.4g} MHz, phase above -180 degrees up to {frequency[-1] / 1e6:.4g} MHz, "
                "so the gain margin below is a lower bound, the loss at the top")
    return margin, gain_db, note


def report(name, index, folder):
    margin, gain_db, note = margins(name, index, folder / f"loop{index}-voltage.txt", folder / f"loop{index}-current.txt")
    print(f"loop {name}: {note}")
    print(f"pm_deg = {margin:.4g}")
    print(f"gm_db = {gain_db:.4g}")


if __name__ == "__main__":
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        for index, name in enumerate(LOOPS, 1):
            report(name, index, folder)
    except (KeyError, ValueError, OSError) as problem:
        print(f"margin failed: {problem!r}", file=sys.stderr)
        sys.exit(1)
