"""Oscillator bench measurements"""

import math

import numpy as np
import pytest

from gabilo import deck, osc
from gabilo.measure import MeasureError


class FakeSetting:
    corner = "tt"
    vdd = 1.8

    def includes(self, kit_cells=()):
        return "* includes"


# supply current average

def test_mean_current_square_wave():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t % 2e-9) < 0.5e-9, -4e-3, 0.0)
    assert osc.mean_current(t, i, 2e-9, 10e-9) == pytest.approx(-1e-3, rel=1e-2)


def test_mean_current_ramp_window():
    t = np.linspace(0, 10e-9, 101)
    i = t / 10e-9 * 1e-3
    assert osc.mean_current(t, i, 0, 5e-9) == pytest.approx(0.25e-3, rel=1e-6)
    assert osc.mean_current(t, i, 5e-9, 10e-9) == pytest.approx(0.75e-3, rel=1e-6)


def test_mean_current_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        osc.mean_current(t, np.zeros(11), 0, 2e-9)
    with pytest.raises(MeasureError, match="equal length"):
        osc.mean_current(t, np.zeros(10), 0, 1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        osc.mean_current(t, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(MeasureError, match="empty"):
        osc.mean_current(t, np.zeros(11), 0.5e-9, 0.5e-9)


# code and band bits

def test_bits_most_significant_first():
    assert deck.bits(1, 4) == [0, 0, 0, 1]
    assert deck.bits(8, 4) == [1, 0, 0, 0]
    assert deck.bits(255, 8) == [1] * 8
    with pytest.raises(ValueError):
        deck.bits(16, 4)


def test_deck_drives_band_and_code_bits():
    text = osc.build_deck(FakeSetting(), [(1, 128, 20e-12, 10e-9)])
    assert "alter Vband0 dc = 1.8" in text
    assert "alter Vband3 dc = 0" in text
    assert "alter Vc7 dc = 1.8" in text
    assert "alter Vc0 dc = 0" in text
    assert text.count("\ntran ") == 1


def test_deck_switches_band_bits_at_the_change():
    text = osc.build_deck(FakeSetting(), [(1, 128, 20e-12, 10e-9)], change=(14, 2e-9))
    assert "Vband0 band0_drive 0 pwl(0 0 2e-09 0 2.1e-09 1.8)" in text
    assert "Vband1 band1_drive 0 pwl(0 1.8 2e-09 1.8 2.1e-09 0)" in text
    assert "Vband3 band3_drive 0 pwl(0 1.8 2e-09 1.8 2.1e-09 0)" in text
    assert "alter Vband" not in text
    with pytest.raises(ValueError):
        osc.build_deck(FakeSetting(), [(1, 0, 1e-11, 1e-9), (2, 0, 1e-11, 1e-9)], change=(15, 2e-9))


def test_deck_marks_time_points():
    marks = osc.drift_marks()
    text = osc.build_deck(FakeSetting(), [(1, 0, 1e-10, osc.DRIFT_CHANGE + osc.DRIFT_LATE + 20e-9)], change=(15, osc.DRIFT_CHANGE), marks=marks)
    line = next(line for line in text.splitlines() if line.startswith("Vmark"))
    values = line[line.index("(") + 1:-1].split()
    assert len(values) == 2 * len(marks)
    assert float(values[0]) == pytest.approx(marks[0])
    assert "Vmark" not in osc.build_deck(FakeSetting(), [(1, 0, 1e-10, 1e-8)])


def test_deck_tightens_the_tolerance_only_when_asked():
    plain = osc.build_deck(FakeSetting(), [(1, 128, 20e-12, 10e-9)])
    assert deck.TRANSIENT_OPTIONS + "\n" in plain
    assert "reltol" not in plain
    tight = osc.build_deck(FakeSetting(), [(1, 128, 20e-12, 10e-9)], change=(15, 2e-9), tolerances={"reltol": 1e-4})
    assert deck.TRANSIENT_OPTIONS + " reltol=0.0001\n" in tight
    drift = osc.build_deck(FakeSetting(), [(1, 128, 20e-12, 10e-9)], change=(15, 2e-9), tolerances=osc.DRIFT_TOLERANCES)
    assert deck.TRANSIENT_OPTIONS + " reltol=1e-05 trtol=70\n" in drift
    assert osc.DRIFT_TOLERANCES["reltol"] * osc.DRIFT_TOLERANCES["trtol"] == pytest.approx(1e-4 * 7)


def test_drift_marks_cover_both_windows_finely():
    marks = osc.drift_marks()
    for start in (osc.DRIFT_EARLY, osc.DRIFT_LATE):
        low = osc.DRIFT_CHANGE + start
        inside = marks[(marks >= low) & (marks <= low + osc.DRIFT_WINDOW)]
        assert inside.size >= osc.DRIFT_WINDOW / osc.DRIFT_WINDOW_STEP - 1
        assert np.max(np.diff(inside)) <= osc.DRIFT_WINDOW_STEP * 1.0001
    assert np.all(np.diff(marks) > 0)
    assert not np.any((marks > osc.DRIFT_CHANGE + 40e-9) & (marks < osc.DRIFT_CHANGE + osc.DRIFT_LATE - 5e-9))


# band figures

def test_band_table_and_ratios():
    numbers = (0, 1, 2)
    results = {(0, 0): 600e6, (0, 255): 1000e6, (1, 0): 500e6, (1, 255): 900e6,
               (2, 0): 400e6, (2, 255): 250e6 * 2}
    bands = osc.band_table(results, numbers)
    assert bands[1] == (500e6, 900e6)
    fine, bank, step = osc.ratios(bands, numbers)
    assert fine == pytest.approx(1.25)
    assert bank == pytest.approx(2.0)
    expected = max(math.log(600 / 500) / (0.6 * math.log(1.8)), math.log(500 / 400) / (0.6 * math.log(1.25)))
    assert step == pytest.approx(expected)


def test_ratios_pick_worst_in_both_orders():
    narrow, wide = (500e6, 600e6), (400e6, 800e6)
    assert osc.ratios([narrow, wide], (0, 1))[0] == pytest.approx(1.2)
    assert osc.ratios([wide, narrow], (0, 1))[0] == pytest.approx(1.2)


def test_ratios_skip_steps_across_unrun_bands():
    bands = [(600e6, 1000e6), (500e6, 900e6), (100e6, 200e6)]
    step = osc.ratios(bands, (0, 1, 15))[2]
    assert step == pytest.approx(math.log(600 / 500) / (0.6 * math.log(1.8)))


def test_ratios_reject_a_band_that_does_not_tune():
    with pytest.raises(MeasureError, match="band 4"):
        osc.ratios([(600e6, 900e6), (500e6, 500e6)], (3, 4))


def test_band_table_reports_missing_run():
    with pytest.raises(MeasureError, match="band 1 has no run at code 255"):
        osc.band_table({(0, 0): 1, (0, 255): 2, (1, 0): 1}, (0, 1))


def test_timing_measures_enough_periods():
    for band in osc.BANDS:
        step, start, stop = osc.timing(band)
        slowest = osc.SLOWEST_HZ / (1 + osc.BAND_SLOWDOWN * band)
        assert (stop - start) * slowest == pytest.approx(3.5)
        assert start * slowest == pytest.approx(1.5)
        fastest = osc.FASTEST_HZ / (1 + osc.BAND_SLOWDOWN * band)
        assert step <= 1 / (40 * fastest) * 1.0001


# band search

def plan(f0=600e6, unit=0.2, fine=1.6):
    """A monotonic band plan: band b runs from f0/(1 + unit b) to fine times that."""
    return [(f0 / (1 + unit * b), fine * f0 / (1 + unit * b)) for b in range(16)]


def test_band_search_finds_the_band_around_the_target():
    bands = plan()
    middles = [math.sqrt(low * high) for low, high in bands]
    for target in (400e6, 500e6, 600e6):
        band = osc.band_search(bands, target)
        nearest = min(range(16), key=lambda b: abs(middles[b] - target))
        assert band == nearest
        assert osc.margin_in(bands[band], target) > 15


def test_band_search_keeps_the_nearer_of_two_bands():
    bands = plan()
    middles = [math.sqrt(low * high) for low, high in bands]
    just_below_four = middles[4] * 0.999
    assert osc.band_search(bands, just_below_four) == 4
    just_above_five = middles[5] * 1.001
    assert osc.band_search(bands, just_above_five) == 5


def test_band_search_follows_a_swapped_weight():
    # bits 0 and 3 carry 8 and 1 units: the search ends in a band far from the target
    weights = (8, 2, 4, 1)
    units = [sum(w for k, w in enumerate(weights) if band >> k & 1) for band in range(16)]
    f0, unit, fine = 680e6, 0.19, 1.75
    bands = [(f0 / (1 + unit * u), fine * f0 / (1 + unit * u)) for u in units]
    honest = plan(f0, unit, fine)
    target = 600e6
    right = osc.band_search(honest, target)
    assert osc.margin_in(honest[right], target) > 15
    wrong = osc.band_search(bands, target)
    assert units[wrong] != right
    assert osc.margin_in(bands[wrong], target) < 15


def test_band_search_rejects_bad_tables():
    with pytest.raises(MeasureError, match="16 bands"):
        osc.band_search(plan()[:15], 600e6)
    bands = plan()
    bands[3] = (700e6, 600e6)
    with pytest.raises(MeasureError, match="band 3"):
        osc.band_search(bands, 600e6)
    bands[3] = (float("nan"), 600e6)
    with pytest.raises(MeasureError, match="band 3"):
        osc.band_search(bands, 600e6)
    with pytest.raises(MeasureError, match="positive"):
        osc.band_search(plan(), -1)


def test_margin_in_is_signed_and_takes_the_nearer_side():
    assert osc.margin_in((500e6, 900e6), 600e6) == pytest.approx(25.0)
    assert osc.margin_in((500e6, 900e6), 800e6) == pytest.approx(25.0)
    assert osc.margin_in((500e6, 900e6), 700e6) == pytest.approx(50.0)
    assert osc.margin_in((500e6, 900e6), 450e6) == pytest.approx(-12.5)


# tuning

def test_tuning_code_interpolates_and_stays_inside():
    assert osc.tuning_code((500e6, 755e6), 600e6) == 100
    assert osc.tuning_code((599e6, 900e6), 600e6) == osc.TUNING_SPAN
    assert osc.tuning_code((300e6, 601e6), 600e6) == 255 - osc.TUNING_SPAN
    with pytest.raises(MeasureError):
        osc.tuning_code((600e6, 600e6), 600e6)


def test_percent_per_lsb_sign_and_size():
    assert osc.percent_per_lsb(600e6, 600e6 * math.exp(0.032), 16) == pytest.approx(0.2)
    assert osc.percent_per_lsb(600e6 * math.exp(0.032), 600e6, 16) == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        osc.percent_per_lsb(600e6, 610e6, 0)
    with pytest.raises(MeasureError):
        osc.percent_per_lsb(0, 610e6, 16)


# drift after a band change

def chirp(f_early, f_late, change=2e-9, early=20e-9, late=osc.DRIFT_LATE, step=20e-12):
    """A square-ish wave whose frequency is f_early until the middle of the run, then f_late."""
    t = np.arange(0, change + late + 15e-9, step)
    middle = change + (early + late) / 2
    f = np.where(t < middle, f_early, f_late)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(f[:-1] * np.diff(t))))
    return t, 0.9 + 0.9 * np.sin(phase)


