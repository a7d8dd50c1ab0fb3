# ctrl logic

ctrl (`rtl/ctrl.sv`) is synthesisable SystemVerilog clocked by clk at 50 MHz. This version holds the CDS difference, the accumulator, the delta-sigma modulator, the gears and the PRESET, PHASE and TRACK part of the sequencer. Calibration, the frequency counter and the register block are not in it yet, so div_out and div_state are read by nothing and the settings come from the cfg ports.

## Reset

rst_n clears every flop at once and is released through a two-flop synchroniser on the rising edge of clk. div_rst is high during reset and falls at the first rising edge after the synchronised release, which is also the edge where the sequencer leaves RESET.

## Window difference

The A registers (cnt_a, ph_a) are read on the falling edge of clk and the B registers on the rising edge. Each is turned into a GRO phase Φ = 10·count + state, where state comes from the stage table of the TDC in the Gabilo blocks and ports document, with ph[i] taken from stage g(i). At every rising edge the logic forms a = Φ_A − Φ_B(previous) and b = Φ_B − Φ_A, both modulo 160, and Δ = a − b. The delta port shows Δ saturated to −128 and 127.

A stage code that is not in the table is read as the state whose code is the fewest bits away. Where two states are equally near, the earlier one in running order is taken (state 9 counts as earlier than state 0). The codes 00000 and 11111, two bits from five states each, read as states 0 and 1.

## Accumulator and modulator

The accumulator holds 8 integer and 10 fraction bits and saturates at 0 and at 255 + 1023/1024. In TRACK and ACQUIRE it takes acc − Δ·2^−shift once per period, with shift from cfg_trk_shift or cfg_acq_shift (values above 10 act as 10). Δ reaches the accumulator one period after it is formed, and a Δ formed outside TRACK and ACQUIRE is dropped. A slow ring gives a negative Δ, so the code rises. Each rising edge of kick, after a two-flop synchroniser, adds 4 to the integer part once.

A first-order error-feedback modulator adds the 10 fraction bits of its last sum to the accumulator every period and puts the integer part on code, held at 255 when the sum overflows. Over 1024 periods the code averages exactly the accumulator value.

## Sequencer

| fsm | state | status |
|---|---|---|
| 0 | RESET | idle, injection off; goes to PRESET while cfg_preset is high |
| 1 | BIAS | encoded, not yet reachable |
| 2 | BAND | encoded, not yet reachable |
| 3 | FINE | encoded, not yet reachable |
| 4 | PHASE | phase search, pw = 7 |
| 5 | CHECK | encoded, not yet reachable |
| 6 | ACQUIRE | loop at the acquire gear, not yet reachable |
| 7 | TRACK | loop at the track gear, lock set, pw = cfg_pw |
| 8 | ERROR | err set, injection off; reached when the phase search gives up |
| 9 | FREERUN | encoded, not yet reachable |
| 10 | PRESET | one period; band, accumulator ({cfg_code, cfg_frac}), nsel and inj_en are loaded on entry |

PHASE checks hit on every falling edge of clk and takes one step per check. step rises on that falling edge and falls on the next rising edge, and the divider swallows the cycle before the next injection, so the next check already sees the new state. The search steps while hit reads 1, then while it reads 0, and when hit first reads 1 after a 0 it takes one more step and goes to TRACK. The extra step is needed because the first hit can come with the injection in the second cycle of window A (state 2), and the step moves it to state 1. From state s the search takes s − 1 steps for s ≥ 3, N − 1 from state 0, N from state 1 and N + 1 from state 2. After N + 2 steps without success it goes to ERROR.

In TRACK hit is checked on every falling edge. Two misses within any 16 periods clear lock, set lol and restart PHASE. lol stays set until reset.

## Co-simulation wrapper

`rtl/ctrl_cosim.sv` wraps ctrl for the ngspice `d_cosim` model with Icarus. You compile it with `iverilog -g2012 -o build/ctrl.vvp rtl/ctrl_cosim.sv rtl/ctrl.sv` and load it, in a deck that ngspice runs from the repository root, with

```
.model ctrl_logic d_cosim simulation="ivlng" delay=10p queue_size=1024
+ sim_args=["build/ctrl.vvp"]
```

The path is read from the folder that ngspice runs in. A deck run elsewhere must name the compiled file from there, which is why the smoke deck holds a placeholder (CTRL_VVP) that its test replaces with the file it compiled.

