"""Bank switch bench"""

import resource
import sys

import numpy as np

from gabilo import deck, measure, ngspice, osc

# bank switches: drain on the plate, gate on the band bit, source on vlow, body on vss
NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
PLATES = tuple(f"plate_{node}_{bit}" for node in NODES for bit in range(4))
PROBES = (tuple(f"v(xring.{plate})" for plate in PLATES) + tuple(f"v(band{bit})" for bit in range(4))
          + ("v(xring.vlow)",))

# Settled states. A plate's mean follows its node's start through the MIM unit and returns to vmid only
# with its hold's R C (10 to 16 ns on the extraction), so a ring started from its rails leaves the off plates
# up to 0.8 V away for tens of ns. Each run therefore starts every ring node at its mean, taken from a
# short run, with pair 0 split by KICK to start it, and is read after SETTLED_FROM.
MEANS_RUN = (0, 255)
MEANS_FROM = 4e-9
MEANS_STOP = 14e-9
KICK = 0.1

# Every bit is on in band 15 and off in band 0 at both ends of the code, and each bit is also run alone at
# code 255, the fastest ring with that bit on, where the ripple on its on plates is largest.
SETTLED_RUNS = ((15, 0), (15, 255), (0, 0), (0, 255), (1, 255), (2, 255), (4, 255), (8, 255))
SETTLED_FROM = 30e-9
SETTLED_STOP = 52e-9
SETTLED_PERIODS = 2
STEP = osc.timing(0)[0]

# band changes, printed: every bit released at once, so that every plate starts from vlow, and the mixed
# change from band 7 to band 8 and back
CHANGES = {"turnoff": (15, 0), "mixed_up": (7, 8), "mixed_down": (8, 7)}
CHANGE_CODE = 128
CHANGE_AT = 10e-9
CHANGE_STOP = 40e-9
FORWARD_LEVEL = 0.3


def switch_stress(plate, gate, source):
    """Worst drain-gate voltage, drain-source voltage and junction forward bias of one bank switch.

    Its body is on vss, at 0 V in the bench, so its drain and source junctions are forward biased by
    -v(plate) and -v(source). Both voltages are magnitudes, because the switch is symmetric."""
    waves = [np.asarray(wave, dtype=float) for wave in (plate, gate, source)]
    if any(wave.ndim != 1 or wave.size == 0 or wave.shape != waves[0].shape for wave in waves):
        raise measure.MeasureError("plate, gate and source must be 1-D arrays of equal, non-zero length")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasureError("plate, gate or source holds non-finite values")
    drain, bit, low = waves
    return (float(np.max(np.abs(drain - bit))), float(np.max(np.abs(drain - low))),
            float(max(np.max(-drain), np.max(-low))))


