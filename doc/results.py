"""Writes the tables of results in README.md and doc/datasheet.md from finished signoff runs.

    python3 doc/results.py RUN COMMIT [--schematic SCHEMATIC_RUN SCHEMATIC_COMMIT]

RUN is a run folder of `signoff run signoff/bluebiquad.toml` (build/signoff/bluebiquad), made with
the extracted conveyor from COMMIT. SCHEMATIC_RUN is an optional folder of `make schematic`. The
tables go between the results markers of both files, and nothing in them is typed by hand.
"""

import argparse
import collections
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LOOPS = ["u1.xp", "u1.xn", "u2.xp", "u2.xn"]
BEGIN = "<!-- results: made by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"


class Missing(Exception):
    pass


def specs():
    rows = []
    for name in ["signoff/bluebiquad.limits.toml", "signoff/bluebiquad.toml"]:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def values(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing")
    table = collections.defaultdict(list)
    with open(path) as stream:
        for record in csv.DictReader(stream):
            corner = re.split(r"[ ,]", record["where"])[0]
            table[record["row"], corner].append(float(record["value"]))
    return table


def log_text(run, bench, corner, name):
    path = pathlib.Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text()


def found(text, pattern, where):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise Missing(f"{where}: no line matches {pattern!r}")
    return matches


def figure(run, bench, corner, name, log="run.log"):
    return float(found(log_text(run, bench, corner, log), rf"^{name}\s*=\s*(\S+)", f"{bench} {corner}")[-1])


def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    return f"at most {number(spec['max'])}"


def inside(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def worst(spec, items):
    """The (corner, value) furthest towards the limit."""
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        return max(items, key=lambda item: abs(item[1] - centre))
    if "min" in spec:
        return min(items, key=lambda item: item[1])
    return max(items, key=lambda item: item[1])


def items(spec, table):
    return [(corner, value) for corner in CORNERS for value in table.get((spec["name"], corner), [])]


def summary(spec, table):
    found_items = items(spec, table)
    if not found_items:
        return "", "not measured"
    if spec.get("statistic") == "3sigma":
        text = f"{number(min(v for _, v in found_items))} to {number(max(v for _, v in found_items))}"
    else:
        corner, value = worst(spec, found_items)
        text = f"{number(value)} ({corner})"
    missed = list(dict.fromkeys(corner for corner, value in found_items if not inside(spec, value)))
    if not missed:
        return text, "met"
    return text, f"missed at {', '.join(missed)}" + (" (stretch)" if spec.get("stretch") else "")


def per_corner(spec, table, corner):
    found_values = table.get((spec["name"], corner))
    if not found_values:
        return ""
    if spec.get("statistic") == "3sigma":
        return f"{number(min(found_values))} to {number(max(found_values))}"
    return number(worst(spec, [(corner, value) for value in found_values])[1])


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def row_tables(table, schematic, run_name, schematic_name):
    rows = specs()
    lines = [f"Extracted: {run_name}."]
    if schematic is not None:
        lines.append(f"Schematic: {schematic_name}.")
    lines += ["Each cell gives the worst value over the corners run, with its corner, and the status is that of",
              "the extracted run.", ""]
    header = ["row", "limit", "unit"] + (["schematic"] if schematic is not None else []) + ["extracted", "status"]
    body = []
    for spec in rows:
        extracted, status = summary(spec, table)
        first = [summary(spec, schematic)[0]] if schematic is not None else []
        body.append([spec["name"], limit(spec), spec["unit"], *first, extracted, status])
    lines += markdown(header, body)

    lines += ["", "The extracted run at each corner:", ""]
    body = [[f"{spec['name']} ({spec['unit']})"] + [per_corner(spec, table, corner) for corner in CORNERS]
            for spec in rows if any(table.get((spec["name"], corner)) for corner in CORNERS)]
    lines += markdown(["row", *CORNERS], body)

    lines += ["", "Phase and gain margin of each follower loop, broken at its sense port (degrees / dB):", ""]
    body = []
    for index, loop in enumerate(LOOPS):
        views = [("schematic", schematic)] if schematic is not None else []
        for view, source in views + [("extracted", table)]:
            cells = []
            for corner in CORNERS:
                phase = source.get(("stability", corner), [])
                gain = source.get(("gain_margin", corner), [])
                if len(phase) != len(LOOPS) or len(gain) != len(LOOPS):
                    raise Missing(f"{view} run: stability or gain_margin at {corner} lacks one value per loop")
                cells.append(f"{phase[index]:.1f} / {gain[index]:.1f}")
            body.append([loop, view, *cells])
    lines += markdown(["loop", "view", *CORNERS], body)
    return lines


def trim_table(run):
    body = []
    for corner in CORNERS:
        text = log_text(run, "trim", corner, "command.log")
        codes = {int(code): float(mhz) for code, mhz in found(text, r"^code +(\d+): f0 (\S+) MHz", f"trim {corner}")}
        chosen = int(found(text, r"^production search chose code (\d+)", f"trim {corner}")[-1])
        f0 = float(found(text, r"^f0_mhz = (\S+)", f"trim {corner}")[-1])
        model = log_text(run, "model", corner, "command.log")
        errors = found(model, r"^f0_error_pct = (\S+)", f"model {corner}")
        ideal = float(found(model, r"^ideal_followers_f0_mhz = (\S+)", f"model {corner}")[-1])
        model_code = found(model, r"^model search chose code (\d+)", f"model {corner}")[-1]
        half = float(found(model, r"^half_step_pct = (\S+)", f"model {corner}")[-1])
        fine_code = int(found(text, r"^5-bit production search chose code (\d+)", f"trim {corner}")[-1])
        fine_f0 = float(found(text, r"^f0_fine_mhz = (\S+)", f"trim {corner}")[-1])
        fine_half = float(found(model, r"^half_step_fine_pct = (\S+)", f"model {corner}")[-1])
        body.append([corner, f"{codes[0]:.4f}", f"{codes[8]:.4f}", f"{codes[15]:.4f}", f"{chosen} ({model_code})",
                     f"{f0:.4f}", f"{fine_code}", f"{fine_f0:.4f}", " / ".join(f"{float(e):+.2f}" for e in errors),
                     f"{ideal:.4f}", f"{half:.2f} / {fine_half:.2f}"])
    header = ["corner", "f0 code 0 (MHz)", "f0 code 8 (MHz)", "f0 code 15 (MHz)", "code chosen (model's)",
              "trimmed f0 (MHz)", "5-bit code", "5-bit trimmed f0 (MHz)", "model error at 0 / 8 / 15 (%)",
              "model f0 code 8, ideal followers (MHz)", "half step, 4-bit / 5-bit (%)"]
    return markdown(header, body)


def coverage_table(run, fine=False):
    """Resistor span of each code in the model's spread, 4-bit or 5-bit (trim code times two plus trimf)."""
    spans = {}
    label = "spread fine code" if fine else "spread code"
    for corner in CORNERS:
        text = log_text(run, "model", corner, "command.log")
        for code, low, high in found(text, rf"^{label} +(\d+): resistors x(\S+) to x(\S+),", f"model {corner}"):
            spans[int(code), corner] = f"{float(low):.3f} to {float(high):.3f}"
    if fine:
        body = [[f"{code} ({code >> 1}, {code & 1})"] + [spans.get((code, corner), "never") for corner in CORNERS]
                for code in range(32)]
        return markdown(["5-bit code (trim, trimf)", *CORNERS], body)
    body = [[str(code)] + [spans.get((code, corner), "never") for corner in CORNERS] for code in range(16)]
    return markdown(["code", *CORNERS], body)


def start_up_table(run):
    names = [("enable", "enable_high_mv", "excursion above, after en rises (mV)"),
             ("enable", "enable_low_mv", "excursion below, after en rises (mV)"),
             ("enable", "enable_settle_us", "time to within 1 mV, after en rises (us)"),
             ("code_change", "plate_mv", "floating msb plate before the first change (mV)"),
             ("code_change", "code_kick_mv", "kick of the first code change after power-up (mV)"),
             ("code_change", "code_settle_us", "time to within 1 mV after it (us)"),
             ("code_change", "settled_kick_mv", "kick of a later change (mV)")]
    body = [[label] + [number(figure(run, bench, corner, name)) for corner in CORNERS] for bench, name, label in names]
    return markdown(["figure", *CORNERS], body)


def margins_table(table):
    """Receiver margins at each corner, from the rows that print them."""
    def cell(name, corner, index=None):
        found_values = table.get((name, corner), [])
        if not found_values:
            return ""
        if index is None:
            if len(found_values) != 1:
                raise Missing(f"{name} at {corner} has {len(found_values)} values where one was expected")
            return number(found_values[0])
        if len(found_values) <= index:
            raise Missing(f"{name} at {corner} lacks value {index + 1}")
        return number(found_values[index])

    figures = [("noise_target", None, "output noise, 10 kHz to 2 MHz (uVrms)"),
               ("thd", None, "THD, 100 mV peak (%)"),
               ("swing_150", None, "THD, 150 mV peak (%)"),
               ("swing_200", None, "THD, 200 mV peak (%)"),
               ("blocker_small", None, "10 mV tone beside a 90 mV 10 MHz blocker, gain (dB)"),
               ("blocker_150", None, "50 mV tone beside a 150 mV 10 MHz blocker, loss (dB)"),
               ("psrr", 0, "ripple on vdd to out, 100 kHz (dB)"),
               ("psrr", 1, "ripple on vdd to out, 1 MHz (dB)"),
               ("supply_off", None, "supply current from 10 us after en falls (uA)"),
               ("drift_window", None, "largest f0 error with the code found at 27 C and 1.80 V (%)"),
               ("sources_vcm_100", None, "f0 shift, vcm through 100 Ohm (%)"),
               ("sources_vcm_1k", None, "f0 shift, vcm through 1 kOhm (%)"),
               ("sources_iref_8", None, "f0 shift, iref 8 uA (%)"),
               ("sources_iref_12", None, "f0 shift, iref 12 uA (%)"),
               ("sampled_dc_gain", None, "DC gain with a 2 pF sampler reset at 16 MS/s (dB)"),
               ("sampled_f0", None, "f0 shift with that sampler (%)")]
    body = [[label] + [cell(name, corner, index) for corner in CORNERS] for name, index, label in figures]
    return markdown(["figure", *CORNERS], body)


def electrical_table(run, table):
    def span(name, corners=CORNERS):
        found_values = [value for corner in corners for value in table.get((name, corner), [])]
        if not found_values:
            raise Missing(f"no values of {name}")
        typical = table.get((name, "tt"), [])
        return number(min(found_values)), number(typical[0]) if len(typical) == 1 else "", number(max(found_values))

    def from_trim(code):
        values_by_corner = {}
        for corner in CORNERS:
            text = log_text(run, "trim", corner, "command.log")
            codes = dict(found(text, r"^code +(\d+): f0 (\S+) MHz", f"trim {corner}"))
            values_by_corner[corner] = float(codes[str(code)])
        return (number(min(values_by_corner.values())), number(values_by_corner["tt"]),
                number(max(values_by_corner.values())))

    offset = table.get(("offset", "tt"), [])
    if len(offset) != 2:
        raise Missing("offset at tt lacks its two values")
    rows = [
        ("f0 before trim, code 0", "", *from_trim(0), "MHz"),
        ("f0 before trim, code 8", "", *from_trim(8), "MHz"),
        ("f0 before trim, code 15", "", *from_trim(15), "MHz"),
        ("f0 after trim", "code from the production search", *span("f0_trimmed"), "MHz"),
        ("DC gain", "", *span("dc_gain"), "dB"),
        ("attenuation at 10 MHz", "below the DC gain, trimmed", *span("atten_10mhz"), "dB"),
        ("THD", "100 kHz, 100 mV peak, trimmed", *span("thd"), "%"),
        ("THD under mismatch", "as THD, 30 fixed-seed samples a corner", *span("thd_mismatch"), "%"),
        ("output noise", "10 kHz to 2 MHz, tt and ss_hot", *span("noise", ["tt", "ss_hot"]), "uVrms"),
        ("output offset", "mean -3 and +3 sigma of 30 samples, tt", number(min(offset)), "", number(max(offset)), "mV"),
        ("supply current", "en high, tt", *span("supply_current", ["tt"]), "uA"),
        ("supply current, disabled", "from 10 us after en falls", *span("supply_off"), "uA"),
        ("phase margin", "every follower loop", *span("stability"), "deg"),
        ("gain margin", "every follower loop", *span("gain_margin"), "dB"),
        ("enable time", "en rising to within 1 mV", *span("enable_time"), "us"),
        ("tone gain with a blocker", "50 mV at 100 kHz with 50 mV at 10 MHz", *span("main"), "dB"),
        ("model f0 error", "codes 0, 8 and 15", *span("model_f0"), "%"),
    ]
    return markdown(["parameter", "conditions", "min", "typ", "max", "unit"], [list(row) for row in rows])


# each variant: its trim and model benches with the figures they print, and the rows of its
# electrical table as (row, conditions, unit, corners)
VARIANTS = {
    "current-mode": {
        "trim": "trim_cm", "code": "f0", "quantity": "f0", "trimmed": "f0_cm_mhz", "model": "model_cm", "error": "f0_error_cm_pct",
        "rows": [
            ("f0_trimmed_cm", "f0 after trim", "code from the production search", "MHz", CORNERS),
            ("dc_gain_cm", "DC current gain", "Iout / Iin at 100 Hz", "dB", CORNERS),
            ("atten_10mhz_cm", "attenuation at 10 MHz", "below the DC gain, trimmed", "dB", CORNERS),
            ("thd_cm", "THD", "100 kHz, 5 uA peak, trimmed", "%", CORNERS),
            ("noise_cm", "output current noise", "10 kHz to 2 MHz, without the load's own, tt and ss_hot", "nArms",
             ["tt", "ss_hot"]),
            ("main_cm", "tone gain with a blocker", "2.5 uA at 100 kHz with 2.5 uA at 10 MHz", "dB", CORNERS),
            ("stability_cm", "phase margin", "both xp follower loops", "deg", CORNERS),
            ("gain_margin_cm", "gain margin", "both xp follower loops", "dB", CORNERS),
            ("supply_current_cm", "supply current", "en high, tt", "uA", ["tt"]),
            ("source_cap_cm", "f0 shift with 2 pF at the source", "against 0.5 pF, at the same code", "%", CORNERS),
            ("model_f0_cm", "model f0 error", "codes 0, 8 and 15", "%", CORNERS),
        ],
    },
    "band-pass": {
        "trim": "trim_bp", "code": "centre", "quantity": "centre", "trimmed": "f0_mhz_bp", "model": "model_bp", "error": "f0_error_pct_bp",
        "rows": [
            ("f0_centre_bp", "centre after trim", "code from the production search", "MHz", CORNERS),
            ("peak_gain_bp", "gain at the centre", "trimmed", "dB", CORNERS),
            ("rejection_bp", "rejection at 10 kHz", "below the gain at the centre", "dB", CORNERS),
            ("rejection_10mhz_bp", "rejection at 10 MHz", "below the gain at the centre", "dB", CORNERS),
            ("thd_bp", "THD", "1 MHz, 100 mV peak, trimmed", "%", CORNERS),
            ("noise_bp", "output noise", "10 kHz to 2 MHz, tt and ss_hot", "uVrms", ["tt", "ss_hot"]),
            ("offset_bp", "output offset", "mean -3 and +3 sigma of 30 samples, tt", "mV", ["tt"]),
            ("supply_current_bp", "supply current", "en high, tt", "uA", ["tt"]),
            ("enable_bp", "enable time", "en rising to within 1 mV", "us", CORNERS),
            ("enable_high_bp", "excursion above, after en rises", "", "mV", CORNERS),
            ("enable_low_bp", "excursion below, after en rises", "", "mV", CORNERS),
            ("code_change_bp", "kick of the first code change", "after a supply ramp, en high", "mV", CORNERS),
            ("stability_bp", "phase margin", "every loop at code 0, u2.xn at code 15 too", "deg", CORNERS),
            ("gain_margin_bp", "gain margin", "every loop at code 0, u2.xn at code 15 too", "dB", CORNERS),
            ("x_node_cap_bp", "capacitance of u2's x", "as its z copy sees it, 1 MHz", "fF", CORNERS),
            ("model_f0_bp", "model centre error", "codes 0, 8 and 15", "%", CORNERS),
        ],
    },
}


def variant_tables(run, table, variant):
    """The electrical and trim tables of one variant, from its rows and its trim and model logs."""
    setting = VARIANTS[variant]
    trims = {}
    for corner in CORNERS:
        text = log_text(run, setting["trim"], corner, "command.log")
        codes = {int(code): float(mhz)
                 for code, mhz in found(text, rf"^code +(\d+): {setting['code']} (\S+) MHz", f"{variant} trim {corner}")}
        chosen = int(found(text, r"^production search chose code (\d+)", f"{variant} trim {corner}")[-1])
        f0 = float(found(text, rf"^{setting['trimmed']} = (\S+)", f"{variant} trim {corner}")[-1])
        model = log_text(run, setting["model"], corner, "command.log")
        errors = found(model, rf"^{setting['error']} = (\S+)", f"{variant} model {corner}")
        trims[corner] = (codes, chosen, f0, errors)

    def before(code):
        found_values = {corner: trims[corner][0][code] for corner in CORNERS}
        return number(min(found_values.values())), number(found_values["tt"]), number(max(found_values.values()))

    def span(name, corners):
        found_values = [value for corner in corners for value in table.get((name, corner), [])]
        if not found_values:
            raise Missing(f"no values of {name}")
        typical = table.get((name, "tt"), [])
        return number(min(found_values)), number(typical[0]) if len(typical) == 1 else "", number(max(found_values))

    quantity = setting["quantity"]
    rows = [(f"{quantity} before trim, code {code}", "", *before(code), "MHz") for code in (0, 8, 15)]
    rows += [(label, conditions, *span(name, corners), unit) for name, label, conditions, unit, corners in setting["rows"]]
    electrical = markdown(["parameter", "conditions", "min", "typ", "max", "unit"], [list(row) for row in rows])

    body = [[corner, f"{codes[0]:.4f}", f"{codes[8]:.4f}", f"{codes[15]:.4f}", str(chosen), f"{f0:.4f}",
             " / ".join(f"{float(error):+.2f}" for error in errors)]
            for corner, (codes, chosen, f0, errors) in trims.items()]
    trim = markdown(["corner", *(f"{quantity} code {code} (MHz)" for code in (0, 8, 15)), "code chosen",
                     f"trimmed {quantity} (MHz)", "model error at 0 / 8 / 15 (%)"], body)
    return electrical, trim


# the three filters: name, top cell, rows of trimmed f0 or centre, gain, noise, distortion and supply current
FILTERS = [
    ("low-pass", "bluebiquad", "f0_trimmed", "dc_gain", ("noise_target", "uVrms"), ("thd", "100 kHz, 100 mV"),
     "supply_current_target"),
    ("current-mode low-pass", "bluebiquad_cm", "f0_trimmed_cm", "dc_gain_cm", ("noise_cm", "nArms"),
     ("thd_cm", "100 kHz, 5 uA"), "supply_current_cm"),
    ("band-pass", "bluebiquad_bp", "f0_centre_bp", "peak_gain_bp", ("noise_bp", "uVrms"), ("thd_bp", "1 MHz, 100 mV"),
     "supply_current_bp"),
]


def filters_table(table, run_name):
    """Main figures of the three filters side by side, each over the corners that its row runs at."""
    def spread(name, digits=4):
        found_values = [value for corner in CORNERS for value in table.get((name, corner), [])]
        if not found_values:
            raise Missing(f"no values of {name}")
        low, high = min(found_values), max(found_values)
        return number(low, digits) if low == high else f"{number(low, digits)} to {number(high, digits)}"

    body = [[label, f"`{cell}`", spread(f0), spread(gain, 3), f"{spread(noise, 3)} {unit}", f"{spread(thd, 3)} ({tone})",
             spread(supply)]
            for label, cell, f0, gain, (noise, unit), (thd, tone), supply in FILTERS]
    header = ["filter", "top cell", "trimmed f0 or centre (MHz)", "gain at DC or centre (dB)",
              "output noise, 10 kHz to 2 MHz", "THD (%)", "supply current, tt (uA)"]
    return [f"Over the four corners, from {run_name}:", ""] + markdown(header, body)


def titled(sections):
    lines = []
    for title, table in sections:
        lines += ["", title, ""] + table
    return lines


def replace(path, text, part=""):
    """Put text between the results markers of `part` (the low-pass filter's when empty)."""
    begin = BEGIN.replace("results:", f"results {part}:") if part else BEGIN
    end = END.replace("results", f"results {part}") if part else END
    old = path.read_text()
    if begin not in old or end not in old:
        raise Missing(f"{path} has no markers {begin} and {end}")
    head, rest = old.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("commit")
    parser.add_argument("--schematic", nargs=2, metavar=("RUN", "COMMIT"))
    arguments = parser.parse_args()

    run_name = f"`signoff run signoff/bluebiquad.toml` on commit {arguments.commit}"
    table = values(arguments.run)
    schematic = schematic_name = None
    if arguments.schematic:
        schematic = values(arguments.schematic[0])
        schematic_name = f"`make schematic` on commit {arguments.schematic[1]}"

    trim = trim_table(arguments.run)
    coverage = coverage_table(arguments.run)
    fine_coverage = coverage_table(arguments.run, fine=True)
    start_up = start_up_table(arguments.run)
    margins = margins_table(table)
    readme = row_tables(table, schematic, run_name, schematic_name) + titled([
        ("Trim at each corner, from the trim and model benches of the extracted run:", trim),
        ("Resistor scale, against the corner's own, that each code covers in the model's production search:",
         coverage),
        ("The same with the fine bit, in the model's 5-bit search:", fine_coverage),
        ("Enable and code changes, from the enable and code_change benches of the extracted run:", start_up),
        ("Receiver margins, from the extracted run:", margins)])
    sheet = [f"Over the corners tt, ss_cold, ss_hot and ff_cold, from {run_name}, with the conveyor extracted:", ""]
    sheet += electrical_table(arguments.run, table) + titled([
        ("Resistor scale that each code covers in the model's production search, at each corner:", coverage),
        ("Resistor scale that each 5-bit code covers with the fine bit, at each corner:", fine_coverage),
        ("Trim at each corner:", trim),
        ("Enable and code changes:", start_up),
        ("Receiver margins at each corner:", margins)])

    replace(ROOT / "README.md", "\n".join(readme))
    replace(ROOT / "README.md", "\n".join(filters_table(table, run_name)), "filters")
    replace(ROOT / "doc" / "datasheet.md", "\n".join(sheet))
    for variant in VARIANTS:
        electrical, trim = variant_tables(arguments.run, table, variant)
        replace(ROOT / "doc" / "datasheet.md", "\n".join(
            [f"Over the four corners, from {run_name}, with the conveyor extracted:", "", *electrical] +
            titled([("Trim at each corner, from the variant's trim and model benches:", trim)])), variant)


if __name__ == "__main__":
    try:
        main()
    except Missing as problem:
        sys.exit(f"results: {problem}")
