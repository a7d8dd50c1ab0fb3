"""Injection bench"""

import math
import sys

from gabilo import analog, deck, measure, ngspice

FINE_RESIDUAL_PCT = 0.1

# Search: two bands at two codes, then up to three secant rounds on the code
SEARCH_BANDS = (0, 4)
SEARCH_CODES = (128, 192)
SEARCH_ROUNDS = 3
SEARCH_TOLERANCE = 0.005


def search(setting):
    """Band and code near each target, from a period model in the band and a secant on the code."""
    corners = [(band, code) for band in SEARCH_BANDS for code in SEARCH_CODES]
    table = dict(zip(corners, analog.free_running(setting, [(8, band, code) for band, code in corners], "search0")))

    # period grows about linearly with the band's capacitance
    def period(band, code):
        low, high = (1 / table[b, code] for b in SEARCH_BANDS)
        return low + (high - low) * (band - SEARCH_BANDS[0]) / (SEARCH_BANDS[1] - SEARCH_BANDS[0])

    # pick the band whose two codes straddle the target most evenly in log period
    picks = {}
    for ratio in analog.RATIOS:
        target = 1 / (ratio * analog.F_REF)
        band = min(range(16), key=lambda b: abs(math.log(target) - 0.5 * sum(math.log(period(b, c)) for c in SEARCH_CODES)))
        low, high = (1 / period(band, code) for code in SEARCH_CODES)
        slope = (high - low) / (SEARCH_CODES[1] - SEARCH_CODES[0])
        code = SEARCH_CODES[0] + (ratio * analog.F_REF - low) / slope
        picks[ratio] = {"band": band, "slope": slope, "code": int(min(255, max(0, round(code)))), "tried": {}}

    # refine the code on measured points
    for round_index in range(SEARCH_ROUNDS):
        pending = [ratio for ratio, pick in picks.items() if pick["code"] not in pick["tried"]]
        if not pending:
            break
        points = [(ratio, picks[ratio]["band"], picks[ratio]["code"]) for ratio in pending]
        for ratio, f in zip(pending, analog.free_running(setting, points, f"search{round_index + 1}")):
            pick = picks[ratio]
            pick["tried"][pick["code"]] = f
            target = ratio * analog.F_REF
            if abs(f / target - 1) <= SEARCH_TOLERANCE:
                continue
            if len(pick["tried"]) >= 2:
                nearest = sorted(pick["tried"].items(), key=lambda item: abs(item[1] - target))[:2]
                (code_a, f_a), (code_b, f_b) = nearest
                if f_b != f_a:
                    pick["slope"] = (f_b - f_a) / (code_b - code_a)
            if pick["slope"] <= 0:
                raise ngspice.SimulationError(f"the code does not tune band {pick['band']} near {target / 1e6:.0f} MHz")
            step = (target - f) / pick["slope"]
            pick["code"] = int(min(255, max(0, pick["code"] + round(step))))

    # keep the nearest point of each
    chosen = {}
    for ratio, pick in picks.items():
        target = ratio * analog.F_REF
        code, f = min(pick["tried"].items(), key=lambda item: abs(item[1] - target))
        if abs(f / target - 1) > analog.ACCEPT_TOLERANCE:
            raise ngspice.SimulationError(f"the search ended {100 * (f / target - 1):+.2f} % off {target / 1e6:.0f} MHz "
                                          f"at band {pick['band']} code {code}")
        chosen[ratio] = {"band": pick["band"], "code": code, "f": f}
    return chosen


def main():
    setting = deck.Setting()
    points = search(setting)
    node_sets = analog.operating_points(setting, [(ratio, point["band"], point["code"]) for ratio, point in points.items()])
    figures = {}
    for (ratio, point), node_set in zip(points.items(), node_sets):
        print(f"injection: N {ratio} at band {point['band']} code {point['code']}, {point['f'] / 1e6:.2f} MHz",
              file=sys.stderr)
        phases, advances = analog.response(setting, ratio, point, node_set)
        beta = analog.loop_gain(phases, advances)
        lock_range = analog.lock_range_pct(advances, ratio)
        figures.update({f"beta_{ratio}": beta, f"lock_range_{ratio}_pct": lock_range,
                        f"lock_margin_{ratio}": lock_range / (3 * FINE_RESIDUAL_PCT),
                        f"advance_max_{ratio}": max(advances), f"retard_max_{ratio}": -min(advances),
                        f"f_free_{ratio}_mhz": point["f"] / 1e6, f"band_{ratio}": point["band"],
                        f"code_{ratio}": point["code"]})
    figures["cpu_minutes"] = deck.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
