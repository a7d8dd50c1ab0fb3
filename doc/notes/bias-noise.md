# Bias noise filter

vbn and vbp reach the ring through an RC low-pass inside the bias cell. Rfilter_n and Rfilter_p (res_xhigh_po, 0.35 x 1350 um, about 10 MOhm) run from the diodes (nodes vbn_diode and vbp_diode) to the output pins, and MOS capacitors of about 5.5 pF hold the pins: Mcap_n to vss and Mcap_p to vdda, each eight fingers of 10/9 um. An AC run at tt with the ring and DAC as the load puts the poles at 2.84 kHz (vbn) and 3.03 kHz (vbp), below the 10 kHz lower edge of the jitter band. The flicker noise of the diodes, of the mirror and of the current reference is attenuated inside the band. No DC current flows in the resistors, so the ring sees the diode voltages exactly, and the mirror ratio of 36, the bias current and the threshold-referenced temperature behaviour stay as they were. Mcap_p is tied to vdda so that it holds the ring's PMOS gate-source voltage, not its gate voltage, when the supply moves.

## Start-up bypass

The filters' time constant of about 55 us is far longer than the 5.1 us of the BIAS state, so switches short both resistors during start-up. On vbn an NMOS (Mbypass_n, 4/0.15 um) and a PMOS (Mbypass_np, 4/0.15 um) work as a transmission gate. The PMOS sits in its own well tied to the diode side, because with its well at vdda it would not conduct at 0.95 V. On vbp an NMOS alone (Mbypass_p) is strongly on, because vbp sits near 0.5 V.

A timer opens the switches once the bias core runs. While the start-up branch kicks the core, st is high and Mtimer_reset holds the node timer at 0 V. Once vbn is up, st falls and Mtimer (0.42/6 um from the core mirror, about 0.1 uA) charges Mcap_timer (10/10 um pfet, about 0.7 pF). When timer crosses the threshold of the first inverter (long devices, to limit its crowbar current on the slow ramp), the bypass signal falls and the switches open. Because the timer starts from the core's own start and not from the supply, a slow supply ramp cannot open the switches before the diodes have settled. Opening the switches moves the lines by less than 0.2 mV, or 0.02 % of the ring's frequency, which then decays with the filters' time constant.

