"""Tests of the noise budget's measurements"""

import math

import numpy as np
import pytest

from gabilo import ngspice, noise
from gabilo.measure import MeasureError

F_CARRIER = 600e6
T_OUT = 1 / F_CARRIER


def flat_jitter_ps(level_dbc, low=10e3, high=25e6, carrier=F_CARRIER):
    return 1e12 * math.sqrt(2 * 10 ** (level_dbc / 10) * (high - low)) / (2 * math.pi * carrier)


# Jitter integral

def test_flat_phase_noise_gives_the_known_jitter():
    print("flat -100 dBc/Hz from 10 kHz to 25 MHz at 600 MHz")
    f = np.array([1e3, 1e8])
    assert noise.jitter_ps(f, [-100.0, -100.0], F_CARRIER) == pytest.approx(18.75, abs=0.01)
    assert noise.jitter_ps(f, [-100.0, -100.0], F_CARRIER) == pytest.approx(flat_jitter_ps(-100), rel=1e-6)


def test_jitter_counts_both_sidebands_and_the_carrier():
    f = np.array([1e3, 1e8])
    single = 1e12 * math.sqrt(1e-10 * (25e6 - 10e3)) / (2 * math.pi * F_CARRIER)
    found = noise.jitter_ps(f, [-100.0, -100.0], F_CARRIER)
    assert found == pytest.approx(math.sqrt(2) * single, rel=1e-6)
    assert noise.jitter_ps(f, [-100.0, -100.0], 2 * F_CARRIER) == pytest.approx(found / 2, rel=1e-6)
    assert noise.jitter_ps(f, [-97.0, -97.0], F_CARRIER) == pytest.approx(found * 10 ** 0.15, rel=1e-6)


def test_jitter_of_a_sloped_phase_noise():
    print("-80 dBc/Hz at 10 kHz falling 20 dB a decade")
    f = np.geomspace(1e3, 1e8, 6)
    level = -80 - 20 * np.log10(f / 1e4)
    variance = 2 * 1e-8 * 1e8 * (1 / 10e3 - 1 / 25e6)
    expected = 1e12 * math.sqrt(variance) / (2 * math.pi * F_CARRIER)
    assert noise.jitter_ps(f, level, F_CARRIER) == pytest.approx(expected, rel=2e-3)


def test_jitter_refuses_a_band_outside_the_data():
    with pytest.raises(MeasureError, match="outside the data"):
        noise.jitter_ps([1e5, 1e8], [-100, -100], F_CARRIER)
    with pytest.raises(MeasureError, match="outside the data"):
        noise.jitter_ps([1e3, 1e7], [-100, -100], F_CARRIER)


def test_jitter_refuses_garbled_input():
    with pytest.raises(MeasureError, match="non-finite"):
        noise.jitter_ps([1e3, 1e5, 1e8], [-100, float("nan"), -100], F_CARRIER)
    with pytest.raises(MeasureError, match="increasing"):
        noise.jitter_ps([1e8, 1e3], [-100, -100], F_CARRIER)
    with pytest.raises(MeasureError, match="frequencies but"):
        noise.jitter_ps([1e3, 1e5, 1e8], [-100, -100], F_CARRIER)
    with pytest.raises(MeasureError):
        noise.jitter_ps([], [], F_CARRIER)
    with pytest.raises(MeasureError, match="f_carrier"):
        noise.jitter_ps([1e3, 1e8], [-100, -100], 0)


# Impulse sensitivity from kicks

def sensitivity(phase):
    """A ring-like sensitivity in rad/C: positive at the rising edge, negative and smaller at the falling one."""
    return 8e12 * np.exp(-((phase - 0.95 + 0.5) % 1 - 0.5) ** 2 / 0.004) \
        - 5e12 * np.exp(-((phase - 0.45 + 0.5) % 1 - 0.5) ** 2 / 0.004)


def kicked_ring(charges, period=T_OUT, kicks=24, spacing=1.5, drift=0.0):
    """Crossings of four pairs in both directions, each kick moving every later crossing by its step."""
    times = 3e-9 + 2 * period + np.arange(kicks) * (spacing + 1 / kicks) * period
    phase = ((times - 1e-9) / period) % 1.0
    advances = sensitivity(phase) * charges
    crossings = {}
    for k, (pair, edge) in enumerate((p, e) for p in range(4) for e in ("rise", "fall")):
        offset = 1e-9 + k * period / 8
        n = np.arange(int((times[-1] + 3 * period - offset) / period))
        t = offset + n * period + drift * n ** 2
        shift = np.array([np.sum(advances[times < time]) for time in t])
        crossings[f"p{pair} {edge}"] = t - shift * period / (2 * math.pi)
    return crossings, times, phase


