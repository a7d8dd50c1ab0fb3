# Gabilo blocks and ports

Every analog block is one xschem schematic `xschem/NAME.sch` with its symbol `xschem/NAME.sym`, netlisted as a subcircuit to `build/netlist/NAME.spice` by `make netlists`. The analog blocks run from `vdda` and `vss`. The logic (`ctrl`) runs from its own `vddd`. Every logic level is 0 V or the supply, and every bus is listed most significant bit first.

## Subcircuit ports

The port order below is the order of the `.subckt` line. Decks instantiate the blocks by these positions.

| block | ports in order |
|---|---|
| bias | `vdda vss vbp vbn` |
| ring_core | `vdda vss inj band3 band2 band1 band0 vfine vbp vbn p2` |
| out_buffer | `vdda vss in out` |
| pulse_gen | `vdda vss ref inj_en pw2 pw1 pw0 inj clk` |
| divider | `vdda vss clk_out rst nsel1 nsel0 step inj en sel hit div_out s5 s4 s3 s2 s1 s0 miss` |
| tdc | `vdda vss en sel ca3 ca2 ca1 ca0 pa4 pa3 pa2 pa1 pa0 cb3 cb2 cb1 cb0 pb4 pb3 pb2 pb1 pb0 sc3 sc2 sc1 sc0` |
| dac | `vdda vss c7 c6 c5 c4 c3 c2 c1 c0 vfine` |

## Signals

| signal | from | to | meaning |
|---|---|---|---|
| ref | pad | pulse_gen | 50 MHz reference |
| clk | pulse_gen | ctrl | ref buffered, the logic clock |
| inj_en | ctrl | pulse_gen | injection on; while low inj stays low |
| inj | pulse_gen | ring_core, divider | pulse on each rising ref edge, width set by pw (60 to 270 ps at tt); pw = 7 is the widest |
| vbp, vbn | bias | ring_core | gate voltages of the fixed starving branch |
| band3..0 | ctrl | ring_core | capacitor bank; band 0 has no capacitor switched in and is the fastest |
| vfine | dac | ring_core | fine control, about 0.60 V at code 0 to 1.25 V at code 255 at tt; a higher voltage gives a faster ring |
| c7..0 | ctrl | dac | code; code 255 gives the highest vfine and the fastest ring |
| p2 | ring_core | out_buffer | ring node p2 |
| clk_out | out_buffer | divider, output | the output clock |
| nsel1..0 | ctrl | divider | modulus: 00 gives 8, 01 gives 10, 10 gives 12 |
| rst | ctrl | divider | asynchronous, active high; all Johnson flops to 0; after release a two-flop synchroniser lets the count start on the third clk_out edge |
| step | ctrl | divider | each rising edge swallows exactly one clk_out cycle |
| en, sel | divider | tdc | windows A and B (below) |
| hit | divider | ctrl | window A open, sampled by a flop that a latch set by inj clocks about 150 ps after the rising edge of inj, held until the next |
| div_out | divider | ctrl | q0, one rising edge each N output cycles |
| s5..s0 | divider | ctrl | the Johnson flops q5..q0 |
| miss | divider | ctrl | high when window A was closed at the miss sample, which follows the rising edge of inj by a replica of the out_buffer and divider delay D; held until the next inj, read on the falling edge of clk |
| sc3..0 | ctrl | tdc | GRO speed level, latched with the B registers after window B closes and held through windows A and B of the next period |
| ca3..0, pa4..0 | tdc | ctrl | counter and GRO stages latched after window A closes; pa(i) holds stage g(i) |
| cb3..0, pb4..0 | tdc | ctrl | counter and GRO stages latched after window B closes; pb(i) holds stage g(i) |

## Divider windows

The divider is a Johnson counter of six flops q0..q5 clocked by the rising edge of clk_out. Each flop takes the one before it, and q0 takes the inverse of q(m−1), where m = N/2. From the all-zero state the counter fills with ones from q0 and then drains, so q(i) is high in states i+1 to i+m. The windows decode two adjacent flops and do not depend on the modulus:

