# Per-corner values taken from the corner's own runs

A bench must run at any corner that you name, such as ss at −40 C or ff at 125 C and 1.71 V, so none of the benches below keeps a table keyed on the corner's name. Each takes what varies with the corner from a run at that corner or from signoff's environment.

| bench | value | was | now |
|---|---|---|---|
| buffer | band and code of each target | one code and a band a target for tt, ss_hot and ff_cold (`TABLE`, `SEARCH_BANDS`), from the ring before its second widening | each sample's own search at its own mismatch, see the buffer duty bench note |
| ring (ring_core.toml) | current into the bench mirror | 20.20, 16.00 and 24.64 uA for the three corners (`BIAS_UA`) | a copy of the bias block's threshold-referenced core and start-up in the deck, solved at the corner's operating point and printed as `bias_ua` |
| divider | supply | `$SIGNOFF_VDD`, then the header's vdd parameter, then 1.8, 1.71 or 1.89 V by the corner's name (`CORNER_SUPPLY`) | `$SIGNOFF_VDD`, then the header's vdd parameter; without either the bench fails |

The bias copy must follow the bias block's schematic (MPA, MPB, MPC, MN1, MN2, R1, MSP, MSN and MS1). It gave the bias schematic's own current within 0.01 uA at the three corners, and ring_margin_600 stayed at 37.53, 38.38 and 38.81 % (see the ring core bench note).

## Corner crossings

The benches were run once at two crossings, with signoff's `--at` on a named corner:

| crossing | bench and command | result |
|---|---|---|
| ss at −40 C, 1.71 V, resistors and capacitors high | `signoff sim signoff/gabilo.toml divider --corner ss_hot --at temp=-40` | every flag reads 1 but `hit_ok` (0, row divider_hit), and `hit_margin_s2` misses at −126.9 ps; see below |
| ss at −40 C, 1.71 V, resistors and capacitors high | `signoff sim signoff/gabilo.toml buffer --corner ss_hot --at temp=-40 --samples 0` | duty 50.30, 50.09 and 49.41 % at 400, 500 and 600 MHz, each within 0.29 % of its target (600 MHz in band 0 at code 181), 54.8 CPU-s |
| ff at 125 C, 1.71 V, resistors and capacitors low | `signoff sim signoff/ring_core.toml ring --corner ff_cold --at temp=125 --at vdd=1.71` | bias copy 19.39 uA, ring_margin_600 met at 37.65 % in band 1, 154 CPU-s |
| ff at 125 C, 1.71 V, resistors and capacitors low | `signoff sim signoff/gabilo.toml buffer --corner ff_cold --at temp=125 --at vdd=1.71 --samples 0` | duty 48.65, 48.63 and 48.55 % at 400, 500 and 600 MHz, each within 0.46 % of its target, 50.2 CPU-s |

The buffer runs are nominal (no mismatch), the ring run is on the extracted ring core, and the divider run is on the schematic; all were made at e30a5e6.

At ss and −40 C the out_buffer delay is 466 ps and the divider's delay from the ring to window A (D) 640 ps, against 519 ps at ss_hot. In lock state 2 at N = 12 the ring edge that opens window A comes T_out/4 (417 ps) before the injection, so window A now opens 127 ps after the injection and the hit flop reads 0 where the plan expects 1. This is the case that the replica-timed hit flop is meant to remove, and it is not mended here. The crossing is not a row, so CI does not see it.

These runs are not part of CI and hold no row.
