"""ngspice runner and log parsing"""

import os
import stat

import pytest

from gabilo.measure import read_wrdata
from gabilo.ngspice import SimulationError, errors, measures, require, run

DIVIDER = """two-resistor divider
V1 in 0 DC 1.8 PULSE(0 1.8 1n 100p 100p 5n 10n)
R1 in out 2k
R2 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 10n
meas tran vout FIND v(out) AT=5n
meas tran vnever WHEN v(out)=1.5 RISE=1
wrdata divider.txt v(out) v(in)
.endc
.end
"""

# lines as ngspice-45 writes them
GOOD_LOG = """
Circuit: error budget deck

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: Value of resistor r2 is too small, set to 1.000000e-12
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: Transient op finished successfully

No. of Data Rows : 1038

vmax                =  4.918899e-01 at=  7.101000e-09
trise               =  6.931100e-10 targ=  1.855542e-09 trig=  1.162432e-09
error_ps = 1.250000e+00
x = 3.000000e+00
Total analysis time (seconds) = 0.0057551
Stack = 0 bytes.
"""

FAILED_MEASURE_LOG = GOOD_LOG + """
Error: measure  tbad  when(WHEN) : out of interval
 .meas tran tbad when v(out)=5 rise=1 failed!
Warning from checkvalid: vector tstale is not available or has zero length.
 meas tran tstale when v(out)=5 rise=1 failed!
tstale = 2.000000e-09
"""


def fake_ngspice(folder, monkeypatch, log, code):
    # put a stand-in ngspice first on PATH that prints a canned log
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    (folder / "bin" / "canned.log").write_text(log)
    script.write_text(f"#!/bin/sh\ncat '{folder / 'bin' / 'canned.log'}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")


def test_divider_runs_in_ngspice(tmp_path):
    log = run(DIVIDER, tmp_path, "divider", allow_failed_measures=True)
    found = measures(log)
    print(f"vout {found['vout']:.6f} V")
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() == log
    assert found["vout"] == pytest.approx(0.6, rel=1e-6)
    assert "vnever" not in found
    with pytest.raises(SimulationError, match="vnever"):
        require(found, ["vout", "vnever"])

    # read the waveform back
    data = read_wrdata(tmp_path / "divider.txt", ["v(out)", "V(IN)"])
    assert max(data["v(out)"]) == pytest.approx(0.6, rel=1e-6)
    assert max(data["V(IN)"]) == pytest.approx(1.8, rel=1e-6)


def test_measures_parses_meas_and_print_lines():
    found = measures(GOOD_LOG)
    assert found == {"vmax": pytest.approx(0.4918899), "trise": pytest.approx(6.9311e-10),
                     "error_ps": pytest.approx(1.25), "x": pytest.approx(3.0)}
    assert require(found, ["VMAX", "x"]) == {"VMAX": pytest.approx(0.4918899), "x": pytest.approx(3.0)}


def test_failed_measure_is_absent_even_when_printed_later():
    found = measures(FAILED_MEASURE_LOG)
    assert "tbad" not in found
    assert "tstale" not in found
    with pytest.raises(SimulationError, match="tbad, tstale"):
        require(found, ["vmax", "tbad", "tstale"])


def test_harmless_warnings_are_not_errors():
    assert errors(GOOD_LOG) == []
    assert errors(FAILED_MEASURE_LOG, allow_failed_measures=True) == []


STEPPING = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xring.net_69_225_75_47
"""


def test_singular_matrix_inside_a_completed_stepping_is_dropped():
    assert errors(STEPPING + "Note: Source stepping completed\n" + GOOD_LOG) == []


def test_singular_matrix_inside_a_stepping_that_never_completes_is_kept():
    found = errors(STEPPING + GOOD_LOG)
    assert found == ["Warning: singular matrix:  check node xring.net_69_225_75_47"]


def test_singular_matrix_after_a_completed_stepping_is_kept():
    line = "Warning: singular matrix:  check node b"
    assert errors(STEPPING + "Note: Source stepping completed\n" + line + "\n") == [line]


@pytest.mark.parametrize("line", [
    "Error: Could not find include file /nonexistent/file.spice",
    "ERROR: fatal error in ngspice, exit(1)",
    "Warning: singular matrix:  check node b",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node out",
    "Error: no such vector nonode",
    " .meas tran tbad when v(out)=5 rise=1 failed!",
    "run simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "no simulations run!",
])
def test_error_lines_are_found(line):
    assert errors(GOOD_LOG + line + "\n") == [line.strip()]


def test_run_raises_on_exit_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: unknown subckt: x1 in 0 nosuch\n", 1)
    with pytest.raises(SimulationError, match=r"code 1 on .*bench\.sp(.|\n)*unknown subckt"):
        run("bench\n.end\n", tmp_path / "run", "bench")


def test_run_raises_on_error_lines(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, GOOD_LOG + "Warning: singular matrix:  check node b\n", 0)
    with pytest.raises(SimulationError, match=r"bench\.sp(.|\n)*singular matrix"):
        run("bench\n.end\n", tmp_path / "run", "bench")


def test_run_raises_on_failed_measure_unless_allowed(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, FAILED_MEASURE_LOG, 0)
    with pytest.raises(SimulationError, match="tbad"):
        run("bench\n.end\n", tmp_path / "run", "bench")
    assert run("bench\n.end\n", tmp_path / "run", "bench", allow_failed_measures=True) == FAILED_MEASURE_LOG


def test_run_raises_when_nothing_was_simulated(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: bench\nNote: No compatibility mode selected!\n", 0)
    with pytest.raises(SimulationError, match="simulated nothing"):
        run("bench\n.end\n", tmp_path / "run", "bench")