def test_kick_response_recovers_a_known_sensitivity():
    print("24 kicks of 2 fC on a synthetic ring")
    charges = np.full(24, 2e-15)
    crossings, times, phase = kicked_ring(charges)
    found_phase, found, period = noise.kick_response(crossings, times, charges)
    assert period == pytest.approx(T_OUT, rel=1e-9)
    assert found_phase == pytest.approx(phase, abs=1e-6)
    assert found == pytest.approx(sensitivity(phase), abs=1e-3 * 8e12)


def test_kick_response_follows_the_sign_of_the_charge():
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -2e-15)
    crossings, times, phase = kicked_ring(charges)
    _, found, _ = noise.kick_response(crossings, times, charges)
    assert found == pytest.approx(sensitivity(phase), abs=1e-3 * 8e12)
    _, doubled, _ = noise.kick_response(crossings, times, 0.5 * charges)
    assert doubled == pytest.approx(2 * sensitivity(phase), abs=2e-3 * 8e12)


def test_kick_response_ignores_a_slow_drift():
    charges = np.full(24, 2e-15)
    crossings, times, phase = kicked_ring(charges, drift=1e-17)
    _, found, _ = noise.kick_response(crossings, times, charges)
    assert found == pytest.approx(sensitivity(phase), abs=5e-3 * 8e12)


def test_an_advance_is_positive():
    charges = np.full(24, 2e-15)
    crossings, times, phase = kicked_ring(charges)
    _, found, _ = noise.kick_response(crossings, times, charges)
    rising = np.argmin(np.abs(phase - 0.95))
    falling = np.argmin(np.abs(phase - 0.45))
    assert found[rising] > 0 > found[falling]


def test_kick_response_refuses_bad_input():
    charges = np.full(24, 2e-15)
    crossings, times, _ = kicked_ring(charges)
    with pytest.raises(MeasureError, match="kicks but"):
        noise.kick_response(crossings, times, charges[:-1])
    with pytest.raises(MeasureError, match="zero charge"):
        noise.kick_response(crossings, times, np.zeros(24))
    with pytest.raises(MeasureError, match="no crossings"):
        noise.kick_response({}, times, charges)
    with pytest.raises(MeasureError, match="side"):
        noise.kick_response(crossings, times + 1e-6, charges)
    broken = dict(crossings)
    broken["p0 rise"] = np.delete(broken["p0 rise"], 10)
    with pytest.raises(MeasureError, match="skip"):
        noise.kick_response(broken, times, charges)
    broken["p0 rise"] = np.array([1e-9, float("nan"), 3e-9, 4e-9])
    with pytest.raises(MeasureError, match="non-finite"):
        noise.kick_response(broken, times, charges)


# Free-running coefficients

def test_white_coefficient_of_a_constant_sensitivity():
    isf = np.full((8, 16), 3e12)
    thermal = np.full((8, 16), 2e-24)
    flicker = np.zeros((8, 2, 16, 3))
    white, flicker_sum = noise.ring_coefficients(isf, thermal, flicker)
    assert white == pytest.approx(8 * 9e24 * 2e-24, rel=1e-12)
    assert flicker_sum == pytest.approx(np.zeros(3))


def test_flicker_of_devices_on_opposite_edges_does_not_cancel():
    print("pull-up noise at the rising edge, pull-down noise at the falling edge")
    phase = np.arange(16) / 16
    isf = np.where(phase < 0.5, 1e12, -1e12)[None, :]
    up = np.where(phase < 0.5, 1e-24, 0.0)
    down = np.where(phase < 0.5, 0.0, 1e-24)
    flicker = np.stack([up, down])[None, :, :, None]
    _, found = noise.ring_coefficients(isf, up[None, :] + down[None, :], flicker)
    each = (1e12 * 0.5 * 1e-12) ** 2
    assert found[0] == pytest.approx(2 * each, rel=1e-12)
    one_source = np.stack([up + down, np.zeros(16)])[None, :, :, None]
    _, cancelled = noise.ring_coefficients(isf, up[None, :] + down[None, :], one_source)
    assert cancelled[0] == pytest.approx(0.0, abs=1e-9 * each)


