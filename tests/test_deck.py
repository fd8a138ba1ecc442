import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/deck"
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    return tmp_path


def output(log):
    found = re.findall(r"(?m)^v\(out\)\s*=\s*(\S+)", log)
    assert len(found) == 1, log
    return float(found[0])


# plain decks

def test_deck_at_its_own_code(folder):
    # vdd 2 from the header, step 0.05 from a relative include, the 3k load of the netlist
    log = deck.run(CASES / "divider.sp")
    assert output(log) == pytest.approx(0.3 * 3 / 4)
    assert (folder / "divider.sp").read_text().startswith("* divider.sp\n")
    assert (folder / "divider.log").read_text() == log


def test_deck_at_a_given_code(folder):
    assert output(deck.run(CASES / "divider.sp", code=8)) == pytest.approx(0.8 * 3 / 4)
    assert ".param code=8" in (folder / "divider.sp").read_text().splitlines()


def test_deck_without_code(folder):
    assert output(deck.run(CASES / "fixed.sp")) == pytest.approx(0.5 * 3 / 4)
    with pytest.raises(deck.DeckFailed, match="no .param code"):
        deck.run(CASES / "fixed.sp", code=2)


def test_deck_parameters(folder):
    # 3k load against 1k, then against 1.5k at 77 C, from vdd 2 of the header or 1 given
    assert output(deck.run(CASES / "warm.sp")) == pytest.approx(2 * 0.5 * 3 / 4)
    assert output(deck.run(CASES / "warm.sp", parameters={"level": 0.2})) == pytest.approx(2 * 0.2 * 3 / 4)
    assert output(deck.run(CASES / "warm.sp", supply=1)) == pytest.approx(1 * 0.5 * 3 / 4)
    assert output(deck.run(CASES / "warm.sp", temperature=77)) == pytest.approx(2 * 0.5 * 3 / 4.5)
    assert output(deck.run(CASES / "warm.sp", temperature=-23)) == pytest.approx(2 * 0.5 * 3 / 3.5)


def test_deck_label(folder):
    deck.run(CASES / "warm.sp", parameters={"level": 0.2}, label="low")
    deck.run(CASES / "warm.sp", label="high")
    assert ".param level=0.2" in (folder / "low.sp").read_text().splitlines()
    assert ".param level" not in (folder / "high.sp").read_text()
    assert output((folder / "low.log").read_text()) < output((folder / "high.log").read_text())
    assert not (folder / "warm.sp").exists()


def test_deck_refuses_a_parameter_it_lacks(folder):
    with pytest.raises(deck.DeckFailed, match="no .param width"):
        deck.run(CASES / "warm.sp", parameters={"width": 2})
    # step is set in an include, which the deck's own text does not show
    with pytest.raises(deck.DeckFailed, match="no .param step"):
        deck.run(CASES / "divider.sp", parameters={"step": 0.1})


def test_failures(folder, tmp_path_factory):
    with pytest.raises(deck.DeckFailed, match="not available"):
        deck.run(CASES / "broken.sp")
    assert (folder / "broken.log").is_file()
    with pytest.raises(deck.DeckFailed, match="no deck"):
        deck.run("missing.sp")

    untitled = tmp_path_factory.mktemp("untitled") / "untitled.sp"
    untitled.write_text((CASES / "fixed.sp").read_text().split("\n", 1)[1])
    with pytest.raises(deck.DeckFailed, match="title line"):
        deck.run(untitled)


def test_run_folder_apart_from_deck(folder, monkeypatch):
    plain = folder / "fixed.sp"
    plain.write_text((CASES / "fixed.sp").read_text())
    with pytest.raises(deck.DeckFailed, match="holds the deck"):
        deck.run(plain)
    assert plain.read_text() == (CASES / "fixed.sp").read_text()


# bench decks

@pytest.mark.parametrize("name", ["trim.sp", "thd.sp", "noise.sp", "filter.sp", "blocker.sp", "psrr.sp", "drift.sp",
                                  "sources.sp", "sampling.sp"])
def test_bench_decks_take_a_code(name):
    text = (ROOT / "benches" / name).read_text()
    assert text.startswith("* ")
    assert deck.CODE_LINE.search(text)
    assert ".include ../circuits/bluebiquad.spice" in text
    assert ".include fixture.spice" in text


def test_trim_deck_writes_every_code():
    text = (ROOT / "benches/trim.sp").read_text()
    settings = re.search(r"(?m)^\s*foreach setting (.+)$", text).group(1).split()
    assert settings == [f"{code:02d}" for code in range(16)]
    assert "wrdata code{$setting}.txt v(out)-v(vcm) v(src)-v(vcm)" in text


def test_thd_deck_keeps_100_mv_by_default():
    text = (ROOT / "benches/thd.sp").read_text()
    assert re.search(r"(?m)^\.param amplitude=0\.1$", text)
    assert "sin(0 {amplitude} 100k)" in text


def test_drift_deck_writes_the_points_that_the_bench_reads():
    import run

    text = (ROOT / "benches/drift.sp").read_text()
    supplies = re.search(r"(?m)^\s*foreach supply (.+)$", text).group(1).split()
    temperatures = re.search(r"(?m)^\s*foreach temperature (.+)$", text).group(1).split()
    assert (supplies, temperatures) == (list(run.DRIFT_SUPPLIES), list(run.DRIFT_TEMPERATURES))
    assert "wrdata drift_{$temperature}_{$supply}.txt v(out)-v(vcm) v(src)-v(vcm)" in text


def test_sampling_deck_holds_between_its_clocks():
    import run

    text = (ROOT / "benches/sampling.sp").read_text()
    sample = re.search(r"(?m)^vsample c1d 0 pulse\(0 \S+ (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)", text)
    reset = re.search(r"(?m)^vreset c2d 0 pulse\(0 \S+ (\S+)n", text)
    delay, rise, fall, width, period = (float(value) * 1e-9 for value in sample.groups())
    assert period == pytest.approx(run.SAMPLE_PERIOD)
    assert delay + rise + width + fall < run.HOLD < float(reset.group(1)) * 1e-9
