# Gabilo

Gabilo is a pulse injection-locked clock multiplier for SKY130. It takes a 50 MHz reference and gives 400, 500 or 600 MHz (×8, ×10 or ×12), the half-rate clock of a 1.2 Gb/s serial transmitter. A narrow pulse on each reference edge shorts one node pair of a four-stage ring oscillator, which pulls the ring's phase to the reference once per period. A gated ring oscillator (GRO) TDC measures the injected output cycle against a free-running one, and a mostly digital loop drives their difference to zero, so the ring's natural frequency stays at N times the reference and the injection no longer moves its phase.

```
 ref ─┬─► pulse_gen ──inj──► ring_core ──p2──► out_buffer ──┬──► clk_out
      │     ▲ pw[2:0]          ▲  ▲  ▲ band[3:0]            │
      │     │        bias ─vbp,vbn┘  └─ vfine ◄── dac         ▼
      │     │                             ▲ code[7:0]      divider ◄─ nsel[1:0], step
      │     │                             │                 │ en, sel   │ hit, div_out, state
      └─clk─┴──────────────► ctrl (SystemVerilog) ◄── tdc ◄─┘           │
                              ▲       ▲ counts and stage phases         │
                  register bus        └─────────────────────────────────┘
```

## Status

The whole loop runs on transistors at the typical corner: every analog block is a first-cut transistor schematic with estimated wire loads, and ctrl runs as SystemVerilog through ngspice's d_cosim. At tt the loop bench starts in PRESET, passes through PHASE into TRACK and holds lock (see the table). Calibration (BAND, FINE, CHECK, ACQUIRE), the frequency counter, the register block, the model bench with its noise budget, the logic bench and flow, the buffer bench and the ring core's layout are not built yet. Every row that they carry, and every row not yet met at ss_hot and ff_cold, is listed in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN, not PASS. Every figure below comes from a schematic simulation; nothing is extracted yet.

## Results

Figures from the benches of `signoff/gabilo.toml` on the schematic netlists, transistors unless the row says otherwise. The loop and osc figures come from `signoff run`; the block benches were run with `signoff sim signoff/gabilo.toml BENCH --corner CORNER`, except divider and tdc, whose figures come from their bench scripts run with the same corner models.

| figure | value | limit | bench, corner, view |
|---|---|---|---|
| whole loop locked (loop.locked) | 1 | 1 | loop, tt, schematic, transistors and ctrl in d_cosim |
| reference spur at 600 MHz | −29.0 dBc | −35 | loop, tt, schematic (the row asks for the extracted ring) |
| peak-to-peak deterministic jitter | 55.1 ps | | loop, tt, schematic |
| spur against DJpp cross-check | 3.3 dB | 6 | loop, tt, schematic |
| output phase drift, periods 15 to 25 | 3.7 ps | 5 | loop, tt, schematic |
| Δ after the 4 LSB code step, measured and predicted | +25.4 against +31.0 ps | ±30 % | loop, tt, schematic |
| exponential fit of the output phase over periods 5 to 15, after a 50 ps reference step | 67 ns | | loop, tt, schematic; the step itself is absorbed within about one period (β near 1), and the fit follows the slow drift of the settled point |
| power at 600 MHz, analog plus ctrl | 2.51 (2.21 + 0.30) mW | 10 | loop, tt, schematic; ctrl from OpenSTA at activity 0.1 |
| loop bench CPU time | 24 min | 30 | loop, tt, one run outside sign-off |
| whole loop locked, spur, DJpp, drift | 0, −21.1 dBc, 141 ps, 8.0 ps | 1, −35, , 5 | loop, ss_hot, schematic |
| band margin at 400, 500, 600 MHz | 41.9, 42.5, 36.7 % | ≥ 15 | osc, tt, schematic |
| band margin at 400, 500, 600 MHz | 32.0, 34.6, 20.5 % | ≥ 15 | osc, ss_hot, schematic |
| band margin at 400, 500, 600 MHz | 49.2, 44.4, 49.8 % | ≥ 15 | osc, ff_cold, schematic |
| smallest fine ratio, bank ratio | 1.78, 3.86 | ≥ 1.4, near 4 | osc, tt, schematic |
| divider delay D to en, N = 12 | 144 / 190 / 114 ps | | divider, tt / ss_hot / ff_cold, schematic |
| hit margin in lock states 1 and 2, N = 12 | 1061 / 228 ps | > 0 | divider, tt, schematic |
| divider recovery from an illegal state, N = 12 | 14 cycles | ≤ 2N | divider, tt, schematic |
| GRO period T_g | 1010 / 1359 / 771 ps | near 1 ns | tdc, tt / ss_hot / ff_cold, schematic |
| injection pulse width, pw = 0 to 7 | 78 to 278 ps | 60 to 270 | pulse_gen, tt, schematic |
| output buffer duty at 400, 500, 600 MHz, 45 % drive | 48.4, 48.8, 49.0 % | 45 to 55 | out_buffer, tt, schematic |
| vfine at code 0 and 255, RC pole | 0.600 V, 1.247 V, 522 kHz | pole near 500 kHz | dac, tt, schematic |
| β and lock range at N = 12 | 0.98, 0.86 % | > 0.3 % | injection, tt, schematic |
| start-up after a supply ramp | 1.07 / 1.33 / 0.89 us | 5.1 us | startup, tt / ss_hot / ff_cold, schematic |
| worst settled error of the T_g sweep | 30.3 ps | 4 (plan) | model, tt, behavioural blocks with ctrl |


