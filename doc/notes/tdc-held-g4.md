# TDC reads after a close with g4 held near its threshold

## What was seen

In whole-loop transistor runs started in lock through PRESET, about one TRACK period in 120 read Δ a whole GRO cycle (10 quanta) off, and at tt every later read stayed 10 quanta on. The TDC's own A and B registers gave the same wrong counts, so the error lay in the TDC. Those runs were made outside signoff and are not recorded with a commit.

The TDC bench then had no case that could show it. Its close sweep (`--sweep`) moves the close by 7 ps a window, while a held g4 slips only within about 1 ps of close time.

## The case that shows it

The `tdc_closes` bench runs the TDC alone at the loop's timing for N = 12 at 600 MHz: windows of two output cycles, holds of four, sel changing three output cycles after A closes, en and sel through 300 Ω with 60 ps edges, speed level 8 and 5 fF on every output. Each edge of g4 after two output cycles of window A is swept at two points, 13 closes 0.1 ps apart around each: the close that holds g4 at the threshold of its buffer x4, and the close at which the reading y4, as it stands when ctrl reads A, flips. Every read of A and B is held against the stage crossings since the read before, and the row `tdc_close_slips` counts the reads that depart by 5 quanta or more, with a limit of 0.

On the TDC with plain inverters x4, y4 and z4 (`signoff sim` of `tdc_closes` on the schematic at 1ecf6f7):

| corner | reads that slip, of 104 | worst departure | g4 held where reads slipped |
|---|---|---|---|
| tt | 28 | 20 quanta | 0.883 to 0.894 V |
| ss_hot | 30 | 19 quanta | 0.907 to 0.917 V |
| ff_cold | 50 | 40 quanta | 0.865 to 0.900 V |

Every slip lies on the falling edge of g4, the one that clocks the counter. At tt, read A came 10 quanta short, with the g4 latch reading g4 as fallen and the counter not advanced, and read B then stepped 10 or 20 quanta too far, the counter having counted during the hold. At ff_cold reads departed by up to 40 quanta.

## Cause

x4, y4 and z4 were plain inverters, so a g4 held a few tens of millivolts from the threshold of x4 left y4 and z4 at middle levels for the whole hold. Both clock phases of the counter's first toggle flip-flop then sat in the middle, and the flop and the g4 latches resolved the same middle levels apart. The flop could count once or more while g4 stood still, and the g4 latch could read g4 as fallen while the counter had not advanced. The TDC note said that x4 and y4 resolve a held g4 once for both, which holds only for a g4 held clear of the threshold.

## Attempts

Both attempts put a latch between x4 and y4. A transmission gate passes x4 to m4, the input of y4, while the GRO runs, and a second gate closes the loop from z4 back to m4 while it is held, so that y4 and z4 are driven to the rails whatever voltage g4 is held at. x4 kept its size, so every GRO stage kept the same load. The latch was clocked by ek, an inverter on en_b that follows en_n.

1. The latch closed on the NAND of ek and ek delayed by two inverters, about 80 ps after the GRO stopped at tt, so that y4 would sit at a middle level for as short a time as possible. In the bench's first form (41 closes around the flip of y4 on each edge) it read no slip at any corner. It took g4 as it stood about 30 ps before the GRO stopped, since m4 trails g4 by about 110 ps, while the other stages are read where they stop. In lock the windows close at nearly the same GRO phase in every period, so the offset became a bias, and the loop bench at tt read a TDC sum of −9 against 0 stage transitions over 11 TRACK periods, where it had read −2 against −2. Left out.
2. The latch closed on ek delayed by two inverters 0.25 um long, about 200 ps after the GRO stopped at tt, once m4 had followed the held g4, and opened about 150 ps after the GRO restarted, once a held stage had left its threshold. `tdc_closes` read no slip in 104 reads at any corner, worst departure 1 quantum, with g4 held at 0.49 to 0.92 V on the falling edge; the speed levels held (scramble_step 0.437, 0.421 and 0.441 quanta, scramble_span 2.31, 2.24 and 2.31), and the TDC bench's strobe margin fell to 146, 217 and 65 ps (`signoff sim` on the schematic). In the whole loop on the extracted ring core (`signoff sim` of `loop`), tt held every row and the CHECK step agreement improved to 9.1 %, but the TDC sum read −3 against 0. At ff_cold the balance run read A − B of −0.85 quanta at the free-running code, where the TDC with plain inverters reads a few hundredths, the spur run was then aimed at the faster side, and its output phase drifted by 5.52 ps over the spur window, so `loop.locked` and the rows lock and lock_typical read 0. The cause of the shifted balance was not found. Left out, because the rows lock and lock_typical are met at ff_cold with the plain inverters.

The row tdc_close_slips stays open with the plain inverters. The next attempt should find why the latch moves the GRO advance of window A against window B at ff_cold, with the loop bench's balance run alone (about 16 CPU-minutes), before any latch is tried again.

The first centre of the bench read y4 0.5 ns after the close. On the old TDC that point held g4 at about 0.81 V at tt, below the band that slipped, because y4 was still creeping then. Reading it when ctrl reads A put the sweep on the band at every corner. With a latch, the flip of y4 and the hold of g4 at the threshold of x4 are two different closes, so the bench sweeps both.
