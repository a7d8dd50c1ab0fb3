"""Buffer duty bench"""

import resource
import sys

import numpy as np

from gabilo import analog, deck, measure, ngspice

TARGETS_MHZ = (400, 500, 600)
RATIOS = {400: (0, 0), 500: (0, 1), 600: (1, 0)}
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)
LOGIC_LOADS = {"hit": "5f", "div_out": "5f", "s5": "5f", "s4": "5f", "s3": "5f", "s2": "5f", "s1": "5f",
               "s0": "5f", "miss": "5f", "en": "10f", "sel": "10f"}
EDGE = 100e-12
DRIVE_OHMS = 1000

# Run plan
STEPS_PER_PERIOD = 25
FIRST_SETTLE = 20e-9
NEXT_SETTLE = 5e-9
WINDOW = 20e-9
SLOWEST = 0.85
END_GUARD = 0.3e-9
DRIFT_LIMIT = 0.3
FREQUENCY_LIMIT = 0.2
CYCLE_SPREAD = 0.2

# One code and a band for each target, from `python -m gabilo.buffer --table` at each corner
TABLE = {
    "tt": (109, {400: 7, 500: 4, 600: 3}),
    "ss_hot": (151, {400: 5, 500: 3, 600: 2}),
    "ff_cold": (128, {400: 12, 500: 8, 600: 6}),
}

# Table search
SEARCH_BANDS = {"tt": {400: 7, 500: 4, 600: 3}, "ss_hot": {400: 5, 500: 3, 600: 2}, "ff_cold": {400: 12, 500: 8, 600: 6}}
SEARCH_CODES = (128, 192)
SEARCH_ROUNDS = 4
SEARCH_STOP = 16e-9
SEARCH_FROM = 5e-9


class Segment:
    """One target frequency held from start to stop, measured over the last cycles before stop.

    The measured window is one divider period (N cycles) and the settling check before it half of one, and
    both fit after the settling time in a ring SLOWEST times its target."""

    def __init__(self, mhz, band, start, settle):
        self.mhz = mhz
        self.band = band
        self.start = start
        self.cycles = round(WINDOW * mhz * 1e6)
        self.earlier_cycles = self.cycles // 2
        record = (self.cycles + self.earlier_cycles) / (SLOWEST * mhz * 1e6)
        self.stop = start + settle + record + END_GUARD


def schedule(bands):
    """The three targets one after another in one transient, so that the operating point is solved once."""
    segments, start = [], 0.0
    for index, mhz in enumerate(TARGETS_MHZ):
        segment = Segment(mhz, bands[mhz], start, FIRST_SETTLE if index == 0 else NEXT_SETTLE)
        segments.append(segment)
        start = segment.stop
    return segments


def ring_start(vdd):
    """Start the ring from alternating node levels so that it does not sit at its metastable point.

    p2 starts at half the supply, near its mean once running, so that the buffer's coupling capacitor
    starts near its running charge and its bias settles sooner. clk_out is held low for the operating
    point, because with the buffer's self-biased first stage it otherwise sits mid-rail in front of the
    clock sink and the divider, and at ff_cold with mismatch no stepping then found the operating point."""
    levels = {"xring.p0": 1, "xring.n0": 0, "xring.p1": 0, "xring.n1": 1, "p2": 0.5, "xring.n2": 0, "xring.p3": 0,
              "xring.n3": 1, "clk_out": 0}
    return ".ic " + " ".join(f"v({node})={vdd * high:.3f}" for node, high in levels.items())


def blocks():
    """Ring, bias, dac, out_buffer, and the divider with the clock sink and wire as clk_out's load."""
    lines = analog.ring_and_buffer() + [
        "xdiv vdda 0 clk_out rst nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
    ]
    lines += [f"Cin_{name} {name} 0 {load}" for name, load in LOGIC_LOADS.items()]
    return lines


