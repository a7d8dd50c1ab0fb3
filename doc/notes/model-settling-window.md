# Settling time wandered with the integration window

The model's settling time after the 50 ps reference step first read 2.78 ns at tt, and 1.29 ns in a later run whose only change was a revision of ctrl's PHASE search. Both runs gave the same output edges for the first three periods after the step, and differed after that by a few picoseconds an edge.

The settling figure integrates each edge's change against the same edge one period before the step. That baseline cancels a sawtooth that repeats every period, but not the settled ripple that ctrl's first-order delta-sigma modulator puts on vfine. With the preset fraction near one half, the code toggles between two values, and vfine moves by about 0.06 LSB in each 20 ns period through the 500 kHz filter, which the injection corrects as a few picoseconds of phase each period. Summed over twelve edges and integrated over 24 periods, this ripple moved the figure by more than a nanosecond. The same runs read as follows (model, same event logs, `measure.settling_time`):

| corner | 3 periods | 5 periods | 10 periods | 24 periods |
|---|---|---|---|---|
| tt | 2.84 ns | 3.14 ns | 2.10 ns | 1.29 ns |
| ss_hot | 2.22 ns | 2.31 ns | 2.23 ns | 2.37 ns |
| ff_cold | 1.67 ns | 1.56 ns | 0.92 ns | 10.8 ns |

The model's response to the step is over within two periods, because its β is 0.96 to 0.97 at every corner, and five periods leave less than 3 % of the step for any β above 0.5. The model bench therefore integrates over five reference periods from the step. The transistor loop must use the same window for the agreement row.

The integral is no longer used. Both benches now read the settling from a twin run (see Settling from a twin run in the behavioural loop note), whose difference from the run without the step holds neither the ripple nor the sawtooth, so no window length enters the figure.
