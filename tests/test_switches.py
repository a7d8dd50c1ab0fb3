"""Bank switch bench measurements"""

import math

import numpy as np
import pytest

from gabilo import osc, switches
from gabilo.measure import MeasureError


class FakeSetting:
    corner = "tt"
    vdd = 1.8

    def includes(self, kit_cells=()):
        return "* includes"



def plate_wave(mean, amplitude, t):
    return mean + amplitude * np.sin(2 * np.pi * 600e6 * t)


def run_data(levels, gates, t, low=0.25):
    """A run's vectors with each plate's (mean, amplitude), each band bit's level and vlow."""
    data = {"time": t, "v(xring.vlow)": np.full_like(t, low)}
    for plate in switches.PLATES:
        mean, amplitude = levels.get(plate, (0.9, 0.5))
        data[f"v(xring.{plate})"] = plate_wave(mean, amplitude, t)
    for bit in range(4):
        data[f"v(band{bit})"] = np.full_like(t, gates[bit])
    return data


def test_switch_stress_known_values():
    t = np.linspace(0, 5e-9, 2001)
    zero = np.zeros_like(t)
    dg, ds, forward = switches.switch_stress(plate_wave(0.8, 1.0, t), zero, zero)
    assert dg == pytest.approx(1.8, abs=1e-3)
    assert ds == pytest.approx(1.8, abs=1e-3)
    assert forward == pytest.approx(0.2, abs=1e-3)


def test_switch_stress_measures_from_the_source():
    t = np.linspace(0, 5e-9, 2001)
    dg, ds, forward = switches.switch_stress(plate_wave(0.8, 1.0, t), np.zeros_like(t), np.full_like(t, 0.25))
    assert dg == pytest.approx(1.8, abs=1e-3)
    assert ds == pytest.approx(1.55, abs=1e-3)
    assert forward == pytest.approx(0.2, abs=1e-3)


def test_switch_stress_on_switch_reads_the_gate():
    t = np.linspace(0, 5e-9, 2001)
    low = np.full_like(t, 0.25)
    dg, ds, forward = switches.switch_stress(plate_wave(0.25, 0.2, t), np.full_like(t, 1.89), low)
    assert dg == pytest.approx(1.84, abs=1e-3)
    assert ds == pytest.approx(0.2, abs=1e-3)
    assert forward == pytest.approx(-0.05, abs=1e-3)


def test_switch_stress_sign_of_the_forward_bias():
    t = np.linspace(0, 5e-9, 2001)
    zero = np.zeros_like(t)
    above = switches.switch_stress(plate_wave(1.0, 0.5, t), zero, np.full_like(t, 0.3))[2]
    below = switches.switch_stress(plate_wave(-0.1, 0.5, t), zero, np.full_like(t, 0.3))[2]
    source_below = switches.switch_stress(plate_wave(1.0, 0.5, t), zero, np.full_like(t, -0.4))[2]
    assert above == pytest.approx(-0.3, abs=1e-3)
    assert below == pytest.approx(0.6, abs=1e-3)
    assert source_below == pytest.approx(0.4, abs=1e-3)


