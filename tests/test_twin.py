"""Settling from a twin run, lock state and offset side"""

import numpy as np
import pytest

from gabilo import lock, loop
from gabilo.measure import MeasureError

T_REF = 20e-9
N = 12
T_OUT = T_REF / N
STEP = 50e-12
STEP_PERIOD = 3
PERIODS = 8


def runs(beta, step=STEP, delay=0.5e-9, offset=0.3e-9, ripple=3e-12):
    """Edges of a locked ring without and with a reference step at STEP_PERIOD: each injection, delay after its
    reference edge, removes beta of the phase error. Both carry the same dither, which the twin cancels."""
    rng = np.random.default_rng(7)
    dither = ripple * rng.standard_normal(PERIODS * N)
    refs = np.arange(PERIODS + 1) * T_REF
    base, twin = [], []
    for k in range(PERIODS):
        for j in range(N):
            ideal = refs[k] + offset + j * T_OUT
            base.append(ideal + dither[k * N + j])
            injected = k - STEP_PERIOD + (1 if offset + j * T_OUT > delay else 0)
            follow = 0.0 if injected <= 0 else step * (1 - (1 - beta) ** injected)
            twin.append(ideal + dither[k * N + j] + follow)
    return np.array(base), np.array(twin), refs[STEP_PERIOD] + step


def expected(beta, delay=0.5e-9, offset=0.3e-9):
    """First settled twin edge: the one after the last edge outside a band of a fifth of the step, which is the last
    before the first injection after the step, or a later one while (1 - beta)^k stays above a fifth."""
    periods = 0
    while abs(1 - beta) ** (periods + 1) > 0.2:
        periods += 1
    first_corrected = min(j for j in range(N) if offset + j * T_OUT > delay)
    return periods * T_REF + offset + first_corrected * T_OUT - STEP + STEP * (1 - (1 - beta) ** (periods + 1))


@pytest.mark.parametrize("beta", [1.0, 1.04, 0.9, 0.75, 0.5])
def test_known_answer(beta):
    base, twin, at = runs(beta)
    settling, unsettled, final, before = lock.twin_settling(base, twin, at, STEP, N)
    print(f"beta {beta}: settling {settling * 1e9:.3f} ns against {expected(beta) * 1e9:.3f} ns, final "
          f"{final * 1e12:.2f} ps, before the step {before:.3g}")
    assert before == 0.0
    assert settling == pytest.approx(expected(beta), abs=10e-12)
    assert final == pytest.approx(np.mean((twin - base)[-N:]), rel=1e-9)
    assert final == pytest.approx(STEP, rel=0.05)
    assert T_OUT - 20e-12 < settling - unsettled < T_OUT + STEP + 20e-12


@pytest.mark.parametrize("beta", [1.04, 0.9])
def test_the_bench_twin_length_gives_the_same_answer(beta):
    base, twin, at = runs(beta)
    stop = (STEP_PERIOD + loop.TWIN_AFTER) * N
    print(f"beta {beta}: twin cut to {loop.TWIN_AFTER} periods after the step")
    whole = lock.twin_settling(base, twin, at, STEP, N)
    cut = lock.twin_settling(base, twin[:stop], at, STEP, N)
    assert cut[0] == whole[0] == pytest.approx(expected(beta), abs=10e-12)


def test_both_benches_read_the_final_value_in_the_same_period():
    from gabilo import model_bench
    print(f"final value over period {loop.TWIN_AFTER} after the step in the loop bench, "
          f"{model_bench.TWIN_AFTER} in the model bench")
    assert loop.TWIN_AFTER == model_bench.TWIN_AFTER == lock.TWIN_AFTER


def test_beta_three_quarters_on_the_bench_twin_length():
    base, twin, at = runs(0.75)
    stop = (STEP_PERIOD + lock.TWIN_AFTER) * N
    settling, _, final, _ = lock.twin_settling(base, twin[:stop], at, STEP, N)
    # the last period holds one edge at 0.75 of the step and eleven at 0.9375, so the first corrected edge (0.75)
    # lies inside the band around that final value; the dither moves each edge by a few ps
    expected_final = STEP * (0.75 + 11 * 0.9375) / N
    first_corrected = 0.3e-9 + T_OUT + 0.75 * STEP - STEP
    print(f"beta 0.75: settling {settling * 1e9:.4f} ns against {first_corrected * 1e9:.4f} ns, final "
          f"{final * 1e12:.2f} ps against {expected_final * 1e12:.2f} ps")
    assert final == pytest.approx(expected_final, rel=1e-6)
    assert settling == pytest.approx(first_corrected, abs=10e-12)
    assert lock.twin_settling(base, twin, at, STEP, N)[0] > settling + T_REF / 2


