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

CHECK moves the accumulator by +s and then −s around the point that FINE left, and the ring must stay injection-locked at both levels with room to spare. Each level is therefore kept within a third of the lock range that the injection bench measures at that N and corner. The step follows the tuning gain, which FINE has just counted. Its last two counts, of its result and of the neighbouring code for 128 periods each, differ by d cycles, and d is 128 N times the gain per LSB. At the judgement of the interpolation, ctrl keeps d clamped to 3 to 15 and derives

s = 66 / (d + 1), in 1/16 LSB, clamped to 4 to 16.

A level of s/16 LSB moves the ring by s d / (2048 N), so it stays within a third of the lock range L when s d ≤ 2048 N L / 3. The smallest right-hand side in the table below is 66.1, at ss_hot and N = 8, and every other point lies between 67 and 78. Taking d + 1 instead of d keeps the level within the third when d reads one count low. Each of the two counts reads within one cycle of its true value, so d reads within two, and in the count model below no level exceeded 0.305 of the lock range at any point. A span below 3 can only be count noise on a flat curve and gives the largest step anyway, and 15 gives the smallest, which no corner reaches.

With the 24 periods of settling that the bit steps use, what was left of the earlier DAC steps read d low in every cold start seen above the clamp, by 0.3 to 1.2 counts in the ctrl testbench and the logic bench and by 1.6 at tt in the model bench (5 against 6.62 from the fitted curve, so 11/16 LSB, 0.98 of a third of the model's lock range). The count model below puts the worst level at 0.36 of the lock range when d reads one count low as well. FINE's last two counts therefore wait 64 periods each, which adds 1.6 us to a cold start, and the ctrl testbench's fast-gain cold starts then read d = 8 and 10 against 8.32 and 10.05 (9 against 10.05 before).

| corner | N | gain (% per LSB) | lock range (%) | 128 N × gain | s (estimate) | worst level / lock range |
|---|---|---|---|---|---|---|
| tt | 8 | 0.457 | 1.29 | 4.68 | 11 to 13 | 0.288 |
| tt | 10 | 0.424 | 1.07 | 5.43 | 9 to 11 | 0.272 |
| tt | 12 | 0.422 | 0.90 | 6.48 | 8 to 9 | 0.264 |
| ss_hot | 8 | 0.253 | 1.21 | 2.59 | 16 | 0.209 |
| ss_hot | 10 | 0.280 | 1.02 | 3.58 | 13 to 16 | 0.275 |
| ss_hot | 12 | 0.193 | 0.82 | 2.96 | 16 | 0.235 |
| ff_cold | 8 | 0.581 | 1.31 | 5.95 | 9 to 11 | 0.305 |
| ff_cold | 10 | 0.610 | 1.02 | 7.81 | 7 to 8 | 0.299 |
| ff_cold | 12 | 0.70 | 0.956 | 10.75 | 5 to 6 | 0.275 |

The steps and worst levels are estimates from the count model below, which reads d from two counts with random start phases. The gains come from two free-running tuning runs 8 codes apart around the code that holds N × 50 MHz, with the model bench's tuning deck on the header and schematic netlists of each corner's model bench run, outside signoff. At ff_cold and N = 12 that run gives 0.575 % per LSB, and the table takes the 0.70 % that the loop bench measured at its balanced preset instead, because it is larger. The lock ranges at tt and ss_hot are the injection bench's (`signoff sim signoff/gabilo.toml injection`, schematic; tt from the ring's own run at 0d83176). At ff_cold the injection bench did not finish on this ring, because the operating point of its second search run failed and its transient operating point ran for more than 20 minutes. N = 12 there takes the model bench's lock range, and N = 8 and 10 take the injection bench's figures on the previous ring, which the present ring exceeded at tt.

### Register

CHECK resets to 0, which selects the derived step. A nonzero write fixes the step instead, both for CHECK and for the CTRL step_up and step_down fields, so the loop bench, which writes its own code step to CHECK, is unaffected. A read returns the step in use, because the derived step can be seen no other way. Before any FINE has run the step with CHECK at 0 is 6/16 LSB (STEP_FIRST), which keeps a level within a third of the lock range at every point of the table, so a preset start that steps the code through CTRL without writing CHECK moves it by 6/16 LSB as before. After a cold start the CTRL code step uses the step derived there.

