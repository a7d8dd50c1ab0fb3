"""Gabilo behavioural loop in ngspice"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path(os.environ.get("GABILO_MODEL_WORK", ROOT / "build" / "work" / "model"))
OSDI = ROOT / "build/osdi/gabilo_osc.osdi"
CTRL = ROOT / "build/ctrl.vvp"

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

# stand-in tuning table until the oscillator bench gives one
F0 = 680e6
BANK = 3.0
FINE = 0.4


class ModelError(Exception):
    pass


def frequency(band, vfine):
    return F0 / (1 + BANK * band / 15) * (1 + FINE * vfine / VDD)


def preset_for(target):
    """Band and 8.10 code that put the stand-in table on target, in the fastest band that holds it."""
    for band in range(16):
        low = frequency(band, 0.0)
        if low <= target:
            code = (target / low - 1) * VDD / FINE / VDD * 255
            if code <= 255:
                return band, code
    raise ModelError(f"no band holds {target / 1e6:.1f} MHz")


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


def build(name, tg_fs, ratio, band, code, pw=7, acq_shift=4):
    """Compile the oscillator when its source is newer, and the logic with the block model for one run."""
    WORK.mkdir(parents=True, exist_ok=True)
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    source = ROOT / "model/gabilo_osc.va"
    if not OSDI.exists() or OSDI.stat().st_mtime < source.stat().st_mtime:
        subprocess.run(["openvaf", str(source), "-o", str(OSDI)], check=True, capture_output=True)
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
    vpreset = VDD * code / 255
    shift_bits = [f"trk{i}" for i in (3, 2, 1, 0)]
    shift_sources = []
    for position, name in enumerate(shift_bits):
        start = bits(setup["trk_shift"], 4)[position]
        changes = [(t, bits(value, 4)[position]) for t, value in setup.get("shift_changes", [])]
        shift_sources.append(f"V{name} {name} 0 {pwl(level_points(changes, start))}")
    out_nodes = [f"band{i}" for i in (3, 2, 1, 0)] + [f"code{i}" for i in range(7, -1, -1)]
    out_nodes += [f"fsm{i}" for i in (3, 2, 1, 0)]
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
        "* ring, stand-in table f = 680 MHz / (1 + 3 band/15) * (1 + 0.4 vfine/1.8 V)",
        "Nring vdda 0 inj band3 band2 band1 band0 vfine p0 p2 x y ring",
        f".model ring gabilo_osc f0={F0} bank={BANK} fine={FINE} vfs={VDD} kinj={setup.get('kinj', 1.2)}",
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
        "* DAC levels, held at the preset until ctrl has a code",
        "* Its code register reads 0 through RESET and the first PRESET period, which would pull",
        "* vfine off the filtered mean that the run starts from.",
        f"Bdac vdac 0 V = ((v(fsm2) + v(fsm0) < {VDD / 2}) && ((v(fsm3) + v(fsm1) < {VDD / 2}) ||"
        f" (v(fsm3) + v(fsm1) > {1.5 * VDD}))) ? {vpreset:.6f} : ({code_sum})/255",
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
    edges, refs, injections, periods = [], [], [], []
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
        elif fields[0] == "C":
            periods.append([int(fields[1]) * 1e-15] + [int(f) for f in fields[2:]])
    return {"edges": np.array(edges), "refs": np.array(refs), "injections": np.array(injections),
            "periods": np.array(periods)}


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
    """Delta in stage quanta that a code step gives after elapsed seconds, from the table and the RC pole."""
    ratio = setup["ratio"]
    v = VDD * setup["code"] / 255
    relative = FINE * (VDD * step / 255) / VDD / (1 + FINE * v / VDD)
    settled = ratio * (T_REF / ratio) * relative / (tg / 10)
    return settled * (1 - math.exp(-2 * math.pi * pole * elapsed))


def cycles(edges, refs, first, last):
    return [int(np.sum((edges >= refs[k]) & (edges < refs[k + 1]))) for k in range(first, last)]


def ctrl_rows(events, first, last):
    """ctrl state logged at each clk edge of periods first..last-1."""
    rows = events["periods"]
    refs = events["refs"]
    pick = (rows[:, 0] > refs[first]) & (rows[:, 0] < refs[last])
    return rows[pick]


def release_time(ratio, first_injection=62.1e-9, state=3):
    """Divider release that puts the first injection in the given state, so PHASE takes one step."""
    t_out = T_REF / ratio
    return first_injection - (state + 0.5) * t_out - 300e-12


def closed_loop():
    ratio = 12
    band, code = preset_for(600e6)
    tg_fs = 1000000
    step_period, kick_period, periods = 12, 18, 35
    setup = {"ratio": ratio, "band": band, "code": code, "pw": 7, "acq_shift": 4, "trk_shift": 9,
             "phase": 0.9, "periods": periods, "step_period": step_period,
             "kicks": [kick_period * T_REF + 5e-9], "release": release_time(ratio)}
    setup["logic"] = build("closed_loop", tg_fs, ratio, band, code)
    print(f"closed loop: N = {ratio}, band {band}, code {code:.3f}, T_g 1.000 ns, {periods} periods", flush=True)
    events, cpu = run(setup, "closed_loop")
    return setup, events, cpu


def report_closed_loop(setup, events, cpu):
    ratio = setup["ratio"]
    t_out = T_REF / ratio
    refs = events["refs"]
    edges = events["edges"]
    rows = events["periods"]
    step_period = setup["step_period"]
    kick_period = int(np.searchsorted(refs, setup["kicks"][0]))

    # list each period
    counts = cycles(edges, refs, 0, len(refs) - 1)
    print("period  fsm lock code delta hit step cycles")
    for k, row in enumerate(rows[: len(counts)]):
        print(f"{k:6d} {int(row[1]):4d} {int(row[2]):4d} {int(row[3]):4d} {int(row[4]):5d} {int(row[5]):3d}"
              f" {int(row[6]):4d} {counts[k]:6d}")

    # check lock before the phase step
    track = [k for k, row in enumerate(rows) if row[1] == 7]
    if not track:
        raise ModelError("ctrl never reached TRACK")
    first = track[0] + 1
    held = all(counts[k] == ratio for k in range(first, step_period))
    rows_lock = rows[first:step_period]
    locked = int(held and np.all(rows_lock[:, 2] == 1) and np.all(rows_lock[:, 5] == 1))

    # fit the settling of the phase step
    times, errors = phase_error(edges, refs, t_out)
    before = (times > refs[first]) & (times < refs[step_period])
    settle = (times > refs[step_period]) & (times < refs[kick_period])
    tau, start, final = settling_fit(times[settle], errors[settle])
    offset = np.mean(errors[before])
    djpp_before = np.ptp(errors[before])
    drift = natural_error(edges, refs, ratio, first, step_period)

    # compare delta after the kick with the tuning table through the RC pole
    delta = rows[:, 4]
    codes = rows[:, 3]
    moved = [k for k in range(kick_period, len(counts)) if codes[k] - codes[k - 2] >= 3]
    if not moved:
        raise ModelError("the kick did not move the code")
    after = moved[0]
    delta_before = float(np.mean(delta[first:kick_period]))
    delta_after = float(np.mean(delta[after + 1:len(counts)]))
    predicted = np.mean([delta_expected(setup, 4, rows[k, 0] - rows[after - 1, 0])
                         for k in range(after + 1, len(counts))])
    print(f"lock from period {first}, phase step at period {step_period}, kick at period {kick_period}")
    print(f"time reversals reported by the co-simulation: {events['reversals']}")
    figures = {
        "model_tt_locked": locked,
        "model_tt_djpp_before_step_ps": djpp_before * 1e12,
        "model_tt_natural_error_pct": drift * 100,
        "model_tt_step_jump_ps": (start - offset) * 1e12,
        "model_tt_settling_tau_ns": tau * 1e9,
        "model_tt_settled_offset_ps": (final - offset) * 1e12,
        "model_tt_delta_before_kick": delta_before,
        "model_tt_delta_after_kick": delta_after,
        "model_tt_delta_predicted": delta_before + predicted,
        "model_tt_cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return figures


def main():
    setup, events, cpu = closed_loop()
    figures = report_closed_loop(setup, events, cpu)
    if not figures["model_tt_locked"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
