# Divider miss flag

The first flag clock used four inverters for the out_buffer in its replica, ahead of the three TSPC stages. The divider testbench at tt, N = 12 and 600 MHz, run on the development header, measured 439 ps from inj to the miss flop clock against 371 ps for the out_buffer (276 ps) plus the flop's clk_out to output delay (95 ps). Every flag reading was right, but the sample fell 67 ps late, so the worst margin was 307 ps (a late slip in lock state 1) against the quarter period of 417 ps.

Two of the four inverters were removed. The same run then measured 380 ps, 8 ps from the delay it copies, and a worst margin of 366 ps. Under `signoff sim`, which starts ngspice with its own settings file, the buffer delay is 262 ps instead of 276 ps (the cause was not traced), the replica 22.7 ps slow and the worst margin 352 ps at tt. The rest of the skew between the two sides comes from the output of the first-cycle flop, which rises about 40 ps sooner than it falls. Because the replica is started by the hit flop's local clock, the latch and two inverters ahead of it count as part of the replica.

Sampling the whole of window A, as hit does, was rejected before the first run. Window A is two cycles long, so after a one-cycle early slip the injection falls in its second cycle and such a flag would still read open. The flag therefore samples the first cycle only.
