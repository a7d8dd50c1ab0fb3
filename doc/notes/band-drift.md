# Drift after a band change

The drift bench (`signoff sim signoff/gabilo.toml drift --corner CORNER`, which runs `python -m gabilo.osc drift`) starts the ring in band 15 at code 128, switches to band 2 after 100 ns and compares the frequency over 10 ns windows 20 ns and 1 us after the change. The row band_drift holds the difference to 0.01 %. Before the band change run, a 50 ns run of the ring's start alone measures how far the start pulls vfine, vbn and vbp, and the band change run starts each of them that far above its operating point (see A settled start below). The sections that follow are in the order in which the bench and the ring were changed, so the earliest figures are of older designs and a 2 us late window.

## What moves

The deck of the bench was run at ff_cold with the bias lines, vfine, the replica node vfp and the bank plates written out (a diagnostic run outside signoff, schematic). Each figure below is the mean over whole ring periods in the bench's two windows.

| node | 20 ns after the change | 2 us after | late minus early |
|---|---|---|---|
| ring frequency | 931.874 MHz | 932.833 MHz | +0.103 % |
| vbn | 938.767 mV | 939.188 mV | +0.421 mV |
| vbp | 516.121 mV | 516.043 mV | −0.078 mV |
| vfine | 971.113 mV | 971.203 mV | +0.091 mV |
| vfp (replica) | 465.663 mV | 465.539 mV | −0.123 mV |
| bank plate, bit 3 | 1887.03 mV | 1889.59 mV | +2.56 mV |
| bank plate, bits 0 and 2 | 1889.56, 1889.38 mV | 1889.68, 1889.63 mV | +0.12, +0.25 mV |
| vbn diode, vbp diode | 938.772, 516.736 mV | 938.772, 516.735 mV | 0.000 mV |

vbn does not recover towards its diode after the change. It crosses the diode's voltage and keeps rising at a steady 0.21 mV/us, and vbp falls at 0.04 mV/us. The ring's gains at ff_cold, band 2 and code 128 (a run of 80 ns with each line nudged by 1 mV through a series source, reltol = 1e-4) are +0.178 % per mV for vbn, −0.132 % per mV for vbp and +0.189 % per mV for vfine, the last including the replica's vfp. Through them the three lines predict +0.075, +0.010 and +0.017 %, together 0.102 % of the measured 0.103 %. The plates add nothing that the frequency can see, because a plate reaches its ring node only through its MIM capacitor, which is linear, and the switch junction on the plate is a few fF.

## Cause

A steady current of about 1 nA flows out of the ring's vbn pin into the line, measured with a 0 V source between the bias and the ring and averaged over whole periods. No current can flow there in a periodic steady state: the kit's nfet_01v8 has no gate tunnelling (igcmod = 0) and its charges are conserved (capmod = 2). The current is the solver's, because it follows the Newton tolerance and not the time step (table below). A charge-based model conserves charge only to within the last Newton correction at each step, and on a normal node that error is removed at once. The filtered lines sit behind 10 MOhm, so the errors of many steps add up and the line walks. Before the filter the diodes held the lines through a few kOhm, and the same current moved them by microvolts.

| ff_cold, 400 ns run (band change at 100 ns) | current out of the ring's vbn pin, 150 to 390 ns | vbp pin | vfine pin |
|---|---|---|---|
| reltol 1e-3 (default), steps up to 100 ps | −0.92 to −1.04 nA | +0.11 to +0.15 nA | −0.45 to −0.54 nA |
| reltol 1e-3, steps up to 20 ps | −1.29 to −1.32 nA | +0.48 to +0.53 nA | −0.57 to −0.60 nA |
| reltol 1e-4, steps up to 100 ps | −0.05 to −0.13 nA | +0.03 to +0.13 nA | −0.02 to −0.06 nA |
| reltol 1e-5, steps up to 100 ps | −0.007 to −0.010 nA | +0.03 to +0.04 nA | −0.002 to −0.004 nA |

Over 160 to 390 ns vbn rises at 0.185, 0.025 and 0.005 mV/us at reltol 1e-3, 1e-4 and 1e-5.

The kick of a band change through the ring's starving gates is real but small. At reltol = 1e-5 the change from band 15 to band 2 steps vbn by +0.03 mV, vbp by −0.17 mV and vfine by +0.1 mV within 20 ns. vfine settles through the DAC filter (0.3 us) before the early window. The kicks on vbn and vbp recover with the filter's 55 us, so only 3.6 % of them is gone by the late window, which moves the ring by about 0.001 %. The bias and the ring were not changed.

