# out_buffer: duty cycle

The input is AC-coupled through a cap_mim_m3_1 of about 65 fF onto g1, the gate of the first inverter, and a cap_mim_m3_1 of about 170 fF from g1 to vss divides the swing there. A 100 kOhm res_high_po from the first inverter's output back to g1 biases g1 at the mean of that output, which puts the high-pass corner near 7 MHz. A second inverter (3/6 um) drives out.

## What failed and the fix

With a 200 fF coupling capacitor alone, a 45 % input gave 45.7 % to 46.7 % at the three corners, a margin of under 1 % against the specification's 45 %. Because the mean of g1 follows the mean of the inverted output, a duty error shifts the bias at g1 by vdda times that error, but with the full swing at g1 this shift moves each edge by only a few picoseconds. The coupling capacitor was reduced and the divider capacitor added, so that about a quarter of the input swing reaches g1 and the same bias shift moves the edges several times further.

The divider's clk_out input was first taken as 20 fF. Its current netlist draws the charge of about 75 fF (52 gates), so the testbench now carries 75 fF there, and both inverters were widened to keep the edges.

## Results

Bench `benches/out_buffer.sp`, schematic netlist, 45 % input duty with 150 ps edges through 1 kOhm, load 75 fF, a clkbuf_4 input and 50 fF of wire.

| run | duty_400_pct | duty_500_pct | duty_600_pct | delay_ps | power_uw |
|---|---|---|---|---|---|
| tt | 48.60 | 49.01 | 49.25 | 263.5 | 313 |
| ss_hot | 48.26 | 48.63 | 48.82 | 336.9 | 287 |
| ff_cold | 48.24 | 48.72 | 49.06 | 193.5 | 353 |
| tt, mismatch seed 1 | 48.78 | 49.26 | 49.57 | 252.5 | 317 |
| tt, mismatch seed 2 | 48.78 | 49.21 | 49.48 | 262.3 | 313 |
| tt, mismatch seed 3 | 47.96 | 48.24 | 48.36 | 276.6 | 311 |
| ss_hot, mismatch seed 4 | 48.77 | 49.22 | 49.49 | 329.8 | 287 |
| ff_cold, mismatch seed 4 | 48.54 | 49.08 | 49.47 | 189.7 | 354 |

| ss, −40 C | 51.48 | 51.19 | 50.37 | 490.4 | 262 |
| ff, 125 C, 1.71 V | 46.90 | 47.22 | 47.47 | 230.9 | 325 |
| ff, 125 C, 1.71 V, high R C | 47.18 | 47.51 | 47.75 | 244.9 | 324 |
| ss, −40 C, 1.89 V, low R C | 50.01 | 50.43 | 50.59 | 296.7 | 332 |

The last four rows are crossings, run once with copies of the corner headers whose temperature or supply was changed. The mismatch runs set MC_MM_SWITCH = 1 and the seed in a copy of the corner's header. The power includes charging the load but not the clkbuf_4, which has its own supply in the testbench.

## Running the testbench

You can run the testbench at tt from the repository root with `ngspice -b benches/out_buffer.sp`. For another corner, swap the header in a copy, for example `sed 's#header_tt#header_ss_hot#' benches/out_buffer.sp > RUN/out_buffer_ss_hot.sp` (RUN being your own run folder under build/runs) and run that copy. The deck prints its figures as `name = value` lines, and prints a line starting with `Error:` in place of a figure whose measurement failed.
