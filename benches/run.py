"""Command benches that need the trim code: trim, thd, noise, filter and the receiver margins."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deck import DeckFailed, run  # noqa: E402
from measure import noise, response, sampled, spectrum, trim, wrdata  # noqa: E402

TARGET_HZ = 1.0e6
CODES = range(16)
TONE_HZ = 100e3


def result(name):
    return Path(os.environ["SIGNOFF_DIR"]) / name


def code_table(temperature=None, supply=None):
    """f0 and the ac response of every code, from one ngspice run of trim.sp."""
    run("trim.sp", temperature=temperature, supply=supply)
    table = {}
    for code in CODES:
        table[code] = ac_response(f"code{code:02d}.txt")
    for code, (frequency, h) in table.items():
        print(f"code {code:2d}: f0 {response.pole_frequency(frequency, h) / 1e6:.4f} MHz")
    return table


def ac_response(name):
    """(frequency, output over source) from a wrdata file of two vectors."""
    _, frequency, vectors = wrdata.read(result(name), scale="frequency")
    output, source = vectors.values()
    return frequency, output / source


def best_code():
    """The code nearest the target f0, searched over all 16 codes in this run."""
    table = code_table()
    code, _ = trim.nearest_code({code: response.pole_frequency(*table[code]) for code in CODES}, TARGET_HZ)
    print(f"measured at code {code}")
    return code


def fine_table():
    """f0 of every code with the fine bit set, from one ngspice run of trim_fine.sp."""
    run("trim_fine.sp")
    table = {}
    for code in CODES:
        table[code] = response.pole_frequency(*ac_response(f"fine{code:02d}.txt"))
        print(f"code {code:2d} with trimf: f0 {table[code] / 1e6:.4f} MHz")
    return table


def bench_trim():
    table = code_table()
    code, f0, _ = trim.production_search(lambda code: response.pole_frequency(*table[code]), TARGET_HZ)
    frequency, h = table[code]
    print(f"production search chose code {code}")
    print(f"f0_mhz = {f0 / 1e6:.6g}")
    print(f"atten_10m_db = {response.attenuation_db(frequency, h, 10e6):.6g}")

    # 5-bit search: the coarse code times two, plus trimf
    fine = fine_table()
    merged = {}
    for coarse in CODES:
        merged[2 * coarse] = response.pole_frequency(*table[coarse])
        merged[2 * coarse + 1] = fine[coarse]
    code, f0, _ = trim.production_search(merged.__getitem__, TARGET_HZ, bits=trim.FINE_BITS)
    print(f"5-bit production search chose code {code} (trim {code >> 1}, trimf {code & 1})")
    print(f"f0_fine_mhz = {f0 / 1e6:.6g}")


def distortion(code, amplitude=None, label=None):
    run("thd.sp", code, {"amplitude": amplitude} if amplitude is not None else None, label=label)
    _, time, vectors = wrdata.read(result("thd.txt"))
    return spectrum.thd_percent(time, next(iter(vectors.values())), TONE_HZ, 10e-6, 5)


def bench_thd():
    print(f"thd_pct = {distortion(best_code()):.6g}")


def bench_swing():
    code = best_code()
    for millivolts in (150, 200):
        thd = distortion(code, millivolts / 1e3, f"thd_{millivolts}")
        print(f"{millivolts} mV peak at 100 kHz:")
        print(f"thd_{millivolts}_pct = {thd:.6g}")


def bench_noise():
    total, devices = noise.output_noise(run("noise.sp", best_code()))
    print("largest contributors (uVrms):")
    for name, value in sorted(devices.items(), key=lambda pair: -pair[1])[:8]:
        print(f"  {name} {value * 1e6:.2f}")
    print(f"vout_uvrms = {total * 1e6:.6g}")


def bench_filter():
    run("filter.sp", best_code())
    _, time, vectors = wrdata.read(result("filter.txt"))
    source, output = vectors.values()
    # whole periods of the tone hold whole periods of the blocker, so the sum rejects it
    print(f"gain_db = {spectrum.gain_db(time, source, output, TONE_HZ, 22e-6):.6g}")


def tone_gain(code, label, tone, blocker):
    run("blocker.sp", code, {"tone": tone, "blocker": blocker}, label=label)
    _, time, vectors = wrdata.read(result("blocker.txt"))
    source, output = vectors.values()
    # the start settles within 3 us at ss_cold, and the window holds one period of the tone and 1000 of the blocker
    gain = spectrum.gain_db(time, source, output, TONE_HZ, 4e-6)
    print(f"{tone * 1e3:g} mV tone" + f" beside a {blocker * 1e3:g} mV blocker" * bool(blocker) + f": {gain:.4f} dB")
    return gain


def bench_blocker():
    code = best_code()
    print(f"blocker_gain_db = {tone_gain(code, 'blocker_90', 0.01, 0.09):.6g}")
    alone = tone_gain(code, "tone_alone", 0.05, 0)
    beside = tone_gain(code, "blocker_150", 0.05, 0.15)
    print(f"blocker_150_loss_db = {alone - beside:.6g}")


def bench_psrr():
    run("psrr.sp", best_code())
    _, frequency, vectors = wrdata.read(result("psrr.txt"), scale="frequency")
    output, supply = vectors.values()
    for hz in (100e3, 1e6):
        print(f"ripple on vdd at {hz / 1e6:g} MHz:")
        print(f"psrr_db = {response.gain_db(frequency, output / supply, hz):.6g}")


DRIFT_SUPPLIES = ("1.71", "1.89")
DRIFT_TEMPERATURES = ("-20", "27", "85")


def bench_drift():
    table = code_table(temperature=27, supply=1.8)
    code, f0, _ = trim.production_search(lambda code: response.pole_frequency(*table[code]), TARGET_HZ)
    print(f"production search at 27 C and 1.80 V chose code {code}, f0 {f0 / 1e6:.4f} MHz")

    # the names of the points follow the loops of drift.sp
    run("drift.sp", code)
    errors = []
    for supply in DRIFT_SUPPLIES:
        for temperature in DRIFT_TEMPERATURES:
            f0 = response.pole_frequency(*ac_response(f"drift_{temperature}_{supply}.txt"))
            errors.append(abs(f0 / TARGET_HZ - 1))
            print(f"code {code} at {temperature} C and {supply} V:")
            print(f"drift_f0_mhz = {f0 / 1e6:.6g}")
    print(f"drift_pct = {100 * max(errors):.6g}")


def bench_sources():
    code = best_code()
    run("sources.sp", code)
    nominal = response.pole_frequency(*ac_response("nominal.txt"))
    print(f"vcm through 10 ohm, iref 10 uA: f0 {nominal / 1e6:.4f} MHz")
    for name, figure, words in (("vcm_100", "vcm_100_pct", "vcm through 100 ohm"),
                                ("vcm_1000", "vcm_1k_pct", "vcm through 1 kohm"),
                                ("iref_8", "iref_8_pct", "iref 8 uA"), ("iref_12", "iref_12_pct", "iref 12 uA")):
        f0 = response.pole_frequency(*ac_response(f"{name}.txt"))
        print(f"{words}: f0 {f0 / 1e6:.4f} MHz")
        print(f"{figure} = {100 * (f0 / nominal - 1):.6g}")


SAMPLE_PERIOD = 62.5e-9
# between the fall of the sample clock and the rise of the reset clock in sampling.sp
HOLD = 31.6e-9
PROBE_HZ = (100e3, 0.7e6, 0.9e6, 1.1e6, 1.3e6, 1.5e6, 1.7e6)


def sampled_response(name, node):
    """Step gain and the response at PROBE_HZ of `node` against the source, both at the held instants."""
    _, time, vectors = wrdata.read(result(name))
    instants, source = sampled.held(time, vectors["v(src)-v(vcm)"], HOLD, SAMPLE_PERIOD, time[-1])
    _, output = sampled.held(time, vectors[node], HOLD, SAMPLE_PERIOD, time[-1])
    # levels on either side of the step at 3 us, and the tones from 3 us after they start at 6 us
    step = sampled.step_gain(instants, source, output, (1e-6, 3e-6), (5e-6, 6e-6))
    h = np.array([sampled.tone(instants, output, hz, 9e-6) / sampled.tone(instants, source, hz, 9e-6)
                  for hz in PROBE_HZ])
    return step, h


def bench_sampling():
    run("sampling.sp", best_code())
    plain_step, plain = sampled_response("plain.txt", "v(out)-v(vcm)")
    step, h = sampled_response("sampled.txt", "v(top)-v(vcm)")
    plain_f0 = response.pole_frequency(PROBE_HZ, plain)
    f0 = response.pole_frequency(PROBE_HZ, h)
    print(f"plain 2 pF load: dc gain {20 * np.log10(abs(plain_step)):.3f} dB, 100 kHz {20 * np.log10(abs(plain[0])):.3f} dB, "
          f"f0 {plain_f0 / 1e6:.4f} MHz")
    print(f"sampler: f0 {f0 / 1e6:.4f} MHz")
    print(f"sampled_tone_error_db = {20 * np.log10(abs(h[0]) / abs(plain[0])):.6g}")
    print(f"sampled_dc_gain_db = {20 * np.log10(abs(step)):.6g}")
    print(f"sampled_f0_shift_pct = {100 * (f0 / plain_f0 - 1):.6g}")


BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "filter": bench_filter,
           "blocker": bench_blocker, "swing": bench_swing, "psrr": bench_psrr, "drift": bench_drift,
           "sources": bench_sources, "sampling": bench_sampling}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (DeckFailed, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
