"""Lock figures of a whole-loop run"""

import numpy as np

from gabilo.measure import MeasureError, _scalar, _waveform, crossings, edge_residuals


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must be at least two rising, finite edge times")
    return edges


def cycles_per_period(edges, ref_edges, first, last):
    """Output edges counted in each reference period first..last, period k running from ref edge k to k+1."""
    edges, ref_edges = _edges(edges, "output edges"), _edges(ref_edges, "reference edges")
    if not 0 <= first <= last < ref_edges.size - 1:
        raise MeasureError(f"periods {first} to {last} are not all inside the {ref_edges.size - 1} reference periods")
    return [int(np.count_nonzero((edges >= ref_edges[k]) & (edges < ref_edges[k + 1]))) for k in range(first, last + 1)]


def edge_phase(edges, ref_edges, t_out):
    """Each output edge's delay after its reference edge, folded into one output period around the median."""
    edges, ref_edges = _edges(edges, "output edges"), _edges(ref_edges, "reference edges")
    if not t_out > 0:
        raise MeasureError("the output period must be positive")
    index = np.searchsorted(ref_edges, edges, side="right") - 1
    inside = index >= 0
    delay = edges[inside] - ref_edges[index[inside]]
    folded = np.mod(delay, t_out)
    centre = np.angle(np.mean(np.exp(2j * np.pi * folded / t_out))) * t_out / (2 * np.pi)
    phase = centre + np.mod(folded - centre + t_out / 2, t_out) - t_out / 2
    return edges[inside], phase, index[inside]


def phase_drift(edges, ref_edges, t_out, first, last):
    """Largest change of the mean output phase between any two reference periods first..last."""
    times, phase, period = edge_phase(edges, ref_edges, t_out)
    means = []
    for k in range(first, last + 1):
        chosen = phase[period == k]
        if chosen.size == 0:
            raise MeasureError(f"reference period {k} holds no output edge")
        means.append(float(np.mean(chosen)))
    return max(means) - min(means)


def delta_response(delta, first_before, last_before, first_after, last_after):
    """Mean change of Δ from one range of periods to a later one."""
    delta = np.asarray(delta, dtype=float)
    if delta.ndim != 1 or not np.all(np.isfinite(delta)):
        raise MeasureError("Δ must be one finite value a period")
    for first, last in ((first_before, last_before), (first_after, last_after)):
        if not 0 <= first <= last < delta.size:
            raise MeasureError(f"periods {first} to {last} lie outside the {delta.size} periods of Δ")
    return float(np.mean(delta[first_after:last_after + 1]) - np.mean(delta[first_before:last_before + 1]))


def predicted_delta(relative_shift, t_ref, quantum):
    """Δ that a relative frequency shift of the free-running ring gives: the injection absorbs t_ref times it in window A."""
    if not quantum > 0 or not t_ref > 0:
        raise MeasureError("the reference period and the stage quantum must be positive")
    return np.asarray(relative_shift, dtype=float) * t_ref / quantum


def ratio_within(measured, predicted, tolerance):
    """True when measured has predicted's sign and lies within tolerance of it, as a share of predicted."""
    if predicted == 0 or not np.isfinite(predicted) or not np.isfinite(measured):
        raise MeasureError("the prediction must be finite and not zero")
    return bool(measured * predicted > 0 and abs(measured / predicted - 1) <= tolerance)


def _windows(t, en, sel, level, ref_edges, lead):
    """Every opening and closing of en, and the (open, close) times of windows A and B assigned to each
    reference period."""
    t, en, sel = (np.asarray(x, dtype=float) for x in (t, en, sel))
    if t.ndim != 1 or t.size < 2 or en.shape != t.shape or sel.shape != t.shape:
        raise MeasureError("time, en and sel must be one-dimensional and of one length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(en)) or not np.all(np.isfinite(sel)):
        raise MeasureError("time, en and sel must be finite")
    ref_edges = _edges(ref_edges, "reference edges")
    high = en > level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])

    def cross(index):
        return t[index] + (level - en[index]) * (t[index + 1] - t[index]) / (en[index + 1] - en[index])

    opens, closes = cross(rising), cross(falling)
    periods = []
    for k in range(ref_edges.size - 1):
        chosen = opens[(opens >= ref_edges[k] - lead) & (opens < ref_edges[k + 1] - lead)]
        found = {}
        for start in chosen:
            after = closes[closes > start]
            if after.size == 0:
                continue
            middle = 0.5 * (start + after[0])
            found["A" if np.interp(middle, t, sel) > level else "B"] = (start, after[0])
        periods.append(found)
    return opens, closes, periods


