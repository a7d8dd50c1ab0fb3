# dac: ladder and switch resistance

The DAC is an R-2R ladder of res_high_po units (W = 1 um, L = 60 um, 19.85 kOhm at tt). Each 2R leg is two units in series, driven between vdda and vss by an inverter, with a small inverter ahead of it so that code 255 gives the highest vfine. The termination is a 2R leg to vss through an always-on NMOS that matches a leg switch. Two res_high_po span resistors from the ladder's output, ROH (1 x 65 um, about 21.5 kOhm) to vdda and ROL (1 x 71 um, about 23.5 kOhm) to vss, offset and scale the output, so that vfine runs from 0.60 V at code 0, near the threshold of the ring's fine branch, to 1.25 V at code 255 at tt. At mid-code about 40 uA flows through each, and the two dissipate about 72 uW. The output passes through a 200 kOhm res_high_po (RF) and a 1.4 pF cap_mim_m3_1 (CF) to vfine.

## What failed and the fix

With 2/6 um switches the largest DNL was 1.13 LSB at the 127 to 128 step, and the code was not monotonic there. The switch resistance adds to each 2R leg but not to the series R between taps, so every leg was weighted slightly low and the error built up toward the MSB. The switches were widened to 8/30 um, and the second unit of each leg (and of the termination) was shortened to 59.65 um to take out the remaining switch resistance. The DNL over the codes run is now below 0.03 LSB at the three corners and below 0.07 LSB at the crossings.

## Results

`signoff sim signoff/gabilo.toml dac --corner CORNER` (bench `benches/dac.sp`), schematic netlist with the span resistors, no mismatch. DNL is taken over the adjacent pairs 0/1, 1/2, 2/3, 31/32, 63/64, 127/128 and 254/255, and the power is that of the whole DAC at code 128, the span included.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vfine_0 (V) | 0.600 | 0.570 | 0.630 |
| vfine_255 (V) | 1.247 | 1.185 | 1.309 |
| dnl_max_lsb | 0.007 | 0.024 | 0.021 |
| pole_khz | 521.9 | 399.7 | 683.2 |
| power_uw (code 128) | 113.1 | 85.9 | 148.6 |

The figures below were taken before the span resistors, with vfine spanning the whole supply, and were not rerun.

| crossing | vfine_0 (uV) | vfine_255 (V) | dnl_max_lsb | pole_khz | power_uw |
|---|---|---|---|---|---|
| ss, −40 C | 0.0004 | 1.703 | 0.006 | 408.9 | 33.6 |
| ff, 125 C, 1.71 V | 417 | 1.703 | 0.064 | 587.9 | 75.6 |
| ff, 125 C, 1.71 V, high R C | 417 | 1.703 | 0.012 | 351.7 | 65.6 |
| ss, −40 C, 1.89 V, low R C | 0.0008 | 1.883 | 0.043 | 683.3 | 54.8 |

The pole moves with the resistor and capacitor values over the corners and crossings. At 125 C with ff transistors, the leakage of the off PMOS switch devices held vfine_0 at 0.4 mV above vss before the span resistors. With the kit's mismatch switched on (MC_MM_SWITCH = 1 in a copy of the tt header), three seeds gave dnl_max_lsb of 0.54, 0.24 and 0.68 on the DAC before the span resistors, with the pole within 0.4 % of the nominal run. The mismatch of the res_high_po units sets this figure, so wider units are the remedy if the loop needs a smaller DNL. Mismatch was not run at ss_hot or ff_cold. The bench loads vfine with 100 fF, while the ring's fine branch and replica on vfine now present about 200 fF of gate.

## Running the testbench

You can run the testbench at tt from the repository root with `ngspice -b benches/dac.sp`. For another corner, swap the header in a copy, for example `sed 's#header_tt#header_ss_hot#' benches/dac.sp > RUN/dac_ss_hot.sp` (RUN being your own run folder under build/runs) and run that copy. The deck prints its figures as `name = value` lines, and prints a line starting with `Error:` in place of a figure whose measurement failed.
