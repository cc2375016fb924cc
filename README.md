# dorail

dorail is a second-order Sallen-Key low-pass filter with a Butterworth response and a cutoff of 500 kHz, built on SKY130 to drive the SAR ADC of a sub-GHz receiver. It runs from 1.62 V to 1.98 V and from -40 C to 105 C. Its unity-gain op-amp has rail-to-rail complementary input pairs, and an electronic zener made from a regulated CMOS inverter clamps the sum of their gate-source voltages, so the input transconductance stays flat while the common mode follows the signal. A folded summing stage with two cascoded mirrors drives a class-AB output stage with Miller compensation, whose two gates a capacitor ties together at the loop's crossing. A 5-bit code on the pins `trim0` to `trim4` switches binary-weighted units of both network capacitors together, so the radio's controller can set the cutoff to 500 kHz at power-up, and a pin `pd` turns the whole circuit off. dorail has no digital logic: the trim pins and `pd` are static pins driven by the radio's controller, and the only gates are five inverters that make each trim bit's complement, so no logic bench or flow is built.

## 1 Block diagram

The filter network and the op-amp form the unity-gain Sallen-Key section shown below.

```
 in --[1 kohm source]--[R1]--x--[R2]--inp-->(+) dorail_opamp --+--> out --> ADC, 2 pF
                              |          |   (-)<--------------+
                            [C1]--out  [C2]--vss
                              C1, C2: fixed part + units of trim0..trim4

 dorail_opamp   inp, inn --> dorail_input --> dorail_summing --> dorail_classab --> out
                ibias, pd --> dorail_bias --> bias gates of the three stages
```

The cells are listed in the table below.

| cell | source | contents |
|---|---|---|
| `dorail` | `design/dorail.spice` | filter network and op-amp, pins vdd vss in out ibias pd trim0 to trim4 |
| `dorail_opamp` | `design/dorail_opamp.spice` | the four leaf cells of the op-amp, zener loop closed |
| `dorail_input` | `design/dorail_input.sch`, drawn by `layout/dorail_input.tcl` | N and P lvt pairs, tail source and sink array, regulated-inverter zener |
| `dorail_summing` | `design/dorail_summing.sch` | two cascoded mirrors and the split floating current source, its NMOS half cascoded |
| `dorail_classab` | `design/dorail_classab.sch` | class-AB control, output devices, Miller capacitors, gate tie and nulling resistor |
| `dorail_bias` | `design/dorail_bias.sch` | bias network from the 10 uA reference, lvt class-AB stacks, power-down switches |
| `dorail_network` | `design/dorail_network.sch`, drawn by `layout/dorail_network.tcl` | R1 R2 (four 6.9 kohm res_high_po segments each), C1 C2 (cap_mim_m3_1 units of 8.6 um, 68 and 34 fixed, 2^(b+1) and 2^b switched by bit b), lvt trim switches, five inverters |

The leaf schematics are the single source of each leaf cell and are edited in xschem. Each device that is not plain carries the reason for its size as a text beside it. The Makefile netlists them into `build/`.

## 2 Results

