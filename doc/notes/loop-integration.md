# Whole loop on transistors

The loop bench (`gabilo/loop.py`, bench `loop`) first finds band, code and fraction for 600 MHz in its own deck, free-running with injection off. It then runs every block on transistors with ctrl in d_cosim, started in lock through PRESET, three times:

| run | preset | periods | holds |
|---|---|---|---|
| balance run | the free-running point | 7 | the first four periods of the spur window (3 to 6), where the mean GRO advance A − B gives the balance |
| spur run | the balance, offset by 4 ps of correction a period | 16 | the spur window, then the CHECK code step reaching the code in period 11 and four periods after it |
| twin | as the spur run | 5 | a 50 ps reference phase step on the reference edge of period 3, the first that finds ctrl in TRACK, and two periods after it |

The spur run and its twin run side by side from the same initial conditions. The model bench fits the model at the corner in a process of its own beside them, and afterwards runs its own twin in the transistors' lock state. These are the failures met while closing the bench at tt, each with its cause and fix.

## Frequency read on the output buffer

The first preset search read the frequency on clk_out. The out_buffer's input is AC-coupled and biased through a 100 kOhm feedback resistor, so its bias was still settling 20 ns into a search run and the edge spacing on clk_out drifted from 625 to 596 MHz while the ring itself ran at a steady 594 MHz. The preset was 0.8 % off, the ring slipped before the injection caught it, and PHASE settled one state early. The search now reads the ring's own frequency on the pair-0 crossings (p0 − n0), and the whole-loop run starts the buffer's bias node at the value that the search ends with.

## DAC lines at zero at the operating point

XSPICE gives every bridge output 0 at the operating point, so the DAC's ladder was solved at code 0 and pulled vfine down by about 1 mV in the first nanoseconds, a 0.15 % step of the ring's frequency that settled over the 300 ns of the filter. The run now sets the code and band lines to their preset levels in its initial conditions and asserts ctrl's reset within the first 12 ps, so the logic drives its preset outputs at once.

## Fine gain too steep

With vfine spanning the whole supply, the ring's fine branch is off below about 0.6 V and steep above it, about 0.95 % per LSB near 600 MHz. The 4 LSB code step then moved the ring by 4 %, beyond the injection's lock range of about 0.9 %. Two res_high_po resistors from the ladder's output to vdda and vss now offset and scale the DAC to 0.60 to 1.25 V, which keeps the gain near 0.33 % per LSB at 600 MHz and still leaves a fine ratio of at least 1.5 at every corner.

## Code during reset

ctrl's code register reads 0 through reset and PRESET, which would have pulled vfine away from the filtered mean that the run starts from. ctrl now drives band and code from the preset registers until the modulator runs, with the code rounded to the nearest step.

## Δ too coarse for the code step

A 4 LSB step moves the ring by about 0.3 % through the 500 kHz filter in the ten periods that follow, which is less than one stage quantum of Δ (about 100 ps at tt). The logic's Δ moved by 0.33 quanta, well inside its own quantisation. The bench therefore judges the step on the window difference A − B taken from the divider's en output, which is the quantity that the TDC quantises, and prints the logic's Δ beside it.

## Divider reset synchroniser

The divider's reset passes through two flops, so its count starts on the third clk_out edge after release. The bench places the release two edges earlier, so that the divider holds state 3 at the first PHASE check and PHASE ends after two steps.

## Operating point at ff_cold

The whole deck's operating point failed at ff_cold (dynamic and true gmin stepping and source stepping), and ngspice fell back to a transient operating point that ran into the bench's time-out. Node sets from the operating point of the analog blocks at rest did not help the search decks either. The bench now solves that rest point once, in a deck of every analog block with the divider in reset and injection off, and starts every later deck from initial conditions on each of its nodes. A deck that sets the code, the band or another static level to other values than at rest leaves the DAC, vfine and those lines to its operating point. The ring keeps its start pattern on seven of its eight nodes. With these initial conditions every operating point at ff_cold converges: the rest deck after true gmin stepping, the search, delay and DAC decks after dynamic gmin stepping, and the timing deck and the whole deck at once, with no transient operating point.

The bank's bottom plates are left to each deck's operating point. An off plate floats, and its level at rest, with every switch off, is not the level that the same plate settles to in another band.

## Start transient of the ring

