"""Divider testbench measurements"""

import itertools
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'gabilo'))
import divider_bench as bench  # noqa: E402


def triangle(period, stop, step=1e-12):
    t = np.arange(0, stop, step)
    phase = (t % period) / period
    return t, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def corrected_feedback(q, m):
    """Gate-level feedback of the schematic, next0 = not (fb or (not q0 and (q2 or q3)))."""
    return int(not (q[m - 1] or (not q[0] and (q[2] or q[3]))))


def run_counter(start, m, cycles):
    states = [tuple(start)]
    for _ in range(cycles):
        q = states[-1]
        states.append((corrected_feedback(q, m),) + q[:5])
    return states


# crossings

def test_crossings_rising_and_falling_are_apart():
    print('crossings of a 1 ns triangle')
    t, v = triangle(1e-9, 3e-9)
    rise = bench.crossings(t, v, 0.5, True)
    fall = bench.crossings(t, v, 0.5, False)
    assert np.allclose(rise, [0.25e-9, 1.25e-9, 2.25e-9], atol=1e-13)
    assert np.allclose(fall, [0.75e-9, 1.75e-9, 2.75e-9], atol=1e-13)


def test_crossings_level_moves_the_edge():
    t, v = triangle(1e-9, 1e-9)
    assert bench.crossings(t, v, 0.2, True)[0] == pytest.approx(0.1e-9, abs=1e-13)


@pytest.mark.parametrize('t, v', [
    ([0, 1e-9, 2e-9], [0, float('nan'), 1]),
    ([0, 1e-9], [0, 1, 1]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0], [0]),
])
def test_crossings_garbled_waveform_fails(t, v):
    with pytest.raises(bench.BenchError):
        bench.crossings(t, v, 0.5, True)


# delays

def test_edge_delays_take_the_preceding_clock_edge():
    print('delays against a 1 ns clock')
    clock = np.arange(10) * 1e-9
    delays = bench.edge_delays(clock, [2.15e-9, 5.3e-9])
    assert np.allclose(delays, [0.15e-9, 0.3e-9])


def test_edge_delays_without_a_clock_edge_fail():
    with pytest.raises(bench.BenchError, match='no clock edge'):
        bench.edge_delays([1e-9, 2e-9], [0.5e-9])


@pytest.mark.parametrize('rise, fall', [([100e-12], [150e-12]), ([150e-12], [100e-12])])
def test_worst_delay_in_both_orders(rise, fall):
    assert bench.worst_delay(rise, fall) == pytest.approx(150e-12)


def test_worst_delay_needs_both_directions():
    with pytest.raises(bench.BenchError):
        bench.worst_delay([], [1e-10])


# hit margin

def test_opening_margin_sign():
    print('window opening against the inj edge')
    assert bench.opening_margin(1.3e-9, [1.0e-9, 21.0e-9], 5e-9) == pytest.approx(0.3e-9)
    assert bench.opening_margin(1.0e-9, [1.3e-9, 21.3e-9], 5e-9) == pytest.approx(-0.3e-9)


def test_opening_margin_without_opening_fails():
    with pytest.raises(bench.BenchError):
        bench.opening_margin(1e-9, [9e-9], 1e-9)


# counter sequence

@pytest.mark.parametrize('m', [4, 5, 6])
def test_legal_states_follow_the_windows_table(m):
    states = bench.legal_states(m)
    assert len(set(states)) == 2 * m
    window_a = [s for s, q in enumerate(states) if q[0] and not q[2]]
    window_b = [s for s, q in enumerate(states) if q[2] and not q[0]]
    assert window_a == [1, 2]
    assert window_b == [m + 1, m + 2]


@pytest.mark.parametrize('m', [4, 5, 6])
def test_feedback_keeps_the_legal_sequence(m):
    legal = bench.legal_states(m)
    assert run_counter(legal[0], m, 2 * m) == legal + [legal[0]]


@pytest.mark.parametrize('m', [4, 5, 6])
def test_every_illegal_state_recovers_within_2n(m):
    print('recovery of all 64 starts at N = %d' % (2 * m))
    worst = max(bench.recovery_cycles(run_counter(start, m, 8 * m), m)
                for start in itertools.product((0, 1), repeat=6))
    assert worst <= 4 * m


def test_recovery_cycles_known_starts():
    start = (1, 0, 0, 1, 0, 1)
    assert bench.recovery_cycles(run_counter(start, 6, 40), 6) == 14
    assert bench.recovery_cycles(run_counter(start, 4, 40), 4) == 7


def test_recovery_cycles_never_legal_fails():
    with pytest.raises(bench.BenchError, match='never settled'):
        bench.recovery_cycles([(1, 0, 0, 0, 0, 1)] * 5, 6)


# swallowed cycles

