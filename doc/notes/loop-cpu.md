# CPU of the whole-loop bench

The plan bounds the loop bench's transistor part (balance run, spur run and twin) at 30 CPU-minutes a corner. In the sign-off run at 66ddefa it took 64.7 at tt and 59.1 at ss_hot, and the whole bench with its model process 81.8 and 74.6. Each lever below was first measured on the tt balance deck of a bench run at adc7c5d (7 periods, 215 ns, ctrl in d_cosim, the extracted ring core), rerun by hand in its own folder with signoff's start-up file, against the waveforms of the same deck at the bench's settings. The machine carried other runs on most cores throughout, so CPU figures of different runs compare only to about a tenth.

| lever | deck | CPU-minutes | figures against the 20 ps run |
|---|---|---|---|
| none: `tran 20p` with a 20 ps largest step, sparse solver | timing deck, 38 ns | 1.66 | |
| largest step 100 ps | timing deck | 0.71 | the free-running ring 0.4 % slow, pair-0 crossings 158 ps late after 38 ns |
| KLU solver, 20 ps | timing deck | 1.01 | every edge and vfine the same to the last printed digit |
| largest step 50 ps | balance deck | 14.7 | output edges up to 83 ps apart, A − B +0.028 against +0.082 quanta, spur −50.5 against −45.1 dBc |
| KLU solver, 20 ps | balance deck | 9.2 | output edges +0.21 ps on average, 0.47 ps rms, 1.4 ps at most; A − B +0.078 against +0.082 quanta, spur −45.4 against −45.1 dBc |
| none, with abstol 1.001e-12, which changes no value | balance deck | 13.6 | every edge the same to the last printed digit |

## Time step

The 20 ps largest step is not a cost that the solver would otherwise avoid. Without it the ring's phase error of the trapezoidal rule accumulates over the run: at a 100 ps largest step the free-running ring ran 0.4 % slow, which is four times the natural-frequency error that already gives the −35 dBc spur, and at 50 ps the balance moved by 0.05 quanta and the spur by 5 dB. The 50 ps run also took no less CPU than the 20 ps one (14.7 against 13.6 CPU-minutes for 8737 against 11633 steps), so the solver spends more work on each of its fewer steps. The step therefore stays at 20 ps, and no breakpoints were added.

## Linear solver

ngspice solves these decks with its default sparse solver unless the deck asks for KLU. KLU solves the same equations in 60 to 70 % of the CPU (9.2 against 13.6 CPU-minutes on the balance deck, run one after the other on the same loaded machine). On the free-running timing deck and on the model's injection deck (1.27 against 1.43 CPU-minutes) every value is the same to the last printed digit. On the whole deck, with ctrl in d_cosim, the different rounding of the linear solves changes the solver's choice of a few steps (11631 against 11633), and from there the output edges differ by 0.5 ps rms and 1.4 ps at most, the GRO's edges by up to 4.3 ps. The figures that the bench takes from that deck moved by less than their margins: A − B by 0.004 quanta, the spur by 0.3 dB, DJpp by 0.5 ps, the delays to inj and clk by 0.02 ps. The twin and the spur run take the same solver, so their difference before the step stays exactly zero. Every transient deck of the loop bench and the model bench's tuning, divider, GRO and DAC decks now run on KLU. The injection deck, which the injection and noise benches share with the model bench, was left on the sparse solver so that those benches do not change, and the `.noise` decks of the noise budget keep the sparse solver, since KLU gives wrong noise densities there.

## Runs and periods

- The twin stops two periods after its phase step instead of four. The settling is read on the first corrected edge, about T_out/4 after the injection in the period of the step, and the final value is the mean difference over the twin's last period (49.6 ps in the second period after the step against 50.0 ps in the fourth in the sparse run at tt, where the band is 10 ps). `lock.twin_settling` needs two periods after the step. This saves two of the twin's 10.6 period-equivalents.
- The balance run keeps periods 3 to 6. A run that stopped after period 5 failed, because the spur and DJpp that `analyse` reads over the balance window need four reference periods. The mean A − B over periods 3 to 5 lay within 0.005 quanta of that over 3 to 6 at tt and ss_hot in the sign-off run at 66ddefa, so a balance run one period shorter would need those figures left out of it.
- The spur run keeps its 16 periods. The spur window is periods 3 to 10, the code step reaches the code in period 11 and is read over periods 12 to 15, and the TDC check needs ten tracked periods with both windows, which the run gives with 11.

## Programming burst