| signal | logic | high in states |
|---|---|---|
| window A | q0 and not q2 | 1, 2 |
| window B | q2 and not q0 | m+1, m+2 |
| en | q0 xor q2 | 1, 2, m+1, m+2 |
| sel | not q(m−1), the feedback bit | 0 to m−1 |
| div_out | q0 | 1 to m |

Only one flop changes at each clk_out edge, so the decoded windows have no glitches. sel changes one output cycle before a window opens and stays put for at least one output cycle after it closes. When the loop is in lock the injection falls in window A in ring time, in state 1 or 2. A swallowed cycle moves every later state one output cycle later, so the state seen at the injection drops by one.

## Miss flag

The ring edge that opens window A reaches the divider's outputs D later, where D is the out_buffer delay plus the divider's clock-to-output delay. The miss flop samples window A (states 1 and 2) at the rising edge of inj delayed by a replica of D, so it reads whether the injection lies in window A in ring time, whatever D is. It reads its own copy of the window A flop, decoded from the same flop inputs, so the input of the hit flop keeps its load. The replica is a chain of the same kinds of stages as the real path (inverters for the out_buffer, then the precharge stack, the evaluate stack and the output inverter of a TSPC flop), started by the local clock of the hit flop, so it follows D over process, supply and temperature. miss holds until the next inj.

PHASE stops at the first hit and steps once more, so the injection can end in state 1 or in state 2 of ring time. A slip that keeps the injection in window A still leaves the correction inside the TDC window and reads no miss. A slip that moves it to state 0 or 3 reads a miss.

| injection falls in (ring time) | miss | sample margin, each side |
|---|---|---|
| state 1 or 2 (in lock, either lock state, or a slip inside window A) | 0 | T_out/4 or more |
| state 0 (late slip from state 1) | 1 | T_out/4 or more |
| state 3 (early slip from state 2) | 1 | T_out/4 or more |

The margin is a quarter output period less the error of the replica, because the ring edges lie a quarter or three quarters of a period from the injection in the two lock states. hit is unchanged and reads window A about 150 ps after inj, without the replica.

## TDC

The plan's two counters are built as one counter with two register banks, which gives the same counts to ctrl and cannot pass a glitch when sel switches between windows. One gated ring oscillator of five inverting stages g0..g4 (g(i+1) follows the inverse of g(i), g0 the inverse of g4) runs while en is high and holds its node voltages while en is low, so its phase carries from one window to the next. One 4-bit ripple counter, never reset, advances on each falling edge of g4. The counter and the g4 registers read g4 through one latch that holds its reading while the GRO is held, so they take the same reading of a g4 held anywhere on its edge. A fixed delay after each window closes, the counter and the five stages are latched into the A registers (ca, pa) if sel is high, or into the B registers (cb, pb) if it is low. Each register holds until the same window closes again.

Running, the stages go through ten states, one stage changing at a time. With the bits written g0 g1 g2 g3 g4 and the counter advancing on the step from state 9 to state 0:

| state | g0 g1 g2 g3 g4 | state | g0 g1 g2 g3 g4 |
|---|---|---|---|
| 0 | 0 1 0 1 0 | 5 | 1 0 1 0 1 |
| 1 | 1 1 0 1 0 | 6 | 0 0 1 0 1 |
| 2 | 1 0 0 1 0 | 7 | 0 1 1 0 1 |
| 3 | 1 0 1 1 0 | 8 | 0 1 0 0 1 |
| 4 | 1 0 1 0 0 | 9 | 0 1 0 1 1 |

The GRO phase in stage quanta is Φ = 10·count + state, modulo 160.

ctrl reads the A registers on the falling edge of clk and the B registers on the rising edge. The window lengths in quanta are a[k] = Φ_A[k] − Φ_B[k−1] and b[k] = Φ_B[k] − Φ_A[k], both modulo 160, and Δ[k] = a[k] − b[k].

