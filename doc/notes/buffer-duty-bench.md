# Buffer duty bench

The buffer bench (`gabilo.buffer`, bench `buffer`) measures the duty cycle of clk_out with the ring free-running at 400, 500 and 600 MHz, once for each mismatch sample. The deck holds bias, ring_core, dac, out_buffer and the divider as on the chip. clk_out carries the divider's clock input, the integrator's sky130_fd_sc_hd__clkbuf_4 input on its own supply and 50 fF of wire, as in the loop deck. The divider's outputs carry the logic's input loads (5 fF each, 10 fF on en and sel) and its inputs are driven through 1 kOhm, with inj, rst and step low, so the divider counts at the ratio of each target.

## Run

One transient holds the three targets in turn, so the operating point is solved once. The DAC code stays fixed for the whole run, because a code step would take microseconds to settle through the DAC's 500 kHz filter, and only band[3:0] and nsel[1:0] step between targets, with 100 ps edges through 1 kOhm.

| segment | start | length | measured over | settling check over |
|---|---|---|---|---|
| 400 MHz | 0 | 55.6 ns | the last 8 cycles | the 4 cycles before them |
| 500 MHz | 55.6 ns | 40.6 ns | the last 10 cycles | the 5 cycles before them |
| 600 MHz | 96.2 ns | 40.6 ns | the last 12 cycles | the 6 cycles before them |

Each segment holds its settling time (20 ns for the first, 5 ns after a band step), one and a half divider periods of a ring 15 % slower than the target, and 0.3 ns of guard. A ring up to 15 % slow therefore still fills both windows after the settling time, and a faster ring starts the windows later.

The time step is at most 67 ps (25 steps a 600 MHz period). In nominal runs at tt on the new ring, 25 and 40 steps a 600 MHz period gave duties within 0.13 % of each other (49.70, 49.58, 49.46 % against 49.78, 49.71, 49.58 %) and ring frequencies within 0.3 %, at 89 against 126 CPU-s, so the bench uses 25. The ring starts from alternating node levels, with p2 at half the supply. p2 is the buffer's input, so its coupling capacitor then starts near its running charge. With p2 started at the supply, the first cycle read 29 % and the bias took over 50 ns to settle. clk_out is held low for the operating point only (see below).

The measured window is one whole divider period (N cycles), because the divider's input charge changes with its state and moves the duty by about ±0.1 % within a period. The settling check compares it with the half period before it, so that check can read up to about 0.1 % of this ripple as drift, against its limit of 0.3 %. The duty is read where clk_out crosses half of $SIGNOFF_VDD, as high time over period summed across the window.

## Checks

Every figure comes from a run that must pass all of these, or the bench exits with an error and prints no figure:

- ngspice finishes with no error line and writes the waveform.
- Each window holds N whole cycles, each within 20 % of the median length, with one falling crossing in each.
- The duty of the window differs by at most 0.3 % from the N/2 cycles before it, so the buffer's bias has settled.
- The ring runs within 20 % of each target. On the first ring mismatch alone moved the ring by up to 9 % at tt (sample 1) and 13 % at ff_cold (sample 1), so the table is only checked for a gross error such as a wrong band. The duty moves by about 0.1 % per 100 MHz (tt, nominal), so such a shift changes the figure by a few hundredths of a percent.

## Figures

| figure | meaning |
|---|---|
| `duty_pct` | the duty farthest from 50 % over the three targets, judged by the duty row |
| `duty_400_pct`, `duty_500_pct`, `duty_600_pct` | duty at each target |
| `duty_drift_400_pct` (and 500, 600) | last window less the half period before it |
| `f_400_mhz` (and 500, 600) | ring frequency over the last window |

## Band and code table

The bench keeps one code and a band for each target at each corner, in `TABLE`. They come from `python -m gabilo.buffer --table`, run with the signoff variables of that corner on the schematic netlists of the ring core with held bank plates. It searches the code in each target's band in `SEARCH_BANDS` (a secant from codes 128 and 192 in 16 ns free-running runs) and then picks the one code that keeps the three targets closest, which it runs once more.

| corner | code | bands for 400, 500, 600 MHz | frequencies of the table run (MHz) |
|---|---|---|---|
| tt | 109 | 7, 4, 3 | 387.9, 513.8, 591.6 |
| ss_hot | 151 | 5, 3, 2 | 402.3, 516.7, 584.3 |
| ff_cold | 128 | 12, 8, 6 | 393.4, 510.1, 604.4 |

At tt the bands are those that ctrl's BAND search keeps in the oscillator bench. At ss_hot those bands (4, 3, 1) left the targets 6 % off at their best common code (114: 402.8, 469.6, 634.6 MHz), and at ff_cold (9, 6, 4) they put 400 MHz above code 128 and 600 MHz well below it, so slower bands were chosen at these corners, where one code near the middle serves all three targets.

