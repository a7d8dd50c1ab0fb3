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

RESULTS_STATUS

## Results

RESULTS_TABLE

## Blocks

| block | what it is |
|---|---|
| pulse_gen | ref AND its delayed inverse, width 60 to 270 ps from pw[2:0]; buffers ref to the logic clock |
| ring_core | four pseudo-differential starved stages with keepers, 4-bit MIM band bank, fine control on vfine, NMOS injection switch across (p0, n0) |
| out_buffer | AC-coupled self-biased inverter and a second inverter |
| divider | TSPC Johnson counter, modulus 8, 10 or 12, windows A and B, hit flop, cycle swallow, reset |
| tdc | five-stage GRO gated by the windows, one ripple counter, A and B registers |
| dac | 8-bit R-2R in res_high_po with a 500 kHz RC filter |
| bias | threshold-referenced current with a self-disabling start-up |
| ctrl | SystemVerilog: CDS of the counts, accumulator, delta-sigma modulator, gears, PRESET, PHASE and TRACK |

Ports and signals are listed in [doc/blocks.md](doc/blocks.md). The design review of the plan, with the run that covers each finding, is in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way is kept in [doc/notes/](doc/notes/).

## Set-up and commands

The project needs ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, OpenVAF, Yosys, OpenSTA, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, each of these two commands builds everything it needs first (a Python environment under `build/venv`, the netlists from the schematics, the Verilog-A models and the compiled logic):

```
make loop     # whole-loop lock on transistors at tt, with its figures
make check    # the project's tests, then `signoff run signoff/gabilo.toml`, then the open items
```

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
