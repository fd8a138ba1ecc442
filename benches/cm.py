"""Command benches of the current-mode filter: trim, tones and noise."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from deck import DeckFailed, run  # noqa: E402
from run import ac_response, result  # noqa: E402
from measure import response, trim, wrdata  # noqa: E402

TARGET_HZ = 1.0e6
CODES = range(16)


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


BENCHES = {"trim": bench_trim}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (DeckFailed, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
