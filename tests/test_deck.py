"""Deck files written by a run"""

from gabilo import deck


def test_outputs_of_a_control_section():
    text = "\n".join(["* title", ".control", "op", "write rest.raw", "print v(vfine) > dac_0.txt",
                      "tran 1n 2u", "wrdata loop_dac_step.txt v(vfine)", "  wrdata b.txt v(x)", ".endc", ".end"])
    assert deck.outputs(text) == ["b.txt", "dac_0.txt", "loop_dac_step.txt", "rest.raw"]
    assert deck.outputs("* no control section\n.end") == []


def test_transient_options_take_trap_on_klu():
    words = deck.TRANSIENT_OPTIONS.split()
    assert words[0] == ".option"
    assert {"method=trap", "klu"} <= set(words[1:])