def test_switch_stress_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="equal"):
        switches.switch_stress(t, t[:10], t)
    with pytest.raises(MeasureError, match="equal"):
        switches.switch_stress(t, t, t[:10])
    with pytest.raises(MeasureError, match="equal"):
        switches.switch_stress([], [], [])
    garbled = np.zeros(11)
    garbled[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        switches.switch_stress(garbled, np.zeros(11), np.zeros(11))
    with pytest.raises(MeasureError, match="non-finite"):
        switches.switch_stress(np.zeros(11), np.zeros(11), garbled)


def test_worst_stress_in_both_orders():
    low, high = (1.2, 1.0, -0.1), (1.5, 1.9, 0.25)
    for first, second in ((low, high), (high, low)):
        volts, at, forward, forward_at = switches.worst_stress({"a": first, "b": second})
        assert volts == pytest.approx(1.9)
        assert forward == pytest.approx(0.25)
        assert at == forward_at == ("a" if first is high else "b")


def test_worst_stress_takes_each_figure_from_its_own_switch():
    volts, at, forward, forward_at = switches.worst_stress({"a": (1.9, 0.1, -0.5), "b": (0.2, 0.9, 0.1)})
    assert (volts, at) == (1.9, "a")
    assert (forward, forward_at) == (0.1, "b")
    with pytest.raises(MeasureError):
        switches.worst_stress({})


def test_bank_stress_finds_the_plate_and_its_gate():
    t = np.linspace(0, 5e-9, 2001)
    data = run_data({"plate_n2_3": (0.85, 1.05), "plate_p1_0": (0.8, 0.3)}, (1.8, 0, 0, 0), t)
    stresses = switches.bank_stress(data, 1e-9, 5e-9)
    assert set(stresses) == set(switches.PLATES)
    assert stresses["plate_n2_3"][0] == pytest.approx(1.9, abs=1e-3)
    assert stresses["plate_n2_3"][1] == pytest.approx(1.9 - 0.25, abs=1e-3)
    assert stresses["plate_p1_0"][0] == pytest.approx(1.8 - 0.5, abs=1e-3)
    volts, at, forward, forward_at = switches.worst_stress(stresses)
    assert (at, forward_at) == ("plate_n2_3", "plate_n2_3")
    assert forward == pytest.approx(0.2, abs=1e-3)


def test_bank_stress_rejects_an_empty_window_or_missing_vector():
    t = np.linspace(0, 5e-9, 2001)
    data = run_data({}, (0, 0, 0, 0), t)
    with pytest.raises(MeasureError, match="window"):
        switches.bank_stress(data, 6e-9, 7e-9)
    del data["v(xring.plate_p3_2)"]
    with pytest.raises(MeasureError, match="plate_p3_2"):
        switches.bank_stress(data, 1e-9, 5e-9)


def test_probes_name_every_plate_and_bit():
    assert len(switches.PLATES) == 32
    assert "plate_p0_0" in switches.PLATES and "plate_n3_3" in switches.PLATES
    assert "v(xring.plate_n2_1)" in switches.PROBES and "v(band3)" in switches.PROBES and "v(xring.vlow)" in switches.PROBES
    text = osc.build_deck(FakeSetting(), [(0, 128, 20e-12, 10e-9)], probes=switches.PROBES)
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert line.split()[2:4] == ["v(p2)", "i(vring)"]
    assert len(line.split()) == 4 + len(switches.PROBES)


def test_forward_duration_after_a_turn_off():
    t = np.linspace(0, 40e-9, 40001)
    change = 10e-9
    decay = np.where(t < change, 0.0, 0.8 * (1 - np.exp(-(t - change) / 4e-9)))
    plates = [decay + 0.9 * np.sin(2 * np.pi * 1e9 * t) * (t >= change), np.zeros_like(t)]
    duration = switches.forward_duration(t, plates, change)
    # the lowest point of the swing, decay - 0.9, stays below -0.3 V until the decay passes 0.6 V
    expected = -4e-9 * math.log(1 - 0.6 / 0.8)
    assert duration == pytest.approx(expected, abs=1e-9)
    assert switches.forward_duration(t, [np.full_like(t, 0.8)], change) == 0.0
    with pytest.raises(MeasureError):
        switches.forward_duration(t, [np.zeros(10)], change)


def test_state_stress_keeps_only_the_bits_in_that_state():
    low, high = (1.8, 0.1, -0.2), (1.9, 0.2, 0.05)
    stresses = {"plate_p0_0": low, "plate_p0_1": high, "plate_n3_3": high}
    kept = switches.state_stress(stresses, 0b0001, True)
    assert kept == {"plate_p0_0": low}
    kept = switches.state_stress(stresses, 0b1010, True, kept)
    assert kept == {"plate_p0_0": low, "plate_p0_1": high, "plate_n3_3": high}
    assert switches.state_stress(stresses, 0b0001, False) == {"plate_p0_1": high, "plate_n3_3": high}
    assert switches.state_stress(stresses, 0b1111, False) == {}


def test_state_stress_keeps_the_worst_of_each_figure_in_both_orders():
    first, second = (1.8, 0.3, -0.2), (1.9, 0.2, 0.05)
    for on, band in ((True, 2), (False, 0)):
        for one, other in ((first, second), (second, first)):
            kept = switches.state_stress({"plate_p2_1": other}, band, on,
                                         switches.state_stress({"plate_p2_1": one}, band, on))
            assert kept["plate_p2_1"] == (1.9, 0.3, 0.05)


def test_settled_runs_put_every_switch_on_and_off():
    for bit in range(4):
        assert any(band >> bit & 1 for band, _ in switches.SETTLED_RUNS)
        assert any(not band >> bit & 1 for band, _ in switches.SETTLED_RUNS)
        assert (1 << bit, 255) in switches.SETTLED_RUNS


def test_whole_periods_of_a_known_ring():
    t = np.linspace(0, 16e-9, 16001)
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * (t - 0.25e-9))
    start, stop = switches.whole_periods(t, ring, 0.9, 4e-9, 16e-9)
    assert start == pytest.approx(4.25e-9, abs=2e-12)
    assert stop == pytest.approx(14.25e-9, abs=2e-12)
    falling = 0.9 - 0.9 * np.sin(2 * np.pi * 500e6 * (t - 0.25e-9))
    assert switches.whole_periods(t, falling, 0.9, 4e-9, 16e-9)[0] == pytest.approx(5.25e-9, abs=2e-12)


