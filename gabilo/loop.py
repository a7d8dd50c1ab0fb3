"""Whole-loop bench"""

import math
import subprocess
import sys

import numpy as np

from gabilo import deck, lock, measure, ngspice

N = 12
NSEL = (1, 0)
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
T_OUT = 1 / F_TARGET
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2")
SEARCH_NS = 20
MAX_STEP = "20p"
MEASURE_FROM_NS = 6
PRESET_TOLERANCE = 2e-4

# Digital outputs into ctrl, each a logic input plus its wire
PROBES = ["v(clk_out)", "v(vfine)", "v(xring.p0)", "v(xring.n0)", "v(xbuf.g1)"]
LOGIC_INPUTS = ["hit", "miss", "div_out", "s5", "s4", "s3", "s2", "s1", "s0",
                "ca3", "ca2", "ca1", "ca0", "pa4", "pa3", "pa2", "pa1", "pa0",
                "cb3", "cb2", "cb1", "cb0", "pb4", "pb3", "pb2", "pb1", "pb0", "clk"]


def analog_core(rst_node="rst", tdc=True):
    """Every analog block as it stands on the chip, with the clock sink and the logic's input loads.
    Without the TDC, en and sel carry its input load instead; the ring does not see the TDC."""
    lines = [
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "xbias vdda 0 vbp vbn bias",
        "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "xbuf vdda 0 p2 clk_out out_buffer",
        "xsink clk_out 0 0 vddd vddd clk_sink sky130_fd_sc_hd__clkbuf_4",
        "Cw_clk_out clk_out 0 50f",
        f"xdiv vdda 0 clk_out {rst_node} nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider",
        "xtdc vdda 0 en sel ca3 ca2 ca1 ca0 pa4 pa3 pa2 pa1 pa0 cb3 cb2 cb1 cb0 pb4 pb3 pb2 pb1 pb0 sc3 sc2 sc1 sc0 tdc\n"
        "Vscramble scramble_level 0 0\n" + "\n".join(f"Rscramble{k} scramble_level sc{k} 1k" for k in range(4))
        if tdc else "Cin_en en 0 10f\nCin_sel sel 0 10f",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "xpg vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen",
    ]
    lines += [f"Cin_{name} {name} 0 5f" for name in LOGIC_INPUTS if tdc or name[:2] not in ("ca", "pa", "cb", "pb")]
    return "\n".join(lines)


def ring_start(vdd):
    """Start the ring from alternating node levels so that it does not sit at its metastable point."""
    levels = {"p0": 1, "n0": 0, "p1": 0, "n1": 1, "p2": 1, "n2": 0, "p3": 0, "n3": 1}
    return ".ic " + " ".join(f"v(xring.{node})={vdd * high:.3f}" for node, high in levels.items())


class Search:
    """Free-running runs with injection off, each from the DC point so that the DAC filter is settled."""

    def __init__(self, setting):
        self.setting = setting
        self.count = 0

    def run(self, points, keep=False):
        setting, vdd = self.setting, self.setting.vdd
        sources = []
        for index, name in enumerate(("band3", "band2", "band1", "band0")):
            sources.append(deck.level(f"b{index}", name, 0, vdd))
        for index in range(8):
            sources.append(deck.level(f"c{index}", f"c{7 - index}", 0, vdd))
        fixed = {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 0}
        sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
        sources.append("Vref ref_drv 0 dc 0\nRref ref_drv ref 50")
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
        files = []
        for band, code in points:
            for index, bit in enumerate(deck.bits(band, 4)):
                control.append(f"alter vb{index} dc={vdd * bit:.4f}")
            for index, bit in enumerate(deck.bits(code, 8)):
                control.append(f"alter vc{index} dc={vdd * bit:.4f}")
            name = f"search_{self.count}_{band}_{code}.txt"
            control += [f"tran {MAX_STEP} {SEARCH_NS}n 0 {MAX_STEP}", f"wrdata {name} {' '.join(PROBES)}", "destroy all"]
            files.append((band, code, name))
        text = "\n".join([
            "* Gabilo free-running search",
            self.setting.includes(KIT_CELLS),
            ".option method=trap",
            analog_core(tdc=False),
            "\n".join(sources),
            ring_start(vdd),
            ".control", "set num_threads=1", *control, ".endc", ".end"])
        ngspice.run(text, setting.folder, f"search{self.count}")
        self.count += 1
        found = []
        for band, code, name in files:
            wave = measure.read_wrdata(setting.folder / name, PROBES)
            found.append(self.measure(band, code, wave, keep))
        return found


    def measure(self, band, code, wave, keep):
        """The ring's own frequency from pair 0, since the output buffer's bias is still settling in so short a run.
        The ring's start pulls vfine off the DAC level through the fine gates; that shift is kept to start the loop."""
        t = wave["time"]
        late = t > MEASURE_FROM_NS * 1e-9
        pair = wave["v(xring.p0)"] - wave["v(xring.n0)"]
        f = measure.frequency(t, pair, 0.0, start=MEASURE_FROM_NS * 1e-9)
        vfine = float(np.mean(wave["v(vfine)"][late]))
        result = {"band": band, "code": code, "f": f, "vfine": vfine, "vfine_dac": float(wave["v(vfine)"][0]),
                  "g1": float(np.mean(wave["v(xbuf.g1)"][t > (SEARCH_NS - 4) * 1e-9]))}
        if keep:
            result["wave"] = wave
        print(f"loop: band {band:2d} code {code:3d}: {f / 1e6:9.4f} MHz, vfine {vfine:.4f} V "
              f"(DAC {result['vfine_dac']:.4f} V)", file=sys.stderr)
        return result