def test_coefficients_refuse_bad_input():
    isf = np.ones((8, 16))
    with pytest.raises(MeasureError, match="shapes"):
        noise.ring_coefficients(isf, np.ones((8, 15)), np.ones((8, 1, 16, 2)))
    with pytest.raises(MeasureError, match="negative"):
        noise.ring_coefficients(isf, -np.ones((8, 16)), np.ones((8, 1, 16, 2)))
    with pytest.raises(MeasureError, match="negative or not finite"):
        noise.ring_coefficients(isf, np.ones((8, 16)), np.full((8, 1, 16, 2), np.nan))


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.0, 0.95], [0.1, 0.9], [1.0, 3.0]) == pytest.approx([2.0, 2.5])


# Injection and loops

def test_injection_passes_the_reference_at_low_frequency():
    for beta in (1.0, 0.4):
        assert abs(noise.injection_transfer(1.0, beta)) == pytest.approx(1.0, abs=1e-6)


def test_full_injection_leaves_the_phase_gathered_in_half_a_period():
    f = np.array([10e3, 100e3])
    left = np.abs(1 - noise.injection_transfer(f, 1.0)) ** 2
    assert left == pytest.approx((math.pi * f / 50e6) ** 2, rel=1e-3)


def test_weaker_injection_suppresses_less():
    f = np.array([1e6])
    strong = np.abs(1 - noise.injection_transfer(f, 1.0)) ** 2
    weak = np.abs(1 - noise.injection_transfer(f, 0.2)) ** 2
    assert weak > 20 * strong
    bandwidth = -50e6 * math.log(1 - 0.2) / (2 * math.pi)
    assert np.abs(1 - noise.injection_transfer([bandwidth], 0.2)) ** 2 == pytest.approx(0.5, rel=0.05)


def test_injection_refuses_an_unstable_beta():
    with pytest.raises(MeasureError):
        noise.injection_transfer(1e6, 0.0)
    with pytest.raises(MeasureError, match="unstable"):
        noise.injection_transfer(1e6, 2.5)


def test_tracking_noise_integrates_to_the_formula():
    print("TDC quantisation through a 5 kHz first-order loop over all frequencies")
    f = np.geomspace(1, 1e12, 20001)
    variance = np.trapezoid(noise.tracking_noise(f), f)
    timing = math.sqrt(variance) / (2 * math.pi * F_CARRIER)
    expected = 101e-12 / math.sqrt(12) * math.sqrt(math.pi * 5e3 / 50e6)
    assert timing == pytest.approx(expected, rel=1e-3)


def test_reference_is_multiplied_by_n_squared():
    single = noise.reference_noise([1e6], ratio=1)
    assert noise.reference_noise([1e6]) == pytest.approx(144 * single, rel=1e-12)
    assert noise.dbc(single) == pytest.approx([-155.0], abs=1e-9)


def test_power_law_interpolation_extends_the_end_slopes():
    f = [1e4, 1e5, 1e6]
    value = [1e-10, 1e-11, 1e-12]
    assert noise.log_interpolate([1e3, 3e5, 1e7], f, value) == pytest.approx([1e-9, 1e-10 / 30 ** 1, 1e-13], rel=1e-9)


# Noise files from ngspice

def test_read_noise_needs_its_file(tmp_path):
    devices = [("xmn_p0", "sky130_fd_pr__nfet_01v8", ["p0", "n3", "tn_p0", "vss"])]
    with pytest.raises(MeasureError, match="not found"):
        noise.read_noise(tmp_path / "missing.txt", "xring", ["xmn_p0"], devices)


def test_read_noise_splits_thermal_and_flicker(tmp_path):
    base = "noise1.onoise.m.xring.xmn_p0.msky130_fd_pr__nfet_01v8"
    path = tmp_path / "frozen.txt"
    path.write_text(f" frequency {base} {base}.1overf\n 1e4 5e-12 4e-12\n 1e8 5e-13 3e-13\n")
    devices = [("xmn_p0", "sky130_fd_pr__nfet_01v8", ["p0", "n3", "tn_p0", "vss"])]
    frequency, thermal, flicker = noise.read_noise(path, "xring", ["xmn_p0"], devices)
    assert frequency == pytest.approx([1e4, 1e8])
    assert thermal[0] == pytest.approx([9e-24, 16e-26], rel=1e-9)
    assert flicker[0] == pytest.approx([16e-24, 9e-26], rel=1e-9)


