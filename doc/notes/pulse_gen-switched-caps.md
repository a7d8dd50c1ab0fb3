# pulse_gen: pulse width steps

The inj pulse is ref ANDed with its own delayed inverse. ref is buffered twice to refd, which feeds one input of the AND (a NAND and three tapered inverters). The other input, d2, comes from refb through one small inverter and a NOR stage whose output carries a fixed cap_mim_m3_1 and three binary-weighted cap_mim_m3_1 capacitors. Each weighted capacitor is connected through a transmission gate when its pw bit is set. The NOR's second input holds d2 low while inj_en is low, so inj stays low. clk is ref through two inverters, the second sized for 50 fF.

## What failed and the fix

The first version switched the capacitors with a single NMOS. The pulse ends on the falling edge of the delay node, and an NMOS switch with its gate at vdda only connects its capacitor once the node has fallen below about vdda minus its threshold. Each added capacitor then added less delay than the one before, and the steps ran from 45 ps down to 21 ps. A transmission gate (PMOS on the inverted pw bit, NMOS on the bit) connects the capacitor over the whole swing, and the steps became nearly equal.

A version with a single inverter driving inj gave 59 ps at pw = 0 at tt, but that pulse peaked at 1.19 V, which barely turns on the ring's injection switch, and at the ff crossing (125 C, 1.71 V) it shrank to 11 ps. The inj driver is now a taper of three inverters (2/4, 4/8 and 6/12 um), and every pulse at tt swings to the rail. With this driver the narrowest clean pulse is about 75 ps at tt. Pulses with less internal overlap than that are not narrowed but lost, because the NAND output no longer falls far enough. pw = 0 is therefore 78 ps at tt, not the 60 ps of the block table.

## Results

Bench `benches/pulse_gen.sp`, schematic netlist, no mismatch. The crossings use copies of the corner headers with the temperature or supply changed (ss at −40 C; ff at 125 C and 1.71 V with low and with high R and C; ss at −40 C and 1.89 V with low R and C).

| figure | tt | ss_hot | ff_cold | ss, −40 C | ff, 125 C, 1.71 V | ff, 125 C, 1.71 V, high R C | ss, −40 C, 1.89 V, low R C |
|---|---|---|---|---|---|---|---|
| pw0_ps | 78.3 | 97.7 | 65.6 | 120.3 | 28.2 | 58.9 | 94.0 |
| pw1_ps | 109.8 | 143.8 | 87.3 | 154.8 | 91.9 | 101.5 | 120.1 |
| pw2_ps | 140.4 | 187.9 | 109.1 | 195.6 | 123.1 | 135.0 | 149.2 |
| pw3_ps | 166.2 | 225.0 | 127.7 | 230.6 | 147.6 | 164.1 | 173.2 |
| pw4_ps | 193.0 | 266.2 | 146.7 | 269.5 | 172.5 | 195.7 | 199.9 |
| pw5_ps | 219.5 | 304.2 | 165.8 | 307.4 | 196.1 | 225.7 | 224.8 |
| pw6_ps | 251.7 | 350.4 | 188.8 | 355.2 | 223.9 | 261.4 | 255.8 |
| pw7_ps | 277.5 | 387.6 | 207.3 | 392.7 | 246.5 | 290.8 | 280.2 |
| ref_inj_ps | 241.9 | 309.7 | 190.6 | 292.6 | 249.3 | 241.9 | 244.9 |
| ref_clk_ps | 156.1 | 189.4 | 129.1 | 196.2 | 147.7 | 147.7 | 164.5 |
| power_uw | 44.4 | 42.9 | 47.1 | 42.2 | 43.7 | 47.2 | 47.7 |

The width follows the corner by a factor of 1.9 from ff_cold to ss_hot, because it is a gate delay. At the ff crossing at 125 C and 1.71 V the pulse at pw = 0 is a runt that crosses half supply for only 28 ps, so you should not use pw = 0 where that crossing applies. inj stays below 1 mV while inj_en is low in every run above.

The pw bits and inj_en must change while ref is low. ctrl updates them on the rising edge of clk, which comes 156 ps after the rising edge of ref at tt, inside the inj pulse, so one pulse can be shortened at the moment a code or the enable changes.
