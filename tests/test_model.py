"""Measurements of the behavioural loop"""

import numpy as np
import pytest

from gabilo import model, tg_sweep

T_OUT = model.T_REF / 12


def grid(periods, ratio=12, jitter=None, offset=0.0):
    refs = np.arange(periods + 1) * model.T_REF
    edges = np.array([refs[k] + offset + j * model.T_REF / ratio for k in range(periods) for j in range(ratio)])
    if jitter is not None:
        edges = edges + jitter(edges)
    return edges, refs


def test_phase_error_reads_a_known_shift():
    print("phase error of a grid shifted by 30 ps")
    edges, refs = grid(5, offset=0.4e-9)
    late = edges + 30e-12
    _, base = model.phase_error(edges, refs, T_OUT)
    _, shifted = model.phase_error(late, refs, T_OUT)
    assert np.allclose(shifted - base, 30e-12, atol=1e-15)
    _, earlier = model.phase_error(edges - 30e-12, refs, T_OUT)
    assert np.allclose(earlier - base, -30e-12, atol=1e-15)


def test_phase_error_rejects_missing_input():
    with pytest.raises(model.ModelError, match="edges"):
        model.phase_error([], [0.0, 20e-9], T_OUT)
    with pytest.raises(model.ModelError, match="period"):
        model.phase_error([1e-9], [0.0], 0.0)


def test_settling_fit_finds_the_time_constant():
    print("exponential of 27 ns from -24 ps to 0")
    times = np.linspace(0, 200e-9, 120)
    errors = -24e-12 * np.exp(-times / 27e-9)
    tau, start, final = model.settling_fit(times, errors)
    assert tau == pytest.approx(27e-9, rel=0.01)
    assert start == pytest.approx(-24e-12, rel=0.01)
    assert abs(final) < 0.1e-12
    tau_rising, start_rising, _ = model.settling_fit(times, -errors)
    assert tau_rising == pytest.approx(27e-9, rel=0.01)
    assert start_rising > 0


def test_settling_fit_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.settling_fit([0.0, 1.0], [1.0, 0.5])
    with pytest.raises(model.ModelError):
        model.settling_fit(np.arange(6.0), [1.0, np.nan, 0.3, 0.2, 0.1, 0.0])


def test_natural_error_has_the_right_sign():
    print("ring 0.1 % fast between injections")
    for fast in (1e-3, -1e-3):
        edges, refs = grid(4)
        period_start = refs[np.searchsorted(refs, edges, side="right") - 1]
        edges = period_start + (edges - period_start) / (1 + fast)
        assert model.natural_error(edges, refs, 12, 0, 4) == pytest.approx(fast, rel=0.01)


def test_cycles_counts_each_period():
    edges, refs = grid(3)
    edges = np.delete(edges, 15)
    assert model.cycles(edges, refs, 0, 3) == [12, 11, 12]


def test_delta_expected_sign_and_size():
    setup = {"ratio": 12, "code": 37.5}
    settled = model.delta_expected(setup, 4, 1.0)
    # 12 x 1.667 ns x 0.59 % over a 100 ps quantum
    assert settled == pytest.approx(1.185, rel=0.02)
    assert model.delta_expected(setup, -4, 1.0) == pytest.approx(-settled)
    assert model.delta_expected(setup, 4, 0.0) == 0.0


def test_worst_in_both_orders():
    rows = [(8, 1e-9, 3e-12), (8, 1.2e-9, 9e-12), (12, 1.1e-9, 5e-12)]
    for order in (rows, rows[::-1]):
        by_ratio, overall = tg_sweep.worst(order)
        assert by_ratio == {8: 9e-12, 12: 5e-12}
        assert overall == 9e-12


def test_worst_rejects_empty_or_garbled():
    with pytest.raises(model.ModelError):
        tg_sweep.worst([])
    with pytest.raises(model.ModelError, match="not a number"):
        tg_sweep.worst([(8, 1e-9, float("nan"))])


def test_preset_lands_on_target():
    band, code = model.preset_for(600e6)
    assert model.frequency(band, 1.8 * code / 255) == pytest.approx(600e6, rel=1e-9)
    assert 0 < code < 255
    with pytest.raises(model.ModelError):
        model.preset_for(2e9)


def test_header_needs_the_kit(monkeypatch, tmp_path):
    print("model header without a kit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT is not set"):
        model.header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.ModelError, match="does not exist"):
        model.header()
