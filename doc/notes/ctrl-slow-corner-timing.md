# ctrl setup at the slow corner

The first netlist with the calibration sequencer, read by OpenSTA with the ss_100C_1v60 library and no wire load (`flow/timing.tcl` after `flow/power.sh`), missed setup by 11.5 ns. Four paths were too long for one period:

| path | fix |
|---|---|
| frequency sum, count error, interpolation and the code decision | count error, clamped error, interpolation span and the chosen quarter each registered; a step is judged five edges after its window closes |
| captured Johnson state, count pick, Gray decode and the period count into the sum | each stage registered; a period's count reaches the sum four edges after it |
| falling-edge A register through both window differences (half a period) | the A phase is moved to a rising-edge flop and Δ is formed one period later |
| gear shift, six step adders and saturation into the accumulator | the scaled correction is registered, the steps are one multiple of s from a table, and a CTRL step is held one period |

The same run now gives 2.23 ns of setup slack at ss_100C_1v60, 3205 cells and 487 flops. The loop now acts on Δ four periods after its B registers are read, which is negligible against a track bandwidth of 7 kHz. The reset net is unbuffered in this netlist, so its recovery checks are left to the placed design.
