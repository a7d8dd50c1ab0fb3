* Bias point and ring starving current

* supply and blocks
Vdda vdda 0 {vdd}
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

.options method=trap
.control
set num_threads=1
save v(vbn) v(vbp) v(p2) v(vdda)
+ @m.xring.xmnb_p0.msky130_fd_pr__nfet_01v8[id] @m.xring.xmnb_n0.msky130_fd_pr__nfet_01v8[id]
+ @m.xring.xmnb_p1.msky130_fd_pr__nfet_01v8[id] @m.xring.xmnb_n1.msky130_fd_pr__nfet_01v8[id]
+ @m.xring.xmnb_p2.msky130_fd_pr__nfet_01v8[id] @m.xring.xmnb_n2.msky130_fd_pr__nfet_01v8[id]
+ @m.xring.xmnb_p3.msky130_fd_pr__nfet_01v8[id] @m.xring.xmnb_n3.msky130_fd_pr__nfet_01v8[id]
+ @m.xring.xmpb_p0.msky130_fd_pr__pfet_01v8[id] @m.xring.xmpb_n0.msky130_fd_pr__pfet_01v8[id]
+ @m.xring.xmpb_p1.msky130_fd_pr__pfet_01v8[id] @m.xring.xmpb_n1.msky130_fd_pr__pfet_01v8[id]
+ @m.xring.xmpb_p2.msky130_fd_pr__pfet_01v8[id] @m.xring.xmpb_n2.msky130_fd_pr__pfet_01v8[id]
+ @m.xring.xmpb_p3.msky130_fd_pr__pfet_01v8[id] @m.xring.xmpb_n3.msky130_fd_pr__pfet_01v8[id]
+ @vdda[i]

* run the ring free from the operating point, measure over eight periods after 20 ns
tran 20p 50n 0 20p
let starving_n = @m.xring.xmnb_p0.msky130_fd_pr__nfet_01v8[id] + @m.xring.xmnb_n0.msky130_fd_pr__nfet_01v8[id]
+ + @m.xring.xmnb_p1.msky130_fd_pr__nfet_01v8[id] + @m.xring.xmnb_n1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xring.xmnb_p2.msky130_fd_pr__nfet_01v8[id] + @m.xring.xmnb_n2.msky130_fd_pr__nfet_01v8[id]
+ + @m.xring.xmnb_p3.msky130_fd_pr__nfet_01v8[id] + @m.xring.xmnb_n3.msky130_fd_pr__nfet_01v8[id]
let starving_p = @m.xring.xmpb_p0.msky130_fd_pr__pfet_01v8[id] + @m.xring.xmpb_n0.msky130_fd_pr__pfet_01v8[id]
+ + @m.xring.xmpb_p1.msky130_fd_pr__pfet_01v8[id] + @m.xring.xmpb_n1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xring.xmpb_p2.msky130_fd_pr__pfet_01v8[id] + @m.xring.xmpb_n2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xring.xmpb_p3.msky130_fd_pr__pfet_01v8[id] + @m.xring.xmpb_n3.msky130_fd_pr__pfet_01v8[id]
let high = 0.9 * v(vdda)[0]
meas tran edge_first when v(p2)=$&high rise=1 td=20n
meas tran edge_last when v(p2)=$&high rise=9 td=20n
let from = edge_first
let to = edge_last
meas tran vbn_mean avg v(vbn) from=$&from to=$&to
meas tran vbp_mean avg v(vbp) from=$&from to=$&to
meas tran starving_n_mean avg starving_n from=$&from to=$&to
meas tran starving_p_mean avg starving_p from=$&from to=$&to
let frequency_mhz = 8 / (edge_last - edge_first) / 1e6
let vbn_v = vbn_mean
let vbp_v = vbp_mean
let starving_n_ua = starving_n_mean * 1e6
let starving_p_ua = starving_p_mean * 1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "starving_n_ua = $&starving_n_ua"
echo "starving_p_ua = $&starving_p_ua"
echo "ring_mhz = $&frequency_mhz"
.endc
.end
