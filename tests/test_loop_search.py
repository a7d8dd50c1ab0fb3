"""Tests of the loop bench's band and code search"""

import pytest

from gabilo import loop, ngspice


class Ring:
    """A stand-in search: f falls by a fifth a band and rises along the code, with a bend."""

    def __init__(self, f0=850e6, slope=0.0033, bend=0.3):
        self.f0, self.slope, self.bend, self.runs = f0, slope, bend, 0

    def frequency(self, band, code):
        u = code / 255
        return self.f0 / (1 + 0.2 * band) * (1 + self.slope * 255 * (u - 0.5) + self.bend * (u - 0.5) ** 2) / 1.3

    def run(self, points):
        self.runs += len(points)
        return [{"f": self.frequency(band, code)} for band, code in points]


@pytest.mark.parametrize("f0", [700e6, 850e6, 1000e6, 1200e6])
def test_code_brackets_the_target(f0):
    print(f"search: ring at {f0 / 1e6:.0f} MHz in band 0")
    ring = Ring(f0)
    band = loop.find_band(ring)
    code = loop.find_code(ring, band)
    if code is None:
        band += 1 if ring.frequency(band, 128) > loop.F_TARGET else -1
        code = loop.find_code(ring, band)
    assert ring.frequency(band, code) < loop.F_TARGET <= ring.frequency(band, code + 1)
    assert ring.runs <= 10


def test_unreachable_band_returns_none():
    ring = Ring(3000e6)
    assert loop.find_code(ring, 0) is None


def test_flat_tuning_reaches_nothing():
    ring = Ring(850e6, slope=0.0, bend=0.0)
    assert loop.find_code(ring, 9) is None


def test_band_order_reversed_fails():
    class Reversed(Ring):
        def frequency(self, band, code):
            return super().frequency(15 - band, code)

    with pytest.raises(ngspice.SimulationError):
        loop.find_band(Reversed())


def test_start_levels_leave_band_and_code_nodes_to_the_deck():
    print("start from rest: ring pairs kept, ring bias nodes and the DAC left out where the deck moves band and code, "
          "the stage tails and the bank plates left out always")
    rest = {"v(xring.p0)": 1.8, "v(xring.n0)": 0.0, "v(xring.vfp)": 0.62, "v(xring.rn1)": 0.03,
            "v(xdac.xrf.rb)": 0.92, "v(vfine)": 0.92, "v(xbias.g)": 0.78, "v(xring.plate_p0_0)": 1.8}
    held = loop.start_from(rest, levels=True)
    moved = loop.start_from(rest, levels=False)
    assert "v(xring.vfp)=0.62" in held and "v(xring.vfp)" not in moved
    assert "v(xring.rn1)" not in moved and "v(xdac.xrf.rb)" not in moved and "v(vfine)" not in moved
    assert "v(xring.p0)=1.8" in moved and "v(xbias.g)=0.78" in moved
    assert "v(xring.plate_p0_0)" not in held
    tails = loop.start_from(rest | {"v(xring.tn_p0)": 0.02, "v(xring.tp_n3)": 1.86, "v(xring.tnx)": 0.5}, levels=True)
    assert "v(xring.tn_p0)" not in tails and "v(xring.tp_n3)" not in tails and "v(xring.tnx)=0.5" in tails
    skipped = loop.start_from(rest, skip=list(loop.DAC_FILTER_NODES))
    assert "v(vfine)" not in skipped and "v(xdac.xrf.rb)" not in skipped and "v(xring.vfp)=0.62" in skipped


class Made:
    """A stand-in search holding made runs by (band, code); new runs are counted."""

    def __init__(self, codes, band=6):
        self.found = {(band, code): {"code": code, "f": 600e6 + 2e6 * (code - 124)} for code in codes}
        self.fresh = []

    def run(self, points):
        self.fresh += points
        return [{"code": code, "f": 600e6 + 2e6 * (code - 124)} for _, code in points]


def test_gain_point_reuses_the_farthest_made_run_in_reach():
    print("gain point: codes 120 and 128 made around 124, 128 taken, nothing run")
    search = Made([120, 124, 125, 128, 129 + 20])
    assert loop.gain_point(search, 6, 124)["code"] == 128
    assert search.fresh == []


def test_gain_point_takes_a_run_below_when_none_above():
    search = Made([117, 124, 125])
    assert loop.gain_point(search, 6, 124)["code"] == 117
    assert search.fresh == []


def test_gain_point_ignores_other_bands_and_near_codes():
    print("gain point: only the bracket and another band made, so a new run five codes up")
    search = Made([124, 125, 126])
    search.found[(5, 130)] = {"code": 130, "f": 1.0}
    assert loop.gain_point(search, 6, 124)["code"] == 124 + loop.GAIN_SPAN
    assert search.fresh == [(6, 124 + loop.GAIN_SPAN)]
