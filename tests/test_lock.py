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


def injected_grid(correction, periods=6, offset=0.1e-9):
    """Output edges with the cycle that holds each injection longer by correction, every other cycle T_OUT."""
    edges, injections, time = [], [], offset
    for k in range(periods):
        injections.append(time + 0.1e-9)
        for cycle in range(12):
            edges.append(time)
            time += T_OUT + (correction if cycle == 0 else 0.0)
    return np.array(edges), np.array(injections)


def test_window_correction_has_size_and_sign():
    print("corrections: known stretch of window A in both signs")
    edges, injections = injected_grid(12e-12)
    corrections = lock.window_corrections(edges, injections, 12, T_OUT)
    assert np.allclose(corrections[:-1], 12e-12, atol=1e-15)
    edges, injections = injected_grid(-7e-12)
    corrections = lock.window_corrections(edges, injections, 12, T_OUT)
    assert np.allclose(corrections[:-1], -7e-12, atol=1e-15)


def test_window_correction_refuses_a_lost_edge():
    edges, injections = injected_grid(5e-12)
    with pytest.raises(MeasureError):
        lock.window_corrections(np.delete(edges, 14), injections, 12, T_OUT)
    with pytest.raises(MeasureError):
        lock.window_corrections(edges, injections, 11, T_OUT)


def test_step_prediction_follows_the_filter():
    times = np.array([0.0, 1e-6, 1e-6 + 320e-9, 10e-6])
    shift = lock.step_prediction(times, 1e-6, 2.0, 320e-9)
    assert shift[:2] == pytest.approx([0.0, 0.0])
    assert shift[2] == pytest.approx(2.0 * (1 - np.exp(-1)))
    assert shift[3] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        lock.step_prediction(times, 1e-6, 2.0, 0.0)


def test_tdc_sum_needs_one_count_and_the_sign():
    print("tdc sum: within a count, sign, factor of two")
    assert lock.tdc_sum_agrees(3, 3.6)
    assert lock.tdc_sum_agrees(-3, -2.2)
    assert not lock.tdc_sum_agrees(-3, 3.2)
    assert not lock.tdc_sum_agrees(6, 3.0)
    assert not lock.tdc_sum_agrees(3, 6.0)
    assert lock.tdc_sum_agrees(0, 0.4)
    assert not lock.tdc_sum_agrees(-1, 1.5)
    with pytest.raises(MeasureError):
        lock.tdc_sum_agrees(np.nan, 1.0)


def test_gro_advance_counts_quanta_in_each_window():
    print("gro advance: window lengths over the GRO period")
    t, en, sel, refs = windows(3.0e-9, 2.5e-9)
    gro = np.where(en > 0.9, 0.9 + 0.9 * np.sin(2 * np.pi * t / 1.0e-9), 0.0)
    advances = lock.gro_advances(t, en, sel, gro, 0.9, refs, 1e-9, 5)
    assert np.allclose(advances[:-1, 0], 30.0, atol=0.1)
    assert np.allclose(advances[:-1, 1], 25.0, atol=0.1)


def test_precharge_meets_the_target_at_the_write():
    start = lock.precharge(1.0, 0.9, 40e-9, 320e-9)
    assert 1.0 + (start - 1.0) * np.exp(-40e-9 / 320e-9) == pytest.approx(0.9)
    assert start < 0.9
    with pytest.raises(MeasureError):
        lock.precharge(1.0, 0.9, 40e-9, -1.0)


def test_injection_place_inside_window_a_only():
    print("injection place: inside window A, outside, and in window B")
    t, en, sel, refs = windows(3.3e-9, 3.3e-9, a_open=0.5e-9, b_open=10.5e-9)
    places = lock.injection_places(t, en, sel, 0.9, [1.2e-9, 20e-9 + 3.0e-9, 40e-9 + 4.5e-9, 60e-9 + 11e-9])
    assert places[0] == pytest.approx(0.7e-9, abs=6e-12)
    assert places[1] == pytest.approx(2.5e-9, abs=6e-12)
    assert np.isnan(places[2]) and np.isnan(places[3])


