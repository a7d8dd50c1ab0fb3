# Extraction reserve of the ring core

A drawn ring runs at 0.45 to 0.8 of its bare schematic. The schematic with its wire loads must
therefore reach at least 850 MHz in its fastest setting (band 0, code 255) at ss_hot, so that a
drawn ring at 0.75 of it still holds 600 MHz with 15 % of a fine range of 1.53 above it.

## Failure

The first ring reached 644 MHz there in a run of the oscillator deck on its schematic (the plan
records 689 MHz from an earlier bench), 1.07 times the 600 MHz target. A drawn
ring at 0.8 of it would have lost 600 MHz at ss_hot. The node load at band 0 was then about 46 fF,
of which the stage's own devices were only about half: the rest was the off bank (the switch drain
junctions in series with 132 fF of MIM, at a small reverse bias because the plates floated near
ground), the keepers and the wire.

## Fix

Each step below was run on the oscillator deck (bias, ring core, out_buffer, dac) at ss_hot, band 0,
code 255, schematic. The first three steps held the plates with an NMOS follower, which was later
replaced by the hold resistor (see the bank plate note). A diagnostic run is the deck outside
signoff with signoff's ngspice settings, 30 ns long and measured from 12 ns.

| change | band 0, code 255 at ss_hot |
|---|---|
| first ring | 644 MHz |
| off plates held at vdda, the switch junctions at 1.2 to 2.4 V of reverse bias | 667 MHz |
| inverters, both starving branches and the keepers 1.5 times wider (6/3, 24/12, 12/6, 3/1.5 um) | 835 MHz |
| bank switches halved to 0.5 um a unit | 916 MHz |
| wire loads from the larger floorplan (41 to 77 um), hold resistors, replica 4 times wider | 938 MHz |
| injection switch scaled to 9 um with the stages | 926 MHz (oscillator bench) |
| hold resistors to vmid at ωRC 10 (79 um for bit 0), n2 dummy load | 761 MHz (diagnostic run) |
| stages, starving branches, keepers, replica and injection switch 1.5 times wider again (9/4.5, 36/18, 18/9, 4.5/2.25 um) | about 930 MHz (extrapolated from diagnostic runs at 1.3 and 1.4 times, 870 and 899 MHz) |
| bank switches doubled to 1 um a unit in two fingers, sources on vlow | 895 MHz (oscillator bench) |

The keepers were scaled with the stage so that the start-up window of the ring core note still
holds: a latched pair breaks because the keeper at full drive beats the stage current, and a
normal flip wins because the stage beats the keeper partway through its swing. Halving the
switches doubles their on resistance, which is still about a tenth of the node delay with the
largest bit switched in. The unit capacitor was left at 1.95 um, because the bank ratio stayed
near 4 (3.8 at tt, 4.2 at ss_hot).

The ring core drew 1.84 mW at tt near 600 MHz after the first widening, against 1.28 mW before. The
second widening, the n2 dummy and the longer hold bring it to 2.53 mW at tt, 2.05 mW at ss_hot
and 3.35 mW at ff_cold (oscillator bench), over the 2.0 mW that the plan's power budget gives the
ring core, while the whole chip stays far inside its 10 mW.

The hold at ωRC 10 adds about 4.5 fF to each ring node in band 0, the capacitance of the longer
resistors to the substrate, and costs about 6 % of fmax. The n2 dummy adds about 48 fF to n2 and costs
about 12 %. The doubled switches, two fingers on one drain, keep the drain junction of the plate and
add gate overlap, about 4 %.

## Results

The oscillator bench reads 895.4 MHz at ss_hot (`signoff sim signoff/gabilo.toml osc --corner ss_hot`,
schematic), against the 850 MHz of the project's own row extraction_reserve. See the ring core note
for the figures at every corner.

## The drawn ring

The drawn ring core (see the ring core layout note) reaches 702.2 MHz in band 0 at code 255 at ss_hot on its extraction, 0.694 of its schematic without wire loads (1011.2 MHz), and holds 600 MHz in band 0 with 38 % of the fine range to spare. The schematic no longer carries the wire loads, so the row extraction_reserve reads the bare schematic until `signoff/gabilo.toml` gives ring_core its layout. On the extraction the figure lies below the row's 850 MHz, which was set for a schematic with estimated wire loads.
