"""Gabilo behavioural model"""

import math
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/osdi/gabilo_osc.osdi"


class ModelError(Exception):
    pass


def compile_ring():
    """Compile the oscillator when its source is newer than the compiled model."""
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    source = ROOT / "model/gabilo_osc.va"
    if not OSDI.exists() or OSDI.stat().st_mtime < source.stat().st_mtime:
        subprocess.run(["openvaf", str(source), "-o", str(OSDI)], check=True, capture_output=True)


def phase_response(kinj, f, width, phases=64, periods=4, step=0.5e-12, edge=20e-12, gamp=0.2, kover=0.0):
    """Phase correction in periods after one pulse, for pulses at evenly spaced ring phases.

    The limit cycle of the Verilog-A ring is integrated by RK4 for every start phase at once."""
    if kinj < 0 or kover < 0 or f <= 0 or width <= 0:
        raise ModelError("phase_response needs a non-negative pull and overshoot and a positive frequency and width")
    w = 2 * math.pi * f
    start = np.arange(phases) / phases
    x, y = np.cos(2 * math.pi * start), np.sin(2 * math.pi * start)
    count = int(round(periods / f / step))

    def pull(t):
        return min(max(t / edge, 0.0), 1.0, max((width + edge - t) / edge, 0.0))

    def slope(t, x, y, m):
        r2 = x * x + y * y
        turn = w * (1 + m)
        return (-turn * y + gamp * w * (1 - r2) * x - kinj * w * pull(t) * x,
                turn * x + gamp * w * (1 - r2) * y,
                kover * w * pull(t) * x * y - 2 * gamp * w * m)

    # integrate all start phases together
    m = np.zeros_like(x)
    for n in range(count):
        t = n * step
        k1 = slope(t, x, y, m)
        k2 = slope(t + step / 2, *(state + step / 2 * rate for state, rate in zip((x, y, m), k1)))
        k3 = slope(t + step / 2, *(state + step / 2 * rate for state, rate in zip((x, y, m), k2)))
        k4 = slope(t + step, *(state + step * rate for state, rate in zip((x, y, m), k3)))
        x, y, m = (state + step / 6 * (a + 2 * b + 2 * c + d) for state, a, b, c, d in zip((x, y, m), k1, k2, k3, k4))

    # compare with the free-running phase
    free = 2 * math.pi * start + w * count * step
    shift = np.angle(np.exp(1j * (np.arctan2(y, x) - free))) / (2 * math.pi)
    return start, shift


def read_events(path):
    if not path.is_file():
        raise ModelError(f"{path} is missing, the block model did not run")
    edges, refs, injections, periods, samples, windows = [], [], [], [], [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "E":
            edges.append(int(fields[1]) * 1e-15)
        elif fields[0] == "R":
            refs.append(int(fields[1]) * 1e-15)
        elif fields[0] == "I":
            injections.append(int(fields[1]) * 1e-15)
        elif fields[0] == "W" and fields[2] in "01" and fields[3] in "01":
            windows.append((int(fields[1]) * 1e-15, int(fields[2]), int(fields[3])))
        elif fields[0] == "H":
            samples.append((int(fields[1]) * 1e-15, int(fields[2])))
        elif fields[0] == "C":
            periods.append([int(fields[1]) * 1e-15] + [int(f) for f in fields[2:]])
    return {"edges": np.array(edges), "refs": np.array(refs), "injections": np.array(injections),
            "periods": np.array(periods), "samples": samples, "windows": windows}


def window_difference(windows, refs):
    """Exact length of window A minus the following window B in each reference period, seconds.

    windows holds (time, en, sel) at each change of en, with sel as it stands when en falls."""
    difference = np.full(max(len(refs) - 1, 0), np.nan)
    opened = None
    lengths = {}
    for time, en, sel in windows:
        if en:
            opened = time
        elif opened is not None:
            k = int(np.searchsorted(refs, opened + 3e-9, side="right")) - 1
            lengths[(k, sel)] = time - opened
            opened = None
    for k in range(len(difference)):
        if (k, 1) in lengths and (k, 0) in lengths:
            difference[k] = lengths[(k, 1)] - lengths[(k, 0)]
    return difference


def cycles(edges, refs, first, last):
    return [int(np.sum((edges >= refs[k]) & (edges < refs[k + 1]))) for k in range(first, last)]
