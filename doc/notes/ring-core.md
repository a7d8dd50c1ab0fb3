# ring_core

The ring has four pseudo-differential stages with node pairs (p_k, n_k), and the last stage is crossed (p0 follows n3, n0 follows p3). Each of the eight inverters (3/6 um at 0.15 um) is starved on both sides by a fixed branch from bias (vbn, vbp, 12/24 um at 0.3 um) in parallel with a fine branch (6/12 um at 0.3 um). The fine NMOS takes vfine on its gate. The fine PMOS takes vfp from a replica inside the block, a four-high stack of NMOS on vfine (1.68 um) feeding a four-high PMOS diode stack (3.36 um), so that both edges speed up together. Cross-coupled keepers (1.5/3 um at 0.15 um) hold each pair complementary. An NMOS switch (9 um at 0.15 um) shorts p0 to n0 while inj is high.

Each node carries a 4-bit binary bank of cap_mim_m3_1 units (1.95 x 1.95 um drawn, about 8.8 fF) switched to vss by NMOS switches of 0.5 um per unit at minimum length. Band 0 has no capacitor switched in and is the fastest. Each bottom plate is held at vdda through a res_xhigh_po_0p35 resistor to bandn_b, the inverse of its band bit from four minimum inverters, so that an off plate never swings below ground (see the bank plate note). The wire load on each node (Cw_p0 to Cw_n3) comes from the floorplan sketch in the schematic at 0.15 fF/um, from 6.15 fF (41 um) to 11.55 fF (77 um on the crossed nodes p3 and n3).

The stage, starving and keeper widths are 1.5 times those of the first ring, and the bank switches half, so that band 0 at code 255 reaches 850 MHz at ss_hot with the wire loads (see the extraction reserve note). The starving devices set the current, so they carry the flicker noise and use twice the minimum length. The inverters and keepers stay at minimum length, because at 0.3 um the ring did not reach 600 MHz in the upper bands.

## What failed and the fix

The keepers were first tied to the starved rails of their own inverters. The keeper and the inverter that it fights then draw from sources of the same strength, so a pair could not flip and the ring stopped. The keepers were moved to vdda and vss.

Weak keepers (0.42 um at 0.5 um) then let the ring latch with p_k = n_k in every pair, because the four single-ended stages of each polarity form an even loop. The fault showed at vfine = 1.8 V, where the starved current is largest. A latched pair only breaks out if its keeper's current at full gate drive exceeds the stage current, while a normal flip only needs the stage current to exceed the keeper's peak current partway through the swing, which is about a third of that. The keepers were widened to 1/2 um at minimum length, which sits inside that window at vfine = 0 and at 1.8 V, and were later scaled to 1.5/3 um with the stage.

## Tuning

The tuning curve is not linear in the code. The fine NMOS barely conducts at code 0 (vfine near 0.6 V), the gain is steep in the middle of the code and it flattens near code 255, where the series inverter device limits the current. The band margins are taken on frequency, so this does not move them, but the loop gain per LSB changes by a large factor across the code, and the loop must be designed from the measured curve. At tt the gain near the 600 MHz code (band 3, code 112) is 0.42 % per LSB, averaged over codes 104 to 120.

At code 0 the replica conducts almost nothing, so vfp is a high-impedance node: after a change from band 15 to band 1 at code 0 it took about 500 ns to recover from the kick, and the ring drifted 0.025 % from 20 ns to 2 us at tt. The loop never runs there (a 15 % margin keeps the code well inside the rails), and BAND switches bands at each band's middle code, so the drift row is taken at code 128.

## Results

Oscillator bench (`signoff sim signoff/gabilo.toml osc --corner CORNER`) on the schematic netlists of bias, ring_core, out_buffer and dac, with the wire loads above and no mismatch. A margin is the frequency-linear position of a target in the band that ctrl's BAND search keeps (successive approximation on each band's middle, then the nearer of the two bracketing bands), on the side nearer a rail. The best band can hold a target with more margin, and that figure is printed as best_margin_NNN_pct.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin_400_pct (band) | 46.2 (7) | 38.5 (4) | 37.5 (9) |
| margin_500_pct (band) | 35.8 (4) | 43.8 (3) | 36.3 (6) |
| margin_600_pct (band) | 43.9 (3) | 27.2 (1) | 35.3 (4) |
| fine ratio, band 0 to band 15 | 1.68 to 1.92 | 1.47 to 1.62 | 2.13 to 2.58 |
| bank_ratio, f(band 0)/f(band 15) at code 255 | 3.76 | 4.19 | 3.35 |
| band_step_of_limit, largest step over 0.6 ln(fine ratio) | 0.52 | 0.72 | 0.35 |
| fmax_mhz, band 0 at code 255 | 1198 | 926 | 1546 |
| tuning_pct_per_lsb near 600 MHz (code) | 0.42 (112) | 0.23 (69) | 0.70 (90) |
| ring power near 600 MHz (mW) | 1.84 | 1.40 | 2.31 |
| drift.band_drift_pct, band 15 to band 2 at code 128 | 0.0005 | 0.0080 | 0.0156 (missed) |
| osc bench CPU time (s) | 240 | 185 | 220 |
| drift bench CPU time (s) | 481 | 354 | 585 |

The drift figures above were taken before the bias got its RC filter. With the filter, and the band change run at reltol = 1e-4, the drift bench reads 0.0153, 0.0048 and 0.0187 % (see the note on drift after a band change).

The injection bench (`signoff sim signoff/gabilo.toml injection --corner tt`, schematic, with the 9 um injection switch) gives beta 1.05, 1.08 and 0.99 at N = 8, 10 and 12 and lock ranges of 1.29, 1.07 and 0.90 %, against 1.29, 0.97 and 0.86 % for the first ring. The start-up bench and the other corners of the injection bench were not rerun on this ring.

The oscillator bench loads out_buffer with the integrator's clkbuf_4 and 50 fF of wire and leaves the divider out: out_buffer isolates the ring from it, and its TSPC stages took most of the first bench's CPU time (21 s a run against 8 s now).

## Running the testbenches

| deck or command | what it shows |
|---|---|
| `signoff sim signoff/gabilo.toml osc --corner CORNER` | f against band and code, band margins, fine and bank ratios, fmax, tuning near 600 MHz, ring power |
| `signoff sim signoff/gabilo.toml drift --corner CORNER` | frequency 20 ns and 2 us after a change from band 15 to band 2 |
| `signoff sim signoff/gabilo.toml injection --corner tt` | beta and lock range at N = 8, 10 and 12 |
| `signoff sim signoff/gabilo.toml startup --corner tt` | start-up from a supply ramp and from p_k = n_k |

To run the oscillator bench outside signoff, concatenate the netlists of bias, ring_core, out_buffer and dac into one file under your run folder and set SIGNOFF_DIR, SIGNOFF_HEADER (a header in build/dev), SIGNOFF_NETLIST and SIGNOFF_VDD (the corner's supply), for example:

```
cat build/netlist/{bias,ring_core,out_buffer,dac}.spice > RUN/osc_netlist.spice
SIGNOFF_DIR=RUN/osc SIGNOFF_HEADER=build/dev/header_tt.spice SIGNOFF_NETLIST=RUN/osc_netlist.spice \
SIGNOFF_VDD=1.8 build/venv/bin/python -m gabilo.osc
```

The bench writes its frequency table to osc_table.txt in SIGNOFF_DIR and to stderr. Add the argument `drift` for the band change run.
