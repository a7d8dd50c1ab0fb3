"""Spur at the held residual and the model's agreement"""

import math

import pytest

from gabilo import loop


def spur_run(advance, quantum=50.0):
    return {"mean_advance_quanta": advance, "quantum_ps": quantum, "spur_dbc": -40.0, "spur_dj_gap_db": 1.0,
            "djpp_ps": 9.0}


@pytest.mark.parametrize("advance, side, residual, stands", [
    (0.12, 1, 6.0, 1), (0.06, 1, 3.0, 0), (-0.12, 1, -6.0, 0), (-0.12, -1, -6.0, 1), (0.12, -1, 6.0, 0),
    (0.08, 1, 4.0, 1)])
def test_held_residual_and_its_side(advance, side, residual, stands):
    found = loop.held_figures(spur_run(advance), side)
    print(f"advance {advance:+.2f} quanta of 50 ps, worse side {side:+d}: {found}")
    assert found["residual_held_ps"] == pytest.approx(residual)
    assert found["residual_side"] == (1 if residual > 0 else -1)
    assert found["spur_stands"] == stands


def test_unreadable_balance_gives_no_standing_spur():
    for figures in (spur_run(math.nan), {"spur_dbc": -40.0}, spur_run(0.1, quantum=0.0)):
        assert loop.held_figures(figures, 1) == {"spur_stands": 0}


def test_withheld_spur_leaves_the_other_figures():
    figures = spur_run(0.02)
    loop.withhold_spur(figures)
    print(f"after withholding: {sorted(figures)}")
    assert "spur_dbc" not in figures
    assert figures["spur_unheld_dbc"] == -40.0
    assert figures["djpp_ps"] == 9.0 and figures["spur_dj_gap_db"] == 1.0


def test_offset_aims_beyond_the_balance_tolerance():
    quantum = 108e-12
    aim = loop.OFFSET + loop.ADVANCE_LIMIT * quantum
    print(f"aim {aim * 1e12:.2f} ps a period at a quantum of {quantum * 1e12:.0f} ps")
    assert aim - loop.ADVANCE_LIMIT * quantum == pytest.approx(loop.OFFSET)
    assert loop.SPUR_TRIES == 2


@pytest.mark.parametrize("transistors, model, expected", [
    ({"effective_beta": 1.04, "code_step_ps": 5.0, "settling_ns": 1.0},
     {"effective_beta": 0.936, "code_step_ps": 6.0, "settling_ns": 1.1}, (10.0, 20.0, 10.0)),
    ({"effective_beta": 0.936, "code_step_ps": 6.0, "settling_ns": 1.1},
     {"effective_beta": 1.04, "code_step_ps": 5.0, "settling_ns": 1.0}, (100 * 0.104 / 0.936, 100 / 6, 100 * 0.1 / 1.1))])
def test_model_agreement_in_both_orders(transistors, model, expected):
    found = loop.model_agreement(transistors, model)
    print(f"transistors {transistors}, model {model}: {found}")
    assert found["effective_beta_error_pct"] == pytest.approx(expected[0])
    assert found["step_correction_error_pct"] == pytest.approx(expected[1])
    assert found["settling_error_pct"] == pytest.approx(expected[2])


def test_a_step_the_wrong_way_in_the_model_disagrees():
    found = loop.model_agreement({"code_step_ps": 5.0}, {"code_step_ps": -5.0})
    assert found["step_correction_error_pct"] == pytest.approx(200.0)


def test_missing_figures_give_no_agreement():
    assert loop.model_agreement({"effective_beta": 1.0}, {}) == {}
    assert loop.model_agreement({}, {"code_step_ps": 5.0}) == {}
    assert loop.model_agreement({"code_step_ps": 0.0}, {"code_step_ps": 5.0}) == {}
