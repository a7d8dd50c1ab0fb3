# Divider window delay

The first schematic decoded en as q0 xor q2 after the counter flops, with an AOI22 gate and an inverter driving the TDC. The divider testbench at tt, N = 12, measured 417 ps from the clk_out edge to en, which left nothing of the 500 ps budget at ss_hot once the output buffer is added. The delay was the sum of four stages, the flop, its output inverter, the complement inverter that fed the XNOR, and a slow XNOR node loaded by the en driver.

The decode now runs one cycle ahead. The XOR of the two flop inputs d0 and d2 (the next values of q0 and q2) is registered in its own TSPC flop, whose output inverter drives en. Window A is registered the same way (d0 and not d2) for the hit flop. Both signals keep the logic of the windows table exactly, because the flop holds the decode of the state that the counter flops hold. The same run then measured 144 ps at tt and 190 ps at ss_hot.