def stepped_level(name, levels, vdd):
    """A logic input that takes one level a segment, with real edges, through the driver's resistance."""
    points = [f"0 {vdd * levels[0][1]:.4f}"]
    for start, high in levels[1:]:
        points.append(f"{start:.4e} {points[-1].split()[1]}")
        points.append(f"{start + EDGE:.4e} {vdd * high:.4f}")
    return f"V{name} {name}_drv 0 pwl({' '.join(points)})\nR{name} {name}_drv {name} {DRIVE_OHMS}"


def build_deck(setting, code, segments):
    vdd = setting.vdd
    lines = [f"* Buffer duty bench, {setting.corner}", setting.includes(KIT_CELLS), ""] + blocks()

    # code and fixed inputs held, band and ratio stepped per segment
    code_bits = dict(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
    lines += [deck.level(name, name, high, vdd) for name, high in code_bits.items()]
    lines += [deck.level(name, name, 0, vdd) for name in ("inj", "rst", "step")]
    stepped = {}
    for segment in segments:
        bits = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(segment.band, 4)))
        bits.update(zip(("nsel1", "nsel0"), RATIOS[segment.mhz]))
        for name, high in bits.items():
            stepped.setdefault(name, []).append((segment.start, high))
    lines += [stepped_level(name, levels, vdd) for name, levels in stepped.items()]

    # one transient at the fastest target's step
    step = 1e-6 / max(TARGETS_MHZ) / STEPS_PER_PERIOD
    lines += [ring_start(vdd), deck.TRANSIENT_OPTIONS, "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8", f"tran {step:.4e} {segments[-1].stop:.4e} 0 {step:.4e}",
              "wrdata duty.txt v(clk_out) v(p2)",
              "rusage totiter traniter tranpoints trantime", ".endc", ".end", ""]
    return "\n".join(lines)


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


def measure_segments(t, v, vdd, segments):
    """Duty and frequency of each segment at the 50 % supply crossing, checked for settling and frequency."""
    level = measure._scalar(vdd, "vdd", positive=True) / 2
    figures = {}
    for segment in segments:
        duty, earlier, frequency = cycle_duty(t, v, level, segment.stop - END_GUARD, segment.cycles, segment.start,
                                              segment.earlier_cycles)
        if abs(duty - earlier) > DRIFT_LIMIT:
            raise measure.MeasureError(f"the duty at {segment.mhz} MHz moved from {earlier:.3f} to {duty:.3f} % "
                                       f"over the last window and a half, so the buffer's bias has not settled")
        error = frequency / (segment.mhz * 1e6) - 1
        if abs(error) > FREQUENCY_LIMIT:
            raise measure.MeasureError(f"the ring ran at {frequency / 1e6:.1f} MHz, {100 * error:+.1f} % off "
                                       f"{segment.mhz} MHz, so the band and code table does not fit this corner")
        figures[f"duty_{segment.mhz}_pct"] = duty
        figures[f"duty_drift_{segment.mhz}_pct"] = duty - earlier
        figures[f"f_{segment.mhz}_mhz"] = frequency / 1e6
    figures["duty_pct"] = worst_duty(figures[f"duty_{mhz}_pct"] for mhz in TARGETS_MHZ)
    return figures