## Fix

The band change run now sets `reltol = 1e-4` (DRIFT_RELTOL in gabilo/osc.py). The band table and the tuning runs of the oscillator bench keep the default, because each of them measures its point within a few tens of ns of its own operating point, where the walk is a few microvolts. The bias and the ring are unchanged, so the band margins, fmax and the noise budget are too (the oscillator bench and the noise budget were not rerun).

## Results

`signoff sim signoff/gabilo.toml drift --corner CORNER` with reltol = 1e-4, schematic netlists of bias, ring_core, out_buffer and dac, no mismatch, one ngspice process at a time on a shared machine.

| corner | 20 ns after the change | 2 us after | band_drift_pct | CPU |
|---|---|---|---|---|
| tt | 727.3679 MHz | 727.4790 MHz | 0.0153 (missed) | 981 s |
| ss_hot | 561.1656 MHz | 561.1924 MHz | 0.0048 | 734 s |
| ff_cold | 931.4886 MHz | 931.6631 MHz | 0.0187 (missed) | 1308 s |

At the default tolerance the same design read 0.031, 0.021 and 0.103 % (ff_cold 469 CPU-s). The row is still missed at tt and ff_cold, and what is left is the walk at reltol = 1e-4: at ff_cold 0.025 mV/us on vbn and 0.029 mV/us on vfine give about 0.009 % and, if vfine kept its rate, 0.011 % over 2 us, close to the 0.0187 % read. The 400 ns run at reltol = 1e-5 walks vbn by 0.005 mV/us, vbp by +0.009 mV/us (its recovery from the kick) and vfine by 0.009 mV/us, which over 2 us gives about 0.003 % at ff_cold. This is an estimate from a short diagnostic run, not the row's figure, and the whole run at reltol = 3e-5 does not confirm it. That run (the bench's deck at ff_cold outside signoff, 32 CPU-minutes) reads 931.441 MHz at 20 ns and 931.576 MHz at 2 us, 0.0145 %. Over the two windows vbn rises by 0.031 mV, vfine by 0.006 mV and vbp falls by 0.052 mV, which predict 0.005, 0.001 and 0.007 %. The walk of vbn shrinks with the tolerance, but that of vbp does not (−0.078 mV at 1e-3, −0.052 mV at 3e-5), so its cause is still open. It is the next thing to measure, with the current out of the ring's vbp pin over the whole 2 us.

## On the repaired bank

The bank plates are now held at vmid through resistors with ωRC = 10 at 400 MHz, the switch sources
sit on vlow, and the stages are 1.5 times wider (see the bank plate note). The plates that the change
releases start from vlow and settle to vmid.

`signoff sim signoff/gabilo.toml drift --corner CORNER`, reltol = 1e-4, schematic netlists of bias,
ring_core, out_buffer and dac, no mismatch, two ngspice processes at a time on a shared machine.

| corner | 20 ns after the change | 2 us after | band_drift_pct | CPU |
|---|---|---|---|---|
| tt | 771.4919 MHz | 772.7699 MHz | 0.1656 (missed) | 1887 s |
| ss_hot | 597.0258 MHz | 598.3583 MHz | 0.2232 (missed) | 1505 s |
| ff_cold | 1030.5989 MHz | 1031.6081 MHz | 0.0979 (missed) | 2673 s |

The repaired bank drifts far more than the hold at vdda did. A diagnostic run of the bench's deck at
tt outside signoff (signoff's ngspice settings, reltol = 1e-4, the change at 100 ns and the run to
400 ns with 30 ps steps in both windows) shows three parts:

| node | 20 to 30 ns after the change | 288 to 298 ns after | late minus early |
|---|---|---|---|
| ring frequency | 771.492 MHz | 772.280 MHz | +0.102 % |
| vmid | 767.9 mV | 794.2 mV | +26.3 mV |
| released plate plate_p0_0, mean | 714.4 mV | 779.5 mV | +65.1 mV |
| vlow | 260.2 mV | 269.8 mV | +9.7 mV |
| vfine | 924.88 mV | 924.93 mV | +0.05 mV |
| vbn, vbp | 951.26, 502.99 mV | 951.29, 502.95 mV | +0.03, -0.04 mV |

