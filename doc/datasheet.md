# dorail datasheet

Rail-to-rail 500 kHz Butterworth low-pass filter for a SAR ADC input, SKY130

## 1 Description

dorail is a unity-gain Sallen-Key second-order low-pass filter with a Butterworth response and a cutoff of 500 kHz. It drives the I or Q input of the SAR ADC in the receive path of a low-power sub-GHz radio. Its op-amp has complementary lvt input pairs whose summed transconductance is held flat over the whole common-mode range by a regulated CMOS-inverter zener, so the unity-gain frequency, the filter shape and the distortion do not move as the signal swings from rail to rail. A folded summing stage with two cascoded mirrors and a split floating current source, whose two halves copy one reference branch, drives a class-AB output stage with Miller compensation, and a capacitor ties the two output gates together at the loop's crossing. A 5-bit trim code on static pins sets the cutoff to within 3% of 500 kHz at any corner, once the radio's controller has found the code at power-up. A power-down pin turns every branch off, and the filter wakes up within a few microseconds.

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

The pins of the cell `dorail` are listed below.

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| in | input | filter input, driven from the mixer through about 1 kohm |
| out | output | filter output, drives the ADC's 2 pF sampling capacitor |
| ibias | input | bias reference, 10 uA sourced into the pin by a PMOS mirror of the radio's bias generator |
| pd | input | power-down, active high, static CMOS level from the radio's controller |
| trim0 to trim4 | input | cutoff trim code, trim0 the least significant bit, static CMOS levels from the radio's controller; code 13 gives 500 kHz at tt |

## 3 Operating conditions

Every figure of this datasheet holds over the conditions below unless a row names fewer.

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

The table below gives every row of the sign-off configuration, the specification's and the project's own, with its least, typical and greatest value over the five corners. The values come from the run `signoff run signoff/dorail.toml --release` of 2026-12-25 on a clean clone of commit db5bbf9, and the table is typed out from that run's `values.csv` by `tools/datasheet_table.py`. The last column says whether a figure comes from the model or from the transistors, where `dorail_input` and `dorail_network` are their netlists extracted from the layouts and the other cells are their schematics. Every row but the trim rows holds the default code 13; the trim rows hold the code that the trim search finds at each corner (section 6). A row stated at one corner has that corner alone, and a stretch or reported row gates nothing. Offsets are the sigma of 30 fixed-seed mismatch samples at each corner, thd_mismatch gives at each corner the worst of its 30 samples, and thd_mismatch_tail the worst of 200 samples at ss_cold. The draws follow the order of the netlist, so a change that adds or moves devices draws other samples (`doc/failures.md`).

