# CI time

The plan bounds a whole `.ci/run` at 60 minutes on 8 cores. The sign-off check runs the benches eight at a time, and the whole-loop bench at ff_cold is the longest chain in it: its free-running search, balance runs and timing run, then the transistor run of the whole loop, with the model fitted beside it in a second process. The other benches fill the cores around it, so the run's length is that chain or the total CPU over eight, whichever is longer, stretched by the load.

| run | commit | wall | CPU | spec check | longest chain | changes |
|---|---|---|---|---|---|---|
| 1 | before the loop locked at three corners | 93.5 min | | 5099 s | loop at ff_cold, about 88 min | the ff_cold deck's operating point failed and ngspice fell back to a transient one |
| 2 | 5f8bca0 | 66.4 min | 395 min | 3682 s | loop at ff_cold, 58 min | every loop deck starts from one solved rest point |
| 3 | d2bb5a6 | 85.9 min | 528 min | 4301 s | loop at ff_cold, 72 min | delay deck dropped, search probes side by side, tuning gain from a made run, T_g sweep at tt only, drift rows first, 27 periods |
| 4 | 66ddefa | 115.0 min | 660 min | 5979 s | spec check of gabilo.toml | extracted ring core in every bench, two-run loop bench, ring_core.toml beside it; machine shared with other runs |
| 5 | 448a789 | 65.5 min | 455 min | 3742 s | spec check of gabilo.toml | KLU in the loop, model, oscillator, drift, duty, ring and start-up decks, twin of 5 periods, stiffer vmid and vlow |
| 6 | 5317461 | 50.4 min | 352 min | 2842 s | spec check of gabilo.toml | as run 5, with only the open items changed; every figure the same |

Run 3 did less work than run 2. Alone on the machine, the changes took the ff_cold bench's preparation from 23 to 16.5 minutes of wall time, and the model bench at ss_hot from 17.9 to 11.1 CPU-minutes. In the sign-off run itself every bench took a quarter to a third more CPU than in run 2 (the tt loop bench 56.6 against 45.4 CPU-minutes for the same transistor runs), the ff_cold bench's preparation took 24 minutes and its 27-period run 47 minutes against 35 for 28 periods in run 2. The machine's speed is not under the project's control, so run 3's figure says as much about the load as about the benches.

What the bound needs is a shorter transistor chain at each corner. The specification's two-run fallback gives it: the settling of the phase step from the behavioural loop fitted at the corner, which the bench already runs, and ten reference periods on transistors started in lock. Started in lock, the spur window can begin within a period or two of the start instead of at period 6, and the phase step and the code step would go to the model's run. That is not built yet.

The loop bench is now built that way on transistors alone (see the whole-loop note): a balance run and the spur run with its twin, each started in lock through PRESET, with the model fitted and its twin run in a process of its own. At tt, on a machine whose eight cores were all busy, it took 65.9 CPU-minutes: 3.7 for the search, 8.3 for the model's block runs and fit, 17.2 for an 11-period balance run, 36.4 for the spur run and its twin side by side, and its wall time from start to end was about 55 minutes. The balance run has since been cut to 7 periods. The transistor part is then near 48 CPU-minutes a corner, above the plan's 30, because every run also simulates the 72 ns programming burst (about 3.7 reference periods) and each period costs about 1.2 CPU-minutes on a loaded machine.

An estimate of the next whole CI run from the measured parts, not a run:

| part | CPU-minutes |
|---|---|
| loop bench, three corners (about 61 each, ff_cold likely more) | about 185 |
| model bench, three corners, T_g sweep now out of CI (`make tg-sweep`) | about 50 |
| every other bench and the faults, as at d2bb5a6 | about 254 |
| total | about 490 |

That is still about 90 CPU-minutes over the bound of 400, and the loop bench at ff_cold would again be near 60 minutes of wall time. The largest parts outside the loop and model benches are the drift run (13 to 24 CPU-minutes a corner) and the buffer bench's ten mismatch samples (about 12.6 a corner).

## The extracted ring core in every bench

Run 4 is one `.ci/run` at 66ddefa on a clean clone with an empty HOME, the first with the ring core's extraction in every bench that holds it and with `signoff/ring_core.toml` running beside `signoff/gabilo.toml`. The machine also carried up to seven `signoff sim` runs of the same benches outside CI for most of it, so every bench took more CPU than it would alone, and the run's wall time is not a figure of the design. It took 115.0 minutes and 659.8 CPU-minutes: the spec check of gabilo.toml 5979 s and its faults 650 s, with ring_core.toml (spec 1588 s, faults 1256 s, SIGNOFF PASS) beside it.

| part of run 4 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot (transistor part, whole bench with its model process) | 64.7, 81.8; 59.1, 74.6 |
| model bench at ss_hot | 16.9 |
| oscillator bench at tt, ss_hot, ff_cold | 12.1, 11.6, 15.1 |
| drift at tt, ss_hot (late window at 1 us) | 23.7, 18.7 |
| divider at each corner | 9.1 to 9.2 |
| tdc_levels at tt, ss_hot | 8.0, 5.0 |
| logic bench | 2.4 |
| signoff/ring_core.toml, whole (DRC, LVS, extraction, ring bench at three corners, layout fault) | 26.5 spec and 20.9 faults of wall time, SIGNOFF PASS |

