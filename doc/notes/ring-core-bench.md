# Ring core bench

The configuration `signoff/ring_core.toml` holds the drawn ring core to its locked row
`ring_margin_600`: 600 MHz must lie inside the band that ctrl's BAND search keeps, with at least
15 % of the fine range left on the nearer side, with vfine across the DAC's output span. A
configuration of kind analog can only hold the drawn cell, so the bench `ring` (`gabilo/ring.py`)
runs the ring core alone and writes its neighbours into the deck as kit devices.

| load | devices in the deck | why |
|---|---|---|
| DAC output | one ladder unit (1 x 60 um) to a source at code/256 of vdda, the span resistors (65 and 71 um), the filter resistor (0.35 x 200 um) and the filter capacitor (26 x 26 um) | the R-2R ladder seen from its top tap is one unit R, so vfine takes the DAC's span and source impedance at the corner's supply and resistors |
| bias reference | the bias block's threshold-referenced core (MPA, MPB, MPC, MN1, MN2, R1) and its start-up (MSP, MSN, MS1), with a 0 V meter between MPC and the vbn diode | the mirror carries the current that the corner's own devices give, at any corner |
| bias mirror | the vbn diode (0.5/0.3 um), its copy (0.5/0.3 um) into the vbp diode (1/0.3 um), both 10 MOhm filters and both MOS capacitors of about 5.5 pF | the ring's pins see the bias block's voltages and its impedance |
| out_buffer input | coupling and divider capacitors, the first inverter and its 100 kOhm self-bias resistor | the charge that p2 moves every cycle |

The band table (16 bands at codes 0 and 255) and the band search come from the oscillator bench,
so both benches judge the bands the same way.

## Bias current

The mirror is fed by a copy of the bias block's core, written as kit devices in the deck, so the bench
takes its bias current from the corner it runs at and needs no table of corners. The deck solves one
operating point before the band table and prints the current through the meter as `bias_ua`. A current
below 2 uA means that the core did not start, and the bench fails. You must carry a change of the bias
block's core over to the deck.

The copy gives the current that the bias schematic alone gave at its operating point, within 0.01 uA
(runs `ring-tt`, `ring-ss_hot` and `ring-ff_cold` of `signoff sim signoff/ring_core.toml ring` at 0baab71, extracted
ring core).

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias schematic alone, vbn diode current (uA) | 20.20 | 16.00 | 24.64 |
| bench copy, `bias_ua` | 20.20 | 16.00 | 24.64 |
| margin_600_pct with the copy | 37.53 | 38.38 | 38.81 |
| CPU of the bench (s) | 145 | 156 | 199 |
| vbn, bias schematic (V) | 0.951 | 0.952 | 0.939 |
| vbp, bias schematic (V) | 0.504 | 0.550 | 0.517 |

## Results

The figures below are from `signoff run signoff/ring_core.toml -j 2` at 235a982, on the extracted layout of
`layout/ring_core.tcl` (capacitance only, no mismatch). The vfine levels are the means over the
measured windows of the band kept for 600 MHz. The DAC's own operating point on its schematic gives
0.6003 / 0.5703 / 0.6302 V at code 0 and 1.2471 / 1.1848 / 1.3094 V at code 255.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin_600_pct | 37.57 | 38.52 | 38.84 |
| band kept for 600 MHz | 1 | 0 | 4 |
| band range (MHz) | 446.1 to 855.7 | 436.8 to 702.2 | 352.6 to 989.5 |
| band 0 at code 255 (MHz) | 915.8 | 702.2 | 1280.7 |
| vfine at code 0 and 255 (V) | 0.6002, 1.2467 | 0.5703, 1.1845 | 0.6301, 1.3087 |
| CPU (minutes) | 7.1 | 6.2 | 11.4 |

The CPU figures are from a loaded machine, with two corners at a time beside other runs.

At ss_hot 600 MHz lies in band 0, the fastest, so the margin there is the extraction reserve that
is left. A drawn ring that loses about 9 % of its speed at ss_hot misses the row.

The stand-in loads were checked against the oscillator bench on the ring core schematic that still
carried its estimated wire loads (runs `ring-tt`, `ring-ss_hot` and `ring-ff_cold` with
`--schematic`). The ring bench read 44.09 / 27.92 / 35.35 % in 2.3 / 3.9 / 4.1 CPU-minutes, and
the oscillator bench, with the bias block, the DAC and the whole out_buffer, read
44.0 / 28.0 / 35.3 % in the sign-off run at d2bb5a6.

## Measurement windows

Each run starts from the operating point with p2 set to the supply, because an extracted netlist
under a layout fault names only the labelled nets. The windows are those of the oscillator bench
stretched 1.4 times at the same step, so that a ring at 0.7 of that bench's frequency guesses still
shows 3.5 periods in its window. The start from p2 alone moved band 0 at code 255 by 0.17 % at
ss_hot against a start from p0 and n0 in the unstretched windows.

## Layout fault

The fault `bank_plate_grounded` drops a via1 where the lane of bank bit 1 crosses the ground strip
in every bank, so that the two bit 1 units of every ring node stay on in every band. It fails LVS,
and the fault check simulates its extraction. In the sign-off run at 235a982 the row read 47.48 % at tt
and −7.46 % at ss_hot with the fault in place, so the row fails at ss_hot while the clean layout
holds 38.52 % there.

You can run one corner with `signoff sim signoff/ring_core.toml ring --corner tt --out
build/signoff/ring-tt`, and add `--schematic` to run the schematic.
