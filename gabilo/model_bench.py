"""Model bench"""

import concurrent.futures
import json
import math
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq, least_squares

from gabilo import analog, deck, lock, loop, measure, model, ngspice

F_REF = 50e6
T_REF = 1 / F_REF
TARGETS = {8: 400e6, 10: 500e6, 12: 600e6}
NSEL = {8: 0, 10: 1, 12: 2}

# tuning runs
PROBE_POINTS = [(0, 128), (1, 128), (2, 128), (4, 128), (8, 128), (1, 0), (1, 255)]
TUNING_START = 2e-9
TUNING_PERIODS = 4
TUNING_STEP = 15e-12

# divider and GRO runs
DELAY_STOP = 16e-9
GRO_START = 0.5e-9
GRO_STOP = 7e-9
SCRAMBLE_LEVELS = (0, 5, 10, 15)
PLANNED_SPEED_STEP = 0.003

# model ring's injection pull
KINJ_LOW = 0.01
KINJ_MID = 0.2
KINJ_HIGH = 12.0
KOVER_HIGH = 4.0

# model runs
STEP_SIZE = 50e-12
STEP_AFTER_TRACK = 0
SETTLING_PERIODS = 5
SETTLED_SHARE = 0.1
SETTLED_BAND = 0.2
PULLED_SHARE = 0.01
STEP_SPARE_PERIODS = 3
BIAS_PERIODS = 800
SWEEP_LOW = 0.9
SWEEP_HIGH = 1.2
HELD_GEAR = 0xA5
CALIBRATION_PERIODS = 40
LOCK_TIME_LIMIT = 100e-6
DJ_SHARE = 4e-12
HOLD_SHARE = 0.5
EDGE_STEP = 0.05e-12
EDGE_FRACTION = 0.3
COLD_EDGE_STEP = 0.5e-12
COLD_EDGE_FRACTION = 1.0
COLD_LARGEST_STEP = 200e-12

# fitted parameters, kept beside the runs for the twin
PARAMETERS = "model_parameters.json"
TWIN_AFTER = lock.TWIN_AFTER
# The transistors write the CHECK step's CTRL setup KICK_PERIOD - 2 periods into the run, TRACK_PERIOD of them
# before TRACK
CHECK_WRITE_AFTER_TRACK = loop.KICK_PERIOD - 2 - loop.TRACK_PERIOD
# Below this beta the twin waits for the injection to pull the ring in before its step, as the weak-injection
# runs do; above it the step falls on the first reference edge in TRACK, as on transistors.
WEAK_BETA = 0.5

# register map
CTRL, RATIO, PULSE, GEAR, LOCK, BAND, CODE, FRAC = range(8)
CHECK = 0xC
TRACK = 7


class BenchError(RuntimeError):
    pass


class Clock:
    """CPU seconds of the ngspice children, read around each step."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def elapsed(self):
        return self.now() - self.start


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# block runs on transistors

def ring_core_deck():
    """Ring, bias, DAC, pulse generator and output buffer as on the chip, with the divider's clock input
    (75 fF, from the divider bench) and the TDC's window inputs as capacitors, because the divider's
    300 devices would triple the cost of every run."""
    return "\n".join(analog.ring_and_buffer() + [
        "Cdivider_clk clk_out 0 75f",
        "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac",
        "xpg vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen",
        "Cin_clk clk 0 5f",
    ])


def tuning_deck(setting, points):
    """Free-running ring with injection off at each (band, code), one transient each."""
    vdd = setting.vdd
    names = [f"band{k}" for k in range(4)] + [f"c{k}" for k in range(8)]
    fixed = {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": 1, "nsel0": 0, "step": 0, "rst": 0}
    sources = [deck.level(name, name, 0, vdd) for name in names]
    sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = []
    for index, (band, code) in enumerate(points):
        levels = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
        levels.update(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
        control += [f"alter v{name} dc={vdd * high:.4f}" for name, high in levels.items()]

        # slow bands run longer, from a period estimate that covers ss_hot
        stop = TUNING_START + TUNING_PERIODS * 1.3 * (1 + 0.25 * band) / 600e6
        name = f"tuning_{index:02d}.txt"
        control += [f"tran {TUNING_STEP:.3e} {stop:.4e} 0 {TUNING_STEP:.3e}",
                    f"wrdata {name} v(xring.p0) v(xring.n0) v(vfine)", "destroy all"]
        files.append(name)
    text = "\n".join(["* Gabilo model bench, tuning runs", setting.includes(analog.KIT_CELLS),
                      deck.TRANSIENT_OPTIONS, ring_core_deck(), "\n".join(sources),
                      "Vref ref_drv 0 dc 0\nRref ref_drv ref 50", analog.ring_start(vdd),
                      ".control", *control, ".endc", ".end"])
    return text, files


def tuning_table(setting, points, name):
    """Free-running frequency of pair 0 at each (band, code): rows of band, code, Hz."""
    text, files = tuning_deck(setting, points)
    deck.run(text, setting.folder, name)
    rows = []
    for (band, code), file in zip(points, files):
        wave = measure.read_wrdata(setting.folder / file, ["v(xring.p0)", "v(xring.n0)", "v(vfine)"])
        pair = wave["v(xring.p0)"] - wave["v(xring.n0)"]
        f = analog.pair_frequency(wave["time"], pair, TUNING_START)
        report(f"band {band:2d} code {code:3d}: {f / 1e6:8.2f} MHz")
        rows.append((band, code, f))
    return rows


def tuning_curve(parameters, band, code):
    """Ring frequency against band and code, with u = code/255 the DAC's share of its span."""
    f0, bank, bend, span, centre, width = parameters
    x = np.asarray(band, dtype=float) / 15
    u = np.asarray(code, dtype=float) / 255
    fine = 1 + span * (np.tanh((u - centre) / width) - np.tanh(-centre / width))
    return f0 / (1 + bank * x + bend * x * x) * fine