def window_lengths(t, en, sel, level, ref_edges, lead):
    """Lengths of windows A (sel high) and B (sel low) on the divider's en output, one pair a reference period.
    A window belongs to period k when it opens between ref edge k - lead and ref edge k+1 - lead."""
    _, _, periods = _windows(t, en, sel, level, ref_edges, lead)
    lengths = []
    for found in periods:
        lengths.append(tuple(found[name][1] - found[name][0] if name in found else np.nan for name in "AB"))
    return np.array(lengths)


def gro_transitions(t, en, sel, stages, level, ref_edges, lead, hold):
    """Stage transitions of the GRO in windows A and B of each reference period, windows assigned as in
    window_lengths. Crossings of level in both directions by all five stages count from hold after the previous
    window's close to hold after this one's, as the TDC's readings latched hold after each close do, so a held
    stage that creeps across between windows counts in the next window; the first window counts from its
    opening. Returns a float array (periods, 2), A then B, of whole counts with NaN for a missing window."""
    try:
        t = np.asarray(t, dtype=float)
        stages = [np.asarray(stage, dtype=float) for stage in stages]
        hold = float(hold)
    except (TypeError, ValueError):
        raise MeasureError("time, the stages and hold must be numeric") from None
    if len(stages) != 5:
        raise MeasureError(f"the GRO has five stages, got {len(stages)}")
    if any(stage.shape != t.shape for stage in stages) or not all(np.all(np.isfinite(stage)) for stage in stages):
        raise MeasureError("every stage must be finite and of the time's length")
    if not np.isfinite(hold) or hold < 0:
        raise MeasureError(f"hold must be finite and not negative, got {hold}")

    # assign the windows to periods
    opens, closes, periods = _windows(t, en, sel, level, ref_edges, lead)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not step back")
    if not any(periods):
        raise MeasureError("en opens no window A or B in any reference period")

    # gather the crossings of every stage
    flips = np.sort(np.concatenate([crossings(t, stage, level, edge) for stage in stages for edge in ("rise", "fall")]))

    # count each window from hold after the previous close to hold after its own close
    counts = np.full((len(periods), 2), np.nan)
    for k, found in enumerate(periods):
        for column, name in enumerate("AB"):
            if name not in found:
                continue
            start, close = found[name]
            later = opens[opens > start]
            if later.size and close + hold >= later[0]:
                raise MeasureError(f"hold after the window closing at {close:.6g} s runs into the next window")
            earlier = closes[closes < start]
            begin = earlier[-1] + hold if earlier.size else start
            counts[k, column] = np.count_nonzero((flips >= begin) & (flips < close + hold))
    return counts


def window_corrections(edges, injections, n, t_out):
    """Correction inside window A of each injection, from the output edges: the two output cycles from the
    edge before the injection, less the two cycles n/2 later, which run free."""
    edges = _edges(edges, "output edges")
    injections = np.asarray(injections, dtype=float)
    if injections.ndim != 1 or not np.all(np.isfinite(injections)):
        raise MeasureError("the injection times must be finite")
    if n < 4 or n % 2 or not t_out > 0:
        raise MeasureError("the ratio must be even and at least 4, the output period positive")
    corrections = []
    for time in injections:
        first = int(np.searchsorted(edges, time, side="right")) - 1
        last = first + n // 2 + 2
        if first < 0 or last >= edges.size:
            corrections.append(np.nan)
            continue
        spans = np.diff(edges[first:last + 1])
        if np.any(spans < 0.5 * t_out) or np.any(spans > 1.5 * t_out):
            raise MeasureError(f"an output cycle near {time:.6g} s lies outside half to one and a half periods")
        window_a = edges[first + 2] - edges[first]
        window_b = edges[last] - edges[last - 2]
        corrections.append(window_a - window_b)
    return np.array(corrections)


def step_prediction(times, t_step, size, tau):
    """A step of size through a first-order filter of time constant tau, sampled at times."""
    if not tau > 0 or not np.isfinite(size) or not np.isfinite(t_step):
        raise MeasureError("the filter's time constant must be positive and the step finite")
    elapsed = np.asarray(times, dtype=float) - t_step
    return np.where(elapsed > 0, size * (1.0 - np.exp(-np.clip(elapsed, 0.0, None) / tau)), 0.0)


