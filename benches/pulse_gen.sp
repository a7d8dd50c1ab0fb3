Gabilo pulse_gen testbench

* supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* reference, 50 MHz with 100 ps edges through 50 Ohm
Vref ref_src 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Rref ref_src ref 50

* pw code steps from 0 to 7 one reference period at a time, changing while ref is low
Vpw0 pw0_src 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)
Vpw1 pw1_src 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0)
Vpw2 pw2_src 0 PWL(0 0 75n 0 75.1n {vdd} 155n {vdd} 155.1n 0)
Rpw0 pw0_src pw0 1k
Rpw1 pw1_src pw1 1k
Rpw2 pw2_src pw2 1k

* injection enabled for eight periods, then held off for one
Ven inj_en_src 0 PWL(0 {vdd} 175n {vdd} 175.1n 0)
Ren inj_en_src inj_en 1k

Xdut vdda vss ref inj_en pw2 pw1 pw0 inj clk pulse_gen

* inj load: ring injection switch, divider hit flop and wire
XMinj ring_p0 inj ring_n0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vring_p0 ring_p0 0 0.9
Vring_n0 ring_n0 0 0.9
Chit_inj inj 0 5f
Cw_inj inj 0 20f

* clk load: logic clock tree input and wire
Cw_clk clk 0 50f

.control
set num_threads=1
option method=trap
tran 2p 185n

* measure the width at each code
let supply = mean(v(vdda))
let half = supply / 2
set suffix = _ps
let k = 0
while k < 8
  let start = 1.5e-9 + k * 20e-9
  let t_width = 0
  let t_end = 0
  meas tran t_width when v(inj)=$&half rise=1 td=$&start
  meas tran t_end when v(inj)=$&half fall=1 td=$&start
  set code = "$&k"

  * skip the figure when a measure failed, because a failed one keeps its old value
  if (t_width > start) & (t_end > t_width) & (t_end < start + 2e-9)
    let width_ps = (t_end - t_width) * 1e12
    echo pw$code$suffix = $&width_ps
  else
    echo Error: no inj pulse at pw code $code
  end
  let k = k + 1
end

* delays of the first edge, skipped when a measure failed
let t_ref = 0
let t_clk = 0
meas tran t_ref trig v(ref) val=$&half rise=1 targ v(inj) val=$&half rise=1
meas tran t_clk trig v(ref) val=$&half rise=1 targ v(clk) val=$&half rise=1
if (t_ref > 0) & (t_ref < 2e-9)
  let ref_inj_ps = t_ref * 1e12
  echo "ref_inj_ps = $&ref_inj_ps"
else
  echo Error: no inj pulse after the first ref edge
end
if (t_clk > 0) & (t_clk < 2e-9)
  let ref_clk_ps = t_clk * 1e12
  echo "ref_clk_ps = $&ref_clk_ps"
else
  echo Error: no clk edge after the first ref edge
end

* inj held low while inj_en is low
meas tran v_off max v(inj) from=178n to=185n
let inj_off_mv = v_off * 1e3
echo "inj_off_mv = $&inj_off_mv"

* supply power over the eight enabled periods
meas tran i_avg avg i(Vdda) from=2n to=162n
let power_uw = -i_avg * supply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
