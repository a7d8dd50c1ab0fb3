# Ring core bench

The configuration `signoff/ring_core.toml` holds the drawn ring core to its locked row
`ring_margin_600`: 600 MHz must lie inside the band that ctrl's BAND search keeps, with at least
15 % of the fine range left on the nearer side, with vfine across the DAC's output span. A
configuration of kind analog can only hold the drawn cell, so the bench `ring` (`gabilo/ring.py`)
runs the ring core alone and writes its neighbours into the deck as kit devices.

| load | devices in the deck | why |
|---|---|---|
| DAC output | one ladder unit (1 x 60 um) to a source at code/256 of vdda, the span resistors (65 and 71 um), the filter resistor (0.35 x 200 um) and the filter capacitor (26 x 26 um) | the R-2R ladder seen from its top tap is one unit R, so vfine takes the DAC's span and source impedance at the corner's supply and resistors |
| bias mirror | an ideal current into the vbn diode (0.5/0.3 um), its copy (0.5/0.3 um) into the vbp diode (1/0.3 um), both 10 MOhm filters and both MOS capacitors of about 5.5 pF | the ring's pins see the bias block's voltages and its impedance |
| out_buffer input | coupling and divider capacitors, the first inverter and its 100 kOhm self-bias resistor | the charge that p2 moves every cycle |

The band table (16 bands at codes 0 and 255) and the band search come from the oscillator bench,
so both benches judge the bands the same way.

## Bias current

The mirror is fed with the current that the bias schematic puts into its vbn diode at each corner,
taken from the operating point of the bias block alone. You must carry a change of the bias block
over to `BIAS_UA` in the bench, which fails on a corner it has no current for.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbn diode current (uA) | 20.20 | 16.00 | 24.64 |
| vbn, bias schematic (V) | 0.951 | 0.952 | 0.939 |
| vbp, bias schematic (V) | 0.504 | 0.550 | 0.517 |

## Results

Runs `ring-tt`, `ring-ss_hot` and `ring-ff_cold` of `signoff sim signoff/ring_core.toml ring
--corner CORNER --schematic`, on the ring core schematic with its estimated wire loads. The vfine
levels are the means over the measured windows of the band kept for 600 MHz. The DAC's own
operating point on its schematic gives 0.6003 / 0.5703 / 0.6302 V at code 0 and
1.2471 / 1.1848 / 1.3094 V at code 255.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin_600_pct | 44.09 | 27.92 | 35.35 |
| band kept for 600 MHz | 3 | 1 | 4 |
| band range (MHz) | 444.4 to 797.3 | 525.3 to 792.9 | 401.3 to 963.3 |
| vfine at code 0 and 255 (V) | 0.6003, 1.2469 | 0.5704, 1.1847 | 0.6302, 1.3090 |
| CPU (minutes) | 2.3 | 3.9 | 4.1 |

The oscillator bench, with the bias block, the DAC and the whole out_buffer on the chip, reads
44.0 / 28.0 / 35.3 % on the schematic in the sign-off run at d2bb5a6. The two benches agree
within 0.1 of a percentage point, so the kit devices stand in for the neighbours.

You can run one corner with `signoff sim signoff/ring_core.toml ring --corner tt --schematic
--out build/signoff/ring-tt`. Without `--schematic` the bench runs on the extracted layout.
