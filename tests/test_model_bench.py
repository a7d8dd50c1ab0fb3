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
    points = bench.sweep_points(8)
    assert 1.0e-9 in [pytest.approx(p, rel=1e-12) for p in points]
    for ratio in (8, 10, 12):
        t_out = bench.T_REF / ratio
        crossings = [p for p in bench.sweep_points(ratio) if abs(2 * t_out / p - round(2 * t_out / p)) < 1e-9]
        assert crossings or ratio == 8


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
