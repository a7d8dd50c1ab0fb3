"""Ring core bench"""

import sys

from gabilo import deck, measure, ngspice, osc
from gabilo.osc import (BANDS, DRIVE_OHMS, band_search, band_table, cpu_seconds, margin_in, mean_current, ratios, read_run,
                        table_runs)

TARGET_HZ = 600e6

LADDER_STEPS = 256

# A reference below this has not started; the core gives about 16 to 25 uA across the corners
BIAS_FLOOR_UA = 2.0

# Stretch the oscillator bench's windows, at its step, so that a drawn ring well below that bench's frequency
# guesses still shows enough edges and gives a margin, not a failed measurement
WINDOW_STRETCH = 1.4

# Loads of the ring core on the chip, written as kit devices because a configuration of one drawn block
# cannot hold the other blocks
LOADS = """\
* DAC output: the R-2R ladder seen from its top tap is one unit R to a source at code/256 of vdda,
* and the span resistors, filter resistor and filter capacitor follow as drawn in the DAC
XRladder dac_top ladder 0 sky130_fd_pr__res_high_po W=1 L=60 mult=1 m=1
XROH dac_top vdda 0 sky130_fd_pr__res_high_po W=1 L=65 mult=1 m=1
XROL 0 dac_top 0 sky130_fd_pr__res_high_po W=1 L=71 mult=1 m=1
XRF vfine dac_top 0 sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
XCF vfine 0 sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1

* bias reference: the bias block's threshold-referenced core and start-up, copied from its schematic, so that
* the mirror carries the current of the corner's own devices; a change of the bias block must be carried over here
XMPA bias_g bias_g vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=16.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
XMPB bias_x bias_g vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=16.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
XMPC bias_out bias_g vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=16.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 bias_g bias_x bias_y 0 sky130_fd_pr__nfet_01v8 L=0.3 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 bias_x bias_y 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20.0 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XR1 0 bias_y 0 sky130_fd_pr__res_high_po W=0.35 L=30.0 mult=1 m=1
XMSP bias_st 0 vdda vdda sky130_fd_pr__pfet_01v8 L=8.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMSN bias_st vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1 bias_g bias_st 0 0 sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
Vbias_meter bias_out vbn_diode 0

* bias mirror: the bias block's vbn diode, its copy into the vbp diode, and both filters into the ring's pins,
* so that the ring's kick on vbn and vbp meets the same impedance as on the chip
XMND vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMNE vbp_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMPD vbp_diode vbp_diode vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XRfilter_n vbn vbn_diode 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1350.0 mult=1 m=1
XMcap_n 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=9.0 W=10.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=8 m=8
XRfilter_p vbp vbp_diode 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1350.0 mult=1 m=1
XMcap_p vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 L=9.0 W=10.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=8 m=8

* out_buffer input on p2: coupling and divider capacitors, the first inverter and its self-bias resistor,
* which set the charge that p2 moves every cycle
XCC g1 p2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
XCA g1 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XRFB g1 o1 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XMX1p o1 g1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMX1n o1 g1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19333 nrs=0.19333 sa=0 sb=0 sd=0 mult=1 m=1
"""


def bias_microamps(log):
    """Current of the bias reference into the mirror at the operating point, from the deck's print."""
    value = ngspice.require(ngspice.measures(log), "bias_ua")["bias_ua"]
    if not value >= BIAS_FLOOR_UA:
        raise measure.MeasureError(f"the bias reference gives {value:.4g} uA, below {BIAS_FLOOR_UA} uA, so it did not start")
    return value


def ladder_volts(code, vdd):
    """Open-circuit voltage of an ideal R-2R ladder at a code, from a supply."""
    if not (isinstance(code, int) and 0 <= code < LADDER_STEPS):
        raise measure.MeasureError(f"code must be an integer from 0 to {LADDER_STEPS - 1}, got {code!r}")
    if not vdd > 0:
        raise measure.MeasureError(f"supply must be positive, got {vdd!r}")
    return vdd * code / LADDER_STEPS


def timing(band):
    """Time step, start and stop of the measurement for one band of the table."""
    step, start, stop = osc.timing(band)
    return step, WINDOW_STRETCH * start, WINDOW_STRETCH * stop


