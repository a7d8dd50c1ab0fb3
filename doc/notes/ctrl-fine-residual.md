# ctrl FINE residual after the code search

The first FINE ran a successive approximation on the 8 code bits and a ninth step at half an LSB, each step keeping its bit while the ring ran slow. In the Icarus testbench at N = 12 (ring model 1.44 fine ratio, 16-period RC) the target lay at code 102.9. The count at code 103 over 128 periods read exactly 128 N, which the search took as fast, so bit 0 and the half step were both dropped. FINE ended at code 102.0, 0.2 % slow, its 256-period residual read 4 cycles short of 3072 and the sequencer restarted from BAND with the same result. Keeping a bit on an equal count instead moved the fault to N = 8, where the target lay at 143.x and the search ended at 144 with both neighbours counted fast.

One count over 128 periods is 0.3 LSB at N = 12 and 0.45 LSB at N = 8, so a search alone cannot settle the last bit. FINE now keeps a bit unless the count is high, then counts the result and its neighbour for 128 periods each (the next code up, or the next code down when the result already runs fast) and interpolates between the two counts to a quarter LSB through the accumulator fraction. In the same bench FINE now ends at 102.77 (−0.007 %) at N = 12 and passes its residual first time at N = 8. A cold start to lock takes 64 us there, longer than the plan's 51 us, because of the two interpolation counts and the 256-period residual.
