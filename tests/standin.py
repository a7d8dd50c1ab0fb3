"""Block decks run on stand-in blocks"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_deck(tmp_path, bench, netlist, extra=""):
    # prepend what sign-off supplies: corner, block and kit stand-ins
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    assert ".include" not in body, "bench includes its own files, which sign-off supplies"
    header = [title, ".param vdd=1.8", ".temp 25", ".option seed=1", f".include {netlist}", extra]
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    return deck


def run_deck(tmp_path, deck):
    print("running", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def run_bench(tmp_path, bench, stand_in, extra="", helpers=("t_", "i_", "v_")):
    # run on a known stand-in, keeping only the bench's figures
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(stand_in)
    output = run_deck(tmp_path, write_deck(tmp_path, bench, netlist, extra))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and not match.group(1).startswith(helpers):
            figures[match.group(1)] = float(match.group(2))
    return figures, output
