# Bias and ring start-up

The start-up testbench (`benches/bias_startup.sp`) checks that bias, ring_core, out_buffer and dac start on their own and reach their final ring period well inside the 5.1 us that the BIAS state waits. It holds one copy of the four blocks, set to band 2 and code 128 through 1 kOhm levels, with inj held low and clk_out loaded by its 50 fF wire and 10 fF for the divider and clock sink inputs. The two cases run one after the other in the same deck. The parameter `latched` sets the supply and the initial conditions, and `alterparam` with `reset` loads the netlist afresh between the cases.

| case | order | start | run |
|---|---|---|---|
| latched | first | full supply, bias and dac at their operating point, every ring pair latched with p_k = n_k | 120 ns |
| ramp | second | vdda ramps from 0 V to vdd in 1 us, everything starting from 0 V | to 0.3 us after the filter bypass opens, and at least to 3 us |

The ramp run pauses (ngspice `stop when`) once the bias cell's timer has pulled the bypass signal below 10 % of vdd, and then resumes to 0.3 us past that point, or to 3 us if that is later. The run therefore always covers the opening of the filter bypass and at least 160 ring cycles after it, however fast or slow the timer is at the corner. A bypass that never opens lets the run go on to 6 us, and its measure then fails (this path was not run). Both cases use a 50 ps maximum step.

The final period is taken from the latched case over its last 30 ns, and it serves both cases. A cycle is counted when p2 rises through 90 % of vdd, and it is good when it lies within 1 % of the final period. Every rising edge up to the end of the run is scanned. The start-up time of a case is the time from its start to the first edge of the last run of good cycles, and that run must hold at least ten cycles and last to the end of the run. A ring that leaves the 1 % band after it first settled, for example when the bypass opens, therefore restarts the count. The ramp case counts from 0.9 us, where the supply reaches 90 %.

| figure | meaning |
|---|---|
| `startup_ramp_us` | ramp case, from the supply at 90 % |
| `startup_latched_us` | latched case, from t = 0 |
| `startup_us` | the larger of the two |
| `startup_final_period_ps` | final period, from the latched case |
| `startup_bypass_open_us` | ramp case, time at which the bypass signal falls through 10 % of vdd |
| `startup_ramp_run_us` | ramp case, end of the run |
| `startup_ramp_end_error_pct` | ramp case, error of its mean period over its last 30 ns against the final period |

Every figure comes from a `meas` that must succeed. A case that does not end in ten good cycles, a ramp case whose last 30 ns lie more than 1 % off the final period, or a bypass that opens less than 0.25 us before the end of the run makes the deck print an error and measure the case's settling edge past the end of the run. That measure fails, the figure that uses it is not printed, and signoff voids the run. A ring that stops before the end of its run fails its next edge measure in the same way. This was tried with a copy of the deck whose 1 % band was narrowed to 0.001 % for the latched case: signoff reported the deck's error and printed no figure.

## Results

Schematic netlists of bias (with its noise filters and start-up bypass), ring_core, out_buffer and dac, no mismatch, run by `signoff sim signoff/gabilo.toml startup --corner CORNER --out build/signoff/startup-CORNER`. CPU times are those of the ngspice process, read from the process while it ran. Each corner was run twice with the same figures, the second time with both rows in the configuration, and both rows were met at every corner. The second ff_cold run shared the machine with the project's tests, which explains its longer CPU time.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| startup_ramp_us | 1.443 | 1.694 | 1.384 |
| startup_latched_us | 0.0013 | 0.0017 | 0.0010 |
| startup_final_period_ps | 1376.6 | 1782.8 | 1074.0 |
| startup_bypass_open_us | 2.385 | 3.881 | 1.864 |
| startup_ramp_run_us | 3.00 | 4.18 | 3.00 |
| startup_ramp_end_error_pct | 0.43 | 0.27 | 0.43 |
| CPU time (s), two runs | 308, 281 | 394, 403 | 335, 400 |

The worst ramp figure (ss_hot, 1.694 us) leaves a factor of 3.0 to the 5.1 us of the BIAS state. The bench's time-out is 30 minutes, more than four times the slowest run.

## Run time

The bench used to hold two copies of the four blocks, one for each case, and ran the ramp to a fixed 4.6 us so that the bypass opened inside the run at ss_hot. It took over 38 CPU-minutes a corner in the last sign-off run. The CPU time goes almost entirely into loading the transistor models, about 1 ms an iteration for one copy, and ngspice loads an unpowered copy at every iteration as well. One copy run twice in sequence avoids that. The ramp case alone to 4.6 us then took 523 CPU-s at tt in a run outside signoff, 94 142 accepted time steps and 377 797 iterations.

The steps are set by the 50 ps limit at tt (48.9 ps on average over that ramp) and partly by the truncation error at ff_cold, so a coarser limit buys little and costs accuracy. The latched case at ff_cold, with its period taken over 120 to 150 ns, gave:

| maximum step | period (ps) | time steps in 150 ns | iterations |
|---|---|---|---|
| 25 ps | 1070.92 | 6022 | 24 566 |
| 50 ps | 1074.17 | 3521 | 17 142 |
| 100 ps | 1076.88 | 3957 | 20 125 |
| 150 ps | 1076.06 | 3971 | 20 181 |

