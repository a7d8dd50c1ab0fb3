"""Buffer duty bench measurements"""

import math

import numpy as np
import pytest

from gabilo import buffer, ngspice
from gabilo.measure import MeasureError

VDD = 1.8
EDGE = 80e-12


class FakeSetting:
    corner = "tt"
    vdd = VDD

    def includes(self, kit_cells=()):
        return "* includes"


def clock(pieces, start=0.0, low_time=1e-9):
    """A trapezoid clock, each piece (period, duty in %, cycles), with the given high time at VDD / 2."""
    times, values = [0.0, start + low_time], [0.0, 0.0]
    edge_start = start + low_time
    for period, duty, cycles in pieces:
        for _ in range(int(cycles)):
            high = duty / 100 * period
            times += [edge_start + EDGE, edge_start + high, edge_start + high + EDGE]
            values += [VDD, VDD, 0.0]
            edge_start += period
            times.append(edge_start)
            values.append(0.0)

    # close the last cycle with a rising edge
    times.append(edge_start + EDGE)
    values.append(VDD)
    return np.array(times), np.array(values)


# duty and frequency of the last cycles

def test_known_duty_and_frequency():
    print("checking a 47 % clock at 500 MHz")
    t, v = clock([(2e-9, 47.0, 30)])
    duty, earlier, frequency = buffer.cycle_duty(t, v, VDD / 2, t[-1], 10)
    assert duty == pytest.approx(47.0, abs=0.01)
    assert earlier == pytest.approx(47.0, abs=0.01)
    assert frequency == pytest.approx(500e6, rel=1e-6)


def test_complement_reads_the_other_side():
    print("checking that the inverted clock reads 53 %")
    t, v = clock([(2e-9, 47.0, 30)])
    duty, _, _ = buffer.cycle_duty(t, VDD - v, VDD / 2, t[-1], 10)
    assert duty == pytest.approx(53.0, abs=0.01)


def test_later_window_is_the_last():
    print("checking the order of the two windows on a step from 40 % to 45 %")
    t, v = clock([(2.5e-9, 40.0, 12), (2.5e-9, 45.0, 12)])
    duty, earlier, _ = buffer.cycle_duty(t, v, VDD / 2, t[-1], 8)
    assert duty == pytest.approx(45.0, abs=0.01)
    assert earlier == pytest.approx(45.0 - 5.0 * 4 / 8, abs=0.01)


def test_level_is_taken_at_half_supply():
    print("checking that slow unequal edges are read at half the supply")
    times, values = [0.0], [0.0]
    for k in range(6):
        start = 1e-9 + 2e-9 * k
        times += [start, start + 0.4e-9, start + 1.0e-9, start + 1.1e-9]
        values += [0.0, VDD, VDD, 0.0]
    times.append(13e-9)
    values.append(0.0)
    t, v = np.array(times), np.array(values)
    duty, _, frequency = buffer.cycle_duty(t, v, VDD / 2, t[-1], 2)
    assert duty == pytest.approx(42.5, abs=0.01)
    assert frequency == pytest.approx(500e6, rel=1e-6)
    low, _, _ = buffer.cycle_duty(t, v, 0.1 * VDD, t[-1], 2)
    assert low == pytest.approx(52.5, abs=0.01)


def test_earlier_window_of_half_a_period():
    print("checking a 4-cycle earlier window on a step from 40 % to 45 %")
    t, v = clock([(2.5e-9, 40.0, 12), (2.5e-9, 45.0, 10)])
    duty, earlier, frequency = buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=4)
    assert duty == pytest.approx(45.0, abs=0.01)
    assert earlier == pytest.approx(45.0 - 5.0 * 2 / 4, abs=0.01)
    assert frequency == pytest.approx(400e6, rel=1e-6)
    _, earlier, _ = buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=2)
    assert earlier == pytest.approx(45.0, abs=0.01)


