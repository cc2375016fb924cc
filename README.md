# dorail

dorail is a second-order Sallen-Key low-pass filter with a Butterworth response and a cutoff of 500 kHz, built on SKY130 to drive the SAR ADC of a sub-GHz receiver. It runs from 1.62 V to 1.98 V and from -40 C to 105 C. Its unity-gain op-amp has rail-to-rail complementary input pairs, and an electronic zener made from a regulated CMOS inverter clamps the sum of their gate-source voltages, so the input transconductance stays within the specification's 20% while the common mode follows the signal. A folded summing stage with two cascoded mirrors drives a class-AB output stage with Miller compensation, whose two gates a capacitor ties together at the loop's crossing. A 5-bit code on the pins `trim0` to `trim4` switches binary-weighted units of both network capacitors together, so the radio's controller can set the cutoff to 500 kHz at power-up, and a pin `pd` turns the whole circuit off. dorail has no digital logic: the trim pins and `pd` are static pins driven by the radio's controller, and the only gates are five inverters that make each trim bit's complement, so no logic bench or flow is built.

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

The macro is drawn as below, with its pins on the edges named.

```
        +-----------------------------------------------------------+
 vdd  --| dorail_opamp: bias | input | summing (mirrored) | class-AB |
 vss  --|    metal 5 rails vss and vdd along the row                 |
        |---------------- band: inp, out, supply straps -------------|-- in
 pd   --|                       | dorail_network                     |
 ibias--|     (empty)           |  capacitor array, resistors,       |-- trim0..trim4
        |                       |  trim switches                     |
        +-----------------------------------------------------------+
                                                        out
```

The cells are listed in the table below.

| cell | source | contents |
|---|---|---|
| `dorail` | `design/dorail.spice`, drawn by `layout/dorail.tcl` | filter network and op-amp, pins vdd vss in out ibias pd trim0 to trim4 on the macro's edge, LEF |
| `dorail_opamp` | `design/dorail_opamp.spice`, drawn by `layout/dorail_opamp.tcl` | the four leaf cells of the op-amp in one row, zener loop closed, metal 5 rails |
| `dorail_input` | `design/dorail_input.sch`, drawn by `layout/dorail_input.tcl` | N and P lvt pairs, tail source and sink array, regulated-inverter zener |
| `dorail_summing` | `design/dorail_summing.sch`, drawn by `layout/dorail_summing.tcl` | two cascoded mirrors and the split floating current source, its NMOS half cascoded |
| `dorail_classab` | `design/dorail_classab.sch`, drawn by `layout/dorail_classab.tcl` | class-AB control, output devices and the lvt bias stacks that copy them, fed from a 10 uA reference, Miller capacitors, gate tie and nulling resistor |
| `dorail_bias` | `design/dorail_bias.sch`, drawn by `layout/dorail_bias.tcl` | bias network from the 10 uA reference, the class-AB stage's reference, power-down switches |
| `dorail_network` | `design/dorail_network.sch`, drawn by `layout/dorail_network.tcl` | R1 R2 (four 6.9 kohm res_high_po segments each), C1 C2 (cap_mim_m3_1 units of 8.6 um, 68 and 34 fixed, 2^(b+1) and 2^b switched by bit b), lvt trim switches, five inverters |

The leaf schematics are the single source of each leaf cell and are edited in xschem. Each device that is not plain carries the reason for its size as a text beside it. The Makefile netlists them into `build/`. Every leaf cell is drawn by a Magic Tcl script of its own name under `layout/`, and `make layout` runs each. The scripts source `layout/draw.tcl`, which holds the painting, via, unit-cell and guard-ring primitives, the row placer `place_row` and the bus helpers `reach` and `pin` that they share; each block's unit table, placement, matching and wiring stay in its own script. The op-amp and the filter are drawn as cells over the leaves by `layout/dorail_opamp.tcl` and `layout/dorail.tcl`, which read the leaf GDS back, place it unchanged and draw only the wires between cells, the rails and the pins, with the placement helpers and the two-layer `wire` of `layout/draw.tcl`. Their schematics for LVS and simulation, `build/dorail_opamp.spice` and `build/dorail.spice`, are written by `make netlist` from the leaf netlists and the two hand-written files under `design/`. The class-AB stage holds the lvt stacks that set its quiescent current, beside the output devices that they copy, and takes a 10 uA reference from the bias network in place of two bias voltages.

