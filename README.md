# dorail

dorail is a second-order Sallen-Key low-pass filter with a Butterworth response and a cutoff of 500 kHz, built on SKY130 to drive the SAR ADC of a sub-GHz receiver. It runs from 1.62 V to 1.98 V and from -40 C to 105 C. Its unity-gain op-amp has rail-to-rail complementary input pairs, and an electronic zener made from a regulated CMOS inverter clamps the sum of their gate-source voltages, so the input transconductance stays flat while the common mode follows the signal. A folded summing stage with two cascoded mirrors drives a class-AB output stage with Miller compensation. A pin `pd` turns the whole circuit off. dorail has no digital logic: `pd` is a static pin driven by the radio's controller, so no logic bench or flow is built.

## 1 Block diagram

The filter network and the op-amp form the unity-gain Sallen-Key section shown below.

```
 in --[1 kohm source]--[R1]--x--[R2]--inp-->(+) dorail_opamp --+--> out --> ADC, 2 pF
                              |          |   (-)<--------------+
                            [C1]--out  [C2]--vss

 dorail_opamp   inp, inn --> dorail_input --> dorail_summing --> dorail_classab --> out
                ibias, pd --> dorail_bias --> bias gates of the three stages
```

The cells are listed in the table below.

| cell | source | contents |
|---|---|---|
| `dorail` | `design/dorail.spice` | filter network and op-amp |
| `dorail_opamp` | `design/dorail_opamp.spice` | the four leaf cells of the op-amp, zener loop closed |
| `dorail_input` | `design/dorail_input.sch`, drawn by `layout/dorail_input.tcl` | N and P lvt pairs, tail source and sink array, regulated-inverter zener |
| `dorail_summing` | `design/dorail_summing.sch` | two cascoded mirrors and the floating current source |
| `dorail_classab` | `design/dorail_classab.sch` | class-AB control, output devices, Miller capacitors and nulling resistor |
| `dorail_bias` | `design/dorail_bias.sch` | bias network from the 10 uA reference, lvt class-AB stacks, power-down switches |
| `dorail_network` | `design/dorail_network.sch` | R1 R2 (res_high_po) and C1 C2 (cap_mim_m3_1) |

The leaf schematics are the single source of each leaf cell and are edited in xschem. Each device that is not plain carries the reason for its size as a text beside it. The Makefile netlists them into `build/`.

## 2 Results

The figures below come from the sign-off configuration `signoff/dorail.toml`, in the run `signoff run signoff/dorail.toml --release` made on a clean clone on 2026-12-25, whose `values.csv` holds every row at every corner. In every transistor figure `dorail_input` is its netlist extracted by Magic from the drawn layout (capacitance only, no wire resistance), and `dorail_bias`, `dorail_summing`, `dorail_classab` and `dorail_network` are their schematics with junction areas and estimated wire loads. Figures of the model say so. Offsets are the sigma of 30 fixed-seed mismatch samples. The draws of a sample go to the devices in the order of the netlist, so the redrawn schematics, whose netlists hold the same devices in another order, moved the offset sigma at tt and 0.1 V from 1.89 mV in the run before the redraw to 2.80 mV: the same bench at tt gave the one or the other with only the netlists exchanged (`doc/failures.md`). The worst corner is the one that gives the figure nearest its limit. Rows still missed are listed in `signoff/pending`. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest value.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| cutoff_typical | 475 to 525 kHz | 498.2 kHz | | yes |
| cutoff | 350 to 720 kHz | 498.2 kHz | 377.9 kHz (ss_hot), 669.6 kHz (ff_cold) | yes |
| gm_variation | 20% or less | 11.73% | 16.67% (ss_hot) | yes |
| unity_gain_frequency | 12 MHz or more | 22.69 MHz | 16.03 MHz (ss_hot) | yes |
| phase_margin | 55 deg or more | 65.37 deg | 60.55 deg (ss_cold) | yes |
| zener_loop_phase_margin | 45 deg or more | 69.66 deg | 69.22 deg (ff_cold) | yes |
| offset_sigma_low_cm | 4 mV or less | 2.80 mV | 2.84 mV (ff_cold) | yes |
| offset_sigma_mid_cm | 4 mV or less | 2.54 mV | 2.58 mV (ss_cold) | yes |
| offset_sigma_high_cm | 4 mV or less | 3.09 mV | 3.11 mV (ss_hot) | yes |
| quiescent_current | 500 uA or less | 276.2 uA | | yes |
| thd | -55 dBc or less | -60.89 dBc | -55.54 dBc (ss_cold) | yes |
| step_overshoot | 10% or less | 5.29% | 5.31% (ff_hot) | yes |
| startup_time | 20 us or less | 2.95 us | 3.63 us (ss_hot) | yes |
| rail_gap_stretch | 50 mV or less | 6.52 mV | 8.25 mV (ss_hot) | yes |
| gm_variation_stretch | 10% or less | 11.73% | 16.67% (ss_hot) | no, a stretch row that gates nothing |
| output_noise | reported | 79.7 uVrms | 64.3 to 94.3 uVrms | |
| model_thd_agreement (tt only) | 3 dB or less | 0.72 dB (model -60.17 dBc, transistors -60.89 dBc) | | yes |