## Blocks

| block | what it is |
|---|---|
| pulse_gen | ref AND its delayed inverse, width 60 to 270 ps from pw[2:0]; buffers ref to the logic clock |
| ring_core | four pseudo-differential starved stages with keepers, 4-bit MIM band bank whose off plates are held at vdda, fine control on vfine, NMOS injection switch across (p0, n0) |
| out_buffer | AC-coupled self-biased inverter and a second inverter |
| divider | TSPC Johnson counter, modulus 8, 10 or 12, windows A and B, hit flop, miss flag sampled through a replica of the buffer and divider delay, cycle swallow, reset |
| tdc | five-stage GRO gated by the windows, one ripple counter, A and B registers, 16 speed levels latched with register B |
| dac | 8-bit R-2R in res_high_po with a 500 kHz RC filter |
| bias | threshold-referenced current with a self-disabling start-up and a 3 kHz RC filter on vbp and vbn, bypassed during start-up |
| ctrl | SystemVerilog: APB-style register port, sequencer (BIAS, BAND, FINE, PHASE, CHECK, ACQUIRE, TRACK, FREERUN, PRESET, ERROR), frequency counter and reference-loss detector in the div_out domain, CDS of the counts, accumulator, delta-sigma modulator, gears, GRO scramble |

Ports and signals are listed in [doc/blocks.md](doc/blocks.md). The design review of the plan, with the run that covers each finding, is in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way is kept in [doc/notes/](doc/notes/).

## Set-up and commands

The project needs ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, OpenVAF, Yosys, OpenSTA, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, each of these two commands builds everything it needs first (a Python environment under `build/venv`, the netlists from the schematics, the Verilog-A models and the compiled logic):

```
make loop        # whole-loop lock on transistors at tt, with its figures
make logic       # ctrl's logic bench around the behavioural analog blocks, and the reset test
make check       # the project's tests, then `signoff run signoff/gabilo.toml`, then the open items
make noise-plot  # phase noise by source from a run folder of the noise budget (NOISE_RUN)
```

One bench at one corner runs with `signoff sim signoff/gabilo.toml BENCH --corner CORNER`.

`make check` is the test command that CI runs through `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and one symbol a block |
| benches/ | block benches as ngspice decks |
| gabilo/ | the command benches and the measurement code (Python) |
| rtl/ | ctrl and its co-simulation wrapper |
| model/ | the behavioural loop: Verilog-A oscillator, behavioural blocks, decks |
| flow/ | synthesis and power scripts for ctrl |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, test inputs (cases) and planted faults |
| doc/ | block contract, design review, notes and plots |
