#!/usr/bin/env python3
"""Divider testbench"""

import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

T_FAST = 1 / 600e6
T_SLOW = 1 / 400e6
REF_PERIOD = 20e-9
ILLEGAL_START = (1, 0, 0, 1, 0, 1)
RECOVER_8 = 7
PROBES = ['clk_out', 'en', 'div_out', 'hit', 'inj', 'step', 'rst', 'x1.window_a',
          's0', 's1', 's2', 's3', 's4', 's5', 'miss', 'x1.window_miss', 'x1.ckm']
RING_EDGE = 150e-12
RING_DUTY = 0.45
BUFFER_SETTLE = 120e-9
CLOCK_LOAD = '85f'
FLAG_CASES = ['lock_s1', 'closed_s1', 'lock_s2', 'closed_s2', 'early_s1', 'early_s2',
              'second_s1', 'back_s1', 'late_s1', 'second_s2', 'back_s2', 'late_s2']


class BenchError(Exception):
    pass


# measurements

def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise BenchError('waveform must be two equal 1-D arrays of at least two points')
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise BenchError('waveform has non-finite values or a non-increasing time axis')
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def edge_delays(clock_edges, signal_edges):
    """Delay from the latest clock edge before each signal edge."""
    clock_edges = np.asarray(clock_edges, float)
    delays = []
    for ts in signal_edges:
        before = clock_edges[clock_edges < ts]
        if len(before) == 0:
            raise BenchError('signal edge at %.4g s has no clock edge before it' % ts)
        delays.append(ts - before[-1])
    return np.array(delays)


def worst_delay(rise_delays, fall_delays):
    """Largest delay over both edge directions."""
    if len(rise_delays) == 0 or len(fall_delays) == 0:
        raise BenchError('need at least one rising and one falling edge')
    return max(np.max(rise_delays), np.max(fall_delays))


def opening_margin(edge, openings, reach):
    """Time from the last opening up to `reach` after an edge to the edge."""
    openings = np.asarray(openings, float)
    near = openings[openings < edge + reach]
    if len(near) == 0:
        raise BenchError('no window opening near the edge at %.4g s' % edge)
    return edge - near[-1]


def flag_margin(sample, openings, closings, expect_open):
    """Time from a sample to the nearest edge of the window, positive when the sample reads as expected."""
    openings = np.asarray(openings, float)
    closings = np.asarray(closings, float)
    if len(openings) == 0 or len(closings) == 0:
        raise BenchError('the sampled window never opens or never closes')
    before = openings[openings <= sample]
    after = closings[closings > sample]
    if len(before) and len(after) and (len(closings[closings > before[-1]]) == 0
                                        or closings[closings > before[-1]][0] > sample):
        inside, depth = True, min(sample - before[-1], after[0] - sample)
    else:
        edges = np.concatenate((openings, closings))
        inside, depth = False, float(np.min(np.abs(edges - sample)))
    return depth if inside == bool(expect_open) else -depth


def buffer_delay(t, ring, out, vdd, cycles):
    """Mean delay from the ring's rising edge to the buffer's rising output over the last cycles."""
    ring_edges = crossings(t, ring, vdd / 2, True)
    out_edges = crossings(t, out, vdd / 2, True)
    if len(ring_edges) < cycles + 1:
        raise BenchError('ring stand-in made %d edges, expected at least %d' % (len(ring_edges), cycles + 1))
    delays = []
    for edge in ring_edges[-cycles - 1:-1]:
        later = out_edges[out_edges > edge]
        if len(later) == 0:
            raise BenchError('no buffer edge after the ring edge at %.4g s' % edge)
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def legal_states(m):
    """Johnson sequence q0..q5 for m = N/2, state 0 first."""
    return [tuple(1 if (s - i - 1) % (2 * m) < m else 0 for i in range(6)) for s in range(2 * m)]


def recovery_cycles(states, m):
    """Cycles until the sampled states follow the legal sequence to the end."""
    legal = legal_states(m)
    for k in range(len(states)):
        if states[k] not in legal:
            continue
        s = legal.index(states[k])
        tail = states[k:]
        if all(tail[j] == legal[(s + j) % (2 * m)] for j in range(len(tail))):
            return k
    raise BenchError('counter never settled into the legal sequence')


