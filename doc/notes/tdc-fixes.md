# TDC design fixes

The first GRO used input devices 0.5 um long. Its stage delay came out near 330 ps at tt (a 3.3 ns period) instead of 100 ps, because the series gate switch already halves the drive of each stage. The input pair was shortened to 0.16 um, which gives a 1.01 ns period at tt.

The first strobe delay line used inverters 1 um long. The strobe then opened 1.23 ns and closed 2.24 ns after en fell at tt, past the change of sel one output cycle (1.67 ns) after the close, so the other register could be written with the same values. The delay inverters were shortened to 0.8 um and the width-setting pair to 0.3 um.

The first ripple counter used minimum inverters and a local clock inverter in every bit. A carry through all four bits then took 830 ps at tt and 1.18 ns at ss_hot, which was later than the register strobe (470 ps at tt), so a window that closed just after a falling g4 could latch a count still in flight. Widening the inverters alone did not help, because the strong feedback now fought the carry. Each bit now takes the lower bit's output as its clock complement, has a weak keeper on its slave node, and drives the carry through a wider inverter, which brings the carry to 595 ps at tt and 778 ps at ss_hot. The strobe was also moved later, to 824 ps after the close at tt and 1110 ps at ss_hot, and still closes 273 ps before sel may change at ss_hot.
