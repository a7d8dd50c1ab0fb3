# Injection bench

The injection bench (`gabilo.injection`) measures how far one inj pulse moves the phase of the free-running ring, and turns that phase response into the injection's loop gain β and the lock range at N = 8, 10 and 12. Every block is the schematic netlist as on the chip: bias, ring_core, out_buffer, pulse_gen, divider and dac, with the clock sink and logic input loads of the whole-loop bench. No ideal source drives vfine, vbp, vbn or inj. The code and band reach the dac and ring through 1 kOhm static levels, and inj comes from pulse_gen at the widest pulse (pw = 7), driven by a reference edge of 100 ps through 50 Ohm with inj_en high.

## Method

For each N the bench first finds a band and code that put the free-running ring within 0.5 % of N × 50 MHz, and it stops with an error if the nearest point is more than 1 % off. Bands 0 and 4 are run at codes 128 and 192, the band whose two codes straddle the target most evenly is taken from a period that is linear in the band, and up to three secant rounds on the code follow. The search runs take 9 ns each with the reference held low.

The phase response then runs in one ngspice process for each N. One free-running run gives the grids of rising and falling pair-0 crossings (p0 − n0). Twelve more runs each place a single reference edge 3 ns after the start, stepped across one ring period. The second half period is offset by half a step, because pair 0 crosses zero twice a period and the response repeats every half period, so the two halves interleave. Each run lasts 1 ns plus 2.6 periods after its edge, with a time step of a fiftieth of a period. Every transient starts from its operating point, which one earlier process solves for the three points and hands on as `.nodeset` lines, because at ff_cold each operating point otherwise needs dynamic gmin stepping (about 2800 Newton iterations, more than the transient itself) and from the node set it needs fewer than ten.

The injection phase is the middle of the inj pulse after a rising pair-0 crossing of the free-running grid, in periods. The phase advance is the shift of the pair-0 crossings from the free-running grid, taken from half a period after the pulse to the end of the run and averaged over both edge directions. The phase settles within that half period, and the crossings after it drift by about 0.001 of a period per period as vfine recovers from the pulse. Note that clk_out is not used, because its AC-coupled buffer is still settling in so short a run. A run fails when the crossings after the pulse still spread by more than 0.02 of a period, or when the ring leaves the free-running run by more than 0.005 of a period before the pulse.

## Figures

| figure | meaning |
|---|---|
| `beta_N` | share of a small phase error removed by one pulse, which is minus the slope of the advance against the injection phase where the advance falls through zero, at the weaker of the two lock points |
| `lock_range_N_pct` | largest relative frequency error that one pulse a reference period can absorb, 100 × min(largest advance, largest retard) / N in % |
| `lock_margin_N` | `lock_range_N_pct` / 0.3, the ratio to three times the FINE residual of 0.1 %, which must exceed 1 |
| `advance_max_N`, `retard_max_N` | largest advance and retard over the twelve phases, in periods |
| `f_free_N_mhz`, `band_N`, `code_N` | the free-running point that the search found |

The slope is the secant between the two samples on either side of each zero crossing. The largest advance and retard are sampled values, so the lock range is a lower bound that can read up to a few percent low where a peak falls between two samples.

## Results

Schematic netlists of all six blocks, no mismatch, from `signoff sim signoff/gabilo.toml injection --corner CORNER`. The CPU time is that of the whole bench, ngspice included, on a shared machine.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| beta_8 | 1.04 | 0.917 | 1.00 |
| beta_10 | 1.04 | 0.924 | 1.07 |
| beta_12 | 0.978 | 0.990 | 1.06 |
| lock_range_8_pct | 1.29 | 1.18 | 1.31 |
| lock_range_10_pct | 0.969 | 0.911 | 1.02 |
| lock_range_12_pct | 0.861 | 0.790 | 0.851 |
| lock_margin_8 | 4.31 | 3.94 | 4.38 |
| lock_margin_10 | 3.23 | 3.04 | 3.40 |
| lock_margin_12 | 2.87 | 2.63 | 2.84 |
| band/code at 400, 500, 600 MHz | 4/137, 3/179, 1/139 | 2/161, 1/195, 0/187 | 8/144, 6/166, 4/166 |
| CPU time (s) | 297 | 278 | 676 |

The lock margin is at least 2.6 at every N and corner, and it is smallest at N = 12, where one pulse must absorb twelve output cycles of drift. The retard side reaches 0.14 to 0.26 of a period near the unstable crossing, while the advance side stays between 0.09 and 0.105, so the advance sets the lock range. β stays between 0.9 and 1.1, so one pulse removes about all of a small phase error. A run at ff_cold outside signoff, with the development header and the same netlists, found 500 MHz in band 5 instead of band 6 and gave the same figures to within 0.1 of β and 0.02 % of lock range, in 423 s of CPU. An earlier ff_cold run with 1.5 periods before and 3.6 periods of measurement after the pulse gave the same figures as that run to within 0.002 of β and 0.002 % of lock range.

The bench stays within 8 minutes of CPU a corner at tt and ss_hot. At ff_cold it took 676 s under signoff on a heavily loaded machine, of which the three search processes took about 330 s, because every search transient still solves its operating point by gmin stepping. The search is the part to shorten next.

## Running the testbench

Signoff runs the bench as `injection` (`signoff sim signoff/gabilo.toml injection --corner tt`). To run it outside signoff, concatenate the six netlists into one file in your run folder and set the signoff variables, for example:

```
cat build/netlist/{bias,ring_core,out_buffer,pulse_gen,divider,dac}.spice > RUN/netlist.spice
SIGNOFF_DIR=RUN/tt SIGNOFF_HEADER=build/dev/header_tt.spice SIGNOFF_NETLIST=RUN/netlist.spice \
SIGNOFF_VDD=1.8 build/venv/bin/python -m gabilo.injection
```

The figures go to stdout as `name = number` lines and the search and each phase point to stderr. The bench exits with 1 when a simulation or a measurement fails.

## What failed and the fix

The first version stopped each run 0.5 ns plus 3.6 periods after the reference edge. At ss_hot the pulse ends about 0.7 ns after the edge, so at N = 10 one run held a single rising crossing after the pulse and the bench stopped. The allowance for the pulse is now 1 ns. The first ff_cold run then took 962 s of CPU, above the 8 minutes that a corner may take, because every transient solved its operating point by gmin stepping. The node sets described above brought it to 423 s.