| row | condition | limit | min | typ (tt) | max | corners of min, max | unit | from |
|---|---|---|---|---|---|---|---|---|
| gm_variation | (max - min) / min of the input-stage gm over common mode 0.1 V to VDD - 0.1 V | 20 % or less | 11.58 | 11.58 | 16.38 | tt, ss_hot | % | extracted input stage and network |
| gm_variation_stretch | the same figure against the stretch limit | 10 % or less (stretch) | 11.58 | 11.58 | 16.38 | tt, ss_hot | % | extracted input stage and network |
| unity_gain_frequency | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 12 MHz or more | 13.78 | 19.5 | 28.33 | ss_hot, ff_cold | MHz | extracted input stage and network |
| phase_margin | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 55 deg or more | 66.62 | 70.64 | 73.11 | ff_cold, ss_hot | deg | extracted input stage and network |
| offset_sigma_low_cm | untrimmed input offset at common mode 0.1 V | 4 mV or less | 2.008 | 2.076 | 2.096 | ss_hot, ff_cold | mV | extracted input stage and network |
| offset_sigma_mid_cm | untrimmed input offset at common mode VDD/2 | 4 mV or less | 1.795 | 1.864 | 1.919 | ff_hot, ss_cold | mV | extracted input stage and network |
| offset_sigma_high_cm | untrimmed input offset at common mode VDD - 0.1 V | 4 mV or less | 2.201 | 2.411 | 2.454 | ff_hot, ss_cold | mV | extracted input stage and network |
| quiescent_current | all supply current with the bias reference, taken from a transient | 500 uA or less | 276.2 | 276.2 | 276.2 | tt, tt | uA | extracted input stage and network |
| rail_gap_stretch | follower output distance from the nearer rail at either end, 10 kohm load | 50 mV or less (stretch) | 5.105 | 6.52 | 8.245 | ff_cold, ss_hot | mV | extracted input stage and network |
| zener_loop_phase_margin | regulation loop of the zener at common mode VDD/2, where both pairs conduct | 45 deg or more | 68.36 | 68.84 | 71.62 | ff_cold, ss_cold | deg | extracted input stage and network |
| cutoff_typical | whole filter from a 1 kohm source into the ADC load | 475 to 525 kHz | 500 | 500 | 500 | tt, tt | kHz | extracted input stage and network |
| cutoff | whole filter from a 1 kohm source into the ADC load, untrimmed RC | 350 to 720 kHz | 376 | 500 | 676.5 | ss_hot, ff_cold | kHz | extracted input stage and network |
| thd | filter, 1.2 Vpp 20 kHz tone at VDD/2 from a 1 kohm source, nominal matching | -55 dBc or less | -70.65 | -65.17 | -62.05 | ff_hot, ss_cold | dBc | extracted input stage and network |
| step_overshoot | filter response to a 100 mV step at VDD/2; an ideal Butterworth gives 4.3% | 10 % or less | 4.26 | 4.403 | 4.446 | ss_cold, ff_hot | % | extracted input stage and network |
| startup_time | pd falling to the output within 10 mV of its final value, input held at VDD/2 | 20 us or less | 2.376 | 3.002 | 3.667 | ff_hot, ss_hot | us | extracted input stage and network |
| output_noise | filter output noise from .noise, 1 kHz to 500 kHz; reported, not bound | reported | 46.42 | 59.9 | 73.52 | ff_cold, ss_hot | uVrms | extracted input stage and network |
| model_thd_agreement | absolute difference of model and transistor THD for the thd tone | 3 dB or less | 0.469 | 0.469 | 0.469 | tt, tt | dB | model against extracted input stage and network |
| ugf_spread | (max - min) / min of the unity-gain frequency over common mode 0.1 V to VDD - 0.1 V | 25 % or less | 26.72 | 72.67 | 116.5 | ss_cold, ff_hot | % | extracted input stage and network |
| cutoff_trimmed | cutoff at the code nearest 500 kHz, found at the corner | 485 to 515 kHz | 493.4 | 500 | 500 | ss_cold, tt | kHz | extracted input stage and network |
| thd_trimmed | the thd tone at the found code after 50 us of quiet input | -55 dBc or less | -70.65 | -65.17 | -62.06 | ff_hot, ss_cold | dBc | extracted input stage and network |
| trim_peaking | passband peak over the gain at 1 kHz, at the found code | 0.3 dB or less | 0 | 7.954e-05 | 0.002374 | ff_cold, ss_hot | dB | extracted input stage and network |
| trim_switch_margin | least ratio of a unit's reactance at 500 kHz to its on-switch's resistance, plates from 0.1 V to VDD - 0.1 V | 10 or more | 70.26 | 209.3 | 390.2 | ss_cold, ff_cold |  | extracted input stage and network |
| cutoff_held | cutoff at the corner with the code found at 27 C held; reported, not bound | reported | 472.9 | 500 | 512.4 | ss_hot, ff_cold | kHz | extracted input stage and network |
| cutoff_default_code | cutoff at the default code 13; reported, the cutoff rows hold it | reported | 376 | 500 | 676.5 | ss_hot, ff_cold | kHz | extracted input stage and network |
| power_down_recovery | pd falling after 5 us high at the thd tone's trough to the output within 10 mV of an undisturbed filter's | 20 us or less | 1.644 | 1.873 | 1.894 | ff_hot, ss_cold | us | extracted input stage and network |
| power_down_leakage | largest output current into a source holding it at 0.1 V, VDD/2 or VDD - 0.1 V with pd high; reported, not bound | reported | 0.1189 | 0.6596 | 485.7 | ss_cold, ff_hot | nA | extracted input stage and network |
| power_down_drift | floating output's faster mean drift, 5 to 15 us or 1 to 10 ms after pd rises from VDD/2; reported, not bound | reported | -0.04723 | -0.03446 | 16.61 | ff_cold, ff_hot | mV/us | extracted input stage and network |
| power_down_level | floating output 10 ms after pd rises from VDD/2; reported, not bound | reported | 0.8033 | 1.047 | 1.778 | ss_cold, ff_hot | V | extracted input stage and network |
| model_thd | model THD of the thd tone with all four terms, against the specification's THD limit | -55 dBc or less | -70.05 | -64.7 | -62.07 | ff_hot, ss_cold | dBc | model |
| model_thd_charge | model THD of the thd tone from the op-amp's input charge alone | reported | -69.79 | -64.31 | -62.08 | ff_hot, ss_cold | dBc | model |
| model_thd_loop | model THD of the thd tone from the loop gain over common mode alone | reported | -97.58 | -94.03 | -88.72 | ff_hot, ss_hot | dBc | model |
| model_thd_offset | model THD of the thd tone from the systematic offset over common mode alone | reported | -87.77 | -86.29 | -85.05 | ss_hot, ff_cold | dBc | model |
| model_thd_output | model THD of the thd tone from the output stage's static transfer alone | reported | -135.2 | -133.5 | -121.8 | ff_cold, ss_hot | dBc | model |
| model_thd_long | model THD of the thd tone over 128 periods with the op-amp and resistor noise | -55 dBc or less (stretch) | -69.97 | -64.71 | -62.1 | ff_hot, ss_cold | dBc | model |
| model_thd_mismatch_sigma | model, sigma of THD over 200 fixed-seed draws of the matched devices' steps and the N/P gm split | reported | 1.438 | 1.954 | 2.766 | ss_cold, ff_cold | dB | model |
| model_thd_mismatch_worst | model, worst THD of the same 200 draws, against the specification's THD limit | -55 dBc or less | -58.44 | -55.64 | -55.27 | ff_hot, ss_cold | dBc | model |
| model_step_pair_n | model, sigma of the gate-referred difference of the N pair M1 M2, from 300 mismatch copies at its current | reported | 1.191 | 1.196 | 1.204 | ff_cold, ss_hot | mV | model |
| model_step_pair_p | model, sigma of the gate-referred difference of the P pair M3 M4, from 300 mismatch copies at its current | reported | 1.173 | 1.194 | 1.213 | ff_hot, ss_cold | mV | model |
| model_step_mirror_bottom | model, sigma of the gate-referred difference of the bottom mirror M35 M36, from 300 mismatch copies at its current | reported | 0.478 | 0.4792 | 0.4811 | ff_cold, ss_hot | mV | model |
| model_step_mirror_top | model, sigma of the gate-referred difference of the top mirror M31 M32, from 300 mismatch copies at its current | reported | 0.8779 | 0.8801 | 0.8823 | ff_cold, ss_hot | mV | model |
| model_split | model, sigma of the N/P gm split from the zener replicas' steps and the N device's gm/Id | reported | 1.315 | 1.549 | 1.894 | ss_hot, ff_cold | % | model |
| model_thd_0p4vpp | model THD of a 0.4 Vpp 20 kHz tone; the whole sweep is model_thd_amplitude.csv in the run folder | reported | -90.98 | -85.71 | -65.67 | ff_cold, ss_cold | dBc | model |
| model_thd_0p8vpp | model THD of a 0.8 Vpp 20 kHz tone | reported | -83.18 | -69.01 | -62.48 | ff_hot, ss_cold | dBc | model |
| model_thd_full_swing | model THD of a 20 kHz tone whose peaks stay 0.15 V inside the rails (model.full_swing_vpp) | reported | -67.86 | -63.54 | -61.94 | ff_hot, ss_cold | dBc | model |
| model_thd_5khz | model THD of a 1.2 Vpp 5 kHz tone; the whole sweep is model_thd_frequency.csv in the run folder | reported | -80.9 | -76.41 | -74.04 | ff_hot, ss_cold | dBc | model |
| model_thd_100khz | model THD of a 1.2 Vpp 100 kHz tone | reported | -56.18 | -50.99 | -49.37 | ff_hot, ss_cold | dBc | model |
| model_loop_gain_tone | model loop gain at 20 kHz from gm over common mode and the Miller capacitance, least over the tone's range | reported | 60.42 | 62.86 | 65.56 | ss_hot, ff_cold | dB | model |
| model_cutoff | model cutoff from the simulated network, input capacitance and follower | reported | 375.4 | 499.6 | 676.2 | ss_hot, ff_cold | kHz | model |
| model_output_noise | model output noise from 1 kHz to 500 kHz, from the .noise densities of op-amp and network | reported | 47.3 | 60.85 | 73.93 | ff_cold, ss_hot | uVrms | model |
| tail_stack | zener voltage plus both tail saturation voltages at common mode VDD/2 | 1.52 V or less | 1.426 |  | 1.426 | ss_cold, ss_cold | V | extracted input stage and network |
| pbias_ab | gate bias of the PMOS class-AB control device | 0.2 V or more | 0.2628 |  | 0.2628 | ss_cold, ss_cold | V | extracted input stage and network |
| floating_source_margin | least V_DS - V_DSsat of M41, M42 and its cascode M42C in the mirrors' input branches | 0.1 V or more | 0.1134 | 0.1269 | 0.1467 | ff_cold, ss_hot | V | extracted input stage and network |
| loop_gain_20k | least loop gain at 20 kHz over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 50 dB or more | 59.84 | 62.81 | 65.31 | ss_hot, ff_cold | dB | extracted input stage and network |
| ugf_spread_tone | (max - min) / min of the loop's crossing over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 25 % or less | 15.05 | 18.04 | 22.52 | ff_hot, ss_cold | % | extracted input stage and network |
| startup_final_error | follower output against its input at the end of the start-up run | 20 mV or less | 0.0497 | 0.0552 | 0.1883 | ss_cold, ff_cold | mV | extracted input stage and network |
| startup_supply_return | final supply current against the operating point's after pd falls | 10 % or less | 0 | 0.0001811 | 0.0001811 | ff_cold, tt | % | extracted input stage and network |
| power_down_current | supply and reference current with pd high; reported, not bound | reported | 0.0002497 | 0.0503 | 4.359 | ss_cold, ff_hot | uA | extracted input stage and network |
| zener_loop_margin_window | least phase margin of the zener loop over the common modes where its gain at 1 kHz exceeds 10 dB | 45 deg or more | 67.66 | 68.24 | 71.39 | ff_cold, ss_cold | deg | extracted input stage and network |
| zener_loop_window_mid | 1 when the zener loop's gain at 1 kHz exceeds 10 dB at common mode VDD/2, else 0 | 1 or more | 1 | 1 | 1 | tt, tt |  | extracted input stage and network |
| input_pair_margin | least V_DS - V_DSsat of M1 M2 over CM VDD/2 to VDD - 0.1 V and of M3 M4 over CM 0.1 V to VDD/2 | 0.05 V or more | 0.1397 | 0.3928 | 0.6213 | ff_hot, ss_cold | V | extracted input stage and network |
| summing_margin | least V_DS - V_DSsat of M31 to M38 over CM 0.1 V to VDD - 0.1 V | 0.05 V or more | 0.05624 | 0.0626 | 0.07055 | ss_cold, ss_hot | V | extracted input stage and network |
| thd_mismatch | the thd tone in each of 30 fixed-seed mismatch samples | -55 dBc or less | -63.44 | -60.03 | -58.97 | ff_hot, ss_hot | dBc | extracted input stage and network |
| thd_mismatch_tail | the thd tone in each of 200 fixed-seed mismatch samples | -55 dBc or less | -56.02 |  | -56.02 | ss_cold, ss_cold | dBc | extracted input stage and network |
| thd_margin | the thd tone at nominal matching, 3 dB inside the specification's THD limit | -58 dBc or less | -70.65 | -65.17 | -62.05 | ff_hot, ss_cold | dBc | extracted input stage and network |
| psrr_1k | filter supply rejection at 1 kHz, input held at VDD/2 through 1 kohm, 2 pF ADC load | 60 dB or more | 75.62 | 78.51 | 78.51 | ss_cold, tt | dB | extracted input stage and network |
| psrr_100k | filter supply rejection at 100 kHz; reported, not bound | reported | 52.63 | 55.16 | 57.62 | ss_hot, ff_cold | dB | extracted input stage and network |
| psrr_1m | filter supply rejection at 1 MHz; reported, not bound | reported | 35.69 | 37.16 | 38.54 | ss_hot, ff_cold | dB | extracted input stage and network |