def gro_stages(t, en, first=50e-12, quantum=100e-12, stop=60e-12, extra=()):
    """Five GRO stages stepping one at a time every quantum from first after each en rise until stop after its
    fall, the states carried across windows; extra adds transition times of its own."""
    high = en > 0.9
    opens = t[1:][~high[:-1] & high[1:]]
    closes = t[1:][high[:-1] & ~high[1:]]
    times = [np.arange(start + first, close + stop, quantum) for start, close in zip(opens, closes)]
    times = np.sort(np.concatenate(times + [np.asarray(extra, dtype=float)]))
    stages = []
    for i in range(5):
        toggles = np.searchsorted(times[i::5], t, side="right")
        stages.append(np.where(toggles % 2, 1.8, 0.0) if i % 2 == 0 else np.where(toggles % 2, 0.0, 1.8))
    return stages


def test_gro_transitions_count_each_window():
    print("gro transitions: A and B counts in both orders")
    t, en, sel, refs = windows(3.0e-9, 2.5e-9)
    counts = lock.gro_transitions(t, en, sel, gro_stages(t, en), 0.9, refs, 1e-9, 100e-12)
    assert counts.shape == (6, 2)
    assert np.array_equal(counts, np.tile([31.0, 26.0], (6, 1)))
    t, en, sel, refs = windows(2.5e-9, 3.0e-9)
    counts = lock.gro_transitions(t, en, sel, gro_stages(t, en), 0.9, refs, 1e-9, 100e-12)
    assert np.array_equal(counts, np.tile([26.0, 31.0], (6, 1)))


def test_gro_transitions_count_between_latches():
    print("gro transitions: a step 50 ps after en falls counts in its window within hold, else in the next one;"
          " a stray step between windows counts in the next window")
    t, en, sel, refs = windows(3.0e-9, 2.5e-9)
    stages = gro_stages(t, en, stop=60e-12, extra=[30e-9])
    short = lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, 40e-12)
    long = lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, 60e-12)
    expected = np.tile([31.0, 26.0], (6, 1))
    expected[1, 1] = 27.0
    assert np.array_equal(long, expected)
    expected[0, 0] = 30.0
    assert np.array_equal(short, expected)


def test_gro_transitions_mark_a_missing_window():
    t, en, sel, refs = windows(3.0e-9, 2.5e-9)
    stages = gro_stages(t, en)
    en[(t > 2 * T_REF) & (t < 2 * T_REF + 9e-9)] = 0.0
    counts = lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, 100e-12)
    # the stages still step where window A was cut, and B then counts them from the last latch
    assert np.isnan(counts[2, 0]) and counts[2, 1] == 31 + 26
    assert np.array_equal(counts[3], [31.0, 26.0])


def test_gro_transitions_refuse_garbled_input():
    t, en, sel, refs = windows(3.0e-9, 2.5e-9)
    stages = gro_stages(t, en)
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, en, sel, stages[:4], 0.9, refs, 1e-9, 100e-12)
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, -1e-12)
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, en, sel, [stages[0][:-1]] + stages[1:], 0.9, refs, 1e-9, 100e-12)
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, 8e-9)
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, np.zeros_like(en), sel, stages, 0.9, refs, 1e-9, 100e-12)
    stages[3][100] = np.nan
    with pytest.raises(MeasureError):
        lock.gro_transitions(t, en, sel, stages, 0.9, refs, 1e-9, 100e-12)


def test_step_against_trend_removes_the_drift():
    print("step against trend: a drift plus a step, both signs")
    periods = np.arange(20)
    for step in (5.0, -5.0):
        values = 2.0 + 0.3 * periods + np.where(periods >= 10, step, 0.0)
        assert lock.step_against_trend(values, range(3, 10), range(12, 16)) == pytest.approx(step, abs=1e-9)
        assert lock.step_against_trend(values, [3, 5, 9], [12, 19]) == pytest.approx(step, abs=1e-9)