At 100 ps the truncation error limits the step, so it takes more iterations than at 50 ps and moves the period by a further 0.25 %. The step stays at 50 ps, and both cases use it, so that the final period and the scanned periods carry the same step error. The device bypass option (`bypass=1`) saved 3 % in the same run at 50 ps and moved the period by 0.39 %, so it is not used.

The saving comes instead from the length of the ramp run. Nothing after the bypass has opened and the ring has followed it needs to be simulated, so the run ends 0.3 us after the bypass opens, and at 3 us at the earliest, which is 2 us at full supply or more than six time constants of the DAC filter. At tt the figures of the run to 3 us (1.4432 us, latched 0.0013 us) are those of a run of the deck with the ramp fixed at 4.6 us. In the longer run the ramp case ended 0.25 % off the final period, against 0.43 % at 3 us, and the ring moved by no more than 0.11 % after 3 us.

## Slow approach of the ramp case

In the ramp case the ring oscillates from about 1 us, but its period approaches the final one slowly. At tt it is 1.85 % long at 2.0 us, 0.90 % at 2.3 us and 0.60 % at 2.5 us. This follows the DAC's output filter (res_high_po of 0.35 x 200 um into a 26 x 26 um MIM capacitor), which starts from 0 V with the supply. vfine was 11.2 mV below its final level at 2.0 us, 2.2 mV at 2.5 us and 0.4 mV at 3 us, a time constant of about 0.3 us, and the replica node vfp follows it. The bias lines had settled by 1.6 us.

The ramp case then stays about 0.24 % longer than the latched case at tt up to 4.6 us. The difference lies in the bias filter of the latched case, not in the ring or the out_buffer. When the latched ring breaks out, the mean voltages of its tail nodes step, and the gate capacitance of the starving devices couples that step into vbn and vbp. At the operating point vbn and vbp lie within 0.01 mV of vbn_diode and vbp_diode, but within the first nanoseconds of the run vbn moves 0.58 mV above vbn_diode and vbp 1.58 mV below vbp_diode, and the filters hold these offsets with their 55 us time constant. Both offsets speed the ring up. A latched run at tt whose initial conditions set vbn 0.58 mV low and vbp 1.58 mV high, so that the kick brings them to the diode levels, gave 1379.83 ps against 1376.65 ps without them (+0.23 %), which is the whole difference. In the ramp case the ring starts while the bypass is closed, so the diodes absorb the same step, and the lines lay within 0.03 mV of the diode levels when the bypass opened.

The bench keeps the latched case's period as the final period. The ramp case approaches from above, so the shorter reference makes its check stricter.

In both cases vbn then rises against vbn_diode by about 0.3 mV per us while the ring runs with the bypass open (latched case from +0.61 mV at 0.1 us to +0.99 mV at 1.4 us, ramp case from 0.00 mV at 2.5 us to +0.57 mV at 4.5 us), and vbp falls more slowly (ramp case -0.27 mV at 4.5 us). There is no such offset at the operating point, so it needs the oscillation. Its cause was not found. The start-up runs are too short to show where it ends. A steady rise of 0.3 mV per us on the filter's 55 us time constant would settle near 15 mV, so the long-term ring period should be checked in a run of tens of microseconds.

## What failed and the fix

An earlier deck took the final period from the cycles just after 1.5 us, where the ramp copy's vfine was still settling, so the scan found its ten good cycles right at that point. It also guarded every measure with flags, so a ring that never settled printed nothing instead of failing. The final period now comes from the latched case, and a case without ten good cycles at its end voids the run.

## Sign-off rows

Two rows of `signoff/gabilo.toml` hold the start-up at every corner, `startup_ramp` on `startup.startup_ramp_us` and `startup_latched` on `startup.startup_latched_us`, each at most 5.1 us, the wait of the BIAS state. The latched figure is a few ns, far below the limit, so the bench lists it in `as_printed` to say that it is printed in us as it stands.

## The latched case's bias filter on the extracted ring

On the extracted ring core the ramp case at ff_cold no longer ended in ten good cycles (sign-off run at 66ddefa and a rerun at 942e593): its last 30 ns lay 0.77 % off the final period of 1225.1 ps, and only its last 2 of 1477 cycles lay within 1 %. The latched case started from the operating point, where the bias cell's timer is charged and the filter bypass open, so the kick of the break-out stayed on the filtered lines, as described above, and the extraction's larger coupling made that kick larger. The latched run was therefore faster than the ring that the ramp case settles to.

The deck now starts the timer discharged (`.ic v(xbias.timer)=0`) in both cases, as at power-up. In the latched case the bypass then holds vbn and vbp on their diodes through its 120 ns, as it does in the ramp case while the ring starts, so both cases see the same lines. The ramp case is unchanged, since it starts from 0 V everywhere.

| figure (extracted ring core, `signoff sim` at 942e593 with the change) | tt | ss_hot | ff_cold |
|---|---|---|---|
| startup_ramp_us | 1.548 | 1.799 | 1.625 |
| startup_latched_us | 0.0022 | 0.0029 | 0.0016 |
| startup_final_period_ps | 1631.2 | 2081.0 | 1229.4 |
| startup_ramp_end_error_pct | 0.32 | 0.16 | 0.41 |