## 2 Results

The figures below come from the sign-off configuration `signoff/dorail.toml`, in the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e on 2026-12-26, whose `build/signoff/dorail/spec/values.csv` holds every row at every corner. Every transistor figure comes from the netlists that Magic extracts from the five drawn leaf cells (capacitance only, no wire resistance). Every deck that does not trim ties the default code 13. Figures of the model say so. Offsets are the sigma of 30 fixed-seed mismatch samples. The draws of a sample go to the devices in the order of the netlist, so a change that adds or moves devices draws other samples (`doc/failures.md`). The worst corner is the one that gives the figure nearest its limit. Rows still missed are listed in `signoff/pending`. The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest value.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| cutoff_typical, input at VDD/2 | 475 to 525 kHz | 500.2 kHz | | yes |
| cutoff, at the default code, input at VDD/2 | 350 to 720 kHz | 500.2 kHz | 376.1 kHz (ss_hot), 676.7 kHz (ff_cold) | yes |
| gm_variation | 20% or less | 11.58% | 16.17% (ss_hot) | yes |
| unity_gain_frequency | 12 MHz or more | 18.14 MHz | 12.72 MHz (ss_hot) | yes |
| phase_margin | 55 deg or more | 70.83 deg | 64.84 deg (ff_cold) | yes |
| zener_loop_phase_margin | 45 deg or more | 68.86 deg | 68.43 deg (ff_cold) | yes |
| offset_sigma_low_cm | 4 mV or less | 2.29 mV | 2.32 mV (ff_cold) | yes |
| offset_sigma_mid_cm | 4 mV or less | 1.99 mV | 2.05 mV (ss_cold) | yes |
| offset_sigma_high_cm | 4 mV or less | 2.35 mV | 2.38 mV (ss_cold) | yes |
| quiescent_current | 500 uA or less | 330.9 uA | | yes |
| thd | -55 dBc or less | -65.20 dBc | -62.05 dBc (ss_cold) | yes |
| step_overshoot | 10% or less | 4.47% | 4.53% (ff_hot) | yes |
| startup_time | 20 us or less | 2.92 us | 3.58 us (ss_hot) | yes |
| rail_gap_stretch | 50 mV or less | 5.87 mV | 7.49 mV (ss_hot) | yes |
| gm_variation_stretch | 10% or less | 11.58% | 16.17% (ss_hot) | no, a stretch row that gates nothing |
| output_noise | reported | 60.0 uVrms | 46.5 to 73.6 uVrms | |
| model_thd_agreement (tt only) | 3 dB or less | 0.48 dB (model -64.72 dBc, transistors -65.20 dBc) | | yes |

The project keeps rows of its own beside those of the specification. They hold the budgets of the design reviews, the margin over mismatch, the crossing over the tone's range, the supply rejection and the cutoff trim, keep a start-up that never happens from passing, characterise the power-down pin and hold the model to the THD limit.