def test_earlier_window_counts_in_the_edges_needed():
    print("checking that 12 cycles serve 8 + 4 and not 8 + 5")
    t, v = clock([(2e-9, 50.0, 12)])
    buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=4)
    with pytest.raises(MeasureError, match="13 rising crossings .* 14 are needed"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=5)
    with pytest.raises(MeasureError, match="whole number"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=1.5)
    with pytest.raises(MeasureError, match="whole number"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 8, earlier_cycles=0)


def test_too_few_cycles_fail():
    print("checking that a short record fails")
    t, v = clock([(2e-9, 50.0, 10)])
    with pytest.raises(MeasureError, match="rising crossings"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 8)


def test_glitch_in_a_cycle_fails():
    print("checking that a cycle with two falls fails")
    t, v = clock([(2e-9, 50.0, 30)])
    glitch = 1e-9 + 20 * 2e-9 + 0.5e-9
    at = np.searchsorted(t, glitch)
    t = np.insert(t, at, [glitch, glitch + 10e-12, glitch + 20e-12])
    v = np.insert(v, at, [VDD, 0.0, VDD])
    with pytest.raises(MeasureError, match="not clean"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 10)


def test_missing_cycle_fails():
    print("checking that a clock stuck high for a cycle fails")
    t, v = clock([(2e-9, 50.0, 30)])
    stuck = (t > 41.5e-9) & (t < 43.5e-9)
    v = np.where(stuck, VDD, v)
    with pytest.raises(MeasureError, match="not clean"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 10)


def test_garbled_input_fails():
    print("checking non-finite, empty, reversed and mismatched input")
    t, v = clock([(2e-9, 50.0, 30)])
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        buffer.cycle_duty(t, bad, VDD / 2, t[-1], 4)
    with pytest.raises(MeasureError, match="empty"):
        buffer.cycle_duty([], [], VDD / 2, 1e-9, 4)
    with pytest.raises(MeasureError, match="monotonic"):
        buffer.cycle_duty(t[::-1], v, VDD / 2, t[0], 4)
    with pytest.raises(MeasureError, match="points"):
        buffer.cycle_duty(t, v[:-1], VDD / 2, t[-1], 4)
    with pytest.raises(MeasureError, match="whole number"):
        buffer.cycle_duty(t, v, VDD / 2, t[-1], 2.5)


# worst of the three

@pytest.mark.parametrize("duties, worst", [
    ([47.0, 54.0], 54.0),
    ([54.0, 47.0], 54.0),
    ([52.0, 44.0], 44.0),
    ([44.0, 52.0], 44.0),
    ([49.0, 50.5, 48.0], 48.0),
    ([48.0, 50.5, 49.0], 48.0),
])
def test_worst_duty_in_both_orders(duties, worst):
    print(f"checking the worst of {duties}")
    assert buffer.worst_duty(duties) == worst


def test_worst_duty_refuses_nothing_or_text():
    print("checking that no duty or a garbled duty fails")
    with pytest.raises(MeasureError, match="no duty"):
        buffer.worst_duty([])
    with pytest.raises(MeasureError, match="number"):
        buffer.worst_duty([50.0, "high"])
    with pytest.raises(MeasureError, match="finite"):
        buffer.worst_duty([50.0, float("nan")])


# one segment

def segment_clock(segment, duty, scale=1.0, drift=0.0):
    """A clock over one segment at scale times its target, its duty ramping by drift % over the segment."""
    period = 1e-6 / (segment.mhz * scale)
    count = int(segment.stop / period)
    return clock([(period, duty - drift * (count - k) / count, 1) for k in range(count)], low_time=0.0)


@pytest.mark.parametrize("mhz, duty", [(400, 48.0), (500, 51.5), (600, 46.5)])
def test_segment_gives_its_duty_and_frequency(mhz, duty):
    print(f"checking a {duty} % clock at {mhz} MHz")
    segment = buffer.Segment(mhz, 3, 140)
    t, v = segment_clock(segment, duty)
    found, drift, frequency = buffer.segment_duty(t, v, VDD, segment)
    assert found == pytest.approx(duty, abs=0.02)
    assert drift == pytest.approx(0.0, abs=0.02)
    assert frequency == pytest.approx(mhz * 1e6, rel=1e-4)


