# Behavioural loop

The behavioural loop is an ngspice deck that the model bench (`gabilo/model_bench.py`) writes and runs at each corner. It closes Gabilo's loop with the real `ctrl` in the deck through `d_cosim`. The ring is a Verilog-A limit cycle (`model/gabilo_osc.va`, compiled by OpenVAF to `build/osdi/gabilo_osc.osdi`). The pulse generator, divider and TDC are behavioural Verilog (`model/gabilo_blocks.v`), run by Icarus together with `ctrl` in one `d_cosim` instance (`model/gabilo_loop.v`). The DAC is a behavioural level followed by an RC low-pass at the measured pole.

Every parameter of the model comes from transistor runs of the blocks at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in the same bench. Nothing is carried over from another corner or another bench.

## Blocks

| block | view | behaviour | fitted from |
|---|---|---|---|
| ring | Verilog-A | two states x and y, angular frequency from the tuning curve, amplitude restored toward 1; while inj is high, x is pulled toward zero at kinj times the angular frequency, and a third state (lead) collects kover x y, which raises the angular frequency by that share and decays at the amplitude's rate; p0 from x and p2 from y, full swing | tuning runs and the injection response |
| pulse_gen | Verilog | inj rises a measured delay after each rising ref edge while inj_en is high, with the measured width of the widest pulse scaled by (2 + pw)/9; clk is ref delayed by 200 ps | first pulse of the injection run |
| divider | Verilog | Johnson counter and window decode, clocked by p2 delayed by D; two-flop reset synchroniser; step through two flops and an edge detector; hit sampled 150 ps after the inj edge; miss sampled by inj delayed by D, high when window A is not yet open | delay run |
| tdc | Verilog | GRO phase in stage quanta, advanced by 10 t (1 + s L)/T_g while en is high, latched 200 ps after each window into A or B; the speed level L is taken from ctrl's scramble output when window B has been latched and is held through windows A and B of the next period | GRO runs |
| dac | behavioural source and RC | level from vfine at code 0 to vfine at code 255, then a first-order low-pass at the measured pole | DAC runs |

With x = band/15 and u = code/255 the tuning curve is f = f0/(1 + bank·x + bend·x²) · (1 + span·(tanh((u − centre)/width) − tanh(−centre/width))). The fit minimises the log error over the tuning table.

The injection pull kinj is solved so that the model ring's loop gain β (the slope of its phase response at the stable zero, `analog.loop_gain`) equals the transistor ring's β at N = 12 with the widest pulse. The model ring's phase response comes from integrating its own equations for 48 start phases (`model.phase_response`). A pull of x toward zero alone can only bring the phase to the lock point, so its β approaches 1 and never passes it (0.99999 at kinj = 12). The transistor ring overshoots (β = 1.041 at tt). Above what the pull reaches, kinj is held at 12 and the overshoot kover is solved instead: a pulse that lands φ off the lock point leaves lead near kover φ/kinj, which carries the phase on past the lock point after the pulse, and β grows by about 0.09 for each 0.1 of kover. The term uses x y rather than x, because x changes sign between the two lock points half a period apart, and a term in x alone raised β at one and lowered it at the other. The bench prints kinj, kover and both βs.

A weak injection is fitted down to kinj = 0.01, where the model ring's β is about 0.0085 at 600 MHz with a 275 ps pulse. A pull below 0.2 is solved on its own bracket with a tolerance of 1e-4 of kinj, because the absolute tolerance of 1e-3 used above 0.2 would be a tenth of the weakest pull. For a small pull the model's β is kinj sin(ω W), the first harmonic of a pulse of width W at twice the ring frequency, and its lock range at N is about β/(4π N). A transistor β below the weakest pull stops the bench with an error that names it.

