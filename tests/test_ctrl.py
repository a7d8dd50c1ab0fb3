"""ctrl logic tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim_smoke.sp"
DECK_VVP = "CTRL_VVP"
VDD = 1.8

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def parse_figures(text, names):
    """Return the named meas results from ngspice output, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"figure {name} missing from the ngspice output")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {found[name]!r}") from None
    return figures


def run(command, cwd):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("ctrl")


def test_parse_known_answer():
    text = "fsm_track           =  7.000000e+00\nstep_rise1          =  1.200710e-07\n"
    figures = parse_figures(text, ["fsm_track", "step_rise1"])
    assert figures == {"fsm_track": 7.0, "step_rise1": 1.20071e-07}


def test_parse_missing_figure():
    with pytest.raises(ValueError, match="fsm_end missing"):
        parse_figures("fsm_track = 7\n", ["fsm_track", "fsm_end"])


def test_parse_garbled_figure():
    with pytest.raises(ValueError, match="not a number"):
        parse_figures("fsm_track = seven\n", ["fsm_track"])


@pytest.fixture(scope="module")
def bench_output(work):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = work / "ctrl_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/ctrl_tb.sv", ROOT / "rtl/ctrl.sv"], ROOT)
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", compiled], work)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_icarus_bench(bench_output):
    assert "FAIL" not in bench_output
    assert re.search(r"ctrl_tb: PASS, \d+ checks", bench_output), "bench did not report a pass"


DERIVED = re.compile(r"count difference (\d+) for ([\d.]+) predicted, derived step (\d+)/16 LSB")


def test_derived_step_follows_the_gain(bench_output):
    runs = [(int(read), float(predicted), int(step)) for read, predicted, step in DERIVED.findall(bench_output)]
    print("count difference, prediction and step of each cold start:", runs)
    assert len(runs) == 3
    slow, fast_n10, fast_n12 = runs
    assert slow[0] == 3 and slow[2] == 16
    assert 6 <= fast_n10[0] <= 10 and fast_n10[2] == 66 // (fast_n10[0] + 1)
    assert 8 <= fast_n12[0] <= 12 and fast_n12[2] == 66 // (fast_n12[0] + 1)
    assert fast_n12[2] < fast_n10[2] < slow[2]


def run_bench(logic, folder):
    compiled = folder / "ctrl_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/ctrl_tb.sv", logic], ROOT)
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", compiled], folder)
    assert result.returncode == 0, result.stderr
    return result.stdout


