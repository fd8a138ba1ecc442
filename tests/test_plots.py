import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CORNERS, LIMITS = plots.specification()
NAMES = [item[4] for item in plots.RESPONSES] + ["f0_code.png", "f0_trimmed.png"]


def f0_table(corner):
    start = 1.0 + 0.1 * CORNERS.index(corner)
    return {code: start / (1 + 0.04 * code) for code in plots.CODES}


def write_log(path, corner):
    table = f0_table(corner)
    code = min(table, key=lambda code: abs(table[code] - 1.0))
    lines = [f"code {code:2d}: f0 {f0:.4f} MHz" for code, f0 in table.items()]
    lines += [f"production search chose code {code}", f"f0_mhz = {table[code]:.6g}", "atten_10m_db = 40"]
    path.write_text("\n".join(lines) + "\n")
    return table[code]


def write_response(path, f0_mhz, output=plots.OUTPUT, source=plots.SOURCE, band_pass=False):
    # two real poles at f0, inverting, so the phase has moved 90 degrees at f0; the band-pass adds a
    # zero at dc, which puts its centre at f0 too
    frequency = np.logspace(4, np.log10(30e6), 200)
    h = -1 / (1 + 1j * frequency / (f0_mhz * 1e6)) ** 2
    if band_pass:
        h = h * 2j * frequency / (f0_mhz * 1e6)
    header = " frequency" + f" {output}" * 2 + f" {source}" * 2
    rows = [f" {f:.10e} {value.real:.10e} {value.imag:.10e} 1.0 0.0" for f, value in zip(frequency, h)]
    path.write_text("\n".join([header, *rows]) + "\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    records = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        place = folder / "spec" / "trim" / corner
        place.mkdir(parents=True)
        trimmed = write_log(place / "command.log", corner)
        records.append(f"f0_trimmed,{corner},{trimmed:.6g},MHz,schematic")
    for bench, output, source, _, _, centre in plots.RESPONSES:
        (folder / "spec" / bench / plots.TYPICAL).mkdir(parents=True, exist_ok=True)
        for code in plots.RESPONSE_CODES:
            write_response(folder / "spec" / bench / plots.TYPICAL / f"code{code:02d}.txt",
                           f0_table(plots.TYPICAL)[code], output, source, centre is not plots.response.pole_frequency)
    (folder / "spec" / "values.csv").write_text("\n".join(records) + "\n")
    return folder


def draw(run, tmp_path):
    out = tmp_path / "png"
    plots.main([str(run), "--commit", "abc1234", "--out", str(out)])
    return out


def fails(run, tmp_path, *words):
    with pytest.raises(SystemExit) as stop:
        draw(run, tmp_path)
    message = str(stop.value.code)
    assert message.startswith("plots: ")
    for word in words:
        assert word in message
    assert not (tmp_path / "png").exists()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_complete_run(run, tmp_path):
    out = draw(run, tmp_path)
    for name in NAMES:
        assert (out / name).read_bytes().startswith(b"\x89PNG")


def test_caption_names_run_and_commit(run):
    assert plots.caption(run, "abc1234") == f"run {run}, commit abc1234"
    assert plots.caption(run, None) == f"run {run}"


def test_curves_read_back(run):
    for code in plots.RESPONSE_CODES:
        curve = plots.curve(run, code)
        assert curve.f0 / 1e6 == pytest.approx(f0_table(plots.TYPICAL)[code], rel=1e-3)


def test_limits_from_specification():
    assert LIMITS == (0.96, 1.04)
    assert plots.TYPICAL in CORNERS


def test_missing_code_line(run, tmp_path):
    log = run / "spec" / "trim" / CORNERS[-1] / "command.log"
    edit(log, f"code  8: f0 {f0_table(CORNERS[-1])[8]:.4f} MHz\n", "")
    fails(run, tmp_path, str(log), "code 8")


@pytest.mark.parametrize("line, words", [
    ("production search chose code", ["0 'production search chose code N' lines"]),
    ("f0_mhz = ", ["0 'f0_mhz = X' lines"]),
])
def test_missing_result_line(run, tmp_path, line, words):
    log = run / "spec" / "trim" / CORNERS[0] / "command.log"
    log.write_text("".join(text for text in log.read_text().splitlines(True) if not text.startswith(line)))
    fails(run, tmp_path, str(log), *words)


def test_missing_corner(run, tmp_path):
    (run / "spec" / "trim" / CORNERS[1] / "command.log").unlink()
    fails(run, tmp_path, CORNERS[1], "missing")


def test_missing_response(run, tmp_path):
    (run / "spec" / "trim" / plots.TYPICAL / "code15.txt").unlink()
    fails(run, tmp_path, "code15.txt", "missing")


def test_response_without_source(run, tmp_path):
    path = run / "spec" / "trim" / plots.TYPICAL / "code08.txt"
    edit(path, "v(src)-v(vcm)", "v(in)")
    fails(run, tmp_path, "code08.txt", "v(src)-v(vcm)")


def test_log_against_values(run, tmp_path):
    values = run / "spec" / "values.csv"
    edit(values, f"f0_trimmed,{CORNERS[0]},", f"f0_trimmed,{CORNERS[0]},1.5,MHz,schematic\nunused,x,")
    fails(run, tmp_path, "values.csv")


def test_chosen_code_against_table(run, tmp_path):
    log = run / "spec" / "trim" / CORNERS[0] / "command.log"
    text = log.read_text()
    chosen = next(line for line in text.splitlines() if line.startswith("production search chose code"))
    code = int(chosen.split()[-1])
    edit(log, chosen, f"production search chose code {code + 1}")
    fails(run, tmp_path, "disagrees", f"chosen code {code + 1}")


def test_band_pass_curve_reads_its_centre(run):
    bench, output, source, _, _, centre = plots.RESPONSES[-1]
    assert centre is plots.bandpass.centre_frequency
    for code in plots.RESPONSE_CODES:
        curve = plots.curve(run, code, bench, output, source, centre)
        assert curve.f0 / 1e6 == pytest.approx(f0_table(plots.TYPICAL)[code], rel=1e-3)
