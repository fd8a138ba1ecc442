"""Model bench of the band-pass filter: block benches, then the real-number model, against the transistors."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bp  # noqa: E402
import deck  # noqa: E402
import model as lowpass  # noqa: E402
from measure import bandpass, blocks  # noqa: E402

COMPARED_CODES = (0, 8, 15)
MODEL_SOURCES = [ROOT / "model" / name for name in ("bluebiquad.sv", "bluebiquad_bp.sv", "bluebiquad_bp_tb.sv")]
PASSIVE_KEYS = ("c0_out", "c15_out", "c0_c5", "c15_c5")
# rs is (20k + 20k || 20k) || 20k in bluebiquad_bp
RS_RATIO = 0.6


def plusargs(conveyors, passives, inductance):
    arguments = [f"+r={passives['r_ohm']:.9e}", f"+rs={RS_RATIO * passives['r_ohm']:.9e}", f"+u2_lx={inductance:.9e}"]
    arguments += [f"+{key}={passives[key]:.9e}" for key in PASSIVE_KEYS]
    for position in (1, 2):
        arguments += [f"+u{position}_{key}={conveyors[position][key]:.9e}" for key in lowpass.CONVEYOR_KEYS]
    return arguments


def model_centres(log):
    table = {int(code): float(mhz) * 1e6 for code, mhz in re.findall(r"(?m)^model code +(\d+): centre (\S+) MHz", log)}
    if sorted(table) != list(range(16)):
        raise lowpass.BenchFailed(f"the model printed a centre for codes {sorted(table)}, not 0 to 15")
    return table


def main():
    folder = lowpass.folder()
    deck.run("conveyor.sp")
    conveyors = blocks.conveyor(folder)
    inductance = bandpass.output_inductance(folder, 2, conveyors[2])
    # u2's pole without the inductance, which the model carries by itself
    conveyors[2]["pole_hz"] = bandpass.follower_pole(folder, 2, conveyors[2], inductance)
    deck.run("passives_bp.sp")
    passives = blocks.node_passives(folder, ("out", "c5"))
    for position in (1, 2):
        print(f"u{position}: " + ", ".join(f"{key} {conveyors[position][key]:.5g}" for key in lowpass.CONVEYOR_KEYS))
    print(f"u2 output inductance {inductance:.5g} H")
    print("passives: " + ", ".join(f"{key} {passives[key]:.5g}" for key in ("r_ohm", *PASSIVE_KEYS)))

    lowpass.command(["verilator", "--binary", "-j", "1", "--Mdir", "model_bp", "-Wall", "-Wno-DECLFILENAME",
                     "--top-module", "bluebiquad_bp_tb", *map(str, MODEL_SOURCES)], "model_bp_build")
    log = lowpass.command([str(folder / "model_bp" / "Vbluebiquad_bp_tb"), *plusargs(conveyors, passives, inductance)],
                          "model_bp_run")
    model = model_centres(log)
    for line in log.splitlines():
        if line.startswith("model"):
            print(line)

    table = bp.code_table()
    for code in COMPARED_CODES:
        transistors = bandpass.centre_frequency(*table[code])
        error = 100 * (model[code] / transistors - 1)
        print(f"code {code:2d}: model {model[code] / 1e6:.4f} MHz, transistors {transistors / 1e6:.4f} MHz")
        print(f"f0_error_pct_bp = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (lowpass.BenchFailed, deck.DeckFailed, ValueError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
