"""CHECK count noise estimate"""

# This is an estimate from a Monte Carlo model of the quantised counts, not a
# circuit simulation. It draws FINE's count difference and the CHECK sums of
# the GRO windows with 16 random speed levels 0.3 % apart, and prints the
# rates at which CHECK refuses a working window and passes a window that
# misses the injection, for the derived step against the threshold s × d that
# ctrl uses and against s × 4, and for the fixed 6/16 LSB step against 24.

import numpy

T_REF = 20e-9
PERIODS = 256
SETTLE = 48
LEVELS = 16
LEVEL_STEP = 0.003
TRIALS = 10000
SEED = 20261220

# Gain per LSB (%), lock range (%) and T_g (ps) at each corner and N
CORNERS = {
    "tt": (1115, {8: (0.457, 1.29), 10: (0.424, 1.07), 12: (0.422, 0.90)}),
    "ss_hot": (1479, {8: (0.253, 1.21), 10: (0.280, 1.02), 12: (0.193, 0.82)}),
    "ff_cold": (858, {8: (0.581, 1.31), 10: (0.610, 1.02), 12: (0.70, 0.956)}),
}


def derived(count):
    """Step in 1/16 LSB and the count that ctrl keeps, from a count difference."""
    kept = numpy.clip(count, 3, 15)
    return numpy.clip(66 // (kept + 1), 4, 16), kept


def count_read(cycles, random):
    """A count over 128 periods, read to a whole output cycle from a random start phase."""
    start = random.random(cycles.shape)
    return numpy.floor(start + cycles) - numpy.floor(start)


def check_sums(step, per_lsb, window, random):
    """CHECK sums of Δ in quanta: +s level less -s level, with GRO quantisation and the scramble.

    per_lsb is the advance of window A per LSB in quanta, zero for a window that misses the
    injection. Window B keeps its length, and a residual offset of up to half a quantum is
    left by FINE.
    """
    trials = step.shape[0]
    advance = step / 16.0 * per_lsb
    offset = random.uniform(-0.5, 0.5, trials)
    phase = random.random(trials)
    total = numpy.zeros(trials)
    for sign in (1.0, -1.0):
        for period in range(SETTLE + PERIODS):
            speed = 1.0 + LEVEL_STEP * random.integers(0, LEVELS, trials)
            start = numpy.floor(phase)
            phase = phase + (window + offset + sign * advance) * speed
            middle = numpy.floor(phase)
            phase = phase + window * speed
            end = numpy.floor(phase)
            if period >= SETTLE:
                total += sign * ((middle - start) - (end - middle))
    return total


def main():
    random = numpy.random.default_rng(SEED)
    print(f"estimate from a count Monte Carlo, {TRIALS} CHECKs a point, no circuit", flush=True)
    print("corner  N  d true  s (range)  worst level  levels over 1/3  rms   refused  false pass"
          "  | s x 4: refused  false pass  | 6/16: refused  false pass")
    for corner, (tg_ps, points) in CORNERS.items():
        for ratio, (gain_pct, lock_pct) in points.items():
            gain = gain_pct / 100.0
            cycles = 128.0 * ratio * (1.0 + numpy.zeros(TRIALS))
            difference = count_read(cycles * (1.0 + gain), random) - count_read(cycles, random)
            step, kept = derived(difference.astype(int))
            share = step / 16.0 * gain_pct / lock_pct
            per_lsb = T_REF * gain / (tg_ps * 1e-12 / 10.0)
            window = 2.0 * T_REF / ratio / (tg_ps * 1e-12 / 10.0)
            working = check_sums(step, per_lsb, window, random)
            missed = check_sums(step, 0.0, window, random)
            needed = step * kept
            fixed = numpy.full(TRIALS, 6)
            fixed_working = check_sums(fixed, per_lsb, window, random)
            fixed_missed = check_sums(fixed, 0.0, window, random)
            print(f"{corner:7s} {ratio:2d}  {128 * ratio * gain:6.2f}  {numpy.median(step):4.0f} ({step.min()}-{step.max()})"
                  f"  {share.max():10.3f}  {100 * numpy.mean(share > 1 / 3):13.2f} %  {missed.std():4.1f}"
                  f"  {100 * numpy.mean(working <= needed):6.2f} %  {100 * numpy.mean(missed > needed):6.2f} %"
                  f"  | {100 * numpy.mean(working <= 4 * step):6.2f} %  {100 * numpy.mean(missed > 4 * step):6.2f} %"
                  f"  | {100 * numpy.mean(fixed_working <= 24):6.2f} %  {100 * numpy.mean(fixed_missed > 24):6.2f} %",
                  flush=True)


def low_reads(bias=-1.0):
    """Worst CHECK level when d also reads low by bias counts, as it did with 24 periods of settling in FINE."""
    random = numpy.random.default_rng(SEED + 1)
    print(f"levels with d reading {-bias:.0f} count low as well (estimate)", flush=True)
    for corner, (_, points) in CORNERS.items():
        for ratio, (gain_pct, lock_pct) in points.items():
            cycles = 128.0 * ratio * (1.0 + numpy.zeros(TRIALS))
            difference = count_read(cycles * (1.0 + gain_pct / 100.0), random) - count_read(cycles, random) + bias
            step, _ = derived(numpy.floor(difference).astype(int))
            share = step / 16.0 * gain_pct / lock_pct
            print(f"{corner:7s} {ratio:2d}  s {step.min()}-{step.max()}  worst level {share.max():.3f}"
                  f"  levels over 1/3 {100 * numpy.mean(share > 1 / 3):6.2f} %", flush=True)


if __name__ == "__main__":
    main()
    low_reads()
