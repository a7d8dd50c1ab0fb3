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

On the extracted ring core the loop locks and holds lock at tt and ss_hot, with a reference spur of −52.3 and −47.0 dBc (the stretch limit of −45 dBc is met there too; −39.5 dBc at ff_cold) and a settling of the phase step within 1.9 and 2.7 % of the model's by the twin rule. At ff_cold the ring keeps 12 cycles in every period with no miss and a spur of −39.5 dBc, but its natural frequency moves away from the balance during the run, so the phase drifts 133 ps over the spur window and the lock row is missed there. The twin of that run does not follow the phase step, so its settling has no figure there. The duty bench still runs its samples on a band and code table of the ring before its second widening, and 10 of its 30 samples ran too far from their target to be read. The bank's off plates are now held near mid-rail, so every bank switch stays within the kit's 1.95 V and 0.3 V of forward bias, but the repaired hold settles slowly after a band change: the drift row is missed at every corner, and the start-up row at ff_cold. The model bench locks from reset in 65.9 to 66.0 us at every corner, and the jitter estimate is 1.30 ps at tt.

Every unmet row and every part not built is listed in `signoff/pending`, so `signoff run signoff/gabilo.toml` ends in SIGNOFF OPEN, not PASS. The flow rows of ctrl, the buffered DAC reference, the duty bench in lock, the datasheet and the long sweeps are not built yet.

## Results

The figures come from the benches of `signoff/gabilo.toml` and `signoff/ring_core.toml`. The ring core is its extracted layout (capacitance only) in every bench that holds it, and the other analog blocks are schematic netlists; no figure has mismatch unless the row says so. Most come from one `.ci/run` on a clean clone with an empty HOME at commit 66ddefa (SIGNOFF OPEN for gabilo.toml, SIGNOFF PASS for ring_core.toml). The model bench at ff_cold (at d331140) and at tt (at 3a142ff) come from `signoff sim` runs of the same benches, because the run at 66ddefa stopped the model bench at tt in the noise budget, which read the injection switch by its schematic name, and at ff_cold in its settled-error run; those commits find the switch and the replica by their nets and let the model bench go on to its cold start, and change nothing else that the rows read. At ff_cold the loop bench of that run printed its figures and then stopped, because the twin's settling could not be read, so signoff took none of them; the bench now leaves only settling_error_pct unprinted in that case, which a reanalysis of that run's waveforms with `python -m gabilo.loop reanalyse` confirmed (spur −39.5 dBc, cross-check 2.87 dB, loop.locked 0, exit code 0). Noise and jitter are estimates from simulated sensitivities.

