# Logic bench

The logic bench closes ctrl's loops around a behavioural model of the analog blocks and checks its own outcome in every case. ctrl (`rtl/ctrl.sv`) runs as it is, and the model (`rtl/tb/gabilo_analog.sv`) and the cases (`rtl/tb/logic_tb.sv`) are testbench code in SystemVerilog. Both run in Icarus (`iverilog -g2012`) with event-driven real-time arithmetic at a resolution of 1 fs. You run the whole bench with `build/venv/bin/python -m gabilo.logic`, or through sign-off as the command bench `logic` (`signoff sim signoff/gabilo.toml logic --corner tt`).

## Model of the analog blocks

| block | model |
|---|---|
| reference and pulse_gen | 50 MHz reference, first rising edge at 10 ns; clk is ref delayed by 200 ps; inj rises 100 ps after ref while inj_en is high and lasts 60 ps + 30 ps × pw |
| dac | code / 255 through a single pole of 500 kHz (time constant 318.3 ns), solved exactly between code changes |
| ring_core and out_buffer | a phase in cycles that advances at f(band, level); clk_out rises where the phase is whole and falls at the half |
| injection | at the pulse centre the phase moves by −β e, where e is the distance to the nearer pair-0 zero crossing (a quarter cycle after each clk_out edge), limited to the lock range; an edge that already happened is never taken back |
| divider | the Johnson counter of the transistor divider clocked by clk_out delayed by D, with its reset synchroniser, step synchroniser, hit flop 150 ps after inj, and the miss flag sampled by inj delayed by a replica of D |
| tdc | one GRO phase in stage quanta (T_g / 10), advanced exactly while en is high, latched 200 ps after each window closes into the A or B registers; the speed level from scramble is taken with the B registers and raises the GRO speed by 0.3 % a level |

The tuning follows the oscillator bench at tt in shape. Band 0 at code 0 runs at 476 MHz, each band is 1.08 slower than the one before, and the fine range of every band is 1.8 from code 0 to code 255 along a tanh curve whose log-frequency middle lies at code 127.5. At mid-code one LSB moves the ring by 0.30 %, and 0.13 % near the rails. β is 0.95, and the largest advance is the lock range times N (1.29, 0.97 and 0.86 % at N = 8, 10 and 12) with a largest retard 1.6 times that, so the ring slips when its natural frequency lies outside the lock range.

In lock state 0 the clk_out edge comes a quarter period before the injection, and in lock state 1 three quarters before it. A forced slip drops or adds one clk_out cycle without moving the ring phase that the injection sees. This is the dangerous case, because the ring stays injection-locked while the divider is one cycle off.

## Checks made in every case

Every period, 5 ns after the reference edge, the bench samples ctrl's outputs and the model. It fails a case on any unknown output after reset release, and when lock is held for more than 16 periods while the injection lies outside window A in ring time or the period does not hold exactly N output cycles. Three periods after every exit from PHASE into CHECK or TRACK it also fails the case if the injection lies outside window A, because PHASE must leave it in window A. Each case also makes its own checks, listed below, and prints PASS or FAIL for each as it runs, with the sequencer changes in between. At every exit from CHECK it prints ctrl's summed difference between the two levels and the size that CHECK needs.

## Cases