def test_unsettled_segment_fails():
    print("checking that a duty still moving by 2 % over the segment fails")
    segment = buffer.Segment(400, 3, 140)
    t, v = segment_clock(segment, 50.0, drift=2.0)
    with pytest.raises(MeasureError, match="not settled"):
        buffer.segment_duty(t, v, VDD, segment)


@pytest.mark.parametrize("scale", [buffer.SLOWEST, 1.0, 1.05])
def test_segment_serves_a_slow_ring(scale):
    print(f"checking each segment with the ring at {scale} times its target")
    for mhz in buffer.TARGETS_MHZ:
        segment = buffer.Segment(mhz, 0, 128)
        t, v = segment_clock(segment, 49.0, scale)
        assert buffer.segment_duty(t, v, VDD, segment)[0] == pytest.approx(49.0, abs=0.02)


def test_segment_holds_the_windows_after_settling():
    print("checking that each segment holds one and a half divider periods of a slow ring after settling")
    for mhz, ratio in zip(buffer.TARGETS_MHZ, (8, 10, 12)):
        segment = buffer.Segment(mhz, 0, 128)
        assert segment.cycles == ratio and segment.earlier_cycles == ratio // 2
        record = segment.stop - buffer.SETTLE - buffer.END_GUARD
        assert record * buffer.SLOWEST * mhz * 1e6 == pytest.approx(1.5 * ratio)
        assert segment.step * mhz * 1e6 == pytest.approx(1 / buffer.STEPS_PER_PERIOD)


# figures of the three targets

def results_of(duties, errors=(0.0, 0.0, 0.0)):
    return {mhz: (buffer.Segment(mhz, band, 100 + band), duty, 0.05, mhz * 1e6 * (1 + error / 100))
            for (mhz, duty, error), band in zip(zip(buffer.TARGETS_MHZ, duties, errors), (9, 5, 2))}


@pytest.mark.parametrize("duties, worst, target", [
    ((48.0, 51.5, 46.5), 46.5, 600),
    ((46.5, 51.5, 48.0), 46.5, 400),
    ((49.0, 53.2, 47.0), 53.2, 500),
])
def test_figures_give_each_duty_and_the_worst_with_its_target(duties, worst, target):
    print(f"checking the figures of {duties}")
    figures = buffer.figures_of(results_of(duties))
    assert figures["duty_pct"] == worst
    assert figures["duty_worst_mhz"] == target
    assert figures["duty_500_pct"] == duties[1]
    assert figures["band_600"] == 2 and figures["code_400"] == 109


@pytest.mark.parametrize("errors, worst", [((0.2, -0.7, 0.4), -0.7), ((-0.7, 0.2, 0.9), 0.9), ((0.3, 0.0, -0.1), 0.3)])
def test_figures_give_the_frequency_error_farthest_out(errors, worst):
    print(f"checking the worst frequency error of {errors}")
    figures = buffer.figures_of(results_of((50.0, 50.0, 50.0), errors))
    assert figures["f_error_worst_pct"] == pytest.approx(worst)
    assert figures["f_500_mhz"] == pytest.approx(500 * (1 + errors[1] / 100))


@pytest.mark.parametrize("error", [1.2, -1.2, 30.0])
def test_ring_off_its_target_fails(error):
    print(f"checking that a ring {error} % off its target fails")
    with pytest.raises(MeasureError, match="off 500 MHz"):
        buffer.figures_of(results_of((50.0, 50.0, 50.0), (0.0, error, 0.0)))


def test_missing_target_fails():
    print("checking that a target without a measurement fails")
    results = results_of((50.0, 50.0, 50.0))
    del results[400]
    with pytest.raises(MeasureError, match="400 MHz"):
        buffer.figures_of(results)