def cycles_between(clock_edges, marker_edges):
    """Clock edges counted in each interval between successive marker edges."""
    clock_edges = np.asarray(clock_edges, float)
    return [int(np.sum((clock_edges > a) & (clock_edges <= b)))
            for a, b in zip(marker_edges[:-1], marker_edges[1:])]


def swallow_ok(intervals, n, swallows):
    """True when exactly `swallows` intervals are n + 1 long and the rest n."""
    long_ones = sum(1 for c in intervals if c == n + 1)
    return long_ones == swallows and all(c in (n, n + 1) for c in intervals)


# deck

def pwl(points):
    return 'PWL(' + ' '.join('%.6gp %s' % (t * 1e12, v) for t, v in points) + ')'


def pulses_pwl(edges, high, rise, fall):
    """Rising edges at the 50 % points given, each high for `high` at 50 %."""
    return pulse_train([(te, high, rise, fall) for te in edges])


def pulse_train(pulses):
    """Pulses given as (rising edge, high time, rise time, fall time)."""
    points = [(0, '0')]
    for te, high, rise, fall in pulses:
        points += [(te - rise / 2, '0'), (te + rise / 2, '{vdd}'),
                   (te + high - fall / 2, '{vdd}'), (te + high + fall / 2, '0')]
    return pwl(points)


def initial_conditions(state):
    lines = []
    for i, q in enumerate(state):
        lines.append('.ic v(x1.q%d)=%s v(x1.q%d_b)=%s' % (i, '{vdd}' if q else 0, i, 0 if q else '{vdd}'))
    lines.append('.ic v(x1.run1)={vdd} v(x1.run)={vdd} v(x1.run1_b)=0 v(x1.run_b)=0 v(x1.clear)=0')
    for k in (1, 2, 3):
        lines.append('.ic v(x1.step%d)=0 v(x1.step%d_b)={vdd}' % (k, k))
    lines.append('.ic v(x1.hold)=0 v(x1.hold_b)={vdd}')
    return lines


def buffer_deck(header, netlist, period, data):
    """The out_buffer alone, from a ring stand-in, loaded as on the chip."""
    high = RING_DUTY * period - RING_EDGE
    stop = BUFFER_SETTLE + 12 * period
    return '\n'.join([
        '* out_buffer delay for the divider testbench',
        '.include ' + header,
    ] + ['.include ' + path for path in netlist] + [
        '',
        'Vdd vdda 0 {vdd}',
        'Vss vss 0 0',
        'Vring ring_src 0 PULSE(0 {vdd} 1n %.6gp %.6gp %.6gp %.6gp)' % (
            RING_EDGE * 1e12, RING_EDGE * 1e12, high * 1e12, period * 1e12),
        'Rring ring_src ring 1k',
        'xbuf vdda vss ring out out_buffer',
        '',
        '* divider clock input, clock sink input and wire',
        'Cdivider out 0 ' + CLOCK_LOAD,
        'Csink out 0 5f',
        'Cw_clk_out out 0 50f',
        '.options method=trap',
        '.control',
        'set num_threads=1',
        'set wr_singlescale',
        'set wr_vecnames',
        'tran 1p %.9gn 0 2p' % (stop * 1e9),
        'wrdata %s v(ring) v(out)' % data,
        'quit',
        '.endc',
        '.end',
        '']), stop


