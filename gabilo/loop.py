"""Whole-loop bench"""

import concurrent.futures
import json
import math
import subprocess
import sys

import numpy as np

from gabilo import analog, deck, lock, measure, model as model_logic, ngspice

N = 12
NSEL = (1, 0)
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
T_OUT = 1 / F_TARGET
SEARCH_NS = 18
SLOW_SEARCH_NS = 22
SLOW_BAND = 5
MAX_STEP = "20p"
MEASURE_FROM_NS = 10
PRESET_TOLERANCE = 2e-4
PROBE_BANDS = (0, 4)
GAIN_GUESS = 0.004
CODE_ROUNDS = 8
GAIN_SPAN = 5
GAIN_NEAREST, GAIN_FARTHEST = 3, 12
GRO_STAGES = 5

# The first run places its injection by a delay from the reference pad to inj of 240 ps (183 to 296 ps at the
# three corners) and the logic clock 200 ps after the pad, and measures both for the runs after it.
DELAY_GUESS = 240e-12
CLK_DELAY_GUESS = 200e-12

# DAC filter step
DAC_STEP_AT = 10e-9
DAC_STOP = 2.5e-6

PROBES = ["v(clk_out)", "v(vfine)", "v(xring.p0)", "v(xring.n0)", "v(xbuf.g1)"]

class Search:
    """Free-running runs with injection off, each from the DC point so that the DAC filter is settled."""

    def __init__(self, setting, start=""):
        self.setting = setting
        self.start = start
        self.count = 0
        self.found = {}

    def run(self, points):
        """Each point's figures, running only those not run before."""
        fresh = [point for point in dict.fromkeys(points) if point not in self.found]
        if fresh:
            for point, result in zip(fresh, self.simulate(fresh)):
                self.found[point] = result
        return [self.found[point] for point in points]

    def simulate(self, points):
        """One deck a point, run side by side."""
        names = []
        for band, code in points:
            names.append((band, code, f"search{self.count}", f"search_{self.count}_{band}_{code}.txt"))
            self.count += 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
            return list(pool.map(lambda entry: self.simulate_one(*entry), names))

    def simulate_one(self, band, code, deck_name, name):
        setting, vdd = self.setting, self.setting.vdd
        sources = []
        for index, bit in enumerate(deck.bits(band, 4)):
            sources.append(deck.level(f"b{index}", ("band3", "band2", "band1", "band0")[index], bit, vdd))
        for index, bit in enumerate(deck.bits(code, 8)):
            sources.append(deck.level(f"c{index}", f"c{7 - index}", bit, vdd))
        fixed = {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 0}
        sources += [deck.level(name_, name_, high, vdd) for name_, high in fixed.items()]
        sources.append("Vref ref_drv 0 dc 0\nRref ref_drv ref 50")

        # slow bands need a longer run for three periods
        stop = SEARCH_NS if band < SLOW_BAND else SLOW_SEARCH_NS
        text = "\n".join([
            "* Gabilo free-running search",
            setting.includes(analog.KIT_CELLS),
            deck.TRANSIENT_OPTIONS,
            self.start,
            analog.analog_core(tdc=False),
            "\n".join(sources),
            analog.ring_start(vdd),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"tran {MAX_STEP} {stop}n 0 {MAX_STEP}", f"wrdata {name} {' '.join(PROBES)}", ".endc", ".end"])
        deck.run(text, setting.folder, deck_name)
        wave = measure.read_wrdata(setting.folder / name, PROBES)
        return self.measure(band, code, wave)

    def measure(self, band, code, wave):
        """The ring's own frequency from pair 0, since the output buffer's bias is still settling in so short a run.
        The ring's start pulls vfine off the DAC level through the fine gates; that shift is kept to start the loop."""
        t = wave["time"]
        late = t > MEASURE_FROM_NS * 1e-9
        pair = wave["v(xring.p0)"] - wave["v(xring.n0)"]
        f = measure.frequency(t, pair, 0.0, start=MEASURE_FROM_NS * 1e-9)
        vfine = float(np.mean(wave["v(vfine)"][late]))
        result = {"band": band, "code": code, "f": f, "vfine": vfine, "vfine_dac": float(wave["v(vfine)"][0]),
                  "g1": float(np.mean(wave["v(xbuf.g1)"][t > t[-1] - 4e-9]))}
        result["wave"] = wave
        print(f"loop: band {band:2d} code {code:3d}: {f / 1e6:9.4f} MHz, vfine {vfine:.4f} V "
              f"(DAC {result['vfine_dac']:.4f} V)", file=sys.stderr)
        return result


def find_band(search):
    """Band whose mid-code frequency lies nearest the target, from two probes and a period linear in the band."""
    (first, second) = search.run([(PROBE_BANDS[0], 128), (PROBE_BANDS[1], 128)])
    periods = (1 / first["f"], 1 / second["f"])
    slope = (periods[1] - periods[0]) / (PROBE_BANDS[1] - PROBE_BANDS[0])
    if slope <= 0:
        raise ngspice.SimulationError("the ring does not slow down with the band")
    return int(min(15, max(0, round(PROBE_BANDS[0] + (1 / F_TARGET - periods[0]) / slope))))


def find_code(search, band):
    """The whole code just below the target in a band, by secant steps that keep a bracket, or None when the
    band cannot reach the target."""
    found = {128: search.run([(band, 128)])[0]["f"]}
    guess = 128 + (F_TARGET / found[128] - 1) / GAIN_GUESS
    for _ in range(CODE_ROUNDS):
        code = int(min(255, max(0, round(guess))))
        if code not in found:
            found[code] = search.run([(band, code)])[0]["f"]
        slower = [c for c, f in found.items() if f < F_TARGET]
        faster = [c for c, f in found.items() if f >= F_TARGET]
        if not faster and 255 in found or not slower and 0 in found:
            return None
        if slower and faster and min(faster) - max(slower) == 1:
            return max(slower)

        # step by secant through the two points nearest the target, inside the bracket
        (c1, f1), (c2, f2) = sorted(found.items(), key=lambda item: abs(item[1] - F_TARGET))[:2]
        guess = c1 + (F_TARGET - f1) * (c2 - c1) / (f2 - f1) if f2 != f1 else c1 + 1
        low = max(slower) if slower else 0
        high = min(faster) if faster else 255
        guess = min(max(guess, low + 1 if slower else 0), high - 1 if faster else 255)
        if round(guess) in found:
            guess = low + 1 if slower and low + 1 not in found else high - 1
    raise ngspice.SimulationError(f"the code search in band {band} did not close: {sorted(found.items())}")


def find_preset(search):
    """Band, code and fraction that put the free-running ring on the target to within PRESET_TOLERANCE."""
    band = find_band(search)
    code = find_code(search, band)
    if code is None:
        step = 1 if search.run([(band, 128)])[0]["f"] > F_TARGET else -1
        band += step
        code = find_code(search, band) if 0 <= band <= 15 else None
    if code is None or code >= 255:
        raise ngspice.SimulationError(f"no band near {band} holds {F_TARGET / 1e6:.0f} MHz")
    below, above = search.run([(band, code), (band, code + 1)])
    steps = gain_point(search, band, code)

    # Interpolate on the vfine that the ring saw, then find the DAC level that gives it
    share = (F_TARGET - below["f"]) / (above["f"] - below["f"])
    if not 0 <= share <= 1:
        raise ngspice.SimulationError(f"the target lies outside codes {code} and {code + 1}")
    vfine = below["vfine"] + share * (above["vfine"] - below["vfine"])
    lsb = above["vfine_dac"] - below["vfine_dac"]
    exact = code + (vfine - below["vfine_dac"]) / lsb
    whole = int(math.floor(exact))
    frac_code = min(1023, max(0, round((exact - whole) * 1024)))
    if not 0 <= whole < 255:
        raise ngspice.SimulationError(f"the preset code {exact:.2f} lies outside the DAC")
    v_preset = below["vfine_dac"] + (whole + frac_code / 1024 - code) * lsb
    f_preset = below["f"] + (v_preset - below["vfine"]) / (above["vfine"] - below["vfine"]) * (above["f"] - below["f"])
    if abs(f_preset / F_TARGET - 1) > PRESET_TOLERANCE:
        raise ngspice.SimulationError(f"the preset misses the target by {100 * (f_preset / F_TARGET - 1):.4f} %")
    shift = 0.5 * ((below["vfine_dac"] - below["vfine"]) + (above["vfine_dac"] - above["vfine"]))
    return {
        "band": band, "code": whole, "frac": frac_code, "f_preset": f_preset,
        "vfine": vfine, "vfine_start": vfine + shift, "g1": 0.5 * (below["g1"] + above["g1"]),
        "gain_per_lsb": (steps["f"] - below["f"]) / (steps["code"] - below["code"]) / F_TARGET,
        "below": below, "above": above, "steps": steps, "share": share,
    }