# band and code search

PROBES = [(3, 576.8e6), (9, 394.3e6), (15, 310.1e6)]


def test_band_guess_known_answers():
    print("checking the band guess from three probes")
    band, hz = buffer.band_guess(PROBES, 400e6)
    assert band == 9 and hz == pytest.approx(394.3e6)
    band, hz = buffer.band_guess(PROBES, 500e6)
    assert band == 5
    assert 1 / hz == pytest.approx(1 / 576.8e6 + 2 * (1 / 394.3e6 - 1 / 576.8e6) / 6)
    assert buffer.band_guess(PROBES, 600e6)[0] == 3
    assert buffer.band_guess(PROBES, 330e6)[0] == 13


def test_band_guess_in_either_order_of_equal_distance():
    print("checking that the nearer band in log frequency is taken")
    probes = [(0, 800e6), (15, 200e6)]
    band, hz = buffer.band_guess(probes, 400e6)
    periods = [1 / 800e6 + k * (1 / 200e6 - 1 / 800e6) / 15 for k in range(16)]
    assert band == min(range(16), key=lambda k: abs(math.log(periods[k] * 400e6)))


def test_band_guess_stays_inside_the_bank():
    print("checking that a target beyond every band takes the end band")
    assert buffer.band_guess(PROBES, 3e9)[0] == 0
    assert buffer.band_guess(PROBES, 100e6)[0] == 15


def test_band_guess_refuses_bad_probes():
    print("checking that zero, missing, unordered or rising probes fail")
    for probe in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError, match="positive"):
            buffer.band_guess([(3, 576.8e6), (9, probe)], 400e6)
    with pytest.raises(MeasureError, match="two or more"):
        buffer.band_guess([(9, 394.3e6)], 400e6)
    with pytest.raises(MeasureError, match="rising order"):
        buffer.band_guess([(9, 394.3e6), (3, 576.8e6)], 400e6)
    with pytest.raises(MeasureError, match="does not slow"):
        buffer.band_guess([(3, 394.3e6), (9, 576.8e6)], 400e6)


def ring_model(f_middle, gain):
    """A band's frequency against code, exponential with a given gain around code 128."""
    return lambda code: f_middle * math.exp(gain * (code - 128))


@pytest.mark.parametrize("gain", [0.003, 0.005, 0.0075])
@pytest.mark.parametrize("target", [380e6, 400e6, 430e6])
def test_code_search_converges_from_either_side(gain, target):
    print(f"checking the code search to {target / 1e6:.0f} MHz at a gain of {100 * gain} % a code")
    model = ring_model(405e6, gain)
    tried, code = {}, 128
    for _ in range(4):
        tried[code] = model(code)
        code = buffer.next_code(tried, target)
        if code is None:
            break
    best = min(tried.values(), key=lambda f: abs(f / target - 1))
    assert abs(best / target - 1) <= gain / 2 + 1e-9


def test_code_search_moves_the_right_way():
    print("checking that a fast ring lowers the code and a slow one raises it")
    assert buffer.next_code({128: 420e6}, 400e6) < 128
    assert buffer.next_code({128: 380e6}, 400e6) > 128
    assert buffer.next_code({128: 420e6, 120: 399.0e6, 121: 402e6}, 400e6) is None


def test_local_gain_from_the_nearest_codes():
    print("checking the tuning gain from the two codes nearest the target")
    model = ring_model(400e6, 0.004)
    tried = {code: model(code) for code in (60, 126, 131)}
    assert buffer.local_gain(tried, 400e6) == pytest.approx(0.004)
    assert buffer.local_gain({128: 400e6}, 400e6) == buffer.GAIN_GUESS
    assert buffer.local_gain({128: 400e6, 130: 399e6}, 400e6) == buffer.GAIN_GUESS


