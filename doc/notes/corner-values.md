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

CROSSINGS

These runs are not part of CI and hold no row.