The GRO phase is exact to 1 fs. The edges of p2 reach the divider through an `adc_bridge`, so each edge lands on a time step. The ring therefore bounds its step with `$bound_step` to fstep |y| / ω plus tstep, which shrinks the steps as p2 approaches its threshold. The phase step run uses tstep = 0.05 ps and fstep = 0.3 with a largest step of 10 ps. The bias and cold-start runs only need the window lengths, which they read from the same run, so they use 0.5 ps, 1.0 and a largest step of 200 ps, which is about three times faster.

## Block runs

| run | circuit | result |
|---|---|---|
| tuning | bias, ring_core, dac, pulse_gen, out_buffer with its clock sink, 50 fF of wire and 75 fF for the divider's clock input, injection off | frequency of pair 0 at 7 probe points, then at the codes of the bands that hold 400, 500 and 600 MHz |
| delay | the same with the divider counting by 8 | D, the mean delay from a rising crossing of pair 2 to each edge of en |
| GRO | tdc alone with en held high | T_g, and the speed step per scramble level when the tdc has the scramble inputs |
| DAC | dac with 100 fF of fine-branch load | vfine at codes 0, 128 and 255 and the pole of a step of every bit |
| injection | the tuning circuit at the 600 MHz point, the `injection` bench's machinery | β, lock range, pulse width and pulse delay at N = 12 |

The divider's 300 devices are left out of every run but the delay run, because they would triple the cost of the tuning and injection runs; its clock input is the 75 fF that the divider bench measured.

## Model runs

| run | start | figure |
|---|---|---|
| phase step | PRESET at the model's balance for 600 MHz, ctrl's reset gears, in the lock state that is asked for | two runs side by side, one with a 50 ps reference step on the first reference edge in TRACK and one without, each four periods past the step (below a model β of 0.5 the step waits for the pull-in and the runs last as long as Weak injection gives); the settling time from their difference (see Settling from a twin run) |
| settled error | PRESET at N = 12 at the window difference that makes the GRO advance a whole number of quanta a period, the track gear held still (shift 10) | the bias of ctrl's Δ against the exact window difference over 800 periods, as the correction that the settled track loop leaves every period |
| T_g sweep | as the settled error, at N = 8, 10 and 12 with T_g at each crossing T_out/T_g = k/2 between 0.9 and 1.2 times the corner's T_g, 0.3 % beside it and at both ends | the largest settled correction at each N |
| cold start | reset release with every register at its reset value (enable set) | time from reset release to the lock flag, then 10 periods that must each hold N cycles with hit and no miss |

The registers are written on ctrl's own bus by the wrapper, from a `writes.hex` file in the run's folder, one `{track, period, address, data}` a line. A write whose track bit is set counts its period from the first period in TRACK. The reference phase step is made inside the block model, which delays every edge that the reference drives by 50 ps from the counted period on, and logs the reference edges with the step. The DAC level is held at the preset until the preset write has landed, because the DAC follows the CODE register from reset and would otherwise pull vfine off the preset for the first periods.

The settled error is taken from the bias of the quantised Δ and not from the output phase of a closed loop. The track gear takes about 700 periods to settle, and a faster gear followed by the track gear freezes wherever the scramble's count noise left the ring (see T_g sweep froze a random point). The bias is the mean of ctrl's Δ less the exact window difference, scaled by the held speed level, in the same quanta. The loop settles where the mean Δ is zero, so the injection then corrects minus the bias every period, and that correction is the settled sawtooth. Its standard error, about 0.8 quanta over the square root of the period count (2.5 ps at T_g = 1 ns and 800 periods), is printed beside it. The count noise itself belongs to the jitter budget.

The held loop is aimed at the window difference where windows A and B together advance the GRO by a whole number of quanta at the slowest speed level, 40 T_out/T_g + (A − B)(N − 4)/N. Without the scramble every window would then start at the same GRO phase, so this is where the scramble has the most to do. The coarse steps slow the model ring by about 0.7 % against its curve (trapezoidal integration with steps near 1/ω), so each N is first run free for 40 periods with the same steps, and the preset is corrected by the measured factor. The window difference reached is printed beside the aim and lies within about 0.15 quanta of it.

