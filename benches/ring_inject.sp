* Ring injection strength at 600 MHz, tt
.include ../build/dev/header_tt.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ring_core.spice
.include ../build/netlist/out_buffer.spice
.include ../build/netlist/pulse_gen.spice
.param vfine_level=1.02

* supplies and blocks
Vdda vdda 0 {vdd}
Xbias vdda 0 vbp vbn bias
Xring vdda 0 inj band3 band2 band1 band0 vfine vbp vbn p2 ring_core
Xbuffer vdda 0 p2 clk_out out_buffer
Cw_clk_out clk_out 0 50f
Xpulse vdda 0 ref inj_en pw2 pw1 pw0 inj clk pulse_gen
Cw_inj inj 0 10f

* band 2 with vfine set near 600 MHz
Vfine vfine 0 {vfine_level}
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 0

* widest pulse, one reference edge through the pad resistance
Vpw pw_drive 0 {vdd}
Rpw2 pw_drive pw2 1k
Rpw1 pw_drive pw1 1k
Rpw0 pw_drive pw0 1k
Ven en_drive 0 0
Ren en_drive inj_en 1k
Vref ref_drive 0 PULSE(0 {vdd} 10n 100p 100p 5n 40n)
Rref ref_drive ref 50

.ic v(xring.p0)={vdd} v(xring.n0)=0
.options method=trap

.control
set num_threads=1
* free-running run for the reference phase
tran 10p 18n
meas tran tfree when v(p2)=0.9 rise=1 from=15n
meas tran tprev when v(p2)=0.9 rise=1 from=13n
meas tran tlast when v(p2)=0.9 rise=2 from=13n
let period = tlast - tprev
set tfree_s = $&tfree
set period_s = $&period
echo "INJ period $period_s"

* injection at sixteen phases across one period
alter ven dc = 1.8
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let td = 10n + $k * $period_s / 16
  alter @vref[pulse] = [ 0 1.8 $&td 100p 100p 5n 40n ]
  tran 10p 18n
  meas tran tinj when v(p2)=0.9 rise=1 from=15n
  let d = ($tfree_s - tinj) / $period_s
  if d gt 0.5
    let d = d - 1
  end
  if d lt -0.5
    let d = d + 1
  end
  let phase = $k / 16
  echo "INJ phase $&phase advance $&d"
end
.endc
.end
