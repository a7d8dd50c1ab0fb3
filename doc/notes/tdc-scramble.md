# TDC speed levels

A scratch run at tt put one unit nMOS varactor (0.42/0.15 um) on g0 of the GRO with its source and drain switched between 0 and vdda. It moved T_g by 0.61 %, twice the 0.3 % step that the levels need, and the kit has no smaller MOS device or MIM capacitor. Stage 0 (its input pair and both gate switches) was made 1.62 times wider than the other stages, so that its stronger drive halves the effect of each unit on g0. With 15 units on g0 the levels span 4.6 % at tt (1059.5 to 1108.1 ps), and the step at the most significant bit is 0.23 % against 0.33 % for the others, because eight units together move T_g slightly less than eight times one.

The counter's slave nodes were named sc0 to sc3 in the first schematic. Those names would have joined the new scramble ports to the counter, so they are now slave0 to slave3.