def test_gain_of_one_target_carries_to_the_next():
    print("checking that the second and third targets start from the gain the first one showed")
    ring = FakeRing(gain=0.0028)
    buffer.measure_targets(ring)
    assert buffer.local_gain({100: 400e6}, 400e6, 0.0028) == 0.0028
    assert buffer.next_code({128: 380e6}, 400e6, 0.0028) == 128 + round(math.log(400 / 380) / 0.0028)
    assert ring.runs <= 1 + 3 + 1 + 1


def test_code_search_without_a_run_fails():
    with pytest.raises(MeasureError, match="no code"):
        buffer.next_code({}, 400e6)


class FakeRing:
    """A sample's ring: period linear in band, frequency exponential in code, with its own mismatch."""

    corner = "tt"

    class session:
        def cpu_seconds():
            return 0.0

    def __init__(self, skew=1.0, gain=0.0045, step=0.06, f_band6=470e6, duty=49.0, measured_skew=1.0):
        self.skew, self.gain, self.step, self.f_band6 = skew, gain, step, f_band6
        self.duty, self.measured_skew = duty, measured_skew
        self.runs = 0
        self.segments = []

    def f(self, band, code):
        return self.skew * self.f_band6 / (1 + self.step * (band - 6)) * math.exp(self.gain * (code - 128))

    def probe(self, bands):
        self.runs += 1
        return [self.f(band, buffer.PROBE_CODE) for band in bands]

    def attempt(self, segment, aim, tolerance):
        self.runs += 1
        early = self.f(segment.band, segment.code)
        if abs(early / aim - 1) > tolerance:
            return early, None
        self.segments.append((segment.mhz, segment.band, segment.code))
        return early, (self.duty, 0.01, self.measured_skew * early)


@pytest.mark.parametrize("skew", [0.75, 0.9, 1.0, 1.12, 1.4])
def test_search_finds_every_target_on_a_skewed_ring(skew):
    print(f"checking the search on a ring at {skew} times the nominal")
    ring = FakeRing(skew)
    figures = buffer.measure_targets(ring)
    for mhz in buffer.TARGETS_MHZ:
        assert abs(figures[f"f_error_{mhz}_pct"]) <= 100 * buffer.SEARCH_TOLERANCE
        assert 0 < figures[f"code_{mhz}"] < buffer.CODES - 1
        assert ring.f(figures[f"band_{mhz}"], figures[f"code_{mhz}"]) == pytest.approx(1e6 * figures[f"f_{mhz}_mhz"])
    assert ring.runs <= 1 + 3 * 3


def test_search_leaves_a_band_whose_codes_cannot_reach():
    print("checking that a band too slow at code 255 gives way to a faster one")
    ring = FakeRing(gain=0.001, step=0.12)
    target = buffer.Target(400, 9, 200)
    segment, duty, drift, frequency = buffer.measure_target(ring, target)
    assert segment.band == 8 and target.bands_left == buffer.BANDS - 1
    assert abs(frequency / 400e6 - 1) <= buffer.FREQUENCY_LIMIT


def test_search_that_cannot_reach_fails():
    print("checking that a ring far too slow for every band fails")
    ring = FakeRing(skew=0.2)
    with pytest.raises(MeasureError, match="no code of band 0 ran within"):
        buffer.measure_targets(ring)


def test_measurement_off_its_target_searches_on():
    print("checking that a measured ring 1.5 % slow is taken as a search point and run again")
    ring = FakeRing(gain=0.002)
    ring.measured_skew = 0.985
    figures = buffer.measure_targets(ring)
    first, second = ring.segments[:2]
    assert first[0] == second[0] == 400 and second[2] > first[2]
    for mhz in buffer.TARGETS_MHZ:
        assert abs(figures[f"f_error_{mhz}_pct"]) <= 100 * buffer.FREQUENCY_LIMIT


def test_measurement_gives_up_after_its_rounds():
    print("checking that a ring that never meets its target in the measurement fails")
    ring = FakeRing()
    ring.measured_skew = 0.5
    with pytest.raises(MeasureError, match="400 MHz in 8 attempts"):
        buffer.measure_targets(ring)
    assert ring.runs == 1 + buffer.SEARCH_ROUNDS


