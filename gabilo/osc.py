"""Oscillator bench"""

import math
import sys

import numpy as np

from gabilo import deck, measure, ngspice

TARGETS = (400e6, 500e6, 600e6)
RUN_BANDS = (0, 1, 2, 3, 4, 5, 6, 7, 8, 15)
TUNING_BAND = 2
TUNING_CODES = (96, 128, 160, 192)
DRIVE_OHMS = 1000
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)


def runs():
    """Both ends of the code in the bands that can hold a target and in the slowest, then a tuning table."""
    table = [(band, code) for band in RUN_BANDS for code in (0, 255)]
    table += [(TUNING_BAND, code) for code in TUNING_CODES]
    return table


def timing(band):
    """Time step, start and stop of the measurement for one band.

    The slowest period is taken as 1.6 times the typical one at code 0, to cover ss_hot, so that
    1.5 periods settle and at least 3.5 are measured."""
    period = 1.6 * (1 + 0.21 * band) / 560e6
    step = 15e-12 if band < 3 else 20e-12
    start = 1.5 * period
    return step, start, start + 3.5 * period


def build_deck(setting, table):
    vdd = setting.vdd
    lines = [f"* Oscillator bench, {setting.corner}", setting.includes(KIT_CELLS), ""]

    # supplies, the ring on its own so that its power can be read
    lines += [
        "Vdda vdda 0 {vdd}",
        "Vring vdda_ring 0 {vdd}",
    ]

    # blocks as on the chip
    lines += [
        "Xbias vdda 0 vbp vbn bias",
        "Xring vdda_ring 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "Xbuffer vdda 0 p2 clk_out out_buffer",
        "Xdivider vdda 0 clk_out rst nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider",
        "Cin_miss miss 0 5f",
        "Xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "Xsink clk_out 0 0 vdda vdda clk_sink sky130_fd_sc_hd__clkbuf_4",
        "Cw_clk_out clk_out 0 50f",
    ]

    # static logic levels through the driver's resistance
    inputs = [f"c{k}" for k in range(8)] + [f"band{k}" for k in range(4)] + ["inj", "rst", "step", "nsel1", "nsel0"]
    for name in inputs:
        lines.append(f"V{name} {name}_drive 0 0")
        lines.append(f"R{name} {name}_drive {name} {DRIVE_OHMS}")

    # start the ring away from its balance point
    lines += ["", f".ic v(xring.p0)={vdd:g} v(xring.n0)=0", ".options method=trap", "", ".control",
              "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]

    # one tran a run, each from its own operating point
    for index, (band, code) in enumerate(table):
        levels = dict(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
        levels.update(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
        for name, level in levels.items():
            lines.append(f"alter V{name} dc = {vdd * level:g}")
        step, _, stop = timing(band)
        lines.append(f"tran {step:g} {stop:.3g}")
        lines.append(f"wrdata run{index:02d}.txt v(p2) i(vring)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mean_current(t, i, start, stop):
    """Average of a supply current over a window, weighted by time."""
    time = np.asarray(t, dtype=float)
    value = np.asarray(i, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("current and time must be 1-D arrays of equal length, at least 2 points")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("current holds non-finite values or time runs backwards")
    low, high = float(start), float(stop)
    if high <= low:
        raise measure.MeasureError(f"window [{low:.6g}, {high:.6g}] is empty")
    if low < time[0] or high > time[-1]:
        raise measure.MeasureError(f"window [{low:.6g}, {high:.6g}] is outside the data [{time[0]:.6g}, {time[-1]:.6g}]")
    grid = np.union1d(time[(time > low) & (time < high)], [low, high])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (high - low))


def band_table(results, numbers):
    """(f at code 0, f at code 255) for each listed band, from {(band, code): f}."""
    bands = []
    for band in numbers:
        missing = [code for code in (0, 255) if (band, code) not in results]
        if missing:
            raise measure.MeasureError(f"band {band} has no run at code {missing[0]}")
        bands.append((results[(band, 0)], results[(band, 255)]))
    return bands


def ratios(bands, numbers):
    """Smallest fine ratio, bank ratio of the first and last band, and the largest step between
    neighbouring bands in log frequency as a fraction of 0.6 ln(fine ratio) of the slower one."""
    fine = [high / low for low, high in bands]
    if min(fine) <= 1:
        worst = numbers[int(np.argmin(fine))]
        raise measure.MeasureError(f"band {worst} does not speed up from code 0 to code 255")
    bank = bands[0][1] / bands[-1][1]
    steps = [math.log(bands[k][0] / bands[k + 1][0]) / (0.6 * math.log(fine[k + 1]))
             for k in range(len(bands) - 1) if numbers[k + 1] == numbers[k] + 1]
    if not steps:
        raise measure.MeasureError("no two neighbouring bands were run")
    return min(fine), bank, max(steps)


def main():
    try:
        setting = deck.Setting()
        table = runs()
        print(f"osc: {len(table)} runs at {setting.corner} in one ngspice process", file=sys.stderr)
        ngspice.run(build_deck(setting, table), setting.folder, "osc")

        # read each run
        results, power = {}, {}
        rows = []
        for index, (band, code) in enumerate(table):
            data = measure.read_wrdata(setting.folder / f"run{index:02d}.txt", ["v(p2)", "i(vring)"])
            _, start, stop = timing(band)
            stop = min(stop, data["time"][-1])
            f = measure.frequency(data["time"], data["v(p2)"], setting.vdd / 2, start, stop)
            milliwatts = -1e3 * setting.vdd * mean_current(data["time"], data["i(vring)"], start, stop)
            results[(band, code)] = f
            power[(band, code)] = milliwatts
            rows.append(f"{band:4d} {code:4d} {f / 1e6:9.1f} {milliwatts:7.3f}")

        # write the table
        text = "band code f_MHz ring_mW\n" + "\n".join(rows) + "\n"
        (setting.folder / "osc_table.txt").write_text(text)
        print(text, file=sys.stderr, end="")

        # margins and ratios
        bands = band_table(results, RUN_BANDS)
        fine, bank, step = ratios(bands, RUN_BANDS)
        figures = {}
        for target in TARGETS:
            margin, band = measure.band_margin(target / 1e6, [(low / 1e6, high / 1e6) for low, high in bands])
            figures[f"margin_{target / 1e6:.0f}_pct"] = margin
            figures[f"band_{target / 1e6:.0f}"] = RUN_BANDS[band]
        nearest = min(power, key=lambda run: abs(results[run] - 600e6))
        figures.update(fine_ratio_min=fine, bank_ratio=bank, band_step_of_limit=step,
                       ring_power_600_mw=power[nearest], ring_f_600_mhz=results[nearest] / 1e6)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
