# TDC

The TDC is one gated ring oscillator (GRO) of five inverting stages g0 to g4, a 4-bit ripple counter that is never reset, and two registers, A and B, of nine pulsed latches each. The GRO runs while en is high and holds its node voltages while en is low, so its phase carries from one window to the next and continues from where it stopped. A fixed delay after every falling edge of en, a strobe latches the counter and the five stages into register A if sel is high, or into register B if sel is low. Each register holds until the same window closes again. The stage sequence, the counter edge and the phase Φ = 10·count + state are those of the TDC section of the Gabilo blocks and ports document.

The schematic is `xschem/tdc.sch` (326 transistors, all nfet_01v8 and pfet_01v8, and 23 wire capacitors). Every device has its sizing reason beside it.

## Ports

| port | direction | meaning |
|---|---|---|
| vdda, vss | supply | analog supply and ground |
| en | in | window, GRO runs while high |
| sel | in | register select, A when high |
| ca3..ca0 | out | counter latched after window A |
| pa4..pa0 | out | stages g4..g0 latched after window A (pa0 is g0) |
| cb3..cb0 | out | counter latched after window B |
| pb4..pb0 | out | stages g4..g0 latched after window B (pb0 is g0) |
| sc3..sc0 | in | GRO speed level, latched with register B |

Each output drives the 20 fF wire capacitor in the schematic (Cw_ca3 and so on). The 5 fF logic input is placed by the testbench.

## Circuit

### Gated ring

Each stage is an inverter (input pair 0.42/0.16 um and 0.84/0.16 um) with a series switch on both its pull-up and its pull-down, so a stopped node floats with no path to either rail. The switches sit on the rail side and are twice as wide as the input pair, so the stage delay is set by the input pair. en is buffered by two inverters into en_b (pull-up switches) and en_n (pull-down switches). Every stage drives the next stage, 2 fF of wire and one minimum inverter, so all five stages carry the same load.

### Speed levels

A bank of unit nMOS varactors (0.42/0.15 um) hangs on g0, 8, 4, 2 and 1 of them, with gates on g0 and sources and drains tied to the latched bits level3..level0. A unit whose bit is low inverts while g0 is high and adds its channel capacitance, and a unit whose bit is high never inverts. One unit on a plain stage moved T_g by 0.6 %, twice the wanted step, so stage 0 (its input pair and both switches) is 1.7 times wider than the others. Its stronger drive halves the effect of each unit to about 0.3 %, and the bank's fixed capacitance keeps T_g near 1.06 to 1.11 ns at tt.

The bits are held in four latches of the register kind, clocked by the strobe of register B. ctrl changes sc3..sc0 on the rising clk edge, between about 0 and 20 ns of a period, and the strobe of register B falls near 14 to 16 ns, so the level that ctrl sets in one period runs the GRO through windows A and B of the next. A bit that changes while the GRO is held kicks g0 through the overlap capacitance of its units. g0 is then at a rail in most closes, and the kick is gone once the GRO starts again.

### Stage buffers and counter clock

Every stage is read through two inverters (x_i, then y_i). The latches read y_i, so they never kick charge back onto a held ring node. The counter is clocked by z4, an inverter on y4, and its first bit uses y4 as its clock complement. The counter and the g4 latch therefore follow the same regenerated node y4, and a g4 that is frozen near a threshold is resolved once, by x4 and y4, for both.

### Counter

Each bit is a static master-slave toggle flip-flop with transmission gates. A bit is clocked by the complement of the bit below it (f) and uses that bit's output (q) as the clock complement, so the carry passes no extra clock inverter. The slave is held by a weak keeper to avoid a fight with the carry. The carry through all four bits settles within 600 ps of a falling g4 at tt and 780 ps at ss_hot.

### Strobe and registers

The strobe is the NOR of en delayed by two long-channel inverters and of its complement delayed by five. It opens about 800 ps after en falls and closes about 1.0 ns after it at tt (1.1 ns and 1.4 ns at ss_hot). This is after the counter carry has settled and well before sel may change, one output cycle (1.67 ns at 600 MHz) after the close. sel steers the strobe into clka or clkb through a NAND gate, and each latch is a transmission gate with a clocked feedback loop.

## Frozen stages

A window can close while one or two adjacent stages are mid-transition, and the GRO then holds them at that voltage until the next window. Such a stage can latch either way. Any reading is still a state of the table, because stage g(i+1) only moves once g(i) has passed the switching threshold of stage i+1, and the buffer x(i) that the latch reads through switches at nearly the same input voltage. A reading in which g(i+1) has changed and g(i) has not would need the two thresholds to differ by several hundred millivolts.

The counter and the stage latch must also agree on g4. The counter clock is z4, an inverter on y4, and the g4 latch reads y4 itself. A g4 held near a threshold is resolved once, by x4 and y4, for both. If g4 is read as having fallen, the counter has advanced, so Φ steps from 9 to 10 and never from 9 to 0. The counter carry settles before the strobe opens (strobe_margin_ps below).