# deck and session

def test_deck_holds_every_input_as_a_level_and_no_control():
    print("checking the deck's inputs")
    text = buffer.build_deck(FakeSetting())
    for name in buffer.INPUTS:
        assert f"V{name} {name}_drv 0 dc 0.0000" in text
    assert "xsink clk_out 0 0 vddd vddd clk_sink sky130_fd_sc_hd__clkbuf_4" in text
    assert "Cw_clk_out clk_out 0 50f" in text
    assert "Vdda vdda 0 {vdd}" in text and "Vddd vddd 0 {vdd}" in text
    assert ".control" not in text and "\ntran " not in text


def test_ring_start_holds_alternate_nodes_p2_near_its_mean_and_clk_out_low():
    print("checking the start levels at 1.71 V")
    start = buffer.ring_start(1.71)
    assert start.startswith(".ic ")
    assert "v(xring.p0)=1.710" in start and "v(xring.n0)=0.000" in start
    assert f"v(p2)={1.71 * buffer.P2_START:.3f}" in start and "v(clk_out)=0.000" in start


def test_input_levels_set_band_code_and_ratio():
    print("checking the levels of band 5, code 137 at 500 MHz")
    levels = buffer.input_levels(5, 137, 500, VDD)
    assert "alter vband2 dc=1.8000" in levels and "alter vband0 dc=1.8000" in levels
    assert "alter vband3 dc=0.0000" in levels and "alter vband1 dc=0.0000" in levels
    assert "alter vc7 dc=1.8000" in levels and "alter vc3 dc=1.8000" in levels and "alter vc0 dc=1.8000" in levels
    assert "alter vc6 dc=0.0000" in levels
    assert "alter vnsel1 dc=0.0000" in levels and "alter vnsel0 dc=1.8000" in levels
    with pytest.raises(ValueError):
        buffer.input_levels(16, 0, 400, VDD)


TINY = "* tiny\nV1 a 0 dc 1\nR1 a b 1k\nC1 b 0 1p\n.end\n"


def test_session_runs_and_keeps_its_circuit(tmp_path):
    print("checking two runs of one ngspice session, the second stepped at a break")
    with buffer.Session(TINY, tmp_path, "tiny") as session:
        first = session.stepped([([], 5e-9)], 1e-11, "first.txt", ["v(b)"])
        second = session.stepped([(["alter v1 dc=2"], 2e-9), (["alter v1 dc=3"], 5e-9)], 1e-11, "second.txt", ["v(b)"])
        assert session.cpu_seconds() >= 0
    assert buffer.measure.read_wrdata(first, ["v(b)"])["v(b)"][-1] == pytest.approx(1.0, rel=1e-3)
    second = buffer.measure.read_wrdata(second, ["v(b)"])
    assert second["v(b)"][np.searchsorted(second["time"], 1.9e-9)] == pytest.approx(2.0, rel=1e-3)
    assert second["v(b)"][-1] == pytest.approx(3.0 - math.exp(-3), rel=2e-3) and second["time"][-1] == pytest.approx(5e-9)


def test_session_pauses_and_resumes(tmp_path):
    print("checking a transient paused at a break, resumed to its stop, and one dropped")
    with buffer.Session(TINY, tmp_path, "tiny") as session:
        part = session.start(["alter v1 dc=1.5"], 1e-11, 5e-9, 2e-9, "part.txt", ["v(b)"])
        full = session.finish("full.txt", ["v(b)"])
        session.start([], 1e-11, 5e-9, 1e-9, "again.txt", ["v(b)"])
        session.drop()
        after = session.stepped([(["alter v1 dc=0.5"], 3e-9)], 1e-11, "after.txt", ["v(b)"])
    part, full, after = (buffer.measure.read_wrdata(path, ["v(b)"]) for path in (part, full, after))
    assert part["time"][-1] == pytest.approx(2e-9, rel=0.01)
    assert full["time"][-1] == pytest.approx(5e-9) and full["v(b)"][-1] == pytest.approx(1.5, rel=1e-3)
    assert after["time"][-1] == pytest.approx(3e-9) and after["v(b)"][-1] == pytest.approx(0.5, rel=1e-3)