A held loop cannot show the dead zone of an unscrambled TDC. Without the scramble, a held ring 0.15 quanta away from the freezing point still walks the GRO phase through every quantum in a few tens of periods, and the bias averages out (+0.2 ps, model, tt, N = 8, T_g = 1.003 ns). A closed loop finds the frozen point by itself, which is how the first sweep read 30.3 ps. The bias runs therefore check that the scramble leaves no bias at the point where it is needed most, and do not replace a closed-loop run of the track gear over its whole settling time, which would take about 40 us of model time a point.

### Weak injection

A β well below 1 changes four things in the model runs. None of them applies to the clean design, whose model β lies between 0.97 and 1 at N = 8, 10 and 12 at every corner (computed from the fitted parameters of the last runs at tt, ss_hot and ff_cold), so its decks are the same as before. Reruns at tt, ss_hot and ff_cold give the same figures (see Weak injection figures).

| run | change for a small model β |
|---|---|
| phase step | below a model β of 0.5, the twin's step comes one period after the injection alone would pull a phase error down to 1 % (ln 0.01 / ln(1 − β) periods into TRACK), and both runs last as many periods after it as the injection needs to leave 10 % of the step (ln 0.1 / ln(1 − β), at least 5) |
| settled error and T_g sweep | the bias is read after the same pull-in periods (at least 2 as before); a freezing offset beyond the model ring's own lock range at that N cannot be held, because the ring would slip cycles, so the run is aimed at half the lock range on the same side, and the bench says so |
| cold start | a run that never sets the lock flag, or that loses the lock or a cycle after it, gives the run's length (100.4 us, longer than the 100 us limit) as a lower bound on the lock time, with `lock_held = 0`; a lock that holds prints `lock_held = 1` |
| fit | kinj down to 0.01, as above |

The model ring's lock range is tied to its β, because its phase response is a single sin 2θ. A transistor ring whose phase response has a shallow stable zero and large lobes elsewhere (for example a switch across the wrong node pair) gets a model with a much smaller lock range than its own, so the model runs of such a ring are pessimistic.

### Settling from a twin run

Both runs are deterministic and equal up to the step, so the edge-by-edge difference of their outputs is the response to the step alone, with the modulator's dither and the settled sawtooth removed (0 ps before the step in every run so far). Its final value is the mean over the last reference period. The last edge whose difference lies more than 10 ps (20 % of the step) from that value is the last one that the injection has not yet corrected, and the settling time runs from the stepped reference edge to the edge after it, the first settled one (`lock.twin_settling`). The time to that last unsettled edge is printed too. It is negative when that edge comes before the reference edge, which the plain reading of the rule would report as the settling time.

The first corrected edge comes T_out/4 or 3T_out/4 after the injection, depending on which crossing of pair 0 the loop locked to. The model run therefore takes the delay from each injection to the next rising edge of p2, in output periods (`lock_fraction`), and when it lies more than a quarter period from the transistors' figure, both runs are made again with the ring started half a period later. With the loop bench, the model runs as `python -m gabilo.model_bench twin FRACTION` on the fit that its `fit` command left in the run folder.

## Limits of the model

- The co-simulation reports "XSPICE time is behind vtime" when ngspice rejects a step after Icarus has advanced. Their effect on the logic is not measured.
- The ring has one oscillation mode, so the pull of the injection depends on the phase only through sin 2θ.
- The model's p2 crosses zero exactly a quarter period after p0, while the transistor ring's pair 2 depends on the stage delays.
- The model ring's lock range follows from its β, so a transistor ring with a shallow stable zero and large lobes gets a model that locks over a much smaller range than itself.

## Failures met

A second `d_cosim` instance running Icarus crashed ngspice with a segmentation fault after "This VVP simulation has already run and can not be reused". The pulse generator, divider and TDC were moved into the same Icarus simulation as `ctrl`, behind `model/gabilo_loop.v`.

