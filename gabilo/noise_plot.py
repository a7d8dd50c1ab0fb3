"""Phase noise plot"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("total", "ring_free-running", "ring", "bias", "fine_path", "pulse_gen", "tdc", "reference")
LABELS = {"ring_free-running": "ring, free-running", "fine_path": "fine path"}


def read_spectra(path):
    """Header facts, jitter figures and the columns of a noise_spectra.txt."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"noise_plot: {path} not found; run the noise budget first")
    lines = path.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    jitter = {}
    for note in notes:
        if note.startswith("jitter_ps "):
            jitter = dict((key, float(value)) for key, value in (item.split("=") for item in note.split()[1:]))
    names = next(line for line in lines if line.startswith("frequency")).split()
    data = np.loadtxt([line for line in lines if line and not line.startswith(("#", "frequency"))], ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SystemExit(f"noise_plot: {path} has {data.shape[1]} columns for {len(names)} names or a non-finite value")
    return notes, jitter, dict(zip(names, data.T))


def plot(source, target):
    notes, jitter, columns = read_spectra(source)
    run = next((note[4:] for note in notes if note.startswith("run ")), "run not recorded")
    print(f"noise_plot: {source} -> {target}")

    # draw each source with its integrated jitter
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in SOURCES:
        if name not in columns:
            continue
        label = LABELS.get(name, name)
        if name in jitter:
            label += f", {jitter[name]:.2f} ps"
        style = {"color": "black", "linewidth": 3, "alpha": 0.35} if name == "total" else {}
        if name == "ring_free-running":
            style = {"color": "grey", "linestyle": ":"}
        axes.semilogx(columns["frequency"], columns[name], label=label, **style)

    # mark the band and say what made the figure
    axes.axvspan(1e3, 1e4, color="0.92")
    axes.set_xlim(1e3, columns["frequency"][-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Gabilo phase noise by source, 600 MHz, tt (estimate)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, f"Estimate from simulated sensitivities, ring core extracted, other blocks schematic. {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"noise_plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m gabilo.noise_plot RUN/noise_spectra.txt OUT.png")
    plot(sys.argv[1], sys.argv[2])