The released plates start from vlow and draw about 0.5 pC from vmid, whose follower runs at 4 uA and
lets vmid sag by 27 mV at the early window. It recovers within about 100 ns. A plate's own DC level
settles with R times all of its capacitance, the MIM unit and the resistor's and switch's own about
6 fF, which is about 7 ns for bit 0, so the early window still sees its tail. The ring then gained
another 0.06 % between 300 ns and 2 us after the change, which neither vmid, vlow nor the plates
explain, and whose cause is not found yet. In the same run the frequency read over 100 ps steps
250 ns after the change was 0.05 % below that read over 30 ps steps 290 ns after it, so part of what
the bench resolves is the step.

Three changes are the next attempt: a stiffer vmid (ten times its standing current and a larger
decoupling capacitor), vlow and vmid closer together, so that a released plate moves less, and the
current out of the released plates and the ring's vfine pin measured over the whole 2 us.

## Stiffer vmid and vlow

On the extracted ring core the bench read 0.181, 0.285 and 0.162 % at tt, ss_hot and ff_cold (sign-off
run at 66ddefa). Diagnostic runs of its deck at ff_cold (outside signoff with signoff's ngspice
settings, reltol = 1e-4, 700 ns, the extraction of that commit) split what moves:

| ff_cold, extraction, band 15 to band 2 | 10 ns after the change | 100 ns after | 590 ns after |
|---|---|---|---|
| ring frequency | 806.554 MHz | 807.559 MHz | 808.157 MHz |
| vmid | 781.0 mV | 824.0 mV | 824.4 mV |
| vfine | 970.71 mV | 970.83 mV | 971.08 mV |

The first part, +0.125 % within 100 ns, is vmid and the released plates. The second, +0.074 % over
the next 500 ns, follows vfine, which climbs 0.25 mV toward the DAC's own level (971.1 mV) with the
DAC filter's time constant. The ring starts from its operating point at t = 0, and its start kicks
vfine from 971.08 mV to a mean of 970.50 mV over the first 10 ns; on the schematic (a diagnostic run of
the same deck) vfine moved by only 0.05 mV between the two windows. The band change at 100 ns falls inside that recovery, so the bench reads the
start of the run as well as the change.

vmid and vlow now recover within 20 to 30 ns (ten times the followers' current, see the bank plate
note). On the extraction of that design at ff_cold the bench read 0.1337 % (808.5857 MHz at 20 ns,
809.6664 MHz at 1 us, 1438 CPU seconds, `signoff sim` at 942e593 on a loaded machine), against
0.162 % before. What is left is mostly the vfine recovery from the start of the run. The bench's
next step is to change the band only once vfine has settled from the start, or to start vfine where
the ring's start leaves it, as the loop bench does with its timing runs; either moves the figure
away from the start of the run without changing the row.

## A settled start

The ring starts from its operating point at t = 0, and its start pulls every filtered line down by a
fraction of a mV. vfine then recovers through the DAC filter (about 250 ns), and vbn and vbp through
the bias filter (55 us). On the chip a band change comes with the ring long running and these lines
settled, so the bench was reading the start of its own run as well as the change. Diagnostic runs of
the bench's deck (outside signoff with signoff's ngspice settings, extracted ring core at 0e55067,
reltol = 1e-4) split what moved between the two windows, as means over whole ring periods:

| late window minus early window | tt | ff_cold |
|---|---|---|
| ring frequency | +0.095 % | +0.107 % |
| vfine | +0.341 mV | +0.384 mV |
| vfp (replica, follows vfine) | −0.456 mV | −0.553 mV |
| vbn | +0.027 mV | +0.049 mV |
| vbp | −0.021 mV | −0.006 mV |
| vmid | +7.02 mV | +2.75 mV |
| vlow | −0.61 mV | −0.31 mV |

The start's pull was read from the bench's own start runs (`signoff sim` at 3bb48fb):

| pull of the start | tt | ss_hot | ff_cold |
|---|---|---|---|
| vfine (operating point) | −0.506 mV (924.911 mV) | −0.332 mV (878.728 mV) | −0.607 mV (971.083 mV) |
| vbn | −0.172 mV | −0.122 mV | −0.184 mV |
| vbp | −0.631 mV | −0.645 mV | −0.664 mV |

