# ctrl logic

ctrl (`rtl/ctrl.sv`) is synthesisable SystemVerilog clocked by clk at 50 MHz, with its frequency counter and reference-loss detector in the div_out domain. It holds the register block, the CDS difference, the accumulator, the delta-sigma modulator, the gears, the GRO scramble, the frequency counter and the whole sequencer. The ports, the register map, the parameters and the states are in the ctrl section of the Gabilo blocks and ports document.

## Reset

rst_n clears every flop at once and is released through a two-flop synchroniser on the rising edge of clk, and through another on the rising edge of div_out for the div_out domain. div_rst is high during reset and falls at the first rising edge after the synchronised release, which is also the edge where the sequencer leaves RESET. A good RATIO write raises div_rst again for one period, at the edge where nsel changes.

## Window difference

The A registers (cnt_a, ph_a) are read on the falling edge of clk and the B registers on the rising edge. Each is turned into a GRO phase Φ = 10·count + state, where state comes from the stage table of the TDC in the Gabilo blocks and ports document, with ph[i] taken from stage g(i). The A phase is copied to a rising-edge flop, and one period after the B read the logic forms a = Φ_A − Φ_B(previous) and b = Φ_B − Φ_A, both modulo 160, and Δ = a − b. The delta port shows Δ saturated to −128 and 127.

A stage code that is not in the table is read as the state whose code is the fewest bits away. Where two states are equally near, the earlier one in running order is taken (state 9 counts as earlier than state 0). The codes 00000 and 11111, two bits from five states each, read as states 0 and 1.

## Accumulator and modulator

The accumulator holds 8 integer and 10 fraction bits and saturates at 0 and at 255 + 1023/1024. In TRACK and ACQUIRE it takes acc − Δ·2^−shift once per period, with the shift from GEAR (values above 10 act as 10). Δ reaches the accumulator two periods after it is formed, and a Δ whose windows did not both fall in TRACK or ACQUIRE is dropped. A slow ring gives a negative Δ, so the code rises. A CTRL write with step_up or step_down adds or takes the CHECK step s (in 1/16 LSB) once, one period after the write. CHECK moves the accumulator by +s, −2s and +s through the same adder. In RESET, BIAS, IDLE, FREERUN and PRESET the accumulator is loaded from {CODE, FRAC} every period, and in BAND and FINE from the trial code.

A first-order error-feedback modulator adds the 10 fraction bits of its last sum to the accumulator every period and puts the integer part on code, held at 255 when the sum overflows. Over 1024 periods the code averages exactly the accumulator value. While the state follows the registers the modulator reads {CODE, FRAC} directly, so code follows a CODE write one period later.

## CHECK step

CHECK moves the accumulator by +s and then −s around the point that FINE left, and the ring must stay injection-locked at both levels with room to spare. Each level is therefore kept within a third of the lock range that the injection bench measures at that N and corner. One LSB moves the ring furthest at ff_cold, where it takes 0.73 of the lock range at N = 12, so the CHECK register resets to s = 6 (6/16 LSB). One value serves every corner and N. The next step up, 7/16 LSB, would take 0.32 of the lock range at ff_cold by the model bench's lock range and more than a third by the injection bench's, which reads about 5 % lower (0.820 against 0.869 % at ss_hot).

| corner | N | gain (% per LSB) | lock range (%) | level of 6/16 LSB (%) | share of the lock range |
|---|---|---|---|---|---|
| tt | 8 | 0.457 | 1.29 | 0.171 | 0.13 |
| tt | 10 | 0.424 | 1.07 | 0.159 | 0.15 |
| tt | 12 | 0.422 | 0.90 | 0.158 | 0.18 |
| ss_hot | 8 | 0.253 | 1.21 | 0.095 | 0.08 |
| ss_hot | 10 | 0.280 | 1.02 | 0.105 | 0.10 |
| ss_hot | 12 | 0.193 | 0.82 | 0.072 | 0.09 |
| ff_cold | 8 | 0.581 | 1.31 | 0.218 | 0.17 |
| ff_cold | 10 | 0.610 | 1.02 | 0.229 | 0.22 |
| ff_cold | 12 | 0.70 | 0.956 | 0.263 | 0.27 |

