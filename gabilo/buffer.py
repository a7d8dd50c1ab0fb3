"""Buffer duty bench"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from gabilo import analog, deck, measure, ngspice

TARGETS_MHZ = (400, 500, 600)
RATIOS = {400: (0, 0), 500: (0, 1), 600: (1, 0)}
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)
LOGIC_LOADS = {"hit": "5f", "div_out": "5f", "s5": "5f", "s4": "5f", "s3": "5f", "s2": "5f", "s1": "5f",
               "s0": "5f", "miss": "5f", "en": "10f", "sel": "10f"}
INPUTS = (tuple(f"band{k}" for k in range(4)) + tuple(f"c{k}" for k in range(8))
          + ("nsel1", "nsel0", "inj", "rst", "step"))
DRIVE_OHMS = 1000
BANDS = 16
CODES = 256

# Measured segments, each its own transient from its own operating point
STEPS_PER_PERIOD = 25
SETTLE = 20e-9
WINDOW = 20e-9
SLOWEST = 0.97
END_GUARD = 0.3e-9
DRIFT_LIMIT = 0.3
FREQUENCY_LIMIT = 0.01
CYCLE_SPREAD = 0.2
P2_START = 0.47

# Search on the sample's own ring. Each attempt at a code starts a segment and reads the frequency at a break
# after CHECK_PERIODS, then resumes the segment to its end if the ring is within SEARCH_TOLERANCE, so that
# the operating point of the last attempt serves the measurement too.
PROBE_BANDS = (2, 7, 12)
PROBE_CODE = 128
PROBE_STEP = 80e-12
PROBE_HOLD = 12e-9
PROBE_SETTLE = 3e-9
CHECK_SETTLE_PERIODS = 3
CHECK_PERIODS = 7
SEARCH_TOLERANCE = 0.008
SEARCH_ROUNDS = 8

# Starting guess of the tuning gain near mid-code only, which the sample's own runs correct (0.27 to 0.75 %
# a code on the drawn ring from ss_hot to ff_cold)
GAIN_GUESS = 0.006


class Segment:
    """One target measured over the last cycles of its own transient.

    The measured window is one divider period (N cycles) and the settling check before it half of one, and
    both fit after the settling time in a ring SLOWEST times its target."""

    def __init__(self, mhz, band, code, settle=SETTLE):
        self.mhz = mhz
        self.band = band
        self.code = code
        self.start = 0.0
        self.cycles = round(WINDOW * mhz * 1e6)
        self.earlier_cycles = self.cycles // 2
        record = (self.cycles + self.earlier_cycles) / (SLOWEST * mhz * 1e6)
        self.stop = settle + record + END_GUARD
        self.step = 1e-6 / mhz / STEPS_PER_PERIOD


def ring_start(vdd):
    """Start the ring from alternating node levels so that it does not sit at its metastable point.

    p2 starts at its mean once running (0.468 to 0.481 of the supply at the three corners), so that the
    buffer's coupling capacitor starts near its running charge and its bias settles sooner; from half the
    supply the duty still moved by up to 0.27 % after 20 ns. clk_out is held low for the operating point,
    because with the buffer's self-biased first stage it otherwise sits mid-rail in front of the clock sink
    and the divider, and at ff_cold with mismatch no stepping then found the operating point."""
    levels = {"xring.p0": 1, "xring.n0": 0, "xring.p1": 0, "xring.n1": 1, "p2": P2_START, "xring.n2": 0,
              "xring.p3": 0, "xring.n3": 1, "clk_out": 0}
    return ".ic " + " ".join(f"v({node})={vdd * high:.3f}" for node, high in levels.items())


def blocks():
    """Ring, bias, dac, out_buffer, and the divider with the clock sink and wire as clk_out's load."""
    lines = analog.ring_and_buffer() + [
        "xdiv vdda 0 clk_out rst nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
    ]
    lines += [f"Cin_{name} {name} 0 {load}" for name, load in LOGIC_LOADS.items()]
    return lines


def build_deck(setting):
    """The circuit alone, every logic input a static level that the session alters between runs.

    Every run of a sample is made in one ngspice process on this one circuit, so that the search and the
    measurement see the same mismatch."""
    vdd = setting.vdd
    lines = [f"* Buffer duty bench, {setting.corner}", setting.includes(KIT_CELLS), ""] + blocks()
    lines += [deck.level(name, name, 0, vdd, DRIVE_OHMS) for name in INPUTS]
    lines += [ring_start(vdd), deck.TRANSIENT_OPTIONS, ".end", ""]
    return "\n".join(lines)


