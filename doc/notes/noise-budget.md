# Noise budget

The noise budget (`gabilo.noise`) estimates the integrated jitter of clk_out at 600 MHz from 10 kHz to 25 MHz. It measures small-signal sensitivities and device noise densities on the schematic netlists, so every figure it gives is an estimate from simulated sensitivities, not a measured random jitter. ngspice's devices are silent in a transient, and it has no periodic noise analysis.

## Method

You call `budget(setting, point=None, beta=None)` with the bench setting of `gabilo.deck` (header, netlist, corner supply and run folder). It returns a dictionary whose `jitter_ps` holds each source and the root-sum-square `total` in ps rms. It also returns the 600 MHz point, β, the lock range at N = 12, the tuning gains, the spectra and the CPU time. When you pass `point` (band, code and free-running frequency) or `beta` from your own runs, the budget skips its own search or injection run.

| source | how it is measured |
|---|---|
| ring devices, thermal and flicker | impulse sensitivity of p0 from 32 charge kicks of 2 fC, frozen `.noise` of ring_core at 32 phases of the cycle, free-running L(f), then the injection's high-pass |
| bias | `.noise` of the bias block into vbn and vbp, through the ring's measured gains per volt, then the injection's high-pass |
| fine path | `.noise` of the DAC, its RC and the ring's vfp replica into vfine and vfp, through the measured gains, then the injection's high-pass |
| pulse_gen and switch | shift of the injection pulse's falling edge per charge at each internal edge, and frozen `.noise` into that node, then the injection's low-pass |
| TDC quantisation | σ_q = q/√12 with q = 101 ps (the TDC bench at tt), white at 50 MHz, through a first-order track loop of 5 kHz |
| reference | a typical 50 MHz crystal oscillator as datasheets state it (−125, −140, −150 and −155 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and above), times N², then the injection's low-pass |

The free-running ring deck contains bias, ring_core, out_buffer, dac and pulse_gen (inj_en low), with the clock sink and the divider's clock gates as a capacitor on clk_out (estimated from their gate areas). The divider itself is left out because its 290 devices would triple the run time, and the ring sees clk_out only through the AC-coupled buffer. In one ngspice process the deck runs the ring free, then once with each tuning node nudged by a few mV, and twice with the kicks. vbn and vbp are nudged by ±4 mV from voltage sources between the bias block's outputs and the ring, because those lines are filtered through 10 MOhm and a DC current would move them by volts. vfine and vfp take a small DC current. The four nudged runs give the gain of the ring's frequency per volt of each tuning node, solved from the measured voltage shifts so that the coupling through the replica is included.

The kicks are triangular current pulses of 20 ps into p0, spaced 1.53 periods apart so that they step once across the cycle. One least-squares fit over the crossings of all four pairs gives each kick's phase step. The second run repeats the kicks with the opposite sign, and the mean of the two runs is the sensitivity. This is needed because the breakpoints of each kick move the ring's phase through the time step by up to 0.003 rad, the same for either sign, which is as large as the response itself in the quiet part of the cycle. The other seven nodes take p0's sensitivity shifted by their own delay in the cycle. A check run outside the budget kicked p2, the node that drives the output buffer, in the same way: its sensitivity correlates with p0's shifted by 0.264 of a period at 0.92, but its rms is 23 % larger (0.0039 against 0.0031 rad/fC), probably because p0 also carries the injection switch's junctions. If every node other than p0 and n0 were like p2, the ring's figure would read about 20 % low.

The switch's own channel noise while it is on is not simulated. Shorting the pair through its resistance leaves a thermal charge of about √(kT C) = 0.013 fC on each node of pair 0 at release (for about 40 fF a node), which the ring's largest sensitivity of 0.008 rad/fC turns into about 0.03 ps a pulse, well below the pulse_gen figure. This is a hand estimate, not a simulation.

For the frozen `.noise`, ring_core is held at each of 32 phases of the free run by voltage sources on all eight nodes, with vbn, vbp and vfine held at their running means. The current into each held node is read through a noiseless transresistance, and the noise of each device comes out apart, split into thermal (at 100 MHz) and flicker (10 kHz to 10 MHz). Thermal noise adds as the mean of sensitivity squared times density. Flicker noise is taken as a stationary source scaled by the device's conduction, so each device upconverts through its own mean of sensitivity times noise amplitude, and the devices add in power. The replica devices of vfp are counted in the fine path, not in the ring. `.noise` runs with the default sparse solver, because KLU gives wrong densities, and the budget refuses a log that shows KLU. No nfet_g5v0d10v5 is in any of these decks.

The injections act as a first-order discrete loop that removes β of the phase error each reference period, with the correction held between injections. The output follows the injection instant and the reference through G(f) = β/(1 − (1 − β)e^(−jωT)) · (1 − e^(−jωT))/(jωT), and the ring's own phase through 1 − G, with three aliases of the free-running noise on each side. With β near 1 the ring's phase error is reset every reference period, so a slow frequency error δf leaves an average phase offset of π T_ref δf. The bias and fine path enter this way.

## Results