Started from the rest point, the ring at band 1, code 142 (tt) runs at 598.5 MHz over 5 to 14 ns, 602.6 MHz over 14 to 30 ns and 605.3 MHz over 80 to 120 ns. Started from its own operating point it runs at 604.1 MHz over 5 to 14 ns and also ends near 605.1 MHz. The first search window (5 to 14 ns) therefore put the free-running point about three codes too high. The search runs now last 22 ns and are read from 12 ns, and the balance adds a third whole code where the first two do not bracket the balance. The ring still creeps by about 0.05 % in 20 ns after 100 ns, which is the floating bottom plates of the bank pumping charge. The ring with its plates held at vdda removes this.

## Balance in the spur window's conditions

The spur run must start where the GRO advances equally in windows A and B. The first bench found that point in separate decks of the analog blocks with every ctrl output held at the two whole codes around the free-running point, read over periods 2 to 4, and interpolated (110.888 at tt). In the spur window of the whole-loop run the GRO advance then differed by +0.178 quanta between the windows, about 0.11 % of frequency, and that error was the whole of the run's 21.9 ps DJpp.

The held decks differ from the spur window in these ways: they start from their own operating point at one band and code, while the spur window follows the programming burst with band 0 and code 128 for the first 15 to 23 ns and vfine precharged; they are read 40 to 100 ns after the start instead of 150 to 310 ns; their code lines are ideal sources through 1 kOhm instead of ctrl's kit buffers on vddd; they hold one whole code instead of the modulator's dither; and the TDC's scramble is held at level 0.

Two runs at tt separate these. The held decks, run for 11 periods at codes 110 and 111, read A − B flat from period 2 to 10 (−0.66 and +0.09 to +0.10 quanta a period), so the time after the start is not the cause, and they balance at 110.876 as before. The spur run's own deck at 110.774, with the modulator running, read +0.074 quanta over periods 3 to 10, where the held decks interpolate to −0.077: the ring runs 0.15 quanta (17 ps a period, about 0.08 %) faster in the spur window at the same mean code. Its vfine sits 0.20 to 0.27 mV above the level that the held decks interpolate to at that code, which at 0.31 quanta per mV is about 0.07 quanta of the difference. vfine moves up while the modulator toggles the code lines every period. The rest, about 0.08 quanta, is not attributed to one of the other differences yet. The balance is therefore taken in the spur run's own deck, which holds all of them.

The balance run is the spur run at the free-running point, stopped after period 6. Its mean A − B over periods 3 to 6, divided by the advance per LSB (the tuning gain from the search times T_ref over the GRO quantum measured in the same run), gives the balance code. In the tt run a balance run over the whole window (periods 3 to 10) read +0.074 quanta with no trend (+0.06 to +0.10 a period, +0.068 over periods 3 to 6), so the balance lies at 110.679, 0.21 LSB below the held decks' 110.876. At 110.888, the preset of the earlier run, this deck would read +0.16 quanta, which is the +0.178 that the earlier run saw. The balance run has since been cut to periods 3 to 6, which saves four of its eleven periods.

The plan's offset for the loop's settled error, 4 ps of correction a period, goes to the side that gives the larger spur. The side is predicted from the balance run's edge pattern (each edge's offset from a line through the window, averaged over the periods) with the sawtooth of its own residual A − B removed: a ring faster by c a period walks each edge c/N earlier from the edge after the injection, and the side whose added sawtooth gives the larger component at the reference frequency is taken. The spur run prints the offset, its side, the mean A − B over its window, and that mean less the offset in quanta, which must lie within 0.05 quanta of zero (`balance_ok`).

## Register port and the programming burst

The register port takes two clk cycles a transfer, so the eight transfers of a preset (BAND, CODE, FRAC, GEAR, CHECK, RATIO, a read of RATIO, then CTRL with enable and preset) would take 16 reference periods, about 9 CPU-minutes at 50 MHz. The bench therefore drives them on a burst of 18 reference edges 4 ns apart, before the first 50 MHz edge. ctrl has no timing in co-simulation, the divider is held in reset and inj_en is low through the burst. The bus comes from an XSPICE d_source whose levels change half a burst period after each clk edge. RATIO is written during BIAS, where a RATIO write does not restart calibration. A RATIO write in another state loads band 8 and its middle code until the CTRL write, which moves vfine far off the preset.