def test_step_alone_removes_what_both_runs_share():
    print("step alone: a shared curved drift and dither, a ramp in the stepped run only, both signs")
    periods = np.arange(16)
    shared = 1e-12 * (-10.0 + 8.0 * (1 - np.exp(-periods / 6.0)) + np.where(periods % 4 == 0, 1.5, -0.5))
    ramp = 1e-12 * np.where(periods >= 12, 2.0 * (periods - 11), 0.0)
    for sign in (1, -1):
        stepped = shared + sign * ramp
        assert lock.step_alone(stepped, shared, range(3, 12), range(12, 16)) == pytest.approx(sign * 5e-12, abs=1e-18)
        assert lock.step_alone(shared, stepped, range(3, 12), range(12, 16)) == pytest.approx(-sign * 5e-12, abs=1e-18)

    # the trend read of the same runs takes the curvature and the dither for part of the step
    assert lock.step_against_trend(shared + ramp, range(3, 12), range(12, 16)) < 4.6e-12


def test_step_alone_refuses_runs_apart_or_bad_ranges():
    plain = np.zeros(16)
    stepped = plain.copy()
    stepped[12:] = 3e-12
    stepped[6] = 2e-12
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, range(3, 12), range(12, 16))
    stepped[6] = 0.0
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain[:15], range(3, 12), range(12, 15))
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, range(3, 13), range(12, 16))
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, range(3, 12), range(12, 17))
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, range(3, 12), [])
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, [3.0, 4.0], [12])
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, ["a"] * 16, range(3, 12), range(12, 16))
    stepped[14] = np.nan
    with pytest.raises(MeasureError):
        lock.step_alone(stepped, plain, range(3, 12), range(12, 16))


def test_step_against_trend_refuses_bad_ranges():
    values = np.arange(20, dtype=float)
    with pytest.raises(MeasureError):
        lock.step_against_trend(values, [3, 4], [12, 13])
    with pytest.raises(MeasureError):
        lock.step_against_trend(values, range(3, 10), range(15, 21))
    with pytest.raises(MeasureError):
        lock.step_against_trend(values, range(3, 10), [])
    with pytest.raises(MeasureError):
        lock.step_against_trend(values, [3.0, 4.5, 6.0], [12])
    values[5] = np.nan
    with pytest.raises(MeasureError):
        lock.step_against_trend(values, range(3, 10), range(12, 16))