Changing the band only once vfine has settled would have cost several filter time constants, about
1 us more of run, which doubles the bench. The bench instead runs the start alone for 50 ns with the
same deck and tolerances, reads each line over whole periods from 5 to 25 ns and from 25 to 45 ns,
draws the two means back to t = 0, and starts the band change run with the line and its filter
resistor's body node raised by that pull. The start run costs under half a CPU-minute. A diagnostic
run at ff_cold confirmed it: vfine then held 971.08 mV within 4 uV from 5 to 50 ns, where it had
started 0.61 mV low and climbed about 2 uV/ns. In the band change runs below, vfine moves by less than
0.01 mV between the windows (figures drift_vfine_early_mv and drift_vfine_late_mv).

With the settled start and reltol = 1e-4 the bench read 0.0488, 0.0839 and 0.0636 % at tt, ss_hot and
ff_cold (`signoff sim` at d6039e5 and 345a758, 484, 408 and 720 CPU seconds), against 0.095, 0.110 and
0.107 % with the old start. That split the old figure into vfine's recovery (about 0.045 % at tt and
ff_cold) and the rest.

## Newton walk at reltol = 1e-4

With vfine settled, the lines still walked at ff_cold, which no recovery explains: vfine rose above
its own DAC node, and vbn rose at the same rate whether it started 0.18 mV below its bias diode or at it. Runs of 400 ns at
ff_cold with the settled start (the bench's deck outside signoff, 100 ps steps, no fine windows) read
the walk from 200 to 385 ns:

| ff_cold, 200 to 385 ns | reltol 1e-4 | reltol 1e-5 | reltol 1e-5, trtol 70 |
|---|---|---|---|
| vbn | +0.049 mV/us | +0.002 mV/us | +0.003 mV/us |
| vbp | −0.025 mV/us | −0.009 mV/us | −0.002 mV/us |
| vfine | +0.040 mV/us | +0.003 mV/us | +0.005 mV/us |
| ring frequency, 20 ns to 285 ns after the change | +0.009 % | +0.012 % | +0.013 % |
| CPU of the 400 ns run | 215 s | 565 s | 244 s |

The walk follows the Newton tolerance. A tighter reltol alone also shortens the steps through the
truncation error control, which is what made it 2.6 times as costly. The band change run therefore
sets reltol = 1e-5 with trtol = 70 (DRIFT_TOLERANCES in gabilo/osc.py). trtol scales the truncation
error tolerance, so raising it by the factor by which reltol falls keeps the steps close to those at
1e-4. The frequency over 10 ns at 100 ps
steps is noisy to about 0.005 % at both 1e-4 and trtol = 70 and smooth at 1e-5 with the default
trtol. Inside the bench's windows the steps are held at 30 ps, where the periods of the late window at
ff_cold spread by 0.0075 %, which is about 0.001 % on the mean of eight periods.

## Results with the settled start

`signoff sim signoff/gabilo.toml drift --corner CORNER` at 3bb48fb, extracted ring core, schematic
netlists of bias, out_buffer and dac, no mismatch, three ngspice processes at a time on a shared
machine.

| corner | 20 ns after the change | 1 us after | band_drift_pct | vfine, early and late | CPU |
|---|---|---|---|---|---|
| tt | 613.0743 MHz | 613.3046 MHz | 0.0376 (missed) | 924.9114, 924.9180 mV | 534 s |
| ss_hot | 480.3259 MHz | 480.7101 MHz | 0.0800 (missed) | 878.7378, 878.7310 mV | 403 s |
| ff_cold | 808.8159 MHz | 808.9790 MHz | 0.0202 (missed) | 971.0837, 971.0908 mV | 708 s |

## What is left: the released plates

The change from band 15 to band 2 releases bits 0, 2 and 3, and their plates rise from vlow toward vmid
through the hold resistors. On the extraction they settle far slower than the 4 ns of the resistor and
the MIM unit alone, and the early window sees their tail. Diagnostic runs of the bench's deck at
3bb48fb (outside signoff with signoff's ngspice settings and the bench's tolerances, 400 ns, every step
at most 30 ps) give, for the bit 0 plate of node p0 and for vmid, the distance from the settled level,
and the frequency against its level 100 ns after the change:

| after the change | 20 ns | 30 ns | 40 ns | 60 ns | 100 ns |
|---|---|---|---|---|---|
| tt, ring frequency | −0.035 % | −0.014 % | −0.006 % | −0.001 % | 0 |
| tt, bit 0 plate | −75.0 mV | −34.6 mV | −15.9 mV | −3.3 mV | −0.1 mV |
| tt, vmid | −7.06 mV | −2.89 mV | −1.19 mV | −0.21 mV | −0.01 mV |
| ss_hot, ring frequency | −0.078 % | −0.036 % | −0.018 % | −0.005 % | 0 |
| ss_hot, bit 0 plate | −158.6 mV | −84.0 mV | −45.1 mV | −15.0 mV | −1.4 mV |
| ss_hot, vmid | −13.17 mV | −6.79 mV | −3.52 mV | −1.09 mV | −0.09 mV |
| ff_cold, ring frequency | −0.012 % | −0.003 % | −0.001 % | −0.000 % | 0 |
| ff_cold, bit 0 plate | −24.9 mV | −9.1 mV | −3.3 mV | −0.4 mV | 0.0 mV |
| ff_cold, vmid | −2.75 mV | −0.76 mV | −0.22 mV | −0.02 mV | 0.00 mV |

Each entry is a mean over whole periods in a 10 ns window that starts at that time, and the plate and
vmid are taken against their level 285 ns after the change. The ff_cold frequency is from the 400 ns
run at reltol = 1e-5 with the default trtol above, because at trtol = 70 without the bench's fixed
windows its 10 ns readings scatter by about 0.01 %. The bit 0 plate settles with about 13, 16 and
10 ns at tt, ss_hot and ff_cold, and vmid with it, because vmid supplies the plates' charge.

The frequency follows the plates. It comes within 0.01 % of its settled value only 25 to 50 ns after
the change, and from 100 to 285 ns after the change it holds within 0.002 % at every corner, so what
the bench reads at tt and ss_hot is this settling and not a walk. At ff_cold the bench reads about
0.007 % more than the settling, a residue of the solver at that corner. What is left is the ring
core's bank hold, not the bias, the DAC or the bench.

A diagnostic run of the bench's deck at tt with every hold resistor at half its length (outside signoff,
the extraction otherwise unchanged, so an estimate and not a design) read 0.0120 % (619.6588 MHz at
20 ns, 619.7330 MHz at 1 us, 637 CPU seconds), with the bit 0 plate 21 mV from its settled level in the
early window. That is a third of the figure at tt. If ss_hot scales the same way it would keep about
0.025 %, so shorter resistors alone do not meet the row.

