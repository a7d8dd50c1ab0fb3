"""Tests of the shared phase-response figures"""

import numpy as np
import pytest

from gabilo import analog
from gabilo.measure import MeasureError

PHASES = np.arange(16) / 16


def sawtooth(phases, beta, lock, reach):
    """Response of a pulse that pulls the phase toward lock points half a period apart,
    removing beta of the error, clipped at reach."""
    error = (np.asarray(phases) - lock + 0.25) % 0.5 - 0.25
    return np.clip(-beta * error, -reach, reach)


def test_gain_of_a_known_sawtooth():
    advances = sawtooth(PHASES, 0.8, 0.3, 0.2)
    assert analog.loop_gain(PHASES, advances) == pytest.approx(0.8, rel=1e-9)


def test_gain_needs_a_falling_zero_crossing():
    advances = sawtooth(PHASES, 0.8, 0.3, 0.2)
    with pytest.raises(MeasureError, match="never falls through zero"):
        analog.loop_gain(PHASES, np.abs(advances) + 0.01)


def test_gain_is_not_doubled_by_a_steeper_grid():
    fine = np.arange(32) / 32
    assert analog.loop_gain(fine, sawtooth(fine, 0.6, 0.1, 0.2)) == pytest.approx(0.6, rel=1e-9)


def test_gain_across_the_period_boundary():
    advances = sawtooth(PHASES, 0.5, 0.0, 0.2)
    assert analog.loop_gain(PHASES, advances) == pytest.approx(0.5, rel=1e-9)


def test_gain_picks_the_weaker_lock_point_in_either_order():
    first = np.where(PHASES < 0.5, sawtooth(PHASES, 1.0, 0.2, 0.24), sawtooth(PHASES, 0.4, 0.7, 0.24))
    second = np.where(PHASES < 0.5, sawtooth(PHASES, 0.4, 0.2, 0.24), sawtooth(PHASES, 1.0, 0.7, 0.24))
    assert analog.loop_gain(PHASES, first) == pytest.approx(0.4, rel=1e-9)
    assert analog.loop_gain(PHASES, second) == pytest.approx(0.4, rel=1e-9)


def test_gain_takes_the_points_in_any_order():
    advances = sawtooth(PHASES, 0.8, 0.3, 0.2)
    order = np.random.default_rng(3).permutation(PHASES.size)
    assert analog.loop_gain(PHASES[order], advances[order]) == pytest.approx(0.8, rel=1e-9)
    assert analog.loop_gain(PHASES[::-1], advances[::-1]) == pytest.approx(0.8, rel=1e-9)


def test_lock_range_of_a_known_curve():
    advances = sawtooth(PHASES, 1.0, 0.3, 0.18)
    assert analog.lock_range_pct(advances, 12) == pytest.approx(1.5, rel=1e-9)


def test_lock_range_takes_the_smaller_side_in_either_order():
    advances = np.array([0.0, 0.10, 0.0, -0.18, 0.0, 0.05])
    assert analog.lock_range_pct(advances, 10) == pytest.approx(1.0, rel=1e-9)
    assert analog.lock_range_pct(-advances, 10) == pytest.approx(1.0, rel=1e-9)
    assert analog.lock_range_pct([0.0, 0.18, 0.0, -0.05], 10) == pytest.approx(0.5, rel=1e-9)
    assert analog.lock_range_pct([0.0, -0.05, 0.0, 0.18], 10) == pytest.approx(0.5, rel=1e-9)


def test_lock_range_needs_both_signs():
    with pytest.raises(MeasureError, match="both an advance and a retard"):
        analog.lock_range_pct([0.1, 0.2, 0.05, 0.0], 8)


@pytest.mark.parametrize("phases, advances, message", [
    (PHASES[:8], sawtooth(PHASES, 0.8, 0.3, 0.2), "phases but"),
    (PHASES[:3], [0.1, 0.0, -0.1], "at least 4"),
    (PHASES + 0.5, sawtooth(PHASES, 0.8, 0.3, 0.2), r"\[0, 1\)"),
    (np.r_[PHASES[:-1], PHASES[0]], sawtooth(PHASES, 0.8, 0.3, 0.2), "share one phase"),
    (PHASES, np.r_[sawtooth(PHASES, 0.8, 0.3, 0.2)[:-1], np.nan], "non-finite"),
    (PHASES, np.r_[sawtooth(PHASES, 0.8, 0.3, 0.2)[:-1], 0.6], "half a period"),
    (PHASES, ["0.1"] * 15 + ["x"], "not numeric"),
])
def test_garbled_curves_fail(phases, advances, message):
    with pytest.raises(MeasureError, match=message):
        analog.loop_gain(phases, advances)


def test_offset_of_a_shifted_grid():
    times = 1e-9 + np.arange(5) * 2e-9 + 0.3e-9
    offset, spread = analog.phase_offset(times, 1e-9, 2e-9)
    assert offset == pytest.approx(0.15, abs=1e-12)
    assert spread == pytest.approx(0.0, abs=1e-12)
    offset, _ = analog.phase_offset(times - 0.6e-9, 1e-9, 2e-9)
    assert offset == pytest.approx(-0.15, abs=1e-12)


def test_offset_folds_near_half_a_period():
    times = np.arange(4) * 2e-9 + np.array([0.98e-9, 1.02e-9, 0.98e-9, 1.02e-9])
    offset, spread = analog.phase_offset(times, 0.0, 2e-9)
    assert abs(abs(offset) - 0.5) < 1e-9
    assert spread == pytest.approx(0.01, abs=1e-9)


def test_offset_refuses_scattered_crossings():
    with pytest.raises(MeasureError, match="one grid"):
        analog.phase_offset([0.0, 0.5e-9, 1e-9, 1.5e-9], 0.0, 2e-9)


def test_pair_frequency_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    pair = np.sin(2 * np.pi * 550e6 * t + 0.4)
    assert analog.pair_frequency(t, pair, 1e-9) == pytest.approx(550e6, rel=1e-4)
    assert analog.pair_frequency(t, pair, 1.3e-9) == pytest.approx(550e6, rel=1e-4)


def test_pair_frequency_needs_crossings():
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(MeasureError, match="at least 3"):
        analog.pair_frequency(t, np.sin(2 * np.pi * 60e6 * t), 1e-9)


RAW = """Title: * operating point
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xring.p0)\tvoltage
\t2\ti(vdda)\tcurrent
Values:
 0\t1.800000e+00
\t1.234500e+00
\t-3.000000e-03
"""


def test_operating_point_keeps_node_voltages(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert analog.read_operating_point(path) == {"v(vdda)": 1.8, "v(xring.p0)": 1.2345}


@pytest.mark.parametrize("text", [RAW.replace("No. Variables: 3", "No. Variables: 4"),
                                  RAW.replace("1.234500e+00", "nan"), RAW.replace("Values:", "Data:"), ""])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        analog.read_operating_point(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        analog.read_operating_point(tmp_path / "op.raw")