| row | limit | tt | worst corner | met |
|---|---|---|---|---|
| cutoff_trimmed, at the code found at the corner, input at VDD/2 | 485 to 515 kHz | 500.2 kHz (code 13) | 493.7 kHz (ss_cold) | yes |
| thd_trimmed, at that code after 50 us of quiet input | -55 dBc or less | -65.20 dBc | -62.06 dBc (ss_cold) | yes |
| trim_peaking | 0.3 dB or less | below 0.001 dB | 0.0044 dB (ss_hot) | yes |
| trim_switch_margin | 10 or more | 209.3 | 70.3 (ss_cold) | yes |
| cutoff_held, the code found at 27 C held at the corner, input at VDD/2 | reported | 500.2 kHz | 473.2 kHz (ss_hot) to 512.3 kHz (ff_cold) | |
| cutoff_default_code, input at VDD/2 | reported | 500.2 kHz | 376.1 kHz (ss_hot) to 676.7 kHz (ff_cold) | |
| thd_mismatch, each of 30 samples | -55 dBc or less | | -57.61 dBc (ss_hot) | yes |
| thd_mismatch_tail (ss_cold only), each of 200 samples | -55 dBc or less | | -62.13 to -56.67 dBc | yes |
| thd_margin | -58 dBc or less | -65.20 dBc | -62.05 dBc (ss_cold) | yes |
| ugf_spread_tone | 25% or less | 18.26% | 22.59% (ss_cold) | yes |
| psrr_1k | 60 dB or more | 78.73 dB | 75.48 dB (ss_cold) | yes |
| psrr_100k | reported | 54.70 dB | 52.12 dB (ss_hot) | |
| psrr_1m | reported | 36.18 dB | 34.63 dB (ss_hot) | |
| tail_stack (ss_cold only) | 1.52 V or less | | 1.426 V | yes |
| pbias_ab (ss_cold only) | 0.2 V or more | | 0.263 V | yes |
| floating_source_margin | 0.1 V or more | 0.127 V | 0.114 V (ff_cold) | yes |
| input_pair_margin | 0.05 V or more | 0.393 V | 0.139 V (ff_hot) | yes |
| summing_margin | 0.05 V or more | 0.063 V | 0.056 V (ss_cold) | yes |
| loop_gain_20k | 50 dB or more | 61.60 dB | 58.67 dB (ss_hot) | yes |
| ugf_spread | 25% or less | 76.02% | 103.7% (ff_hot) | no, at every corner; out of reach, with four recorded attempts (best 47.6% at tt) |
| zener_loop_margin_window | 45 deg or more | 68.29 deg | 67.78 deg (ff_cold) | yes |
| zener_loop_window_mid | 1 | 1 | 1 | yes |
| startup_final_error | 20 mV or less | 0.07 mV | 0.09 mV (ss_cold) | yes |
| startup_supply_return | 10% or less | below 0.001% | below 0.001% | yes |
| power_down_current | reported | 0.051 uA | 4.80 uA (ff_hot) | |
| power_down_recovery | 20 us or less | 1.51 us | 2.02 us (ss_cold) | yes |
| power_down_leakage | reported | 1.35 nA | 1103 nA (ff_hot) | |
| power_down_drift | reported | 0.028 mV/us | 28.6 mV/us (ff_hot) | |
| power_down_level | reported | 1.18 V | 0.81 V (ss_cold) to 1.80 V (ff_hot) | |
| model_thd, from the model | -55 dBc or less | -64.72 dBc | -62.07 dBc (ss_cold) | yes |
| model_thd_mismatch_worst, from the model | -55 dBc or less | -55.62 dBc | -55.28 dBc (ss_cold) | yes |

ugf_spread, over the whole common-mode range, misses only in the last 50 mV before either rail. There the output device that sources the 20 kohm load runs in triode and the Miller loop loses gain; the attempts are kept in `doc/failures.md`. Over the tone's range, VDD/2 - 0.6 V to VDD/2 + 0.6 V, the crossing follows gm since a capacitor ties the two output gates together (row ugf_spread_tone). The summing stage was aimed at 75 mV of margin and reaches 55.7 mV at ss_cold, which the pending list records.

### Extraction of the op-amp

With every cell as its schematic (`signoff sim signoff/dorail.toml loop thd iq --schematic` at the five corners and `signoff sim crossings/dorail_crossings.toml loop --schematic` at ss_rc_low, on commit ddbe9e7), the least phase margin of the five corners reads 68.63 deg (ff_cold) against 64.84 deg with every cell extracted, the least crossing 13.45 MHz (ss_hot) against 12.72 MHz, and the phase margin at the crossing ss_rc_low 60.29 deg against 56.25 deg extracted (`doc/crossings.md`). The crossing's spread over the tone's range reads 23.96% at ss_cold on the schematics and 22.59% on the extraction, where the row is judged. The thd tone at ss_cold reads -62.75 dBc on the schematics and -62.05 dBc extracted. The output devices run at 7.5 (M39) and 6.67 (M40) times the current density of their 10 uA copies, which sets the quiescent current at tt to 330.9 uA (330.8 uA on the schematics), against 301.6 uA with both ratios at 5.

The thd tone's tail over mismatch is held by thd_mismatch_tail, 200 fixed-seed samples at ss_cold, where the input charge and the offset step across the knees are largest. With every cell extracted the 200 samples read -62.13 to -56.67 dBc (mean -60.82 dBc, sigma 1.15 dB), 1.67 dB inside the limit and so past the aim of 1.5 dB, which the release run of commit db5bbf9 had missed at -56.02 dBc. The extracted netlists hold other devices in another order than the schematics, so each sample draws other mismatch: on the schematics of commit 73c2654, with the class-AB stage of that commit, the 200 samples read -55.79 dBc at worst (mean -60.77 dBc, sigma 1.33 dB). The worst of one set of 200 moves by about 1 dB from one set of draws to another. The model puts the share of parts whose thd tone exceeds -55 dBc at ss_cold near 0.2% (7 of 4000 draws with the release run's parameters of commit db5bbf9), and near 0.05% at tt (2 of 4000).