def ripple_wave(amplitude, phase=0.3, points=4000, seed=5):
    """vfine-like: 0.9 V, a 50 MHz tone, a larger 100 MHz tone and a 600 MHz tone, on uneven time points."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([[0.0, 200e-9], rng.uniform(0, 200e-9, points)]))
    v = (0.9 + amplitude * np.sin(2 * np.pi * 50e6 * t + phase) + 5e-3 * np.sin(2 * np.pi * 100e6 * t)
         + 2e-3 * np.cos(2 * np.pi * 600e6 * t))
    return t, v


def test_tone_amplitude_reads_a_known_ripple():
    print("tone: 1 mV at 50 MHz under 5 mV at 100 MHz and 2 mV at 600 MHz, 8 periods from 20 ns")
    t, v = ripple_wave(1e-3, points=20000)
    found = lock.tone_amplitude(t, v, 50e6, 20e-9, 180e-9)
    assert abs(found - 1e-3) < 0.02e-3
    assert abs(lock.tone_amplitude(t, v, 100e6, 20e-9, 180e-9) - 5e-3) < 0.05e-3


def test_tone_amplitude_scales_and_ignores_phase():
    small = lock.tone_amplitude(*ripple_wave(20e-6, phase=0.0, points=20000), 50e6, 0.0, 160e-9)
    large = lock.tone_amplitude(*ripple_wave(40e-6, phase=2.0, points=20000), 50e6, 0.0, 160e-9)
    assert 1.9 < large / small < 2.1
    assert abs(small - 20e-6) < 2e-6


@pytest.mark.parametrize("start, stop", [(20e-9, 175e-9), (20e-9, 20e-9), (-10e-9, 150e-9), (100e-9, 260e-9)])
def test_tone_amplitude_refuses_a_bad_window(start, stop):
    t, v = ripple_wave(1e-3)
    with pytest.raises(MeasureError):
        lock.tone_amplitude(t, v, 50e6, start, stop)


def test_tone_amplitude_refuses_garbled_input():
    t, v = ripple_wave(1e-3)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        lock.tone_amplitude(t, v, 50e6, 0.0, 160e-9)
    with pytest.raises(MeasureError):
        lock.tone_amplitude(t[:-1], v, 50e6, 0.0, 160e-9)
    with pytest.raises(MeasureError):
        lock.tone_amplitude(t, v, 0.0, 0.0, 160e-9)


def test_edge_delays_read_each_period():
    print("edge delays: pulses 230 and 240 ps after reference edges 20 ns apart, with a late stray edge")
    refs = np.array([10e-9, 30e-9, 50e-9])
    edges = np.array([2e-9, 10.23e-9, 18e-9, 30.24e-9, 50.23e-9])
    found = lock.edge_delays(edges, refs, 5e-9)
    assert np.allclose(found, [230e-12, 240e-12, 230e-12], atol=1e-15)


def test_edge_delays_refuse_a_missing_pulse():
    refs = np.array([10e-9, 30e-9])
    with pytest.raises(MeasureError):
        lock.edge_delays(np.array([10.2e-9, 36e-9]), refs, 5e-9)
    with pytest.raises(MeasureError):
        lock.edge_delays(np.array([10.2e-9]), refs, 5e-9)


def test_edge_delays_refuse_garbled_input():
    with pytest.raises(MeasureError):
        lock.edge_delays(np.array([10.2e-9, np.nan]), np.array([10e-9]), 5e-9)
    with pytest.raises(MeasureError):
        lock.edge_delays(np.array([10.3e-9, 10.2e-9]), np.array([10e-9]), 5e-9)
    with pytest.raises(MeasureError):
        lock.edge_delays(np.array([10.2e-9]), np.array([10e-9]), 0.0)


def pattern_edges(pattern, periods, wander=0.0, t_out=1 / 600e6, seed=3):
    """Output edges of whole periods with a repeating offset pattern, a slow wander and a frequency offset."""
    k = np.arange(periods * len(pattern))
    slow = wander * np.sin(2 * np.pi * k / (len(k) * 1.3) + 0.4)
    return 5e-9 + k * t_out * 1.0001 + np.tile(pattern, periods) + slow


def test_periodic_djpp_reads_the_repeating_pattern():
    print("periodic DJpp: 12-edge sawtooth of 12 ps pp over 8 periods, under 6 ps of slow wander")
    saw = np.linspace(0.0, 12e-12, 12)
    found = lock.periodic_djpp(pattern_edges(saw, 8, wander=3e-12), 1 / 600e6, 12)
    assert abs(found - 12e-12) < 1.5e-12
    assert abs(lock.periodic_djpp(pattern_edges(saw, 8), 1 / 600e6, 12) - 12e-12) < 0.3e-12


def test_periodic_djpp_scales():
    saw = np.linspace(0.0, 6e-12, 12)
    small = lock.periodic_djpp(pattern_edges(saw, 8), 1 / 600e6, 12)
    large = lock.periodic_djpp(pattern_edges(2 * saw, 8), 1 / 600e6, 12)
    assert 1.95 < large / small < 2.05


def test_periodic_djpp_refuses_broken_periods():
    saw = np.linspace(0.0, 6e-12, 12)
    edges = pattern_edges(saw, 8)
    with pytest.raises(MeasureError):
        lock.periodic_djpp(edges[:-1], 1 / 600e6, 12)
    with pytest.raises(MeasureError):
        lock.periodic_djpp(np.delete(edges, 30)[:84], 1 / 600e6, 12)
    with pytest.raises(MeasureError):
        lock.periodic_djpp(edges[:12], 1 / 600e6, 12)
    bad = edges.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        lock.periodic_djpp(bad, 1 / 600e6, 12)


def test_vfine_corrections_integrate_between_injections():
    print("vfine corrections: 1 mV above level for the second 20 ns period only, gain 1 per V")
    t = np.linspace(0.0, 80e-9, 8001)
    v = 0.9 + np.where((t >= 30e-9) & (t < 50e-9), 1e-3, 0.0)
    injections = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    found = lock.vfine_corrections(t, v, injections, 0.9, 1.0)
    assert np.allclose(found, [0.0, 20e-12, 0.0], atol=0.05e-12)
    assert np.allclose(lock.vfine_corrections(t, v, injections, 0.9, -1.0), [0.0, -20e-12, 0.0], atol=0.05e-12)


def test_vfine_corrections_refuse_bad_input():
    t = np.linspace(0.0, 80e-9, 801)
    v = np.full_like(t, 0.9)
    with pytest.raises(MeasureError):
        lock.vfine_corrections(t, v, np.array([10e-9, 90e-9]), 0.9, 1e-3)
    with pytest.raises(MeasureError):
        lock.vfine_corrections(t, v[:-1], np.array([10e-9, 30e-9]), 0.9, 1e-3)
    with pytest.raises(MeasureError):
        lock.vfine_corrections(t, v, np.array([30e-9, 10e-9]), 0.9, 1e-3)


# code step's sign and the held residual

def test_code_step_holds_its_sign_against_the_command():
    print("a step up that corrects +5 ps against +5.5 ps predicted passes; reversed, measured and predicted "
          "both -5 ps, it fails against the commanded +4 ps")
    assert lock.step_agrees(5e-12, 5.5e-12, 4e-12, 0.3)
    assert not lock.step_agrees(-5e-12, -5.5e-12, 4e-12, 0.3)
    assert lock.step_agrees(-5e-12, -5.5e-12, -4e-12, 0.3)
    assert not lock.step_agrees(5e-12, 8e-12, 4e-12, 0.3)
    assert not lock.step_agrees(5e-12, 5.5e-12, -4e-12, 0.3)
    for commanded in (0.0, np.nan):
        with pytest.raises(MeasureError):
            lock.step_agrees(5e-12, 5.5e-12, commanded, 0.3)


def test_held_residual_in_ps_a_period_with_its_sign():
    assert lock.held_residual(0.1, 50e-12) == pytest.approx(5e-12)
    assert lock.held_residual(-0.2, 50e-12) == pytest.approx(-10e-12)
    for advance, quantum in ((np.nan, 50e-12), (0.1, 0.0), ("x", 50e-12)):
        with pytest.raises(MeasureError):
            lock.held_residual(advance, quantum)


def test_residual_stands_only_on_its_side_and_beyond_the_share():
    share = 4e-12
    print("4.5 ps faster stands on the faster side; 3.5 ps faster and 6 ps slower do not")
    assert lock.residual_stands(4.5e-12, 1, share)
    assert lock.residual_stands(4e-12, 1, share)
    assert not lock.residual_stands(3.5e-12, 1, share)
    assert not lock.residual_stands(-6e-12, 1, share)
    assert lock.residual_stands(-6e-12, -1, share)
    assert not lock.residual_stands(6e-12, -1, share)
    with pytest.raises(MeasureError):
        lock.residual_stands(5e-12, 0, share)
    with pytest.raises(MeasureError):
        lock.residual_stands(np.nan, 1, share)


def test_aimed_code_moves_by_the_measured_gain():
    print("0.02 quanta read against a 0.12 aim at 0.5 quanta an LSB: 0.2 LSB up; 0.3 read: 0.36 LSB down")
    assert lock.aimed_code(120.0, 0.02, 0.12, 0.5) == pytest.approx(120.2)
    assert lock.aimed_code(120.0, 0.3, 0.12, 0.5) == pytest.approx(119.64)
    assert lock.aimed_code(120.0, -0.3, -0.12, 0.5) == pytest.approx(120.36)
    for gain in (0.0, -0.5, np.nan):
        with pytest.raises(MeasureError):
            lock.aimed_code(120.0, 0.02, 0.12, gain)
