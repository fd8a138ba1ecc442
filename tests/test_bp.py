import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bandpass, blocks
from test_blocks import GRID, STAGES, write

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bp  # noqa: E402

F0 = 1.0e6
SWEEP = np.logspace(4, np.log10(30e6), 351)


def band(freq, f0=F0, c_ratio=2.0, leak=0.0, sign=-1):
    """Inverting band-pass -c_ratio s tau / (1 + s tau)^2, with an optional leak beside the series capacitor."""
    s = 2j * math.pi * np.asarray(freq) / (2 * math.pi * f0)
    return sign * (c_ratio * s + leak) / (1 + s) ** 2


# centre

@pytest.mark.parametrize("f0", [0.7e6, 1.0e6, 1.7e6])
def test_centre_of_a_double_pole(f0):
    assert bandpass.centre_frequency(SWEEP, band(SWEEP, f0)) == pytest.approx(f0, rel=2e-3)


def test_centre_sign_does_not_matter():
    assert bandpass.centre_frequency(SWEEP, band(SWEEP, sign=1)) == pytest.approx(F0, rel=2e-3)


def test_centre_with_a_dc_leak():
    # the leak turns the phase at 10 kHz by about 40 degrees and the centre by under 1%
    h = band(SWEEP, leak=0.017)
    assert abs(np.degrees(np.angle(h[0] / band(SWEEP[:1])[0]))) > 35
    assert bandpass.centre_frequency(SWEEP, h) == pytest.approx(F0, rel=1e-2)


def test_centre_of_a_low_pass_refused():
    s = 2j * math.pi * SWEEP / (2 * math.pi * F0)
    with pytest.raises(ValueError, match="rising slope"):
        bandpass.centre_frequency(SWEEP, -1 / (1 + s) ** 2)


def test_centre_never_reached():
    with pytest.raises(ValueError, match="never 90"):
        bandpass.centre_frequency(SWEEP[:100], band(SWEEP[:100], 3e6))


@pytest.mark.parametrize("freq, h", [
    (SWEEP, band(SWEEP)[:-1]),
    (SWEEP, np.where(SWEEP > 1e6, np.nan, band(SWEEP))),
    (SWEEP[::-1], band(SWEEP)),
])
def test_centre_garbled_input(freq, h):
    with pytest.raises(ValueError):
        bandpass.centre_frequency(freq, h)


# peak and rejection

def test_peak_gain_of_a_double_pole():
    assert bandpass.peak_gain_db(SWEEP, band(SWEEP)) == pytest.approx(0.0, abs=1e-3)
    assert bandpass.peak_gain_db(SWEEP, band(SWEEP, c_ratio=4.0)) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_rejection_both_sides():
    h = band(SWEEP)
    # 2x / (1 + x^2) at x = 0.01 and x = 10
    assert bandpass.rejection_db(SWEEP, h, 10e3) == pytest.approx(-20 * math.log10(0.02 / 1.0001), abs=0.01)
    assert bandpass.rejection_db(SWEEP, h, 10e6) == pytest.approx(-20 * math.log10(20 / 101), abs=0.01)


def test_peak_at_the_end_refused():
    with pytest.raises(ValueError, match="end of the sweep"):
        bandpass.peak_gain_db(SWEEP, band(SWEEP, 50e6))


# output inductance and pole of the inverting follower

def follower_files(folder, inductance, pole_hz, frequency=GRID):
    stage = STAGES[2]
    s = 2j * math.pi * frequency
    load = stage["R_load"] / (1 + s * stage["R_load"] * stage["cx"])
    output = stage["rx"] + s * inductance
    alpha = stage["alpha0"] / (1 + s / (2 * math.pi * pole_hz))
    vx = alpha * load / (output + load)
    write(folder / "follower.txt", frequency, {"v(y2,vcm)": np.ones_like(s), "v(xn2,vcm)": vx})
    vx = 1 / (1 / output + 1 / load)
    write(folder / "xport.txt", frequency, {"v(xn2,vcm)": vx})
    return folder


@pytest.mark.parametrize("inductance", [50e-6, 260e-6, 600e-6])
def test_output_inductance(tmp_path, inductance):
    follower_files(tmp_path, inductance, 1e9)
    assert bandpass.output_inductance(tmp_path, 2, STAGES[2]) == pytest.approx(inductance, rel=1e-3)


def test_capacitive_output_refused(tmp_path):
    follower_files(tmp_path, -300e-6, 1e9)
    with pytest.raises(blocks.BlockError, match="inductance"):
        bandpass.output_inductance(tmp_path, 2, STAGES[2])


@pytest.mark.parametrize("pole_hz", [8e6, 30e6])
def test_follower_pole_without_the_inductance(tmp_path, pole_hz):
    follower_files(tmp_path, 260e-6, pole_hz)
    assert bandpass.follower_pole(tmp_path, 2, STAGES[2], 260e-6) == pytest.approx(pole_hz, rel=1e-3)


def test_follower_pole_missing_file(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such file"):
        bandpass.follower_pole(tmp_path, 2, STAGES[2], 260e-6)


# passives

PASSIVES = {"r_ohm": 20.1e3, "c0_out": 3.85e-12, "c15_out": 9.03e-12, "c0_c5": 8.98e-12, "c15_c5": 19.33e-12}


def passive_files(folder, values=PASSIVES):
    s = 2j * math.pi * GRID
    for code in (0, 15):
        write(folder / f"code{code}.txt", GRID, {
            "v(end,vcm)": np.ones_like(s),
            "i(vr)": -1 / values["r_ohm"] * np.ones_like(s),
            "v(out)": 1 / (1e-9 + s * values[f"c{code}_out"]),
            "v(c5)": 1 / (4e-7 + s * values[f"c{code}_c5"]),
        })
    return folder


def test_passives(tmp_path):
    found = blocks.node_passives(passive_files(tmp_path), ("out", "c5"))
    for name, value in PASSIVES.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_c5_swapped_codes_refused(tmp_path):
    passive_files(tmp_path, dict(PASSIVES, c0_c5=19.33e-12, c15_c5=8.98e-12))
    with pytest.raises(blocks.BlockError, match="node c5"):
        blocks.node_passives(tmp_path, ("out", "c5"))


def test_passives_missing_vector(tmp_path):
    passive_files(tmp_path)
    path = tmp_path / "code15.txt"
    path.write_text(path.read_text().replace("v(c5)", "v(c6)"))
    with pytest.raises(blocks.BlockError, match=r"no vector v\(c5\)"):
        blocks.node_passives(tmp_path, ("out", "c5"))


# model log

def test_model_centres():
    log = "\n".join(f"model code {code:2d}: centre {1.4 - 0.05 * code:.6f} MHz, gain -0.1 dB" for code in range(16))
    table = model_bp.model_centres(log)
    assert table[0] == pytest.approx(1.4e6) and table[15] == pytest.approx(0.65e6)


def test_model_centres_incomplete():
    log = "\n".join(f"model code {code:2d}: centre 1.0 MHz, gain 0 dB" for code in range(15))
    with pytest.raises(model_bp.lowpass.BenchFailed, match="not 0 to 15"):
        model_bp.model_centres(log)
