# ctrl reference-loss detector aliasing

The first detector toggled a flop on every rising edge of clk and watched it from the div_out domain, setting ref_lost after eight div_out edges without a change. In the Icarus testbench with the ring scaled to half speed (a target beyond the slowest band), BAND tried band 8 at N = 12, where div_out ran near 18 MHz. The toggle then changed about three times per div_out period and was often seen unchanged, ref_lost rose with the reference running, and the sequencer restarted BAND on every edge without end.

A toggle can only be seen by a clock at least twice as fast. The detector now reads a 3-bit Gray count of reference periods, which a div_out at down to an eighth of the reference still sees move, and ref_lost is cleared after eight div_out periods that saw it move, not eight in a row. The testbench runs the same case to ERROR, and a stopped clk sets lol within 500 ns in TRACK.
