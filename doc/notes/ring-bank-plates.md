# Floating bottom plates in the band bank

Each bank capacitor of the ring core (cap_mim_m3_1 from a ring node to its bottom plate) is switched
in by an NMOS from the bottom plate to vss. In the first ring the off switches left their bottom
plates floating.

## Failure

A floating plate follows its ring node through the MIM capacitor. At tt it swung from −0.42 V to
+1.28 V, so on every cycle the plate went below ground, its NMOS switch conducted in reverse and its
drain junction was forward biased. Each cycle pumped a little charge onto the plate, and the plate
crept upward for microseconds. The free-running ring at band 1 with vfine held at 0.955 V ran at
600.24 MHz from 20 to 60 ns and at 601.81 MHz from 580 to 620 ns, still rising. A creep of 0.26 %
is larger than the lock range that calibration must leave the loop (a third of 0.86 % at N = 12),
and it moves the free-running point that the loop bench presets.

## Fix

Every off plate is now held at vdda through a res_xhigh_po_0p35 resistor (RH_x_b) to bandn_b, the
inverse of its band bit, taken from four minimum inverters in the ring core. When the bit is high
the switch grounds the plate and bandn_b is at 0 V, so no current flows. When the bit is low the
plate rests at vdda and swings from about 1.2 V to 2.4 V, which reverse-biases every junction on
it (the switch drain and the resistor body both sit over p-substrate), so nothing rectifies the
swing and its mean is set by the resistor alone.

The resistor lengths (30, 15, 7.5 and 3.75 um for bits 0 to 3) give the same R C, near 2 ns, for
every bit. The plate then settles within 20 ns of a band change, while at 600 MHz the resistor is
about ten times the reactance of the capacitor, so an off capacitor still adds only about 1 % of its
value to the node. The resistor parasitic from the kit model (poly over field) is carried by the
model. The replica that sets vfp for the fine PMOS devices was made four times wider at the same
ratio, because with the 1.5 times wider fine branch its output took 60 ns to recover from the
kick of a band change.

## Holds that were tried and dropped

Both were run on the oscillator bench's deck at the reserve sizes, band 0, code 255.

| hold | band 0, code 255 at ss_hot | why it was dropped |
|---|---|---|
| floating (first ring, for reference) | 644 MHz | creeps, see above |
| small PMOS to vdda switched by the band bit (0.42/0.15 um) | 504 MHz | its channel puts the off capacitor at AC ground, so the bank no longer switches off |
| long PMOS to vdda (0.42/4 um) | 346 MHz | its channel capacitance loads the plate, and its drain junction to the n-well clamps the plate whenever it swings above vdda |
| NMOS follower from vdda, gate on bandn_b | 667 MHz | clamps only from below, so the plate creeps up like a peak detector: +0.29 % from 20 ns to 2 us at tt |
| res_xhigh_po to bandn_b (chosen) | see the ring core note | |

A PMOS cannot hold the plate at vdda without clamping it: the plate swings about 0.6 V above its
mean, and a PMOS drain at the plate is a p+ junction to an n-well at vdda.

## How it is checked

The drift bench (`signoff sim signoff/gabilo.toml drift --corner CORNER`, which runs
`python -m gabilo.osc drift`) starts the ring in band 15 with every plate grounded, switches to
band 2 at code 128 after 100 ns (a 100 ps edge through the 1 kOhm band drivers), which releases 13
of the 15 units, and measures the frequency over 10 ns windows 20 ns and 2 us after the change. The
run hits time points every 30 ps inside both windows and takes steps of up to 100 ps between them.
Its figure, drift.band_drift_pct, is held to 0.01 % at every corner by the project's own
band_drift row. Schematic netlists of bias, ring_core, out_buffer and dac, no mismatch.

| corner | 20 ns after the change | 2 us after | band_drift_pct | CPU |
|---|---|---|---|---|
| tt | 727.2298 MHz | 727.2335 MHz | 0.0005 | 481 s |
| ss_hot | 561.1519 MHz | 561.1071 MHz | 0.0080 | 354 s |
| ff_cold | 931.3203 MHz | 931.4654 MHz | 0.0156 (missed) | 585 s |

The row is missed at ff_cold and stays open. The held plates removed the creep of the first ring
(0.26 % and rising), and what is left is near the resolution of this bench, so the three attempts
below are recorded.

| attempt | result |
|---|---|
| NMOS follower hold from vdda, change at 1 ns, uniform steps of 1/40 period | +0.29 % at tt, a peak-detector creep of the plates |
| resistor hold (the design above), bench as described | 0.0005, 0.0080 and 0.0156 % at tt, ss_hot and ff_cold |
| same design, band change after 1 us in band 15 instead of 100 ns, to let the replica, bias and DAC filter settle from the ring's start-up | 0.0114 % at tt (727.2884 MHz at 20 ns, 727.2052 MHz at 2 us) and 0.0016 % at ff_cold (931.47 to 931.49 MHz); ss_hot not run |

The two bench versions read the same design 0.011 % apart at tt and 0.014 % apart at ff_cold,
with opposite signs, and the early window at tt moved by 0.008 % between them. The coarse steps between the windows (up to 100 ps, about 14 a period)
change the slow nodes (vfine, vfp, vbn) slightly, and the 2 ns of fine steps before each window do
not let them settle again, so this bench resolves the drift only to about 0.01 %. A run with
steps of 1/40 period throughout would settle the question at about 10 to 15 CPU minutes a corner,
and was not run.

The note on drift after a band change shows that the limit is the solver's Newton tolerance and
not the time step. A run at ff_cold with steps of at most 20 ps walked the filtered bias line as
fast as one with 100 ps steps, while reltol = 1e-4 slowed the walk nearly tenfold.

At code 0 the replica that drives vfp conducts almost nothing, so vfp is slow to recover from the
kick of a band change: a change from band 15 to band 1 at code 0 drifted 0.025 % at tt
(607.458 MHz at 20 ns, 607.308 MHz at 2 us), with vfp still rising 2 mV over the first 500 ns.
The loop never runs near code 0, because a 15 % margin keeps the code well inside the rails, and
BAND switches bands at each band's middle code, so the row is taken at code 128.