def injections_of(delay=0.5e-9):
    """Injection times of runs(): delay after each reference edge, the step's share from STEP_PERIOD on."""
    refs = np.arange(PERIODS) * T_REF
    return refs + delay + np.where(np.arange(PERIODS) >= STEP_PERIOD, STEP, 0.0)


@pytest.mark.parametrize("beta", [1.04, 0.9, 0.75, 0.5])
def test_effective_beta_is_the_first_period_share(beta):
    base, twin, at = runs(beta)
    found = lock.effective_beta(base, twin, injections_of(), at, STEP, N)
    print(f"beta {beta}: effective beta {found:.4f}")
    assert found == pytest.approx(beta, abs=1e-6)


def test_effective_beta_of_a_step_back_and_of_a_response_the_wrong_way():
    base, twin, at = runs(0.75, step=-STEP)
    assert lock.effective_beta(base, twin, injections_of(), at, -STEP, N) == pytest.approx(0.75, abs=1e-6)
    base, twin, at = runs(0.75)
    assert lock.effective_beta(base, base - (twin - base), injections_of(), at, STEP, N) == pytest.approx(-0.75, abs=1e-6)


@pytest.mark.parametrize("case", ["no injection after", "short", "zero step", "nan"])
def test_effective_beta_of_missing_input_fails(case):
    base, twin, at = runs(0.9)
    injections, step = injections_of(), STEP
    if case == "no injection after":
        injections = injections[:STEP_PERIOD]
    elif case == "short":
        twin = twin[:STEP_PERIOD * N + 4]
    elif case == "zero step":
        step = 0.0
    elif case == "nan":
        injections = injections.copy()
        injections[-1] = np.nan
    with pytest.raises(MeasureError):
        lock.effective_beta(base, twin, injections, at, step, N)


def test_twin_apart_before_the_step_fails_the_settling():
    print("1 ps before the step is held, 1.5 ps fails")
    assert lock.twin_before_held(1e-12) == 1e-12
    assert lock.twin_before_held(-0.4e-12) == -0.4e-12
    for before in (1.5e-12, -2e-12, np.nan):
        with pytest.raises(MeasureError):
            lock.twin_before_held(before)


def test_a_twin_one_period_past_the_step_fails():
    base, twin, at = runs(1.04)
    with pytest.raises(MeasureError, match="edges after the step"):
        lock.twin_settling(base, twin[:(STEP_PERIOD + 1) * N], at, STEP, N)


def test_schedule_reads_inside_the_runs():
    print("balance over four periods of the spur window, code step after it, twin long enough for its final value")
    assert loop.SPUR_FIRST + 3 <= loop.BALANCE_LAST <= loop.SPUR_LAST
    assert loop.KICK_PERIOD + loop.STEP_LATENCY > loop.SPUR_LAST
    assert loop.TWIN_PERIODS - loop.STEP_PERIOD >= 2


def test_weaker_injection_settles_a_period_later():
    print("beta 0.5 needs one more period than beta 0.9 to come within a fifth of the step")
    fast = lock.twin_settling(*runs(0.9), STEP, N)[0]
    slow = lock.twin_settling(*runs(0.5), STEP, N)[0]
    assert slow - fast == pytest.approx(2 * T_REF, abs=20e-12)


def test_step_back_gives_the_same_time():
    forward = lock.twin_settling(*runs(0.9), STEP, N)[0]
    base, twin, at = runs(0.9, step=-STEP)
    assert lock.twin_settling(base, twin, at, -STEP, N)[0] == pytest.approx(forward + 0.2 * STEP, abs=1e-15)


def test_a_response_the_wrong_way_fails():
    base, twin, at = runs(0.9)
    with pytest.raises(MeasureError, match="not followed"):
        lock.twin_settling(base, base - (twin - base), at, STEP, N)


