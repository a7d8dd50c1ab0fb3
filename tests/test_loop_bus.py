"""Tests of the loop bench's register bus"""

import numpy as np
import pytest

from gabilo import loop, ngspice

PRESET = {"band": 1, "code": 140, "frac256": 77, "check": 14}


def rows(text):
    found = []
    for line in text.strip().splitlines():
        time, *levels = line.split()
        found.append((float(time), [int(level[0]) for level in levels]))
    return found


def word(levels, first, width):
    return int("".join(str(bit) for bit in levels[first:first + width]), 2)


def test_writes_land_in_order_on_even_burst_edges():
    print("bus: programme order and landing edges")
    refs = 100e-9 + np.arange(loop.PERIODS + 1) * loop.T_REF
    found = loop.transfers(PRESET, refs)
    names = [name for name, _, _ in loop.programme(PRESET)]
    assert names == ["BAND", "CODE", "FRAC", "GEAR", "CHECK", "RATIO", "RATIO", "CTRL"]
    edges = loop.burst_edges()
    for index, (setup, access, end, address, data, write) in enumerate(found[:-1]):
        land = edges[3 + 2 * index]
        assert setup < edges[2 + 2 * index] < access < land < end
    assert [entry[4] for entry in found[:-1]] == [1, 140, 77, loop.GEAR_VALUE, 14, 12, 0, loop.CTRL_PRESET]
    assert [entry[5] for entry in found[:-1]] == [True] * 6 + [False, True]
    setup, access, end, address, data, write = found[-1]
    assert address == 0 and data == loop.CTRL_STEP_UP and write and access < refs[loop.KICK_PERIOD] < end


def test_bus_rows_carry_setup_then_access():
    print("bus: setup and access levels")
    refs = 100e-9 + np.arange(loop.PERIODS + 1) * loop.T_REF
    table = rows(loop.bus_lines(loop.transfers(PRESET, refs)))
    assert table[0][1] == [0] * 15
    setup, access, following = table[1][1], table[2][1], table[3][1]
    assert setup[:3] == [1, 0, 1] and access[:3] == [1, 1, 1]
    assert following[:3] == [1, 0, 1] and word(following, 3, 4) == 0x6 and word(following, 7, 8) == 140
    assert table[-1][1] == [0] * 15
    ratio_read = [levels for _, levels in table if levels[:3] == [1, 1, 0]]
    assert ratio_read and word(ratio_read[0], 3, 4) == 0x1
    assert word(setup, 3, 4) == 0x5 and word(setup, 7, 8) == 1
    assert word(access, 3, 4) == 0x5 and word(access, 7, 8) == 1
    times = [time for time, _ in table]
    assert times == sorted(times)


def test_overlapping_transfers_fail():
    with pytest.raises(ngspice.SimulationError):
        loop.bus_lines([(1e-9, 2e-9, 3e-9, 5, 1, True), (2.5e-9, 3.5e-9, 4.5e-9, 6, 2, True)])


def test_step_up_write_leaves_preset_clear():
    assert loop.CTRL_STEP_UP & 0x04 == 0 and loop.CTRL_STEP_UP & 0x10 and loop.CTRL_STEP_UP & 0x01
    assert loop.CTRL_PRESET & 0x04 and loop.CTRL_PRESET & 0x01


def test_initial_conditions_leave_out_what_a_deck_sets():
    print("initial conditions: skipped, internal, level and plate nodes")
    voltages = {"v(xring.p0)": 1.8, "v(xbias.net1)": 0.7, "v(m.xbias.xmn1.msky130_fd_pr__nfet_01v8#body)": 0.0,
                "v(vfine)": 0.95, "v(xdac.n3)": 0.5, "v(c7)": 1.8, "v(ref_drv)": 0.0, "v(xring.plate_p0_1)": 0.0,
                "v(xtdc.g0)": 0.9, "v(ca3)": 0.0, "v(vdda)": 1.8}
    full = loop.start_from(voltages, skip=["xring.p0"])
    assert "v(xbias.net1)=0.7" in full and "v(vfine)=0.95" in full and "v(xtdc.g0)=0.9" in full
    assert "xring.p0" not in full and "#" not in full and "_drv" not in full and "plate_" not in full and "vdda" not in full
    bare = loop.start_from(voltages, tdc=False, levels=False)
    assert "xbias.net1" in bare
    assert "vfine" not in bare and "xdac" not in bare and "v(c7)" not in bare and "xtdc" not in bare and "ca3" not in bare


def test_every_ctrl_output_drives_its_own_node():
    names = loop.analog_names()
    assert len(names) == len(loop.CTRL_OUTPUTS) == 48
    pairs = dict(zip(loop.CTRL_OUTPUTS, names))
    assert pairs["d_inj_en"] == "inj_en_l" and pairs["d_sc0"] == "sc0_l" and pairs["d_div_rst"] == "div_rst"
    assert pairs["d_pslverr"] == "pslverr" and pairs["d_c0"] == "c0_l"