def test_read_noise_refuses_flicker_above_the_total(tmp_path):
    base = "noise1.onoise.m.xring.xmn_p0.msky130_fd_pr__nfet_01v8"
    path = tmp_path / "frozen.txt"
    path.write_text(f" frequency {base} {base}.1overf\n 1e4 4e-12 5e-12\n 1e8 5e-13 3e-13\n")
    devices = [("xmn_p0", "sky130_fd_pr__nfet_01v8", ["p0", "n3", "tn_p0", "vss"])]
    with pytest.raises(MeasureError, match="exceeds"):
        noise.read_noise(path, "xring", ["xmn_p0"], devices)


def test_node_devices_follow_the_starved_rails():
    devices = [
        ("xmp_p0", "sky130_fd_pr__pfet_01v8", ["p0", "n3", "tp_p0", "vdda"]),
        ("xmn_p0", "sky130_fd_pr__nfet_01v8", ["p0", "n3", "tn_p0", "vss"]),
        ("xmnb_p0", "sky130_fd_pr__nfet_01v8", ["tn_p0", "vbn", "vss", "vss"]),
        ("xcb_p0_0", "sky130_fd_pr__cap_mim_m3_1", ["p0", "bx_p0_0"]),
        ("xmsw_p0_0", "sky130_fd_pr__nfet_01v8", ["bx_p0_0", "band0", "vss", "vss"]),
        ("xmn_p1", "sky130_fd_pr__nfet_01v8", ["p1", "p0", "tn_p1", "vss"]),
    ]
    found = noise.node_devices(devices, "p0", {"vdda", "vss", "p1", "n3", "vbn", "band0"})
    assert sorted(found) == ["xmn_p0", "xmnb_p0", "xmp_p0", "xmsw_p0_0"]


def simulated_locked_phase(beta, periods=4096, steps=32, seed=5):
    """Time-domain ring phase with white frequency noise of 1 Hz^2/Hz, pulled by beta at every reference edge."""
    rng = np.random.default_rng(seed)
    dt = 1 / 50e6 / steps
    frequency = rng.normal(0.0, math.sqrt(1.0 / 2 / dt), periods * steps)
    free = 2 * math.pi * np.cumsum(frequency) * dt
    correction = np.zeros_like(free)
    held = 0.0
    for k in range(periods):
        start = k * steps
        held += beta * (free[start] - held)
        correction[start:start + steps] = held
    return free - correction, 1 / dt


@pytest.mark.parametrize("beta", [1.0, 0.3])
def test_locked_noise_matches_a_time_domain_loop(beta):
    print(f"time-domain injection loop at beta {beta}")
    from scipy import signal
    phase, rate = simulated_locked_phase(beta)
    f, density = signal.welch(phase, fs=rate, nperseg=2 ** 14, detrend="linear")
    inside = (f > 0.5e6) & (f < 12e6)
    model = noise.locked_noise(f[inside], lambda x: 1.0 / np.maximum(x, 1.0) ** 2, beta)
    assert np.median(density[inside] / model) == pytest.approx(1.0, abs=0.1)


# Plot input

def test_plot_refuses_a_missing_or_garbled_spectra_file(tmp_path):
    from gabilo import noise_plot
    with pytest.raises(SystemExit, match="not found"):
        noise_plot.read_spectra(tmp_path / "missing.txt")
    path = tmp_path / "noise_spectra.txt"
    path.write_text("# jitter_ps total=1.0\nfrequency total ring\n1e3 -100 -110\n1e4 -110\n")
    with pytest.raises((SystemExit, ValueError)):
        noise_plot.read_spectra(path)


def test_plot_reads_its_figures(tmp_path):
    from gabilo import noise_plot
    path = tmp_path / "noise_spectra.txt"
    path.write_text("# run test\n# jitter_ps total=1.5 ring=0.5\nfrequency total ring\n1e3 -100 -110\n1e4 -110 -120\n")
    notes, jitter, columns = noise_plot.read_spectra(path)
    assert jitter == {"total": 1.5, "ring": 0.5}
    assert columns["ring"] == pytest.approx([-110, -120])
    assert "run test" in notes


