# Buffer duty bench

The buffer bench (`gabilo.buffer`, bench `buffer`) measures the duty cycle of clk_out with the ring free-running at 400, 500 and 600 MHz, once for each mismatch sample. The deck holds bias, ring_core, dac, out_buffer and the divider as on the chip. clk_out carries the divider's clock input, the integrator's sky130_fd_sc_hd__clkbuf_4 input on its own supply and 50 fF of wire, as in the loop deck. The divider's outputs carry the logic's input loads (5 fF each, 10 fF on en and sel) and its inputs are driven through 1 kOhm, with inj, rst and step low, so the divider counts at the ratio of each target.

## Run

One transient holds the three targets in turn, so the operating point is solved once. The DAC code stays fixed for the whole run, because a code step would take microseconds to settle through the DAC's 500 kHz filter, and only band[3:0] and nsel[1:0] step between targets, with 100 ps edges through 1 kOhm.

| segment | start | length | measured over |
|---|---|---|---|
| 400 MHz | 0 | 60 ns | the last 8 cycles |
| 500 MHz | 60 ns | 45 ns | the last 10 cycles |
| 600 MHz | 105 ns | 45 ns | the last 12 cycles |

The time step is at most 42 ps (40 steps a 600 MHz period). In trial runs at tt, 40 and 50 steps a 600 MHz period and 25 ps steps gave duties within 0.1 % of each other. The ring starts from alternating node levels, with p2 at half the supply. p2 is the buffer's input, so its coupling capacitor then starts near its running charge. With p2 started at the supply, the first cycle read 29 % and the bias took over 50 ns to settle. clk_out is held low for the operating point only (see below).

Each window is one whole divider period (N cycles), because the divider's input charge changes with its state and moves the duty by about ±0.1 % within a period. The duty is read where clk_out crosses half of $SIGNOFF_VDD, as high time over period summed across the window.

## Checks

Every figure comes from a run that must pass all of these, or the bench exits with an error and prints no figure:

- ngspice finishes with no error line and writes the waveform.
- Each window holds N whole cycles, each within 20 % of the median length, with one falling crossing in each.
- The duty of the window differs by at most 0.3 % from the N cycles before it, so the buffer's bias has settled.
- The ring runs within 20 % of each target. Mismatch alone moves the ring by up to 9 % at tt (sample 1) and 13 % at ff_cold (sample 1), so the table is only checked for a gross error such as a wrong band. The duty moves by about 0.1 % per 100 MHz (tt, nominal), so such a shift changes the figure by a few hundredths of a percent.

## Figures

| figure | meaning |
|---|---|
| `duty_pct` | the duty farthest from 50 % over the three targets, judged by the duty row |
| `duty_400_pct`, `duty_500_pct`, `duty_600_pct` | duty at each target |
| `duty_drift_400_pct` (and 500, 600) | last window less the one before |
| `f_400_mhz` (and 500, 600) | ring frequency over the last window |

## Band and code table

The bench keeps one code and a band for each target at each corner, in `TABLE`. They come from `python -m gabilo.buffer --table`, run with the signoff variables of that corner. It searches the code in each target's band from the oscillator bench (a secant from codes 128 and 192 in 16 ns free-running runs) and then picks the one code that keeps the three targets closest, which it runs once more.

| corner | code | bands for 400, 500, 600 MHz | frequencies of the table run (MHz) |
|---|---|---|---|
| tt | 137 | 4, 2, 1 | 396.5, 508.6, 591.7 |
| ss_hot | 177 | 2, 1, 0 | 412.8, 487.6, 592.6 |
| ff_cold | 118 | 6, 4, 2 | 408.3, 492.0, 619.1 (nominal bench run) |

At ff_cold the table run picked code 114, because its estimate held the frequency flat beyond the codes tried. The estimate now extends the nearest two codes linearly, which gives 118 from the same points.

## What failed and the fix

