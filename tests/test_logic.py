"""Logic bench parsers"""

import re

import pytest

from gabilo import logic

PASSING = """case slip: start
PASS slip: preset: preset reaches TRACK: after 10 periods, lock 1
PASS slip: late slip: lock cleared: after 3 periods, lol 1
case slip: checks = 2 failures = 0 error_case = 0 periods = 241
"""

FAILING = """case beyond_slow_ring: start
FAIL beyond_slow_ring: err rises: err 0 after 6000 periods
PASS beyond_slow_ring: lock never held on a wrong window for more than 16 periods: longest run 0 periods
case beyond_slow_ring: checks = 2 failures = 1 error_case = 0 periods = 6006
"""

TG = """tg N 12 T_g 1.1111 ns T_out/T_g 1.5000 DJpp 1.95 ps wander 0.55 ps rms mean delta +0.005 natural error +0.0106 %
tg N 8 T_g 0.9000 ns T_out/T_g 2.7778 DJpp 0.45 ps wander 0.45 ps rms mean delta +0.010 natural error -0.0026 %
"""


def test_case_summary_known_answer():
    print("parsing a passing and a failing case")
    assert logic.parse_case(PASSING) == {"name": "slip", "checks": 2, "failures": 0, "error_case": 0,
                                         "periods": 241}
    assert logic.parse_case(FAILING)["failures"] == 1


def test_case_summary_error_case():
    text = FAILING.replace("FAIL", "PASS").replace("failures = 1 error_case = 0", "failures = 0 error_case = 1")
    assert logic.parse_case(text)["error_case"] == 1


@pytest.mark.parametrize("text", [
    "case slip: start\n",
    PASSING.replace("checks = 2", "checks = two"),
    PASSING + PASSING,
    PASSING.replace("checks = 2", "checks = 0"),
    FAILING.replace("failures = 1", "failures = 0"),
    PASSING + "case slip: time-out after 12000 periods\n",
    "case nothing: unknown case\n" + PASSING,
])
def test_case_summary_garbled(text):
    print("parsing a garbled case output")
    with pytest.raises(logic.BenchError):
        logic.parse_case(text)


def test_tg_known_answer():
    rows = logic.parse_tg(TG)
    assert rows == [(12, pytest.approx(1.1111e-9), 1.95), (8, pytest.approx(0.9e-9), 0.45)]


def test_tg_garbled():
    with pytest.raises(logic.BenchError):
        logic.parse_tg("tg N 12 T_g 1.1111 ns T_out/T_g 1.5000 DJpp lots ps\n")


def test_worst_tg_in_both_orders():
    rows = [(8, 1e-9, 1.5), (8, 1.2e-9, 3.0), (12, 1e-9, 0.5)]
    for ordered in (rows, rows[::-1]):
        by_ratio, overall = logic.worst_tg(ordered)
        assert by_ratio == {8: 3.0, 12: 0.5}
        assert overall == 3.0


def test_worst_tg_empty():
    with pytest.raises(logic.BenchError):
        logic.worst_tg([])


def test_unknown_outputs():
    assert logic.parse_unknown("reset_tb: released\nunknown_outputs = 3\n") == 3
    for text in ("reset_tb: released\n", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_unknown(text)


def test_tg_points_cross_half_integers():
    print("checking the T_g grid against T_out/T_g = k/2")
    points = logic.tg_points(12)
    assert points[0] == pytest.approx(0.9e-9) and points[-1] == pytest.approx(1.2e-9)
    assert any(abs(20e-9 / 12 / point - 1.5) < 1e-5 for point in points)
    assert any(abs(20e-9 / 12 / point - 1.5 / 1.003) < 1e-5 for point in points)
    assert len(logic.tg_points(8)) == 4


def test_cases_are_unique():
    labels = [label for label, _ in logic.cases()]
    assert len(labels) == len(set(labels))
    assert sum(label.startswith("delay_") for label in labels) == 16


def test_bench_runs_a_preset_case(tmp_path):
    print("compiling the logic bench and running its preset case")
    compiled = tmp_path / "logic_tb.vvp"
    logic.compile_bench(logic.BENCH_SOURCES, compiled)
    label, text = logic.run_case(compiled, "preset", ["+case=preset"], tmp_path)
    summary = logic.parse_case(text)
    assert summary["name"] == "preset"
    assert summary["checks"] >= 5
    assert summary["failures"] == 0, text


CHECK_LINE = re.compile(r"CHECK difference (-?\d+) against (\d+) needed, step (\d+)/16 LSB, count difference (\d+)")


@pytest.fixture(scope="module")
def compiled_bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic_check")
    print("compiling the logic bench for the CHECK cases")
    logic.compile_bench(logic.BENCH_SOURCES, work / "logic_tb.vvp")
    return work


def run_named(work, name):
    print(f"running the {name} case")
    _, text = logic.run_case(work / "logic_tb.vvp", name, [f"+case={name}"], work)
    summary = logic.parse_case(text)
    assert summary["name"] == name
    assert summary["failures"] == 0, text
    return text, [tuple(int(value) for value in row) for row in CHECK_LINE.findall(text)]


def test_check_line_reads_a_known_line():
    line = "  period 3077: CHECK difference -20 against 48 needed, step 16/16 LSB, count difference 3, levels +-0.18 %"
    assert CHECK_LINE.findall(line) == [("-20", "48", "16", "3")]


def test_code_step_at_the_first_step(compiled_bench):
    text, _ = run_named(compiled_bench, "code_step")
    assert "PASS code_step: CHECK reads the first step of 6/16 LSB before any FINE" in text
    assert "PASS code_step: step_up of the first step speeds the ring by 6/16 LSB" in text


def test_check_passes_a_working_window(compiled_bench):
    _, differences = run_named(compiled_bench, "cold_n12")
    assert len(differences) == 1
    got, needed, step, count = differences[0]
    assert needed == step * count
    assert 4 <= count <= 6 and step == 66 // (count + 1)
    assert got > 2 * needed


@pytest.mark.parametrize("name, steps", [("gain_slow_n12", (16, 16)), ("gain_fast_n12", (5, 6))])
def test_derived_step_at_a_slow_and_a_fast_gain(compiled_bench, name, steps):
    text, differences = run_named(compiled_bench, name)
    assert len(differences) == 1
    got, needed, step, count = differences[0]
    assert steps[0] <= step <= steps[1]
    assert needed == step * count
    assert got > 2 * needed
    assert f"PASS {name}: each CHECK level within a third of the lock range" in text


@pytest.mark.parametrize("name", ["check_missed_n12", "check_missed_fast_n8"])
def test_check_refuses_a_missed_window(compiled_bench, name):
    _, differences = run_named(compiled_bench, name)
    assert len(differences) == 2
    assert all(got <= needed and needed == step * count for got, needed, step, count in differences)