def test_whole_periods_refuses_a_slow_or_stopped_ring():
    t = np.linspace(0, 16e-9, 16001)
    slow = 0.9 + 0.9 * np.sin(2 * np.pi * 150e6 * t)
    with pytest.raises(MeasureError, match="periods"):
        switches.whole_periods(t, slow, 0.9, 4e-9, 16e-9)
    with pytest.raises(MeasureError, match="periods"):
        switches.whole_periods(t, np.full_like(t, 1.8), 0.9, 4e-9, 16e-9)
    with pytest.raises(MeasureError):
        switches.whole_periods(t, slow[:100], 0.9, 4e-9, 16e-9)


def test_node_means_over_whole_periods():
    t = np.linspace(0, 14e-9, 14001)
    data = {"time": t, "v(p2)": 0.85 + 0.9 * np.sin(2 * np.pi * 500e6 * t)}
    for k, node in enumerate(switches.NODES):
        if node != "p2":
            data[f"v(xring.{node})"] = 0.8 + 0.01 * k + 0.9 * np.sin(2 * np.pi * 500e6 * t + k)
    means = switches.node_means(data, 0.9, 4e-9, 14e-9)
    assert means["p2"] == pytest.approx(0.85, abs=1e-3)
    assert means["p0"] == pytest.approx(0.80, abs=1e-3)
    assert means["n3"] == pytest.approx(0.87, abs=1e-3)
    del data["v(xring.n1)"]
    with pytest.raises(MeasureError, match="n1"):
        switches.node_means(data, 0.9, 4e-9, 14e-9)


def test_ring_start_splits_pair_zero_only():
    means = {node: 0.84 + 0.001 * k for k, node in enumerate(switches.NODES)}
    start = switches.ring_start(means, 0.1)
    assert start["xring.p0"] == pytest.approx(0.94)
    assert start["xring.n0"] == pytest.approx(0.741)
    assert start["p2"] == pytest.approx(0.844) and start["xring.n3"] == pytest.approx(0.847)
    assert len(start) == 8
    with pytest.raises(MeasureError, match="every node"):
        switches.ring_start({"p0": 0.8})


def test_deck_starts_the_ring_at_its_means():
    start = switches.ring_start({node: 0.85 for node in switches.NODES})
    text = osc.build_deck(FakeSetting(), [(0, 255, 20e-12, 40e-9)], probes=switches.PROBES, start=start)
    assert ".ic v(xring.p0)={vdd}" not in text
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xring.p0)=0.95 " in line and "v(xring.n0)=0.75 " in line and "v(p2)=0.85" in line
    assert text.count(".ic ") == 1


def test_band_changes_release_bits_and_come_back():
    turnoff, up, down = (switches.CHANGES[name] for name in ("turnoff", "mixed_up", "mixed_down"))
    assert turnoff == (15, 0)
    assert up == (7, 8) and down == (8, 7)
    text = osc.build_deck(FakeSetting(), [(up[1], switches.CHANGE_CODE, 20e-12, switches.CHANGE_STOP)],
                          change=(up[0], switches.CHANGE_AT), probes=switches.PROBES)
    assert "Vband3 band3_drive 0 pwl(0 0 1e-08 0 1.01e-08 1.8)" in text
    assert "Vband0 band0_drive 0 pwl(0 1.8 1e-08 1.8 1.01e-08 0)" in text