The Icarus bridge holds each Verilog port in one 32-bit word, so the 65 inputs and 35 outputs are split over ports din_0, din_1, din_2 and dout_0, dout_1. The XSPICE lists run through these ports in order, most significant bit first, and read as one vector din[64:0] and one vector dout[34:0]. A deck therefore lists the nodes in the order below, which is the order of ctrl's ports.

| list position | din bits | port bits | signal |
|---|---|---|---|
| 0 | 64 | din_0[27] | clk |
| 1 | 63 | din_0[26] | rst_n |
| 2 to 5 | 62 to 59 | din_0[25:22] | cnt_a[3:0] |
| 6 to 10 | 58 to 54 | din_0[21:17] | ph_a[4:0] |
| 11 to 14 | 53 to 50 | din_0[16:13] | cnt_b[3:0] |
| 15 to 19 | 49 to 45 | din_0[12:8] | ph_b[4:0] |
| 20 | 44 | din_0[7] | hit |
| 21 | 43 | din_0[6] | div_out |
| 22 to 27 | 42 to 37 | din_0[5:0] | div_state[5:0] |
| 28 to 29 | 36 to 35 | din_1[17:16] | cfg_nsel[1:0] |
| 30 to 32 | 34 to 32 | din_1[15:13] | cfg_pw[2:0] |
| 33 | 31 | din_1[12] | cfg_preset |
| 34 to 37 | 30 to 27 | din_1[11:8] | cfg_band[3:0] |
| 38 to 45 | 26 to 19 | din_1[7:0] | cfg_code[7:0] |
| 46 to 55 | 18 to 9 | din_2[18:9] | cfg_frac[9:0] |
| 56 to 59 | 8 to 5 | din_2[8:5] | cfg_acq_shift[3:0] |
| 60 to 63 | 4 to 1 | din_2[4:1] | cfg_trk_shift[3:0] |
| 64 | 0 | din_2[0] | kick |

| list position | dout bits | port bits | signal |
|---|---|---|---|
| 0 to 3 | 34 to 31 | dout_0[22:19] | band[3:0] |
| 4 to 11 | 30 to 23 | dout_0[18:11] | code[7:0] |
| 12 to 14 | 22 to 20 | dout_0[10:8] | pw[2:0] |
| 15 | 19 | dout_0[7] | inj_en |
| 16 to 17 | 18 to 17 | dout_0[6:5] | nsel[1:0] |
| 18 | 16 | dout_0[4] | step |
| 19 | 15 | dout_0[3] | div_rst |
| 20 | 14 | dout_0[2] | lock |
| 21 | 13 | dout_0[1] | lol |
| 22 | 12 | dout_0[0] | err |
| 23 to 26 | 11 to 8 | dout_1[11:8] | fsm[3:0] |
| 27 to 34 | 7 to 0 | dout_1[7:0] | delta[7:0] |

Every bus in the table is listed most significant bit first, so cnt_a[3] is at list position 2. The inputs go through `adc_bridge` and the outputs through `dac_bridge`. Set their delays and the `d_cosim` delay explicitly, because all three default to 1 ns. `queue_size` is set to 1024, well above the input count.

## Checks

| check | command | result |
|---|---|---|
| Icarus testbench (`rtl/ctrl_tb.sv`) | `python -m pytest tests/test_ctrl.py` | PASS, 2497 checks |
| d_cosim smoke deck (`tests/cases/ctrl_cosim_smoke.sp`) | same | RESET, PRESET, PHASE, TRACK with two steps |
| synthesis (`flow/synth.ys`) | `mkdir -p build; TMPDIR=/tmp yosys -q -s flow/synth.ys` | 788 cells, 99 flops, 6893 um² |
| power (`flow/power.tcl`) | `sta -no_init -exit flow/power.tcl` | 0.30 mW at tt, 50 MHz, activity 0.1 |

The testbench checks the outputs for unknown values on every falling edge, PRESET loading, the phase search from every divider state at N = 8, 10 and 12 with its step count, the ERROR exit with hit stuck at 0 and at 1, Δ for known window pairs and for two invalid stage codes, the sign and size of the update in both gears, saturation at both ends, the modulator average over 1024 periods, kick and the loss-of-lock rule. Its divider model lengthens window B in a period with a step, so a Δ from the last search step would show up as a moved accumulator.

The power figure assumes that every net and input toggles once in ten clock periods. Clock pins are counted at the full rate. Most of the power is internal power of the 99 flops.