def find_preset(search):
    """Band, code and fraction that put the free-running ring on the target to within PRESET_TOLERANCE."""
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        (point,) = search.run([(middle, 128)])
        if point["f"] > F_TARGET:
            low = middle
        else:
            high = middle
    candidates = [low, high]
    ends = search.run([(band, code) for band in candidates for code in (0, 255)])
    bands = [(ends[2 * index]["f"], ends[2 * index + 1]["f"]) for index in range(len(candidates))]
    margin, best = measure.band_margin(F_TARGET, bands)
    band = candidates[best]
    if margin <= 0:
        raise ngspice.SimulationError(f"no band holds {F_TARGET / 1e6:.0f} MHz: {bands}")

    # Secant on the code, then the two codes around the target
    lower, upper = (0, bands[best][0]), (255, bands[best][1])
    for _ in range(4):
        guess = lower[0] + (F_TARGET - lower[1]) * (upper[0] - lower[0]) / (upper[1] - lower[1])
        code = int(min(max(round(guess), lower[0] + 1), upper[0] - 1))
        if upper[0] - lower[0] <= 1:
            break
        (point,) = search.run([(band, code)])
        if point["f"] < F_TARGET:
            lower = (code, point["f"])
        else:
            upper = (code, point["f"])
        if upper[0] - lower[0] <= 1:
            break
    code = lower[0]
    if upper[0] - lower[0] > 1:
        raise ngspice.SimulationError(f"the code search did not close: {lower} {upper}")
    below, above, steps = search.run([(band, code), (band, code + 1), (band, min(255, code + 5))], keep=True)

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
        "band": band, "code": whole, "frac": frac_code, "margin": margin, "f_preset": f_preset,
        "vfine": vfine, "vfine_start": vfine + shift, "g1": 0.5 * (below["g1"] + above["g1"]),
        "gain_per_lsb": (steps["f"] - below["f"]) / (steps["code"] - below["code"]) / F_TARGET,
        "below": below, "above": above, "steps": steps, "share": share,
    }


# Run schedule in reference periods
PERIODS = 35
STEP_PERIOD = 5
KICK_PERIOD = 25
SPUR_FIRST, SPUR_LAST = 15, 24
PHASE_STEP = 50e-12
PHASE_ERROR = 80e-12
REF_EDGE = 100e-12
RELEASE_PERIOD = 2
REF_EARLIEST = 1.5e-9
LOGIC_RELEASE = 0.5e-9
DIVIDER_DELAY = 150e-12
RESET_SYNC_EDGES = 2
TRACK = 7
CTRL_POWER_ACTIVITY = 0.1

CTRL_INPUTS = (["d_clk", "d_rstn"] + [f"d_ca{i}" for i in (3, 2, 1, 0)] + [f"d_pa{i}" for i in (4, 3, 2, 1, 0)]
               + [f"d_cb{i}" for i in (3, 2, 1, 0)] + [f"d_pb{i}" for i in (4, 3, 2, 1, 0)]
               + ["d_hit", "d_div_out"] + [f"d_s{i}" for i in (5, 4, 3, 2, 1, 0)])
