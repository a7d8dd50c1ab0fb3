# Divider

The divider divides clk_out by 8, 10 or 12 and forms the two TDC windows, the hit flag and the divided output. It is a Johnson counter of six TSPC flops q0..q5, all clocked by the rising edge of clk_out and supplied from vdda. The logic of the windows follows the Divider windows section of Gabilo blocks and ports. The schematic is flat, with 291 kit transistors and named wire loads, and every device carries a note on its size.

## Ports

| port | direction | meaning |
|---|---|---|
| vdda, vss | supply | analog supply |
| clk_out | in | output clock, 400 to 600 MHz |
| rst | in | asynchronous reset, active high |
| nsel1, nsel0 | in | modulus, 00 gives 8, 01 gives 10, 10 gives 12 |
| step | in | each rising edge swallows one clk_out cycle |
| inj | in | injection pulse, clocks the hit flop |
| en, sel | out | TDC enable (window A or B) and the feedback bit |
| hit | out | window A open at the last rising inj edge |
| div_out | out | q0 |
| s5..s0 | out | q5..q0 |

## Counter

Each flop is a nine-transistor TSPC flop with two reset devices and a static output inverter. Its third stage gives the inverted output, which feeds the output buffers for s5..s0 and div_out directly, so those loads stay off the counter's own path. The feedback bit q(m−1) is chosen by a static transmission-gate multiplexer on nsel, and sel is its inverse.

q0 does not take not q(m−1) alone. Its input is not (q(m−1) or (not q0 and (q2 or q3))), which leaves the legal sequence unchanged at every modulus and steers each illegal state into it. You can expect at most 7, 7 and 14 cycles of recovery at N = 8, 10 and 12, against the specification's limit of 2N.

## Windows

en and window A are decoded one cycle early from the flop inputs d0 and d2 and registered in two more TSPC flops. The register holds the decode of the same state as the counter flops, so en is exactly q0 xor q2 and window A exactly q0 and not q2, and neither can glitch. The delay from clk_out to en is then one flop and its output inverter.

## Hit

hit comes from a static master-slave flop with window A at its input. It holds until the next inj, however long the reference period. The flop is not clocked by inj itself, because a 60 ps pulse is too short to write the slave. inj sets a small latch, which clears itself through a chain of five inverters, and the latch output clocks the flop. Its high time is the longer of the inj pulse and about 0.8 ns at tt, and the set side wins while inj is high, so a rising inj edge gives one clock edge for any pulse width. Pulses wider than 200 ps were not simulated. The flop samples about 150 ps after the inj edge at tt and 190 ps at ss_hot.

## Reset

rst clears two synchroniser flops at once, and their output clears every other flop by pulling its precharge node low. The release reaches the counter two clk_out edges after rst falls, just after an edge, so the counter leaves state 0 cleanly on the third rising edge after the release.

## Step

step passes through two synchroniser flops and an edge detector (a third flop and a NOR gate). The detector raises hold for exactly one clk_out cycle per rising edge of step, and hold turns every counter input multiplexer back to the flop's own output. The state therefore stays for one extra cycle. The swallow lands between two and three clk_out cycles after the step edge, within 7.5 ns at 400 MHz plus the flop delay.

## Results

The divider testbench drives clk_out from a 50 ps trapezoid through 100 Ohm and inj as 200 ps pulses with 100 ps edges through 50 Ohm. Every output carries its wire load in the schematic and its next-stage input in the testbench. The run is one ngspice process with two transients, N = 12 at 600 MHz and N = 8 at 400 MHz, both starting from the illegal state q0..q5 = 100101. The N = 8 run ends with two 60 ps inj pulses with 40 ps edges, one in window A and one outside it, and with two step edges. The hit margins place inj where lock state 1 (a quarter period before the rising p2) or lock state 2 (three quarters before) would put it, with the output buffer delay taken as 120 ps and the counter in state 1 at the injection. inj is placed from the source's clock edge, which leads the clk_out pin by about 8 ps, and each margin is measured from the window A node to the inj pin.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| d_ps, clk_out to en, N = 12 | 143.7 | 189.6 | 113.8 | ps |
| hit_margin_s1_ps, N = 12 | 1061.3 | 1050.2 | 1070.3 | ps |
| hit_margin_s2_ps, N = 12 | 227.9 | 216.8 | 236.9 | ps |
| hit_margin_s1_ps_8, N = 8 | 1686.6 | 1675.5 | 1695.6 | ps |
| hit_margin_s2_ps_8, N = 8 | 436.6 | 425.5 | 445.6 | ps |
| hit_ok, hit_ok_8 | 1, 1 | 1, 1 | 1, 1 | |
| hit_ok_60ps_8, 60 ps pulses | 1 | 1 | 1 | |
| recover_cycles, N = 12 | 14 | 14 | 14 | cycles |
| recover_cycles_8, N = 8 | 7 | 7 | 7 | cycles |
| reset_ok | 1 | 1 | 1 | |
| step_ok | 1 | 1 | 1 | |
| swallow_ns, 400 MHz | 5.98 | 5.98 | 5.98 | ns |
| power_mw, vdda at 600 MHz | 0.173 | 0.170 | 0.182 | mW |
| clk_load_ff, charge per cycle on clk_out | 75.1 | 74.7 | 76.1 | fF |
| ngspice CPU time | 255 | 247 | 236 | s |

All figures are from the schematic view. The vdda power does not include the clk_out gate load, which the output buffer charges (about 75 fF, or 0.15 mW at 600 MHz and 1.8 V).

Run the testbench with:

```
build/venv/bin/python gabilo/divider_bench.py --corner tt
```

It takes `--corner tt`, `ss_hot` or `ff_cold` and the header in build/dev. Under sign-off it reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` instead, and the supply from `$SIGNOFF_VDD` or the header's vdd parameter. The measurement code has its tests in tests/test_divider_bench.py.

## Not run

Mismatch samples, the crossings of the specification's ranges, the hit margin with the output buffer delay of each corner instead of 120 ps, modulus 10 on transistors, and a clk_out driven by the real output buffer were not run. The divider is not yet in a sign-off configuration.
