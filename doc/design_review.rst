Design review
=============

The plan of Gabilo was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan and reported only faults that they could show. A second review of the plan added six cases (R1 to R6). This table keeps each finding with its failing case, its severity, the fix, and the run that covers it. A status of *pending* means that the covering part is not built yet; the item is then listed in ``signoff/pending``.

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
     - One GRO is kept, because its gain cancels in A − B. The five stage outputs are latched after each window for a quantum near T_g/10, and the track gear is kept slow. A pseudo-random GRO advance between windows is added if the sweep shows more than 4 ps.
     - T_g sweep in the behavioural loop at tt (``make tg-sweep``)
     - see below
   * - 2
     - The lock range of a pulse-injected ring is at most β/(4N), about 1 % at N = 12 for β = 0.5. A coarse FINE search leaves the ring outside it, and a slipping ring reads Δ = 0 in both windows.
     - serious
     - The frequency counter resolves single output cycles, FINE runs all 8 bits to ±0.1 %, PHASE and ACQUIRE use the widest pulse, and ACQUIRE times out back to BAND.
     - Injection bench: β and lock range at each N against three times the FINE residual
     - see below
   * - 3
     - A binary search on bands ends on one bracketing band, not the nearer one, so FINE can rail and err never rises.
     - serious
     - BAND counts both bracketing bands and keeps the nearer, FINE near a rail tries the next band, and err is set only when neither holds the target.
     - Logic bench cases at 0.55 and 0.70 of a band and beyond the last band
     - pending (logic bench)
   * - 4
     - The window edges follow the ring by the buffer and divider delay D. With one-cycle windows and D beyond T_out/4 − w/2, one lock state reads hit one cycle early and both windows are free-running.
     - serious
     - Windows are two output cycles long, and CHECK requires a code step to move Δ with the expected sign.
     - Divider bench: D and the hit margin in both lock states; the code step inside ``loop.locked``
     - see below
   * - 5
     - Lock and lol cannot see a window that misses the injection after a reference drop-out, a cycle slip or a PRESET that skips PHASE.
     - serious
     - hit is sampled every period in TRACK, two misses in 16 clear lock and rerun PHASE, PRESET passes through PHASE, and a RATIO write restarts from BAND.
     - PRESET through PHASE and hit sampling in TRACK are in the logic; the drop-out, slip and ratio cases need the logic bench
     - partly built; logic bench pending
   * - 6
     - A short whole-loop run shows only the bench's preset, not the tracking loop, and a wrong sign or a missed window reads the same.
     - serious
     - PRESET goes through PHASE straight to TRACK with lock set, FRAC presets the fraction, vfine starts at the filtered mean, the preset is found free-running to 0.02 %, and the run ends with a 4 LSB code step whose Δ must match sign and size.
     - Loop bench, ``loop.locked``
     - see below
   * - 7
     - ctrl draws no current in co-simulation, yet its rising-edge activity falls inside window A and can shorten the GRO count.
     - moderate
     - ctrl has its own supply vddd, and the spur budget keeps 4 ps for coupling of the 50 MHz activity.
     - Datasheet note and supply-coupling estimate
     - pending (datasheet)
   * - 8
     - The band plan leaves no room for extraction at a fine ratio of 1.25.
     - moderate
     - Fine ratio at least 1.4, bank ratio near 4, wire loads from a floorplan sketch.
     - Oscillator bench margins at three corners; again on the extracted ring
     - see below
   * - 9
     - The CI time of the first plan could pass 120 minutes.
     - moderate
     - Each run is listed with its CPU time, benches run in one ngspice process, and faults aim at short rows.
     - CI wall time recorded at each landing
     - see below
   * - R1
     - The Johnson divider has no reset and six flops can hold an illegal code that circulates for ever, so the counter reads the ring too fast and calibration fails.
     - serious
     - The divider has an asynchronous reset driven by ctrl, and its feedback is self-correcting.
     - Divider bench: recovery from an illegal start on transistors
     - see below
   * - R2
     - PHASE stops at the first hit, which can have the injection in window A's second cycle; with large D both windows then measure free-running cycles.
     - serious
     - PHASE steps until hit has read 0, on to the first 1, and then one more cycle, with at most N + 2 steps.
     - ctrl testbench from every starting state; the loop bench's PHASE
     - see below
   * - R3
     - The spur run starts at the free-running code, not at the point where a window mismatch would settle the transistor loop.
     - moderate
     - Measure the GRO phase advance in windows A and B on transistors and start the spur run where they are equal.
     - Loop bench preset
     - pending
   * - R4
     - The frequency counter can be wrong by N counts when the divider wraps near the reference edge.
     - serious
     - A second div_out count on the opposite edge, both captured in Gray code, selected by the captured Johnson state.
     - Logic bench with a delayed div_out
     - pending (frequency counter)
   * - R5
     - Drift of D through T_out/4 in one lock state makes hit read 0 on a healthy lock, which clears lock.
     - moderate
     - A separate miss flag that opens half an output cycle before window A and closes with it.
     - Divider bench sweeping D through T_out/4 in both lock states
     - pending
   * - R6
     - No bench starts the bias or the ring from power-up, so a latched ring or a dead bias would pass every row.
     - serious
     - A start-up bench of bias and ring_core ramping vdda from zero and starting from a latched ring, settled within 5.1 us.
     - ``benches/bias_startup.sp``
     - see below