CTRL_OUTPUTS = ([f"d_band{i}" for i in (3, 2, 1, 0)] + [f"d_c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
                + [f"d_pw{i}" for i in (2, 1, 0)] + ["d_inj_en", "d_nsel1", "d_nsel0", "d_step", "d_div_rst",
                                                     "d_lock", "d_lol", "d_err"]
                + [f"d_fsm{i}" for i in (3, 2, 1, 0)] + [f"d_delta{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)])
DRIVEN = ([f"band{i}" for i in (3, 2, 1, 0)] + [f"c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)]
          + [f"pw{i}" for i in (2, 1, 0)] + ["inj_en", "nsel1", "nsel0", "step"])
WATCHED = (["div_rst", "lock", "lol", "err"] + [f"fsm{i}" for i in (3, 2, 1, 0)]
           + [f"delta{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)])


def config_bits(preset):
    """ctrl's settings in its port order: nsel, pw, preset, band, code, fraction, acquire and track shifts."""
    values = [(int("".join(map(str, NSEL)), 2), 2), (7, 3), (1, 1), (preset["band"], 4), (preset["code"], 8),
              (preset["frac"], 10), (3, 4), (10, 4)]
    return [bit for value, width in values for bit in deck.bits(value, width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def ref_edges(start):
    """Rising edges of the reference at the pad, with the phase step."""
    return np.array([start + k * T_REF + (PHASE_STEP if k >= STEP_PERIOD else 0.0) for k in range(PERIODS + 1)])


def ref_source(start, vdd):
    points = [(0.0, 0.0)]
    for rise in ref_edges(start):
        fall = rise + T_REF / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return pwl(points)


def step_source(name, node, at, vdd, start_high):
    """A logic level that changes once, with a real edge, through a source resistance."""
    first, last = (vdd, 0.0) if start_high else (0.0, vdd)
    return f"V{name} {node}_drv 0 {pwl([(0, first), (at, first), (at + REF_EDGE, last)])}\nR{name} {node}_drv {node} 1k"


def reset_source(vdd):
    """ctrl's reset: asserted a few ps after the start so that the logic drives its preset outputs at once,
    and released before the first reference edge."""
    points = [(0, vdd), (2e-12, vdd), (12e-12, 0.0), (LOGIC_RELEASE, 0.0), (LOGIC_RELEASE + REF_EDGE, vdd)]
    return f"Vrstn rstn_drv 0 {pwl(points)}\nRrstn rstn_drv rstn 1k"


def injection_delay(setting, preset):
    """Delay from the reference pad to the injection pulse, in the chip's own loading."""
    vdd = setting.vdd
    sources = [deck.level(f"b{i}", name, bit, vdd) for i, (name, bit) in
               enumerate(zip(("band3", "band2", "band1", "band0"), deck.bits(preset["band"], 4)))]
    sources += [deck.level(f"c{i}", f"c{7 - i}", bit, vdd) for i, bit in enumerate(deck.bits(preset["code"], 8))]
    fixed = {"inj_en": 1, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 0}
    sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
    start = 5e-9
    text = "\n".join([
        "* Gabilo injection delay",
        setting.includes(KIT_CELLS),
        ".option method=trap",
        analog_core(),
        "\n".join(sources),
        f"Vref ref_drv 0 {pwl([(0, 0), (start - REF_EDGE / 2, 0), (start + REF_EDGE / 2, vdd)])}",
        "Rref ref_drv ref 50",
        ring_start(vdd),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        "tran 2p 7n", "wrdata delay.txt v(inj)", ".endc", ".end"])
    ngspice.run(text, setting.folder, "delay")
    wave = measure.read_wrdata(setting.folder / "delay.txt", ["v(inj)"])
    rising = measure.crossings(wave["time"], wave["v(inj)"], vdd / 2, "rise")
    rising = rising[rising > start]
    if rising.size == 0:
        raise ngspice.SimulationError("pulse_gen gave no injection pulse")
    return float(rising[0] - start)


def linear_grid(edges):
    """Start and period of the best uniform grid through a run of edges."""
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    return start, period


def free_running_timing(preset, vdd):
    """Pair-0 crossings of the free-running ring at the preset, from the two bracketing codes, and clk_out
    edges placed after them by the output path's delay at the end of the run, where the buffer has settled most."""
    share = preset["share"]
    found = {}
    for key, edge in (("up", "rise"), ("down", "fall")):
        grids = []
        for wave in (preset["below"]["wave"], preset["above"]["wave"]):
            t = wave["time"]
            edges = measure.crossings(t, wave["v(xring.p0)"] - wave["v(xring.n0)"], 0.0, edge)
            grids.append(linear_grid(edges[edges > MEASURE_FROM_NS * 1e-9]))
        start = grids[0][0] + share * (grids[1][0] - grids[0][0])
        period = grids[0][1] + share * (grids[1][1] - grids[0][1])
        found[key] = (start, period)
    wave = preset["below"]["wave"]
    clk = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")[-5:]
    up_start, up_period = linear_grid(measure.crossings(wave["time"], wave["v(xring.p0)"] - wave["v(xring.n0)"], 0.0, "rise")[-8:])
    offset = float(np.median(np.mod(clk - up_start, up_period)))
    start, period = found["up"]
    found["clk"] = (start + offset, period)
    return found


def plan_timing(preset, delay, vdd):
    """Reference start and divider release: the injection lands PHASE_ERROR after a pair-0 crossing whose
    window edges lie far from it, and the divider holds state 3 there, so PHASE ends after two checks."""
    timing = free_running_timing(preset, vdd)
    clk_start, clk_period = timing["clk"]
    best = None
    for key in ("up", "down"):
        start, period = timing[key]
        target = 2 * T_REF + delay
        crossing = start + period * round((target - start) / period)
        t_inject = crossing + PHASE_ERROR
        clk_edges = clk_start + clk_period * np.arange(0, int(4 * T_REF / clk_period))
        after = (clk_edges[clk_edges > t_inject][0] + DIVIDER_DELAY - t_inject) % T_OUT
        distance = min(after, T_OUT - after)
        if best is None or distance > best[0]:
            best = (distance, key, t_inject, clk_edges)
    distance, key, t_inject, clk_edges = best
    ref_start = t_inject - delay - RELEASE_PERIOD * T_REF
    while ref_start >= REF_EARLIEST + T_REF:
        ref_start -= T_REF
    while ref_start < REF_EARLIEST:
        ref_start += T_REF
    inject_release = ref_start + RELEASE_PERIOD * T_REF + delay
    # The divider's reset synchroniser takes RESET_SYNC_EDGES edges before the count starts
    before = clk_edges[clk_edges + DIVIDER_DELAY < inject_release]
    edges_needed = 3 + RESET_SYNC_EDGES
    if before.size < edges_needed + 1:
        raise ngspice.SimulationError("too few clk_out edges before the injection to place the divider release")
    release = 0.5 * (before[-edges_needed] + before[-edges_needed - 1])
    print(f"loop: injection at the {key}ward pair-0 crossing, window edges {distance * 1e12:.0f} ps away, "
          f"reference from {ref_start * 1e9:.3f} ns, divider released at {release * 1e9:.3f} ns", file=sys.stderr)
    return ref_start, release


def main_deck(setting, preset, ref_start, release):
    vdd = setting.vdd
    logic = (deck.ROOT / "build/ctrl.vvp").resolve()
    if not logic.is_file():
        raise ngspice.SimulationError(f"{logic} is missing: build it with make ctrl")
    kick_at = ref_start + KICK_PERIOD * T_REF + T_REF / 4
    stop = ref_start + PERIODS * T_REF + 1e-9
    inputs = CTRL_INPUTS + ["d_hi" if bit else "d_lo" for bit in config_bits(preset)] + ["d_kick"]
    probes = ["v(clk_out)", "v(inj)", "v(hit)", "v(vfine)", "v(xtdc.g0)", "i(vmeter)", "v(step)", "v(en)", "v(sel)",
              "v(xring.p0)", "v(xring.n0)"] + [f"v({n})" for n in WATCHED]
    core = analog_core(rst_node="rst").replace("Vdda vdda 0 {vdd}", "Vdda vdda_pad 0 {vdd}\nVmeter vdda_pad vdda 0")
    text = "\n".join([
        "* Gabilo whole loop on transistors",
        setting.includes(KIT_CELLS),
        ".option method=trap",
        core,
        "",
        "* reference pad, logic reset, divider reset and the code step",
        f"Vref ref_drv 0 {ref_source(ref_start, vdd)}",
        "Rref ref_drv ref 50",
        reset_source(vdd),
        step_source("rst", "rst", release, vdd, True),
        step_source("kick", "kick", kick_at, vdd, False),
        "",
        "* ctrl through d_cosim, its outputs driven by kit buffers on vddd",
        f".model to_logic adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=50e-12 t_fall=50e-12)",
        f'.model ctrl d_cosim simulation="ivlng" delay=10p queue_size=1024 sim_args=["{logic}"]',
        "Ain [clk rstn ca3 ca2 ca1 ca0 pa4 pa3 pa2 pa1 pa0 cb3 cb2 cb1 cb0 pb4 pb3 pb2 pb1 pb0 hit div_out "
        "s5 s4 s3 s2 s1 s0 0 vddd kick] [" + " ".join(CTRL_INPUTS) + " d_lo d_hi d_kick] to_logic",
        "Actrl [" + " ".join(inputs) + "] [" + " ".join(CTRL_OUTPUTS) + "] ctrl",
        "Aout [" + " ".join(CTRL_OUTPUTS) + "] [" + " ".join(f"{n}_l" for n in DRIVEN) + " " + " ".join(WATCHED) + "] from_logic",
        "\n".join(f"xdrv_{n} {n}_l 0 0 vddd vddd {n} sky130_fd_sc_hd__buf_2" for n in DRIVEN),
        "",
        "* start from the preset, vfine at its filtered mean",
        ring_start(vdd),
        f".ic v(vfine)={preset['vfine_start']:.5f} v(xbuf.g1)={preset['g1']:.5f}",
        held_levels(preset, vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "wrdata loop.txt " + " ".join(probes),
        ".endc",
        ".end"])
    return text, probes


def held_levels(preset, vdd):
    """The band and code lines at the levels that ctrl drives from reset, so that the DAC starts settled."""
    code = min(255, preset["code"] + (preset["frac"] >= 512))
    levels = dict(zip([f"band{i}" for i in (3, 2, 1, 0)], deck.bits(preset["band"], 4)))
    levels |= dict(zip([f"c{i}" for i in (7, 6, 5, 4, 3, 2, 1, 0)], deck.bits(code, 8)))
    return ".ic " + " ".join(f"v({node})={vdd * bit:.3f}" for node, bit in levels.items())


def sampled(wave, name, times, vdd):
    """Logic levels of a watched node at given times."""
    return (np.interp(times, wave["time"], wave[name]) > vdd / 2).astype(int)


def analyse(setting, preset, ref_start, wave):
    vdd = setting.vdd
    t = wave["time"]
    refs = ref_edges(ref_start)
    edges = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    figures = {}

    # Periods that hold exactly N cycles, and phase drift
    counts = lock.cycles_per_period(edges, refs, SPUR_FIRST, SPUR_LAST + 1)
    drift = lock.phase_drift(edges, refs, T_OUT, SPUR_FIRST, SPUR_LAST + 1)

    # hit, lock and state at every falling clk edge, where ctrl reads them
    reads = refs[:-1] + T_REF / 2
    hits = sampled(wave, "v(hit)", reads, vdd)
    locks = sampled(wave, "v(lock)", reads, vdd)
    state = sum(sampled(wave, f"v(fsm{i})", reads, vdd) << i for i in range(4))
    tracked = [k for k in range(PERIODS) if state[k] == TRACK]
    track_from = tracked[0] if tracked else None
    print("loop: state by period " + " ".join(str(s) for s in state), file=sys.stderr)
    print("loop: hit by period   " + " ".join(str(h) for h in hits), file=sys.stderr)

    # Δ of each period, read just before the next rising clk edge
    delta_times = refs[1:] - 1e-9
    raw = sum(sampled(wave, f"v(delta{i})", delta_times, vdd) << i for i in range(8))
    delta = np.where(raw >= 128, raw - 256, raw).astype(float)
    print("loop: delta by period " + " ".join(str(int(d)) for d in delta), file=sys.stderr)

    # GRO period while it runs, for the stage quantum
    gro = measure.crossings(t, wave["v(xtdc.g0)"], vdd / 2, "rise")
    gaps = np.diff(gro)
    t_gro = float(np.median(gaps[gaps < 3 * np.median(gaps)]))
    quantum = t_gro / 10

    # Code step response: Δ as the window difference A - B on the divider's en output, which the TDC quantises,
    # against the tuning curve through the measured vfine
    lengths = lock.window_lengths(t, wave["v(en)"], wave["v(sel)"], vdd / 2, refs, 3e-9)
    difference = lengths[:, 0] - lengths[:, 1]
    if not np.all(np.isfinite(difference[KICK_PERIOD - 5:PERIODS])):
        raise measure.MeasureError("a window A or B is missing around the code step")
    vfine = np.interp(refs[:-1] + T_REF / 2, t, wave["v(vfine)"])
    volts_gain = (preset["steps"]["f"] - preset["below"]["f"]) / (preset["steps"]["vfine"] - preset["below"]["vfine"]) / F_TARGET
    before = slice(KICK_PERIOD - 5, KICK_PERIOD)
    after = slice(KICK_PERIOD + 1, PERIODS)
    shift = volts_gain * (vfine - np.mean(vfine[before]))
    predicted = float(np.mean(lock.predicted_delta(shift[after], T_REF, 1.0)))
    around = difference[KICK_PERIOD - 5:PERIODS]
    measured = lock.delta_response(around, 0, 4, 6, around.size - 1)
    step_ok = lock.ratio_within(measured, predicted, 0.3)
    logic_step = lock.delta_response(delta, KICK_PERIOD - 5, KICK_PERIOD - 1, KICK_PERIOD + 1, PERIODS - 1)
    print("loop: A - B by period (ps) " + " ".join(f"{d * 1e12:.1f}" for d in difference), file=sys.stderr)

    locked = (all(count == N for count in counts) and drift < 5e-12
              and all(hits[k] and locks[k] for k in range(SPUR_FIRST, SPUR_LAST + 2)) and step_ok)
    figures.update(locked=int(locked), cycles_min=min(counts), cycles_max=max(counts), drift_ps=drift * 1e12,
                   track_from_period=track_from if track_from is not None else -1,
                   delta_step_ps=measured * 1e12, delta_step_predicted_ps=predicted * 1e12,
                   delta_step_logic_quanta=logic_step, quantum_ps=quantum * 1e12)

    # Spur and deterministic jitter over the spur window
    first, last = refs[SPUR_FIRST], refs[SPUR_LAST + 1]
    spur = measure.spur_dbc(t, wave["v(clk_out)"], F_TARGET, F_REF, first, last)
    window = edges[(edges >= first) & (edges < last)]
    djpp = measure.djpp(window, T_OUT)
    figures.update(spur_dbc=spur, djpp_ps=djpp * 1e12,
                   spur_dj_gap_db=abs(spur - measure.spur_from_djpp(djpp, T_OUT)))

    # Settling of the output phase after the reference step
    times, phase, period = lock.edge_phase(edges, refs, T_OUT)
    settle = (times >= refs[STEP_PERIOD]) & (times < refs[SPUR_FIRST])
    tau, amplitude, offset = measure.settling_fit(times[settle], phase[settle])
    figures.update(settling_tau_ns=tau * 1e9, settling_step_ps=amplitude * 1e12)

    # Analog power over the spur window
    current = wave["i(vmeter)"]
    inside = (t >= first) & (t <= last)
    analog_mw = float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])) * vdd * 1e3
    figures["analog_power_mw"] = abs(analog_mw)
    return figures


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


def main():
    setting = deck.Setting()
    search = Search(setting)
    preset = find_preset(search)
    print(f"loop: preset band {preset['band']} code {preset['code']} fraction {preset['frac']}/1024, "
          f"{preset['f_preset'] / 1e6:.4f} MHz, {100 * preset['gain_per_lsb']:.4f} % per LSB", file=sys.stderr)
    delay = injection_delay(setting, preset)
    ref_start, release = plan_timing(preset, delay, setting.vdd)
    text, probes = main_deck(setting, preset, ref_start, release)
    ngspice.run(text, setting.folder, "loop")
    wave = measure.read_wrdata(setting.folder / "loop.txt", probes)
    figures = analyse(setting, preset, ref_start, wave)
    figures["ctrl_power_mw"] = ctrl_power(setting)
    figures["power_mw"] = figures["analog_power_mw"] + figures["ctrl_power_mw"]
    figures.update(preset_band=preset["band"], preset_code=preset["code"] + preset["frac"] / 1024,
                   preset_error_pct=100 * (preset["f_preset"] / F_TARGET - 1), ref_to_inj_ps=delay * 1e12)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