| figure | tt | ss_hot | ff_cold | limit | bench, view |
|---|---|---|---|---|---|
| band margin at 400 MHz (band) | 48.2 % (8) | 46.5 % (4) | 38.4 % (12) | ≥ 15 | osc, extracted |
| band margin at 500 MHz (band) | 45.3 % (4) | 39.4 % (1) | 34.5 % (7) | ≥ 15 | osc, extracted |
| band margin at 600 MHz (band) | 37.7 % (1) | 38.3 % (0) | 38.9 % (4) | ≥ 15 | osc, extracted |
| 600 MHz on the ring core alone (ring_margin_600) | 37.6 % | 38.5 % | 38.8 % | ≥ 15 | ring (ring_core.toml), extracted |
| band 0 at code 255 | 916 MHz | 702 MHz | 1281 MHz | ≥ 850 at ss_hot on the wired schematic (open) | osc, extracted |
| bank switch voltage, worst, and forward bias, worst | 1.74, 0.04 V | 1.71, 0.08 V | 1.78, −0.01 V | ≤ 1.95, ≤ 0.3 | osc, extracted |
| bank switch at turn-off (printed, not bound): worst voltage, forward bias, time below −0.3 V | 1.67 V, 0.76 V, 6.6 ns | 1.62 V, 0.66 V, 6.8 ns | 1.70 V, 0.78 V, 4.2 ns | | osc, extracted |
| ring power near 600 MHz | 2.60 mW | 2.17 mW | 3.53 mW | | osc, extracted |
| drift 20 ns against 1 us after a band change | 0.181 % | 0.285 % | 0.162 % | ≤ 0.01 (open) | drift, extracted |
| lock time, reset release to lock | 65.91 us | 66.01 us | 65.93 us | ≤ 100 | model, behavioural blocks fitted at the corner, real ctrl |
| lock range at N = 12 | 0.836 % | 0.834 % | 0.894 % | ≥ 0.3 | model bench's injection runs, extracted |
| integrated jitter, 10 kHz to 25 MHz, 600 MHz | 1.30 ps | | | ≤ 8 (stretch 6) | model bench noise budget, estimate |
| whole loop locked (loop.locked) | 1 | 1 | 0 (open) | 1 | loop, extracted, ctrl in d_cosim |
| output cycles a period, drift over the spur window, misses | 12 every period, 3.77 ps, 0 | 12 every period, 2.27 ps, 0 | 12 every period, 133 ps, 0 | N, ≤ 5 ps, 0 | loop, extracted |
| mean advance over the spur window less the 4 ps offset | +0.013 quanta | +0.008 quanta | −0.178 quanta | within ±0.05 | loop, extracted |
| code step, measured against predicted from the run's vfine | 4.41 against 4.64 ps | 4.48 against 3.92 ps | 79.4 against 6.1 ps | ±30 % | loop, extracted |
| reference spur at 600 MHz | −52.3 dBc | −47.0 dBc | −39.5 dBc | ≤ −35 (stretch −45) | loop, extracted |
| spur cross-check against the periodic DJpp (DJpp whole, periodic) | 4.05 dB (7.5, 4.1 ps) | 3.82 dB (10.0, 7.4 ps) | 2.87 dB (63.3 ps whole) | ≤ 6 dB | loop, extracted |
| settling of a 50 ps phase step, transistors against model (β), agreement | 0.945 against 0.927 ns (1.034), 1.86 % | 1.101 against 1.071 ns (0.996), 2.74 % | transistor twin did not follow the step (open) | ≤ 20 % | loop, extracted, twin rule |
| power at 600 MHz, analog plus ctrl | 5.17 (3.82 + 1.35) mW | | | ≤ 10 | loop, extracted; ctrl from Yosys and OpenSTA at activity 0.1 |
| output duty over the mismatch samples that ran (10 of 30 ran too far from their target to be read, open) | 48.6 to 49.7 % (6 of 10) | 48.1 to 49.4 % (9 of 10) | 49.0 to 50.6 % (5 of 10) | 45 to 55 | buffer, extracted |
| miss flag, worst margin | 352 ps | 305 ps | 359 ps | > 0 | divider, schematic |
| GRO speed levels, largest step at 130 quanta, span at 49 | 0.44, 2.31 quanta | 0.42, 2.24 | 0.44, 2.31 | ≤ 0.5, ≥ 2 | tdc_levels, schematic |
| start-up after a supply ramp, and from a latched ring | 1.79 us, 0.0022 us | 1.96 us, 0.0029 us | the ramp case does not settle within 1 % (open) | ≤ 5.1 | startup, extracted |
| divider recovery from an illegal state, N = 12 and 8 | 14, 7 cycles | 14, 7 cycles | 14, 7 cycles | ≤ 2N | divider, schematic |
| hit margin, lock states 1 and 2, N = 12 | 919, 85 ps | 840, 7.3 ps | 993, 160 ps | ≥ 0 | divider, schematic |
| logic bench failures, error cases, unknown outputs after reset | 0, 2, 0 | | | 0, ≥ 1, 0 | logic, Icarus |
| ring core area, extracted wiring | 21578 um2, 1417 fF | | | reported | ring_core.toml, extracted |

The noise budget at tt gives, by source: ring devices 0.66 ps, bias 0.56 ps, fine path 0.84 ps, pulse_gen and switch 0.15 ps, TDC quantisation 0.28 ps and a typical 50 MHz crystal 0.37 ps (model bench at tt on the extracted ring core, estimate). `doc/plots/phase_noise_tt.png` still plots an earlier budget. The ring core's layout is plotted in `doc/plots/ring_core_layout.png`.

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
