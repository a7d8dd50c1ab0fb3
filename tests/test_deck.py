"""Deck files written by a run"""

import io
import types

import pytest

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


def test_echo_copies_every_write_to_the_log(tmp_path):
    stream = io.StringIO()
    echo = deck.Echo(stream, tmp_path / "progress.log")
    echo.write("loop: first\n")
    echo.write("loop: second\n")
    assert stream.getvalue() == "loop: first\nloop: second\n"
    assert (tmp_path / "progress.log").read_text() == "loop: first\nloop: second\n"
    assert echo.getvalue() == stream.getvalue()


def test_echo_progress_appends_and_wraps_once(tmp_path, monkeypatch):
    (tmp_path / "progress.log").write_text("model: earlier\n")
    monkeypatch.setattr(deck.sys, "stderr", io.StringIO())
    setting = types.SimpleNamespace(folder=tmp_path)
    path = deck.echo_progress(setting)
    deck.echo_progress(setting)
    print("loop: now", file=deck.sys.stderr)
    assert path.read_text() == "model: earlier\nloop: now\n"


def test_echo_progress_needs_its_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.Echo(io.StringIO(), tmp_path / "missing" / "progress.log")