Every row meets its limit except ugf_spread, the project's own bound on the spread of the crossing over the whole common-mode range, which section 9 describes, and the stretch row gm_variation_stretch. The thd tone holds the specification's limit in each of 30 mismatch samples at every corner, by 4.0 dB at ss_hot, its worst sample, and in each of 200 samples at ss_cold, by 1.0 dB. The model's worst THD over 200 mismatch draws holds it at every corner, by 0.3 dB at ss_cold, and the model puts the share of parts above -55 dBc at ss_cold near 0.2% (7 of 4000 draws).

## 5 Typical curves

The curves below are drawn by `tools/datasheet_plots.py` (`make plots`) from the run folders of the release run `signoff run signoff/dorail.toml --release` of 2026-12-25 on commit db5bbf9, with `dorail_input` and `dorail_network` extracted from their layouts and the other cells schematic, at the default code.

The input stage's transconductance over common mode, read from the AC currents at the four fold ports at 1 MHz, is shown below at the five corners. The small bumps lie where the zener takes over the tail current near each knee.

![gm over common mode](dorail_gm.png)

The follower's loop gain and phase at both ends of the common-mode range at tt, with the 2 pF and 20 kohm load, are shown below.

![loop gain at both common-mode ends](dorail_loop.png)

The output noise density of the filter from `.noise`, with the 1 kohm source, is shown below at the five corners.

