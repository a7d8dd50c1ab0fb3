"""Analog deck pieces shared by the benches"""

import math
import pathlib
import sys

import numpy as np

from gabilo import deck, measure

F_REF = 50e6
RATIOS = {8: (0, 0), 10: (0, 1), 12: (1, 0)}
SINK_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)
KIT_CELLS = SINK_CELLS + ("sky130_fd_sc_hd__buf_2",)

# vfine and the body node of the DAC filter resistor, which start together
DAC_FILTER_NODES = ("vfine", "xdac.xrf.rb")
REF_EDGE = 100e-12
PHASES = 12
SEARCH_STOP = 9e-9
ACCEPT_TOLERANCE = 0.01

# The ring settles within two periods of its start, so the pulse comes after SETTLE
SETTLE = 3e-9
GRID_FROM = 1.8e-9
AFTER_PERIODS = 0.5
STOP_PERIODS = 2.6
PULSE_ALLOWANCE = 1e-9
STEPS_PER_PERIOD = 50
SPREAD_LIMIT = 0.02
DRIFT_LIMIT = 0.005

# Digital outputs into ctrl, each a logic input plus its wire
LOGIC_INPUTS = ["hit", "miss", "div_out", "s5", "s4", "s3", "s2", "s1", "s0",
                "ca3", "ca2", "ca1", "ca0", "pa4", "pa3", "pa2", "pa1", "pa0",
                "cb3", "cb2", "cb1", "cb0", "pb4", "pb3", "pb2", "pb1", "pb0", "clk"]


def ring_and_buffer():
    """Supplies, bias, ring and output buffer with its clock sink and wire, as on the chip."""
    return [
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "xbias vdda 0 vbp vbn bias",
        "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "xbuf vdda 0 p2 clk_out out_buffer",
        "xsink clk_out 0 0 vddd vddd clk_sink sky130_fd_sc_hd__clkbuf_4",
        "Cw_clk_out clk_out 0 50f",
    ]


def analog_core(rst_node="rst", tdc=True, scramble=True):
    """Every analog block as it stands on the chip, with the clock sink and the logic's input loads.
    Without the TDC, en and sel carry its input load instead; the ring does not see the TDC."""
    lines = ring_and_buffer() + [
        f"xdiv vdda 0 clk_out {rst_node} nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss divider",
        "xtdc vdda 0 en sel ca3 ca2 ca1 ca0 pa4 pa3 pa2 pa1 pa0 cb3 cb2 cb1 cb0 pb4 pb3 pb2 pb1 pb0 sc3 sc2 sc1 sc0 tdc"
        if tdc else "Cin_en en 0 10f\nCin_sel sel 0 10f",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "xpg vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen",
    ]
    if tdc and scramble:
        lines += ["Vscramble scramble_level 0 0"] + [f"Rscramble{k} scramble_level sc{k} 1k" for k in range(4)]
    lines += [f"Cin_{name} {name} 0 5f" for name in LOGIC_INPUTS if tdc or name[:2] not in ("ca", "pa", "cb", "pb")]
    return "\n".join(lines)


def ring_start(vdd):
    """Start the ring from alternating node levels so that it does not sit at its metastable point."""
    # Leave p2 to the operating point. Forcing it as well starts the ring about a percent faster for tens of ns,
    # and the balance runs then disagree with the search.
    levels = {"xring.p0": 1, "xring.n0": 0, "xring.p1": 0, "xring.n1": 1, "xring.n2": 0, "xring.p3": 0, "xring.n3": 1}
    return ".ic " + " ".join(f"v({node})={vdd * high:.3f}" for node, high in levels.items())


def linear_grid(edges):
    """Start and period of the best uniform grid through a run of edges."""
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    return start, period


def wrap(phase):
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


def phase_offset(crossings, start, period):
    """Circular mean of the crossings' offset from a grid, in periods, in [-0.5, 0.5)."""
    times = measure._array(crossings, "crossings")
    start = measure._scalar(start, "start")
    period = measure._scalar(period, "period", positive=True)
    angles = 2 * np.pi * (times - start) / period
    vector = np.mean(np.exp(1j * angles))
    if abs(vector) < 0.5:
        raise measure.MeasureError(f"the crossings do not sit on one grid of period {period:.6g}")
    offset = float(wrap(np.angle(vector) / (2 * np.pi)))
    spread = float(np.max(np.abs(wrap((times - start) / period - offset))))
    return offset, spread


def pair_frequency(t, pair, start):
    """Frequency from both crossing directions of a differential pair, over whole periods after start."""
    rises = measure.crossings(t, pair, 0.0, "rise")
    falls = measure.crossings(t, pair, 0.0, "fall")
    times = np.sort(np.concatenate([rises, falls]))
    times = times[times > measure._scalar(start, "start")]
    if times.size < 3:
        raise measure.MeasureError(f"{times.size} crossings of the pair after {start:.3g} s, at least 3 are needed")
    if times.size % 2 == 0:
        times = times[1:]
    return (times.size - 1) / 2 / (times[-1] - times[0])