def fit_tuning(rows):
    """Tuning curve parameters and the largest relative residual, from rows of band, code, Hz."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 7:
        raise BenchError("the tuning table needs at least seven rows of band, code and Hz")
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise BenchError("the tuning table holds a frequency that is not positive")
    band, code, f = table.T
    if len(set(band)) < 3 or len(set(code)) < 3:
        raise BenchError("the tuning table needs at least three bands and three codes")
    residual = lambda p: np.log(tuning_curve(p, band, code) / f)
    result = least_squares(residual, [f.max(), 3.0, 0.0, 0.4, 0.5, 0.3],
                           bounds=([0, 0, -5, 0, -1, 0.05], [np.inf, 20, 20, 5, 2, 5]))
    if not result.success:
        raise BenchError("the tuning fit did not converge")
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    return tuple(float(v) for v in result.x), worst


def place(parameters, target):
    """Band and exact code that put the tuning curve on target, in the band that holds it nearest mid-code."""
    best = None
    for band in range(16):
        low, high = (float(tuning_curve(parameters, band, code)) for code in (0, 255))
        if low < target < high:
            code = brentq(lambda c: float(tuning_curve(parameters, band, c)) - target, 0, 255, xtol=1e-9)
            if best is None or abs(code - 127.5) < abs(best[1] - 127.5):
                best = (band, code)
    if best is None:
        raise BenchError(f"no band of the fitted ring holds {target / 1e6:.0f} MHz")
    return best


def edge_delay(clock, signal):
    """Mean delay from each signal edge back to the latest clock edge before it."""
    clock = np.asarray(clock, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if clock.size < 2 or signal.size < 1 or not np.all(np.isfinite(clock)) or not np.all(np.isfinite(signal)):
        raise BenchError("the delay needs at least two clock edges and one signal edge, all finite")
    delays = []
    for when in signal:
        before = clock[clock < when]
        if before.size == 0:
            continue
        delays.append(when - before[-1])
    if not delays:
        raise BenchError("no signal edge follows a clock edge")
    return float(np.mean(delays))


def divider_delay(setting, band, code):
    """Delay D from a rising crossing of ring pair 2 to each edge of en, free-running at one point."""
    vdd = setting.vdd
    names = [f"band{k}" for k in range(4)] + [f"c{k}" for k in range(8)]
    levels = dict(zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)))
    levels.update(zip([f"c{k}" for k in reversed(range(8))], deck.bits(code, 8)))
    # count by 8 for an en edge every two output cycles
    fixed = {"inj_en": 0, "pw2": 1, "pw1": 1, "pw0": 1, "nsel1": 0, "nsel0": 0, "step": 0, "rst": 0}
    sources = [deck.level(name, name, levels.get(name, 0), vdd) for name in names]
    sources += [deck.level(name, name, high, vdd) for name, high in fixed.items()]
    text = "\n".join(["* Gabilo model bench, divider delay", setting.includes(analog.KIT_CELLS),
                      deck.TRANSIENT_OPTIONS, analog.analog_core(tdc=False), "\n".join(sources),
                      "Vref ref_drv 0 dc 0\nRref ref_drv ref 50", analog.ring_start(vdd),
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=8", f"tran 8e-12 {DELAY_STOP:.3e} 0 8e-12",
                      "wrdata divider_delay.txt v(p2) v(xring.n2) v(en)", ".endc", ".end"])
    deck.run(text, setting.folder, "divider_delay")
    wave = measure.read_wrdata(setting.folder / "divider_delay.txt", ["v(p2)", "v(xring.n2)", "v(en)"])
    t = wave["time"]
    rings = measure.crossings(t, wave["v(p2)"] - wave["v(xring.n2)"], 0.0, "rise")
    edges = np.sort(np.concatenate([measure.crossings(t, wave["v(en)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    edges = edges[edges > 5e-9]
    if edges.size < 2:
        raise BenchError(f"en moved {edges.size} times in the divider run, the divider does not count")
    return edge_delay(rings[rings > 2e-9], edges)


def tdc_ports(netlist):
    """The tdc's port list from the netlist."""
    match = re.search(r"(?im)^\.subckt\s+tdc\s+(.*)$", netlist.read_text())
    if not match:
        raise BenchError(f"{netlist} holds no tdc")
    return match.group(1).split()


def gro_period(t, g0, level, start):
    """Mean GRO period from the rising crossings of one stage after start."""
    rises = measure.crossings(t, g0, level, "rise")
    rises = rises[rises > start]
    if rises.size < 3:
        raise BenchError(f"the GRO gave {rises.size} rising edges after {start:.3g} s, at least 3 are needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def speed_step(periods):
    """Relative speed per scramble level, a line through 1/T_g against level, and its largest deviation."""
    levels = np.array(sorted(periods), dtype=float)
    if levels.size < 2:
        raise BenchError("the speed step needs at least two levels")
    speed = np.array([1 / periods[int(level)] for level in levels])
    if not np.all(np.isfinite(speed)) or np.any(speed <= 0):
        raise BenchError("a GRO period is not positive")
    slope, offset = np.polyfit(levels, speed, 1)
    deviation = float(np.max(np.abs(speed - (offset + slope * levels))) / offset)
    return float(slope / offset), float(1 / offset), deviation


def gro_levels(setting):
    """T_g at each measured scramble level, with en held high; one level when the tdc has no scramble."""
    vdd = setting.vdd
    ports = tdc_ports(setting.netlist)
    scrambled = all(name in ports for name in ("sc3", "sc2", "sc1", "sc0"))
    outputs = [name for name in ports[4:] if not name.startswith("sc")]
    levels = SCRAMBLE_LEVELS if scrambled else (0,)
    lines = ["* Gabilo model bench, GRO period", setting.includes(), "Vdda vdda 0 {vdd}",
             "Vsel sel_drv 0 pwl(0 0 1 0)\nRsel sel_drv sel 1k",
             f"Ven en_drv 0 pwl(0 0 {GRO_START:.3e} 0 {GRO_START + 50e-12:.3e} {vdd:.3f})\nRen en_drv en 1k"]
    lines += [f"Cin_{name} {name} 0 5f" for name in outputs]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    if scrambled:
        lines += [deck.level(name, name, 0, vdd) for name in ("sc3", "sc2", "sc1", "sc0")]
    lines.append(f"xtdc vdda 0 {' '.join(ports[2:])} tdc")
    files = {}
    for level in levels:
        # hold the level through a window B, then run window A long enough to count periods
        if scrambled:
            control += [f"alter v{name} dc={vdd * bit:.4f}" for name, bit in zip(("sc3", "sc2", "sc1", "sc0"),
                                                                                deck.bits(level, 4))]
            control.append(f"alter @vsel[pwl] = [ 0 0 3e-9 0 3.05e-9 {vdd:.3f} ]")
            control.append(f"alter @ven[pwl] = [ 0 0 0.3e-9 0 0.35e-9 {vdd:.3f} 1.3e-9 {vdd:.3f} 1.35e-9 0"
                           f" 4e-9 0 4.05e-9 {vdd:.3f} ]")
        name = f"gro_{level:02d}.txt"
        stop = GRO_STOP + (4e-9 if scrambled else 0.0)
        control += [f"tran 5e-12 {stop:.3e} 0 5e-12", f"wrdata {name} v(xtdc.g0)", "destroy all"]
        files[level] = (name, stop - GRO_STOP + GRO_START + 0.5e-9)
    lines += [deck.TRANSIENT_OPTIONS, ".control", *control, ".endc", ".end"]
    deck.run("\n".join(lines), setting.folder, "gro")
    periods = {}
    for level, (name, start) in files.items():
        wave = measure.read_wrdata(setting.folder / name, ["v(xtdc.g0)"])
        periods[level] = gro_period(wave["time"], wave["v(xtdc.g0)"], vdd / 2, start)
        report(f"GRO level {level:2d}: T_g {periods[level] * 1e12:.1f} ps")
    return periods, scrambled


def dac_levels(setting):
    """vfine at codes 0, 128 and 255, and the pole from a step of every bit."""
    vdd = setting.vdd
    lines = ["* Gabilo model bench, DAC", setting.includes(), "Vdda vdda 0 {vdd}",
             "xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac", "Cring_vfine vfine 0 100f"]
    lines += [f"Vc{k} c{k}_drv 0 pwl(0 0 1 0)\nRc{k} c{k}_drv c{k} 1k" for k in range(8)]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for code in (0, 128, 255):
        control += [f"alter vc{k} dc={vdd * bit:.4f}" for k, bit in zip(reversed(range(8)), deck.bits(code, 8))]
        control += ["op", f"print v(vfine) > dac_{code}.txt"]
    control += [f"alter vc{k} dc=0" for k in range(8)]
    control += [f"alter @vc{k}[pwl] = [ 0 0 100e-9 0 100.1e-9 {vdd:.3f} ]" for k in range(8)]
    control += ["tran 1e-9 2.5e-6", "wrdata model_dac_step.txt v(vfine)"]
    lines += [deck.TRANSIENT_OPTIONS, ".control", *control, ".endc", ".end"]
    deck.run("\n".join(lines), setting.folder, "dac")
    found = {}
    for code in (0, 128, 255):
        text = (setting.folder / f"dac_{code}.txt").read_text()
        match = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BenchError(f"the DAC run printed no vfine at code {code}")
        found[code] = float(match.group(1))
    wave = measure.read_wrdata(setting.folder / "model_dac_step.txt", ["v(vfine)"])
    found["pole"] = step_pole(wave["time"], wave["v(vfine)"], found[0], found[255], 100.05e-9)
    return found


def step_pole(t, v, start, final, at):
    """Pole of a first-order step response, from its 63.2 % crossing."""
    if not final > start:
        raise BenchError("vfine does not rise from code 0 to code 255")
    level = start + (1 - math.exp(-1)) * (final - start)
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > at]
    if rises.size == 0:
        raise BenchError("vfine never reaches 63 % of its step")
    return 1 / (2 * math.pi * (rises[0] - at))