![output noise density](dorail_noise.png)

The filter's rejection of its supply, from the psrr bench with the input held at VDD/2 through 1 kohm and the ADC's 2 pF at the output, is shown below at the five corners. The bias reference keeps its own quiet supply in the bench, as the radio's bias generator would. The rejection is 75.6 dB or more at 1 kHz, 52.6 dB or more at 100 kHz and 35.7 dB or more at 1 MHz. Above about 10 kHz the Miller loop's gain falls, so the rejection falls with it.

![supply rejection](dorail_psrr.png)

The THD spectrum of the thd tone at tt is shown below: the model's record of 128 periods with the op-amp's and resistors' noise, beside the harmonics of the 4-period transistor run that the model bench makes at tt. The model's figures come from its bench `model` in the same sign-off run.

![THD spectrum, model and transistors](dorail_thd_spectrum.png)

The model's THD against tone amplitude and frequency at tt, from the tables `model_thd_amplitude.csv` and `model_thd_frequency.csv` that the model bench writes, is given below.

| tone at 20 kHz, amplitude | 0.4 Vpp | 0.8 Vpp | 1.0 Vpp | 1.2 Vpp | 1.5 Vpp |
|---|---|---|---|---|---|
| THD, model, tt | -85.7 dBc | -69.0 dBc | -66.5 dBc | -64.7 dBc | -63.5 dBc |

