# TDC

The TDC is one gated ring oscillator (GRO) of five inverting stages g0 to g4, a 4-bit ripple counter that is never reset, and two registers, A and B, of nine pulsed latches each. The GRO runs while en is high and holds its node voltages while en is low, so its phase carries from one window to the next and continues from where it stopped. A fixed delay after every falling edge of en, a strobe latches the counter and the five stages into register A if sel is high, or into register B if sel is low. Each register holds until the same window closes again. The stage sequence, the counter edge and the phase Φ = 10·count + state are those of the TDC section of the Gabilo blocks and ports document.

The schematic is `xschem/tdc.sch` (340 transistor instances, the 15 varactor units as four of them, all nfet_01v8 and pfet_01v8, and 23 wire capacitors). Every device has its sizing reason beside it.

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

A bank of unit nMOS varactors (0.42/0.15 um) hangs on g0, 8, 4, 2 and 1 of them, with gates on g0 and sources and drains tied to the latched bits level3..level0. A unit whose bit is low inverts while g0 is high and adds its channel capacitance, and a unit whose bit is high never inverts. One unit on a plain stage moved T_g by 0.6 %, twice the wanted step, so stage 0 (its input pair and both switches) is 1.62 times wider than the others. Its stronger drive halves the effect of each unit to about 0.3 %, and the bank's fixed capacitance keeps T_g between 1.065 and 1.115 ns at tt.

The bits are held in four latches of the register kind, clocked by the strobe of register B. ctrl changes sc3..sc0 on the rising clk edge, between about 0 and 20 ns of a period, and the strobe of register B falls near 14 to 16 ns, so the level that ctrl sets in one period runs the GRO through windows A and B of the next. A bit that changes while the GRO is held kicks g0 through the overlap capacitance of its units. g0 is then at a rail in most closes, and the kick is gone once the GRO starts again.

### Stage buffers and counter clock

Every stage is read through two inverters (x_i, then y_i). The latches read y_i, so they never kick charge back onto a held ring node. The counter is clocked by z4, an inverter on y4, and its first bit uses y4 as its clock complement, so the counter and the g4 latches follow the same node y4.

### Hold latch on g4

y4 is the output of a latch. While the GRO runs, a transmission gate passes x4 to m4, the input of y4. While the GRO is held, that gate is open and a second one connects z4 back to m4, so y4 and z4 form a loop that drives both to the rails whatever voltage g4 is held at. The counter and the g4 latches then take one reading of g4, and the counter cannot count while the GRO stands still.

The latch is clocked by ek, a copy of en_n taken from en_b, delayed by two inverters 0.25 um long. At tt it closes about 200 ps after en_n falls, once x4 and m4 have followed the held g4 (m4 trails g4 by about 110 ps), so g4 is read where it stopped, as the other stages are. It opens about 150 ps after en_n rises, once a stage held near its threshold has moved clear of it, so y4 cannot glitch and count twice. A g4 edge in those 150 ps reaches y4 when the latch opens and is not lost, because g4 changes only once in half a GRO period (at least 420 ps). x4 keeps its size, so every stage still carries the same load.

### Counter

Each bit is a static master-slave toggle flip-flop with transmission gates. A bit is clocked by the complement of the bit below it (f) and uses that bit's output (q) as the clock complement, so the carry passes no extra clock inverter. The slave is held by a weak keeper to avoid a fight with the carry. The carry through all four bits settles within 680 ps of a falling g4 at tt and 900 ps at ss_hot, counted through the hold latch (count_settle_ps below).

### Strobe and registers

The strobe is the NOR of en delayed by two long-channel inverters and of its complement delayed by five. It opens about 800 ps after en falls and closes about 1.0 ns after it at tt (1.1 ns and 1.4 ns at ss_hot). This is after the counter carry has settled and well before sel may change, one output cycle (1.67 ns at 600 MHz) after the close. sel steers the strobe into clka or clkb through a NAND gate, and each latch is a transmission gate with a clocked feedback loop.

## Frozen stages

A window can close while one or two adjacent stages are mid-transition, and the GRO then holds them at that voltage until the next window. Such a stage can latch either way. Any reading is still a state of the table, because stage g(i+1) only moves once g(i) has passed the switching threshold of stage i+1, and the buffer x(i) that the latch reads through switches at nearly the same input voltage. A reading in which g(i+1) has changed and g(i) has not would need the two thresholds to differ by several hundred millivolts.

