import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import blocks
from test_blocks import GRID, write
from test_loop import FREQ, P1, P2, RL, RO, amplifier, exact_margins, injection_runs, two_port

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cm  # noqa: E402

PASSIVES = {"r_ohm": 23.3e3, "c0_in": 4.36e-12, "c15_in": 9.53e-12, "c0_n1": 4.86e-12, "c15_n1": 10.04e-12}


def write_passives(folder, values=PASSIVES):
    s = 2j * math.pi * GRID
    for code in (0, 15):
        write(folder / f"code{code}.txt", GRID, {
            "v(end,vcm)": np.ones_like(s),
            "i(vr)": -1 / values["r_ohm"] * np.ones_like(s),
            "v(n1)": 1 / (1e-9 + s * values[f"c{code}_n1"]),
            "v(in)": 1 / (1e-9 + s * values[f"c{code}_in"]),
        })
    return folder


def write_loop(folder, index, k, amplifier_poles):
    """Both injection runs of one break, as benches/stability_cm.sp writes them."""
    (v_voltage, i_voltage), (v_current, i_current) = injection_runs(
        *two_port(amplifier(k * (RL + RO) / RL, *amplifier_poles)))
    # the file holds the source's branch current, which flows out of the sense side
    write(folder / f"loop{index}-voltage.txt", FREQ, {f"v(s{index})": v_voltage, f"i(vinj{index})": -i_voltage})
    write(folder / f"loop{index}-current.txt", FREQ, {f"v(s{index})": v_current, f"i(vinj{index})": -i_current})


# node passives

def test_node_passives(tmp_path):
    found = blocks.node_passives(write_passives(tmp_path), ("in", "n1"))
    assert sorted(found) == sorted(PASSIVES)
    for name, value in PASSIVES.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_node_passives_missing_node(tmp_path):
    write_passives(tmp_path)
    with pytest.raises(blocks.BlockError, match=r"no vector v\(out\)"):
        blocks.node_passives(tmp_path, ("in", "out"))


def test_node_passives_no_node(tmp_path):
    with pytest.raises(blocks.BlockError, match="no node"):
        blocks.node_passives(write_passives(tmp_path), ())


def test_node_passives_missing_file(tmp_path):
    write_passives(tmp_path)
    (tmp_path / "code15.txt").unlink()
    with pytest.raises(blocks.BlockError, match="code15.txt: no such file"):
        blocks.node_passives(tmp_path, ("in",))


def test_node_passives_bank_backwards(tmp_path):
    write_passives(tmp_path, dict(PASSIVES, c15_in=4.0e-12))
    with pytest.raises(blocks.BlockError, match="in has no more capacitance"):
        blocks.node_passives(tmp_path, ("in", "n1"))


# own noise without the load's

def test_own_noise():
    devices = {"rload": 3.0, "r.xdut.xcore.xr1": 2.0}
    own, load = cm.own_noise(5.0, devices)
    assert (own, load) == pytest.approx((4.0, 3.0))
    assert devices == {"r.xdut.xcore.xr1": 2.0}


@pytest.mark.parametrize("total, devices, message", [
    (5.0, {"r.xdut.xcore.xr1": 2.0}, "no contribution of rload"),
    (5.0, {"rload": 6.0}, "contributes"),
    (5.0, {"rload": -1.0}, "contributes"),
])
def test_own_noise_refused(total, devices, message):
    with pytest.raises(ValueError, match=message):
        cm.own_noise(total, devices)


# loop margins of both breaks

@pytest.mark.parametrize("first, third", [
    ((150.0, (P1, P2)), (60.0, (10 * P1, P2 / 2))),
    ((60.0, (10 * P1, P2 / 2)), (150.0, (P1, P2))),
])
def test_margins_of_each_loop(tmp_path, first, third):
    write_loop(tmp_path, 1, *first)
    write_loop(tmp_path, 3, *third)
    found = cm.margins(tmp_path)
    assert list(found) == ["u1.xp", "u2.xp"]
    for name, (k, poles) in (("u1.xp", first), ("u2.xp", third)):
        pm, _, gm, _ = exact_margins(k, poles)
        assert found[name][0] == pytest.approx(pm, abs=0.1), name
        assert found[name][1] == pytest.approx(gm, abs=0.05), name


def test_margins_missing_run(tmp_path):
    write_loop(tmp_path, 1, 150.0, (P1, P2))
    with pytest.raises((OSError, ValueError)):
        cm.margins(tmp_path)


def test_margins_garbled_run(tmp_path):
    write_loop(tmp_path, 1, 150.0, (P1, P2))
    write_loop(tmp_path, 3, 150.0, (P1, P2))
    path = tmp_path / "loop3-current.txt"
    path.write_text(path.read_text().replace("i(vinj3)", "i(vinj4)"))
    with pytest.raises((KeyError, ValueError)):
        cm.margins(tmp_path)