def injection_run(setting, band, code, f):
    """beta, lock range, pulse width and pulse delay of the widest pulse at N = 12."""
    (node_set,) = analog.operating_points(setting, [(12, band, code)], ring_core_deck())
    phases, advances = analog.response(setting, 12, {"band": band, "code": code, "f": f}, node_set,
                                          ring_core_deck())
    beta = analog.loop_gain(phases, advances)
    lock_range = analog.lock_range_pct(advances, 12)

    # width and delay of the first pulse, from its reference edge at SETTLE
    wave = measure.read_wrdata(setting.folder / "pulse_12_0.txt", ["v(inj)"])
    rises = measure.crossings(wave["time"], wave["v(inj)"], setting.vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(inj)"], setting.vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise BenchError("the injection run holds no single pulse")
    delay = float(rises[0] - (analog.SETTLE + analog.REF_EDGE / 2))
    return beta, lock_range, float(falls[0] - rises[0]), delay


def model_beta(kinj, f, width, kover=0.0):
    start, shift = model.phase_response(kinj, f, width, phases=48, kover=kover)
    return analog.loop_gain(start % 1.0, shift)


def fit_kinj(beta, f, width, beta_of=model_beta):
    """Injection pull of the model ring that gives the measured beta, held at the top of its range when
    the model cannot reach that beta."""
    if not math.isfinite(beta):
        raise BenchError(f"a beta of {beta} cannot be fitted")
    reach = beta_of(KINJ_HIGH, f, width)
    if beta >= reach:
        return KINJ_HIGH, reach

    # solve a strong pull on its own bracket
    if beta > beta_of(KINJ_MID, f, width):
        kinj = brentq(lambda k: beta_of(k, f, width) - beta, KINJ_MID, KINJ_HIGH, xtol=1e-3)
        return kinj, beta_of(kinj, f, width)

    # solve a weak pull to a share of itself
    # An absolute tolerance of 1e-3 would be a tenth of the weakest pull.
    if beta <= beta_of(KINJ_LOW, f, width):
        raise BenchError(f"a beta of {beta:.4f} lies below the model's weakest pull"
                         f" (kinj {KINJ_LOW}, beta {beta_of(KINJ_LOW, f, width):.4f})")
    kinj = brentq(lambda k: beta_of(k, f, width) - beta, KINJ_LOW, KINJ_MID, xtol=1e-6, rtol=1e-4)
    return kinj, beta_of(kinj, f, width)


def fit_overshoot(beta, f, width, beta_of=model_beta):
    """Overshoot of the model ring at the strongest pull that gives a measured beta above what the pull
    alone reaches."""
    reach = beta_of(KINJ_HIGH, f, width, 0.0)
    if not math.isfinite(beta) or beta <= reach:
        raise BenchError(f"a beta of {beta} needs no overshoot, the pull alone reaches {reach:.4f}")
    top = beta_of(KINJ_HIGH, f, width, KOVER_HIGH)
    if beta >= top:
        raise BenchError(f"a beta of {beta:.4f} lies above the model's largest overshoot (beta {top:.4f})")
    kover = brentq(lambda k: beta_of(KINJ_HIGH, f, width, k) - beta, 0.0, KOVER_HIGH, xtol=1e-4)
    return kover, beta_of(KINJ_HIGH, f, width, kover)


def model_injection(kinj, f, width, ratio, kover=0.0):
    """Beta of the model ring and the largest relative frequency error that its injection absorbs at
    N = ratio."""
    start, shift = model.phase_response(kinj, f, width, phases=48, kover=kover)
    return analog.loop_gain(start % 1.0, shift), min(float(np.max(shift)), float(-np.min(shift))) / ratio


def fit(setting):
    """Measure the blocks at the setting's corner on transistors and fit the model to them."""
    clock = Clock()
    report(f"block runs at {setting.corner}, {setting.vdd:.3f} V")

    # tuning, first the probe points, then the bands that hold the targets
    rows = tuning_table(setting, PROBE_POINTS, "tuning0")
    first, _ = fit_tuning(rows)
    extra = []
    for ratio, target in TARGETS.items():
        band, _ = place(first, target)
        codes = (0, 64, 192, 255) if ratio == 12 else (0, 255)
        extra += [(band, code) for code in codes if (band, code) not in PROBE_POINTS and (band, code) not in extra]
    if extra:
        rows += tuning_table(setting, extra, "tuning1")
    curve, worst = fit_tuning(rows)
    report("tuning fit: f0 {:.1f} MHz, bank {:.3f}, bend {:.3f}, span {:.4f}, centre {:.4f}, width {:.4f},"
           " largest residual {:.2f} %".format(curve[0] / 1e6, *curve[1:], worst * 100))

    # divider delay, GRO and DAC
    band, exact = place(curve, TARGETS[12])
    code = int(round(exact))
    delay = divider_delay(setting, band, code)
    report(f"divider delay D {delay * 1e12:.1f} ps")
    periods, scrambled = gro_levels(setting)
    if scrambled:
        speed, tg, deviation = speed_step(periods)
    else:
        speed, tg, deviation = PLANNED_SPEED_STEP, periods[0], 0.0
        report(f"the tdc has no scramble input, so the model uses the planned {PLANNED_SPEED_STEP * 100:.1f} %"
               " a level")
    dac = dac_levels(setting)
    report(f"DAC {dac[0]:.4f} to {dac[255]:.4f} V, pole {dac['pole'] / 1e3:.0f} kHz")

    # injection response and the model's pull
    f = float(tuning_curve(curve, band, code))
    beta, lock_range, width, pg_delay = injection_run(setting, band, code, f)
    kinj, beta_model = fit_kinj(beta, TARGETS[12], width)
    kover = 0.0
    if kinj == KINJ_HIGH and beta > beta_model:
        kover, beta_model = fit_overshoot(beta, TARGETS[12], width)
    report(f"injection: beta {beta:.3f}, lock range {lock_range:.3f} %, pulse {width * 1e12:.0f} ps"
           f" after {pg_delay * 1e12:.0f} ps; model kinj {kinj:.3f} and overshoot {kover:.3f} give beta {beta_model:.3f}")

    parameters = {"corner": setting.corner, "vdd": setting.vdd, "header": str(setting.header),
            "folder": str(setting.folder), "curve": curve, "curve_residual": worst, "table": rows,
            "divider_delay": delay, "tg": tg, "tg_levels": periods, "speed_step": speed,
            "speed_deviation": deviation, "scrambled": scrambled, "vlow": dac[0], "vhigh": dac[255],
            "pole": dac["pole"], "beta": beta, "lock_range_pct": lock_range, "pulse": width,
            "pulse_delay": pg_delay, "kinj": kinj, "kover": kover, "beta_model": beta_model, "block_cpu_s": clock.elapsed()}

    # keep a record of the fit beside the runs
    (setting.folder / PARAMETERS).write_text(json.dumps(parameters, indent=1, default=as_json))
    return parameters


def as_json(value):
    return value.tolist() if hasattr(value, "tolist") else str(value)



# model runs

def frac_code(code):
    """Whole code and FRAC register value of an exact code."""
    whole = int(math.floor(code))
    fraction = int(round((code - whole) * 256))
    if fraction == 256:
        whole, fraction = whole + 1, 0
    if not 0 <= whole <= 255:
        raise BenchError(f"the code {code:.3f} lies outside the DAC")
    return whole, fraction


def write_lines(writes):
    """writes.hex lines from (periods after TRACK or None, period, address, data) rows."""
    lines = []
    for track, period, address, data in writes:
        if not (0 <= period < 2 ** 15 and 0 <= address < 16 and 0 <= data < 256):
            raise BenchError(f"the register write {address}:{data} at period {period} does not fit its fields")
        lines.append(f"{(int(bool(track)) << 27) | (period << 12) | (address << 8) | data:07x}")
    return "\n".join(lines) + "\n"


def preset_writes(ratio, band, code, gear=None, check=None):
    """Register writes that put ctrl in PRESET at the exact code, two periods a write."""
    whole, fraction = frac_code(code)
    rows = []
    if ratio != 12:
        rows.append((RATIO, ratio))
    rows += [(CODE, whole), (BAND, band), (FRAC, fraction)]
    if gear is not None:
        rows.append((GEAR, gear))
    if check is not None:
        rows.append((CHECK, check))
    rows.append((CTRL, 0x05))
    return [(False, 1 + 2 * k, address, data) for k, (address, data) in enumerate(rows)]


def ref_source(periods, vdd, start=2e-9, edge=0.1e-12):
    """The reference as a PWL with edges of 0.1 ps, because adc_bridge sees a crossing only at the next
    time point and a slower edge would give the reference a jitter of up to one time step."""
    points = [(0.0, 0.0)]
    for k in range(periods + 1):
        rise = start + k * T_REF
        points += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in points) + ")"


