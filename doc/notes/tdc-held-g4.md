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

Attempts 1 and 2 put a latch between x4 and y4. A transmission gate passes x4 to m4, the input of y4, while the GRO runs, and a second gate closes the loop from z4 back to m4 while it is held, so that y4 and z4 are driven to the rails whatever voltage g4 is held at. x4 kept its size, so every GRO stage kept the same load. The latch was clocked by ek, an inverter on en_b that follows en_n.

1. The latch closed on the NAND of ek and ek delayed by two inverters, about 80 ps after the GRO stopped at tt, so that y4 would sit at a middle level for as short a time as possible. In the bench's first form (41 closes around the flip of y4 on each edge) it read no slip at any corner. It took g4 as it stood about 30 ps before the GRO stopped, since m4 trails g4 by about 110 ps, while the other stages are read where they stop. In lock the windows close at nearly the same GRO phase in every period, so the offset became a bias, and the loop bench at tt read a TDC sum of −9 against 0 stage transitions over 11 TRACK periods, where it had read −2 against −2. Left out.
2. The latch closed on ek delayed by two inverters 0.25 um long, about 200 ps after the GRO stopped at tt, once m4 had followed the held g4, and opened about 150 ps after the GRO restarted, once a held stage had left its threshold. `tdc_closes` read no slip in 104 reads at any corner, worst departure 1 quantum, with g4 held at 0.49 to 0.92 V on the falling edge; the speed levels held (scramble_step 0.437, 0.421 and 0.441 quanta, scramble_span 2.31, 2.24 and 2.31), and the TDC bench's strobe margin fell to 146, 217 and 65 ps (`signoff sim` at 7763afe on the schematic). In the whole loop on the extracted ring core (`signoff sim` of `loop`), tt held every row, but at ff_cold the balance run read A − B of −0.85 quanta at the free-running code, where the TDC with plain inverters read a few hundredths, the spur run aimed from it drifted by 5.52 ps over the spur window, and `loop.locked` and the rows lock and lock_typical read 0. Left out at first (a8db307), because those rows were met with the plain inverters.
3. A weak keeper, an inverter from y4 back onto x4, made x4 and y4 regenerative with no clock. Its pull sets a hysteresis that moves where g4 is read, and its weakness sets how fast a held g4 is decided. With channels 1 um long (0.42 um n, 0.84 um p), y4 switched at g4 = 0.547 V falling and 0.991 V rising at tt, against 0.882 and 0.884 V with no keeper (a small deck of x4, y4 and the keeper with g4 ramped, outside signoff); `tdc_closes` at tt read no slip, but the TDC bench read a mean Δ error of −0.69 quanta against +0.31. At 8 um the hysteresis was 0.806 to 0.949 V, but a held g4 was decided so slowly that count_settle_ps reached 915 ps and the strobe margin −92 ps. At 16 um (0.853 to 0.909 V) every close on the falling edge of g4 read 30 quanta off in `tdc_closes`. `signoff sim` at tt on schematics that were not committed. Left out: no length is both quick and near the threshold.

## Why the balance moved

The balance run's A − B comes from the GRO's own crossings, not from the TDC's reads, and with the latch it moved because the ring in the loop decks ran 0.41 % slower at one vfine. The loop bench solves a rest point once and starts every deck from it. With the latch in the TDC, that rest point's dynamic gmin stepping failed at ff_cold, and true gmin stepping left the stopped ring's tail nodes at other levels than with plain inverters. The decks forced those levels at the start, and a tail that jumps there kicks vfine through the gates of the tuning devices, which the DAC filter holds for hundreds of ns (note on the start levels of the loop bench). The rest deck without the TDC needs true gmin stepping as well, so the TDC did not cause the fault, it only tipped the solver. The loop bench now leaves the tails to each deck's own operating point (fadf292).

## The latch of attempt 2 on the mended bench

On the mended loop bench, `signoff sim` of `loop` at each corner, with the plain inverters and with the latch of attempt 2 side by side:

| figure | plain, tt | latch, tt | plain, ss_hot | latch, ss_hot | plain, ff_cold | latch, ff_cold |
|---|---|---|---|---|---|---|
| loop.locked, drift over the spur window | 1, 3.95 ps | 1, 3.10 ps | 1, 2.88 ps | 1, 2.66 ps | 1, 3.84 ps | 1, 4.93 ps |
| balance run's A − B at the free-running code | −0.038 | −0.042 | −0.079 | −0.081 | +0.063 | +0.081 |
| reference spur at the held residual | −44.68 dBc | −43.98 dBc | −41.56 dBc | −41.54 dBc | −43.18 dBc | −43.42 dBc |
| TDC sum against stage transitions | 0, 0 | −3, −2 | −2, −2 | 4, 4 | −4, 1 | −2, 2 |
| CHECK step agreement | 23.9 % | 16.3 % | 130 % | 107 % | 218 % | 200 % |
| transistor CPU-minutes | 20.3 | 21.6 | 17.9 | 20.2 | 38.0 | 36.1 |

Every row met with the plain inverters is met with the latch. Of the figures in the list of open items, the CHECK step agreement improves at every corner and the TDC sum at ff_cold comes closer (4 apart against 5); at tt the TDC sum moves from equal to 1 apart, inside the check's one count. The transistor CPU time rises by 6 and 13 % at tt and ss_hot, where it is inside the plan's 30 minutes, and falls by 5 % at ff_cold, the corner that misses the plan; these runs shared the eight cores, so their CPU times move with the load. The reference spur, whose stretch limit of −45 dBc is missed either way, is 0.7 dB higher at tt and 0.2 dB lower at ff_cold. The drift at ff_cold, 4.93 ps against the 5 ps of lock, is the figure with the least room. The latch of attempt 2 is the TDC's, and the row tdc_close_slips is met.

The first centre of the bench read y4 0.5 ns after the close. On the old TDC that point held g4 at about 0.81 V at tt, below the band that slipped, because y4 was still creeping then. Reading it when ctrl reads A put the sweep on the band at every corner. With a latch, the flip of y4 and the hold of g4 at the threshold of x4 are two different closes, so the bench sweeps both.
