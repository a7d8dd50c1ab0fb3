# Whole-loop bench: start levels of slow nodes

Every deck of the loop bench starts from one operating point, solved with the ring stopped at band 0 and code 128, and then moves band and code. Two groups of slow nodes kept their band 0, code 128 levels and settled during the run, so the free-running search, the balance runs and the whole-loop run each saw a ring that was still drifting.

## The ring's replica node

The ring's replica node vfp and the other internal bias nodes of ring_core follow band and code. With their rest levels forced by the initial conditions, vfp at ss_hot started at 0.62 V and settled to 0.76 V at band 1, code 84 over about 60 ns. The search measured the ring between 12 and 22 ns, while vfp was still moving, and read 598.95 MHz at code 84. In the balance run at that code the ring slowed to about 592 MHz within three periods, which is outside the 0.87 % lock range, so window A lost the injection and the bench stopped (design review D8). Decks that set band and code away from the rest point now leave every internal node of ring_core except the ring pairs to the operating point, which ngspice solves at the deck's own levels. The same search then reads 598.65 MHz at code 88 and the balance runs at codes 88, 89 and 90 hold the injection in window A in every period.

## The DAC filter

The whole-loop run starts vfine at the level that meets the preset when ctrl moves the code lines off 128. Two things were missing from that estimate. ctrl's outputs stay at 0 for about 0.85 ns until its reset is seen (the d_cosim delay), which pulls the ladder to code 0 for that time. The filter resistor's body node (xdac.xrf.rb) also started at its code 128 level while vfine was precharged, so the two shared charge after the start. At tt vfine reached the code change 0.9 mV low and then rose by about 0.03 mV a period for the whole run. That is 0.05 % of frequency, so the correction inside window A crept by about 1 ps a period, the phase drifted by 6.7 ps at ff_cold, the code step's size read 77 % over its prediction at tt, and the transistor settling time at ff_cold (5.87 ns against 1.22 ns in the model) followed the creep (design review D9).

The timing run now drives the code lines as ctrl does, from 0 through code 128 to the preset's whole code, starts vfine and the resistor body at the same level, and reads vfine over the two output cycles before the code change. The start level is trimmed by the error divided by exp(−t/τ) and the timing run repeated, at most three runs, until vfine meets the preset level within 0.1 mV. One trim was enough at each corner. In the whole-loop run at tt vfine then stays within 0.14 to 0.28 mV of the preset level up to the code step, and the correction inside window A holds within about 3 ps through the spur window.

## Figures

Schematic netlists, ctrl in d_cosim, `signoff sim signoff/gabilo.toml loop` at each corner with the 28-period schedule of the whole-loop note.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| free-running point (band, code) | 3, 110.77 | 1, 88.89 | 6, 124.49 |
| balanced preset | 110.89 | 89.16 | 124.53 |
| vfine at the code change against the preset level, first and trimmed timing run | −1.03, +0.02 mV | −1.33, +0.01 mV | −0.75, +0.01 mV |
| phase drift over the spur window | 1.76 ps | 1.13 ps | 3.43 ps |