def build_logic(folder, parameters, values):
    """Compile the logic and the block model for one run."""
    sources = [deck.ROOT / "model/gabilo_loop.v", deck.ROOT / "model/gabilo_blocks.v", deck.ROOT / "rtl/ctrl.sv"]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path} does not exist, so the loop cannot close")
    output = folder / "loop.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-Pgabilo_loop.{key}={value}" for key, value in values.items()]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the logic does not compile with the model: {done.stderr.strip()[:400]}")
    return output


def model_deck(parameters, run, logic):
    """Closed-loop deck of the fitted model with ctrl."""
    vdd = parameters["vdd"]
    f0, bank, bend, span, centre, width = parameters["curve"]
    vlow, vhigh = parameters["vlow"], parameters["vhigh"]
    scale = (vhigh - vlow) / (255 * vdd)
    code_sum = " + ".join(f"{2 ** i}*v(code{i})" for i in range(8))
    start_level = vlow + (vhigh - vlow) * run["vfine_code"] / 255
    resistance = 200e3
    capacitance = 1 / (2 * math.pi * parameters["pole"] * resistance)
    out_nodes = ["inj", "done"] + [f"band{i}" for i in (3, 2, 1, 0)] + [f"code{i}" for i in range(7, -1, -1)]
    stop = run["periods"] * T_REF + 2e-9
    edge_step, edge_fraction = run.get("edge", (EDGE_STEP, EDGE_FRACTION))
    lines = [
        "* Gabilo closed loop, fitted model and ctrl",
        f".include {parameters['header']}",
        "",
        "* supplies",
        "Vdda vdda 0 {vdd}",
        "",
        "* reference, reset and divider hold",
        f"Vref ref 0 {ref_source(run['periods'], vdd)}",
        f"Vrstn rstn 0 pwl(0 0 1e-9 0 1.01e-9 {vdd:.3f})",
        f"Vrstext rstext 0 pwl(0 0 {run.get('release', 0.0) + 1e-12:.6e} 0)",
        f"Vhold hold 0 pwl(0 1 {run.get('hold', 0.0):.6e} 1 {run.get('hold', 0.0) + 1e-9:.6e} 0)",
        "",
        "* ring, fitted at this corner",
        "Nring vdda 0 inj band3 band2 band1 band0 vfine p0 p2 x y lead ring",
        f".model ring gabilo_osc f0={f0:.6e} bank={bank:.6f} bend={bend:.6f} span={span:.6f} centre={centre:.6f}"
        f" width={width:.6f} vlow={vlow:.6f} vhigh={vhigh:.6f} kinj={parameters['kinj']:.4e}"
        f" kover={parameters.get('kover', 0.0):.4e}"
        f" tstep={edge_step:.3e} fstep={edge_fraction}",
        f".ic v(x)={math.cos(run['phase']):.6f} v(y)={math.sin(run['phase']):.6f} v(lead)=0 v(vfine)={start_level:.6f}",
        "",
        "* bridges",
        "Ain [ref p2 rstn rstext] [d_ref d_clkout d_rstn d_rstext] adc",
        f".model adc adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1e-12 fall_delay=1e-12)",
        "Aout [" + " ".join("d_" + n for n in out_nodes) + "] [" + " ".join(out_nodes) + "] dac",
        f".model dac dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=20e-12 t_fall=20e-12)",
        "",
        "* pulse generator, divider, TDC and ctrl in one Icarus run",
        "Alogic [d_ref d_clkout d_rstn d_rstext] [" + " ".join("d_" + n for n in out_nodes) + "] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"] delay=1e-12',
        "",
        "* DAC level, held at the start level until the preset has landed",
        f"Bdac vdac 0 V = v(hold)*{start_level:.6f} + (1 - v(hold))*({vlow:.6f} + {scale:.9e}*({code_sum}))",
        "",
        "* DAC filter at the measured pole",
        f"Rfilter vdac vfine {resistance:.4g}",
        f"Cfilter vfine 0 {capacitance:.4e}",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {model.OSDI}",
        "save v(done)",
        "stop when v(done) > 0.9",
        f"tran {run.get('largest_step', 10e-12):.3e} {stop:.6e} 0 {run.get('largest_step', 10e-12):.3e}",
        "let ended = vecmax(time)",
        "echo model run ended at $&ended",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(parameters, run, name):
    """Run one model deck in its own folder and return its events and CPU seconds."""
    folder = deck.pathlib.Path(parameters["folder"]) / "model" / name
    folder.mkdir(parents=True, exist_ok=True)
    model.compile_ring()
    values = {"TG": f"{run['tg'] * 1e15:.1f}", "TG_STEP": f"{parameters['speed_step']:.6e}",
              "D": int(round(parameters["divider_delay"] * 1e15)),
              "MISS_DELAY": int(round(parameters["divider_delay"] * 1e15)),
              "PG_DELAY": int(round(parameters["pulse_delay"] * 1e15)),
              "PULSE": int(round(parameters["pulse"] * 1e15)),
              "STEP_AFTER_TRACK": run.get("step_after_track", -1),
              "DONE_AFTER_TRACK": run.get("done_after_track", -1)}
    logic = build_logic(folder, parameters, values)
    (folder / "writes.hex").write_text(write_lines(run.get("writes", [])))
    (folder / "deck.sp").write_text(model_deck(parameters, run, logic))
    before = Clock.now()
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err)
    cpu = Clock.now() - before
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "model run ended at" not in text:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    events = model.read_events(folder / "events.txt")
    events["end"] = float(re.search(r"model run ended at\s+([-+0-9.eE]+)", text).group(1))
    return events, cpu



