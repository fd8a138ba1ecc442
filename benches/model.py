"""Model bench: block benches, then the real-number model, against the filter in transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
import run as coded  # noqa: E402
from measure import blocks, response  # noqa: E402

COMPARED_CODES = (0, 8, 15)
MODEL_SOURCES = [ROOT / "model" / "bluebiquad.sv", ROOT / "model" / "bluebiquad_tb.sv"]
CONVEYOR_KEYS = ("alpha0", "pole_hz", "rx", "beta", "cx", "gz", "cz", "cy")
PASSIVE_KEYS = ("r_ohm", "c0_n1", "c15_n1", "c0_out", "c15_out", "cf_n1", "cf_out")


class BenchFailed(Exception):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def plusargs(conveyors, passives):
    arguments = [f"+r={passives['r_ohm']:.9e}"]
    arguments += [f"+{key}={passives[key]:.9e}" for key in PASSIVE_KEYS[1:]]
    for position in (1, 2):
        arguments += [f"+u{position}_{key}={conveyors[position][key]:.9e}" for key in CONVEYOR_KEYS]
    return arguments


def command(arguments, name):
    done = subprocess.run(arguments, cwd=folder(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^%Error|^error:", log):
        lines = [line for line in log.splitlines() if "rror" in line][:2]
        raise BenchFailed(f"{name} failed (exit {done.returncode}): {'; '.join(lines)}")
    return log


def run_model(conveyors, passives):
    # built in this run's folder, since benches share nothing
    command(["verilator", "--binary", "-j", "1", "--Mdir", "model", "-Wall", "-Wno-DECLFILENAME",
             "--top-module", "bluebiquad_tb", *map(str, MODEL_SOURCES)], "model_build")
    return command([str(folder() / "model" / "Vbluebiquad_tb"), *plusargs(conveyors, passives)], "model_run")


def model_f0(log):
    table = {int(code): float(mhz) * 1e6 for code, mhz in re.findall(r"(?m)^model code +(\d+): f0 (\S+) MHz", log)}
    if sorted(table) != list(range(16)):
        raise BenchFailed(f"the model printed f0 for codes {sorted(table)}, not 0 to 15")
    return table


def printed(log, pattern, name):
    found = re.search(pattern, log, re.MULTILINE)
    if not found:
        raise BenchFailed(f"the model printed no {name}")
    return found


def transistor_f0():
    """f0 of the compared codes, from the trim bench's code table of this run."""
    table = coded.code_table()
    return {code: response.pole_frequency(*table[code]) for code in COMPARED_CODES}


def main():
    deck.run("conveyor.sp")
    conveyors = blocks.conveyor(folder())
    deck.run("passives.sp")
    passives = blocks.passives(folder())
    for position in (1, 2):
        print(f"u{position}: " + ", ".join(f"{key} {conveyors[position][key]:.5g}" for key in CONVEYOR_KEYS))
    print("passives: " + ", ".join(f"{key} {passives[key]:.5g}" for key in PASSIVE_KEYS))

    log = run_model(conveyors, passives)
    model = model_f0(log)
    for line in log.splitlines():
        if line.startswith(("model", "spread")):
            print(line)

    transistors = transistor_f0()
    for code in COMPARED_CODES:
        error = 100 * (model[code] / transistors[code] - 1)
        print(f"code {code:2d}: model {model[code] / 1e6:.4f} MHz, transistors {transistors[code] / 1e6:.4f} MHz")
        print(f"f0_error_pct = {error:.4f}")

    ideal = printed(log, r"^model with ideal followers code 8: f0 (\S+) MHz", "f0 with ideal followers")
    print(f"ideal_followers_f0_mhz = {float(ideal.group(1)):.6g}")
    half_step = printed(log, r"^half_step_pct = (\S+)", "half step")
    print(f"half_step_pct = {float(half_step.group(1)):.6g}")
    fine_half_step = printed(log, r"^half_step_fine_pct = (\S+)", "half step with the fine bit")
    print(f"half_step_fine_pct = {float(fine_half_step.group(1)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailed, deck.DeckFailed, ValueError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
