import math

import numpy as np
import pytest

from measure import blocks

# dec 20 from 10 kHz to 10 MHz, as the benches sweep
GRID = np.logspace(4, 7, 61)

STAGES = {
    1: {"R_load": 20.4e3, "beta": 0.985, "cx": 72e-15, "rx": 85.0, "alpha0": 0.993, "pole_hz": 17e6,
        "cy": 61e-15, "gz": 0.30e-6, "cz": 47e-15},
    2: {"R_load": 20.6e3, "beta": 1.012, "cx": 96e-15, "rx": 160.0, "alpha0": -0.996, "pole_hz": 14e6,
        "cy": 66e-15, "gz": 0.25e-6, "cz": 55e-15},
}

PASSIVES = {"r_ohm": 20.4e3, "c0_n1": 5.19e-12, "c15_n1": 10.37e-12, "c0_out": 5.25e-12, "c15_out": 10.43e-12,
            "cf_n1": 0.181e-12, "cf_out": 0.172e-12}

NAMES = {1: ("y1", "xp1", "zp1"), 2: ("y2", "xn2", "zn2")}


# synthetic bench files

def write(path, frequency, vectors):
    header = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
        header += [name, name]
        columns += [values.real, values.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stage_runs(stage, frequency, right_half_plane=False):
    """Run a, b and c of one position in closed form from the model's equations."""
    s = 2j * math.pi * frequency
    pole = -stage["pole_hz"] if right_half_plane else stage["pole_hz"]
    alpha = stage["alpha0"] / (1 + s / (2 * math.pi * pole))
    load = stage["R_load"] / (1 + s * stage["R_load"] * stage["cx"])

    # a: y at 1 V
    output = alpha / (stage["rx"] + load)
    vx = output * load
    follower = {"vy": np.ones_like(s), "vx": vx, "iy": -s * stage["cy"], "ix": vx / stage["R_load"],
                "iz": stage["beta"] * output}

    # b: 1 A into x, y at 0 V
    vx = 1 / (1 / stage["rx"] + 1 / load)
    xport = {"vx": vx, "ix": vx / stage["R_load"]}

    # c: z at 1 V
    zport = {"vz": np.ones_like(s), "iz": -(stage["gz"] + s * stage["cz"])}
    return follower, xport, zport


def write_conveyor(folder, stages=STAGES, frequency=GRID, right_half_plane=False):
    follower, xport, zport = {}, {}, {}
    for position, stage in stages.items():
        y, x, z = NAMES[position]
        a, b, c = stage_runs(stage, frequency, right_half_plane)
        follower.update({f"v({y},vcm)": a["vy"], f"v({x},vcm)": a["vx"], f"i(vy{position})": a["iy"],
                         f"i(vx{position})": a["ix"], f"i(vz{position})": a["iz"]})
        xport.update({f"v({x},vcm)": b["vx"], f"i(vx{position})": b["ix"]})
        zport.update({f"v({z},vcm)": c["vz"], f"i(vz{position})": c["iz"]})
    write(folder / "follower.txt", frequency, follower)
    write(folder / "xport.txt", frequency, xport)
    write(folder / "zport.txt", frequency, zport)
    return folder


def write_passives(folder, values=PASSIVES, frequency=GRID):
    s = 2j * math.pi * frequency
    leak = 1e-9
    for code in (0, 15):
        write(folder / f"code{code}.txt", frequency, {
            "v(end,vcm)": np.ones_like(s),
            "i(vr)": -1 / values["r_ohm"] * np.ones_like(s),
            "v(n1)": 1 / (leak + s * values[f"c{code}_n1"]),
            "v(out)": 1 / (leak + s * values[f"c{code}_out"]),
        })
    write(folder / "fine0.txt", frequency, {
        "v(end,vcm)": np.ones_like(s),
        "i(vr)": -1 / values["r_ohm"] * np.ones_like(s),
        "v(n1)": 1 / (leak + s * (values["c0_n1"] + values["cf_n1"])),
        "v(out)": 1 / (leak + s * (values["c0_out"] + values["cf_out"])),
    })
    return folder


def assert_close(found, expected, tolerance=1e-3):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


# parameters recovered

def test_conveyor_parameters(tmp_path):
    found = blocks.conveyor(write_conveyor(tmp_path))
    assert sorted(found) == [1, 2]
    for position, stage in STAGES.items():
        assert sorted(found[position]) == sorted(stage)
        assert_close(found[position], stage)


def test_beta_keeps_its_sign(tmp_path):
    stages = {1: STAGES[1], 2: dict(STAGES[2], beta=-0.97)}
    found = blocks.conveyor(write_conveyor(tmp_path, stages))
    assert found[2]["beta"] == pytest.approx(-0.97, rel=1e-3)
    assert found[2]["cx"] == pytest.approx(STAGES[2]["cx"], rel=1e-3)


def test_conveyor_off_grid(tmp_path):
    # 1 MHz between points, so both frequencies are read by interpolation
    frequency = np.logspace(3.99, 7.01, 152)
    assert np.min(np.abs(frequency / 1e6 - 1)) > 1e-3
    found = blocks.conveyor(write_conveyor(tmp_path, frequency=frequency))
    for position, stage in STAGES.items():
        assert_close(found[position], stage, 5e-3)


def test_passives(tmp_path):
    assert_close(blocks.passives(write_passives(tmp_path)), PASSIVES)


# refusals

def test_missing_file(tmp_path):
    write_conveyor(tmp_path)
    (tmp_path / "zport.txt").unlink()
    with pytest.raises(blocks.BlockError, match="zport.txt: no such file"):
        blocks.conveyor(tmp_path)


def test_missing_vector(tmp_path):
    write_conveyor(tmp_path)
    path = tmp_path / "follower.txt"
    path.write_text(path.read_text().replace("i(vz2)", "i(vz3)"))
    with pytest.raises(blocks.BlockError, match=r"no vector i\(vz2\)"):
        blocks.conveyor(tmp_path)


def test_nan_in_file(tmp_path):
    write_passives(tmp_path)
    path = tmp_path / "code15.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError, match="non-finite"):
        blocks.passives(tmp_path)


def test_fit_frequency_outside_sweep(tmp_path):
    write_conveyor(tmp_path, frequency=np.logspace(4, 5.5, 31))
    with pytest.raises(blocks.BlockError, match="outside the sweep"):
        blocks.conveyor(tmp_path)


@pytest.mark.parametrize("position, change, message", [
    (1, {"cx": -60e-15}, "cx"),
    (2, {"cz": -40e-15}, "cz"),
    (1, {"cy": -60e-15}, "cy"),
    (2, {"gz": -1e-6}, "gz"),
    (1, {"rx": -50.0}, "rx"),
    (2, {"beta": 0.1}, "beta"),
    (1, {"R_load": 20.0}, "R_load"),
    (2, {"alpha0": 0.996}, "wrong sign"),
    (1, {"alpha0": -0.993}, "wrong sign"),
])
def test_wrong_parameter(tmp_path, position, change, message):
    stages = dict(STAGES)
    stages[position] = dict(STAGES[position], **change)
    write_conveyor(tmp_path, stages)
    with pytest.raises(blocks.BlockError, match=f"u{position} .*{message}"):
        blocks.conveyor(tmp_path)


def test_phase_advance_refused(tmp_path):
    # a pole in the right half plane advances the phase in place of lagging it
    write_conveyor(tmp_path, right_half_plane=True)
    with pytest.raises(blocks.BlockError, match="lags"):
        blocks.conveyor(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"r_ohm": 20.4}, "r_ohm"),
    ({"c0_n1": -5e-12}, "c0_n1"),
    ({"c15_out": 5e-3}, "c15_out"),
    ({"c15_n1": 5.0e-12}, "no more capacitance"),
    ({"cf_n1": 0.5e-12}, "fine bit adds"),
    ({"cf_out": 0.02e-12}, "fine bit adds"),
])
def test_wrong_passive(tmp_path, change, message):
    write_passives(tmp_path, dict(PASSIVES, **change))
    with pytest.raises(blocks.BlockError, match=message):
        blocks.passives(tmp_path)
