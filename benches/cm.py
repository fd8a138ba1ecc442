"""Command benches of the current-mode filter: trim, tones, noise, and the margins of its loop-break deck."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from deck import DeckFailed, run  # noqa: E402
import margin  # noqa: E402
from run import ac_response, result  # noqa: E402
from measure import noise, response, spectrum, trim, wrdata  # noqa: E402

TARGET_HZ = 1.0e6
CODES = range(16)
TONE_HZ = 100e3
LOAD_OHM = 1e3


def code_table():
    """Output over input current of every code, from one ngspice run of trim_cm.sp."""
    run("trim_cm.sp")
    table = {code: ac_response(f"code{code:02d}.txt") for code in CODES}
    for code, (frequency, h) in table.items():
        print(f"code {code:2d}: f0 {response.pole_frequency(frequency, h) / 1e6:.4f} MHz")
    return table


def search(table):
    return trim.production_search(lambda code: response.pole_frequency(*table[code]), TARGET_HZ)


def bench_trim():
    table = code_table()
    code, f0, _ = search(table)
    frequency, h = table[code]
    print(f"production search chose code {code}")
    print(f"f0_cm_mhz = {f0 / 1e6:.6g}")
    print(f"atten_10m_cm_db = {response.attenuation_db(frequency, h, 10e6):.6g}")

    run("source_cm.sp", code)
    shifted = response.pole_frequency(*ac_response("source_cm.txt"))
    print(f"2 pF across the source: f0 {shifted / 1e6:.4f} MHz at code {code}")
    print(f"source_2p_cm_pct = {100 * (shifted / f0 - 1):.6g}")


def bench_tones():
    table = code_table()
    code, f0, _ = search(table)
    print(f"production search chose code {code}, f0 {f0 / 1e6:.4f} MHz")

    run("thd_cm.sp", code)
    _, time, vectors = wrdata.read(result("thd_cm.txt"))
    print(f"thd_cm_pct = {spectrum.thd_percent(time, vectors['i(vload)'], TONE_HZ, 10e-6, 5):.6g}")

    run("blocker_cm.sp", code)
    _, time, vectors = wrdata.read(result("blocker_cm.txt"))
    # one period of the tone from 4 us holds 100 of the blocker, so the sum rejects it
    gain = spectrum.gain_db(time, vectors["i(vdrive)"], vectors["i(vload)"], TONE_HZ, 4e-6)
    print(f"gain_cm_db = {gain:.6g}")


def own_noise(total, devices, load="rload"):
    """(the filter's own output noise, the load's) from a .noise total and its contributors.

    The load's thermal noise belongs to the next stage, and .noise sources are uncorrelated, so it comes
    off in quadrature. `devices` loses the load's entry.
    """
    if load not in devices:
        raise ValueError(f"the noise run printed no contribution of {load}")
    part = devices.pop(load)
    if not 0 <= part <= total:
        raise ValueError(f"{load} contributes {part:.4g} against a total of {total:.4g}")
    return (total**2 - part**2) ** 0.5, part


def bench_noise():
    code, _, _ = search(code_table())
    total, devices = noise.output_noise(run("noise_cm.sp", code))
    own, load = own_noise(total, devices)
    print(f"at code {code}, with the 1 kohm load's {load / LOAD_OHM * 1e9:.3f} nA, {total / LOAD_OHM * 1e9:.3f} nA")
    print("largest contributors (nArms):")
    for name, value in sorted(devices.items(), key=lambda pair: -pair[1])[:8]:
        print(f"  {name} {value / LOAD_OHM * 1e9:.3f}")
    print(f"iout_noise_cm_na = {own / LOAD_OHM * 1e9:.6g}")


# break numbers of benches/stability_cm.sp
LOOPS = {"u1.xp": 1, "u2.xp": 3}


def margins(folder):
    """{loop: (phase margin in degrees, gain margin in dB, note)} from the injection runs in `folder`."""
    return {name: margin.margins(name, index, Path(folder) / f"loop{index}-voltage.txt",
                                 Path(folder) / f"loop{index}-current.txt")
            for name, index in LOOPS.items()}


def bench_margins():
    for name, (phase_margin, gain_db, note) in margins(os.environ["SIGNOFF_DIR"]).items():
        print(f"loop {name}: {note}")
        print(f"pm_cm_deg = {phase_margin:.4g}")
        print(f"gm_cm_db = {gain_db:.4g}")


BENCHES = {"trim": bench_trim, "tones": bench_tones, "noise": bench_noise, "margins": bench_margins}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (DeckFailed, ValueError, KeyError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
