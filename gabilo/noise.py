"""Noise budget"""

import copy
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from gabilo import analog, deck, measure, ngspice

N = 12
NSEL = (1, 0)
F_REF = 50e6
F_OUT = N * F_REF
BAND = (10e3, 25e6)
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)
SUPPLIES = ("vdda", "vss", "0")

# Search for the 600 MHz point: two bands at two codes, then secant rounds on the code
SEARCH_BANDS = (0, 4)
SEARCH_CODES = (128, 192)
SEARCH_ROUNDS = 3
SEARCH_TOLERANCE = 0.003

# Free-running runs and charge kicks into p0
SETTLE = 3e-9
FREE_PERIODS = 8
STEPS_PER_PERIOD = 100
KICKS = 32
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 1.5
KICK_SETTLE = 0.7
GATE_CAPACITANCE = 8.3e-3
GATE_OVERLAP = 0.5e-9
RING_NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
PAIRS = (("p0", "n0"), ("p1", "n1"), ("p2", "n2"), ("p3", "n3"))

# Nudges of a few mV on the tuning nodes for the ring's gain per volt: volts in series between the bias
# outputs and the ring, because the bias lines are filtered through 10 MOhm, and amperes into the fine path
NUDGES = {"vbn": 4e-3, "vbp": -4e-3, "vfine": 0.3e-6, "xring.vfp": -0.1e-6}

# channel nets of the vfp replica, a four-high NMOS stack on vfine into a four-high PMOS diode stack
REPLICA_NODES = {"vfp", "rn1", "rn2", "rn3", "rp1", "rp2", "rp3"}

SERIES_NUDGES = ("vbn", "vbp")

# Ring frozen across the cycle
PHASES = 32
NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)
THERMAL_AT = 1e8

# pulse_gen with its switch load, one reference edge a period
PULSE_PERIOD = 5e-9
PULSE_NODES = ("refb", "refd", "d1", "d2", "nx", "nb1", "nb2", "inj")
PULSE_KICK = 2e-15
PULSE_STEP = 4e-12
REF_EDGE = 100e-12

# TDC quantum from the TDC bench at tt (T_g 1010 ps, ten stages) and the track gear's bandwidth
QUANTUM = 101e-12
TRACK_BANDWIDTH = 5e3