def deck(title, header, netlist, period, nsel, t_stop, rst, step, inj, data):
    nsel1, nsel0 = nsel
    lines = [
        '* ' + title,
        '.include ' + header,
    ] + ['.include ' + path for path in netlist] + [
        '',
        'Vdd vdda 0 {vdd}',
        'Vss vss 0 0',
        'Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p %.6gp %.6gp)' % ((period / 2 - 50e-12) * 1e12, period * 1e12),
        'Rclk clk_src clk_out 100',
        'Vinj inj_src 0 ' + inj,
        'Rinj inj_src inj 50',
        'Vrst rst_src 0 ' + rst,
        'Rrst rst_src rst 1k',
        'Vstep step_src 0 ' + step,
        'Rstep step_src step 1k',
        'Vnsel1 nsel1 0 %s' % ('{vdd}' if nsel1 else 0),
        'Vnsel0 nsel0 0 %s' % ('{vdd}' if nsel0 else 0),
        'x1 vdda vss clk_out rst nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider',
        '',
        '* next-stage inputs, TDC 10 fF, ctrl 5 fF',
        'Cin_en en 0 10f',
        'Cin_sel sel 0 10f',
        'Cin_hit hit 0 5f',
        'Cin_miss miss 0 5f',
        'Cin_div_out div_out 0 5f',
    ] + ['Cin_s%d s%d 0 5f' % (i, i) for i in range(6)] + initial_conditions(ILLEGAL_START) + [
        '.options method=trap',
        '.end',
    ]
    return '\n'.join(lines) + '\n', 'tran 5p %.9gn 0 10p\nwrdata %s %s i(vdd) i(vclk)\n' % (
        t_stop * 1e9, data, ' '.join('v(%s)' % p for p in PROBES))


def clock_edge(period, k):
    return 1e-9 + 25e-12 + k * period


def sample_states(t, w, clock_edges, delay, vdd):
    """Counter state q0..q5 a given delay after each clock edge."""
    out = []
    for te in clock_edges:
        ts = te + delay
        out.append(tuple(int(np.interp(ts, t, w['s%d' % i]) > vdd / 2) for i in range(6)))
    return out


# plan and analysis

def hit_plan(period, first_state_one, n, buffer):
    """inj edges in lock states 1 and 2, each followed by one in a closed window.

    Lock state 1 puts the ring edge that opens window A 3T/4 before the injection, lock state 2 T/4 before."""
    T = period
    e1 = [first_state_one + n * T * j for j in range(1, 5)]
    offsets = [3 * T / 4 - buffer, 3 * T / 4 - buffer + n / 2 * T,
               T / 4 - buffer, T / 4 - buffer + 3 * T]
    return [a + b for a, b in zip(e1, offsets)], [1, 0, 1, 0]


def flag_plan(period, first_state_one, n, buffer):
    """The hit plan, then for each lock state an early slip out of window A and two late slips made by step edges.

    Each lock state runs an injection in state 3, then one in state 2 followed by two swallows at the same
    placement, which find state 1 (a late slip inside window A) and then state 0 (a late slip out of it)."""
    T = period
    inj, hits = hit_plan(period, first_state_one, n, buffer)
    e1 = [first_state_one + n * T * j for j in range(1, 13)]
    s1, s2 = 3 * T / 4 - buffer, T / 4 - buffer

    # early: the ring one cycle ahead of state 2 puts the injection in state 3
    # hit is left unchecked in lock state 2, because the delayed window A closes within the hit flop's
    # aperture when D nears T/4 plus its sampling delay (ss_hot).
    inj += [e1[4] + s1 + 2 * T, e1[5] + s2 + 2 * T]
    hits += [0, None]

    # late: each swallow moves the counter one cycle on, so the same placement finds the state below
    inj += [e1[6] + s1 + T, e1[7] + s1 + T, e1[8] + s1 + T,
            e1[9] + s2 + 3 * T, e1[10] + s2 + 3 * T, e1[11] + s2 + 3 * T]
    hits += [1, 1, 0, 1, 1, 0]
    steps = [inj[k] + 2e-9 for k in (6, 7, 9, 10)]
    misses = [0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1]
    return inj, hits, misses, steps


def plan_fast(buffer):
    """N = 12 at 600 MHz: recovery, reset, D, hit and the miss flag in both lock states."""
    T = T_FAST
    rst_on = clock_edge(T, 24) + 0.3 * T
    rst_off = rst_on + 3e-9 + 0.27 * T
    k_off = int(np.ceil((rst_off - clock_edge(T, 0)) / T))
    k_start = k_off + 2
    inj, hits, misses, steps = flag_plan(T, clock_edge(T, k_start), 12, buffer)
    return dict(period=T, rst_on=rst_on, rst_off=rst_off, k_start=k_start, inj=inj,
                expect_hit=hits, expect_miss=misses, steps=steps, t_stop=inj[-1] + 4 * T)


