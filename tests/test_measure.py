import math

import numpy as np
import pytest

from measure import noise, response, spectrum, transfer, trim, wrdata

F0 = 1.0e6


# wrdata

AC_FILE = """\
 frequency       v(b)            v(b)            v(a)            v(a)
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00
 1.00000000e+04  9.96067018e-01 -6.25854283e-02  1.00000000e+00  0.00000000e+00
 1.00000000e+05  7.16977007e-01 -4.50492863e-01  1.00000000e+00  0.00000000e+00
"""

TRAN_FILE = """\
 time            v(b)
 0.00000000e+00  9.00000000e-01
 1.00000000e-09  9.10000000e-01
 3.50000000e-09  8.95000000e-01
"""


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_ac(tmp_path):
    name, scale, vectors = wrdata.read(write(tmp_path, AC_FILE), scale="frequency")
    assert name == "frequency"
    assert scale.tolist() == [1e3, 1e4, 1e5]
    assert sorted(vectors) == ["v(a)", "v(b)"]
    assert vectors["v(b)"].dtype == complex
    assert vectors["v(b)"][0] == complex(9.99960523e-01, -6.28293727e-03)
    assert vectors["v(b)"][2] == complex(7.16977007e-01, -4.50492863e-01)
    assert np.all(vectors["v(a)"] == 1)