The counter and the stage latch must also agree on g4. The counter clock is z4 and the g4 latch reads y4, and the hold latch drives both from one decision before the strobe opens. If g4 is read as having fallen, the counter has advanced, so Φ steps from 9 to 10 and never from 9 to 0. The counter carry settles before the strobe opens (strobe_margin_ps below).

The closes bench (`--closes`, below) holds g4 at every voltage of its edge that matters for this, 0.1 ps of close time apart. The close sweep of the testbench (`--sweep`) covers the other states: it closes 40 windows, each 7 ps longer than the last, so the GRO stops at many fractions of a quantum and in every state. Every latched state must decode, and the phase step between successive reads must match the stage crossings counted from the waveforms. A counter that disagrees with its stage latch shows as a step 10 quanta off. A stage that is held at the reference level (vdd/2) can shift the crossing count by one at each end of a window, so a difference of up to 3 quanta is accepted.

## Testbench

`gabilo/tdc_bench.py` drives en and sel as the divider does at 600 MHz through 100 Ω with 50 ps edges: window A from 0 to 3.33 ns and window B from 10 to 13.33 ns in every 20 ns period, for ten periods. Window A is 100 ps longer than B in periods 0 to 4 and 250 ps longer in periods 5 to 9. sel rises one output cycle before A opens and falls one output cycle after A closes, the latest and earliest times that the divider allows. After the ten periods, a final pair of windows is separated by a gap of 15 ns. Every output has a 5 fF load. sc3..sc0 are driven through 1 kOhm with 50 ps edges and change 1 ns into each period, as ctrl changes them on the rising clk edge, through the levels 0, 15, 5, 10, 3, 12, 7, 8, 1, 14 and 6, so every Δ is read with the level changing from period to period.

With `--levels` the bench runs 17 pairs of 5 ns windows A and B instead. Level j is set in the middle of window A of pair j, the close of window B latches it, and T_g is measured in both windows of pair j + 1 from the rising crossings of g0, skipping the first 0.5 ns of each window. The bench checks that level3..level0 hold j, then prints t_g_level0_ps to t_g_level15_ps, the smallest and largest step between neighbouring levels and the span (scramble_step_min_pct, scramble_step_max_pct, scramble_span_pct), the largest step as quanta at an advance of 130 quanta (scramble_step_q) and the span as quanta at an advance of 49 (scramble_span_q). The level run uses a 5 ps time step.

With `--closes` the bench runs one period of the loop's timing at N = 12 and 600 MHz many times in one ngspice session: window A of two output cycles from 1.5 ns, a hold of four, window B of two, with sel falling three output cycles after A closes. en and sel come through 300 Ω with 60 ps edges, the speed level is 8 and every output carries 5 fF. A first run finds the falling and the rising edge of g4 that follow two output cycles of window A. On each edge a bisection of 12 short runs finds two closes: the one that holds g4 at the threshold of its buffer (x4 at half the supply) and the one at which y4, the reading of g4 that the counter and the g4 latches share, flips. Both are judged as they stand when ctrl reads A, three output cycles after the close. Window A is then closed 13 times, 0.1 ps apart, around each of the four points. Each run reads A as ctrl does and B 2 ns after B closes, once its strobe has closed, and holds each read's step against the stage crossings since the read before, the first taken from the phase of the counter and the stages before A opens. It prints the reads (close_reads), the reads whose step departs by 5 quanta or more or that do not decode (close_slips, the row tdc_close_slips), those that do not decode (close_invalid), the largest departure (close_worst_q), the four closes (close_fall_threshold_ns and so on) and the range of g4 as held on each edge (close_fall_held_low_v and so on).

Run it from the project root, with `--corner ss_hot` or `--corner ff_cold` for the other corners, `--sweep` for the close sweep and `--closes` for the closes across the edges of g4:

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

Schematic `xschem/tdc.sch` with the hold latch on g4: runs of `signoff sim signoff/gabilo.toml tdc`, `tdc_levels` and `tdc_closes` at each corner, and of `--sweep` with each corner's development header. The netlist is that of 7763afe, where the same benches gave the same figures; the CPU times are those of the later runs, made beside the loop bench on all eight cores.

