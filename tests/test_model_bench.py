"""Model bench fits and helpers"""

import numpy as np
import pytest

from gabilo import model_bench as bench

CURVE = (700e6, 3.0, 0.4, 0.45, 0.46, 0.31)


def table(curve=CURVE):
    points = [(0, 128), (1, 128), (2, 128), (4, 128), (8, 128), (1, 0), (1, 255), (1, 64), (1, 192), (3, 0), (3, 255)]
    return [(band, code, float(bench.tuning_curve(curve, band, code))) for band, code in points]


def test_tuning_fit_recovers_a_known_curve():
    print("fit of a tuning table made from known parameters")
    curve, worst = bench.fit_tuning(table())
    assert worst < 1e-4
    for band, code, f in table():
        assert float(bench.tuning_curve(curve, band, code)) == pytest.approx(f, rel=1e-4)


def test_tuning_fit_refuses_a_short_or_bad_table():
    with pytest.raises(bench.BenchError, match="seven rows"):
        bench.fit_tuning(table()[:4])
    bad = table()
    bad[3] = (4, 128, -1.0)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.fit_tuning(bad)
    with pytest.raises(bench.BenchError, match="three bands"):
        bench.fit_tuning([(1, code, 5e8 + code * 1e6) for code in range(0, 255, 30)])


def test_place_finds_the_band_nearest_mid_code():
    band, code = bench.place(CURVE, 600e6)
    assert float(bench.tuning_curve(CURVE, band, code)) == pytest.approx(600e6, rel=1e-9)
    assert 0 < code < 255
    with pytest.raises(bench.BenchError, match="no band"):
        bench.place(CURVE, 5e9)


def test_edge_delay_reads_a_known_delay():
    print("en edges 264 ps after each ring edge")
    clock = np.arange(20) * 1.667e-9
    assert bench.edge_delay(clock, clock[2:] + 264e-12) == pytest.approx(264e-12, abs=1e-15)
    assert bench.edge_delay(clock, clock[2:] + 400e-12) == pytest.approx(400e-12, abs=1e-15)
    with pytest.raises(bench.BenchError):
        bench.edge_delay([], [1e-9])
    with pytest.raises(bench.BenchError, match="follows"):
        bench.edge_delay(clock + 1e-6, clock[:3])


def test_speed_step_of_levels_0_3_percent_apart():
    periods = {level: 1e-9 / (1 + 0.003 * level) for level in (0, 5, 10, 15)}
    step, tg, deviation = bench.speed_step(periods)
    assert step == pytest.approx(0.003, rel=1e-6)
    assert tg == pytest.approx(1e-9, rel=1e-9)
    assert deviation < 1e-9
    slower = {level: 1e-9 * (1 + 0.003 * level) for level in (15, 0, 10, 5)}
    assert bench.speed_step(slower)[0] < 0
    with pytest.raises(bench.BenchError):
        bench.speed_step({0: 1e-9})


