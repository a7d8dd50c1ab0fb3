"""Deck parts shared by the command benches"""

import hashlib
import os
import pathlib
import re
import resource
import sys
import threading

from gabilo import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# KLU solves the transistor decks in about 60 % of the default sparse solver's CPU, its edges within about 1 ps.
# It gives wrong .noise densities, so a .noise deck keeps the default.
TRANSIENT_OPTIONS = ".option method=trap klu"


class Setting:
    """The corner and files that signoff hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise ngspice.SimulationError(f"the bench needs {', '.join(missing)} in its environment")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ngspice.SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self, kit_cells=()):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if kit_cells:
            # name the file by its cells and replace it whole, because two runs of one bench may share the folder
            path = self.folder / f"kit_cells_{hashlib.sha1(' '.join(kit_cells).encode()).hexdigest()[:8]}.spice"
            scratch = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
            scratch.write_text(kit_subcircuits(kit_cells))
            scratch.replace(path)
            lines.append(f".include {path}")
        return "\n".join(lines)


def kit_subcircuits(names):
    """The kit's standard-cell subcircuits of these names, copied out of its library at run time."""
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*", text)
        if not match:
            raise ngspice.SimulationError(f"the kit has no standard cell {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def level(name, node, high, vdd, resistance="1k"):
    """A static logic level driven through a source resistance."""
    volts = vdd if high else 0.0
    return f"V{name} {node}_drv 0 dc {volts:.4f}\nR{name} {node}_drv {node} {resistance}"


def bits(value, width):
    """The bits of value, most significant first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in reversed(range(width))]


OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)|>\s*(\S+)\s*$", re.MULTILINE)


def outputs(text):
    """Files that a deck's control section writes."""
    return sorted({first or second for first, second in OUTPUT.findall(text)})


def run(text, folder, name, **options):
    """Run a deck after removing the files it writes, so that a file left by an earlier run is never read
    as this run's."""
    folder = pathlib.Path(folder)
    for output in outputs(text):
        (folder / output).unlink(missing_ok=True)
    return ngspice.run(text, folder, name, **options)


def cpu_minutes():
    """CPU minutes of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


class Echo:
    """A text stream that also appends every write to a log file, flushed at once."""

    def __init__(self, stream, path):
        self.stream = stream
        self.log = open(path, "a", buffering=1)

    def write(self, text):
        self.log.write(text)
        self.log.flush()
        return self.stream.write(text)

    def flush(self):
        self.log.flush()
        self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def echo_progress(setting, name="progress.log"):
    """Copy this process's progress on stderr into the run folder as it is written.

    signoff hands on a bench's output only when the bench ends, so a long bench is followed through this file
    (make loop tails it)."""
    if not isinstance(sys.stderr, Echo):
        sys.stderr = Echo(sys.stderr, setting.folder / name)
    return setting.folder / name
