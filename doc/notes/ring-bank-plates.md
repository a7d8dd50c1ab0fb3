# Bottom plates of the band bank

Each bank capacitor of the ring core (cap_mim_m3_1 from a ring node to its bottom plate, net
plate_NODE_BIT) is switched in by an NMOS from the plate to vlow. An on switch holds its plate at
vlow. An off plate is held at vmid through a res_xhigh_po_0p35 resistor (RH_NODE_BIT) to bandn_BIT,
so that it swings inside the rails.

## Hold

| part | value | reason |
|---|---|---|
| RH, bits 0 to 3 | 79, 39.5, 19.75, 9.875 um (452, 226, 113, 56 kOhm at tt) | the same R C for every bit, 4.0 ns with the 8.8 fF unit |
| MBH_BIT | NMOS, 0.5 um a unit of the bit, gate on the inverted bit | passes vmid to the bit's eight resistors when the bit is off |
| MBL_BIT | NMOS 0.42 um, gate on the bit | puts the resistors on vlow when the bit is on, so that no current flows |
| vmid | follower MON (8/0.5 um) from vdda, replica MDN (4/0.5 um) between RMT (9 um) and RMB (54 um), sink RMS (22.5 um), all res_high_po 0.35 um, 0.8 pF MCM | 0.74 to 0.83 V over the corners (DC runs of the generator alone), about 34 uA in MON and 14 uA in MDN (tt) |
| vlow | follower MLN (8/0.5 um), replica MLR (4/0.5 um) between RLT (44 um) and RLB (15 um), sink RLS (6.9 um), all res_high_po 0.35 um, clamp MLD, 1.7 pF MLC | 0.26 to 0.29 V over the corners (DC runs of the generator alone), about 35 uA in MLN and 17 uA in MLR (tt) |