def tdc_sum_agrees(counted, advanced):
    """True when the summed Δ lies within one count of the summed GRO advance difference, with its sign.
    A sum under one count has no sign to hold."""
    if not np.isfinite(counted) or not np.isfinite(advanced):
        raise MeasureError("the summed Δ and the GRO advance must be finite")
    signed = abs(advanced) < 1.0 or counted * advanced > 0
    return bool(abs(counted - advanced) <= 1.0 and signed)


def gro_advances(t, en, sel, gro, level, ref_edges, lead, stages):
    """GRO phase advance in stage quanta in windows A and B of each reference period: each window's length over
    the GRO period measured inside window A of the same period, times twice the stage count."""
    lengths = window_lengths(t, en, sel, level, ref_edges, lead)
    rises = crossings(t, gro, level, "rise")
    t = np.asarray(t, dtype=float)
    high = np.asarray(en, dtype=float) > level
    advances = np.full(lengths.shape, np.nan)
    for k in range(ref_edges.size - 1):
        inside = rises[(rises >= ref_edges[k] - lead) & (rises < ref_edges[k] + 0.4 * (ref_edges[k + 1] - ref_edges[k]))]
        inside = inside[high[np.clip(np.searchsorted(t, inside), 0, t.size - 1)]]
        if inside.size < 2:
            continue
        period = float(np.median(np.diff(inside)))
        advances[k] = lengths[k] / period * 2 * stages
    return advances


def precharge(v_reset, v_target, t_write, tau):
    """Start of a first-order filter that runs toward v_reset and meets v_target at t_write."""
    if not tau > 0 or not t_write >= 0:
        raise MeasureError("the time constant must be positive and the write time not negative")
    return float(v_reset + (v_target - v_reset) * np.exp(t_write / tau))


def injection_places(t, en, sel, level, injections):
    """Time from the opening of window A to each injection that falls inside it, NaN for one outside."""
    t, en, sel = (np.asarray(x, dtype=float) for x in (t, en, sel))
    if t.ndim != 1 or en.shape != t.shape or sel.shape != t.shape or not np.all(np.isfinite(en)):
        raise MeasureError("time, en and sel must be one-dimensional, finite and of one length")
    opens = crossings(t, en, level, "rise")
    closes = crossings(t, en, level, "fall")
    places = []
    for time in np.asarray(injections, dtype=float):
        before = opens[opens <= time]
        if before.size == 0:
            places.append(np.nan)
            continue
        start = before[-1]
        after = closes[closes > start]
        inside = after.size and time < after[0] and np.interp(time, t, sel) > level
        places.append(time - start if inside else np.nan)
    return np.array(places)


