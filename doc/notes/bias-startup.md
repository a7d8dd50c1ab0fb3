# Bias and ring start-up

The start-up testbench (`benches/bias_startup.sp`) checks that bias, ring_core, out_buffer and dac start on their own and reach their final ring period well inside the 5.1 us that the BIAS state waits. It holds two copies of the four blocks in one deck, each set to band 2 and code 128 through 1 kOhm levels, with inj held low and clk_out loaded by its 50 fF wire and 10 fF for the divider and clock sink inputs.

| case | copy | start |
|---|---|---|
| ramp | A | vdda ramps from 0 V to vdd in 1 us, everything starting from 0 V |
| latched | B | full supply, bias and dac at their operating point, every ring pair latched with p_k = n_k |

Each case runs alone while the other copy's supply is held at 0 V, the latched case for 120 ns and the ramp for 2.8 us, both with a 50 ps time step. The final period is taken from copy B over its last 30 ns, because its bias and DAC start settled, and it serves both cases. A cycle is counted when p2 rises through 90 % of vdd, and it is good when it lies within 1 % of the final period. The start-up time of a case is the time from its start to the first edge of ten good cycles in a row. The ramp case counts from 0.9 us, where the supply reaches 90 %.

| figure | meaning |
|---|---|
| `startup_ramp_us` | ramp case, from the supply at 90 % |
| `startup_latched_us` | latched case, from t = 0 |
| `startup_us` | the larger of the two |

Every figure comes from a `meas` that must succeed. A missing final period, a case that never gives ten good cycles, or a ring that stops before the end of its run makes ngspice report an error, and signoff then voids the run instead of printing a stale value.

## Results

Schematic netlists of bias, ring_core, out_buffer and dac, no mismatch, run by `signoff sim signoff/gabilo.toml startup --corner CORNER`.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| startup_ramp_us | 1.084 | SS_RAMP | FF_RAMP |
| startup_latched_us | 0.0020 | SS_LATCH | FF_LATCH |
| startup_us | 1.084 | SS_UP | FF_UP |
| CPU time (s) | 665 | SS_CPU | FF_CPU |

The tt row was run with a 3 us ramp run, a 300 ns latched run and a 40 ps step, before the runs were shortened to the lengths above.

The ring starts oscillating during the ramp, but its period then follows vfine, which the DAC's 500 kHz RC filter holds back for several time constants after the supply has settled. That filter, not the bias, sets the ramp figure. A latched ring breaks out at once, because the keepers are sized to flip a pair with p_k = n_k (see the ring_core notes), and its first cycle is already within 1 %.

## What failed and the fix

The earlier deck took the final period from the cycles just after 1.5 us, where copy A's vfine was still settling, so the scan found its ten good cycles right at that point and gave about 0.6 us. It also guarded every measure with flags, so a ring that never settled printed nothing instead of failing. The final period now comes from copy B, which starts at its operating point, and a case without ten good cycles stops the run with an error. The ramp figure at tt is 1.08 us on this definition.