# figures of the model runs

def write_end(writes):
    """Time at which the last timed write has landed."""
    last = max((period for track, period, _, _ in writes if not track), default=0)
    return 2e-9 + (last + 3) * T_REF


def step_index(refs, size):
    """Index of the reference edge that the phase step moved."""
    gaps = np.diff(refs)
    moved = np.flatnonzero(np.abs(gaps - T_REF - size) < 0.25 * abs(size))
    if moved.size != 1:
        raise BenchError(f"the run holds {moved.size} stepped reference periods, not one")
    return int(moved[0] + 1)


def cycles(edges, refs, ratio, first, last):
    """Output edges in each reference period first..last-1, counted between points half an output period away
    from the edges, so that an edge close to a reference edge does not move between periods after a step."""
    edges = np.asarray(edges, dtype=float)
    refs = np.asarray(refs, dtype=float)
    if edges.size < 2 or not 0 <= first < last <= refs.size - 1:
        raise BenchError(f"periods {first} to {last - 1} are not inside the run")
    t_out = T_REF / ratio
    index = np.searchsorted(refs, edges, side="right") - 1
    inside = (index >= first) & (index < last)
    if not np.any(inside):
        raise BenchError(f"no output edge in periods {first} to {last - 1}")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges[inside] - refs[index[inside]]) / t_out)))
    offset = (phase / (2 * np.pi) + 0.5) % 1.0 * t_out
    return [int(np.count_nonzero((edges >= refs[k] + offset) & (edges < refs[k + 1] + offset)))
            for k in range(first, last)]


def track_fault(events, ratio, first, last):
    """Why periods first..last-1 do not all hold N cycles in TRACK with lock, hit and no miss, or None."""
    rows = events["periods"]
    if rows.shape[0] < last:
        raise BenchError(f"the event log holds {rows.shape[0]} ctrl rows, {last} are needed")
    counts = cycles(events["edges"], events["refs"], ratio, first, last)
    bad = [first + k for k, count in enumerate(counts) if count != ratio]
    if bad:
        return f"N {ratio}: periods {bad[:5]} do not hold {ratio} output cycles"
    window = rows[first:last]
    if not (np.all(window[:, 1] == TRACK) and np.all(window[:, 2] == 1) and np.all(window[:, 5] == 1)
            and np.all(window[:, 7] == 0)):
        return (f"N {ratio}: ctrl left TRACK, dropped lock, missed hit or read a miss in periods"
                f" {first} to {last - 1}")
    return None


def track_rows(events, ratio, first, last):
    """Check that periods first..last-1 hold N cycles, in TRACK with lock, hit and no miss."""
    fault = track_fault(events, ratio, first, last)
    if fault:
        raise BenchError(fault)


def first_track(events):
    rows = events["periods"]
    tracked = np.flatnonzero(rows[:, 1] == TRACK)
    if tracked.size == 0:
        states = sorted(set(int(v) for v in rows[:, 1]))
        raise BenchError(f"ctrl never reached TRACK (states seen {states})")
    return int(tracked[0])


def preset_run(parameters, ratio, tg, error=0.0, gear=None, step=False, window=SETTLING_PERIODS,
               step_after=STEP_AFTER_TRACK, check=None):
    """Setup of a run from PRESET at the fitted point of N, error ahead in frequency."""
    band, code = place(parameters["curve"], TARGETS[ratio] * (1 + error))
    writes = preset_writes(ratio, band, code, gear, check)
    after = step_after + window + STEP_SPARE_PERIODS if step else 0
    return {"ratio": ratio, "band": band, "code": code, "vfine_code": code, "phase": 0.0, "tg": tg,
            "writes": writes, "hold": write_end(writes), "step_after_track": step_after if step else -1,
            "done_after_track": after, "periods": int(write_end(writes) / T_REF) + 4 * ratio + after + 20}


def pull_in_periods(beta):
    """Reference periods that the injection alone needs to pull a phase error down to PULLED_SHARE of itself."""
    if not 0 < beta:
        raise BenchError(f"a beta of {beta} pulls nothing in")
    if beta >= 1:
        return 1
    return max(1, math.ceil(math.log(PULLED_SHARE) / math.log(1 - beta)))


def settling_periods(beta):
    """Reference periods over which the settling time is integrated: SETTLING_PERIODS, or as many as the
    injection alone needs to leave SETTLED_SHARE of the step when beta is small."""
    if not 0 < beta:
        raise BenchError(f"a beta of {beta} gives the step no settling")
    if beta >= 1:
        return SETTLING_PERIODS
    return max(SETTLING_PERIODS, math.ceil(math.log(SETTLED_SHARE) / math.log(1 - beta)))