# A typical 50 MHz crystal oscillator as its datasheet states it, L(f) in dBc/Hz
REFERENCE_NOISE = ((1e2, -100.0), (1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (1e9, -155.0))

# Aliases of the free-running noise on each side of the reference's harmonics
ALIASES = 3


# Measurement

def jitter_ps(frequency, phase_noise_dbc, f_carrier, low=BAND[0], high=BAND[1]):
    """Integrated rms jitter in ps of a single-sideband L(f) in dBc/Hz, log-interpolated, over [low, high]."""
    f = measure._array(frequency, "frequency", minimum=2)
    level = measure._array(phase_noise_dbc, "phase noise", minimum=2)
    carrier = measure._scalar(f_carrier, "f_carrier", positive=True)
    if f.size != level.size:
        raise measure.MeasureError(f"{f.size} frequencies but {level.size} phase noise values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("frequencies must be positive and strictly increasing")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the band [{low:.4g}, {high:.4g}] Hz lies outside the data [{f[0]:.4g}, {f[-1]:.4g}]")

    # integrate both sidebands on a fine logarithmic grid
    grid = np.geomspace(low, high, 4000)
    ssb = 10 ** (np.interp(np.log(grid), np.log(f), level) / 10)
    variance = 2 * np.trapezoid(ssb, grid)
    return 1e12 * math.sqrt(variance) / (2 * math.pi * carrier)


def kick_response(crossings, kicks, charges, settle=KICK_SETTLE):
    """Phase step per charge (rad/C) and phase of each kick in the cycle.

    crossings maps each kind of crossing (a pair and its direction) to its times, with the first kind
    the reference for the phase. One least-squares fit gives each kind's offset, the period, a slow
    drift and the step at every kick, leaving out crossings within settle periods after a kick."""
    kinds = list(crossings)
    if not kinds:
        raise measure.MeasureError("no crossings given")
    times = {kind: measure._edges(crossings[kind], f"crossings of {kind}", minimum=4) for kind in kinds}
    kick_times = measure._edges(kicks, "kick times", minimum=2)
    charge = measure._array(charges, "kick charges", minimum=2)
    if charge.size != kick_times.size:
        raise measure.MeasureError(f"{kick_times.size} kicks but {charge.size} charges")
    if np.any(charge == 0):
        raise measure.MeasureError("a kick of zero charge has no sensitivity")
    guess = float(np.median(np.diff(times[kinds[0]])))

    # number every crossing of each kind on its own grid
    rows, values = [], []
    for index, kind in enumerate(kinds):
        t = times[kind]
        count = np.round((t - t[0]) / guess)
        if np.any(np.diff(count) != 1):
            raise measure.MeasureError(f"the crossings of {kind} skip or repeat a period")
        after = np.array([np.sum(kick_times < time) for time in t])
        near = np.array([np.any((time >= kick_times) & (time < kick_times + settle * guess)) for time in t])
        for n, time, passed, skip in zip(count, t, after, near):
            if skip:
                continue
            row = np.zeros(len(kinds) + 2 + kick_times.size)
            row[index] = 1.0
            row[len(kinds)] = n
            row[len(kinds) + 1] = (n / 64) ** 2
            row[len(kinds) + 2:len(kinds) + 2 + passed] = 1.0
            rows.append(row)
            values.append(time)
    basis = np.array(rows)
    if basis.shape[0] <= basis.shape[1]:
        raise measure.MeasureError(f"{basis.shape[0]} crossings cannot fit {basis.shape[1]} unknowns")
    steps_present = basis[:, len(kinds) + 2:].any(axis=0) & ~basis[:, len(kinds) + 2:].all(axis=0)
    if not np.all(steps_present):
        raise measure.MeasureError("a kick has no crossings on one side of it")
    solution, *_ = np.linalg.lstsq(basis, np.array(values), rcond=None)
    period = solution[len(kinds)]

    # turn each step into an advance in rad
    shifts = solution[len(kinds) + 2:]
    advance = -2 * math.pi * shifts / period
    phase = ((kick_times - solution[0]) / period) % 1.0
    return phase, advance / charge, period


def periodic(x, phase, value):
    """Periodic linear interpolation of samples over one cycle."""
    order = np.argsort(phase)
    phase, value = np.asarray(phase)[order], np.asarray(value)[order]
    extended = np.concatenate([phase - 1, phase, phase + 1])
    return np.interp(np.asarray(x) % 1.0, extended, np.tile(value, 3))


def ring_coefficients(isf, thermal, flicker):
    """White and flicker coefficients of the free-running phase noise, S_phi(f) = (a + b(f)) / (2 pi f)^2.

    isf: [nodes, phases] in rad/C; thermal: [nodes, phases] in A^2/Hz; flicker: [nodes, devices, phases,
    frequencies] in A^2/Hz. Devices are independent, so each upconverts through its own mean of
    isf times noise amplitude before the powers add."""
    isf = np.asarray(isf, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if isf.shape != thermal.shape or flicker.shape[0] != isf.shape[0] or flicker.shape[2] != isf.shape[1]:
        raise measure.MeasureError(f"shapes disagree: isf {isf.shape}, thermal {thermal.shape}, flicker {flicker.shape}")
    if np.any(thermal < 0) or np.any(flicker < 0) or not np.all(np.isfinite(thermal)) or not np.all(np.isfinite(flicker)):
        raise measure.MeasureError("a noise density is negative or not finite")
    white = float(np.sum(np.mean(isf ** 2 * thermal, axis=1)))
    upconverted = np.mean(isf[:, None, :, None] * np.sqrt(flicker), axis=2)
    return white, np.sum(upconverted ** 2, axis=(0, 1))


def injection_transfer(frequency, beta, f_ref=F_REF):
    """Share of the free-running phase that the injections take out, from a first-order discrete loop
    (1 - beta per reference period) whose correction is held between injections."""
    beta = measure._scalar(beta, "beta", positive=True)
    if beta >= 2:
        raise measure.MeasureError(f"beta {beta:.3g} makes the injection loop unstable")
    omega_t = 2 * math.pi * np.asarray(frequency, dtype=float) / f_ref
    delay = np.exp(-1j * omega_t)
    hold = (1 - delay) / (1j * omega_t)
    return beta / (1 - (1 - beta) * delay) * hold


def locked_noise(frequency, free, beta, f_ref=F_REF, aliases=ALIASES):
    """Output phase noise of a free-running S_phi (a function of f) under the injections, aliases included."""
    f = np.asarray(frequency, dtype=float)
    transfer = injection_transfer(f, beta, f_ref)
    folded = sum(free(np.abs(f - k * f_ref)) for k in range(-aliases, aliases + 1) if k)
    return np.abs(1 - transfer) ** 2 * free(f) + np.abs(transfer) ** 2 * folded


def tracking_noise(frequency, quantum=QUANTUM, bandwidth=TRACK_BANDWIDTH, f_ref=F_REF, f_carrier=F_OUT):
    """S_phi of the TDC's quantisation, white at the reference rate, through the first-order track loop."""
    sigma = quantum / math.sqrt(12)
    timing = 2 * sigma ** 2 / f_ref / (1 + (np.asarray(frequency, dtype=float) / bandwidth) ** 2)
    return (2 * math.pi * f_carrier) ** 2 * timing


def reference_noise(frequency, ratio=N):
    """S_phi of the reference multiplied by N^2, before the injection's transfer."""
    f, level = np.array(REFERENCE_NOISE).T
    ssb = 10 ** (np.interp(np.log(np.asarray(frequency, dtype=float)), np.log(f), level) / 10)
    return 2 * ratio ** 2 * ssb


def dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


# Netlist

def subcircuit(netlist, name):
    """Devices of one subcircuit as (name, model, nodes), continuation lines joined."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise ngspice.SimulationError(f"{netlist} has no subcircuit {name}")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "XxCcRr":
            continue
        if words[0][0] in "Xx":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            nodes = words[1:words.index(model)]
        else:
            model, nodes = "", words[1:3]
        devices.append((words[0].lower(), model, [node.lower() for node in nodes]))
    return devices


def parameter(netlist, cell, device, name):
    """One instance parameter of a device, as a number."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    body = re.sub(r"\n\+", " ", match.group(0)) if match else ""
    line = next((line for line in body.splitlines() if line.lower().startswith(device + " ")), None)
    value = re.search(rf"\b{name}=([\d.eE+-]+)", line or "", re.IGNORECASE)
    if not value:
        raise ngspice.SimulationError(f"{netlist} gives no {name} for {device} in {cell}")
    return float(value.group(1))


def gate_width(netlist, cell, gate):
    """Total width of the MOSFETs of a cell whose gate is one net, found by net because an extracted
    netlist renumbers its devices."""
    names = [name for name, model, nodes in subcircuit(netlist, cell) if "fet" in model and nodes[1] == gate]
    if not names:
        raise ngspice.SimulationError(f"{netlist} has no MOSFET in {cell} with its gate on {gate}")
    return sum(parameter(netlist, cell, name, "W") for name in names)


def replica(devices):
    """Names of the vfp replica's MOSFETs, the fine path inside the ring core, found by their channel nets."""
    return {name for name, model, nodes in devices
            if "fet" in model and {nodes[0], nodes[2]} & REPLICA_NODES}


def mosfets(devices):
    return [(name, model, nodes) for name, model, nodes in devices if "fet" in model]


def node_devices(devices, node, stops):
    """MOSFETs whose noise reaches a held node: those on it, and those behind them or behind a capacitor
    on it, up to a supply or another held node."""
    found, reached, frontier = [], {node}, [node]
    for _ in range(2):
        following = []
        for name, model, nodes in devices:
            channel = [nodes[0], nodes[2]] if "fet" in model else nodes[:2]
            for here in frontier:
                if here in channel:
                    if "fet" in model and name not in found:
                        found.append(name)
                    for other in channel:
                        if other not in reached and other not in stops:
                            reached.add(other)
                            following.append(other)
        frontier = following
    return found


def noise_vectors(instance, devices, names):
    models = {name: model for name, model, _ in devices}
    vectors = []
    for name in names:
        base = f"noise1.onoise.m.{instance}.{name}.m{models[name]}"
        vectors += [base, f"{base}.1overf"]
    return vectors


def read_noise(path, instance, names, devices):
    """Thermal and flicker densities of each device, in output units squared per Hz."""
    models = {name: model for name, model, _ in devices}
    columns = []
    for name in names:
        base = f"noise1.onoise.m.{instance}.{name}.m{models[name]}"
        columns += [base, f"{base}.1overf"]
    data = measure.read_wrdata(path, columns)
    frequency = data["time"]
    total = np.array([data[column] ** 2 for column in columns[0::2]])
    flicker = np.array([data[column] ** 2 for column in columns[1::2]])
    if np.any(total < flicker * (1 - 1e-6)):
        raise measure.MeasureError(f"{path}: a device's flicker exceeds its total noise")
    return frequency, total - flicker, flicker


# Decks

def levels(point, vdd, inj_en=0):
    values = dict(zip([f"band{k}" for k in (3, 2, 1, 0)], deck.bits(point["band"], 4)))
    values.update(zip([f"c{k}" for k in range(7, -1, -1)], deck.bits(point["code"], 8)))
    values.update({"inj_en": inj_en, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": NSEL[0], "nsel0": NSEL[1], "step": 0, "rst": 0})
    return [deck.level(name, name, high, vdd) for name, high in values.items()]


def node_name(node):
    return "p2" if node == "p2" else f"xring.{node}"


def clock_load(netlist):
    """Gate capacitance that the divider puts on clk_out, from its devices' gate areas and overlaps."""
    total = 0.0
    for name, model, nodes in mosfets(subcircuit(netlist, "divider")):
        if nodes[1] == "clk_out":
            width = parameter(netlist, "divider", name, "W") * 1e-6
            length = parameter(netlist, "divider", name, "L") * 1e-6
            total += width * (length * GATE_CAPACITANCE + 2 * GATE_OVERLAP)
    if total <= 0:
        raise ngspice.SimulationError("the divider has no gate on clk_out")
    return total


def free_running_deck(setting, point, period):
    """The analog blocks with injection off: a free run, one run with a small nudge on each tuning node,
    and two runs with charge kicks of either sign into p0.

    The divider is left out, because its 290 devices would triple the run time; its clock gates load
    clk_out as a capacitor instead, and the ring sees them only through the AC-coupled buffer."""
    vdd = setting.vdd
    probes = [f"v({node_name(node)})" for node in RING_NODES] + ["v(vbn)", "v(vbp)", "v(vfine)", "v(xring.vfp)"]
    step = period / STEPS_PER_PERIOD
    free_stop = SETTLE + FREE_PERIODS * period
    kicks = kick_times(period)
    kick_stop = kicks[-1] + 2 * period
    sources = [("V" if node in SERIES_NUDGES else "I") + f"nudge{k}" for k, node in enumerate(NUDGES)]
    nudges = [f"{source} {node} {node}_bias dc 0" if node in SERIES_NUDGES else f"{source} 0 {node} dc 0"
              for source, node in zip(sources, NUDGES)]
    control = []
    runs = [("free", None)] + [(f"nudge{k}", k) for k in range(len(NUDGES))]
    for name, active in runs:
        control += [f"alter {source} dc={value if k == active else 0:.4e}"
                    for k, (source, value) in enumerate(zip(sources, NUDGES.values()))]
        control += [f"tran {step:.4e} {free_stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt {' '.join(probes)}", "destroy all"]
    control += [f"alter {source} dc=0" for source in sources]
    for name, sign in (("kicks_plus", 1), ("kicks_minus", -1)):
        control += [f"alter @Ikick[pwl] = {kick_pulses(kicks, sign * kick_charges())}",
                    f"tran {step:.4e} {kick_stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt {' '.join(probes)}", "destroy all"]
    return "\n".join([
        "* Gabilo noise budget, free-running ring",
        setting.includes(KIT_CELLS),
        ".option method=trap",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "xbias vdda 0 vbp_bias vbn_bias bias",
        "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "xbuf vdda 0 p2 clk_out out_buffer",
        "xsink clk_out 0 0 vddd vddd clk_sink sky130_fd_sc_hd__clkbuf_4",
        "Cw_clk_out clk_out 0 50f",
        f"Cdivider_clock clk_out 0 {clock_load(setting.netlist):.4e}",
        "Cin_inj inj 0 5f",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "xpg vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen",
        "Cin_clk clk 0 5f",
        *levels(point, vdd),
        "Vref ref_drv 0 dc 0\nRref ref_drv ref 50",
        *nudges,
        "Ikick 0 xring.p0 pwl(0 0 1 0)",
        analog.ring_start(vdd),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        *control, ".endc", ".end"])


def kick_times(period):
    return np.array([SETTLE + 2 * period + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)])


def kick_charges():
    return np.full(KICKS, KICK_CHARGE)


def kick_pulses(times, charges=None, width=KICK_WIDTH):
    """Triangular current pulses of the given charges."""
    charges = kick_charges() if charges is None else charges
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [(time, 0.0), (time + width / 2, peak), (time + width, 0.0)]
    return "[ " + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + " ]"


def frozen_deck(setting, bias, frozen, ring_devices, node_lists):
    """ring_core alone with its tuning nodes held and all eight nodes held at each frozen phase. The
    noise current into each held node is read through a noiseless transresistance of 1 Ohm."""
    vdd = setting.vdd
    band = dict(zip([f"band{k}" for k in (3, 2, 1, 0)], deck.bits(bias["band"], 4)))
    lines = [
        "* Gabilo noise budget, ring frozen across the cycle",
        setting.includes(),
        "Vdda vdda 0 {vdd}",
        "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "Vinj inj 0 0",
        *[deck.level(name, name, high, vdd) for name, high in band.items()],
        f"Vvbp vbp 0 {bias['vbp']:.6f}",
        f"Vvbn vbn 0 {bias['vbn']:.6f}",
        f"Vvfine vfine 0 {bias['vfine']:.6f}",
        "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k",
    ]
    for node in RING_NODES:
        lines += [f"Vhold_{node} {node_name(node)} 0 {frozen[0][node]:.6f}", f"Hout_{node} out_{node} 0 Vhold_{node} 1"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    sweep = f"dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1"
    for index, voltages in enumerate(frozen):
        control += [f"alter Vhold_{node} dc={voltages[node]:.6f}" for node in RING_NODES]
        for node in RING_NODES:
            vectors = noise_vectors("xring", ring_devices, node_lists[node])
            control += [f"noise v(out_{node}) Vdummy {sweep}", f"wrdata frozen_{index}_{node}.txt {' '.join(vectors)}",
                        "destroy all"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"])


def tuning_deck(setting, bias, gains):
    """Bias, ring_core and dac at their operating point; the output is the ring's frequency deviation in Hz,
    a noiseless sum of the tuning nodes' voltages times the measured gains."""
    vdd = setting.vdd
    sum_of = " + ".join(f"({gain:.6e})*v({node})" for node, gain in gains.items())
    sweep = "dec 4 1e3 1e9 1"
    return "\n".join([
        "* Gabilo noise budget, bias and fine path",
        setting.includes(),
        "Vdda vdda 0 {vdd}",
        "xbias vdda 0 vbp vbn bias",
        "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "Vinj inj 0 0",
        *levels(bias, vdd)[:12],
        "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k",
        f"Bfrequency deviation 0 v = {sum_of}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        f"noise v(deviation) Vdummy {sweep}",
        "setplot noise1", "wrdata tuning_noise.txt all",
        ".endc", ".end"])


def pulse_deck(setting, title, control, switch_width, kicks=""):
    """pulse_gen at the widest pulse, its ref through 50 Ohm, loaded by a copy of the ring's injection switch."""
    vdd = setting.vdd
    fixed = {"inj_en": 1, "pw2": 1, "pw1": 1, "pw0": 1}
    return "\n".join([
        f"* Gabilo noise budget, {title}",
        setting.includes(),
        "Vdda vdda 0 {vdd}",
        "xpg vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen",
        *[deck.level(name, name, high, vdd) for name, high in fixed.items()],
        f"Vref ref_drv 0 pulse(0 {vdd:.4f} 1e-9 {REF_EDGE:.3e} {REF_EDGE:.3e} {PULSE_PERIOD / 2 - REF_EDGE:.4e} {PULSE_PERIOD:.4e})",
        "Rref ref_drv ref 50",
        switch(switch_width),
        "Vpair_p pair_p 0 {vdd/2}", "Vpair_n pair_n 0 {vdd/2}",
        "Cwire_inj inj 0 5f", "Cclk clk 0 50f",
        kicks,
        ".option method=trap",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        *control, ".endc", ".end"])


def switch(width):
    """A copy of the ring's injection switch as the load of inj, with its junctions."""
    return (f"Xswitch pair_p inj pair_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width:g} nf=1 ad={0.29 * width:.4g} "
            f"as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


# Steps

def run_noise(text, folder, name):
    """A .noise deck, refused when ngspice solved it with KLU, which gives wrong noise densities."""
    log = deck.run(text, folder, name)
    if re.search(r"\bKLU\b", log):
        raise ngspice.SimulationError(f"{name} ran on KLU, which breaks .noise; use the default sparse solver")
    return log


def progress(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def search(setting):
    """Band and code that put the free-running ring within SEARCH_TOLERANCE of 600 MHz."""
    corners = [(band, code) for band in SEARCH_BANDS for code in SEARCH_CODES]
    found = analog.free_running(setting, [(N, band, code) for band, code in corners], "noise_search0")
    table = dict(zip(corners, found))

    # model the period as linear in the band's capacitance
    def period(band, code):
        low, high = (1 / table[b, code] for b in SEARCH_BANDS)
        return low + (high - low) * (band - SEARCH_BANDS[0]) / (SEARCH_BANDS[1] - SEARCH_BANDS[0])

    # pick the band, then refine the code on measured points
    target = 1 / F_OUT
    band = min(range(16), key=lambda b: abs(math.log(target) - 0.5 * sum(math.log(period(b, c)) for c in SEARCH_CODES)))
    low, high = (1 / period(band, code) for code in SEARCH_CODES)
    slope = (high - low) / (SEARCH_CODES[1] - SEARCH_CODES[0])
    code = int(min(255, max(0, round(SEARCH_CODES[0] + (F_OUT - low) / slope))))
    tried = {}
    for round_index in range(SEARCH_ROUNDS):
        if code in tried:
            break
        (f,) = analog.free_running(setting, [(N, band, code)], f"noise_search{round_index + 1}")
        tried[code] = f
        if abs(f / F_OUT - 1) <= SEARCH_TOLERANCE:
            break
        if len(tried) >= 2:
            (code_a, f_a), (code_b, f_b) = sorted(tried.items(), key=lambda item: abs(item[1] - F_OUT))[:2]
            if f_b != f_a:
                slope = (f_b - f_a) / (code_b - code_a)
        if slope <= 0:
            raise ngspice.SimulationError(f"the code does not tune band {band} near 600 MHz")
        code = int(min(255, max(0, code + round((F_OUT - f) / slope))))
    code, f = min(tried.items(), key=lambda item: abs(item[1] - F_OUT))
    if abs(f / F_OUT - 1) > analog.ACCEPT_TOLERANCE:
        raise ngspice.SimulationError(f"the search ended {100 * (f / F_OUT - 1):+.2f} % off 600 MHz at band {band} code {code}")
    return {"band": band, "code": code, "f": f}


def measure_beta(setting, point):
    """beta and the lock range in % at N = 12, from the injection bench's phase response at this point."""
    (node_set,) = analog.operating_points(setting, [(N, point["band"], point["code"])])
    phases, advances = analog.response(setting, N, point, node_set)
    return analog.loop_gain(phases, advances), analog.lock_range_pct(advances, N)


def pair_crossings(wave, start):
    found = {}
    for positive, negative in PAIRS:
        pair = wave[f"v({node_name(positive)})"] - wave[f"v({node_name(negative)})"]
        for edge in ("rise", "fall"):
            times = measure.crossings(wave["time"], pair, 0.0, edge)
            found[f"{positive} {edge}"] = times[times > start]
    return found


def free_running(setting, point):
    """Gains per volt of the tuning nodes, the waveforms for freezing and the ring's charge sensitivity."""
    period = 1 / point["f"]
    deck.run(free_running_deck(setting, point, period), setting.folder, "noise_free")
    probes = [f"v({node_name(node)})" for node in RING_NODES] + ["v(vbn)", "v(vbp)", "v(vfine)", "v(xring.vfp)"]

    # read each run's frequency and mean tuning voltages
    rows = []
    for name in ["free"] + [f"nudge{k}" for k in range(len(NUDGES))]:
        wave = measure.read_wrdata(setting.folder / f"{name}.txt", probes)
        late = wave["time"] > SETTLE
        f = analog.pair_frequency(wave["time"], wave[f"v({node_name('p0')})"] - wave[f"v({node_name('n0')})"], SETTLE)
        means = [float(np.mean(wave[f"v({node})"][late])) for node in NUDGES]
        rows.append((f, means, wave))
    f_free, base, wave = rows[0]
    shifts = np.array([np.subtract(means, base) for _, means, _ in rows[1:]])
    steps = np.array([f - f_free for f, _, _ in rows[1:]])
    if np.min(np.abs(np.diag(shifts))) < 1e-4:
        raise measure.MeasureError(f"a nudge moved its own node by less than 0.1 mV: {np.diag(shifts)}")
    gains = dict(zip(NUDGES, np.linalg.solve(shifts, steps)))
    for node, gain in gains.items():
        progress(f"gain of {node}: {gain / F_OUT * 1e-1:+.4f} %/mV")

    # freeze one period of the free run, from a rising pair-0 crossing
    crossings = pair_crossings(wave, SETTLE)
    start = crossings["p0 rise"][-2]
    moments = start + np.arange(PHASES) / PHASES / f_free
    frozen = [{node: float(np.interp(moment, wave["time"], wave[f"v({node_name(node)})"])) for node in RING_NODES}
              for moment in moments]
    delays = {}
    for node in RING_NODES:
        rises = measure.crossings(wave["time"], wave[f"v({node_name(node)})"], setting.vdd / 2, "rise")
        rises = rises[rises > start - 1 / f_free]
        delays[node] = float(((rises[0] - start) * f_free) % 1.0)
    delays = {node: (delay - delays["p0"]) % 1.0 for node, delay in delays.items()}
    bias = {"vbn": float(np.mean(wave["v(vbn)"][wave["time"] > SETTLE])),
            "vbp": float(np.mean(wave["v(vbp)"][wave["time"] > SETTLE])),
            "vfine": float(np.mean(wave["v(vfine)"][wave["time"] > SETTLE]))}

    # average the kicks of both signs
    # Each kick's breakpoints shift the ring's phase through the time step, alike for either sign,
    # so the mean of the two runs keeps only the response to the charge.
    found = []
    for name, sign in (("kicks_plus", 1), ("kicks_minus", -1)):
        kicked = measure.read_wrdata(setting.folder / f"{name}.txt", probes)
        found.append(kick_response(pair_crossings(kicked, SETTLE), kick_times(period), sign * kick_charges()))
    phase = found[0][0]
    sensitivity = 0.5 * (found[0][1] + found[1][1])
    artefact = 0.5 * (found[0][1] - found[1][1]) * KICK_CHARGE
    progress(f"p0 kicks: sensitivity {np.min(sensitivity) * 1e-15:+.4f} to {np.max(sensitivity) * 1e-15:+.4f} rad/fC, "
             f"even part up to {np.max(np.abs(artefact)):.4f} rad")
    return {"f": f_free, "gains": gains, "frozen": frozen, "delays": delays, "bias": bias,
            "isf_phase": phase, "isf": sensitivity}


def ring_noise(setting, point, free):
    """Thermal and flicker coefficients of the ring's devices from the frozen phases."""
    devices = subcircuit(setting.netlist, "ring_core")
    fine = replica(devices)
    ring = [device for device in devices if device[0] not in fine]
    stops = set(SUPPLIES) | set(RING_NODES) | {"vbp", "vbn", "vfine", "vfp", "inj"} | {f"band{k}" for k in range(4)}
    lists = {node: node_devices(ring, node, stops - {node}) for node in RING_NODES}
    bias = dict(free["bias"], band=point["band"])
    run_noise(frozen_deck(setting, bias, free["frozen"], ring, lists), setting.folder, "noise_frozen")
    phases = np.arange(PHASES) / PHASES
    width = max(len(names) for names in lists.values())
    thermal = np.zeros((len(RING_NODES), PHASES))
    flicker = np.zeros((len(RING_NODES), width, PHASES, len(NOISE_FREQUENCIES) - 1))
    isf = np.zeros((len(RING_NODES), PHASES))
    for k, node in enumerate(RING_NODES):
        isf[k] = periodic(phases - free["delays"][node], free["isf_phase"], free["isf"])
        for index in range(PHASES):
            frequency, white, pink = read_noise(setting.folder / f"frozen_{index}_{node}.txt", "xring", lists[node], devices)
            at = int(np.argmin(np.abs(np.log(frequency / THERMAL_AT))))
            thermal[k, index] = np.sum(white[:, at])
            flicker[k, :len(lists[node]), index, :] = pink[:, :-1]
    white, flicker_coefficient = ring_coefficients(isf, thermal, flicker)
    return white, frequency[:-1], flicker_coefficient


def tuning_noise(setting, point, free):
    """Frequency noise from the bias block and the fine path, through the measured gains."""
    run_noise(tuning_deck(setting, dict(point), free["gains"]), setting.folder, "noise_tuning")
    path = setting.folder / "tuning_noise.txt"
    with open(path) as handle:
        header = handle.readline().split()

    # sort each device's total into its group, leaving the ring's own devices to the ring
    totals = re.compile(r"^onoise\.\w+\.(xbias|xdac|xring)\.(x[^.]+)\.[^.]+$")
    fine = replica(subcircuit(setting.netlist, "ring_core"))
    groups = {"bias": [], "fine": []}
    for name in header:
        match = totals.match(name)
        if not match:
            continue
        block, device = match.groups()
        if block == "xbias":
            groups["bias"].append(name)
        elif block == "xdac" or device in fine:
            groups["fine"].append(name)
    if not groups["bias"] or not groups["fine"]:
        raise measure.MeasureError(f"{path} lacks the noise of the bias block or of the fine path")
    data = measure.read_wrdata(path, groups["bias"] + groups["fine"])
    found = {name: sum(data[vector] ** 2 for vector in vectors) for name, vectors in groups.items()}
    progress(f"tuning noise: {len(groups['bias'])} bias and {len(groups['fine'])} fine-path devices")
    return data["time"], found


def pulse_noise(setting):
    """Timing noise of the injection instant, taken as the falling edge of inj, which releases the pair."""
    width = gate_width(setting.netlist, "ring_core", "inj")
    probes = [f"v(xpg.{node})" if node != "inj" else "v(inj)" for node in PULSE_NODES]
    vdd = setting.vdd

    # run one clean period after a warm-up period
    stop = 3 * PULSE_PERIOD
    control = [f"tran {PULSE_STEP:.3e} {stop:.4e} 0 {PULSE_STEP:.3e}", f"wrdata pulse_clean.txt v(ref) {' '.join(probes)}"]
    deck.run(pulse_deck(setting, "pulse_gen clean", control, width), setting.folder, "noise_pulse_clean")
    clean = measure.read_wrdata(setting.folder / "pulse_clean.txt", probes + ["v(ref)"])
    edge = 1e-9 + PULSE_PERIOD
    events = []
    for node, probe in zip(PULSE_NODES, probes):
        wave = clean[probe]
        for direction in ("rise", "fall"):
            for time in measure.crossings(clean["time"], wave, vdd / 2, direction):
                if edge < time < edge + PULSE_PERIOD / 2:
                    low = 0.1 * vdd if direction == "rise" else 0.9 * vdd
                    before = measure.crossings(clean["time"], wave, low, direction)
                    before = before[before < time]
                    if before.size == 0:
                        continue
                    events.append({"node": node, "probe": probe, "cross": time, "tau": time - before[-1],
                                   "direction": direction})
    events.sort(key=lambda event: event["cross"])
    release = measure.crossings(clean["time"], clean["v(inj)"], vdd / 2, "fall")
    release = release[release > edge][0]

    # kick each edge once, one edge a period
    kicks = []
    for k, event in enumerate(events):
        moment = event["cross"] - event["tau"] / 2 + (k + 1) * PULSE_PERIOD
        sign = 1 if event["direction"] == "fall" else -1
        kicks.append((event, moment, sign * PULSE_KICK))
    sources = []
    for k, (event, moment, charge) in enumerate(kicks):
        target = "inj" if event["node"] == "inj" else f"xpg.{event['node']}"
        peak = 2 * charge / KICK_WIDTH
        sources.append(f"Ikick{k} 0 {target} pwl(0 0 {moment:.6e} 0 {moment + KICK_WIDTH / 2:.6e} {peak:.6e} "
                       f"{moment + KICK_WIDTH:.6e} 0)")
    stop = (len(kicks) + 2.2) * PULSE_PERIOD + 1e-9
    control = [f"tran {PULSE_STEP:.3e} {stop:.4e} 0 {PULSE_STEP:.3e}", "wrdata pulse_kicks.txt v(inj)"]
    deck.run(pulse_deck(setting, "pulse_gen kicks", control, width, "\n".join(sources)), setting.folder, "noise_pulse_kicks")
    kicked = measure.read_wrdata(setting.folder / "pulse_kicks.txt", "v(inj)")
    falls = measure.crossings(kicked["time"], kicked["v(inj)"], vdd / 2, "fall")
    sensitivity = []
    for k, (event, moment, charge) in enumerate(kicks):
        expected = release + (k + 1) * PULSE_PERIOD
        nearest = falls[np.argmin(np.abs(falls - expected))]
        if abs(nearest - expected) > 0.2 * PULSE_PERIOD:
            raise measure.MeasureError(f"no release edge near {expected:.4g} s in the kicked run")
        sensitivity.append((nearest - expected) / charge)
        progress(f"pulse_gen {event['node']} {event['direction']} at {1e12 * (event['cross'] - edge):.0f} ps, "
                 f"tau {1e12 * event['tau']:.0f} ps: release moves {1e-3 * sensitivity[-1]:+.4f} ps/fC")

    # freeze pulse_gen at each kick
    every = subcircuit(setting.netlist, "pulse_gen")
    stops = set(SUPPLIES) | set(PULSE_NODES) | {"ref", "inj_en", "pw0", "pw1", "pw2", "clk"}
    lists = {node: node_devices(every, node, stops - {node}) for node in PULSE_NODES}
    lines, control = [], []
    for node in PULSE_NODES:
        lines += [f"Vhold_{node} {'inj' if node == 'inj' else 'xpg.' + node} 0 0", f"Hout_{node} out_{node} 0 Vhold_{node} 1"]
    lines += ["Vhold_ref ref_held 0 0", "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k"]
    sweep = f"dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1"
    for k, event in enumerate(events):
        moment = event["cross"] - event["tau"] / 2
        for node, probe in zip(PULSE_NODES + ("ref",), probes + ["v(ref)"]):
            control.append(f"alter Vhold_{node} dc={float(np.interp(moment, clean['time'], clean[probe])):.6f}")
        vectors = noise_vectors("xpg", every, lists[event["node"]])
        control += [f"noise v(out_{event['node']}) Vdummy {sweep}", f"wrdata pulse_frozen_{k}.txt {' '.join(vectors)}",
                    "destroy all"]
    text = "\n".join([
        "* Gabilo noise budget, pulse_gen frozen at its edges",
        setting.includes(),
        "Vdda vdda 0 {vdd}",
        "xpg vdda 0 ref_held inj_en pw2 pw1 pw0 inj clk pulse_gen",
        *[deck.level(name, name, 1, vdd) for name in ("inj_en", "pw2", "pw1", "pw0")],
        switch(width),
        "Vpair_p pair_p 0 {vdd/2}", "Vpair_n pair_n 0 {vdd/2}", "Cclk clk 0 50f",
        *lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        *control, ".endc", ".end"])
    run_noise(text, setting.folder, "noise_pulse_frozen")

    # add white variance per edge and flicker amplitude per device
    variance = 0.0
    amplitude = {}
    frequency = None
    for k, (event, h) in enumerate(zip(events, sensitivity)):
        frequency, white, pink = read_noise(setting.folder / f"pulse_frozen_{k}.txt", "xpg", lists[event["node"]], every)
        at = int(np.argmin(np.abs(np.log(frequency / THERMAL_AT))))
        variance += h ** 2 * float(np.sum(white[:, at])) * event["tau"] / 2
        for name, density in zip(lists[event["node"]], pink):
            amplitude[name] = amplitude.get(name, 0) + h * event["tau"] * np.sqrt(density[:-1])
    flicker = sum(value ** 2 for value in amplitude.values())
    progress(f"pulse_gen: {len(events)} edges, white {1e15 * math.sqrt(variance):.1f} fs rms a pulse")
    return math.sqrt(variance), frequency[:-1], flicker


def log_interpolate(frequency, known_f, known_value):
    """Power-law interpolation, extended at both ends with the end slopes."""
    x = np.log(np.asarray(known_f, dtype=float))
    y = np.log(np.maximum(np.asarray(known_value, dtype=float), 1e-300))
    target = np.log(np.asarray(frequency, dtype=float))
    result = np.interp(target, x, y)
    low, high = (y[1] - y[0]) / (x[1] - x[0]), (y[-1] - y[-2]) / (x[-1] - x[-2])
    result = np.where(target < x[0], y[0] + low * (target - x[0]), result)
    result = np.where(target > x[-1], y[-1] + high * (target - x[-1]), result)
    return np.exp(result)


def budget(setting, point=None, beta=None):
    """Integrated jitter of each source at 600 MHz from 10 kHz to 25 MHz (ps rms, an estimate), the total
    and the spectra by source, with every file in a folder noise of the run folder. point (band, code, f)
    and beta may come from the caller's own runs."""
    started = cpu_seconds()
    setting = copy.copy(setting)
    setting.folder = setting.folder / "noise"
    setting.folder.mkdir(parents=True, exist_ok=True)
    if point is None:
        progress("searching band and code for 600 MHz")
        point = search(setting)
    progress(f"600 MHz point: band {point['band']} code {point['code']}, {point['f'] / 1e6:.3f} MHz free-running")
    lock_range = None
    if beta is None:
        progress("measuring beta at N = 12")
        beta, lock_range = measure_beta(setting, point)
        progress(f"lock range {lock_range:.3f} % at N = 12")
    progress(f"beta = {beta:.3f}")

    # measure the free-running sensitivities
    progress("free-running ring: tuning gains and charge kicks")
    free = free_running(setting, point)
    frequency = np.geomspace(1e3, BAND[1], 441)
    spectra = {}

    # ring devices
    progress(f"ring frozen at {PHASES} phases, .noise into each node")
    white, flicker_f, flicker = ring_noise(setting, point, free)

    def ring_free(f):
        return (white + log_interpolate(f, flicker_f, flicker)) / (2 * np.pi * np.maximum(f, 1.0)) ** 2
    spectra["ring"] = locked_noise(frequency, ring_free, beta)
    spectra["ring, free-running"] = ring_free(frequency)
    report(spectra, "ring")

    # bias and fine path
    progress("bias and fine path through the measured gains")
    tuning_f, groups = tuning_noise(setting, point, free)
    for name, label in (("bias", "bias"), ("fine", "fine path")):
        density = groups[name]

        def tuning_free(f, density=density):
            return log_interpolate(f, tuning_f, density) / np.maximum(f, 1.0) ** 2
        spectra[label] = locked_noise(frequency, tuning_free, beta)
        report(spectra, label)

    # pulse_gen
    progress("pulse_gen: edge sensitivities and frozen noise")
    sigma, pulse_f, pulse_flicker = pulse_noise(setting)
    timing = 2 * sigma ** 2 / F_REF + log_interpolate(frequency, pulse_f, pulse_flicker)
    transfer = injection_transfer(frequency, beta)
    spectra["pulse_gen"] = np.abs(transfer) ** 2 * (2 * np.pi * F_OUT) ** 2 * timing
    report(spectra, "pulse_gen")

    # TDC and reference
    spectra["tdc"] = tracking_noise(frequency)
    report(spectra, "tdc")
    spectra["reference"] = np.abs(transfer) ** 2 * reference_noise(frequency)
    report(spectra, "reference")

    # sum the sources
    sources = ["ring", "bias", "fine path", "pulse_gen", "tdc", "reference"]
    spectra["total"] = sum(spectra[name] for name in sources)
    figures = {name: jitter_ps(frequency, dbc(spectra[name]), F_OUT) for name in sources + ["total"]}
    figures["tdc formula"] = QUANTUM / math.sqrt(12) * math.sqrt(math.pi * TRACK_BANDWIDTH / F_REF) * 1e12
    cpu = cpu_seconds() - started
    progress(f"total {figures['total']:.3f} ps rms, an estimate, in {cpu:.0f} CPU-s")
    write_spectra(setting, frequency, spectra, point, beta, figures)
    return {"jitter_ps": figures, "point": point, "beta": beta, "lock_range_pct": lock_range, "gains": free["gains"],
            "frequency": frequency, "spectra": spectra, "cpu_s": cpu}


def report(spectra, name):
    frequency = np.geomspace(1e3, BAND[1], 441)
    progress(f"{name}: {jitter_ps(frequency, dbc(spectra[name]), F_OUT):.3f} ps rms, "
             f"L(1 MHz) {float(np.interp(6, np.log10(frequency), dbc(spectra[name]))):.1f} dBc/Hz")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_spectra(setting, frequency, spectra, point, beta, figures):
    """L(f) of each source in the run folder, with the run that made it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=deck.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    names = list(spectra)
    lines = ["# Gabilo phase noise by source at 600 MHz, L(f) in dBc/Hz, an estimate from simulated sensitivities",
             f"# run python -m gabilo.noise, {setting.corner}, commit {commit}, "
             f"band {point['band']} code {point['code']}, beta {beta:.3f}",
             "# jitter_ps " + " ".join(f"{column(name)}={value:.4f}" for name, value in figures.items()),
             "frequency " + " ".join(column(name) for name in names)]
    for index, f in enumerate(frequency):
        lines.append(f"{f:.6e} " + " ".join(f"{float(dbc(spectra[name][index])):.3f}" for name in names))
    (setting.folder / "noise_spectra.txt").write_text("\n".join(lines) + "\n")


def column(name):
    return name.replace(", ", "_").replace(" ", "_")


def figures(result):
    """The bench's figures: the total as jitter_ps, each source beside it, the point, beta and the CPU time."""
    sources = result["jitter_ps"]
    if "total" not in sources or result["lock_range_pct"] is None:
        raise measure.MeasureError("the budget gave no total or no lock range of its own")
    found = {"jitter_ps": sources["total"]}
    found.update({f"jitter_{column(name)}_ps": value for name, value in sources.items() if name != "total"})
    found.update(band_600=result["point"]["band"], code_600=result["point"]["code"],
                 f_free_600_mhz=result["point"]["f"] / 1e6, beta_12=result["beta"],
                 lock_range_12_pct=result["lock_range_pct"], cpu_budget_s=result["cpu_s"], cpu_s=result["cpu_total_s"])
    return found


def main():
    try:
        setting = deck.Setting()
        started = cpu_seconds()

        # find the point and beta, apart from the budget so that each part's CPU time is known
        own = copy.copy(setting)
        own.folder = setting.folder / "noise"
        own.folder.mkdir(parents=True, exist_ok=True)
        progress("searching band and code for 600 MHz")
        point = search(own)
        progress("measuring beta at N = 12")
        beta, lock_range = measure_beta(own, point)
        progress(f"lock range {lock_range:.3f} % at N = 12")

        # run the budget there
        result = budget(setting, point, beta)
        result.update(lock_range_pct=lock_range, cpu_total_s=cpu_seconds() - started)
        found = figures(result)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
