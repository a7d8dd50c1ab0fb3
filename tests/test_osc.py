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
    text = osc.build_deck(FakeSetting(), [(1, 128)])
    assert "alter Vband0 dc = 1.8" in text
    assert "alter Vband3 dc = 0" in text
    assert "alter Vc7 dc = 1.8" in text
    assert "alter Vc0 dc = 0" in text
    assert text.count("\ntran ") == 1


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
    for band in osc.RUN_BANDS:
        step, start, stop = osc.timing(band)
        period = 1.6 * (1 + 0.21 * band) / 560e6
        assert (stop - start) / period == pytest.approx(3.5)
        fastest = 1.3e9 / (1 + 0.21 * band)
        assert step <= 1 / (50 * fastest)