def test_band_drift_known_values_and_sign():
    t, v = chirp(600e6, 600.6e6)
    early, late, drift = osc.band_drift(t, v, 0.9, 2e-9)
    assert early == pytest.approx(600e6, rel=1e-5)
    assert late == pytest.approx(600.6e6, rel=1e-5)
    assert drift == pytest.approx(0.1, rel=0.02)
    t, v = chirp(600.6e6, 600e6)
    assert osc.band_drift(t, v, 0.9, 2e-9)[2] == pytest.approx(-0.1 * 600 / 600.6, rel=0.02)


def test_band_drift_resolves_a_hundredth_of_a_percent():
    t, v = chirp(600e6, 600e6 * 1.0001, step=10e-12)
    assert osc.band_drift(t, v, 0.9, 2e-9)[2] == pytest.approx(0.01, abs=0.002)
    t, v = chirp(600e6, 600e6, step=10e-12)
    assert abs(osc.band_drift(t, v, 0.9, 2e-9)[2]) < 0.001


def test_band_drift_rejects_short_or_garbled_runs():
    t, v = chirp(600e6, 600e6)
    keep = t < osc.DRIFT_LATE / 2
    with pytest.raises(MeasureError):
        osc.band_drift(t[keep], v[keep], 0.9, 2e-9)
    keep = t < 2e-9 + osc.DRIFT_LATE + 5e-9
    with pytest.raises(MeasureError, match="late window"):
        osc.band_drift(t[keep], v[keep], 0.9, 2e-9)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        osc.band_drift(t, garbled, 0.9, 2e-9)
    with pytest.raises(MeasureError):
        osc.band_drift(t, np.zeros_like(t), 0.9, 2e-9)


