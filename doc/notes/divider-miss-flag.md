# Divider miss flag

The first flag clock used four inverters for the out_buffer in its replica, ahead of the three TSPC stages. The divider testbench at tt, N = 12 and 600 MHz, run on the development header, measured 439 ps from inj to the miss flop clock against 371 ps for the out_buffer (276 ps) plus the flop's clk_out to output delay (95 ps). Every flag reading was right, but the sample fell 67 ps late, so the worst margin was 307 ps (a late slip in lock state 1) against the quarter period of 417 ps.

Two of the four inverters were removed. The same run then measured 380 ps, 8 ps from the delay it copies, and a worst margin of 366 ps. Under `signoff sim`, which starts ngspice with its own settings file, the buffer delay is 262 ps instead of 276 ps (the cause was not traced), the replica 22.7 ps slow and the worst margin 352 ps at tt. The rest of the skew between the two sides comes from the output of the first-cycle flop, which rises about 40 ps sooner than it falls. Because the replica is started by the hit flop's local clock, the latch and two inverters ahead of it count as part of the replica.

## The flag sampled only the first cycle of window A

The first flag sampled state 1 alone, on the reasoning that a one-cycle early slip puts the injection in window A's second cycle and must read a miss. That reasoning was wrong. PHASE stops at the first hit and steps once more, and hit is sampled about 150 ps after inj through the delayed window, so whenever D exceeds that delay the injection can end in window A's second cycle in ring time. This happens in about (D − 150 ps)/T_out of lock-ins, 15 % at tt and 20 % at ss_hot at N = 12 (D = 406 and 519 ps). There the first-cycle flag read a miss every period, so TRACK cleared lock, set lol and reran PHASE, which ended in the same place, for ever. The correction still lies inside window A in state 2, so the TDC measures it and the lock is healthy. The logic bench models the flag on the whole of window A and shows lock holding in that case.

The first fix fed the miss master from the window A node of the hit flop and removed the first-cycle decode and its flop. Under `signoff sim` on the schematic (commit 8c26343), every flag reading was right at tt and ss_hot, with worst margins of 356.1 and 310.2 ps. The second master slowed the rising edge of window A by about 32 ps, however, so the hit margin in lock state 2 at N = 12 fell from 85.5 to 54.7 ps at tt and from 7.3 to −25.0 ps at ss_hot, where hit read 0 and hit_ok failed.

The first-cycle decode now takes d2 instead of d1, so its flop registers a copy of window A (q0 and not q2) with the same delay from clk_out, and the miss flop samples that copy. The hit flop keeps its former load. A slip that keeps the injection in states 1 and 2 reads no miss, and a slip to state 0 or 3 reads a miss, in both lock states, with the quarter-period margin less the replica error.

