# dorail datasheet

Rail-to-rail 500 kHz Butterworth low-pass filter for a SAR ADC input, SKY130

## 1 Description

dorail is a unity-gain Sallen-Key second-order low-pass filter with a Butterworth response and a cutoff of 500 kHz. It drives the I or Q input of the SAR ADC in the receive path of a low-power sub-GHz radio. Its op-amp has complementary lvt input pairs whose summed transconductance a regulated CMOS-inverter zener holds within the specification's 20% over the common-mode range, 0.1 V to VDD - 0.1 V. A folded summing stage with two cascoded mirrors and a split floating current source, whose two halves copy one reference branch, drives a class-AB output stage with Miller compensation, and a capacitor ties the two output gates together at the loop's crossing. A 5-bit trim code on static pins sets the cutoff to within 3% of 500 kHz at any corner with the input's common mode at VDD/2, once the radio's controller has found the code at power-up. A power-down pin turns every branch off, and the filter wakes up within a few microseconds.

The block diagram below shows the filter network around the op-amp.

```
 in --[R1]--x--[R2]--inp-->(+) dorail_opamp --+--> out --> ADC, 2 pF
            |          |   (-)<---------------+
          [C1]--out  [C2]--vss
            C1, C2: fixed part + units of trim0..trim4

 dorail_opamp   inp, inn --> dorail_input --> dorail_summing --> dorail_classab --> out
                ibias, pd --> dorail_bias --> bias of the three stages
```