def search_deck(setting, points):
    """Short free-running runs at each (band, code) from its own operating point."""
    vdd = setting.vdd
    names = [f"band{k}" for k in range(4)] + [f"c{k}" for k in range(8)] + ["inj", "rst", "step", "nsel1", "nsel0"]
    lines = [f"* Buffer duty bench search, {setting.corner}", setting.includes(KIT_CELLS), ""] + blocks()
    lines += [deck.level(name, name, 0, vdd) for name in names]
    lines += [ring_start(vdd), deck.TRANSIENT_OPTIONS, "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for index, (band, code) in enumerate(points):
        levels = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
        levels.update(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
        lines += [f"alter v{name} dc={vdd * high:.4f}" for name, high in levels.items()]
        lines += [f"tran 20p {SEARCH_STOP:.4e} 0 20p", f"wrdata search_{index}.txt v(p2)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def search_run(setting, points, name):
    ngspice.run(search_deck(setting, points), setting.folder, name)
    found = []
    for index, (band, code) in enumerate(points):
        data = measure.read_wrdata(setting.folder / f"search_{index}.txt", ["v(p2)"])
        mhz = measure.frequency(data["time"], data["v(p2)"], setting.vdd / 2, SEARCH_FROM, data["time"][-1]) / 1e6
        print(f"buffer search: {setting.corner} band {band} code {code}: {mhz:.1f} MHz", file=sys.stderr)
        found.append(mhz)
    return found


def table_search(setting):
    """Secant search on the code in each target's band, then the one code that serves all three."""
    bands = SEARCH_BANDS[setting.corner]
    tried = {mhz: {} for mhz in TARGETS_MHZ}
    codes = {mhz: list(SEARCH_CODES) for mhz in TARGETS_MHZ}

    # refine each target's code
    for round_index in range(SEARCH_ROUNDS):
        points = [(mhz, code) for mhz in TARGETS_MHZ for code in codes[mhz]]
        if not points:
            break
        found = search_run(setting, [(bands[mhz], code) for mhz, code in points], f"search{round_index}")
        for (mhz, code), f in zip(points, found):
            tried[mhz][code] = f
        for mhz in TARGETS_MHZ:
            (code_a, f_a), (code_b, f_b) = sorted(tried[mhz].items(), key=lambda item: abs(item[1] - mhz))[:2]
            codes[mhz] = []
            if abs(f_a / mhz - 1) < 0.01 or f_a == f_b:
                continue
            code = int(min(255, max(0, round(code_a + (mhz - f_a) * (code_b - code_a) / (f_b - f_a)))))
            if code not in tried[mhz]:
                codes[mhz] = [code]

    # pick one code for the three bands and run it
    def estimate(mhz, code):
        known = sorted(tried[mhz])
        index = min(max(int(np.searchsorted(known, code)), 1), len(known) - 1)
        low, high = known[index - 1], known[index]
        return tried[mhz][low] + (code - low) * (tried[mhz][high] - tried[mhz][low]) / (high - low)

    common = min(range(256), key=lambda code: max(abs(estimate(mhz, code) / mhz - 1) for mhz in TARGETS_MHZ))
    found = search_run(setting, [(bands[mhz], common) for mhz in TARGETS_MHZ], "search_common")
    bands_text = ", ".join(f"{mhz}: {bands[mhz]}" for mhz in TARGETS_MHZ)
    print(f"    \"{setting.corner}\": ({common}, {{{bands_text}}}),")
    print("    # " + ", ".join(f"{f:.1f}" for f in found) + " MHz")


def main():
    try:
        setting = deck.Setting()
        if "--table" in sys.argv[1:]:
            table_search(setting)
            return 0
        if setting.corner not in TABLE:
            raise ngspice.SimulationError(f"the bench has no band and code table for corner {setting.corner}")
        code, bands = TABLE[setting.corner]
        segments = schedule(bands)

        # run the three targets
        plan = ", ".join(f"{segment.mhz} MHz in band {segment.band}" for segment in segments)
        print(f"buffer: {setting.corner}, code {code}, {plan}, {segments[-1].stop * 1e9:.0f} ns in one ngspice run",
              file=sys.stderr)
        ngspice.run(build_deck(setting, code, segments), setting.folder, "buffer")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"buffer: ngspice used {usage.ru_utime + usage.ru_stime:.1f} CPU-s", file=sys.stderr)

        # measure each segment
        data = measure.read_wrdata(setting.folder / "duty.txt", ["v(clk_out)"])
        figures = measure_segments(data["time"], data["v(clk_out)"], setting.vdd, segments)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
