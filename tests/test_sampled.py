import numpy as np
import pytest

from measure import response, sampled

PERIOD = 62.5e-9
FIRST = 31.6e-9
INSTANTS = FIRST + PERIOD * np.arange(320)


def cosine(amplitude, frequency, phase=0.0, instants=INSTANTS):
    return amplitude * np.cos(2 * np.pi * frequency * instants + phase)


# held

def test_held_reads_a_ramp_at_the_instants():
    steps = np.random.default_rng(3).uniform(0.2e-9, 3e-9, 5000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    instants, values = sampled.held(time, 2e6 * time + 0.1, FIRST, PERIOD, 5e-6)
    assert len(instants) == 80
    assert instants[0] == FIRST
    assert instants[-1] == pytest.approx(FIRST + 79 * PERIOD)
    assert np.allclose(values, 2e6 * instants + 0.1, atol=1e-12)


@pytest.mark.parametrize(
    "time, first, period, stop, message",
    [
        (np.linspace(0, 1e-6, 101), 2e-9, 0, 1e-6, "not positive"),
        (np.linspace(0, 1e-6, 101), 2e-9, 10e-9, 2e-6, "outside the record"),
        (np.linspace(1e-6, 0, 101), 2e-9, 10e-9, 1e-6, "does not increase"),
        (np.linspace(0, 1e-6, 101), np.nan, 10e-9, 1e-6, "outside the record"),
    ],
)
def test_held_rejects_bad_input(time, first, period, stop, message):
    with pytest.raises(ValueError, match=message):
        sampled.held(time, np.ones(len(time)), first, period, stop)


# tone

def test_tone_amplitude_and_phase():
    values = 0.3 + cosine(0.05, 100e3, 0.4) + cosine(0.008, 1.1e6, -1.0)
    assert abs(sampled.tone(INSTANTS, values, 100e3, 0) - 0.05 * np.exp(0.4j)) < 1e-9
    assert abs(sampled.tone(INSTANTS, values, 1.1e6, 0) - 0.008 * np.exp(-1.0j)) < 1e-9


def test_tone_of_a_delayed_and_inverted_signal():
    delay = 100e-9
    values = -cosine(0.02, 1.3e6, instants=INSTANTS - delay)
    expected = -0.02 * np.exp(-2j * np.pi * 1.3e6 * delay)
    assert abs(sampled.tone(INSTANTS, values, 1.3e6, 0) - expected) < 1e-9


def test_tone_uses_whole_periods_from_start():
    # a step at 10 us is outside a window that starts there, and the last 0.4 us are left out
    values = np.where(INSTANTS < 10e-6, 1.0, 0.0) + cosine(0.01, 700e3)
    assert abs(sampled.tone(INSTANTS, values, 700e3, 10e-6) - 0.01) < 1e-9


@pytest.mark.parametrize(
    "instants, values, frequency, start, message",
    [
        (INSTANTS, np.ones(320), 9e6, 0, "half the sampling rate"),
        (INSTANTS, np.ones(320), 0, 0, "half the sampling rate"),
        (INSTANTS, np.ones(320), 1.234567e6, 0, "not a whole number"),
        (INSTANTS, np.ones(320), 100e3, 15e-6, "less than one period"),
        (INSTANTS ** 1.01, np.ones(320), 100e3, 0, "not evenly spaced"),
        (INSTANTS, np.ones(319), 100e3, 0, "differ in shape"),
        (INSTANTS, np.where(INSTANTS > 5e-6, np.nan, 1.0), 100e3, 0, "NaN"),
    ],
)
def test_tone_rejects_bad_input(instants, values, frequency, start, message):
    with pytest.raises(ValueError, match=message):
        sampled.tone(instants, values, frequency, start)


# step gain

def test_step_gain():
    vin = np.where(INSTANTS < 5e-6, -0.025, 0.025)
    vout = -0.6 * vin + 0.01
    assert sampled.step_gain(INSTANTS, vin, vout, (1e-6, 5e-6), (6e-6, 8e-6)) == pytest.approx(-0.6, rel=1e-12)
    assert sampled.step_gain(INSTANTS, vin, vout, (6e-6, 8e-6), (1e-6, 5e-6)) == pytest.approx(-0.6, rel=1e-12)
    assert sampled.step_gain(INSTANTS, vin, 2 * vin, (1e-6, 5e-6), (6e-6, 8e-6)) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize(
    "vin, before, after, message",
    [
        (np.full(320, 0.025), (1e-6, 5e-6), (6e-6, 8e-6), "does not step"),
        (np.where(INSTANTS < 5e-6, -0.025, 0.025), (1e-6, 5e-6), (30e-6, 40e-6), "no sample"),
        (np.where(INSTANTS < 5e-6, -0.025, np.nan), (1e-6, 5e-6), (6e-6, 8e-6), "NaN"),
    ],
)
def test_step_gain_rejects_bad_input(vin, before, after, message):
    with pytest.raises(ValueError, match=message):
        sampled.step_gain(INSTANTS, vin, np.zeros(320), before, after)


# gain at a frequency

FREQ = np.logspace(3, 8, 101)


def test_gain_db():
    h = -2.0 / (1 + 1j * FREQ / 1e6) ** 2
    assert response.gain_db(FREQ, h, 1e6) == pytest.approx(0, abs=1e-3)
    assert response.gain_db(FREQ, h, 1e3) == pytest.approx(6.0206, abs=1e-3)
    assert response.gain_db(FREQ, h / 1000, 1e5) == pytest.approx(-54.066, abs=2e-3)


@pytest.mark.parametrize("at", [500.0, 2e8])
def test_gain_db_outside_sweep(at):
    with pytest.raises(ValueError, match="outside the sweep"):
        response.gain_db(FREQ, np.ones(len(FREQ)), at)


def test_gain_db_rejects_a_zero():
    h = np.ones(len(FREQ), dtype=complex)
    h[50] = 0
    with pytest.raises(ValueError, match="zero"):
        response.gain_db(FREQ, h, 1e5)