With a fixed maximum step of 5 ps, the divider saw p2's edges up to 5 ps late, because `adc_bridge` switches only at a time point. This dithered the TDC windows. The step bound in the ring fixed it.

A hit flop clocked on the inj edge itself, with no reset synchroniser, made the loop lose lock after PHASE (see Behavioural loop lost lock after PHASE).

The first T_g sweep with the scramble read up to 48 ps, because its procedure froze a random point (see T_g sweep froze a random point).

A transistor β below 0.157 stopped the bench at the fit, because kinj was searched only down to 0.2. The search now goes down to 0.01, and the model runs allow for a weak pull (see Weak injection).

The settling time drifted with the length of its integration window, because the settled delta-sigma ripple of vfine enters the integral (see Settling time wandered with the integration window). The twin run has replaced that integral.

The overshoot state first stopped every run at its operating point, with x, y and the state NaN after gmin and source stepping, both as an internal node and as a terminal left to the operating point. The same state with its coupling to x and y removed ran, and so did the terminal with an initial condition. The state is therefore the terminal lead, started with `.ic v(lead)=0` beside x and y.

## Results

These come from `signoff sim signoff/gabilo.toml model --corner CORNER` on the schematic of every block, with ctrl's whole sequencer and the tdc with its scramble inputs. The model's figures are model figures, and its block figures are schematic figures. The jitter is the noise budget's estimate at the model bench's own 600 MHz point and β, at tt only.

| figure | unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tuning fit residual | % | 1.24 | 0.61 | 1.78 |
| D, pair 2 to en | ps | 611 | 776 | 446 |
| T_g at level 0 | ps | 1109 | 1470 | 853 |
| scramble step | % a level | 0.305 | 0.295 | 0.305 |
| vfine at code 0 | V | 0.600 | 0.570 | 0.630 |
| vfine at code 255 | V | 1.247 | 1.185 | 1.309 |
| DAC pole | kHz | 522 | 400 | 683 |
| β at N = 12, transistors |  | 0.963 | 0.969 | 0.996 |
| lock range at N = 12 | % | 0.869 | 0.783 | 0.901 |
| widest pulse | ps | 275 | 385 | 207 |
| ref to inj | ps | 236 | 305 | 186 |
| kinj |  | 3.77 | 3.43 | 7.67 |
| settling after 50 ps, 5 periods | ns | 3.14 | 2.31 | 1.56 |
| settled correction at N = 12 | ps | 0.69 | 1.63 | 3.21 |
| its standard error | ps | 2.75 | 3.62 | 2.25 |
| T_g sweep worst, N = 8 | ps | 4.56 | 5.57 | 3.22 |
| T_g sweep worst, N = 10 | ps | 2.25 | 3.64 | 5.21 |
| T_g sweep worst, N = 12 | ps | 5.25 | 8.67 | 4.03 |
| largest standard error in the sweep | ps | 3.29 | 4.55 | 2.61 |
| lock time | us | 64.21 | 64.37 | 64.29 |
| jitter, noise budget estimate | ps rms | 10.03 |  |  |
| CPU, all runs | s | 1425 | 1184 | 1613 |

The lock time runs from reset release to the lock flag: BIAS 256 periods, BAND 514, FINE 1674, PHASE 3 to 12, CHECK 620, ACQUIRE 140, then TRACK with lock. It is the same within 0.2 us at the three corners, because every state but PHASE lasts a fixed number of periods. Each settled correction in the T_g sweep lies within 2.6 of its standard errors of zero, about what the largest of 14 to 16 samples of pure count noise would show, so the sweep shows no bias of the scrambled TDC. With 800 held periods it resolves only about 4 to 9 ps (two standard errors), not the 4 ps share of the spur budget. D here is taken from the zero crossing of ring pair 2, where the model's p2 switches, and is about 190 ps longer than the divider bench's figure from the clk_out pin.