Results
-------

Each status below names the run that gives it. Every transistor figure is from the schematic netlists with estimated wire loads; nothing is extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 6 60 14

   * - #
     - Run and figure
     - Status
   * - 1
     - T_g sweep in the behavioural loop at tt (``build/venv/bin/python -m gabilo.tg_sweep``, 150 periods a point, starting 0.05 % fast). The worst settled deterministic jitter is 30.3 ps at N = 8 and T_g = 0.900 ns, 10.1 ps at N = 10 and 15.6 ps at N = 12, where the track loop stops in a dead band of the TDC quantisation. This is above the 4 ps share of the spur budget, so the pseudo-random GRO advance between windows is needed.
     - open, listed as ``gro_scramble``
   * - 2
     - Injection bench (``injection``, tt): β and the lock range at N = 8, 10 and 12 against three times the FINE residual of 0.1 %. β is 1.04, 1.04 and 0.98 at N = 8, 10 and 12 at tt, and the lock range 1.29, 0.97 and 0.86 %, which is 4.3, 3.2 and 2.9 times the 0.3 % needed. The smallest margin at any corner is 2.63 (N = 12, ss_hot).
     - met at three corners
   * - 4
     - Divider bench (``divider``): D = 144, 190 and 114 ps at tt, ss_hot and ff_cold, and the hit margin in lock states 1 and 2 at N = 12 is 1061 and 228 ps at tt (1050 and 217 ps at ss_hot, 1070 and 237 ps at ff_cold). In the loop bench the code step moves the window difference A − B by +25.4 ps against +31.0 ps predicted by the tuning curve (tt).
     - met at three corners
   * - 6
     - Loop bench (``loop``, tt): PRESET, two PHASE steps (states 3, 2, 1 at the injection), then TRACK with hit 1 and lock in every period; 12 output cycles in each of periods 15 to 25; output phase drift 3.7 ps; the code step's window difference is +25.4 ps against +31.0 ps predicted, 18 % below. ``loop.locked`` = 1. The logic's own Δ in stage quanta moves by only 0.33 after the step, because a 4 LSB step moves the ring by about 0.3 % through the 500 kHz filter in ten periods, which is less than one stage quantum, so the size is judged on the window lengths that the TDC quantises.
     - met at tt (lock_typical); other corners listed under ``gabilo:spec:lock``
   * - 8
     - Oscillator bench (``osc``): band margins at 400, 500 and 600 MHz of 41.9, 42.5 and 36.7 % at tt, 32.0, 34.6 and 20.5 % at ss_hot, 49.2, 44.4 and 49.8 % at ff_cold; the smallest fine ratio is 1.53 (ss_hot) and the bank ratio 3.5 to 4.3. The extracted ring is not run yet; at ss_hot band 0 reaches about 689 MHz with the full DAC span, so an extracted ring below about 0.87 of the schematic's speed would miss 600 MHz there.
     - met on the schematic; extraction listed as ``ring_core_layout``
   * - 9
     - CI wall time of a whole ``.ci/run`` on a clean clone, 8 cores: 5480 s (91 min), of which the sign-off took 90 min. The loop bench ran at tt in about 40 min of wall time beside the other benches; at ff_cold its operating points fall back to ngspice's transient OP and it ran until its time-out, now set to 75 min. This misses the aim of 30 min.
     - open, listed as ``ci_time``
   * - R1
     - Divider bench: from the illegal start 100101 the counter is back in the legal sequence after 14 cycles at N = 12 and 7 at N = 8, at three corners, and the reset brings it to state 0. The reset on a RATIO write comes with the register block.
     - fixed in the divider; RATIO write listed as ``register_block``
   * - R2
     - ctrl's Icarus testbench runs PHASE from every divider state at N = 8, 10 and 12 and ends in state 1 with the expected number of steps; the loop bench shows states 3, 2 and 1 at the injection at tt.
     - fixed
   * - R3
     - The loop bench starts from the free-running preset. At tt the window difference A − B settles near +45 ps, so the transistor loop's settled point lies about 0.2 % from the free-running preset, which shows the case.
     - open, listed as ``spur_preset_mismatch``
   * - R4
     - The frequency counter is not built.
     - not built, listed as ``frequency_counter``
   * - R5
     - The separate miss flag is not built.
     - not built, listed as ``miss_flag``
   * - R6
     - Start-up bench (``startup``): from a supply ramp and from a ring latched with p_k = n_k, settled oscillation 1.07, 1.33 and 0.89 us after the supply ramp at tt, ss_hot and ff_cold (limit 5.1 us), and the latched ring breaks out within 6 ns. The crossings of slow and cold are not run.
     - fixed; crossings listed as ``crossings_run``
