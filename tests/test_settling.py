"""Settling time of a reference phase step"""

import numpy as np
import pytest

from gabilo.measure import MeasureError, settling_time

T_REF = 20e-9
STEP = 50e-12
STEP_PERIOD = 5
PERIODS = 40


def response(beta, ratio=12, step=STEP, delay=1.0e-9, sawtooth=None, sign=1.0, offset=0.3e-9):
    """Output edges that follow a stepped reference, corrected by (1 - beta) at each injection."""
    t_out = T_REF / ratio
    refs = np.arange(PERIODS + 1) * T_REF + np.where(np.arange(PERIODS + 1) >= STEP_PERIOD, step, 0.0)
    shape = np.zeros(ratio) if sawtooth is None else np.asarray(sawtooth)
    edges = []
    for k in range(PERIODS):
        for j in range(ratio):
            ideal = refs[k] + offset + j * t_out
            if k < STEP_PERIOD:
                left = 0.0
            else:
                # remaining share of the step, changed by each injection
                injections = k - STEP_PERIOD + (1 if offset + j * t_out > delay else 0)
                left = (1 - beta) ** injections
            edges.append(ideal + shape[j] - sign * step * left)
    return np.array(edges), refs, t_out


@pytest.mark.parametrize("beta", [0.3, 0.5, 0.9])
def test_geometric_decay_gives_the_known_answer(beta):
    edges, refs, t_out = response(beta)
    # one edge (at 0.3 ns) comes before the first correction at 1.0 ns
    expected = t_out + T_REF * (1 - beta) / beta
    measured = settling_time(edges, refs, 12, STEP_PERIOD, STEP)
    print(f"beta {beta}: {measured * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("beta", [0.5, 0.9])
def test_edges_beside_the_reference_edge(beta):
    print("edges 20 ps after each reference edge, so the step moves the reference past them")
    edges, refs, t_out = response(beta, offset=20e-12)
    expected = t_out + T_REF * (1 - beta) / beta
    measured = settling_time(edges, refs, 12, STEP_PERIOD, STEP)
    print(f"beta {beta}: {measured * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=1e-3)


def test_sawtooth_that_repeats_every_period_cancels():
    print("settled sawtooth of 19 ps peak to peak")
    sawtooth = 9.5e-12 * np.sin(2 * np.pi * np.arange(12) / 12) + 3e-12 * np.arange(12) / 12
    plain = settling_time(*response(0.5)[:2], 12, STEP_PERIOD, STEP)
    with_sawtooth = settling_time(*response(0.5, sawtooth=sawtooth)[:2], 12, STEP_PERIOD, STEP)
    assert with_sawtooth == pytest.approx(plain, rel=1e-6)


def test_factor_two_and_ratio_are_seen():
    half = settling_time(*response(0.5)[:2], 12, STEP_PERIOD, STEP)
    quarter = settling_time(*response(0.25)[:2], 12, STEP_PERIOD, STEP)
    assert quarter - half == pytest.approx(2 * T_REF, rel=0.01)
    edges, refs, t_out = response(0.5, ratio=8)
    assert settling_time(edges, refs, 8, STEP_PERIOD, STEP) == pytest.approx(t_out + T_REF, rel=1e-3)


def test_sign_of_the_step_and_of_the_response():
    print("a step back gives the same time; a response the wrong way is negative")
    forward = settling_time(*response(0.5)[:2], 12, STEP_PERIOD, STEP)
    edges, refs, _ = response(0.5, step=-STEP)
    assert settling_time(edges, refs, 12, STEP_PERIOD, -STEP) == pytest.approx(forward, rel=1e-6)
    edges, refs, _ = response(0.5, sign=-1.0)
    assert settling_time(edges, refs, 12, STEP_PERIOD, STEP) == pytest.approx(-forward, rel=1e-6)


def test_unsettled_or_slipped_runs_fail():
    edges, refs, _ = response(0.02)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(edges, refs, 12, STEP_PERIOD, STEP)
    edges, refs, t_out = response(0.5)
    slipped = edges.copy()
    slipped[12 * 20:] += t_out
    with pytest.raises(MeasureError, match="slipped"):
        settling_time(np.sort(np.append(slipped[:12 * 20], slipped[12 * 20 + 1:])), refs, 12, STEP_PERIOD, STEP)


def test_missing_or_garbled_input_fails():
    edges, refs, _ = response(0.5)
    bad = edges.copy()
    bad[100] = np.nan
    cases = [
        lambda: settling_time([], refs, 12, STEP_PERIOD, STEP),
        lambda: settling_time(bad, refs, 12, STEP_PERIOD, STEP),
        lambda: settling_time(edges[::-1], refs, 12, STEP_PERIOD, STEP),
        lambda: settling_time(edges, refs, 12, STEP_PERIOD, 0.0),
        lambda: settling_time(edges, refs, 12, STEP_PERIOD, "fifty"),
        lambda: settling_time(edges, refs, 12.5, STEP_PERIOD, STEP),
        lambda: settling_time(edges, refs, 12, 1, STEP),
        lambda: settling_time(edges, refs, 12, STEP_PERIOD, STEP, last_period=PERIODS + 3),
        lambda: settling_time(edges, refs, 12, STEP_PERIOD + 1, STEP),
        lambda: settling_time(edges, refs, 10, STEP_PERIOD, STEP),
        lambda: settling_time(edges[edges < refs[20]], refs, 12, STEP_PERIOD, STEP),
    ]
    for index, case in enumerate(cases):
        with pytest.raises(MeasureError):
            print(f"garbled case {index}")
            case()