| case | stimulus | checks |
|---|---|---|
| cold_n8, cold_n10, cold_n12 | reset release with enable set (RATIO written first at N = 8 and 10) | lock within 100 us, band nearest the target, FINE residual within a third of the lock range, CHECK passed into ACQUIRE, 300 locked periods with the injection in window A, natural frequency within a third of the lock range, code inside 15 to 85 % of the fine range |
| band_055, band_070 | ring scaled so that 600 MHz lies 0.55 or 0.70 of a band step from band 4's middle toward band 5's | lock, band 5 kept (the nearer), 200 locked periods |
| fine_rail | band 4's fine curve tops out just above 600 MHz, which lies 0.32 of a band step above its middle | lock in band 3 after FINE rails in band 4 |
| beyond_fast_ring, beyond_slow_ring | ring 3.2 times too fast at N = 8, or 0.6 times too slow at N = 12, so no band holds the target | err rises, ERROR holds with injection off and lock clear, STATUS shows err; each counts as an error case |
| dropout | reference held low for 250 periods while the ring runs 0.2 % off, then restored | lol set while the reference is away, lock regained with the injection in window A |
| slip | late slip of one cycle in TRACK at N = 12 | lock cleared within 20 periods, lol set, lock regained within 400 periods |
| ratio_change | RATIO 12 to 10 while locked | restart from BAND with nsel 1, lock at N = 10 in the nearest band |
| ratio_bad | RATIO 9 and 16 while locked | pslverr, STATUS.regerr set and cleared by its read, RATIO and nsel unchanged, lock held, no restart |
| preset | PRESET at N = 10 in lock state 1, 0.01 % off | PHASE then TRACK with lock, band from BAND, 300 locked periods, BAND_NOW |
| freerun | FREERUN with BAND 5 and CODE 100 | FREERUN entered, band and code held, inj_en low and no injection for 200 periods |
| delay_nN_stateL_S | PRESET at N = 8 or 12 in lock state L with D = S × T_out (S = 0.15, 0.22, 0.28, 0.40, across T_out/4) | healthy lock held for 200 periods; then late slips and then early slips, one at a time: a slip that keeps the injection in window A must not clear lock, and the one that takes it out must clear lock, set lol and find lock again |
| phase_first_nN_stateS | cold start at N = 8 or 12; when PHASE begins, the ring is put in lock state 1 and the divider is set so that the first injection falls in state S (1, 2, 3) | lock within 100 us, CHECK passed at its first run |
| code_step | CTRL step_up and then step_down while tracking at N = 12 after a preset start, first with CHECK at its reset 0, then with CHECK written to 16 | CHECK reads 6, the step in use before any FINE; the mean ring frequency over 32 periods moves up and back by the predicted 6/16 LSB within 30 %; CODE_NOW one LSB up and back at s = 16, the ring faster after that step; lock held throughout |
| check_missed_n8, check_missed_n12, check_missed_fast_n8, check_missed_slow_n12 | hit and miss read states 3 and 4 instead of window A, so PHASE puts the injection outside both TDC windows; the default fine curve, or the fast or slow one of the gain cases | no lock and no ACQUIRE or TRACK until CHECK has refused and calibration restarts from BAND |
| gain_slow_nN, gain_fast_nN | cold start at N = 8 or 12 with a fine ratio of 1.446 (0.19 % per LSB at mid-code, as at ss_hot) or 3.89 (0.70 %, as at ff_cold at N = 12) | lock within 100 us; FINE's count difference within two of 128 N times the gain at the FINE result; each CHECK level, the half-difference of the mean ring frequency over the two sums, within a third of the lock range; CHECK passed at its first run; 300 locked periods |
| wrap_nN_offset | PRESET with D chosen so that the div_out edge lies offset ns from the clk edge | lock held for 1500 periods with no lol, and the div_out edge found within 0.5 ns of the clk edge |
| tg_nN_Tg | PRESET 0.05 % off, track shift 3 for 100 periods, 6 for 400, then the GEAR reset value for 3000 | TRACK held, settled deterministic jitter at most 4 ps |

The T_g points are 0.9 and 1.2 ns and each T_g in between where T_out/T_g is a half-integer, with a second point 0.3 % above it. The settled error is taken over 400 periods after the settling. Each output edge's phase error is averaged over the 400 periods at its place in the reference period, and the peak-to-peak of these averages is the deterministic jitter (DJpp) that makes the spur. The rest wanders from period to period and is printed as its rms (wander), because it is the TDC's quantisation noise through the track loop and belongs to the random jitter budget.

## Figures

| figure | meaning |
|---|---|
| failures | failed checks over all cases |
| error_cases | cases in which calibration cannot succeed, err rises and every check passes |
| unknown_outputs | count printed by the reset test (`rtl/reset_tb.sv`) |
| tg_worst_nN_ps, tg_worst_ps | largest DJpp of the T_g sweep at each N and overall |
| cases, cpu_s | cases run and the CPU time of the bench |

The command exits with 1 when a compile fails, a run exits non-zero, a case prints no summary or more than one, a case reaches its bound of 12000 reference periods, the T_g lines are missing or garbled, or the reset test prints no count. A failed check is a figure, not an error. The logs of every case are left in `$SIGNOFF_DIR` (or `build/logic`).