The GRO runs at one of sixteen speed levels, chosen by sc3..sc0 and latched into four more latches by the strobe of register B, so a level set by ctrl at the start of a period holds through windows A and B of the next. A level is held constant over both windows, so the GRO gain still cancels in A − B. The level sets the sources and drains of a bank of 15 unit nMOS varactors on g0, in groups of 8, 4, 2 and 1, and each unit whose bit is 0 adds about 0.3 % to T_g. Level 15 is the fastest and level 0 the slowest.

## ctrl

`rtl/ctrl.sv` holds the synthesisable logic, clocked by the rising edge of clk except where the table says otherwise. Every setting comes through the register port.

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 50 MHz logic clock |
| rst_n | in | 1 | reset, asserted asynchronously, released on clk |
| cnt_a, ph_a | in | 4, 5 | TDC A registers, read on the falling edge of clk |
| cnt_b, ph_b | in | 4, 5 | TDC B registers, read on the rising edge of clk |
| hit | in | 1 | window A open at the injection, read on the falling edge of clk |
| miss | in | 1 | ring edge that opens window A came after the injection, read on the falling edge of clk |
| div_out | in | 1 | divided output, for the frequency counter |
| div_state | in | 6 | Johnson flops q5..q0 |
| psel, penable, pwrite | in | 1 each | register transfer control |
| paddr, pwdata | in | 4, 8 | register address and write data |
| band | out | 4 | ring band |
| code | out | 8 | DAC code from the modulator |
| pw | out | 3 | pulse width |
| inj_en | out | 1 | injection on |
| nsel | out | 2 | modulus to the divider |
| step | out | 1 | one swallowed cycle per rising edge |
| div_rst | out | 1 | divider reset |
| scramble | out | 4 | GRO speed level, changes on the rising edge of clk |
| lock, lol, err | out | 1 each | STATUS flags |
| fsm | out | 4 | sequencer state |
| delta | out | 8 | last Δ in stage quanta, two's complement, saturated |
| prdata | out | 8 | read data, valid in the access cycle |
| pslverr | out | 1 | transfer refused, high in the access cycle |

### Registers

A transfer is a setup cycle (psel high, penable low) followed by an access cycle (psel and penable high). A write takes effect at the rising edge of clk that ends the access cycle. prdata and pslverr are registered at the end of the setup cycle and hold through the access cycle, and prdata reads 0 outside it. A transfer is refused (pslverr high, nothing changes, STATUS.regerr set) for an address above 0xC, a write to a read-only register, and a RATIO value other than 8, 10 or 12. A CTRL write that only steps the code must repeat enable and freerun as they stand, because a write that changes either of them changes the state.

| addr | name | field | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | [0] enable | 1 | rw | a write that raises it starts the cold sequence at BIAS; a write that clears it goes to IDLE |
| | | [1] freerun | 0 | rw | a write of 1 enters FREERUN; a write that clears it with enable high starts BIAS |
| | | [2] preset | 0 | rw | a write of 1 enters PRESET from any state |
| | | [3] auto_recal | 0 | rw | in TRACK, a rail or a failed count check restarts from BAND instead of PHASE |
| | | [4] step_up | 0 | w, reads 0 | a write of 1 adds s to the accumulator once, one period after the write |
| | | [5] step_down | 0 | w, reads 0 | a write of 1 takes s from the accumulator once, one period after the write |
| 0x1 | RATIO | [7:0] N | 12 | rw | 8, 10 or 12; a good write resets the divider for one period and restarts from BAND, except in BIAS, IDLE and FREERUN |
| 0x2 | PULSE | [2:0] pw | 7 | rw | pulse width in TRACK |
| 0x3 | GEAR | [3:0] acquire shift, [7:4] track shift | 0x95 | rw | loop gain K = 2^−shift, shifts above 10 act as 10 |
| 0x4 | LOCK | [7:0] threshold | 8 | rw | lock threshold on the mean Δ in 1/16 quantum |
| 0x5 | BAND | [3:0] band | 0 | rw | preset and free-running band |
| 0x6 | CODE | [7:0] code | 128 | rw | preset and free-running code |
| 0x7 | FRAC | [7:0] fraction | 0 | rw | preset accumulator fraction in 1/256 LSB |
| 0x8 | STATUS | [0] lock, [1] lol, [2] err, [3] regerr, [7:4] state | | ro | regerr is cleared by a read of STATUS |
| 0x9 | BAND_NOW | [3:0] band | | ro | band in use |
| 0xA | CODE_NOW | [7:0] code | | ro | integer part of the accumulator |
| 0xB | DELTA | [7:0] Δ | | ro | last Δ, two's complement |
| 0xC | CHECK | [7:0] s | 0 | rw | CHECK step in 1/16 LSB; a nonzero write fixes the step, 0 selects the step derived from FINE's count; a read returns the step in use |

