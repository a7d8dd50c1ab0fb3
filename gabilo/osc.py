"""Oscillator bench"""

import math
import os
import sys

import numpy as np

from gabilo import analog, deck, measure, ngspice

TARGETS = (400e6, 500e6, 600e6)
BANDS = tuple(range(16))
DRIVE_OHMS = 1000
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)

# frequency guesses that size the runs, outside every corner's band table
SLOWEST_HZ = 450e6
FASTEST_HZ = 1.8e9
BAND_SLOWDOWN = 0.2

# tuning pair
TUNING_SPAN = 8

# band change: 13 of 15 units released, at the middle code where BAND switches bands
DRIFT_FROM_BAND = 15
DRIFT_BAND = 2
DRIFT_CODE = 128
DRIFT_CHANGE = 100e-9
DRIFT_EARLY = 20e-9
DRIFT_LATE = 1e-6
DRIFT_WINDOW = 10e-9
DRIFT_WINDOW_STEP = 30e-12
DRIFT_STEP = 100e-12

# Newton tolerance of the band change run. The filtered lines sit behind 8 MOhm (vbn, vbp) and 200 kOhm
# (vfine), so the last Newton correction, left in their capacitors' charge at every step, walks them. At
# reltol = 1e-4 the walk still moved the extracted ring by about 0.05 % over 1 us at ff_cold. trtol rises by
# the factor by which reltol falls, which keeps the time steps close to those at 1e-4: 14 % more CPU,
# against 2.6 times as much with trtol at its default.
DRIFT_TOLERANCES = {"reltol": 1e-5, "trtol": 70}

# The ring's own start pulls the filtered lines (vfine by about -0.6 mV at ff_cold), and they recover with
# their filters' time constants, 0.2 to 0.3 us on vfine and 55 us on vbn and vbp, so the band change would
# fall inside that recovery. A short run of the start alone measures the pull, and the band change run starts
# each line that far above its operating point, so that the start leaves it settled as on a long-running ring.
DRIFT_START_STOP = 50e-9
DRIFT_START_WINDOWS = ((5e-9, 25e-9), (25e-9, 45e-9))
FILTERED_LINES = {"vfine": analog.DAC_FILTER_NODES, "vbn": ("vbn", "xbias.xrfilter_n.rb"),
                  "vbp": ("vbp", "xbias.xrfilter_p.rb")}


def table_runs():
    """Both ends of the code in every band."""
    return [(band, code) for band in BANDS for code in (0, 255)]


def timing(band):
    """Time step, start and stop of the measurement for one band of the table.

    The period is taken from the slowest guess, so that 1.5 periods settle and at least 3.5 are
    measured, and the step from the fastest, so that a period holds at least 40 steps."""
    period = (1 + BAND_SLOWDOWN * band) / SLOWEST_HZ
    step = (1 + BAND_SLOWDOWN * band) / FASTEST_HZ / 40
    start = 1.5 * period
    return step, start, start + 3.5 * period


