* Bias and ring start-up

* vdda at vdd from t = 0 (latched case) or ramping from 0 V in 1 us (ramp case)
.param latched=1
Vdda vdda 0 pwl(0 {latched*vdd} 1u {vdd})
Xbias vdda 0 vbp vbn bias
Xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core
Xbuffer vdda 0 p2 clk_out out_buffer
Xdac vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac
* clk_out load, 50 fF of wire and an estimated 10 fF of divider and clock sink inputs
Cw_clk_out clk_out 0 50f
Cin_clk_out clk_out 0 10f

* band 2 and code 128 from the logic's drivers, inj held low
Rc7 vdda c7 1k
Rc6 low c6 1k
Rc5 low c5 1k
Rc4 low c4 1k
Rc3 low c3 1k
Rc2 low c2 1k
Rc1 low c1 1k
Rc0 low c0 1k
Rband3 low band3 1k
Rband2 low band2 1k
Rband1 vdda band1 1k
Rband0 low band0 1k
Rinj low inj 1k
Vlow low 0 0

* every pair latched with p_k = n_k in the latched case; in the ramp case these are the 0 V of the unpowered ring
.ic v(xring.p0)={latched*vdd} v(xring.n0)={latched*vdd} v(xring.p1)=0 v(xring.n1)=0
+ v(p2)={latched*vdd} v(xring.n2)={latched*vdd} v(xring.p3)=0 v(xring.n3)=0
* The bias timer starts discharged in both cases, as at power-up, so that the bypass holds the bias lines on their
* diodes while the latched ring breaks out; from its operating point the filters would keep the kick of the break-out.
.ic v(xbias.timer)=0

.options method=trap klu
.save v(p2) v(vdda) v(xbias.bypass)
.control
set num_threads=1
foreach case 0 1

  * run the latched start, then the ramp from a fresh netlist with everything at 0 V
  if $case = 0
    tran 50p 120n 0 50p
    let supply = v(vdda)[0]
    set supply_level = "$&supply"
    let run_stop = 120e-9
    let scan_from = 0
  else
    alterparam latched = 0
    reset
    let open_level = 0.1 * $supply_level
    set open_value = "$&open_level"

    * pause when the timer opens the filter bypass, then run on to 0.3 us past it and at least to 3 us
    stop when time > 1e-6 when v(xbias.bypass) < $open_value
    tran 50p 6u 0 50p
    let open_time = time[length(time) - 1]
    delete all
    let run_stop = open_time + 0.3e-6
    if run_stop < 3e-6
      let run_stop = 3e-6
    end
    set stop_value = "$&run_stop"
    stop when time > $stop_value
    resume
    let run_stop = time[length(time) - 1]
    let scan_from = 0.9e-6
  end
  let high = 0.9 * $supply_level

  * take the final period from the latched case over its last 30 ns
  if $case = 0
    let final_from = run_stop - 30e-9
    meas tran final_first when v(p2)=$&high rise=1 td=$&final_from
    meas tran final_last when v(p2)=$&high rise=6 td=$&final_from
    let final_period = (final_last - final_first) / 5
    set final_level = "$&final_period"
  end
  let final_period = $final_level

  * scan every rising edge to the end of the run for the last ten cycles in a row that enter 1 % of the final period and stay there
  let good = 0
  let run_start = 0
  let edges = 1
  meas tran edge_first when v(p2)=$&high rise=1 td=$&scan_from
  let previous = edge_first
  while previous < run_stop - 1.5 * final_period
    let next_from = previous + 0.25 * final_period
    meas tran edge_next when v(p2)=$&high rise=1 td=$&next_from
    if edge_next <= previous
      echo "Error: case $case has no rising edge after $&previous s"
      break
    end
    let edges = edges + 1
    if abs((edge_next - previous) / final_period - 1) < 0.01
      if good = 0
        let run_start = previous
      end
      let good = good + 1
    else
      let good = 0
    end
    let previous = edge_next
  end

  * check that the ramp case runs well past the filter bypass opening and still holds the final period at its end
  let passed = 1
  if good < 10
    echo "Error: case $case does not end in ten cycles within 1 % of the final period"
    let passed = 0
  end
  if $case = 1
    meas tran bypass_open when v(xbias.bypass)=$open_value fall=1 td=0.9e-6
    let open_us = bypass_open * 1e6
    set open_us_value = "$&open_us"
    if bypass_open > run_stop - 0.25e-6
      echo "Error: the filter bypass opens at $&open_us us, less than 0.25 us before the end of the run"
      let passed = 0
    end
    let end_from = run_stop - 30e-9
    meas tran end_first when v(p2)=$&high rise=1 td=$&end_from
    meas tran end_last when v(p2)=$&high rise=6 td=$&end_from
    let end_error = abs((end_last - end_first) / 5 / final_period - 1) * 100
    set end_level = "$&end_error"
    let run_us = run_stop * 1e6
    set run_value = "$&run_us"
    if end_error > 1
      echo "Error: the ramp case ends $&end_error % off the final period"
      let passed = 0
    end
  end

  * measure the first edge of the settled cycles, or measure past the end of the run so that a failed case voids the run
  echo "case $case: $&edges rising edges, the last $&good within 1 % of the final period"
  let settle_from = run_start - 0.25 * final_period
  if settle_from < 0
    let settle_from = 0
  end
  if passed = 0
    let settle_from = 2 * run_stop
  end
  meas tran settle_edge when v(p2)=$&high rise=1 td=$&settle_from
  let case_us = (settle_edge - scan_from) * 1e6
  set case_{$case} = "$&case_us"
end

* figures, from t = 0 (latched) and from the supply at 90 % (ramp)
let latched_us = $case_0
let ramp_us = $case_1
let startup_us = ramp_us
if latched_us > ramp_us
  let startup_us = latched_us
end
let final_ps = $final_level * 1e12
let bypass_us = $open_us_value
let end_error_pct = $end_level
echo "startup_latched_us = $&latched_us"
echo "startup_ramp_us = $&ramp_us"
echo "startup_us = $&startup_us"
echo "startup_final_period_ps = $&final_ps"
let run_us = $run_value
echo "startup_bypass_open_us = $&bypass_us"
echo "startup_ramp_run_us = $&run_us"
echo "startup_ramp_end_error_pct = $&end_error_pct"

* report the CPU time of both cases, one thread
rusage time
.endc
.end
