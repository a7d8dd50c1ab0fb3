# Bank switch bench

The bank switch voltages have their own command bench, `switches` (`python -m gabilo.switches`), with bias, ring_core, out_buffer and dac as cells, so that the rows `bank_switch_volts` (at most 1.95 V) and `bank_forward_bias` (at most 0.3 V) and the fault that aims at them run in a few CPU-minutes a corner. The oscillator bench no longer reads the switches. Every bank switch has its drain on its plate (net plate_NODE_BIT), its gate on its band bit, its source on vlow and its body on vss. For each switch the bench takes the largest drain-gate and drain-source voltage and the largest forward bias of its junctions (−v(plate) or −v(vlow)) over whole ring periods.

## Runs

| run | bands and codes | read | bound |
|---|---|---|---|
| node means | band 0, code 255, started from the rails | mean of each of the eight ring nodes over whole periods from 4 to 14 ns | |
| settled | band 15 and band 0 at codes 0 and 255; bands 1, 2, 4 and 8 at code 255 | every switch that is on and every switch that is off, over whole periods from 30 to 52 ns | yes |
| turn-off | band 15 to band 0 at 10 ns, code 128 | every switch from 10 to 40 ns, and the time until every plate stays above −0.3 V | printed only |
| mixed change | band 7 to band 8, and band 8 to band 7, at 10 ns, code 128 | as the turn-off | printed only |

Each settled run starts from its own operating point, with every ring node at its mean from the first run and pair 0 split by ±0.1 V so that the ring starts. Band 15 turns every switch on and band 0 every switch off. Each bit is also run alone at code 255, because that is the fastest ring in which the bit is on, and the ripple that an on switch passes to its plate grows with the ring's speed. The bench fails when a window holds fewer than two whole periods, or when a switch has not been seen both on and off. Bands are plain numbers, so the bench runs at any corner.

## Failures met

The first version started every settled run from the ring's default start (p0 at vdd, n0 at 0, the other nodes wherever the operating point puts them, which is at a rail) and read the window from 4 to 16 ns. An off plate's mean then sits k·(node at the start − node mean) away from vmid, about ±0.75 V, and returns only with its hold's R C of 10 to 16 ns. At tt the off plates read 1.948 V and a forward bias of 0.275 V, against 1.60 V and 0.004 V once settled. The bench now starts every node at its measured mean, so the plates start within a few tens of mV of their settled level, and reads them after 30 ns.

A first list of runs had band 15 alone for the on switches. Band 15 is the slowest ring, and with bit 0's sources on vss (the fault below) it read 1.941 V at ff_cold, under the limit, while band 1 at code 255 read 2.016 V. The single-bit runs at code 255 were added for that reason.

## Figures

`signoff sim signoff/gabilo.toml switches --corner CORNER` at commit e870495, ring core extracted (capacitance only), the other blocks schematic, no mismatch. The run folders are build/signoff/switches_CORNER.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bank_switch_volts (V) | 1.709 | 1.684 | 1.754 |
| bank_forward_bias (V) | 0.004 | 0.016 | −0.004 |
| on switches, worst voltage and forward bias (V) | 1.709, −0.091 | 1.684, −0.026 | 1.754, −0.136 |
| off switches, worst voltage and forward bias (V) | 1.604, 0.004 | 1.518, 0.016 | 1.696, −0.004 |
| turn-off, worst voltage and forward bias (V), printed | 1.648, 0.761 | 1.624, 0.656 | 1.692, 0.779 |
| turn-off, time below −0.3 V (ns), printed | 5.2 | 6.5 | 3.9 |
| mixed change, worst voltage and forward bias (V), printed | 1.754, 0.747 | 1.729, 0.661 | 1.767, 0.744 |
| mixed change, time below −0.3 V (ns), printed | 4.0 | 5.2 | 3.1 |
| CPU (s) | 158 | 165 | 180 |

The worst on switch is one of bit 0's in band 1 at code 255 at every corner (plate_n1_0 at tt and ss_hot, plate_p1_0 at ff_cold), and the worst off switch is plate_n2_3 in band 0 at code 255. The oscillator bench read the on switches over its band table at both ends of the code and gave 1.720 V at tt (run build/signoff/osc_before_tt at a64ebdd), close to the 1.709 V here. Its off figure came from plates 28 ns after a release from vlow, not settled. The turn-off figures are the same as the oscillator bench's, because the turn-off run is the same.

The oscillator bench without the switch run took 143, 179 and 178 CPU-s at tt, ss_hot and ff_cold (build/signoff/osc_CORNER, its rows met but extraction_reserve at ss_hot, which is open), against 169 CPU-s with it at tt, each with one other run beside it on the same machine.

## Planted fault

`tests/faults/bank_switch_source.patch` draws the sources of bit 0's switches to the vss line instead of vlow in the layout script. On a copy of the project with the patch applied and `make layout` rerun, the same bench read:

| corner | clean | bit 0's sources on vss |
|---|---|---|
| tt | 1.709 V | 1.948 V (band 1, code 255) |
| ss_hot | 1.684 V | 1.900 V (band 1, code 255) |
| ff_cold | 1.754 V | 2.016 V (band 1, code 255) |

so `bank_switch_volts` fails at ff_cold. The on plates of bit 0 then sit at ground, and their forward bias reaches 0.126 to 0.190 V, still inside its row. signoff's fault check reruns the bench at every corner, about 2 to 3 CPU-minutes each.