def plan_slow(buffer):
    """N = 8 at 400 MHz: recovery, hit and the flag in both lock states, then two step edges."""
    T = T_SLOW
    inj, expect = hit_plan(T, clock_edge(T, RECOVER_8), 8, buffer)
    narrow = [clock_edge(T, RECOVER_8 + 40) + T / 4 - buffer,
              clock_edge(T, RECOVER_8 + 48) + T / 4 - buffer + 3 * T]
    steps = [narrow[-1] + 2 * T + 0.41 * T, narrow[-1] + 2 * T + 0.78 * T + 2 * REF_PERIOD]
    return dict(period=T, k_start=RECOVER_8, inj=inj, expect_hit=expect, expect_miss=[1 - h for h in expect],
                narrow=narrow, expect_narrow=[1, 0], steps=steps, t_stop=steps[-1] + 12e-9 + 10 * T)


def analyse_fast(t, w, p, vdd):
    T = p['period']
    half = vdd / 2
    clk = crossings(t, w['clk_out'], half, True)
    figures = {}

    # count recovery from the illegal start
    before_reset = clk[clk < p['rst_on'] - T]
    states = sample_states(t, w, np.concatenate(([clk[0] - T], before_reset)), T / 2, vdd)
    figures['recover_cycles'] = recovery_cycles(states, 6)

    # check the start after reset release
    div_rise = crossings(t, w['div_out'], half, True)
    first = div_rise[div_rise > p['rst_off']]
    if len(first) == 0:
        raise BenchError('div_out never rose after reset release')
    start_edge = clk[clk < first[0]][-1]
    expected_edge = clock_edge(T, p['k_start'])
    after = clk[(clk > p['rst_on']) & (clk < p['steps'][0])]
    states = sample_states(t, w, after, T / 2, vdd)
    legal = legal_states(6)
    k0 = int(np.argmin(np.abs(after - start_edge)))
    clean = all(s == legal[0] for s in states[:k0])
    clean = clean and all(states[k0 + j] == legal[(1 + j) % 12] for j in range(len(states) - k0))
    figures['reset_ok'] = int(clean and abs(start_edge - expected_edge) < T / 4)
    if abs(start_edge - expected_edge) > T / 4:
        raise BenchError('counter left state 0 at %.4g ns, the hit plan assumed %.4g ns'
                         % (start_edge * 1e9, expected_edge * 1e9))

    # average supply power over two counter periods
    figures['power_mw'] = mean_power(t, w['supply'], vdd, start_edge + T / 2, start_edge + T / 2 + 24 * T) * 1e3

    # measure the clk_out load seen by the output buffer
    charge = charge_per_cycle(t, w['clock'], start_edge + T / 2, start_edge + T / 2 + 24 * T, 24)
    figures['clk_load_ff'] = charge / vdd * 1e15

    # time clk_out to en in both directions
    window = (t > first[0] - T) & (t < p['t_stop'])
    en_rise = crossings(t[window], w['en'][window], half, True)
    en_fall = crossings(t[window], w['en'][window], half, False)
    rise = edge_delays(clk, en_rise)
    fall = edge_delays(clk, en_fall)
    figures['d_ps'] = worst_delay(rise, fall) * 1e12
    figures['d_rise_ps'] = np.max(rise) * 1e12
    figures['d_fall_ps'] = np.max(fall) * 1e12

    figures.update(analyse_hits(t, w, p, half, ''))
    figures.update(analyse_flag(t, w, p, half, FLAG_CASES, ''))

    # time the replica: inj to the miss flop clock, clk_out to the miss copy of window A
    inj = crossings(t, w['inj'], half, True)
    sample = crossings(t, w['x1.ckm'], half, True)
    figures['replica_ps'] = float(np.mean(edge_delays(inj, sample[sample > inj[0]]))) * 1e12
    window_miss = np.concatenate((crossings(t[window], w['x1.window_miss'][window], half, True),
                                  crossings(t[window], w['x1.window_miss'][window], half, False)))
    figures['d_window_ps'] = float(np.max(edge_delays(clk, window_miss))) * 1e12
    return figures