`python -m gabilo.noise` at tt on the schematic netlists at commits 8af977a and 7c21aae, which gave the same figures, no mismatch, 233 and 275 CPU-s on a shared machine with one ngspice process at a time. The 600 MHz point is band 1, code 140 (600.2 MHz free-running), β = 0.995 and the lock range at N = 12 is 0.84 %.

| source | ps rms, 10 kHz to 25 MHz | plan |
|---|---|---|
| ring devices, thermal and flicker | 0.87 | 5.0 |
| bias | 9.28 | 3.0 (with the fine path) |
| fine path | 1.45 | |
| pulse_gen and switch | 0.15 | 1.5 |
| TDC quantisation (σ_q (π f_bw/f_ref)^½ over all offsets: 0.52) | 0.28 | 1.0 |
| reference | 0.36 | 2.0 |
| total, an estimate (limit 8, stretch 6) | 9.45 | 6.4 |

| measured sensitivity at tt | value |
|---|---|
| ring frequency per mV on vbn, vbp, vfine, vfp | +0.125, −0.103, +0.049, −0.052 % |
| p0 charge sensitivity | −0.0075 to +0.0081 rad/fC |
| free-running L(1 MHz), ring devices alone | −101 dBc/Hz |
| pulse_gen white jitter of the release edge | 0.16 ps rms a pulse |

A third run at commit a75de39 with ngspice's default compatibility mode instead of the mode that signoff sets (hsa) gave 9.47 ps in total and β = 0.993, in 190 CPU-s.

The phase noise by source is plotted in the PNG `doc/plots/phase_noise_tt.png`, which names its run.

## What failed and the fix

The estimate misses the jitter limit at tt. The bias block dominates, and inside it the two diodes that set vbn (MND) and copy the current into the vbp diode (MNE). Each is 0.5/0.3 um, and the ring's fixed starving devices mirrored them 16 times in the ring of that estimate (36 times now), so their flicker noise moves the ring by about 1.3 kHz/√Hz at 10 kHz. With β near 1 this gives 9.3 ps of in-band phase wander, which the 5 kHz track loop is too slow to remove. The ring's own devices give only 0.87 ps.

The fix is in the bias block or at the ring's bias inputs, not in the ring's stages. A run of the bias and fine-path noise alone on a copy of the netlist with MND and MNE at 4/2.4 um and MPD at 8/2.4 um (the same W/L, 64 times the area) gave 3.9 ps for the bias, or about 4.3 ps in total with the other sources as above. That copy did not reset the bias point or the gains, so the figure is only a guide. An RC low-pass on vbn and vbp at the ring's inputs (res_high_po and a MOS or MIM capacitor, with its pole below 10 kHz) would keep most of the bias noise out of the band, but its time constant of more than 16 us exceeds the BIAS state's 5.1 us, so it would need a bypass at start-up. Larger diodes are the simpler fix.

The first kick run, with kicks of alternating sign in one transient, gave a sensitivity whose sign flipped from kick to kick in the quiet part of the cycle. That was the time-step effect described above, and the two runs of opposite sign remove it. The first free-running deck, with the divider, 200 steps a period and longer runs, took 468 CPU-s for that part alone. Dropping the divider and running 100 steps a period brought the whole budget to 233 CPU-s.

The bias block now filters vbn and vbp below the band (see the note on the bias noise filter), and the same budget at tt gives 0.49 ps for the bias and 1.83 ps in total. The budget counts no resistor noise, because ngspice names it `onoise_r` and the bias group reads only device names. Read from the same runs, the core resistor R1 gave 0.79 ps before the filter (left out of the 9.3 ps) and 0.005 ps after it, and the filter resistors' own thermal noise, which the kit's res_xhigh_po model leaves out of `.noise`, is a hand estimate of 0.20 ps.

## Planted fault

`tests/faults/weak_injection.patch` draws the second terminal of the injection switch to the n1 track instead of n0 in `layout/ring_core.tcl`, so the switch shorts p0 to n1 and not to its complement. Its `[[fault]]` entry weak_injection in `signoff/gabilo.toml` expects the `jitter` row to fail at tt, and since that row reads the noise bench, the check reruns only that bench, about 6 CPU-minutes. The schematic copy of the slip and `make noise-fault` are gone, because the fault on the noise bench runs the same budget on the extracted ring inside signoff.

`signoff sim signoff/gabilo.toml noise --corner tt`, clean at commit 75cb0e5 and on a copy of it with the patch applied and `make layout` rerun, ring core extracted (capacitance only), the other blocks schematic, no mismatch. The second column is the same bench on a copy with the switch drawn to p2, the slip the fault first named, at commit 03bb490 (the same budget, before its CPU time was split).

| figure | clean | switch on p2 | switch on n1 |
|---|---|---|---|
| 600 MHz point | band 4, code 164 | band 4, code 164 | band 4, code 163 |
| β at N = 12 | 1.021 | 0.248 | 0.035 |
| lock range at N = 12 | 0.814 % | 0.655 % | 0.202 % |
| jitter, ring / bias / fine path | 0.55 / 0.36 / 0.48 ps | 2.30 / 2.62 / 1.56 ps | 12.05 / 21.06 / 8.99 ps |
| jitter, total (limit 8), estimate | 0.95 ps | 3.84 ps | 25.87 ps |
| CPU of the bench | 334 s | 340 s | 318 s |

