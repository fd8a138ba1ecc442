"""Model bench of the current-mode filter: block benches, then its real-number model, against the transistors."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cm  # noqa: E402
import deck  # noqa: E402
from measure import blocks, response  # noqa: E402
from model import BenchFailed, CONVEYOR_KEYS, command, folder, model_f0  # noqa: E402

COMPARED_CODES = (0, 8, 15)
MODEL_SOURCES = [ROOT / "model" / "bluebiquad.sv", ROOT / "model" / "bluebiquad_cm.sv",
                 ROOT / "model" / "bluebiquad_cm_tb.sv"]
PASSIVE_KEYS = ("r_ohm", "c0_in", "c15_in", "c0_n1", "c15_n1")

# application circuit, as in benches/application_cm.spice
APPLICATION = {"r_source": 1e6, "c_source": 0.5e-12, "r_load": 1e3}


def measured_blocks():
    """Both stages from u1 of benches/conveyor.sp, and the passives.

    u2 of the current-mode filter is an xp follower on u1's bias lines with the same loads, so the
    voltage-mode filter's first position measures it.
    """
    deck.run("conveyor.sp")
    stage = blocks.conveyor(folder())[1]
    deck.run("passives_cm.sp")
    passives = blocks.node_passives(folder(), ("in", "n1"))
    return {1: stage, 2: stage}, passives


def plusargs(conveyors, passives):
    arguments = [f"+r={passives['r_ohm']:.9e}"]
    arguments += [f"+{key}={passives[key]:.9e}" for key in PASSIVE_KEYS[1:]]
    arguments += [f"+{key}={value:.9e}" for key, value in APPLICATION.items()]
    for position in (1, 2):
        arguments += [f"+u{position}_{key}={conveyors[position][key]:.9e}" for key in CONVEYOR_KEYS]
    return arguments


def run_model(conveyors, passives):
    command(["verilator", "--binary", "-j", "1", "--Mdir", "model_cm", "-Wall", "-Wno-DECLFILENAME",
             "--top-module", "bluebiquad_cm_tb", *map(str, MODEL_SOURCES)], "model_cm_build")
    return command([str(folder() / "model_cm" / "Vbluebiquad_cm_tb"), *plusargs(conveyors, passives)],
                   "model_cm_run")


def main():
    conveyors, passives = measured_blocks()
    for position in (1, 2):
        print(f"u{position}: " + ", ".join(f"{key} {conveyors[position][key]:.5g}" for key in CONVEYOR_KEYS))
    print("passives: " + ", ".join(f"{key} {passives[key]:.5g}" for key in PASSIVE_KEYS))

    log = run_model(conveyors, passives)
    model = model_f0(log)
    for line in log.splitlines():
        if line.startswith("model"):
            print(line)

    table = cm.code_table()
    for code in COMPARED_CODES:
        transistors = response.pole_frequency(*table[code])
        print(f"code {code:2d}: model {model[code] / 1e6:.4f} MHz, transistors {transistors / 1e6:.4f} MHz")
        print(f"f0_error_cm_pct = {100 * (model[code] / transistors - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailed, deck.DeckFailed, ValueError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
