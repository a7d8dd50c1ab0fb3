"""Waveform measurements"""

import math
import warnings
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.signal import windows


class MeasureError(ValueError):
    pass


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} holds {bad.size} non-finite values, first at index {bad[0]}")
    return array


def _waveform(t, v, minimum=2):
    time = _array(t, "time", minimum)
    value = _array(v, "signal", minimum)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but the signal has {value.size}")

    # refuse a step back in time, though a repeated point passes
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        index = back[0] + 1
        raise MeasureError(f"time is not monotonic at index {index} ({time[index - 1]:.6g} then {time[index]:.6g})")
    if time[-1] <= time[0]:
        raise MeasureError("time does not advance")
    return time, value


def _edges(edges, name="edges", minimum=2):
    times = _array(edges, name, minimum)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return times


def _window(time, start, stop):
    low = time[0] if start is None else _scalar(start, "start")
    high = time[-1] if stop is None else _scalar(stop, "stop")
    if high <= low:
        raise MeasureError(f"window [{low:.6g}, {high:.6g}] is empty")
    return low, high


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} not found")
    if isinstance(names, str):
        names = [names]
    names = list(names)

    # read the header
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    if not header:
        raise MeasureError(f"{path} is empty or has no header line")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no vector names, so it was written without 'set wr_vecnames'")

    # read the rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} has a ragged or non-numeric row: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape[0]} data rows, at least 2 are needed")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path} has {len(header)} names in its header but {data.shape[1]} columns")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path} holds a non-finite value in row {row + 2}, column {header[column]}")

    # look up the vectors
    columns = {}
    for index, label in enumerate(header):
        columns.setdefault(label.lower(), index)
    result = {"time": data[:, 0]}
    missing = []
    for name in names:
        key = name.lower()
        candidates = [key]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        elif "(" not in key:
            candidates.append(f"v({key})")
        found = [columns[candidate] for candidate in candidates if candidate in columns]
        if found:
            result[name] = data[:, found[0]]
        else:
            missing.append(name)
    if missing:
        raise MeasureError(f"{path} has no vector {', '.join(missing)} (it holds {', '.join(header)})")

    _waveform(result["time"], result["time"])
    return result


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _waveform(t, v)
    level = _scalar(level, "level")

    # find sign changes of the level test
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate inside each step
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None):
    time, value = _waveform(t, v)
    low, high = _window(time, start, stop)
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= low) & (rises <= high)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings of {level:.6g} in [{low:.6g}, {high:.6g}], at least 3 are needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(t, v, level, start=None, stop=None):
    time, value = _waveform(t, v)
    low, high = _window(time, start, stop)
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= low) & (rises <= high)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings of {level:.6g} in [{low:.6g}, {high:.6g}], at least 2 are needed")
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]

    # crossings alternate, so each whole period holds exactly one fall
    high_time = np.sum(falls - rises[:-1])
    return 100.0 * high_time / (rises[-1] - rises[0])


def band_margin(f_target, bands):
    target = _scalar(f_target, "f_target", positive=True)
    bands = list(bands)
    if not bands:
        raise MeasureError("no bands given")
    margins = []
    for index, band in enumerate(bands):
        try:
            low, high = band
        except (TypeError, ValueError):
            raise MeasureError(f"band {index} must be a pair (f at code 0, f at code 255), got {band!r}") from None
        low = _scalar(low, f"band {index} f at code 0", positive=True)
        high = _scalar(high, f"band {index} f at code 255", positive=True)
        if low >= high:
            raise MeasureError(f"band {index} has f at code 0 ({low:.6g}) not below f at code 255 ({high:.6g})")
        position = (target - low) / (high - low)
        margins.append(100.0 * min(position, 1.0 - position))
    best = int(np.argmax(margins))
    return margins[best], best


