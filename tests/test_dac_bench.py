"""dac testbench measurements"""
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_deck(tmp_path, netlist):
    # prepend corner and block
    title, body = BENCH.read_text().split("\n", 1)
    assert ".include" not in body, "bench includes its own files, which sign-off supplies"
    header = [title, ".param vdd=1.8", ".temp 25", ".option seed=1", f".include {netlist}"]
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    return deck


def run_bench(tmp_path, stand_in):
    # run on a known stand-in
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(stand_in)
    deck = write_deck(tmp_path, netlist)
    print("running", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and not match.group(1).startswith(("t_", "i_")):
            figures[match.group(1)] = float(match.group(2))
    return figures, output


def ladder(weights, pole_hz=1e6):
    # weighted sum of the bits, then one pole with the bench's 100 fF included
    terms = " + ".join(f"{weight} * u(v(c{bit}) - 0.9)" for bit, weight in enumerate(weights))
    resistance = 100e3
    capacitance = 1 / (2 * math.pi * resistance * pole_hz) - 100e-15
    return f"""* dac stand-in with known weights and pole
.subckt dac vdda vss c7 c6 c5 c4 c3 c2 c1 c0 vfine
Bsum sum vss V = 1.8 / 256 * ({terms})
Rfilter sum vfine {resistance}
Cfilter vfine vss {capacitance}
Rload vdda vss 18k
.ends
"""


BINARY = [1, 2, 4, 8, 16, 32, 64, 128]


def dnl_of(weights, pairs=((0, 1), (1, 2), (2, 3), (31, 32), (63, 64), (127, 128), (254, 255))):
    def level(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    lsb = (level(255) - level(0)) / 255
    return max(abs((level(b) - level(a)) / lsb - 1) for a, b in pairs)


def test_ideal_ladder_and_pole(tmp_path):
    figures, output = run_bench(tmp_path, ladder(BINARY))
    assert figures["vfine_0"] == pytest.approx(0, abs=1e-6), output
    assert figures["vfine_255"] == pytest.approx(1.8 * 255 / 256, abs=1e-4)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["pole_khz"] == pytest.approx(1000, rel=0.02)
    assert figures["power_uw"] == pytest.approx(180, rel=0.01)


def test_worst_dnl_at_msb(tmp_path):
    weights = BINARY[:7] + [128.5]
    figures, output = run_bench(tmp_path, ladder(weights))
    assert figures["dnl_max_lsb"] == pytest.approx(dnl_of(weights), abs=2e-3), output
    assert figures["dnl_max_lsb"] == pytest.approx(0.497, abs=0.01)


def test_worst_dnl_at_lsb(tmp_path):
    weights = [1.3] + BINARY[1:7] + [128.3]
    figures, output = run_bench(tmp_path, ladder(weights))
    assert figures["dnl_max_lsb"] == pytest.approx(dnl_of(weights), abs=2e-3), output
    assert figures["dnl_max_lsb"] == pytest.approx(0.30, abs=0.01)


def test_flat_output_is_reported(tmp_path):
    flat = """* dac stand-in with no output
.subckt dac vdda vss c7 c6 c5 c4 c3 c2 c1 c0 vfine
Rout vfine vss 1k
.ends
"""
    figures, output = run_bench(tmp_path, flat)
    assert "vfine does not rise from code 0 to code 255" in output
    assert "no vfine step response" in output
    assert "pole_khz" not in figures