The figures below come from the sign-off configuration `signoff/dorail.toml`, in the run `signoff run signoff/dorail.toml --release` made on a clean clone of commit 88bc73d on 2026-12-25, whose `values.csv` holds every row at every corner. In every transistor figure `dorail_input` is its netlist extracted by Magic from the drawn layout (capacitance only, no wire resistance), and `dorail_bias`, `dorail_summing`, `dorail_classab` and `dorail_network` are their schematics with junction areas and estimated wire loads. Figures of the model say so. Offsets are the sigma of 30 fixed-seed mismatch samples. The draws of a sample go to the devices in the order of the netlist, so a change that adds or moves devices draws other samples (`doc/failures.md`). The worst corner is the one that gives the figure nearest its limit. Rows still missed are listed in `signoff/pending`. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest value.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| cutoff_typical | 475 to 525 kHz | 502.3 kHz | | yes |
| cutoff | 350 to 720 kHz | 502.3 kHz | 382.2 kHz (ss_hot), 672.9 kHz (ff_cold) | yes |
| gm_variation | 20% or less | 11.63% | 16.66% (ss_hot) | yes |
| unity_gain_frequency | 12 MHz or more | 19.32 MHz | 13.65 MHz (ss_hot) | yes |
| phase_margin | 55 deg or more | 72.44 deg | 68.87 deg (ff_cold) | yes |
| zener_loop_phase_margin | 45 deg or more | 69.85 deg | 69.42 deg (ff_cold) | yes |
| offset_sigma_low_cm | 4 mV or less | 2.51 mV | 2.56 mV (ff_cold) | yes |
| offset_sigma_mid_cm | 4 mV or less | 2.69 mV | 2.77 mV (ss_cold) | yes |
| offset_sigma_high_cm | 4 mV or less | 3.60 mV | 3.66 mV (ss_cold) | yes |
| quiescent_current | 500 uA or less | 276.3 uA | | yes |
| thd | -55 dBc or less | -66.55 dBc | -61.65 dBc (ss_cold) | yes |
| step_overshoot | 10% or less | 5.48% | 5.55% (ff_hot) | yes |
| startup_time | 20 us or less | 3.09 us | 3.74 us (ss_hot) | yes |
| rail_gap_stretch | 50 mV or less | 6.52 mV | 8.25 mV (ss_hot) | yes |
| gm_variation_stretch | 10% or less | 11.63% | 16.66% (ss_hot) | no, a stretch row that gates nothing |
| output_noise | reported | 61.8 uVrms | 50.3 to 72.7 uVrms | |
| model_thd_agreement (tt only) | 3 dB or less | 0.23 dB (model -66.32 dBc, transistors -66.55 dBc) | | yes |

The project keeps rows of its own beside those of the specification. They hold the budgets of the design reviews, the margin over mismatch, the crossing over the tone's range and the supply rejection, keep a start-up that never happens from passing, characterise the power-down pin and hold the model to the THD limit.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| thd_mismatch, each of 30 samples | -55 dBc or less | -66.64 to -57.78 dBc | -56.68 dBc (ss_cold) | yes |
| thd_margin | -58 dBc or less | -66.55 dBc | -61.65 dBc (ss_cold) | yes |
| ugf_spread_tone | 25% or less | 18.17% | 23.14% (ss_hot) | yes |
| psrr_1k | 60 dB or more | 79.05 dB | 76.07 dB (ss_cold) | yes |
| psrr_100k | reported | 58.55 dB | 55.47 dB (ss_cold) | |
| psrr_1m | reported | 38.70 dB | 37.34 dB (ff_hot) | |
| tail_stack (ss_cold only) | 1.52 V or less | | 1.433 V | yes |
| pbias_ab (ss_cold only) | 0.2 V or more | | 0.263 V | yes |
| floating_source_margin | 0.1 V or more | 0.127 V | 0.113 V (ff_cold) | yes |
| input_pair_margin | 0.05 V or more | 0.393 V | 0.140 V (ff_hot) | yes |
| summing_margin | 0.05 V or more | 0.063 V | 0.056 V (ss_cold) | yes |
| loop_gain_20k | 50 dB or more | 62.73 dB | 59.76 dB (ss_hot) | yes |
| ugf_spread | 25% or less | 77.93% | 123.1% (ff_hot) | no, at every corner; out of reach, with four recorded attempts (best 47.6% at tt) |
| zener_loop_margin_window | 45 deg or more | 69.20 deg | 68.65 deg (ff_cold) | yes |
| zener_loop_window_mid | 1 | 1 | 1 | yes |
| startup_final_error | 20 mV or less | 0.03 mV | 0.16 mV (ff_cold) | yes |
| startup_supply_return | 10% or less | below 0.001% | below 0.001% | yes |
| power_down_current | reported | 0.039 uA | 3.77 uA (ff_hot) | |
| power_down_recovery | 20 us or less | 1.98 us | 2.12 us (ss_cold) | yes |
| power_down_leakage | reported | 0.58 nA | 487 nA (ff_hot) | |
| power_down_drift | reported | -0.046 mV/us | 18.4 mV/us (ff_hot) | |
| power_down_level | reported | 1.08 V | 0.81 V (ss_cold) to 1.98 V (ff_hot) | |
| model_thd, from the model | -55 dBc or less | -66.32 dBc | -61.65 dBc (ss_cold) | yes |
| model_thd_mismatch_worst, from the model | -55 dBc or less | -52.63 dBc | -51.25 dBc (ss_cold) | no, at every corner, with three recorded attempts |

