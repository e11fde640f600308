# Pintrel

Pintrel is one lane of a 25 Gb/s duobinary backplane transmitter for a switch ASIC, designed at transistor level in ASAP7 FinFETs at 0.7 V. The data are precoded, and a three-tap FFE bends a backplane model that loses 16 dB at 12.5 GHz into the 1 + z^-1 response, so the channel itself forms the duobinary shaping filter. The far pad carries three levels, and a receiver decodes each bit from its own level with two thresholds. The circuits are hand-written SPICE for ngspice, the logic is SystemVerilog, and one Python model carries the blocks and the channel. This is a pre-layout design with no drawn analog block, so every figure comes from the schematic netlists, the model or the channel model, and none from an extracted layout.

The lane trains itself. The logic's tap search runs on the model of the lane at each corner, driven through cocotb in Icarus and answered with far-end error counts, and the transistor lane then runs with exactly the taps that it kept.

```
 rtl/ (781.25 MHz, 32 b)                 analog/ (SPICE)                                          bench
 prbs -> precoder -> ser2to1 --d[15:0]--> ser16to4 --12 lanes--> ser4to1 x3 --> tx_driver --> tx_pad --> channel --> far pad, 100 ohm
    ^ tap_search, dcc_loop, regs             ^ clk_div out     ^                   ^ vbn
                                             |                 |                   |
                          ck0..ck270 --> clk_buf x4 (6-bit duty code)            bias <-- iref 50 uA
                                                 |
                                             duty_sensor --ds_out--> dcc_loop
```

The datasheet [doc/datasheet.rst](doc/datasheet.rst) holds the lane's ports, the logic's registers, the blocks and every result. The logic's own ports are in [rtl/README.rst](rtl/README.rst), the design review is in [doc/design_review.rst](doc/design_review.rst), and the failures met while building the lane are in [doc/failures.rst](doc/failures.rst).

## Results

<!-- results: written by make results from the last sign-off run -->
The table below is written by `make results` (`python -m bench.results`) from the `signoff run` in build/signoff/pintrel/ (signoff 1.6c, verdict OPEN, report.json written 2026-12-22 22:24 UTC). Source says whether a figure comes from the model, the schematic or an extracted layout, and the worst corner is the one with the least margin. The block budgets are in [doc/results.rst](doc/results.rst).

