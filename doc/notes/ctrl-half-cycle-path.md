# ctrl half-period path to the accumulator

The first netlist from `flow/synth.ys` met setup at tt by only 0.33 ns, with no wire load and no derate. The worst path started at the falling-edge A register and ran through the two modulo-160 differences, the gear shift and the 21-bit accumulator sum to a rising-edge flop, all in half a period. Δ is now registered on the rising edge and reaches the accumulator one period later, which leaves 5.97 ns of slack on the same library. The extra period of delay is negligible against a tracking bandwidth of 150 kHz or less. A flag registered beside Δ drops the difference formed at the edge where PHASE hands over to TRACK, because the last search step disturbs that period's window B.

At the slow corner (ss_100C_1v60) that half period was still 4.9 ns short once Δ was formed from the falling-edge register. The A phase is now copied to a rising-edge flop first, and Δ is formed and registered one period later, so no logic sits in a half-period path. The note on ctrl setup at the slow corner has the figures.
