"""pulse_gen testbench measurements"""

import pytest

import standin

# A capacitor stands in for the kit nfet gate on inj, so the test loads no kit model.
KIT_STAND_INS = """* kit device stand-ins
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
Cgate g s 3f
.ends
"""


def write_deck(tmp_path, netlist):
    return standin.write_deck(tmp_path, "pulse_gen.sp", netlist, KIT_STAND_INS)


def run_deck(tmp_path, deck):
    return standin.run_deck(tmp_path, deck)


def run_bench(tmp_path, stand_in):
    return standin.run_bench(tmp_path, "pulse_gen.sp", stand_in, KIT_STAND_INS)


def pulses(widths_ps, skip=()):
    # inj pulses whose half-swing points are 200 ps after ref and widths_ps apart
    points = ["0 0"]
    for code, width in enumerate(widths_ps):
        if code in skip:
            continue
        start = 2.05e-9 + 200e-12 + code * 20e-9
        end = start + width * 1e-12
        points += [f"{start - 10e-12:.6e} 0", f"{start + 10e-12:.6e} 1.8",
                   f"{end - 10e-12:.6e} 1.8", f"{end + 10e-12:.6e} 0"]
    return " ".join(points)


def stand_in(widths_ps, skip=()):
    return f"""* pulse_gen stand-in with known widths
.subckt pulse_gen vdda vss ref inj_en pw2 pw1 pw0 inj clk
Vinj inj vss PWL({pulses(widths_ps, skip)})
Vclk clk vss PULSE(0 1.8 2.1n 100p 100p 9.9n 20n)
Rload vdda vss 18k
.ends
"""


def test_known_widths_and_delays(tmp_path):
    widths = [50 + 25 * code for code in range(8)]
    figures, output = run_bench(tmp_path, stand_in(widths))
    for code, width in enumerate(widths):
        assert figures[f"pw{code}_ps"] == pytest.approx(width, abs=1.0), output
    assert figures["ref_inj_ps"] == pytest.approx(200, abs=1.0)
    assert figures["ref_clk_ps"] == pytest.approx(100, abs=1.0)
    assert figures["power_uw"] == pytest.approx(180, rel=0.01)


def test_missing_pulse_is_reported(tmp_path):
    widths = [50 + 25 * code for code in range(8)]
    figures, output = run_bench(tmp_path, stand_in(widths, skip=(3,)))
    assert "pw3_ps" not in figures
    assert "no inj pulse at pw code 3" in output
    assert figures["pw4_ps"] == pytest.approx(150, abs=1.0)


def test_missing_first_pulse_gives_no_delay(tmp_path):
    widths = [50 + 25 * code for code in range(8)]
    figures, output = run_bench(tmp_path, stand_in(widths, skip=(0,)))
    assert "pw0_ps" not in figures
    assert "ref_inj_ps" not in figures
    assert "no inj pulse after the first ref edge" in output
    assert figures["pw1_ps"] == pytest.approx(75, abs=1.0)


def test_missing_netlist_fails(tmp_path):
    output = run_deck(tmp_path, write_deck(tmp_path, tmp_path / "absent.spice"))
    assert "pw0_ps =" not in output
    assert "rror" in output