ugf_spread, over the whole common-mode range, misses only in the last 50 mV before either rail. There the output device that sources the 20 kohm load runs in triode and the Miller loop loses gain; the attempts are kept in `doc/failures.md`. Over the tone's range, VDD/2 - 0.6 V to VDD/2 + 0.6 V, the crossing follows gm since a capacitor ties the two output gates together (row ugf_spread_tone). The summing stage was aimed at 75 mV of margin and reaches 56.3 mV at ss_cold, which the pending list records.

The margin over mismatch lowered the network's impedance by half, so the op-amp's input charge costs half the distortion. The design before it, with the same 30 seeds, gave -55.61 to -52.97 dBc at ss_cold (`signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30`, extracted input stage), and its supply rejection at 1 kHz was 44.8 to 47.1 dB (psrr bench at the five corners on commit d049b8a, same view). Its output noise at tt was 79.7 uVrms (release run of commit f07c4dd, same view).

The drawn input stage has its own configuration, `signoff/dorail_input.toml`, of kind analog. Its release run of 2026-12-25, on the design before the margin over mismatch, which left `dorail_input` unchanged, gave zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, an area of 19442 um2, and the row below on the extracted netlist, with the planted layout fault caught by lvs.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | met |
|---|---|---|---|---|---|---|---|
| input_gm_variation | 20% or less | 11.73% | 14.57% | 16.67% | 13.83% | 12.10% | yes |

The layout, drawn by `layout/dorail_input.tcl`, is shown below; `tools/layout_png.py` makes the picture from the GDS that `make layout` writes.

![dorail_input layout](doc/dorail_input_layout.png)

### Input capacitance over common mode

The op-amp's input capacitance changes with common mode and works against the network's 56.3 kohm (112.6 kohm before the margin over mismatch), so it bounds what any change of the op-amp can do for thd. The cin bench reads it at 10 kHz at every 25 mV of common mode; at tt, in the run `signoff sim signoff/dorail.toml cin --corner tt` of 2026-12-25 (extracted input stage, on the design before the margin over mismatch, which did not change the input stage), it is:

| common mode | 0.1 V | 0.3 V | 0.55 V | 0.7 V | 0.9 V (VDD/2) | 1.1 V | 1.3 V | 1.5 V | 1.7 V |
|---|---|---|---|---|---|---|---|---|---|
| input capacitance | 92.4 fF | 118.7 fF | 233.0 fF | 83.6 fF | 58.2 fF | 55.8 fF | 152.8 fF | 336.5 fF | 361.6 fF |

### Crossings