def step_against_trend(values, before, after):
    """Mean of values over the after periods less a least-squares line through the before periods,
    extrapolated to each after period."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the values must be numeric") from None
    if values.ndim != 1:
        raise MeasureError("the values must be one figure a period")

    # check both index ranges
    chosen = []
    for name, indices in (("before", before), ("after", after)):
        try:
            indices = np.asarray(list(indices))
        except TypeError:
            raise MeasureError(f"the {name} periods must be a list or range of indices") from None
        if indices.size and (indices.dtype.kind not in "iu" or indices.ndim != 1):
            raise MeasureError(f"the {name} periods must be whole period indices")
        indices = indices.astype(int)
        if np.any(indices < 0) or np.any(indices >= values.size):
            raise MeasureError(f"the {name} periods lie outside the {values.size} periods")
        if not np.all(np.isfinite(values[indices])):
            raise MeasureError(f"a value in the {name} periods is not finite")
        chosen.append(indices)
    before, after = chosen
    if np.unique(before).size < 3 or after.size == 0:
        raise MeasureError("the trend needs at least three before periods and the step at least one after period")

    # fit the trend, then read the step against it
    slope, offset = np.polyfit(before, values[before], 1)
    return float(np.mean(values[after] - (slope * after + offset)))


def step_alone(stepped, plain, before, after, limit=None):
    """Mean over the after periods of a run with a step less the same run without it, from one start. The two
    must agree within limit (TWIN_BEFORE_LIMIT when None) over the before periods, or the difference holds more
    than the step."""
    limit = TWIN_BEFORE_LIMIT if limit is None else limit
    try:
        stepped, plain = np.asarray(stepped, dtype=float), np.asarray(plain, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the values must be numeric") from None
    if stepped.ndim != 1 or stepped.shape != plain.shape:
        raise MeasureError("the two runs must give one figure a period over the same periods")
    difference = stepped - plain

    # check both index ranges
    chosen = []
    for name, indices in (("before", before), ("after", after)):
        indices = np.asarray(list(indices))
        if indices.size == 0 or indices.dtype.kind not in "iu" or indices.ndim != 1:
            raise MeasureError(f"the {name} periods must be whole period indices, at least one")
        if np.any(indices < 0) or np.any(indices >= difference.size):
            raise MeasureError(f"the {name} periods lie outside the {difference.size} periods")
        if not np.all(np.isfinite(difference[indices])):
            raise MeasureError(f"a value in the {name} periods is not finite")
        chosen.append(indices)
    before, after = chosen
    if np.max(before) >= np.min(after):
        raise MeasureError("the before periods must all come ahead of the after periods")

    # hold the runs equal up to the step
    apart = float(np.max(np.abs(difference[before])))
    if apart > limit:
        raise MeasureError(f"the runs differ by {apart * 1e12:.3g} ps before the step, more than "
                           f"{limit * 1e12:.3g} ps")
    return float(np.mean(difference[after]))


def tone_amplitude(t, v, frequency, start, stop):
    """Peak amplitude of the component of v at frequency over [start, stop], which must hold a whole number of its
    periods: a = (2/T) int v cos(wt) dt and b = (2/T) int v sin(wt) dt, trapezoidal on the simulator's own points,
    so that a constant level and the other harmonics of the window's length drop out."""
    time, value = _waveform(t, v)
    f = _scalar(frequency, "frequency", positive=True)
    low, high = _scalar(start, "start"), _scalar(stop, "stop")
    if high <= low:
        raise MeasureError(f"window [{low:.6g}, {high:.6g}] is empty")
    slack = 1e-9 * (high - low)
    if low < time[0] - slack or high > time[-1] + slack:
        raise MeasureError(f"window [{low:.6g}, {high:.6g}] is outside the data [{time[0]:.6g}, {time[-1]:.6g}]")
    periods = (high - low) * f
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4f} periods of {f:.6g} Hz, it must hold a whole number")

    # the simulator's points inside the window, with both ends interpolated
    inside = (time > low) & (time < high)
    grid = np.concatenate([[low], time[inside], [high]])
    samples = np.concatenate([[np.interp(low, time, value)], value[inside], [np.interp(high, time, value)]])
    phase = 2 * np.pi * f * (grid - low)
    span = high - low
    a = 2 / span * np.trapezoid(samples * np.cos(phase), grid)
    b = 2 / span * np.trapezoid(samples * np.sin(phase), grid)
    return float(np.hypot(a, b))


