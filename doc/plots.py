"""Draws the datasheet's plots from a finished signoff run of bluebiquad."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib import pyplot, ticker  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bandpass, response, wrdata  # noqa: E402

LIMITS = ROOT / "signoff" / "bluebiquad.limits.toml"
LIMIT_ROW = "f0_trimmed"
TYPICAL = "tt"
CODES = range(16)
RESPONSE_CODES = (0, 8, 15)
OUTPUT = "v(out)-v(vcm)"
SOURCE = "v(src)-v(vcm)"

# response plots: bench, output and source vectors of its code files, title, file name, and how its
# f0 or centre is found
RESPONSES = [
    ("trim", OUTPUT, SOURCE, "low-pass, H = (v(out) - v(vcm)) / (v(src) - v(vcm))", "response.png",
     response.pole_frequency),
    ("trim_cm", "i(vload)", "i(vdrive)", "current-mode, H = i(iout) / i(iin)", "response_cm.png",
     response.pole_frequency),
    ("trim_bp", OUTPUT, SOURCE, "band-pass, H = (v(out) - v(vcm)) / (v(src) - v(vcm))", "response_bp.png",
     bandpass.centre_frequency),
]

CODE_LINE = re.compile(r"code\s+(\d+):\s+f0\s+(\S+)\s+MHz")
CHOSEN_LINE = re.compile(r"production search chose code\s+(\d+)")
TRIMMED_LINE = re.compile(r"f0_mhz\s*=\s*(\S+)")

# the code table prints f0 to 0.1 kHz, the trimmed figure to six digits
TABLE_RESOLUTION_MHZ = 0.5e-4
CSV_TOLERANCE = 1e-5


class RunError(Exception):
    pass


class Trim(NamedTuple):
    f0_by_code: dict
    code: int
    f0: float


class Curve(NamedTuple):
    code: int
    frequency: np.ndarray
    h: np.ndarray
    f0: float


# specification

def specification():
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise RunError(f"{LIMITS}: {problem}") from None
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise RunError(f"{LIMITS}: no corners")
    rows = [row for row in table.get("spec", []) if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise RunError(f"{LIMITS}: no {LIMIT_ROW} row with both limits")
    return corners, (float(rows[0]["min"]), float(rows[0]["max"]))


# run folder

def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RunError(f"{path}:{line}: f0 of {text} MHz is not a positive frequency")
    return value


def trim_log(run, corner):
    path = run / "spec" / "trim" / corner / "command.log"
    if not path.is_file():
        raise RunError(f"{path}: missing")

    f0_by_code, chosen, trimmed = {}, [], []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if match := CODE_LINE.fullmatch(text):
            code = int(match[1])
            if code not in CODES:
                raise RunError(f"{path}:{line}: code {code} is outside 0 to {CODES[-1]}")
            if code in f0_by_code:
                raise RunError(f"{path}:{line}: code {code} appears twice")
            f0_by_code[code] = number(path, line, match[2])
        elif match := CHOSEN_LINE.fullmatch(text):
            chosen.append(int(match[1]))
        elif match := TRIMMED_LINE.fullmatch(text):
            trimmed.append(number(path, line, match[1]))

    missing = [str(code) for code in CODES if code not in f0_by_code]
    if missing:
        raise RunError(f"{path}: no 'code N: f0 X MHz' line for code {', '.join(missing)}")
    if len(chosen) != 1:
        raise RunError(f"{path}: {len(chosen)} 'production search chose code N' lines, expected one")
    if len(trimmed) != 1:
        raise RunError(f"{path}: {len(trimmed)} 'f0_mhz = X' lines, expected one")

    code, f0 = chosen[0], trimmed[0]
    if code not in CODES:
        raise RunError(f"{path}: chosen code {code} is outside 0 to {CODES[-1]}")
    if abs(f0_by_code[code] - f0) > TABLE_RESOLUTION_MHZ:
        raise RunError(f"{path}: f0_mhz = {f0} disagrees with {f0_by_code[code]} MHz of chosen code {code}")
    return Trim(f0_by_code, code, f0)


def judged_f0(run, corners):
    """f0_trimmed at each corner as spec/values.csv records it."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record.get("row") != LIMIT_ROW:
                continue
            corner = re.split(r"[ ,]", record.get("where") or "")[0]
            try:
                found.setdefault(corner, []).append(float(record["value"]))
            except (TypeError, ValueError):
                raise RunError(f"{path}: {LIMIT_ROW} at {corner} has value '{record.get('value')}'") from None
    for corner in corners:
        if len(found.get(corner, [])) != 1:
            raise RunError(f"{path}: {len(found.get(corner, []))} {LIMIT_ROW} values at {corner}, expected one")
    return {corner: found[corner][0] for corner in corners}


