"""Command benches that need the trim code: trim, thd, noise and filter."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import response, spectrum, trim, wrdata  # noqa: E402

TARGET_HZ = 1.0e6
CODES = range(16)
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"measure .* failed|unable to open|undefined parameter|singular matrix")


class BenchFailed(Exception):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def simulate(name, body):
    """Run one deck around the filter in its fixture and return its log."""
    text = "\n".join([
        f"* {name}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/circuits/bluebiquad.spice"',
        f'.include "{ROOT}/benches/fixture.spice"',
        body,
        ".end",
        "",
    ])
    deck = folder() / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise BenchFailed(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(bad[:2])}")
    return log


def control(*lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def code_table():
    """f0 and the ac response of every code, from one ngspice run."""
    sweep = []
    for code in CODES:
        sweep += [f"alterparam code={code}", "reset", "ac dec 100 10k 30meg",
                  f"wrdata code{code:02d}.txt v(out)-v(vcm) v(src)-v(vcm)"]
    simulate("codes", "vin src vcm dc 0 ac 1\nven en0 0 {vdd}\n" + control(*sweep))
    table = {}
    for code in CODES:
        _, frequency, vectors = wrdata.read(folder() / f"code{code:02d}.txt")
        output, source = vectors.values()
        table[code] = (frequency, output / source)
    return table


def show_codes(table):
    for code, (frequency, h) in table.items():
        print(f"code {code:2d}: f0 {response.pole_frequency(frequency, h) / 1e6:.4f} MHz")


def best_code():
    """The code nearest the target f0, searched over all 16 codes in this run."""
    table = code_table()
    show_codes(table)
    code, _ = trim.nearest_code({code: response.pole_frequency(*table[code]) for code in CODES}, TARGET_HZ)
    print(f"measured at code {code}")
    return code


def bench_trim():
    table = code_table()
    show_codes(table)
    code, f0, _ = trim.production_search(lambda code: response.pole_frequency(*table[code]), TARGET_HZ)
    frequency, h = table[code]
    print(f"production search chose code {code}")
    print(f"f0_mhz = {f0 / 1e6:.6g}")
    print(f"atten_10m_db = {response.attenuation_db(frequency, h, 10e6):.6g}")


def bench_thd():
    code = best_code()
    simulate("thd", f".param code={code}\nvin src vcm dc 0 sin(0 0.1 100k)\nven en0 0 {{vdd}}\n"
             + control("tran 2n 50u 0 5n", "wrdata thd.txt v(out)-v(vcm)"))
    _, time, vectors = wrdata.read(folder() / "thd.txt")
    print(f"thd_pct = {spectrum.thd_percent(time, next(iter(vectors.values())), 100e3, 10e-6, 5):.6g}")


def bench_noise():
    code = best_code()
    log = simulate("noise", f".param code={code}\nvin src vcm dc 0 ac 1\nven en0 0 {{vdd}}\n"
                   + control("noise v(out,vcm) vin dec 50 10k 2meg 1", "setplot noise2", "print all"))
    totals = {name: float(value) for name, value in re.findall(r"(?m)^onoise_total(\S*)\s*=\s*(\S+)", log)}
    if "" not in totals:
        raise BenchFailed("the noise run printed no onoise_total")
    devices = {name.lstrip("_"): value for name, value in totals.items()
               if name and not re.search(r"[._](thermal|1overf|shot|id|rd|rs)$", name)}
    print("largest contributors (uVrms):")
    for name, value in sorted(devices.items(), key=lambda pair: -pair[1])[:8]:
        print(f"  {name} {value * 1e6:.2f}")
    print(f"vout_uvrms = {totals[''] * 1e6:.6g}")


def bench_filter():
    code = best_code()
    sources = "vin src mid dc 0 sin(0 50m 100k)\nvblock mid vcm dc 0 sin(0 50m 10meg)"
    enable = "ven en0 0 pwl(0 0 2u 0 2.001u {vdd})"
    simulate("filter", f".param code={code}\n{sources}\n{enable}\n"
             + control("tran 2n 52u 0 4n", "wrdata filter.txt v(src)-v(vcm) v(out)-v(vcm)"))
    _, time, vectors = wrdata.read(folder() / "filter.txt")
    source, output = vectors.values()
    # whole periods of the tone hold whole periods of the blocker, so the sum rejects it
    print(f"gain_db = {spectrum.gain_db(time, source, output, 100e3, 22e-6):.6g}")


BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "filter": bench_filter}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (BenchFailed, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