A case runs alone with `vvp -n build/logic/logic_tb.vvp +case=NAME`, and the swept cases take `+n=N`, `+lock_state=L` and `+value=V` (the share of T_out, the offset in ns or T_g in ns). `+no_scramble` holds the GRO at speed level 0 and `+settle=P` sets the last settling span of the T_g cases, both for diagnosis.

## Results

Run of `signoff sim signoff/gabilo.toml logic --corner tt` on ctrl with the CHECK step derived from FINE's count, behavioural model only (no transistor corner), 62 cases in 142 CPU-seconds on a shared machine.

| figure | value |
|---|---|
| failures | 0 |
| error_cases | 2 (beyond_fast_ring, beyond_slow_ring) |
| unknown_outputs | 0 |
| lock time of the cold starts | 65.8 to 66.0 us at N = 8, 10 and 12, in the band, gain and phase_first cases, 95.4 us with the rail retry |
| FINE residual at N = 8, 10, 12 | −0.019, +0.021, −0.021 % |
| settled natural frequency at N = 8, 10, 12 | −0.025, +0.029, +0.000 % |
| CHECK step and count difference | d = 4 and 5 and s = 13 and 11/16 LSB on the default curve, d = 3 and s = 16 at the slow gain, d = 7 and 11 and s = 8 and 5 at the fast gain at N = 8 and 12 |
| CHECK level against a third of the lock range | 0.182 to 0.348 % against 0.287 % (N = 12) and 0.430 % (N = 8), at most 0.85 of the third (default curve, N = 12) |
| CHECK difference, working window | 170 to 376 against 48 to 56 needed (s × d), in 17 CHECKs |
| CHECK difference, window that misses the injection | −28 to 12 against 48 to 56 needed, in 8 CHECKs |
| tg_worst_n8_ps, tg_worst_n10_ps, tg_worst_n12_ps | 2.15, 1.37, 2.76 |
| wander of the T_g points | 0.33 to 0.93 ps rms |

Every case passes, and every phase_first case passes CHECK at its first run. In the delay cases PHASE leaves the injection in state 1 of ring time, except in lock state 0 at D of 0.28 and 0.40 T_out, where hit is sampled 150 ps after inj through the delayed window and PHASE ends in state 2. A late slip from state 2 and an early slip from state 1 keep the injection in window A, and lock holds. The next slip in the same direction takes it out, and the miss flag clears lock within 4 periods of the slip every time, sets lol, and lock returns within 12 periods after it clears.

The T_g sweep with the scramble held at level 0 (`+no_scramble`) gave less than 0.4 ps at the four points that were tried. The model is noiseless, so the loop settles where Δ reads exactly zero, and it does not show the 30 ps limit cycle of the first model sweep. The bench therefore shows that the scramble keeps the settled error within 4 ps, not that the scramble is needed.

With the planted fault `tests/faults/delta_sign.patch` applied to a copy of ctrl at 69bc35e, the bench reads failures = 127 in 25 cases. No cold start locks, because CHECK refuses every time, ratio_change fails the same way, and every T_g point fails with up to 700.6 ps of DJpp. The preset cases, which run at most 1500 periods in the track gear, still pass.

## PHASE read a stale hit on a cold start

The first run (ctrl at 24e6a78, 116 CPU-seconds) read failures = 4, all in phase_first_n8_state2 and phase_first_n12_state2. On a cold start inj_en rose at the clk edge where FINE handed over to PHASE, and PHASE read hit on the falling edge of that same period, before the first enabled injection. With an old 0 and the first injection in state 2, PHASE ended with the injection in state 0, outside window A. CHECK then failed and reran PHASE, and lock came at 76.7 us instead of 64.2 us. The other 54 cases passed in that run too. The cold starts' FINE residuals and settled natural frequencies differ from the figures above by up to 0.04 %, because the residual is averaged over the periods of PHASE and the loop settles one period later, and every one lies within a sixth of the lock range.

ctrl now skips a PHASE check unless inj_en was already high at the rising edge before it, which delays a cold search by one period. The preset cases leave PHASE at the same period as before, because inj_en has been on for a period when PRESET hands over to PHASE.
