"""Measurement known answers"""

import math

import numpy as np
import pytest

from gabilo.measure import (MeasureError, band_margin, crossings, djpp, duty, frequency, phase_error,
                            read_wrdata, settling_fit, spur_dbc, spur_from_djpp)

F_REF = 50e6
F_OUT = 600e6
T_OUT = 1 / F_OUT


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def square(time, frequency_hz, high_fraction=0.5, phase=None, rise=20e-12):
    # build a trapezoid wave from its phase, with edges of the given rise time
    cycles = frequency_hz * time if phase is None else phase / (2 * np.pi)
    position = np.mod(cycles, 1.0) / frequency_hz
    high = high_fraction / frequency_hz
    ramp = np.clip(position / rise + 0.5, 0, 1)
    fall = np.clip((high - position) / rise + 0.5, 0, 1)
    return 1.8 * np.minimum(ramp, fall) + 1.8 * np.clip((position - 1 / frequency_hz) / rise + 0.5, 0, 1)


def pm_carrier(time, index, wave="sine"):
    phase = 2 * np.pi * F_OUT * time + index * np.sin(2 * np.pi * F_REF * time)
    if wave == "sine":
        return 0.9 + 0.9 * np.sin(phase)
    return square(time, F_OUT, phase=phase)


# frequency and duty cycle

@pytest.mark.parametrize("wave", ["sine", "square"])
def test_frequency_and_duty_at_600_mhz(wave):
    time = uneven_time(100e-9, 15e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * F_OUT * time + 0.3) if wave == "sine" else square(time + 0.1e-9, F_OUT)
    measured = frequency(time, value, 0.9)
    print(f"{wave}: {measured / 1e6:.6f} MHz, duty {duty(time, value, 0.9):.3f} %")
    assert measured == pytest.approx(F_OUT, rel=1e-4)
    assert duty(time, value, 0.9) == pytest.approx(50.0, abs=0.2)


def test_duty_of_40_percent_wave():
    time = uneven_time(100e-9, 15e-12)
    value = square(time, F_OUT, high_fraction=0.4)
    assert duty(time, value, 0.9) == pytest.approx(40.0, abs=0.2)
    assert duty(time, 1.8 - value, 0.9) == pytest.approx(60.0, abs=0.2)


def test_frequency_window_selects_each_half():
    time = uneven_time(200e-9, 15e-12)
    value = np.where(time < 100e-9, square(time, 400e6), square(time, 500e6))
    assert frequency(time, value, 0.9, stop=99e-9) == pytest.approx(400e6, rel=1e-4)
    assert frequency(time, value, 0.9, start=101e-9) == pytest.approx(500e6, rel=1e-4)


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(MeasureError, match="edge"):
        crossings(time, value, 0.25, "both")


def test_too_few_crossings_raise():
    time = uneven_time(3e-9, 15e-12)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(time, square(time, F_OUT), 0.9, stop=2.5e-9)
    with pytest.raises(MeasureError, match="at least 2"):
        duty(time, square(time, F_OUT), 0.9, stop=1.5e-9)


# band margin

def test_band_margin_picks_the_centred_band_in_both_orders():
    wide, narrow = (500e6, 700e6), (550e6, 620e6)
    margin, band = band_margin(600e6, [wide, narrow])
    assert (band, margin) == (0, pytest.approx(50.0))
    margin, band = band_margin(600e6, [narrow, wide])
    assert (band, margin) == (1, pytest.approx(50.0))
    margin, band = band_margin(610e6, [(400e6, 560e6), (590e6, 690e6)])
    assert (band, margin) == (1, pytest.approx(20.0))


def test_band_margin_is_negative_outside_every_band():
    margin, band = band_margin(800e6, [(500e6, 700e6), (600e6, 760e6)])
    assert band == 1
    assert margin == pytest.approx(-25.0)


def test_band_margin_refuses_reversed_band():
    with pytest.raises(MeasureError, match="not below"):
        band_margin(600e6, [(500e6, 700e6), (650e6, 550e6)])
    with pytest.raises(MeasureError, match="no bands"):
        band_margin(600e6, [])


# reference spur and deterministic jitter

@pytest.mark.parametrize("wave", ["sine", "square"])
@pytest.mark.parametrize("spur", [-30.0, -45.0])
def test_spur_of_phase_modulated_carrier(wave, spur):
    index = 2 * 10 ** (spur / 20)
    time = uneven_time(240e-9, 8e-12)
    value = pm_carrier(time, index, wave)
    measured = spur_dbc(time, value, F_OUT, F_REF, 20e-9, 220e-9)

    # cross-check through the rising edges
    rises = crossings(time, value, 0.9, "rise")
    rises = rises[(rises > 20e-9) & (rises < 220e-9)]
    jitter = djpp(rises, T_OUT)
    print(f"{wave} m={index:.4f}: spur {measured:.2f} dBc, DJpp {jitter * 1e12:.2f} ps, "
          f"cross-check {spur_from_djpp(jitter, T_OUT):.2f} dBc")
    assert measured == pytest.approx(spur, abs=0.5)
    assert jitter == pytest.approx(index * T_OUT / math.pi, rel=0.1)
    assert spur_from_djpp(jitter, T_OUT) == pytest.approx(spur, abs=1.0)


