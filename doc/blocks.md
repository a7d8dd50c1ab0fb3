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
| miss | divider | ctrl | high when the first cycle of window A was closed at the miss sample, which follows the rising edge of inj by a replica of the out_buffer and divider delay D; held until the next inj, read on the falling edge of clk |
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
| first cycle of window A | q0 and not q1 | 1 |

Only one flop changes at each clk_out edge, so the decoded windows have no glitches. sel changes one output cycle before a window opens and stays put for at least one output cycle after it closes. When the loop is in lock the injection falls in state 1, the first cycle of window A. A swallowed cycle moves every later state one output cycle later, so the state seen at the injection drops by one.

## Miss flag

The ring edge that opens window A reaches the divider's outputs D later, where D is the out_buffer delay plus the divider's clock-to-output delay. The miss flop samples the first cycle of window A (state 1) at the rising edge of inj delayed by a replica of D, so it reads whether that ring edge is the last one before the injection, whatever D is. The replica is a chain of the same kinds of stages as the real path (inverters for the out_buffer, then the precharge stack, the evaluate stack and the output inverter of a TSPC flop), started by the local clock of the hit flop, so it follows D over process, supply and temperature.

| injection falls in | miss | sample margin, each side |
|---|---|---|
| state 1 (in lock, either lock state) | 0 | T_out/4 or more |
| state 0 (one-cycle late slip) | 1 | T_out/4 or more |
| state 2 (one-cycle early slip) | 1 | T_out/4 or more |

The margin is a quarter output period less the error of the replica, because the ring edge lies a quarter or three quarters of a period before the injection in the two lock states. hit is unchanged and still reads the whole of window A.

## TDC

The plan's two counters are built as one counter with two register banks, which gives the same counts to ctrl and cannot pass a glitch when sel switches between windows. One gated ring oscillator of five inverting stages g0..g4 (g(i+1) follows the inverse of g(i), g0 the inverse of g4) runs while en is high and holds its node voltages while en is low, so its phase carries from one window to the next. One 4-bit ripple counter, never reset, advances on each falling edge of g4. A fixed delay after each window closes, the counter and the five stages are latched into the A registers (ca, pa) if sel is high, or into the B registers (cb, pb) if it is low. Each register holds until the same window closes again.

Running, the stages go through ten states, one stage changing at a time. With the bits written g0 g1 g2 g3 g4 and the counter advancing on the step from state 9 to state 0:

| state | g0 g1 g2 g3 g4 | state | g0 g1 g2 g3 g4 |
|---|---|---|---|
| 0 | 0 1 0 1 0 | 5 | 1 0 1 0 1 |
| 1 | 1 1 0 1 0 | 6 | 0 0 1 0 1 |
| 2 | 1 0 0 1 0 | 7 | 0 1 1 0 1 |
| 3 | 1 0 1 1 0 | 8 | 0 1 0 0 1 |
| 4 | 1 0 1 0 0 | 9 | 0 1 0 1 1 |

The GRO phase in stage quanta is Φ = 10·count + state, modulo 160.

The GRO runs at one of sixteen speed levels, chosen by sc3..sc0 and latched into four more latches by the strobe of register B, so a level set by ctrl at the start of a period holds through windows A and B of the next. A level is held constant over both windows, so the GRO gain still cancels in A − B. The level sets the sources and drains of a bank of 15 unit nMOS varactors on g0, in groups of 8, 4, 2 and 1, and a bit at 0 adds about 0.3 % to T_g. Level 15 is the fastest and level 0 the slowest. ctrl reads the A registers on the falling edge of clk and the B registers on the rising edge. The window lengths in quanta are a[k] = Φ_A[k] − Φ_B[k−1] and b[k] = Φ_B[k] − Φ_A[k], both modulo 160, and Δ[k] = a[k] − b[k].

## ctrl

`rtl/ctrl.sv` holds the synthesisable logic, clocked by the rising edge of clk except where the table says otherwise. Until the register block is built, its settings are input ports that a deck ties off.

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 50 MHz logic clock |
| rst_n | in | 1 | reset, asserted asynchronously, released on clk |
| cnt_a, ph_a | in | 4, 5 | TDC A registers, read on the falling edge of clk |
| cnt_b, ph_b | in | 4, 5 | TDC B registers, read on the rising edge of clk |
| hit | in | 1 | read on the falling edge of clk |
| div_out | in | 1 | divided output, for the frequency counter |
| div_state | in | 6 | Johnson flops q5..q0 |
| cfg_nsel | in | 2 | modulus (RATIO) |
| cfg_pw | in | 3 | pulse width in TRACK (PULSE) |
| cfg_preset | in | 1 | start in PRESET (CTRL) |
| cfg_band, cfg_code, cfg_frac | in | 4, 8, 10 | preset band, code and fraction (BAND, CODE, FRAC) |
| cfg_acq_shift, cfg_trk_shift | in | 4, 4 | loop gain K = 2^−shift in the acquire and track gears (GEAR) |
| kick | in | 1 | test input: each rising edge adds 4 LSB to the code integer |
| band | out | 4 | ring band |
| code | out | 8 | DAC code from the modulator |
| pw | out | 3 | pulse width |
| inj_en | out | 1 | injection on |
| nsel | out | 2 | modulus to the divider |
| step | out | 1 | one swallowed cycle per rising edge |
| div_rst | out | 1 | divider reset |
| lock, lol, err | out | 1 each | STATUS flags |
| fsm | out | 4 | sequencer state |
| delta | out | 8 | last Δ in stage quanta, two's complement, saturated |

In co-simulation, `rtl/ctrl_cosim.sv` carries every input in one node list and every output in another, both in the port order of the table with each bus most significant bit first. Inside the wrapper the lists are split into ports of at most 32 bits (three inputs, two outputs), because ngspice's Icarus bridge keeps each Verilog port in one 32-bit word.

With cfg_preset high, band and code follow cfg_band and cfg_code from reset until the modulator takes over on leaving PRESET, so the DAC holds the preset level through reset. PHASE checks hit once a period. It steps while hit reads 1 until it reads 0, then steps while it reads 0 until it reads 1, and then steps once more, because that first 1 can have the injection in window A's second cycle. It gives up into ERROR after N + 2 steps.