The gains come from two free-running tuning runs 8 codes apart around the code that holds N × 50 MHz, with the model bench's tuning deck on the header and schematic netlists of each corner's model bench run, outside signoff. At ff_cold and N = 12 that run gives 0.575 % per LSB, and the table takes the 0.70 % that the loop bench measured at its balanced preset instead, because it is larger. The model bench's fitted curve gives 0.43, 0.41 and 0.43 % at tt and 0.24, 0.25 and 0.22 % at ss_hot at N = 8, 10 and 12, close to the runs. The lock ranges at tt and ss_hot are the injection bench's (`signoff sim signoff/gabilo.toml injection`, schematic; tt from the ring's own run at 0d83176). At ff_cold the injection bench did not finish on this ring, because the operating point of its second search run failed and its transient operating point ran for more than 20 minutes. N = 12 there takes the model bench's lock range, and N = 8 and 10 take the injection bench's figures on the previous ring, which the present ring exceeded at tt.

CHECK_GAIN stays at 4 (0.25 quanta per LSB). One LSB adds 20 ns × gain of correction to window A each period, which at N = 12 is 0.76, 0.26 and 1.34 to 1.63 quanta at tt, ss_hot and ff_cold for T_g of 1115, 1479 and 858 ps. Half of the predicted size therefore lies below the smallest figure by a factor of 2.1. The threshold s × CHECK_GAIN scales with s, so nothing else changes, and at s = 6 a working window is expected to sum to about 145, 50 and 260 to 310 against the 24 needed, with a positive sign. In the logic bench, whose ring follows the tt shape at 0.30 % per LSB, the 13 CHECKs with a working window read 72 to 178 against 24, and the two cases with a window that misses the injection read −20 to 9 over four CHECKs, each refused.

The smaller step costs margin against count noise, because the GRO scramble makes the quantisation of each window nearly independent and the summed difference carries 16 to 20 quanta rms whatever s is. This is an estimate from a Monte Carlo model of the quantised counts with 16 random speed levels 0.3 % apart (10 000 CHECKs a point, no circuit). At s = 16 the threshold of 64 lies more than three standard deviations out. At s = 6 it lies 1.2 to 1.5 out, so about 7 to 11 % of CHECKs on a window that misses the injection pass. At ss_hot a working window is refused in 0.5 % of CHECKs at N = 8 and 8.6 % at N = 12, and each refusal reruns PHASE and CHECK (about 12.5 us), while two in a row restart from BAND, which passes the 100 us lock time.

The model bench's cold start, which runs ctrl from its reset values at N = 12 (`signoff sim signoff/gabilo.toml model`, schematic fit), locks in 64.21, 64.37 and 64.35 us at tt, ss_hot and ff_cold with the 6/16 LSB step, as it did with 1 LSB, and CHECK passes at its first run at each corner (620 periods from entry to ACQUIRE). One cold start a corner does not measure the refusal rates above.

A step that follows the tuning gain would restore the margin at the slow corners. FINE already counts the two codes around its result for 128 periods each, and their difference d is 128 N times the gain per LSB, so s = 66/(d + 1) keeps each level within a third of the lock range at every corner and N (about 16 at ss_hot, 8 at tt and 5 to 6 at ff_cold at N = 12). This is not built.

## Co-simulation wrapper

`rtl/ctrl_cosim.sv` wraps ctrl for the ngspice `d_cosim` model with Icarus. You compile it with `make ctrl` (`iverilog -g2012 -o build/ctrl.vvp rtl/ctrl_cosim.sv rtl/ctrl.sv`) and load it, in a deck that ngspice runs from the repository root, with

```
.model ctrl_logic d_cosim simulation="ivlng" delay=10p queue_size=1024
+ sim_args=["build/ctrl.vvp"]
```

The path is read from the folder that ngspice runs in. A deck run elsewhere must name the compiled file from there, which is why the smoke deck holds a placeholder (CTRL_VVP) that its test replaces with the file it compiled.

The Icarus bridge holds each Verilog port in one 32-bit word, so the 44 inputs and 48 outputs are split over ports din_0, din_1 and dout_0, dout_1. The XSPICE lists run through these ports in order, most significant bit first, and read as one vector din[43:0] and one vector dout[47:0]. A deck therefore lists the nodes in the order below, which is the order of ctrl's ports.

| list position | din bits | port bits | signal |
|---|---|---|---|
| 0 | 43 | din_0[28] | clk |
| 1 | 42 | din_0[27] | rst_n |
| 2 to 5 | 41 to 38 | din_0[26:23] | cnt_a[3:0] |
| 6 to 10 | 37 to 33 | din_0[22:18] | ph_a[4:0] |
| 11 to 14 | 32 to 29 | din_0[17:14] | cnt_b[3:0] |
| 15 to 19 | 28 to 24 | din_0[13:9] | ph_b[4:0] |
| 20 | 23 | din_0[8] | hit |
| 21 | 22 | din_0[7] | miss |
| 22 | 21 | din_0[6] | div_out |
| 23 to 28 | 20 to 15 | din_0[5:0] | div_state[5:0] |
| 29 | 14 | din_1[14] | psel |
| 30 | 13 | din_1[13] | penable |
| 31 | 12 | din_1[12] | pwrite |
| 32 to 35 | 11 to 8 | din_1[11:8] | paddr[3:0] |
| 36 to 43 | 7 to 0 | din_1[7:0] | pwdata[7:0] |

| list position | dout bits | port bits | signal |
|---|---|---|---|
| 0 to 3 | 47 to 44 | dout_0[26:23] | band[3:0] |
| 4 to 11 | 43 to 36 | dout_0[22:15] | code[7:0] |
| 12 to 14 | 35 to 33 | dout_0[14:12] | pw[2:0] |
| 15 | 32 | dout_0[11] | inj_en |
| 16 to 17 | 31 to 30 | dout_0[10:9] | nsel[1:0] |
| 18 | 29 | dout_0[8] | step |
| 19 | 28 | dout_0[7] | div_rst |
| 20 to 23 | 27 to 24 | dout_0[6:3] | scramble[3:0] |
| 24 | 23 | dout_0[2] | lock |
| 25 | 22 | dout_0[1] | lol |
| 26 | 21 | dout_0[0] | err |
| 27 to 30 | 20 to 17 | dout_1[20:17] | fsm[3:0] |
| 31 to 38 | 16 to 9 | dout_1[16:9] | delta[7:0] |
| 39 to 46 | 8 to 1 | dout_1[8:1] | prdata[7:0] |
| 47 | 0 | dout_1[0] | pslverr |

Every bus in the table is listed most significant bit first, so cnt_a[3] is at list position 2. The inputs go through `adc_bridge` and the outputs through `dac_bridge`. Set their delays and the `d_cosim` delay explicitly, because all three default to 1 ns. `queue_size` is set to 1024, well above the input count.

A register write in a deck is a setup cycle and an access cycle: raise psel, pwrite, paddr and pwdata a few ns after a rising edge of clk, raise penable a few ns after the next one, and drop psel and penable a few ns after the edge that ends the access cycle. The smoke deck (`tests/cases/ctrl_cosim_smoke.sp`) writes four registers back to back this way and reads STATUS.

## Checks

| check | command | result |
|---|---|---|
| Icarus testbench (`rtl/ctrl_tb.sv`) | `build/venv/bin/python -m pytest tests/test_ctrl.py` | PASS, 27957 checks |
| d_cosim smoke deck (`tests/cases/ctrl_cosim_smoke.sp`) | same | RESET, BIAS, PRESET, PHASE, TRACK with two steps, STATUS read 0x71 |
| reset test (`rtl/reset_tb.sv`) | same | unknown_outputs = 0; 1 with the planted fault `tests/faults/ctrl_lol_no_reset.patch` |
| planted fault `tests/faults/ctrl_delta_sign.patch` (Δ taken as B − A) | same | the testbench fails, first on "slow ring raises the accumulator" |
| synthesis (`flow/synth.tcl`) | `bash flow/power.sh build/ctrl_flow` | 3236 cells, 488 flops, 29221 um² |
| power (`flow/power.tcl`) | same | 1.28 mW at tt, 50 MHz, activity 0.1 |
| setup at ss_100C_1v60 (`flow/timing.tcl`) | `CTRL_OUT=build/ctrl_flow sta -no_init -exit flow/timing.tcl` | 2.89 ns slack, no wire load, no derate |

The testbench checks the outputs for unknown values on every falling edge, the register defaults, refusals and regerr, the divider reset on a good RATIO write, IDLE and FREERUN, the BIAS wait, the scramble level counts over 511 periods, PRESET loading, the phase search from every divider state at N = 8, 10 and 12 with its step count, the ERROR exit with hit stuck at 0 and at 1, Δ for known window pairs and for two invalid stage codes, the sign and size of the update in both gears, saturation and lol at both rails, the modulator average over 1024 periods, the CTRL code step and the miss rule. Its divider model lengthens window B in a period with a step, so a Δ from the last search step would show up as a moved accumulator. Its TDC model carries the part of a quantum that window A leaves into the next window, as the GRO carries its phase, so a CHECK level below one LSB still moves the mean Δ.

For the new pieces it runs the frequency counter with the divider's wrap from 0.5 ns before to 0.5 ns after the reference edge and div_out 0.5 ns behind the state (every period counts N, while the rising-edge count alone misreads 200 of 440 periods), the count check in TRACK against a free-running ring, a stopped reference in TRACK, cold starts from reset to lock at N = 12 and 10 around a ring model (16 bands, fine ratio 1.44, 16-period RC) with both CHECK levels checked at 6/16 LSB from FINE's result, a CHECK without a response at N = 8 through PHASE and BAND to ERROR, and targets beyond the fastest and the slowest band, which end in ERROR with err set. The ring model's cold start locks in 64 us at N = 12 and 10, and FINE leaves the ring within 0.051 % of the target at N = 8, 10 and 12.

The power figure assumes that every net and input toggles once in ten clock periods. Clock pins are counted at the full rate, and most of the power is internal power of the 488 flops, most of which hold still in TRACK.