@pytest.mark.parametrize("lower, upper", [(-32.0, -44.0), (-44.0, -32.0), (-38.0, -50.0), (-50.0, -38.0)])
def test_spur_is_the_larger_of_unequal_sidebands(lower, upper):
    time = uneven_time(240e-9, 8e-12)
    value = np.cos(2 * np.pi * F_OUT * time)
    for offset, level in ((-F_REF, lower), (F_REF, upper)):
        value = value + 10 ** (level / 20) * np.cos(2 * np.pi * (F_OUT + offset) * time + 0.7)
    measured = spur_dbc(time, value, F_OUT, F_REF, 20e-9, 220e-9)
    print(f"sidebands {lower:.0f} dBc below and {upper:.0f} dBc above the carrier: spur {measured:.2f} dBc")
    assert measured == pytest.approx(max(lower, upper), abs=0.3)


def test_spur_window_rules():
    time = uneven_time(240e-9, 8e-12)
    value = pm_carrier(time, 0.05)
    with pytest.raises(MeasureError, match="at least 4"):
        spur_dbc(time, value, F_OUT, F_REF, 20e-9, 80e-9)
    with pytest.raises(MeasureError, match="whole number"):
        spur_dbc(time, value, F_OUT, F_REF, 20e-9, 210e-9)
    with pytest.raises(MeasureError, match="largest tone"):
        spur_dbc(time, value, 400e6, F_REF, 20e-9, 220e-9)
    with pytest.raises(MeasureError, match="outside"):
        spur_dbc(time, value, F_OUT, F_REF, 100e-9, 300e-9)


def test_spur_from_djpp_inverts_the_formula():
    jitter = (2 / math.pi) * T_OUT * 10 ** (-35 / 20)
    assert spur_from_djpp(jitter, T_OUT) == pytest.approx(-35.0, abs=1e-9)
    assert spur_from_djpp(2 * jitter, T_OUT) == pytest.approx(-35.0 + 20 * math.log10(2), abs=1e-9)


def test_djpp_ignores_a_period_error_and_sees_a_displaced_edge():
    edges = 3e-9 + np.arange(60) * T_OUT * 1.0005
    assert djpp(edges, T_OUT) < 1e-16
    edges[30] += 10e-12
    assert djpp(edges, T_OUT) == pytest.approx(10e-12, rel=0.05)
    with pytest.raises(MeasureError, match="within one period"):
        djpp(np.array([0.0, T_OUT, 1.2 * T_OUT, 2 * T_OUT]), T_OUT)


# settling and phase error

@pytest.mark.parametrize("amplitude", [50e-12, -30e-12])
def test_settling_fit_recovers_tau_and_sign(amplitude):
    time = 5e-6 + uneven_time(2e-6, T_OUT * 20)
    tau, offset = 300e-9, 2e-12
    error = offset + amplitude * np.exp(-(time - time[0]) / tau)
    error += 0.2e-12 * np.random.default_rng(3).standard_normal(time.size)
    fitted_tau, fitted_amplitude, fitted_offset = settling_fit(time, error)
    print(f"tau {fitted_tau * 1e9:.2f} ns, amplitude {fitted_amplitude * 1e12:.2f} ps, offset {fitted_offset * 1e12:.2f} ps")
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert fitted_amplitude == pytest.approx(amplitude, rel=0.02)
    assert fitted_offset == pytest.approx(offset, abs=0.2e-12)


def test_settling_fit_refuses_what_does_not_settle():
    time = np.linspace(0, 1e-6, 200)
    with pytest.raises(MeasureError, match="converge"):
        settling_fit(time, 1e-12 * np.exp(time / 200e-9))
    with pytest.raises(MeasureError, match="constant"):
        settling_fit(time, np.full(time.size, 1e-12))
    with pytest.raises(MeasureError, match="at least 5"):
        settling_fit(time[:4], np.exp(-time[:4] / 1e-7))


def test_phase_error_against_fitted_and_given_grid():
    index = np.arange(400)
    edges = 7e-9 + index * T_OUT + 20e-12 * np.exp(-index / 40)
    error = phase_error(edges, T_OUT)
    assert error[0] == pytest.approx(20e-12, abs=0.1e-12)
    assert abs(error[-1]) < 0.1e-12
    given = phase_error(edges, T_OUT, t0=7e-9 - 5 * T_OUT)
    assert given == pytest.approx(edges - 7e-9 - index * T_OUT, abs=1e-18)
    late = phase_error(edges + 3e-12, T_OUT, t0=7e-9)
    assert late[-1] == pytest.approx(3e-12, abs=0.1e-12)