| Row | Figure | Source | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|---|
| `prbs_typical` | decoded bit errors, PRBS7 at 25 Gb/s through pads and channel, transistors (schematic) | schematic | 0 | 0 (tt) | at most 0, at tt | met |
| `prbs_corners` | decoded bit errors, PRBS7 at 25 Gb/s through pads and channel, transistors (schematic) | schematic | 0 | 0 (tt) | at most 0 | met |
| `bits_compared` | bits compared with those sent in the transistor run | schematic | 256 | 256 (tt) | at least 127 | met |
| `eye_height` | smaller of the upper and lower duobinary eyes at the far pad, transistors (schematic) | schematic | 38.82 mV | 33.6 mV (ss_hot) | at least 30 mV | met |
| `eye_height_stretch` | smaller duobinary eye at the far pad, transistors (schematic) | schematic | 38.82 mV | 33.6 mV (ss_hot) | at least 45 mV | stretch missed |
| `eye_width` | span of sampling phase over which the smaller duobinary eye at the far pad is open, its threshold set anew at each phase, which is wider than the opening at fixed thresholds, transistors (schematic) | schematic | 0.742 UI | 0.734 UI (ff_cold) | at least 0.35 UI | met |
| `level_ratio` | upper over lower level spacing at the far pad, transistors (schematic) | schematic | 0.98 | 0.979 (ff_cold) | 0.9 to 1.1 | met |
| `energy` | supply energy per bit of the whole lane with its clock buffers, transistors (schematic) | schematic | 0.424 pJ/bit | 0.424 pJ/bit (tt) | at most 1.6 pJ/bit, at tt | met |
| `energy_stretch` | supply energy per bit of the whole lane with its clock buffers, transistors (schematic) | schematic | 0.424 pJ/bit | 0.424 pJ/bit (tt) | at most 0.8 pJ/bit, at tt | stretch met |
| `agreement` | model against transistors on the smaller eye's height, same pattern and corner | model and schematic | 13.4 % | 14.3 % (ff_cold) | at most 20 % | met |
| `return_loss` | differential return loss at the transmit pad, worst point up to 12.5 GHz, transistors (schematic) | schematic | 9.57 dB | 8.71 dB (ss_cold) | at least 8 dB | met |
| `duty_residual` | worst duty error of the four quarter-rate phases at the serialiser clock inputs after correcting a 4 ps injected error with the settled code, over mismatch seeds, transistors (schematic) | schematic | 0.4297 ps | 0.6047 ps (ss_cold) | at most 2 ps | met |
| `margin_1e12` | vertical opening of the smaller eye at an estimated 1e-12, with 1 mV rms noise at the far pad and 0.4 ps rms random jitter, model | model | 23.69 mV | 17.63 mV (ss_hot) | at least 10 mV | met |
| `model_bits` | bits that the model simulates bit by bit at this corner | model | 100000 | 100000 (tt) | at least 100000 | met |
| `model_errors` | decoded bit errors in the model's bit-by-bit run, with the same noise and jitter | model | 0 | 0 (tt) | at most 0 | met |
| `channel_loss_nyquist` | differential insertion loss pad to pad at 12.5 GHz, pads excluded | channel model | 16.01 dB | 16.01 dB (tt) | 15.5 to 16.5 dB, at tt | met |
| `channel_loss_quarter` | differential insertion loss pad to pad at 6.25 GHz, pads excluded | channel model | 8.654 dB | 8.654 dB (tt) | 7.5 to 9.5 dB, at tt | met |
| `channel_pulse` | largest difference between the channel's transient response to a 40 ps pulse and the inverse FFT of its S21, as a share of the pulse peak | channel model | 0.02 % | 0.02 % (tt) | at most 2 %, at tt | met |
| `logic_bench` | failed checks of the self-checking logic bench | RTL in Icarus | 0 | 0 (tt) | at most 0, at tt | met |
| `logic_no_calibration` | cases where calibration can't succeed (duty loop and tap search) that end in a time-out or failure flag | RTL in Icarus | 4 | 4 (tt) | at least 2, at tt | met |
| `reset_unknowns` | outputs that are unknown after reset in the Icarus reset test | RTL in Icarus | 0 | 0 (tt) | at most 0, at tt | met |
| `flow_violations` | violations left by the stock OpenROAD flow after detailed routing | OpenROAD flow | 0 | 0 (tt) | at most 0, at tt | met |
| `flow_setup_slow` | worst setup slack of the routed logic at the slow corner with a 5% derate | OpenROAD flow | 0.056 ns | 0.056 ns (tt) | at least 0 ns, at tt | met |
| `flow_hold_slow` | worst hold slack of the routed logic at the slow corner with a 5% derate | OpenROAD flow | 0.0152 ns | 0.0152 ns (tt) | at least 0 ns, at tt | met |
| `flow_setup_fast` | worst setup slack of the routed logic at the fast corner with a 5% derate | OpenROAD flow | 0.1727 ns | 0.1727 ns (tt) | at least 0 ns, at tt | met |
| `flow_hold_fast` | worst hold slack of the routed logic at the fast corner with a 5% derate | OpenROAD flow | 0.0174 ns | 0.0174 ns (tt) | at least 0 ns, at tt | met |
| `flow_derate` | on-chip variation derate applied early and late in the flow's timing | OpenROAD flow | 5 % | 5 % (tt) | at least 5 %, at tt | met |

The bench runs took the processor time below, from the cpu_s figure that every bench prints, 106.3 CPU minutes in all (bench flow with the flow that made the layout it read). A whole CI run must stay under 180, so that it ends within 120 minutes on 2 cores, and the plan's ledger is 150. The CI run that made it (.ci/run) took 16.9 minutes of wall time for make test and 108.0 CPU minutes in all, its own count of itself and every process it ran.

| Bench | CPU minutes, all corners |
|---|---|
| lane | 28.4 |
| model | 3.0 |
| channel | 0.2 |
| ser16to4 | 5.7 |
| ser4to1 | 1.6 |
| driver | 0.9 |
| return_loss | 0.2 |
| clk_buf | 3.9 |
| duty_sensor | 0.7 |
| duty | 21.9 |
| logic | 0.3 |
| reset | 0.0 |
| flow | 16.1 |
| fault bias_tail_copy_fins, model | 3.0 |
| fault flow_no_derate, flow | 19.9 |
| fault pad_cap_per_rail, return_loss | 0.1 |
| fault tap_tag_unchecked, logic | 0.3 |
<!-- end of results -->

The power of each block at each corner, against the lane's own energy, is on the results page [doc/results.rst](doc/results.rst), written by the same generator from the same run. Lane figures come from 256 consecutive compared bits, both halves of the precoded PRBS7, so they prove no low error rate. The model's error count and margin are estimates with 1 mV rms noise at the far pad and 0.4 ps rms random jitter. The level ratio is read on the differential far-pad voltage of a lane without mismatch, so it shows only P/N imbalance. Its spread over mismatch seeds 1 to 8 at ss_hot and ss_cold is in the datasheet's section Level ratio over mismatch, written there by `make level-ratio-seeds` from its own runs.

## Use

The project needs ngspice 45 with OSDI support, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models and standard-cell netlists), Python 3.11, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts and their asap7 platform under `$FLOW_HOME`, KLayout's Python module, and the sign-off command `signoff`, which is installed on its own and is not part of the project. `signoff` runs every bench of `signoff/pintrel.toml` at the five corners of the locked limits and compares the locked limits with the project's copy. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the lane is not signed off.