def test_read_transient(tmp_path):
    name, scale, vectors = wrdata.read(write(tmp_path, TRAN_FILE))
    assert name == "time"
    assert scale.tolist() == [0, 1e-9, 3.5e-9]
    assert vectors["v(b)"].dtype == float
    assert vectors["v(b)"].tolist() == [0.9, 0.91, 0.895]


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        wrdata.read(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" frequency v(b) v(b)\n", "no data rows"),
        (" 1.0e3 0.5 0.1\n 1.0e4 0.4 0.2\n", "no header"),
        (" frequency\n 1.0e3\n", "no vectors"),
        (AC_FILE + " 1.00000000e+06  1.0e-02\n", "2 fields"),
        (AC_FILE.replace("-4.50492863e-01", "nan"), "non-finite"),
        (AC_FILE.replace("-4.50492863e-01", "inf"), "non-finite"),
        (AC_FILE.replace("-4.50492863e-01", "-4.5049x863e-01"), "not a number"),
        (AC_FILE.replace("1.00000000e+05", "1.00000000e+02"), "does not increase"),
        (TRAN_FILE.replace("1.00000000e-09", "0.00000000e+00"), "does not increase"),
        (" time v(b) v(a) v(b)\n 0 1 2 3\n", "twice"),
    ],
)
def test_read_rejects_malformed(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        wrdata.read(write(tmp_path, text))


def test_read_rejects_wrong_scale(tmp_path):
    with pytest.raises(ValueError, match="expected frequency"):
        wrdata.read(write(tmp_path, TRAN_FILE), scale="frequency")


# spectrum

def ngspice_time(stop, step, seed=1):
    """Time points with the uneven steps of a transient run."""
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


TIME = ngspice_time(10.3e-6, 1e-9)
START = 1.7e-6


def cosine(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


def test_tone_amplitude_and_phase():
    value = 0.3 + cosine(0.7, F0, 0.4)
    assert abs(spectrum.tone(TIME, value, F0, START) - 0.7 * np.exp(0.4j)) < 1e-3


def test_tone_sign():
    value = -cosine(0.7, F0, 0.4)
    assert abs(spectrum.tone(TIME, value, F0, START) + 0.7 * np.exp(0.4j)) < 1e-3


def test_tone_rejects_dc():
    value = 5.0 + cosine(1e-3, F0)
    assert abs(spectrum.tone(TIME, value, F0, START) - 1e-3) < 1e-5


def test_harmonics_and_thd():
    value = 0.9 + cosine(1.0, F0) + cosine(0.01, 2 * F0, 1.0) + cosine(0.005, 3 * F0, -2.0)
    levels = spectrum.harmonics(TIME, value, F0, START, 5)
    assert np.allclose(levels, [1.0, 0.01, 0.005, 0, 0], atol=1e-4)
    assert spectrum.thd_percent(TIME, value, F0, START) == pytest.approx(1.118, abs=0.005)


def test_thd_counts_only_listed_harmonics():
    value = cosine(1.0, F0) + cosine(0.02, 4 * F0)
    assert spectrum.thd_percent(TIME, value, F0, START, count=3) < 0.01
    assert spectrum.thd_percent(TIME, value, F0, START, count=4) == pytest.approx(2.0, abs=0.01)


def test_gain_db_with_dc_and_blocker():
    vin = 0.9 + cosine(0.1, F0)
    vout = 0.6 + cosine(0.05, F0, -1.0) + cosine(0.2, 10 * F0)
    assert spectrum.gain_db(TIME, vin, vout, F0, START) == pytest.approx(-6.021, abs=0.01)
    assert spectrum.gain_db(TIME, vout, vin, F0, START) == pytest.approx(6.021, abs=0.01)


def test_gain_db_rejects_a_far_blocker_on_uneven_steps():
    steps = np.random.default_rng(7).uniform(1e-9, 4e-9, 15000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 52e-6]
    vin = 0.05 * np.cos(2 * np.pi * 100e3 * time) + 0.05 * np.cos(2 * np.pi * 10e6 * time)
    vout = 0.025 * np.cos(2 * np.pi * 100e3 * time + 0.3) + 0.0005 * np.cos(2 * np.pi * 10e6 * time)
    assert spectrum.gain_db(time, vin, vout, 100e3, 22e-6) == pytest.approx(-6.021, abs=0.002)


@pytest.mark.parametrize(
    "time, value, start, message",
    [
        (TIME, np.ones(len(TIME)), 9.5e-6, "less than one period"),
        (TIME, np.ones(len(TIME)), 11e-6, "outside the record"),
        (TIME, np.ones(len(TIME) - 1), START, "differ in shape"),
        (TIME[::-1], np.ones(len(TIME)), START, "does not increase"),
        (TIME, np.where(TIME > 5e-6, np.nan, 1.0), START, "NaN"),
    ],
)
def test_tone_rejects_bad_input(time, value, start, message):
    with pytest.raises(ValueError, match=message):
        spectrum.tone(time, value, F0, start)


# response

FREQ = np.logspace(3, 8, 101)


def two_pole(gain=-1.0, f0=F0):
    return gain / (1 + 1j * FREQ / f0) ** 2


def test_pole_frequency():
    assert response.pole_frequency(FREQ, two_pole()) == pytest.approx(F0, rel=0.005)
    assert response.pole_frequency(FREQ, two_pole(gain=1.0)) == pytest.approx(F0, rel=0.005)
    assert response.pole_frequency(FREQ, two_pole(f0=2.3e6)) == pytest.approx(2.3e6, rel=0.005)


def test_pole_frequency_counts_from_dc_not_from_the_first_point():
    # from 10 kHz a two-pole filter has already lagged 1.15 degrees, which moves f0 by 2%
    sweep = np.logspace(4, 7.5, 351)
    for gain in (-1.0, 1.0):
        h = gain / (1 + 1j * sweep / F0) ** 2
        assert response.pole_frequency(sweep, h) == pytest.approx(F0, rel=1e-3)


def test_pole_frequency_needs_a_sweep_that_starts_low():
    sweep = np.logspace(6, 8, 101)
    with pytest.raises(ValueError, match="too far from DC"):
        response.pole_frequency(sweep, 1 / (1 + 1j * sweep / 0.5e6) ** 2)


def test_pole_frequency_needs_a_crossing():
    with pytest.raises(ValueError, match="never 90"):
        response.pole_frequency(FREQ, 1 / (1 + 1j * FREQ / F0))


def test_pole_frequency_rejects_zero_dc():
    h = two_pole()
    h[0] = 0
    with pytest.raises(ValueError, match="zero"):
        response.pole_frequency(FREQ, h)


def test_attenuation_db():
    assert response.attenuation_db(FREQ, two_pole(), 10e6) == pytest.approx(40.086, abs=0.01)
    expected = 20 * math.log10(1 + 3.3**2)
    assert response.attenuation_db(FREQ, two_pole(gain=-3.0), 3.3e6) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("at", [500.0, 2e8])
def test_attenuation_db_outside_sweep(at):
    with pytest.raises(ValueError, match="outside the sweep"):
        response.attenuation_db(FREQ, two_pole(), at)


def test_dc_gain_db():
    assert response.dc_gain_db(FREQ, two_pole(gain=-4.0)) == pytest.approx(12.041, abs=1e-3)
    assert response.dc_gain_db(FREQ, two_pole(gain=0.5)) == pytest.approx(-6.021, abs=1e-3)


def test_response_rejects_nan():
    h = two_pole()
    h[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response.dc_gain_db(FREQ, h)


# trim

def linear_table(top=1.121e6, step=20e3):
    return {code: top - step * code for code in range(16)}


def inverse_table():
    """f0 falling as 1/C with the bank capacitance."""
    return {code: 1.3e6 / (1 + 0.04 * code) for code in range(16)}


def swap_bits(code, first, second):
    keep = code & ~(first | second)
    return keep | (second if code & first else 0) | (first if code & second else 0)


@pytest.mark.parametrize(
    "target, code",
    [(1.0e6, 6), (0.985e6, 7), (1.2e6, 0), (0.7e6, 15)],
)
def test_production_search_on_linear_table(target, code):
    table = linear_table()
    result = trim.production_search(table.__getitem__, target)
    assert result.code == code
    assert result.f0 == table[code]
    assert trim.nearest_code(table, target) == (code, table[code])


def test_production_search_tie_goes_low():
    table = linear_table(top=1.13e6)
    assert (table[6], table[7]) == (1.01e6, 0.99e6)
    assert trim.production_search(table.__getitem__)[:2] == (6, 1.01e6)


def test_production_search_matches_exhaustive_when_monotonic():
    table = inverse_table()
    for target in np.linspace(0.75e6, 1.35e6, 61):
        code, f0, _ = trim.production_search(table.__getitem__, target)
        assert (code, f0) == trim.nearest_code(table, target)


def test_production_search_simulates_each_code_once():
    calls = []

    def f0_of(code):
        calls.append(code)
        return linear_table()[code]

    result = trim.production_search(f0_of)
    assert len(calls) == len(set(calls)) <= 6
    assert set(result.visited) == set(calls)


def test_bit_swap_fools_production_search():
    healthy = linear_table()
    swapped = {code: healthy[swap_bits(code, 1, 2)] for code in range(16)}
    production = trim.production_search(swapped.__getitem__)
    best = trim.nearest_code(swapped)
    assert best == (5, 1.001e6)
    assert production.code == 7
    assert abs(production.f0 - 1e6) > abs(best[1] - 1e6) + 10e3


@pytest.mark.parametrize(
    "table, code",
    [
        ({3: 1.02e6, 4: 0.99e6, 5: 0.97e6}, 4),
        ({3: 1.01e6, 4: 0.98e6, 5: 0.96e6}, 3),
        ({4: 0.98e6, 3: 1.02e6}, 3),
        ([1.2e6, 1.1e6, 1.0e6, 0.9e6], 2),
    ],
)
def test_nearest_code(table, code):
    assert trim.nearest_code(table)[0] == code


def test_nearest_code_tie_goes_low():
    assert trim.nearest_code({9: 0.99e6, 8: 1.01e6}) == (8, 1.01e6)


@pytest.mark.parametrize("table", [{}, [], {2: 1.0e6, 3: math.nan}, [1.0e6, math.inf]])
def test_nearest_code_rejects_bad_table(table):
    with pytest.raises(ValueError):
        trim.nearest_code(table)


def test_line_deviation_of_a_parabola():
    x = np.linspace(-0.1, 0.1, 41)
    slope, offset, deviation = transfer.line_deviation(x, -x + 0.5 * x**2)
    assert slope == pytest.approx(-1.0, abs=1e-9)
    assert deviation == pytest.approx(0.5 * (0.01 - np.mean(x**2)), rel=1e-6)
    assert offset == pytest.approx(0.5 * np.mean(x**2), rel=1e-6)


def test_line_deviation_of_a_line_is_zero():
    x = np.linspace(-0.1, 0.1, 21)
    assert transfer.line_deviation(x, 2 * x + 0.3)[2] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize(
    "x, y, message",
    [
        (np.arange(5.0), np.arange(4.0), "differ in shape"),
        (np.arange(2.0), np.arange(2.0), "fewer than 3"),
        (np.arange(5.0), np.array([0, 1, np.nan, 3, 4]), "NaN"),
        (np.ones(5), np.arange(5.0), "does not vary"),
    ],
)
def test_line_deviation_rejects_bad_input(x, y, message):
    with pytest.raises(ValueError, match=message):
        transfer.line_deviation(x, y)


# noise

NOISE_LOG = """\
No. of Data Rows : 1
onoise_total = 1.1363212502e-04
onoise_total.m.xdut.xu1.x3.msky130_fd_pr__nfet_01v8 = 1.8070000000e-05
onoise_total.m.xdut.xu1.x3.msky130_fd_pr__nfet_01v8.1overf = 3.9228035754e-07
onoise_total.m.xdut.xu1.x3.msky130_fd_pr__nfet_01v8.id = 1.2388301394e-06
onoise_total.m.xdut.xu1.x3.msky130_fd_pr__nfet_01v8.rs = 1.3807116153e-09
onoise_total_r.xdut.xr3.xr.rbody = 1.9330000000e-05
onoise_total_r.xdut.xr3.xr.rbody_thermal = 1.9330000000e-05
inoise_total = 1.1363212502e-04
"""


def test_output_noise():
    total, devices = noise.output_noise(NOISE_LOG)
    assert total == pytest.approx(113.63212502e-6)
    assert devices == {
        "r.xdut.xr3.xr.rbody": pytest.approx(19.33e-6),
        ".m.xdut.xu1.x3.msky130_fd_pr__nfet_01v8": pytest.approx(18.07e-6),
    }


@pytest.mark.parametrize(
    "log, message",
    [
        ("", "no onoise_total"),
        (NOISE_LOG.replace("onoise_total = ", "onoise_sum = "), "no onoise_total"),
        (NOISE_LOG.replace("1.1363212502e-04\nonoise", "nan\nonoise"), "onoise_total is nan"),
        (NOISE_LOG.replace("1.8070000000e-05", "1.8x7e-05"), "not a number"),
    ],
)
def test_output_noise_rejects_bad_log(log, message):
    with pytest.raises(ValueError, match=message):
        noise.output_noise(log)


def test_five_bit_search_reaches_odd_codes():
    # 32 codes falling 6 kHz apart from 1.1 MHz; 1.0 MHz lies between codes 16 and 17, nearer 17
    table = {code: 1.1e6 - 6e3 * code for code in range(32)}
    result = trim.production_search(table.__getitem__, 0.9995e6, bits=5)
    assert result.code == 17
    assert result.f0 == table[17]
    assert all(code < 32 for code in result.visited)
    assert trim.production_search(table.__getitem__, 0.9995e6).code == 15


def test_five_bit_search_stops_at_top_code():
    table = {code: 1.3e6 - 1e3 * code for code in range(32)}
    assert trim.production_search(table.__getitem__, bits=5).code == 31


def test_search_needs_a_bit():
    with pytest.raises(ValueError):
        trim.production_search(linear_table().__getitem__, bits=0)