The sky130A technology file of Magic counts metal 4 over metal 3 (84 aF/um2, its default overlap of allm4 over allm3) across the whole area of a cap_mim_m3_1, beside the device itself, although in silicon the MIM's top plate lies between the two and screens the bottom plate from metal 4. Each MIM capacitor of the class-AB stage was drawn alone with the kit's generator at the size of its layout script and extracted flat, as the sign-off extracts a cell (run of `make mim-alone` on commit ddbe9e7, extracted layout). The extra capacitance between its plates is given below against the device's value at typical capacitance.

| capacitor | side | device, typical | extra between the plates | share |
|---|---|---|---|---|
| CC, gp to gn | 22 um | 982.5 fF | 43.1 fF | 4.4% |
| CM1, gp to mill | 18.35 um | 685.5 fF | 30.3 fF | 4.4% |
| CM2, gn to mill | 27 um | 1475.8 fF | 64.3 fF | 4.4% |

In the extraction of `dorail_classab` (`signoff extract signoff/dorail_classab.toml` on the same commit) the same net pairs carry 59.7 fF (gp to gn), 31.6 fF (gp to mill) and 65.7 fF (gn to mill) beside the devices, so nearly all of it is this second count and the rest is wiring. Every transistor figure therefore sees CC, CM1 and CM2 about 5% larger than they are in silicon: 4.4% at typical capacitance and 5.0% at the corners with capacitors low. CM1 and CM2 set the crossing, which for that reason reads up to about 5% low against silicon, and the phase margin reads a little high, because the silicon's loop crosses nearer its output pole. The extraction is kept as Magic gives it. The rows on the crossing err on the safe side, while the least phase margin, at the crossing ss_rc_low, has a little less room in silicon than it shows.

### Cutoff trim

The trim bench `trim` steps the 32 codes at the corner of the run, finds the code whose cutoff lies nearest 500 kHz, and runs the thd tone at that code. At the five corners it found codes 13 (tt), 4 (ss_cold), 1 (ss_hot), 31 (ff_cold) and 26 (ff_hot), and with the input at VDD/2 the trimmed cutoff lies within 493.7 to 500.2 kHz, against 376.1 to 676.7 kHz at the default code. ff_cold takes the top code and ss_hot the code above the bottom one, so the range of 0.72 to 1.38 of the nominal capacitance is used nearly whole at the corners, and whole at three crossings (`doc/crossings.md`). A code found at 27 C and held drifts to 473.2 kHz at ss_hot and 512.3 kHz at ff_cold, about 5% either way, so the radio finds the code at the temperature of use (datasheet section "Cutoff trim"). The cutoff of every code at the five corners is shown below, drawn by `tools/datasheet_plots.py` from the trim bench's logs of the same run; the grey band is the cutoff_trimmed limit.

![cutoff over trim code](doc/dorail_trim.png)

Against the release run of the design before the trim (commit 88bc73d, extracted input stage, network schematic), the output noise at tt had risen from 61.8 to 66.0 uVrms on the trimmed design (commit 3f1913b), and the reported rejection at 100 kHz had fallen from 58.6 to 55.1 dB; that run does not tell which part of the change moved them. With every cell extracted the noise reads 60.0 uVrms and the rejection 54.7 dB at tt. The thd tone at ss_cold reads -62.05 dBc, with the N pair at W 21 um and L 2.1 um at the same W/L as before it grew.

### Drawn cells

Every leaf cell is drawn and has a configuration of its own of kind analog, which judges its DRC, its LVS and one row on that cell alone, with the other cells as schematics that its bench includes itself. In the run of `.ci/run` on a clean clone of commit d0aa72e, each gave zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, the row below on its extracted netlist, and its planted layout fault caught by lvs, and each ended SIGNOFF PASS.

