"""Gabilo behavioural loop in ngspice"""

import functools
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq, curve_fit, least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path(os.environ.get("GABILO_MODEL_WORK", ROOT / "build" / "runs" / "model"))
OSDI = ROOT / "build/osdi/gabilo_osc.osdi"

# kit model sections at tt
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

T_REF = 20e-9
VDD = 1.8
RATIO_BITS = {8: (0, 0), 10: (0, 1), 12: (1, 0)}

# transistor ring at tt, schematic, free-running: band, code, MHz
RING_TABLE = (
    (0, 0, 478.6), (0, 255, 850.9),
    (1, 0, 397.5), (1, 128, 574.9), (1, 136, 592.0), (1, 162, 639.4), (1, 255, 717.2),
    (3, 128, 432.5), (7, 128, 288.4),
)
VFINE_LOW = 0.60
VFINE_HIGH = 1.25

# block timing in the Verilog model, seconds
FIRST_INJECTION = 62.1e-9
DIVIDER_DELAY = 300e-12
HIT_DELAY = 150e-12
SYNC_EDGES = 2
DIVIDER_RESET_END = 42.2e-9

# injection pull in units of the angular frequency
# 2.5 puts the widest pulse's phase response at a slope of 0.89 and a largest
# correction of +0.10 and -0.20 of a period at 600 MHz, against 1.0, +0.10 and
# -0.18 for the transistor ring. The single-mode ring cannot reach a slope of
# 1.0 without a larger correction, so the slope is set a little low.
KINJ = 2.5


class ModelError(Exception):
    pass


def vfine_for(code):
    return VFINE_LOW + (VFINE_HIGH - VFINE_LOW) * code / 255


def tuning_curve(parameters, band, vfine):
    f0, bank, span, centre, width = parameters
    u = (np.asarray(vfine, dtype=float) - VFINE_LOW) / (VFINE_HIGH - VFINE_LOW)
    fine = 1 + span * (np.tanh((u - centre) / width) - np.tanh(-centre / width))
    return f0 / (1 + bank * np.asarray(band, dtype=float) / 15) * fine


def fit_tuning(table):
    """Tuning curve parameters (f0, bank, span, centre, width) and the largest relative residual."""
    rows = np.asarray(table, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 5:
        raise ModelError("the tuning table needs at least five rows of band, code and MHz")
    band, code, mhz = rows.T
    if not np.all(np.isfinite(rows)) or np.any(mhz <= 0) or np.any((code < 0) | (code > 255)):
        raise ModelError("the tuning table holds a frequency that is not positive or a code outside 0..255")
    if len(set(band)) < 2:
        raise ModelError("the tuning table needs at least two bands")
    vfine = vfine_for(code)
    f = mhz * 1e6
    residual = lambda p: np.log(tuning_curve(p, band, vfine) / f)
    result = least_squares(residual, [f.min(), 3.0, 0.4, 0.5, 0.3],
                           bounds=([0, 0, 0, -1, 0.05], [np.inf, 20, 5, 2, 5]))
    if not result.success:
        raise ModelError("the tuning fit did not converge")
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    return tuple(float(v) for v in result.x), worst


@functools.lru_cache(maxsize=1)
def tuning():
    return fit_tuning(RING_TABLE)


def frequency(band, vfine):
    return float(tuning_curve(tuning()[0], band, vfine))


def preset_for(target):
    """Band and 8.10 code that put the tuning curve on target, in the band that holds it nearest mid-code."""
    best = None
    for band in range(16):
        low, high = frequency(band, vfine_for(0)), frequency(band, vfine_for(255))
        if low <= target <= high:
            code = brentq(lambda c: frequency(band, vfine_for(c)) - target, 0, 255, xtol=1e-9)
            if best is None or abs(code - 127.5) < abs(best[1] - 127.5):
                best = (band, code)
    if best is None:
        raise ModelError(f"no band holds {target / 1e6:.1f} MHz")
    return best


def phase_response(kinj, f, width, phases=64, periods=4, step=0.5e-12, edge=20e-12, gamp=0.2):
    """Phase correction in periods after one pulse, for pulses at evenly spaced ring phases.

    The limit cycle of the Verilog-A ring is integrated by RK4 for every start phase at once."""
    if kinj < 0 or f <= 0 or width <= 0:
        raise ModelError("phase_response needs a non-negative pull and a positive frequency and width")
    w = 2 * math.pi * f
    start = np.arange(phases) / phases
    x, y = np.cos(2 * math.pi * start), np.sin(2 * math.pi * start)
    count = int(round(periods / f / step))

    def pull(t):
        return min(max(t / edge, 0.0), 1.0, max((width + edge - t) / edge, 0.0))

    def slope(t, x, y):
        r2 = x * x + y * y
        return (-w * y + gamp * w * (1 - r2) * x - kinj * w * pull(t) * x,
                w * x + gamp * w * (1 - r2) * y)

    # integrate all start phases together
    for n in range(count):
        t = n * step
        k1 = slope(t, x, y)
        k2 = slope(t + step / 2, x + step / 2 * k1[0], y + step / 2 * k1[1])
        k3 = slope(t + step / 2, x + step / 2 * k2[0], y + step / 2 * k2[1])
        k4 = slope(t + step, x + step * k3[0], y + step * k3[1])
        x = x + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        y = y + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])

    # compare with the free-running phase
    free = 2 * math.pi * start + w * count * step
    shift = np.angle(np.exp(1j * (np.arctan2(y, x) - free))) / (2 * math.pi)
    return start, shift


