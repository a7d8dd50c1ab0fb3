"""TDC bench measurement tests"""
import numpy as np
import pytest

from gabilo import tdc_bench as bench

VDD = 1.8
STAGE_BITS = {state: bits for bits, state in bench.STATES.items()}


def synthetic_run(period=1.0e-9, swap_banks=False, latch_at_open=False, count_shift=0, step=10e-12, windows=None):
    """Ideal GRO phase, counter and registers for the bench schedule."""
    windows = windows or bench.schedule()
    time = np.arange(0, windows[-1][1] + 3e-9, step)
    running = np.zeros_like(time, dtype=bool)
    for start, stop, _ in windows:
        running |= (time >= start) & (time < stop)
    phase = 3.5 + np.cumsum(running) * step / (period / 10)
    state = np.floor(phase).astype(int) % 10
    count = ((np.floor(phase).astype(int) + count_shift) // 10) % 16
    strobe = np.zeros_like(time, dtype=bool)
    for start, stop, _ in windows:
        strobe |= (time >= stop + 0.6e-9) & (time < stop + 0.9e-9)
    table = {"time": time, "en": running * VDD, "sel": np.zeros_like(time), "xtdc.strobe": strobe * VDD}
    for i in range(5):
        table[f"xtdc.g{i}"] = np.array([STAGE_BITS[s][i] for s in state]) * VDD
    for k in range(4):
        table[f"xtdc.q{k}"] = ((count >> k) & 1) * VDD
    registers = {name: np.zeros_like(time) for name in bench.OUTPUTS}
    for bank in "ab":
        for i in range(5):
            registers[f"p{bank}{i}"][:] = STAGE_BITS[0][i] * VDD
    for start, stop, high in windows:
        bank = "a" if high != swap_banks else "b"
        latch = np.searchsorted(time, (start if latch_at_open else stop) + 0.7e-9)
        for bit in range(4):
            registers[f"c{bank}{bit}"][latch:] = ((count[latch] >> bit) & 1) * VDD
        for i in range(5):
            registers[f"p{bank}{i}"][latch:] = STAGE_BITS[state[latch]][i] * VDD
    table.update(registers)
    return table, windows


# decoding
def test_decode_known_phases():
    assert bench.decode([0, 0, 0, 0], [0, 1, 0, 1, 0]) == 0
    assert bench.decode([0, 0, 0, 1], [0, 1, 0, 1, 1]) == 19
    assert bench.decode([1, 0, 0, 0], [1, 0, 1, 0, 0]) == 84
    assert bench.decode([1, 1, 1, 1], [0, 1, 0, 1, 1]) == 159


def test_decode_rejects_invalid_state():
    with pytest.raises(ValueError, match="not a state"):
        bench.decode([0, 0, 0, 0], [1, 1, 1, 1, 1])


def test_window_deltas_sign_and_wrap():
    assert bench.window_deltas([0, 35], [0, 65]) == [5]
    assert bench.window_deltas([0, 25], [150, 55]) == [5]
    assert bench.window_deltas([0, 30], [0, 65]) == [-5]


def test_window_deltas_needs_two_periods():
    with pytest.raises(ValueError, match="at least two periods"):
        bench.window_deltas([3], [4])


def test_worst_error_both_orders():
    assert bench.worst_error([0, 3], [0, 0]) == 3
    assert bench.worst_error([3, 0], [0, 0]) == 3
    assert bench.worst_error([1, -2], [0, 0]) == 2
    with pytest.raises(ValueError):
        bench.worst_error([], [])


# scramble levels
def test_level_spacing_known_answer():
    print("16 levels 0.3 % apart from 1 ns")
    periods = 1e-9 * 1.003 ** np.arange(16)
    low, high, span = bench.level_spacing(periods)
    assert low == pytest.approx(0.003, rel=1e-6)
    assert high == pytest.approx(0.003, rel=1e-6)
    assert span == pytest.approx(1.003 ** 15 - 1, rel=1e-6)


def test_level_spacing_either_direction():
    periods = 1e-9 * 1.003 ** np.arange(16)
    assert bench.level_spacing(periods[::-1])[2] == pytest.approx(bench.level_spacing(periods)[2], rel=1e-6)


def test_level_spacing_catches_a_doubled_step_and_a_swap():
    periods = list(1e-9 * 1.003 ** np.arange(16))
    doubled = periods[:8] + [p * 1.003 for p in periods[8:]]
    assert bench.level_spacing(doubled)[1] == pytest.approx(1.003 ** 2 - 1, rel=1e-6)
    swapped = periods[:7] + [periods[8], periods[7]] + periods[9:]
    assert bench.level_spacing(swapped)[0] < 0


@pytest.mark.parametrize("periods", [[1e-9], [1e-9, float("nan")], [1e-9, -1e-9], [[1e-9, 2e-9]]])
def test_level_spacing_garbled_fails(periods):
    with pytest.raises(ValueError):
        bench.level_spacing(periods)


def test_mean_period_known_answer_and_too_few():
    rises = np.arange(10) * 1.05e-9
    assert bench.mean_period(rises, 0.5e-9, 9e-9) == pytest.approx(1.05e-9)
    with pytest.raises(RuntimeError):
        bench.mean_period(rises, 0.5e-9, 2.5e-9)


def test_level_schedule_latches_each_level_before_its_windows():
    windows = bench.level_schedule()
    changes = bench.level_changes()
    assert len(windows) == 2 * (bench.LEVELS + 1)
    for j, (when, level) in enumerate(changes):
        assert level == j
        open_a, close_a, high_a = windows[2 * j]
        open_b, close_b, high_b = windows[2 * j + 1]
        assert high_a == 1 and high_b == 0
        assert open_a < when < close_a < open_b
        assert windows[2 * j + 2][0] - bench.T_OUT > close_b + 1.5e-9


# waveform measures
def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 2, time, 4 - time)
    assert bench.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert bench.crossings(time, value, 0.5, rising=False) == pytest.approx([3.5])
    assert len(bench.crossings(time, value, 0.5)) == 2