### Threshold

The difference must exceed s × d. One LSB adds 20 ns × gain of correction to window A each period, which is 200 ns × gain / T_g quanta, so a working window sums to 32 s times that, or s d × 50 ns / (N T_g). That is 2.8 times s d at ss_hot and N = 12 (T_g of 1479 ps) and up to 7.3 times at ff_cold and N = 8 (858 ps). The product s d stays near 50 because s follows 1/(d + 1), so the threshold sits 2.6 to 3 standard deviations of count noise above zero at every corner, and a working window clears it by more than four. The threshold scales with the step in use, including a written one.

The former threshold s × 4 (half of the predicted sum at 0.25 quanta per LSB) would fall to 20 at ff_cold and N = 12 with the derived step of 5, and the count model passes 12 % of the windows that miss the injection there. It served the fixed step and is replaced by s × d.

### Count noise

The GRO scramble makes the quantisation at each window edge nearly independent, so the summed difference carries about 18 quanta rms whatever s is. The rates below are an estimate from a Monte Carlo model of the quantised counts (`doc/notes/check_count_noise.py`, 10 000 CHECKs a point, 16 random speed levels 0.3 % apart, windows of two output periods, no circuit). The model takes the mean of a window that misses the injection as zero, as the logic bench's missed windows read (−28 to 12).

| corner | N | rms (quanta) | refused, derived step | false pass, derived step | refused, 6/16 LSB | false pass, 6/16 LSB |
|---|---|---|---|---|---|---|
| tt | 8 | 18.2 | 0 | 0.15 % | 0 | 9.9 % |
| tt | 10 | 17.9 | 0 | 0.12 % | 0 | 8.4 % |
| tt | 12 | 17.1 | 0 | 0.08 % | 0 | 7.8 % |
| ss_hot | 8 | 17.6 | 0 | 0.32 % | 0.86 % | 8.2 % |
| ss_hot | 10 | 17.7 | 0 | 0.29 % | 0.25 % | 8.4 % |
| ss_hot | 12 | 18.9 | 0 | 0.54 % | 7.9 % | 9.4 % |
| ff_cold | 8 | 18.8 | 0 | 0.22 % | 0 | 10.0 % |
| ff_cold | 10 | 18.6 | 0 | 0.14 % | 0 | 9.5 % |
| ff_cold | 12 | 18.5 | 0 | 0.10 % | 0 | 8.9 % |

A 0 means no refusal in 10 000 CHECKs. The fixed step of 6/16 LSB against 24 is the design before this change, and its figures agree with the earlier estimate of 7 to 11 % false passes and 8.6 % refusals at ss_hot and N = 12.

### Results

In the logic bench (`signoff sim signoff/gabilo.toml logic --corner tt`), whose ring follows the tt shape at 0.30 % per LSB, the 13 cold starts on the default curve read d = 4 and 5 and use steps of 13 and 11/16 LSB, and their CHECKs sum to 212 to 276 against 52 to 55. The gain cases set the fine ratio for 0.19 % per LSB (as at ss_hot) and 0.70 % per LSB (as at ff_cold). They read d = 3 at the slow gain at N = 8 and 12 (step 16), and d = 7 and 11 at the fast gain at N = 8 and 12 (steps 8 and 5), with levels of 0.187, 0.182, 0.348 and 0.218 % against a third of the lock range of 0.430, 0.287, 0.430 and 0.287 %, and CHECK sums of 170 to 376 against 48 to 56. The four cases with a window that misses the injection, at N = 8 and 12 and on the default, slow and fast curves, read −28 to 12 over eight CHECKs against 48 to 56, each refused. Every cold start locks in 65.8 to 66.0 us, and 95.4 us with the rail retry.