def _curve(phases, advances):
    x = measure._array(phases, "phases", minimum=4)
    y = measure._array(advances, "advances", minimum=4)
    if x.size != y.size:
        raise measure.MeasureError(f"{x.size} phases but {y.size} advances")
    if np.any((x < 0) | (x >= 1)):
        raise measure.MeasureError("phases must lie in [0, 1) of a period")
    if np.any(np.abs(y) >= 0.5):
        raise measure.MeasureError("an advance of half a period or more cannot be told from a retard")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("two injections share one phase")
    return x, y


def loop_gain(phases, advances):
    """Smallest share of a phase error removed by one injection, over the stable zero crossings.

    phases is the injection time after a pair-0 crossing, advances the phase advance that the
    pulse gives the ring, both in periods. A stable crossing has the advance falling through zero."""
    x, y = _curve(phases, advances)

    # close the curve over one period
    x = np.append(x, x[0] + 1.0)
    y = np.append(y, y[0])

    # secant slope at each falling zero crossing
    gains = [-(y[k + 1] - y[k]) / (x[k + 1] - x[k]) for k in range(x.size - 1) if y[k] > 0 >= y[k + 1]]
    if not gains:
        raise measure.MeasureError("the phase response never falls through zero, so the ring has no lock point")
    return float(min(gains))


def lock_range_pct(advances, ratio):
    """Largest relative frequency error that one injection a reference period can absorb, in %."""
    y = measure._array(advances, "advances", minimum=4)
    ratio = measure._scalar(ratio, "ratio", positive=True)
    advance, retard = float(np.max(y)), float(-np.min(y))
    if advance <= 0 or retard <= 0:
        raise measure.MeasureError(f"the response needs both an advance and a retard, got {advance:.4g} and {retard:.4g}")
    return 100.0 * min(advance, retard) / ratio