Each block's shortest bench was also run once, outside CI, at the crossings of the specification's ranges (`make crossings`, on commit c61ade8, the release run's design). `doc/crossings.md` keeps every figure. Every row is met at every crossing except the full-range ugf_spread. The phase margin at the crossing of ss devices with resistors and capacitors low reads 58.21 deg (53.34 deg before), and the summing margin at fs devices, 1.8 V and 105 C reads 51.6 mV (12.7 mV before).

### Model

A Python model of the filter's errors and noise, `model/dorail_model.py`, carries what CI cannot run on transistors: long THD records, THD over mismatch, and the in-band noise. Its bench `model` simulates its own parameters at the corner of the run (gm and input charge over common mode, offset, open-loop gain over output voltage, `.noise`) and, at tt, the transistor THD of the thd tone. The model's figures of the release run are given below; `model/README.md` holds its equations.

| figure, from the model | tt | worst corner |
|---|---|---|
| THD of the thd tone, all terms | -66.32 dBc | -61.65 dBc (ss_cold) |
| the same, input charge alone | -65.92 dBc | -61.75 dBc (ss_cold) |
| the same, offset over common mode alone | -85.71 dBc | -84.36 dBc (ff_cold) |
| the same, loop gain alone | -94.81 dBc | -89.08 dBc (ss_hot) |
| the same, output stage alone | -132.4 dBc | -121.2 dBc (ss_hot) |
| THD over 128 periods with noise | -66.35 dBc | -61.68 dBc (ss_cold) |
| THD over 200 mismatch draws, worst | -52.63 dBc | -51.25 dBc (ss_cold) |
| output noise, 1 kHz to 500 kHz | 62.74 uVrms | 73.45 uVrms (ss_hot) |

The input charge sets the THD at nominal matching, and the model agrees with the transistors within 0.23 dB at tt. Over mismatch the offset steps from one pair's to the other's as the tone crosses the knees, and the worst of 200 draws misses the THD limit at every corner, while the 30 transistor samples meet it. The row stands on the pending list with three recorded attempts.

### Release run

`signoff run signoff/dorail.toml --release` was run once, on a clean clone of commit 88bc73d on 2026-12-25, with an empty HOME, after `make netlist check-netlist layout` and the venv were built. Its last line was SIGNOFF FAIL (not signed off). 30 of its 32 spec rows passed, and two of its three planted faults were caught. The release bars let a row stay open only when the locked limits carry it as out of reach, as they do ugf_spread (123.1% at ff_hot, read as out of reach from its four attempt records under `doc/attempts`). Two open items have no such record: the row model_thd_mismatch_worst (-51.25 dBc at ss_cold against -55 dBc) and the fault entry p_pair_long_model, the P pair drawn twice as long, which the model's THD row no longer catches since the network's impedance was halved (the same patch is caught by thd_margin). Both are on `signoff/pending` with their reasons. The input stage's configuration passed its release run (SIGNOFF PASS) on the design before the margin over mismatch, which did not change `dorail_input`. Only a last line of SIGNOFF PASS is signed off, so `dorail` as a whole is not signed off yet.

## 3 Headroom at ss_cold

The input stage must fit the zener and both tail devices between the rails at 1.62 V and -40 C, and the lvt class-AB stack must leave pbias_ab above ground. The terms below come from the headroom bench at ss_cold in the release run of 2026-12-25, with the extracted input stage, at common mode VDD/2.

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
| nbias_fcs | 0.6561 V |

The tail devices run at V_DS of 0.156 V (M5) and 0.181 V (M6), about twice their V_DSsat.

## 4 Setting up

The project needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

On a fresh machine, the first command builds the Python venv from `requirements.txt` (every imported package pinned to an exact version), draws the input stage and the network and runs the main job (the filter, THD and step benches at tt, with the extracted input stage), and the second runs the tests. Each bench target builds what it runs first, so the two commands work on a fresh clone in this order.

```
make filter
make test
```

CI runs `.ci/run`, which installs what the image lacks, runs these two commands in their order on its clean clone, builds every netlist and the layout, and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

## 5 Documents

The datasheet is `doc/datasheet.md`, with its curves drawn by `make plots` from the folders of a sign-off run. The review tables of the plan and of the first landing are in `doc/design_review.rst`, the design failures met so far, each with its cause and fix, are in `doc/failures.md`, and the runs at the crossings of the specification's ranges are in `doc/crossings.md`.