def trims(run, corners):
    table = {corner: trim_log(run, corner) for corner in corners}
    judged = judged_f0(run, corners)
    for corner, trim in table.items():
        if abs(trim.f0 - judged[corner]) > CSV_TOLERANCE * judged[corner]:
            raise RunError(f"{run}: trimmed f0 at {corner} is {trim.f0} MHz in its log and "
                           f"{judged[corner]} MHz in spec/values.csv")
    return table


def curve(run, code, bench="trim", output=OUTPUT, source=SOURCE, centre=response.pole_frequency):
    path = run / "spec" / bench / TYPICAL / f"code{code:02d}.txt"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    try:
        _, frequency, vectors = wrdata.read(path, scale="frequency")
    except ValueError as problem:
        raise RunError(str(problem)) from None
    for name in (output, source):
        if name not in vectors or not np.iscomplexobj(vectors[name]):
            raise RunError(f"{path}: no complex vector {name}")
    if np.any(vectors[source] == 0):
        raise RunError(f"{path}: {source} is zero in the sweep")
    h = vectors[output] / vectors[source]
    try:
        f0 = centre(frequency, h)
    except ValueError as problem:
        raise RunError(f"{path}: {problem}") from None
    return Curve(code, frequency, h, f0)


def caption(run, commit):
    try:
        name = run.resolve().relative_to(ROOT)
    except ValueError:
        name = run
    return f"run {name}" + (f", commit {commit}" if commit else "")


# figures

def limit_lines(axes, limits):
    for index, value in enumerate(limits):
        axes.axhline(value, color="0.3", linestyle="--", linewidth=1,
                     label=f"limits, {limits[0]:g} and {limits[1]:g} MHz" if index == 0 else None)


def finish(figure, text, path):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.4", ha="left", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def draw_response(curves, title, text, path):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for item in curves:
        degrees = np.degrees(np.unwrap(np.angle(item.h)))
        label = f"code {item.code}, f0 {item.f0 / 1e6:.3f} MHz"
        magnitude.semilogx(item.frequency, 20 * np.log10(np.abs(item.h)), label=label)
        phase.semilogx(item.frequency, degrees, label=label)
    magnitude.set_ylabel("|H| (dB)")
    magnitude.set_ylim(bottom=-80)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (degrees)")
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    phase.set_xlabel("frequency")
    phase.xaxis.set_major_formatter(ticker.EngFormatter(unit="Hz"))
    for axes in (magnitude, phase):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    magnitude.set_title(f"Response at {TYPICAL}, {title}", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, text, path)


def draw_f0_code(table, limits, text, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner, trim in table.items():
        axes.plot(list(CODES), [trim.f0_by_code[code] for code in CODES], marker="o", markersize=3, label=corner)
    limit_lines(axes, limits)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("f0 (MHz)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    axes.set_title("Untrimmed f0 at every code", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, text, path)


def draw_f0_trimmed(table, limits, text, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8))
    corners = list(table)
    positions = range(len(corners))
    values = [table[corner].f0 for corner in corners]
    axes.plot(positions, values, linestyle="none", marker="o", color="C0")
    for position, corner in zip(positions, corners):
        axes.annotate(f"code {table[corner].code}\n{table[corner].f0:.4f} MHz", (position, table[corner].f0),
                      textcoords="offset points", xytext=(8, 0), va="center", fontsize=8)
    limit_lines(axes, limits)
    span = limits[1] - limits[0]
    axes.set_ylim(min(limits[0], *values) - 0.25 * span, max(limits[1], *values) + 0.25 * span)
    axes.set_xlim(-0.5, len(corners) - 0.2)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("trimmed f0 (MHz)")
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("f0 at the code of the production search", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, text, path)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="run folder that holds spec/values.csv and spec/trim/")
    parser.add_argument("--commit", help="commit the run was made from, for the captions")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)

    # every input is read before anything is drawn
    try:
        if not options.run.is_dir():
            raise RunError(f"{options.run}: no such run folder")
        corners, limits = specification()
        table = trims(options.run, corners)
        responses = [([curve(options.run, code, bench, output, source, centre) for code in RESPONSE_CODES], title, name)
                     for bench, output, source, title, name, centre in RESPONSES]
    except RunError as problem:
        sys.exit(f"plots: {problem}")

    text = caption(options.run, options.commit)
    options.out.mkdir(parents=True, exist_ok=True)
    for curves, title, name in responses:
        draw_response(curves, title, text, options.out / name)
    draw_f0_code(table, limits, text, options.out / "f0_code.png")
    draw_f0_trimmed(table, limits, text, options.out / "f0_trimmed.png")
    for name in [item[4] for item in RESPONSES] + ["f0_code.png", "f0_trimmed.png"]:
        print(options.out / name)


if __name__ == "__main__":
    main(sys.argv[1:])
