"""Placement of the whole-loop run's first injection"""

import types

import numpy as np
import pytest

from gabilo import lock, loop
from gabilo.measure import MeasureError

T_OUT = loop.T_OUT
VDD = 1.8


def ring_wave(first_up, stop, injection=None, step=2e-12):
    """Pair 0 as a sine whose upward crossings fall at first_up + k T_OUT, the output clock rising a quarter period
    later, and an injection pulse of 100 ps at the given time."""
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (t - first_up) / T_OUT
    wave = {"time": t, "v(xring.p0)": 0.9 + 0.5 * np.sin(phase), "v(xring.n0)": 0.9 - 0.5 * np.sin(phase),
            "v(clk_out)": np.where(np.sin(phase - np.pi / 2) > 0, VDD, 0.0), "v(inj)": np.zeros_like(t)}
    if injection is not None:
        wave["v(inj)"][(t >= injection) & (t < injection + 100e-12)] = VDD
    return wave


def test_lead_to_the_next_grid_point():
    print("time to the grid: 50 ps before a point, and just after one")
    assert lock.grid_lead(1e-9, T_OUT, 1e-9 - 50e-12) == pytest.approx(50e-12, abs=1e-18)
    assert lock.grid_lead(1e-9, T_OUT, 1e-9 + 10 * T_OUT + 1e-12) == pytest.approx(T_OUT - 1e-12, abs=1e-18)
    assert lock.grid_lead(1e-9, T_OUT, 1e-9 - 3 * T_OUT - 200e-12) == pytest.approx(200e-12, abs=1e-18)
    for case in [(1e-9, 0.0, 0.5e-9), (1e-9, -T_OUT, 0.5e-9), (1e-9, T_OUT, float("nan")), ("x", T_OUT, 0.0)]:
        with pytest.raises(MeasureError):
            lock.grid_lead(*case)


def test_ring_phase_finds_the_crossings_and_the_clock():
    print("ring phase: grids of a sine pair with known crossings")
    wave = ring_wave(0.3e-9, 20e-9)
    found = loop.ring_phase(wave, VDD, 5e-9, 15e-9)
    start, period = found["up"]
    assert period == pytest.approx(T_OUT, rel=1e-4)
    assert lock.grid_lead(start, period, 10e-9) == pytest.approx(lock.grid_lead(0.3e-9, T_OUT, 10e-9), abs=0.5e-12)
    down, _ = found["down"]
    assert (down - start) % period == pytest.approx(T_OUT / 2, abs=0.5e-12)
    clk, _ = found["clk"]
    assert (clk - start) % period == pytest.approx(T_OUT / 4, abs=3e-12)
    with pytest.raises(MeasureError):
        loop.ring_phase(wave, VDD, 5e-9, 5e-9 + 2 * T_OUT)


def test_plan_lands_the_injection_at_the_lead():
    print("plan: the first injection that far ahead of an upward crossing, or PHASE_ERROR after one")
    delay = 0.2e-9
    earliest = loop.burst_edges()[-1] + loop.BURST_PERIOD
    for first_up in (0.3e-9, 0.3e-9 + 44 * T_OUT):
        grids = {"up": (first_up, T_OUT), "down": (first_up + T_OUT / 2, T_OUT), "clk": (first_up + T_OUT / 4, T_OUT)}
        for lead in (48e-12, 190e-12):
            ref_start, release, t_inject = loop.plan_main(grids, delay, lead)
            assert lock.grid_lead(*grids["up"], t_inject) == pytest.approx(lead, abs=1e-15)
            assert earliest + delay <= t_inject < earliest + delay + T_OUT
            assert ref_start == pytest.approx(t_inject - delay)
            assert t_inject - 7 * T_OUT < release < t_inject - 4.5 * T_OUT
    _, _, t_inject = loop.plan_main(grids, delay)
    after = [(t_inject - start) % T_OUT for start, _ in (grids["up"], grids["down"])]
    assert min(abs(a - loop.PHASE_ERROR % T_OUT) for a in after) < 1e-15


def test_a_higher_code_moves_the_crossings_earlier():
    print("shift: 0.19 mV more vfine at 2.42 per volt moves a crossing at 75 ns by -34.5 ps, and back")
    placement = {"up": (1e-9, T_OUT), "down": (1.8e-9, T_OUT), "clk": (1.4e-9, T_OUT), "vfine": 0.9570, "at": 75e-9}
    grids, shift = loop.shifted_phase(placement, {"volts_gain": 2.42, "vfine_start": 0.95719})
    assert shift == pytest.approx(-2.42 * 0.19e-3 * 75e-9, rel=1e-6)
    assert all(grids[key][0] == pytest.approx(placement[key][0] + shift) for key in ("up", "down", "clk"))
    _, back = loop.shifted_phase(placement, {"volts_gain": 2.42, "vfine_start": 0.95681})
    assert back == pytest.approx(-shift, rel=1e-6)


def test_first_injection_against_its_plan():
    print("first injection: landed 60 ps ahead of a crossing against 100 ps planned")
    setting = types.SimpleNamespace(vdd=VDD)
    first_up = 0.3e-9
    landed_at = first_up + 20 * T_OUT - 60e-12
    wave = ring_wave(first_up, landed_at + 2e-9, injection=landed_at)
    found = loop.first_injection_figures(setting, wave, landed_at - 5e-12, 100e-12)
    assert found["first_injection_lead_ps"] == pytest.approx(60, abs=0.5)
    assert found["first_injection_miss_ps"] == pytest.approx(40, abs=0.5)
    early = loop.first_injection_figures(setting, wave, landed_at, 20e-12)
    assert early["first_injection_miss_ps"] == pytest.approx(-40, abs=0.5)
    wrapped = loop.first_injection_figures(setting, wave, landed_at, T_OUT - 20e-12)
    assert wrapped["first_injection_miss_ps"] == pytest.approx(-80, abs=0.5)
    with pytest.raises(MeasureError):
        loop.first_injection_figures(setting, ring_wave(first_up, 20e-9), landed_at, 100e-12)
