# Behavioural loop

The behavioural loop is an ngspice deck that `gabilo/model.py` writes and runs in the `model` folder of `build/work`. It closes Gabilo's loop at tt with the real `ctrl` in the deck through `d_cosim`. The ring is a Verilog-A limit cycle (`model/gabilo_osc.va`, compiled by OpenVAF to `build/osdi/gabilo_osc.osdi`). The pulse generator, divider and TDC are behavioural Verilog (`model/gabilo_blocks.v`), run by Icarus together with `ctrl` in one `d_cosim` instance (`model/gabilo_loop.v`). The DAC is an ideal 8-bit level followed by the kit's RC low-pass.

## Blocks

| block | view | behaviour |
|---|---|---|
| ring | Verilog-A | two states x and y, angular frequency from the tuning table, amplitude restored toward 1; while inj is high, x is pulled toward zero at 1.2 times the angular frequency; p0 from x and p2 from y, full swing |
| pulse_gen | Verilog | inj rises 100 ps after each rising ref edge while inj_en is high, width 60 ps plus 30 ps a pw step (270 ps at pw = 7); clk is ref delayed by 200 ps |
| divider | Verilog | Johnson counter and window decode of the blocks contract, clocked by p2 delayed by D = 300 ps; hit flop on inj; each rising step swallows one cycle |
| tdc | Verilog | GRO phase in stage quanta advanced by 10 t/T_g while en is high, latched 200 ps after each window closes into A or B by sel, as count and stage pattern |
| dac | behavioural source and kit devices | level vdd code/255, then res_high_po (w = 1, l = 615, about 200 kOhm) and cap_mim_m3_1 (28.2 by 28.2, about 1.6 pF) for a pole near 500 kHz |

The tuning table is a stand-in until the oscillator bench gives one. At band b and vfine v it is f = f0(b) (1 + 0.4 v / 1.8 V), with f0(b) = 680 MHz / (1 + 3 b / 15). With it, 600 MHz lies in band 1 at code 37.5, so one LSB moves the ring by 0.15 %.

The GRO phase is exact to 1 fs. The edges of p2 reach the divider through an `adc_bridge`, so each edge lands on a time step. The ring therefore bounds its step with `$bound_step` to 0.3 |y| / ω plus 0.05 ps, which halves the steps as p2 approaches its threshold and holds the edge error near 0.05 ps.

## Runs

You run the closed loop with `build/venv/bin/python -m gabilo.model` from the repository root. It starts in PRESET at N = 12 (band 1, code 37 and fraction 512, ring phase 0.9 rad). The divider is held in reset until 3.5 output cycles before the first injection, so PHASE reads hit low once, steps, and ends at its second check. A 50 ps reference phase step follows at period 12 and a 4 LSB kick at period 18, in a run of 35 periods. The figures print as `name = number` lines.

| figure | meaning |
|---|---|
| model_tt_locked | 1 if every period from TRACK to the phase step holds N cycles with hit and lock high |
| model_tt_djpp_before_step_ps | peak-to-peak phase error of the output edges before the step |
| model_tt_natural_error_pct | free-running frequency error, from the edge spacing between injections |
| model_tt_settling_tau_ns | time constant of an exponential fitted to the phase error of every edge after the step |
| model_tt_delta_after_kick, model_tt_delta_predicted | mean Δ after the kick, measured and from the table through the RC pole |

You run the T_g sweep with `build/venv/bin/python -m gabilo.tg_sweep`. At N = 8, 10 and 12 it sets T_g at each crossing T_out/T_g = k/2 between 0.9 and 1.2 ns, 0.3 % beside it, and at both ends of that range. Each run starts 0.05 % fast and passes through PHASE into TRACK. The track shift is 3 (the acquire gain) for the first 60 periods and 9 after it, because `ctrl` has no path into ACQUIRE yet and the track gear alone would take about 1600 periods to settle. The settled error is the peak-to-peak phase error of the output edges over the last 40 of 150 periods.

## Limits of the model

- The co-simulation reports "time reversal" when ngspice rejects a step after Icarus has advanced. About 45 such reports come in a 35-period run, each under 10 ps. Their effect on the logic is not measured.
- Through RESET and the first PRESET period the DAC holds the preset level, because ctrl's code register reads 0 until the accumulator is loaded, which would pull vfine away from the filtered mean that the run starts from.
- The ring has one oscillation mode, so the pull of the injection depends on the phase only through sin 2θ. Its β and lock range are not fitted to the injection bench yet.

## Failures met

A second `d_cosim` instance running Icarus crashed ngspice with a segmentation fault after "This VVP simulation has already run and can not be reused". The pulse generator, divider and TDC were moved into the same Icarus simulation as `ctrl`, behind `model/gabilo_loop.v`, which instantiates `ctrl_cosim` unchanged.

With a fixed maximum step of 5 ps, the divider saw p2's edges up to 5 ps late, because `adc_bridge` switches only at a time point. This dithered the TDC windows. The step bound in the ring fixed it (see Blocks).

## Results at tt

These come from the behavioural model with the stand-in table, at T_g = 1.000 ns for the closed loop. The closed-loop run locks from period 8 (`model_tt_locked = 1`) and shows 4.6 ps of peak-to-peak phase error before the step. The phase step settles with a time constant of 27.1 ns. The kick gives a mean Δ of 0.40 against 0.48 predicted.

| N | worst settled DJpp | at T_g |
|---|---|---|
| 8 | 12.8 ps | 0.900 ns |
| 10 | 10.1 ps | 1.003 ns |
| 12 | 4.3 ps | 1.114 ns |

The worst settled error is 12.8 ps, above the 4 ps share of the spur budget. The worst points hold a mean frequency error of −0.05 % to −0.06 %, so at these points the track loop stops away from zero error. The GRO advance between windows that the architecture describes for this case has not been added to the model.