| configuration | row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | area | met |
|---|---|---|---|---|---|---|---|---|---|
| dorail_input | input_gm_variation | 20% or less | 11.58% | 15.48% | 16.38% | 14.79% | 13.46% | 19403 um2 | yes |
| dorail_summing | summing_unity_gain_frequency | 12 MHz or more | 19.25 MHz | 27.76 MHz | 13.39 MHz | 28.52 MHz | 15.23 MHz | 8864 um2 | yes |
| dorail_classab | classab_phase_margin | 55 deg or more | 74.95 deg | 74.46 deg | 78.00 deg | 69.85 deg | 71.30 deg | 13406 um2 | yes |
| dorail_bias | bias_startup_time, from a 2 us supply ramp | 20 us or less | 3.50 us | 4.00 us | 4.24 us | 2.99 us | 3.09 us | 7737 um2 | yes |
| dorail_network | network_cutoff, default code | 350 to 720 kHz | 501.2 kHz | 403.9 kHz | 376.8 kHz | 678.3 kHz | 631.5 kHz | 43074 um2 | yes |

Each cell's bench builds the op-amp or the filter around the extracted cell from the other cells' schematics, so its figure differs a little from the filter configuration's, where every cell is extracted. The layouts are shown below; `tools/layout_png.py` makes each picture from the GDS that `make layout` writes, and the datasheet's section "Layout" describes them.

![dorail_input layout](doc/dorail_input_layout.png)

![dorail_summing layout](doc/dorail_summing_layout.png)

![dorail_classab layout](doc/dorail_classab_layout.png)

![dorail_bias layout](doc/dorail_bias_layout.png)

![dorail_network layout](doc/dorail_network_layout.png)

### The op-amp and the filter drawn whole

`dorail_opamp` places the four leaf layouts in one row, bias, input, summing and class-AB, with the summing stage mirrored so that its fold columns face the input stage. `dorail` places the op-amp with the network right-aligned below it, joins `inp`, `out` and the network's supplies across a 5 um band between them, and takes the pins to the macro's edge. The figures below come from Magic's extraction of each cell with `make wire-caps` (`signoff extract` on each configuration, then `tools/wire_cap.py` and `tools/rail_drop.py`) on commit ddbe9e7. A net's wire capacitance is its capacitance in the parent's extraction less what the extractions of the cells alone give the ports on it. The supply drop takes the whole 500 uA at the farthest supply column of each rail, through the rail of metal 5 and the column's via3 and via4 cuts at the resistances of Magic's technology file.

| quantity | budget of the plan | drawn |
|---|---|---|
| macro area | 0.13 mm2 or less | 0.1236 mm2 (385.99 x 320.19 um) |
| op-amp area | | 0.0544 mm2 (382.39 x 142.27 um) |
| nfold_p, nfold_m | 10 fF or less each | 17.83 fF, 15.38 fF |
| pfold_p, pfold_m | 10 fF or less each | 11.62 fF, 10.93 fF |
| gp, gn | 20 fF or less each | 18.39 fF, 16.08 fF |
| inp outside the network | 30 fF or less | 8.70 fF (6.10 fF in the op-amp, 2.60 fF in the macro) |
| out, in the op-amp and the macro | | 1.08 fF, 17.99 fF |
| supply drop at 500 uA | 1 mV or less | 0.95 mV (vss), 0.81 mV (vdd) |

The two layouts are shown below, made by `tools/layout_png.py` from the GDS that `make layout` writes.

![dorail_opamp layout](doc/dorail_opamp_layout.png)

![dorail layout](doc/dorail_layout.png)

The four fold nets miss the plan's 10 fF, and `signoff/pending` holds them as opamp_fold_wires. The N fold nets must climb 70 um from the input stage's pads to the foot of the summing stage's fold columns, and Magic's fringe term gives about 75 aF for each um of metal 3 or 4, so their shortest route carries about 9.4 fF before any coupling. Three layouts were tried, and the records opamp_fold_wires A to C under `doc/attempts` keep them. The first drawing also ran the rails over the class-AB stage's Miller capacitors, which put 32.4 fF on gn and 24.1 fF on gp (`doc/failures.md`).

Each of the two cells has a configuration of its own, `signoff/dorail_opamp.toml` and `signoff/dorail_macro.toml`, whose locked row is judged on the cell's whole extraction. In the run of `.ci/run` on a clean clone of commit d0aa72e, each gave zero DRC errors, an LVS match, its row at the five corners and its layout fault caught by lvs, the macro's LEF passed the lef check, and each ended SIGNOFF PASS. The same row of `signoff/dorail.toml`, on the filter built from its extracted leaves, is set beside it from the run of that configuration on the same commit. The op-amp's wires cost 0.8 to 1.1 deg of phase margin at the five corners, and the macro's leave the thd tone within 0.1 dB.