def edge_delays(edges, ref_edges, limit):
    """Delay from each reference edge to the first of edges after it, which must come within limit."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges must be rising, finite times")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size == 0 or not np.all(np.isfinite(ref_edges)):
        raise MeasureError("the reference edges must be finite times")
    if not limit > 0:
        raise MeasureError("the limit must be positive")
    delays = []
    for ref in ref_edges:
        later = edges[edges > ref]
        if later.size == 0 or later[0] - ref > limit:
            raise MeasureError(f"no edge within {limit * 1e9:.3g} ns after the reference edge at {ref * 1e9:.4f} ns")
        delays.append(later[0] - ref)
    return np.array(delays)


def edge_pattern(edges, t_out, n):
    """The edge pattern that repeats every reference period: each edge's offset from a line through all of them,
    averaged over the periods edge by edge. edges must be whole periods of n output edges."""
    if int(n) != n or n < 2:
        raise MeasureError("n must be a whole number of at least 2")
    n = int(n)
    index, residual = edge_residuals(edges, t_out)
    if residual.size % n or residual.size < 2 * n:
        raise MeasureError(f"{residual.size} edges are not two or more whole periods of {n}")
    if np.any(np.diff(index) != 1):
        raise MeasureError("the edges do not follow one another at the output period")
    return residual.reshape(-1, n).mean(axis=0)


def periodic_djpp(edges, t_out, n):
    """Peak-to-peak of the edge pattern that repeats every reference period."""
    pattern = edge_pattern(edges, t_out, n)
    return float(pattern.max() - pattern.min())


def correction_pattern(n, first, correction):
    """Edge pattern of a ring that runs fast by correction a reference period and is pulled back by the injection:
    each edge comes correction/n earlier than the one before, from edge first, the first after the injection."""
    if int(n) != n or n < 2 or int(first) != first:
        raise MeasureError("the edge count must be a whole number of at least 2 and the first edge a whole index")
    order = (np.arange(int(n)) - int(first)) % int(n)
    shape = -_scalar(correction, "correction") / n * order
    return shape - shape.mean()


def reference_tone(pattern):
    """Peak amplitude of an edge pattern's component at the reference frequency, in the pattern's units."""
    pattern = np.asarray(pattern, dtype=float)
    if pattern.ndim != 1 or pattern.size < 2 or not np.all(np.isfinite(pattern)):
        raise MeasureError("the pattern must be at least two finite offsets")
    turn = np.exp(-2j * np.pi * np.arange(pattern.size) / pattern.size)
    return float(2 * abs(np.sum(pattern * turn)) / pattern.size)


def offset_side(pattern, first, correction):
    """The sign of a frequency offset of correction a period that, added to the pattern, gives the larger reference
    tone, and the tone for each sign. Positive is a faster ring."""
    pattern = np.asarray(pattern, dtype=float)
    tones = {side: reference_tone(pattern + correction_pattern(pattern.size, first, side * correction))
             for side in (1, -1)}
    return (1 if tones[1] >= tones[-1] else -1), tones


def first_after(edges, injections, n):
    """Index within each group of n edges of the first edge after each injection, the most common one."""
    edges = _edges(edges, "output edges")
    injections = np.asarray(injections, dtype=float)
    if injections.ndim != 1 or injections.size == 0 or not np.all(np.isfinite(injections)):
        raise MeasureError("at least one finite injection time is needed")
    index = np.searchsorted(edges, injections, side="right")
    index = index[index < edges.size]
    if index.size == 0:
        raise MeasureError("no output edge follows an injection")
    counts = np.bincount(index % int(n), minlength=int(n))
    return int(np.argmax(counts))


def edge_fraction(injections, edges, t_out):
    """Delay from each injection to the next edge in output periods, the circular mean over the injections.
    The two lock states lie half a period apart."""
    edges = _edges(edges, "output edges")
    injections = np.asarray(injections, dtype=float)
    if injections.ndim != 1 or injections.size == 0 or not np.all(np.isfinite(injections)) or not t_out > 0:
        raise MeasureError("at least one finite injection time and a positive output period are needed")
    index = np.searchsorted(edges, injections, side="right")
    inside = index < edges.size
    if not np.any(inside):
        raise MeasureError("no output edge follows an injection")
    delay = (edges[index[inside]] - injections[inside]) / t_out
    return float(np.angle(np.mean(np.exp(2j * np.pi * delay))) / (2 * np.pi) % 1.0)


def grid_lead(start, period, time):
    """Time from a moment to the next point of a uniform grid, in [0, period)."""
    start = _scalar(start, "grid start")
    period = _scalar(period, "grid period", positive=True)
    time = _scalar(time, "time")
    return float((start - time) % period)


def same_state(fraction, other):
    """True when two injection-to-edge fractions lie nearer each other than a quarter period."""
    gap = abs((fraction - other + 0.5) % 1.0 - 0.5)
    return bool(gap < 0.25)



def _step_inputs(step, step_time, ratio):
    """The step, its time and the edges a period of a twin comparison, checked."""
    size = _scalar(step, "step")
    at = _scalar(step_time, "step time")
    if size == 0:
        raise MeasureError("the phase step must not be zero")
    if int(ratio) != ratio or ratio < 1:
        raise MeasureError("the ratio must be a whole number of edges")
    return size, at, int(ratio)

def twin_settling(base, twin, step_time, step, ratio, share=0.2):
    """Settling after a reference phase step from the output edges of a run with the step (twin) and the same run
    without it (base), which start alike. The last edge whose difference lies more than share of the step from its
    final value (the mean over the last ratio edges) is the last one that the injection has not yet corrected, and the
    settling time runs from the step to the edge after it, the first settled one. Returns the settling time, the time
    to that last unsettled edge, the final difference and the largest difference before the step."""
    base, twin = _edges(base, "base edges"), _edges(twin, "twin edges")
    size, at, ratio = _step_inputs(step, step_time, ratio)

    # pair the edges in order; a pair further apart than half an output period is a slip
    count = min(base.size, twin.size)
    difference = twin[:count] - base[:count]
    t_out = float(np.median(np.diff(base)))
    if np.any(np.abs(difference) >= t_out / 2):
        raise MeasureError("an edge of the twin lies half an output period or more from the same edge of the base run")
    before = base[:count] < at
    if not np.any(before):
        raise MeasureError("no output edge comes before the step")
    if np.count_nonzero(~before) < 2 * ratio:
        raise MeasureError(f"{np.count_nonzero(~before)} edges after the step, at least {2 * ratio} are needed")

    # find the final value, the last edge outside the band around it and the one after it
    final = float(np.mean(difference[count - ratio:count]))
    band = share * abs(size)
    if abs(final - size) > band:
        raise MeasureError(f"the twin ends {final / size:.2f} of the step from the base run, so it has not followed the step")
    last = int(np.flatnonzero(np.abs(difference - final) > band)[-1])
    if last >= count - ratio:
        raise MeasureError("an edge of the last period still lies outside the band, so the twin has not settled")
    return float(twin[last + 1] - at), float(twin[last] - at), final, float(np.max(np.abs(difference[before])))


def vfine_corrections(t, vfine, injections, level, volts_gain):
    """Correction that vfine alone predicts at each injection after the first: the tuning gain times the integral
    of vfine less level since the injection before, in seconds of phase."""
    time, value = _waveform(t, vfine)
    gain = _scalar(volts_gain, "volts_gain")
    injections = _edges(injections, "injections")
    if injections[0] < time[0] or injections[-1] > time[-1]:
        raise MeasureError("an injection lies outside the vfine record")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    held = np.interp(injections, time, area)
    return gain * (np.diff(held) - _scalar(level, "level") * np.diff(injections))


# Settling rule shared by the transistor and model twins: each twin ends TWIN_AFTER periods after its step and
# reads its final value over the last of them
TWIN_AFTER = 2
TWIN_BEFORE_LIMIT = 1e-12


def twin_before_held(before, limit=TWIN_BEFORE_LIMIT):
    """Check that the twin and its base run agree before the step, as two runs of one deck must."""
    value = _scalar(before, "difference before the step")
    if abs(value) > limit:
        raise MeasureError(f"the twin differs from its base run by {value * 1e12:.3g} ps before the step, more than "
                           f"{limit * 1e12:.3g} ps, so the difference is not the step's response alone")
    return value


def effective_beta(base, twin, injections, step_time, step, ratio):
    """Share of a reference phase step that the first injection after it corrects: the median difference of the
    twin less its base run over the ratio edges that follow that injection, divided by the step."""
    base, twin = _edges(base, "base edges"), _edges(twin, "twin edges")
    injections = _edges(injections, "injections")
    size, at, ratio = _step_inputs(step, step_time, ratio)
    later = injections[injections > at]
    if later.size == 0:
        raise MeasureError("no injection follows the step")
    count = min(base.size, twin.size)
    first = int(np.searchsorted(twin[:count], later[0], side="right"))
    if first + ratio > count:
        raise MeasureError(f"the twin holds {count - first} edges after the first injection past the step, "
                           f"{ratio} are needed")
    difference = twin[first:first + ratio] - base[first:first + ratio]
    return float(np.median(difference) / size)


def step_agrees(measured, predicted, commanded, tolerance):
    """True when a code step's measured correction has the sign of the commanded step and lies within tolerance
    of the prediction from the run's own vfine, as a share of it."""
    command = _scalar(commanded, "commanded step")
    if command == 0:
        raise MeasureError("the commanded step must not be zero")
    return bool(ratio_within(measured, predicted, tolerance) and measured * command > 0)


def held_residual(advance_quanta, quantum):
    """Residual that a run held over its spur window, in seconds of correction a period, positive for a ring
    that runs fast: the mean GRO advance of window A over window B times the quantum."""
    advance = _scalar(advance_quanta, "mean advance")
    return advance * _scalar(quantum, "quantum", positive=True)


def residual_stands(residual, side, share):
    """True when a held residual lies at or beyond share on the given side."""
    if side not in (1, -1):
        raise MeasureError(f"the side must be +1 or -1, not {side}")
    return bool(side * _scalar(residual, "residual") >= _scalar(share, "share", positive=True))


def aimed_code(code, advance_quanta, aim_quanta, quanta_per_code):
    """Code at which a run that read advance_quanta at code would read aim_quanta, on its measured gain."""
    gain = _scalar(quanta_per_code, "quanta per code", positive=True)
    return _scalar(code, "code") + (_scalar(aim_quanta, "aim") - _scalar(advance_quanta, "mean advance")) / gain
