# Whole-loop bench: start levels of slow nodes

Every deck of the loop bench starts from one operating point, solved with the ring stopped at band 0 and code 128, and then moves band and code. Two groups of slow nodes kept their band 0, code 128 levels and settled during the run, so the free-running search, the balance runs and the whole-loop run each saw a ring that was still drifting. A third group, the tails of the ring's stages, took whatever level the rest point's solver left them at, and kicked vfine at the start.

## The ring's replica node

The ring's replica node vfp and the other internal bias nodes of ring_core follow band and code. With their rest levels forced by the initial conditions, vfp at ss_hot started at 0.62 V and settled to 0.76 V at band 1, code 84 over about 60 ns. The search measured the ring between 12 and 22 ns, while vfp was still moving, and read 598.95 MHz at code 84. In the balance run at that code the ring slowed to about 592 MHz within three periods, which is outside the 0.87 % lock range, so window A lost the injection and the bench stopped (design review D8). Decks that set band and code away from the rest point now leave every internal node of ring_core except the ring pairs to the operating point, which ngspice solves at the deck's own levels. The same search then reads 598.65 MHz at code 88 and the balance runs at codes 88, 89 and 90 hold the injection in window A in every period.

## The DAC filter

The whole-loop run starts vfine at the level that meets the preset when ctrl moves the code lines off 128. Two things were missing from that estimate. ctrl's outputs stay at 0 for about 0.85 ns until its reset is seen (the d_cosim delay), which pulls the ladder to code 0 for that time. The filter resistor's body node (xdac.xrf.rb) also started at its code 128 level while vfine was precharged, so the two shared charge after the start. At tt vfine reached the code change 0.9 mV low and then rose by about 0.03 mV a period for the whole run. That is 0.05 % of frequency, so the correction inside window A crept by about 1 ps a period, the phase drifted by 6.7 ps at ff_cold, the code step's size read 77 % over its prediction at tt, and the transistor settling time at ff_cold (5.87 ns against 1.22 ns in the model) followed the creep (design review D9).

The timing run now drives the code lines as ctrl does, from 0 through code 128 to the preset's whole code, starts vfine and the resistor body at the same level, and reads vfine over the two output cycles before the code change. The start level is trimmed by the error divided by exp(−t/τ) and the timing run repeated, at most three runs, until vfine meets the preset level within 0.1 mV. One trim was enough at each corner. In the whole-loop run at tt vfine then stays within 0.14 to 0.28 mV of the preset level up to the code step, and the correction inside window A holds within about 3 ps through the spur window.

## The ring stages' tails

Every ring stage has a tail node on each side (xring.tn_* and xring.tp_*, between the stage's input pair and its current sources and tuning devices). The rest point holds the ring stopped, so its stages sit at a metastable point, and where they sit depends on how ngspice reached that point. At ff_cold with the TDC of the hold latch on g4, the rest point's dynamic gmin stepping failed and true gmin stepping left the ring pairs at 0.32 and 1.25 V in turn and the tails at 0.099 and 0 V, where with plain inverters on g4 dynamic gmin stepping completed with every pair at 0.847 V and every tail at 0.023 V (`signoff sim` of `loop` at ff_cold, rest deck). The same rest deck without the TDC also needs true gmin stepping there, so the level is chance and not the TDC's.

The whole-loop decks forced those tail levels at the start, while ring_start puts the pairs at alternate rails. A tail that jumps to its stage's level at the start kicks vfine through the gates of the tuning devices, and the DAC filter holds that for hundreds of ns. In the timing deck at ff_cold the ring then ran at 597.62 MHz with vfine at 0.95725 V, against 600.10 MHz at 0.95722 V from the other rest point, 0.41 % apart at one vfine. The balance run at the free-running code read A − B of −0.85 quanta instead of a few hundredths, and the spur run aimed from it drifted by 5.52 ps over the spur window (note on the hold of g4).

Every deck now leaves the tails to its own operating point, which ngspice solves with the ring pairs at their start levels, as it already did for the bank plates. Re-run outside signoff with only the tail levels taken out, the two timing decks above read 597.87 MHz at 0.95639 V and 599.71 MHz at 0.95764 V, 0.31 % apart for 1.25 mV of vfine, which is the tuning gain, so the ring follows vfine alone. In `signoff sim` of `loop` at ff_cold after the change, the ring after the programming burst ran at 600.048 MHz with either TDC.

## Figures

Schematic netlists, ctrl in d_cosim, `signoff sim signoff/gabilo.toml loop` at each corner with the 28-period schedule of the whole-loop note.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| free-running point (band, code) | 3, 110.77 | 1, 88.89 | 6, 124.49 |
| balanced preset | 110.89 | 89.16 | 124.53 |
| vfine at the code change against the preset level, first and trimmed timing run | −1.03, +0.02 mV | −1.33, +0.01 mV | −0.75, +0.01 mV |
| phase drift over the spur window | 1.76 ps | 1.13 ps | 3.43 ps |
