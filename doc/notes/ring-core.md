# ring_core

The ring has four pseudo-differential stages with node pairs (p_k, n_k), and the last stage is crossed (p0 follows n3, n0 follows p3). Each of the eight inverters (4.5/9 um at 0.15 um) is starved on both sides by a fixed branch from bias (vbn, vbp, 18/36 um at 0.3 um, 36 times the bias diodes) in parallel with a fine branch (9/18 um at 0.3 um). The fine NMOS takes vfine on its gate. The fine PMOS takes vfp from a replica inside the block, a four-high stack of NMOS on vfine (2.52 um) feeding a four-high PMOS diode stack (5.04 um), so that both edges speed up together. Cross-coupled keepers (2.25/4.5 um at 0.15 um) hold each pair complementary. An NMOS switch (13.5 um at 0.15 um) shorts p0 to n0 while inj is high.

Each node carries a 4-bit binary bank of cap_mim_m3_1 units (1.95 x 1.95 um drawn, about 8.8 fF) switched to vlow (about 0.26 V) by NMOS switches of 1 um per unit at minimum length, in two fingers on one drain. Band 0 has no capacitor switched in and is the fastest. Each off plate is held at vmid (about 0.8 V) through a res_xhigh_po_0p35 resistor with ωRC = 10 at 400 MHz, so that it swings inside the rails. Two followers inside the block make vmid and vlow. The bank plate note gives the sizes and the switch voltages.

The schematic carries no wire loads, because the drawn layout gives them by extraction (see the ring core layout note). Before the layout, the schematic carried the estimate of a floorplan sketch as Cw_p0 to Cw_n3, at 0.15 fF/um of metal1 and metal2 to vss. The table sets that estimate beside the extracted wiring of each node, from `build/extracted/ring_core.spice` of the layout as now drawn (the figure `ring_core.wiring_fF` is the sum over all nets, 1417 fF). "Without own plates" leaves out the coupling to the node's own bottom plates, which loads the node at band 0 only in series with the plates.

| node | sketch wire | sketch estimate | extracted total | extracted without own plates |
|---|---|---|---|---|
| p0 | 49 um | 7.35 fF | 27.83 fF | 16.46 fF |
| n0 | 49 um | 7.35 fF | 28.82 fF | 17.45 fF |
| p1 | 41 um | 6.15 fF | 24.82 fF | 13.45 fF |
| n1 | 41 um | 6.15 fF | 25.61 fF | 14.24 fF |
| p2 | 61 um | 9.15 fF | 27.30 fF | 15.93 fF |
| n2 | 61 um | 9.15 fF | 31.95 fF | 20.58 fF, with its dummy load |
| p3 | 77 um | 11.55 fF | 27.93 fF | 16.56 fF |
| n3 | 77 um | 11.55 fF | 30.15 fF | 18.78 fF |

## Load of n2

p2 drives out_buffer through its coupling capacitor CC (5.5 x 5.5 um MIM) into CA (9 x 9 um) and the first inverter's gate, about 48 fF seen from p2. n2 carries a dummy of the same parts: CD_n2 (5.5 x 5.5 um) into CDA_n2 (9 x 9 um) and RD_n2 (res_high_po, 0.35 x 100 um, like out_buffer's RF), which gives the dummy node its DC level. The dummy leaves out the inverter's gate, about 8 fF behind the series capacitor, which is under 1 fF at n2. The dummy sits 20 um out from stage 2, as out_buffer's input does from p2, so the sketch gave n2 the 9.15 fF of p2. In the layout the n2 track runs out to the dummy as far as the p2 track runs to its port. Both nodes of pair 2 then see the same load in every band.

## Stage widths

The stage, starving and keeper widths are 2.25 times those of the first ring, and the injection switch and the replica were scaled with them. The first widening (1.5 times) brought band 0 at code 255 to 926 MHz at ss_hot. The n2 dummy load then cost about 12 % and the longer hold about 6 %, and a second widening of 1.5 times brought it back to 895 MHz (see the extraction reserve note). The starving devices set the current, so they carry the flicker noise and use twice the minimum length. The inverters and keepers stay at minimum length, because at 0.3 um the ring did not reach 600 MHz in the upper bands.

## What failed and the fix

The keepers were first tied to the starved rails of their own inverters. The keeper and the inverter that it fights then draw from sources of the same strength, so a pair could not flip and the ring stopped. The keepers were moved to vdda and vss.

Weak keepers (0.42 um at 0.5 um) then let the ring latch with p_k = n_k in every pair, because the four single-ended stages of each polarity form an even loop. The fault showed at vfine = 1.8 V, where the starved current is largest. A latched pair only breaks out if its keeper's current at full gate drive exceeds the stage current, while a normal flip only needs the stage current to exceed the keeper's peak current partway through the swing, which is about a third of that. The keepers were widened to 1/2 um at minimum length, which sits inside that window at vfine = 0 and at 1.8 V, and were later scaled to 2.25/4.5 um with the stage. The start-up bench was not rerun on the widest ring.

## Tuning

The tuning curve is not linear in the code. The fine NMOS barely conducts at code 0 (vfine near 0.6 V), the gain is steep in the middle of the code and it flattens near code 255, where the series inverter device limits the current. The band margins are taken on frequency, so this does not move them, but the loop gain per LSB changes by a large factor across the code, and the loop must be designed from the measured curve. At tt the gain near the 600 MHz code (band 4, code 114) is 0.44 % per LSB, averaged over codes 106 to 122.