The project keeps rows of its own beside those of the specification. They hold the budgets of the design reviews, keep a start-up that never happens from passing, characterise the power-down pin and hold the model to the THD limit.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| tail_stack (ss_cold only) | 1.52 V or less | | 1.433 V | yes |
| pbias_ab (ss_cold only) | 0.2 V or more | | 0.263 V | yes |
| floating_source_margin | 0.1 V or more | 0.651 V | 0.370 V (ss_cold) | yes |
| input_pair_margin | 0.05 V or more | 0.392 V | 0.138 V (ff_hot) | yes |
| summing_margin | 0.05 V or more | 0.063 V | 0.0565 V (ff_cold) | yes |
| loop_gain_20k | 50 dB or more | 64.02 dB | 61.12 dB (ss_hot) | yes |
| ugf_spread | 25% or less | 72.08% | 120.7% (ff_hot) | no, at every corner; out of reach, with four recorded attempts (best 47.6% at tt) |
| zener_loop_margin_window | 45 deg or more | 68.77 deg | 68.18 deg (ff_cold) | yes |
| zener_loop_window_mid | 1 | 1 | 1 | yes |
| startup_final_error | 20 mV or less | 0.53 mV | 1.96 mV (ff_hot) | yes |
| startup_supply_return | 10% or less | below 0.001% | below 0.001% | yes |
| power_down_current | reported | 0.039 uA | 3.73 uA (ff_hot) | |
| power_down_recovery | 20 us or less | 1.98 us | 2.32 us (ss_hot) | yes |
| power_down_leakage | reported | 0.58 nA | 487 nA (ff_hot) | |
| power_down_drift | reported | -0.072 mV/us | 30.1 mV/us (ff_hot) | |
| power_down_level | reported | 1.18 V | 0.77 V (ss_cold) to 1.98 V (ff_hot) | |
| model_thd, from the model | -55 dBc or less | -60.17 dBc | -55.68 dBc (ss_cold) | yes |

The crossing frequency misses its own row only in the last 50 mV before either rail: between 0.3 V and VDD - 0.15 V it stays within 30.7 to 37.9 MHz at tt. There the output device that sources the 20 kohm load runs in triode and the Miller loop loses gain; the attempts are kept in `doc/failures.md`.

The drawn input stage has its own configuration, `signoff/dorail_input.toml`, of kind analog. Its run `signoff run signoff/dorail_input.toml` gives zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, an area of 19442 um2, and the row below on the extracted netlist, with the planted layout fault caught by lvs.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | met |
|---|---|---|---|---|---|---|---|
| input_gm_variation | 20% or less | 11.73% | 14.57% | 16.67% | 13.83% | 12.10% | yes |

The layout, drawn by `layout/dorail_input.tcl`, is shown below; `tools/layout_png.py` makes the picture from the GDS that `make layout` writes.

![dorail_input layout](doc/dorail_input_layout.png)

### Input capacitance over common mode

The op-amp's input capacitance changes with common mode and works against the 112.6 kohm of the network, so it bounds what any change of the op-amp can do for thd. The cin bench reads it at 10 kHz at every 25 mV of common mode; at tt, in the run `signoff sim signoff/dorail.toml cin --corner tt` of 2026-12-25 (extracted input stage), it is:

| common mode | 0.1 V | 0.3 V | 0.55 V | 0.7 V | 0.9 V (VDD/2) | 1.1 V | 1.3 V | 1.5 V | 1.7 V |
|---|---|---|---|---|---|---|---|---|---|
| input capacitance | 92.4 fF | 118.7 fF | 233.0 fF | 83.6 fF | 58.2 fF | 55.8 fF | 152.8 fF | 336.5 fF | 361.6 fF |

