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

Every block of the loop is built on transistors (schematics with estimated wire loads) or in SystemVerilog, and the whole of ctrl runs: register port, calibration sequencer, frequency counter, reference-loss detector, CHECK and the tracking gears. ctrl passes its logic bench around a behavioural model of the analog blocks and its reset test. The model bench fits the behavioural loop to the blocks at each corner and runs the real ctrl through d_cosim: lock time, jitter estimate and the settling of a phase step are met. The band margins, the extraction reserve, the duty cycle under mismatch, the miss flag and the GRO speed levels are met at every corner on the schematic.

The whole loop on transistors, with ctrl in d_cosim and the register port driven from the bench, locks and holds lock at tt, ss_hot and ff_cold from its balanced preset: 12 output cycles in every period, no miss, 1.5 to 2.7 ps of phase drift over the spur window and a code-step response within 30 % of the one that the run's own vfine predicts. The reference spur is −38.3, −47.9 and −43.8 dBc on the schematic, within 3.5 dB of the spur that the jitter pattern repeating every reference period gives. The settling of a 50 ps phase step is not resolved to 20 % agreement with the model, because the code's modulator dither moves both figures by about 1 ns, and the band drift row is met only at ss_hot. A whole CI run takes longer than the plan's 60 minutes. The ring core's layout and the stock flow of ctrl are not built. Every unmet row and every part not built is listed in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN, not PASS. Nothing is extracted yet.

## Results

Figures from the benches of `signoff/gabilo.toml` on the schematic netlists (transistors unless the row says otherwise), from one `signoff run` through `.ci/run` on a clean clone with an empty HOME at commit d2bb5a6 (85.9 minutes on 8 cores, SIGNOFF OPEN, spec 28 of 33 items, faults 2 of 2; the commits after it change only documents and the reasons of open items). Noise and jitter are estimates from simulated sensitivities.

| figure | tt | ss_hot | ff_cold | limit | bench, view |
|---|---|---|---|---|---|
| band margin at 400 MHz | 46.1 % | 38.8 % | 37.3 % | ≥ 15 | osc, schematic |
| band margin at 500 MHz | 35.9 % | 43.4 % | 36.2 % | ≥ 15 | osc, schematic |
| band margin at 600 MHz | 44.0 % | 28.0 % | 35.3 % | ≥ 15 | osc, schematic |
| band 0 at code 255 (extraction reserve) | 1198 MHz | 925 MHz | 1545 MHz | ≥ 850 at ss_hot | osc, schematic |
| drift 20 ns against 2 us after a band change | 0.0153 % | 0.0048 % | 0.0187 % | ≤ 0.01 | drift, schematic, band change run at reltol 1e-4 |
| lock time, reset release to lock | 65.8 us | 66.0 us | 65.9 us | ≤ 100 | model, behavioural blocks fitted at the corner, real ctrl |
| integrated jitter, 10 kHz to 25 MHz, 600 MHz | 1.59 ps | | | ≤ 8 (stretch 6) | model bench noise budget, estimate |
| settling of a 50 ps phase step, model | 1.55 ns | 0.98 ns | 1.22 ns | | model |
| settling, transistors, and agreement | 0.69 ns, 126 % | 1.39 ns, 29 % | 3.87 ns, 68 % | ≤ 20 % | loop, schematic |
| output duty, worst of 10 mismatch samples | 48.51 % | 47.79 % | 49.0 % | 45 to 55 | buffer, schematic |
| whole loop locked (loop.locked) | 1 | 1 | 1 | 1 | loop, schematic, ctrl in d_cosim |
| output cycles a period (periods 6 to 26), drift over periods 6 to 13 | 12 every period, 1.74 ps | 12 every period, 1.53 ps | 12 every period, 2.65 ps | N, ≤ 5 ps | loop, schematic |
| code step (11/16, 16/16 and 8/16 LSB), measured and predicted from the run's vfine | 13.2 against 13.8 ps | 7.4 against 8.3 ps | 13.1 against 13.3 ps | ±30 % | loop, schematic |
| reference spur at 600 MHz | −38.3 dBc | −47.9 dBc | −43.8 dBc | ≤ −35 (extracted ring) | loop, schematic |
| DJpp whole and periodic, spur cross-check on the periodic | 21.9, 18.4 ps, 3.09 dB | 7.3, 5.9 ps, 2.77 dB | 12.4, 10.1 ps, 3.46 dB | ≤ 6 dB | loop, schematic |
| vfine ripple at 50 MHz over the spur window | 2.6 uV | 8.3 uV | 1.2 uV | | loop, schematic |
| power at 600 MHz, analog plus ctrl | 4.31 (2.96 + 1.35) mW | | | ≤ 10 | loop, schematic; ctrl from Yosys and OpenSTA at activity 0.1 |
| miss flag, worst margin | 352 ps | 305 ps | 359 ps | > 0 | divider, schematic |
| GRO speed levels, largest step at 130 quanta, span at 49 | 0.44, 2.31 quanta | 0.42, 2.24 | 0.44, 2.31 | ≤ 0.5, ≥ 2 | tdc_levels, schematic |
| start-up after a supply ramp, and from a latched ring | 1.44 us, 0.0013 us | 1.69 us, 0.0017 us | 1.38 us, 0.0010 us | ≤ 5.1 | startup, schematic |
| divider recovery from an illegal state, N = 12 and 8 | 14, 7 cycles | 14, 7 cycles | 14, 7 cycles | ≤ 2N | divider, schematic |
| hit margin, lock states 1 and 2, N = 12 | 919, 85 ps | 840, 7.3 ps | 993, 160 ps | ≥ 0 | divider, schematic |
| lock range at N = 12 | 0.906 % | 0.869 % | 0.956 % | ≥ 0.3 | model bench's injection runs, schematic |
| logic bench failures, error cases, unknown outputs after reset | 0, 2, 0 | | | 0, ≥ 1, 0 | logic, Icarus |
| T_g sweep with the scramble, worst settled error | 2.76 ps (logic bench); 5.5 ps (model) | 10.6 ps (model, `make tg-sweep`) | 4.0 ps (model, sign-off run before) | 4 (plan) | logic and model; `make tg-sweep` at ss_hot and ff_cold |