def test_session_error_fails(tmp_path):
    print("checking that an ngspice error in a session fails")
    with pytest.raises(ngspice.SimulationError, match="error"):
        with buffer.Session(TINY, tmp_path, "tiny") as session:
            session.stepped([([], 5e-9)], 1e-11, "wrong.txt", ["v(nowhere)"])


# the bench

def test_missing_environment_fails(monkeypatch, capsys):
    print("checking that the bench fails without the sign-off variables")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert buffer.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def environment(monkeypatch, tmp_path, corner="tt"):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": VDD, "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(buffer.deck, "kit_subcircuits", lambda names: "* kit cells\n")


class FakeSession:
    """Stands in for ngspice: each transient writes a clock from the fake ring at the run's band and code."""

    def __init__(self, text, folder, name, fail=None, garble=False):
        self.folder, self.fail, self.garble = folder, fail, garble
        self.ring = FakeRing(duty=48.3)
        self.paused = None

    def period(self, alters):
        if self.fail:
            raise ngspice.SimulationError(self.fail)
        bits = {line.split()[1][1:]: float(line.split("=")[1]) > VDD / 2 for line in alters}
        band = sum(bits[f"band{k}"] << k for k in range(4))
        code = sum(bits[f"c{k}"] << k for k in range(8))
        return 1 / self.ring.f(band, code)

    def write(self, pieces, data, vectors):
        t, v = clock(pieces, low_time=0.0)
        rows = "\n".join(f"{time:.9e}" + f" {value:.6e}" * len(vectors) for time, value in zip(t, v))
        if self.garble:
            rows = rows.replace("e-", "x-", 1)
        (self.folder / data).write_text(f"time {' '.join(vectors)}\n" + rows + "\n")
        return self.folder / data

    def stepped(self, settings, step, data, vectors):
        pieces, start = [], 0.0
        for alters, until in settings:
            period = self.period(alters)
            pieces.append((period, self.ring.duty, int((until - start) / period)))
            start += pieces[-1][2] * period
        return self.write(pieces, data, vectors)

    def start(self, alters, step, stop, until, data, vectors):
        period = self.period(alters)
        self.paused = (period, stop)
        return self.write([(period, self.ring.duty, int(until / period) + 1)], data, vectors)

    def finish(self, data, vectors):
        period, stop = self.paused
        return self.write([(period, self.ring.duty, int(stop / period) + 1)], data, vectors)

    def drop(self):
        self.paused = None

    def cpu_seconds(self):
        return 0.0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    print("checking that a failed simulation fails the bench")
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(buffer, "Session", lambda *args: FakeSession(*args, fail="timestep too small"))
    assert buffer.main() == 1
    assert "timestep too small" in capsys.readouterr().err


def test_garbled_waveform_exits_non_zero(monkeypatch, tmp_path, capsys):
    print("checking that a garbled waveform file fails the bench")
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(buffer, "Session", lambda *args: FakeSession(*args, garble=True))
    assert buffer.main() == 1
    assert "non-numeric" in capsys.readouterr().err


def test_known_ring_prints_figures(monkeypatch, tmp_path, capsys):
    print("checking the printed figures on a known ring")
    environment(monkeypatch, tmp_path, corner="nokit_corner")
    monkeypatch.setattr(buffer, "Session", FakeSession)
    assert buffer.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["duty_pct"]) == pytest.approx(48.3, abs=0.05)
    for mhz in buffer.TARGETS_MHZ:
        assert abs(float(printed[f"f_error_{mhz}_pct"])) <= 100 * buffer.FREQUENCY_LIMIT
    assert float(printed["cpu_s"]) >= 0 and int(printed["runs"]) >= 4
