"""TDC testbench"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from gabilo import buffer, ngspice
from gabilo.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

STATES = {
    (0, 1, 0, 1, 0): 0, (1, 1, 0, 1, 0): 1, (1, 0, 0, 1, 0): 2, (1, 0, 1, 1, 0): 3, (1, 0, 1, 0, 0): 4,
    (1, 0, 1, 0, 1): 5, (0, 0, 1, 0, 1): 6, (0, 1, 1, 0, 1): 7, (0, 1, 0, 0, 1): 8, (0, 1, 0, 1, 1): 9,
}
MODULUS = 160

# A count that disagrees with the stage latch is 10 quanta off. A stage held at the reference
# level can move the crossing count by one at each end of a window, so the check allows 3.
SLIP_LIMIT = 3

PERIOD = 20e-9
T_OUT = 1.0 / 600e6
WINDOW = 2 * T_OUT
OPEN_A, OPEN_B = 0.0, 10e-9
EDGE = 50e-12
START = 2e-9
PERIODS = 10
EXTRA_A = [100e-12] * 5 + [250e-12] * 5
HOLD_GAP = 15e-9
SLOT = 10e-9
SWEEP_WINDOWS = 40
SWEEP_STEP = 7e-12
LEVELS = 16
LEVEL_WINDOW = 5e-9
LEVEL_SLOT = 17e-9
LEVEL_SKIP = 0.5e-9
LEVEL_STEP = 5e-12
ADVANCE_LARGEST = 130
ADVANCE_SMALLEST = 49
SCRAMBLE = [0, 15, 5, 10, 3, 12, 7, 8, 1, 14, 6]
SCRAMBLE_CHANGE = 1e-9
OUTPUTS = [f"{bank}{bit}" for bank in ("ca", "pa", "cb", "pb") for bit in ((3, 2, 1, 0) if bank[0] == "c" else (4, 3, 2, 1, 0))]
PROBES = (["en", "sel", "xtdc.strobe"] + [f"xtdc.g{i}" for i in range(5)] + [f"xtdc.q{k}" for k in range(4)] + OUTPUTS
          + [f"xtdc.level{bit}" for bit in range(4)])


# decoding
def decode(count_bits, stage_bits):
    """Phase in quanta from the counter bits (msb first) and g0..g4."""
    state = STATES.get(tuple(int(bit) for bit in stage_bits))
    if state is None:
        raise ValueError(f"stage bits {tuple(stage_bits)} are not a state of the table")
    count = 0
    for bit in count_bits:
        count = 2 * count + int(bit)
    return (10 * count + state) % MODULUS


def window_deltas(phi_a, phi_b):
    """Delta[k] = a[k] - b[k] for k >= 1, with a[k] = A[k] - B[k-1] and b[k] = B[k] - A[k] modulo 160."""
    if len(phi_a) != len(phi_b) or len(phi_a) < 2:
        raise ValueError("need at least two periods of A and B phases, equal in number")
    deltas = []
    for k in range(1, len(phi_a)):
        a = (phi_a[k] - phi_b[k - 1]) % MODULUS
        b = (phi_b[k] - phi_a[k]) % MODULUS
        deltas.append(a - b)
    return deltas


def worst_error(measured, expected):
    if len(measured) != len(expected) or not len(measured):
        raise ValueError("measured and expected differ in length or are empty")
    return float(max(abs(m - e) for m, e in zip(measured, expected)))


def level_spacing(periods):
    """Steps between neighbouring levels and the span, as fractions of the period, signed so that the span is positive."""
    periods = np.asarray(periods, float)
    if periods.ndim != 1 or len(periods) < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("need at least two finite positive periods, one a level")
    direction = 1.0 if periods[-1] >= periods[0] else -1.0
    steps = direction * np.diff(periods) / periods[:-1]
    span = direction * (periods[-1] - periods[0]) / min(periods[0], periods[-1])
    return float(np.min(steps)), float(np.max(steps)), float(span)


def mean_period(rises, start, stop):
    """Period from the first to the last rising crossing inside [start, stop]."""
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) < 3:
        raise RuntimeError(f"only {len(inside)} GRO periods between {start:.4e} and {stop:.4e} s")
    return float(inside[-1] - inside[0]) / (len(inside) - 1)


# waveform measures
def crossings(time, value, level, rising=None):
    """Interpolated times where value crosses level; rising=None gives both directions."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_table(path, names):
    """wrdata file with one time column and one column a name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuntimeError(f"no simulation output in {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise RuntimeError(f"garbled simulation output in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise RuntimeError(f"{path} has shape {data.shape}, expected {1 + len(names)} columns")
    table = {"time": data[:, 0]}
    for column, name in enumerate(names):
        table[name] = data[:, column + 1]
    return table


def sample(table, name, when):
    return float(np.interp(when, table["time"], table[name]))


def debounce(times, gap):
    """Drop pairs of crossings closer than gap, which a held node makes when a gating edge kicks it."""
    kept = []
    for when in times:
        if kept and when - kept[-1] < gap:
            kept.pop()
        else:
            kept.append(when)
    return np.array(kept)


def phase_events(table, level, windows, gap=150e-12, settle=300e-12):
    """Times of every stage crossing while the GRO runs, one quantum each."""
    nodes = [debounce(crossings(table["time"], table[f"xtdc.g{i}"], level), gap) for i in range(5)]
    events = np.sort(np.concatenate(nodes))

    # drop a held node that creeps across the level long after the close
    running = np.zeros(len(events), dtype=bool)
    for start, stop, _ in windows:
        running |= (events > start) & (events < stop + settle)
    return events[running]


def extrapolated_phase(events, first, last, when, skip=3):
    """Event count at time when, from a line fitted to the events in [first, last] after skipping the first few."""
    inside = np.nonzero((events >= first) & (events <= last))[0][skip:]
    if len(inside) < 5:
        raise RuntimeError(f"only {len(inside)} GRO events between {first:.3e} and {last:.3e} s")
    slope, offset = np.polyfit(events[inside], inside.astype(float), 1)
    return slope * when + offset


# stimulus
def schedule():
    """Window (open, close, sel) times: ten periods of A then B, then one window pair across a 15 ns gap."""
    windows = []
    for k in range(PERIODS):
        base = START + k * PERIOD
        windows.append((base + OPEN_A, base + OPEN_A + WINDOW + EXTRA_A[k], 1))
        windows.append((base + OPEN_B, base + OPEN_B + WINDOW, 0))
    base = START + PERIODS * PERIOD
    windows.append((base, base + WINDOW, 1))
    windows.append((base + WINDOW + HOLD_GAP, base + 2 * WINDOW + HOLD_GAP, 0))
    return windows


def level_schedule():
    """Windows A and B of each level in turn; the level set during A is latched when B closes."""
    windows = []
    for j in range(LEVELS + 1):
        base = START + T_OUT + j * LEVEL_SLOT
        windows.append((base, base + LEVEL_WINDOW, 1))
        windows.append((base + LEVEL_WINDOW + 2 * T_OUT, base + 2 * LEVEL_WINDOW + 2 * T_OUT, 0))
    return windows


def level_changes():
    """(time, level) of each change of sc3..sc0, mid window A, so that the next close of B latches it."""
    return [(START + T_OUT + j * LEVEL_SLOT + LEVEL_WINDOW / 2, j) for j in range(LEVELS)]


def scramble_changes():
    """(time, level) of each change of sc3..sc0 in the main run, once a period as ctrl does."""
    return [(START + k * PERIOD + SCRAMBLE_CHANGE, SCRAMBLE[k % len(SCRAMBLE)]) for k in range(PERIODS + 1)]


def pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def scramble_sources(changes):
    """One PWL source a bit through 1 kOhm, each bit starting low."""
    lines = []
    for bit in (3, 2, 1, 0):
        points = [(0, 0)]
        level = 0
        for when, value in changes:
            new = (value >> bit) & 1
            if new != level:
                points += [(when, "{vdd}" if level else 0), (when + EDGE, "{vdd}" if new else 0)]
                level = new
        lines.append(f"Vsc{bit} sc{bit}_src 0 PWL({pwl(points)})")
        lines.append(f"Rsc{bit} sc{bit}_src sc{bit} 1k")
    return "\n".join(lines)


def stimulus(windows):
    en = [(0, 0)]
    sel = [(0, 0)]
    for start, stop, high in windows:
        en += [(start, 0), (start + EDGE, "{vdd}"), (stop, "{vdd}"), (stop + EDGE, 0)]

    # move sel one output cycle after each close, the earliest the divider allows
    for start, stop, high in windows:
        if high:
            sel += [(start - T_OUT - EDGE, 0), (start - T_OUT, "{vdd}"),
                    (stop + T_OUT, "{vdd}"), (stop + T_OUT + EDGE, 0)]
    return pwl(en), pwl(sel)


def initial_conditions(level):
    """GRO in state 0, counter at 0, registers cleared, speed level latched."""
    initial = ["v(xtdc.g0)=0", "v(xtdc.g1)={vdd}", "v(xtdc.g2)=0", "v(xtdc.g3)={vdd}", "v(xtdc.g4)=0"]
    for k in range(4):
        bit = "{vdd}" if (level >> k) & 1 else "0"
        initial += [f"v(xtdc.ma{k})=0", f"v(xtdc.mb{k})={{vdd}}", f"v(xtdc.slave{k})={{vdd}}", f"v(xtdc.q{k})=0"]
        initial += [f"v(xtdc.s_sc{k})={bit}", f"v(xtdc.level{k})={bit}"]
    for name in OUTPUTS:
        initial += [f"v(xtdc.s_{name})=0", f"v({name})=0"]
    return initial


def deck(header, netlist, output, windows, stop, changes, step=10e-12):
    en, sel = stimulus(windows)
    loads = "\n".join(f"Cin_{name} {name} 0 5f" for name in OUTPUTS)
    probes = " ".join(f"v({name})" for name in PROBES)
    return f"""* TDC bench
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}}
Vss vss 0 0
Ven en_src 0 PWL({en})
Ren en_src en 100
Vsel sel_src 0 PWL({sel})
Rsel sel_src sel 100
{scramble_sources(changes)}
Xtdc vdda vss en sel {' '.join(OUTPUTS)} sc3 sc2 sc1 sc0 tdc
{loads}
.ic {' '.join(initial_conditions(0))}