| row | limit | view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| opamp_phase_margin | 55 deg or more | drawn op-amp | 69.91 deg | 69.20 deg | 73.75 deg | 63.78 deg | 66.46 deg |
| phase_margin | 55 deg or more | leaves, `signoff/dorail.toml` | 70.83 deg | 70.20 deg | 74.52 deg | 64.84 deg | 67.27 deg |
| macro_thd | -55 dBc or less | drawn macro | -65.20 dBc | -62.05 dBc | -63.18 dBc | -68.36 dBc | -70.81 dBc |
| thd | -55 dBc or less | leaves, `signoff/dorail.toml` | -65.20 dBc | -62.05 dBc | -63.19 dBc | -68.35 dBc | -70.71 dBc |

What the wires between cells move was measured once, outside CI, with `make wires` on commit ddbe9e7: the filter, step and start-up benches on the extracted macro and on the filter built from its extracted leaves (`signoff/dorail.toml`), and the op-amp's follower loop on the extracted `dorail_opamp` and on the op-amp built from its leaves, at the five corners and the crossings ss_rc_low and ff_rc_high. The table below sets them side by side.

| figure | view | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| cutoff at the default code | leaves | 500.16 kHz | 403.11 kHz | 376.08 kHz | 676.71 kHz | 630.02 kHz | 684.00 kHz | 370.62 kHz |
| | macro | 500.19 kHz | 403.13 kHz | 376.10 kHz | 676.75 kHz | 630.07 kHz | 684.04 kHz | 370.64 kHz |
| step overshoot | leaves | 4.474% | 4.313% | 4.509% | 4.415% | 4.535% | 4.387% | 4.481% |
| | macro | 4.477% | 4.315% | 4.512% | 4.419% | 4.540% | 4.390% | 4.484% |
| start-up time | leaves | 2.919 us | 3.554 us | 3.585 us | 2.372 us | 1.635 us | 2.388 us | 2.400 us |
| | macro | 2.925 us | 3.559 us | 3.591 us | 2.381 us | 1.608 us | 2.393 us | 2.376 us |
| follower phase margin | leaves | | | | | | 56.25 deg | 78.80 deg |
| | drawn op-amp | | | | | | 55.24 deg | 78.09 deg |
| follower crossing | leaves | | | | | | 29.90 MHz | 12.25 MHz |
| | drawn op-amp | | | | | | 29.72 MHz | 12.18 MHz |

The macro's wires move the cutoff by less than 0.01% and the overshoot by 0.005 points or less, because the largest of them, the 18.0 fF on out, sits on a node that the op-amp drives and beside the ADC's 2 pF. The start-up time moves by less than 10 ns except at ff_hot and ff_rc_high. There the output leaks up from VSS during power-down and stands at 0.89 V (ff_hot) and 0.65 V (ff_rc_high) when pd falls, 0.10 V and 0.16 V below its final level. The macro's output then enters the 10 mV band 27 ns (ff_hot) and 24 ns (ff_rc_high) sooner than the leaves'. The op-amp's wires cost 1.01 deg of phase margin at ss_rc_low, where the Miller capacitors are smallest and the fold poles nearest the crossing, and leave 55.24 deg against the 55 deg limit. That is 0.24 deg of room, and silicon has a little less, since Magic counts each Miller capacitor about 5% large (section "Extraction of the op-amp"). At ff_rc_high the wires cost 0.71 deg. The fold nets' wire capacitance adds to the fold nodes' 61 to 89 fF of device capacitance. No row of the table misses.

### Input capacitance over common mode

The op-amp's input capacitance changes with common mode and works against the network's impedance, so it bounds what any change of the op-amp can do for thd. The cin bench reads it at 10 kHz at every 25 mV of common mode; at tt, in the run `signoff sim signoff/dorail.toml cin --corner tt` of 2026-12-25 on commit 3f1913b (extracted input stage and network), it is:

| common mode | 0.1 V | 0.3 V | 0.55 V | 0.7 V | 0.9 V (VDD/2) | 1.1 V | 1.3 V | 1.5 V | 1.7 V |
|---|---|---|---|---|---|---|---|---|---|
| input capacitance | 146.4 fF | 198.1 fF | 292.9 fF | 116.3 fF | 87.8 fF | 83.9 fF | 198.0 fF | 366.8 fF | 386.0 fF |

