Gabilo dac testbench

* supplies
Vdda vdda 0 {vdd}
Vss vss 0 0

* code bits through 1 kOhm, PWL so that the step run can use them too
Vc7 c7_src 0 dc 0 pwl(0 0 1 0)
Vc6 c6_src 0 dc 0 pwl(0 0 1 0)
Vc5 c5_src 0 dc 0 pwl(0 0 1 0)
Vc4 c4_src 0 dc 0 pwl(0 0 1 0)
Vc3 c3_src 0 dc 0 pwl(0 0 1 0)
Vc2 c2_src 0 dc 0 pwl(0 0 1 0)
Vc1 c1_src 0 dc 0 pwl(0 0 1 0)
Vc0 c0_src 0 dc 0 pwl(0 0 1 0)
Rc7 c7_src c7 1k
Rc6 c6_src c6 1k
Rc5 c5_src c5 1k
Rc4 c4_src c4 1k
Rc3 c3_src c3 1k
Rc2 c2_src c2 1k
Rc1 c1_src c1 1k
Rc0 c0_src c0 1k

Xdut vdda vss c7 c6 c5 c4 c3 c2 c1 c0 vfine dac

* vfine load: fine branch gates of the ring
Cring_vfine vfine 0 100f

.control
set num_threads=1
option method=trap

* supply of this corner
op
let supply = v(vdda)
set supply = "$&supply"

* DC transfer at selected codes
set codes = ( 0 1 2 3 31 32 63 64 127 128 191 192 254 255 )
foreach code $codes
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let volts = level * $supply
    alter Vc$bit dc = $&volts
  end
  op
  let out = v(vfine)
  set vfine_$code = "$&out"
  if $code = 128
    let current = -i(Vdda)
    set current = "$&current"
  end
end
echo "vfine_0 = $vfine_0"
echo "vfine_255 = $vfine_255"

* largest DNL over the adjacent pairs that were run
let lsb = ($vfine_255 - $vfine_0) / 255
if lsb <= 0
  echo Error: vfine does not rise from code 0 to code 255
  let lsb = 1
end
let dnl = vector(7)
let dnl[0] = ($vfine_1 - $vfine_0) / lsb - 1
let dnl[1] = ($vfine_2 - $vfine_1) / lsb - 1
let dnl[2] = ($vfine_3 - $vfine_2) / lsb - 1
let dnl[3] = ($vfine_32 - $vfine_31) / lsb - 1
let dnl[4] = ($vfine_64 - $vfine_63) / lsb - 1
let dnl[5] = ($vfine_128 - $vfine_127) / lsb - 1
let dnl[6] = ($vfine_255 - $vfine_254) / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
echo "dnl_max_lsb = $&dnl_max_lsb"
let power_uw = $current * $supply * 1e6
echo "power_uw = $&power_uw"

* pole from a step of code 0 to 255 with 100 ps edges
alter Vc7 dc = 0
alter @Vc7[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc6 dc = 0
alter @Vc6[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc5 dc = 0
alter @Vc5[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc4 dc = 0
alter @Vc4[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc3 dc = 0
alter @Vc3[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc2 dc = 0
alter @Vc2[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc1 dc = 0
alter @Vc1[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
alter Vc0 dc = 0
alter @Vc0[pwl] = [ 0 0 100e-9 0 100.1e-9 $supply ]
tran 1n 2.5u
let final = $vfine_255
let start = $vfine_0
let target = start + 0.632 * (final - start)
let t_tau = 0
meas tran t_tau when v(vfine)=$&target rise=1
if (t_tau > 100.05e-9) & (final > start)
  let pole_khz = 1 / (2 * pi * (t_tau - 100.05e-9)) / 1e3
  echo "pole_khz = $&pole_khz"
else
  echo Error: no vfine step response
end
.endc
.end
