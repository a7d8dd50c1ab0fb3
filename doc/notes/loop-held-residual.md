# Spur at the held residual

The spur run is placed at the balance of windows A and B, offset toward the side that gives the larger reference tone. The offset aims at the settled error's share of the spur budget (4 ps of correction a period) plus the balance's tolerance of 0.05 quanta, so that a balance off by its whole tolerance still leaves the run at or beyond 4 ps. After the run, the residual that it actually held is read from the mean GRO advance of window A over window B across the spur window, times the quantum, in ps a period (`residual_held_ps`, positive for a ring that runs fast). The spur figure stands only when that residual lies at or beyond 4 ps on the side that the bench predicted (`offset_side`). When it falls short, the spur run and its twin are run once more, with the code moved from the first try's own advance by the gain of the free-running search so that the residual lands at the aim. When the second try also falls short, `spur_dbc` is not printed and the spur rows fail; the spur is then printed as `spur_unheld_dbc` for the record, with the residual of each try (`residual_held_try1_ps`, `residual_held_try2_ps`) and `spur_repeats`.

## Residual short of its aim at tt

The first run with the held residual printed (signoff sim at tt on the extracted ring core, before the balance run was lengthened) aimed at −4 ps a period and held −0.88 ps (−0.008 quanta of 109.7 ps), so its spur of −53.7 dBc did not stand.

The balance run then covered periods 3 to 6 and read +0.039 quanta. Over those same four periods the spur run read −0.028 quanta, so the code's share of the difference (−0.067 quanta read, −0.075 predicted from 0.784 quanta per LSB) was right to within 0.009 quanta. The miss came from the window length. Both runs speed up through the spur window by about 0.01 quanta a period (A − B from −0.05 to +0.02 quanta over periods 3 to 10 in the spur run, from +0.02 to +0.07 over periods 3 to 6 in the balance run), so a balance over the first half of the window reads about 0.02 to 0.03 quanta below the whole window's mean. A line through the balance run's four periods, taken to the middle of the spur window, would have predicted −0.004 quanta against the −0.008 held.

The balance run now covers the whole spur window (periods 3 to 10), at the cost of four more transistor periods (about 1.3 CPU-minutes a corner on this machine, 6.7 against 8.0 CPU-minutes for the balance run at tt). In the next tt run it read +0.069 quanta over periods 3 to 10, where the first four periods gave the same +0.039 as before, and the spur run held −8.30 ps against its aim of −9.49 ps.

## Cause of the balance error

Two effects were found, both in vfine's level over the window and in the ring's own frequency, on the runs of signoff sim at each corner on the extracted ring core.