def bank_stress(data, start, stop):
    """switch_stress of every plate over a window of one run, from its wrdata vectors."""
    missing = [name for name in ("time",) + PROBES if name not in data]
    if missing:
        raise measure.MeasureError(f"the run has no vector {', '.join(missing)}")
    time = np.asarray(data["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"window [{start:.6g}, {stop:.6g}] holds fewer than 2 points of the run")
    stresses = {}
    for plate in PLATES:
        stresses[plate] = switch_stress(data[f"v(xring.{plate})"][inside], data[f"v(band{plate[-1]})"][inside],
                                        data["v(xring.vlow)"][inside])
    return stresses


def state_stress(stresses, band, on, worst=None):
    """Stresses of the switches that a band turns on (or off), kept with the worst of earlier runs per switch."""
    worst = dict(worst or {})
    for plate, stress in stresses.items():
        if bool(band >> int(plate[-1]) & 1) == on:
            worst[plate] = tuple(max(old, new) for old, new in zip(worst.get(plate, stress), stress))
    return worst


def worst_stress(stresses):
    """Worst switch voltage (drain-gate or drain-source) and worst forward bias, each with its plate."""
    if not stresses:
        raise measure.MeasureError("no bank switches to compare")
    volts = max(stresses, key=lambda name: max(stresses[name][:2]))
    forward = max(stresses, key=lambda name: stresses[name][2])
    return max(stresses[volts][:2]), volts, stresses[forward][2], forward


def forward_duration(time, plates, change, level=FORWARD_LEVEL):
    """Time from a change to the last sample at which any plate is below -level, 0 if none is."""
    time = np.asarray(time, dtype=float)
    lowest = np.min(np.vstack([np.asarray(plate, dtype=float) for plate in plates]), axis=0)
    if lowest.shape != time.shape or not np.all(np.isfinite(lowest)):
        raise measure.MeasureError("plates and time must be finite and of equal length")
    after = (time >= change) & (lowest < -level)
    return float(time[after][-1] - change) if np.any(after) else 0.0


def whole_periods(t, ring, level, start, stop, periods=SETTLED_PERIODS):
    """First and last rising crossing of the ring inside a window, which must hold at least that many periods."""
    rises = measure.crossings(t, ring, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < periods + 1:
        raise measure.MeasureError(f"the ring completes {max(rises.size - 1, 0)} periods in [{start:.6g}, {stop:.6g}], "
                                   f"at least {periods} are needed")
    return float(rises[0]), float(rises[-1])


def node_name(node):
    return "p2" if node == "p2" else f"xring.{node}"


def node_means(data, level, start, stop):
    """Mean of every ring node over the whole periods of p2 in a window."""
    missing = [f"v({node_name(node)})" for node in NODES if f"v({node_name(node)})" not in data]
    if missing:
        raise measure.MeasureError(f"the run has no vector {', '.join(missing)}")
    return {node: osc.period_mean(data["time"], data["v(p2)"], level, data[f"v({node_name(node)})"], start, stop)[0]
            for node in NODES}


def ring_start(means, kick=KICK):
    """Initial volts of the ring nodes: each at its mean, with pair 0 split by the kick."""
    if set(means) != set(NODES):
        raise measure.MeasureError(f"the ring start needs the mean of every node, got {', '.join(sorted(means))}")
    levels = {node_name(node): float(volts) for node, volts in means.items()}
    levels["xring.p0"] += kick
    levels["xring.n0"] -= kick
    return levels


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def settled(setting):
    """Worst stresses of the on and the off switches over whole periods of every settled run."""
    # measure the mean of every ring node
    probes = tuple(f"v({node_name(node)})" for node in NODES if node != "p2")
    ngspice.run(osc.build_deck(setting, [(*MEANS_RUN, STEP, MEANS_STOP)], "Bank switch bench, node means", "means",
                               probes=probes), setting.folder, "switches_means")
    data = measure.read_wrdata(setting.folder / "means00.txt", ("v(p2)",) + probes)
    start = ring_start(node_means(data, setting.vdd / 2, MEANS_FROM, MEANS_STOP))
    print("switches: ring start " + " ".join(f"{node} {volts:.3f}" for node, volts in start.items()), file=sys.stderr)

    # run every state from there
    runs = [(band, code, osc.timing(band)[0], SETTLED_STOP) for band, code in SETTLED_RUNS]
    print(f"switches: {len(runs)} settled runs at {setting.corner}", file=sys.stderr)
    ngspice.run(osc.build_deck(setting, runs, "Bank switch bench, settled states", "settled", probes=PROBES,
                               start=start), setting.folder, "switches_settled")
    on, off = {}, {}
    for index, (band, code) in enumerate(SETTLED_RUNS):
        data = measure.read_wrdata(setting.folder / f"settled{index:02d}.txt", ("v(p2)",) + PROBES)
        start, stop = whole_periods(data["time"], data["v(p2)"], setting.vdd / 2, SETTLED_FROM, SETTLED_STOP)
        stresses = bank_stress(data, start, stop)
        on = state_stress(stresses, band, True, on)
        off = state_stress(stresses, band, False, off)
        volts, volts_at, forward, forward_at = worst_stress(stresses)
        print(f"switches: band {band:2d} code {code:3d}, {(stop - start) * 1e9:.2f} ns of whole periods: "
              f"{volts:.3f} V at {volts_at}, forward {forward:+.3f} V at {forward_at}", file=sys.stderr)
    return on, off


def band_change(setting, name, before, after):
    """Stresses through a band change, and the time from the change until every plate stays above -FORWARD_LEVEL."""
    print(f"switches: band {before} to band {after} at code {CHANGE_CODE}", file=sys.stderr)
    runs = [(after, CHANGE_CODE, STEP, CHANGE_STOP)]
    ngspice.run(osc.build_deck(setting, runs, f"Bank switch bench, band {before} to {after}", name,
                               (before, CHANGE_AT), probes=PROBES), setting.folder, f"switches_{name}")
    data = measure.read_wrdata(setting.folder / f"{name}00.txt", PROBES)
    stresses = bank_stress(data, CHANGE_AT, CHANGE_STOP)
    plates = [data[f"v(xring.{plate})"] for plate in PLATES]
    return stresses, forward_duration(data["time"], plates, CHANGE_AT)


def table(states):
    rows = [f"{plate:12s} {state:8s} {dg:6.3f} {ds:6.3f} {forward:7.3f}"
            for state, stresses in states.items() for plate, (dg, ds, forward) in stresses.items()]
    return "switch       state    v_dg   v_ds   forward\n" + "\n".join(rows) + "\n"


def main():
    try:
        setting = deck.Setting()
        on, off = settled(setting)
        missing = sorted((set(PLATES) - set(on)) | (set(PLATES) - set(off)))
        if missing:
            raise measure.MeasureError(f"{len(missing)} switches were never both on and off, first {missing[0]}")
        changes = {name: band_change(setting, name, *bands) for name, bands in CHANGES.items()}
        mixed = {f"{plate} {name}": stress for name in ("mixed_up", "mixed_down") for plate, stress in changes[name][0].items()}

        # write every switch in every state
        text = table({"on": on, "off": off} | {name: stresses for name, (stresses, _) in changes.items()})
        (setting.folder / "switches.txt").write_text(text)
        print(text, file=sys.stderr, end="")

        # bind the settled states, print the turn-off beside them
        volts, volts_at, forward, forward_at = worst_stress({f"{plate} {state}": stress for state, stresses
                                                             in (("on", on), ("off", off)) for plate, stress in stresses.items()})
        print(f"switches: worst voltage {volts:.3f} V at {volts_at}, worst forward bias {forward:+.3f} V at {forward_at}",
              file=sys.stderr)
        figures = {"bank_switch_volts": volts, "bank_forward_bias": forward,
                   "on_switch_volts": worst_stress(on)[0], "on_forward_bias": worst_stress(on)[2],
                   "off_switch_volts": worst_stress(off)[0], "off_forward_bias": worst_stress(off)[2],
                   "turnoff_switch_volts": worst_stress(changes["turnoff"][0])[0],
                   "turnoff_forward_bias": worst_stress(changes["turnoff"][0])[2],
                   "turnoff_forward_ns": 1e9 * changes["turnoff"][1],
                   "mixed_switch_volts": worst_stress(mixed)[0], "mixed_forward_bias": worst_stress(mixed)[2],
                   "mixed_forward_ns": 1e9 * max(changes["mixed_up"][1], changes["mixed_down"][1]),
                   "cpu_s": cpu_seconds()}
        print(f"switches: done, {figures['cpu_s']:.0f} CPU seconds", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"usage: python -m gabilo.switches, got {' '.join(sys.argv[1:])}")
    sys.exit(main())
