"""out_buffer testbench measurements"""

import pytest

import standin

# A capacitor stands in for the kit clock buffer on out, so the test loads no kit model.
KIT_STAND_INS = """* kit cell stand-ins
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
Cinput A VGND 2.4f
Rout X VGND 100k
.ends
"""


def write_deck(tmp_path, netlist):
    return standin.write_deck(tmp_path, "out_buffer.sp", netlist, KIT_STAND_INS)


def run_deck(tmp_path, deck):
    return standin.run_deck(tmp_path, deck)


def run_bench(tmp_path, stand_in):
    return standin.run_bench(tmp_path, "out_buffer.sp", stand_in, KIT_STAND_INS)


def buffer(sense):
    # threshold at half supply, then 100 ps of ideal delay into a matched line
    level = "u(v(in) - v(vdda) / 2)" if sense > 0 else "u(v(vdda) / 2 - v(in))"
    return f"""* out_buffer stand-in with a known duty and delay
.subckt out_buffer vdda vss in out
Bsharp sharp vss V = v(vdda) * {level}
Rsmooth sharp soft 1k
Csmooth soft vss 5f
Esoft drive vss soft vss 1
Tdelay drive vss far vss Z0=50 TD=100p
Rmatch far vss 50
Eout out vss far vss 1
Rload vdda vss 18k
.ends
"""


def test_known_duty_delay_and_power(tmp_path):
    figures, output = run_bench(tmp_path, buffer(+1))
    for mhz in (400, 500, 600):
        assert figures[f"duty_{mhz}_pct"] == pytest.approx(45.0, abs=0.3), output
    assert figures["delay_ps"] == pytest.approx(100 + 3.5, abs=3.0)
    assert figures["power_uw"] == pytest.approx(180, rel=0.01)


def test_inverted_output_reads_the_complement(tmp_path):
    figures, output = run_bench(tmp_path, buffer(-1))
    for mhz in (400, 500, 600):
        assert figures[f"duty_{mhz}_pct"] == pytest.approx(55.0, abs=0.3), output


def test_stuck_output_is_reported(tmp_path):
    stuck = """* out_buffer stand-in stuck low
.subckt out_buffer vdda vss in out
Rout out vss 1k
.ends
"""
    figures, output = run_bench(tmp_path, stuck)
    assert not any(name.startswith("duty_") for name in figures)
    assert "no settled out edges at 400 MHz" in output
    assert "no delay from in to out" in output