### Crossings

Each block's shortest bench was also run once, outside CI, at the crossings of the specification's ranges (`make crossings`). `doc/crossings.md` keeps every figure. Two rows miss at a crossing alone, phase_margin at ss_rc_low (53.34 deg) and summing_margin at fs_hot (12.7 mV), and both stand in `signoff/pending`.

### Model

A Python model of the filter's errors and noise, `model/dorail_model.py`, carries what CI cannot run on transistors: long THD records, THD over mismatch, and the in-band noise. Its bench `model` simulates its own parameters at the corner of the run (gm and input charge over common mode, offset, open-loop gain over output voltage, `.noise`) and, at tt, the transistor THD of the thd tone. The model's figures of the release run are given below; `model/README.md` holds its equations.

| figure, from the model | tt | worst corner |
|---|---|---|
| THD of the thd tone, all terms | -60.17 dBc | -55.68 dBc (ss_cold) |
| the same, input charge alone | -59.91 dBc | -55.73 dBc (ss_cold) |
| the same, offset over common mode alone | -78.78 dBc | -77.32 dBc (ss_cold) |
| the same, loop gain alone | -96.06 dBc | -90.28 dBc (ss_hot) |
| the same, output stage alone | -132.8 dBc | -122.4 dBc (ss_hot) |
| THD over 128 periods with noise | -60.19 dBc | -55.70 dBc (ss_cold) |
| THD over 200 mismatch draws, worst | -53.40 dBc | -50.78 dBc (ss_cold) |
| output noise, 1 kHz to 500 kHz | 80.87 uVrms | 95.22 uVrms (ss_hot) |

The input charge sets the THD, and the model agrees with the transistors within 0.72 dB at tt. The worst mismatch draw misses the THD limit, which the specification states at nominal matching, so its row is a stretch row.

### Release run

`signoff run --release` was run once on each configuration, on a clean clone of commit f07c4dd on 2026-12-25, with an empty HOME, after `make netlist check-netlist layout` and the venv were built. `signoff/dorail_input.toml` passed: its last line was SIGNOFF PASS, with pex, lvs, drc, spec and faults passed. `signoff/dorail.toml` ended SIGNOFF OPEN (not signed off): 26 of its 27 spec rows passed and both planted faults were caught; the one open row is ugf_spread, 120.7% at ff_hot against 25%, which the sign-off reads as out of reach from its four attempt records under `doc/attempts`. Its other pending rows, listed in `signoff/pending`, are not rows of that configuration and stay open. Only a last line of SIGNOFF PASS is signed off, so `dorail` as a whole is not signed off yet.

## 3 Headroom at ss_cold

The input stage must fit the zener and both tail devices between the rails at 1.62 V and -40 C, and the lvt class-AB stack must leave pbias_ab above ground. The terms below come from the run `signoff sim signoff/dorail.toml headroom --corner ss_cold` of 2026-12-25, with the extracted input stage, at common mode VDD/2.

| term | value |
|---|---|
| V_Z, tail to tail | 1.2830 V |
| V_DSsat of the tail source M5 | 0.0768 V |
| V_DSsat of the tail sink M6 | 0.0735 V |
| V_Z + V_DSsat M5 + V_DSsat M6 | 1.4333 V |
| headroom to 1.62 V | 0.1867 V |
| pbias_ab | 0.2628 V |
| nbias_ab | 1.3197 V |
| pbias_fcs | 0.4186 V |
| nbias_fcs | 0.6837 V |

The tail devices run at V_DS of 0.156 V (M5) and 0.181 V (M6), about twice their V_DSsat.

## 4 Setting up

The project needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

On a fresh machine, the first command builds the Python venv from `requirements.txt` (every imported package pinned to an exact version), draws the input stage and runs the main job (the filter, THD and step benches at tt, with the extracted input stage), and the second runs the tests. Each bench target builds what it runs first, so the two commands work on a fresh clone in this order.

```
make filter
make test
```

CI runs `.ci/run`, which installs what the image lacks, runs these two commands in their order on its clean clone, builds every netlist and the layout, and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

## 5 Documents

The datasheet is `doc/datasheet.md`, with its curves drawn by `make plots` from the folders of a sign-off run. The review tables of the plan and of the first landing are in `doc/design_review.rst`, the design failures met so far, each with its cause and fix, are in `doc/failures.md`, and the runs at the crossings of the specification's ranges are in `doc/crossings.md`.
