# Divider self-correction

The usual correction for a Johnson counter, q0 taking not q(m−1) and (q0 or not q(m−2)), was checked on a Python model of the six flops from every one of the 64 start states. It corrects modulus 8 and 10, but at modulus 12 an illegal loop is left that never reaches the legal sequence. A single gating term cannot break every illegal loop of a six-flop ring.

The feedback now uses two fixed taps: next q0 is not (q(m−1) or (not q0 and (q2 or q3))). It leaves the legal sequence unchanged at every modulus, and the longest recovery is 7, 7 and 14 cycles at N = 8, 10 and 12, inside the 2N limit. The taps do not move with the modulus, so no second multiplexer is needed. The divider testbench starts from q0..q5 = 100101 (the worst start at N = 12) and measured 14 cycles at N = 12 and 7 at N = 8 on transistors.
