# Behavioural loop

The behavioural loop is an ngspice deck that `gabilo/model.py` writes and runs in the `model` folder of `build/runs`. It closes Gabilo's loop at tt with the real `ctrl` in the deck through `d_cosim`. The ring is a Verilog-A limit cycle (`model/gabilo_osc.va`, compiled by OpenVAF to `build/osdi/gabilo_osc.osdi`). The pulse generator, divider and TDC are behavioural Verilog (`model/gabilo_blocks.v`), run by Icarus together with `ctrl` in one `d_cosim` instance (`model/gabilo_loop.v`). The DAC is an ideal 8-bit level followed by the kit's RC low-pass.

## Blocks

| block | view | behaviour |
|---|---|---|
| ring | Verilog-A | two states x and y, angular frequency from the tuning curve, amplitude restored toward 1; while inj is high, x is pulled toward zero at 2.5 times the angular frequency; p0 from x and p2 from y, full swing |
| pulse_gen | Verilog | inj rises 100 ps after each rising ref edge while inj_en is high, width 60 ps plus 30 ps a pw step (270 ps at pw = 7); clk is ref delayed by 200 ps |
| divider | Verilog | Johnson counter and window decode of the blocks contract, clocked by p2 delayed by D = 300 ps; two-flop reset synchroniser, so the count starts on the third clock edge after the release; step through two flops and an edge detector that holds the count for one cycle; hit flop clocked 150 ps after the inj edge |
| tdc | Verilog | GRO phase in stage quanta advanced by 10 t/T_g while en is high, latched 200 ps after each window closes into A or B by sel, as count and stage pattern |
| dac | behavioural source and kit devices | level 0.60 V + 0.65 V code/255, then res_high_po (w = 1, l = 615, about 200 kOhm) and cap_mim_m3_1 (28.2 by 28.2, about 1.6 pF) for a pole near 500 kHz |

The tuning curve is fitted by `gabilo/model.py` to the free-running transistor ring at tt (schematic), typed in from the oscillator and loop benches. With u = (vfine − 0.60 V)/0.65 V it is f = f0/(1 + bank·band/15) · (1 + span·(tanh((u − centre)/width) − tanh(−centre/width))), which is monotonic and bends over at both ends of the code range like the starved ring.

| parameter | value |
|---|---|
| f0 | 477.4 MHz |
| bank | 2.967 |
| span | 0.4298 |
| centre | 0.4619 |
| width | 0.3117 |
| largest residual over the 9 table points | 0.48 % |

With it, 600 MHz lies in band 1 at code 140.16, where one LSB moves the ring by 0.33 %.

The injection pull (kinj) was set from the phase response of the ring to one pulse of 270 ps at 600 MHz, computed by integrating the model's own equations for 64 start phases (`phase_response` in `gabilo/model.py`). At kinj = 2.5 the slope at the stable zero crossing (β) is 0.88 and the largest corrections are +0.10 and −0.20 of a period. The transistor ring gives a β near 1.0 with +0.10 and −0.18. A single-mode limit cycle can only reach a β of 1.0 with a larger correction near the unstable point, so β is left about 12 % low.

The GRO phase is exact to 1 fs. The edges of p2 reach the divider through an `adc_bridge`, so each edge lands on a time step. The ring therefore bounds its step with `$bound_step` to 0.3 |y| / ω plus 0.05 ps, which halves the steps as p2 approaches its threshold and holds the edge error near 0.05 ps.

## Runs

You run the closed loop with `build/venv/bin/python -m gabilo.model` from the repository root. Set `GABILO_MODEL_WORK` to put its run folders somewhere other than `build/runs/model`. It starts in PRESET at N = 12 (band 1, code 140 and fraction 165) with the ring 0.1 of a period ahead of lock state 2 at the first pulse. The divider release is computed from the ring's start phase so that the first hit sample sees state 3, and PHASE then takes two steps. A 50 ps reference phase step follows at period 12 and a 4 LSB kick at period 18, in a run of 55 periods. Each row of the printed table is logged just after ctrl reads hit, so its sequencer state, code, hit and step belong to the same reference period, and the state column is the counter state that the hit flop saw. The figures print as `name = number` lines.

