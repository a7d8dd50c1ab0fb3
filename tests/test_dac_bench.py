"""dac testbench measurements"""
import math

import pytest

import standin


def write_deck(tmp_path, netlist):
    return standin.write_deck(tmp_path, "dac.sp", netlist, "")


def run_deck(tmp_path, deck):
    return standin.run_deck(tmp_path, deck)


def run_bench(tmp_path, stand_in):
    return standin.run_bench(tmp_path, "dac.sp", stand_in, "")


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
