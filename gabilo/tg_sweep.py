"""Settled error of the track loop against the GRO period"""

import concurrent.futures
import sys

import numpy as np

from gabilo import model

RATIOS = (8, 10, 12)
FREQUENCY_ERROR = 5e-4
PERIODS = 150
PHASE_ERROR = 0.1
ACQUIRE_PERIODS = 60
MEASURE_PERIODS = 40
ACQUIRE_SHIFT = 3
TRACK_SHIFT = 9


def periods_for(ratio, low=0.9e-9, high=1.2e-9):
    """GRO periods at each crossing T_out/T_g = k/2 in range, beside them, and at the range ends."""
    t_out = model.T_REF / ratio
    points = {low, high}
    for k in range(1, 10):
        crossing = 2 * t_out / k
        if low <= crossing <= high:
            points |= {crossing, crossing * 1.003}
    return sorted(points)


def setup_for(ratio, tg):
    band, code = model.preset_for(ratio * 50e6 * (1 + FREQUENCY_ERROR))
    phase = model.start_phase(band, code, PHASE_ERROR)
    tg_fs = int(round(tg * 1e15))
    name = f"tg_n{ratio}_{tg_fs}"
    setup = {"ratio": ratio, "band": band, "code": code, "pw": 7, "acq_shift": 4,
             "trk_shift": ACQUIRE_SHIFT, "shift_changes": [(ACQUIRE_PERIODS * model.T_REF, TRACK_SHIFT)],
             "phase": phase, "periods": PERIODS, "release": model.release_time(band, code, phase)}
    setup["logic"] = model.build(name, tg_fs, ratio, band, code)
    return name, setup


def settled(events, ratio):
    """Peak-to-peak output phase error and mean natural frequency error over the last periods."""
    refs = events["refs"]
    edges = events["edges"]
    last = len(refs) - 2
    first = last - MEASURE_PERIODS
    if first < ACQUIRE_PERIODS:
        raise model.ModelError("the run is too short to measure the settled error")
    counts = model.cycles(edges, refs, first, last)
    if any(count != ratio for count in counts):
        raise model.ModelError(f"N {ratio}: the ring is not locked over the measured periods")
    rows = events["periods"][first:last]
    if len(rows) != last - first or not (np.all(rows[:, 1] == 7) and np.all(rows[:, 2] == 1)
                                         and np.all(rows[:, 5] == 1)):
        raise model.ModelError(f"N {ratio}: ctrl left TRACK or read a miss over the measured periods")
    times, errors = model.phase_error(edges, refs, model.T_REF / ratio)
    pick = (times > refs[first]) & (times < refs[last])
    return np.ptp(errors[pick]), model.natural_error(edges, refs, ratio, first, last)


def worst(results):
    """Largest settled error at each modulus and overall, from (ratio, tg, djpp, ...) rows."""
    if not results:
        raise model.ModelError("the sweep has no results")
    by_ratio = {}
    for row in results:
        if not np.isfinite(row[2]):
            raise model.ModelError(f"N {row[0]}, T_g {row[1]}: the settled error is not a number")
        by_ratio[row[0]] = max(by_ratio.get(row[0], row[2]), row[2])
    return by_ratio, max(by_ratio.values())


def simulate(ratio, tg):
    name, setup = setup_for(ratio, tg)
    events, cpu = model.run(setup, name)
    djpp, error = settled(events, ratio)
    return ratio, tg, djpp, error, cpu


def main():
    jobs = [(ratio, tg) for ratio in RATIOS for tg in periods_for(ratio)]
    print(f"T_g sweep: {len(jobs)} runs of {PERIODS} periods, acquire shift {ACQUIRE_SHIFT} for"
          f" {ACQUIRE_PERIODS} periods, then track shift {TRACK_SHIFT}", flush=True)
    model.compile_ring()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for result in pool.map(lambda job: simulate(*job), jobs):
            ratio, tg, djpp, error, cpu = result
            t_out = model.T_REF / ratio
            print(f"N {ratio:2d}  T_g {tg * 1e9:.4f} ns  T_out/T_g {t_out / tg:.4f}  DJpp {djpp * 1e12:7.2f} ps"
                  f"  frequency error {error * 100:+.4f} %  CPU {cpu:.1f} s", flush=True)
            results.append(result)

    # print the worst at each modulus
    by_ratio, overall = worst(results)
    for ratio, value in sorted(by_ratio.items()):
        print(f"tg_worst_n{ratio}_ps = {value * 1e12:.3f}")
    print(f"tg_worst_ps = {overall * 1e12:.3f}")
    print(f"tg_cpu_s = {sum(r[4] for r in results):.1f}")
    if overall > 4e-12:
        print("settled error above the 4 ps share of the spur budget", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