def read_operating_point(path):
    """Node voltages of an operating point written by ngspice as an ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"operating point file {path} not found")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + k].split()[1] for k in range(count)]
        values = [float(lines[values_at + k].split()[-1]) for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ASCII raw file of one operating point") from None
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path} holds a non-finite node voltage")
    return {name: value for name, value in zip(names, values) if name.startswith("v(")}


def operating_points(setting, points, core=None):
    """Node sets for each (ratio, band, code), from one process.

    At ff_cold every transient's operating point otherwise needs dynamic gmin stepping, about
    2800 iterations, which is more than the transient itself. From a node set it takes under ten."""
    runs = [{"ratio": ratio, "band": band, "code": code, "edge": None, "file": f"op_{index}.raw"}
            for index, (ratio, band, code) in enumerate(points)]
    deck.run(bench_deck(setting, runs, "operating points", core=core), setting.folder, "operating_points")
    found = []
    for run in runs:
        voltages = read_operating_point(setting.folder / run["file"])
        found.append("\n".join(f".nodeset {name}={value:.6g}" for name, value in voltages.items()))
    return found


def bench_deck(setting, runs, title, node_set="", core=None):
    """One deck with a transient per run, every input a static level altered between runs.
    A run without a stop is an operating point written to its file."""
    vdd = setting.vdd
    names = [f"band{k}" for k in range(4)] + [f"c{k}" for k in range(8)] + ["nsel1", "nsel0"]
    fixed = {"inj_en": 1, "pw2": 1, "pw1": 1, "pw0": 1, "step": 0, "rst": 0}
    sources = [deck.level(name, name, 0, vdd) for name in names]
    sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "option numdgt=8"]
    for run in runs:
        levels = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(run["band"], 4)))
        levels.update(zip([f"c{k}" for k in reversed(range(8))], deck.bits(run["code"], 8)))
        levels.update(zip(("nsel1", "nsel0"), RATIOS[run["ratio"]]))
        control += [f"alter v{name} dc={vdd * high:.4f}" for name, high in levels.items()]

        if "stop" not in run:
            control += ["op", f"write {run['file']}", "destroy all"]
            continue

        # a reference edge past the stop leaves the ring free-running
        delay = run["edge"] if run["edge"] is not None else run["stop"] + 1e-9
        control.append(f"alter @vref[pulse] = [ 0 {vdd:.4f} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} 1e-6 2e-6 ]")
        control += [f"tran {run['step']:.4e} {run['stop']:.6e} 0 {run['step']:.4e}",
                    f"wrdata {run['file']} v(xring.p0) v(xring.n0) v(inj) v(vfine)", "destroy all"]
    return "\n".join([
        f"* Gabilo injection bench, {title}",
        setting.includes(SINK_CELLS),
        ".option method=trap",
        node_set,
        core or analog_core(tdc=False),
        "\n".join(sources),
        f"Vref ref_drv 0 pulse(0 {vdd:.4f} 1e-6 {REF_EDGE:.3e} {REF_EDGE:.3e} 1e-6 2e-6)",
        "Rref ref_drv ref 50",
        ring_start(vdd),
        ".control", *control, ".endc", ".end"])


def read_run(setting, run):
    wave = measure.read_wrdata(setting.folder / run["file"], ["v(xring.p0)", "v(xring.n0)", "v(inj)", "v(vfine)"])
    wave["pair"] = wave["v(xring.p0)"] - wave["v(xring.n0)"]
    return wave


def free_running(setting, points, name):
    """Free-running frequency of pair 0 at each (ratio, band, code)."""
    runs = [{"ratio": ratio, "band": band, "code": code, "edge": None, "stop": SEARCH_STOP, "step": 20e-12,
             "file": f"{name}_{index}.txt"} for index, (ratio, band, code) in enumerate(points)]
    deck.run(bench_deck(setting, runs, "free-running search"), setting.folder, name)
    found = []
    for run in runs:
        wave = read_run(setting, run)
        f = pair_frequency(wave["time"], wave["pair"], GRID_FROM)
        print(f"injection: band {run['band']:2d} code {run['code']:3d}: {f / 1e6:8.3f} MHz", file=sys.stderr)
        found.append(f)
    return found


def response(setting, ratio, point, node_set, core=None):
    """Phase advance of pair 0 after one widest pulse at PHASES points across one period, in one process."""
    period = 1 / point["f"]
    step = period / STEPS_PER_PERIOD
    # Offset the second half period by half a step. Pair 0 crosses zero twice a period, so the response
    # repeats every half period and the two halves interleave into twice the resolution near the peaks.
    edges = [SETTLE + period * (k + (0.5 if k >= PHASES // 2 else 0.0)) / PHASES for k in range(PHASES)]
    stop_last = edges[-1] + PULSE_ALLOWANCE + STOP_PERIODS * period
    base = {"ratio": ratio, "band": point["band"], "code": point["code"], "step": step}
    runs = [dict(base, edge=None, stop=stop_last, file=f"free_{ratio}.txt")]
    runs += [dict(base, edge=edge, stop=edge + PULSE_ALLOWANCE + STOP_PERIODS * period, file=f"pulse_{ratio}_{k}.txt")
             for k, edge in enumerate(edges)]
    deck.run(bench_deck(setting, runs, f"N = {ratio}", node_set, core), setting.folder, f"inject_{ratio}")

    # free-running grids of rising and falling pair-0 crossings
    free = read_run(setting, runs[0])
    grids = {}
    for edge in ("rise", "fall"):
        times = measure.crossings(free["time"], free["pair"], 0.0, edge)
        times = times[times > GRID_FROM]
        if times.size < 3:
            raise measure.MeasureError(f"the free-running ring gave {times.size} {edge} crossings after {GRID_FROM:.3g} s")
        grids[edge] = linear_grid(times)

    # injection phase and advance of each run
    vdd = setting.vdd
    phases, advances = [], []
    for run in runs[1:]:
        wave = read_run(setting, run)
        t = wave["time"]
        rises = measure.crossings(t, wave["v(inj)"], vdd / 2, "rise")
        falls = measure.crossings(t, wave["v(inj)"], vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise measure.MeasureError(f"{run['file']}: expected one injection pulse, found {rises.size} rising "
                                       f"and {falls.size} falling edges")
        start, free_period = grids["rise"]
        phase = float((0.5 * (rises[0] + falls[0]) - start) / free_period % 1.0) % 1.0
        shifts, drift = [], 0.0
        for edge, (start, free_period) in grids.items():
            times = measure.crossings(t, wave["pair"], 0.0, edge)
            before = times[(times > GRID_FROM) & (times < rises[0])]
            after = times[times > falls[0] + AFTER_PERIODS * free_period]
            if after.size < 2:
                raise measure.MeasureError(f"{run['file']}: {after.size} {edge} crossings after the pulse, 2 are needed")
            offset_after, spread = phase_offset(after, start, free_period)
            if spread > SPREAD_LIMIT:
                raise measure.MeasureError(f"{run['file']}: the phase after the pulse still moves by {spread:.3f} of a period")
            offset_before = phase_offset(before, start, free_period)[0] if before.size else 0.0
            drift = max(drift, abs(offset_before))
            shifts.append(float(wrap(offset_before - offset_after)))

        # the runs match the free-running one up to the pulse, so a gap there is a numerical fault
        if drift > DRIFT_LIMIT:
            raise measure.MeasureError(f"{run['file']}: the ring is {drift:.4f} of a period off the free-running run before the pulse")
        advance = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(shifts)))) / (2 * np.pi))
        phases.append(phase)
        advances.append(advance)
        print(f"injection: N {ratio} pulse at {phase:.3f} of a period, advance {advance:+.4f}", file=sys.stderr)
    return phases, advances