def test_debounce_drops_kick_pairs_only():
    times = np.array([1.0e-9, 1.5e-9, 1.52e-9, 2.0e-9, 2.5e-9])
    assert bench.debounce(times, 150e-12) == pytest.approx([1.0e-9, 2.0e-9, 2.5e-9])
    assert bench.debounce(times[::-1] * -1, 150e-12) == pytest.approx([-2.5e-9, -2.0e-9, -1.0e-9])
    assert len(bench.debounce(np.arange(10) * 0.5e-9, 150e-12)) == 10


def test_extrapolated_phase():
    events = np.arange(31) * 0.1e-9
    assert bench.extrapolated_phase(events, 0, 3e-9, 3.05e-9) == pytest.approx(30.5)
    with pytest.raises(RuntimeError, match="GRO events"):
        bench.extrapolated_phase(events, 5e-9, 6e-9, 6e-9)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(RuntimeError, match="no simulation output"):
        bench.read_table(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time a\n1 x\n")
    with pytest.raises(RuntimeError, match="garbled"):
        bench.read_table(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{i} 1 2" for i in range(20)))
    with pytest.raises(RuntimeError, match="columns"):
        bench.read_table(short, ["a"])


# whole measurement on an ideal TDC
def test_measure_ideal_tdc():
    print("measuring an ideal 1 ns GRO")
    table, windows = synthetic_run(period=1.0e-9)
    figures, deltas, expected = bench.measure(table, VDD, windows)
    assert figures["t_g_ps"] == pytest.approx(1000, rel=0.01)
    assert figures["quantum_ps"] == pytest.approx(100, rel=0.01)
    assert figures["delta_err_q"] < 2
    assert abs(figures["delta_mean_err_q"]) < 0.6
    assert abs(figures["hold_err_q"]) < 0.2
    assert figures["order_errors"] == 0
    assert figures["latch_errors"] == 0
    assert figures["strobe_start_ps"] == pytest.approx(600, abs=15)
    assert figures["strobe_end_ps"] == pytest.approx(900, abs=15)
    assert figures["count_settle_ps"] < 20
    assert np.mean(deltas[4:]) > np.mean(deltas[:4])


def test_measure_catches_swapped_banks():
    table, windows = synthetic_run(period=1.0e-9, swap_banks=True)
    figures, deltas, expected = bench.measure(table, VDD, windows)
    assert figures["delta_mean_err_q"] < -2
    assert figures["delta_err_q"] > 2


def test_measure_catches_latch_on_opening_edge():
    table, windows = synthetic_run(period=1.0e-9, latch_at_open=True)
    figures, deltas, expected = bench.measure(table, VDD, windows)
    assert figures["delta_mean_err_q"] < -2


def test_measure_catches_double_period():
    table, windows = synthetic_run(period=2.0e-9)
    figures, deltas, expected = bench.measure(table, VDD, windows)
    assert figures["t_g_ps"] == pytest.approx(2000, rel=0.01)


def test_measure_catches_counter_on_wrong_edge():
    table, windows = synthetic_run(period=1.0e-9, count_shift=5)
    figures, deltas, expected = bench.measure(table, VDD, windows)
    assert figures["latch_errors"] > 0


# close sweep
def test_sweep_ideal_tdc():
    print("checking an ideal close sweep")
    windows = bench.sweep_schedule()
    table, _ = synthetic_run(windows=windows)
    figures = bench.sweep_check(table, VDD, windows)
    assert figures["sweep_windows"] == bench.SWEEP_WINDOWS
    assert figures["sweep_invalid"] == 0
    assert figures["sweep_slips"] == 0


def test_sweep_catches_counter_on_wrong_edge_and_bad_state():
    windows = bench.sweep_schedule()
    table, _ = synthetic_run(windows=windows, count_shift=5)
    assert bench.sweep_check(table, VDD, windows)["sweep_slips"] > 0
    table, _ = synthetic_run(windows=windows)
    table["pa0"][:] = VDD
    table["pa1"][:] = VDD
    table["pa2"][:] = VDD
    assert bench.sweep_check(table, VDD, windows)["sweep_invalid"] > 0


def test_main_fails_on_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--corner", "tt"]) == 1
    assert "missing input" in capsys.readouterr().err


# closes across the edges of g4
def close_run(close_a=bench.CLOSE_OPEN + bench.WINDOW + 37e-12):
    windows, reads = bench.close_schedule(close_a)
    table, _ = synthetic_run(windows=windows)
    return table, windows, reads


def write_register(table, bank, phase, since):
    """Latch phase into register bank from time since on."""
    later = table["time"] >= since
    count, state = divmod(phase % bench.MODULUS, 10)
    for bit in range(4):
        table[f"c{bank}{bit}"][later] = ((count >> bit) & 1) * VDD
    for i in range(5):
        table[f"p{bank}{i}"][later] = STAGE_BITS[state][i] * VDD


def latched(table, bank, when):
    return bench.phase_at(table, VDD, when, bank)


def test_close_schedule_follows_the_divider():
    close_a = 5e-9
    windows, reads = bench.close_schedule(close_a)
    (open_a, stop_a, high_a), (open_b, stop_b, high_b) = windows
    assert (high_a, high_b) == (1, 0)
    assert stop_a == close_a
    assert open_b - stop_a == pytest.approx(4 * bench.T_OUT)
    assert stop_b - open_b == pytest.approx(2 * bench.T_OUT)
    assert reads[0] - stop_a == pytest.approx(3 * bench.T_OUT)
    assert reads[1] - stop_b == pytest.approx(bench.CLOSE_READ_B)
    assert stop_a < reads[0] < open_b


def test_close_departures_ideal_tdc():
    print("close sweep: ideal reads depart by less than a quantum")
    table, windows, reads = close_run()
    departures = bench.close_departures(table, VDD, windows, reads, bench.CLOSE_OPEN - 0.1e-9)
    assert len(departures) == 2
    assert all(abs(value) <= 1 for value in departures)
    assert not any(bench.departs(value) for value in departures)


def test_close_departures_catch_a_count_in_the_hold():
    table, windows, reads = close_run()
    phase_b = latched(table, "b", reads[1])
    write_register(table, "b", phase_b + 10, windows[1][1] + 0.7e-9)
    departures = bench.close_departures(table, VDD, windows, reads, bench.CLOSE_OPEN - 0.1e-9)
    assert abs(departures[0]) <= 1
    assert 9 <= departures[1] <= 11


def test_close_departures_catch_a_count_behind_its_stage():
    table, windows, reads = close_run()
    phase_a = latched(table, "a", reads[0])
    write_register(table, "a", phase_a - 10, windows[0][1] + 0.7e-9)
    departures = bench.close_departures(table, VDD, windows, reads, bench.CLOSE_OPEN - 0.1e-9)
    assert -11 <= departures[0] <= -9
    assert 9 <= departures[1] <= 11


def test_close_departures_mark_an_invalid_state():
    table, windows, reads = close_run()
    for i in range(3):
        table[f"pa{i}"][table["time"] >= windows[0][1] + 0.7e-9] = VDD
    departures = bench.close_departures(table, VDD, windows, reads, bench.CLOSE_OPEN - 0.1e-9)
    assert departures == [None, None]


def test_close_departures_need_a_starting_state():
    table, windows, reads = close_run()
    for i in range(5):
        table[f"xtdc.g{i}"][:] = VDD
    with pytest.raises(RuntimeError, match="no state of the table"):
        bench.close_departures(table, VDD, windows, reads, bench.CLOSE_OPEN - 0.1e-9)


def test_departs_at_five_quanta_either_sign():
    assert not bench.departs(0)
    assert not bench.departs(4)
    assert not bench.departs(-4)
    assert bench.departs(5)
    assert bench.departs(-5)
    assert bench.departs(None)


def test_close_sources_move_sel_three_cycles_after_a():
    windows, reads = bench.close_schedule(5e-9)
    en, sel = bench.close_sources(windows, reads, VDD)
    values = [float(word) for word in sel.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == VDD and levels[-1] == 0
    assert times[-1] == pytest.approx(reads[0] + bench.CLOSE_EDGE)
    en_values = [float(word) for word in en.split()]
    assert en_values[0::2][3] == pytest.approx(windows[0][1])
    assert en_values[1::2][3] == VDD and en_values[1::2][4] == 0


def test_main_closes_fails_on_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--closes", "--corner", "tt"]) == 1
    assert "missing input" in capsys.readouterr().err


def test_count_settle_leaves_out_a_count_taken_when_the_next_window_opens():
    print("count settle: a g4 that crosses in a gap and counts at the next opening")
    table, windows = synthetic_run(period=1.0e-9)
    clean = bench.measure(table, VDD, windows)[0]["count_settle_ps"]

    # g4 creeps down 100 ps after the first window closes, and q0 follows only when the next window opens
    close, reopen = windows[0][1], windows[1][0]
    time = table["time"]
    held = (time > close + 100e-12) & (time < reopen)
    if table["xtdc.g4"][np.searchsorted(time, close + 1e-9)] < VDD / 2:
        pytest.skip("the synthetic GRO holds g4 low after the first window")
    table["xtdc.g4"][held] = 0.0
    late = (time >= reopen + 150e-12) & (time < reopen + 170e-12)
    table["xtdc.q0"][late] = VDD - table["xtdc.q0"][late]
    assert bench.measure(table, VDD, windows)[0]["count_settle_ps"] == pytest.approx(clean, abs=1)


def test_count_settle_reads_a_slow_ripple():
    table, windows = synthetic_run(period=1.0e-9)
    time = table["time"]
    falls = bench.crossings(time, table["xtdc.g4"], VDD / 2, rising=False)
    inside = [when for when in falls if windows[2][0] < when < windows[2][1] - 1e-9]
    when = inside[0]
    q3 = table["xtdc.q3"]
    after = (time > when + 500e-12) & (time < when + 520e-12)
    q3[after] = VDD - q3[after]
    assert bench.measure(table, VDD, windows)[0]["count_settle_ps"] == pytest.approx(520, abs=15)
