"""Buffer duty bench measurements"""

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


def segments_for(settles=(30e-9, 25e-9, 25e-9)):
    plan, start = [], 0.0
    for mhz, settle in zip(buffer.TARGETS_MHZ, settles):
        segment = buffer.Segment(mhz, 0, start, settle)
        plan.append(segment)
        start = segment.stop
    return plan


def segmented_clock(duties, scale=1.0):
    """The bench's three segments with a fixed duty in each, the ring at scale times each target."""
    pieces = []
    for segment, duty in zip(segments_for(), duties):
        length = segment.stop - segment.start
        count = round(length * segment.mhz * 1e6 * scale)
        pieces.append((length / count, duty, count))
    return clock(pieces, low_time=0.0)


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


# three segments of one run

def test_segments_give_each_duty_and_the_worst():
    print("checking three segments at 48, 51.5 and 46.5 %")
    t, v = segmented_clock([48.0, 51.5, 46.5])
    figures = buffer.measure_segments(t, v, VDD, segments_for())
    assert figures["duty_400_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["duty_500_pct"] == pytest.approx(51.5, abs=0.02)
    assert figures["duty_600_pct"] == pytest.approx(46.5, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(46.5, abs=0.02)
    middle = segments_for()[1]
    length = middle.stop - middle.start
    assert figures["f_500_mhz"] == pytest.approx(1e-6 * round(length * 500e6) / length, rel=1e-6)


def test_unsettled_segment_fails():
    print("checking that a duty still moving at the end fails")
    plan = segments_for()
    pieces = []
    for segment, duty in zip(plan, (48.0, 50.0, 50.0)):
        period = 1e-6 / segment.mhz
        count = int((segment.stop - segment.start) / period)
        if segment.mhz == 400:
            pieces += [(period, duty - 2.0 * (count - k) / count, 1) for k in range(count)]
        else:
            pieces.append((period, duty, count))
    t, v = clock(pieces, low_time=0.0)
    with pytest.raises(MeasureError, match="not settled"):
        buffer.measure_segments(t, v, VDD, plan)


@pytest.mark.parametrize("scale", [buffer.SLOWEST, 1.0, 1.15])
def test_schedule_serves_a_slow_ring(scale):
    print(f"checking the bench's schedule with the ring at {scale} times each target")
    plan = buffer.schedule({400: 0, 500: 0, 600: 0})
    pieces = []
    for segment, duty in zip(plan, (48.0, 51.5, 46.5)):
        length = segment.stop - segment.start
        count = int(length * segment.mhz * 1e6 * scale)
        pieces.append((length / count, duty, count))
    t, v = clock(pieces, low_time=0.0)
    figures = buffer.measure_segments(t, v, VDD, plan)
    assert figures["duty_500_pct"] == pytest.approx(51.5, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(46.5, abs=0.02)


def test_schedule_holds_the_windows_after_settling():
    print("checking that each segment holds one and a half divider periods of a slow ring after settling")
    plan = buffer.schedule({400: 0, 500: 0, 600: 0})
    for segment, settle, ratio in zip(plan, (buffer.FIRST_SETTLE, buffer.NEXT_SETTLE, buffer.NEXT_SETTLE), (8, 10, 12)):
        assert segment.cycles == ratio and segment.earlier_cycles == ratio // 2
        record = segment.stop - segment.start - settle - buffer.END_GUARD
        assert record * buffer.SLOWEST * segment.mhz * 1e6 == pytest.approx(1.5 * ratio)


def test_ring_off_its_target_fails():
    print("checking that a ring 30 % off its target fails")
    t, v = segmented_clock([50.0, 50.0, 50.0], scale=1.3)
    with pytest.raises(MeasureError, match="off 400 MHz"):
        buffer.measure_segments(t, v, VDD, segments_for())


# deck

def test_deck_steps_band_and_ratio_and_holds_the_code():
    print("checking the deck's inputs")
    plan = buffer.schedule({400: 4, 500: 2, 600: 1})
    text = buffer.build_deck(FakeSetting(), 137, plan)
    assert plan[1].start == pytest.approx(buffer.FIRST_SETTLE + 12 / (buffer.SLOWEST * 400e6) + buffer.END_GUARD)
    assert "Vc7 c7_drv 0 dc 1.8000" in text and "Vc0 c0_drv 0 dc 1.8000" in text
    assert "Vc6 c6_drv 0 dc 0.0000" in text
    band2 = next(line for line in text.splitlines() if line.startswith("Vband2 "))
    assert band2.startswith("Vband2 band2_drv 0 pwl(0 1.8000 ")
    assert band2.rstrip(")").endswith("0.0000")
    assert "xsink clk_out 0 0 vddd vddd clk_sink sky130_fd_sc_hd__clkbuf_4" in text
    assert "Cw_clk_out clk_out 0 50f" in text
    assert "Vdda vdda 0 {vdd}" in text and "Vddd vddd 0 {vdd}" in text
    assert text.count("\ntran ") == 1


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


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    print("checking that a failed simulation fails the bench")
    environment(monkeypatch, tmp_path)

    def fail(*args, **kwargs):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(buffer.ngspice, "run", fail)
    assert buffer.main() == 1
    assert "timestep too small" in capsys.readouterr().err


def test_garbled_waveform_exits_non_zero(monkeypatch, tmp_path, capsys):
    print("checking that a garbled waveform file fails the bench")
    environment(monkeypatch, tmp_path)

    def write_garbage(text, folder, name):
        (folder / "duty.txt").write_text("time v(clk_out)\n0 0\n1e-9 oops\n")
        return ""

    monkeypatch.setattr(buffer.ngspice, "run", write_garbage)
    assert buffer.main() == 1
    assert "non-numeric" in capsys.readouterr().err


def test_known_waveform_prints_figures(monkeypatch, tmp_path, capsys):
    print("checking the printed figures on a known waveform")
    environment(monkeypatch, tmp_path)
    t, v = segmented_clock([49.0, 47.5, 50.5])

    def write_clock(text, folder, name):
        rows = "\n".join(f"{time:.6e} {value:.6e}" for time, value in zip(t, v))
        (folder / "duty.txt").write_text("time v(clk_out)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(buffer.ngspice, "run", write_clock)
    monkeypatch.setattr(buffer, "schedule", lambda bands: segments_for())
    assert buffer.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["duty_pct"]) == pytest.approx(47.5, abs=0.02)


def test_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    print("checking that a corner without a table fails")
    environment(monkeypatch, tmp_path, corner="nokit_corner")
    assert buffer.main() == 1
    assert "no band and code table" in capsys.readouterr().err
