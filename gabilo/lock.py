"""Lock figures of a whole-loop run"""

import numpy as np

from gabilo.measure import MeasureError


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


def window_lengths(t, en, sel, level, ref_edges, lead):
    """Lengths of windows A (sel high) and B (sel low) on the divider's en output, one pair a reference period.
    A window belongs to period k when it opens between ref edge k - lead and ref edge k+1 - lead."""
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
    lengths = []
    for k in range(ref_edges.size - 1):
        chosen = opens[(opens >= ref_edges[k] - lead) & (opens < ref_edges[k + 1] - lead)]
        found = {}
        for start in chosen:
            after = closes[closes > start]
            if after.size == 0:
                continue
            middle = 0.5 * (start + after[0])
            found["A" if np.interp(middle, t, sel) > level else "B"] = after[0] - start
        lengths.append((found.get("A", np.nan), found.get("B", np.nan)))
    return np.array(lengths)
