# Whole loop on transistors

The loop bench (`gabilo/loop.py`, bench `loop`) first finds band, code and fraction for 600 MHz in its own deck, free-running with injection off, then runs every block on transistors for 35 reference periods with ctrl in d_cosim. These are the failures met while closing it at tt, each with its cause and fix.

## Frequency read on the output buffer

The first preset search read the frequency on clk_out. The out_buffer's input is AC-coupled and biased through a 100 kOhm feedback resistor, so its bias was still settling 20 ns into a search run and the edge spacing on clk_out drifted from 625 to 596 MHz while the ring itself ran at a steady 594 MHz. The preset was 0.8 % off, the ring slipped before the injection caught it, and PHASE settled one state early. The search now reads the ring's own frequency on the pair-0 crossings (p0 − n0), and the whole-loop run starts the buffer's bias node at the value that the search ends with.

## DAC lines at zero at the operating point

XSPICE gives every bridge output 0 at the operating point, so the DAC's ladder was solved at code 0 and pulled vfine down by about 1 mV in the first nanoseconds, a 0.15 % step of the ring's frequency that settled over the 300 ns of the filter. The run now sets the code and band lines to their preset levels in its initial conditions and asserts ctrl's reset within the first 12 ps, so the logic drives its preset outputs at once.

## Fine gain too steep

With vfine spanning the whole supply, the ring's fine branch is off below about 0.6 V and steep above it, about 0.95 % per LSB near 600 MHz. The 4 LSB code step then moved the ring by 4 %, beyond the injection's lock range of about 0.9 %. Two res_high_po resistors from the ladder's output to vdda and vss now offset and scale the DAC to 0.60 to 1.25 V, which keeps the gain near 0.33 % per LSB at 600 MHz and still leaves a fine ratio of at least 1.5 at every corner.

## Code during reset

ctrl's code register reads 0 through reset and PRESET, which would have pulled vfine away from the filtered mean that the run starts from. ctrl now drives band and code from the preset registers until the modulator runs, with the code rounded to the nearest step.

## Δ too coarse for the code step

A 4 LSB step moves the ring by about 0.3 % through the 500 kHz filter in the ten periods that follow, which is less than one stage quantum of Δ (about 100 ps at tt). The logic's Δ moved by 0.33 quanta, well inside its own quantisation. The bench therefore judges the step on the window difference A − B taken from the divider's en output, which is the quantity that the TDC quantises, and prints the logic's Δ beside it.

## Divider reset synchroniser

The divider's reset passes through two flops, so its count starts on the third clk_out edge after release. The bench places the release two edges earlier, so that the divider holds state 3 at the first PHASE check and PHASE ends after two steps.