# start of the band change run

def start_run(pulls, tau=250e-9, f=800e6, stop=50e-9, step=10e-12):
    """The ring from its operating point at t = 0, each line pulled at once and recovering with tau,
    with a ripple at the ring's frequency."""
    t = np.arange(0, stop, step)
    data = {"time": t, "v(p2)": 0.9 + 0.9 * np.sin(2 * np.pi * f * t)}
    for index, (line, pull) in enumerate(pulls.items()):
        settled = 0.5 + 0.2 * index
        data[f"v({line})"] = settled + pull * np.exp(-t / tau) * (t > 0) + 2e-4 * np.sin(2 * np.pi * f * t)
    return data


def test_period_mean_reads_whole_periods():
    t = np.arange(0, 20e-9, 5e-12)
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * t)
    line = 0.7 + 0.01 * np.cos(2 * np.pi * 500e6 * t)
    mean, middle = osc.period_mean(t, ring, 0.9, line, 1e-9, 19e-9)
    assert mean == pytest.approx(0.7, abs=1e-6)
    assert middle == pytest.approx(10e-9, abs=1e-9)
    with pytest.raises(MeasureError, match="fewer than 2 periods"):
        osc.period_mean(t, ring, 0.9, line, 1e-9, 4.5e-9)


def test_start_pull_known_values_and_sign():
    data = start_run({"vfine": -0.6e-3, "vbn": 0.2e-3})
    pull = osc.start_pull(data["time"], data["v(p2)"], 0.9, data["v(vfine)"])
    assert pull == pytest.approx(-0.6e-3, rel=0.01)
    assert osc.start_pull(data["time"], data["v(p2)"], 0.9, data["v(vbn)"]) == pytest.approx(0.2e-3, rel=0.01)


