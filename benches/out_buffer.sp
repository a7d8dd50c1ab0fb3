Gabilo out_buffer testbench

* supplies
Vdda vdda 0 {vdd}
Vss vss 0 0
Vdd_load vdd_load 0 {vdd}

* ring stand-in, 45 % duty with 150 ps edges through 1 kOhm, period set per run
Vin in_src 0 PULSE(0 {vdd} 1n 150p 150p 600p 1.667n)
Rin in_src in 1k

Xdut vdda vss in out out_buffer

* clk_out load: divider clock input (75 fF, charge into its current netlist), integrator clkbuf_4 and wire
Cdiv_clk out 0 75f
Xload out 0 0 vdd_load vdd_load load_x sky130_fd_sc_hd__clkbuf_4
Cload_x load_x 0 10f
Cw_clk_out out 0 50f

.control
set num_threads=1
option method=trap

* supply of this corner
op
let supply = v(vdda)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
set settle = 150e-9
set suffix = _pct

foreach mhz 400 500 600

  * set the period and the 45 % duty at the half-swing points
  let period = 1e-6 / $mhz
  let high = 0.45 * period - 150e-12
  let stop = $settle + 12 * period
  let maxstep = period / 200
  set period = "$&period"
  set high = "$&high"
  set stop = "$&stop"
  set maxstep = "$&maxstep"
  alter @Vin[pulse] = [ 0 $supply 1e-9 150e-12 150e-12 $high $period ]
  tran $maxstep $stop

  * duty of one settled cycle, skipped when a measure failed
  let t_rise = 0
  let t_fall = 0
  let t_next = 0
  meas tran t_rise when v(out)=$half rise=1 td=$settle
  set t_rise = "$&t_rise"
  meas tran t_fall when v(out)=$half fall=1 td=$t_rise
  meas tran t_next when v(out)=$half rise=2 td=$settle
  if (t_rise > $settle) & (t_fall > t_rise) & (t_next > t_fall)
    let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
    echo duty_$mhz$suffix = $&duty
  else
    echo Error: no settled out edges at $mhz MHz
  end
end

* delay and supply power at 600 MHz, last run
let t_in = 0
let t_out = 0
meas tran t_in when v(in)=$half rise=1 td=$settle
set t_in = "$&t_in"
meas tran t_out when v(out)=$half rise=1 td=$t_in
if (t_in > $settle) & (t_out > t_in)
  let delay_ps = (t_out - t_in) * 1e12
  echo "delay_ps = $&delay_ps"
else
  echo Error: no delay from in to out
end
let to = $settle + 10 * $period
set to = "$&to"
meas tran i_avg avg i(Vdda) from=$settle to=$to
let power_uw = -i_avg * $supply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
