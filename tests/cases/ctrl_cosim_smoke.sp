ctrl co-simulation smoke test through d_cosim and Icarus

* Stimuli
vclk  vclk  0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst  vrst  0 pwl(0 0 35n 0 35.1n 1.8)
vhit  vhit  0 pwl(0 0 131n 0 131.1n 1.8)
vhigh vhigh 0 1.8
vlow  vlow  0 0

* Analog to digital with small delays
ain [vclk vrst vhit vhigh vlow] [clk rst_n hit hi lo] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* ctrl with N = 10, band 5, code 128, fraction 512, pw 3, acquire shift 6, track shift 10
acosim [clk rst_n
+ lo lo lo lo  lo lo lo lo lo  lo lo lo lo  lo lo lo lo lo
+ hit lo  lo lo lo lo lo lo
+ lo hi  lo hi hi  hi  lo hi lo hi
+ hi lo lo lo lo lo lo lo  hi lo lo lo lo lo lo lo lo lo
+ lo hi hi lo  hi lo hi lo  lo]
+ [band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ pw2 pw1 pw0 inj_en nsel1 nsel0 step div_rst lock lol err
+ fsm3 fsm2 fsm1 fsm0 delta7 delta6 delta5 delta4 delta3 delta2 delta1 delta0]
+ ctrl_logic
* The test writes the path of the logic it compiled in place of CTRL_VVP.
.model ctrl_logic d_cosim simulation="ivlng" delay=10p queue_size=1024
+ sim_args=["CTRL_VVP"]

* Digital to analog for the checks
aout [fsm3 fsm2 fsm1 fsm0 step lock inj_en div_rst lol err pw0 nsel0 code7 code0 band0]
+ [afsm3 afsm2 afsm1 afsm0 astep alock ainj_en adiv_rst alol aerr apw0 ansel0 acode7 acode0 aband0]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 300n
let fsm = (8*v(afsm3) + 4*v(afsm2) + 2*v(afsm1) + v(afsm0))/1.8
meas tran fsm_reset   find fsm at=80n
meas tran fsm_preset  find fsm at=100n
meas tran fsm_phase   find fsm at=125n
meas tran fsm_track   find fsm at=170n
meas tran fsm_end     find fsm at=295n
meas tran divrst_reset find v(adiv_rst) at=80n
meas tran divrst_run  find v(adiv_rst) at=100n
meas tran injen_reset find v(ainj_en) at=80n
meas tran injen_track find v(ainj_en) at=295n
meas tran step_first  find v(astep) at=125n
meas tran step_gap    find v(astep) at=135n
meas tran step_extra  find v(astep) at=145n
meas tran step_track  find v(astep) at=165n
meas tran lock_phase  find v(alock) at=145n
meas tran lock_track  find v(alock) at=295n
meas tran lol_end     find v(alol) at=295n
meas tran err_end     find v(aerr) at=295n
meas tran code7_track find v(acode7) at=295n
meas tran code0_even  find v(acode0) at=255n
meas tran code0_odd   find v(acode0) at=275n
meas tran band0_track find v(aband0) at=295n
meas tran nsel0_track find v(ansel0) at=295n
meas tran step_rise1  when v(astep)=0.9 rise=1
meas tran step_rise2  when v(astep)=0.9 rise=2
meas tran step_fall2  when v(astep)=0.9 fall=2
meas tran step_rise3  when v(astep)=0.9 rise=3
.endc
.end