def test_start_pull_counts_the_recovery_before_the_windows():
    fast = start_run({"vfine": -0.6e-3}, tau=100e-9)
    pull = osc.start_pull(fast["time"], fast["v(p2)"], 0.9, fast["v(vfine)"])
    assert pull == pytest.approx(-0.6e-3, rel=0.02)
    window_mean = osc.period_mean(fast["time"], fast["v(p2)"], 0.9, fast["v(vfine)"], *osc.DRIFT_START_WINDOWS[0])[0] - 0.5
    assert abs(window_mean) < 0.95 * abs(pull)


def test_start_pull_rejects_a_run_without_its_operating_point():
    data = start_run({"vfine": -0.6e-3})
    keep = data["time"] > 1e-9
    with pytest.raises(MeasureError, match="operating point"):
        osc.start_pull(data["time"][keep], data["v(p2)"][keep], 0.9, data["v(vfine)"][keep])
    short = data["time"] < 30e-9
    with pytest.raises(MeasureError):
        osc.start_pull(data["time"][short], data["v(p2)"][short], 0.9, data["v(vfine)"][short])
    with pytest.raises(MeasureError):
        osc.start_pull(data["time"], np.zeros_like(data["time"]), 0.9, data["v(vfine)"])


def test_start_levels_raise_each_line_by_its_own_pull():
    data = start_run({"vfine": -0.6e-3, "vbn": -0.2e-3, "vbp": 0.4e-3})
    levels = osc.start_levels(data, 0.9)
    assert set(levels) == {node for nodes in osc.FILTERED_LINES.values() for node in nodes}
    for line, settled, pull in (("vfine", 0.5, -0.6e-3), ("vbn", 0.7, -0.2e-3), ("vbp", 0.9, 0.4e-3)):
        for node in osc.FILTERED_LINES[line]:
            assert levels[node] == pytest.approx(settled - pull, abs=1e-5)
    assert "xdac.xrf.rb" in osc.FILTERED_LINES["vfine"]


def test_start_levels_reject_a_missing_line():
    data = start_run({"vfine": -0.6e-3, "vbn": -0.2e-3})
    with pytest.raises(MeasureError, match="v\\(vbp\\)"):
        osc.start_levels(data, 0.9)


def test_deck_holds_the_start_levels():
    start = {"vfine": 0.9254202, "xdac.xrf.rb": 0.9254202}
    text = osc.build_deck(FakeSetting(), [(2, 128, 1e-10, 1e-7)], change=(15, 2e-8), start=start)
    assert ".ic v(vfine)=0.9254202 v(xdac.xrf.rb)=0.9254202\n" in text
    assert ".ic v(xring.p0)={vdd} v(xring.n0)=0\n" in text
    assert text.count(".ic ") == 1 + 1
    assert osc.build_deck(FakeSetting(), [(2, 128, 1e-10, 1e-7)]).count(".ic ") == 1