On a fresh machine these two commands set up the project and run the lane and its tests:

```
make lane    # the transistor lane at the typical corner, trained on the model, with its figures
make test    # lint, then the logic's layout and the unit tests beside signoff run signoff/pintrel.toml, then the pending list
```

Both commands first create `.venv` and install the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, cocotb), and write the channel's Touchstone file under `build/channel/`. CI runs `.ci/run`, which installs Icarus and Verilator from the distribution's packages where they are missing, calls `make test`, and writes its own wall and processor time to `build/ci_times.txt`. `make results` reads that file and gives the CI time below the results table.

After a sign-off run, `make results` writes the table above, [doc/results.rst](doc/results.rst) and the datasheet's table of the routed logic (doc/logic_layout.rst) from it, and `make plots` redraws the eye, the bathtub and the training trace at tt. `make model`, `make logic` and `make reset` run one bench at tt. Longer runs are make targets whose results are recorded in the datasheet:

| Target | Run |
|---|---|
| `make lane-corners` | the lane at all five corners |
| `make blocks` | every block bench at every corner |
| `make wire-loads` | the lane, the model and the block and duty benches at tt, ss_hot and ss_cold with every wire load doubled, ser16to4 and the lane at ss_hot with three times the wire load, each bench and corner in a run of its own, and the datasheet's wire-load tables |
| `make level-ratio-seeds` | the transistor lane with the mismatch of seeds 1 to 8 at both slow corners, and the datasheet's table of the level ratio |
| `make crossed-corners` | the block benches at the crossed corners of `crossed/pintrel_crossed.toml`, which CI does not run |
| `make duty-loop` | the duty loop of ck0 closed on transistors, one 110 ns run a decision, and its settling trace |
| `make flow` | the logic through the stock OpenROAD flow into build/flow (made again only when the logic or the flow's files change), the figures of bench flow and the layout plot |
| `make lane-prbs31` | the transistor lane at tt with precoded PRBS31 |
| `make model-28g` | the model at 28 Gb/s with the tap search, at tt and ss_hot |

## Open items

`signoff/pending` lists every row that is not met and every part not built yet, with its best figure and the run that gave it, and CI prints it at the end of every run. These items are open:

| Item | What is open |
|---|---|
| `duty_rise_skew`, `duty_window_error`, `duty_chop_residual` | duty rows missed on transistors over the mismatch seeds, the rise skew at every corner and the others at the slow corners |
| `duty_loop_transistors` | the duty loop closed on transistors has not reached a settled code |
| `eye_height_stretch` | the stretch eye of 45 mV is missed at every corner, which gates nothing |
| `driver_unit_current`, `driver_gate_wander` | the driver's unit current falls short of the plan's 250 uA at every corner but ff_hot, and its tail gates let the current wander with the data |
| `serialiser_power_fast` | the serialisers exceed the plan's power at the fast corners |
| `crossed_driver_output_cap` | the driver's output capacitance exceeds the plan's 40 fF at two crossed corners |
| `ser16to4_triple_load` | ser16to4 misses its setup margin with three times the wire load |
| `unit_pulse_sensor_load` | the unit pulse deck of the model lacks the duty sensor's clock load |
| `eye_height_mismatch` | with threshold mismatch the smaller eye of the transistor lane falls below 30 mV in 6 of 14 runs at the slow corners, while the row is judged without mismatch |
| `lane_seed_operating_point` | the lane deck finds no operating point with the mismatch of seeds 3 and 5 at ss_cold |
| `driver_power_fast` | the driver and bias exceed the plan's power at the fast corners |
| `duty_cpu`, `lane_cpu_per_bit`, `flow_cpu`, `ci_cpu` | benches duty, lane and flow and the whole CI run took more processor time than the plan allows in every clean clone before that of 486cb61; on the same circuits and benches but a machine that ran every bench faster, only the lane at ff_cold (1.07 CPU s a bit) and the flow did in that run, and only the flow in that of c00bfcd |
| `ci_wall` | make test took more than 30 minutes on 8 cores in the CI runs of 6d6373a and 59ed995 (35.5 and 37.1), and 18.8 and 16.9 in those of 486cb61 and c00bfcd on the same circuits, benches and flow, on a machine that ran every bench faster |

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit per block, and tx_lane.sp, which assembles them |
| channel/ | the backplane ladder, its generator and the loss plot |
| rtl/ | the logic: PRBS, precoder, 2:1 stage, registers, duty loop and tap search |
| verif/ | the logic's cocotb bench around the model, the reset test and the training entry point |
| bench/ | the benches that signoff runs, the measurement code, the results generator and the plots |
| model/ | the lane model: channel network, unit pulse and taps, eyes, statistical eye, bit runs and the duty loop |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossed/ | the configuration of the crossed corners, outside CI |
| flow/ | the logic's OpenROAD flow: its script, configuration, constraints, hooks and layout plot |
| doc/ | datasheet, design review, failures, results and plots |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
