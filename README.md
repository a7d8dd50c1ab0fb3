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

Every block of the loop is built on transistors or in SystemVerilog, and the whole of ctrl runs: register port, calibration sequencer, frequency counter, reference-loss detector, CHECK and the tracking gears. The ring core is drawn in Magic Tcl, passes DRC and LVS, and every bench that holds it simulates its extraction (capacitance only); the other analog blocks are schematic netlists. ctrl passes its logic bench around a behavioural model of the analog blocks and its reset test.

The whole loop runs on transistors with ctrl in d_cosim and the register port driven from the bench, in three short runs started in lock through PRESET at each corner: a balance run, then the spur run and its twin with a 50 ps reference phase step side by side. The transistor run shows the count of output cycles in every period, the phase drift over the spur window, the miss flag and the correction of a code step against the run's own vfine. ctrl's lock flag there comes from PRESET's path, which skips the frequency check. Calibration and lock detection with the frequency check are shown by the model bench, whose behavioural loop is fitted to the blocks at the corner and runs the real ctrl through d_cosim from reset.

On the extracted ring core the loop locks and holds lock at every corner: 12 output cycles in every period, a phase drift of 2.7 to 4.9 ps over the spur window, no miss, and a code step of the commanded sign within 30 % of its prediction. The spur run is started off its balance by the spur budget's 4 ps a period for settled error plus the balance's own tolerance of 0.05 quanta, on the side that gives the larger spur, so the spur figure is pessimistic and stands only where the residual held over the spur window lies at or beyond 4 ps on that side. It held −9.1, −11.3 and −10.2 ps a period at tt, ss_hot and ff_cold (ff_cold after its one repeat from −3.6 ps), for a reference spur of −44.0, −41.5 and −43.4 dBc. The settling of a 50 ps phase step agrees with the model within 1.8 to 3.4 %, and the effective β of the model's twin lies within 2.3 to 5.4 % of the transistors'. The correction of the CHECK code step a period does not agree yet (16 to 200 % against 20 %), because the step ramps through the DAC filter while the modulator's dither moves the periods after each toggle by several ps, and the two benches toggle in different periods. The drift row is still missed (0.020 to 0.080 %), because the released bank plates settle to vmid with 10 to 16 ns, which needs the bank repair of the ring core (design review D19 and findings 32 to 35). Every mismatch sample of the duty bench now finds its own band and code at each target, and all 30 read 47.97 to 50.20 %. The model bench locks from reset in 65.8 to 66.0 us at every corner, and the noise budget's own bench gives a jitter estimate of 0.95 ps at tt. CI catches all four planted faults, each on a short bench.

Every unmet row and every part not built is listed in `signoff/pending`, so `signoff run signoff/gabilo.toml` ends in SIGNOFF OPEN, not PASS. The flow rows of ctrl, the buffered DAC reference, the duty bench in lock, the bank repair of the drawn ring core, the datasheet and the long sweeps are not built yet.

## Results

The figures come from the benches of `signoff/gabilo.toml` and `signoff/ring_core.toml`, in one `.ci/run` on a clean clone with an empty HOME at commit 4a1dfb7, which ended in SIGNOFF OPEN for gabilo.toml (36 of 42 spec items, the six open rows listed in `signoff/pending`) and SIGNOFF PASS for ring_core.toml, in 56.6 minutes and 333 CPU-minutes. The ring core is its extracted layout (capacitance only) in every bench that holds it, and the other analog blocks are schematic netlists; no figure has mismatch unless the row says so. signoff's own table and values.csv label every row of gabilo.toml "on the schematic", also where the bench simulated the ring core's extraction; the run folder's cells.spice shows which (its ring_core begins "extracted by Magic"). Noise and jitter are estimates from simulated sensitivities. The rows marked `signoff sim` with the hold latch on g4 come from runs at each corner of the loop bench of fadf292 with the TDC's hold latch (its schematic as at 7763afe), which is the design as it stands; the `.ci/run` at 159bd83 (37.2 minutes, 251 CPU-minutes, SIGNOFF OPEN with 37 of 43 rows) gave the same figures.