| tone at 1.2 Vpp, frequency | 1 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz |
|---|---|---|---|---|---|---|---|
| THD, model, tt | -85.5 dBc | -76.4 dBc | -70.7 dBc | -64.7 dBc | -56.7 dBc | -51.0 dBc | -48.2 dBc |

The distortion is set by the op-amp's input charge, which changes most where one input pair hands over to the other, so it rises steeply once the tone reaches the knees near 0.55 V and 1.5 V (about 0.7 Vpp), and with frequency as the charging current grows.

## 6 Cutoff trim

The resistors and capacitors of the network spread with process and temperature, so the cutoff at the default code 13 runs from 376.0 kHz (ss_hot) to 676.5 kHz (ff_cold). The radio's controller sets the pins trim0 to trim4 to the code that puts the cutoff nearest 500 kHz. The cutoff falls as the code rises, by about 2.6% of the cutoff per code, and every code keeps the Butterworth shape, since C1 and C2 grow together (passband peaking at most 0.0024 dB at the codes found).

The code is found at power-up, and again whenever the die has warmed or cooled since, at the temperature and supply of use, as follows.

1. Wake the filter (pd low) and wait for its start-up time, 3.7 us at most.
2. Apply a reference tone of 50 kHz and then a test tone of 500 kHz at in, each of about 0.6 Vpp around VDD/2, from the radio's calibration source, and read the amplitude of each through the ADC. Their ratio is the filter's gain at 500 kHz, -3.01 dB when the cutoff is 500 kHz. Near the cutoff one code moves that gain by about 0.23 dB, so each reading has to resolve about 0.05 dB.
3. Search the code from its top bit down, five readings in all: with a bit set, keep it when the gain at 500 kHz is still -3.01 dB or more (the cutoff is still at or above 500 kHz), and clear it otherwise. This gives the highest code whose cutoff is at or above 500 kHz.
4. Read that code and the next one up, and keep the one whose gain lies nearer -3.01 dB.