ωRC is 10.0 at 400 MHz and 15.0 at 600 MHz at tt, so an off unit keeps about 1 % and 0.4 % of its
capacitance. The resistor corners move ωRC at 400 MHz from 8.5 (res low) to 11.5 (res high). At
ff_cold, where the resistors are low, 400 MHz lies in band 15, in which no unit is off, and 500 and
600 MHz see 10.6 and 12.7. The resistors are about three times as long as the first hold's, and their
capacitance to the substrate adds about 4.5 fF to each ring node in band 0 (an estimate from the
kit's resistor model), which the wider stages of the ring core note make up.

Each bandn line carries the resistors of one bit on all eight ring nodes. Their currents come from
nodes 45 degrees apart and from complementary pairs, so they cancel on the line and on vmid, which
therefore needs no more than its follower and a small decoupling capacitor. The follower sources the
charge of the plates that a band change releases, about 0.5 pC when every bit turns off.

## Switch sources on vlow

An on switch carries its unit's edge current, so its plate dips below the switch's source by
R_on C dV/dt. With the sources on vss and 0.5 um a unit, an on plate of bit 0 dipped to -0.30 V at
ff_cold in band 1, code 255 (diagnostic run of the oscillator deck, schematic), so the switch saw
2.19 V from gate to plate and its junction 0.30 V of forward bias. The switches are now 1 um a unit,
in two fingers on one drain, which keeps the drain junction on the plate that of the 0.5 um single
finger, and their sources are on vlow, so that an on plate stays above ground. MBL puts the hold
resistors of an on bit on vlow too. A bit turning on dumps its plates' charge into vlow, and MLD
clamps that at about 0.5 V.

## Figures

Oscillator bench, `signoff sim signoff/gabilo.toml osc --corner CORNER`, schematic netlists of bias,
ring_core, out_buffer and dac, no mismatch. The on switches are read over the measurement window of
every run of the band table, in every band in which they are on. The off switches are read with
every bit off and the plates settled (band 0, code 128, 28 to 38 ns after every bit was released
from band 15). The release itself is printed and not bound.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bank_switch_volts (V) | 1.795 | 1.766 | 1.826 |
| bank_forward_bias (V) | 0.077 | 0.102 | 0.048 |
| on switches, worst gate to plate (V) | 1.795 | 1.766 | 1.826 |
| off plates, low and high (V) | -0.077 to 1.672 | -0.102 to 1.571 | -0.048 to 1.769 |
| vlow (V) | 0.268 | 0.250 | 0.283 |
| release, worst switch voltage (V) | 1.833 | 1.760 | 1.893 |
| release, worst forward bias (V) | 0.799 | 0.708 | 0.798 |
| release, time until every plate stays above -0.3 V (ns) | 5.9 | 6.6 | 3.9 |

The limits are 1.95 V (bank_switch_volts) and 0.3 V (bank_forward_bias), the range in which the
kit's 1.8 V devices are modelled (SkyWater PDK documentation, device details of the 1.8 V NMOS FET).
For a few R C after a bit turns off, its plates start from vlow and swing below ground, which forward
biases the drain junction by up to 0.8 V. The first hold, at vdda, swung from 0.94 to 2.86 V at
ff_cold in band 5, code 128.

## Holds that were tried and dropped

Band 0, code 255 at ss_hot on the oscillator deck, schematic. A diagnostic run is that deck outside signoff with signoff's ngspice settings, 30 ns long and measured from 12 ns.

| hold | result | why it was dropped |
|---|---|---|
| floating (first ring) | 644 MHz | the plate swings below ground, half-turns its switch on and creeps by 0.26 % over 2 us |
| small PMOS to vdda switched by the band bit (0.42/0.15 um) | 504 MHz | its channel puts the off capacitor at AC ground |
| long PMOS to vdda (0.42/4 um) | 346 MHz | its channel loads the plate, and its drain junction clamps the plate above vdda |
| NMOS follower from vdda, gate on bandn_b | 667 MHz | clamps only from below, so the plate creeps up like a peak detector: +0.29 % from 20 ns to 2 us at tt |
| res_xhigh_po to vdda, 30 um for bit 0 (ωRC 3.8 at 400 MHz) | 926 MHz (oscillator bench) | the plate swings to 2.86 V at ff_cold, past the kit's valid range, and an off unit keeps 3 to 6.5 % of its capacitance |
| res_xhigh_po to vmid, 39.5 um for bit 0 (ωRC 5), n2 dummy, stages as before | 786 MHz (diagnostic run) | under the 850 MHz reserve |
| res_xhigh_po to vmid, 79 um (ωRC 10), n2 dummy, stages as before | 761 MHz (diagnostic run) | under the reserve; the dummy alone costs about 12 % |
| same, stages 1.4 times as wide as before, switch sources on vss | 899 MHz (oscillator bench) | on switches saw up to 1.98 V from gate to plate at ff_cold in band 15, and 2.19 V in band 1 (diagnostic run) |
| chosen: ωRC 10, stages 1.5 times wider, 1 um switches on vlow | 895 MHz (oscillator bench) | |

A hold at ωRC near 5 with its loss counted in the band plan would have saved about 3 % of fmax.
It was not needed once the stages were widened for the n2 dummy load, so the longer hold was kept.

## Drift after a band change

The drift bench (`signoff sim signoff/gabilo.toml drift --corner CORNER`) switches from band 15 to
band 2 at code 128 and compares the frequency 20 ns and 1 us later. The released plates start from
vlow and settle to vmid with R times their whole capacitance, 4 to 7 ns. With the followers first
drawn at about 4 uA, each sank current only through its resistor to vss, so a band change moved
vmid or vlow for far longer than the plates took.

A diagnostic run at ff_cold on the extracted ring core (the drift deck with vmid, vlow and the bias
lines written out, reltol 1e-4, 700 ns) showed both directions. From band 15 to band 2, vmid sagged
to 781 mV and came back to 824 mV with a time constant of about 25 ns. From band 0 to band 7, the
change that every loop run makes in its programming burst, the plates of the bits turned on dumped
their charge into vlow, which rose from 277 to 458 mV and took about 150 ns to return. The ring ran
0.25 % faster 10 ns after that change than 150 ns later, so the balance run and the spur window of
the loop bench read a ring still moving (see the note on the loop on the extracted ring core at
ff_cold).

Both followers now carry ten times their first current, sunk by res_high_po resistors of about
23 kOhm (vmid) and 8 kOhm (vlow) at tt, and their replicas ten times too, so that vmid and vlow keep their
levels. The same diagnostic decks on the schematic at ff_cold show both back within 20 to 30 ns:
vlow read 290.8 mV 10 ns after band 0 to band 7 and 289.8 mV from 20 ns on, and vmid 829.4 mV
10 ns after band 15 to band 2 and 833.8 mV from 40 ns on. The generators take about 100 uA in all
(0.18 mW at tt) instead of about 9 uA.
