import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"measure .* failed|unable to open|undefined parameter|singular matrix|is not available")
CODE_LINE = re.compile(r"(?im)^\.param\b.*\bcode\s*=")


class DeckFailed(Exception):
    pass


def run(deck, code=None, parameters=None, temperature=None, supply=None, label=None):
    """Run a plain deck of benches/ on this run's models and cells, at `code` when given, and return its log.

    `parameters` sets other .params of the deck, and `temperature` and `supply` (vdd) replace the corner's.
    `label` names the top deck and its log in place of the deck's own name, so that several runs of one deck
    keep their logs. ngspice resolves the deck's relative includes from the deck's own folder. Its copies of
    cells that the netlist already defines are ignored, because ngspice keeps the first definition of a
    subcircuit.
    """
    source = (BENCHES / deck).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if not source.is_file():
        raise DeckFailed(f"no deck {source}")
    if folder == source.parent:
        raise DeckFailed(f"the run folder {folder} holds the deck itself")

    # checks
    # An included file has no title line, so a title that is not a comment would be read as an element.
    text = source.read_text()
    if not text.startswith("*"):
        raise DeckFailed(f"{source.name} must begin with a comment as its title line")
    settings = dict(parameters or {})
    if code is not None:
        if not CODE_LINE.search(text):
            raise DeckFailed(f"{source.name} has no .param code line to set")
        settings["code"] = int(code)
    for name in settings:
        if not re.search(rf"(?im)^\.param\b.*\b{re.escape(name)}\s*=", text):
            raise DeckFailed(f"{source.name} has no .param {name} line to set")

    # top deck
    lines = [
        f"* {source.name}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{source}"',
    ]
    # the last .param of a name and the last .temp win
    lines += [f".param {name}={value}" for name, value in settings.items()]
    if temperature is not None:
        lines.append(f".temp {float(temperature):g}")
    if supply is not None:
        lines.append(f".param vdd={float(supply):g}")
    name = label or source.stem
    (folder / f"{name}.sp").write_text("\n".join([*lines, ".end", ""]))

    # simulation
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise DeckFailed(f"ngspice run of {source.name} failed (exit {done.returncode}): {'; '.join(bad[:2])}")
    return log