| figure | tt | ss_hot | ff_cold | limit | bench, view |
|---|---|---|---|---|---|
| band margin at 400 MHz | 48.2 % | 46.5 % | 38.4 % | ≥ 15 | osc, extracted |
| band margin at 500 MHz | 45.3 % | 39.5 % | 34.4 % | ≥ 15 | osc, extracted |
| band margin at 600 MHz | 37.7 % | 38.2 % | 38.9 % | ≥ 15 | osc, extracted |
| 600 MHz on the ring core alone (ring_margin_600), with the bias the bench derives | 37.5 %, 20.20 uA | 38.4 %, 16.00 uA | 38.8 %, 24.64 uA | ≥ 15 | ring (ring_core.toml), extracted |
| band 0 at code 255 | 916 MHz | 702 MHz | 1280 MHz | ≥ 850 at ss_hot on the wired schematic (open) | osc, extracted |
| bank switch voltage, worst, and forward bias, worst, every bit on and off settled | 1.71, 0.00 V | 1.68, 0.02 V | 1.75, −0.00 V | ≤ 1.95, ≤ 0.3 | switches, extracted |
| bank switch at turn-off 15 to 0 (printed, not bound): worst voltage, forward bias, time below −0.3 V | 1.65 V, 0.76 V, 5.2 ns | 1.62 V, 0.66 V, 6.5 ns | 1.69 V, 0.78 V, 3.9 ns | | switches, extracted |
| bank switch through the mixed change 7 to 8 and back (printed, not bound) | 1.75 V, 0.75 V, 4.0 ns | 1.73 V, 0.66 V, 5.2 ns | 1.77 V, 0.74 V, 3.1 ns | | switches, extracted |
| ring power near 600 MHz, with the vmid and vlow generators | 2.75 mW | 2.28 mW | 3.72 mW | | osc, extracted |
| drift 20 ns against 1 us after a band change | 0.0376 % | 0.0800 % | 0.0202 % | ≤ 0.01 (open) | drift, extracted |
| lock time, reset release to lock | 65.87 us | 65.99 us | 65.81 us | ≤ 100 | model, behavioural blocks fitted at the corner, real ctrl |
| lock range at N = 12 | 0.837 % | 0.838 % | 0.820 % | ≥ 0.3 | model bench's injection runs, extracted |
| integrated jitter, 10 kHz to 25 MHz, 600 MHz | 0.95 ps | | | ≤ 8 (stretch 6) | noise, budget from .noise and charge kicks, estimate |
| whole loop locked (loop.locked) | 1 | 1 | 1 | 1 | loop, extracted, `signoff sim` with the hold latch on g4, ctrl in d_cosim |
| output cycles a period, drift over the spur window, misses | 12 every period, 3.1 ps, 0 | 12 every period, 2.7 ps, 0 | 12 every period, 4.9 ps, 0 | N, ≤ 5 ps, 0 | loop, extracted, `signoff sim` with the hold latch on g4 |
| residual held over the spur window, side (each try) | −9.1 ps, slower | −11.3 ps, slower | −10.2 ps, slower (−3.6, then −10.2 after one repeat) | at or beyond 4 ps on the worse side, or no spur figure | loop, extracted, `signoff sim` with the hold latch on g4 |
| code step, measured against predicted from the run's vfine, sign against the command | 6.34 against 6.22 ps, right | 3.39 against 3.81 ps, right | 1.46 against 1.43 ps, right | ±30 %, sign | loop, extracted, `signoff sim` with the hold latch on g4 |
| reference spur at 600 MHz, at the held residual | −44.0 dBc | −41.5 dBc | −43.4 dBc | ≤ −35 (stretch −45, missed) | loop, extracted, `signoff sim` with the hold latch on g4 |
| spur cross-check against the periodic DJpp (periodic, whole DJpp; gap to the whole DJpp) | 2.35 dB (8.8, 12.5 ps; 5.40 dB) | 1.05 dB (10.0, 12.2 ps; 2.76 dB) | 1.89 dB (8.9, 14.4 ps; 6.08 dB) | ≤ 6 dB on the periodic DJpp | loop, extracted, `signoff sim` with the hold latch on g4 |
| settling of a 50 ps phase step, transistors against model, agreement (twin difference before the step) | 0.944 against 0.927 ns, 1.79 % (0 ps) | 1.100 against 1.062 ns, 3.42 % (0 ps) | 0.823 against 0.805 ns, 2.23 % (0 ps) | ≤ 20 % (≤ 1 ps) | loop, extracted, `signoff sim` with the hold latch on g4, twin rule |
| effective β of the twins, transistors against model, agreement | 1.086 against 1.035, 4.8 % | 1.049 against 0.993, 5.4 % | 1.072 against 1.047, 2.3 % | ≤ 10 % | loop, extracted, `signoff sim` with the hold latch on g4 |
| CHECK code step's correction a period, model against transistors | 7.37 against 6.34 ps, 16.3 % | 7.02 against 3.39 ps, 107 % | 4.37 against 1.46 ps, 200 % | ≤ 20 % (open) | loop, extracted, `signoff sim` with the hold latch on g4 |
| power at 600 MHz, analog plus ctrl | 5.33 (3.98 + 1.35) mW | 4.58 (3.23 + 1.35) mW | 6.57 (5.22 + 1.35) mW | ≤ 10 | loop, extracted, `signoff sim` with the hold latch on g4; ctrl from Yosys and OpenSTA at activity 0.1 |
| output duty over 10 mismatch samples at 400, 500 and 600 MHz, each at its target within 1 %, worst sample | 48.61 to 49.71 %, sample 2 at 600 MHz | 47.97 to 49.50 %, sample 2 at 600 MHz | 49.14 to 50.20 %, sample 3 at 600 MHz | 45 to 55 | buffer, extracted |
| miss flag, worst margin | 352 ps | 305 ps | 359 ps | > 0 | divider, schematic |
| GRO speed levels, largest step at 130 quanta, span at 49 | 0.44, 2.31 quanta | 0.42, 2.24 | 0.44, 2.31 | ≤ 0.5, ≥ 2 | tdc_levels, schematic |
| TDC reads that slip by 5 quanta or more, window A closed in 0.1 ps steps around two points of each edge of g4 (104 reads) | 0, worst 1 quantum | 0, worst 1 | 0, worst 1 | 0 | tdc_closes, schematic, `signoff sim` with the hold latch on g4 |
| start-up after a supply ramp, and from a latched ring | 1.55 us, 0.0022 us | 1.80 us, 0.0029 us | 1.63 us, 0.0016 us | ≤ 5.1 | startup, extracted |
| divider recovery from an illegal state, N = 12 and 8 | 14, 7 cycles | 14, 7 cycles | 14, 7 cycles | ≤ 2N | divider, schematic |
| divider pass flags: reset, hit reads at N = 12 and 8, the 60 ps pulse, the cycle swallow | 1, 1, 1, 1, 1 | 1, 1, 1, 1, 1 | 1, 1, 1, 1, 1 | 1 each | divider, schematic |
| hit margin, lock states 1 and 2, N = 12 | 919, 85 ps | 840, 7.3 ps | 993, 160 ps | ≥ 0 | divider, schematic |
| logic bench failures, error cases, unknown outputs after reset | 0, 2, 0 | | | 0, ≥ 1, 0 | logic, Icarus |
| ring core area, extracted wiring | 21578 um2, 1417 fF | | | reported | ring_core.toml, extracted |
| planted faults caught, figure against clean | bank_switch_source 2.02 against 1.75 V at ff_cold; weak_injection 25.9 against 0.95 ps at tt; logic_delta_sign 131 failed checks against 0; bank_plate_grounded −7.3 against 38.4 % at ss_hot | | | 4 of 4 | signoff run, faults |