ctrl drives band 0 and code 128 until the BAND and CODE writes take effect. vfine is therefore started at the level from which the DAC filter, running toward the level of code 128, meets the preset level at the moment the code lines change. The filter's time constant comes from a code step on the DAC alone (284 ns at tt). A timing run of the ring with the band and code lines changing as ctrl will change them gives the ring's phase after the burst, and the first injection is placed 80 ps after a pair-0 crossing.

ctrl's outputs follow clk by 0.8 ns in the deck, near a flop and output buffer at the slow corner. With the 10 ps of an ideal model, inj_en would rise about 270 ps after the reference edge, while the pulse of the edge that sets it is still forming (it ends about 520 ps after the edge at tt), and that pulse could be cut short. With 0.8 ns, inj stayed below 1 mV before the first full pulse in a seven-period run of the same deck at tt.

The divider is released so that the first injection falls two output cycles before window A. PHASE's search must read a hit of 0 before a hit of 1, so its second check is the first that can end it. PHASE reads hit 0, steps, reads hit 1, steps once more and enters TRACK in period 2, with the injection in the first cycle of window A. The bench fails when ctrl enters TRACK in another period. ctrl's lock flag in these runs comes from PRESET's path, which sets lock without the frequency check, and the bench says so in its output. The model's cold start shows lock detection with the frequency check.

## CPU of the bench

