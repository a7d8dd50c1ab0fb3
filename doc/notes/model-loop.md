# Behavioural loop

The behavioural loop is an ngspice deck that the model bench (`gabilo/model_bench.py`) writes and runs at each corner. It closes Gabilo's loop with the real `ctrl` in the deck through `d_cosim`. The ring is a Verilog-A limit cycle (`model/gabilo_osc.va`, compiled by OpenVAF to `build/osdi/gabilo_osc.osdi`). The pulse generator, divider and TDC are behavioural Verilog (`model/gabilo_blocks.v`), run by Icarus together with `ctrl` in one `d_cosim` instance (`model/gabilo_loop.v`). The DAC is a behavioural level followed by an RC low-pass at the measured pole.

Every parameter of the model comes from transistor runs of the blocks at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in the same bench. Nothing is carried over from another corner or another bench.

## Blocks

| block | view | behaviour | fitted from |
|---|---|---|---|
| ring | Verilog-A | two states x and y, angular frequency from the tuning curve, amplitude restored toward 1; while inj is high, x is pulled toward zero at kinj times the angular frequency; p0 from x and p2 from y, full swing | tuning runs and the injection response |
| pulse_gen | Verilog | inj rises a measured delay after each rising ref edge while inj_en is high, with the measured width of the widest pulse scaled by (2 + pw)/9; clk is ref delayed by 200 ps | first pulse of the injection run |
| divider | Verilog | Johnson counter and window decode, clocked by p2 delayed by D; two-flop reset synchroniser; step through two flops and an edge detector; hit sampled 150 ps after the inj edge; miss sampled by inj delayed by D, high when window A is not yet open | delay run |
| tdc | Verilog | GRO phase in stage quanta, advanced by 10 t (1 + s L)/T_g while en is high, latched 200 ps after each window into A or B; the speed level L is taken from ctrl's scramble output when window B has been latched and is held through windows A and B of the next period | GRO runs |
| dac | behavioural source and RC | level from vfine at code 0 to vfine at code 255, then a first-order low-pass at the measured pole | DAC runs |

With x = band/15 and u = code/255 the tuning curve is f = f0/(1 + bank·x + bend·x²) · (1 + span·(tanh((u − centre)/width) − tanh(−centre/width))). The fit minimises the log error over the tuning table.

The injection pull kinj is solved so that the model ring's loop gain β (the slope of its phase response at the stable zero, `injection.loop_gain`) equals the transistor ring's β at N = 12 with the widest pulse. The model ring's phase response comes from integrating its own equations for 48 start phases (`model.phase_response`). A single-mode limit cycle reaches a β of 1 only with a large pull, so kinj is held at 12 when the transistor β is above what the model can reach, and the bench prints both βs.

The GRO phase is exact to 1 fs. The edges of p2 reach the divider through an `adc_bridge`, so each edge lands on a time step. The ring therefore bounds its step with `$bound_step` to fstep |y| / ω plus tstep, which shrinks the steps as p2 approaches its threshold. The phase step run uses tstep = 0.05 ps and fstep = 0.3 with a largest step of 10 ps. The bias and cold-start runs only need the window lengths, which they read from the same run, so they use 0.5 ps, 1.0 and a largest step of 200 ps, which is about three times faster.

## Block runs

| run | circuit | result |
|---|---|---|
| tuning | bias, ring_core, dac, pulse_gen, out_buffer with its clock sink, 50 fF of wire and 75 fF for the divider's clock input, injection off | frequency of pair 0 at 7 probe points, then at the codes of the bands that hold 400, 500 and 600 MHz |
| delay | the same with the divider counting by 8 | D, the mean delay from a rising crossing of pair 2 to each edge of en |
| GRO | tdc alone with en held high | T_g, and the speed step per scramble level when the tdc has the scramble inputs |
| DAC | dac with 100 fF of fine-branch load | vfine at codes 0, 128 and 255 and the pole of a step of every bit |
| injection | the tuning circuit at the 600 MHz point, the `injection` bench's machinery | β, lock range, pulse width and pulse delay at N = 12 |

The divider's 300 devices are left out of every run but the delay run, because they would triple the cost of the tuning and injection runs; its clock input is the 75 fF that the divider bench measured.

## Model runs

| run | start | figure |
|---|---|---|
| phase step | PRESET at the model's balance for 600 MHz, ctrl's reset gears | a 50 ps reference step 6 periods into TRACK; the settling time of `measure.settling_time` over the next 24 periods |
| settled error | PRESET a quarter quantum off balance at N = 12, the track gear held still (shift 10) | the bias of ctrl's Δ against the exact window difference over 800 periods, as the correction that the settled track loop leaves every period |
| T_g sweep | as the settled error, at N = 8, 10 and 12 with T_g at each crossing T_out/T_g = k/2 between 0.9 and 1.2 ns, 0.3 % beside it and at both ends | the largest settled correction at each N |
| cold start | reset release with every register at its reset value (enable set) | time from reset release to the lock flag, then 10 periods that must each hold N cycles with hit and no miss |

The registers are written on ctrl's own bus by the wrapper, from a `writes.hex` file in the run's folder, one `{track, period, address, data}` a line. A write whose track bit is set counts its period from the first period in TRACK. The reference phase step is made inside the block model, which delays every edge that the reference drives by 50 ps from the counted period on, and logs the reference edges with the step. The DAC level is held at the preset until the preset write has landed, because the DAC follows the CODE register from reset and would otherwise pull vfine off the preset for the first periods.

The settled error is taken from the bias of the quantised Δ and not from the output phase of a closed loop. The track gear takes about 700 periods to settle, and a faster gear followed by the track gear freezes wherever the scramble's count noise left the ring (see T_g sweep froze a random point). The bias is the mean of ctrl's Δ less the exact window difference, scaled by the held speed level, in the same quanta. The loop settles where the mean Δ is zero, so the injection then corrects minus the bias every period, and that correction is the settled sawtooth. Its standard error is printed beside it. The count noise itself belongs to the jitter budget.

## Limits of the model

- The co-simulation reports "XSPICE time is behind vtime" when ngspice rejects a step after Icarus has advanced. Their effect on the logic is not measured.
- The ring has one oscillation mode, so the pull of the injection depends on the phase only through sin 2θ.
- The model's p2 crosses zero exactly a quarter period after p0, while the transistor ring's pair 2 depends on the stage delays.

## Failures met

A second `d_cosim` instance running Icarus crashed ngspice with a segmentation fault after "This VVP simulation has already run and can not be reused". The pulse generator, divider and TDC were moved into the same Icarus simulation as `ctrl`, behind `model/gabilo_loop.v`.

With a fixed maximum step of 5 ps, the divider saw p2's edges up to 5 ps late, because `adc_bridge` switches only at a time point. This dithered the TDC windows. The step bound in the ring fixed it.

A hit flop clocked on the inj edge itself, with no reset synchroniser, made the loop lose lock after PHASE (see Behavioural loop lost lock after PHASE).

The first T_g sweep with the scramble read up to 48 ps, because its procedure froze a random point (see T_g sweep froze a random point).