def test_cycles_between_counts_a_swallow():
    print('cycles between div_out edges')
    clock = np.arange(0, 60) * 1e-9 + 0.1e-9
    markers = np.array([0, 8, 17, 25]) * 1e-9 + 0.3e-9
    intervals = bench.cycles_between(clock, markers)
    assert intervals == [8, 9, 8]
    assert bench.swallow_ok(intervals, 8, 1)
    assert not bench.swallow_ok(intervals, 8, 2)
    assert not bench.swallow_ok(intervals, 8, 0)


def test_swallow_of_two_cycles_fails():
    assert not bench.swallow_ok([8, 10, 8], 8, 1)
    assert not bench.swallow_ok([8, 7, 9], 8, 1)


# power

def test_mean_power_of_a_square_current():
    print('power of a 50 % duty current')
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t % 2e-9) < 1e-9, 1e-3, 0.0)
    assert bench.mean_power(t, current, 1.8, 0, 10e-9) == pytest.approx(0.9e-3, rel=2e-3)


def test_mean_power_empty_window_fails():
    with pytest.raises(bench.BenchError):
        bench.mean_power(np.array([0, 1e-9]), np.array([1, 1]), 1.8, 5e-9, 6e-9)


# miss flag

def test_flag_margin_inside_and_outside():
    print('flag margins against a window open from 1 to 3 ns')
    opens, closes = [1e-9, 11e-9], [3e-9, 13e-9]
    assert bench.flag_margin(1.4e-9, opens, closes, True) == pytest.approx(0.4e-9)
    assert bench.flag_margin(2.5e-9, opens, closes, True) == pytest.approx(0.5e-9)
    assert bench.flag_margin(0.3e-9, opens, closes, False) == pytest.approx(0.7e-9)
    assert bench.flag_margin(3.2e-9, opens, closes, False) == pytest.approx(0.2e-9)


def test_flag_margin_wrong_reading_is_negative():
    opens, closes = [1e-9], [3e-9]
    assert bench.flag_margin(1.4e-9, opens, closes, False) == pytest.approx(-0.4e-9)
    assert bench.flag_margin(3.2e-9, opens, closes, True) == pytest.approx(-0.2e-9)


def test_flag_margin_swapped_edges_fail_the_reading():
    opens, closes = [1e-9], [3e-9]
    assert bench.flag_margin(2e-9, closes, opens, True) < 0


def test_flag_margin_without_edges_fails():
    with pytest.raises(bench.BenchError):
        bench.flag_margin(1e-9, [], [2e-9], True)


def test_buffer_delay_known_answer():
    print('buffer delay of a delayed copy, 263 ps')
    t = np.arange(0, 20e-9, 1e-12)
    ring = ((t % 1.6e-9) < 0.8e-9) * 1.8
    out = (((t - 263e-12) % 1.6e-9) < 0.8e-9) * 1.8 * (t > 263e-12)
    assert bench.buffer_delay(t, ring, out, 1.8, 5) == pytest.approx(263e-12, abs=2e-12)
    assert bench.buffer_delay(t, out, ring, 1.8, 5) == pytest.approx(1.6e-9 - 263e-12, abs=2e-12)


def test_buffer_delay_without_edges_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(bench.BenchError):
        bench.buffer_delay(t, np.zeros_like(t), np.zeros_like(t), 1.8, 5)


def test_flag_plan_places_both_lock_states_and_slips():
    print('flag plan at N = 12, 600 MHz, buffer 263 ps')
    T = bench.T_FAST
    edge = 10e-9
    inj, hits, misses, steps = bench.flag_plan(T, edge, 12, 263e-12)
    assert len(inj) == len(hits) == len(misses) == len(bench.FLAG_CASES) == 12
    assert misses == [0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1]
    assert hits == [1, 0, 1, 0, 0, None, 1, 1, 0, 1, 1, 0]
    assert inj[0] - (edge + 12 * T) == pytest.approx(3 * T / 4 - 263e-12)
    assert inj[2] - (edge + 36 * T) == pytest.approx(T / 4 - 263e-12)
    assert inj[4] - (edge + 60 * T) == pytest.approx(3 * T / 4 - 263e-12 + 2 * T)
    assert inj[5] - (edge + 72 * T) == pytest.approx(T / 4 - 263e-12 + 2 * T)
    assert inj[8] - (edge + 108 * T) == pytest.approx(3 * T / 4 - 263e-12 + T)
    assert inj[11] - (edge + 144 * T) == pytest.approx(T / 4 - 263e-12 + 3 * T)
    assert len(steps) == 4
    assert inj[6] < steps[0] < inj[7] < steps[1] < inj[8] < inj[9] < steps[2] < inj[10] < steps[3] < inj[11]


def ring_state(inj, steps, edge, period, buffer, n):
    """State of the counter at each injection in ring time, with one swallowed cycle a step edge."""
    states = []
    for ti in inj:
        swallowed = sum(1 for ts in steps if ts < ti)
        cycles = int(np.floor((ti + buffer - edge) / period)) - swallowed
        states.append((cycles % n) + 1)
    return [s % n for s in states]