The trim search of the sign-off, the bench `trim`, does the same on transistors by stepping all 32 codes. It gives the codes and cutoffs below (release run on commit db5bbf9, extracted input stage and network).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code found at the corner | 13 | 4 | 1 | 31 | 26 |
| cutoff at that code | 500.0 kHz | 493.4 kHz | 498.7 kHz | 497.8 kHz | 498.6 kHz |
| cutoff at the default code 13 | 500.0 kHz | 403.0 kHz | 376.0 kHz | 676.5 kHz | 629.8 kHz |
| thd at the code found, after 50 us of quiet input | -65.17 dBc | -62.06 dBc | -63.20 dBc | -68.24 dBc | -70.65 dBc |
| code found at 27 C with the corner's devices and supply | 13 | 3 | 3 | 29 | 29 |
| cutoff with that code held at the corner's temperature | 500.0 kHz | 506.6 kHz | 472.9 kHz | 512.4 kHz | 476.8 kHz |

A held code drifts because the resistance of res_high_po rises with temperature: found at 27 C, it leaves the cutoff 4.6 to 5.4% below 500 kHz at 105 C and 1.3 to 2.5% above it at -40 C, and at the crossings of `doc/crossings.md` it gives 476.7 to 513.6 kHz. The step between codes leaves up to about 1.3% of error after the search, so a code holds 485 to 515 kHz for roughly 25 C of warming from the temperature at which it was found. The controller finds the code again when the radio's temperature reading has moved by 20 C since the last search; a code found cold and held hot, or the default code, is not within the trimmed band. The range of the code, 0.72 to 1.38 of the capacitance that gives 500 kHz at tt, is used nearly whole: ff_cold needs the top code, and the crossings of resistors and capacitors at their ends need codes 0 and 31. The cutoff of every code at the five corners is shown below; the grey band is 485 to 515 kHz.

![cutoff over trim code](dorail_trim.png)

The trim switches are lvt devices (section 1). Their least ratio of a unit's reactance at 500 kHz to the on-switch's resistance over the swing is 70.3 at ss_cold, at an output of 0.9 V, and 111 or more at the other corners, so the switches add no shape of their own to the response. The trim pins are static. Every bench ties its code from the start of the run, so the settling of the output after a code changes is not simulated; the controller changes the code only between readings and waits at least 50 us, the quiet lead-in that the trim bench gives its thd tone, before the next reading.

## 7 Power-down

With `pd` high every branch of the op-amp is off: the reference path opens, gp is pulled to VDD, gn to VSS and the zener's output to the low tail, so the output floats. The figures below come from the benches startup, pd_output and pd_pulse in the release run on commit db5bbf9, at the five corners.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| supply and reference current, pd high | 0.050 | 0.00025 | 0.090 | 0.012 | 4.36 | uA |
| current drawn from ibias, pd high | 0.0028 | 0.0016 | 0.024 | 0.0020 | 0.26 | nA |
| largest output current into a source at 0.1 V, VDD/2 or VDD - 0.1 V | 0.66 | 0.12 | 8.5 | 0.17 | 486 | nA |
| floating output 10 ms after pd rises from VDD/2 | 1.05 | 0.80 | 1.44 | 0.98 | 1.78 | V |
| output step when pd rises | -3.4 | +4.1 | -1.6 | -4.0 | +49.4 | mV |
| recovery after a 5 us pd pulse in the 1.2 Vpp 20 kHz tone, to within 10 mV | 1.87 | 1.89 | 1.76 | 1.67 | 1.64 | us |
| largest output error in the wake-up spike | 306 | 214 | 218 | 394 | 392 | mV |
| start-up time from pd falling, input at VDD/2 | 3.00 | 3.67 | 3.67 | 2.46 | 2.38 | us |

The ff_hot output step when pd rises is mostly the leakage drift of the first 2 us.

The output is high-impedance at 27 C and below. At 105 C the lvt output PMOS M39, whose gate is then at VDD, still leaks below threshold, so the output gives current to the line and, left alone, drifts up, to 1.78 V within 1 ms at ff_hot. A second filter that drives a shared line holds it with its low closed-loop output resistance. A held level must not be left to a powered-down dorail hot.

When `pd` falls, the output recovers within the wake-up time. Shortly after `pd` falls it spikes by up to 0.39 V (ff_cold and ff_hot). At tt the tail bias was seen to settle after gp and gn are released. The ADC must not sample during the wake-up time.

## 8 Layout