Bias cell alone with 0.3 pF on each line, vdda ramped from 0 V to vdd in 1 us (a run outside signoff), schematic:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| st falls (us from the ramp's start) | 0.75 | 0.74 | 0.75 |
| bypass opens (us from the ramp's start) | 2.44 | 3.98 | 1.90 |
| vbn line minus diode, 0.1 us before the opening (mV) | −0.003 | −0.001 | −0.002 |
| vbp line minus diode, 0.1 us before the opening (mV) | −0.002 | −0.011 | −0.001 |
| vbn line at 7.9 us minus its value 0.1 us before the opening (mV) | −0.06 | +0.08 | −0.16 |
| vbp line at 7.9 us minus its value 0.1 us before the opening (mV) | −0.09 | −0.09 | −0.08 |
| supply current at the end (uA) | 79.2 | 63.2 | 95.7 |

The supply current is that of the old cell, because the filter, the switches and the timer draw no static current.

## Results

Bias point bench (`benches/bias_point.sp`, `signoff sim signoff/gabilo.toml bias_point --corner CORNER`) with bias, ring_core, out_buffer and dac at band 2 and code 128, run here with the same deck and the corner headers outside signoff. vbn and vbp are the ring's pins, the starving currents are the sums over the eight fixed NMOS and the eight fixed PMOS devices, all averaged over eight ring periods after 20 ns of free running. Schematic, no mismatch.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| vbn (V) | 0.95135 | 0.95147 | 0.95313 | 0.95268 | 0.93859 | 0.93872 |
| vbp (V) | 0.50358 | 0.50338 | 0.55012 | 0.54985 | 0.52031 | 0.52015 |
| fixed NMOS current (uA) | 335.20 | 334.86 | 278.02 | 277.52 | 373.81 | 373.31 |
| fixed PMOS current (uA) | 313.08 | 312.19 | 266.84 | 266.16 | 358.45 | 357.37 |
| ring at band 2, code 128 (MHz) | 489.26 | 489.39 | 364.79 | 364.76 | 646.29 | 646.56 |

Every starving current stays within 0.3 % of the old cell's, and the ring's frequency within 0.05 %. The small shifts come from the ring's own switching, which now moves the stiffer lines less, and at ss_hot from junction leakage. At 125 °C the junctions of the bypass switches on the line side leak to the substrate, and through 10 MOhm they move the lines: vbn sits 0.45 mV and vbp 0.27 mV below the old cell's values. With the first bypass (NMOS of 2 um, PMOS well at vdda) vbn sat 0.18 mV above it instead. In the noise budget's deck at tt the 600 MHz point moved from 600.03 to 599.40 MHz (−0.10 %) at band 1, code 140.

Noise budget (`python -m gabilo.noise`) at tt on the schematic netlists, before (the cell of main) and after, both with the series nudges on vbn and vbp described in the note on the noise budget. Every figure is an estimate from simulated sensitivities, in ps rms from 10 kHz to 25 MHz at 600 MHz.

| source | before | after |
|---|---|---|
| ring devices, thermal and flicker | 0.87 | 0.82 |
| bias | 9.30 | 0.49 |
| fine path | 1.45 | 1.48 |
| pulse_gen and switch | 0.15 | 0.14 |
| TDC quantisation | 0.28 | 0.28 |
| reference | 0.36 | 0.36 |
| total (limit 8, stretch 6) | 9.47 | 1.83 |
| 600 MHz point, free-running (band 1, code 140) | 600.03 MHz | 599.40 MHz |
| β at N = 12 | 0.993 | 0.981 |
| lock range at N = 12 | 0.84 % | 0.86 % |
| gain of vbn, vbp (% per mV) | +0.124, −0.103 | +0.124, −0.103 |
| CPU time | 209 s | 243 s |

Inside the bias figure, MND gives 0.43 ps (7.83 before), MNE 0.22 ps (3.84), MPA 0.05 ps (2.26) and MPC 0.04 ps (2.13). The budget reads no resistor noise. Read from the same runs, R1 gave 0.79 ps before and 0.005 ps after. The kit's res_xhigh_po model has no noise in `.noise`, so the filter resistors' thermal noise is a hand estimate: 4kTR of 10 MOhm through the simulated filter transfer and the measured gains gives 0.15 ps (vbn) and 0.13 ps (vbp), 0.20 ps together. With it the bias gives 0.53 ps and the total 1.84 ps.

## What failed and the fix

The noise budget gave 9.47 ps at tt against the limit of 8 ps, and 9.30 ps of it came from the bias. The vbn diode MND and the copy MNE were 0.5/0.3 um, and the ring's fixed starving devices mirrored them 16 times (36 times in the present ring), so their flicker noise, and that of the mirror behind them, moved the ring's frequency inside the band, where neither the injection nor the 5 kHz track loop removes a frequency error. Larger diodes at the same length would need more current in proportion to keep the ring's current, and a longer diode would break the mirror ratio over the corners, so the lines were filtered instead.

The first timer (Mtimer at 0.42/0.5 um) opened the switches 0.19 us after st fell, while the diodes were still settling, and left vbn 3.5 mV and vbp 15 mV off for the filters' 55 us. The bypass was also weak on vbn: with its well at vdda the PMOS was off near 0.95 V, and the NMOS had too little gate drive. Mtimer was lengthened to 6 um, Mbypass_n widened to 4 um and the PMOS given its own well. Both lines then match the diodes within 0.003 mV when the switches open.

The first budget run on the filtered cell gave 0.11 ps for the bias with gains of +0.029 and −0.023 % per mV on vbn and vbp. The gains were wrong: the budget nudged each line with 0.5 uA of DC current, which through 10 MOhm pushed the line by hundreds of mV. The nudges on vbn and vbp are now series voltage sources, and they give +0.124 and −0.103 % per mV on both the old and the new cell.