def analyse_flag(t, w, p, half, cases, suffix):
    """miss after each inj against the plan, and the margin of each sample to window A."""
    inj = crossings(t, w['inj'], half, True)[:len(p['inj'])]
    sample = crossings(t, w['x1.ckm'], half, True)
    opens = crossings(t, w['x1.window_miss'], half, True)
    closes = crossings(t, w['x1.window_miss'], half, False)
    reads = [int(np.interp(ti + 3e-9, t, w['miss']) > half) for ti in inj]
    figures = {'miss_ok' + suffix: int(reads == p['expect_miss'])}
    worst = {}
    for ti, case, expect in zip(inj, cases, p['expect_miss']):
        later = sample[sample > ti]
        if len(later) == 0 or later[0] - ti > 3e-9:
            raise BenchError('no miss flop clock after the inj edge at %.4g s' % ti)
        margin = flag_margin(later[0], opens, closes, not expect) * 1e12
        worst[case] = min(worst.get(case, margin), margin)
    for case, margin in worst.items():
        figures['miss_margin_%s_ps%s' % (case, suffix)] = margin
    figures['miss_margin_ps' + suffix] = min(worst.values())
    return figures


def analyse_hits(t, w, p, half, suffix):
    T = p['period']
    inj = crossings(t, w['inj'], half, True)
    wa = crossings(t, w['x1.window_a'], half, True)
    if len(inj) != len(p['inj']) + len(p.get('narrow', [])):
        raise BenchError('expected %d inj edges, found %d' % (len(p['inj']) + len(p.get('narrow', [])), len(inj)))
    inj = inj[:len(p['inj'])]
    reads = [int(np.interp(ti + 2e-9, t, w['hit']) > half) for ti in inj]
    margins = [opening_margin(ti, wa, 3 * T) * 1e12 for ti in inj[:4:2]]
    return {'hit_margin_s1_ps' + suffix: margins[0], 'hit_margin_s2_ps' + suffix: margins[1],
            'hit_s1' + suffix: reads[0], 'hit_s2' + suffix: reads[2],
            'hit_ok' + suffix: int(all(r == e for r, e in zip(reads, p['expect_hit']) if e is not None))}


def analyse_slow(t, w, p, vdd):
    T = p['period']
    half = vdd / 2
    clk = crossings(t, w['clk_out'], half, True)
    figures = {}

    # count recovery at N = 8
    quiet = clk[clk < p['steps'][0] - T]
    recover = recovery_cycles(sample_states(t, w, np.concatenate(([clk[0] - T], quiet)), T / 2, vdd), 4)
    figures['recover_cycles_8'] = recover
    if recover != RECOVER_8:
        raise BenchError('recovery at modulus 8 took %d cycles, the hit plan assumed %d' % (recover, RECOVER_8))

    # read hit and the flag in both lock states
    figures.update(analyse_hits(t, w, p, half, '_8'))
    figures.update(analyse_flag(t, w, p, half, FLAG_CASES[:4], '_8'))

    # read hit after 60 ps pulses
    inj = crossings(t, w['inj'], half, True)[len(p['inj']):]
    reads = [int(np.interp(ti + 2e-9, t, w['hit']) > half) for ti in inj]
    figures['hit_ok_60ps_8'] = int(reads == p['expect_narrow'])

    # count cycles between div_out edges
    div_rise = crossings(t, w['div_out'], half, True)
    div_rise = div_rise[div_rise > clk[recover - 1]]
    intervals = cycles_between(clk, div_rise)
    steps = crossings(t, w['step'], half, True)
    ok = swallow_ok(intervals, 8, len(steps))

    # time each step edge to its held edge
    states = sample_states(t, w, clk, T / 2, vdd)
    held = [clk[k] for k in range(recover + 1, len(clk)) if states[k] == states[k - 1]]
    latency = []
    for ts in steps:
        later = [h for h in held if h > ts]
        latency.append((later[0] - ts) * 1e9 if later else float('inf'))
    figures['step_ok'] = int(ok and len(held) == len(steps) and max(latency) <= 8)
    figures['swallow_ns'] = max(latency)
    return figures