With the switch on p2 the phase response has two stable zeros, and the shallower one, which the budget takes as β, still removes a quarter of a phase error a period, so the jitter stays under the limit and that slip is not caught by the jitter row (it still fails the ring core's LVS). On n1 the response keeps only small lobes (+0.024 and −0.066 of a period) and β falls to 0.035, which the fault check catches.

The earlier runs below were made on the model bench, which ran the budget at its own fitted point and β until the budget got a bench of its own.

The figures below come from `signoff sim signoff/gabilo.toml model --corner tt` on the schematics at commit f49d429, clean and on a copy with the patch applied and `make netlists` rerun. The jitter is the budget's estimate at the model bench's own 600 MHz point and β.

| figure | clean | switch on p2 |
|---|---|---|
| 600 MHz point | band 3, code 114 | band 3, code 115 |
| β at N = 12, transistors | 1.041 | 0.104 |
| lock range at N = 12, transistors | 0.906 % | 0.745 % |
| model kinj, model β | 12, 1.000 | 0.129, 0.104 |
| jitter, ring / bias / fine path | 0.89 / 0.59 / 1.07 ps | 7.42 / 11.48 / 10.08 ps |
| jitter, total (limit 8) | 1.59 ps | 16.98 ps |
| lock time (limit 100 us) | 64.21 us | no lock within 100.4 us |
| CPU of the bench's ngspice runs | 1457 s | 1679 s |

With the switch on p2 the transistor ring's phase response keeps large lobes (+0.089 and −0.180 of a period), so its lock range stays near the clean one, but the stable zero at which β is read is shallow. Its β therefore depends on the point, and the same slip gave 0.286 at the budget's own point (table below). The budget's injection high-pass then leaves 8 to 20 times more of the ring, bias and fine-path noise in the band. In the model's cold start the sequencer passes BIAS, BAND and FINE, then PHASE and CHECK twice, and restarts at BAND without setting the lock flag, so the lock time row fails too. That failure rests on the model ring, whose single-mode response ties its lock range (0.071 % at N = 12) to its small β, and is pessimistic for this ring. The fault entry therefore names the jitter row.

Slips that only shrink the switch were tried first. MINJ at L = 1.5 um instead of 0.15 um, on the same model bench at tt (commit 86f159e), gave β = 0.381 and a lock range of 0.159 % at the model's point (band 3, code 114), and the budget at that β gave 4.90 ps (ring 2.48, bias 2.70, fine path 3.22), under the limit. Other slips were measured at the budget's own point (band 4, code 154) by `measure_beta`, outside signoff:

| slip | β | lock range |
|---|---|---|
| W 9 to 0.9 um | 0.398 | 0.20 % |
| L 0.15 to 1.5 um | 0.307 | 0.19 % |
| source on p2 instead of n0 | 0.286 | 0.67 % |
| source on n2 instead of n0 | 0.087 | 0.55 % |
| source on n1 instead of n0 | 0.070 | 0.22 % |
| source on p3 instead of n0 | 0.070 | 0.22 % |

The runs so far have the jitter growing as β^−1 to β^−1.2, so a slip must bring β to about 0.25 or less at the model's point to fail the row with margin. A β below 0.157 used to stop the model bench, because its fit of the model ring's pull went down only to kinj = 0.2. The model now fits a pull down to kinj = 0.01 (see the note on the behavioural loop), which lets the bench run to its end with the switch on p2. The earlier fault, MINJ at W = 0.6 instead of 6.0 um on the previous ring core, gave 6.00 ps after the bias filter (the budget on a patched copy of the schematic at tt, 295 CPU-s).

## Running the budget

The budget is the command bench `noise` of `signoff/gabilo.toml`, with every analog block as cells, and its rows `jitter` and `jitter_stretch` hold it at tt:

```
signoff sim signoff/gabilo.toml noise --corner tt --out build/signoff/noise_tt
make noise-plot NOISE_RUN=build/signoff/noise_tt/spec/noise/tt
```

`python -m gabilo.noise` searches its own 600 MHz point, measures β and the lock range there with the injection bench's runs, and then calls `budget` with both. It prints `jitter_ps` (the total), one `jitter_SOURCE_ps` a source, `jitter_tdc_formula_ps`, the point (`band_600`, `code_600`, `f_free_600_mhz`), `beta_12`, `lock_range_12_pct`, the CPU of the budget alone (`cpu_budget_s`) and of the whole bench (`cpu_s`). Progress goes to stderr, and `noise/noise_spectra.txt` in the run folder holds L(f) by source for the plot. The command exits with 1 when a simulation or a measurement fails. In the clean run above the budget took 187 of the bench's 334 CPU-s. The model bench, which ran only the budget at its own fitted point and β, spent 133 CPU-s on it at tt and 549 CPU-s in all (`signoff sim signoff/gabilo.toml model --corner tt` at a64ebdd), against 488 CPU-s without it at 75cb0e5, with its rows met and the same lock time (65.87 us).