def gain_point(search, band, code):
    """A run in the band a few codes from the bracket, for the tuning gain: one the search has made if there is one,
    else a new run GAIN_SPAN codes up."""
    made = [point for point in search.found if point[0] == band and GAIN_NEAREST <= abs(point[1] - code) <= GAIN_FARTHEST]
    if made:
        return search.found[max(made, key=lambda point: (abs(point[1] - code), point[1]))]
    return search.run([(band, min(255, code + GAIN_SPAN))])[0]


def progress(text):
    print(f"loop: [{deck.cpu_minutes():5.1f} CPU-min] {text}", file=sys.stderr)


def operating_point(setting):
    """Node voltages of the analog blocks at rest, solved once, to start every later deck from them.
    At ff_cold the whole deck's operating point otherwise fails and ngspice falls back to a transient one."""
    vdd = setting.vdd
    levels = {f"band{k}": 0 for k in range(4)} | {f"c{k}": bit for k, bit in zip(range(7, -1, -1), deck.bits(128, 8))}
    levels |= {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 1}
    text = "\n".join([
        "* Gabilo analog blocks at rest",
        setting.includes(analog.KIT_CELLS),
        analog.analog_core(),
        "\n".join(deck.level(name, name, high, vdd) for name, high in levels.items()),
        "Vref ref_drv 0 dc 0\nRref ref_drv ref 50",
        ".control", "set num_threads=1", "set filetype=ascii", "op", "write rest.raw", ".endc", ".end"])
    deck.run(text, setting.folder, "rest")
    voltages = analog.read_operating_point(setting.folder / "rest.raw")
    print(f"loop: operating point of {len(voltages)} nodes", file=sys.stderr)
    return voltages


def start_from(voltages, skip=(), tdc=True, levels=True):
    """Initial conditions for every node of a deck from the rest point, leaving out those set elsewhere.
    With levels False the DAC and every line that a static source drives are left to the operating point,
    because the deck sets them to other values than at rest."""
    skip = {name.lower() for name in skip}
    values = []
    for name, value in voltages.items():
        node = name[2:-1].lower()

        # device-internal nodes of the kit's models are not nodes of the deck
        if node in skip or node.endswith("_drv") or "#" in node or node in ("vdda", "vddd"):
            continue

        # nodes of the ring whose rest level is no start for a running ring (SOLVED_RING_NODES)
        if node.startswith(SOLVED_RING_NODES):
            continue
        if not tdc and (node.startswith("xtdc.") or node[:2] in ("ca", "pa", "cb", "pb")):
            continue
        if not levels and (node.startswith("xdac.") or node in LEVEL_NODES):
            continue

        # leave the ring's replica and bias nodes to the operating point too, because they follow band and code
        # and settle over tens of ns from the rest point's levels (vfp at ss_hot moves the ring by a percent)
        if not levels and node.startswith("xring.") and node not in RING_NODES:
            continue
        values.append(f"v({node})={value:.6g}")
    return "\n".join(".ic " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8))


# Ring nodes that every deck leaves to its own operating point. An off bank plate floats, and its level at rest, with
# every switch off, moves the ring by about a percent in another band. A stage's tail nodes rest where the stopped
# ring's metastable point, or gmin stepping, left them, and a tail that jumps to the level that ring_start gives its
# stage kicks vfine through the gates of the tuning devices by about a mV, which the DAC filter holds for hundreds of ns.
SOLVED_RING_NODES = ("xring.plate_", "xring.tn_", "xring.tp_")


LEVEL_NODES = ({f"band{k}" for k in range(4)} | {f"c{k}" for k in range(8)} | {f"sc{k}" for k in range(4)}
               | {"vfine", "inj_en", "pw2", "pw1", "pw0", "nsel1", "nsel0", "step", "rst", "ref", "scramble_level"})


RING_NODES = {f"xring.{p}{k}" for p in "pn" for k in range(4)}
DAC_FILTER_NODES = analog.DAC_FILTER_NODES


IC_NODES = ([f"xring.{p}{k}" for p in "pn" for k in range(4) if p + str(k) != "p2"] + ["p2", "vfine", "xbuf.g1"]
            + [f"band{k}" for k in range(4)] + [f"c{k}" for k in range(8)])


def dac_filter(setting, code_from, code_to):
    """Time constant of the DAC filter from a code step on the DAC alone, with its levels at both codes."""
    vdd = setting.vdd
    sources = []
    for index, (low, high) in enumerate(zip(deck.bits(code_from, 8), deck.bits(code_to, 8))):
        points = [(0, vdd * low), (DAC_STEP_AT, vdd * low), (DAC_STEP_AT + REF_EDGE, vdd * high)]
        sources.append(f"Vc{index} c{7 - index}_drv 0 {pwl(points)}\nRc{index} c{7 - index}_drv c{7 - index} 1k")
    text = "\n".join([
        "* Gabilo DAC filter step",
        setting.includes(),
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "Vdda vdda 0 {vdd}".replace("{vdd}", f"{vdd:.4f}"),
        "\n".join(sources),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"tran 1n {DAC_STOP:.4e} 0 2n", "wrdata loop_dac_step.txt v(vfine)", ".endc", ".end"])
    deck.run(text, setting.folder, "loop_dac_step")
    wave = measure.read_wrdata(setting.folder / "loop_dac_step.txt", ["v(vfine)"])
    after = wave["time"] > DAC_STEP_AT + REF_EDGE
    tau, amplitude, final = measure.settling_fit(wave["time"][after], wave["v(vfine)"][after])
    start = float(wave["v(vfine)"][0])
    if not 50e-9 < tau < 2e-6:
        raise measure.MeasureError(f"the DAC filter's time constant {tau * 1e9:.1f} ns is not near the planned 320 ns")
    print(f"loop: DAC filter {tau * 1e9:.1f} ns, code {code_from} {start:.4f} V, code {code_to} {final:.4f} V",
          file=sys.stderr)
    return {"tau": tau, "v_from": start, "v_to": final}


# Run schedule in reference periods
# PHASE reads hit 0 in period 0 and hit 1 in period 1, the fewest reads that its search allows, so ctrl is in
# TRACK from the clk edge of period 2, and the reference edge of period 3 is the first that finds it there.
TRACK_PERIOD = 2
STEP_PERIOD = TRACK_PERIOD + 1
SPUR_FIRST, SPUR_LAST = 3, 10
# The balance run covers the whole spur window, because the ring speeds up by about 0.01 quanta a period through it
# and a balance over its first half misses the spur window's mean by a few hundredths of a quantum
BALANCE_LAST = SPUR_LAST
KICK_PERIOD = 9
PERIODS = 16
TWIN_AFTER = lock.TWIN_AFTER
TWIN_PERIODS = STEP_PERIOD + TWIN_AFTER
PHASE_STEP = 50e-12
SETTLED_SHARE = 0.2
# The injection holds the ring 50 to 190 ps ahead of an upward pair-0 crossing over the corners (balance runs of
# the .ci/run at 5317461), so the balance run aims its first injection there
PHASE_ERROR = -100e-12
PLACE_SPAN = 8e-9
PLACE_GUARD = 0.2e-9
REF_EDGE = 100e-12
LOGIC_RELEASE = 0.5e-9
RESET_ASSERTED = 12e-12
DIVIDER_DELAY = 150e-12
RESET_SYNC_EDGES = 2
TRACK = 7
CTRL_POWER_ACTIVITY = 0.1

# Balance over the spur window, and the offset for the loop's settled error
ADVANCE_LIMIT = 0.05
OFFSET = 4e-12
SPUR_TRIES = 2


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def ref_edges(start, periods=PERIODS, step_period=None):
    """Rising edges of the reference at the pad, with the phase step from step_period on."""
    return np.array([start + k * T_REF + (PHASE_STEP if step_period is not None and k >= step_period else 0.0)
                     for k in range(periods + 1)])


def step_source(name, node, at, vdd, start_high):
    """A logic level that changes once, with a real edge, through a source resistance."""
    first, last = (vdd, 0.0) if start_high else (0.0, vdd)
    return f"V{name} {node}_drv 0 {pwl([(0, first), (at, first), (at + REF_EDGE, last)])}\nR{name} {node}_drv {node} 1k"


def reset_source(vdd):
    """ctrl's reset: asserted a few ps after the start so that the logic drives its preset outputs at once,
    and released before the first reference edge."""
    points = [(0, vdd), (2e-12, vdd), (RESET_ASSERTED, 0.0), (LOGIC_RELEASE, 0.0), (LOGIC_RELEASE + REF_EDGE, vdd)]
    return f"Vrstn rstn_drv 0 {pwl(points)}\nRrstn rstn_drv rstn 1k"