| figure | meaning |
|---|---|
| model_tt_locked | 1 if every period from TRACK to the end holds N cycles with hit and lock high, and the change of Δ after the kick has the predicted sign and lies within 30 % of the predicted size |
| model_tt_phase_steps | steps taken in PHASE |
| model_tt_djpp_before_step_ps | peak-to-peak phase error of the output edges before the step |
| model_tt_natural_error_pct | free-running frequency error, from the edge spacing between injections |
| model_tt_settling_tau_ns | time constant of an exponential fitted to the phase error of every edge after the step |
| model_tt_delta_change, model_tt_delta_change_predicted | change of the mean Δ after the kick, measured and from the tuning curve through the RC pole |
| model_tt_window_change_exact | the same change from the exact window lengths, without the TDC quantisation |

The Δ of row k compares the windows of period k − 1, and its window A takes up the drift of period k − 2, so the prediction is timed from 30 ns after the code change.

You run the T_g sweep with `build/venv/bin/python -m gabilo.tg_sweep`. At N = 8, 10 and 12 it sets T_g at each crossing T_out/T_g = k/2 between 0.9 and 1.2 ns, 0.3 % beside it, and at both ends of that range. Each run starts 0.05 % fast, 0.1 of a period ahead of lock state 2, and passes through PHASE into TRACK. The track shift is 3 (the acquire gain) for the first 60 periods and 9 after it, because `ctrl` has no path into ACQUIRE yet and the track gear alone would take about 1600 periods to settle. The settled error is the peak-to-peak phase error of the output edges over the last 40 of 150 periods, and a run fails if ctrl leaves TRACK or reads a miss in them.

## Limits of the model

- The co-simulation reports "time reversal" when ngspice rejects a step after Icarus has advanced. About 30 such reports come in a 55-period run, each under 10 ps. Their effect on the logic is not measured.
- The ring has one oscillation mode, so the pull of the injection depends on the phase only through sin 2θ and its β is about 12 % below the transistor ring's.
- The tuning curve and kinj are fitted at tt only. The buffer and divider delay D is 300 ps, against about 264 ps (120 ps of output buffer and 144 ps of divider) at tt on transistors.

## Failures met

A second `d_cosim` instance running Icarus crashed ngspice with a segmentation fault after "This VVP simulation has already run and can not be reused". The pulse generator, divider and TDC were moved into the same Icarus simulation as `ctrl`, behind `model/gabilo_loop.v`, which instantiates `ctrl_cosim` unchanged.

With a fixed maximum step of 5 ps, the divider saw p2's edges up to 5 ps late, because `adc_bridge` switches only at a time point. This dithered the TDC windows. The step bound in the ring fixed it (see Blocks).

A hit flop clocked on the inj edge itself, with no reset synchroniser, made the loop lose lock after PHASE (see Behavioural loop lost lock after PHASE).

## Results at tt

These come from the behavioural model with the fitted transistor tuning curve, at T_g = 1.000 ns for the closed loop. PHASE takes two steps (states 3, 2, 1 at the hit sample) and TRACK holds from period 5 to the end with every period 12 cycles (`model_tt_locked = 1`). The run shows 6.7 ps of peak-to-peak phase error before the step, and the phase step settles with a time constant of 13.6 ns. After the kick Δ rises by 1.28 against 1.44 predicted, and the exact window lengths rise by 1.39.

| N | T_g | T_out/T_g | settled DJpp | frequency error |
|---|---|---|---|---|
| 8 | 0.900 ns | 2.778 | 30.26 ps | −0.160 % |
| 8 | 1.000 ns | 2.500 | 2.77 ps | +0.003 % |
| 8 | 1.003 ns | 2.493 | 2.89 ps | +0.002 % |
| 8 | 1.200 ns | 2.083 | 2.91 ps | +0.003 % |
| 10 | 0.900 ns | 2.222 | 10.11 ps | +0.044 % |
| 10 | 1.000 ns | 2.000 | 2.56 ps | −0.002 % |
| 10 | 1.003 ns | 1.994 | 10.11 ps | −0.048 % |
| 10 | 1.200 ns | 1.667 | 9.11 ps | +0.040 % |
| 12 | 0.900 ns | 1.852 | 8.08 ps | +0.035 % |
| 12 | 1.111 ns | 1.500 | 3.26 ps | −0.003 % |
| 12 | 1.114 ns | 1.496 | 3.30 ps | −0.007 % |
| 12 | 1.200 ns | 1.389 | 15.60 ps | +0.075 % |

The worst settled error is 30.3 ps at N = 8 and T_g = 0.900 ns, far above the 4 ps share of the spur budget. At that point the exact window difference settles near −0.36 of a quantum while the mean Δ that ctrl reads is zero, so the track loop stops in a dead zone of the TDC quantisation. The GRO advance between windows that the architecture describes for this case has not been added to the model.