def test_runs_apart_before_the_step_show_it():
    base, twin, at = runs(0.9)
    twin[:5] += 1e-15
    assert lock.twin_settling(base, twin, at, STEP, N)[3] == pytest.approx(1e-15)


@pytest.mark.parametrize("case", ["empty", "short", "unsorted", "slip", "nan", "zero step", "after the end"])
def test_missing_or_garbled_input_fails(case):
    base, twin, at = runs(0.9)
    step = STEP
    if case == "empty":
        twin = np.array([])
    elif case == "short":
        twin = twin[:STEP_PERIOD * N + 3]
    elif case == "unsorted":
        twin = twin[::-1]
    elif case == "slip":
        twin = twin + np.where(np.arange(twin.size) > 60, T_OUT, 0.0)
    elif case == "nan":
        base = base.copy()
        base[4] = np.nan
    elif case == "zero step":
        step = 0.0
    elif case == "after the end":
        at = base[-1] + 1e-9
    with pytest.raises(MeasureError):
        lock.twin_settling(base, twin, at, step, N)


def test_lock_state_from_the_edge_after_each_injection():
    injections = np.arange(6) * T_REF + 0.24e-9
    edges = np.sort(np.concatenate([injections[:, None] + 0.3 * T_OUT + T_OUT * np.arange(N)]).ravel())
    assert lock.edge_fraction(injections, edges, T_OUT) == pytest.approx(0.3, abs=1e-9)
    edges_late = edges + 0.5 * T_OUT
    assert lock.edge_fraction(injections, edges_late, T_OUT) == pytest.approx(0.8, abs=1e-9)
    assert lock.same_state(0.3, 0.35) and lock.same_state(0.95, 0.05)
    assert not lock.same_state(0.3, 0.8) and not lock.same_state(0.8, 0.3)
    with pytest.raises(MeasureError):
        lock.edge_fraction(injections[3:], edges[:5], T_OUT)
    with pytest.raises(MeasureError):
        lock.edge_fraction([], edges, T_OUT)


def test_correction_pattern_and_its_tone():
    shape = lock.correction_pattern(N, 4, 4e-12)
    print("a ring 4 ps a period fast: edges walk 1/3 ps earlier each cycle from edge 4")
    assert shape[5] - shape[4] == pytest.approx(-4e-12 / N)
    assert shape[4] - shape[3] == pytest.approx(4e-12 * (N - 1) / N)
    assert shape.max() - shape.min() == pytest.approx(4e-12 * (N - 1) / N)
    assert np.sum(shape) == pytest.approx(0.0, abs=1e-24)
    assert lock.reference_tone(2 * shape) == pytest.approx(2 * lock.reference_tone(shape))
    sine = 1e-12 * np.cos(2 * np.pi * np.arange(N) / N)
    assert lock.reference_tone(sine) == pytest.approx(1e-12)
    assert lock.reference_tone(1e-12 * np.cos(4 * np.pi * np.arange(N) / N)) == pytest.approx(0.0, abs=1e-20)


def test_offset_side_picks_the_larger_tone_either_way():
    first = 2
    for sign in (1, -1):
        pattern = lock.correction_pattern(N, first, sign * 10e-12)
        side, tones = lock.offset_side(pattern, first, 4e-12)
        print(f"pattern of a ring {sign * 10} ps fast: side {side}, tones {tones[1] * 1e12:.2f} and {tones[-1] * 1e12:.2f} ps")
        assert side == sign
        assert tones[side] > tones[-side]


def test_first_edge_after_the_injections():
    edges = 0.1e-9 + T_OUT * np.arange(3 * N)
    injections = edges[[5, 5 + N, 5 + 2 * N]] - 0.05e-9
    assert lock.first_after(edges, injections, N) == 5
    with pytest.raises(MeasureError):
        lock.first_after(edges, [edges[-1] + 1e-9], N)


def test_only_an_unread_settling_leaves_the_bench_running():
    from gabilo import loop
    failures = ["settling: the twin ends -4.04 of the step from the base run", "code step: no edges"]
    assert loop.fatal_failures(failures) == ["code step: no edges"]
    assert loop.fatal_failures(failures[:1]) == []
    assert loop.fatal_failures(["TDC check: garbled"]) == ["TDC check: garbled"]