The first is a drift through the window, with the same sign at every corner: the balance runs over periods 3 to 10 read A − B rising by about 0.01 quanta a period at tt, 0.005 at ss_hot and 0.02 at ff_cold. About a third of it at tt is vfine, which the timing runs start at the static DAC level of the preset code and which then relaxes, with the filter's 283 ns, toward the higher mean that the DAC gives while the modulator toggles the code lines (+0.1 mV over the window, about 0.03 of the 0.09 quanta that the advance rises). The rest is a rise of the ring's own frequency over the first few hundred ns after its start and the band write, of the size that the drift bench reports (0.0376 % at tt between 20 ns and 1 us after a band change, about 0.07 quanta a period). No run here separated the ring from the other slow nodes (bias, the buffer's bias, the bank plates), so that part is not attributed. The balance over the whole spur window now takes the drift in.

The second is that vfine's mean under the modulator depends on the fraction of the code, because the DAC's output rises with the rate at which the code lines toggle. The spur run is placed from the balance run by the free-running gain, so a move of a fraction of an LSB also moves vfine by this toggling offset. At ff_cold the balance run ran at code 122.805 (fraction 0.80) and the spur run at 122.685 (fraction 0.69): over periods 3 to 10, vfine sat +0.07 mV above its preset level in the balance run and +0.16 mV in the spur run. At 0.6 quanta per mV that difference is 0.05 quanta, the whole of the run's miss (it held −3.63 ps against an aim of −8.22 ps, 0.054 quanta). Measured this way, the gain from the balance run to the spur run was 0.70 of the free-running gain at ff_cold, 0.93 at tt and 0.89 on the first tt run. The same lower gain in lock shows in the code step, which the transistors read at 0.48 to 0.89 of its prediction through the DAC filter (ss_hot and the first tt run).

The spur run's repeat is placed from the first try's own advance by the free-running gain. At ff_cold it fired: the first try held −3.63 ps, the repeat at code 122.650 held −9.52 ps against the aim of −8.22 ps, and its spur of −44.9 dBc stands. The move of 0.035 LSB gave 0.070 quanta, 1.3 times the free-running gain where the move from the balance run had given 0.70 of it, so the gain in lock is not a fixed fraction of the free-running one across fractions of an LSB. The repeat cost one more spur run and twin, 14.5 CPU-minutes and about 17 minutes of wall time on this machine (48.7 CPU-minutes and 35 minutes for the whole bench at ff_cold, against 25.0 to 29.0 CPU-minutes and 18 to 20 minutes at ss_hot and tt).

## Model against transistors on the CHECK step

The model runs the transistors' CHECK step in the run without the phase step of its twin: the same step in sixteenths of an LSB written to CHECK, the transistors' gear, the same lock state, and the CTRL write at the same period into TRACK, so that the code lines move in the same period (period 11 of the transistors' schedule, checked on the model's event log). Its correction is read inside window A on its output edges and against a line through the periods before the step, as on transistors.

| run (signoff sim, extracted ring core) | transistors | model | agreement (limit) |
|---|---|---|---|
| tt, first run, reanalysed | effective beta 1.088, CHECK step 6.12 ps | 1.035, 7.37 ps | 4.9 % (10), 20.5 % (20) |
| tt, balance over the whole spur window | effective beta 1.093, CHECK step 5.53 ps | 1.035, 7.37 ps | 5.3 % (10), 33.4 % (20) |
| ss_hot | effective beta 1.051, CHECK step 2.42 ps | 0.993, 7.02 ps | 5.5 % (10), 190 % (20) |
| ff_cold | effective beta 1.061, CHECK step 6.09 ps | 1.047, 4.37 ps | 1.3 % (10), 28.2 % (20) |

The beta row is met at every corner and the step row is missed at every corner, with the model high at tt and ss_hot and low at ff_cold. On the transistors the periods before the step rise by about 1 ps a period at every corner (the drift above), and at ss_hot the step reads 2.42 ps against 5.08 ps through the DAC filter. On the model at ff_cold the correction moves only from the third period after the step, although its code lines move in the same period as on the transistors. Three attempts were made:

1. As built (table above), with 20.5 % and 33.4 % on two runs of tt whose transistors held −0.9 and −8.3 ps a period.
2. The model placed at the transistors' held residual (−8.3 ps a period at tt) instead of its own target, so that both run equally far off balance. The model's modulator then stops dithering, its periods before the step read a flat −10.4 ps, and the step corrects 9.16 ps, 65.6 % from the transistors. The change was not kept.
3. Other trend lines, read the same way on both, from the printed corrections by period: over fewer periods before the step (5 to 11, or 7 to 11) at tt, 67 to 69 %; a parabola through periods 3 to 11, 104, 78 and 65 % at tt, ss_hot and ff_cold. Not kept.

The linear prediction of the step through each one's own gain and DAC filter is 6.9 to 7.0 ps on both. The model's tuning curve has 0.463 % per LSB at its point against 0.434 % on the transistors' search (+6.6 %), and its DAC filter 305 ns against 283 ns, so the two gains nearly cancel. The model reads 5 % above its prediction at its own target and 31 % above it at the transistors' residual, while the transistors read 11 to 20 % below theirs. The spread of a few ps from period to period, from the modulator on the model and from the drift through the window on the transistors, is of the size of the 20 % band (about 1.2 ps). The row is therefore printed as missed with its best figure. A model twin for the CHECK step, which would remove the model's dither as the phase-step twin does, and a transistor reading that removes the drift, are the next steps.

## The CHECK step under the modulator's dither and the ring's rise

The step row was read again on the waves of the three runs above (signoff sim on the extracted ring core, `python -m gabilo.loop reanalyse`), and the model's CHECK run was repeated without its CTRL write from the same start, so that the difference of the two holds the step alone. The two decks do not write or read the step a period apart: the step reaches ctrl's modulator in the same period on both.

On the transistors at ss_hot, where the step is a whole LSB, the CTRL write lands on the clk edge of period 9 and the lines move from 145 to 146 1.0 ns after the reference edge of period 11, two clk edges later as ctrl's held step and accumulator give. At tt and ff_cold the step is a fraction of an LSB, and its first toggle on the transistors' lines cannot be told from the dither without a run that lacks it. On the model the run with the step and the run without it have equal lines up to period 10. They first differ in period 11 at ss_hot and tt, and in period 13 at ff_cold, where the 6/16 step first carries the modulator over. The model's early rise at ss_hot (−1.8 ps in period 11 against a line at −3.2 ps) comes from a toggle of its modulator to code 145 in period 10, which the run without the step shows as well.

The spread comes from the dither. Every period that the lines spend one LSB away from their mean moves vfine through the DAC filter (214 to 373 ns, 11 to 19 reference periods) and shows in the corrections of the following periods as a step of 3 to 12 ps (ss_hot to ff_cold) that decays with the filter. The toggles before the step therefore tilt the line through periods 3 to 11, and those after it add to or take from the step. Both decks dither at their own fraction of the code (the model at its own target, the transistors at the spur run's code), so they toggle in different periods. A step of less than one LSB (10/16 at tt, 6/16 at ff_cold) also reaches the lines in a pattern that depends on the modulator's state: over periods 11 to 14 the model's lines with the step less those without it read 1 1 1 1 at ss_hot, 1 1 0 1 at tt and 0 0 1 0 at ff_cold, against an average of 16, 10 and 6 sixteenths a period.

The transistors' ring also rises by itself. Their correction less the correction that their own vfine predicts through the free-running gain (printed by the bench as "correction less its vfine prediction by period"), which holds that rise and any difference of the gain in lock from the free-running one, rises by 0.5 to 0.9 ps a period through periods 3 to 11 and by 0.35 to 0.5 ps a period after them, with a spread of about 1 ps from period to period, so the line through the periods before the step reads part of the step as trend. The table splits the transistors' read into its vfine part and the rest, beside the model's two reads, in ps a period:

| corner | transistors: measured | from their vfine | measured less vfine | commanded step through their DAC filter | model: against the trend (row) | model: step alone | row |
|---|---|---|---|---|---|---|---|
| tt | 5.53 | 6.83 | −1.30 | 6.91 | 7.37 | 9.34 | 33.4 % |
| ss_hot | 2.42 | 2.91 | −0.49 | 5.08 | 7.02 | 5.41 | 190 % |
| ff_cold | 6.09 | 6.93 | −0.85 | 7.89 | 4.37 | 4.57 | 28.2 % |

At ss_hot, where the step is a whole LSB and reaches the lines in the same pattern on both, the transistors' vfine reads 2.91 ps against the 5.08 ps that the commanded step gives through the filter: their modulator toggled up in periods 4 and 8 and not again until period 13, so the line through the periods before the step rises faster than the periods after it. The model's step alone at ss_hot (5.41 ps) is within 7 % of the transistors' commanded step through their filter, a figure that takes their free-running gain and so leaves out any loss of gain in lock.

Attempts on this row, after the three above:

4. The model's CHECK run repeated without its CTRL write, and the step read as the difference (`code_step_alone_ps`, printed beside the row by the model's twin). It takes out the model's dither and trend, but the transistors have no such partner run, so the row still compares the trend reads. Kept as a printed figure. The third model run raises the model's twin from 23 to 31 CPU-seconds to 55 to 67 (reanalysis of the three runs), and the reanalysis gives the row's figures unchanged.
5. The step carried by the twin instead of the spur run, so that the twin less the spur run after the phase step holds the step. Refuted on the model before it was built: a few periods after the 50 ps phase step, once the TDC has read it, ctrl's Δ differs between the twin and the run without it at every corner (for example −1 against +1 at ss_hot), so the accumulator and the modulator's pattern differ for the rest of the run and the difference would hold a dither of its own.

A read of the step alone on the transistors needs the spur run twice from the same start, with and without the CTRL write, over all 16 periods. At 0.75 CPU-minutes a period (15.7 CPU-minutes for the spur run and twin at tt) that adds about 12 CPU-minutes a corner to the 25 to 30 of the bench, so it was not built. The row stays missed with its best figures above (tt 33.4 %, ss_hot 190 %, ff_cold 28.2 %). Even with both steps read alone, a step of 6/16 or 10/16 LSB reaches the lines in a pattern that the modulator's state sets, so the two decks agree to 20 % only when they enter the step in the same modulator state or the read spans enough periods that the pattern averages out.
