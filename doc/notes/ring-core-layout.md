# Ring core layout

The ring core is drawn by `layout/ring_core.tcl`, a Magic script that places the kit's devices from Magic's sky130 device generators and wires them at fixed coordinates. `make layout` runs it in batch and writes `build/layout/ring_core.gds` and `build/layout/ring_core.mag`, and `make setup` builds it with the netlists. `make layout-plot` draws `doc/plots/ring_core_layout.png` with KLayout. You check it with `signoff run signoff/ring_core.toml --only drc,lvs,pex`, which took 19 s of wall time and 28 CPU seconds here (`make layout` takes 3.6 s), and `signoff extract signoff/ring_core.toml` writes the extracted netlist.

## Floorplan

The eight half stages stand in one row, in the order p0 n0 p1 n1 p2 n2 p3 n3, at a pitch of 7.1 um. Each column holds its keeper, inverter and fine and fixed starving PMOS over the same NMOS devices. The four bias lines (vbn, vfine, vfp, vbp) run in metal2 across the channel between the two device rows, and the input and keeper gates cross that channel in metal1. Metal1 covers only the part of each node stripe that is wired, so that a drain couples less to its source.

The two drains of a node are joined by a metal3 line in its own column. The node reaches the next stage and the partner keeper on one metal4 track each. The tracks are stacked in order of phase (p0 n1 p2 n3 n0 p1 n2 p3, 45 degrees apart), so no node runs beside its complement. The injection switch stands left of stage 0, in two halves between p0 and n0. Further left are the vfp replica, the four band drivers and a spine of metal3 lines that carries band, bandn, vss, vlow and vmid to both bank rows.

The bank of each p node stands above its stage and the bank of each n node below, one column to the right. A bank has two columns of unit capacitors, whose bottom-plate contact is pulled in to give 2.79 x 2.23 um of metal3 each: bit 3 fills column A, and column B holds bit 0, bit 1 and bit 2 from the stage side outwards. The node enters the top plates on metal4 at the stage side. Bits 3 and 2 reach their plates at the far end, where their switches stand under the plate tabs. Bits 1 and 0 leave column B in metal2 lanes. The hold resistors start at the switch drains and run outwards, and the band and bandn lines lie beyond them.

The vmid and vlow followers with their resistors and the vlow PMOS capacitor stand right of the banks of the p nodes, and the vmid MOS capacitor right of the banks of the n nodes. The n2 dummy load (CD_n2, CDA_n2 and RD_n2) stands at the right end of the stage row, and the n2 track runs out to it as far as the p2 track runs to the p2 port.

| figure | value |
|---|---|
| size | 121.2 x 178.0 um |
| area (`ring_core.area_um2`) | 21578 um2 |
| devices matched by LVS | 201, with 11 ports |
| extracted wiring, all nets (`ring_core.wiring_fF`) | 1417 fF |

| port | layer | place |
|---|---|---|
| vdda, vss | metal1 | left ends of the rails |
| inj | metal4 | left edge, y = 6.0 um |
| band0 to band3 | metal3 | spine, at the band lines of the upper bank row |
| vfine, vbp, vbn | metal2 | left ends of the bias tracks |
| p2 | metal4 | right end of the p2 track |

## Wiring of each node

The figures come from `build/extracted/ring_core.spice` (`signoff extract signoff/ring_core.toml`) and are split by `python -m gabilo.wiring build/extracted/ring_core.spice`. Own plates are the coupling of a node to the bottom plates of its own bank. Magic counts the fringe of every capacitor edge there. The kit's model of cap_mim_m3_1 has a perimeter term of its own, so this part may be counted twice, which would make the extracted ring slower than the silicon; that was not checked. At band 0 these plates float, so this part loads the node only in series with the plate's own capacitance to ground.

| node | total fF | own plates | vss | vdda | other nodes | other nets |
|---|---|---|---|---|---|---|
| p0 | 27.83 | 11.37 | 5.22 | 2.39 | 5.05 | 3.79 |
| n0 | 28.82 | 11.37 | 4.65 | 1.58 | 7.49 | 3.73 |
| p1 | 24.82 | 11.37 | 3.06 | 2.29 | 4.90 | 3.20 |
| n1 | 25.61 | 11.37 | 4.48 | 1.38 | 4.64 | 3.74 |
| p2 | 27.30 | 11.37 | 3.93 | 2.15 | 5.98 | 3.86 |
| n2 | 31.95 | 11.37 | 5.88 | 1.80 | 6.18 | 6.72 |
| p3 | 27.93 | 11.37 | 3.69 | 2.97 | 6.01 | 3.88 |
| n3 | 30.15 | 11.37 | 4.03 | 1.39 | 9.73 | 3.62 |