def twin_runs(parameters, phase, name, check=None):
    """The model from PRESET at N = 12 with the ring started at phase, without and with the 50 ps reference step on
    the first reference edge in TRACK, side by side. With check, both carry the transistors' gear and CHECK code
    step at the same period into TRACK, and the run without the phase step goes on over the periods that read
    the step's correction, beside a third run that is the same without the CHECK step. Returns the event logs of
    the run without the phase step and of the twin, the periods after the phase step, and the third run's event
    log or None."""
    beta = parameters["beta_model"]
    weak = beta < WEAK_BETA
    step_after = pull_in_periods(beta) if weak else 0
    after = settling_periods(beta) if weak else TWIN_AFTER
    gear = None if check is None else loop.GEAR_VALUE
    twin = preset_run(parameters, 12, parameters["tg"], gear=gear, step=True, window=after, step_after=step_after,
                      check=check)
    twin["phase"] = phase
    base = dict(twin, step_after_track=-1)
    runs = [(base, f"{name}_base"), (twin, f"{name}_step")]
    if check is not None:
        # Run the CHECK step's run once more without its CTRL write, so that the difference holds the step alone
        plain = dict(base, writes=list(twin["writes"]))
        twin["writes"] = base["writes"] = twin["writes"] + [(True, CHECK_WRITE_AFTER_TRACK, CTRL, loop.CTRL_STEP_UP)]
        longer = loop.PERIODS - loop.TRACK_PERIOD + STEP_SPARE_PERIODS
        base.update(done_after_track=longer, periods=twin["periods"] + longer - twin["done_after_track"])
        plain.update(done_after_track=base["done_after_track"], periods=base["periods"])
        runs.append((plain, f"{name}_plain"))
    model.compile_ring()
    report(f"twin: N 12, band {twin['band']}, code {twin['code']:.3f}, ring started at {phase:.3f} rad, 50 ps step"
           f" {step_after} periods into TRACK, {after} periods after it"
           + ("" if check is None else f", CHECK step of {check}/16 LSB written {CHECK_WRITE_AFTER_TRACK} periods into TRACK"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        done = list(pool.map(lambda entry: simulate(parameters, *entry), runs))
    parameters.setdefault("cpu", {})[name] = sum(cpu for _, cpu in done)
    plain_events = done[2][0] if check is not None else None
    return done[0][0], done[1][0], after, plain_events


def period_corrections(events, size):
    """Correction inside window A of each period's injection, read on the output edges as on transistors, over
    size periods."""
    refs = events["refs"]
    corrections = lock.window_corrections(events["edges"], events["injections"], 12, T_REF / 12)
    period_of = np.searchsorted(refs, events["injections"], side="right") - 1
    by_period = np.full(size, np.nan)
    for k, value in zip(period_of, corrections):
        if 0 <= k < size:
            by_period[k] = value
    return by_period


def check_periods(events, first):
    """The periods before and after the CHECK step reaches the lines, shifted from the transistors' schedule by
    first, the run's first period in TRACK, which stands for the transistors' TRACK_PERIOD."""
    shift = first - loop.TRACK_PERIOD
    before = [k + shift for k in loop.CHECK_BEFORE]
    after = [k + shift for k in loop.CHECK_AFTER]
    if max(after) >= events["refs"].size:
        raise BenchError(f"the run ends before period {max(after)}, the last that reads the CHECK step")
    return shift, before, after


def check_correction(events, first):
    """Correction a period of the CHECK code step as on transistors: the periods after the step reaches the
    lines against a line through the periods before it."""
    shift, before, after = check_periods(events, first)
    by_period = period_corrections(events, events["refs"].size)
    report("check: correction by period (ps) " + " ".join(f"{c * 1e12:+.1f}" for c in by_period[shift:max(after) + 1]))
    return lock.step_against_trend(by_period, before, after)


def check_alone(events, plain, first):
    """Correction a period of the CHECK code step alone: the run with it less the same run without it, over the
    periods after it reaches the lines. This takes out the modulator's dither and any drift that the two share."""
    shift, before, after = check_periods(events, first)
    size = min(events["refs"].size, plain["refs"].size)
    difference = period_corrections(events, size) - period_corrections(plain, size)
    report("check: step alone by period (ps) " + " ".join(f"{c * 1e12:+.1f}" for c in difference[shift:max(after) + 1]))
    # Hold the runs equal up to the period of the write, since window A of the period in which the lines move
    # already sees a few tenths of a ps of the step
    return lock.step_alone(period_corrections(events, size), period_corrections(plain, size), before[:-1], after)


def twin_settling(parameters, fraction=None, check=None):
    """Settling time of the model after the 50 ps reference step, from the twin less the run without the step, in
    the lock state whose injection-to-edge fraction is given, or in the ring's own when None. With check, the
    run without the step also gives the correction a period of a CHECK code step of that many sixteenths of an LSB."""
    figures = {}
    for attempt, phase in enumerate((0.0, math.pi)):
        base, twin, after, plain = twin_runs(parameters, phase, f"twin{attempt}", check)
        stepped = step_index(twin["refs"], STEP_SIZE)
        first = first_track(base)
        track_rows(base, 12, first + pull_in_periods(parameters["beta_model"]), min(stepped + after, len(base["refs"]) - 1))
        t_out = T_REF / 12
        injections = base["injections"][base["injections"] > base["refs"][first]]
        own = lock.edge_fraction(injections, base["edges"], t_out)
        if fraction is None or lock.same_state(own, fraction):
            break
        report(f"twin: the ring locked with its edges {own:.3f} of a period after the injection, the transistors"
               f" {fraction:.3f}, so it is started half a period later")
    else:
        raise BenchError(f"the model did not lock in the transistors' state ({fraction:.3f} of a period)")
    end = twin["refs"][stepped + after]
    edges = twin["edges"][twin["edges"] < end]
    settling, unsettled, final, before = lock.twin_settling(base["edges"], edges, twin["refs"][stepped], STEP_SIZE, 12,
                                                            SETTLED_BAND)
    lock.twin_before_held(before)
    beta = lock.effective_beta(base["edges"], edges, twin["injections"], twin["refs"][stepped], STEP_SIZE, 12)
    difference = edges - base["edges"][:edges.size]
    report(f"twin: TRACK from period {first}, step at reference edge {stepped}, largest difference before the step"
           f" {before * 1e12:.3g} ps; after it by edge (ps) "
           + " ".join(f"{d * 1e12:.1f}" for d in difference[edges >= twin["refs"][stepped]]))
    report(f"twin: settling {settling * 1e9:.3f} ns, final {final * 1e12:.1f} ps, effective beta {beta:.4f}, "
           f"model beta {parameters['beta_model']:.4f}")
    figures.update(settling_ns=settling * 1e9, settling_unsettled_edge_ns=unsettled * 1e9, twin_final_ps=final * 1e12,
                   twin_before_ps=before * 1e12, effective_beta=beta,
                   lock_fraction=own, beta=parameters["beta_model"], beta_transistor=parameters["beta"],
                   kinj=parameters["kinj"], kover=parameters.get("kover", 0.0))
    if check is not None:
        if stepped - first != loop.STEP_PERIOD - loop.TRACK_PERIOD:
            raise BenchError(f"the phase step fell {stepped - first} periods into TRACK, the transistors' "
                             f"{loop.STEP_PERIOD - loop.TRACK_PERIOD}")
        correction = check_correction(base, first)
        alone = check_alone(base, plain, first)
        report(f"check: {check}/16 LSB step corrects {correction * 1e12:+.2f} ps a period against the trend, "
               f"{alone * 1e12:+.2f} ps alone")
        figures.update(code_step_ps=correction * 1e12, code_step_alone_ps=alone * 1e12, check_sixteenths=check)
    return figures


def quantiser_bias(deltas, exact):
    """Mean of ctrl's delta less the exact window difference in the same quanta, and its standard error.

    The track loop settles where the mean delta is zero, so it leaves an exact window difference of
    minus this bias, which is the correction that the injection makes every period."""
    deltas = np.asarray(deltas, dtype=float)
    exact = np.asarray(exact, dtype=float)
    if deltas.ndim != 1 or deltas.shape != exact.shape or deltas.size < 10:
        raise BenchError("the bias needs at least ten deltas and as many exact differences")
    if not np.all(np.isfinite(deltas)) or not np.all(np.isfinite(exact)):
        raise BenchError("a delta or an exact window difference is missing")
    error = deltas - exact
    return float(np.mean(error)), float(np.std(error, ddof=1) / math.sqrt(error.size))


def freezing_offset(ratio, tg):
    """Window difference A - B, in quanta, at which the GRO advances a whole number of quanta a period.

    Windows A and B together hold 4 T_out, and a ring that is e fast adds e T_out (N - 4) to them while
    A - B is e N T_out, so the advance is 40 T_out/T_g + (A - B)(N - 4)/N. Without a scramble the GRO
    then starts every window at the same phase, delta reads the same count every period, and the
    dead zone is widest."""
    if ratio <= 4 or tg <= 0:
        raise BenchError("the freezing offset needs N above 4 and a positive T_g")
    advance = 40 * T_REF / ratio / tg
    return (round(advance) - advance) * ratio / (ratio - 4)


def coarse_factor(parameters, ratio):
    """Frequency of the model ring run with the coarse step settings, free-running, over the fitted curve.

    Trapezoidal integration with steps near 1/omega slows the ring by some tenths of a percent, which
    would move the window difference of a held loop by more than a quantum."""
    cache = parameters.setdefault("coarse_factor", {})
    if ratio in cache:
        return cache[ratio]
    band, code = place(parameters["curve"], TARGETS[ratio])
    whole, fraction = frac_code(code)
    rows = ([(RATIO, ratio)] if ratio != 12 else []) + [(CODE, whole), (BAND, band), (FRAC, fraction), (CTRL, 0x03)]
    writes = [(False, 1 + 2 * k, address, data) for k, (address, data) in enumerate(rows)]
    run = {"ratio": ratio, "vfine_code": code, "phase": 0.0, "tg": parameters["tg"], "writes": writes,
           "hold": write_end(writes), "periods": int(write_end(writes) / T_REF) + CALIBRATION_PERIODS + 4,
           "edge": (COLD_EDGE_STEP, COLD_EDGE_FRACTION), "largest_step": COLD_LARGEST_STEP}
    events, cpu = simulate(parameters, run, f"coarse_n{ratio}")
    spent = parameters.setdefault("cpu", {})
    spent["coarse"] = spent.get("coarse", 0.0) + cpu
    edges = events["edges"]
    edges = edges[edges > events["end"] - CALIBRATION_PERIODS / 2 * T_REF]
    if edges.size < 10:
        raise BenchError(f"the free-running model at N {ratio} gave {edges.size} edges")
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    cache[ratio] = measured / float(tuning_curve(parameters["curve"], band, code))
    report(f"coarse steps at N {ratio}: the model ring runs at {cache[ratio]:.5f} of its curve, CPU {cpu:.1f} s")
    return cache[ratio]


def held_offset(offset, lock_range):
    """Frequency offset that a held run aims at: the freezing offset when the injection can absorb it,
    else HOLD_SHARE of the lock range on the same side."""
    if not lock_range > 0:
        raise BenchError(f"a lock range of {lock_range} holds no offset")
    if abs(offset) <= lock_range:
        return offset
    return math.copysign(HOLD_SHARE * lock_range, offset)


def ring_injection(parameters, ratio):
    """Model ring's beta and lock range at N = ratio with the fitted pull and pulse, cached."""
    cache = parameters.setdefault("model_injection", {})
    if ratio not in cache:
        cache[ratio] = model_injection(parameters["kinj"], TARGETS[ratio], parameters["pulse"], ratio,
                                       parameters.get("kover", 0.0))
    return cache[ratio]


def bias_run(parameters, ratio, tg, name):
    """Settled error of the quantised track loop: the loop held still by the slowest gear at the window
    difference that freezes the GRO phase, and the bias of delta against the exact window lengths over
    BIAS_PERIODS periods."""
    quantum = tg / 10
    frozen = freezing_offset(ratio, tg) * quantum / T_REF

    # aim within the model's lock range
    # A weak pull cannot absorb the frequency offset of the freezing point every period, and the ring
    # would slip cycles, so such a run is held at an offset that it can absorb.
    beta, lock_range = ring_injection(parameters, ratio)
    offset = held_offset(frozen, lock_range)
    if offset != frozen:
        report(f"N {ratio}, T_g {tg * 1e12:.1f} ps: the freezing offset {frozen * 100:+.4f} % lies beyond the"
               f" model's lock range of {lock_range * 100:.4f} %, so the run is held at {offset * 100:+.4f} %")

    # leave a weak pull the periods it needs to pull the ring in
    skip = max(2, pull_in_periods(beta))
    run = preset_run(parameters, ratio, tg, (1 + offset) / coarse_factor(parameters, ratio) - 1, HELD_GEAR)
    run["done_after_track"] = BIAS_PERIODS + skip + 2
    run["periods"] = int(run["hold"] / T_REF) + 4 * ratio + BIAS_PERIODS + skip + 22
    run["edge"] = (COLD_EDGE_STEP, COLD_EDGE_FRACTION)
    run["largest_step"] = COLD_LARGEST_STEP
    events, cpu = simulate(parameters, run, name)
    first = first_track(events) + skip
    last = first + BIAS_PERIODS
    track_rows(events, ratio, first, last + 1)
    rows = events["periods"]
    lengths = model.window_difference(events["windows"], events["refs"])[first:last]
    speed = 1 + parameters["speed_step"] * rows[first:last, 10]
    exact = lengths / quantum * speed
    bias, error = quantiser_bias(rows[first + 1:last + 1, 4], exact)
    report(f"N {ratio}, T_g {tg * 1e12:.1f} ps: window difference {np.mean(exact):+.3f} quanta, aimed at"
           f" {offset * T_REF / quantum:+.3f}")
    return bias * quantum, error * quantum, cpu


def settled_error(parameters):
    """Settled deterministic jitter and frequency error of the model's quantised track loop at N = 12."""
    bias, error, cpu = bias_run(parameters, 12, parameters["tg"], "settled")
    parameters.setdefault("cpu", {})["settled"] = cpu
    report(f"settled at N 12, T_g {parameters['tg'] * 1e12:.1f} ps: correction {bias * 1e12:+.2f} ps a period"
           f" (standard error {error * 1e12:.2f} ps), CPU {cpu:.1f} s")
    return {"djpp_ps": abs(bias) * 1e12, "standard_error_ps": error * 1e12,
            "frequency_error_pct": -bias / T_REF * 100}


def sweep_points(ratio, tg):
    """GRO periods at each crossing T_out/T_g = k/2 from 0.9 to 1.2 times the corner's T_g, 0.3 % beside it,
    and at both ends of that range."""
    low, high = SWEEP_LOW * tg, SWEEP_HIGH * tg
    t_out = T_REF / ratio
    points = {low, high}
    for k in range(1, 10):
        crossing = 2 * t_out / k
        if low <= crossing <= high:
            points |= {crossing, crossing * 1.003}
    return sorted(points)


def worst_by_ratio(results):
    """Largest settled DJpp at each N and overall, from (ratio, tg, djpp) rows."""
    if not results:
        raise BenchError("the sweep has no results")
    by_ratio = {}
    for ratio, tg, djpp in results:
        if not np.isfinite(djpp) or djpp < 0:
            raise BenchError(f"N {ratio}, T_g {tg}: the settled error is not a number")
        by_ratio[ratio] = max(by_ratio.get(ratio, djpp), djpp)
    return by_ratio, max(by_ratio.values())


def tg_sweep(parameters):
    """Settled error with the scramble over the T_g sweep at N = 8, 10 and 12."""
    results, errors, cpu = [], [], 0.0
    for ratio in (8, 10, 12):
        for tg in sweep_points(ratio, parameters["tg"]):
            bias, error, seconds = bias_run(parameters, ratio, tg, f"tg_n{ratio}_{tg * 1e15:.0f}")
            cpu += seconds
            report(f"T_g sweep: N {ratio:2d}, T_g {tg * 1e9:.4f} ns, T_out/T_g {T_REF / ratio / tg:.4f},"
                   f" settled correction {bias * 1e12:+6.2f} ps (standard error {error * 1e12:.2f} ps),"
                   f" CPU {seconds:.1f} s")
            results.append((ratio, tg, abs(bias)))
            errors.append((ratio, tg, error))
    parameters.setdefault("cpu", {})["tg_sweep"] = cpu
    return worst_by_ratio(results), worst_by_ratio(errors)


def cold_start(parameters):
    """Time from reset release to the lock flag, from the reset values of every register."""
    run = {"ratio": 12, "vfine_code": 128, "phase": 0.0, "tg": parameters["tg"], "writes": [], "hold": 0.0,
           "periods": int(LOCK_TIME_LIMIT / T_REF) + 20, "edge": (COLD_EDGE_STEP, COLD_EDGE_FRACTION),
           "largest_step": COLD_LARGEST_STEP}
    report("cold start: N 12 from reset, every register at its reset value")
    events, cpu = simulate(parameters, run, "cold_start")
    parameters.setdefault("cpu", {})["cold_start"] = cpu
    rows = events["periods"]
    changes = [(k, int(rows[k, 1])) for k in range(rows.shape[0]) if k == 0 or rows[k, 1] != rows[k - 1, 1]]
    report("cold start: states " + ", ".join(f"{state} from period {k}" for k, state in changes[:40])
           + f"; CPU {cpu:.1f} s")
    return lock_time(events)


def lock_time(events, release=1.01e-9, ratio=12):
    """Time from reset release to the lock flag, and whether the lock held to the end of the run.

    A run that never sets the flag, or that loses the lock or a cycle after it, gives no lock time. The
    run's own length, longer than LOCK_TIME_LIMIT, then stands as a lower bound."""
    rows = events["periods"]
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise BenchError("the cold start's event log holds no ctrl rows")
    locked = np.flatnonzero(rows[:, 2] == 1)
    if locked.size == 0:
        why = f"no lock, the sequencer ended in state {int(rows[-1, 1])}"
    else:
        first = int(locked[0])
        fault = track_fault(events, ratio, first + 1, rows.shape[0] - 1)
        if fault is None:
            return float(rows[first, 0] - release), True
        why = f"the lock at {(rows[first, 0] - release) * 1e6:.2f} us was not held ({fault})"

    # bound the lock time by the run
    bound = events["end"] - release
    if bound <= LOCK_TIME_LIMIT:
        raise BenchError(f"{why}, and the cold start ended at {bound * 1e6:.1f} us, inside the lock time limit")
    report(f"cold start: {why}; the run's length of {bound * 1e6:.1f} us stands as a lower bound")
    return bound, False


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def fitted_figures(parameters):
    f0, bank, bend, span, centre, width = parameters["curve"]
    return {"fit_f0_mhz": f0 / 1e6, "fit_bank": bank, "fit_bend": bend, "fit_span": span, "fit_centre": centre,
            "fit_width": width, "fit_residual_pct": parameters["curve_residual"] * 100,
            "divider_delay_ps": parameters["divider_delay"] * 1e12, "tg_ps": parameters["tg"] * 1e12,
            "scramble_step_pct": parameters["speed_step"] * 100, "scramble_measured": int(parameters["scrambled"]),
            "vfine_low_v": parameters["vlow"], "vfine_high_v": parameters["vhigh"],
            "dac_pole_khz": parameters["pole"] / 1e3, "beta_12": parameters["beta"],
            "lock_range_12_pct": parameters["lock_range_pct"], "pulse_ps": parameters["pulse"] * 1e12,
            "pulse_delay_ps": parameters["pulse_delay"] * 1e12, "kinj": parameters["kinj"],
            "kover": parameters.get("kover", 0.0), "beta_model_12": parameters["beta_model"], "block_cpu_s": parameters["block_cpu_s"]}


def sweep_figures(parameters):
    (by_ratio, worst), (_, spread) = tg_sweep(parameters)
    print_figures({f"tg_sweep_worst_n{ratio}_ps": value * 1e12 for ratio, value in sorted(by_ratio.items())})
    print_figures({"tg_sweep_worst_ps": worst * 1e12, "tg_sweep_standard_error_ps": spread * 1e12})


def sweep(setting):
    """The T_g sweep alone at the setting's corner (make tg-sweep, outside CI); no row reads it."""
    parameters = fit(setting)
    sweep_figures(parameters)
    print_figures({"cpu_total_s": parameters["block_cpu_s"] + sum(parameters["cpu"].values())})
    return 0


def bench(setting):
    """The model bench: block runs, fit, phase step, settled error and cold start. The noise budget
    runs on its own bench (python -m gabilo.noise)."""
    parameters = fit(setting)
    print_figures(fitted_figures(parameters))
    twin = twin_settling(parameters)
    print_figures({name: twin[name] for name in ("settling_ns", "settling_unsettled_edge_ns", "twin_final_ps",
                                                  "twin_before_ps")} | {"twin_lock_fraction": twin["lock_fraction"]})

    # report a settled-error run that loses lock and go on to the cold start, because no row reads that figure
    try:
        error = settled_error(parameters)
        print_figures({"settled_djpp_ps": error["djpp_ps"], "settled_standard_error_ps": error["standard_error_ps"],
                       "settled_frequency_error_pct": error["frequency_error_pct"], "settled_measured": 1})
    except BenchError as failure:
        report(f"settled error not measured: {failure}")
        print_figures({"settled_measured": 0})
    time_to_lock, held = cold_start(parameters)
    print_figures({"lock_time_us": time_to_lock * 1e6, "lock_held": int(held)})
    cpu = parameters["cpu"]
    print_figures({f"cpu_{name}_s": value for name, value in cpu.items()})
    print_figures({"cpu_total_s": parameters["block_cpu_s"] + sum(cpu.values())})
    return 0


def twin(setting, fraction, check=None):
    """The twin runs alone, from the fit that an earlier process left in the run folder."""
    path = setting.folder / PARAMETERS
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the model has not been fitted at this corner")
    parameters = json.loads(path.read_text())
    print_figures(twin_settling(parameters, fraction, check))
    print_figures({"cpu_s": sum(parameters["cpu"].values())})
    return 0


def fitted(setting):
    """The block runs and the fit alone, for the loop bench that runs the model beside its transistors."""
    parameters = fit(setting)
    print_figures(fitted_figures(parameters))
    return 0


def main(argv):
    if argv in (["model"], ["sweep"], ["fit"]):
        setting = deck.Setting()
        deck.echo_progress(setting)
        return {"model": bench, "sweep": sweep, "fit": fitted}[argv[0]](setting)
    if len(argv) in (2, 3) and argv[0] == "twin":
        try:
            fraction = float(argv[1])
        except ValueError:
            fraction = math.nan
        if not 0 <= fraction < 1:
            raise BenchError(f"the lock state must be a fraction of an output period, not {argv[1]}")
        check = None
        if len(argv) == 3:
            if not argv[2].isdigit() or not 1 <= int(argv[2]) <= 255:
                raise BenchError(f"the CHECK step must be a whole number of sixteenths from 1 to 255, not {argv[2]}")
            check = int(argv[2])
        setting = deck.Setting()
        deck.echo_progress(setting)
        return twin(setting, fraction, check)
    print("usage: python -m gabilo.model_bench model|sweep|fit|twin FRACTION [CHECK]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