# Register programming on a burst of reference edges
BURST_START = 1.5e-9
BURST_PERIOD = 4e-9
BURST_EDGES = 18
CTRL_DELAY = 0.8e-9
REGISTERS = {"CTRL": 0x0, "RATIO": 0x1, "PULSE": 0x2, "GEAR": 0x3, "LOCK": 0x4, "BAND": 0x5, "CODE": 0x6,
             "FRAC": 0x7, "STATUS": 0x8, "CHECK": 0xC}
GEAR_VALUE = 0x95
CTRL_PRESET = 0x05
CTRL_STEP_UP = 0x11
STEP_LATENCY = 2
# Periods that read the CHECK step's correction, before and after it reaches the lines
CHECK_BEFORE = tuple(range(SPUR_FIRST, KICK_PERIOD + STEP_LATENCY + 1))
CHECK_AFTER = tuple(range(KICK_PERIOD + STEP_LATENCY + 1, PERIODS))
DELTA_LATENCY = 3
BUS = ["psel", "penable", "pwrite"] + [f"paddr{i}" for i in (3, 2, 1, 0)] + [f"pwdata{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
TIMING_AFTER = 12e-9
VFINE_TRIMS = 3
VFINE_TOLERANCE = 0.1e-3


def burst_edges():
    """Rising reference edges of the programming burst, e1 to e18."""
    return BURST_START + BURST_PERIOD * np.arange(BURST_EDGES)


def programme(preset):
    """Register transfers in order as (name, value, write), each landing on an even burst edge from e4, then RATIO
    read back and CTRL with preset last. RATIO is written in BIAS, where the write does not restart calibration."""
    return [("BAND", preset["band"], True), ("CODE", preset["code"], True), ("FRAC", preset["frac256"], True),
            ("GEAR", GEAR_VALUE, True), ("CHECK", preset["check"], True), ("RATIO", N, True), ("RATIO", 0, False),
            ("CTRL", CTRL_PRESET, True)]


def transfers(preset, refs):
    """Bus transfers as (setup, access, end, address, data, write); each level changes half a period after a clk edge."""
    edges = burst_edges()
    found = []
    for index, (name, value, write) in enumerate(programme(preset)):
        land = 3 + 2 * index
        found.append((edges[land - 2] + BURST_PERIOD / 2, edges[land - 1] + BURST_PERIOD / 2,
                      edges[land] + BURST_PERIOD / 2, REGISTERS[name], value, write))
    found.append((refs[KICK_PERIOD - 2] + T_REF / 2, refs[KICK_PERIOD - 1] + T_REF / 2, refs[KICK_PERIOD] + T_REF / 2,
                  REGISTERS["CTRL"], CTRL_STEP_UP, True))
    return found


def bus_lines(found):
    """d_source rows of the register bus, one at each change; a transfer may begin where the last one ends."""
    rows = {0.0: [0] * len(BUS)}
    last_end = 0.0
    for setup, access, end, address, data, write in sorted(found):
        if not last_end <= setup < access < end:
            raise ngspice.SimulationError("two register transfers overlap on the bus")
        levels = [1, 0, int(write)] + deck.bits(address, 4) + deck.bits(data, 8)
        rows[setup] = levels
        rows[access] = [1, 1] + levels[2:]
        rows[end] = [0] * len(BUS)
        last_end = end
    return "\n".join(f"{time:.6e} " + " ".join(f"{bit}s" for bit in rows[time]) for time in sorted(rows)) + "\n"


def line_changes(preset):
    """Times at which ctrl moves the band lines off 0 and the code lines off 128."""
    edges = burst_edges()
    names = [name for name, _, _ in programme(preset)]
    band_write, code_write = 3 + 2 * names.index("BAND"), 3 + 2 * names.index("CODE")
    return edges[band_write + 1] + preset["clk_delay"] + CTRL_DELAY, edges[code_write + 1] + preset["clk_delay"] + CTRL_DELAY


def burst_source(vdd, refs):
    points = [(0.0, 0.0)]
    for rise in burst_edges():
        fall = rise + BURST_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    for rise in refs:
        fall = rise + T_REF / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return pwl(points)


def start_levels(preset, vdd):
    """vfine starts where the filter, running toward the reset code's level, meets the preset level as the code
    lines change, trimmed by the timing runs, and the buffer's bias node at its settled value. The filter
    resistor's body starts with vfine, so that a trim moves only the filter's slow mode."""
    _, code_change = line_changes(preset)
    vfine = lock.precharge(preset["v_reset_code"], preset["vfine_start"], code_change, preset["tau"])
    vfine += preset.get("vfine_trim", 0.0)
    levels = " ".join(f"v({node})={vfine:.5f}" for node in DAC_FILTER_NODES)
    return vfine, f".ic {levels} v(xbuf.g1)={preset['g1']:.5f}"


def logic_start():
    """Time at which ctrl's outputs first reach their reset levels: the logic drives 0 until its reset is seen."""
    return RESET_ASSERTED + CTRL_DELAY + REF_EDGE / 2


def timing_run(setting, preset, voltages):
    """The ring free-running through the programming burst, with the band and code lines changing as ctrl will
    change them, so that its phase at the first injection can be placed. The code lines start at 0, as ctrl's
    outputs do until its reset is seen, and vfine at the code change is returned for the trim."""
    vdd = setting.vdd
    band_change, code_change = line_changes(preset)
    sources = []
    for index, bit in enumerate(deck.bits(preset["band"], 4)):
        points = [(0, 0.0), (band_change, 0.0), (band_change + REF_EDGE, vdd * bit)]
        sources.append(f"Vb{index} band{3 - index}_drv 0 {pwl(points)}\nRb{index} band{3 - index}_drv band{3 - index} 1k")
    start_at = logic_start()
    for index, (reset, bit) in enumerate(zip(deck.bits(128, 8), deck.bits(preset["code_held"], 8))):
        points = [(0, 0.0), (start_at, 0.0), (start_at + REF_EDGE, vdd * reset), (code_change, vdd * reset),
                  (code_change + REF_EDGE, vdd * bit)]
        sources.append(f"Vc{index} c{7 - index}_drv 0 {pwl(points)}\nRc{index} c{7 - index}_drv c{7 - index} 1k")
    fixed = {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 1}
    sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
    stop = code_change + TIMING_AFTER
    _, start = start_levels(preset, vdd)
    text = "\n".join([
        "* Gabilo ring through the register burst",
        setting.includes(analog.KIT_CELLS),
        deck.TRANSIENT_OPTIONS,
        start_from(voltages, skip=list(IC_NODES) + list(DAC_FILTER_NODES), tdc=False),
        analog.analog_core(tdc=False),
        "\n".join(sources),
        f"Vref ref_drv 0 {burst_source(vdd, [])}",
        "Rref ref_drv ref 50",
        analog.ring_start(vdd),
        start,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", f"wrdata timing.txt {' '.join(PROBES)}", ".endc", ".end"])
    deck.run(text, setting.folder, "timing")
    wave = measure.read_wrdata(setting.folder / "timing.txt", PROBES)
    found = ring_phase(wave, vdd, code_change + 0.5 * TIMING_AFTER, stop)

    # vfine over the last output cycles before the code change
    t = wave["time"]
    before = (t > code_change - 2 * T_OUT) & (t <= code_change)
    found["vfine_at_change"] = float(np.mean(wave["v(vfine)"][before]))
    print(f"loop: ring after the burst at {1e-6 / found['up'][1]:.4f} MHz, vfine {found['vfine_at_change']:.5f} V at "
          f"the code change against {preset['vfine_start']:.5f} V", file=sys.stderr)
    return found


def ring_phase(wave, vdd, since, until):
    """Pair-0 crossings each way and the output clock's rising edges between two times, each as a uniform grid."""
    t = wave["time"]
    pair = wave["v(xring.p0)"] - wave["v(xring.n0)"]
    found = {}
    for key, edge in (("up", "rise"), ("down", "fall")):
        edges = measure.crossings(t, pair, 0.0, edge)
        edges = edges[(edges > since) & (edges < until)]
        if edges.size < 3:
            raise measure.MeasureError(f"only {edges.size} pair-0 crossings between {since * 1e9:.2f} and "
                                       f"{until * 1e9:.2f} ns")
        found[key] = analog.linear_grid(edges)
    clk = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    clk = clk[(clk > since) & (clk < until)]
    if clk.size < 3:
        raise measure.MeasureError("the output buffer gave too few edges before the first injection")
    start, period = found["up"]
    offset = float(np.median(np.mod(clk - start, period)))
    found["clk"] = (start + offset, period)
    return found


def trimmed_timing(setting, preset, voltages):
    """Timing runs that trim vfine's start until it meets the preset level at the code change. A trim of the
    filter's slow mode decays by exp(-t/tau) up to the code change."""
    _, code_change = line_changes(preset)
    gain = math.exp(-code_change / preset["tau"])
    for _ in range(VFINE_TRIMS):
        timing = timing_run(setting, preset, voltages)
        error = preset["vfine_start"] - timing["vfine_at_change"]
        if abs(error) <= VFINE_TOLERANCE:
            return timing
        preset["vfine_trim"] = preset.get("vfine_trim", 0.0) + error / gain
    raise measure.MeasureError(f"vfine at the code change stays {1e3 * error:.2f} mV off the preset level "
                               f"after {VFINE_TRIMS} timing runs")


def plan_main(timing, delay, lead=None):
    """Reference start, divider release and first injection of the whole-loop run. The first injection lands
    PHASE_ERROR after a pair-0 crossing, or with lead given, that long ahead of an upward one. The divider sits two steps
    before the balance runs' alignment there, so PHASE reads hit 0, then 1, steps once more and enters TRACK two
    periods after the first injection."""
    earliest = burst_edges()[-1] + BURST_PERIOD
    clk_start, clk_period = timing["clk"]
    phases = {"up": PHASE_ERROR, "down": PHASE_ERROR} if lead is None else {"up": -lead}
    best = None
    for key, phase in phases.items():
        start, period = timing[key]
        crossing = start + period * math.ceil((earliest + delay - phase - start) / period)
        t_inject = crossing + phase
        first = math.floor((t_inject - T_REF - clk_start) / clk_period)
        clk_edges = clk_start + clk_period * np.arange(first, first + 2 * int(T_REF / clk_period) + 2)
        after = (clk_edges[clk_edges > t_inject][0] + DIVIDER_DELAY - t_inject) % T_OUT
        distance = min(after, T_OUT - after)
        if best is None or distance > best[0]:
            best = (distance, key, t_inject, clk_edges)
    distance, key, t_inject, clk_edges = best
    ref_start = t_inject - delay
    before = clk_edges[clk_edges + DIVIDER_DELAY < t_inject]
    edges_needed = 3 + RESET_SYNC_EDGES
    release = 0.5 * (before[-edges_needed] + before[-edges_needed - 1])
    print(f"loop: first injection at {t_inject * 1e9:.4f} ns by the {key}ward pair-0 crossing, window edges "
          f"{distance * 1e12:.0f} ps away, reference from {ref_start * 1e9:.3f} ns, divider released at "
          f"{release * 1e9:.3f} ns", file=sys.stderr)
    return ref_start, release, t_inject


def balance_placement(setting, preset, ref_start, wave):
    """The ring's phase in the balance run's own deck before its first injection, and how far ahead of an
    upward pair-0 crossing the injection held the ring over the spur window. The spur run's deck differs
    before its first injection only in the code, so its crossings are those of the balance run shifted by the
    code's frequency difference."""
    vdd = setting.vdd
    t = wave["time"]
    injections = measure.crossings(t, wave["v(inj)"], vdd / 2, "rise")
    if injections.size == 0:
        raise measure.MeasureError("the balance run made no injection")
    found = ring_phase(wave, vdd, injections[0] - PLACE_SPAN, injections[0] - PLACE_GUARD)
    refs = ref_edges(ref_start, BALANCE_LAST + 1)
    held = injections[(injections > refs[SPUR_FIRST]) & (injections < refs[BALANCE_LAST + 1])]
    ups = measure.crossings(t, wave["v(xring.p0)"] - wave["v(xring.n0)"], 0.0, "rise")
    found.update(lead=lock.edge_fraction(held, ups, T_OUT) * T_OUT, vfine=preset["vfine_start"], at=injections[0])
    return found


def shifted_phase(placement, preset):
    """The balance run's grids moved to the preset's code: a higher vfine runs the ring faster by the tuning gain
    from the start of the run, so its crossings come earlier in proportion to the time."""
    shift = -preset["volts_gain"] * (preset["vfine_start"] - placement["vfine"]) * placement["at"]
    return {key: (placement[key][0] + shift, placement[key][1]) for key in ("up", "down", "clk")}, shift


CTRL_INPUTS = (["d_clk", "d_rstn"] + [f"d_ca{i}" for i in (3, 2, 1, 0)] + [f"d_pa{i}" for i in (4, 3, 2, 1, 0)]
               + [f"d_cb{i}" for i in (3, 2, 1, 0)] + [f"d_pb{i}" for i in (4, 3, 2, 1, 0)]
               + ["d_hit", "d_miss", "d_div_out"] + [f"d_s{i}" for i in (5, 4, 3, 2, 1, 0)] + [f"d_{n}" for n in BUS])
CTRL_OUTPUTS = ([f"d_band{i}" for i in (3, 2, 1, 0)] + [f"d_c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
                + [f"d_pw{i}" for i in (2, 1, 0)] + ["d_inj_en", "d_nsel1", "d_nsel0", "d_step", "d_div_rst"]
                + [f"d_sc{i}" for i in (3, 2, 1, 0)] + ["d_lock", "d_lol", "d_err"]
                + [f"d_fsm{i}" for i in (3, 2, 1, 0)] + [f"d_delta{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
                + [f"d_prdata{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)] + ["d_pslverr"])
DRIVEN = ([f"band{i}" for i in (3, 2, 1, 0)] + [f"c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
          + [f"pw{i}" for i in (2, 1, 0)] + ["inj_en", "nsel1", "nsel0", "step"] + [f"sc{i}" for i in (3, 2, 1, 0)])
WATCHED = (["div_rst", "lock", "lol", "err"] + [f"fsm{i}" for i in (3, 2, 1, 0)]
           + [f"delta{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)] + [f"prdata{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
           + ["pslverr"])
MISS_WIRED = True
GRO_PROBES = [f"v(xtdc.g{i})" for i in range(GRO_STAGES)]
GRO_HOLD = 0.8e-9


def run_probes():
    return (["v(clk_out)", "v(inj)", "v(hit)", "v(vfine)", "i(vmeter)", "v(step)", "v(en)", "v(sel)",
             "v(xring.p0)", "v(xring.n0)", "v(p2)", "v(clk)", "v(inj_en)", "v(miss)"] + [f"v({n})" for n in WATCHED]
            + [f"v(c{i})" for i in range(8)] + [f"v(sc{i})" for i in range(4)] + GRO_PROBES)


def main_deck(setting, preset, ref_start, release, voltages, name, periods=PERIODS, step_period=None):
    """The whole loop from PRESET for periods reference periods, with the phase step from step_period on.
    Runs of one preset differ in nothing else, so they are equal up to the step."""
    vdd = setting.vdd
    logic = (deck.ROOT / "build/ctrl.vvp").resolve()
    if not logic.is_file():
        raise ngspice.SimulationError(f"{logic} is missing: build it with make ctrl")
    refs = ref_edges(ref_start, periods, step_period)
    stop = ref_start + periods * T_REF + 1e-9
    (setting.folder / f"bus_{name}.txt").write_text(bus_lines(transfers(preset, ref_edges(ref_start))))
    probes = run_probes()
    core = analog.analog_core(rst_node="rst", scramble=False).replace("Vdda vdda 0 {vdd}", "Vdda vdda_pad 0 {vdd}\nVmeter vdda_pad vdda 0")
    miss = "miss" if MISS_WIRED else "0"
    _, start = start_levels(preset, vdd)
    text = "\n".join([
        "* Gabilo whole loop on transistors",
        setting.includes(analog.KIT_CELLS),
        deck.TRANSIENT_OPTIONS,
        start_from(voltages, skip=list(IC_NODES) + list(DAC_FILTER_NODES)),
        core,
        "",
        "* reference pad with the programming burst, logic reset and divider reset",
        f"Vref ref_drv 0 {burst_source(vdd, refs)}",
        "Rref ref_drv ref 50",
        reset_source(vdd),
        step_source("rst", "rst", release, vdd, True),
        "",
        "* register bus from the bench",
        f'.model bus d_source(input_file="bus_{name}.txt")',
        "Abus [" + " ".join(f"d_{n}" for n in BUS) + "] bus",
        "",
        "* ctrl through d_cosim, its outputs driven by kit buffers on vddd",
        "* The outputs follow clk by CTRL_DELAY, so that inj_en rises after the pulse of the edge that sets it.",
        f".model to_logic adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=50e-12 t_fall=50e-12)",
        f'.model ctrl d_cosim simulation="ivlng" delay={CTRL_DELAY:.3e} queue_size=1024 sim_args=["{logic}"]',
        f"Ain [clk rstn ca3 ca2 ca1 ca0 pa4 pa3 pa2 pa1 pa0 cb3 cb2 cb1 cb0 pb4 pb3 pb2 pb1 pb0 hit {miss} div_out "
        "s5 s4 s3 s2 s1 s0] [" + " ".join(CTRL_INPUTS[:-len(BUS)]) + "] to_logic",
        "Actrl [" + " ".join(CTRL_INPUTS) + "] [" + " ".join(CTRL_OUTPUTS) + "] ctrl",
        "Aout [" + " ".join(CTRL_OUTPUTS) + "] [" + " ".join(analog_names()) + "] from_logic",
        "\n".join(f"xdrv_{n} {n}_l 0 0 vddd vddd {n} sky130_fd_sc_hd__buf_2" for n in DRIVEN),
        "",
        "* start from rest, vfine precharged and the lines at ctrl's reset levels",
        analog.ring_start(vdd),
        start,
        reset_levels(vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end"])
    return text, probes


def analog_names():
    """The node that each of ctrl's outputs drives, in port order: a kit buffer's input or a watched node."""
    names = []
    for output in CTRL_OUTPUTS:
        name = output[2:]
        if name not in DRIVEN and name not in WATCHED:
            raise ngspice.SimulationError(f"ctrl output {name} drives nothing")
        names.append(f"{name}_l" if name in DRIVEN else name)
    return names


def reset_levels(vdd):
    """The band and code lines at the levels that ctrl drives from reset, band 0 and code 128."""
    levels = dict(zip([f"band{i}" for i in (3, 2, 1, 0)], deck.bits(0, 4)))
    levels |= dict(zip([f"c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)], deck.bits(128, 8)))
    return ".ic " + " ".join(f"v({node})={vdd * bit:.3f}" for node, bit in levels.items())


def sampled(wave, name, times, vdd):
    """Logic levels of a watched node at given times, which must lie inside the record, because interpolation
    would hold the last level past its end."""
    t = wave["time"]
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise measure.MeasureError(f"{name} is read at {times.max() * 1e9:.2f} ns, outside the record that ends at "
                                   f"{t[-1] * 1e9:.2f} ns")
    return (np.interp(times, t, wave[name]) > vdd / 2).astype(int)


def analyse(setting, preset, ref_start, wave, failures, periods=PERIODS, step_at=None):
    """The figures of a run from PRESET over the spur window, and with step_at, the time at which the code step
    reaches the lines, those of the code step, the TDC check, the miss flag and the power. A measurement that cannot
    be made is added to failures and its figure left out. Returns the figures, the output edges, the reference
    edges and the window's edge pattern with the place of the injection in it.

    spur_dj_gap_db, which the cross-check row holds, compares the spur with the DJpp of the edge pattern that
    repeats every reference period (djpp_periodic_ps), because DJpp = (2/pi) T_out 10^(spur/20) is the relation of a
    periodic jitter and its spur. The whole DJpp (djpp_ps) also holds the modulator's wander, which lies on no
    reference harmonic; its gap (spur_dj_gap_whole_db) and the wander (djpp_wander_ps) are printed beside it."""
    vdd = setting.vdd
    t = wave["time"]
    refs = ref_edges(ref_start, periods)
    edges = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    figures = {}
    whole = step_at is not None
    window_last = min(SPUR_LAST, periods - 1)

    # Periods that hold exactly N cycles from the spur window to the end, and phase drift over the spur window
    counts = lock.cycles_per_period(edges, refs, SPUR_FIRST, periods - 1)
    drift = lock.phase_drift(edges, refs, T_OUT, SPUR_FIRST, window_last)

    # hit, lock and state at every falling clk edge, where ctrl reads them
    reads = refs[:-1] + T_REF / 2
    hits = sampled(wave, "v(hit)", reads, vdd)
    locks = sampled(wave, "v(lock)", reads, vdd)
    state = sum(sampled(wave, f"v(fsm{i})", reads, vdd) << i for i in range(4))
    tracked = [k for k in range(periods) if state[k] == TRACK]
    track_from = tracked[0] if tracked else None
    print("loop: state by period " + " ".join(str(s) for s in state), file=sys.stderr)
    print("loop: hit by period   " + " ".join(str(h) for h in hits), file=sys.stderr)
    if track_from != TRACK_PERIOD:
        failures.append(f"ctrl entered TRACK in period {track_from}, not in period {TRACK_PERIOD} as planned")

    # Δ of period k, registered DELTA_LATENCY rising clk edges after the period begins
    delta_times = refs[DELTA_LATENCY:] - 1e-9
    raw = sum(sampled(wave, f"v(delta{i})", delta_times, vdd) << i for i in range(8))
    delta = np.where(raw >= 128, raw - 256, raw).astype(float)
    print("loop: delta by period " + " ".join(str(int(d)) for d in delta), file=sys.stderr)
    code_now = sum(sampled(wave, f"v(c{i})", reads, vdd) << i for i in range(8))
    print("loop: code by period  " + " ".join(str(int(c)) for c in code_now), file=sys.stderr)
    vfine = [float(np.mean(wave["v(vfine)"][(t >= refs[k]) & (t < refs[k + 1])])) for k in range(periods)]
    print("loop: vfine by period (mV from the preset level) "
          + " ".join(f"{1e3 * (v - preset['vfine_start']):+.2f}" for v in vfine), file=sys.stderr)

    # GRO advance in each window, which the TDC quantises
    advances = lock.gro_advances(t, wave["v(en)"], wave["v(sel)"], wave["v(xtdc.g0)"], vdd / 2, refs, 3e-9, GRO_STAGES)
    advance = advances[:, 0] - advances[:, 1]
    print("loop: A - B by period (quanta) " + " ".join(f"{a:+.2f}" for a in advance), file=sys.stderr)

    # TDC check: summed Δ over TRACK against the whole stage transitions of the GRO in windows A and B
    lengths = lock.window_lengths(t, wave["v(en)"], wave["v(sel)"], vdd / 2, refs, 3e-9)
    window = range(SPUR_FIRST, window_last + 1)
    quantum = float(np.nanmedian([lengths[k, 0] / advances[k, 0] for k in window]))
    figures.update(mean_delta=float(np.mean(delta[SPUR_FIRST:window_last + 1])),
                   mean_advance_quanta=float(np.mean(advance[SPUR_FIRST:window_last + 1])), quantum_ps=quantum * 1e12)

    # Trend of the advance and vfine's offset from the preset level over the window, which show where a
    # balance carried over from a shorter run goes wrong
    periods_in = np.arange(SPUR_FIRST, window_last + 1)
    if np.all(np.isfinite(advance[periods_in])):
        figures["advance_slope_quanta"] = float(np.polyfit(periods_in, advance[periods_in], 1)[0])
    figures["vfine_offset_mv"] = 1e3 * float(np.mean([vfine[k] for k in periods_in]) - preset["vfine_start"])
    try:
        if not whole:
            raise Skipped
        counts_ab = lock.gro_transitions(t, wave["v(en)"], wave["v(sel)"], [wave[p] for p in GRO_PROBES],
                                         vdd / 2, refs, 3e-9, GRO_HOLD)
        transitions = counts_ab[:, 0] - counts_ab[:, 1]
        print("loop: A - B by period (stage transitions) "
              + " ".join("nan" if not np.isfinite(c) else f"{int(c):+d}" for c in transitions), file=sys.stderr)
        first = (track_from if track_from is not None else periods) + 1
        chosen = [k for k in range(first, delta.size) if np.isfinite(transitions[k])]
        if len(chosen) < 10:
            raise measure.MeasureError(f"only {len(chosen)} tracked periods with both windows for the TDC check")
        counted = float(np.sum(delta[chosen]))
        advanced = float(np.sum(transitions[chosen]))
        figures.update(tdc_delta_sum=counted, tdc_transition_sum=advanced,
                       tdc_advance_sum=float(np.sum(advance[chosen])),
                       tdc_sum_ok=int(lock.tdc_sum_agrees(counted, advanced)),
                       tdc_periods_equal=int(np.sum(delta[chosen] == transitions[chosen])), tdc_periods=len(chosen))
    except measure.MeasureError as error:
        failures.append(f"TDC check: {error}")
    except Skipped:
        pass

    # Code step: the correction inside window A from the output edges, against the tuning curve through the RC
    injections = measure.crossings(t, wave["v(inj)"], vdd / 2, "rise")
    step_ok = False
    try:
        if not whole:
            raise Skipped
        corrections = lock.window_corrections(edges, injections, N, T_OUT)
        period_of = np.searchsorted(refs, injections, side="right") - 1
        by_period = np.full(PERIODS, np.nan)
        for k, value in zip(period_of, corrections):
            if 0 <= k < PERIODS:
                by_period[k] = value
        print("loop: correction by period (ps) " + " ".join(f"{c * 1e12:+.1f}" for c in by_period), file=sys.stderr)
        before, after = list(CHECK_BEFORE), list(CHECK_AFTER)
        if not all(np.isfinite(by_period[k]) for k in before + after):
            raise measure.MeasureError("an output edge around the code step is missing")
        measured = lock.step_against_trend(by_period, before, after)

        # The prediction takes the vfine that the run made through the tuning gain, read the same way, because
        # the modulator's dither moves vfine by a tenth of a mV at times and a line through the periods
        # before the step follows that, too. The code step through the DAC filter alone is printed beside it.
        inside = (period_of >= 0) & (period_of < PERIODS)
        from_vfine = np.full(PERIODS, np.nan)
        from_vfine[period_of[inside][1:]] = lock.vfine_corrections(t, wave["v(vfine)"], injections[inside],
                                                                    preset["vfine_start"], preset["volts_gain"])
        predicted = lock.step_against_trend(from_vfine, before, after)
        print("loop: correction less its vfine prediction by period (ps) "
              + " ".join(f"{c * 1e12:+.1f}" for c in by_period - from_vfine), file=sys.stderr)
        fine = np.linspace(refs[0], refs[-1], 20 * PERIODS + 1)
        shift = preset["volts_gain"] * lock.step_prediction(fine, step_at, preset["step_volts"], preset["tau"])
        accumulated = np.concatenate([[0.0], np.cumsum(0.5 * (shift[1:] + shift[:-1]) * np.diff(fine))])
        through_filter = float(np.mean(np.interp(refs[after] + preset["delay"], fine, accumulated)
                                       - np.interp(refs[after] + preset["delay"] - T_REF, fine, accumulated)))

        # Hold the sign against the commanded step too, since a step applied the wrong way round moves vfine, and
        # with it the prediction, the wrong way as well
        step_ok = lock.step_agrees(measured, predicted, through_filter, 0.3)
        figures.update(code_step_ps=measured * 1e12, code_step_predicted_ps=predicted * 1e12,
                       code_step_filter_ps=through_filter * 1e12,
                       code_step_sign_ok=int(measured * through_filter > 0))
    except measure.MeasureError as error:
        failures.append(f"code step: {error}")
    except Skipped:
        pass

    # Miss flag with lock held
    misses = sampled(wave, "v(miss)", reads, vdd) if MISS_WIRED else np.zeros(periods, dtype=int)
    held = all(locks[k] and hits[k] and not misses[k] for k in range(SPUR_FIRST, periods))
    figures.update(miss_count=int(np.sum(misses[SPUR_FIRST:periods])), miss_on_transistors=int(MISS_WIRED),
                   cycles_min=min(counts), cycles_max=max(counts), drift_ps=drift * 1e12,
                   track_from_period=track_from if track_from is not None else -1)
    if whole:
        locked = all(count == N for count in counts) and drift < 5e-12 and held and step_ok
        figures.update(locked=int(locked), code_step_ok=int(step_ok), code_step_pct=100 * preset["step_relative"])

    # Read the delays from the reference pad to the injection and to the logic clock, and the lock state: the delay from
    # each injection to the next rising crossing of ring pair 2, in output periods
    inside = (injections > refs[SPUR_FIRST]) & (injections < refs[window_last + 1])
    for name, key in (("v(inj)", "ref_to_inj_ps"), ("v(clk)", "ref_to_clk_ps")):
        rising = measure.crossings(t, wave[name], vdd / 2, "rise") if name != "v(inj)" else injections
        figures[key] = float(np.mean(lock.edge_delays(rising, refs[SPUR_FIRST:window_last + 1], T_REF / 4))) * 1e12
    ring_edges = measure.crossings(t, wave["v(p2)"], vdd / 2, "rise")
    figures["lock_fraction"] = lock.edge_fraction(injections[inside], ring_edges, T_OUT)

    # Place of the injection in window A, in output cycles
    places = lock.injection_places(t, wave["v(en)"], wave["v(sel)"], vdd / 2,
                                   injections[(injections > refs[SPUR_FIRST]) & (injections < refs[window_last + 1])])
    figures["injection_place_cycles"] = float(np.nanmean(places)) / T_OUT if np.any(np.isfinite(places)) else -1.0

    # RATIO as read back in the access cycle of its read
    names = [name for name, _, _ in programme(preset)]
    read_at = burst_edges()[3 + 2 * (len(names) - 1 - names[::-1].index("RATIO"))] - BURST_PERIOD / 4
    figures["ratio_read"] = int(sum(sampled(wave, f"v(prdata{i})", [read_at], vdd)[0] << i for i in range(8)))

    # Spur and deterministic jitter over the spur window
    first = refs[SPUR_FIRST]
    last = first + (window_last + 1 - SPUR_FIRST) * T_REF
    spur = measure.spur_dbc(t, wave["v(clk_out)"], F_TARGET, F_REF, first, last)
    window = edges[(edges >= first) & (edges < last)]
    djpp = measure.djpp(window, T_OUT)

    # Cross-check the spur on the part of the jitter that repeats every reference period, because
    # DJpp = (2/pi) T_out 10^(spur/20) relates a periodic jitter to its spur. The modulator's dither also wanders
    # the phase by a few ps over the window on no reference harmonic; the whole DJpp holds that wander and its gap
    # is printed beside the row's.
    periodic = lock.periodic_djpp(window, T_OUT, N)
    figures.update(spur_dbc=spur, djpp_ps=djpp * 1e12, djpp_periodic_ps=periodic * 1e12,
                   djpp_wander_ps=(djpp - periodic) * 1e12,
                   spur_dj_gap_db=abs(spur - measure.spur_from_djpp(periodic, T_OUT)),
                   spur_dj_gap_whole_db=abs(spur - measure.spur_from_djpp(djpp, T_OUT)))
    shape = {"pattern": lock.edge_pattern(window, T_OUT, N), "first": lock.first_after(window, injections[inside], N), "quantum": quantum}

    # vfine's ripple at the reference frequency over the spur window: 1 mV gives about 6 ps of DJpp at tt
    try:
        figures["vfine_ripple_uv"] = 1e6 * lock.tone_amplitude(t, wave["v(vfine)"], F_REF, first, last)
    except measure.MeasureError as error:
        failures.append(f"vfine ripple: {error}")

    # Analog power over the spur window
    current = wave["i(vmeter)"]
    inside = (t >= first) & (t <= last)
    analog_mw = float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])) * vdd * 1e3
    figures["analog_power_mw"] = abs(analog_mw)
    return figures, edges, refs, shape


class Skipped(Exception):
    """A figure that the run does not hold."""


def ctrl_power(setting):
    """ctrl's power from OpenSTA on the synthesised netlist at 50 MHz."""
    script = deck.ROOT / "flow/power.sh"
    if not script.is_file():
        raise ngspice.SimulationError(f"{script} is missing")
    done = subprocess.run(["bash", str(script), str(setting.folder / "ctrl_power"), str(CTRL_POWER_ACTIVITY)],
                          cwd=deck.ROOT, capture_output=True, text=True)
    (setting.folder / "ctrl_power.log").write_text(done.stdout + done.stderr)
    found = ngspice.measures(done.stdout)
    if done.returncode != 0 or "ctrl_power_mw" not in found:
        raise ngspice.SimulationError(f"ctrl power run failed, see {setting.folder / 'ctrl_power.log'}")
    return found["ctrl_power_mw"]


def set_preset(preset, exact):
    """Whole code, FRAC and the vfine level of an exact code between the two searched codes."""
    whole, frac256 = int(math.floor(exact)), round((exact - math.floor(exact)) * 256)
    if frac256 == 256:
        whole, frac256 = whole + 1, 0
    share = exact - preset["below"]["code"]
    lsb = preset["above"]["vfine_dac"] - preset["below"]["vfine_dac"]
    preset.update(exact=exact, code=whole, frac=frac256 * 4, frac256=frac256, code_held=whole, share=share,
                  vfine_start=preset["below"]["vfine_dac"] + share * lsb)


def whole_runs(setting, preset, voltages, runs, placement=None):
    """Place the first injection for the preset, from a timing run or with placement from the balance run, then run
    each (name, periods, step period) side by side from the same start. Returns the reference start, the planned
    first injection and each run's waveforms."""
    timing = trimmed_timing(setting, preset, voltages)
    if placement is None:
        ref_start, release, t_inject = plan_main(timing, preset["delay"])
    else:
        grids, shift = shifted_phase(placement, preset)
        print(f"loop: placed from the balance run's crossings, moved {shift * 1e12:+.1f} ps for the code, at its "
              f"lock point {placement['lead'] * 1e12:.1f} ps ahead of an upward crossing", file=sys.stderr)
        ref_start, release, t_inject = plan_main(grids, preset["delay"], placement["lead"])
    decks = [main_deck(setting, preset, ref_start, release, voltages, name, periods, step_period)
             for name, periods, step_period in runs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        list(pool.map(lambda entry: deck.run(entry[1][0], setting.folder, entry[0][0]), zip(runs, decks)))
    waves = [measure.read_wrdata(setting.folder / f"{name}.txt", probes) for (name, _, _), (_, probes) in zip(runs, decks)]
    return ref_start, t_inject, waves


def model_command(*arguments):
    """The model bench as a process of its own, which shares the run folder with this one."""
    return subprocess.Popen([sys.executable, "-m", "gabilo.model_bench", *arguments], cwd=deck.ROOT,
                            stdout=subprocess.PIPE, text=True)


def model_result(process, what):
    output, _ = process.communicate()
    if process.returncode != 0:
        raise ngspice.SimulationError(f"the model's {what} failed (exit code {process.returncode})")
    return ngspice.measures(output)


def spur_figures(setting, preset, ref_start, wave, twin, offset_quanta, failures):
    """Figures of the spur run, and the settling from the twin less the spur run."""
    figures, _, _, _ = analyse(setting, preset, ref_start, wave, failures, PERIODS, preset["step_at"])
    figures["mean_advance_less_offset_quanta"] = figures["mean_advance_quanta"] - offset_quanta
    figures["balance_ok"] = int(abs(figures["mean_advance_less_offset_quanta"]) <= ADVANCE_LIMIT)
    print("loop: ctrl's lock flag in this run comes from PRESET's path, which sets lock without the frequency "
          "check; lock detection with the frequency check is shown by the model's cold start", file=sys.stderr)
    figures["lock_flag_from_preset"] = 1

    # Read the settling from the twin less the spur run, edge by edge on ring pair 2, where the model takes its output
    try:
        vdd = setting.vdd
        twin_refs = ref_edges(ref_start, TWIN_PERIODS, STEP_PERIOD)
        ring = measure.crossings(wave["time"], wave["v(p2)"], vdd / 2, "rise")
        twin_ring = measure.crossings(twin["time"], twin["v(p2)"], vdd / 2, "rise")
        twin_ring = twin_ring[twin_ring < twin_refs[-1]]
        settling, unsettled, final, before = lock.twin_settling(ring, twin_ring, twin_refs[STEP_PERIOD], PHASE_STEP,
                                                                N, SETTLED_SHARE)
        difference = twin_ring - ring[:twin_ring.size]
        print(f"loop: twin less spur run on pair 2, largest difference before the step {before * 1e12:.3g} ps; after "
              "it by edge (ps) " + " ".join(f"{d * 1e12:.1f}" for d in difference[twin_ring >= twin_refs[STEP_PERIOD]]),
              file=sys.stderr)
        figures["twin_before_ps"] = before * 1e12
        lock.twin_before_held(before)
        injections = measure.crossings(twin["time"], twin["v(inj)"], vdd / 2, "rise")
        beta = lock.effective_beta(ring, twin_ring, injections, twin_refs[STEP_PERIOD], PHASE_STEP, N)
        print(f"loop: effective beta {beta:.4f} from the first period after the step", file=sys.stderr)
        figures.update(settling_ns=settling * 1e9, settling_unsettled_edge_ns=unsettled * 1e9,
                       twin_final_ps=final * 1e12, effective_beta=beta)
    except measure.MeasureError as error:
        failures.append(f"settling: {error}")
    return figures


def held_figures(figures, side):
    """The residual that the spur run held over its spur window, in ps a period with its side (+1 a faster ring,
    -1 a slower one), and whether the spur figure stands: at or beyond OFFSET on the side given."""
    advance, quantum = figures.get("mean_advance_quanta", math.nan), figures.get("quantum_ps", math.nan)
    if not (math.isfinite(advance) and math.isfinite(quantum) and quantum > 0):
        return {"spur_stands": 0}
    residual = lock.held_residual(advance, quantum * 1e-12)
    return {"residual_held_ps": residual * 1e12, "residual_side": 1 if residual >= 0 else -1,
            "spur_stands": int(lock.residual_stands(residual, side, OFFSET))}


def withhold_spur(figures):
    """Take the spur out of the figures, so that its rows fail, and keep it under another name for the record."""
    if "spur_dbc" in figures:
        figures["spur_unheld_dbc"] = figures.pop("spur_dbc")


def first_injection_figures(setting, wave, planned, lead):
    """Where the spur run's first injection landed against its plan: how far ahead of the next upward
    pair-0 crossing of the ring's grid before the injection it came, and its miss."""
    injections = measure.crossings(wave["time"], wave["v(inj)"], setting.vdd / 2, "rise")
    if injections.size == 0:
        raise measure.MeasureError("the spur run made no injection")
    first = injections[0]
    start, period = ring_phase(wave, setting.vdd, first - PLACE_SPAN, first - PLACE_GUARD)["up"]
    landed = lock.grid_lead(start, period, first)
    print(f"loop: first injection of the spur run {landed * 1e12:.1f} ps ahead of an upward pair-0 crossing against "
          f"{lead * 1e12:.1f} ps planned, {(first - planned) * 1e12:+.1f} ps from its planned time", file=sys.stderr)
    miss = (lead - landed + period / 2) % period - period / 2
    return {"first_injection_lead_ps": landed * 1e12, "first_injection_miss_ps": miss * 1e12}


def fatal_failures(failures):
    """Failures that stop the bench. A settling that cannot be read on the transistors leaves only
    settling_error_pct unprinted, so that its row fails without its figure and the other rows keep theirs."""
    return [failure for failure in failures if not failure.startswith("settling:")]


def reanalyse(setting):
    """The spur run's and the twin's figures again from the waveforms and plan that a run left in the folder."""
    path = setting.folder / "loop_plan.json"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing, so there is no run to analyse")
    preset = json.loads(path.read_text())
    names = (preset.get("spur_run", "loop_spur"), preset.get("twin_run", "loop_twin"))
    waves = [measure.read_wrdata(setting.folder / f"{name}.txt", run_probes()) for name in names]
    failures = []
    figures = spur_figures(setting, preset, preset["ref_start"], *waves, preset["offset_quanta"], failures)
    side = int(preset.get("offset_side", 1 if preset["offset_quanta"] >= 0 else -1))
    figures.update(held_figures(figures, side), check_sixteenths=preset["check"])
    if not figures["spur_stands"]:
        withhold_spur(figures)
    return figures, failures


def loop_figures(setting, fit):
    """Every transistor figure at the setting's corner. fit is the model bench's process that measures the blocks
    at the corner, from which the code step takes the injection's lock range."""
    figures, failures, cpu = {}, [], {}
    mark = deck.cpu_minutes()

    # Solve the rest point once for every later deck
    voltages = operating_point(setting)

    # Find the free-running point
    progress("rest point solved")
    search = Search(setting, start_from(voltages, skip=IC_NODES[:8], tdc=False, levels=False))
    preset = find_preset(search)
    print(f"loop: free-running preset band {preset['band']} code {preset['code']} fraction {preset['frac']}/1024, "
          f"{preset['f_preset'] / 1e6:.4f} MHz, {100 * preset['gain_per_lsb']:.4f} % per LSB", file=sys.stderr)
    free_code = preset["code"] + preset["frac"] / 1024
    low = preset["below"]["code"]
    lsb = preset["above"]["vfine_dac"] - preset["below"]["vfine_dac"]
    dac = dac_filter(setting, 128, low if low != 128 else 129)
    volts_gain = (preset["steps"]["f"] - preset["below"]["f"]) / (preset["steps"]["vfine"] - preset["below"]["vfine"]) / F_TARGET
    preset.update(delay=DELAY_GUESS, clk_delay=CLK_DELAY_GUESS, tau=dac["tau"], v_reset_code=dac["v_from"],
                  volts_gain=volts_gain)
    set_preset(preset, free_code)

    cpu["preparation"] = deck.cpu_minutes() - mark

    # Balance the windows in the spur run's own deck, started in lock at the free-running point, over the spur
    # window. The CHECK step reaches the code only after the spur window, so this run holds the largest one until
    # the fit gives the lock range.
    progress("free-running point found, balance run from PRESET")
    mark = deck.cpu_minutes()
    preset["check"] = 16
    ref_start, _, (wave,) = whole_runs(setting, preset, voltages, [("loop_balance", BALANCE_LAST + 1, None)])
    found, _, _, shape = analyse(setting, preset, ref_start, wave, failures, BALANCE_LAST + 1)
    placement = balance_placement(setting, preset, ref_start, wave)
    cpu["balance"] = deck.cpu_minutes() - mark
    advance, quantum = found["mean_advance_quanta"], shape["quantum"]
    if not (math.isfinite(advance) and quantum > 0):
        raise measure.MeasureError(f"the balance run gave no GRO advance over the spur window ({advance}, {quantum})")
    per_code = preset["gain_per_lsb"] * T_REF / quantum
    balanced = free_code - advance / per_code

    # Size the code step within a third of the lock range
    per_lsb = lsb * volts_gain
    waited = deck.cpu_minutes()
    fitted = model_result(fit, "block runs and fit")
    cpu["model_fit"] = deck.cpu_minutes() - waited
    lock_range_pct = ngspice.require(fitted, "lock_range_12_pct")["lock_range_12_pct"]
    check = min(16, int(16 * lock_range_pct / 100 / 3 / per_lsb))
    if check < 4:
        raise measure.MeasureError(f"a third of the lock range is only {check}/16 LSB at {100 * per_lsb:.3f} % per LSB")
    preset.update(check=check, step_volts=check / 16 * lsb, step_relative=check / 16 * per_lsb)
    print(f"loop: code step {check}/16 LSB, {100 * preset['step_relative']:.3f} % against a third of the "
          f"{lock_range_pct:.3f} % lock range", file=sys.stderr)

    # Offset by the settled error's share of the spur budget, on the side that the window's pattern makes worse,
    # and beyond the balance's tolerance, so that the residual held cannot fall short by the balance's own error
    pattern = shape["pattern"] - lock.correction_pattern(N, shape["first"], advance * quantum)
    side, tones = lock.offset_side(pattern, shape["first"], OFFSET)
    aim = side * (OFFSET + ADVANCE_LIMIT * quantum)
    offset = aim / T_REF / preset["gain_per_lsb"]
    print(f"loop: balance run at code {free_code:.4f}: mean A - B {advance:+.3f} quanta of {quantum * 1e12:.1f} ps over "
          f"periods {SPUR_FIRST} to {BALANCE_LAST}, {per_code:.3f} quanta per LSB, so the window balances at code "
          f"{balanced:.4f}; the reference tone of its pattern reads {tones[1] * 1e12:.2f} ps faster and "
          f"{tones[-1] * 1e12:.2f} ps slower by {OFFSET * 1e12:.0f} ps a period, so the run aims "
          f"{aim * 1e12:+.2f} ps a period ({'faster' if side > 0 else 'slower'})", file=sys.stderr)
    figures.update(free_running_code=free_code, balance_run_advance_quanta=advance, balance_code=balanced,
                   offset_side=side, offset_ps=aim * 1e12, offset_lsb=offset,
                   offset_quanta=aim / quantum, predicted_tone_faster_ps=tones[1] * 1e12,
                   predicted_tone_slower_ps=tones[-1] * 1e12)

    # Run the spur run and its twin with the phase step side by side from the same start, and once more from the
    # first try's own advance when its residual falls short of OFFSET on the worse side
    preset.update(delay=found["ref_to_inj_ps"] * 1e-12, clk_delay=found["ref_to_clk_ps"] * 1e-12)
    code = balanced + offset
    held = []
    cpu["spur_and_twin"] = 0.0
    for attempt in range(SPUR_TRIES):
        progress("windows balanced, spur run and twin" if attempt == 0 else "residual short, spur run and twin again")
        mark = deck.cpu_minutes()
        suffix = "" if attempt == 0 else f"_repeat{attempt}"
        set_preset(preset, code)
        ref_start, t_inject, (wave, twin) = whole_runs(
            setting, preset, voltages, [(f"loop_spur{suffix}", PERIODS, None), (f"loop_twin{suffix}", TWIN_PERIODS, STEP_PERIOD)],
            placement)
        cpu["spur_and_twin"] += deck.cpu_minutes() - mark
        step_at = ref_start + (KICK_PERIOD + STEP_LATENCY) * T_REF + preset["clk_delay"] + CTRL_DELAY
        preset["step_at"] = step_at
        plan = {key: value for key, value in preset.items() if isinstance(value, (int, float))}
        plan.update(ref_start=ref_start, step_at=step_at, offset_quanta=aim / quantum, offset_side=side,
                    spur_run=f"loop_spur{suffix}", twin_run=f"loop_twin{suffix}", tries=attempt + 1)
        (setting.folder / "loop_plan.json").write_text(json.dumps(plan, indent=1))
        tried = []
        found_spur = spur_figures(setting, preset, ref_start, wave, twin, aim / quantum, tried)
        standing = held_figures(found_spur, side)
        residual = standing.get("residual_held_ps", math.nan)
        held.append(residual)
        print(f"loop: try {attempt + 1} at code {code:.4f} held {residual:+.2f} ps a period against the aim "
              f"{aim * 1e12:+.2f} ps, {'standing' if standing['spur_stands'] else 'short of'} "
              f"{side * OFFSET * 1e12:+.0f} ps", file=sys.stderr)
        if standing["spur_stands"] or attempt + 1 == SPUR_TRIES or not math.isfinite(residual):
            break
        code = lock.aimed_code(code, found_spur["mean_advance_quanta"], aim / quantum, per_code)
    failures += tried
    figures.update(first_injection_figures(setting, wave, t_inject, placement["lead"]))
    figures.update(found_spur)
    figures.update(standing, spur_repeats=len(held) - 1, residual_aim_ps=aim * 1e12)
    figures.update({f"residual_held_try{k + 1}_ps": value for k, value in enumerate(held) if math.isfinite(value)})
    if not standing["spur_stands"]:
        withhold_spur(figures)
        reason = ("the balance could not be read" if not math.isfinite(held[-1]) else
                         f"the residual held {held[-1]:+.2f} ps a period lies short of {side * OFFSET * 1e12:+.0f} ps")
        print(f"loop: no spur figure, because {reason}", file=sys.stderr)

    figures["ctrl_power_mw"] = ctrl_power(setting)
    figures["power_mw"] = figures["analog_power_mw"] + figures["ctrl_power_mw"]
    figures.update(preset_band=preset["band"], preset_code=preset["exact"], lock_range_pct=lock_range_pct,
                   check_sixteenths=check, dac_tau_ns=dac["tau"] * 1e9, beta_transistor=fitted.get("beta_12", -1.0))
    figures.update({f"cpu_{name}_minutes": value for name, value in cpu.items()})
    figures["cpu_transistor_minutes"] = cpu["balance"] + cpu["spur_and_twin"]
    figures["cpu_minutes"] = deck.cpu_minutes()
    return figures, failures


def model_agreement(figures, found):
    """Settling time, effective beta and the CHECK step's correction a period, model against transistors, in per
    cent of the transistors' figure, for each figure that both runs gave."""
    agreement = {}
    for name, key in (("settling_ns", "settling_error_pct"), ("effective_beta", "effective_beta_error_pct"),
                      ("code_step_ps", "step_correction_error_pct")):
        if name in figures and name in found and figures[name] != 0:
            agreement[key] = 100 * abs(found[name] - figures[name]) / abs(figures[name])
    return agreement


def main(argv):
    setting = deck.Setting()
    deck.echo_progress(setting)
    if argv == ["reanalyse"]:
        figures, failures = reanalyse(setting)
    elif argv:
        raise RuntimeError("usage: python -m gabilo.loop [reanalyse]")
    else:
        # Fit the model in a process of its own while the transistors run
        fit = model_command("fit")
        try:
            figures, failures = loop_figures(setting, fit)
        finally:
            if fit.poll() is None:
                fit.kill()
                fit.wait()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Run the model's twin in the transistors' lock state and compare
    progress("model twin")
    found = model_result(model_command("twin", f"{figures['lock_fraction']:.6f}", str(int(figures["check_sixteenths"]))),
                         "twin runs")
    agreement = {f"model_{name}": value for name, value in found.items()}
    agreement.update(model_agreement(figures, found))
    agreement["cpu_minutes_with_model"] = deck.cpu_minutes()
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}", flush=True)
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)

    # Fail the bench where a figure could not be measured
    fatal = fatal_failures(failures)
    if fatal:
        raise measure.MeasureError(f"{len(fatal)} figures could not be measured: {'; '.join(fatal)}")
    if "settling_ns" in figures and "settling_error_pct" not in agreement:
        raise measure.MeasureError("the model gave no settling time to compare")
    if "code_step_ps" in figures and "step_correction_error_pct" not in agreement:
        raise measure.MeasureError("the model gave no CHECK step correction to compare")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, measure.MeasureError, model_logic.ModelError, RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
