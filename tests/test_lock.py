"""Tests of the whole-loop lock figures"""

import numpy as np
import pytest

from gabilo import lock
from gabilo.measure import MeasureError

T_REF = 20e-9
T_OUT = T_REF / 12


def grid(periods=10, offset=300e-12, drift=0.0):
    ref = np.arange(periods + 1) * T_REF
    out = np.concatenate([ref[k] + offset + drift * k + np.arange(12) * T_OUT for k in range(periods)])
    return out, ref


def test_counts_twelve_cycles_a_period():
    out, ref = grid()
    assert lock.cycles_per_period(out, ref, 2, 8) == [12] * 7


def test_counts_a_missing_edge():
    out, ref = grid()
    out = np.delete(out, 12 * 4 + 5)
    counts = lock.cycles_per_period(out, ref, 3, 5)
    assert counts == [12, 11, 12]


def test_phase_is_the_delay_after_the_reference():
    out, ref = grid(offset=300e-12)
    _, phase, _ = lock.edge_phase(out, ref, T_OUT)
    assert np.allclose(phase, 300e-12, atol=1e-15)


def test_phase_folds_around_the_period_edge():
    out, ref = grid(offset=T_OUT - 5e-12)
    _, phase, _ = lock.edge_phase(out[2:], ref, T_OUT)
    assert np.ptp(phase) < 1e-15


def test_drift_sees_a_slow_walk_with_its_size():
    out, ref = grid(drift=1e-12)
    assert lock.phase_drift(out, ref, T_OUT, 0, 9) == pytest.approx(9e-12, rel=1e-6)
    out, ref = grid(drift=-1e-12)
    assert lock.phase_drift(out, ref, T_OUT, 0, 9) == pytest.approx(9e-12, rel=1e-6)


def test_drift_is_zero_in_lock():
    out, ref = grid()
    assert lock.phase_drift(out, ref, T_OUT, 1, 8) < 1e-15


def test_delta_response_has_sign_and_size():
    delta = np.array([0, 1, 0, -1, 0, 3, 4, 3, 4, 3], dtype=float)
    assert lock.delta_response(delta, 0, 4, 5, 9) == pytest.approx(3.4)
    assert lock.delta_response(-delta, 0, 4, 5, 9) == pytest.approx(-3.4)


def test_predicted_delta_scales_with_shift_and_quantum():
    assert lock.predicted_delta(0.005, T_REF, 100e-12) == pytest.approx(1.0)
    assert lock.predicted_delta(-0.005, T_REF, 50e-12) == pytest.approx(-2.0)


def test_ratio_within_catches_sign_and_factor_of_two():
    assert lock.ratio_within(2.9, 3.0, 0.3)
    assert not lock.ratio_within(-2.9, 3.0, 0.3)
    assert not lock.ratio_within(6.0, 3.0, 0.3)
    assert not lock.ratio_within(1.5, 3.0, 0.3)


@pytest.mark.parametrize("bad", [[], [1.0], [2.0, 1.0], [0.0, np.nan]])
def test_garbled_edges_fail(bad):
    _, ref = grid()
    with pytest.raises(MeasureError):
        lock.cycles_per_period(bad, ref, 0, 1)


def test_periods_outside_the_run_fail():
    out, ref = grid(periods=5)
    with pytest.raises(MeasureError):
        lock.cycles_per_period(out, ref, 3, 7)
    with pytest.raises(MeasureError):
        lock.delta_response(np.zeros(5), 0, 2, 3, 6)


def test_zero_prediction_fails():
    with pytest.raises(MeasureError):
        lock.ratio_within(1.0, 0.0, 0.3)


def windows(a_length, b_length, periods=6, a_open=0.5e-9, b_open=10.5e-9):
    """en and sel of a divider with known window lengths, sampled finely."""
    t = np.linspace(0, periods * T_REF, periods * 4000 + 1)
    en = np.zeros_like(t)
    sel = np.zeros_like(t)
    for k in range(periods):
        start = k * T_REF
        en[(t >= start + a_open) & (t < start + a_open + a_length)] = 1.8
        en[(t >= start + b_open) & (t < start + b_open + b_length)] = 1.8
        sel[(t >= start - 1e-9) & (t < start + 8e-9)] = 1.8
    return t, en, sel, np.arange(periods + 1) * T_REF


def test_window_lengths_know_a_from_b():
    t, en, sel, refs = windows(3.40e-9, 3.33e-9)
    lengths = lock.window_lengths(t, en, sel, 0.9, refs, 1e-9)
    assert np.allclose(lengths[:-1, 0], 3.40e-9, atol=6e-12)
    assert np.allclose(lengths[:-1, 1], 3.33e-9, atol=6e-12)
    t, en, sel, refs = windows(3.33e-9, 3.40e-9)
    lengths = lock.window_lengths(t, en, sel, 0.9, refs, 1e-9)
    assert np.all(lengths[:-1, 0] - lengths[:-1, 1] < -60e-12)


def test_window_lengths_mark_a_missing_window():
    t, en, sel, refs = windows(3.4e-9, 3.3e-9)
    en[(t > 2 * T_REF) & (t < 2 * T_REF + 9e-9)] = 0.0
    lengths = lock.window_lengths(t, en, sel, 0.9, refs, 1e-9)
    assert np.isnan(lengths[2, 0]) and np.isfinite(lengths[2, 1])


def test_window_lengths_refuse_garbled_input():
    t, en, sel, refs = windows(3.4e-9, 3.3e-9)
    with pytest.raises(MeasureError):
        lock.window_lengths(t, en[:-1], sel, 0.9, refs, 1e-9)
    en[5] = np.nan
    with pytest.raises(MeasureError):
        lock.window_lengths(t, en, sel, 0.9, refs, 1e-9)