def patched_logic(fault, folder):
    assert shutil.which("patch"), "patch is not installed"
    copy = folder / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl/ctrl.sv", copy / "ctrl.sv")
    result = run(["patch", "-p1", "-i", ROOT / "tests/faults" / fault], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "ctrl.sv"


def test_icarus_bench_finds_a_swapped_delta(tmp_path):
    output = run_bench(patched_logic("ctrl_delta_sign.patch", tmp_path), tmp_path)
    print(output)
    assert "FAIL slow ring raises the accumulator" in output
    assert "FAIL delta of 37 and 30" in output
    assert "ctrl_tb: PASS" not in output


def test_cosim_smoke(work):
    assert shutil.which("ngspice"), "ngspice is not installed"
    compiled = work / "ctrl.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/ctrl_cosim.sv", ROOT / "rtl/ctrl.sv"], ROOT)
    assert result.returncode == 0, result.stderr

    # Point the deck at the logic compiled for this run
    deck = DECK.read_text()
    assert DECK_VVP in deck, "smoke deck no longer names the compiled logic"
    local = work / "ctrl_cosim_smoke.sp"
    local.write_text(deck.replace(DECK_VVP, str(compiled)))

    # Guard against a hung co-simulation; the run itself is bounded by its 300 ns transient
    result = run(["ngspice", "-b", local], work)
    (work / "ctrl_cosim_smoke.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

    figures = parse_figures(result.stdout, [
        "fsm_reset", "fsm_bias", "fsm_preset", "fsm_phase", "fsm_track", "fsm_end",
        "divrst_reset", "divrst_run", "injen_reset", "injen_track",
        "step_first", "step_gap", "step_extra", "step_track",
        "lock_phase", "lock_track", "lol_end", "err_end", "pw0_track",
        "code7_track", "code0_even", "code0_odd", "band0_track", "nsel1_track",
        "status_read", "rd_idle", "slverr_end",
        "step_rise1", "step_rise2", "step_fall2"])
    print(figures)

    # Check RESET, BIAS, PRESET, PHASE, TRACK
    states = [figures[name] for name in ("fsm_reset", "fsm_bias", "fsm_preset", "fsm_phase", "fsm_track", "fsm_end")]
    assert states == [0, 1, 10, 4, 7, 7]

    # Check the levels
    high = {"divrst_reset", "injen_track", "step_first", "step_extra", "lock_track", "pw0_track",
            "code7_track", "band0_track", "nsel1_track"}
    low = {"divrst_run", "injen_reset", "step_gap", "step_track", "lock_phase", "lol_end", "err_end",
           "slverr_end"}
    for name in high:
        assert figures[name] == pytest.approx(VDD, abs=0.01), name
    for name in low:
        assert figures[name] == pytest.approx(0.0, abs=0.01), name

    # Check the STATUS read: TRACK with lock, and prdata back at 0 after the transfer
    assert figures["status_read"] == pytest.approx(0x71, abs=0.01)
    assert figures["rd_idle"] == pytest.approx(0, abs=0.01)

    # Check that a fraction of one half alternates the code between 128 and 129
    assert abs(figures["code0_even"] - figures["code0_odd"]) == pytest.approx(VDD, abs=0.01)

    # Check the two steps: on falling edges at 260 and 280 ns, ending at 290 ns
    assert figures["step_rise1"] == pytest.approx(260e-9, abs=0.5e-9)
    assert figures["step_rise2"] == pytest.approx(280e-9, abs=0.5e-9)
    assert figures["step_fall2"] == pytest.approx(290e-9, abs=0.5e-9)
    output = result.stdout + result.stderr
    assert re.search(r"meas tran step_rise3 .* failed", output), "a third step was taken"


def unknown_outputs(text):
    """Return the count that the reset test prints as unknown_outputs = N."""
    counts = re.findall(r"^unknown_outputs = (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(counts)}")
    if not counts[0].isdigit():
        raise ValueError(f"unknown_outputs is not a count: {counts[0]!r}")
    return int(counts[0])


def run_reset_test(logic, folder):
    compiled = folder / "reset_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/reset_tb.sv", logic], ROOT)
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", compiled], folder)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return unknown_outputs(result.stdout)


def test_unknown_outputs_reads_the_count():
    assert unknown_outputs("reset_tb: released\nunknown_outputs = 3\n") == 3
    assert unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["reset_tb: released\n", "unknown_outputs = x\n",
                                  "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_unknown_outputs_rejects_garbled_text(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)


def test_reset_leaves_no_unknown_output(work):
    assert run_reset_test(ROOT / "rtl/ctrl.sv", work) == 0


def test_reset_test_finds_an_unreset_flag(tmp_path):
    assert run_reset_test(patched_logic("ctrl_lol_no_reset.patch", tmp_path), tmp_path) == 1


def test_reset_test_fails_without_the_logic(tmp_path):
    compiled = tmp_path / "reset_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/reset_tb.sv"], ROOT)
    assert result.returncode != 0


def test_yosys_elaborates_the_logic(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    script = "read_slang rtl/ctrl.sv --top ctrl; hierarchy -check -top ctrl; proc; check -assert"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "TMPDIR": "/tmp"})
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr


def test_verilator_lint_is_clean():
    assert shutil.which("verilator"), "verilator is not installed"
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "ctrl_cosim",
                  ROOT / "rtl/ctrl_cosim.sv", ROOT / "rtl/ctrl.sv"], ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