.options method=trap interp
.control
set num_threads=1
tran 10p {stop:.6e} 0 {step:.3e} uic
if length(time) < 10
  quit 1
end
meas tran iavg avg i(Vdda) from={START:.6e} to={min(stop, START + PERIODS * PERIOD):.6e}
echo "supply current avg" $&iavg > {output}.current
set wr_singlescale
wrdata {output} {probes}
quit 0
.endc
.end
"""


def corner_vdd(header):
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise RuntimeError(f"no .param vdd in {header}")
    return float(match.group(1))


def sweep_schedule():
    """Windows that close 7 ps later each time, so the GRO stops at every fraction of a quantum."""
    return [(START + j * SLOT, START + j * SLOT + WINDOW + j * SWEEP_STEP, 1 - j % 2) for j in range(SWEEP_WINDOWS)]


def inputs(corner):
    """Corner, header, netlist and work folder, from signoff's environment or the development build."""
    corner = os.environ.get("SIGNOFF_CORNER", corner)
    header = os.environ.get("SIGNOFF_HEADER") or str(ROOT / f"build/dev/header_{corner}.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(ROOT / "build/netlist/tdc.spice")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / f"build/runs/tdc/{corner}")
    work.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RuntimeError(f"missing input {path}")
    return corner, header, netlist, work


def simulate(corner, sweep=False, levels=False):
    corner, header, netlist, work = inputs(corner)
    if levels:
        windows, changes, stem, step = level_schedule(), level_changes(), work / "tdc_levels", LEVEL_STEP
    elif sweep:
        windows, changes, stem, step = sweep_schedule(), [], work / "tdc_sweep", 10e-12
    else:
        windows, changes, stem, step = schedule(), scramble_changes(), work / "tdc_bench", 10e-12
    stop = windows[-1][1] + 5e-9
    output = Path(f"{stem}.txt")
    for stale in (output, Path(f"{output}.current")):
        stale.unlink(missing_ok=True)
    Path(f"{stem}.sp").write_text(deck(header, netlist, output, windows, stop, changes, step))
    print(f"running ngspice for {stop * 1e9:.0f} ns at {corner}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(f"{stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], stdout=log, stderr=subprocess.STDOUT, cwd=work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed with code {result.returncode}, see {stem}.log")
    current_file = Path(f"{output}.current")
    if not current_file.is_file():
        raise RuntimeError(f"ngspice wrote no supply current, see {stem}.log")
    current = float(current_file.read_text().split()[-1])
    return read_table(output, PROBES), corner_vdd(header), current, cpu, windows


# measurement
def phase_at(table, vdd, when, bank=None):
    """Phase from the registers of bank, or from the counter and the stages themselves."""
    if bank is None:
        counts = [sample(table, f"xtdc.q{bit}", when) > vdd / 2 for bit in (3, 2, 1, 0)]
        stages = [sample(table, f"xtdc.g{bit}", when) > vdd / 2 for bit in range(5)]
    else:
        counts = [sample(table, f"c{bank}{bit}", when) > vdd / 2 for bit in (3, 2, 1, 0)]
        stages = [sample(table, f"p{bank}{bit}", when) > vdd / 2 for bit in range(5)]
    return decode(counts, stages)


def measure(table, vdd, windows):
    level = vdd / 2
    figures = {}
    events = phase_events(table, level, windows)

    # check the running sequence against the table
    order_errors = 0
    inside = np.zeros(len(events), dtype=bool)
    for start, stop, _ in windows:
        inside |= (events > start) & (events < stop)
    for when in events[inside]:
        before, after = (STATES.get(tuple(int(sample(table, f"xtdc.g{i}", when + offset) > level) for i in range(5)))
                         for offset in (-10e-12, 10e-12))
        if before is None or after != (before + 1) % 10:
            order_errors += 1

    # counter ripple after each falling g4; a g4 held at its threshold that the counter takes only when the
    # next window opens is no hazard to the strobe, so that pair is left out
    falls = crossings(table["time"], table["xtdc.g4"], level, rising=False)
    opens = np.array([start for start, _, _ in windows])
    settle = 0.0
    for k in range(4):
        for when in crossings(table["time"], table[f"xtdc.q{k}"], level):
            earlier = falls[falls <= when]
            if len(earlier) and not np.any((opens > earlier[-1]) & (opens < when)):
                settle = max(settle, when - earlier[-1])

    # period while running
    periods = []
    for start, stop, _ in windows:
        rises = crossings(table["time"], table["xtdc.g0"], level, rising=True)
        rises = rises[(rises > start + 0.5e-9) & (rises < stop)]
        periods += list(np.diff(rises))
    if not periods:
        raise RuntimeError("no GRO period found inside the windows")
    t_g = float(np.mean(periods))
    quantum = t_g / 10

    # latched registers, read as ctrl reads them
    phi = {"a": [], "b": []}
    latch_errors, worst_slip = 0, 0
    for k in range(PERIODS):
        for bank, when in (("a", START + k * PERIOD + 9e-9), ("b", START + (k + 1) * PERIOD - 1e-9)):
            phi[bank].append(phase_at(table, vdd, when, bank))

    # latched phase against the GRO events in between
    latch_times = []
    for k in range(PERIODS):
        latch_times += [START + k * PERIOD + 9e-9, START + (k + 1) * PERIOD - 1e-9]
    latched = [value for pair in zip(phi["a"], phi["b"]) for value in pair]
    for index in range(1, len(latched)):
        moved = np.count_nonzero((events > latch_times[index - 1]) & (events <= latch_times[index]))
        slip = (latched[index] - latched[index - 1] - moved + MODULUS // 2) % MODULUS - MODULUS // 2
        worst_slip = max(worst_slip, abs(slip))
        if abs(slip) > SLIP_LIMIT:
            latch_errors += 1

    deltas = window_deltas(phi["a"], phi["b"])
    expected = [EXTRA_A[k] / quantum for k in range(1, PERIODS)]
    figures["t_g_ps"] = t_g * 1e12
    figures["quantum_ps"] = quantum * 1e12
    figures["delta_err_q"] = worst_error(deltas, expected)
    figures["delta_mean_err_q"] = float(np.mean(np.array(deltas) - np.array(expected)))

    # hold across the gaps
    gaps = []
    for index in range(1, len(windows)):
        (open1, close1, _), (open2, close2, _) = windows[index - 1], windows[index]
        before = extrapolated_phase(events, open1, close1, close1 + EDGE / 2)
        after = extrapolated_phase(events, open2, close2, open2 + EDGE / 2)
        gaps.append((open2 - close1, after - before))
    short = [error for gap, error in gaps if gap < 10e-9]
    long_error = gaps[-1][1]
    figures["hold_err_q"] = long_error
    figures["hold_drift_q"] = long_error - float(np.mean(short))

    # strobe against the window close
    closes = crossings(table["time"], table["en"], level, rising=False)
    starts = crossings(table["time"], table["xtdc.strobe"], level, rising=True)
    ends = crossings(table["time"], table["xtdc.strobe"], level, rising=False)
    if len(closes) != len(windows):
        raise RuntimeError(f"{len(windows)} windows but {len(closes)} closes of en")
    first, last = [], []
    for close in closes:
        after = starts[starts > close], ends[ends > close]
        if not len(after[0]) or not len(after[1]) or after[1][0] - close > 5e-9:
            raise RuntimeError(f"no strobe after the close at {close:.4e} s")
        first.append(after[0][0] - close)
        last.append(after[1][0] - close)
    figures["strobe_start_ps"] = min(first) * 1e12
    figures["strobe_end_ps"] = max(last) * 1e12
    figures["count_settle_ps"] = settle * 1e12
    figures["strobe_margin_ps"] = figures["strobe_start_ps"] - figures["count_settle_ps"]
    figures["sel_margin_ps"] = T_OUT * 1e12 - figures["strobe_end_ps"]
    figures["order_errors"] = order_errors
    figures["latch_errors"] = latch_errors
    figures["latch_worst_slip_q"] = worst_slip
    return figures, deltas, expected


def level_periods(table, vdd, windows):
    """GRO period at each level, the mean over its windows A and B; windows 2j + 2 and 2j + 3 run level j."""
    rises = crossings(table["time"], table["xtdc.g0"], vdd / 2, rising=True)
    periods = []
    for j in range(LEVELS):
        pair = windows[2 * j + 2:2 * j + 4]
        periods.append(np.mean([mean_period(rises, start + LEVEL_SKIP, stop) for start, stop, _ in pair]))
    return periods


def level_check(table, vdd, windows):
    """Latched levels against the sources, then the period of every level and their spacing."""
    for j in range(LEVELS):
        when = windows[2 * j + 2][0] + LEVEL_WINDOW / 4
        latched = sum(int(sample(table, f"xtdc.level{bit}", when) > vdd / 2) << bit for bit in range(4))
        if latched != j:
            raise RuntimeError(f"level {j} latched as {latched}")
    periods = level_periods(table, vdd, windows)
    step_min, step_max, span = level_spacing(periods)
    figures = {f"t_g_level{j}_ps": value * 1e12 for j, value in enumerate(periods)}
    figures.update({
        "scramble_step_min_pct": step_min * 100, "scramble_step_max_pct": step_max * 100,
        "scramble_span_pct": span * 100,
        "scramble_step_q": step_max * ADVANCE_LARGEST, "scramble_span_q": span * ADVANCE_SMALLEST,
    })
    return figures


def sweep_check(table, vdd, windows):
    """Every close in turn: the latched state must be valid and agree with the stage crossings."""
    level = vdd / 2
    events = phase_events(table, level, windows)
    invalid, slips, frozen, worst_slip = 0, 0, 0, 0
    previous = None
    for start, stop, high in windows:
        bank = "a" if high else "b"
        when = stop + 4e-9
        if any(0.25 * vdd < sample(table, f"xtdc.g{i}", stop + 1e-9) < 0.75 * vdd for i in range(5)):
            frozen += 1
        try:
            phi = phase_at(table, vdd, when, bank)
        except ValueError:
            invalid += 1
            previous = None
            continue
        if previous is not None:
            moved = np.count_nonzero((events > previous[1]) & (events <= when))
            slip = (phi - previous[0] - moved + MODULUS // 2) % MODULUS - MODULUS // 2
            slips += abs(slip) > SLIP_LIMIT
            worst_slip = max(worst_slip, abs(int(slip)))
        previous = (phi, when)
    return {"sweep_windows": len(windows), "sweep_frozen_mid": frozen,
            "sweep_invalid": invalid, "sweep_slips": slips, "sweep_worst_slip_q": worst_slip}


# closes across the edges of g4 at the loop's timing
CLOSE_SOURCE = 300
CLOSE_EDGE = 60e-12
CLOSE_OPEN = 1.5e-9
CLOSE_LEVEL = 8
CLOSE_STEP = 0.1e-12
CLOSE_SIDE = 6
CLOSE_HELD = 3 * T_OUT
CLOSE_BRACKET = (-0.35e-9, 0.05e-9)
CLOSE_BISECTIONS = 12
CLOSE_SLIP = 5
CLOSE_READ_B = 2e-9
CLOSE_VECTORS = (["en"] + [f"xtdc.g{i}" for i in range(5)] + [f"xtdc.q{k}" for k in range(4)] + OUTPUTS
                 + ["xtdc.x4", "xtdc.y4"])

# g4 held at the threshold of its buffer x4, and the reading y4 that the counter and the g4 latches share
# at the close where it flips; each is found where it stands when ctrl reads A
CLOSE_CENTRES = {"threshold": ("xtdc.x4", True), "decision": ("xtdc.y4", False)}


def close_schedule(close_a):
    """Windows A and B of one period at N = 12, A closing at close_a, ctrl's read of A and a read of B once its
    strobe has closed, which gives what ctrl reads later, since register B holds until B closes again."""
    open_b = close_a + 4 * T_OUT
    close_b = open_b + WINDOW
    return [(CLOSE_OPEN, close_a, 1), (open_b, close_b, 0)], (close_a + 3 * T_OUT, close_b + CLOSE_READ_B)


def close_sources(windows, reads, vdd):
    """en and sel as the divider drives them: sel falls three output cycles after A closes."""
    en = [(0, 0)]
    for start, stop, _ in windows:
        en += [(start, 0), (start + CLOSE_EDGE, vdd), (stop, vdd), (stop + CLOSE_EDGE, 0)]
    sel = [(0, vdd), (reads[0], vdd), (reads[0] + CLOSE_EDGE, 0)]
    return pwl(en), pwl(sel)


def close_deck(header, netlist):
    loads = "\n".join(f"Cin_{name} {name} 0 5f" for name in OUTPUTS)
    levels = "\n".join(f"Vsc{bit} sc{bit}_src 0 {'{vdd}' if (CLOSE_LEVEL >> bit) & 1 else 0}\nRsc{bit} sc{bit}_src sc{bit} 1k"
                       for bit in (3, 2, 1, 0))
    return f"""* TDC closes across the edges of g4
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}}
Vss vss 0 0
Ven en_src 0 PWL(0 0 1n 0)
Ren en_src en {CLOSE_SOURCE}
Vsel sel_src 0 PWL(0 {{vdd}} 1n {{vdd}})
Rsel sel_src sel {CLOSE_SOURCE}
{levels}
Xtdc vdda vss en sel {' '.join(OUTPUTS)} sc3 sc2 sc1 sc0 tdc
{loads}
.ic {' '.join(initial_conditions(CLOSE_LEVEL))}
.save {' '.join(f"v({name})" for name in CLOSE_VECTORS)}

.options method=trap interp
.end
"""


def close_departures(table, vdd, windows, reads, start):
    """Each read's step from the read before, less the stage crossings in between, in quanta (None where the
    latched state does not decode). The first step is taken from the phase of the stages at start."""
    events = phase_events(table, vdd / 2, windows)
    try:
        previous = phase_at(table, vdd, start)
    except ValueError as error:
        raise RuntimeError(f"the GRO holds no state of the table before window A: {error}") from None
    since = start
    departures = []
    for bank, when in zip("ab", reads):
        moved = np.count_nonzero((events > since) & (events <= when))
        try:
            phase = phase_at(table, vdd, when, bank)
        except ValueError:
            departures.append(None)
            previous, since = None, when
            continue
        if previous is None:
            departures.append(None)
        else:
            departures.append(int((phase - previous - moved + MODULUS // 2) % MODULUS - MODULUS // 2))
        previous, since = phase, when
    return departures


def departs(departure):
    return departure is None or abs(departure) >= CLOSE_SLIP


class Closes:
    """One ngspice session that runs period after period with window A closed at a chosen time."""

    def __init__(self, session, vdd, folder):
        self.session = session
        self.vdd = vdd
        self.path = folder / "close.txt"

    def run(self, close_a, stop=None):
        windows, reads = close_schedule(close_a)
        en, sel = close_sources(windows, reads, self.vdd)
        stop = stop or reads[1] + 20e-12
        self.path.unlink(missing_ok=True)
        self.session.command([f"alter @ven[pwl] = [ {en} ]", f"alter @vsel[pwl] = [ {sel} ]",
                              f"tran 10p {stop:.6e} 0 10p uic",
                              f"wrdata {self.path.name} {' '.join(f'v({name})' for name in CLOSE_VECTORS)}",
                              "destroy all"])
        table = read_wrdata(self.path, CLOSE_VECTORS)
        if table["time"][-1] < 0.99 * stop:
            raise RuntimeError(f"the run for a close at {close_a:.6e} s ended at {table['time'][-1]:.4e} s")
        return table, windows, reads

    def held(self, close_a, node):
        table, _, _ = self.run(close_a, close_a + CLOSE_HELD + 20e-12)
        return sample(table, node, close_a + CLOSE_HELD)

    def centre(self, crossing, falling, node, inverted):
        """Close at which node, held until ctrl reads A, crosses half the supply on the edge of g4 at crossing."""
        def before(close_a):
            return (self.held(close_a, node) > self.vdd / 2) == (falling != inverted)

        low, high = crossing + CLOSE_BRACKET[0], crossing + CLOSE_BRACKET[1]
        if not before(low) or before(high):
            raise RuntimeError(f"no close between {low:.4e} and {high:.4e} s moves {node} across half the supply")
        for _ in range(CLOSE_BISECTIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if before(middle) else (low, middle)
        return (low + high) / 2

    def sweep(self, centre, label, vdd, figures):
        """Closes CLOSE_STEP apart on both sides of centre; adds each read to figures and returns g4 as held."""
        held = []
        for step in range(-CLOSE_SIDE, CLOSE_SIDE + 1):
            close_a = centre + step * CLOSE_STEP
            table, windows, reads = self.run(close_a)
            held.append(sample(table, "xtdc.g4", close_a + CLOSE_HELD))
            departures = close_departures(table, vdd, windows, reads, CLOSE_OPEN - 0.1e-9)
            figures["close_reads"] += len(departures)
            figures["close_slips"] += sum(departs(value) for value in departures)
            figures["close_invalid"] += sum(value is None for value in departures)
            known = [abs(value) for value in departures if value is not None]
            figures["close_worst_q"] = max([figures["close_worst_q"]] + known)
            shown = ", ".join("invalid" if value is None else f"{value:+d}" for value in departures)
            print(f"tdc closes: {label} {step:+3d}: g4 held at {held[-1]:.4f} V, A and B reads depart by {shown} "
                  f"quanta, ngspice at {self.session.cpu_seconds():.0f} CPU-s", file=sys.stderr, flush=True)
        return held


def close_sweep(corner):
    corner, header, netlist, work = inputs(corner)
    vdd = corner_vdd(header)
    figures = {"close_reads": 0, "close_slips": 0, "close_invalid": 0, "close_worst_q": 0}
    with buffer.Session(close_deck(header, netlist), work, "tdc_closes") as session:
        closes = Closes(session, vdd, work)

        # find the edges of g4 after two output cycles of window A
        table, _, _ = closes.run(CLOSE_OPEN + WINDOW + 1.2e-9, CLOSE_OPEN + WINDOW + 1.2e-9)
        after = CLOSE_OPEN + WINDOW - 0.2e-9
        edges = {}
        for name, rising in (("fall", False), ("rise", True)):
            found = crossings(table["time"], table["xtdc.g4"], vdd / 2, rising=rising)
            found = found[found > after]
            if not len(found):
                raise RuntimeError(f"g4 does not {name} after {after:.4e} s")
            edges[name] = (found[0], not rising)

        # close window A in fine steps around each centre on each edge
        for name, (crossing, falling) in edges.items():
            held = []
            for where, (node, inverted) in CLOSE_CENTRES.items():
                centre = closes.centre(crossing, falling, node, inverted)
                figures[f"close_{name}_{where}_ns"] = centre * 1e9
                held += closes.sweep(centre, f"{corner} {name} {where}", vdd, figures)
            figures[f"close_{name}_held_low_v"] = min(held)
            figures[f"close_{name}_held_high_v"] = max(held)
        figures["cpu_s"] = session.cpu_seconds()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="TDC testbench")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--sweep", action="store_true", help="close sweep for the frozen-stage check")
    parser.add_argument("--levels", action="store_true", help="GRO period at each of the 16 scramble levels")
    parser.add_argument("--closes", action="store_true", help="window A closed in 0.1 ps steps across both edges of g4")
    args = parser.parse_args(argv)
    if args.closes:
        try:
            figures = close_sweep(args.corner)
        except (RuntimeError, ValueError, ngspice.SimulationError) as error:
            print(f"tdc bench failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    try:
        table, vdd, current, cpu, windows = simulate(args.corner, sweep=args.sweep, levels=args.levels)
        print("measuring", flush=True)
        if args.levels:
            figures = level_check(table, vdd, windows)
        elif args.sweep:
            figures = sweep_check(table, vdd, windows)
        else:
            figures, deltas, expected = measure(table, vdd, windows)
            print("period  delta_q  applied_q")
            for k, (measured, applied) in enumerate(zip(deltas, expected), start=1):
                print(f"{k:6d}  {measured:7d}  {applied:9.2f}")
            figures["power_uw"] = abs(current) * vdd * 1e6
    except (RuntimeError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