def test_flag_plan_reads_window_a_in_ring_time():
    print('flag plan states against window A, states 1 and 2')
    T = bench.T_FAST
    edge = 10e-9
    inj, hits, misses, steps = bench.flag_plan(T, edge, 12, 263e-12)
    states = ring_state(inj, steps, edge, T, 263e-12, 12)
    assert states == [1, 7, 1, 4, 3, 3, 2, 1, 0, 2, 1, 0]
    assert misses == [0 if s in (1, 2) else 1 for s in states]


# simulation output

def test_missing_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match='no simulation output'):
        bench.read_data(str(tmp_path / 'none.txt'), 1e-9)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / 'bad.txt'
    path.write_text('time v(clk_out)\n0 0\n1e-9 1.8\n')
    with pytest.raises(bench.BenchError, match='unexpected columns'):
        bench.read_data(str(path), 1e-9)


def test_short_output_fails(tmp_path):
    path = tmp_path / 'short.txt'
    names = ['time'] + ['v(%s)' % p for p in bench.PROBES] + ['i(vdd)', 'i(vclk)']
    rows = [[0.0] * len(names), [1e-9] + [0.0] * (len(names) - 1)]
    path.write_text(' '.join(names) + '\n' + '\n'.join(' '.join(map(str, r)) for r in rows) + '\n')
    with pytest.raises(bench.BenchError, match='stopped at'):
        bench.read_data(str(path), 5e-9)
    assert bench.read_data(str(path), 1e-9)[0][-1] == pytest.approx(1e-9)


def test_charge_per_cycle_counts_only_the_charging_current():
    print('charge of a 10 fF load over four cycles')
    t = np.linspace(0, 4e-9, 40001)
    current = np.where((t % 1e-9) < 0.5e-9, 36e-6, -36e-6)
    assert bench.charge_per_cycle(t, current, 0, 4e-9, 4) == pytest.approx(18e-15, rel=2e-3)


def test_charge_per_cycle_empty_window_fails():
    with pytest.raises(bench.BenchError):
        bench.charge_per_cycle(np.array([0, 1e-9]), np.array([1, 1]), 2e-9, 3e-9, 1)


# supply

def test_supply_from_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv('SIGNOFF_VDD', raising=False)
    header = tmp_path / 'header.spice'
    header.write_text('.temp 125\n.param vdd=1.71\n')
    assert bench.supply_of('anything', str(header)) == pytest.approx(1.71)


def test_supply_unknown_fails(tmp_path, monkeypatch):
    monkeypatch.delenv('SIGNOFF_VDD', raising=False)
    header = tmp_path / 'header.spice'
    header.write_text('.temp 27\n')
    with pytest.raises(bench.BenchError, match='no supply'):
        bench.supply_of('slow', str(header))


def test_supply_of_a_named_corner_needs_the_environment_or_header(tmp_path, monkeypatch):
    monkeypatch.delenv('SIGNOFF_VDD', raising=False)
    header = tmp_path / 'header.spice'
    header.write_text('.temp 125\n')
    with pytest.raises(bench.BenchError, match='no supply'):
        bench.supply_of('ss_hot', str(header))


def test_supply_from_the_environment_first(tmp_path, monkeypatch):
    monkeypatch.setenv('SIGNOFF_VDD', '1.62')
    header = tmp_path / 'header.spice'
    header.write_text('.param vdd=1.89\n')
    assert bench.supply_of('ff_cold', str(header)) == pytest.approx(1.62)


def hit_waves(reads, inj, opens):
    t = np.arange(0, 30e-9, 1e-12)
    square = lambda edges, width: sum(((t >= e) & (t < e + width)) for e in edges).astype(float)
    hit = np.zeros_like(t)
    for k, te in enumerate(inj):
        end = inj[k + 1] if k + 1 < len(inj) else t[-1]
        hit[(t >= te + 0.5e-9) & (t < end)] = reads[k]
    return t, {'inj': square(inj, 0.2e-9), 'x1.window_a': square(opens, 1e-9), 'hit': hit}


@pytest.mark.parametrize('reads, ok', [([1, 0, 1, 1], 1), ([1, 0, 1, 0], 1), ([0, 0, 1, 0], 0), ([1, 1, 1, 0], 0)])
def test_hit_ok_skips_an_unchecked_read(reads, ok):
    print('hit reads %s against 1, 0, 1 and an unchecked fourth' % reads)
    inj = [2e-9, 8e-9, 14e-9, 20e-9]
    t, w = hit_waves(reads, inj, [1.7e-9, 13.5e-9])
    plan = {'period': 1e-9, 'inj': inj, 'expect_hit': [1, 0, 1, None]}
    figures = bench.analyse_hits(t, w, plan, 0.5, '')
    assert figures['hit_ok'] == ok
    assert figures['hit_margin_s1_ps'] == pytest.approx(300, abs=2)
    assert figures['hit_margin_s2_ps'] == pytest.approx(500, abs=2)
