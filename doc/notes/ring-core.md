# ring_core

The ring has four pseudo-differential stages with node pairs (p_k, n_k), and the last stage is crossed (p0 follows n3, n0 follows p3). Each of the eight inverters (2/4 um at 0.15 um) is starved on both sides by a fixed branch from bias (vbn, vbp, 8/16 um at 0.3 um) in parallel with a fine branch (4/8 um at 0.3 um). The fine NMOS takes vfine on its gate. The fine PMOS takes vfp from a replica inside the block, a four-high stack of NMOS on vfine feeding a four-high PMOS diode stack, so that both edges speed up together and the replica draws only a few tens of uA. Cross-coupled keepers (1/2 um at 0.15 um) hold each pair complementary. An NMOS switch (6 um at 0.15 um) shorts p0 to n0 while inj is high.

Each node carries a 4-bit binary bank of cap_mim_m3_1 units (1.95 x 1.95 um drawn, about 8.8 fF) switched to vss by NMOS switches of 1 um per unit at minimum length. Band 0 has no capacitor switched in and is the fastest. The wire load on each node (Cw_p0 to Cw_n3) comes from the floorplan sketch in the schematic at 0.15 fF/um, from 5.4 fF (36 um) to 9.9 fF (66 um on the crossed nodes p3 and n3).

The starving devices set the current, so they carry the flicker noise and use twice the minimum length. The inverters and keepers stay at minimum length, because at 0.3 um the ring did not reach 600 MHz in the upper bands.

## What failed and the fix

The keepers were first tied to the starved rails of their own inverters. The keeper and the inverter that it fights then draw from sources of the same strength, so a pair could not flip and the ring stopped. The keepers were moved to vdda and vss.

Weak keepers (0.42 um at 0.5 um) then let the ring latch with p_k = n_k in every pair, because the four single-ended stages of each polarity form an even loop. The fault showed at vfine = 1.8 V, where the starved current is largest. A latched pair only breaks out if its keeper's current at full gate drive exceeds the stage current, while a normal flip only needs the stage current to exceed the keeper's peak current partway through the swing, which is about a third of that. The keepers were widened to 1/2 um at minimum length, which sits inside that window at vfine = 0 and at 1.8 V.

## Tuning

The tuning curve is not linear in the code. The fine NMOS is off below about 0.6 V (code 90), the gain is steep from code 100 to 170, and it flattens above code 190 where the series inverter device limits the current. The band margins are taken on frequency, so this does not move them, but the loop gain per LSB changes by a large factor across the code, and the loop must be designed from the measured curve.

## Results

Oscillator bench (`gabilo.osc`), schematic netlists of bias, ring_core, out_buffer, divider and dac, with the wire loads above and no mismatch. Margins are the frequency-linear position of each target in its best band, on the side nearer a rail.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin_400_pct (band) | 45.6 (4) | 42.6 (2) | 46.9 (6) |
| margin_500_pct (band) | 49.5 (2) | 30.5 (1) | 48.7 (4) |
| margin_600_pct (band) | 44.4 (1) | 32.9 (0) | 46.4 (2) |
| fine_ratio_min | 1.90 | 1.64 | 2.48 |
| bank_ratio, f(band 0)/f(band 15) at code 255 | 3.84 | 4.27 | 3.44 |
| band 0, code 0 to 255 (MHz) | 476 to 904 | 419 to 689 | 474 to 1178 |
| ring power near 600 MHz (mW) | 1.28 | 1.02 | 1.91 |

The largest step between neighbouring bands is 0.66 of its limit (ss_hot). Note that band 0 reaches only 689 MHz at ss_hot, 1.15 times the 600 MHz target, so an extracted ring that runs below 0.87 of this schematic will not reach 600 MHz at ss_hot. The band plan must be moved up before the layout is drawn.

The injection bench (`signoff sim signoff/gabilo.toml injection --corner tt`, schematic) gives beta 1.04, 1.04 and 0.98 at N = 8, 10 and 12 and lock ranges of 1.29, 0.97 and 0.86 %, from one widest pulse of pulse_gen at 12 phases of a ring period. The largest advance (about 0.10 of a period) is smaller than the largest retard (0.14 to 0.18), so it sets the lock range. See the injection bench note.

The start-up bench (`signoff sim signoff/gabilo.toml startup --corner tt`, schematic) gives settled oscillation 1.07 us (tt), 1.33 us (ss_hot) and 0.89 us (ff_cold) after the supply ramp, inside the 5.1 us that the BIAS state allows, and a ring started with every p_k = n_k breaks out within 6 ns. See the start-up bench note.

## Running the testbenches

| deck or command | what it shows |
|---|---|
| `build/venv/bin/python -m gabilo.osc` with the signoff variables set | f against band and code, band margins, fine and bank ratios, ring power |
| `signoff sim signoff/gabilo.toml injection --corner tt` | beta and lock range at N = 8, 10 and 12 |
| `signoff sim signoff/gabilo.toml startup --corner tt` | start-up from a supply ramp and from p_k = n_k |

To run the oscillator bench outside signoff, concatenate the netlists of bias, ring_core, out_buffer, divider and dac into one file under your run folder and set SIGNOFF_DIR, SIGNOFF_HEADER (a header in build/dev), SIGNOFF_NETLIST and SIGNOFF_VDD (the corner's supply), for example:

```
cat build/netlist/{bias,ring_core,out_buffer,divider,dac}.spice > RUN/osc_netlist.spice
SIGNOFF_DIR=RUN/osc SIGNOFF_HEADER=build/dev/header_tt.spice SIGNOFF_NETLIST=RUN/osc_netlist.spice \
SIGNOFF_VDD=1.8 build/venv/bin/python -m gabilo.osc
```

The bench writes its frequency table to osc_table.txt in SIGNOFF_DIR and to stderr.