def spur_dbc(t, v, f_carrier, f_offset, start, stop):
    time, value = _waveform(t, v)
    carrier = _scalar(f_carrier, "f_carrier", positive=True)
    offset = _scalar(f_offset, "f_offset", positive=True)
    if offset >= carrier:
        raise MeasureError(f"f_offset {offset:.6g} must be below f_carrier {carrier:.6g}")
    low, high = _window(time, start, stop)
    span = high - low
    slack = 1e-9 * span
    if low < time[0] - slack or high > time[-1] + slack:
        raise MeasureError(f"window [{low:.6g}, {high:.6g}] is outside the data [{time[0]:.6g}, {time[-1]:.6g}]")

    # check the record length
    periods = span * offset
    if periods < 4 - 1e-6:
        raise MeasureError(f"window holds {periods:.3f} reference periods, at least 4 are needed")
    if abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4f} reference periods, it must hold a whole number")
    periods = round(periods)

    # resample on a uniform grid
    inside = time[(time >= low) & (time <= high)]
    step = np.median(np.diff(inside)) if inside.size > 2 else span
    count = max(int(math.ceil(span / max(step, 1e-300))), int(math.ceil(64 * carrier * span)))
    count += count % 2
    grid = low + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    samples -= samples.mean()

    # Hann window: the record holds whole reference periods, so every tone sits on a bin
    # and leaks into its two neighbours only, while a tone off a bin still falls at
    # 18 dB per octave. Tone power is summed over the peak bin and its neighbours.
    spectrum = np.abs(np.fft.rfft(samples * windows.hann(count, sym=False))) ** 2
    resolution = 1.0 / span
    reach = max(1, periods // 4)

    def tone(frequency_hz):
        centre = int(round(frequency_hz / resolution))
        first, last = max(centre - reach, 2), min(centre + reach, spectrum.size - 2)
        peak = first + int(np.argmax(spectrum[first:last + 1]))
        return peak, spectrum[peak - 1:peak + 2].sum()

    peak, carrier_power = tone(carrier)
    if np.max(spectrum[2:]) > spectrum[peak]:
        largest = 2 + int(np.argmax(spectrum[2:]))
        raise MeasureError(f"largest tone is at {largest * resolution:.6g} Hz, not near the carrier {carrier:.6g} Hz")
    spur_power = max(tone(carrier - offset)[1], tone(carrier + offset)[1])

    # floor at -300 dBc so that an ideal waveform still gives a finite figure
    return 10.0 * math.log10(max(spur_power, 1e-30 * carrier_power) / carrier_power)


def edge_residuals(edges, period, minimum=3):
    """Edge numbers on the nominal grid and each edge's offset from a line fitted through the edges."""
    times = _edges(edges, minimum=minimum)
    nominal = _scalar(period, "period", positive=True)

    # number the edges on the nominal grid
    index = np.round((times - times[0]) / nominal)
    if np.any(np.diff(index) < 1):
        raise MeasureError(f"two edges fall within one period of {nominal:.6g}")

    # fit offset and period
    basis = np.column_stack([np.ones_like(index), index])
    coefficients, *_ = np.linalg.lstsq(basis, times, rcond=None)
    return index, times - basis @ coefficients


def djpp(edges, period):
    _, residual = edge_residuals(edges, period)
    return float(residual.max() - residual.min())


def spur_from_djpp(djpp_s, t_out_s):
    jitter = _scalar(djpp_s, "djpp_s", positive=True)
    period = _scalar(t_out_s, "t_out_s", positive=True)
    return 20.0 * math.log10(math.pi * jitter / (2.0 * period))


def settling_fit(t, err):
    time, value = _waveform(t, err, minimum=5)
    elapsed = time - time[0]
    span = elapsed[-1]
    if np.ptp(value) == 0:
        raise MeasureError("error is constant, there is no settling to fit")

    # solve offset and amplitude for a given tau
    def solve(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / math.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = value - basis @ coefficients
        return float(residual @ residual), coefficients

    # scan tau, then refine between the neighbours of the best
    bounds = (math.log(span * 1e-4), math.log(span * 10.0))
    grid = np.linspace(*bounds, 401)
    costs = np.array([solve(log_tau)[0] for log_tau in grid])
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasureError(f"settling fit did not converge, tau runs to the edge of [{span * 1e-4:.3g}, {span * 10:.3g}] s")
    result = optimize.minimize_scalar(lambda log_tau: solve(log_tau)[0], bounds=(grid[best - 1], grid[best + 1]),
                                      method="bounded", options={"xatol": 1e-10})
    if not result.success:
        raise MeasureError(f"settling fit did not converge: {result.message}")

    tau = math.exp(result.x)
    _, (offset, amplitude) = solve(result.x)
    if not (math.isfinite(tau) and tau > 0 and math.isfinite(amplitude) and math.isfinite(offset)):
        raise MeasureError(f"settling fit gave tau {tau:.6g}, amplitude {amplitude:.6g}, offset {offset:.6g}")
    return tau, float(amplitude), float(offset)


def phase_error(edges, period, t0=None):
    times = _edges(edges)
    nominal = _scalar(period, "period", positive=True)
    index = np.arange(times.size)

    # fit the grid offset over the settled half, or place the given t0
    if t0 is None:
        tail = index[times.size // 2:]
        origin = float(np.mean(times[tail] - tail * nominal))
    else:
        origin = _scalar(t0, "t0")
        index = index + round((times[0] - origin) / nominal)
    return times - (origin + index * nominal)


def settling_time(edges, ref_edges, ratio, step_period, step, last_period=None, settled=0.2):
    """Settling time of the output phase after a reference phase step, in seconds.

    edges are the rising output edges and ref_edges the reference edges as the loop sees them, with
    ref_edges[step_period] the first edge moved by step (positive when the reference comes later).
    Each edge's error against its reference grid has the error of the same edge one period before
    the step subtracted, and the difference is integrated from the step to ref_edges[last_period]
    and divided by the step. A first correction t1 after the step and a decay of (1 - beta) from one
    injection to the next give t1 + T_ref (1 - beta) / beta, resolved to one output period."""
    times = _edges(edges, "edges", minimum=3)
    refs = _edges(ref_edges, "ref_edges", minimum=3)
    count = _scalar(ratio, "ratio", positive=True)
    if count != round(count):
        raise MeasureError(f"ratio must be a whole number, got {count}")
    count = int(round(count))
    size = _scalar(step, "step")
    if size == 0:
        raise MeasureError("the phase step must not be zero")
    first = int(step_period)
    last = refs.size - 1 if last_period is None else int(last_period)
    if not 2 <= first < last <= refs.size - 1:
        raise MeasureError(f"step period {first} and last period {last} do not fit {refs.size} reference edges")

    # check the reference period before the step
    t_ref = float(np.median(np.diff(refs[:first])))
    t_out = t_ref / count
    if abs(refs[first] - refs[first - 1] - t_ref - size) > 0.2 * abs(size):
        raise MeasureError("the reference edge at the step period is not moved by the step")

    # place the grid on the baseline period's mean phase
    # The period is taken at its nominal length, because an edge just after the old reference edge
    # would otherwise be counted twice.
    baseline = refs[first - 1]
    inside = times[(times >= baseline) & (times < baseline + t_ref)]
    if inside.size < count - 1:
        raise MeasureError(f"the period before the step holds {inside.size} output edges, not {count}")
    offset = float(np.angle(np.mean(np.exp(2j * np.pi * (inside - baseline) / t_out)))) * t_out / (2 * np.pi)

    # match every edge of the baseline and later periods to its grid point
    errors = np.empty((last - first + 1, count))
    for row, k in enumerate(range(first - 1, last)):
        grid = refs[k] + offset + t_out * np.arange(count)
        for j, point in enumerate(grid):
            near = times[np.abs(times - point) < t_out / 2]
            if near.size != 1:
                raise MeasureError(f"reference period {k} has {near.size} output edges near grid point {j}, so the ring"
                                   " slipped or the record is short")
            errors[row, j] = near[0] - point

    # integrate the change against the baseline
    difference = errors[1:] - errors[0]
    if abs(np.mean(difference[-1])) > settled * abs(size):
        raise MeasureError(f"the phase has not settled by period {last}: the last period still holds "
                           f"{np.mean(difference[-1]) / size:.2f} of the step")
    return float(-np.sum(difference) * t_out / size)