def supply_of(corner, header):
    """Supply voltage from SIGNOFF_VDD or the header's vdd parameter."""
    if 'SIGNOFF_VDD' in os.environ:
        return float(os.environ['SIGNOFF_VDD'])
    match = re.search(r'^\.param\s+vdd\s*=\s*([0-9.eE+-]+)', open(header).read(), re.MULTILINE)
    if match:
        return float(match.group(1))
    raise BenchError('no supply voltage for corner %s in $SIGNOFF_VDD or the header' % corner)


def measure_buffer(header, netlist, workdir, vdd):
    """out_buffer delay at this corner, from the ring's rising edge to clk_out's."""
    data = os.path.join(workdir, 'buffer.txt')
    if os.path.exists(data):
        os.remove(data)
    text, stop = buffer_deck(header, netlist, T_FAST, data)
    path = os.path.join(workdir, 'buffer.cir')
    open(path, 'w').write(text)
    proc = subprocess.run(['ngspice', '-b', path], cwd=workdir, capture_output=True, text=True)
    open(os.path.join(workdir, 'buffer.log'), 'w').write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not os.path.exists(data):
        raise BenchError('ngspice failed on the buffer deck, see %s' % os.path.join(workdir, 'buffer.log'))
    with open(data) as f:
        names = [n.lower() for n in f.readline().split()]
    raw = np.loadtxt(data, skiprows=1)
    if names[1:] != ['v(ring)', 'v(out)'] or raw.ndim != 2 or raw[-1, 0] < stop - 1e-12:
        raise BenchError('buffer deck output %s is incomplete' % data)
    keep = np.concatenate(([True], np.diff(raw[:, 0]) > 0))
    return buffer_delay(raw[keep, 0], raw[keep, 1], raw[keep, 2], vdd, 10)


def run(corner, header, netlist, workdir):
    os.makedirs(workdir, exist_ok=True)
    vdd = supply_of(corner, header)

    # measure the out_buffer delay that places the injection
    print('divider: measuring the out_buffer delay at %s' % corner, flush=True)
    start = time.process_time()
    buffer = measure_buffer(header, netlist, workdir, vdd)
    print('divider: out_buffer delay %.1f ps' % (buffer * 1e12), flush=True)
    fast, slow = plan_fast(buffer), plan_slow(buffer)

    # write the two decks
    rst = pwl([(0, '0'), (fast['rst_on'] - 50e-12, '0'), (fast['rst_on'] + 50e-12, '{vdd}'),
               (fast['rst_off'] - 50e-12, '{vdd}'), (fast['rst_off'] + 50e-12, '0')])
    inj = pulses_pwl(fast['inj'], 200e-12, 100e-12, 100e-12)
    data_fast = os.path.join(workdir, 'divider_n12.txt')
    data_slow = os.path.join(workdir, 'divider_n8.txt')
    for f in (data_fast, data_slow):
        if os.path.exists(f):
            os.remove(f)
    text_fast, run_fast = deck('divider testbench, N = 12, 600 MHz', header, netlist, T_FAST, (1, 0),
                               fast['t_stop'], rst, pulses_pwl(fast['steps'], 6e-9, 200e-12, 200e-12), inj, data_fast)
    text_slow, run_slow = deck('divider testbench, N = 8, 400 MHz', header, netlist, T_SLOW, (0, 0),
                               slow['t_stop'], 'DC 0', pulses_pwl(slow['steps'], 12e-9, 200e-12, 200e-12),
                               pulse_train([(te, 200e-12, 100e-12, 100e-12) for te in slow['inj']]
                                           + [(te, 60e-12, 40e-12, 40e-12) for te in slow['narrow']]), data_slow)
    path_slow = os.path.join(workdir, 'divider_n8.cir')
    open(path_slow, 'w').write(text_slow)
    path_fast = os.path.join(workdir, 'divider_n12.cir')
    control = ['.control', 'set num_threads=1', 'set wr_singlescale', 'set wr_vecnames', 'option seed=1',
               run_fast, 'source ' + path_slow, run_slow, 'quit', '.endc', '']
    open(path_fast, 'w').write(text_fast.replace('.end\n', '\n'.join(control) + '.end\n'))

    # run ngspice
    print('divider: running ngspice at %s' % corner, flush=True)
    proc = subprocess.run(['ngspice', '-b', path_fast], cwd=workdir, capture_output=True, text=True)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    open(os.path.join(workdir, 'divider.log'), 'w').write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or 'error' in proc.stderr.lower():
        raise BenchError('ngspice failed, see %s' % os.path.join(workdir, 'divider.log'))
    print('divider: simulation done in %.1f s of CPU' % cpu, flush=True)

    # measure both runs
    figures = {'buffer_ps': buffer * 1e12}
    t, w = read_data(data_fast, fast['t_stop'])
    figures.update(analyse_fast(t, w, fast, vdd))
    t, w = read_data(data_slow, slow['t_stop'])
    figures.update(analyse_slow(t, w, slow, vdd))
    figures['d_ring_ps'] = figures['buffer_ps'] + figures['d_ps']
    figures['replica_error_ps'] = figures['replica_ps'] - figures['buffer_ps'] - figures['d_window_ps']
    figures['cpu_s'] = cpu + time.process_time() - start
    return figures


