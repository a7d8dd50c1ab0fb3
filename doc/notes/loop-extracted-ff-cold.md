# Loop on the extracted ring core at ff_cold

The loop bench ran on the extracted ring core at every corner in the sign-off run at 66ddefa. At tt and ss_hot the spur run sat at its balance (mean advance less the 4 ps offset +0.013 and +0.008 quanta) and `loop.locked` read 1. At ff_cold it read 0.

## Failure

Every period of the ff_cold spur window held 12 output cycles and the miss flag read no miss, so the injection still held the ring. The output phase, however, drifted 133 ps over the eight periods of the window, the mean advance less the offset read −0.178 quanta against the bound of 0.05, and the code step read 79.4 ps against 6.1 ps predicted from the run's vfine. The twin did not follow the phase step (it ended −4.04 steps from the spur run), so the settling has no transistor figure there. The spur was −39.5 dBc and its cross-check 2.87 dB. The ring's natural frequency therefore moved between the balance run and the spur window.

In an earlier run of the same deck at ff_cold outside CI, the balance run's A − B read +0.32, +0.18, +0.11, +0.05, +0.10 and +0.14 quanta over periods 1 to 6, still moving where the schematic ring had been flat.

## Cause

Not confirmed. The repaired bank holds its off plates at vmid through resistors of ωRC 10 at 400 MHz, and after a band change the free-running ring drifts by 0.162 % at ff_cold between 20 ns and 1 us on the extraction (row `band_drift`), with vmid sagging 27 mV and recovering over about 100 ns. Every loop run starts from the rest point at band 0 and is moved to band 7 by the programming burst, so the ring is still settling from that change while the balance and spur windows are read. A drift of a few hundredths of a percent over the run is enough for the window that the balance run reads to miss the spur window.

## What to try

A stiffer vmid and vlow, or a hold near ωRC = 5, to shorten the settling (the drift row needs it too); or a balance run and spur window placed later after the burst. Each changes the CPU of every loop run and was not tried here.
