# Buffer duty bench

The buffer bench (`gabilo.buffer`, bench `buffer`) measures the duty cycle of clk_out with the ring free-running at 400, 500 and 600 MHz, once for each mismatch sample, with the ring of that sample at each target within 1 %. The deck holds bias, ring_core, dac, out_buffer and the divider as on the chip. clk_out carries the divider's clock input, the integrator's sky130_fd_sc_hd__clkbuf_4 input on its own supply and 50 fF of wire, as in the loop deck. The divider's outputs carry the logic's input loads (5 fF each, 10 fF on en and sel) and its inputs are driven through 1 kOhm, with inj, rst and step low, so the divider counts at the ratio of each target. Injection stays off.

## One session a sample

Every run of a sample is made in one ngspice process in pipe mode (`ngspice -p`), which loads the circuit once and takes its commands from the bench. The band, code and ratio inputs are static levels that the bench alters between runs. The sample's mismatch is drawn when the circuit is loaded, so the search and the measurement see the same devices, and the 7 to 9 CPU-s that ngspice spends expanding the kit's subcircuits are spent once.

## Search

The sample's own ring is searched in two steps:

1. Probe. Bands 2, 7 and 12 at code 128 run one after another in one transient (12 ns each at an 80 ps step, the band stepped at a break), and each band's frequency is read over its last 9 ns from both crossing directions of p2. Straight lines through the periods give every band's period at code 128, and each target takes the band whose period is nearest its own. Its first code comes from the tuning gain known so far, 0.6 % a code before the first target.
2. Attempts. Each attempt starts the target's measured segment (below) from its own operating point and pauses it after 7 periods. The frequency over periods 3 to 7 is read at the pause. Within 0.8 % of the target, the segment is resumed to its end and measured. Otherwise it is dropped and the next code is taken by a secant in log frequency through the two codes nearest the target. A band whose best code sits at code 0 or 255 and still misses gives way to the next band. A target has at most 8 attempts.
3. Next target. The gain that the finished target's own codes showed becomes the next target's guess, and its band, brought back to code 128 with that gain, joins the probes, because the straight lines through three probes missed a band's frequency by up to 2 % at ff_cold.

The measured segment must run within 1 % of its target over its own window. If it does not, the early reading is aimed where the measurement puts the target and the search goes on. Because the last attempt's operating point serves the measurement too, a target costs one operating point an attempt and no more.

The tuning gain near mid-code was 0.27 to 0.32 % a code at ss_hot, 0.42 to 0.48 % at tt and 0.70 to 0.75 % at ff_cold, so a target takes one to three attempts.

## Measured segments

| target | measured over | settling check over | segment |
|---|---|---|---|
| 400 MHz | the last 8 cycles | the 4 cycles before them | 20 ns and 12 cycles of a ring 3 % slow |
| 500 MHz | the last 10 cycles | the 5 cycles before them | 20 ns and 15 cycles |
| 600 MHz | the last 12 cycles | the 6 cycles before them | 20 ns and 18 cycles |

The time step is 25 steps a period of the target. The ring starts from alternating node levels with p2 at 0.47 of the supply, its mean once running (0.468 to 0.481 of the supply at the three corners), so that the buffer's coupling capacitor starts near its running charge. clk_out is held low for the operating point only (see below). The measured window is one whole divider period (N cycles), because the divider's input charge changes with its state and moves the duty by about ±0.1 % within a period. The settling check compares it with the half period before it. The duty is read where clk_out crosses half of $SIGNOFF_VDD, as high time over period summed across the window.

## Checks

Every figure comes from runs that pass all of these, or the bench exits with an error and prints no figure:

- ngspice reports no error line in any command (the notes of a transient paused at its break are expected) and writes every waveform.
- Each window holds N whole cycles, each within 20 % of the median length, with one falling crossing in each.
- The duty of the window differs by at most 0.3 % from the N/2 cycles before it.
- The ring runs within 1 % of each target over the measured window.

## Figures

| figure | meaning |
|---|---|
| `duty_pct` | the duty farthest from 50 % over the three targets, judged by the duty row |
| `duty_worst_mhz` | the target that gave it |
| `duty_400_pct`, `duty_500_pct`, `duty_600_pct` | duty at each target |
| `duty_drift_400_pct` (and 500, 600) | last window less the half period before it |
| `f_400_mhz` (and 500, 600), `f_error_400_pct` (and 500, 600) | ring frequency over the last window, and its error from the target |
| `f_error_worst_pct` | the frequency error farthest from zero |
| `band_400`, `code_400` (and 500, 600) | band and code that the sample's search kept |
| `runs`, `cpu_s` | transients run (the probe and every attempt), CPU time of the bench and its ngspice |

