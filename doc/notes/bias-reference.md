# bias

The bias cell is a threshold-referenced current source. M1 (20/0.5 um) senses the voltage across R1 (res_high_po, 0.35 x 30 um, about 32 kOhm at tt), and the follower M2 holds that voltage at Vgs of M1, so the current is near Vgs(M1)/R1, about 20 uA at tt. A PMOS mirror (16/0.5 um) copies it into the vbn diode (0.5/0.3 um), and an NMOS copy of vbn feeds the vbp diode (1/0.3 um). The ring's fixed starving devices are 36 times these diodes (18/0.3 um NMOS, 36/0.3 um PMOS). The ring's starved current therefore follows 1/R, and the node capacitance follows the MIM corner, so the frequency at code 0 moves little across the corners.

A start-up branch pulls the mirror gate low while vbn is down. A long PMOS (0.42/8 um) pulls the node st high and MSN pulls it low once vbn is up, which turns the kick device off. The branch draws about 1.4 uA once the core runs.

The diodes do not drive the ring directly. Each bias line runs through a low-pass of res_xhigh_po (0.35 x 1350 um, about 10 MOhm) and a MOS capacitor of about 6 pF at the ring's pin, so that the flicker noise of the diodes and of the current reference stays below the jitter band. Mcap_n (nfet, 8 x 10/9 um) holds vbn to vss and Mcap_p (pfet, the same size) holds vbp to vdda, which keeps the ring's PMOS gate-source voltage steady when the supply moves. No DC current flows in the resistors, so the ring sees the diode voltages exactly. The noise, the start-up bypass and the figures are in the note on the bias noise filter.

## What failed and the fix

The first version put the vbp diode (2/0.3 um) in series with the follower and a 3 um resistor. The PMOS diode needs about 1.2 V at 25 uA, which left the follower in triode, and 3 um of res_high_po is only about 3 kOhm, so Vgs/R asked for more current than M1 could sink at that voltage. The loop settled with M1 off and the current set only by the diode and the resistor. The vbp diode was taken out of the core into its own branch, the core mirror was widened to 16 um for headroom, and R1 was lengthened to 30 um with M1 widened to 20 um, after which M1 carries the loop current at tt.

## Results

Operating point of the bias cell alone (schematic, no mismatch), and the ring's band 0 frequency at code 0 from the oscillator bench, where only the fixed branch from this cell starves the ring.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vbn (V) | 0.951 | 0.953 | 0.939 |
| vbp (V) | 0.504 | 0.550 | 0.520 |
| supply current (uA) | 79 | 63 | 96 |
| power (mW) | 0.14 | 0.11 | 0.18 |
| ring band 0 at code 0 (MHz) | 476 | 419 | 474 |

The start-up testbench (`benches/bias_startup.sp`) ramps vdda from 0 to vdd in 1 us. vbn is within 1 % of its final value 47 ns (tt) and 64 ns (ff_cold) after the supply reaches 90 %, and already before it at ss_hot.