def input_levels(band, code, mhz, vdd):
    """alter commands for the band, code and ratio of one run."""
    levels = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
    levels.update(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
    levels.update(zip(("nsel1", "nsel0"), RATIOS[mhz]))
    return [f"alter v{name} dc={vdd * high:.4f}" for name, high in levels.items()]


PAUSE = re.compile(r"simulation interrupted|pause requested|condition met: stop", re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode, which keeps one circuit, and so one mismatch sample, for every run."""

    def __init__(self, text, folder, name):
        self.folder = folder
        self.name = name
        self.log_path = folder / f"{name}.log"
        (folder / f"{name}.sp").write_text(text)
        self.log = open(self.log_path, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise ngspice.SimulationError("ngspice is not on PATH, so the bench was not run") from None
        self.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"])

    def command(self, lines, breaks=False):
        """Send lines, wait for them to finish and check what ngspice printed. With breaks, the notes of a
        transient paused at a stop condition are expected and not taken for errors."""
        self.count += 1
        marker = f"buffer_bench_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SimulationError(f"ngspice stopped, log {self.log_path}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise ngspice.SimulationError(f"ngspice stopped before it finished {lines[-1]!r}, log {self.log_path}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        if breaks:
            text = "\n".join(line for line in text.splitlines() if not PAUSE.search(line))
        problems = ngspice.errors(text)
        if problems:
            quoted = "\n  ".join(problems[:5])
            raise ngspice.SimulationError(f"ngspice reported {len(problems)} error lines, log {self.log_path}:\n  {quoted}")
        return text

    def stepped(self, settings, step, data, vectors):
        """One transient through settings [(alters, until)], each setting's levels held from the previous
        break to its own time, written to data."""
        path = self.folder / data
        path.unlink(missing_ok=True)
        stop = settings[-1][1]
        for index, (alters, until) in enumerate(settings):
            lines = list(alters) if index == 0 else ["delete all"] + list(alters)
            if index < len(settings) - 1:
                lines.append(f"stop when time > {until:.4e}")
            lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}" if index == 0 else "resume")
            self.command(lines, breaks=True)
        self.command([f"wrdata {data} {' '.join(vectors)}", "destroy all"])
        if not path.is_file():
            raise ngspice.SimulationError(f"ngspice wrote no {data}, log {self.log_path}")
        return path

    def start(self, alters, step, stop, until, data, vectors):
        """A transient to stop, paused after until, with what it holds so far written to data."""
        path = self.folder / data
        path.unlink(missing_ok=True)
        self.command(list(alters) + [f"stop when time > {until:.4e}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                                     f"wrdata {data} {' '.join(vectors)}"], breaks=True)
        if not path.is_file():
            raise ngspice.SimulationError(f"ngspice wrote no {data}, log {self.log_path}")
        return path

    def finish(self, data, vectors):
        """Resume the paused transient to its stop and write it to data."""
        path = self.folder / data
        path.unlink(missing_ok=True)
        self.command(["delete all", "resume"], breaks=True)
        self.command([f"wrdata {data} {' '.join(vectors)}", "destroy all"])
        if not path.is_file():
            raise ngspice.SimulationError(f"ngspice wrote no {data}, log {self.log_path}")
        return path

    def drop(self):
        """Abandon the paused transient."""
        self.command(["delete all", "destroy all"])

    def cpu_seconds(self):
        """CPU time of the running ngspice process, from the kernel's account of it."""
        fields = (pathlib.Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None and exception[0] is not None:
            self.process.kill()
        self.close()


class Ring:
    """Runs of one sample's ring in its session, each from its own operating point."""

    def __init__(self, session, vdd, corner):
        self.session = session
        self.vdd = vdd
        self.corner = corner
        self.runs = 0

    def probe(self, bands):
        """Frequency of each band at the probe code, the bands stepped one after another in one transient."""
        self.runs += 1
        settings = [(input_levels(band, PROBE_CODE, TARGETS_MHZ[0], self.vdd), PROBE_HOLD * (index + 1))
                    for index, band in enumerate(bands)]
        data = self.session.stepped(settings, PROBE_STEP, "probe.txt", ["v(p2)"])
        wave = measure.read_wrdata(data, ["v(p2)"])
        found = []
        for index, band in enumerate(bands):
            start, stop = PROBE_HOLD * index + PROBE_SETTLE, PROBE_HOLD * (index + 1)
            inside = wave["time"] <= stop
            found.append(analog.pair_frequency(wave["time"][inside], wave["v(p2)"][inside] - self.vdd / 2, start))
            print(f"buffer: {self.corner} band {band:2d} code {PROBE_CODE}: {found[-1] / 1e6:7.2f} MHz, ngspice at "
                  f"{self.session.cpu_seconds():.1f} CPU-s", file=sys.stderr)
        return found

    def attempt(self, segment, aim, tolerance):
        """Frequency after CHECK_PERIODS, and the segment's duty, drift and frequency when the ring is then
        within tolerance of aim (None otherwise)."""
        self.runs += 1
        period = 1e-6 / segment.mhz
        levels = input_levels(segment.band, segment.code, segment.mhz, self.vdd)
        data = self.session.start(levels, segment.step, segment.stop, CHECK_PERIODS * period, f"check_{self.runs}.txt",
                                  ["v(p2)"])
        wave = measure.read_wrdata(data, ["v(p2)"])
        early = measure.frequency(wave["time"], wave["v(p2)"], self.vdd / 2, CHECK_SETTLE_PERIODS * period,
                                  wave["time"][-1])
        print(f"buffer: {self.corner} {segment.mhz} MHz, band {segment.band:2d} code {segment.code:3d}: "
              f"{early / 1e6:7.2f} MHz, ngspice at {self.session.cpu_seconds():.1f} CPU-s", file=sys.stderr)
        if abs(early / aim - 1) > tolerance:
            self.session.drop()
            return early, None
        data = self.session.finish(f"duty_{segment.mhz}.txt", ["v(clk_out)", "v(p2)"])
        wave = measure.read_wrdata(data, ["v(clk_out)"])
        return early, segment_duty(wave["time"], wave["v(clk_out)"], self.vdd, segment)


def band_guess(probes, hz):
    """Band whose period at the probe code is nearest the target's, on straight lines through the probes'
    periods, and the frequency that this gives there."""
    bands = np.array([band for band, _ in probes], dtype=float)
    frequencies = np.array([f for _, f in probes], dtype=float)
    if bands.size < 2 or np.any(np.diff(bands) <= 0):
        raise measure.MeasureError(f"the probes need two or more bands in rising order, got {bands.tolist()}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and hz > 0):
        raise measure.MeasureError(f"frequencies must be positive, got {frequencies.tolist()} and {hz!r}")
    periods = 1 / frequencies
    if np.any(np.diff(periods) <= 0):
        raise measure.MeasureError(f"the probes ran at {(frequencies / 1e6).round(1).tolist()} MHz, so the bank "
                                   f"does not slow the ring")

    # periods of every band, the end pieces extended
    every = np.arange(BANDS, dtype=float)
    guess = np.interp(every, bands, periods)
    low, high = every < bands[0], every > bands[-1]
    guess[low] = periods[0] + (every[low] - bands[0]) * (periods[1] - periods[0]) / (bands[1] - bands[0])
    guess[high] = periods[-1] + (every[high] - bands[-1]) * (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
    guess = np.maximum(guess, periods.min() / 4)
    band = int(np.argmin(np.abs(np.log(guess * hz))))
    return band, 1 / guess[band]


def local_gain(tried, hz, guess=GAIN_GUESS):
    """Fractional frequency a code, from the two tried codes nearest the target, or the guess from one."""
    ranked = sorted(tried.items(), key=lambda item: abs(math.log(item[1] / hz)))
    if len(ranked) >= 2:
        (code_a, f_a), (code_b, f_b) = ranked[:2]
        gain = math.log(f_a / f_b) / (code_a - code_b)
        if gain > 0:
            return gain
    return guess


def next_code(tried, hz, guess=GAIN_GUESS):
    """Code for the next attempt from {code: f} of one band, or None when the code nearest the target was
    already run."""
    if not tried:
        raise measure.MeasureError("no code has been run in this band")
    best, f_best = min(tried.items(), key=lambda item: abs(math.log(item[1] / hz)))
    code = int(min(CODES - 1, max(0, round(best + math.log(hz / f_best) / local_gain(tried, hz, guess)))))
    return None if code in tried else code


class Target:
    """Band and code of one target on one sample's ring, moved by each attempt."""

    def __init__(self, mhz, band, code, gain=GAIN_GUESS):
        self.mhz = mhz
        self.hz = mhz * 1e6
        self.band = band
        self.code = code
        self.gain = gain
        self.aim = self.hz
        self.tried = {}
        self.bands_left = BANDS

    def best(self):
        return min(self.tried, key=lambda key: abs(math.log(self.tried[key] / self.aim)))

    def record(self, f):
        """Take an attempt's frequency and move to the next code, or to the next band when the best code sits
        at an end of this one and misses the target. False when the best code is the one left to take."""
        self.tried[self.code] = f
        code = next_code(self.tried, self.aim, self.gain)
        if code is not None:
            self.code = code
            return True
        self.code = self.best()
        f = self.tried[self.code]
        if abs(f / self.aim - 1) <= SEARCH_TOLERANCE or self.bands_left <= 1:
            return False
        if self.code == CODES - 1 and f < self.aim and self.band > 0:
            self.band -= 1
        elif self.code == 0 and f > self.aim and self.band < BANDS - 1:
            self.band += 1
        else:
            return False
        self.bands_left -= 1
        self.tried = {}
        self.code = PROBE_CODE
        return True


def first_target(probes, mhz, gain):
    """A target's band from the probes and its first code from the tuning gain known so far."""
    band, f = band_guess(probes, mhz * 1e6)
    code = int(min(CODES - 1, max(0, round(PROBE_CODE + math.log(mhz * 1e6 / f) / gain))))
    return Target(mhz, band, code, gain)


def measure_target(ring, target):
    """Attempts at the target's codes until one runs within SEARCH_TOLERANCE and its segment is measured
    within FREQUENCY_LIMIT. The best code is measured at FREQUENCY_LIMIT when no code comes nearer."""
    tolerance = SEARCH_TOLERANCE
    for _ in range(SEARCH_ROUNDS):
        segment = Segment(target.mhz, target.band, target.code)
        early, result = ring.attempt(segment, target.aim, tolerance)
        if result is not None:
            duty, drift, frequency = result
            print(f"buffer: {ring.corner} {target.mhz} MHz measured at {frequency / 1e6:.2f} MHz, duty {duty:.3f} %, "
                  f"ngspice at {ring.session.cpu_seconds():.1f} CPU-s", file=sys.stderr)
            if abs(frequency / target.hz - 1) <= FREQUENCY_LIMIT:
                target.tried[target.code] = early
                return segment, duty, drift, frequency

            # aim the early reading where this measurement says the target lies
            target.aim = target.hz * early / frequency
            tolerance = SEARCH_TOLERANCE
        if not target.record(early):
            tolerance = FREQUENCY_LIMIT
    raise measure.MeasureError(f"no code of band {target.band} ran within {100 * FREQUENCY_LIMIT:g} % of "
                               f"{target.mhz} MHz in {SEARCH_ROUNDS} attempts (best {target.tried[target.best()] / 1e6:.2f} MHz)")


def measure_targets(ring):
    """Probe the bands, then find and measure each target in turn."""
    probes = dict(zip(PROBE_BANDS, ring.probe(PROBE_BANDS)))

    # Carry the tuning gain that each target's own codes show over to the next target's first code, and
    # add its band at the probe code to the probes, because the straight lines miss by up to 2 %.
    results, gain = {}, GAIN_GUESS
    for mhz in TARGETS_MHZ:
        target = first_target(sorted(probes.items()), mhz, gain)
        results[mhz] = measure_target(ring, target)
        gain = local_gain(target.tried, target.aim, gain)
        probes[target.band] = target.tried[target.best()] * math.exp(gain * (PROBE_CODE - target.best()))
    return figures_of(results)


def cycle_duty(t, v, level, stop, cycles, start=None, earlier_cycles=None):
    """Duty in % and frequency over the last whole cycles before stop, and the duty of the cycles before them.

    The earlier window holds earlier_cycles cycles, as many as the last window unless given. Each cycle runs
    from one rising crossing of level to the next, lasts within CYCLE_SPREAD of the others and holds exactly
    one falling crossing. Raises MeasureError when too few rising crossings lie in [start, stop]."""
    time, value = measure._waveform(t, v)
    low, high = measure._window(time, start, stop)
    count = int(cycles)
    if count < 1 or count != cycles:
        raise measure.MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    before = count if earlier_cycles is None else int(earlier_cycles)
    if before < 1 or before != (count if earlier_cycles is None else earlier_cycles):
        raise measure.MeasureError(f"earlier cycles must be a positive whole number, got {earlier_cycles!r}")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= low) & (rises <= high)]
    if rises.size < before + count + 1:
        raise measure.MeasureError(f"{rises.size} rising crossings of {level:.6g} in [{low:.6g}, {high:.6g}], "
                                   f"{before + count + 1} are needed")

    # cycles of one length, one fall inside each
    edges = rises[-(before + count + 1):]
    lengths = np.diff(edges)
    odd = np.flatnonzero(np.abs(lengths / np.median(lengths) - 1) > CYCLE_SPREAD)
    if odd.size:
        first = odd[0]
        raise measure.MeasureError(f"the cycle from {edges[first]:.6g} s lasts {lengths[first]:.4g} s, against "
                                   f"{np.median(lengths):.4g} s for the others, so the clock is not clean")
    highs = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise measure.MeasureError(f"the cycle from {first:.6g} s holds {inside.size} falling crossings, not 1")
        highs.append(inside[0] - first)
    highs = np.array(highs)

    # duty of each window, frequency of the last
    earlier = 100.0 * highs[:before].sum() / (edges[before] - edges[0])
    later = 100.0 * highs[before:].sum() / (edges[-1] - edges[before])
    frequency = count / (edges[-1] - edges[before])
    return later, earlier, frequency


def worst_duty(duties):
    """The duty farthest from 50 %, the first of equals."""
    values = [measure._scalar(value, "duty") for value in duties]
    if not values:
        raise measure.MeasureError("no duty given")
    return max(values, key=lambda value: abs(value - 50.0))


def segment_duty(t, v, vdd, segment):
    """Duty, its drift over the window and a half, and frequency of one segment at the 50 % supply crossing."""
    level = measure._scalar(vdd, "vdd", positive=True) / 2
    duty, earlier, frequency = cycle_duty(t, v, level, segment.stop - END_GUARD, segment.cycles, segment.start,
                                          segment.earlier_cycles)
    if abs(duty - earlier) > DRIFT_LIMIT:
        raise measure.MeasureError(f"the duty at {segment.mhz} MHz moved from {earlier:.3f} to {duty:.3f} % "
                                   f"over the last window and a half, so the buffer's bias has not settled")
    return duty, duty - earlier, frequency


def figures_of(results):
    """Figures from {mhz: (segment, duty, drift, frequency)} of every target, each within FREQUENCY_LIMIT."""
    figures = {}
    for mhz in TARGETS_MHZ:
        if mhz not in results:
            raise measure.MeasureError(f"no measurement at {mhz} MHz")
        segment, duty, drift, frequency = results[mhz]
        error = frequency / (mhz * 1e6) - 1
        if abs(error) > FREQUENCY_LIMIT:
            raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.2f} MHz, {100 * error:+.2f} % off "
                                       f"{mhz} MHz, beyond the {100 * FREQUENCY_LIMIT:g} % that the bench allows")
        figures[f"duty_{mhz}_pct"] = duty
        figures[f"duty_drift_{mhz}_pct"] = drift
        figures[f"f_{mhz}_mhz"] = frequency / 1e6
        figures[f"f_error_{mhz}_pct"] = 100 * error
        figures[f"band_{mhz}"] = segment.band
        figures[f"code_{mhz}"] = segment.code
    worst = worst_duty(figures[f"duty_{mhz}_pct"] for mhz in TARGETS_MHZ)
    figures["duty_pct"] = worst
    figures["duty_worst_mhz"] = next(mhz for mhz in TARGETS_MHZ if figures[f"duty_{mhz}_pct"] == worst)
    errors = [figures[f"f_error_{mhz}_pct"] for mhz in TARGETS_MHZ]
    figures["f_error_worst_pct"] = max(errors, key=abs)
    return figures


def main():
    try:
        setting = deck.Setting()
        sample = os.environ.get("SIGNOFF_SEED") or "nominal"
        print(f"buffer: {setting.corner} at {setting.vdd:g} V, sample {sample}: probe the bands, then find and measure "
              f"each target",
              file=sys.stderr)
        with Session(build_deck(setting), setting.folder, "buffer") as session:
            ring = Ring(session, setting.vdd, setting.corner)
            figures = measure_targets(ring)
            figures["runs"] = ring.runs
        figures["cpu_s"] = 60 * deck.cpu_minutes()
        print(f"buffer: done, {figures['cpu_s']:.1f} CPU-s", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