Against the input stage before the N pair was grown (58.2 fF at VDD/2, 233.0 fF at 0.55 V and 361.6 fF at 1.7 V, same bench on the design before the margin over mismatch), the larger N pair adds 24 to 60 fF across the range, while the step across the lower knee, from 0.55 V to 0.7 V, grows from 149 to 177 fF; the THD at ss_cold moved from -61.65 to -62.06 dBc.

### Crossings

Each block's shortest bench was also run once, outside CI, at the nine crossings of the specification's ranges, on commit ddbe9e7 with every cell extracted (the benches of `make crossings`, four runs at a time, on 2026-12-26). `doc/crossings.md` keeps every figure. Apart from the full-range ugf_spread and the stretch row gm_variation_stretch, every row is met at every crossing. summing_margin is 55.4 mV or more (M32 at sf_cold), and the cascode M34 reads 58.4 mV at fs_hot with the common mode at 0.1 V. The trimmed cutoff lies within 495.0 to 505.5 kHz, thd_trimmed at -62.31 dBc or less and the switch margin at 88.7 or more (ss_rc_low). The two crossings of resistors and capacitors at their ends take codes 0 and 31, and ff_cold_1v62 takes 31 as well. The least phase margin, 56.25 deg, is at ss_rc_low, where the Miller capacitors are smallest, and 61.71 deg at ff_cold_1v62 is the least of the fast crossings. The least crossing, 12.25 MHz, is at ff_rc_high, where the Miller capacitors are largest.

### Model

A Python model of the filter's errors and noise, `model/dorail_model.py`, carries what CI cannot run on transistors: long THD records, THD over mismatch, and the in-band noise. Its bench `model` simulates its own parameters at the corner of the run (gm and input charge over common mode, offset, open-loop gain over output voltage, the network at the default code with its capacitance from inp to out, `.noise`, and the step of each matched pair of the op-amp from 300 mismatch copies of the kit at the device's own current) and, at tt, the transistor THD of the thd tone. The model's figures of the same run are given below; `model/README.md` holds its equations and sets its THD over mismatch beside the 200 transistor samples.

| figure, from the model | tt | worst corner |
|---|---|---|
| THD of the thd tone, all terms | -64.72 dBc | -62.07 dBc (ss_cold) |
| the same, input charge alone | -64.31 dBc | -62.08 dBc (ss_cold) |
| the same, offset over common mode alone | -86.80 dBc | -85.72 dBc (ff_cold) |
| the same, loop gain alone | -92.86 dBc | -87.59 dBc (ss_hot) |
| the same, output stage alone | -129.9 dBc | -118.0 dBc (ss_hot) |
| THD over 128 periods with noise | -64.73 dBc | -62.10 dBc (ss_cold) |
| THD over 200 mismatch draws, worst | -55.62 dBc | -55.28 dBc (ss_cold) |
| cutoff at the default code | 499.8 kHz | 375.6 kHz (ss_hot), 676.6 kHz (ff_cold) |
| output noise, 1 kHz to 500 kHz | 60.93 uVrms | 73.98 uVrms (ss_hot) |

The input charge sets the THD at nominal matching, and the model agrees with the transistors within 0.48 dB at tt. Over mismatch the model's 200 draws at ss_cold have a mean of -60.88 dBc and a sigma of 1.44 dB, against -60.82 dBc and 1.15 dB for the 200 transistor samples of thd_mismatch_tail in the same run. The model's worst, -55.28 dBc, lies 1.39 dB above the transistors' -56.67 dBc. The model reads its devices from the schematic netlists, so extraction moves its figures only through the op-amp's simulated parameters, and with seeds 1 to 10 the model's worst of 200 spans -53.5 to -56.0 dBc, so the worst of one set of 200 is a loose figure; `model/README.md` gives the comparison on three sizings.

### Sign-off runs

`.ci/run` ran `signoff run` on each configuration on a clean clone of commit d0aa72e on 2026-12-26, with an empty HOME, after the README's two commands, and ended with exit code 0 in 2070 s. The last lines were:

| configuration | last line | open items |
|---|---|---|
| `signoff/dorail_input.toml` | SIGNOFF PASS | none |
| `signoff/dorail_summing.toml` | SIGNOFF PASS | none |
| `signoff/dorail_classab.toml` | SIGNOFF PASS | none |
| `signoff/dorail_bias.toml` | SIGNOFF PASS | none |
| `signoff/dorail_network.toml` | SIGNOFF PASS | none |
| `signoff/dorail_opamp.toml` | SIGNOFF PASS | none |
| `signoff/dorail_macro.toml` | SIGNOFF PASS | none |
| `signoff/dorail.toml` | SIGNOFF OPEN (not signed off) | row ugf_spread, fault p_pair_long_model |

In the run of `signoff/dorail.toml`, 36 of its 37 spec rows passed, and four of its five planted faults were caught: the trim fault, the extra replica unit, the long P pair at thd_margin and the N pair with its finger width typed as the total width at model_thd_mismatch_worst. Both open items stand on `signoff/pending`. The locked limits carry ugf_spread as out of reach (103.7% at ff_hot in this run, with four attempt records under `doc/attempts`). The fault entry p_pair_long_model, the P pair drawn twice as long, is a listed miss: the model's THD row no longer catches it since the network's impedance was halved (-56.77 dBc at ss_cold with it, under the -55 dBc limit), while thd_margin does (-56.79 dBc). No `--release` run was made on this commit. The release bars let a row stay open only when the locked limits carry it as out of reach, so the listed miss would hold such a run at SIGNOFF FAIL, as it held the release run of commit db5bbf9. Only a last line of SIGNOFF PASS is signed off, so the five drawn leaf cells, the drawn op-amp and the drawn macro are signed off, and `dorail` as a whole is not yet. The pending list also holds the plan's fold-wire budget (opamp_fold_wires), the summing stage's aim of 75 mV and the specification's later work not yet built, the wide channel and the fully differential version with its cells and rows, which gate nothing in the sign-off.

## 3 Headroom at ss_cold

The input stage must fit the zener and both tail devices between the rails at 1.62 V and -40 C, and the lvt class-AB stack must leave pbias_ab above ground. The terms below come from the headroom bench at ss_cold in the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e, with every cell extracted, at common mode VDD/2.

| term | value |
|---|---|
| V_Z, tail to tail | 1.2758 V |
| V_DSsat of the tail source M5 | 0.0768 V |
| V_DSsat of the tail sink M6 | 0.0736 V |
| V_Z + V_DSsat M5 + V_DSsat M6 | 1.4262 V |
| headroom to 1.62 V | 0.1938 V |
| pbias_ab | 0.2630 V |
| nbias_ab | 1.3408 V |
| pbias_fcs | 0.4184 V |
| nbias_fcs | 0.6564 V |

The tail devices run at V_DS of 0.157 V (M5) and 0.187 V (M6), about twice their V_DSsat.

## 4 Setting up

The project needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

On a fresh machine, the first command builds the Python venv from `requirements.txt` (every imported package pinned to an exact version), draws every leaf cell and runs the main job (the filter, THD and step benches at tt and nominal matching, with every cell extracted), and the second runs the tests. Each bench target builds what it runs first, so the two commands work on a fresh clone in this order.

```
make filter
make test
```

CI runs `.ci/run`, which installs what the image lacks, runs these two commands in their order on its clean clone, builds every netlist and layout, and runs `signoff run` on each configuration in `signoff/`, all at once, each into its own log that it prints whole once the run has ended, then prints `signoff/pending`. The drawn blocks' runs take the cores that the filter's run leaves idle, at a lower priority. The loop benches take the follower's loop with two AC sweeps at each common mode, and the run of commit d0aa72e took 2070 s on 8 cores, of which the checks of `signoff/dorail.toml` took 1966 s, against its aim of 30 minutes. In that run the drawn op-amp's loop bench, at the lower priority, took up to 1240 s for one corner against signoff's time-out of 30 minutes. The clean-clone run of commit 011bda6, which changes only documents, gave the same figure in every row and took 2577 s, with up to 1456 s for one corner of that loop bench (ff_cold).

## 5 Documents

The datasheet is `doc/datasheet.md`, with its curves drawn by `make plots` from the folders of a sign-off run and its phase margin against load by `make load-margin`. `make wires` runs the benches that the wires between cells can move, and `make wire-caps` and `make mim-alone` the extraction figures of the README; none of them runs in CI. The review tables of the plan, of the first landing and of the later reviews are in `doc/design_review.rst`, the design failures met so far, each with its cause and fix, are in `doc/failures.md`, and the runs at the crossings of the specification's ranges are in `doc/crossings.md`.