signoff runs the bench once for each sample (`SIGNOFF_SEED`), and its table gives the worst sample. The bench prints its sample and its CPU time on stderr (command.log), with the ngspice CPU time after each run.

## What failed and the fix

The bench first ran each sample on one band and code a corner, from a table chosen on the ring before its second widening. On the extracted ring core 10 of the 30 samples then ran more than 20 % off a target (468.1 MHz for 600 MHz at tt, sample 4), and the row was dropped from the met rows. Each sample now finds its own band and code.

A search in separate ngspice processes would pay the 7 to 9 CPU-s of subcircuit expansion for every process, and the mismatch is only certain to be the same inside one process. The bench therefore drives one process in pipe mode.

At ff_cold with mismatch every operating point of this circuit needs dynamic and then true gmin stepping, about 2300 Newton iterations and 4 CPU-s. Node sets did not help at another band or code: from the sample's own operating point at band 2 and code 128, an operating point at band 15 and code 121 still went to true gmin stepping, with node sets on every node, on the bias block's nodes alone, and on every node but the band, DAC and plate nodes. Without the `.ic` on clk_out one such point converged in dynamic gmin stepping (920 iterations) but another did not, and the earlier ring needed the hold. The bench therefore keeps the hold and reuses the last attempt's operating point for the measurement by pausing and resuming its transient.

With p2 started at half the supply, the buffer's bias settled from each segment's operating point with about 10 ns (at tt the duty rose from 47.5 % at 5 ns to 49.1 % after 25 ns), and the settling check read up to 0.275 % after 20 ns (tt, sample 9), against its limit of 0.3 %. Started at 0.47 of the supply, it read at most 0.206 % at tt (sample 7, 400 MHz), 0.097 % at ss_hot and 0.141 % at ff_cold.

The first probe held each band for 10 ns and read rising crossings only, which gave two crossings of band 15 at ss_hot and failed. The probe now runs bands 2, 7 and 12 for 14 ns each and reads both crossing directions.

## Results

The runs are `signoff sim signoff/gabilo.toml buffer --corner CORNER -j 2` at e30a5e6, the row's 10 mismatch samples a corner, with the ring core's extraction (capacitance only) and the schematic netlists of bias, out_buffer, divider and dac. The CPU times are those that the bench prints (`cpu_s`, the bench and its ngspice), with two samples at a time beside other runs on the 8 cores, which makes every run's CPU time grow.

| corner | samples read | worst duty (sample, target, ring) | duty at 400 / 500 / 600 MHz over the samples | frequency error farthest out (sample) | settling check, largest | runs a sample | CPU a sample (mean) | CPU of the bench |
|---|---|---|---|---|---|---|---|---|
| tt | 10 of 10 | 48.61 % (sample 2, 600 MHz, 597.62 MHz) | 48.75 to 49.71, 48.74 to 49.83, 48.61 to 49.83 % | −0.69 % (sample 5, 400 MHz at 397.25 MHz) | 0.206 % | 5 to 7 | 48 to 104 s (71 s) | 706 s |
| ss_hot | 10 of 10 | 47.97 % (sample 2, 600 MHz, 599.30 MHz) | 48.17 to 49.50, 48.12 to 49.58, 47.97 to 49.56 % | +0.85 % (sample 5, 500 MHz at 504.26 MHz) | 0.097 % | 4 to 9 | 42 to 76 s (60 s) | 596 s |
| ff_cold | 10 of 10 | 49.14 % (sample 3, 600 MHz, 601.88 MHz) | 49.26 to 50.20, 49.16 to 50.12, 49.14 to 50.10 % | +0.84 % (sample 7, 500 MHz at 504.22 MHz) | 0.141 % | 6 to 7 | 94 to 194 s (139 s) | 1391 s |

The duty row is met at the three corners with every sample read, and the worst duty is 47.97 % (ss_hot, sample 2). At ff_cold 7 of the 10 samples took more than 2 CPU-minutes. Most of it is the operating point of each attempt, which needs true gmin stepping there (an attempt took 15 to 25 CPU-s at ff_cold on the loaded machine, against about 5 CPU-s at tt), and a target there takes two attempts because the tuning gain changes by about a quarter within 40 codes (0.61 % a code near code 84 and 0.44 % near code 123 in sample 6 of the same run at ce3e287).

## Running the bench

```
signoff sim signoff/gabilo.toml buffer --corner tt --samples 0 --out build/signoff/buffer-tt0
signoff sim signoff/gabilo.toml buffer --corner tt -j 2 --out build/signoff/buffer-tt
```

Each sample's deck (buffer.sp), session log (buffer.log) and waveforms (probe.txt, check_N.txt, duty_400.txt and the others) are kept in its folder.