The node n2 also carries the bottom plate of its dummy load. The ring core note sets these figures beside the floorplan sketch's estimate.

## Speed after extraction

The oscillator bench ran on the extraction through a scratch copy of `signoff/gabilo.toml` whose ring_core has `layout = "build/layout/ring_core.gds"`, for example `signoff sim build/osc_x.toml osc --corner ss_hot --out build/signoff/osc-x5-ss`. The schematic runs used `signoff sim signoff/gabilo.toml osc --corner CORNER --schematic`, with the schematic as it is now, without wire loads. Bias, out_buffer and dac are schematics in both, and there is no mismatch.

Band 0 and band 15 at codes 0 and 255, schematic and extracted ring core (runs osc-s5-CORNER and osc-x5-CORNER under build/signoff):

| corner | band, code | schematic | extracted | extracted / schematic |
|---|---|---|---|---|
| ss_hot | 0, 255 | 1011.2 MHz | 702.2 MHz | 0.694 |
| ss_hot | 0, 0 | 662.5 MHz | 435.6 MHz | 0.658 |
| ss_hot | 15, 255 | 315.6 MHz | 288.6 MHz | 0.914 |
| ss_hot | 15, 0 | 192.7 MHz | 170.6 MHz | 0.885 |
| tt | 0, 255 | 1325.9 MHz | 915.7 MHz | 0.691 |
| tt | 0, 0 | 758.4 MHz | 481.6 MHz | 0.635 |
| tt | 15, 255 | 450.8 MHz | 407.9 MHz | 0.905 |
| tt | 15, 0 | 233.0 MHz | 200.2 MHz | 0.859 |
| ff_cold | 0, 255 | 1858.7 MHz | 1280.5 MHz | 0.689 |
| ff_cold | 0, 0 | 804.0 MHz | 479.5 MHz | 0.596 |
| ff_cold | 15, 255 | 691.1 MHz | 618.4 MHz | 0.895 |
| ff_cold | 15, 0 | 255.6 MHz | 207.9 MHz | 0.813 |

Band margins of the extracted ring core, in the band that BAND keeps (band in brackets):

| figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| osc.margin_400_pct | 46.5 (4) | 48.2 (8) | 38.4 (12) |
| osc.margin_500_pct | 39.4 (1) | 45.3 (4) | 34.5 (7) |
| osc.margin_600_pct | 38.3 (0) | 37.7 (1) | 38.9 (4) |
| osc.fmax_mhz | 702.2 | 915.7 | 1280.5 |
| osc.fine_ratio_min | 1.61 | 1.90 | 2.67 |
| osc.bank_ratio | 2.43 | 2.24 | 2.07 |
| osc.band_step_of_limit | 0.36 | 0.25 | 0.16 |
| bench CPU time | 569 s | 626 s | 807 s |

The schematic runs took 383, 377 and 430 CPU seconds. The extraction slows the fastest band most, because the wiring is a larger share of its load, so the bank ratio falls from 3.2, 2.9 and 2.7 on the schematic to the figures above. At ss_hot 600 MHz lies in band 0 with 38 % of its fine range to spare.

## Failures and fixes

The first drawing ran each bottom plate to a switch strip and a hold field beyond the bank in long metal2 lanes, and laid the node tracks in the order p0 n0 p1 n1, so that every node ran beside its complement. It passed DRC and LVS, but band 0, code 255 reached only 590.9 MHz at ss_hot, 0.53 of the schematic then (osc-x-ss). At band 0 every plate floats, and the node sees each bank capacitor in series with that plate's capacitance to ground. The lanes, the hold field and the lines beside them added about 5 fF to ground on each plate, which was nearly all of it in series with 9 to 70 fF, and the complementary tracks doubled their own coupling. The tracks were put in order of phase, the switches were moved under the far end of their plates, and the units were given the pulled-in bottom contact. Band 0 then reached 658.3 MHz (osc-x2-ss). With the hold resistors started at the switch drains and metal1 only on the wired part of each node stripe, it reached 702.3 MHz (osc-x4-ss), before the stages were widened.

The generator draws a two-finger device of 0.15 um length with one gate contact above and one below, which left the injection switch's gate open. The switch, the bank switches and the MLD diode are each drawn as two single-finger halves, which LVS merges.

Magic's DRC flagged notches where a via pad meets a narrower wire of the same net, and lone metal3 pads under 0.24 um2. The wires were made as wide as the pads and the pads were enlarged. Capacitors wider than 3 um need 0.4 um from their own bottom contact on metal4, so the dummy load's capacitors keep 0.6 um there.

A metal1 jumper from a hold resistor crossed a source of the next switch and shorted a plate to vlow. LVS showed it as fewer bank capacitors than in the schematic, and the switches were moved apart.