A gear with shift k moves the code by 2^−k of Δ each period, so its bandwidth is about 2^−k · g · f_ref / 2π, where g is Δ's change per LSB: the ring's tuning gain at the working code times the 20 ns reference period, over the GRO quantum. With the oscillator bench's tuning gain near 600 MHz on the extracted ring core (`signoff sim signoff/gabilo.toml osc` at 1ecf6f7) and the quantum of the TDC bench (TDC note, Results), the gear shifts at reset give these estimates:

| corner | tuning gain, % per LSB (band, code) | quantum | g, quanta per LSB | acquire gear, shift 5 | track gear, shift 9 |
|---|---|---|---|---|---|
| tt | 0.475 (1, 96) | 108.7 ps | 0.87 | 218 kHz | 13.6 kHz |
| ss_hot | 0.221 (0, 158) | 144.8 ps | 0.31 | 76 kHz | 4.7 kHz |
| ff_cold | 0.762 (4, 99) | 84.0 ps | 1.81 | 451 kHz | 28 kHz |

The tuning gain changes along the code, so a loop that locks at another band or code has a bandwidth in proportion to its own gain there. The track gear stays inside the specification's 150 kHz at every corner.

A LOCK threshold of 8 is half a quantum of mean Δ, about 1 LSB, so ACQUIRE accepts a window whose Δ sums to at most 32 over 64 periods.

### Parameters

| parameter | default | meaning |
|---|---|---|
| BAND_MIDDLE | 128 for every band | middle code of band b in bits [8b+7:8b], used in BAND |
| STEP_SPAN, STEP_MIN, STEP_MAX | 66, 4, 16 | derived CHECK step STEP_SPAN / (d + 1) in 1/16 LSB, clamped to STEP_MIN..STEP_MAX |
| ACQUIRE_WINDOWS | 16 | ACQUIRE gives up after this many windows of 64 periods |
| RETRY_LIMIT | 3 | restarts from BAND before a cold start ends in ERROR |
| GEAR_RESET, LOCK_RESET, CHECK_RESET | 0x95, 8, 0 | register defaults |
| STEP_FIRST | 6 | CHECK step in use with CHECK at 0 before any FINE has run |

One middle code (128) serves every band, because every band has a fine range near 1.4 with its centre in log frequency close to mid-code. A band with another centre gets its own byte in BAND_MIDDLE. STEP_SPAN keeps each CHECK level within a third of the lock range at every corner and N, and STEP_FIRST does so for any gain, as the CHECK step section of the ctrl logic note explains.

### Sequencer