The noise budget at tt gives, by source: ring devices 0.89 ps, bias 0.59 ps, fine path 1.07 ps, pulse_gen and switch below 0.2 ps, TDC quantisation 0.28 ps and a typical 50 MHz crystal 0.37 ps (model bench at tt, estimate). `doc/plots/phase_noise_tt.png` plots them.

## Blocks

| block | what it is |
|---|---|
| pulse_gen | ref AND its delayed inverse, width 60 to 270 ps from pw[2:0]; buffers ref to the logic clock |
| ring_core | four pseudo-differential starved stages with keepers, 4-bit MIM band bank whose off plates are held at vmid (about 0.8 V) and whose switches return to vlow (about 0.27 V), a dummy of the buffer's input on n2, fine control on vfine, NMOS injection switch across (p0, n0); drawn in Magic Tcl |
| out_buffer | AC-coupled self-biased inverter and a second inverter |
| divider | TSPC Johnson counter, modulus 8, 10 or 12, windows A and B, hit flop, miss flag sampled through a replica of the buffer and divider delay, cycle swallow, reset |
| tdc | five-stage GRO gated by the windows, one ripple counter, A and B registers, 16 speed levels latched with register B |
| dac | 8-bit R-2R in res_high_po with a 500 kHz RC filter |
| bias | threshold-referenced current with a self-disabling start-up and a 3 kHz RC filter on vbp and vbn, bypassed during start-up |
| ctrl | SystemVerilog: APB-style register port, sequencer (BIAS, BAND, FINE, PHASE, CHECK, ACQUIRE, TRACK, FREERUN, PRESET, ERROR), frequency counter and reference-loss detector in the div_out domain, CDS of the counts, accumulator, delta-sigma modulator, gears, GRO scramble |

Ports and signals are listed in [doc/blocks.md](doc/blocks.md). The design review of the plan, with the run that covers each finding, is in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way is kept in [doc/notes/](doc/notes/).

## Set-up and commands

The project needs ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenSTA, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, each of these two commands builds everything it needs first (a Python environment under `build/venv`, the netlists from the schematics, the Verilog-A models and the compiled logic):

```
make loop        # whole-loop lock on transistors at tt, with its figures
make layout      # the ring core's GDS under build/layout (make layout-plot draws its picture)
make logic       # ctrl's logic bench around the behavioural analog blocks, and the reset test
make check       # the project's tests, then `signoff run` on every configuration in signoff/, then the open items
make noise-plot  # phase noise by source from a run folder of the noise budget (NOISE_RUN)
make tg-sweep    # the model's T_g sweep with the GRO scramble at tt, ss_hot and ff_cold (CI runs it at tt)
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
| layout/ | the ring core's layout script (Magic Tcl) and its picture script |
| signoff/ | the sign-off configurations (gabilo.toml for the IP, ring_core.toml for the drawn ring core), the locked limits and the open items |
| tests/ | pytest tests, test inputs (cases) and planted faults |
| doc/ | block contract, design review, notes and plots |