The spur cross-check holds the reference-periodic part of the DJpp, because DJpp = (2/π)·T_out·10^(spur/20) is the relation between a periodic jitter and its spur. The whole DJpp also holds the modulator's wander of the code (2.3 to 3.6 ps in this run), which lies on no reference harmonic, so its gap to the spur is printed beside the row and not bound.

The noise budget at tt gives, by source: ring devices 0.55 ps, bias 0.36 ps, fine path 0.48 ps, pulse_gen and switch 0.15 ps, TDC quantisation 0.28 ps and a typical 50 MHz crystal 0.37 ps, at band 4, code 164 and β = 1.021 that the noise bench finds for itself (noise bench at tt in the .ci/run at 4a1dfb7, estimate). `doc/plots/phase_noise_tt.png` plots that run's budget, and `doc/plots/ring_core_layout.png` the ring core's layout.

## Blocks

| block | what it is |
|---|---|
| pulse_gen | ref AND its delayed inverse, width 60 to 270 ps from pw[2:0]; buffers ref to the logic clock |
| ring_core | four pseudo-differential starved stages with keepers, 4-bit MIM band bank whose off plates are held at vmid (about 0.8 V) and whose switches return to vlow (about 0.27 V), a dummy of the buffer's input on n2, fine control on vfine, NMOS injection switch across (p0, n0); drawn in Magic Tcl |
| out_buffer | AC-coupled self-biased inverter and a second inverter |
| divider | TSPC Johnson counter, modulus 8, 10 or 12, windows A and B, hit flop, miss flag sampled through a replica of the buffer and divider delay, cycle swallow, reset |
| tdc | five-stage GRO gated by the windows, one ripple counter, A and B registers, 16 speed levels latched with register B, a latch that holds the reading of g4 while the GRO is held |
| dac | 8-bit R-2R in res_high_po with a 500 kHz RC filter |
| bias | threshold-referenced current with a self-disabling start-up and a 3 kHz RC filter on vbp and vbn, bypassed during start-up |
| ctrl | SystemVerilog: APB-style register port, sequencer (BIAS, BAND, FINE, PHASE, CHECK, ACQUIRE, TRACK, FREERUN, PRESET, ERROR), frequency counter and reference-loss detector in the div_out domain, CDS of the counts, accumulator, delta-sigma modulator, gears, GRO scramble |

Ports and signals are listed in [doc/blocks.md](doc/blocks.md). The design review of the plan, with the run that covers each finding, is in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way is kept in [doc/notes/](doc/notes/).

## Set-up and commands

The project needs ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenSTA, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, each of these two commands builds everything it needs first (a Python environment under `build/venv`, the netlists from the schematics, the Verilog-A models and the compiled logic):

```
make loop        # whole-loop lock on transistors at tt, with its progress as it runs and then its figures
make layout      # the ring core's GDS under build/layout (make layout-plot draws its picture)
make logic       # ctrl's logic bench around the behavioural analog blocks, and the reset test
make check       # the project's tests, then `signoff run` on every configuration in signoff/, then the open items
make noise-plot  # phase noise by source from the noise bench's run folder (NOISE_RUN, default that of signoff run)
make tg-sweep    # the model's T_g sweep with the GRO scramble at tt, ss_hot and ff_cold (outside CI)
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
