"""Measurements of the behavioural loop"""

import numpy as np
import pytest

from gabilo import model, tg_sweep

T_OUT = model.T_REF / 12


def grid(periods, ratio=12, jitter=None, offset=0.0):
    refs = np.arange(periods + 1) * model.T_REF
    edges = np.array([refs[k] + offset + j * model.T_REF / ratio for k in range(periods) for j in range(ratio)])
    if jitter is not None:
        edges = edges + jitter(edges)
    return edges, refs


def test_phase_error_reads_a_known_shift():
    print("phase error of a grid shifted by 30 ps")
    edges, refs = grid(5, offset=0.4e-9)
    late = edges + 30e-12
    _, base = model.phase_error(edges, refs, T_OUT)
    _, shifted = model.phase_error(late, refs, T_OUT)
    assert np.allclose(shifted - base, 30e-12, atol=1e-15)
    _, earlier = model.phase_error(edges - 30e-12, refs, T_OUT)
    assert np.allclose(earlier - base, -30e-12, atol=1e-15)


def test_phase_error_rejects_missing_input():
    with pytest.raises(model.ModelError, match="edges"):
        model.phase_error([], [0.0, 20e-9], T_OUT)
    with pytest.raises(model.ModelError, match="period"):
        model.phase_error([1e-9], [0.0], 0.0)


def test_settling_fit_finds_the_time_constant():
    print("exponential of 27 ns from -24 ps to 0")
    times = np.linspace(0, 200e-9, 120)
    errors = -24e-12 * np.exp(-times / 27e-9)
    tau, start, final = model.settling_fit(times, errors)
    assert tau == pytest.approx(27e-9, rel=0.01)
    assert start == pytest.approx(-24e-12, rel=0.01)
    assert abs(final) < 0.1e-12
    tau_rising, start_rising, _ = model.settling_fit(times, -errors)
    assert tau_rising == pytest.approx(27e-9, rel=0.01)
    assert start_rising > 0


def test_settling_fit_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.settling_fit([0.0, 1.0], [1.0, 0.5])
    with pytest.raises(model.ModelError):
        model.settling_fit(np.arange(6.0), [1.0, np.nan, 0.3, 0.2, 0.1, 0.0])


def test_natural_error_has_the_right_sign():
    print("ring 0.1 % fast between injections")
    for fast in (1e-3, -1e-3):
        edges, refs = grid(4)
        period_start = refs[np.searchsorted(refs, edges, side="right") - 1]
        edges = period_start + (edges - period_start) / (1 + fast)
        assert model.natural_error(edges, refs, 12, 0, 4) == pytest.approx(fast, rel=0.01)


def test_cycles_counts_each_period():
    edges, refs = grid(3)
    edges = np.delete(edges, 15)
    assert model.cycles(edges, refs, 0, 3) == [12, 11, 12]


def test_delta_expected_sign_and_size():
    print("delta of a 4 LSB step at 600 MHz, band 1")
    setup = {"ratio": 12, "band": 1, "code": 140.16}
    settled = model.delta_expected(setup, 4, 1.0)
    # 1.82 MHz an LSB between codes 136 and 162 of the table: 20 ns x 1.2 % over a 100 ps quantum
    assert settled == pytest.approx(2.43, rel=0.15)
    assert model.delta_expected(setup, -4, 1.0) == pytest.approx(-settled, rel=0.05)
    assert model.delta_expected(setup, 4, 0.0) == 0.0
    assert model.delta_expected(setup, 4, 318e-9) == pytest.approx(settled * (1 - np.exp(-1)), rel=0.01)


def test_kick_ok_checks_sign_and_size():
    assert model.kick_ok(1.2, 1.0)
    assert model.kick_ok(0.75, 1.0)
    assert not model.kick_ok(1.35, 1.0)
    assert not model.kick_ok(0.65, 1.0)
    assert not model.kick_ok(-1.0, 1.0)
    assert model.kick_ok(-1.2, -1.0)
    assert not model.kick_ok(1.0, -1.0)


