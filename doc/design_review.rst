Design review
=============

The plan of Gabilo was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan and reported only faults that they could show. A second review of the plan added six cases (R1 to R6), and a review of the revised plan after the first transistor loop added findings 10 to 14. The first transistor loop itself was then read against its netlists, benches and waveforms, which gave the repairs, a review of the loop at three corners gave findings 15 to 31, and a review of the drawn ring core and of the plan revised after it gave findings 32 to 48. The tables below keep each finding with its failing case, its severity, the fix, the run that covers it and its status. Faults met during design are listed last. A status of *open* or *pending* means that the item is listed in ``signoff/pending``.

The ring core is drawn. Since it was, every bench that holds it simulates its extraction (capacitance only), and the other blocks stay schematic netlists. Figures from before the drawing come from the schematic netlists with estimated wire loads, and each figure says which it comes from.

Each figure names the run that made it, a ``.ci/run`` on a clean clone, a ``signoff sim`` of one bench or a run recorded in a note, with its commit where one is recorded. The figures of the last sign-off run, the ``.ci/run`` at 2629ad6, are those of the README's results table. The tables that ``signoff`` writes label every row of ``signoff/gabilo.toml`` as on the schematic, also where its benches simulate the ring core's extraction, and the run folder's ``cells.spice`` shows which was simulated. The failing cases of the findings quote the review that found them, and those of the repairs and of the faults found during design name the project's own runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - One GRO serves windows A and B, so the phase left by A enters both counts and A − B is not noise-shaped. Near T_out/T_g = k/2 the track loop can limit-cycle at tens of ps of deterministic jitter.
     - serious
     - One GRO is kept, because its gain cancels in A − B. The five stage outputs are latched after each window for a quantum near T_g/10, the track gear is kept slow, and the GRO speed is scrambled between periods (finding 14).
     - T_g sweep in the logic bench (CI) and the model's T_g sweep (``make tg-sweep``, outside CI)
     - see finding 14
   * - 2
     - The lock range of a pulse-injected ring is at most β/(4N), about 1 % at N = 12 for β = 0.5. A coarse FINE search leaves the ring outside it, and a slipping ring reads Δ = 0 in both windows.
     - serious
     - The frequency counter resolves single output cycles, FINE runs all 8 bits and checks its residual to ±0.1 % over 256 periods, PHASE and ACQUIRE use the widest pulse, and ACQUIRE times out back to BAND.
     - Logic bench cold starts at N = 8, 10 and 12; injection bench lock range against three times the FINE residual
     - fixed
   * - 3
     - A binary search on bands ends on one bracketing band, not the nearer one, so FINE can rail and err never rises.
     - serious
     - BAND counts both bracketing bands for 128 periods and keeps the nearer, FINE near a rail tries the next band, and err is set only when no band holds the target.
     - Logic bench cases ``band_055``, ``band_070``, ``fine_rail``, ``beyond_fast_ring`` and ``beyond_slow_ring``
     - fixed
   * - 4
     - The window edges follow the ring by the buffer and divider delay D. With one-cycle windows and D beyond T_out/4 − w/2, one lock state reads hit one cycle early and both windows are free-running.
     - serious
     - Windows are two output cycles long, and CHECK requires a code step to move Δ with the expected sign and half its predicted size.
     - Divider bench hit margins in both lock states; logic bench CHECK cases; the code step inside ``loop.locked``
     - fixed in the divider and ctrl; loop code step see repair 5
   * - 5
     - Lock and lol cannot see a window that misses the injection after a reference drop-out, a cycle slip or a PRESET that skips PHASE.
     - serious
     - Misses are counted on the miss flag every period in TRACK (two in 16 clear lock and rerun PHASE), a reference-loss detector sets lol, PRESET passes through PHASE, and a RATIO write restarts from BAND.
     - Logic bench cases ``dropout``, ``slip``, ``ratio_change``, ``preset`` and the delay cases
     - fixed
   * - 6
     - A short whole-loop run shows only the bench's preset, not the tracking loop, and a wrong sign or a missed window reads the same.
     - serious
     - PRESET goes through PHASE straight to TRACK with lock set, FRAC presets the fraction, the preset is the balanced point of the windows, and the run ends with a code step whose size is read on the output edges.
     - Loop bench, ``loop.locked``
     - see repairs 2 and 5
   * - 7
     - ctrl draws no current in co-simulation, yet its rising-edge activity falls inside window A and can shorten the GRO count.
     - moderate
     - ctrl has its own supply vddd, and the spur budget keeps 4 ps for coupling of the 50 MHz activity.
     - Datasheet note and supply-coupling estimate
     - pending (datasheet)
   * - 8
     - The band plan leaves no room for extraction at a fine ratio of 1.25.
     - moderate
     - Fine ratio at least 1.4, bank ratio near 4, wire loads from a floorplan sketch, and 850 MHz at band 0, code 255 at ss_hot.
     - Oscillator bench margins and ``extraction_reserve`` at three corners; again on the extracted ring
     - met on the schematic with wire loads (925 MHz at ss_hot in the .ci/run at dbdb8eb); on the extraction open (``extraction_reserve``, finding 31)
   * - 9
     - The CI time of the first plan could pass 120 minutes.
     - moderate
     - Each run is listed with its CPU time, benches run in one ngspice process, and faults aim at short rows.
     - CI wall time recorded at each landing
     - see findings 24 and 28
   * - R1
     - The Johnson divider has no reset and six flops can hold an illegal code that circulates for ever.
     - serious
     - The divider has an asynchronous reset driven by ctrl, and its feedback is self-correcting. A RATIO write resets it.
     - Divider bench recovery from an illegal start; logic bench ``ratio_change``
     - fixed
   * - R2
     - PHASE stops at the first hit, which can have the injection in window A's second cycle; with large D both windows then measure free-running cycles.
     - serious
     - PHASE steps until hit has read 0, on to the first 1, and then one more cycle, with at most N + 2 steps.
     - ctrl testbench from every starting state; logic bench ``phase_first`` cases
     - fixed
   * - R3
     - The spur run starts at the free-running code, not at the point where a window mismatch would settle the transistor loop.
     - moderate
     - The loop bench runs short injected decks at the whole codes around the free-running point with ctrl's outputs held, and starts at the code and fraction where the windows balance.
     - Loop bench preset
     - built; see repair 2
   * - R4
     - The frequency counter can be wrong by N counts when the divider wraps near the reference edge.
     - serious
     - A second div_out count on the opposite edge, both captured in Gray code, selected by the captured Johnson state.
     - ctrl testbench wrap sweep; logic bench ``wrap`` cases
     - fixed
   * - R5
     - Drift of D through T_out/4 in one lock state makes hit read 0 on a healthy lock, which clears lock.
     - moderate
     - TRACK counts misses on the miss flag of finding 10, not on hit.
     - Logic bench delay cases; divider bench miss flag
     - fixed
   * - R6
     - No bench starts the bias or the ring from power-up, so a latched ring or a dead bias would pass every row.
     - serious
     - A start-up bench of bias and ring_core ramping vdda from zero and starting from a latched ring, settled within 5.1 us.
     - ``benches/bias_startup.sp`` at three corners, rows startup_ramp and startup_latched: ramp 1.443 / 1.694 / 1.384 us, latched 0.0013 / 0.0017 / 0.0010 us at tt / ss_hot / ff_cold, 281 to 403 CPU-s a corner (``signoff sim`` startup at a303214, schematic); on the extracted ring core 1.55 / 1.80 / 1.63 us and 0.0022 / 0.0029 / 0.0016 us in the .ci/run at 2629ad6 (README's results table)
     - fixed

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 10
     - A miss flag that opens a fixed half output cycle before window A hides a one-cycle late slip in one lock state for every D below T_out/4.
     - serious
     - The divider samples its own copy of window A (both cycles) with inj delayed by a replica of the buffer and divider delay, so the flag tells whether the ring edge that opens window A precedes the injection.
     - Rows ``miss_margin`` and ``miss_reads`` at three corners; logic bench delay and slip cases
     - fixed
   * - 11
     - A CHECK step of about 1 LSB over 2 × 64 periods reads the wrong sign 8 to 11 % of the time at ss_hot, and a missed window passes 47 % of the time.
     - serious
     - CHECK steps +s then −s, 48 periods of settling and 256 of averaging at each level, and requires the expected sign and half the predicted size.
     - Logic bench cold starts and ``check_missed_n8``, ``check_missed_n12``
     - fixed
   * - 12
     - A code-step check on the summed Δ cannot pass at ss_hot, because ten periods after a 1 LSB step move it by only 0.63 quanta.
     - serious
     - The step's size is read on the output edges (the correction inside window A) against the tuning curve and the RC; the TDC is checked apart, its summed Δ against the GRO's phase-advance difference within one count.
     - Loop bench, ``loop.locked``
     - built; see repair 5
   * - 13
     - "Within 10 % of the step" is undefined with more than 10 ps of settled sawtooth, and an exponential over ten periods follows the drift of the settled point.
     - serious
     - Each edge's error less the same edge's error one period before the step, integrated over five periods after the step and divided by the step, on the model and on the transistors alike.
     - ``measure.settling_time`` tests; model ``settling_ns``; ``loop.settling_error_pct``
     - measurement fixed; agreement see repair 6
   * - 14
     - A GRO run between windows loses window A's start phase, and two speed levels 2.8 % apart visit the same nine phases as no scramble at N = 8 and T_g = 0.9 ns.
     - serious
     - Sixteen GRO speed levels about 0.3 % apart, from a binary bank of varactors on the first stage, latched with register B and held through windows A and B of the next period, chosen by a 9-bit LFSR in ctrl.
     - Rows ``scramble_step`` and ``scramble_span`` at three corners; T_g sweeps in the logic bench (CI) and in the model (``make tg-sweep``, outside CI)
     - levels met; the model's sweep does not resolve 4 ps (open)

Repairs after the first transistor loop
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The bank's off switches left their capacitors' bottom plates floating. A free-running ring at band 1 drifted from 600.24 to 601.81 MHz between 40 ns and 600 ns at tt (a run of the first ring's oscillator deck on its schematic, note on the bottom plates of the band bank), and every band change in calibration would be followed by the same drift.
     - serious
     - Each off plate is held at vdda by a res_xhigh_po resistor to the inverse band bit (R·C about 2 ns), and the vfp replica is four times wider.
     - Row ``band_drift`` (20 ns against 1 us after a band change, at most 0.01 %)
     - see Results
   * - 2
     - The spur run started from the free-running point, 0.2 % (tt) and 0.7 % (ss_hot) from the loop's settled point, which gave −29.0 and −21.1 dBc (loop bench in the .ci/run at 5655df2, schematic).
     - serious
     - Balanced preset from short injected runs at the whole codes around the free-running point; the mean Δ over the spur window and the model's settled error are printed beside the spur.
     - Loop bench
     - see Results
   * - 3
     - The ff_cold loop run's operating point failed and ngspice fell back to a transient OP until the time-out.
     - serious
     - Every loop deck starts from initial conditions taken from one solved rest point of all analog blocks.
     - Loop bench at ff_cold
     - see Results
   * - 4
     - The T_g sweep showed 30.3 ps of settled deterministic jitter at N = 8 against 4 ps in the spur budget (the model's first T_g sweep at tt, at e96c9eb).
     - serious
     - The GRO speed scramble of finding 14 on transistors, in ctrl, in the model and in the logic bench.
     - Logic bench sweep (CI); ``tg_sweep_worst_ps`` of the model's T_g sweep (``make tg-sweep``, outside CI)
     - logic bench met; model open
   * - 5
     - The first CHECK and the loop bench's code step of 4 LSB left the 0.86 % lock range at N = 12 (injection bench at tt, ``signoff sim`` at 20e8563, schematic).
     - serious
     - CHECK steps by s from the CHECK register; at reset s is derived from FINE's count difference (D10) and is 6/16 LSB before any FINE, at most 0.27 of the lock range at any corner and N; the threshold is s times the count difference. The loop bench's step is the largest number of sixteenths of an LSB within a third of the lock range that the model's block runs measure at that corner, made through CTRL.step_up.
     - Loop bench code step; logic bench cold starts, code_step, check_missed_n8 and check_missed_n12; ctrl testbench cold starts at ±6/16 LSB; model bench lock_time at three corners (64.21, 64.37 and 64.35 us in the .ci/run at 5f8bca0 before D10, 65.87, 65.99 and 65.81 us in the .ci/run at 2629ad6)
     - see Results; count noise fixed (D10)
   * - 6
     - The settling figure was an exponential fit that followed the drift of the settled point (67 ns at tt in the .ci/run at 5655df2, schematic).
     - serious
     - The integral rule of finding 13 on both the model and the transistors, over the same five periods.
     - Row ``model_agreement``
     - see Results
   * - 7
     - Band 0 at code 255 reached 689 MHz at ss_hot (oscillator bench on the first ring's schematic, at 033dc1b), so a drawn ring at 0.8 of its schematic would lose 600 MHz.
     - serious
     - Stages, starving devices and keepers 1.5 times wider, bank switches 0.5 um a unit, wire loads from the new floorplan.
     - Row ``extraction_reserve`` (926 MHz at ss_hot in ``signoff sim`` at 7ae1a62, 925 MHz in the .ci/run at dbdb8eb, schematic with wire loads)
     - met on the schematic; the row reads the extraction since the ring core was drawn, 702 MHz in the .ci/run at 2629ad6 (open, finding 31)
   * - 8
     - ctrl had a port ``kick`` that only the bench drove.
     - moderate
     - The code step is the step_up and step_down field of CTRL, which adds the CHECK step to the accumulator once; the loop and model benches write it through the register port.
     - Loop bench; ctrl testbench
     - fixed
   * - 9
     - The fixed review cases (start-up from a supply ramp and from a latched ring, divider recovery from an illegal state, the hit margin in both lock states, the lock range against three times the FINE residual) had been shown once with ``signoff sim`` and were not guarded by CI.
     - moderate
     - Rows of the project's own configuration at every corner: ``startup_ramp`` and ``startup_latched`` (at most 5.1 us), ``divider_recovery`` and ``divider_recovery_n8`` (within 2N cycles), ``hit_margin_s1``, ``hit_margin_s2``, ``hit_margin_s1_n8`` and ``hit_margin_s2_n8`` (at least 0 ps), ``lock_range_n12`` (at least 0.3 %, from the model bench's injection runs at N = 12, where the range is smallest).
     - Start-up, divider and model benches in every sign-off run
     - fixed; the lock range at N = 8 and 10 is not a row (open item ``lock_range_each_n``)
   * - 10
     - 1 mV of 50 MHz ripple on vfine gives about 6 ps of deterministic jitter, and nothing watched it.
     - moderate
     - The loop bench prints ``vfine_ripple_uv``, the 50 MHz component of vfine over the spur window, at every corner (``lock.tone_amplitude``, tested on a known tone).
     - Loop bench at tt, ss_hot and ff_cold
     - fixed; 2.8, 8.1 and 1.7 uV reanalysed from CI waveforms of the code at 5f8bca0, and 2.6, 8.3 and 1.2 uV in the .ci/run at d2bb5a6 (schematic, under 0.05 ps)

Review of the loop at three corners
-----------------------------------

The landed loop was read again as at a design review (findings 15 to 31). The table keeps those that the drawn ring core and the two-run loop bench close, and the rest with their status. The figures that name the .ci/run at 2629ad6 are those of the README's results table, on the extracted ring core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 15
     - The off bank plates were held at vdda through 171 kOhm, so a plate swung from 0.94 to 2.86 V at ff_cold (band 5, code 128), beyond the 1.95 V to which the kit's 1.8 V devices are modelled (SkyWater PDK documentation, device details of the 1.8 V NMOS FET), with ωRC of only 3.8 at 400 MHz.
     - serious
     - Each off plate is held at vmid (about 0.8 V, an NMOS follower from vdda with its gate from a replica in a resistor string, decoupled by 0.84 pF) through res_xhigh_po of 79, 39.5, 19.75 and 9.875 um for bits 0 to 3 (ωRC 10 at 400 MHz at tt, 8.5 to 11.5 over the resistor corners). An on bit parks its hold resistors on vlow, so no current flows.
     - Oscillator bench rows ``bank_switch_volts`` (at most 1.95 V) and ``bank_forward_bias`` (at most 0.3 V) at every corner; the turn-off transient is printed
     - fixed; 1.72 / 1.70 / 1.76 V and 0.01 / 0.05 / −0.03 V at tt / ss_hot / ff_cold on the extraction in the .ci/run at 2629ad6 (1.74 / 1.71 / 1.78 V and 0.04 / 0.08 / −0.01 V in the sign-off run at 66ddefa)
   * - 15a
     - With the switch sources on vss an on plate dipped to −0.30 V at ff_cold in band 1, code 255, so the switch saw 2.19 V from gate to plate and 0.30 V of forward bias (a diagnostic run of the oscillator deck on the schematic, note on the bottom plates of the band bank).
     - serious
     - The switch sources sit on vlow (about 0.27 V, a follower like vmid's with a clamp and 1.7 pF), and each unit's switch is 1 um in two fingers.
     - ``bank_switch_volts``; planted fault ``bank_switch_source`` (bit 0's sources drawn to vss) reads 2.017 V at ff_cold on a patched copy of the extraction at 66ddefa against 1.782 V clean
     - fixed
   * - 15b
     - p2 carried about 48 fF more than n2 through the out_buffer's coupling capacitor.
     - moderate
     - n2 carries a dummy of the buffer's input network (coupling and divider MIM capacitors and the feedback resistor) inside ring_core.
     - Oscillator bench, ring bench
     - fixed
   * - 15c
     - The bias comments and notes gave a mirror ratio of 16 where the netlist had 24, and the DAC note predated the span resistors.
     - minor
     - Text corrected to the netlists (the ratio is now 36 after the ring's second widening; vfine 0.600 to 1.247 V at tt, about 72 uW in the span, from the DAC bench on the schematic in the note on the DAC ladder and switch resistance).
     - Notes
     - fixed
   * - 16
     - vfine is a fraction of vdda, so 10 mV on the supplies moved the ring by 0.92 % at tt, the whole lock range at N = 12.
     - serious
     - A buffered DAC reference from the bias cell, row ``supply_pushing``.
     - Not built
     - open (``supply_pushing``)
   * - 17, 18, 19, 23
     - Hit flop without the replica delay, CTRL's stored strobes, the TDC decode in front of its capture flop, ctrl's power at an assumed activity.
     - serious to moderate
     - As the plan's Control section and Budgets give them.
     - Not built
     - open (``hit_margin_ss_hot``, ``logic_flow``)
   * - 20, 29
     - The spur run started at an analog balance taken in decks with ctrl's outputs held. At tt its window read +0.178 quanta, about 0.11 % of frequency and the whole of the 21.9 ps DJpp (loop bench in the .ci/run at d2bb5a6, schematic).
     - serious
     - The balance is taken in the spur run's own deck (a balance run at the free-running point, periods 3 to 6), and the spur run starts at it offset by 4 ps of correction a period on the side whose reference tone the balance run's edge pattern predicts to be larger. The offset, its side and the mean advance over the window are printed beside the spur.
     - Loop bench on the extraction (sign-off run at 448a789): mean advance less the offset +0.021, +0.001 and −0.530 quanta at tt, ss_hot and ff_cold; spur −54.1, −47.6 and −23.8 dBc
     - met at every corner since D18 (.ci/run at 2629ad6: mean advance less the offset +0.028, +0.003 and +0.043 quanta at tt, ss_hot and ff_cold; spur −53.7, −47.6 and −52.6 dBc); ``signoff sim`` at 7424246 read +0.056 quanta at ff_cold, outside the bench's 0.05, and what differs between the held decks and the spur window is only partly found (``balance_cause``)
   * - 21, 27
     - The settling agreement compared unlike runs (β capped at 1 in the model, the step 6 and 11 periods into TRACK, the modulator's dither moving each figure by about 1 ns), and the integral rule moved by 20 ns per unit of β.
     - serious
     - A twin run with the 50 ps step on the first reference edge in TRACK, minus the spur run, edge by edge on ring pair 2, on transistors and on the model. The difference is exactly zero before the step and the bench prints it. The settling time runs from the stepped reference edge to the first edge after the last one that lies more than 10 ps from the final difference. The model's injection term has an overshoot that takes β above 1, fitted at the transistors' lock point, and the model runs in their lock state; each run's β is printed.
     - Row ``model_agreement`` on the extraction (sign-off run at 448a789): 1.74 % at tt and 3.48 % at ss_hot; 0.41 % and 3.03 % on the schematic before (``signoff sim`` of the two-run bench, note on the whole loop on transistors)
     - met at every corner since D18 (.ci/run at 2629ad6: 1.83, 3.48 and 2.32 % at tt, ss_hot and ff_cold)
   * - 22
     - The loop bench and the model fit beside it both wrote ``dac_step.txt`` in one run folder.
     - moderate
     - One file name a run (``loop_dac_step.txt``, ``model_dac_step.txt``), each deck's outputs removed before its run.
     - Loop bench
     - fixed
   * - 24, 28
     - The whole-loop transistor run took 53 to 71 CPU-minutes a corner (.ci/run at d2bb5a6) and CI 66.4 and 85.9 minutes (.ci/runs at 5f8bca0 and d2bb5a6), before the extracted ring was in it.
     - serious
     - Three short runs started in lock through PRESET: a balance run of 7 periods, and the spur run of 16 periods beside its twin, of 7 periods at first and of 5 since the KLU change. The T_g sweep left CI (``make tg-sweep``), the drift run's late window moved from 2 us to 1 us, and the drawn block's configuration runs beside gabilo.toml.
     - CPU of every bench; CI wall time. The loop and model decks, and the oscillator, drift, duty, ring and start-up decks, run on ngspice's KLU solver, and the twin stops two periods after its step: the loop bench's transistor part took 31.1, 27.6 and 35.3 CPU-minutes at tt, ss_hot and ff_cold, and the whole ``.ci/run`` 53.4 minutes and 369 CPU-minutes at 2629ad6, 50.4 and 352 at 5317461 and 65.5 and 455 at 448a789 on the same machine (115.0 and 660 at 66ddefa on a shared machine)
     - open (``loop_two_run``, ``ci_time``)
   * - 25
     - The duty bench runs each sample free-running on one band and code a corner.
     - moderate
     - The duty bench in lock at each target.
     - Not built
     - open (``duty_bench_target``)
   * - 26
     - ctrl's lock flag in the transistor run comes from PRESET's path, which skips the frequency check.
     - moderate
     - The loop bench says so in its output, and the README names what each run shows: the transistor run shows count, drift, miss flag and the code step's correction; the model with the real ctrl shows calibration and lock detection.
     - Loop bench output; README
     - fixed
   * - 30
     - A DAC reference from the bias cell must drive a ladder whose current changes by 29 uA at a major carry.
     - serious
     - A buffered reference, DNL rows at the major carries.
     - Not built
     - open (``supply_pushing``)
   * - 31
     - A longer hold adds 3 to 4.5 fF a node and could take band 0 at code 255 at ss_hot under the 850 MHz reserve.
     - moderate
     - The reserve was rerun with the hold and the n2 dummy: the dummy cost about 12 % of fmax and the hold about 6 %, so the stages, starving branches, keepers, replica and injection switch were widened 1.5 times again (895 MHz on the wired schematic, ``signoff sim`` at 7085d69). The drawn ring then reads 702 MHz there on its extraction, 0.69 of its bare schematic (oscillator bench on both, note on the ring core layout), and holds 600 MHz with 38.2 % of its fine range (.ci/run at 2629ad6).
     - Row ``extraction_reserve``; ``band_margin_600`` and ``ring_margin_600`` on the extraction
     - the reserve row reads the extraction now (open, ``extraction_reserve``); the margins are met
   * - —
     - gabilo/injection.py, loop.py, model_bench.py and noise.py imported one another in a circle.
     - minor
     - The deck pieces that several benches share are in ``gabilo/analog.py``; the loop bench runs the model's fit and twin as processes of the model bench.
     - pytest
     - fixed

Review of the drawn ring core and the loop on its extraction
------------------------------------------------------------

The landing that drew the ring core was read as at a design review (findings 32 to 44), and the plan revised with them was read again (findings 45 to 48). Findings 32 to 35 and 45 concern the bank of the drawn ring core, whose repair follows the rest of the specification. The loop figures below come from ``signoff sim`` of the loop bench at 3d432b4 on the extracted ring core, the duty figures from ``signoff sim`` at e30a5e6, the divider and ring figures from ``signoff sim`` at 0baab71, and the switch and noise figures from ``signoff sim`` at e870495 and 75cb0e5, each on the extracted ring core with the other blocks schematic. The ``.ci/run`` that closes this table is the one in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 32
     - Each off plate's hold is sized for ωRC = 10 on the 8.8 fF unit alone, while bit 0's plate carries 19.2 fF on the extraction, so it releases with about 10 ns and is still about 73 mV from vmid 20 ns after a band change.
     - serious
     - Size each hold on the plate's whole capacitance for a 4 ns release, and print each plate's release time constant.
     - Drift bench ``band_drift``
     - open (``band_drift``, ``bank_repair``)
   * - 33
     - The switch rows bind only the settled states; a plate released at its node's trough is lifted by about 0.86·vdd and forward-biases its junction by 0.66 to 0.80 V for 4 to 7 ns.
     - moderate
     - The turn-off and a mixed change held by ``bank_switch_volts``, the forward bias at turn-off printed with its charge.
     - Switch bench: the turn-off (15 to 0) and the mixed change (7 to 8 and back) are printed, not yet bound: 1.648 / 1.624 / 1.692 V and 1.754 / 1.729 / 1.767 V at tt / ss_hot / ff_cold, forward bias 0.656 to 0.779 V for 3.1 to 6.5 ns
     - open (``bank_repair``)
   * - 34
     - Each bank switch is drawn with two drains joined in metal 2, twice the schematic's drain junction on every plate, which LVS cannot see.
     - moderate
     - One shared drain a switch; extracted AD and PD printed against the schematic.
     - Not built
     - open (``bank_repair``)
   * - 35
     - n2 carries 4.65 fF more than p2 in every extracted bench, because the buffer's coupling on p2 is a bare schematic capacitor.
     - moderate
     - The out_buffer schematic carries the estimated load of its input coupling until it is drawn; pair difference within 1.5 fF.
     - Not built
     - open (``bank_repair``)
   * - 36, 46
     - The balance is accepted within 0.05 quanta (4 to 7 ps), more than the 4 ps offset that the spur run places, so the residual actually held (−2.0, +5.3 and +0.8 ps in one run) and not the loop set the spur figure; aimed 4 ps beyond the tolerance, a balance error like the 0.056 quanta seen at ff_cold would leave the residual short.
     - serious
     - The offset is aimed at 4 ps plus the balance tolerance on the worse side. ``residual_held_ps`` and its side are printed beside ``spur_dbc``, and the spur stands only when the residual lies at or beyond 4 ps on the worse side; a short run is repeated once with the code moved by its own measured advance, and a second short run gives no spur figure, so the row fails. The balance run reads the whole spur window (periods 3 to 10), because the ring speeds up through it by 0.005 to 0.02 quanta a period, which was the whole of the earlier balance's miss at tt.
     - Loop bench: held residual −8.30, −12.29 and −9.52 ps (slower side) at tt, ss_hot and ff_cold, the last after one repeat from −3.63 ps; spur −44.3, −41.3 and −44.9 dBc; tests/test_loop_held.py
     - fixed; the balance's remaining error is open (``balance_cause``)
   * - 37
     - The loop bench read the twin's final value one period after the step and the model bench three, so their settling rules disagreed for β between 0.72 and 0.80, and the twin's zero before the step was not held.
     - moderate
     - One period (``lock.TWIN_AFTER``) in both benches, the twin's difference before the step held within 1 ps, and the effective β (first-period difference over the step) printed from both twins.
     - Loop bench: difference before the step 0 ps, settling agreement 1.79, 3.42 and 2.28 %; tests/test_twin.py with β = 0.75
     - fixed
   * - 38
     - The code step's correction was compared with a prediction from the run's own vfine only, so a step of the wrong sign passed.
     - moderate
     - ``step_ok`` also holds the sign against the commanded step (``code_step_sign_ok``).
     - tests/test_lock.py with a reversed step; loop bench
     - fixed
   * - 39
     - The spur cross-check used the reference-periodic DJpp, and the whole DJpp lay 6.3 to 10.4 dB from the spur.
     - moderate
     - The row keeps the periodic DJpp, because DJpp = (2/π)·T_out·10^(spur/20) is the relation of a periodic jitter and its spur; the whole DJpp, its gap (``spur_dj_gap_whole_db``) and the modulator's wander between them are printed beside it.
     - Loop bench: periodic and whole DJpp 7.82 and 10.14, 10.72 and 14.33, 8.56 and 11.77 ps; gaps 1.62 and 3.88, 1.42 and 3.94, 3.03 and 5.80 dB
     - fixed
   * - 40
     - The duty row, met before the ring was drawn, ran its samples on a band and code table of the earlier ring, and 10 of 30 samples ran too far from their target to be read.
     - serious
     - Each sample finds its own band and code at each target within 1 % by a short search on that sample.
     - Buffer bench: 30 of 30 samples read, worst duty 48.61, 47.97 and 49.14 % at tt, ss_hot and ff_cold (sample 2, 2 and 3, each at 600 MHz), every target within 0.85 % of its frequency; tests/test_buffer.py
     - fixed; samples at ff_cold take up to 194 CPU-s against the 2 CPU-minutes planned (``duty_bench_target``)
   * - 41, 48
     - Both circuit faults ran only with ``--release``, because each reran a long bench, and in a release run the weak-injection fault's model bench stopped on lost lock before it printed a jitter figure, so it was not caught.
     - serious
     - The bank switch voltages have their own bench (``switches``) and the noise budget its own (``noise``), which the locked jitter rows read; each fault reruns only its short bench. The injection slip is now drawn to n1 instead of n0: the slip to p2 leaves β at 0.248 and the budget at 3.84 ps, under the 8 ps row, so that slip is caught only by the ring core's LVS.
     - ``bank_switch_source``: 2.016 V against 1.754 V clean at ff_cold; ``weak_injection``: 25.87 ps against 0.946 ps at tt (a configuration of these two benches and faults alone; ``signoff run`` in CI)
     - fixed
   * - 42
     - The divider bench printed pass flags that no row held, and one early run printed hit_ok = 0 with sign-off passing.
     - moderate
     - Each flag is a row at 1 at every corner.
     - Rows ``divider_reset``, ``divider_hit``, ``divider_hit_n8``, ``divider_hit_60ps_n8`` and ``divider_swallow``, each 1 at tt, ss_hot and ff_cold; the early-slip hit read of lock state 2 stays unchecked until the hit flop is timed from the replica (``hit_margin_ss_hot``)
     - fixed
   * - 43
     - Documents claimed a T_g sweep in CI that the code had removed, and several figures named no run.
     - moderate
     - The T_g sweep is named as ``make tg-sweep`` outside CI everywhere, and every figure in these tables and the open items names its run.
     - Reading of this document, the README, the Makefile and ``signoff/pending``
     - fixed
   * - 44
     - The spur measure's tests used symmetric sidebands only, and the loop bench's analysis had no test.
     - moderate
     - Known-answer tests with unequal sidebands in both orders, and ``analyse`` on a synthetic wave with a known supply current, known Δ and state codes and a window cut one period short.
     - tests/test_measure.py, tests/test_loop_analyse.py
     - fixed
   * - 45
     - A hard release assist that opens within a ring period starts a released plate's swing at vmid, which peaks at 2.45 V at ff_cold, and sags vmid by 0.3 V.
     - serious
     - No hard assist; the hold sized on the plate's whole capacitance (finding 32).
     - Switch bench turn-off; drift bench
     - open (``bank_repair``)
   * - 47
     - With the band rule any β between 0.8 and 1.2 settles on the first corrected edge, so ``model_agreement`` cannot tell such models apart, and the tracking loop was never compared.
     - moderate
     - Own rows: the model twin's effective β within 10 % of the transistors', and the correction of the CHECK code step a period within 20 %.
     - ``model_beta_agreement``: 5.3, 5.5 and 1.3 %. ``model_step_agreement``: 33.4, 190 and 28.2 %; the step's effect ramps through the DAC filter and the modulator's dither moves the periods after each toggle by 3 to 12 ps, in different periods on the model and the transistors
     - β met; step open (``model_step_agreement``)

Also found in that review: the benches held per-corner tables keyed on the corner's name (the duty bench's band and code table, the ring bench's bias current, the divider bench's supply). The duty bench now finds each band and code on its own sample, the ring bench derives its bias from a copy of the bias block's threshold-referenced core in its deck (20.20, 16.00 and 24.64 uA at tt, ss_hot and ff_cold, the values of the former table), and the divider bench takes its supply from signoff's environment. The divider, ring and buffer benches ran at ss −40 C and at ff 125 C 1.71 V (``signoff sim`` at e30a5e6), where every figure held except the divider's hit read at ss −40 C (``hit_margin_ss_hot``).

Faults found during design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - On a cold start PHASE read hit before the first injection after inj_en rose, so about one cold start in N ended with the injection outside window A and CHECK reran PHASE (lock at 76.7 against 64.2 us in the logic bench at 1b3fceb).
     - moderate
     - A PHASE check counts only when inj_en was already high at the rising clk edge before it. The PRESET path's timing is unchanged.
     - Logic bench ``phase_first_n8_state2``, ``phase_first_n12_state2``
     - fixed
   * - D2
     - The first miss flag sampled only window A's first cycle. PHASE can end with the injection in window A's second cycle in ring time whenever D exceeds the hit flop's sampling delay (about 15 % of lock-ins at tt and 20 % at ss_hot at N = 12, an estimate from the schematic's D), and the flag then read a miss every period, so TRACK cleared lock and reran PHASE for ever.
     - serious
     - The flag samples its own copy of the whole window A; hit keeps its load.
     - Rows ``miss_margin`` (305 ps at ss_hot in the .ci/run at 2629ad6, schematic) and ``miss_reads``
     - fixed
   * - D3
     - The bias diodes MND and MNE (0.5/0.3 um), mirrored 16 times into the ring's starving devices, gave 9.30 of 9.47 ps of the jitter estimate at tt against 8 ps (noise budget on the schematic before the filter, note on the bias noise filter).
     - serious
     - An RC low-pass on vbn and vbp (10 MOhm res_xhigh_po and about 5.5 pF, poles near 3 kHz) with a timed start-up bypass; the bias point is unchanged within 0.5 mV.
     - Noise budget at tt (1.83 ps in all on the schematic after the filter, note on the bias noise filter; 1.30 ps on the extracted ring core in the .ci/run at 2629ad6; both estimates); start-up bench
     - fixed
   * - D4
     - The operating point of ring, bias, DAC, out_buffer and divider failed at ff_cold with mismatch, because the self-biased buffer left clk_out mid-rail in front of the clock sink and the divider.
     - moderate
     - The buffer bench holds clk_out low by an initial condition for the operating point only.
     - Buffer bench at ff_cold
     - fixed in the buffer bench
   * - D5
     - Mismatch moves the free-running ring by up to +11 % at ff_cold and +3 % at ss_hot at a fixed band and code (buffer bench's mismatch samples on the schematic of the ring before its second widening, whose commit is not recorded), while the band margins and the band middles are taken without mismatch.
     - moderate
     - Run the oscillator bench with mismatch samples, or hold a mismatch allowance in the margin.
     - Not covered yet
     - open
   * - D6
     - At ss_hot the hit flop's effective sample falls within about 55 ps after the injection edge, so the hit margin in lock state 2 at N = 12 is 7.3 ps (divider bench on the schematic in the .ci/run at 2629ad6).
     - moderate
     - Not fixed. The miss flag, not hit, decides lock in TRACK; hit decides only PHASE.
     - Divider bench hit margins
     - open
   * - D7
     - The drift bench's band change run built up the solver's Newton error on the 10 MOhm filtered vbn and vbp: about 1 nA flowed out of the ring's vbn pin at the default tolerance at ff_cold, where no current can flow in the kit's charge-conserving model, vbn walked by 0.21 mV/us and the ring by 0.103 % over 2 us (a diagnostic run of the bench's deck on the schematic, note on drift after a band change). The band change's own kick through the starving gates moves the ring by about 0.001 %.
     - moderate
     - The band change run uses reltol 1e-4; no circuit change. The remaining walk of vbp is not explained.
     - Row ``band_drift``: 0.0153, 0.0048 and 0.0187 % at tt, ss_hot and ff_cold in the .ci/run at 5f8bca0 (schematic); a whole ff_cold run at reltol 3e-5 outside signoff reads 0.0145 %
     - the walk is removed at reltol 1e-5 with trtol 70 (D19); row ``band_drift`` open
   * - D8
     - The loop bench's balance run at ss_hot ended with hit 0 in its last period. The ring's replica node vfp and its other bias nodes started at the rest point's band 0, code 128 levels and settled over about 60 ns, so the search read 598.95 MHz at code 84 while the settled ring ran at 592 MHz, outside the lock range (loop bench at ss_hot in the .ci/run at dbdb8eb, schematic).
     - serious
     - Decks that set band and code away from the rest point leave every internal node of ring_core except the ring pairs to their own operating point.
     - Loop bench at ss_hot in the .ci/run at 5f8bca0 (schematic): balance runs at codes 88, 89 and 90 hold the injection in every period; ``loop.locked`` 1
     - fixed
   * - D9
     - At tt the loop's code step read 15.7 ps against 8.86 ps predicted and the TDC's summed Δ −5 against −1.44 quanta, so ``loop.locked`` was 0 (.ci/run at dbdb8eb, schematic). vfine reached the code change 0.9 mV low (ctrl's outputs sit at 0 for 0.85 ns before its reset is seen, and the DAC filter resistor's body started at its code 128 level) and crept by 0.03 mV a period, which a mean of the periods before the step read as part of the step. The TDC check compared a sum that does not telescope with the continuous GRO advance.
     - serious
     - vfine and the filter body start together and are trimmed by timing runs that drive the code lines as ctrl does; the step is read against a line through the settled periods before it; the TDC is compared with the stage transitions of the GRO between latches.
     - Loop bench at tt, ss_hot and ff_cold in the .ci/run at 5f8bca0 (schematic): code step 12.9 / 6.9 / 12.3 ps against 10.8 / 7.8 / 13.3 ps predicted, drift 1.76 / 1.13 / 3.43 ps, ``loop.locked`` 1 at every corner
     - fixed; TDC sum open (``tdc_sum_check``, missed at tt only in the .ci/run at 2629ad6, one held-stage reading)
   * - D10
     - At the 6/16 LSB CHECK step the summed CHECK difference carries 16 to 20 quanta rms from the GRO scramble (estimate from a count Monte Carlo), only 1.2 to 1.5 standard deviations below the threshold of 24. About 7 to 11 % of CHECKs on a window that misses the injection pass, and at ss_hot, N = 12, 8.6 % of working CHECKs are refused.
     - moderate
     - The CHECK step follows the tuning gain that FINE counts: s = 66/(d + 1) sixteenths of an LSB for a count difference d between FINE's two codes, clamped to 4 to 16, with the threshold s × d; CHECK resets to 0, which selects the derived step, and FINE's last two counts settle for 64 periods so that d is not read low. In the count model the false passes fall to 0.08 to 0.54 % and no working CHECK is refused in 10 000 at any corner and N.
     - Logic bench cold starts at a slow and a fast tuning gain and the check_missed cases (−28 to 12 against thresholds of 48 to 56, each refused, ``signoff sim`` at 6779bda); model bench lock_time 65.83, 65.95 and 65.93 us at tt, ss_hot and ff_cold in the .ci/run at d2bb5a6 (65.87, 65.99 and 65.81 us in the .ci/run at 2629ad6)
     - fixed
   * - D11
     - The code step was predicted as the ideal code step through the DAC filter, and the spur cross-check used the whole DJpp. The modulator holds one code for two periods now and then, which steps vfine by about 0.1 mV and the correction by about 3 ps. In one ff_cold run of the round before the .ci/run at d2bb5a6 (schematic, commit not recorded), with such a step in period 12, the code step read 7.2 against 13.3 ps, so ``loop.locked`` read 0, and the cross-check read 6.47 dB, while the spur was −43.4 dBc.
     - moderate
     - The prediction reads the run's own vfine through the tuning gain the same way as the edges are read (7.4 ps in that run); the cross-check takes the edge pattern that repeats every reference period, which is what the spur measures (3.83 dB in that run). The whole DJpp is still printed.
     - Loop bench; eight whole-loop runs of the round reanalysed (step within 8 % of the prediction, cross-check 2.4 to 3.9 dB)
     - fixed
   * - D12
     - The first drawing of the ring core ran at 0.53 of its schematic (590.9 MHz at ss_hot, band 0, code 255, oscillator bench on its extraction, note on the ring core layout), so 600 MHz was out of reach. Each off plate's capacitance to ground sits in series with its unit, long metal2 lanes to a far switch strip added about 5 fF a plate, and complementary node tracks ran side by side.
     - serious
     - Node tracks on metal4 in order of phase, so that no node runs beside its complement; the switches under their plates; the bottom-plate wiring short; metal1 only on the wired part of the node stripes.
     - Oscillator bench on the extraction at three corners (ratio to the bare schematic 0.69 at band 0, 0.90 at band 15, note on the ring core layout); ``ring_margin_600`` (37.6, 38.4 and 38.8 % in the .ci/run at 2629ad6)
     - fixed
   * - D13
     - The estimated wire loads of the schematic (ideal capacitors) fail LVS against the drawn ring.
     - minor
     - The schematic carries no wire loads; the floorplan sketch's estimate stays in the ring core note beside the extracted wiring of each node.
     - ``signoff run signoff/ring_core.toml``: LVS match
     - fixed
   * - D14
     - Once ring_core was drawn, the planted circuit faults still patched its schematic, which no bench of gabilo.toml simulates any more, so none of them could be caught. Under a drawn slip that breaks LVS the extraction names only the nets labelled in the layout, so a bench that probes the bank plates could not serve a fault.
     - moderate
     - The faults bank_switch_source and weak_injection are drawn slips in the layout script, and the layout labels the inner nets that the benches probe (the ring nodes, the plates, vmid, vlow, vfp). The swapped bank weights no longer move a band margin below 15 % on the widened ring (24.4 % at ss_hot and 30.6 % at ff_cold on a patched copy of its schematic at c39ae7b), so that fault was dropped.
     - Faults of both configurations in CI, each on a short bench: ``bank_switch_source`` on the switch bench at every corner, ``weak_injection`` (now drawn to n1, finding 41) on the noise bench at tt, ``logic_delta_sign`` on the logic bench, and ``bank_plate_grounded`` on the ring bench of ``signoff/ring_core.toml``
     - fixed
   * - D15
     - At ff_cold the model's divider-delay deck on the extracted ring met a singular matrix at the node between the two pieces of a folded hold-generator resistor, during source stepping for its operating point. The stepping completed, but the run was refused, so the model fit and the loop bench failed.
     - moderate
     - A singular matrix met inside a gmin or source stepping that completes is dropped; one met outside it, or in a stepping that never completes, still fails the run.
     - tests/test_ngspice.py; model and loop benches at ff_cold
     - fixed
   * - D16
     - On the repaired bank the free-running ring drifts after a band change by more than before: 0.166, 0.223 and 0.098 % at tt, ss_hot and ff_cold over 2 us on the schematic with wire loads (``signoff sim``, note on drift after a band change), 0.162 % at ff_cold over 1 us on the extraction (.ci/run at 66ddefa). The followers of vmid and vlow ran at about 4 uA and sank current only through their resistors, so after band 15 to band 2 vmid sagged to 781 mV and recovered with about 25 ns, and after band 0 to band 7, the change of every loop run's burst, vlow rose from 277 to 458 mV and took about 150 ns to return, the ring 0.25 % fast meanwhile (diagnostic runs at ff_cold on the extraction).
     - serious
     - Both followers and their replicas at ten times the current, on res_high_po (about 100 uA in all, 0.18 mW at tt); vmid and vlow now return within 20 to 30 ns (diagnostic runs at ff_cold on the schematic, note on the bottom plates of the band bank). What was left of the drift row then was mostly the bench reading the start of its own run (D19).
     - ``signoff run signoff/ring_core.toml`` at 942e593 (SIGNOFF PASS); drift 0.103, 0.110 and 0.130 % at tt, ss_hot and ff_cold in the sign-off run at 448a789, against 0.181, 0.285 and 0.162 % in the .ci/run at 66ddefa
     - fixed for vmid and vlow; row ``band_drift`` open
   * - D17
     - The start-up bench's ramp case at ff_cold on the extraction ended 0.77 % off the final period (sign-off run at 66ddefa and ``signoff sim`` at 942e593), which the latched case takes from its run from the operating point, where the bias timer is charged and the filters keep the kick of the ring's break-out.
     - moderate
     - The deck starts the bias timer discharged in both cases, as at power-up, so that the bypass holds the lines on their diodes in the latched case as it does in the ramp case.
     - ``startup`` at tt, ss_hot and ff_cold at 942e593: 1.548, 1.799 and 1.625 us
     - fixed
   * - D18
     - At ff_cold the loop bench's spur run on the extraction starts in the wrong basin of the injection lock (``signoff sim`` at 942e593). Its first injection landed 251 ps after an upward pair-0 crossing instead of the planned 80 ps, and over periods 0 to 8 the ring slid by about a quarter of an output cycle into a lock point with its next upward crossing 1010 ps after the injection, while its period stayed within 0.05 % of 1666.7 ps. The balance run of the same bench, placed the same way, landed 110 ps before a crossing and held with the crossing 50 ps after the injection. The timing run that places the first injection runs the ring without the TDC and with ctrl's lines held, and its prediction of the ring's phase in the whole deck was off by +190 ps in the balance run and by −171 ps in the spur run. At tt in the sign-off run at 448a789 the first injection landed far enough off that its lock-in (+128 and +255 ps of correction in periods 1 and 2) still read −14.4 ps in period 3, the first of the line fitted before the code step, and the code step read 1.71 against 4.67 ps predicted.
     - serious
     - The spur run and its twin are placed from the balance run's own deck: a grid through its pair-0 crossings and output clock over the 8 ns before its first injection, moved by the tuning gain times the difference in vfine times the time, and the first injection put at the lock point that the balance run held over periods 3 to 6 (the time by which its injection came ahead of an upward crossing). On the decks of the run at 5317461 the rule placed the spur run's crossings within 1.5 ps at every corner. The balance run is aimed 100 ps ahead of an upward crossing, where the lock points lie, instead of 80 ps after one. The bench prints where the first injection landed against its plan.
     - ``loop`` in the .ci/run at 2629ad6: first injection within 2.3 ps of its plan at every corner; ``loop.locked`` 1 at tt, ss_hot and ff_cold, drift 2.9, 2.2 and 4.0 ps, code step 6.12 against 6.39, 3.68 against 3.85 and 4.57 against 5.55 ps, spur −53.7, −47.6 and −52.6 dBc, settling agreement 1.83, 3.48 and 2.32 % (``signoff sim`` at 7424246 before it: the same rows met at every corner); tests/test_loop_placement.py
     - fixed
   * - D19
     - The drift bench read the start of its own run. The ring's start pulls vfine by −0.51, −0.33 and −0.61 mV at tt, ss_hot and ff_cold (and vbn and vbp by tenths of a mV, the bench's start runs in ``signoff sim`` at 3bb48fb), and vfine's recovery through the DAC filter (0.2 to 0.3 us) fell across the band change and the bench's windows, about 0.045 % of the figure at tt and ff_cold (``signoff sim`` at d6039e5 and 345a758 against the old start). At reltol 1e-4 the Newton walk of vfine, vbn and vbp added about 0.05 % at ff_cold (the same runs against ``signoff sim`` at 3bb48fb).
     - serious
     - A 50 ns run of the start alone measures each line's pull, and the band change run starts vfine, vbn and vbp (with their filter resistors' body nodes) raised by it, so that vfine moves by less than 0.01 mV between the windows. The band change run uses reltol 1e-5 with trtol 70, which removed the walk for 14 % more CPU (400 ns runs of the deck at ff_cold outside signoff). What is left is the released bank plates rising from vlow to vmid with 10 to 16 ns: 20 ns after the change the bit-0 plate is still 75, 159 and 25 mV short and the ring 0.035, 0.078 and 0.012 % slow (diagnostic runs of the bench's deck at 3bb48fb, note on drift after a band change). Halving the hold resistors read 0.012 % at tt (a diagnostic run on that extraction, an estimate, not a design), so the plates need a faster release, not only a shorter hold.
     - ``drift`` at tt, ss_hot and ff_cold on the extracted ring core (``signoff sim`` at 3bb48fb, and the same figures in the .ci/run at 2629ad6): 0.0376, 0.0800 and 0.0202 %, against 0.103, 0.110 and 0.130 % at 448a789
     - bench fixed; row ``band_drift`` open
   * - D20
     - A close holding g4 near x4's threshold left y4 mid; counter and g4 latch read it apart.
     - moderate
     - A hold latch drives y4 and z4 while the GRO is held; loop decks solve ring tails.
     - Row ``tdc_close_slips``
     - fixed

Results
-------

The figures of the last ``signoff run``, the ``.ci/run`` at 2629ad6 on a clean clone with the ring core extracted and the other blocks on their schematics, are in the README's results table. The runs that close the repairs are these, on the schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 10 60 14

   * - Item
     - Run and figure
     - Status
   * - Repair 1
     - ``drift`` at tt, ss_hot and ff_cold with the band change run at reltol 1e-4: 0.0153, 0.0048 and 0.0187 % in the .ci/run at 5f8bca0 (at the default tolerance 0.031, 0.021 and 0.103 % in the .ci/run at dbdb8eb, most of it the solver's walk of the filtered bias lines).
     - met at ss_hot then, open at tt and ff_cold (D7); since the bank repair the row is missed at every corner, 0.0376, 0.0800 and 0.0202 % on the extraction in the .ci/run at 2629ad6 (D19)
   * - Repairs 2, 3, 5
     - ``loop`` at tt, ss_hot and ff_cold in the sign-off run at d2bb5a6 (27 periods, ctrl in d_cosim): balanced presets at codes 110.89, 88.89 and 124.52 (free-running points 110.77, 88.79 and 124.48), no transient operating point at any corner, code steps of 11/16, 16/16 and 8/16 LSB (0.295, 0.273 and 0.287 % against a third of the 0.906, 0.869 and 0.956 % lock ranges), mean Δ 0.38, 0.25 and 0.75 over the spur window (from the .ci/run at 5f8bca0), spur −38.3, −47.9 and −43.8 dBc; the model's settled error is printed beside the spur. CHECK resets to the step derived from FINE's count difference, 6/16 LSB before any FINE (model lock time 65.83, 65.95 and 65.93 us in the same run).
     - met on the schematic; CHECK count noise fixed (D10)
   * - Repair 4
     - Logic bench T_g sweep with the scramble, at most 2.15, 1.37 and 2.76 ps at N = 8, 10 and 12 (``signoff sim`` at 6779bda). The model's T_g sweep read 5.5, 10.6 and 4.0 ps at tt, ss_hot and ff_cold in the .ci/runs at dbdb8eb and 5f8bca0, when the model bench still ran it, within a few standard errors of zero from 800 held periods, so not resolved to 4 ps. It now runs only by ``make tg-sweep``, outside CI.
     - logic bench met, model open
   * - Repair 6
     - The integral rule of finding 13 on the model and the transistors over five periods after the step, placed after the spur window: transistors 0.69, 1.39 and 3.87 ns against the model's 1.55, 0.98 and 1.22 ns in the sign-off run at d2bb5a6 (0.81, 2.07 and 0.32 ns in the .ci/run at 5f8bca0). With β near 1 the true figure is a fraction of a nanosecond and the code's modulator dither moves both by about 1 ns, so the rule does not resolve 20 %.
     - open at d2bb5a6; the twin rule of findings 21 and 27 has met ``model_agreement`` at every corner since D18 (1.83, 3.48 and 2.32 % in the .ci/run at 2629ad6)
   * - Repair 7
     - ``osc`` at ss_hot in the .ci/run at dbdb8eb: band 0 at code 255 reaches 925 MHz; band margins at every corner at least 28.0 %.
     - met on the schematic; on the extraction the reserve is open (finding 31) and the band margins are met (README's results table)
   * - Repair 8
     - ctrl testbench and the loop bench write CTRL.step_up through the register port; ctrl has no bench-only port.
     - met