At code 0 the replica conducts almost nothing, so vfp is a high-impedance node: after a change from band 15 to band 1 at code 0 it took about 500 ns to recover from the kick, and the ring drifted 0.025 % from 20 ns to 2 us at tt. The loop never runs there (a 15 % margin keeps the code well inside the rails), and BAND switches bands at each band's middle code, so the drift row is taken at code 128.

## Results

Oscillator bench (`signoff sim signoff/gabilo.toml osc --corner CORNER`) on the schematic netlists of bias, ring_core, out_buffer and dac, with the sketch's wire loads that the schematic then carried, and no mismatch. A margin is the frequency-linear position of a target in the band that ctrl's BAND search keeps (successive approximation on each band's middle, then the nearer of the two bracketing bands), on the side nearer a rail. The best band can hold a target with more margin, and that figure is printed as best_margin_NNN_pct.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin_400_pct (band) | 44.3 (10) | 43.2 (6) | 38.4 (15) |
| margin_500_pct (band) | 39.3 (6) | 32.9 (3) | 37.9 (10) |
| margin_600_pct (band) | 44.7 (4) | 46.6 (2) | 37.7 (7) |
| fine ratio, band 0 to band 15 | 1.77 to 1.94 | 1.54 to 1.64 | 2.37 to 2.71 |
| bank_ratio, f(band 0)/f(band 15) at code 255 | 2.71 | 2.95 | 2.47 |
| band_step_of_limit, largest step over 0.6 ln(fine ratio) | 0.32 | 0.46 | 0.20 |
| fmax_mhz, band 0 at code 255 | 1164 | 895 | 1618 |
| tuning_pct_per_lsb near 600 MHz (code) | 0.44 (114) | 0.26 (136) | 0.73 (96) |
| ring power near 600 MHz (mW) | 2.53 | 2.05 | 3.35 |
| bank_switch_volts (V) | 1.79 | 1.77 | 1.83 |
| bank_forward_bias (V) | 0.077 | 0.102 | 0.048 |
| drift.band_drift_pct, band 15 to band 2 at code 128 | 0.166 (missed) | 0.223 (missed) | 0.098 (missed) |
| osc bench CPU time (s) | 353 | 347 | 454 |
| drift bench CPU time (s) | 1887 | 1505 | 2673 |

The bank ratio fell from 3.4 to 4.2 to 2.5 to 3.0, because the n2 dummy, the hold resistors and the wider stages add fixed capacitance to every band. 400 MHz at ff_cold now lies in band 15, the last one, with 38 % of its fine range left on the nearer side. An extracted ring runs slower, which moves that target into a faster band. The CPU times were taken on a machine shared with other runs.

The drift bench starts vfine, vbn and vbp where the ring's start leaves them and runs the band change at reltol = 1e-5 with trtol = 70 (see the note on drift after a band change).

The injection bench (`signoff sim signoff/gabilo.toml injection --corner tt`, schematic, with the 9 um injection switch of the ring before the second widening) gave beta 1.05, 1.08 and 0.99 at N = 8, 10 and 12 and lock ranges of 1.29, 1.07 and 0.90 %, against 1.29, 0.97 and 0.86 % for the first ring. The injection, start-up and buffer benches were not rerun on the present ring.

The oscillator bench loads out_buffer with the integrator's clkbuf_4 and 50 fF of wire and leaves the divider out: out_buffer isolates the ring from it, and its TSPC stages took most of the first bench's CPU time (21 s a run against 8 s now).

## Running the testbenches

| deck or command | what it shows |
|---|---|
| `signoff sim signoff/gabilo.toml osc --corner CORNER` | f against band and code, band margins, fine and bank ratios, fmax, tuning near 600 MHz, ring power, bank switch voltages (osc_switches.txt) |
| `signoff sim signoff/gabilo.toml drift --corner CORNER` | frequency 20 ns and 2 us after a change from band 15 to band 2 |
| `signoff sim signoff/gabilo.toml injection --corner tt` | beta and lock range at N = 8, 10 and 12 |
| `signoff sim signoff/gabilo.toml startup --corner tt` | start-up from a supply ramp and from p_k = n_k |

To run the oscillator bench outside signoff, concatenate the netlists of bias, ring_core, out_buffer and dac into one file under your run folder and set SIGNOFF_DIR, SIGNOFF_HEADER (a header in build/dev), SIGNOFF_NETLIST and SIGNOFF_VDD (the corner's supply). Set SPICE_USERINIT_DIR to the spice folder of a signoff run, which holds signoff's .spiceinit, because without it the ring runs 1.9 % slow. `make build/dev/header_tt.spice` makes both the header and build/signoff/header-tt/spice, for example:

```
cat build/netlist/{bias,ring_core,out_buffer,dac}.spice > RUN/osc_netlist.spice
SIGNOFF_DIR=RUN/osc SIGNOFF_HEADER=build/dev/header_tt.spice SIGNOFF_NETLIST=RUN/osc_netlist.spice \
SIGNOFF_VDD=1.8 SPICE_USERINIT_DIR=build/signoff/header-tt/spice build/venv/bin/python -m gabilo.osc
```

The bench writes its frequency table to osc_table.txt and the bank switch voltages to osc_switches.txt in SIGNOFF_DIR, and both to stderr. Add the argument `drift` for the band change run.