The first deck ran each target as its own transient from its own operating point, with 150 ns of settling. At 400 MHz alone this took 4 CPU-minutes at tt, and at ff_cold each operating point needs gmin and source stepping (about 6500 Newton iterations, 15 s). The bench now solves one operating point, steps band and ratio inside one transient, and starts p2 at half the supply.

At ff_cold with mismatch (sample 1) the operating point then failed in dynamic gmin, true gmin and source stepping, and ngspice fell back to its transient operating point, which ran for over 7 minutes. The same failure remained without the divider and without the ring's initial levels. The buffer's first stage biases itself at its trip point, so clk_out sits mid-rail in the operating point, in front of the clock sink and the divider. With clk_out held low by `.ic`, true gmin stepping converges (about 2000 to 4000 iterations). Holding clk_out changes nothing after t = 0, because clk_out follows the buffer within a cycle.

## Results

Schematic netlists of bias, ring_core, out_buffer, divider (with its miss port) and dac, bench as committed here. The nominal runs are `signoff sim signoff/gabilo.toml buffer --corner CORNER --samples 0`, and the mismatch runs `--samples 3 -j 1` (samples 1 to 3 of the row's 10). The CPU time is that of the ngspice run as the bench reports it, on a machine with a load near 12 on 8 cores.

| run | duty_400_pct | duty_500_pct | duty_600_pct | duty_pct | CPU-s |
|---|---|---|---|---|---|
| tt | 49.84 | 49.74 | 49.61 | 49.61 | 75 |
| tt, samples 1 to 3 | 49.55 to 49.78 | 49.50 to 49.65 | 49.39 to 49.50 | 49.39 (sample 1) | 80 to 92 |
| ss_hot | 49.08 | 49.02 | 48.85 | 48.85 | 91 |
| ss_hot, samples 1 to 3 | 48.90 to 49.01 | 48.86 to 48.96 | 48.64 to 48.76 | 48.64 (sample 2) | 74 to 91 |
| ff_cold | 50.50 | 50.44 | 50.31 | 50.50 | 106 |
| ff_cold, samples 1 to 3 | 50.11 to 50.46 | 50.06 to 50.40 | 49.94 to 50.25 | 50.46 (sample 2) | 110 to 118 |

The duty lies within 1.4 % of 50 % in every run, against the limit of ±5 %, so the out_buffer was not changed. The ring frequency spread over the three samples was 385 to 424 MHz for the 400 MHz setting at tt and 387 to 451 MHz at ff_cold. A sample at ff_cold takes close to the 2 CPU-minutes that a sample may take, most of it the transient's 3700 time points at about 5 Newton iterations each through some 500 MOSFETs.

## Known failing case

A run of samples 1 to 10 at ff_cold (`--samples 10 -j 1`, stopped during sample 8 for lack of time) gave duty_pct of 50.11, 50.46, 50.27, 50.44 and 49.76 % for samples 1, 2, 3, 5 and 6, at 110 to 133 CPU-s each. Samples 4 and 7 printed no figure. In each the ring ran slow enough in the 500 MHz segment that the segment held only 19 or 20 rising edges of clk_out where the two windows need 21 (2N + 1 for N = 10), so the bench exited with an error and the row is not measured for those samples. Samples 6 and 7 took 133 and 137 CPU-s, above the 2 CPU-minutes that a sample may take, on the loaded machine.

The fix is to hold the earlier window, which only checks settling, to half a divider period, or to lengthen the 500 and 600 MHz segments, so that a ring 20 % slow still fills both windows after the band step. Either change needs a new run of all samples, which was not made.

## Running the bench

```
signoff sim signoff/gabilo.toml buffer --corner tt --samples 0 --out build/signoff/buffer-tt
signoff sim signoff/gabilo.toml buffer --corner tt --samples 3 -j 1 --out build/signoff/buffer-tt-mc
```

The deck, log and waveform (duty.txt) of each run are kept in its folder, and the bench reports the CPU time of its ngspice run on stderr (command.log).