def build_deck(setting, runs):
    """The bias current at the operating point, then one transient a run (band, code, step, stop) of the ring
    core alone, each from its own operating point."""
    lines = [f"* Ring core bench, {setting.corner}", setting.includes(), ""]

    # supplies and the ring
    lines += [
        "Vdda vdda 0 {vdd}",
        "Vring vdda_ring 0 {vdd}",
        "Xring vdda_ring 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core",
        "",
        LOADS,
        "Vladder ladder 0 0",
    ]

    # logic levels through the driver's resistance
    for name in ["inj"] + [f"band{k}" for k in range(4)]:
        lines.append(f"V{name} {name}_drive 0 0")
        lines.append(f"R{name} {name}_drive {name} {DRIVE_OHMS}")

    # Start the ring away from its balance point from the p2 port. An extracted netlist under a layout
    # fault names only the labelled nets, so the inner nodes cannot be set.
    lines += ["", ".ic v(p2)={vdd}", deck.TRANSIENT_OPTIONS, "", ".control",
              "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "op", "let bias_ua = 1e6 * i(vbias_meter)", "print bias_ua", "destroy all"]

    for index, (band, code, step, stop) in enumerate(runs):
        # set the band and the ladder
        for name, level in zip([f"band{k}" for k in reversed(range(4))], deck.bits(band, 4)):
            lines.append(f"alter V{name} dc = {setting.vdd * level:g}")
        lines.append(f"alter Vladder dc = {ladder_volts(code, setting.vdd):.6g}")

        # run and keep the output
        lines.append(f"tran {step:.4g} {stop:.6g}")
        lines.append(f"wrdata ring{index:02d}.txt v(p2) i(vring) v(vfine)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(results, levels, target=TARGET_HZ):
    """Margin in the band that the BAND search keeps, from {(band, code): f} of all 16 bands and
    {(band, code): mean vfine} of the runs."""
    bands = band_table(results, BANDS)
    fine, _, _ = ratios(bands, BANDS)
    band = band_search(bands, target)
    best, best_band = measure.band_margin(target, bands)
    missing = [code for code in (0, 255) if (band, code) not in levels]
    if missing:
        raise measure.MeasureError(f"band {band} has no vfine level at code {missing[0]}")
    name = f"{target / 1e6:.0f}"
    return {
        f"margin_{name}_pct": margin_in(bands[band], target),
        f"band_{name}": band,
        f"best_margin_{name}_pct": best,
        f"best_band_{name}": best_band,
        f"f_low_{name}_mhz": bands[band][0] / 1e6,
        f"f_high_{name}_mhz": bands[band][1] / 1e6,
        "fine_ratio_min": fine,
        "fmax_mhz": bands[0][1] / 1e6,
        "vfine_low_v": levels[(band, 0)],
        "vfine_high_v": levels[(band, 255)],
    }


def main():
    try:
        setting = deck.Setting()

        # run the band table
        table = table_runs()
        print(f"ring: {len(table)} band table runs at {setting.corner}", file=sys.stderr)
        runs = [(band, code, *timing(band)[::2]) for band, code in table]
        log = ngspice.run(build_deck(setting, runs), setting.folder, "ring")
        bias = bias_microamps(log)
        print(f"ring: band table done, bias mirror {bias:.2f} uA, {cpu_seconds():.0f} CPU seconds", file=sys.stderr)

        # read the frequencies and the vfine levels
        results, levels, rows = {}, {}, []
        for index, (band, code) in enumerate(table):
            _, start, stop = timing(band)
            f, milliwatts, _ = read_run(setting, f"ring{index:02d}", start, stop)
            data = measure.read_wrdata(setting.folder / f"ring{index:02d}.txt", ["v(vfine)"])
            results[(band, code)] = f
            levels[(band, code)] = mean_current(data["time"], data["v(vfine)"], start, min(stop, data["time"][-1]))
            rows.append(f"{band:4d} {code:4d} {f / 1e6:9.1f} {milliwatts:7.3f} {levels[(band, code)]:7.4f}")

        # write the table
        text = "band code f_MHz ring_mW vfine_V\n" + "\n".join(rows) + "\n"
        (setting.folder / "ring_table.txt").write_text(text)
        print(text, file=sys.stderr, end="")

        found = figures(results, levels)
        found["bias_ua"] = bias
        print(f"ring: done, {cpu_seconds():.0f} CPU seconds", file=sys.stderr)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"usage: python -m gabilo.ring, got {' '.join(sys.argv[1:])}")
    sys.exit(main())
