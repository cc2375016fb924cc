# dorail

dorail is a second-order Sallen-Key low-pass filter with a Butterworth response and a cutoff of 500 kHz, built on SKY130 to drive the SAR ADC of a sub-GHz receiver. It runs from 1.62 V to 1.98 V and from -40 C to 105 C. Its unity-gain op-amp has rail-to-rail complementary input pairs, and an electronic zener made from a regulated CMOS inverter clamps the sum of their gate-source voltages, so the input transconductance stays flat while the common mode follows the signal. A folded summing stage with two cascoded mirrors drives a class-AB output stage with Miller compensation. A pin `pd` turns the whole circuit off.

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
| `dorail_input` | `design/dorail_input.sch` | N and P lvt pairs, tail source and sink array, regulated-inverter zener |
| `dorail_summing` | `design/dorail_summing.sch` | two cascoded mirrors and the floating current source |
| `dorail_classab` | `design/dorail_classab.sch` | class-AB control, output devices, Miller capacitors and nulling resistor |
| `dorail_bias` | `design/dorail_bias.sch` | bias network from the 10 uA reference, lvt class-AB stacks, power-down switches |
| `dorail_network` | `design/dorail_network.sch` | R1 R2 (res_high_po) and C1 C2 (cap_mim_m3_1) |

The leaf schematics are the single source of each leaf cell and are edited in xschem. Each device that is not plain carries the reason for its size as a text beside it. The Makefile netlists them into `build/`.

## 2 Results

The figures below come from the schematic, with junction areas and estimated wire loads, in the run `signoff run signoff/dorail.toml` made by `.ci/run`. Offsets are the sigma of 30 fixed-seed mismatch samples. The worst corner is the one that gives the figure nearest its limit. Rows still missed at a corner are listed in `signoff/pending`.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| cutoff_typical | 475 to 525 kHz | 499.34 kHz | | yes |
| cutoff | 350 to 720 kHz | 499.34 kHz | 378.7 kHz and 671.3 kHz | yes |
| gm_variation | 20% or less | 16.59% | 663.3% (ff_hot) | no, hot corners |
| unity_gain_frequency | 12 MHz or more | 15.86 MHz | 6.12 MHz (ff_hot) | no, hot corners |
| phase_margin | 55 deg or more | 72.74 deg | 69.27 deg (ff_cold) | yes |
| zener_loop_phase_margin | 45 deg or more | 74.19 deg | 73.65 deg (ff_cold) | yes |
| offset_sigma_low_cm | 4 mV or less | 1.90 mV | 5.08 mV (ff_hot) | no, ff_hot |
| offset_sigma_mid_cm | 4 mV or less | 1.72 mV | 1.90 mV (ff_hot) | yes |
| offset_sigma_high_cm | 4 mV or less | 2.10 mV | 2.11 mV (ss_hot) | yes |
| quiescent_current | 500 uA or less | 324.1 uA | | yes |
| thd | -55 dBc or less | -62.57 dBc | -54.60 dBc (ff_hot) | no, ff_hot |
| step_overshoot | 10% or less | 5.45% | 5.50% (ff_hot) | yes |
| startup_time | 20 us or less | 2.78 us | 3.41 us (ss_cold) | yes |
| rail_gap_stretch | 50 mV or less | 2.26 mV | 13.9 mV (ff_hot) | yes |
| output_noise | reported | 69.2 uVrms | 54.0 to 83.9 uVrms | |
| model_thd_agreement | 3 dB or less | | | not built |

The project keeps rows of its own beside those of the specification. They hold budgets of the design review and keep a start-up that never happens from passing.

| row | limit | figure | met |
|---|---|---|---|
| tail_stack (ss_cold) | 1.52 V or less | 1.434 V | yes |
| pbias_ab (ss_cold) | 0.2 V or more | 0.468 V | yes |
| floating_source_margin | 0.1 V or more | 0.302 V (ss_cold) | yes |
| startup_final_error | 20 mV or less | 4.44 mV (ff_hot) | yes |
| startup_supply_return | 10% or less | below 0.001% at every corner | yes |
| power_down_current | reported | 0.18 uA (tt), 4.05 uA (ff_hot) | |

At the hot corners the P pair's transconductance falls to about a sixth of its mid-range value at common mode 0.1 V, which breaks the gm, unity-gain frequency, low-end offset and distortion rows there. The corners are the next step of the work.

## 3 Headroom at ss_cold

The input stage must fit the zener and both tail devices between the rails at 1.62 V and -40 C, and the lvt class-AB stack must leave pbias_ab above ground. The terms below come from the schematic, in the run `signoff sim signoff/dorail.toml headroom --corner ss_cold`, at common mode VDD/2.

| term | value |
|---|---|
| V_Z, tail to tail | 1.2833 V |
| V_DSsat of the tail source M5 | 0.0768 V |
| V_DSsat of the tail sink M6 | 0.0735 V |
| V_Z + 2 V_DSsat, taken as V_Z + V_DSsat M5 + V_DSsat M6 | 1.4337 V |
| headroom to 1.62 V | 0.186 V |
| pbias_ab | 0.4675 V |
| nbias_ab | 1.3197 V |
| pbias_fcs | 0.419 V |
| nbias_fcs | 0.684 V |

The tail devices run at V_DS of 0.153 V (M5) and 0.184 V (M6), about twice their V_DSsat.

## 4 Setting up

The project needs ngspice, xschem, the sky130A PDK under `$PDK_ROOT` and the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

On a fresh machine, the first command runs the main job (the filter, THD and step benches at tt), and the second runs the tests.

```
make filter
make test
```

CI runs `.ci/run`, which installs what the image lacks, builds every netlist, runs `make test` and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

## 5 Documents

The review table of the plan is in `doc/design_review.rst`, and the design failures met so far, each with its cause and fix, are in `doc/failures.md`.
