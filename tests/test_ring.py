"""Ring core bench"""

import math

import pytest

from gabilo import ring
from gabilo.measure import MeasureError


class FakeSetting:
    corner = "tt"
    vdd = 1.8

    def includes(self, kit_cells=()):
        return "* includes"


def plan(f0=700e6, unit=0.2, fine=1.6):
    """A monotonic band table: band b runs from f0/(1 + unit b) to fine times that, at codes 0 and 255."""
    results = {}
    for band in range(16):
        low = f0 / (1 + unit * band)
        results[(band, 0)], results[(band, 255)] = low, fine * low
    return results


def levels(low=0.6, high=1.25):
    return {(band, code): low if code == 0 else high for band in range(16) for code in (0, 255)}


# bias mirror and ladder

def test_bias_current_read_from_the_print():
    log = "Doing analysis at TEMP = 25\nbias_ua = 2.020000e+01\nNo. of Data Rows : 1\n"
    assert ring.bias_microamps(log) == pytest.approx(20.2)


def test_bias_current_missing_or_failed_fails():
    with pytest.raises(ring.ngspice.SimulationError, match="bias_ua"):
        ring.bias_microamps("No. of Data Rows : 1\n")
    with pytest.raises(ring.ngspice.SimulationError, match="bias_ua"):
        ring.bias_microamps("bias_ua = oops\n")


def test_bias_reference_that_did_not_start_fails():
    for value in ("1.000000e-04", "-2.020000e+01"):
        with pytest.raises(MeasureError, match="did not start"):
            ring.bias_microamps(f"bias_ua = {value}\n")


def test_ladder_volts_ends_and_middle():
    assert ring.ladder_volts(0, 1.8) == 0
    assert ring.ladder_volts(128, 1.8) == pytest.approx(0.9)
    assert ring.ladder_volts(255, 1.8) == pytest.approx(1.8 * 255 / 256)
    assert ring.ladder_volts(64, 1.8) == pytest.approx(ring.ladder_volts(128, 1.8) / 2)


def test_ladder_volts_rejects_bad_codes():
    for code in (-1, 256, 12.5, "255"):
        with pytest.raises(MeasureError, match="code"):
            ring.ladder_volts(code, 1.8)
    with pytest.raises(MeasureError, match="supply"):
        ring.ladder_volts(10, 0)


# windows

def test_timing_holds_enough_periods_of_a_slowed_ring():
    for band in range(16):
        step, start, stop = ring.timing(band)
        assert step == ring.osc.timing(band)[0]
        slowed = ring.osc.SLOWEST_HZ / (1 + ring.osc.BAND_SLOWDOWN * band) / 1.4
        assert (stop - start) * slowed == pytest.approx(3.5)
        assert start * slowed == pytest.approx(1.5)
        assert stop == pytest.approx(1.4 * ring.osc.timing(band)[2])


# deck

def test_deck_sets_band_bits_and_ladder_per_run():
    text = ring.build_deck(FakeSetting(), [(1, 0, 20e-12, 10e-9), (8, 255, 20e-12, 10e-9)])
    assert "Ibias" not in text
    bias, first, second = text.split("destroy all")[:3]
    assert "\nop\n" in bias and "print bias_ua" in bias and "\ntran " not in bias
    assert "alter Vband0 dc = 1.8" in first and "alter Vband3 dc = 0" in first
    assert "alter Vladder dc = 0\n" in first
    assert "alter Vband3 dc = 1.8" in second and "alter Vband0 dc = 0" in second
    assert f"alter Vladder dc = {1.8 * 255 / 256:.6g}" in second
    assert text.count("\ntran ") == 2
    assert "wrdata ring01.txt v(p2) i(vring) v(vfine)" in text


def test_deck_holds_the_ring_alone_with_its_loads():
    text = ring.build_deck(FakeSetting(), [(0, 0, 20e-12, 10e-9)])
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("Xring") or line.startswith("Xbias")]
    assert instances == ["ring_core"]
    for device in ("XRF vfine dac_top", "XCF vfine 0", "XMND vbn_diode", "XMPD vbp_diode", "XCC g1 p2", "XMX1n o1 g1",
                   "XMPC bias_out bias_g vdda", "XR1 0 bias_y 0", "XMS1 bias_g bias_st 0", "Vbias_meter bias_out vbn_diode 0"):
        assert device in text
    assert "Vinj inj_drive 0 0" in text


def test_deck_sets_only_the_port_at_the_start():
    text = ring.build_deck(FakeSetting(), [(0, 0, 20e-12, 10e-9)])
    starts = [line for line in text.splitlines() if line.startswith(".ic")]
    assert starts == [".ic v(p2)={vdd}"]


# figures

def test_figures_known_margin_in_the_searched_band():
    results = plan()
    found = ring.figures(results, levels())
    band = found["band_600"]
    low, high = results[(band, 0)], results[(band, 255)]
    position = (600e6 - low) / (high - low)
    assert found["margin_600_pct"] == pytest.approx(100 * min(position, 1 - position))
    middles = [math.sqrt(results[(b, 0)] * results[(b, 255)]) for b in range(16)]
    assert band == min(range(16), key=lambda b: abs(middles[b] - 600e6))
    assert found["vfine_low_v"] == 0.6 and found["vfine_high_v"] == 1.25


def spaced(position, target=600e6, fine=1.3, spacing=1.4, keep=5):
    """Bands far apart, with the target at a position of band keep's fine range."""
    low = target / (1 + (fine - 1) * position)
    results = {}
    for band in range(16):
        results[(band, 0)] = low * spacing ** (keep - band)
        results[(band, 255)] = fine * results[(band, 0)]
    return results


def test_figures_margin_doubles_from_a_tenth_to_a_fifth():
    tenth = ring.figures(spaced(0.1), levels())
    fifth = ring.figures(spaced(0.2), levels())
    assert tenth["band_600"] == fifth["band_600"] == 5
    assert tenth["margin_600_pct"] == pytest.approx(10.0)
    assert fifth["margin_600_pct"] == pytest.approx(20.0)


def test_figures_take_the_nearer_side_in_both_orders():
    assert ring.figures(spaced(0.1), levels())["margin_600_pct"] == pytest.approx(10.0)
    assert ring.figures(spaced(0.9), levels())["margin_600_pct"] == pytest.approx(10.0)
    assert ring.figures(spaced(0.3), levels())["margin_600_pct"] == pytest.approx(30.0)
    assert ring.figures(spaced(0.7), levels())["margin_600_pct"] == pytest.approx(30.0)


def test_figures_go_negative_outside_the_band():
    below = ring.figures(spaced(-0.05), levels())
    assert below["band_600"] == 5
    assert below["margin_600_pct"] == pytest.approx(-5.0)
    above = ring.figures(spaced(1.05), levels())
    assert above["band_600"] == 5
    assert above["margin_600_pct"] == pytest.approx(-5.0)


def test_figures_swapped_codes_fail():
    results = plan()
    results[(5, 0)], results[(5, 255)] = results[(5, 255)], results[(5, 0)]
    with pytest.raises(MeasureError, match="band 5"):
        ring.figures(results, levels())


def test_figures_missing_runs_fail():
    results = plan()
    del results[(15, 255)]
    with pytest.raises(MeasureError, match="band 15 has no run at code 255"):
        ring.figures(results, levels())
    with pytest.raises(MeasureError, match="vfine"):
        ring.figures(plan(), {})


def test_figures_garbled_frequency_fails():
    results = plan()
    results[(3, 0)] = float("nan")
    with pytest.raises(MeasureError):
        ring.figures(results, levels())