def injection_figures(start, shift):
    """Slope at the stable zero crossing (beta) and the largest corrections, from a phase response."""
    start = np.asarray(start, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if start.size < 8 or start.size != shift.size or not np.all(np.isfinite(shift)):
        raise ModelError("injection_figures needs at least eight finite points of equal count")
    order = np.argsort(start % 1)
    start, shift = start[order] % 1, shift[order]
    following = np.roll(shift, -1)
    spacing = np.diff(np.append(start, start[0] + 1))
    crossings = np.nonzero((shift > 0) & (following <= 0))[0]
    if crossings.size == 0:
        raise ModelError("the phase response has no stable zero crossing")
    beta = float(np.max((shift[crossings] - following[crossings]) / spacing[crossings]))
    return beta, float(shift.max()), float(shift.min())


def header():
    """Model lines of the tt corner, read from the kit under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set, so the kit models cannot be found")
    combined = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined"
    lines = ["* tt corner"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise ModelError(f"{path} does not exist, check PDK_ROOT")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 25", f".param vdd={VDD}"]
    return lines


def bits(value, width):
    return [(value >> (width - 1 - i)) & 1 for i in range(width)]


def compile_ring():
    """Compile the oscillator when its source is newer than the compiled model."""
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    source = ROOT / "model/gabilo_osc.va"
    if not OSDI.exists() or OSDI.stat().st_mtime < source.stat().st_mtime:
        subprocess.run(["openvaf", str(source), "-o", str(OSDI)], check=True, capture_output=True)


def build(name, tg_fs, ratio, band, code, pw=7, acq_shift=4):
    """Compile the oscillator if needed, and the logic with the block model for one run."""
    WORK.mkdir(parents=True, exist_ok=True)
    compile_ring()
    sources = [ROOT / "model/gabilo_loop.v", ROOT / "model/gabilo_blocks.v",
               ROOT / "rtl/ctrl_cosim.sv", ROOT / "rtl/ctrl.sv"]
    for path in sources:
        if not path.is_file():
            raise ModelError(f"{path} does not exist, so the loop cannot close")
    integer = int(math.floor(code))
    fraction = int(round((code - integer) * 1024))
    if fraction == 1024:
        integer, fraction = integer + 1, 0
    nsel = RATIO_BITS[ratio][0] * 2 + RATIO_BITS[ratio][1]
    parameters = {"TG": f"{tg_fs}.0", "NSEL": nsel, "PW": pw, "BAND": band, "CODE": integer,
                  "FRAC": fraction, "ACQ_SHIFT": acq_shift}
    output = WORK / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-Pgabilo_loop.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + [str(path) for path in sources], check=True)
    return output


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def ref_points(periods, step_period=None, step=50e-12, start=2e-9, edge=1e-12):
    points = [(0.0, 0.0)]
    for k in range(periods + 1):
        shift = step if step_period is not None and k >= step_period else 0.0
        rise = start + k * T_REF + shift
        points += [(rise, 0.0), (rise + edge, VDD), (rise + T_REF / 2, VDD), (rise + T_REF / 2 + edge, 0.0)]
    return points


def level_points(changes, start_value, edge=10e-12):
    """PWL of a logic level that takes each (time, value) in turn."""
    points = [(0.0, start_value * VDD)]
    value = start_value
    for t, new in changes:
        points += [(t, value * VDD), (t + edge, new * VDD)]
        value = new
    return points


def deck(setup):
    """Text of the closed-loop deck for one run."""
    code = setup["code"]
    vpreset = vfine_for(code)
    f0, bank, span, centre, width = tuning()[0]
    shift_bits = [f"trk{i}" for i in (3, 2, 1, 0)]
    shift_sources = []
    for position, name in enumerate(shift_bits):
        start = bits(setup["trk_shift"], 4)[position]
        changes = [(t, bits(value, 4)[position]) for t, value in setup.get("shift_changes", [])]
        shift_sources.append(f"V{name} {name} 0 {pwl(level_points(changes, start))}")
    out_nodes = [f"band{i}" for i in (3, 2, 1, 0)] + [f"code{i}" for i in range(7, -1, -1)]
    out_nodes += [f"fsm{i}" for i in (3, 2, 1, 0)]
    scale = (VFINE_HIGH - VFINE_LOW) / (255 * VDD)
    stop = setup["periods"] * T_REF + 2e-9
    code_sum = " + ".join(f"{2 ** i}*v(code{i})" for i in range(8))
    lines = [
        "* Gabilo closed loop, behavioural blocks and ctrl",
        *header(),
        "",
        "* supplies",
        "Vdda vdda 0 {vdd}",
        "",
        "* reference, reset, kick and track shift",
        f"Vref ref 0 {pwl(ref_points(setup['periods'], setup.get('step_period')))}",
        f"Vrstn rstn 0 {pwl(level_points([(1e-9, 1)], 0))}",
        f"Vrstext rstext 0 {pwl(level_points([(setup['release'], 0)], 1))}",
        f"Vkick kick 0 {pwl(level_points([(t, 1) for t in setup.get('kicks', [])], 0))}",
        *shift_sources,
        "",
        "* ring, tuning curve fitted to the transistor ring at tt",
        "Nring vdda 0 inj band3 band2 band1 band0 vfine p0 p2 x y ring",
        f".model ring gabilo_osc f0={f0:.6e} bank={bank:.6f} span={span:.6f} centre={centre:.6f}"
        f" width={width:.6f} vlow={VFINE_LOW} vhigh={VFINE_HIGH} kinj={setup.get('kinj', KINJ)}",
        f".ic v(x)={math.cos(setup['phase']):.6f} v(y)={math.sin(setup['phase']):.6f} v(vfine)={vpreset:.6f}",
        "",
        "* bridges",
        "Ain [ref p2 rstn rstext kick " + " ".join(shift_bits) + "]"
        " [d_ref d_clkout d_rstn d_rstext d_kick " + " ".join("d_" + n for n in shift_bits) + "] adc",
        ".model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        "Aout [d_inj " + " ".join("d_" + n for n in out_nodes) + "] [inj " + " ".join(out_nodes) + "] dac",
        ".model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)",
        "",
        "* pulse generator, divider, TDC and ctrl",
        "* One instance holds both, because a second Icarus instance in the same deck crashes ngspice.",
        "Alogic [d_ref d_clkout d_rstn d_rstext d_kick " + " ".join("d_" + n for n in shift_bits) + "]"
        " [d_inj " + " ".join("d_" + n for n in out_nodes) + "] logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{setup['logic']}\"] delay=1e-12",
        "",
        "* DAC level, 0.60 V at code 0 to 1.25 V at code 255",
        f"Bdac vdac 0 V = {VFINE_LOW} + {scale:.9e}*({code_sum})",
        "",
        "* RC low-pass, 200 kOhm and 1.6 pF for a 500 kHz pole",
        "Xr vdac vfine 0 sky130_fd_pr__res_high_po w=1 l=615",
        "Xc vfine 0 sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        f"tran 10p {stop:.6e} 0 10p",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup, name):
    """Run one deck in its own folder and return its events and CPU seconds."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(setup))
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    stdout = (folder / "ngspice.log").read_text()
    stderr = (folder / "ngspice.err").read_text()
    if os.waitstatus_to_exitcode(status) != 0 or "No. of Data Rows" not in stdout:
        raise ModelError(f"ngspice failed in {folder}, see ngspice.log")
    events = read_events(folder / "events.txt")
    events["reversals"] = stderr.count("time reversal")
    return events, cpu


def read_events(path):
    if not path.is_file():
        raise ModelError(f"{path} is missing, the block model did not run")
    edges, refs, injections, periods, samples, windows = [], [], [], [], [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "E":
            edges.append(int(fields[1]) * 1e-15)
        elif fields[0] == "R":
            refs.append(int(fields[1]) * 1e-15)
        elif fields[0] == "I":
            injections.append(int(fields[1]) * 1e-15)
        elif fields[0] == "W" and fields[2] in "01" and fields[3] in "01":
            windows.append((int(fields[1]) * 1e-15, int(fields[2]), int(fields[3])))
        elif fields[0] == "H":
            samples.append((int(fields[1]) * 1e-15, int(fields[2])))
        elif fields[0] == "C":
            periods.append([int(fields[1]) * 1e-15] + [int(f) for f in fields[2:]])
    return {"edges": np.array(edges), "refs": np.array(refs), "injections": np.array(injections),
            "periods": np.array(periods), "samples": samples, "windows": windows}


def phase_error(edges, refs, t_out):
    """Phase error of each output edge against its own reference edge, wrapped around the median."""
    edges = np.asarray(edges, dtype=float)
    refs = np.asarray(refs, dtype=float)
    if edges.size == 0 or refs.size == 0:
        raise ModelError("phase_error needs output and reference edges")
    if t_out <= 0:
        raise ModelError("phase_error needs a positive output period")
    index = np.searchsorted(refs, edges, side="right") - 1
    keep = index >= 0
    since = edges[keep] - refs[index[keep]]
    error = since - np.round(since / t_out) * t_out
    centre = np.median(error)
    error = centre + (error - centre + t_out / 2) % t_out - t_out / 2
    return edges[keep], error


def settling_fit(times, errors):
    """Time constant, start and end of an exponential fitted to a settling phase error."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 4 or times.size != errors.size or not np.all(np.isfinite(errors)):
        raise ModelError("settling_fit needs at least four finite points of equal count")
    origin = times[0]
    model = lambda t, final, size, tau: final + size * np.exp(-(t - origin) / tau)
    guess = (errors[-1], errors[0] - errors[-1], (times[-1] - origin) / 5)
    (final, size, tau), _ = curve_fit(model, times, errors, p0=guess, maxfev=20000)
    if tau <= 0:
        raise ModelError("settling_fit found no decaying exponential")
    return tau, final + size, final


def natural_error(edges, refs, ratio, first, last):
    """Mean relative frequency error of the free-running ring, from the edge slope inside each period."""
    slopes = []
    t_out = T_REF / ratio
    for k in range(first, last):
        inside = edges[(edges > refs[k] + 0.5 * t_out) & (edges < refs[k + 1])]
        if inside.size < 3:
            raise ModelError(f"reference period {k} holds too few output edges")
        spacing = np.diff(inside)
        slopes.append(np.mean(spacing) / t_out - 1)
    return -float(np.mean(slopes))


def delta_expected(setup, step, elapsed, tg=1e-9, pole=500e3):
    """Delta in stage quanta that a code step gives after elapsed seconds, from the tuning curve and the RC pole."""
    band, code = setup["band"], setup["code"]
    relative = frequency(band, vfine_for(code + step)) / frequency(band, vfine_for(code)) - 1
    settled = T_REF * relative / (tg / 10)
    return settled * (1 - math.exp(-2 * math.pi * pole * max(elapsed, 0.0)))


def kick_ok(change, predicted, tolerance=0.3):
    """True when a measured change of delta has the predicted sign and lies within tolerance of its size."""
    if not (np.isfinite(change) and np.isfinite(predicted)) or predicted == 0:
        raise ModelError("kick_ok needs a finite measured change and a finite, non-zero prediction")
    return bool(np.sign(change) == np.sign(predicted) and abs(change - predicted) <= tolerance * abs(predicted))


def window_difference(windows, refs):
    """Exact length of window A minus the following window B in each reference period, seconds.

    windows holds (time, en, sel) at each change of en, with sel as it stands when en falls."""
    difference = np.full(max(len(refs) - 1, 0), np.nan)
    opened = None
    lengths = {}
    for time, en, sel in windows:
        if en:
            opened = time
        elif opened is not None:
            k = int(np.searchsorted(refs, opened + 3e-9, side="right")) - 1
            lengths[(k, sel)] = time - opened
            opened = None
    for k in range(len(difference)):
        if (k, 1) in lengths and (k, 0) in lengths:
            difference[k] = lengths[(k, 1)] - lengths[(k, 0)]
    return difference


def cycles(edges, refs, first, last):
    return [int(np.sum((edges >= refs[k]) & (edges < refs[k + 1]))) for k in range(first, last)]


def johnson_state(q, ratio):
    """Counter state 0..N-1 of the Johnson flops q5..q0 read as an integer, or -1 if illegal."""
    m = ratio // 2
    for state in range(ratio):
        if q == sum(1 << i for i in range(m) if i + 1 <= state <= i + m):
            return state
    return -1


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def pulse_centre(pw=7, first_injection=FIRST_INJECTION):
    return first_injection + (60e-12 + 30e-12 * pw + 20e-12) / 2


def start_phase(band, code, error, lock_state=2, pw=7):
    """Ring phase at time 0 that leaves it error periods ahead of a lock state at the first pulse."""
    if lock_state not in (1, 2):
        raise ModelError("the lock state is 1 or 2")
    omega = 2 * math.pi * frequency(band, vfine_for(code))
    target = 1.5 * math.pi if lock_state == 1 else 0.5 * math.pi
    return wrap(target + 2 * math.pi * error - omega * pulse_centre(pw))


def release_time(band, code, phase, state=3, pw=7, first_injection=FIRST_INJECTION, margin=50e-12):
    """Divider release that puts the first injection in the given state, both free-running and in lock.

    The count starts on the third divider clock edge after the release, and the hit flop samples
    HIT_DELAY after the inj edge."""
    period = 1 / frequency(band, vfine_for(code))
    omega = 2 * math.pi / period
    sample = first_injection + HIT_DELAY

    # distance of the ring from its lock point at the first pulse, in periods
    centre = phase + omega * pulse_centre(pw, first_injection)
    lock = 0.5 * math.pi if math.sin(centre) > 0 else 1.5 * math.pi
    error = wrap(centre - lock) / (2 * math.pi)

    # last divider clock edge before the sample, free-running and moved to its lock point
    index = math.floor((phase + omega * (sample - DIVIDER_DELAY)) / (2 * math.pi))
    edge = (2 * math.pi * index - phase) / omega + DIVIDER_DELAY
    for moved in (edge, edge + error * period):
        if not margin < sample - moved < period - margin:
            raise ModelError(f"a divider clock edge comes within {margin * 1e12:.0f} ps of the first hit sample,"
                             " so the first state is not defined")

    release = edge - (SYNC_EDGES + state - 0.5) * period
    if release <= DIVIDER_RESET_END:
        raise ModelError("the release falls before ctrl lets the divider go")
    return release


def closed_loop():
    ratio = 12
    band, code = preset_for(600e6)
    error = 0.1
    tg_fs = 1000000
    step_period, kick_period, periods = 12, 18, 55
    phase = start_phase(band, code, error)
    setup = {"ratio": ratio, "band": band, "code": code, "pw": 7, "acq_shift": 4, "trk_shift": 9,
             "phase": phase, "periods": periods, "step_period": step_period,
             "kicks": [kick_period * T_REF + 5e-9], "release": release_time(band, code, phase)}
    setup["logic"] = build("closed_loop", tg_fs, ratio, band, code)
    print(f"closed loop: N {ratio}, band {band}, code {code:.3f}, T_g 1.000 ns, {periods} periods,"
          f" ring {error:.2f} of a period ahead of lock state 2", flush=True)
    events, cpu = run(setup, "closed_loop")
    return setup, events, cpu


def report_closed_loop(setup, events, cpu):
    ratio = setup["ratio"]
    t_out = T_REF / ratio
    refs = events["refs"]
    edges = events["edges"]
    rows = events["periods"]
    step_period = setup["step_period"]
    kick_period = int(np.searchsorted(refs, setup["kicks"][0], side="right")) - 1
    counts = cycles(edges, refs, 0, len(refs) - 1)
    rows = rows[: len(counts)]
    if len(rows) < len(counts) - 1:
        raise ModelError("the event log holds fewer ctrl rows than reference periods")

    # state seen by the hit flop in each period
    states = np.full(len(counts), -1)
    for time, q in events["samples"]:
        k = int(np.searchsorted(refs, time, side="right")) - 1
        if 0 <= k < len(counts):
            states[k] = johnson_state(int(q), ratio)

    # list each period, as ctrl sees it at its falling clk edge
    print("period  fsm lock code delta hit state step cycles")
    for k, row in enumerate(rows):
        state = f"{states[k]:5d}" if states[k] >= 0 else "    -"
        print(f"{k:6d} {int(row[1]):4d} {int(row[2]):4d} {int(row[3]):4d} {int(row[4]):5d} {int(row[5]):3d}"
              f" {state} {int(row[6]):4d} {counts[k]:6d}")
    phase_steps = int(np.sum((rows[:, 1] == 4) & (rows[:, 6] == 1)))

    # check lock from TRACK to the end
    track = [k for k, row in enumerate(rows) if row[1] == 7]
    if not track:
        raise ModelError("ctrl never reached TRACK")
    first = track[0]
    last = len(rows)
    held = all(counts[k] == ratio for k in range(first, last))
    tracked = bool(np.all(rows[first:last, 1] == 7) and np.all(rows[first:last, 2] == 1)
                   and np.all(rows[first:last, 5] == 1))

    # fit the settling of the phase step
    times, errors = phase_error(edges, refs, t_out)
    before = (times > refs[first + 1]) & (times < refs[step_period])
    settle = (times > refs[step_period]) & (times < refs[kick_period])
    tau, start, final = settling_fit(times[settle], errors[settle])
    offset = np.mean(errors[before])
    djpp_before = np.ptp(errors[before])
    drift = natural_error(edges, refs, ratio, first + 1, step_period)

    # compare delta after the kick with the tuning curve through the RC pole
    # The delta of row k compares the windows of period k - 1, whose window A
    # takes up the drift of period k - 2, so it is timed from 30 ns after the
    # code change.
    delta = rows[:, 4]
    codes = rows[:, 3]
    moved = [k for k in range(kick_period, last) if codes[k] - codes[k - 2] >= 3]
    if not moved:
        raise ModelError("the kick did not move the code")
    after = moved[0]
    delta_before = float(np.mean(delta[first + 2:kick_period]))
    delta_after = float(np.mean(delta[after + 2:last]))
    predicted = float(np.mean([delta_expected(setup, 4, rows[k, 0] - rows[after, 0] - 30e-9)
                               for k in range(after + 2, last)]))
    kicked = kick_ok(delta_after - delta_before, predicted)
    exact = window_difference(events["windows"], refs) / (1e-9 / 10)
    exact_change = float(np.nanmean(exact[after + 1:last - 1]) - np.nanmean(exact[first + 1:kick_period - 1]))
    locked = int(held and tracked and kicked)
    print(f"TRACK from period {first} after {phase_steps} phase steps, phase step at period {step_period},"
          f" kick at period {kick_period}, code moved in period {after}")
    print(f"every period N cycles: {held}, hit and lock in TRACK: {tracked}, kick response: {kicked}")
    print(f"time reversals reported by the co-simulation: {events['reversals']}")
    figures = {
        "model_tt_locked": locked,
        "model_tt_phase_steps": phase_steps,
        "model_tt_djpp_before_step_ps": djpp_before * 1e12,
        "model_tt_natural_error_pct": drift * 100,
        "model_tt_step_jump_ps": (start - offset) * 1e12,
        "model_tt_settling_tau_ns": tau * 1e9,
        "model_tt_settled_offset_ps": (final - offset) * 1e12,
        "model_tt_delta_before_kick": delta_before,
        "model_tt_delta_after_kick": delta_after,
        "model_tt_delta_predicted": delta_before + predicted,
        "model_tt_delta_change": delta_after - delta_before,
        "model_tt_delta_change_predicted": predicted,
        "model_tt_window_change_exact": exact_change,
        "model_tt_cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return figures


def report_injection():
    """Fitted tuning curve and the ring's phase response to the widest pulse at 600 MHz."""
    (f0, bank, span, centre, width), worst = tuning()
    print(f"tuning fit: f0 {f0 / 1e6:.1f} MHz, bank {bank:.3f}, span {span:.4f}, centre {centre:.4f},"
          f" width {width:.4f}, largest residual {worst * 100:.2f} %", flush=True)
    start, shift = phase_response(KINJ, 600e6, 270e-12)
    beta, most, least = injection_figures(start, shift)
    print(f"injection at 600 MHz, pw 7, kinj {KINJ}: slope {beta:.3f} at the stable zero,"
          f" largest correction {most:+.3f} and {least:+.3f} of a period", flush=True)
    return beta


def main():
    report_injection()
    setup, events, cpu = closed_loop()
    figures = report_closed_loop(setup, events, cpu)
    if not figures["model_tt_locked"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