The bench takes 20 to 27 CPU-minutes a corner, against the 8 planned: the block runs take 3 to 5 minutes, the T_g sweep 11 to 15, the cold start 4 to 5 and the noise budget 2 at tt. The sweep's held runs and the cold start are most of it, at about 0.05 CPU-s a reference period with the coarse steps. The sign-off time limit of the bench is 60 minutes. Since the sign-off run at d2bb5a6 the bench runs the T_g sweep at tt only, where the noise budget also runs, and `make tg-sweep` runs it at every corner through the bench `tg_sweep`, which no row reads. In that run the bench took 31.6, 14.0 and 17.9 CPU-minutes at tt, ss_hot and ff_cold, on a machine that ran every bench a quarter to a third slower than before. To bring CI under its 400 CPU-minutes, the bench now leaves the T_g sweep out at every corner, and `make tg-sweep` runs it by name.

### Twin and overshoot figures

`signoff sim signoff/gabilo.toml model --corner tt` with the overshoot term and the twin, schematic block runs, model figures: the transistor β at N = 12 is 1.041, fitted by kinj = 12 and kover = 0.333 to a model β of 1.041. The twin in the ring's own lock state (0.409 of an output period from the injection to the next edge of p2) reads 0 ps of difference before the step, 51.3 ps at the first edge after it, 52.4 to 52.6 ps over the rest of that period and 50.0 to 50.1 ps after it, so the settling time is 0.922 ns, the time to the first edge after the injection. The lock time is 65.83 us (`lock_held = 1`), the jitter estimate 1.59 ps, the settled correction 7.18 ps (standard error 2.71 ps). Without the T_g sweep the bench took 1070 CPU-s (17.8 minutes): noise budget 199 s, twin 18 s, settled error 77 s, cold start 408 s, block runs 363 s.

### Weak injection figures

These come from `signoff sim signoff/gabilo.toml model --corner tt` at commit f49d429, on the clean schematics and on a copy with the planted fault `tests/faults/weak_injection.patch` (the injection switch's source on p2 instead of n0) applied and `make netlists` rerun. The clean run gives every figure of an earlier run of the same bench at commit dd2a900, whose model bench, noise budget, logic and schematics are those of a74c5e3 before the weak-injection change, to the printed digit, except the CPU times and the new `lock_held`. Reruns at ss_hot and ff_cold at commit f49d429 likewise repeat every figure of the runs at dd2a900 (lock time 64.37 and 64.35 us, `lock_held = 1`), in 1379 and 1770 CPU-s of ngspice runs.

| figure | unit | clean | switch on p2 |
|---|---|---|---|
| β at N = 12, transistors |  | 1.041 | 0.104 |
| lock range at N = 12, transistors | % | 0.906 | 0.745 |
| kinj |  | 12 | 0.129 |
| model β at N = 12 |  | 1.000 | 0.104 |
| model lock range at N = 12, from the fitted kinj and pulse | % | 0.77 | 0.071 |
| settling after 50 ps | ns | 1.55 (5 periods) | 160.7 (21 periods; T_ref (1 − β)/β = 171.4) |
| settled correction at N = 12 | ps | 0.55 | 6.07 |
| its standard error | ps | 2.58 | 2.60 |
| T_g sweep worst | ps | 5.51 | 6.09 |
| jitter, noise budget estimate | ps rms | 1.59 | 16.98 |
| lock time | us | 64.21 | no lock within 100.4 |
| CPU, ngspice runs | s | 1457 | 1679 |

With the fault, every held run of the settled error and the T_g sweep but the three at a crossing (freezing offset zero) lay beyond the model's lock range and was held at half of it. The cold start passed BIAS, BAND and FINE, then PHASE and CHECK twice, and restarted at BAND, where the run ended in FINE without a lock flag. The jitter row (limit 8 ps) and the lock time row (limit 100 us) fail. The lock time failure rests on the model ring's small lock range, which is pessimistic for a transistor ring that keeps a lock range of 0.745 %, so the fault entry names the jitter row.