R1 and R2 are each four segments of res_high_po, 1.41 um wide and 29.3 um long, about 6.9 kohm each at tt, so R1 with the 1 kohm source and R2 are both near 28 kohm. C1 and C2 are built from one unit, a cap_mim_m3_1 of 8.6 um square (153 fF at tt in the kit's model, about 7 fF more with the wiring that Magic extracts). C1 is 68 fixed units and C2 34, and bit b of the trim code switches 2^(b+1) further units into C1 and 2^b into C2, so C1 stays twice C2 and the Q stays at 0.707 at every code. The code spans 0.72 to 1.38 of the capacitance that gives 500 kHz at tt (extracted network), in steps of about 2% of the cutoff.

A switched unit of C1 carries signal on both plates, so it is joined to out by a transmission gate of lvt devices, which conducts over the whole swing at 1.62 V and -40 C where two regular thresholds would not. An off unit's free plate is never left floating: a small lvt gate holds it on x for C1 and on out for C2, where it carries no signal and its junctions stay reverse-biased over the swing. C2's units are switched to vss by lvt NMOS devices. Five inverters of regular devices make each bit's complement from vdd.

## 2 Pins

The pins of the cell `dorail` are listed below. The macro is 385.99 um wide and 320.19 um high (0.1236 mm2), and each position is the centre of the pin's label from the macro's lower left corner, as `build/layout/dorail.lef` gives the pin.

| pin | direction | edge | layer | position (um) | function |
|---|---|---|---|---|---|
| vdd | supply | left | met5, 8 um | 0.80, 259.93 | 1.62 V to 1.98 V |
| vss | supply | left | met5, 8 um | 0.80, 195.43 | ground |
| in | input | right | met4 | 385.79, 173.93 | filter input, driven from the mixer through about 1 kohm |
| out | output | bottom | met3 | 329.16, 0.20 | filter output, drives the ADC's 2 pF sampling capacitor |
| ibias | input | left | met4 | 0.20, 152.93 | bias reference, 10 uA sourced into the pin by a PMOS mirror of the radio's bias generator |
| pd | input | left | met4 | 0.20, 162.93 | power-down, active high, static CMOS level from the radio's controller |
| trim0 to trim4 | input | right | met4 | 385.79, 65.20 to 89.20, 6 um apart | cutoff trim code, trim0 the least significant bit and lowest, static CMOS levels from the radio's controller; code 13 gives 500 kHz at tt |

The supply pins are the left ends of the op-amp's rails. The whole op-amp current enters there, and the drop along the rails to the farthest supply column is 0.95 mV at 500 uA (section 9).

## 3 Operating conditions

Every figure of this datasheet holds over the conditions below unless a row names fewer. The cutoff and trim rows hold with the input at VDD/2, where they are measured (section 7).

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| bias current into ibias | | 10 | | uA |
| source resistance at in | | 1 | | kohm |
| load at out (ADC sampling capacitor) | | 2 | | pF |
| input common mode | 0.1 | | vdd - 0.1 | V |

The five corners of sign-off are tt (1.8 V, 27 C), ss_cold and ss_hot (slow devices, 1.62 V, -40 C and 105 C, resistors and capacitors high), and ff_cold and ff_hot (fast devices, 1.98 V, -40 C and 105 C, resistors and capacitors low).

## 4 Electrical characteristics

The table below gives every row of the sign-off configuration, the specification's and the project's own, with its least, typical and greatest value over the five corners. The values come from the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e of 2026-12-26, and the table is typed out from that run's `values.csv` by `tools/datasheet_table.py`. The last column says whether a figure comes from the model or from the transistors, where every leaf cell is its netlist extracted from its layout. Every row but the trim rows holds the default code 13; the trim rows hold the code that the trim search finds at each corner (section 7). A row stated at one corner has that corner alone, and a stretch or reported row gates nothing. Offsets are the sigma of 30 fixed-seed mismatch samples at each corner, thd_mismatch gives at each corner the worst of its 30 samples, and thd_mismatch_tail the worst of 200 samples at ss_cold. The draws follow the order of the netlist, so a change that adds or moves devices draws other samples (`doc/failures.md`).

| row | condition | limit | min | typ (tt) | max | corners of min, max | unit | from |
|---|---|---|---|---|---|---|---|---|
| gm_variation | (max - min) / min of the input-stage gm over common mode 0.1 V to VDD - 0.1 V | 20 % or less | 11.58 | 11.58 | 16.17 | tt, ss_hot | % | extracted layout |
| gm_variation_stretch | the same figure against the stretch limit | 10 % or less (stretch) | 11.58 | 11.58 | 16.17 | tt, ss_hot | % | extracted layout |
| unity_gain_frequency | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 12 MHz or more | 12.72 | 18.14 | 26.62 | ss_hot, ff_cold | MHz | extracted layout |
| phase_margin | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 55 deg or more | 64.84 | 70.83 | 74.52 | ff_cold, ss_hot | deg | extracted layout |
| offset_sigma_low_cm | untrimmed input offset at common mode 0.1 V | 4 mV or less | 2.188 | 2.288 | 2.319 | ss_hot, ff_cold | mV | extracted layout |
| offset_sigma_mid_cm | untrimmed input offset at common mode VDD/2 | 4 mV or less | 1.911 | 1.993 | 2.047 | ff_hot, ss_cold | mV | extracted layout |
| offset_sigma_high_cm | untrimmed input offset at common mode VDD - 0.1 V | 4 mV or less | 2.169 | 2.346 | 2.382 | ff_hot, ss_cold | mV | extracted layout |
| quiescent_current | all supply current with the bias reference, taken from a transient | 500 uA or less | 330.9 | 330.9 | 330.9 | tt, tt | uA | extracted layout |
| rail_gap_stretch | follower output distance from the nearer rail at either end, 10 kohm load | 50 mV or less (stretch) | 4.627 | 5.871 | 7.487 | ff_cold, ss_hot | mV | extracted layout |
| zener_loop_phase_margin | regulation loop of the zener at common mode VDD/2, where both pairs conduct | 45 deg or more | 68.43 | 68.86 | 71.62 | ff_cold, ss_cold | deg | extracted layout |
| cutoff_typical | whole filter from a 1 kohm source into the ADC load, input at VDD/2 | 475 to 525 kHz | 500.2 | 500.2 | 500.2 | tt, tt | kHz | extracted layout |
| cutoff | whole filter from a 1 kohm source into the ADC load, untrimmed RC, input at VDD/2 | 350 to 720 kHz | 376.1 | 500.2 | 676.7 | ss_hot, ff_cold | kHz | extracted layout |
| thd | filter, 1.2 Vpp 20 kHz tone at VDD/2 from a 1 kohm source, nominal matching | -55 dBc or less | -70.71 | -65.2 | -62.05 | ff_hot, ss_cold | dBc | extracted layout |
| step_overshoot | filter response to a 100 mV step at VDD/2; an ideal Butterworth gives 4.3% | 10 % or less | 4.313 | 4.474 | 4.535 | ss_cold, ff_hot | % | extracted layout |
| startup_time | pd falling to the output within 10 mV of its final value, input held at VDD/2 | 20 us or less | 1.635 | 2.919 | 3.585 | ff_hot, ss_hot | us | extracted layout |
| output_noise | filter output noise from .noise, 1 kHz to 500 kHz; reported, not bound | reported | 46.5 | 59.97 | 73.56 | ff_cold, ss_hot | uVrms | extracted layout |
| model_thd_agreement | absolute difference of model and transistor THD for the thd tone | 3 dB or less | 0.4816 | 0.4816 | 0.4816 | tt, tt | dB | model against extracted layout |
| ugf_spread | (max - min) / min of the unity-gain frequency over common mode 0.1 V to VDD - 0.1 V | 25 % or less | 31.04 | 76.02 | 103.7 | ss_cold, ff_hot | % | extracted layout |
| cutoff_trimmed | cutoff at the code nearest 500 kHz, found at the corner, input at VDD/2 | 485 to 515 kHz | 493.7 | 500.2 | 500.2 | ss_cold, tt | kHz | extracted layout |
| thd_trimmed | the thd tone at the found code after 50 us of quiet input | -55 dBc or less | -70.7 | -65.2 | -62.06 | ff_hot, ss_cold | dBc | extracted layout |
| trim_peaking | passband peak over the gain at 1 kHz, at the found code | 0.3 dB or less | 0 | 0.0003871 | 0.00437 | ff_cold, ss_hot | dB | extracted layout |
| trim_switch_margin | least ratio of a unit's reactance at 500 kHz to its on-switch's resistance, plates from 0.1 V to VDD - 0.1 V | 10 or more | 70.26 | 209.3 | 390.2 | ss_cold, ff_cold |  | extracted layout |
| cutoff_held | cutoff at the corner with the code found at 27 C held, input at VDD/2; reported, not bound | reported | 473.2 | 500.2 | 512.3 | ss_hot, ff_cold | kHz | extracted layout |
| cutoff_default_code | cutoff at the default code 13, input at VDD/2; reported, the cutoff rows hold it | reported | 376.1 | 500.2 | 676.7 | ss_hot, ff_cold | kHz | extracted layout |
| power_down_recovery | pd falling after 5 us high at the thd tone's trough to the output within 10 mV of an undisturbed filter's | 20 us or less | 1.3 | 1.512 | 2.021 | ff_cold, ss_cold | us | extracted layout |
| power_down_leakage | largest output current into a source holding it at 0.1 V, VDD/2 or VDD - 0.1 V with pd high; reported, not bound | reported | 0.1464 | 1.352 | 1103 | ss_cold, ff_hot | nA | extracted layout |
| power_down_drift | floating output's faster mean drift, 5 to 15 us or 1 to 10 ms after pd rises from VDD/2; reported, not bound | reported | -0.04694 | 0.02788 | 28.61 | ff_cold, ff_hot | mV/us | extracted layout |
| power_down_level | floating output 10 ms after pd rises from VDD/2; reported, not bound | reported | 0.8134 | 1.181 | 1.798 | ss_cold, ff_hot | V | extracted layout |
| model_thd | model THD of the thd tone with all four terms, against the specification's THD limit | -55 dBc or less | -70.07 | -64.72 | -62.07 | ff_hot, ss_cold | dBc | model |
| model_thd_charge | model THD of the thd tone from the op-amp's input charge alone | reported | -69.82 | -64.31 | -62.08 | ff_hot, ss_cold | dBc | model |
| model_thd_loop | model THD of the thd tone from the loop gain over common mode alone | reported | -96.4 | -92.86 | -87.59 | ff_hot, ss_hot | dBc | model |
| model_thd_offset | model THD of the thd tone from the systematic offset over common mode alone | reported | -88.42 | -86.8 | -85.72 | ff_hot, ff_cold | dBc | model |
| model_thd_output | model THD of the thd tone from the output stage's static transfer alone | reported | -136.9 | -129.9 | -118 | ff_cold, ss_hot | dBc | model |
| model_thd_long | model THD of the thd tone over 128 periods with the op-amp and resistor noise | -55 dBc or less (stretch) | -69.99 | -64.73 | -62.1 | ff_hot, ss_cold | dBc | model |
| model_thd_mismatch_sigma | model, sigma of THD over 200 fixed-seed draws of the matched devices' steps and the N/P gm split | reported | 1.439 | 1.965 | 2.774 | ss_cold, ff_cold | dB | model |
| model_thd_mismatch_worst | model, worst THD of the same 200 draws, against the specification's THD limit | -55 dBc or less | -58.41 | -55.62 | -55.28 | ff_hot, ss_cold | dBc | model |
| model_step_pair_n | model, sigma of the gate-referred difference of the N pair M1 M2, from 300 mismatch copies at its current | reported | 1.191 | 1.196 | 1.204 | ff_cold, ss_hot | mV | model |
| model_step_pair_p | model, sigma of the gate-referred difference of the P pair M3 M4, from 300 mismatch copies at its current | reported | 1.173 | 1.194 | 1.213 | ff_hot, ss_cold | mV | model |
| model_step_mirror_bottom | model, sigma of the gate-referred difference of the bottom mirror M35 M36, from 300 mismatch copies at its current | reported | 0.478 | 0.4792 | 0.4811 | ff_cold, ss_hot | mV | model |
| model_step_mirror_top | model, sigma of the gate-referred difference of the top mirror M31 M32, from 300 mismatch copies at its current | reported | 0.8779 | 0.8801 | 0.8823 | ff_cold, ss_hot | mV | model |
| model_split | model, sigma of the N/P gm split from the zener replicas' steps and the N device's gm/Id | reported | 1.315 | 1.549 | 1.894 | ss_hot, ff_cold | % | model |
| model_thd_0p4vpp | model THD of a 0.4 Vpp 20 kHz tone; the whole sweep is model_thd_amplitude.csv in the run folder | reported | -90.8 | -85.59 | -65.7 | ff_cold, ss_cold | dBc | model |
| model_thd_0p8vpp | model THD of a 0.8 Vpp 20 kHz tone | reported | -83.09 | -69.03 | -62.51 | ff_hot, ss_cold | dBc | model |
| model_thd_full_swing | model THD of a 20 kHz tone whose peaks stay 0.15 V inside the rails (model.full_swing_vpp) | reported | -67.87 | -63.55 | -61.95 | ff_hot, ss_cold | dBc | model |
| model_thd_5khz | model THD of a 1.2 Vpp 5 kHz tone; the whole sweep is model_thd_frequency.csv in the run folder | reported | -81.31 | -76.47 | -74.03 | ff_hot, ss_cold | dBc | model |
| model_thd_100khz | model THD of a 1.2 Vpp 100 kHz tone | reported | -56.17 | -50.99 | -49.37 | ff_hot, ss_cold | dBc | model |
| model_loop_gain_tone | model loop gain at 20 kHz from gm over common mode and the Miller capacitance, least over the tone's range | reported | 59.32 | 61.68 | 64.31 | ss_hot, ff_cold | dB | model |
| model_cutoff | model cutoff from the simulated network, input capacitance and follower | reported | 375.6 | 499.8 | 676.6 | ss_hot, ff_cold | kHz | model |
| model_output_noise | model output noise from 1 kHz to 500 kHz, from the .noise densities of op-amp and network | reported | 47.38 | 60.93 | 73.98 | ff_cold, ss_hot | uVrms | model |
| tail_stack | zener voltage plus both tail saturation voltages at common mode VDD/2 | 1.52 V or less | 1.426 |  | 1.426 | ss_cold, ss_cold | V | extracted layout |
| pbias_ab | gate bias of the PMOS class-AB control device | 0.2 V or more | 0.263 |  | 0.263 | ss_cold, ss_cold | V | extracted layout |
| floating_source_margin | least V_DS - V_DSsat of M41, M42 and its cascode M42C in the mirrors' input branches | 0.1 V or more | 0.1137 | 0.1266 | 0.1458 | ff_cold, ss_hot | V | extracted layout |
| loop_gain_20k | least loop gain at 20 kHz over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 50 dB or more | 58.67 | 61.6 | 64.07 | ss_hot, ff_cold | dB | extracted layout |
| ugf_spread_tone | (max - min) / min of the loop's crossing over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 25 % or less | 8.897 | 18.26 | 22.59 | ff_hot, ss_cold | % | extracted layout |
| startup_final_error | follower output against its input at the end of the start-up run | 20 mV or less | 0.0462 | 0.0661 | 0.0943 | ff_hot, ss_cold | mV | extracted layout |
| startup_supply_return | final supply current against the operating point's after pd falls | 10 % or less | 0 | 0 | 0.0001826 | tt, ss_cold | % | extracted layout |
| power_down_current | supply and reference current with pd high; reported, not bound | reported | 0.0003007 | 0.05095 | 4.801 | ss_cold, ff_hot | uA | extracted layout |
| zener_loop_margin_window | least phase margin of the zener loop over the common modes where its gain at 1 kHz exceeds 10 dB | 45 deg or more | 67.78 | 68.29 | 71.4 | ff_cold, ss_cold | deg | extracted layout |
| zener_loop_window_mid | 1 when the zener loop's gain at 1 kHz exceeds 10 dB at common mode VDD/2, else 0 | 1 or more | 1 | 1 | 1 | tt, tt |  | extracted layout |
| input_pair_margin | least V_DS - V_DSsat of M1 M2 over CM VDD/2 to VDD - 0.1 V and of M3 M4 over CM 0.1 V to VDD/2 | 0.05 V or more | 0.1389 | 0.3931 | 0.6123 | ff_hot, ss_cold | V | extracted layout |
| summing_margin | least V_DS - V_DSsat of M31 to M38 over CM 0.1 V to VDD - 0.1 V | 0.05 V or more | 0.0557 | 0.06252 | 0.06953 | ss_cold, ss_hot | V | extracted layout |
| thd_mismatch | the thd tone in each of 30 fixed-seed mismatch samples | -55 dBc or less | -61.17 | -58.01 | -57.61 | ff_hot, ss_hot | dBc | extracted layout |
| thd_mismatch_tail | the thd tone in each of 200 fixed-seed mismatch samples | -55 dBc or less | -56.67 |  | -56.67 | ss_cold, ss_cold | dBc | extracted layout |
| thd_margin | the thd tone at nominal matching, 3 dB inside the specification's THD limit | -58 dBc or less | -70.71 | -65.2 | -62.05 | ff_hot, ss_cold | dBc | extracted layout |
| psrr_1k | filter supply rejection at 1 kHz, input held at VDD/2 through 1 kohm, 2 pF ADC load | 60 dB or more | 75.48 | 78.73 | 79.08 | ss_cold, ff_cold | dB | extracted layout |
| psrr_100k | filter supply rejection at 100 kHz; reported, not bound | reported | 52.12 | 54.7 | 57.24 | ss_hot, ff_cold | dB | extracted layout |
| psrr_1m | filter supply rejection at 1 MHz; reported, not bound | reported | 34.63 | 36.18 | 37.7 | ss_hot, ff_cold | dB | extracted layout |

Every row meets its limit except ugf_spread, the project's own bound on the spread of the crossing over the whole common-mode range, which section 10 describes, and the stretch row gm_variation_stretch. The thd tone holds the specification's limit in each of 30 mismatch samples at every corner, by 2.6 dB at ss_hot, its worst sample, and in each of 200 samples at ss_cold, by 1.7 dB. The model's worst THD over 200 mismatch draws holds it at every corner, by 0.3 dB at ss_cold, and the model puts the share of parts above -55 dBc at ss_cold near 0.2% (7 of 4000 draws).

## 5 Typical curves

The curves below are drawn by `tools/datasheet_plots.py` (`make plots`) from the run folders of the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e of 2026-12-26, with every leaf cell extracted from its layout, at the default code.

The input stage's transconductance over common mode, read from the AC currents at the four fold ports at 1 MHz, is shown below at the five corners. The small bumps lie where the zener takes over the tail current near each knee.

![gm over common mode](dorail_gm.png)

The follower's loop gain and phase at both ends of the common-mode range at tt, with the 2 pF and 20 kohm load, are shown below.

![loop gain at both common-mode ends](dorail_loop.png)

The output noise density of the filter from `.noise`, with the 1 kohm source, is shown below at the five corners.

![output noise density](dorail_noise.png)

The filter's rejection of its supply, from the psrr bench with the input held at VDD/2 through 1 kohm and the ADC's 2 pF at the output, is shown below at the five corners. The bias reference keeps its own quiet supply in the bench, as the radio's bias generator would. The rejection is 75.5 dB or more at 1 kHz, 52.1 dB or more at 100 kHz and 34.6 dB or more at 1 MHz. Above about 10 kHz the Miller loop's gain falls, so the rejection falls with it.

![supply rejection](dorail_psrr.png)

The THD spectrum of the thd tone at tt is shown below: the model's record of 128 periods with the op-amp's and resistors' noise, beside the harmonics of the 4-period transistor run that the model bench makes at tt. The model's figures come from its bench `model` in the same sign-off run.

![THD spectrum, model and transistors](dorail_thd_spectrum.png)

The model's THD against tone amplitude and frequency at tt, from the tables `model_thd_amplitude.csv` and `model_thd_frequency.csv` that the model bench writes, is given below.

| tone at 20 kHz, amplitude | 0.4 Vpp | 0.8 Vpp | 1.0 Vpp | 1.2 Vpp | 1.5 Vpp |
|---|---|---|---|---|---|
| THD, model, tt | -85.6 dBc | -69.0 dBc | -66.5 dBc | -64.7 dBc | -63.5 dBc |

| tone at 1.2 Vpp, frequency | 1 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz |
|---|---|---|---|---|---|---|---|
| THD, model, tt | -85.9 dBc | -76.5 dBc | -70.7 dBc | -64.7 dBc | -56.7 dBc | -51.0 dBc | -48.2 dBc |

The distortion is set by the op-amp's input charge, which changes most where one input pair hands over to the other, so it rises steeply once the tone reaches the knees near 0.55 V and 1.5 V (about 0.7 Vpp), and with frequency as the charging current grows.

## 6 Phase margin against load

The table below gives the follower's least phase margin over common mode 0.1 V to VDD - 0.1 V, in steps of 50 mV, against the load capacitance at out, with 20 kohm to VDD/2 beside it, at tt, at the worst of the five corners and at the crossing ss_rc_low, with the largest load that keeps the specification's 55 deg at each. The loop is broken where out meets inn and taken by double injection, as in the loop bench. The figures come from the extracted leaf layouts in the runs of `make -j6 load-margin` (`signoff sim datasheet/dorail_load_margin.toml load_margin --corner CORNER`) of 2026-12-26 on commit ddbe9e7.

| load | tt | worst corner (ff_cold) | ss_rc_low (crossing) |
|---|---|---|---|
| 1 pF | 75.9 deg | 69.4 deg | 61.5 deg |
| 2 pF | 70.8 deg | 63.6 deg | 55.1 deg |
| 3 pF | 66.3 deg | 58.5 deg | 50.0 deg |
| 4 pF | 62.3 deg | 54.2 deg | 45.9 deg |
| 5 pF | 58.8 deg | 50.8 deg | 42.5 deg |
| 6 pF | 55.8 deg | 48.0 deg | 39.8 deg |
| 8 pF | 50.9 deg | 43.5 deg | 35.6 deg |
| 10 pF | 47.2 deg | 40.2 deg | 32.6 deg |
| 12 pF | 44.1 deg | 37.6 deg | 30.2 deg |
| 15 pF | 40.5 deg | 34.6 deg | 27.4 deg |
| 20 pF | 36.2 deg | 30.9 deg | 24.2 deg |
| largest load for 55 deg | 6.34 pF | 3.82 pF | 2.02 pF |

The loop is compensated for the ADC's 2 pF. The largest load for 55 deg lies between 3.82 pF (ff_cold) and 8.64 pF (ss_hot) at the five corners, so a load above 3.8 pF, such as a charge-reservoir capacitor at the ADC's input, leaves less than 55 deg at some corner. The load of this bench is an ideal capacitor and keeps its value at every corner. The loop bench behind the phase_margin row of section 4 loads the follower with a MIM capacitor of 2 pF at tt, which shrinks to about 1.8 pF with the capacitors low, so at the crossing ss_rc_low it reads 56.25 deg in steps of 25 mV (dorail crossings, section 4, "Results") while a fixed 2 pF leaves 55.1 deg. Magic counts the metal 4 over each Miller capacitor a second time (dorail README, section 2, "Extraction of the op-amp"), so every margin here reads a little high against silicon. The same runs are drawn below.

![phase margin against load](load_margin.png)

## 7 Cutoff trim

The resistors and capacitors of the network spread with process and temperature, so the cutoff at the default code 13 runs from 376.1 kHz (ss_hot) to 676.7 kHz (ff_cold). The radio's controller sets the pins trim0 to trim4 to the code that puts the cutoff nearest 500 kHz. The cutoff falls as the code rises, by about 2.6% of the cutoff per code, and every code keeps the Butterworth shape, since C1 and C2 grow together (passband peaking at most 0.0044 dB at the codes found). With the input's common mode at VDD - 0.2 V or above, the cutoff at the code found at VDD/2 falls below 485 kHz at every corner, since the op-amp's input capacitance, which lies across C2, grows once the P pair turns off, and most at 105 C, where the off PMOS of C1's transmission gates leak: at VDD - 0.1 V it reads 461.0 kHz at ff_hot and 473.4 to 482.0 kHz at the other corners, while at 0.1 V it stays at 492.6 kHz or more (the filter bench at each corner's found code with the input's level moved, every leaf extracted, run once outside CI on commit cb09b4b).

The code is found at power-up, and again whenever the die has warmed or cooled since, at the temperature and supply of use, as follows.

1. Wake the filter (pd low) and wait for its start-up time, 3.6 us at most.
2. Apply a reference tone of 50 kHz and then a test tone of 500 kHz at in, each of about 0.6 Vpp around VDD/2, from the radio's calibration source, and read the amplitude of each through the ADC. Their ratio is the filter's gain at 500 kHz, -3.01 dB when the cutoff is 500 kHz. Near the cutoff one code moves that gain by about 0.23 dB, so each reading has to resolve about 0.05 dB.
3. Search the code from its top bit down, five readings in all: with a bit set, keep it when the gain at 500 kHz is still -3.01 dB or more (the cutoff is still at or above 500 kHz), and clear it otherwise. This gives the highest code whose cutoff is at or above 500 kHz.
4. Read that code and the next one up, and keep the one whose gain lies nearer -3.01 dB.

The trim search of the sign-off, the bench `trim`, does the same on transistors by stepping all 32 codes. It gives the codes and cutoffs below (the same run of `.ci/run`, every cell extracted).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code found at the corner | 13 | 4 | 1 | 31 | 26 |
| cutoff at that code | 500.2 kHz | 493.7 kHz | 499.1 kHz | 497.8 kHz | 498.6 kHz |
| cutoff at the default code 13 | 500.2 kHz | 403.1 kHz | 376.1 kHz | 676.7 kHz | 630.0 kHz |
| thd at the code found, after 50 us of quiet input | -65.20 dBc | -62.06 dBc | -63.25 dBc | -68.26 dBc | -70.70 dBc |
| code found at 27 C with the corner's devices and supply | 13 | 3 | 3 | 29 | 29 |
| cutoff with that code held at the corner's temperature | 500.2 kHz | 506.8 kHz | 473.2 kHz | 512.3 kHz | 476.7 kHz |

A held code drifts because the resistance of res_high_po rises with temperature: found at 27 C, it leaves the cutoff 4.7 to 5.4% below 500 kHz at 105 C and 1.4 to 2.5% above it at -40 C, and at the crossings of `doc/crossings.md` it gives 476.6 to 513.8 kHz. The step between codes leaves up to about 1.3% of error after the search, so a code holds 485 to 515 kHz for roughly 25 C of warming from the temperature at which it was found. The controller finds the code again when the radio's temperature reading has moved by 20 C since the last search; a code found cold and held hot, or the default code, is not within the trimmed band. The range of the code, 0.72 to 1.38 of the capacitance that gives 500 kHz at tt, is used nearly whole: ff_cold needs the top code, and the crossings of resistors and capacitors at their ends need codes 0 and 31, and fast devices at 1.62 V and -40 C need code 31 as well. The cutoff of every code at the five corners is shown below; the grey band is 485 to 515 kHz.

![cutoff over trim code](dorail_trim.png)

The trim switches are lvt devices (section 1). Their least ratio of a unit's reactance at 500 kHz to the on-switch's resistance over the swing is 70.3 at ss_cold, at an output of 0.9 V, and 111 or more at the other corners, so the on switches add no shape of their own to the response. The trim pins are static. Every bench ties its code from the start of the run, so the settling of the output after a code changes is not simulated; the controller changes the code only between readings and waits at least 50 us, the quiet lead-in that the trim bench gives its thd tone, before the next reading.

## 8 Power-down

With `pd` high every branch of the op-amp is off: the reference path opens, gp is pulled to VDD, gn to VSS and the zener's output to the low tail, so the output floats. The figures below come from the benches startup, pd_output and pd_pulse in the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e of 2026-12-26, at the five corners, every cell extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| supply and reference current, pd high | 0.051 | 0.00030 | 0.10 | 0.012 | 4.80 | uA |
| current drawn from ibias, pd high | 0.0028 | 0.0016 | 0.024 | 0.0020 | 0.26 | nA |
| largest output current into a source at 0.1 V, VDD/2 or VDD - 0.1 V | 1.35 | 0.15 | 18.0 | 0.20 | 1103 | nA |
| floating output 10 ms after pd rises from VDD/2 | 1.18 | 0.81 | 1.45 | 0.99 | 1.80 | V |
| output step when pd rises | +1.0 | +16.6 | +4.9 | +2.8 | +99.4 | mV |
| recovery after a 5 us pd pulse in the 1.2 Vpp 20 kHz tone, to within 10 mV | 1.51 | 2.02 | 1.96 | 1.30 | 1.70 | us |
| largest output error in the wake-up spike | 301 | 221 | 201 | 390 | 386 | mV |
| start-up time from pd falling, input at VDD/2 | 2.92 | 3.55 | 3.58 | 2.37 | 1.63 | us |

The ff_hot output step when pd rises is mostly the leakage drift of the first 2 us.

The lvt output PMOS M39, whose gate is then at VDD, still leaks below threshold. At -40 C the output gives at most 0.20 nA. At 27 C it gives 1.35 nA and, left alone, drifts to 1.18 V within 10 ms, and at 105 C it gives up to 1.1 uA (ff_hot) and reaches 1.80 V within 10 ms. A second filter that drives a shared line holds it with its low closed-loop output resistance. A held level must not be left to a powered-down dorail.

When `pd` falls, the output recovers within the wake-up time. Shortly after `pd` falls it spikes by up to 0.39 V (ff_cold and ff_hot). At tt the tail bias was seen to settle after gp and gn are released. The ADC must not sample during the wake-up time.

## 9 Layout

Every leaf cell of the filter is drawn by a Magic Tcl script of its own name under `layout/`, with the kit's device generators, and every row of the sign-off runs on the netlists that Magic extracts from these layouts (capacitance only). Each picture below is made by `tools/layout_png.py` from the GDS that `make layout` writes.

In `dorail_input` the N pair M1 M2 and the P pair M3 M4 are common-centroid rows with dummies at their ends, and the zener's replicas M15 M16 M22 sit in the rows of the pairs they copy. The tail source and sink are unit arrays of 16 units each, in which the replica units M24 M23 and the stabilising branch's unit M8 M7 are interleaved with the tail units and two spare units, so the replica fraction is set by a unit count. Guard rings surround the rows, and the zener's 1.6 pF capacitor sits beside them.

![dorail_input layout](dorail_input_layout.png)

In `dorail_network` R1 and R2 are four unit segments of res_high_po each, interleaved in one row with the same orientation and a dummy at each end. C1, C2 and their trim units are one array of 13 by 15 cap_mim_m3_1 units of 8.6 um, C1's and C2's units placed in common centroid about the array's centre so their ratio holds. C1's bottom plate lies on out and C2's on vss, so no bottom-plate parasitic sits on x or inp. The trim switches and the five inverters sit in rows beside the array, in guard rings.

![dorail_network layout](dorail_network_layout.png)

In `dorail_summing` each mirror is one row of two-finger units in the order ABBA, M31 M32 for the top mirror and M35 M36 for the bottom one, with a dummy at each end, so both halves share one centroid. The cascodes M33 M34 and M37 M38 stand in the row beside the mirror they serve, with M34 and M38 at the end nearest the output bus so that gp and gn stay short. M41 stands apart in the PMOS well, and M42 with its cascode M42C in the NMOS ring. Metal 1 covers only the lowest contacts of each source and drain stripe, which keeps the fold nodes' capacitance low. ptop, nbot and fcs_n carry labels for the headroom bench.

![dorail_summing layout](dorail_summing_layout.png)

In `dorail_classab` the output devices are unit arrays: M39 of fifteen 7.7 um by 0.7 um units with the two units of its copy MB12 spread among them, and M40 of twenty 4 um by 0.5 um units with the three units of MB15. M43 and its copy MB13 each sit in an n-well on its own source (gp and pab) between the two output rings, beside M44 and MB16. The reference mirror MB31 MB32 MB17 is one row of 40 um PMOS units (MB17's unit 43 um), and the power-down switches stand beside the gates they pull. CM2, CM1 and CC form one column of MIM capacitors with the bottom plates of CM1 and CM2 on mill, and RZ stands in its own ring under CM2. pbias_ab and nbias_ab carry labels for the headroom bench.

![dorail_classab layout](dorail_classab_layout.png)

In `dorail_bias` the mirrors are unit arrays: MB1, MB2, MB30, MB4 and MB8 are 10 um by 2 um NMOS units in one row, symmetric about its centre, with dummies at both ends, and MB3, MB10, MB5 and MB6 are 40 um by 2 um PMOS units, MB3 on both sides of MB10. Each replica stack stands beside the device it copies (MB7 on both sides of its cascode MB7C, MB29 beside MB11, MB28 beside MB9), and each power-down switch at the end of the group whose gate it pulls.

![dorail_bias layout](dorail_bias_layout.png)

`dorail_opamp` places the four leaf layouts in one row, bias, input, summing and class-AB, read back unchanged from the GDS that their scripts write. The summing stage is mirrored left to right, so its fold columns face the input stage's fold outputs and the four fold nets run straight across. The nets between cells are straight wires, metal 3 along a cell's own bus lines and metal 4 across, and the bias lines cross the input stage above or below its zener capacitor. Two rails of metal 5, 8 um wide, run along the row at heights where every leaf's supply bus line runs, and each leaf meets them through a column of via3 and via4 cuts. The rails stop 2 um past the class-AB stage's supply columns, clear of its Miller capacitors, and a 1.6 um link carries vdd on along the top edge of the vdd rail to the cell's right edge. The cell is 382.39 um by 142.27 um.

![dorail_opamp layout](dorail_opamp_layout.png)

`dorail` places the op-amp with the network right-aligned below it, so that the network's inp line lies under the input stage's input pins. inp rises straight from that line to the op-amp, and one track in the 5 um band between the two cells joins the network's out line to the op-amp's output and inverting input. A metal 5 strap takes the network's vss up to the vss rail, and a strap right of the op-amp takes its vdd to the vdd link. The pins stand on the macro's edge as section 2 gives them, and Magic writes the LEF with each pin on its metal and an obstruction over the rest of each layer.

![dorail layout](dorail_layout.png)

The wires that the two cells add carry the capacitance below, from Magic's extraction of each cell less the extractions of the cells inside it (`make wire-caps` on commit ddbe9e7). The supply drop takes the whole 500 uA at the farthest supply column of each rail.

| net or figure | drawn | budget |
|---|---|---|
| nfold_p, nfold_m | 17.83 fF, 15.38 fF | 10 fF each |
| pfold_p, pfold_m | 11.62 fF, 10.93 fF | 10 fF each |
| gp, gn | 18.39 fF, 16.08 fF | 20 fF each |
| inp outside the network | 8.70 fF | 30 fF |
| supply drop at 500 uA, vss and vdd | 0.95 mV, 0.81 mV | 1 mV |

Each drawn cell has a configuration of its own, of kind analog, that judges its DRC, its LVS and one row on that cell alone, with the other cells as schematics. The run of `.ci/run` on a clean clone of commit d0aa72e of 2026-12-26 gave the results below.

| check | dorail_input | dorail_summing | dorail_classab | dorail_bias | dorail_network |
|---|---|---|---|---|---|
| DRC, KLayout deck of the kit and Magic's rules | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors |
| LVS, Netgen | match | match | match | match | match |
| area | 19403 um2 | 8864 um2 | 13406 um2 | 7737 um2 | 43074 um2 |
| wiring capacitance, from the extraction | 1752 fF | 771 fF | 1001 fF | 704 fF | 3489 fF |
| own row of the cell | input_gm_variation, at most 20%: 11.58% (tt) to 16.38% (ss_hot) | summing_unity_gain_frequency, 12 MHz or more: 13.39 MHz (ss_hot) to 28.52 MHz (ff_cold), 19.25 MHz at tt | classab_phase_margin, 55 deg or more: 69.85 deg (ff_cold) to 78.00 deg (ss_hot), 74.95 deg at tt | bias_startup_time from a 2 us supply ramp, 20 us or less: 2.99 us (ff_cold) to 4.24 us (ss_hot), 3.50 us at tt | network_cutoff at the default code, 350 to 720 kHz: 376.8 kHz (ss_hot) to 678.3 kHz (ff_cold), 501.3 kHz at tt |
| planted layout fault, caught by LVS | one drain contact of an M3 finger left out | the first M32 unit's gate on the dummies' vdd track in place of ptop | MB13's well ring on the gp track in place of pab | MB20's gate on pdb in place of pd | one trim unit's hold-switch drain on the neighbouring unit |
| verdict | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS | SIGNOFF PASS |

The op-amp's four cells take 49410 um2, and the filter with its network 92484 um2, before the cells are placed side by side. Drawn whole, the op-amp takes 54401 um2 and the macro 123590 um2.

The two cells over the leaves have configurations of their own as well, each with one row on its whole extraction, with the leaf cells and the wires between them extracted together. The same runs gave the results below.

| check | dorail_opamp | dorail |
|---|---|---|
| DRC, KLayout deck of the kit and Magic's rules | 0 errors | 0 errors |
| LVS, Netgen | match | match |
| LEF, the sign-off's lef check | | passed (size, each pin on its own metal, all metal under a pin or an obstruction) |
| area | 54401 um2 | 123590 um2 |
| own row of the cell | opamp_phase_margin, follower over common mode 0.1 V to VDD - 0.1 V with 2 pF and 20 kohm, 55 deg or more: 65.84 deg (ff_cold) to 75.52 deg (ss_hot), 71.84 deg at tt | macro_thd, 1.2 Vpp 20 kHz from 1 kohm into 2 pF, -55 dBc or less: -62.05 dBc (ss_cold) to -70.81 dBc (ff_hot), -65.20 dBc at tt |
| planted layout fault, caught by LVS | the N fold nets crossed between the input and the summing stages | the op-amp's inputs swapped at the macro |
| verdict | SIGNOFF PASS | SIGNOFF PASS |

## 10 Limits still open

The limit below is not met by the present design. It stands on the pending list of the sign-off configuration, with its figure from the run of `signoff run signoff/dorail.toml` within `.ci/run` on a clean clone of commit d0aa72e of 2026-12-26 (every cell extracted).

| limit | figure | where | reason |
|---|---|---|---|
| ugf_spread, the crossing's spread over the whole common-mode range, 25% or less (project's own, kept in the locked limits) | 103.7% at ff_hot, 76.0% at tt, 31.0% at ss_cold | every corner | In the last 50 mV before either rail the output device that sources the 20 kohm load runs in triode, so the Miller loop loses gain and the crossing falls. Over the tone's range, VDD/2 - 0.6 V to VDD/2 + 0.6 V, the spread is 8.9 to 22.6% (row ugf_spread_tone). Four attempts on the output device, its bias copy and the Miller capacitors are recorded, and the sign-off reads the row as out of reach. |

The plan's budget of 10 fF of wire capacitance on each fold net of the drawn op-amp is not met either: nfold_p carries 17.83 fF, nfold_m 15.38 fF, pfold_p 11.62 fF and pfold_m 10.93 fF (section 9). The N fold nets' shortest route between the input stage's pads and the summing stage's fold columns is about 125 um, which carries about 9.4 fF of fringe alone, so the budget needs those ports moved inside the summing cell. The pending list holds it as opamp_fold_wires, and the drawn op-amp's phase margin on its extraction, 63.78 deg at worst over the five corners (run of `.ci/run` on a clean clone of commit d0aa72e) and 55.24 deg at the crossing ss_rc_low (`make wires` on commit ddbe9e7), includes it.

The stretch row gm_variation_stretch, which gates nothing, is also missed (16.17% against 10% at ss_hot). The summing stage aims at 75 mV of margin on M31 to M38 and reaches 55.7 mV at ss_cold (its row's limit is 50 mV). The planted fault that draws the P pair twice as long is caught by thd_margin but no longer by the model's THD row, so that entry stands on the pending list as a listed miss.

The run of `signoff/dorail.toml` ended SIGNOFF OPEN, with the two open items above on the pending list. Every row of the specification and every row of the project's own was met at the five corners except ugf_spread, and four of the five planted faults were caught. No release run was made on this commit, and the listed miss would hold one at SIGNOFF FAIL, since the release bars let only rows that the locked limits carry as out of reach stay open. `dorail` is not signed off. The configurations of the five drawn cells ended SIGNOFF PASS in the same run.
