"""Benches of the band-pass filter that need the trim code or a script: trim, thd, noise and loop margins."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import margin  # noqa: E402
import run as coded  # noqa: E402
from deck import DeckFailed, run  # noqa: E402
from measure import bandpass, noise, response, spectrum, trim, wrdata  # noqa: E402

TARGET_HZ = 1.0e6
CODES = range(16)

# (loop, c5 code) pairs that stability_bp.sp writes
BREAKS = [("u1.xp", 1, 0), ("u1.xn", 2, 0), ("u2.xp", 3, 0), ("u2.xn", 4, 0), ("u2.xn", 4, 15)]


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def code_table():
    """The ac response of every code, from one ngspice run of trim_bp.sp, with each code's centre."""
    run("trim_bp.sp")
    table = {code: coded.ac_response(f"code{code:02d}.txt") for code in CODES}
    for code, (frequency, h) in table.items():
        print(f"code {code:2d}: centre {bandpass.centre_frequency(frequency, h) / 1e6:.4f} MHz, "
              f"peak {bandpass.peak_gain_db(frequency, h):.3f} dB")
    return table


def searched_code():
    table = code_table()
    found = trim.production_search(lambda code: bandpass.centre_frequency(*table[code]), TARGET_HZ)
    print(f"production search chose code {found.code}")
    return found, table


def bench_trim():
    found, table = searched_code()
    frequency, h = table[found.code]
    print(f"f0_mhz_bp = {found.f0 / 1e6:.6g}")
    print(f"centre_gain_db_bp = {response.gain_db(frequency, h, found.f0):.6g}")
    print(f"peak {bandpass.peak_gain_db(frequency, h):.4f} dB")
    print(f"rejection_10k_db_bp = {bandpass.rejection_db(frequency, h, 10e3):.6g}")
    print(f"rejection_10m_db_bp = {bandpass.rejection_db(frequency, h, 10e6):.6g}")


def bench_thd():
    found, _ = searched_code()
    run("thd_bp.sp", found.code)
    _, time, vectors = wrdata.read(coded.result("thd.txt"))
    # ten periods after 10 us, once the start has died away
    print(f"thd_pct_bp = {spectrum.thd_percent(time, next(iter(vectors.values())), TARGET_HZ, 10e-6, 5):.6g}")


def bench_noise():
    found, _ = searched_code()
    total, devices = noise.output_noise(run("noise_bp.sp", found.code))
    print("largest contributors (uVrms):")
    for name, value in sorted(devices.items(), key=lambda pair: -pair[1])[:8]:
        print(f"  {name} {value * 1e6:.2f}")
    print(f"vout_uvrms_bp = {total * 1e6:.6g}")


def bench_margins():
    for name, index, code in BREAKS:
        stem = folder() / f"loop{index}-code{code}"
        phase_margin, gain_margin, note = margin.margins(name, index, Path(f"{stem}-voltage.txt"),
                                                         Path(f"{stem}-current.txt"))
        print(f"loop {name}, c5 code {code}: {note}")
        print(f"pm_deg_bp = {phase_margin:.4g}")
        print(f"gm_db_bp = {gain_margin:.4g}")


BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "margins": bench_margins}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (KeyError, IndexError) as problem:
        print(f"bench failed: no bench {problem}", file=sys.stderr)
        sys.exit(1)
    except (DeckFailed, ValueError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