# Free-running deck

def test_bias_nudges_sit_in_series_with_the_filtered_lines(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt divider vdda vss clk_out\n"
                       "Xgate a clk_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    text = noise.free_running_deck(noise.deck.Setting(), {"band": 1, "code": 140}, 1 / 600e6)
    lines = text.splitlines()

    # check the wiring of every nudge
    assert "xbias vdda 0 vbp_bias vbn_bias bias" in lines
    assert "xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core" in lines
    assert "Vnudge0 vbn vbn_bias dc 0" in lines
    assert "Vnudge1 vbp vbp_bias dc 0" in lines
    assert "Inudge2 0 vfine dc 0" in lines
    assert "Inudge3 0 xring.vfp dc 0" in lines

    # check that each nudge run moves its own node alone, vbn up and vbp down by a few mV
    first = lines.index("alter Vnudge0 dc=4.0000e-03")
    assert lines[first + 1:first + 4] == ["alter Vnudge1 dc=0.0000e+00", "alter Inudge2 dc=0.0000e+00",
                                          "alter Inudge3 dc=0.0000e+00"]
    assert "alter Vnudge1 dc=-4.0000e-03" in lines
    assert "alter Inudge2 dc=3.0000e-07" in lines


# devices found by net, as an extraction renumbers them

EXTRACTED = """* extracted ring core
.subckt ring_core vdda vss inj vfine p2
X291 p0 inj n0 vss sky130_fd_pr__nfet_01v8 ad=1.9 pd=14 as=1.9 ps=14 w=6.75 l=0.15
X358 n0 inj p0 vss sky130_fd_pr__nfet_01v8 ad=1.9 pd=14 as=1.9 ps=14 w=6.75 l=0.15
X5 rn1 vfine vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3
X27 vfp vfp rp3 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.3
X63 sp0 vfine vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3
Cw11 band0 inj 5.4e-16
.ends
"""


def test_gate_width_adds_every_device_on_the_gate(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(EXTRACTED)
    assert noise.gate_width(path, "ring_core", "inj") == pytest.approx(13.5)
    assert noise.gate_width(path, "ring_core", "vfine") == pytest.approx(10.68)


def test_gate_width_fails_on_a_missing_gate(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(ngspice.SimulationError):
        noise.gate_width(path, "ring_core", "absent")


def test_replica_is_found_by_its_channel_nets(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(EXTRACTED)
    assert noise.replica(noise.subcircuit(path, "ring_core")) == {"x5", "x27"}


# Bench figures

def budget_result(**changes):
    result = {"jitter_ps": {"ring": 0.66, "bias": 0.56, "fine path": 0.84, "pulse_gen": 0.15, "tdc": 0.28,
                            "reference": 0.37, "total": 1.30, "tdc formula": 0.28},
              "point": {"band": 3, "code": 112, "f": 600.87e6}, "beta": 1.034, "lock_range_pct": 0.837, "cpu_s": 250.0,
              "cpu_total_s": 412.0}
    result.update(changes)
    return result


def test_figures_name_the_total_and_each_source():
    found = noise.figures(budget_result())
    assert found["jitter_ps"] == 1.30
    assert found["jitter_ring_ps"] == 0.66 and found["jitter_fine_path_ps"] == 0.84
    assert found["jitter_pulse_gen_ps"] == 0.15 and found["jitter_tdc_formula_ps"] == 0.28
    assert "jitter_total_ps" not in found
    assert (found["band_600"], found["code_600"], found["f_free_600_mhz"]) == (3, 112, pytest.approx(600.87))
    assert (found["beta_12"], found["lock_range_12_pct"]) == (1.034, 0.837)
    assert (found["cpu_budget_s"], found["cpu_s"]) == (250.0, 412.0)


def test_figures_refuse_a_budget_without_its_total_or_lock_range():
    sources = dict(budget_result()["jitter_ps"])
    del sources["total"]
    with pytest.raises(MeasureError, match="total"):
        noise.figures(budget_result(jitter_ps=sources))
    with pytest.raises(MeasureError, match="lock range"):
        noise.figures(budget_result(lock_range_pct=None))
