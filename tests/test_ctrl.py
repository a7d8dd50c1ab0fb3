"""ctrl logic tests"""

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


def test_icarus_bench(work):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = work / "ctrl_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", compiled, ROOT / "rtl/ctrl_tb.sv", ROOT / "rtl/ctrl.sv"], ROOT)
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", compiled], work)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stdout
    assert re.search(r"ctrl_tb: PASS, \d+ checks", result.stdout), "bench did not report a pass"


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
        "fsm_reset", "fsm_preset", "fsm_phase", "fsm_track", "fsm_end",
        "divrst_reset", "divrst_run", "injen_reset", "injen_track",
        "step_first", "step_gap", "step_extra", "step_track",
        "lock_phase", "lock_track", "lol_end", "err_end",
        "code7_track", "code0_even", "code0_odd", "band0_track", "nsel0_track",
        "step_rise1", "step_rise2", "step_fall2"])
    print(figures)

    # Check RESET, PRESET, PHASE, TRACK
    assert [figures[name] for name in ("fsm_reset", "fsm_preset", "fsm_phase", "fsm_track", "fsm_end")] == [0, 10, 4, 7, 7]

    # Check the levels
    high = {"divrst_reset", "injen_track", "step_first", "step_extra", "lock_track",
            "code7_track", "band0_track", "nsel0_track"}
    low = {"divrst_run", "injen_reset", "step_gap", "step_track", "lock_phase", "lol_end", "err_end"}
    for name in high:
        assert figures[name] == pytest.approx(VDD, abs=0.01), name
    for name in low:
        assert figures[name] == pytest.approx(0.0, abs=0.01), name

    # Check that a fraction of one half alternates the code between 128 and 129
    assert abs(figures["code0_even"] - figures["code0_odd"]) == pytest.approx(VDD, abs=0.01)

    # Check the two steps: on falling edges at 120 and 140 ns, ending at 150 ns
    assert figures["step_rise1"] == pytest.approx(120e-9, abs=0.5e-9)
    assert figures["step_rise2"] == pytest.approx(140e-9, abs=0.5e-9)
    assert figures["step_fall2"] == pytest.approx(150e-9, abs=0.5e-9)
    output = result.stdout + result.stderr
    assert re.search(r"meas tran step_rise3 .* failed", output), "a third step was taken"
