# Phase step read a negative settling time

The first phase-step run of the fitted model at tt read a settling time of −0.55 ns, and an earlier run had stopped with "periods 19, 20 do not hold 12 output cycles" right at the step.

The reference reached the logic through an `adc_bridge` from a PWL source with 20 ps edges. The bridge reports a crossing only at the next time point of the analog solver, and with a largest step of 10 ps the logged reference edges moved by up to 5 ps from one period to the next. The injection and ctrl's clock followed them, so the model carried a reference jitter that no bench asked for, and the settling integral picked up ±5 ps on whole periods of edges after the step. The reference now has edges of 0.1 ps, and the logged reference periods agree to 1 fs.

The cycle check failed for another reason. In lock the model's output edges sat 40 ps after the reference edges, so the 50 ps step moved one edge from the period after the step into the period before it. Cycles are now counted between points half an output period away from the mean edge phase, and `measure.settling_time` takes its baseline period at its nominal length, so an edge beside the reference edge is neither lost nor counted twice. Both cases have tests with edges 20 ps after the reference edge.

After both changes the phase step at tt settles in 2.78 ns (model, tt).