def test_gro_period_and_pole_of_known_waves():
    t = np.linspace(0, 10e-9, 20001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * t / 1.05e-9)
    assert bench.gro_period(t, wave, 0.9, 1e-9) == pytest.approx(1.05e-9, rel=1e-4)
    with pytest.raises(bench.BenchError, match="rising edges"):
        bench.gro_period(t, wave, 0.9, 9.5e-9)
    t = np.linspace(0, 3e-6, 30001)
    at = 100e-9
    step = 0.6 + 0.65 * (1 - np.exp(-np.clip(t - at, 0, None) * 2 * np.pi * 500e3))
    assert bench.step_pole(t, step, 0.6, 1.25, at) == pytest.approx(500e3, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.step_pole(t, step, 1.25, 0.6, at)


def test_register_writes_encode_their_fields():
    assert bench.frac_code(140.5) == (140, 128)
    assert bench.frac_code(140.999) == (141, 0)
    with pytest.raises(bench.BenchError):
        bench.frac_code(256.2)
    writes = bench.preset_writes(8, 3, 100.25, gear=0x34)
    assert [(address, data) for _, _, address, data in writes] == [
        (bench.RATIO, 8), (bench.CODE, 100), (bench.BAND, 3), (bench.FRAC, 64), (bench.GEAR, 0x34), (bench.CTRL, 5)]
    assert [period for _, period, _, _ in writes] == [1, 3, 5, 7, 9, 11]
    text = bench.write_lines([(False, 3, bench.CODE, 100), (True, 60, bench.GEAR, 0x94)])
    assert text.split() == ["0003664", "803c394"]
    with pytest.raises(bench.BenchError):
        bench.write_lines([(False, 1, 16, 0)])


def test_step_index_finds_the_moved_edge():
    refs = np.arange(30) * bench.T_REF
    refs[12:] += 50e-12
    assert bench.step_index(refs, 50e-12) == 12
    with pytest.raises(bench.BenchError):
        bench.step_index(np.arange(30) * bench.T_REF, 50e-12)


def test_worst_by_ratio_in_both_orders():
    rows = [(8, 0.9e-9, 3e-12), (8, 1.0e-9, 1e-12), (12, 1.1e-9, 2e-12)]
    for order in (rows, rows[::-1]):
        by_ratio, worst = bench.worst_by_ratio(order)
        assert by_ratio == {8: 3e-12, 12: 2e-12}
        assert worst == 3e-12
    with pytest.raises(bench.BenchError):
        bench.worst_by_ratio([])
    with pytest.raises(bench.BenchError):
        bench.worst_by_ratio([(8, 1e-9, float("nan"))])


def test_sweep_points_cross_half_integers():
    points = bench.sweep_points(8, 1e-9)
    assert points[0] == pytest.approx(0.9e-9) and points[-1] == pytest.approx(1.2e-9)
    assert any(p == pytest.approx(1.0e-9) for p in points)
    slow = bench.sweep_points(12, 1.35e-9)
    assert slow[0] == pytest.approx(1.215e-9) and slow[-1] == pytest.approx(1.62e-9)
    assert len(slow) == 2
    fast = bench.sweep_points(8, 0.78e-9)
    assert any(p == pytest.approx(2 * bench.T_REF / 8 / 6) for p in fast)


def test_quantiser_bias_of_a_dead_zone_and_of_a_dithered_count():
    print("exact 0.3 quanta read as 0 every period, then dithered")
    exact = np.full(400, 0.3)
    bias, error = bench.quantiser_bias(np.zeros(400), exact)
    assert bias == pytest.approx(-0.3)
    assert error == pytest.approx(0.0, abs=1e-12)
    rng = np.random.default_rng(3)
    dithered = np.floor(exact + rng.uniform(0, 1, 400))
    bias, error = bench.quantiser_bias(dithered, exact)
    assert abs(bias) < 3 * error < 0.1
    assert bench.quantiser_bias(-dithered, -exact)[0] == pytest.approx(-bias)
    with pytest.raises(bench.BenchError):
        bench.quantiser_bias(np.zeros(5), np.zeros(5))
    with pytest.raises(bench.BenchError):
        bench.quantiser_bias(np.zeros(20), np.full(20, np.nan))


def test_cycles_survive_an_edge_at_the_reference_edge():
    print("edges 20 ps after each reference edge, then a 50 ps step")
    ratio = 12
    t_out = bench.T_REF / ratio
    refs = np.arange(11) * bench.T_REF + np.where(np.arange(11) >= 5, 50e-12, 0.0)
    edges = np.concatenate([k * bench.T_REF + 20e-12 + t_out * np.arange(ratio) for k in range(11)])
    assert bench.cycles(edges, refs, ratio, 0, 10) == [12] * 10
    assert bench.cycles(np.delete(edges, 40), refs, ratio, 0, 10)[3] == 11
    with pytest.raises(bench.BenchError):
        bench.cycles(edges, refs, ratio, 5, 12)


def test_fit_kinj_inverts_the_model_beta():
    print("kinj from a beta curve 1 - exp(-k/3)")
    curve = lambda k, f, width: 1 - np.exp(-k / 3)
    kinj, beta = bench.fit_kinj(1 - np.exp(-2.5 / 3), 600e6, 270e-12, curve)
    assert kinj == pytest.approx(2.5, abs=0.01)
    assert bench.fit_kinj(0.9, 600e6, 270e-12, curve)[0] > kinj
    assert bench.fit_kinj(0.999, 600e6, 270e-12, curve) == (12.0, pytest.approx(1 - np.exp(-4)))
    print("a weak pull below the old floor of 0.2, then a beta below the weakest pull")
    kinj, beta = bench.fit_kinj(1 - np.exp(-0.05 / 3), 600e6, 270e-12, curve)
    assert kinj == pytest.approx(0.05, rel=1e-3)
    assert beta == pytest.approx(1 - np.exp(-0.05 / 3), rel=1e-3)
    with pytest.raises(bench.BenchError, match="weakest pull"):
        bench.fit_kinj(0.002, 600e6, 270e-12, curve)
    with pytest.raises(bench.BenchError, match="weakest pull"):
        bench.fit_kinj(-0.1, 600e6, 270e-12, curve)
    with pytest.raises(bench.BenchError, match="cannot be fitted"):
        bench.fit_kinj(float("nan"), 600e6, 270e-12, curve)


def test_fit_overshoot_reaches_a_beta_above_the_pull():
    print("overshoot from a beta curve 1 - exp(-k/3) + kover/5 at the strongest pull")
    curve = lambda k, f, width, kover=0.0: 1 - np.exp(-k / 3) + kover / 5
    reach = 1 - np.exp(-4)
    kover, beta = bench.fit_overshoot(1.041, 600e6, 270e-12, curve)
    assert kover == pytest.approx(5 * (1.041 - reach), abs=1e-3)
    assert beta == pytest.approx(1.041, abs=1e-4)
    assert bench.fit_overshoot(1.082, 600e6, 270e-12, curve)[0] == pytest.approx(5 * (1.082 - reach), abs=1e-3)
    for beta in (0.9, reach, 2.0, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.fit_overshoot(beta, 600e6, 270e-12, curve)


def test_model_beta_grows_with_the_pull():
    weak, strong = (bench.model_beta(k, 600e6, 270e-12) for k in (1.5, 3.0))
    assert 0 < weak < strong


def weak_beta(kinj, f, width):
    """beta of the model ring a small pull gives: kinj sin(w width), times the 20 ps edges' sinc and the
    secant over 48 phases."""
    w = 2 * np.pi * f
    secant = np.sin(4 * np.pi / 48) / (4 * np.pi / 48)
    return kinj * abs(np.sin(w * width)) * np.sinc(w * 20e-12 / np.pi) * secant


def test_model_beta_of_a_weak_pull_is_the_first_harmonic_of_the_pulse():
    for kinj, f, width in ((0.02, 600e6, 275e-12), (0.05, 500e6, 150e-12)):
        print(f"kinj {kinj} at {f / 1e6:.0f} MHz, pulse {width * 1e12:.0f} ps")
        beta = bench.model_beta(kinj, f, width)
        assert beta == pytest.approx(weak_beta(kinj, f, width), rel=0.02)
        assert bench.model_beta(2 * kinj, f, width) == pytest.approx(2 * beta, rel=0.02)


def test_model_injection_of_a_weak_pull():
    print("beta and lock range of kinj 0.05 at 600 MHz, N = 12")
    beta, lock_range = bench.model_injection(0.05, 600e6, 275e-12, 12)
    assert beta == pytest.approx(weak_beta(0.05, 600e6, 275e-12), rel=0.02)
    amplitude = beta / bench.math.sin(4 * np.pi / 48) * (4 * np.pi / 48) / (4 * np.pi)
    assert lock_range == pytest.approx(amplitude / 12, rel=0.03)
    assert bench.model_injection(0.05, 400e6, 275e-12, 8)[1] > lock_range


def test_fit_kinj_recovers_a_weak_pull_of_the_model_ring():
    print("beta 0.012 of the model ring fitted back, then a beta that no pull reaches")
    kinj, fitted = bench.fit_kinj(0.012, 600e6, 275e-12)
    assert fitted == pytest.approx(0.012, rel=2e-3)
    assert kinj == pytest.approx(0.012 / weak_beta(1.0, 600e6, 275e-12), rel=0.03)
    with pytest.raises(bench.BenchError, match="weakest pull"):
        bench.fit_kinj(0.004, 600e6, 275e-12)


def test_settling_and_pull_in_periods_grow_for_a_weak_beta():
    assert [bench.settling_periods(b) for b in (1.0, 0.963, 0.381, 0.104, 0.05)] == [5, 5, 5, 21, 45]
    assert [bench.pull_in_periods(b) for b in (1.0, 0.99999, 0.9884, 0.5, 0.1)] == [1, 1, 2, 7, 44]
    for function in (bench.settling_periods, bench.pull_in_periods):
        with pytest.raises(bench.BenchError):
            function(0.0)
        with pytest.raises(bench.BenchError):
            function(float("nan"))


def test_held_offset_stays_inside_the_lock_range():
    for sign in (1, -1):
        assert bench.held_offset(sign * 0.003, 0.004) == sign * 0.003
        assert bench.held_offset(sign * 0.004, 0.004) == sign * 0.004
        assert bench.held_offset(sign * 0.002, 0.0007) == pytest.approx(sign * 0.00035)
    with pytest.raises(bench.BenchError):
        bench.held_offset(0.001, 0.0)


def cold_events(periods=40, lock_from=20, end=100.5e-6):
    ratio = 12
    refs = np.arange(periods + 1) * bench.T_REF
    edges = np.concatenate([refs[k] + 100e-12 + bench.T_REF / ratio * np.arange(ratio) for k in range(periods)])
    rows = np.zeros((periods, 11))
    rows[:, 0] = refs[:-1] + 1e-9
    rows[:, 1] = 3
    rows[:, 3] = 128
    if lock_from is not None:
        rows[lock_from:, 1] = bench.TRACK
        rows[lock_from:, 2] = 1
        rows[lock_from:, 5] = 1
    return {"periods": rows, "edges": edges, "refs": refs, "end": end}


def test_lock_time_of_a_held_lost_and_missing_lock():
    print("lock at period 20 and held, never set, lost by a miss, lost by a dropped cycle")
    events = cold_events()
    assert bench.lock_time(events) == (pytest.approx(20 * bench.T_REF + 1e-9 - 1.01e-9), True)
    assert bench.lock_time(cold_events(lock_from=None)) == (pytest.approx(100.5e-6 - 1.01e-9), False)
    missed = cold_events()
    missed["periods"][30, 7] = 1
    assert bench.lock_time(missed) == (pytest.approx(100.5e-6 - 1.01e-9), False)
    dropped = cold_events()
    dropped["edges"] = np.delete(dropped["edges"], 33 * 12 + 5)
    assert bench.lock_time(dropped)[1] is False
    late = cold_events(lock_from=30)
    assert bench.lock_time(late)[0] > bench.lock_time(events)[0]

    print("a short run cannot bound a missing lock, and an empty log fails")
    with pytest.raises(bench.BenchError, match="inside the lock time limit"):
        bench.lock_time(cold_events(lock_from=None, end=50e-6))
    empty = cold_events()
    empty["periods"] = np.zeros((0, 11))
    with pytest.raises(bench.BenchError):
        bench.lock_time(empty)


def test_freezing_offset_makes_the_advance_whole():
    for ratio, tg in ((8, 1.003e-9), (10, 0.9e-9), (12, 1.2e-9), (12, 1.0e-9)):
        x = bench.freezing_offset(ratio, tg)
        advance = 40 * bench.T_REF / ratio / tg + x * (ratio - 4) / ratio
        assert advance == pytest.approx(round(advance), abs=1e-9)
        assert abs(x) <= 0.5 * ratio / (ratio - 4) + 1e-12
    assert bench.freezing_offset(8, 1.003e-9) == pytest.approx(2 * (100 - 40 * 2.5 / 1.003))
    with pytest.raises(bench.BenchError):
        bench.freezing_offset(4, 1e-9)


def check_events(corrections, periods=22, start=2e-9):
    """Output edges at N = 12 whose window A in period k is longer than window B by corrections[k]."""
    t_ref = bench.T_REF
    t_out = t_ref / 12
    refs = start + t_ref * np.arange(periods + 1)
    cycles = []
    for k in range(periods):
        lengths = np.full(12, t_out)
        lengths[0] += corrections[k]
        lengths[11] -= corrections[k]
        cycles.extend(lengths)
    edges = refs[0] + 0.1e-9 + np.concatenate([[0.0], np.cumsum(cycles)])
    return {"refs": refs, "edges": edges, "injections": refs[:-1] + 0.3e-9}


def test_check_alone_reads_the_step_without_the_shared_dither():
    print("CHECK step alone: a ramp from the step's period on, over a shared dither and drift, both orders")
    periods = np.arange(22)
    first = 5
    shared = 1e-12 * (0.4 * periods + np.where(periods % 4 == 1, 2.0, 0.0))
    ramp = 1e-12 * np.where(periods >= 15, 2.0 * (periods - 14), 0.0)
    plain, stepped = check_events(shared), check_events(shared + ramp)
    assert bench.check_alone(stepped, plain, first) == pytest.approx(5e-12, abs=1e-15)
    assert bench.check_alone(plain, stepped, first) == pytest.approx(-5e-12, abs=1e-15)

    # the run with the step read against its own trend keeps part of the dither
    assert abs(bench.check_correction(stepped, first) - 5e-12) > 0.2e-12


def test_check_alone_refuses_runs_apart_or_too_short():
    periods = np.arange(22)
    first = 5
    ramp = 1e-12 * np.where(periods >= 15, 2.0, 0.0)
    apart = ramp + 1e-12 * np.where(periods == 9, 3.0, 0.0)
    with pytest.raises(bench.measure.MeasureError):
        bench.check_alone(check_events(apart), check_events(np.zeros(22)), first)
    with pytest.raises(bench.BenchError):
        bench.check_alone(check_events(ramp, 17), check_events(np.zeros(17), 17), first)