## What failed and the fix

The first deck ran each target as its own transient from its own operating point, with 150 ns of settling. At 400 MHz alone this took 4 CPU-minutes at tt, and at ff_cold each operating point needs gmin and source stepping (about 6500 Newton iterations, 15 s). The bench now solves one operating point, steps band and ratio inside one transient, and starts p2 at half the supply.

At ff_cold with mismatch (sample 1) the operating point then failed in dynamic gmin, true gmin and source stepping, and ngspice fell back to its transient operating point, which ran for over 7 minutes. The same failure remained without the divider and without the ring's initial levels. The buffer's first stage biases itself at its trip point, so clk_out sits mid-rail in the operating point, in front of the clock sink and the divider. With clk_out held low by `.ic`, true gmin stepping converges (about 2000 to 4000 iterations). Holding clk_out changes nothing after t = 0, because clk_out follows the buffer within a cycle.

On the first ring, ff_cold samples 4 and 7 ran slow enough that the 500 MHz segment held only 19 or 20 rising edges of clk_out, where the two windows of a whole divider period each needed 21, so the bench printed no figure for them. The settling check now spans half a divider period, and each segment is sized for a ring 15 % slower than its target (see Run).

## Results

Schematic netlists of bias, ring_core (1.5 times wider stages, bank plates held at vdda), out_buffer, divider and dac, bench as committed here. The nominal runs are `signoff sim signoff/gabilo.toml buffer --corner CORNER --samples 0`, and the mismatch runs `signoff sim signoff/gabilo.toml buffer --corner CORNER -j 1` (the row's 10 samples). The CPU time is that of the ngspice run as the bench reports it, with three buffer runs and the loop runs sharing the 8 cores.

| run | duty_400_pct | duty_500_pct | duty_600_pct | duty_pct | CPU-s |
|---|---|---|---|---|---|
| tt | 49.70 | 49.58 | 49.46 | 49.46 | 89 |
| ss_hot | 49.00 | 48.90 | 48.77 | 48.77 | 81 |
| ff_cold | 50.12 | 50.01 | 49.88 | 49.88 | 109 |
| tt, samples 1 to 10 | 48.92 to 50.34 | 48.71 to 50.31 | 48.50 to 50.25 | 48.50 (sample 1) | 68 to 100 |
| ss_hot, samples 1 to 10 | 48.23 to 49.63 | 48.00 to 49.62 | 47.78 to 49.55 | 47.78 (sample 1) | 64 to 86 |
| ff_cold, samples 1 to 10 | 49.44 to 50.73 | 49.21 to 50.71 | 49.00 to 50.58 | 49.00 (sample 1) | 112 to 131 |

Every sample at every corner printed its figures, and the duty row is met at all three corners, with the worst duty 47.78 % (ss_hot, sample 1). The slowest samples ran at 347.4, 467.4 and 536.2 MHz at tt (sample 4, 13, 7 and 11 % below the targets) and at 352.3, 459.2 and 544.7 MHz at ff_cold (sample 8), and filled both windows.

A sample takes 64 to 100 CPU-s at tt and ss_hot but 112 to 131 CPU-s at ff_cold, above the 2 CPU-minutes that a sample may take. Most of it is the transient, about 2400 time points at 5.7 Newton iterations each. The operating point takes 800 to 1900 iterations where dynamic gmin stepping succeeds (samples 6 to 10), and 2100 to 3900 where it fails and true gmin stepping follows (samples 1 to 5). With `.options gminsteps=10` on the deck of ff_cold sample 3, source stepping found an operating point in 775 iterations and the run took 95 CPU-s, but the ring then ran 7 % slower in every segment (384.7 against 415.5 MHz at 400 MHz, duty 49.86 against 49.57 %). That is a different operating point, and it persists through the run, so the option was not adopted.

The ring ran at 387.8, 518.1 and 591.9 MHz at tt, 403.0, 516.6 and 588.3 MHz at ss_hot and 397.0, 515.5 and 609.1 MHz at ff_cold. The duty lies within 1.3 % of 50 % in every nominal run, against the limit of ±5 %, so the out_buffer was not changed.

## Running the bench

```
signoff sim signoff/gabilo.toml buffer --corner tt --samples 0 --out build/signoff/buffer-tt
signoff sim signoff/gabilo.toml buffer --corner tt -j 1 --out build/signoff/buffer-tt-mc
```

The deck, log and waveform (duty.txt) of each run are kept in its folder, and the bench reports the CPU time of its ngspice run on stderr (command.log).