| fsm | state | injection | band and code | leaves when |
|---|---|---|---|---|
| 0 | RESET | off | BAND, CODE, FRAC registers | reset is released: BIAS with enable high, else IDLE |
| 1 | BIAS | off | registers | 256 periods, then BAND |
| 2 | BAND | off | trial band, its middle code | six counts, then FINE with the nearer band |
| 3 | FINE | off | trial code | residual within ±0.1 %: PHASE; residual missed at a rail: ERROR; else BAND again |
| 4 | PHASE | on, pw = 7 | held | hit found: CHECK on a cold start, TRACK after a preset or a loss; N + 2 steps without it: ERROR |
| 5 | CHECK | on, pw = 7 | held +s, then −s | difference passes: ACQUIRE; first failure: PHASE; second: BAND |
| 6 | ACQUIRE | on, pw = 7 | loop at the acquire gear | two good windows in a row: TRACK with lock set; 16 windows: BAND |
| 7 | TRACK | on, pw from PULSE | loop at the track gear | misses, a lost reference or a failed count check: PHASE with lol set |
| 8 | ERROR | off | held | a write to CTRL or RATIO |
| 9 | FREERUN | off | registers | a CTRL write |
| 10 | PRESET | on, pw = 7 | registers | one period, then PHASE |
| 11 | IDLE | off | registers | a CTRL write |

While the state follows the registers, the accumulator is loaded from {CODE, FRAC} every period and the modulator runs, so code follows a CODE write one period later and averages CODE + FRAC/256. To start a loop from a preset, you write BAND, CODE and FRAC, then CTRL with preset set. PRESET lasts one period, PHASE finds the injection, and TRACK begins with lock set. A cold start runs from BIAS through BAND, FINE, PHASE, CHECK and ACQUIRE to TRACK. A good RATIO write restarts at BAND from any state except BIAS, IDLE and FREERUN, so a bench that presets the loop writes RATIO while BIAS runs or with enable cleared, before the CODE write.

BAND counts output cycles with the injection off and the code at the band's middle. A successive approximation on band[3:0] keeps a bit while the ring still runs fast (band 0 is the fastest), 32 periods a step after 64 periods of settling for the first step and 6 for the others. It then counts the band found and the next slower one for 128 periods each and keeps the one whose count lies nearer N per period.

FINE runs a successive approximation on all 8 code bits and keeps a bit unless the ring runs fast. Bits 7 to 4 count 32 periods and bits 3 to 0 count 128, after RC settling of 80, 64, 56, 48, 48, 40, 32 and 24 periods. It then counts the result and its neighbour (the next code up, or down when the result runs fast) for 128 periods each, after 64 periods of settling each, and interpolates between them to a quarter LSB through the fraction. A result within 16 codes of a rail moves one band towards the target and starts FINE again, as long as the search does not turn back. A residual count over 256 periods must lie within 2 cycles at N = 8 and 10 and within 3 at N = 12, which is ±0.1 %. A residual missed with the code within 16 of a rail means that no band holds the target, and the sequencer goes to ERROR with err set and the injection off.

CHECK adds s to the accumulator, waits 48 periods and sums Δ over 256, then takes 2s off, waits 48 and subtracts the sum over 256, and then adds s back. The difference must exceed s × d, with s in 1/16 LSB and Δ in quanta. A code step up speeds the ring and lengthens window A, so a working window gives a positive difference.

The step s follows the tuning gain. FINE's last two counts, of its result and its neighbour over 128 periods each, differ by d cycles, which is 128 N times the gain per LSB. ctrl keeps d, clamped to 3 to 15, at the end of FINE and derives s = STEP_SPAN / (d + 1), clamped to 4 to 16, so a steep tuning curve gets a small step and a flat one a large step. A working window then sums to 2.8 to 7.3 times s × d, depending on N and T_g, while a window that misses the injection sums to zero with about 18 quanta rms of count noise. A nonzero CHECK write replaces the derived step in CHECK and in the CTRL code step, and the threshold stays s × d with the written s. Before any FINE has run, d reads 3 and the step with CHECK at 0 is STEP_FIRST (6/16 LSB), which the CTRL code step of a preset start uses.

ACQUIRE runs the loop with the injection at the widest pulse and judges windows of 64 periods. A window is good when hit read 1 in every period and the summed Δ lies within 4 × LOCK. Two good windows in a row enter TRACK with lock set.

