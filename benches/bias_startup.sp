* Bias and ring start-up

* copy A: vdda ramps from 0 V to vdd in 1 us, held off during the first run
Vdda vdda 0 pulse(0 {vdd} 1 1u 1u 1 2)
Xbias_a vdda 0 vbp vbn bias
Xring_a vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core
Xbuffer_a vdda 0 p2 clk_out out_buffer
Xdac_a vdda 0 c7 c6 c5 c4 c3 c2 c1 c0 vfine dac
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

* copy B: full supply, every pair latched with p_k = n_k
Vddb vddb 0 dc {vdd}
Xbias_b vddb 0 b_vbp b_vbn bias
Xring_b vddb 0 b_inj b_band3 b_band2 b_band1 b_band0 b_vfine b_vbp b_vbn b_p2 ring_core
Xbuffer_b vddb 0 b_p2 b_clk_out out_buffer
Xdac_b vddb 0 b_c7 b_c6 b_c5 b_c4 b_c3 b_c2 b_c1 b_c0 b_vfine dac
Cw_b_clk_out b_clk_out 0 50f
Cin_b_clk_out b_clk_out 0 10f
Rb_c7 vddb b_c7 1k
Rb_c6 low b_c6 1k
Rb_c5 low b_c5 1k
Rb_c4 low b_c4 1k
Rb_c3 low b_c3 1k
Rb_c2 low b_c2 1k
Rb_c1 low b_c1 1k
Rb_c0 low b_c0 1k
Rb_band3 low b_band3 1k
Rb_band2 low b_band2 1k
Rb_band1 vddb b_band1 1k
Rb_band0 low b_band0 1k
Rb_inj low b_inj 1k
.ic v(xring_b.p0)={vdd} v(xring_b.n0)={vdd} v(xring_b.p1)=0 v(xring_b.n1)=0
+ v(b_p2)={vdd} v(xring_b.n2)={vdd} v(xring_b.p3)=0 v(xring_b.n3)=0

.options method=trap
.control
set num_threads=1
foreach case 0 1

  * run the latched start with copy A unpowered, then the ramp with copy B unpowered
  if $case = 0
    tran 50p 120n 0 50p
    let supply = v(vddb)[0]
    set supply_level = "$&supply"
    let run_stop = 120e-9
    let scan_from = 0
    set probe = v(b_p2)
  else
    alter vddb dc = 0
    alter @vdda[pulse] = [ 0 $supply_level 0 1e-6 1e-6 1 2 ]
    tran 50p 4.6u 0 50p
    let run_stop = 4.6e-6
    let scan_from = 0.9e-6
    set probe = v(p2)
  end
  let high = 0.9 * $supply_level

  * take the final period from copy B, whose bias and DAC start settled, over its last 30 ns
  if $case = 0
    let final_from = run_stop - 30e-9
    meas tran final_first when $probe=$&high rise=1 td=$&final_from
    meas tran final_last when $probe=$&high rise=6 td=$&final_from
    let final_period = (final_last - final_first) / 5
    set final_level = "$&final_period"
  end
  let final_period = $final_level

  * scan the rising edges for ten cycles in a row within 1 % of the final period
  let k = 1
  let good = 0
  let found = 0
  let run_start = 0
  meas tran edge_first when $probe=$&high rise=1 td=$&scan_from
  let previous = edge_first
  while (found = 0) & (k < 3000) & (previous < run_stop - 3 * final_period)
    let k = k + 1
    meas tran edge_next when $probe=$&high rise=$&k td=$&scan_from
    if abs((edge_next - previous) / final_period - 1) < 0.01
      if good = 0
        let run_start = previous
      end
      let good = good + 1
    else
      let good = 0
    end
    if good = 10
      let found = 1
    end
    let previous = edge_next
  end

  * check that the ramp case still holds the final period after the filter bypass opens
  if $case = 1
    let end_from = run_stop - 30e-9
    meas tran end_first when $probe=$&high rise=1 td=$&end_from
    meas tran end_last when $probe=$&high rise=6 td=$&end_from
    let end_error = abs((end_last - end_first) / 5 / final_period - 1) * 100
    set end_level = "$&end_error"
    if end_error > 1
      echo "Error: the ramp case ends $&end_error % off the final period"
    end
  end

  * keep the case figure across plots, or stop with an error
  if found = 1
    let case_us = (run_start - scan_from) * 1e6
    set case_{$case} = "$&case_us"
  else
    echo "Error: case $case gave no ten cycles within 1 % of the final period"
  end
end

* figures, from t = 0 (latched) and from the supply at 90 % (ramp)
let latched_us = $case_0
let ramp_us = $case_1
let startup_us = ramp_us
if latched_us > ramp_us
  let startup_us = latched_us
end
echo "startup_latched_us = $&latched_us"
echo "startup_ramp_us = $&ramp_us"
echo "startup_us = $&startup_us"
let end_error_pct = $end_level
echo "startup_ramp_end_error_pct = $&end_error_pct"
.endc
.end