Against run 3 the extraction makes each ring run slower (the oscillator bench 12 to 15 against 6 to 7.6 CPU-minutes on the schematic), while the loop bench's three short runs in lock do less work than the 27-period run. Two changes keep the length down without dropping a row: the drift run's late window moved from 2 us to 1 us after the band change, and the two circuit faults, which rerun a bench at every corner of their row on the extraction after the spec check, run only with `signoff run --release`. A whole run on an unloaded machine is estimated at about 95 minutes from these parts (an estimate, not a run), still over the plan's 60, with the ff_cold loop bench as the longest chain.

## KLU and the shorter twin

The loop and model benches now run every transient deck on ngspice's KLU solver, and the loop bench's twin stops two periods after its step. On the extracted ring core the loop bench then took 45.3 CPU-minutes and 31 minutes of wall time at tt, its transistor part 32.9, and 38.1 CPU-minutes and 27 minutes at ss_hot, its transistor part 29.1, against 81.8 and 74.6 CPU-minutes for the whole bench in run 4 (see the note on the loop bench's CPU). The largest move against a margin was that of the mean advance less the offset, from +0.013 to +0.018 quanta against the bound of 0.05. The model bench's tuning, divider, GRO and DAC decks run on KLU as well. At ff_cold it took 54.1 CPU-minutes and 38 minutes, its transistor part 41.1, against 99.7 in run 4, and it still sets the longest chain.


## Run 5

Run 5 is one `.ci/run` at 448a789 on a clean clone with an empty HOME, with nothing else on the machine. Besides the loop and model benches, the oscillator, drift, duty, ring and start-up decks run on KLU. The divider, TDC and injection decks and the small block benches kept the default solver, because rows with little margin hang on them (the hit margin at ss_hot is 7.3 ps, the scramble step 0.44 of 0.5 quanta). It took 65.5 minutes of wall time and 455 CPU-minutes (`/usr/bin/time` around `.ci/run`): the tests 2 minutes, the spec check of gabilo.toml 62 minutes and its faults 0.5, with ring_core.toml beside it (spec 15 minutes, faults 10, SIGNOFF PASS).

| part of run 5 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot, ff_cold (transistor part; whole bench with its model process) | 34.8, 31.0, 39.8; 46.5, 42.0, 57.1 |
| model bench at tt, ss_hot, ff_cold | 20.7, 13.3, 16.2 |
| oscillator bench at tt, ss_hot, ff_cold | 8.2, 7.8, 9.5 |
| drift at tt, ss_hot, ff_cold | 17.8, 13.6, 22.8 |
| buffer bench, 30 samples | 44.2 |
| divider at each corner | 7.4 to 8.3 |
| tdc_levels at each corner | 7.6 to 8.1 |
| logic bench | 1.5 |

The loop benches' spur runs started 22 to 31 minutes into the run and ended 42 to 52 minutes in. The drift, tdc_levels and start-up benches waited for free cores and ran last, the start-up at ff_cold ending at 64 minutes. The run is now bound by its CPU, 455 CPU-minutes over 8 cores being 57 minutes, rather than by the loop at ff_cold. The next cuts are the programming burst in every loop run (about 9 CPU-minutes a corner) and the duty bench, whose samples run free and take 1.1 to 1.3 CPU-minutes each.

## Run 6

Run 6 is a second `.ci/run` on a clean clone with an empty HOME, at 5317461, which differs from run 5 only in `signoff/pending`. Every figure of gabilo.toml came out the same as in run 5, to the last digit of `values.csv`, and gabilo.toml ended in SIGNOFF OPEN, ring_core.toml in SIGNOFF PASS. It took 50.4 minutes of wall time and 352 CPU-minutes, inside the plan's 60 minutes and 400 CPU-minutes, on the same machine with nothing else running, so the machine itself ran a quarter slower in run 5.

| part of run 6 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot, ff_cold (transistor part; whole bench with its model process) | 29.2, 26.2, 32.5; 39.7, 35.7, 48.1 |
| model bench at tt, ss_hot, ff_cold | 17.0, 11.7, 12.6 |
| oscillator bench at tt, ss_hot, ff_cold | 7.2, 6.8, 8.4 |
| drift at tt, ss_hot, ff_cold | 11.2, 8.2, 14.7 |
| buffer bench, 30 samples | 34.7 |
| divider, tdc_levels at each corner | 5.0 to 5.2, 4.4 to 4.7 |
| logic bench | 1.3 |

The bound holds with about 10 minutes to spare in run 6 and was missed by 5.5 minutes in run 5, so it stays an open item until the programming burst and the duty bench are shortened.

## Run 7

Run 7 is one `.ci/run` on a clean clone with an empty HOME at 2629ad6, with nothing else on the machine. The loop bench now places its spur run from the balance run, and the drift bench adds a 50 ns start run and runs its band change at reltol 1e-5 with trtol 70. It took 53.4 minutes of wall time and 369 CPU-minutes, and gabilo.toml ended in SIGNOFF OPEN (29 of 35 rows), ring_core.toml in SIGNOFF PASS.

| part of run 7 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot, ff_cold (transistor part; whole bench with its model process) | 31.1, 27.6, 35.3; 40.9, 37.0, 50.0 |
| model bench at tt, ss_hot, ff_cold | 17.3, 11.3, 12.8 |
| oscillator bench at tt, ss_hot, ff_cold | 6.6, 6.6, 7.8 |
| drift at tt, ss_hot, ff_cold | 13.7, 10.7, 17.5 |
| buffer bench, 30 samples | 37.4 |
| divider, tdc_levels at each corner | 5.9 to 6.4, 4.7 to 5.2 |
| logic bench | 1.4 |

The bound holds with 6.6 minutes to spare, less than in run 6, with the same benches taking a few percent more CPU and the drift bench's tighter tolerance about 2.5 CPU-minutes a corner more. It stays an open item until the programming burst and the duty bench are shortened.

## Run 8

Run 8 is one `.ci/run` on a clean clone with an empty HOME at 4a1dfb7, with nothing else on the machine. The bank switch voltages and the noise budget now have benches of their own, all four faults run in CI, the duty bench searches each sample's band and code, and the loop bench runs its balance over the whole spur window and repeats a spur run whose held residual falls short. It took 56.6 minutes of wall time and 333 CPU-minutes (user 19590 s, sys 374 s), and exited 0. gabilo.toml ended in SIGNOFF OPEN (36 of 42 rows, faults 3 of 3 in 449 s) and ring_core.toml in SIGNOFF PASS.

| part of run 8 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot, ff_cold (transistor part; whole bench with its model process) | 24.6, 22.3, 48.3; 31.4, 28.7, 59.6 |
| model bench at tt, ss_hot, ff_cold | 7.7, 6.4, 8.0 |
| noise bench at tt | 6.5 |
| oscillator bench at tt, ss_hot, ff_cold | 3.9, 4.0, 4.6 |
| switch bench at tt, ss_hot, ff_cold | 3.0, 2.4, 3.0 |
| drift at tt, ss_hot, ff_cold | 6.8, 5.1, 10.8 |
| buffer bench, 30 samples | 54.1 (ff_cold samples 2.2 to 3.8 each) |
| divider, tdc_levels at each corner | 2.8 to 3.3, 3.1 to 3.5 |
| logic bench | 0.8 |

The machine ran faster than in run 7 (the same drift deck took about half the CPU), so the CPU total fell while the benches grew. The wall time is set by the loop bench at ff_cold, whose spur run and twin ran twice (about 48 minutes), with the faults after the spec check. The bound holds with 3.4 minutes to spare, and would not on the machine of run 7.

A second `.ci/run` on a clean clone at 0363548, which adds only the start-up deck's CPU print, one shared argument check in the twin measures and documents, gave every figure of values.csv the same and took 58.9 minutes and 369 CPU-minutes (user 21708 s, sys 411 s), with the same machine busy with nothing else. The 60-minute bound then held by 1.1 minutes.

## Run 9

Run 9 is one `.ci/run` on a clean clone with an empty HOME at a8db307, beside nothing else on the machine. It adds the TDC closes bench (`tdc_closes`, 52 runs a corner) and its row. It took 46.7 minutes of wall time and 310 CPU-minutes (user 18204 s, sys 371 s), and exited 0. gabilo.toml ended in SIGNOFF OPEN (36 of 43 rows, faults 3 of 3 in 282 s) and ring_core.toml in SIGNOFF PASS. The closes bench took 474, 468 and 509 CPU-s at tt, ss_hot and ff_cold. Every loop figure was that of run 8, so the machine ran faster than in run 8, which again says as much about the machine as about the benches.

## Run 10

Run 10 is one `.ci/run` on a clean clone with an empty HOME at 159bd83, beside nothing else on the machine. It adds the hold latch on g4 in the TDC and the loop bench's start with the ring's tails left to each deck's operating point. It took 37.2 minutes of wall time and 251 CPU-minutes (user 14751 s, sys 338 s), and exited 0 with 617 tests passed. gabilo.toml ended in SIGNOFF OPEN (37 of 43 rows in 1890 s, faults 3 of 3 in 254 s) and ring_core.toml in SIGNOFF PASS. Every loop figure was that of the `signoff sim` runs of the same tree.

| part of run 10 | CPU-minutes |
|---|---|
| loop bench at tt, ss_hot, ff_cold (transistor part; whole bench with its model process) | 17.4, 16.4, 30.6; 21.5, 20.3, 37.9 |
| tdc_closes at tt, ss_hot, ff_cold | 7.0, 6.9, 7.2 |

The loop bench at ff_cold still repeats its spur run once. Its whole bench took 37.9 CPU-minutes against 59.6 in run 8; the runs were on different days, so how much of that is the machine and how much the new start is not separated.