def read_data(path, t_stop):
    if not os.path.exists(path):
        raise BenchError('no simulation output in ' + path)
    with open(path) as f:
        names = f.readline().split()
    raw = np.loadtxt(path, skiprows=1)
    wanted = ['v(%s)' % p for p in PROBES] + ['i(vdd)', 'i(vclk)']
    if raw.ndim != 2 or [n.lower() for n in names[1:]] != wanted:
        raise BenchError('simulation output %s has unexpected columns %s' % (path, names))
    t = raw[:, 0]
    if t[-1] < t_stop - 1e-12:
        raise BenchError('simulation in %s stopped at %.4g s of %.4g s' % (path, t[-1], t_stop))
    keep = np.concatenate(([True], np.diff(t) > 0))
    waves = {p: raw[keep, k + 1] for k, p in enumerate(PROBES)}
    waves['supply'] = -raw[keep, len(PROBES) + 1]
    waves['clock'] = -raw[keep, len(PROBES) + 2]
    return t[keep], waves


def charge_per_cycle(t, current, start, stop, cycles):
    """Charge a source delivers into its load per cycle."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2 or cycles < 1:
        raise BenchError('charge window %.4g to %.4g s holds no samples' % (start, stop))
    return np.trapezoid(np.clip(current[window], 0, None), t[window]) / cycles


def mean_power(t, current, vdd, start, stop):
    """Average supply power between two times."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError('power window %.4g to %.4g s holds no samples' % (start, stop))
    return vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])


def main():
    parser = argparse.ArgumentParser(description='divider testbench')
    parser.add_argument('--corner', default='tt')
    args = parser.parse_args()
    header = os.environ.get('SIGNOFF_HEADER', os.path.join(ROOT, 'build/dev/header_%s.spice' % args.corner))
    if 'SIGNOFF_NETLIST' in os.environ:
        netlist = [os.environ['SIGNOFF_NETLIST']]
    else:
        netlist = [os.path.join(ROOT, 'build/netlist/%s.spice' % cell) for cell in ('divider', 'out_buffer')]
    workdir = os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/runs/divider/bench_' + args.corner))
    corner = os.environ.get('SIGNOFF_CORNER', args.corner)
    for path in [header] + netlist:
        if not os.path.exists(path):
            print('divider: missing %s' % path, file=sys.stderr)
            return 1
    try:
        figures = run(corner, header, netlist, workdir)
    except BenchError as err:
        print('divider: %s' % err, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