The ring core and its layout were not changed here. What would meet the row is a faster release of
the plates to vmid: shorter hold resistors, if the extraction reserve and the off units' residual
capacitance allow it, or a switch that ties a released bit's plates to vmid for a few ns after the bit
turns off.

## Attempts

| attempt | result |
|---|---|
| resistor hold of the bank plates, default tolerance, before the bias filter (see the bank plate note) | 0.0005, 0.0080 and 0.0156 % at tt, ss_hot and ff_cold |
| same ring with the bias filter, default tolerance | 0.031, 0.021 and 0.103 % |
| same design, reltol = 1e-4 | 0.0153, 0.0048 and 0.0187 % |
| same design, reltol = 1e-5, 400 ns at ff_cold only | walk of the lines predicts about 0.003 % (estimate) |
| same design, reltol = 3e-5, whole run at ff_cold outside signoff | 0.0145 % |
| plates held at vmid (ωRC 10), switch sources on vlow, stages 1.5 times wider, reltol = 1e-4 | 0.1656, 0.2232 and 0.0979 % |
| same on the extracted ring core | 0.181, 0.285 and 0.162 % |
| vmid and vlow followers at ten times the current, extracted ring core, KLU | 0.1028, 0.1096 and 0.1297 % (sign-off run at 448a789; 0.1337 % at ff_cold with the default solver at 942e593) |
| same, vfine, vbn and vbp started where the ring's start leaves them, reltol = 1e-4 | 0.0488, 0.0839 and 0.0636 % (`signoff sim` at d6039e5 and 345a758) |
| same, reltol = 1e-5 with trtol = 70 | 0.0376, 0.0800 and 0.0202 % (`signoff sim` at 3bb48fb); what is left is the released plates' settling |

The other benches that run the filtered lines for microseconds at the default tolerance (the loop bench) see the same walk, about 0.05 % per us of the ring's frequency at ff_cold. It was not checked whether this moves their figures.