In the tt run of the two-run bench (see Results of the two-run bench) the parts took: the rest point, search and DAC step 3.7 CPU-minutes, the model's block runs and fit in their own process 8.3, the balance run 17.2 (11 periods), the spur run and its twin side by side 36.4, OpenSTA for ctrl's power 0.3, the whole bench 65.9 before the model's twin, which took 0.3 CPU-minutes. The machine ran other benches on all eight cores at the time. Each whole-loop run also simulates the 72 ns of the programming burst, about 3.7 reference periods, so the three runs hold about 41 period-equivalents at about 1.2 CPU-minutes each. The balance run has since been cut to 7 periods (periods 3 to 6), about 5 CPU-minutes less, which leaves the transistor part near 48 CPU-minutes against the plan's 30; the ss_hot run with it took 48.8 (balance run 12.4, spur run and twin 36.4). Every deck now runs on the KLU solver and the twin stops two periods after its step, which took the transistor part at tt on the extracted ring core to 32.9 CPU-minutes and the whole bench to 45.3 (see the note on the loop bench's CPU).

The 27-period bench took 51 to 65 CPU-minutes a corner, and at ff_cold its 58 minutes of wall time set the sign-off run's length. At ff_cold each search, delay and balance deck spent 40 to 60 s in dynamic gmin stepping for its operating point, and the delay deck's 2 ps time step made it 4 minutes long. These changes shorten the chain of runs without changing what is measured:
- The search's two band probes run side by side, its first code step assumes 0.4 % per LSB (0.22 to 0.63 % at the three corners) instead of 0.25 %, and the tuning gain comes from a run that the search has already made 3 to 12 codes away, so the code + 5 run is made only when there is none.
- The delay deck is gone. The balance runs place their first injection by a delay of 240 ps from the reference pad to inj (183 to 296 ps at the three corners), which leaves it more than 600 ps from the window edges, and they measure the delays to inj and to clk in each period, which the whole-loop run then uses. At ff_cold the balance run read 186.4 ps where the delay deck had read 182.8 ps. The window difference does not depend on where in window A the injection lands, because the correction is the ring's frequency error over a reference period. Waiting for pulse_gen's delay from the model's block runs instead held the balance runs 3 minutes at ff_cold.
- The code step is written in period 18 and the run has 27 periods, so that six periods still follow the step. With three periods after the step the measured step at tt left its prediction by 38 % in a reanalysis of the last waveforms, because the tt run reads about 2 ps above the prediction in every period.

A burst of 16 edges 3 ns apart (GEAR left at its reset value) was tried and dropped. It brings the first injection 23 ns closer to the code change, and at ff_cold the ring's replica and bias nodes, which settle for tens of ns after band and code change, were still moving in the spur window: drift 4.26 ps against 3.43 ps, and the spur cross-check 6.23 dB against 4.52 dB (spur −43.0 dBc, DJpp 15.3 ps), over its 6 dB limit. The same trend shows when the spur window of the earlier waveforms starts a period or two earlier.

Source stepping instead of gmin stepping halves the operating point at ff_cold (36 against 66 s) but is slower at ss_hot (51 against 46 s), so it was not taken.

## Code step

The code step is a write of CTRL with enable and step_up (0x11), which adds the CHECK step s once. s is the largest number of sixteenths of an LSB whose frequency step stays within a third of the lock range that the model's injection runs measure at N = 12 and that corner, from the tuning curve at the preset. The step's size is the change of the correction inside window A, read from the output edges as the two output cycles from the edge before each injection less the two cycles N/2 later, over the four periods after the step reaches the code (12 to 15), against a line through periods 3 to 11. The TDC is checked apart from it: the summed Δ over TRACK must lie within one count of the GRO's stage transitions between the latches.

The prediction takes the vfine of the run itself: the tuning gain times the integral of vfine between injections, read against a line through the same periods before the step. The first prediction integrated the ideal code step through the DAC filter instead. The modulator dithers the code between two whole codes, and where it holds one code for two periods vfine steps by about 0.1 mV, which moves the correction by about 3 ps. At ff_cold, in a run whose only such event fell in period 12, the line through the periods before the step followed it, and the step read 7.2 ps against 13.3 ps through the filter, so `loop.locked` read 0. Read the same way from vfine, the prediction is 7.4 ps. Over the eight whole-loop runs of the round (three corners, both schedules) the measured step lies within 8 % of the prediction from vfine. The prediction through the filter is still printed as `code_step_filter_ps`.

## Spur cross-check

The cross-check compares the FFT spur with the peak-to-peak of the edge pattern that repeats every reference period (`djpp_periodic_ps`: each edge's offset from a line through the window, averaged edge by edge over the eight periods). The whole DJpp (`djpp_ps`) also holds the slow wander of the phase that the dither's vfine steps cause, which is not at the reference frequency, and it set the gap anywhere from 3.5 to 6.5 dB with the place of those steps in the window, while the spur itself moved by about 2 dB. The periodic pattern gives 2.4 to 3.9 dB on the same eight runs. A sawtooth of the injection's correction alone gives 3.9 dB, because its fundamental is 2/pi of the sine with the same peak-to-peak.

## Settling

The settling time is read from the twin less the spur run, edge by edge on the rising crossings of ring pair 2, where the model takes its output (`lock.twin_settling`). The two runs are equal up to the step, so the difference is exactly zero before it, and the bench prints the largest difference there. The final value is the mean difference over the twin's last reference period. The last edge whose difference lies more than 10 ps from it is the last one that the injection has not yet corrected, and the settling time runs from the stepped reference edge to the edge after it, the first settled one. The time to the last unsettled edge is printed as `settling_unsettled_edge_ns`. The model bench runs the same pair on the model, in the lock state whose delay from the injection to the next pair-2 edge lies within a quarter period of the transistors' (`lock_fraction`), and `settling_error_pct` compares the two. Each run's β is printed beside it (`beta_transistor`, `model_beta`).

## Results of the two-run bench

Schematic netlists, ctrl in d_cosim, no mismatch, `signoff sim signoff/gabilo.toml loop --corner CORNER`. The tt run had a balance run over periods 3 to 10, the ss_hot run one over periods 3 to 6. The tt run's settling figures come from `python -m gabilo.loop reanalyse` on the same run's waveforms, because the run itself still read the settling on clk_out edges after the step only, which gave 0 ns. At ss_hot the bench's model twin placed its step two periods into TRACK, because the model's β (0.988) was below 1; the figures below come from `reanalyse` with the step on the first reference edge in TRACK, as on transistors (3.03 % in both). The model's figures come from its own process in the same bench, and are model figures. ff_cold was not run in this round.

| figure | tt | ss_hot |
|---|---|---|
| free-running point, balance in the spur deck, preset | band 3: 110.774, 110.679, 110.632 | band 1: 88.795, 89.005, 88.932 |
| mean A − B of the balance run | +0.074 quanta of 109.7 ps (periods 3 to 10) | −0.078 quanta of 146.9 ps (periods 3 to 6) |
| offset, side from the pattern (reference tone faster, slower) | −4 ps a period, slower (1.05, 1.73 ps) | −4 ps a period, slower (1.31, 1.38 ps) |
| mean A − B over the spur window, less the offset | −0.032, +0.005 quanta | −0.030, −0.003 quanta |
| states by period, hit | PHASE, PHASE, then TRACK from period 2; hit 0 then 1 | the same |
| cycles a period over periods 3 to 15, drift over the window, misses | 12 every period, 2.62 ps, none | 12 every period, 0.98 ps, none |
| code step, CHECK step, measured against predicted from vfine | 11/16 LSB, 0.295 %, 6.15 against 6.17 ps | 16/16 LSB, 0.273 %, 6.10 against 6.63 ps |
| loop.locked | 1 | 1 |
| summed Δ against GRO stage transitions, periods that agree | 0 against 0, 11 of 11 | 0 against −4, 8 of 11 |
| spur, DJpp, periodic DJpp, spur against periodic DJpp | −51.4 dBc, 7.69 ps, 5.04 ps, 4.96 dB | −48.6 dBc, 6.44 ps, 5.62 ps, 3.11 dB |
| twin less spur run before the step | 0 ps at every edge | 0 ps at every edge |
| lock state, injection to the next pair-2 edge | 0.412 of T_out (model 0.409) | 0.471 of T_out (model 0.449, started half a period later) |
| settling, transistors against model, β of each | 0.926 ns (β 1.041) against 0.922 ns (β 1.041, kinj 12, kover 0.333) | 1.088 ns (β 0.988) against 1.055 ns (β 0.988, kinj 4.20) |
| settling_error_pct | 0.41 % | 3.03 % |
| analog power, ctrl's power, total | 2.96, 1.35, 4.31 mW | 2.37, 1.35, 3.73 mW |
| CPU: model fit, balance run, spur run and twin, whole bench | 8.3, 17.2, 36.4, 65.9 min | 5.5, 12.4, 36.4, 58.5 min |

At tt the twin's difference on pair 2 reads 56.3 ps over the first period after the step, 48.8 to 49.1 ps over the second and 50.0 to 50.4 ps after that, and the model reads 51.3 to 52.6, then 50.1 and 50.0 ps. At ss_hot the transistors read 54.7 to 54.9, 49.4 to 49.5 and 50.0 to 50.2 ps, the model 49.5 to 49.6, 50.1 and 49.8 to 49.9 ps. Both settle at the first edge after the injection, about T_out/4 later (0.41 of T_out after the injection, with the injection 233 ps after the reference edge), so each settling time is the delay to that edge and the two agree.

## Results of the 27-period run

Schematic netlists, ctrl in d_cosim, no mismatch, `signoff sim signoff/gabilo.toml loop --corner CORNER`, 28 periods, before the bench was rebuilt as the balance run, spur run and twin. The model's figures come from its own process in the same bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| balanced preset (band, code), free-running code | 3, 110.89, 110.77 | 1, 89.16, 88.89 | 6, 124.53, 124.49 |
| every period 6 to 27 holds 12 cycles, no miss with lock held | yes | yes | yes |
| phase drift over the spur window | 1.76 ps | 1.13 ps | 3.43 ps |
| code step, CHECK step | 11/16 LSB, 0.295 % | 16/16 LSB, 0.273 % | 8/16 LSB, 0.286 % |
| code step: correction in window A, measured against predicted | 12.9 against 10.8 ps | 6.9 against 7.8 ps | 12.3 against 13.3 ps |
| loop.locked | 1 | 1 | 1 |
| summed Δ against GRO stage transitions, periods that agree | 3 against 5, 22 of 23 | 4 against 2, 18 of 23 | 7 against 8, 14 of 23 |
| spur, DJpp, spur against DJpp | −38.2 dBc, 21.1 ps, 4.18 dB | −42.9 dBc, 12.7 ps, 4.48 dB | −41.0 dBc, 16.0 ps, 4.52 dB |
| mean Δ over the spur window | 0.38 | 0.25 | 0.75 |
| settling, transistors against model | 0.81 against 1.55 ns | 2.07 against 0.98 ns | 0.32 against 1.22 ns |
| analog power | 2.96 mW | 2.38 mW | 3.74 mW |
| CPU of the transistor part | 40.6 min | 42.1 min | 51.4 min |

The settling agreement is not met at any corner, for the reason given under Settling. These were the attempts:

| attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| step at period 3, five periods, vfine creeping (last round) | 1.77 against 1.55 ns | no run | 5.87 against 1.22 ns |
| vfine trimmed, step at period 3 | 0.85 ns | 1.35 ns | −0.84 ns |
| step at period 14 after the spur window, each edge against a line through eight periods before the step (transistors; model with the same rule) | 2.72 against 0.85 ns | 0.47 against 2.46 ns | not read |
| step at period 14, the plan's rule | 0.81 against 1.55 ns | 2.07 against 0.98 ns | 0.32 against 1.22 ns |