def build_deck(setting, runs, title="Oscillator bench", prefix="run", change=None, marks=(), tolerances=None,
               probes=(), start=None):
    """One transient a run (band, code, step, stop), each from its own operating point.

    With change = (band_before, time), the deck holds one run, and its band bits switch from
    band_before to the run's band at that time. Marks are time points that the run must hit.
    tolerances, when given, set solver options such as reltol beside the defaults. Probes are
    further vectors written beside v(p2) and i(vring). start maps nodes to the volts that the
    operating point is held at; a start that holds p0 or n0 of the ring replaces its default start."""
    if change is not None and len(runs) != 1:
        raise ValueError("a deck with a band change holds exactly one run")
    lines = [f"* {title}, {setting.corner}", setting.includes(KIT_CELLS), ""]

    # supplies, the ring on its own so that its power can be read
    lines += [
        "Vdda vdda 0 {vdd}",
        "Vring vdda_ring 0 {vdd}",
    ]

    # blocks, out_buffer loaded as on the chip
    lines += [
        "Xbias vdda 0 vbp vbn bias",
        "Xring vdda_ring 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "Xbuffer vdda 0 p2 clk_out out_buffer",
        "Xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "Xsink clk_out 0 0 vdda vdda clk_sink sky130_fd_sc_hd__clkbuf_4",
        "Cw_clk_out clk_out 0 50f",
    ]

    # logic levels through the driver's resistance
    statics = [f"c{k}" for k in range(8)] + ["inj"] + ([f"band{k}" for k in range(4)] if change is None else [])
    for name in statics:
        lines.append(f"V{name} {name}_drive 0 0")
        lines.append(f"R{name} {name}_drive {name} {DRIVE_OHMS}")

    # band bits that switch with a 100 ps edge
    if change is not None:
        before, time = change
        after = runs[0][0]
        for k, (old, new) in enumerate(zip(reversed(deck.bits(before, 4)), reversed(deck.bits(after, 4)))):
            first, last = setting.vdd * old, setting.vdd * new
            lines.append(f"Vband{k} band{k}_drive 0 pwl(0 {first:g} {time:.6g} {first:g} {time + 100e-12:.6g} {last:g})")
            lines.append(f"Rband{k} band{k}_drive band{k} {DRIVE_OHMS}")

    # hit every mark, so that the step stays fine inside the measured windows
    if len(marks):
        corners = " ".join(f"{time:.6g} {0.001 * (index % 2):g}" for index, time in enumerate(marks))
        lines.append(f"Vmark mark 0 pwl({corners})")
        lines.append("Rmark mark 0 1k")

    # start the ring away from its balance point
    options = " ".join([deck.TRANSIENT_OPTIONS] + [f"{name}={value:g}" for name, value in (tolerances or {}).items()])
    lines.append("")
    if not {"xring.p0", "xring.n0"} & set(start or {}):
        lines.append(".ic v(xring.p0)={vdd} v(xring.n0)=0")
    if start:
        lines.append(".ic " + " ".join(f"v({node})={volts:.7g}" for node, volts in start.items()))
    lines += [options, "", ".control",
              "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]

    for index, (band, code, step, stop) in enumerate(runs):
        # set the code and the band
        levels = dict(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
        if change is None:
            levels.update(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
        for name, level in levels.items():
            lines.append(f"alter V{name} dc = {setting.vdd * level:g}")

        # run and keep the output
        lines.append(f"tran {step:.4g} {stop:.6g}")
        lines.append(f"wrdata {prefix}{index:02d}.txt {' '.join(('v(p2)', 'i(vring)') + tuple(probes))}")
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


def band_search(bands, target):
    """The band that ctrl's BAND state keeps for a target, from the table of all 16 bands.

    Successive approximation from band 0 (the fastest) keeps a bit while the band's middle, the
    centre of its fine range in log frequency, is still at or above the target. Of the band found
    and the next one, the one whose middle is nearer the target in frequency is kept."""
    target = float(target)
    if len(bands) != 16:
        raise measure.MeasureError(f"the band search needs all 16 bands, got {len(bands)}")
    if not math.isfinite(target) or target <= 0:
        raise measure.MeasureError(f"target must be a positive frequency, got {target!r}")
    middles = []
    for index, (low, high) in enumerate(bands):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise measure.MeasureError(f"band {index} must have 0 < f at code 0 < f at code 255, got {low!r}, {high!r}")
        middles.append(math.sqrt(low * high))

    # successive approximation, most significant bit first
    band = 0
    for bit in (8, 4, 2, 1):
        if middles[band | bit] >= target:
            band |= bit

    # keep the nearer of the two bracketing bands
    if band < 15 and abs(middles[band + 1] - target) < abs(middles[band] - target):
        band += 1
    return band


def margin_in(band_range, target):
    """Fine range left on the nearer side of the target in one band, in percent (negative outside)."""
    low, high = band_range
    position = (target - low) / (high - low)
    return 100.0 * min(position, 1.0 - position)


def tuning_code(band_range, target):
    """Code nearest the target in a band, interpolated linearly between code 0 and code 255."""
    low, high = band_range
    if not low < high:
        raise measure.MeasureError(f"band range {low!r} to {high!r} does not rise with the code")
    code = round(255 * (target - low) / (high - low))
    return min(255 - TUNING_SPAN, max(TUNING_SPAN, code))


def percent_per_lsb(f_low, f_high, codes):
    """Average tuning gain between two codes, in percent of frequency per LSB."""
    if codes <= 0:
        raise measure.MeasureError(f"the codes must be apart, got {codes}")
    if not (f_low > 0 and f_high > 0):
        raise measure.MeasureError(f"frequencies must be positive, got {f_low!r} and {f_high!r}")
    return 100.0 * math.log(f_high / f_low) / codes


def band_drift(t, v, level, change, early=DRIFT_EARLY, late=DRIFT_LATE, window=DRIFT_WINDOW):
    """Frequency over a short window early and late after a band change, and their difference in
    percent of the early one, signed (late above early is positive)."""
    end = change + late + window
    if len(t) < 2 or not np.isfinite(t[-1]) or t[-1] < end:
        raise measure.MeasureError(f"the run must reach {end:.6g} s to hold the late window")
    first = measure.frequency(t, v, level, change + early, change + early + window)
    second = measure.frequency(t, v, level, change + late, change + late + window)
    return first, second, 100.0 * (second - first) / first


def period_mean(t, ring, level, v, start, stop):
    """Mean of v over the whole ring periods between start and stop, and the middle of those periods."""
    if len(t) < 2 or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window [{start:.6g}, {stop:.6g}] is outside the run")
    edges = measure.crossings(t, ring, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"the ring completes fewer than 2 periods in [{start:.6g}, {stop:.6g}]")
    return mean_current(t, v, edges[0], edges[-1]), 0.5 * (edges[0] + edges[-1])


def start_pull(t, ring, level, v, windows=DRIFT_START_WINDOWS):
    """Step of a filtered line from its operating point to where the ring's start leaves it.

    The line's means over two windows are drawn back to t = 0, so that the part of its recovery that
    falls before the windows counts as pull."""
    if len(t) < 2 or t[0] != 0:
        raise measure.MeasureError("the start run must begin at its operating point, t = 0")
    (first, first_at), (second, second_at) = (period_mean(t, ring, level, v, *window) for window in windows)
    slope = (second - first) / (second_at - first_at)
    return first - slope * first_at - float(v[0])


def start_levels(data, level):
    """Operating point of every filtered line, raised by the pull that the ring's start will take off it."""
    missing = [name for name in ["time", "v(p2)"] + [f"v({line})" for line in FILTERED_LINES] if name not in data]
    if missing:
        raise measure.MeasureError(f"the start run has no vector {', '.join(missing)}")
    levels = {}
    for line, nodes in FILTERED_LINES.items():
        settled = float(data[f"v({line})"][0])
        pull = start_pull(data["time"], data["v(p2)"], level, data[f"v({line})"])
        print(f"osc: the start pulls {line} by {1e3 * pull:+.4f} mV from {1e3 * settled:.4f} mV", file=sys.stderr)
        levels.update(dict.fromkeys(nodes, settled - pull))
    return levels


def drift_marks(change=DRIFT_CHANGE, margin=2e-9):
    """Time points every DRIFT_WINDOW_STEP over both windows of the band change, with a margin."""
    spans = [(change + start - margin, change + start + DRIFT_WINDOW + margin) for start in (DRIFT_EARLY, DRIFT_LATE)]
    return np.concatenate([np.arange(low, high, DRIFT_WINDOW_STEP) for low, high in spans])


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def read_run(setting, name, start, stop):
    """Frequency and ring power of one run over a window."""
    data = measure.read_wrdata(setting.folder / f"{name}.txt", ["v(p2)", "i(vring)"])
    stop = min(stop, data["time"][-1])
    f = measure.frequency(data["time"], data["v(p2)"], setting.vdd / 2, start, stop)
    milliwatts = -1e3 * setting.vdd * mean_current(data["time"], data["i(vring)"], start, stop)
    return f, milliwatts, data


def drift():
    try:
        setting = deck.Setting()
        print(f"osc: band {DRIFT_FROM_BAND} to band {DRIFT_BAND} at code {DRIFT_CODE}, {setting.corner}", file=sys.stderr)
        band_change = (DRIFT_FROM_BAND, DRIFT_CHANGE)
        lines = [f"v({line})" for line in FILTERED_LINES]

        # measure the pull of the ring's start
        runs = [(DRIFT_BAND, DRIFT_CODE, DRIFT_STEP, DRIFT_START_STOP)]
        deck_text = build_deck(setting, runs, "Oscillator bench, ring start", "start", band_change, tolerances=DRIFT_TOLERANCES,
                               probes=lines)
        ngspice.run(deck_text, setting.folder, "osc_start")
        data = measure.read_wrdata(setting.folder / "start00.txt", ["v(p2)"] + lines)
        start = start_levels(data, setting.vdd / 2)

        # run the band change from the settled lines
        stop = DRIFT_CHANGE + DRIFT_LATE + DRIFT_WINDOW + 3e-9
        runs = [(DRIFT_BAND, DRIFT_CODE, DRIFT_STEP, stop)]
        deck_text = build_deck(setting, runs, "Oscillator bench, band change", "change", band_change, drift_marks(),
                               DRIFT_TOLERANCES, ("v(vfine)",), start)
        ngspice.run(deck_text, setting.folder, "osc_change")

        # compare the two windows
        data = measure.read_wrdata(setting.folder / "change00.txt", ["v(p2)", "v(vfine)"])
        early, late, change = band_drift(data["time"], data["v(p2)"], setting.vdd / 2, DRIFT_CHANGE)
        vfine = [period_mean(data["time"], data["v(p2)"], setting.vdd / 2, data["v(vfine)"], DRIFT_CHANGE + offset,
                             DRIFT_CHANGE + offset + DRIFT_WINDOW)[0] for offset in (DRIFT_EARLY, DRIFT_LATE)]
        print(f"osc: {early / 1e6:.4f} MHz at {DRIFT_EARLY * 1e9:.0f} ns, {late / 1e6:.4f} MHz at {DRIFT_LATE * 1e6:.0f} us, {cpu_seconds():.0f} CPU seconds",
              file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    print(f"band_drift_pct = {abs(change):.6g}")
    print(f"drift_signed_pct = {change:.6g}")
    print(f"drift_early_mhz = {early / 1e6:.8g}")
    print(f"drift_late_mhz = {late / 1e6:.8g}")
    print(f"drift_vfine_early_mv = {1e3 * vfine[0]:.7g}")
    print(f"drift_vfine_late_mv = {1e3 * vfine[1]:.7g}")
    return 0


def main():
    try:
        setting = deck.Setting()

        # run the band table
        table = table_runs()
        print(f"osc: {len(table)} band table runs at {setting.corner}", file=sys.stderr)
        runs = [(band, code, *timing(band)[::2]) for band, code in table]
        ngspice.run(build_deck(setting, runs), setting.folder, "osc")
        print(f"osc: band table done, {cpu_seconds():.0f} CPU seconds", file=sys.stderr)
        results, rows = {}, []
        for index, (band, code) in enumerate(table):
            _, start, stop = timing(band)
            f, milliwatts, _ = read_run(setting, f"run{index:02d}", start, stop)
            results[(band, code)] = f
            rows.append(f"{band:4d} {code:4d} {f / 1e6:9.1f} {milliwatts:7.3f}")

        # write the table
        text = "band code f_MHz ring_mW\n" + "\n".join(rows) + "\n"
        (setting.folder / "osc_table.txt").write_text(text)
        print(text, file=sys.stderr, end="")

        # margins in the bands that the search keeps, and ratios
        bands = band_table(results, BANDS)
        fine, bank, step = ratios(bands, BANDS)
        figures = {}
        for target in TARGETS:
            band = band_search(bands, target)
            best, _ = measure.band_margin(target, bands)
            figures[f"margin_{target / 1e6:.0f}_pct"] = margin_in(bands[band], target)
            figures[f"band_{target / 1e6:.0f}"] = band
            figures[f"best_margin_{target / 1e6:.0f}_pct"] = best
        figures.update(fine_ratio_min=fine, bank_ratio=bank, band_step_of_limit=step,
                       fmax_mhz=results[(0, 255)] / 1e6)

        # run the tuning pair near 600 MHz
        band = figures["band_600"]
        code = tuning_code(bands[band], 600e6)
        f_guess = 600e6
        pair_step = 1 / (50 * f_guess)
        pair_stop = 12 / f_guess
        runs = [(band, code - TUNING_SPAN, pair_step, pair_stop), (band, code + TUNING_SPAN, pair_step, pair_stop)]
        print(f"osc: tuning in band {band} at codes {code} +-{TUNING_SPAN}", file=sys.stderr)
        ngspice.run(build_deck(setting, runs, "Oscillator bench, tuning", "tuning"), setting.folder, "osc_tuning")
        low, power_low, _ = read_run(setting, "tuning00", 4 / f_guess, pair_stop)
        high, power_high, _ = read_run(setting, "tuning01", 4 / f_guess, pair_stop)
        print(f"osc: codes {code - TUNING_SPAN} and {code + TUNING_SPAN}: {low / 1e6:.2f} and {high / 1e6:.2f} MHz",
              file=sys.stderr)
        near = min(((low, power_low), (high, power_high)), key=lambda pair: abs(pair[0] - 600e6))
        figures.update(tuning_code=code, tuning_pct_per_lsb=percent_per_lsb(low, high, 2 * TUNING_SPAN),
                       ring_power_600_mw=near[1], ring_f_600_mhz=near[0] / 1e6)
        figures["cpu_s"] = cpu_seconds()
        print(f"osc: done, {figures['cpu_s']:.0f} CPU seconds", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["drift"]):
        sys.exit(f"usage: python -m gabilo.osc [drift], got {' '.join(sys.argv[1:])}")
    sys.exit(drift() if sys.argv[1:] == ["drift"] else main())