In TRACK, two misses within 16 periods clear lock, set lol and rerun PHASE, which returns to TRACK. The output count of every 64 periods must lie within 2 cycles of 64 N, or lock is cleared, lol set and PHASE rerun. lol is also set when the accumulator reaches either rail. With auto_recal set, a rail or a failed count check restarts from BAND instead. lol stays set until a CTRL or RATIO write restarts the sequence. A cold start has RETRY_LIMIT − 1 restarts from BAND in hand, and the next failure goes to ERROR.

PHASE checks hit once a period on the falling edge of clk. It steps while hit reads 1 until it reads 0, then steps while it reads 0 until it reads 1, and then steps once more, because that first 1 can have the injection in window A's second cycle. It gives up into ERROR after N + 2 steps. step rises on that falling edge and falls on the next rising edge.

A check counts only when inj_en was already high at the rising edge before it. The injection of a period comes just before that edge, so an earlier check would read a hit that no enabled injection has written. On a cold start inj_en rises with the entry into PHASE, so the first falling edge is skipped and the first check comes 1.5 periods after the entry. After PRESET, and when PHASE is rerun from CHECK or TRACK, inj_en has been high for at least one period at the entry, and the first check comes at the first falling edge in PHASE, half a period after the entry. The skipped check takes no step and does not count towards the N + 2. A step swallows its cycle within three output cycles (7.5 ns at N = 8), before the next injection, so every later check sees the last step.

scramble is bits [3:0] of a 9-bit LFSR (x^9 + x^5 + 1) advanced four steps at each rising edge of clk, so successive levels share no bits and the sequence repeats after 511 periods. Over one repeat every level appears 32 times except level 0, which appears 31 times.

### Frequency counter and reference loss

Two 6-bit Gray counters in the div_out domain count the rising and the falling edges of div_out. On each rising edge of clk, ctrl captures both counts and div_state and passes them through a second flop. The captured Johnson state gives the output cycle within the divided period, and it also picks the count that was not changing: the rising-edge count in the states farthest from its own edge (between states 0 and 1), the falling-edge count in the others. The cycles counted in a period are N times the change of the picked count plus the change of the state, so a window of W periods resolves 1/(W N).

Because TRACK checks the count every 64 periods, a deck that runs TRACK for longer than about 70 periods must connect div_out and div_state to the divider, or the check clears lock and reruns PHASE.

A 3-bit Gray count of reference periods is read on every rising edge of div_out. Eight div_out periods without a change set ref_lost, and eight with a change clear it. ref_lost sets the lol output and clears the lock output directly, because clk has stopped. Once clk runs again, ctrl sets lol and reruns PHASE from TRACK, or restarts from BAND during calibration.

### Latency

| from | to | periods |
|---|---|---|
| B registers read (rising edge) | delta, DELTA register | 1 |
| delta | accumulator update | 2 |
| CODE write | code, while the state follows the registers | 1 |
| CTRL step write | accumulator | 1 |
| output cycles of a period | frequency sum | 4 |

### Co-simulation

In co-simulation, `rtl/ctrl_cosim.sv` carries every input in one node list and every output in another, both in the port order of the table with each bus most significant bit first (44 inputs, 48 outputs). Inside the wrapper the lists are split into ports of at most 32 bits (din_0, din_1, dout_0, dout_1), because ngspice's Icarus bridge keeps each Verilog port in one 32-bit word.

### Reset test

`rtl/reset_tb.sv` runs ctrl with every register and input unknown, asserts rst_n between clock edges, drives the inputs, releases rst_n between edges and runs 300 periods with div_out running 2 % fast. The clk and div_out domains each release reset through their own two-flop synchroniser. It prints `unknown_outputs = N`, the number of output bits that were unknown or floating at any time from 1 ns after the assertion. You run it with `iverilog -g2012 -o build/reset_tb.vvp rtl/reset_tb.sv rtl/ctrl.sv && vvp -n build/reset_tb.vvp`.