# wrdata files

WRDATA = """ time            v(OUT)          v(in)           i(V1)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-10  5.00000000e-01  1.00000000e+00 -1.00000000e-03
 2.00000000e-10  6.00000000e-01  1.00000000e+00 -1.00000000e-03
"""


def test_read_wrdata_finds_vectors_in_any_case(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path, ["v(out)", "IN", "i(v1)"])
    assert data["time"] == pytest.approx([0, 1e-10, 2e-10])
    assert data["v(out)"] == pytest.approx([0, 0.5, 0.6])
    assert data["IN"] == pytest.approx([0, 1, 1])
    assert data["i(v1)"] == pytest.approx([0, -1e-3, -1e-3])


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (WRDATA.split("\n")[0] + "\n", "at least 2"),
    (WRDATA.replace(" time            v(OUT)          v(in)           i(V1)\n", ""), "vector names"),
    (WRDATA + " 3.0e-10 1.0 2.0\n", "ragged"),
    (WRDATA + " 3.0e-10 1.0 x 2.0\n", "non-numeric"),
    (WRDATA.replace("6.00000000e-01", "nan"), "non-finite"),
    (WRDATA.replace(" 2.00000000e-10", " 0.50000000e-10"), "not monotonic"),
    (WRDATA.split("\n", 2)[0] + "\n" + WRDATA.split("\n")[1] + "\n", "at least 2"),
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["v(out)"])


def test_read_wrdata_names_a_missing_vector_or_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    with pytest.raises(MeasureError, match="no vector v\\(p2\\)"):
        read_wrdata(path, ["v(out)", "v(p2)"])
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# bad input everywhere

GOOD_TIME = np.linspace(0, 40e-9, 4001)
GOOD_VALUE = np.sin(2 * np.pi * F_OUT * GOOD_TIME)
WAVEFORM_CALLS = {
    "crossings": lambda t, v: crossings(t, v, 0.0),
    "frequency": lambda t, v: frequency(t, v, 0.0),
    "duty": lambda t, v: duty(t, v, 0.0),
    "spur_dbc": lambda t, v: spur_dbc(t, v, F_OUT, F_REF, 0.0, 40e-9),
    "settling_fit": lambda t, v: settling_fit(t, v),
}
EDGE_CALLS = {
    "djpp": lambda edges: djpp(edges, T_OUT),
    "phase_error": lambda edges: phase_error(edges, T_OUT),
}


def with_nan(array):
    array = array.copy()
    array[len(array) // 2] = np.nan
    return array


@pytest.mark.parametrize("call", WAVEFORM_CALLS.values(), ids=WAVEFORM_CALLS.keys())
@pytest.mark.parametrize("time, value", [
    ([], []),
    (with_nan(GOOD_TIME), GOOD_VALUE),
    (GOOD_TIME, with_nan(GOOD_VALUE)),
    (GOOD_TIME, GOOD_VALUE[:-1]),
    (GOOD_TIME[::-1], GOOD_VALUE),
], ids=["empty", "nan time", "nan value", "mismatched", "reversed time"])
def test_waveform_functions_refuse_bad_input(call, time, value):
    with pytest.raises(MeasureError):
        call(np.asarray(time), np.asarray(value))


@pytest.mark.parametrize("call", EDGE_CALLS.values(), ids=EDGE_CALLS.keys())
@pytest.mark.parametrize("edges", [[], with_nan(np.arange(10) * T_OUT), np.arange(10)[::-1] * T_OUT],
                         ids=["empty", "nan", "reversed"])
def test_edge_functions_refuse_bad_input(call, edges):
    with pytest.raises(MeasureError):
        call(np.asarray(edges))


@pytest.mark.parametrize("call", [
    lambda: band_margin(math.nan, [(500e6, 700e6)]),
    lambda: band_margin(600e6, [(500e6, math.nan)]),
    lambda: band_margin(600e6, [(500e6,)]),
    lambda: spur_from_djpp(math.nan, T_OUT),
    lambda: spur_from_djpp(0.0, T_OUT),
    lambda: djpp(np.arange(10) * T_OUT, math.nan),
    lambda: phase_error(np.arange(10) * T_OUT, -T_OUT),
    lambda: spur_dbc(GOOD_TIME, GOOD_VALUE, math.nan, F_REF, 0.0, 40e-9),
    lambda: frequency(GOOD_TIME, GOOD_VALUE, math.nan),
], ids=["nan target", "nan band", "short band", "nan djpp", "zero djpp", "nan period", "negative period",
        "nan carrier", "nan level"])
def test_scalar_arguments_are_checked(call):
    with pytest.raises(MeasureError):
        call()