`dorail_input` and `dorail_network` are drawn by the Magic Tcl scripts `layout/dorail_input.tcl` and `layout/dorail_network.tcl` with the kit's device generators; the op-amp's other three cells are not drawn yet. Each picture below is made by `tools/layout_png.py` from the GDS that `make layout` writes.

In `dorail_input` the N pair M1 M2 and the P pair M3 M4 are common-centroid rows with dummies at their ends, and the zener's replicas M15 M16 M22 sit in the rows of the pairs they copy. The tail source and sink are unit arrays of 16 units each, in which the replica units M24 M23 and the stabilising branch's unit M8 M7 are interleaved with the tail units and two spare units, so the replica fraction is set by a unit count. Guard rings surround the rows, and the zener's 1.6 pF capacitor sits beside them.

![dorail_input layout](dorail_input_layout.png)

In `dorail_network` R1 and R2 are four unit segments of res_high_po each, interleaved in one row with the same orientation and a dummy at each end. C1, C2 and their trim units are one array of 13 by 15 cap_mim_m3_1 units of 8.6 um, C1's and C2's units placed in common centroid about the array's centre so their ratio holds. C1's bottom plate lies on out and C2's on vss, so no bottom-plate parasitic sits on x or inp. The trim switches and the five inverters sit in rows beside the array, in guard rings.

![dorail_network layout](dorail_network_layout.png)

The runs `signoff run signoff/dorail_input.toml --release` and `signoff run signoff/dorail_network.toml --release` on commit db5bbf9 give the results below, on the netlists that Magic extracts from the layouts (capacitance only).

| check | dorail_input | dorail_network |
|---|---|---|
| DRC, KLayout deck of the kit and Magic's rules | 0 errors | 0 errors |
| LVS, Netgen | match | match |
| area | 19403 um2 | 43074 um2 |
| own row of the cell | input_gm_variation, at most 20%: 11.58% (tt) to 16.38% (ss_hot) | network_cutoff at the default code around the op-amp's schematic, 350 to 720 kHz: 376.8 kHz (ss_hot) to 678.3 kHz (ff_cold), 501.2 kHz at tt |
| planted layout fault | one drain contact of an M3 finger left out, caught by LVS | one trim unit's hold-switch drain on the neighbouring unit, caught by LVS |
| verdict | SIGNOFF PASS | SIGNOFF PASS |

## 9 Limits still open

The limit below is not met by the present design. It stands on the pending list of the sign-off configuration, with its figure from the release run of 2026-12-25 on commit db5bbf9 (extracted input stage and network, other cells schematic).

| limit | figure | where | reason |
|---|---|---|---|
| ugf_spread, the crossing's spread over the whole common-mode range, 25% or less (project's own, kept in the locked limits) | 116.5% at ff_hot, 72.7% at tt, 26.7% at ss_cold | every corner | In the last 50 mV before either rail the output device that sources the 20 kohm load runs in triode, so the Miller loop loses gain and the crossing falls. Over the tone's range, VDD/2 - 0.6 V to VDD/2 + 0.6 V, the spread is 15.1 to 22.5% (row ugf_spread_tone). Four attempts on the output device, its bias copy and the Miller capacitors are recorded, and the sign-off reads the row as out of reach. |

The stretch row gm_variation_stretch, which gates nothing, is also missed (16.38% against 10% at ss_hot). The summing stage aims at 75 mV of margin on M31 to M38 and reaches 56.2 mV at ss_cold (its row's limit is 50 mV). The worst of the 200 samples of the thd tone at ss_cold was aimed at 1.5 dB inside the -55 dBc limit and reaches 1.0 dB (-56.02 dBc); larger summing mirrors or a larger N pair reach the aim only with less phase margin at the crossing ss_rc_low, and the aim stands on the pending list with three recorded attempts. The planted fault that draws the P pair twice as long is caught by thd_margin but no longer by the model's THD row, so that entry stands on the pending list as a listed miss. The summing stage, the class-AB stage and the bias network are not drawn yet, so their rows of their own limits files are not run.

The release run `signoff run signoff/dorail.toml --release` ended SIGNOFF FAIL. Every row of the specification and every row of the project's own was met at the five corners except ugf_spread, which stands as out of reach with its four attempt records, and four of the five planted faults were caught. The release bars allow only such rows to stay open, and one open item has no out-of-reach record: the P-pair fault's entry at model_thd, a listed miss. `dorail` is not signed off. The configurations of the drawn input stage and the drawn network passed their release runs (SIGNOFF PASS) on the same commit.
