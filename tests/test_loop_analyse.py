"""Whole-loop analysis on a synthetic run"""

import types

import numpy as np
import pytest

from gabilo import loop
from gabilo.measure import MeasureError

VDD = 1.8
STEP = 10e-12
REF_START = 80e-9
# a short run from PRESET whose spur window holds four periods
PERIODS = 7
EDGE = 20e-12
OUTPUT_DELAY = 0.3e-9
INJECTION_DELAY = 0.4e-9
CLK_DELAY = 0.2e-9
WINDOW_A = (0.2e-9, 2 * loop.T_OUT + 10e-12)
WINDOW_B = (10.2e-9, 2 * loop.T_OUT)
GRO_PERIOD = 0.5e-9
CURRENT = 1.5e-3
CODE = 123
RATIO = 12


def pulses(t, rises, width):
    """Trapezoid pulses of the given width with EDGE-long ramps, from 0 to VDD."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (rise + width - EDGE / 2, VDD),
                   (rise + width + EDGE / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def lines(t, changes, values, bits):
    """Bus lines, least significant first, that hold values[k] from changes[k] on (and values[0] before)."""
    index = np.clip(np.searchsorted(changes, t, side="right") - 1, 0, len(values) - 1)
    held = np.asarray(values)[index] & (2 ** bits - 1)
    return [VDD * ((held >> bit) & 1).astype(float) for bit in range(bits)]


def synthetic_run(states, deltas, current=CURRENT, stop_periods=PERIODS):
    """A locked run: output edges OUTPUT_DELAY after each reference edge, windows A and B with the GRO running
    inside them, an injection in window A, ctrl's state of period k on the fsm lines, and Δ of period k on the
    delta lines from the clk edge DELTA_LATENCY periods after it. The supply draws current over the spur window and
    twice it outside."""
    refs = REF_START + loop.T_REF * np.arange(PERIODS + 1)
    t = np.arange(0.0, REF_START + stop_periods * loop.T_REF + 1e-9, STEP)
    wave = {"time": t}
    out_rises = np.concatenate([refs[k] + OUTPUT_DELAY + loop.T_OUT * np.arange(RATIO) for k in range(PERIODS)])
    wave["v(clk_out)"] = wave["v(p2)"] = pulses(t, out_rises, loop.T_OUT / 2)
    wave["v(inj)"] = pulses(t, refs[:-1] + INJECTION_DELAY, 100e-12)
    wave["v(clk)"] = pulses(t, refs[:-1] + CLK_DELAY, loop.T_REF / 2)

    # windows A and B, and the GRO inside them
    opens = np.sort(np.concatenate([refs[:-1] + WINDOW_A[0], refs[:-1] + WINDOW_B[0]]))
    widths = np.tile([WINDOW_A[1], WINDOW_B[1]], PERIODS)
    wave["v(en)"] = pulses(t, opens, widths[0]) * 0
    for start, width in zip(opens, widths):
        wave["v(en)"] = np.maximum(wave["v(en)"], pulses(t, [start], width))
    wave["v(sel)"] = pulses(t, refs[:-1] + WINDOW_A[0] - 0.1e-9, WINDOW_A[1] + 0.2e-9)
    gro = np.full_like(t, VDD / 2 - 0.4)
    for start, width in zip(opens, widths):
        inside = (t >= start) & (t < start + width)
        gro[inside] = VDD / 2 - 0.4 * np.cos(2 * np.pi * (t[inside] - start) / GRO_PERIOD)
    for stage in range(loop.GRO_STAGES):
        wave[f"v(xtdc.g{stage})"] = gro

    # ctrl's lines: state read at the falling clk edge, Δ registered DELTA_LATENCY clk edges after its period
    changes = refs[:-1] + CLK_DELAY + loop.CTRL_DELAY
    for bit, level in enumerate(lines(t, changes, states, 4)):
        wave[f"v(fsm{bit})"] = level
    delta_changes = np.concatenate([[0.0], refs[loop.DELTA_LATENCY:] - 2e-9])
    for bit, level in enumerate(lines(t, delta_changes, [0] + list(deltas), 8)):
        wave[f"v(delta{bit})"] = level
    for bit, level in enumerate(lines(t, [0.0], [CODE], 8)):
        wave[f"v(c{bit})"] = level
    for bit, level in enumerate(lines(t, [0.0], [RATIO], 8)):
        wave[f"v(prdata{bit})"] = level
    for name, level in (("hit", VDD), ("lock", VDD), ("miss", 0.0), ("vfine", 0.6)):
        wave[f"v({name})"] = np.full_like(t, level)

    # supply: a ripple at the reference over the window, twice the current outside it
    window = (t >= refs[loop.SPUR_FIRST]) & (t <= refs[PERIODS])
    wave["i(vmeter)"] = np.where(window, -current * (1 + 0.3 * np.sin(2 * np.pi * loop.F_REF * t)), -2 * current)
    return wave


def analysed(wave):
    setting = types.SimpleNamespace(vdd=VDD)
    preset = {"band": 2, "code": CODE, "frac256": 0, "check": 8, "vfine_start": 0.6}
    failures = []
    figures, edges, refs, shape = loop.analyse(setting, preset, REF_START, wave, failures, PERIODS)
    for failure in failures:
        print(f"failure: {failure}")
    return figures, failures, shape


STATES = [4, 4, loop.TRACK] + [loop.TRACK] * (PERIODS - 3)
# Δ of periods 0 to 4 as ctrl's signed byte; the spur window of this short run reads periods 3 and 4
DELTAS = [0, 1, 2, -3, 5]


def test_known_power_state_and_delta():
    figures, failures, shape = analysed(synthetic_run(STATES, DELTAS))
    expected_power = CURRENT * VDD * 1e3
    advance = (WINDOW_A[1] - WINDOW_B[1]) / (GRO_PERIOD / (2 * loop.GRO_STAGES))
    print(f"power {figures['analog_power_mw']:.4f} mW against {expected_power:.4f}, mean delta "
          f"{figures['mean_delta']:.2f}, advance {figures['mean_advance_quanta']:.4f} against {advance:.4f}, "
          f"TRACK from period {figures['track_from_period']}")
    assert failures == []
    assert figures["analog_power_mw"] == pytest.approx(expected_power, rel=0.01)
    assert figures["track_from_period"] == loop.TRACK_PERIOD
    assert figures["mean_delta"] == pytest.approx((-3 + 5) / 2)
    assert figures["quantum_ps"] == pytest.approx(GRO_PERIOD / (2 * loop.GRO_STAGES) * 1e12, rel=0.01)
    assert figures["mean_advance_quanta"] == pytest.approx(advance, abs=0.02)
    assert figures["cycles_min"] == figures["cycles_max"] == RATIO
    assert figures["ratio_read"] == RATIO
    assert figures["ref_to_inj_ps"] == pytest.approx(INJECTION_DELAY * 1e12, abs=2)
    assert figures["ref_to_clk_ps"] == pytest.approx(CLK_DELAY * 1e12, abs=2)


def test_twice_the_current_reads_twice_the_power():
    once, _, _ = analysed(synthetic_run(STATES, DELTAS))
    twice, _, _ = analysed(synthetic_run(STATES, DELTAS, current=2 * CURRENT))
    print(f"power {once['analog_power_mw']:.4f} and {twice['analog_power_mw']:.4f} mW")
    assert twice["analog_power_mw"] == pytest.approx(2 * once["analog_power_mw"], rel=0.01)
    assert once["analog_power_mw"] != pytest.approx(2 * CURRENT * VDD * 1e3, rel=0.2)


def test_negative_delta_is_read_signed():
    figures, _, _ = analysed(synthetic_run(STATES, [0, 0, 0, -3, -5]))
    print(f"mean delta {figures['mean_delta']:.2f}")
    assert figures["mean_delta"] == pytest.approx(-4.0)


def test_late_track_is_a_failure():
    figures, failures, _ = analysed(synthetic_run([4, 4, 5] + [loop.TRACK] * (PERIODS - 3), DELTAS))
    print(f"TRACK from period {figures['track_from_period']}: {failures}")
    assert figures["track_from_period"] == loop.TRACK_PERIOD + 1
    assert any("entered TRACK in period" in failure for failure in failures)


def test_spur_window_cut_one_period_short_is_refused():
    wave = synthetic_run(STATES, DELTAS, stop_periods=PERIODS - 1)
    print(f"run ends at {wave['time'][-1] * 1e9:.1f} ns, one period short of the spur window's end")
    with pytest.raises(MeasureError):
        analysed(wave)


def test_missing_probe_is_refused():
    wave = synthetic_run(STATES, DELTAS)
    del wave["i(vmeter)"]
    with pytest.raises(KeyError):
        analysed(wave)