You can check this with the close sweep of the testbench (`--sweep`). It closes 40 windows, each 7 ps longer than the last, so the GRO stops at many fractions of a quantum and in every state. Every latched state must decode, and the phase step between successive reads must match the stage crossings counted from the waveforms. A counter that disagrees with its stage latch shows as a step 10 quanta off. A stage that is held at the reference level (vdd/2) can shift the crossing count by one at each end of a window, so a difference of up to 3 quanta is accepted.

## Testbench

`gabilo/tdc_bench.py` drives en and sel as the divider does at 600 MHz through 100 Ω with 50 ps edges: window A from 0 to 3.33 ns and window B from 10 to 13.33 ns in every 20 ns period, for ten periods. Window A is 100 ps longer than B in periods 0 to 4 and 250 ps longer in periods 5 to 9. sel rises one output cycle before A opens and falls one output cycle after A closes, the latest and earliest times that the divider allows. After the ten periods, a final pair of windows is separated by a gap of 15 ns. Every output has a 5 fF load.

Run it from the project root, with `--corner ss_hot` or `--corner ff_cold` for the other corners and `--sweep` for the close sweep:

```
build/venv/bin/python -m gabilo.tdc_bench --corner tt
```

The deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` when they are set and works in `$SIGNOFF_DIR`. Otherwise it takes the development header of the corner and `build/netlist/tdc.spice`, and works in `build/runs/tdc/CORNER/`.

The bench reads the registers as ctrl does (A 9 ns and B 19 ns into each period), decodes Φ and forms Δ[k] = a[k] − b[k] as in the blocks document. It prints the following figures.

| figure | meaning |
|---|---|
| t_g_ps | GRO period while running, mean of g0 rising edges inside the windows |
| quantum_ps | t_g_ps / 10 |
| delta_err_q | worst \|Δ[k] − applied difference / quantum\| over periods 1 to 9 |
| delta_mean_err_q | mean of the same error, with sign |
| hold_err_q | GRO phase just after the 15 ns gap minus the phase just before it, in quanta, each extrapolated from a line fitted to the stage crossings of its window |
| hold_drift_q | hold_err_q minus the mean of the same figure over the 6.67 ns gaps, which isolates leakage from the gating edges |
| strobe_start_ps, strobe_end_ps | earliest opening and latest closing of the strobe after en falls |
| count_settle_ps | longest delay from a falling g4 to the last counter bit change that follows it |
| strobe_margin_ps | strobe_start_ps minus count_settle_ps |
| sel_margin_ps | one output cycle (1667 ps) minus strobe_end_ps, the time left before sel may change |
| order_errors | stage crossings inside a window where the state does not step by one in the table |
| latch_errors | pairs of successive register reads whose Φ difference departs from the number of stage crossings in between by more than 3 quanta |
| latch_worst_slip_q | the largest such departure |
| power_uw | mean supply power over the ten periods |
| cpu_s | ngspice CPU time |

A single Δ carries up to 2 quanta of quantization error, because it takes Φ_A twice and two values of Φ_B. The bench flags a missing or garbled simulation output, an invalid latched state and a missing strobe as a failure and exits non-zero.

## Results

Schematic `xschem/tdc.sch`, bench `gabilo/tdc_bench.py`, corners from the development headers.

Window A was 100 ps and then 250 ps longer than window B, at 600 MHz timing.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| t_g_ps | 1010 | 1359 | 771 |
| quantum_ps | 101.0 | 135.9 | 77.1 |
| delta_err_q | 1.53 | 1.26 | 0.76 |
| delta_mean_err_q | −0.15 | 0.21 | 0.73 |
| hold_err_q (15 ns gap) | 0.23 | −0.04 | 0.38 |
| hold_drift_q | 0.03 | −0.17 | 0.21 |
| strobe_start_ps | 824 | 1110 | 628 |
| strobe_end_ps | 1011 | 1394 | 760 |
| count_settle_ps | 595 | 778 | 458 |
| strobe_margin_ps | 229 | 333 | 170 |
| sel_margin_ps | 656 | 273 | 907 |
| order_errors | 0 | 0 | 0 |
| latch_errors | 0 | 0 | 0 |
| latch_worst_slip_q | 0 | 1 | 1 |
| power_uw | 165 | 125 | 216 |
| cpu_s | 144 | 139 | 141 |

Close sweep (`--sweep`), 40 windows each:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sweep_frozen_mid (closes with a stage held between 25 % and 75 % of vdd) | 30 | 32 | 25 |
| sweep_invalid | 0 | 0 | 0 |
| sweep_slips | 0 | 0 | 0 |
| sweep_worst_slip_q | 1 | 1 | 1 |
| cpu_s | 247 | 237 | 267 |

Every Δ stays within the 2 quanta that quantization allows, and the hold keeps the phase within 0.4 quanta across a 15 ns gap at every corner, including ss_hot at 125 C. The power is within the 0.5 mW of the architecture's power budget.

Not run yet: mismatch, the crossing corners (slow and cold, fast and hot at low supply), and a start-up from an arbitrary ring state (the testbench starts the ring in state 0 and the counter at 0 by initial conditions). The input load is about 10 fF on en and 6 fF on sel, from the gate areas.

The TDC has no row of its own in the sign-off configuration. Its figures serve the loop and model benches.