The burst was left at 18 edges 4 ns apart. Its last 48 ns, from the code write to the first injection, are the ring's settling after the band and code change, which on the chip, with the register port clocked at 50 MHz, lasts about 240 ns. A burst of 16 edges 3 ns apart was tried earlier and moved the ff_cold spur cross-check over its limit (see the whole-loop note), and the ring core's settling at ff_cold is still being mended. The burst holds about 3.6 reference periods of each run, a quarter of the transistor part.

## Model process

The model process that the loop bench starts repeats the model bench's block runs and fit at the corner. Its tuning, divider, GRO and DAC decks now run on KLU too, which took its CPU from 12.6 to 9.1 minutes at tt and from 10.9 to 6.4 at ss_hot. The tuning points for 400 and 500 MHz (about 2.4 CPU-minutes of sparse solver at tt) were kept, because the fitted curve places the injection run's code, from which the lock range and the CHECK step come.

## Result

`signoff sim signoff/gabilo.toml loop --corner CORNER` on the extracted ring core, no mismatch, with these changes (KLU) against the same bench with the sparse solver and a twin of 7 periods (sparse). The sparse figures come from the sign-off run at 66ddefa, and a rerun of the tt bench at adc7c5d gave the same figures. Every run shared the machine with other runs that kept five to eight cores busy.

| figure | tt, sparse | tt, KLU | ss_hot, sparse | ss_hot, KLU |
|---|---|---|---|---|
| CPU: preparation, balance run, model fit, spur run and twin (min) | 4.1, 20.1, 12.6, 44.6 | 2.7, 10.7, 9.1, 22.3 | 3.9, 17.2, 10.9, 41.9 | 2.1, 8.1, 6.4, 20.9 |
| CPU: transistor part, whole bench with the model's twin (min) | 64.7, 81.8 | 32.9, 45.3 | 59.1, 74.6 | 29.1, 38.1 |
| balance code | 122.751 | 122.756 | 145.179 | 145.179 |
| mean A − B over the spur window less the offset (quanta) | +0.013 | +0.018 | +0.008 | +0.009 |
| loop.locked, drift | 1, 3.77 ps | 1, 3.70 ps | 1, 2.27 ps | 1, 2.28 ps |
| code step, measured against predicted | 4.41 against 4.64 ps | 4.59 against 4.66 ps | 4.48 against 3.92 ps | 4.54 against 3.96 ps |
| summed Δ against GRO stage transitions, periods that agree | 4 against 4, 11 of 11 | 2 against 2, 11 of 11 | 0 against 2, 10 of 11 | 0 against 2, 10 of 11 |
| spur, DJpp, periodic DJpp | −52.3 dBc, 7.52, 4.09 ps | −52.7 dBc, 7.18, 3.87 ps | −47.0 dBc, 10.04, 7.39 ps | −46.8 dBc, 10.13, 7.48 ps |
| spur cross-check | 4.05 dB | 3.98 dB | 3.82 dB | 3.78 dB |
| twin less spur run before the step, final difference | 0, 49.8 ps | 0, 49.9 ps | 0, 49.9 ps | 0, 49.7 ps |
| settling, transistors against model | 0.945 against 0.927 ns | 0.945 against 0.927 ns | 1.101 against 1.071 ns | 1.101 against 1.071 ns |
| settling_error_pct | 1.86 % | 1.86 % | 2.74 % | 2.74 % |
| power | 5.17 mW | 5.17 mW | 4.46 mW | 4.46 mW |

The transistor part fell by about half, to 32.9 CPU-minutes at tt and 29.1 at ss_hot, against the plan's 30. The twin's two periods account for about 1.6 CPU-minutes of that (two period-equivalents at about 0.8 each on KLU) and KLU for the rest, within what the machine's load moves a run. The bench took 31 minutes of wall time at tt and 27 at ss_hot. What is left is mostly the programming burst, about 9 CPU-minutes a corner over the three runs.

At ff_cold the bench with these changes took 54.1 CPU-minutes and 38 minutes of wall time, its transistor part 41.1 (preparation 4.0, balance run 12.2, model fit 8.3, spur run and twin 28.8), against 99.7 and 68.8 in the sign-off run at 66ddefa. Its preparation fell from 12.2 to 4.0 CPU-minutes, because KLU also shortens the gmin stepping of the search decks' operating points. The ring still drifts away from its balance there, as before (see the note on the loop at ff_cold): `loop.locked` 0, drift 113 ps, mean advance less the offset −0.138 quanta, spur −40.8 dBc, and the twin did not follow the step.