The model bench's cold start, which runs ctrl from its reset values at N = 12 (`signoff sim signoff/gabilo.toml model`, schematic fit), locks in 65.83, 65.95 and 65.93 us at tt, ss_hot and ff_cold, against 64.21, 64.37 and 64.35 us with the fixed 6/16 LSB step and 24 periods of settling. The 1.6 us is the longer settling in FINE. CHECK passes at its first run at each corner (620 periods from entry to ACQUIRE) with steps of 9, 13 and 6/16 LSB, read from the code averaged over each level. Against the fitted curve at each corner (0.431, 0.222 and 0.629 % per LSB, so 128 N × gain of 6.62, 3.40 and 9.66) these are d of 6, 4 and 9 or 10, and levels of 0.80, 0.62 and 0.74 of a third of the model's lock range (0.906, 0.869 and 0.956 %). Summed from the logged Δ over about the same two windows of 256 periods, the CHECK differences come to about 273, 107 and 296 against thresholds of 54, 52 and 54 to 60. One cold start a corner does not measure the refusal rates above.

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
| Icarus testbench (`rtl/ctrl_tb.sv`) | `build/venv/bin/python -m pytest tests/test_ctrl.py` | PASS, 32172 checks |
| d_cosim smoke deck (`tests/cases/ctrl_cosim_smoke.sp`) | same | RESET, BIAS, PRESET, PHASE, TRACK with two steps, STATUS read 0x71 |
| reset test (`rtl/reset_tb.sv`) | same | unknown_outputs = 0; 1 with the planted fault `tests/faults/ctrl_lol_no_reset.patch` |
| planted fault `tests/faults/ctrl_delta_sign.patch` (Δ taken as B − A) | same | the testbench fails, first on "slow ring raises the accumulator" |
| synthesis (`flow/synth.tcl`) | `bash flow/power.sh build/ctrl_flow` | 3436 cells, 513 flops, 31005 um² |
| power (`flow/power.tcl`) | same | 1.35 mW at tt, 50 MHz, activity 0.1 |
| setup at ss_100C_1v60 (`flow/timing.tcl`) | `CTRL_OUT=build/ctrl_flow sta -no_init -exit flow/timing.tcl` | 1.15 ns slack, no wire load, no derate |

The testbench checks the outputs for unknown values on every falling edge, the register defaults, refusals and regerr, the divider reset on a good RATIO write, IDLE and FREERUN, the BIAS wait, the scramble level counts over 511 periods, PRESET loading, the phase search from every divider state at N = 8, 10 and 12 with its step count, the ERROR exit with hit stuck at 0 and at 1, Δ for known window pairs and for two invalid stage codes, the sign and size of the update in both gears, saturation and lol at both rails, the modulator average over 1024 periods, the CTRL code step with a written step and with CHECK at 0 before any FINE, and the miss rule. Its divider model lengthens window B in a period with a step, so a Δ from the last search step would show up as a moved accumulator. Its TDC model carries the part of a quantum that window A leaves into the next window, as the GRO carries its phase, so a CHECK level below one LSB still moves the mean Δ.

For the new pieces it runs the frequency counter with the divider's wrap from 0.5 ns before to 0.5 ns after the reference edge and div_out 0.5 ns behind the state (every period counts N, while the rising-edge count alone misreads 200 of 440 periods), the count check in TRACK against a free-running ring, a stopped reference in TRACK, cold starts from reset to lock around a ring model (16 bands, 16-period RC) at a slow tuning gain at N = 12 (0.146 % per LSB) and a fast one at N = 10 and 12 (0.7 % per LSB), with FINE's count difference within two of 128 N times the model's gain, the derived step read from CHECK, both CHECK levels at that step and the threshold s × d, a CHECK without a response at N = 8 through PHASE and BAND to ERROR, and targets beyond the fastest and the slowest band, which end in ERROR with err set. The ring model's cold starts lock in 65.8 to 66.0 us and read d = 3, 8 and 10 (steps 16, 7 and 6), and FINE leaves the ring within 0.055 % of the target at N = 8, 10 and 12.

The worst setup path runs from the FINE and CHECK step counter (substep) through the CHECK level step and the two accumulator adders into the accumulator. The derived step does not change the logic on this path, because its table and product are registered, and a first synthesis of the derived step gave 3.15 ns. The spread from 2.89 ns before is therefore taken to be ABC's mapping of the same adders, which was not investigated further. The path meets at ss_100C_1v60 without derate.

The power figure assumes that every net and input toggles once in ten clock periods. Clock pins are counted at the full rate, and most of the power is internal power of the 513 flops, most of which hold still in TRACK.
