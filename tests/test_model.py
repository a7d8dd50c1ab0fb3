"""Behavioural model parts"""

import numpy as np
import pytest

from gabilo import analog, model

T_REF = 20e-9
KINJ = 2.5


def grid(periods, ratio=12, jitter=None, offset=0.0):
    refs = np.arange(periods + 1) * T_REF
    edges = np.array([refs[k] + offset + j * T_REF / ratio for k in range(periods) for j in range(ratio)])
    if jitter is not None:
        edges = edges + jitter(edges)
    return edges, refs


def test_cycles_counts_each_period():
    edges, refs = grid(3)
    edges = np.delete(edges, 15)
    assert model.cycles(edges, refs, 0, 3) == [12, 11, 12]


def test_phase_response_without_pull_is_zero():
    start, shift = model.phase_response(0.0, 600e6, 270e-12, phases=16)
    assert np.max(np.abs(shift)) < 1e-6


def test_phase_response_of_the_widest_pulse():
    print("phase response of the ring to one 270 ps pulse at 600 MHz")
    start, shift = model.phase_response(KINJ, 600e6, 270e-12, phases=32)
    beta = analog.loop_gain(start, shift)
    assert beta == pytest.approx(0.88, abs=0.05)
    assert np.max(shift) == pytest.approx(0.10, abs=0.02)
    assert np.min(shift) == pytest.approx(-0.20, abs=0.03)
    _, weak = model.phase_response(KINJ / 2, 600e6, 270e-12, phases=32)
    assert analog.loop_gain(start, weak) < beta - 0.1


def test_overshoot_takes_beta_above_one():
    print("strongest pull alone, then overshoot 0.2 and 0.4")
    betas = []
    for kover in (0.0, 0.2, 0.4):
        start, shift = model.phase_response(12.0, 600e6, 275e-12, phases=32, kover=kover)
        betas.append(analog.loop_gain(start, shift))
    print("betas " + " ".join(f"{beta:.4f}" for beta in betas))
    assert betas[0] == pytest.approx(1.0, abs=1e-3)
    assert betas[1] > 1.01
    assert betas[2] - 1 == pytest.approx(2 * (betas[1] - 1), rel=0.1)
    with pytest.raises(model.ModelError):
        model.phase_response(12.0, 600e6, 275e-12, phases=8, kover=-0.1)


def test_window_difference_reads_a_longer_window_a():
    refs = np.arange(4) * T_REF
    windows = []
    for k in range(3):
        windows += [(refs[k] + 0.1e-9, 1, 1), (refs[k] + 3.5e-9, 0, 1),
                    (refs[k] + 10e-9, 1, 0), (refs[k] + 13.3e-9, 0, 0)]
    difference = model.window_difference(windows, refs)
    assert np.allclose(difference, 0.1e-9, atol=1e-15)
    swapped = [(t, en, 1 - sel) for t, en, sel in windows]
    assert np.allclose(model.window_difference(swapped, refs), -0.1e-9, atol=1e-15)
    assert np.isnan(model.window_difference(windows[:-2], refs)[2])


def test_read_events_needs_the_log(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_events(tmp_path / "events.txt")