def test_kick_ok_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.kick_ok(1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.kick_ok(float("nan"), 1.0)


def test_worst_in_both_orders():
    rows = [(8, 1e-9, 3e-12), (8, 1.2e-9, 9e-12), (12, 1.1e-9, 5e-12)]
    for order in (rows, rows[::-1]):
        by_ratio, overall = tg_sweep.worst(order)
        assert by_ratio == {8: 9e-12, 12: 5e-12}
        assert overall == 9e-12


def test_worst_rejects_empty_or_garbled():
    with pytest.raises(model.ModelError):
        tg_sweep.worst([])
    with pytest.raises(model.ModelError, match="not a number"):
        tg_sweep.worst([(8, 1e-9, float("nan"))])


def test_vfine_spans_the_dac():
    assert model.vfine_for(0) == pytest.approx(0.60)
    assert model.vfine_for(255) == pytest.approx(1.25)


def test_tuning_fit_follows_the_ring_table():
    print("tuning curve against the transistor ring table")
    _, worst = model.tuning()
    assert worst < 0.01
    for band, code, mhz in model.RING_TABLE:
        assert model.frequency(band, model.vfine_for(code)) == pytest.approx(mhz * 1e6, rel=0.01)
    assert model.frequency(0, 0.9) > model.frequency(1, 0.9) > model.frequency(7, 0.9)
    assert model.frequency(1, 1.0) > model.frequency(1, 0.9)


def test_tuning_fit_recovers_known_parameters():
    print("fit of a table made from known parameters")
    known = (500e6, 3.0, 0.4, 0.5, 0.3)
    table = [(band, code, float(model.tuning_curve(known, band, model.vfine_for(code))) / 1e6)
             for band in (0, 2, 5) for code in (0, 64, 128, 192, 255)]
    parameters, worst = model.fit_tuning(table)
    assert worst < 1e-4
    assert parameters[0] == pytest.approx(500e6, rel=0.01)
    assert parameters[1] == pytest.approx(3.0, rel=0.01)


def test_tuning_fit_rejects_garbled_tables():
    with pytest.raises(model.ModelError, match="five rows"):
        model.fit_tuning([(0, 0, 478.6), (1, 0, 397.5)])
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_tuning(list(model.RING_TABLE[:-1]) + [(7, 128, -288.4)])
    with pytest.raises(model.ModelError, match="outside"):
        model.fit_tuning(list(model.RING_TABLE[:-1]) + [(7, 300, 288.4)])
    with pytest.raises(model.ModelError, match="two bands"):
        model.fit_tuning([(1, code, 400 + code) for code in (0, 50, 100, 150, 200)])


def test_preset_lands_on_target():
    band, code = model.preset_for(600e6)
    # 592.0 MHz at code 136 and 639.4 MHz at code 162 in band 1
    assert band == 1
    assert 136 < code < 162
    assert model.frequency(band, model.vfine_for(code)) == pytest.approx(600e6, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.preset_for(2e9)


def test_phase_response_without_pull_is_zero():
    start, shift = model.phase_response(0.0, 600e6, 270e-12, phases=16)
    assert np.max(np.abs(shift)) < 1e-6


def test_phase_response_of_the_widest_pulse():
    print("phase response of the ring to one 270 ps pulse at 600 MHz")
    start, shift = model.phase_response(model.KINJ, 600e6, 270e-12, phases=32)
    beta, most, least = model.injection_figures(start, shift)
    assert beta == pytest.approx(0.88, abs=0.05)
    assert most == pytest.approx(0.10, abs=0.02)
    assert least == pytest.approx(-0.20, abs=0.03)
    _, weak = model.phase_response(model.KINJ / 2, 600e6, 270e-12, phases=32)
    assert model.injection_figures(start, weak)[0] < beta - 0.1


def test_injection_figures_of_a_known_curve():
    start = np.arange(40) / 40
    shift = -0.1 * np.sin(2 * np.pi * (start - 0.25)) + 0.02 * np.sin(4 * np.pi * start)
    for roll in (0, 17):
        beta, most, least = model.injection_figures(np.roll(start, roll), np.roll(shift, roll))
        # slope at the zero at 0.25 is 0.1 x 2 pi plus 0.02 x 4 pi
        assert beta == pytest.approx(0.1 * 2 * np.pi + 0.02 * 4 * np.pi, rel=0.03)
        assert most == pytest.approx(np.max(shift))
        assert least == pytest.approx(np.min(shift))


def test_injection_figures_reject_garbled_input():
    start = np.arange(16) / 16
    with pytest.raises(model.ModelError, match="zero crossing"):
        model.injection_figures(start, np.full(16, 0.05))
    with pytest.raises(model.ModelError, match="finite"):
        model.injection_figures(start, np.full(16, np.nan))


def test_johnson_state_decodes_the_counter():
    assert [model.johnson_state(q, 12) for q in (0, 1, 3, 7, 63, 62, 32)] == [0, 1, 2, 3, 6, 7, 11]
    assert [model.johnson_state(q, 8) for q in (15, 14, 8)] == [4, 5, 7]
    assert model.johnson_state(5, 12) == -1


def test_start_phase_places_the_first_pulse():
    band, code = model.preset_for(600e6)
    omega = 2 * np.pi * model.frequency(band, model.vfine_for(code))
    for lock_state, target in ((2, 0.5 * np.pi), (1, 1.5 * np.pi)):
        phase = model.start_phase(band, code, 0.1, lock_state)
        centre = phase + omega * model.pulse_centre()
        assert model.wrap(centre - target - 0.2 * np.pi) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.start_phase(band, code, 0.1, 3)


def test_release_time_counts_from_the_third_edge():
    print("divider release for the first injection in states 3 and 2")
    band, code = model.preset_for(600e6)
    period = 1 / model.frequency(band, model.vfine_for(code))
    phase = model.start_phase(band, code, 0.1)
    sample = model.FIRST_INJECTION + model.HIT_DELAY
    edges = (2 * np.pi * np.arange(80) - phase) * period / (2 * np.pi) + model.DIVIDER_DELAY
    for state in (3, 2):
        release = model.release_time(band, code, phase, state)
        counted = np.sum((edges > release) & (edges <= sample))
        assert counted == state + 2
        nearest = np.min(np.abs(edges - release))
        assert nearest == pytest.approx(period / 2, rel=0.01)


def test_release_time_rejects_an_edge_at_the_sample():
    band, code = model.preset_for(600e6)
    omega = 2 * np.pi * model.frequency(band, model.vfine_for(code))
    sample = model.FIRST_INJECTION + model.HIT_DELAY
    phase = model.wrap(-omega * (sample - model.DIVIDER_DELAY - 10e-12))
    with pytest.raises(model.ModelError, match="within"):
        model.release_time(band, code, phase)


def test_window_difference_reads_a_longer_window_a():
    refs = np.arange(4) * model.T_REF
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


def test_header_needs_the_kit(monkeypatch, tmp_path):
    print("model header without a kit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT is not set"):
        model.header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.ModelError, match="does not exist"):
        model.header()
