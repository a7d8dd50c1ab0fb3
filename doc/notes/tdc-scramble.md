# TDC speed levels

A scratch run at tt put one unit nMOS varactor (0.42/0.15 um) on g0 of the GRO with its source and drain switched between 0 and vdda. It moved T_g by 0.61 %, twice the 0.3 % step that the levels need, and the kit has no smaller MOS device. Stage 0 (its input pair and both gate switches) was made wider than the other stages, so that its stronger drive lowers the effect of each unit on g0.

At 1.7 times the other stages, the level bench (`tdc_levels`) gave a span of 4.58 % at tt and 4.59 % at ff_cold but 4.44 % at ss_hot, short of the 4.5 % that 16 levels 0.3 % apart make. Stage 0 is now 1.62 times the other stages, and the span is 4.71, 4.58 and 4.70 % at tt, ss_hot and ff_cold. The largest step is then 0.340 % (ff_cold), 0.44 quanta at an advance of 130 quanta. The step at the most significant bit is about 0.23 % against 0.33 % for the others, because eight units together move T_g slightly less than eight times one.

The counter's slave nodes were named sc0 to sc3 in the first schematic. Those names would have joined the new scramble ports to the counter, so they are now slave0 to slave3.