Window A was 100 ps and then 250 ps longer than window B, at 600 MHz timing, with the speed level changing every period.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| t_g_ps, mean over the levels used | 1087 | 1448 | 840.3 |
| quantum_ps | 108.7 | 144.8 | 84.0 |
| delta_err_q | 1.70 | 1.73 | 1.19 |
| delta_mean_err_q | 0.20 | −0.60 | −0.07 |
| hold_err_q (15 ns gap) | 0.21 | −0.09 | 0.25 |
| hold_drift_q | 0.08 | −0.20 | −0.02 |
| strobe_start_ps | 824 | 1110 | 628 |
| strobe_end_ps | 1011 | 1394 | 760 |
| count_settle_ps | 677 | 894 | 563 |
| strobe_margin_ps | 146 | 217 | 65 |
| sel_margin_ps | 656 | 273 | 907 |
| order_errors | 0 | 0 | 0 |
| latch_errors | 0 | 0 | 0 |
| latch_worst_slip_q | 1 | 1 | 1 |
| power_uw | 187 | 145 | 226 |
| cpu_s | 74 | 73 | 72 |

count_settle_ps runs from a falling g4 through x4, the forward gate of the hold latch, m4 and y4 to the last counter bit. It leaves out a g4 that stops at its threshold and is counted only when the next window opens.

Speed levels (`tdc_levels`):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| t_g_level0_ps, slowest | 1114 | 1477 | 857.1 |
| t_g_level7_ps | 1091 | 1447 | 839.4 |
| t_g_level8_ps | 1088 | 1444 | 837.4 |
| t_g_level15_ps, fastest | 1064 | 1413 | 818.6 |
| scramble_step_min_pct | 0.240 | 0.224 | 0.241 |
| scramble_step_max_pct | 0.336 | 0.324 | 0.339 |
| scramble_span_pct | 4.71 | 4.57 | 4.71 |
| scramble_step_q, at 130 quanta | 0.437 | 0.421 | 0.441 |
| scramble_span_q, at 49 quanta | 2.31 | 2.24 | 2.31 |
| cpu_s | 173 | 171 | 184 |

The smallest step is always the one at the most significant bit (level 7 to 8). The levels lie at most 0.44 quanta apart at the largest advance of the specification's range (130 quanta, N = 8 at ff_cold) and span at least 2.24 quanta at the smallest (49 quanta, N = 12 at ss_hot), where the rows ask for at most 0.5 and at least 2. The rows apply both numbers at every corner.

Closes across the edges of g4 (`tdc_closes`, 104 reads a corner):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| close_slips | 0 | 0 | 0 |
| close_invalid | 0 | 0 | 0 |
| close_worst_q | 1 | 1 | 1 |
| g4 held on the falling edge (V) | 0.49 to 0.89 | 0.50 to 0.92 | 0.56 to 0.89 |
| g4 held on the rising edge (V) | 0.88 to 1.06 | 0.91 to 1.10 | 0.87 to 1.04 |
| cpu_s | 502 | 504 | 523 |

Close sweep (`--sweep`), 40 windows each, level 0 held:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sweep_frozen_mid (closes with a stage held between 25 % and 75 % of vdd) | 31 | 36 | 31 |
| sweep_invalid | 0 | 0 | 0 |
| sweep_slips | 0 | 0 | 0 |
| sweep_worst_slip_q | 1 | 2 | 1 |
| cpu_s | 97 | 95 | 100 |

Every Δ stays within the 2 quanta that quantization allows, and the hold keeps the phase within 0.25 quanta across a 15 ns gap at every corner, including ss_hot at 125 C. The power is within the 0.5 mW of the architecture's power budget.

Not run yet: mismatch, the crossing corners (slow and cold, fast and hot at low supply), and a start-up from an arbitrary ring state (the testbench starts the ring in state 0 and the counter at 0 by initial conditions). The input load is about 10 fF on en and 6 fF on sel, from the gate areas, and about 1 fF on each of sc3..sc0. The model and the logic bench do not carry the speed levels yet.

The speed levels have two rows of their own, scramble_step and scramble_span, on the `tdc_levels` bench, and the closes one, tdc_close_slips, on `tdc_closes`. The other figures serve the loop and model benches.
