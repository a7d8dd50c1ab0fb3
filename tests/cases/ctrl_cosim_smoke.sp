ctrl co-simulation smoke test through d_cosim and Icarus

* Clock and reset
vclk  vclk  0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst  vrst  0 pwl(0 0 35n 0 35.1n 1.8)
vhit  vhit  0 pwl(0 0 271n 0 271.1n 1.8)
vhigh vhigh 0 1.8
vlow  vlow  0 0

* Register writes BAND 5, FRAC 128, PULSE 3, CTRL 0x05, then a read of STATUS
* Writes take effect on the edges at 110, 150, 190 and 230 ns; STATUS is read in 372 to 390 ns.
vpsel    vpsel    0 pwl(0 0 72n 0 72.1n 1.8 232n 1.8 232.1n 0 352n 0 352.1n 1.8 392n 1.8 392.1n 0)
vpenable vpenable 0 pwl(0 0 92n 0 92.1n 1.8 112n 1.8 112.1n 0 132n 0 132.1n 1.8 152n 1.8 152.1n 0
+ 172n 0 172.1n 1.8 192n 1.8 192.1n 0 212n 0 212.1n 1.8 232n 1.8 232.1n 0 372n 0 372.1n 1.8 392n 1.8 392.1n 0)
vpwrite  vpwrite  0 pwl(0 0 72n 0 72.1n 1.8 232n 1.8 232.1n 0)
vpaddr3  vpaddr3  0 pwl(0 0 352n 0 352.1n 1.8 392n 1.8 392.1n 0)
vpaddr2  vpaddr2  0 pwl(0 0 72n 0 72.1n 1.8 152n 1.8 152.1n 0)
vpaddr1  vpaddr1  0 pwl(0 0 112n 0 112.1n 1.8 192n 1.8 192.1n 0)
vpaddr0  vpaddr0  0 pwl(0 0 72n 0 72.1n 1.8 152n 1.8 152.1n 0)
vpwdata7 vpwdata7 0 pwl(0 0 112n 0 112.1n 1.8 152n 1.8 152.1n 0)
vpwdata2 vpwdata2 0 pwl(0 0 72n 0 72.1n 1.8 112n 1.8 112.1n 0 192n 0 192.1n 1.8 232n 1.8 232.1n 0)
vpwdata1 vpwdata1 0 pwl(0 0 152n 0 152.1n 1.8 192n 1.8 192.1n 0)
vpwdata0 vpwdata0 0 pwl(0 0 72n 0 72.1n 1.8 112n 1.8 112.1n 0 152n 0 152.1n 1.8 232n 1.8 232.1n 0)

* Analog to digital with small delays
ain [vclk vrst vhit vhigh vlow vpsel vpenable vpwrite vpaddr3 vpaddr2 vpaddr1 vpaddr0
+ vpwdata7 vpwdata2 vpwdata1 vpwdata0]
+ [clk rst_n hit hi lo psel penable pwrite paddr3 paddr2 paddr1 paddr0 pwdata7 pwdata2 pwdata1 pwdata0]
+ bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* ctrl with the TDC registers, miss, div_out and div_state held low
acosim [clk rst_n
+ lo lo lo lo  lo lo lo lo lo  lo lo lo lo  lo lo lo lo lo
+ hit lo lo  lo lo lo lo lo lo
+ psel penable pwrite paddr3 paddr2 paddr1 paddr0
+ pwdata7 lo lo lo lo pwdata2 pwdata1 pwdata0]
+ [band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ pw2 pw1 pw0 inj_en nsel1 nsel0 step div_rst sc3 sc2 sc1 sc0 lock lol err
+ fsm3 fsm2 fsm1 fsm0 delta7 delta6 delta5 delta4 delta3 delta2 delta1 delta0
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 pslverr]
+ ctrl_logic
* The test writes the path of the logic it compiled in place of CTRL_VVP.
.model ctrl_logic d_cosim simulation="ivlng" delay=10p queue_size=1024
+ sim_args=["CTRL_VVP"]

* Digital to analog for the checks
aout [fsm3 fsm2 fsm1 fsm0 step lock inj_en div_rst lol err pw0 nsel1 code7 code0 band0
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0 pslverr]
+ [afsm3 afsm2 afsm1 afsm0 astep alock ainj_en adiv_rst alol aerr apw0 ansel1 acode7 acode0 aband0
+ ard7 ard6 ard5 ard4 ard3 ard2 ard1 ard0 apslverr]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 440n
let fsm = (8*v(afsm3) + 4*v(afsm2) + 2*v(afsm1) + v(afsm0))/1.8
let rd = (128*v(ard7) + 64*v(ard6) + 32*v(ard5) + 16*v(ard4) + 8*v(ard3) + 4*v(ard2) + 2*v(ard1) + v(ard0))/1.8
meas tran fsm_reset   find fsm at=80n
meas tran fsm_bias    find fsm at=100n
meas tran fsm_preset  find fsm at=240n
meas tran fsm_phase   find fsm at=265n
meas tran fsm_track   find fsm at=310n
meas tran fsm_end     find fsm at=435n
meas tran divrst_reset find v(adiv_rst) at=80n
meas tran divrst_run  find v(adiv_rst) at=100n
meas tran injen_reset find v(ainj_en) at=80n
meas tran injen_track find v(ainj_en) at=435n
meas tran step_first  find v(astep) at=265n
meas tran step_gap    find v(astep) at=275n
meas tran step_extra  find v(astep) at=285n
meas tran step_track  find v(astep) at=305n
meas tran lock_phase  find v(alock) at=285n
meas tran lock_track  find v(alock) at=435n
meas tran lol_end     find v(alol) at=435n
meas tran err_end     find v(aerr) at=435n
meas tran pw0_track   find v(apw0) at=435n
meas tran code7_track find v(acode7) at=435n
meas tran code0_even  find v(acode0) at=395n
meas tran code0_odd   find v(acode0) at=415n
meas tran band0_track find v(aband0) at=435n
meas tran nsel1_track find v(ansel1) at=435n
meas tran status_read find rd at=380n
meas tran rd_idle     find rd at=400n
meas tran slverr_end  find v(apslverr) at=380n
meas tran step_rise1  when v(astep)=0.9 rise=1
meas tran step_rise2  when v(astep)=0.9 rise=2
meas tran step_fall2  when v(astep)=0.9 fall=2
meas tran step_rise3  when v(astep)=0.9 rise=3
.endc
.end
