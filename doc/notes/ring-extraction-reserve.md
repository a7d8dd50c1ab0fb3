# Extraction reserve of the ring core

A drawn ring runs at 0.45 to 0.8 of its bare schematic. The schematic with its wire loads must
therefore reach at least 850 MHz in its fastest setting (band 0, code 255) at ss_hot, so that a
drawn ring at 0.75 of it still holds 600 MHz with 15 % of a fine range of 1.53 above it.

## Failure

The first ring reached 644 MHz there on the oscillator bench (689 MHz in an earlier run of the
same schematic, before the out_buffer load was settled), 1.07 times the 600 MHz target. A drawn
ring at 0.8 of it would have lost 600 MHz at ss_hot. The node load at band 0 was then about 46 fF,
of which the stage's own devices were only about half: the rest was the off bank (the switch drain
junctions in series with 132 fF of MIM, at a small reverse bias because the plates floated near
ground), the keepers and the wire.

## Fix

| change | band 0, code 255 at ss_hot |
|---|---|
| first ring | 644 MHz |
| off plates held at vdda, the switch junctions at 1.2 to 2.4 V of reverse bias | 667 MHz |
| inverters, both starving branches and the keepers 1.5 times wider (6/3, 24/12, 12/6, 3/1.5 um) | 835 MHz |
| bank switches halved to 0.5 um a unit | 916 MHz |
| wire loads from the larger floorplan (41 to 77 um), hold resistors, injection switch 9 um | 938 MHz (oscillator bench) |

The keepers were scaled with the stage so that the start-up window of the ring core note still
holds: a latched pair breaks because the keeper at full drive beats the stage current, and a
normal flip wins because the stage beats the keeper partway through its swing. Halving the
switches doubles their on resistance, which is still about a tenth of the node delay with the
largest bit switched in. The unit capacitor was left at 1.95 um, because the bank ratio stayed
near 4 (3.8 at tt, 4.2 at ss_hot).

The ring core draws more current, 1.6 to 2.3 mW at tt across band 3, against 1.3 mW before, which
the power budget allows.

## Results

See the ring core note for the oscillator bench figures at every corner. The project's own row
extraction_reserve holds osc.fmax_mhz to at least 850 MHz at ss_hot.
