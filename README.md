# Pintrel

Pintrel is one lane of a 25 Gb/s duobinary backplane transmitter for a switch ASIC, designed at transistor level in ASAP7 FinFETs at 0.7 V. The data are precoded, and a three-tap FFE bends a 16 dB backplane into the 1 + z^-1 response, so the channel itself forms the duobinary shaping filter. The far pad carries three levels, and a receiver decodes each bit from its own level with two thresholds. The circuits are hand-written SPICE for ngspice. The logic (PRBS, precoder, registers, duty loop and tap search) and the sign-off runs of the model are not built yet.

```
 d[15:0] (word from the logic)         analog/ (SPICE)                                      bench
    |                                                                                        
    v        12 lanes           main, pre, post                                              
 ser16to4 -------------> ser4to1 x3 -------------> tx_driver --> tx_pad --> channel --> far pad, 100 ohm
    ^  clk_div out           ^                          ^ vbn                                  
    |                        |                          |                                     
 ck0..ck270 --> clk_buf x4 (6-bit duty code)          bias <-- iref 50 uA                      
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design review of the plan is in [doc/design_review.rst](doc/design_review.rst), and the failures met while building the lane are in [doc/failures.rst](doc/failures.rst).

## Results

All figures below are from schematic netlists, with every local net loaded by 0.15 fF and every device given its junction areas. The lane figures come from `signoff sim signoff/pintrel.toml lane --corner tt` (the run behind `make lane`). A lane run compares 256 consecutive bits, both halves of the precoded PRBS7 pattern, so it proves no low error rate. The rows at the other corners are run by `signoff run` in CI and listed in `signoff/pending` where they are not met.

| Figure | Typical corner | Limit | Source | Status |
|---|---|---|---|---|
| Decoded errors, PRBS7 at 25 Gb/s, precoded | 0 in 256 bits | 0 | schematic, bench lane at tt | met |
| Smaller duobinary eye at the far pad | 45.2 mV | at least 30 mV (stretch 45 mV) | schematic, bench lane at tt | met |
| Width of the smaller eye | 0.797 UI | at least 0.35 UI | schematic, bench lane at tt | met |
| Upper over lower level spacing | 1.003 | 0.9 to 1.1 | schematic, bench lane at tt | met |
| Energy with clock buffers | 0.415 pJ/bit | at most 1.6 pJ/bit (stretch 0.8) | schematic, bench lane at tt | met |
| Model against transistors on the eye | 7.4% (model 48.6 mV) | at most 20% | model and schematic, bench lane at tt | met at tt |
| Taps fitted by least squares at tt | pre 0, main 22, post -10 | 32 units in all | model on the transistor unit pulse, bench lane | |
| Channel loss at 12.5 GHz, pads excluded | 16.01 dB | 15.5 to 16.5 dB | channel model, bench channel | met |
| Channel loss at 6.25 GHz, pads excluded | 8.65 dB | 7.5 to 9.5 dB | channel model, bench channel | met |
| Channel pulse against the inverse FFT of S21 | 0.02% | at most 2% | channel model, bench channel | met |
| Margin at an estimated 1e-12 | not built | at least 10 mV | model | pending |
| Residual duty error | not built | at most 2 ps | schematic | pending |

The CPU time of the transistor lane is 2.3 s a simulated bit at tt (420 bits, about 16 minutes on one core). The figures of every row at every corner, from the last sign-off run, are in [doc/results.rst](doc/results.rst).

## Use

The project needs ngspice 45 with OSDI support, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models and standard-cell netlists), Python 3.11 and the sign-off command `signoff`. `signoff` runs every bench of `signoff/pintrel.toml` at the five corners of the locked limits and compares the locked limits with the project's copy. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make lane    # the transistor lane at the typical corner, with its figures
make test    # unit tests, then signoff run signoff/pintrel.toml, then the pending list
```

Both commands first create `.venv` and install the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib), and write the channel's Touchstone file under `build/channel/`. CI runs `.ci/run`, which installs what it uses and calls `make test`. A whole CI run takes about 30 minutes on 8 cores.

Longer runs are make targets whose results are written into the datasheet: `make lane-corners` runs the lane at every corner, one after another, and `make blocks` runs every block bench at every corner. `make plots` redraws the channel loss and the eye at tt from the last lane run.

## Open items

`signoff/pending` lists every row that is not met, every block and fault not built yet, and the reason for each. CI prints it at the end of every run.

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit per block, and tx_lane.sp, which assembles them |
| channel/ | the backplane ladder, its generator and the loss plot |
| bench/ | the benches that signoff runs, the measurement code and the plots |
| model/ | the model's channel network and the least-squares tap fit |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures and plots |
| tests/ | unit tests, with their inputs in tests/cases/ |
