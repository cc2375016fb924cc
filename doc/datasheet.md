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

The table below gives every row of the sign-off configuration, the specification's and the project's own, with its least, typical and greatest value over the five corners. The values come from the run `signoff run signoff/dorail.toml --release` of 2026-12-25 on a clean clone of the design of the margin over mismatch, and the table is typed out from that run's `values.csv` by `tools/datasheet_table.py`. The last column says whether a figure comes from the model or from the transistors, where `dorail_input` is its netlist extracted from the layout and the other cells are their schematics. A row stated at one corner has that corner alone, and a stretch or reported row gates nothing. Offsets are the sigma of 30 fixed-seed mismatch samples at each corner, and thd_mismatch gives at each corner the worst of its 30 samples. The draws follow the order of the netlist, so a change that adds or moves devices draws other samples (`doc/failures.md`).

| row | condition | limit | min | typ (tt) | max | corners of min, max | unit | from |
|---|---|---|---|---|---|---|---|---|
| gm_variation | (max - min) / min of the input-stage gm over common mode 0.1 V to VDD - 0.1 V | 20 % or less | 11.63 | 11.63 | 16.66 | tt, ss_hot | % | extracted input stage |
| gm_variation_stretch | the same figure against the stretch limit | 10 % or less (stretch) | 11.63 | 11.63 | 16.66 | tt, ss_hot | % | extracted input stage |
| unity_gain_frequency | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 12 MHz or more | 13.65 | 19.32 | 27.98 | ss_hot, ff_cold | MHz | extracted input stage |
| phase_margin | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 55 deg or more | 68.87 | 72.44 | 74.73 | ff_cold, ss_hot | deg | extracted input stage |
| offset_sigma_low_cm | untrimmed input offset at common mode 0.1 V | 4 mV or less | 2.386 | 2.512 | 2.564 | ss_hot, ff_cold | mV | extracted input stage |
| offset_sigma_mid_cm | untrimmed input offset at common mode VDD/2 | 4 mV or less | 2.546 | 2.686 | 2.773 | ff_hot, ss_cold | mV | extracted input stage |
| offset_sigma_high_cm | untrimmed input offset at common mode VDD - 0.1 V | 4 mV or less | 3.277 | 3.604 | 3.656 | ff_hot, ss_cold | mV | extracted input stage |
| quiescent_current | all supply current with the bias reference, taken from a transient | 500 uA or less | 276.3 | 276.3 | 276.3 | tt, tt | uA | extracted input stage |
| rail_gap_stretch | follower output distance from the nearer rail at either end, 10 kohm load | 50 mV or less (stretch) | 5.105 | 6.52 | 8.245 | ff_cold, ss_hot | mV | extracted input stage |
| zener_loop_phase_margin | regulation loop of the zener at common mode VDD/2, where both pairs conduct | 45 deg or more | 69.42 | 69.85 | 72.8 | ff_cold, ss_cold | deg | extracted input stage |
| cutoff_typical | whole filter from a 1 kohm source into the ADC load | 475 to 525 kHz | 502.3 | 502.3 | 502.3 | tt, tt | kHz | extracted input stage |
| cutoff | whole filter from a 1 kohm source into the ADC load, untrimmed RC | 350 to 720 kHz | 382.2 | 502.3 | 672.9 | ss_hot, ff_cold | kHz | extracted input stage |
| thd | filter, 1.2 Vpp 20 kHz tone at VDD/2 from a 1 kohm source, nominal matching | -55 dBc or less | -72.68 | -66.55 | -61.65 | ff_hot, ss_cold | dBc | extracted input stage |
| step_overshoot | filter response to a 100 mV step at VDD/2; an ideal Butterworth gives 4.3% | 10 % or less | 5.302 | 5.482 | 5.554 | ss_cold, ff_hot | % | extracted input stage |
| startup_time | pd falling to the output within 10 mV of its final value, input held at VDD/2 | 20 us or less | 2.464 | 3.086 | 3.737 | ff_hot, ss_hot | us | extracted input stage |
| output_noise | filter output noise from .noise, 1 kHz to 500 kHz; reported, not bound | reported | 50.31 | 61.77 | 72.69 | ff_cold, ss_hot | uVrms | extracted input stage |
| model_thd_agreement | absolute difference of model and transistor THD for the thd tone | 3 dB or less | 0.2292 | 0.2292 | 0.2292 | tt, tt | dB | model against extracted input stage |
| ugf_spread | (max - min) / min of the unity-gain frequency over common mode 0.1 V to VDD - 0.1 V | 25 % or less | 26.6 | 77.93 | 123.1 | ss_cold, ff_hot | % | extracted input stage |
| power_down_recovery | pd falling after 5 us high at the thd tone's trough to the output within 10 mV of an undisturbed filter's | 20 us or less | 1.747 | 1.98 | 2.12 | ff_hot, ss_cold | us | extracted input stage |
| power_down_leakage | largest output current into a source holding it at 0.1 V, VDD/2 or VDD - 0.1 V with pd high; reported, not bound | reported | 0.01427 | 0.5835 | 486.7 | ss_cold, ff_hot | nA | extracted input stage |
| power_down_drift | floating output's faster mean drift, 5 to 15 us or 1 to 10 ms after pd rises from VDD/2; reported, not bound | reported | -0.05973 | -0.04602 | 18.45 | ff_cold, ff_hot | mV/us | extracted input stage |
| power_down_level | floating output 10 ms after pd rises from VDD/2; reported, not bound | reported | 0.8073 | 1.078 | 1.979 | ss_cold, ff_hot | V | extracted input stage |
| model_thd | model THD of the thd tone with all four terms, against the specification's THD limit | -55 dBc or less | -71.96 | -66.32 | -61.65 | ff_hot, ss_cold | dBc | model |
| model_thd_charge | model THD of the thd tone from the op-amp's input charge alone | reported | -71.68 | -65.92 | -61.75 | ff_hot, ss_cold | dBc | model |
| model_thd_loop | model THD of the thd tone from the loop gain over common mode alone | reported | -98.61 | -94.81 | -89.08 | ff_cold, ss_hot | dBc | model |
| model_thd_offset | model THD of the thd tone from the systematic offset over common mode alone | reported | -87.42 | -85.71 | -84.36 | ss_hot, ff_cold | dBc | model |
| model_thd_output | model THD of the thd tone from the output stage's static transfer alone | reported | -133.6 | -132.4 | -121.2 | ff_cold, ss_hot | dBc | model |
| model_thd_long | model THD of the thd tone over 128 periods with the op-amp and resistor noise | -55 dBc or less (stretch) | -71.83 | -66.35 | -61.68 | ff_hot, ss_cold | dBc | model |
| model_thd_mismatch_sigma | model, sigma of THD over 200 fixed-seed draws of pair and mirror offsets and the N/P gm split | reported | 1.962 | 3.051 | 4.63 | ss_cold, ff_hot | dB | model |
| model_thd_mismatch_worst | model, worst THD of the same 200 draws, against the specification's THD limit | -55 dBc or less | -54.52 | -52.63 | -51.25 | ss_hot, ss_cold | dBc | model |
| model_thd_0p4vpp | model THD of a 0.4 Vpp 20 kHz tone; the whole sweep is model_thd_amplitude.csv in the run folder | reported | -93.65 | -87.42 | -66.78 | ff_hot, ss_cold | dBc | model |
| model_thd_0p8vpp | model THD of a 0.8 Vpp 20 kHz tone | reported | -84.69 | -71.07 | -62.72 | ff_hot, ss_cold | dBc | model |
| model_thd_full_swing | model THD of a 20 kHz tone whose peaks stay 0.15 V inside the rails (model.full_swing_vpp) | reported | -70.53 | -64.3 | -61.44 | ff_hot, ss_cold | dBc | model |
| model_thd_5khz | model THD of a 1.2 Vpp 5 kHz tone; the whole sweep is model_thd_frequency.csv in the run folder | reported | -81.89 | -77.81 | -73.61 | ff_hot, ss_cold | dBc | model |
| model_thd_100khz | model THD of a 1.2 Vpp 100 kHz tone | reported | -58.11 | -52.41 | -48.13 | ff_hot, ss_cold | dBc | model |
| model_loop_gain_tone | model loop gain at 20 kHz from gm over common mode and the Miller capacitance, least over the tone's range | reported | 60.3 | 62.88 | 65.52 | ss_hot, ff_cold | dB | model |
| model_cutoff | model cutoff from the simulated network, input capacitance and follower | reported | 382.5 | 502.6 | 673.5 | ss_hot, ff_cold | kHz | model |
| model_output_noise | model output noise from 1 kHz to 500 kHz, from the .noise densities of op-amp and network | reported | 51.18 | 62.74 | 73.45 | ff_cold, ss_hot | uVrms | model |
| tail_stack | zener voltage plus both tail saturation voltages at common mode VDD/2 | 1.52 V or less | 1.433 |  | 1.433 | ss_cold, ss_cold | V | extracted input stage |
| pbias_ab | gate bias of the PMOS class-AB control device | 0.2 V or more | 0.2628 |  | 0.2628 | ss_cold, ss_cold | V | extracted input stage |
| floating_source_margin | least V_DS - V_DSsat of M41, M42 and its cascode M42C in the mirrors' input branches | 0.1 V or more | 0.1134 | 0.1269 | 0.1467 | ff_cold, ss_hot | V | extracted input stage |
| loop_gain_20k | least loop gain at 20 kHz over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 50 dB or more | 59.76 | 62.73 | 65.19 | ss_hot, ff_cold | dB | extracted input stage |
| ugf_spread_tone | (max - min) / min of the loop's crossing over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 25 % or less | 15.1 | 18.17 | 23.14 | ff_hot, ss_hot | % | extracted input stage |
| startup_final_error | follower output against its input at the end of the start-up run | 20 mV or less | 0.0283 | 0.0283 | 0.1615 | tt, ff_cold | mV | extracted input stage |
| startup_supply_return | final supply current against the operating point's after pd falls | 10 % or less | 7.458e-05 | 0.0001448 | 0.0001448 | ss_hot, tt | % | extracted input stage |
| power_down_current | supply and reference current with pd high; reported, not bound | reported | 0.0001098 | 0.03925 | 3.77 | ss_cold, ff_hot | uA | extracted input stage |
| zener_loop_margin_window | least phase margin of the zener loop over the common modes where its gain at 1 kHz exceeds 10 dB | 45 deg or more | 68.65 | 69.2 | 72.62 | ff_cold, ss_cold | deg | extracted input stage |
| zener_loop_window_mid | 1 when the zener loop's gain at 1 kHz exceeds 10 dB at common mode VDD/2, else 0 | 1 or more | 1 | 1 | 1 | tt, tt |  | extracted input stage |
| input_pair_margin | least V_DS - V_DSsat of M1 M2 over CM VDD/2 to VDD - 0.1 V and of M3 M4 over CM 0.1 V to VDD/2 | 0.05 V or more | 0.1395 | 0.3927 | 0.6227 | ff_hot, ss_cold | V | extracted input stage |
| summing_margin | least V_DS - V_DSsat of M31 to M38 over CM 0.1 V to VDD - 0.1 V | 0.05 V or more | 0.05627 | 0.0633 | 0.07052 | ss_cold, ss_hot | V | extracted input stage |
| thd_mismatch | the thd tone in each of 30 fixed-seed mismatch samples | -55 dBc or less | -59.92 | -57.78 | -56.68 | ff_hot, ss_cold | dBc | extracted input stage |
| thd_margin | the thd tone at nominal matching, 3 dB inside the specification's THD limit | -58 dBc or less | -72.68 | -66.55 | -61.65 | ff_hot, ss_cold | dBc | extracted input stage |
| psrr_1k | filter supply rejection at 1 kHz, input held at VDD/2 through 1 kohm, 2 pF ADC load | 60 dB or more | 76.07 | 79.05 | 79.05 | ss_cold, tt | dB | extracted input stage |
| psrr_100k | filter supply rejection at 100 kHz; reported, not bound | reported | 55.47 | 58.55 | 61.43 | ss_cold, ff_cold | dB | extracted input stage |
| psrr_1m | filter supply rejection at 1 MHz; reported, not bound | reported | 37.34 | 38.7 | 39.91 | ff_hot, ff_cold | dB | extracted input stage |

Every row meets its limit except ugf_spread, the project's own bound on the spread of the crossing over the whole common-mode range, and model_thd_mismatch_worst, the model's worst THD over 200 mismatch draws, which section 8 describes, and the stretch row gm_variation_stretch. The thd tone holds the specification's limit in each of 30 mismatch samples at every corner, by 1.7 dB at ss_cold.

## 5 Typical curves

The curves below are drawn by `tools/datasheet_plots.py` (`make plots`) from the run folders of the release run `signoff run signoff/dorail.toml --release` of 2026-12-25, with `dorail_input` extracted from its layout and the other cells schematic.

The input stage's transconductance over common mode, read from the AC currents at the four fold ports at 1 MHz, is shown below at the five corners. The small bumps lie where the zener takes over the tail current near each knee.

![gm over common mode](dorail_gm.png)

The follower's loop gain and phase at both ends of the common-mode range at tt, with the 2 pF and 20 kohm load, are shown below.

![loop gain at both common-mode ends](dorail_loop.png)

The output noise density of the filter from `.noise`, with the 1 kohm source, is shown below at the five corners.

![output noise density](dorail_noise.png)

The filter's rejection of its supply, from the psrr bench with the input held at VDD/2 through 1 kohm and the ADC's 2 pF at the output, is shown below at the five corners. The bias reference keeps its own quiet supply in the bench, as the radio's bias generator would. The rejection is 76.1 dB or more at 1 kHz, 55.5 dB or more at 100 kHz and 37.3 dB or more at 1 MHz. Above about 10 kHz the Miller loop's gain falls, so the rejection falls with it.

![supply rejection](dorail_psrr.png)

The THD spectrum of the thd tone at tt is shown below: the model's record of 128 periods with the op-amp's and resistors' noise, beside the harmonics of the 4-period transistor run that the model bench makes at tt. The model's figures come from its bench `model` in the same sign-off run.

![THD spectrum, model and transistors](dorail_thd_spectrum.png)

The model's THD against tone amplitude and frequency at tt, from the tables `model_thd_amplitude.csv` and `model_thd_frequency.csv` that the model bench writes, is given below.

| tone at 20 kHz, amplitude | 0.4 Vpp | 0.8 Vpp | 1.0 Vpp | 1.2 Vpp | 1.5 Vpp |
|---|---|---|---|---|---|
| THD, model, tt | -87.4 dBc | -71.1 dBc | -68.9 dBc | -66.3 dBc | -64.3 dBc |

| tone at 1.2 Vpp, frequency | 1 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz |
|---|---|---|---|---|---|---|---|
| THD, model, tt | -85.4 dBc | -77.8 dBc | -72.3 dBc | -66.3 dBc | -58.2 dBc | -52.4 dBc | -50.0 dBc |

The distortion is set by the op-amp's input charge, which changes most where one input pair hands over to the other, so it rises steeply once the tone reaches the knees near 0.55 V and 1.5 V (about 0.7 Vpp), and with frequency as the charging current grows.

## 6 Power-down

With `pd` high every branch of the op-amp is off: the reference path opens, gp is pulled to VDD, gn to VSS and the zener's output to the low tail, so the output floats. The figures below come from the benches startup, pd_output and pd_pulse in the release run, at the five corners.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| supply and reference current, pd high | 0.039 | 0.00011 | 0.082 | 0.0076 | 3.73 | uA |
| current drawn from ibias, pd high | 0.0028 | 0.0016 | 0.024 | 0.0020 | 0.26 | nA |
| largest output current into a source at 0.1 V, VDD/2 or VDD - 0.1 V | 0.58 | below 0.03 | 8.7 | below 0.03 | 487 | nA |
| floating output 10 ms after pd rises from VDD/2 | 1.08 | 0.81 | 1.60 | 0.99 | 1.98 | V |
| output step when pd rises | -4.9 | +3.8 | -2.7 | -5.7 | +52.2 | mV |
| recovery after a 5 us pd pulse in the 1.2 Vpp 20 kHz tone, to within 10 mV | 1.98 | 2.12 | 2.05 | 1.75 | 1.75 | us |
| largest output error in the wake-up spike | 301 | 211 | 211 | 391 | 391 | mV |
| start-up time from pd falling, input at VDD/2 | 3.09 | 3.69 | 3.74 | 2.54 | 2.46 | us |

The leakage at the cold corners is below what the simulator resolves (1 pA and 1e-12 S), so it is given as a bound. The ff_hot output step when pd rises is mostly the leakage drift of the first 2 us.

The output is high-impedance at 27 C and below. At 105 C the lvt output PMOS M39, whose gate is then at VDD, still leaks below threshold, so the output gives current to the line and, left alone, drifts up to VDD. A second filter that drives a shared line holds it with its low closed-loop output resistance. A held level must not be left to a powered-down dorail hot.

When `pd` falls, the output recovers within the wake-up time. Shortly after `pd` falls it spikes by up to 0.39 V (ff_cold and ff_hot); the larger network capacitors of the present design hold the output better than the first landing's, which spiked by up to 1.27 V. At tt the tail bias was seen to settle after gp and gn are released. The ADC must not sample during the wake-up time.

## 7 Input-stage layout

`dorail_input` is drawn by the Magic Tcl script `layout/dorail_input.tcl` with the kit's device generators. The N pair M1 M2 and the P pair M3 M4 are common-centroid rows with dummies at their ends, and the zener's replicas M15 M16 M22 sit in the rows of the pairs they copy. The tail source and sink are unit arrays of 16 units each, in which the replica units M24 M23 and the stabilising branch's unit M8 M7 are interleaved with the tail units and two spare units, so the replica fraction is set by a unit count. Guard rings surround the rows, and the zener's 1.6 pF capacitor sits beside them. The layout is shown below, drawn by `tools/layout_png.py`.

![dorail_input layout](dorail_input_layout.png)

The run `signoff run signoff/dorail_input.toml` gives the results below, on the netlist that Magic extracts from the layout (capacitance only).

| check | result |
|---|---|
| DRC, KLayout deck of the kit and Magic's rules | 0 errors |
| LVS, Netgen | match |
| area | 19442 um2 |
| input_gm_variation, the input stage alone, at most 20% | 11.73% (tt) to 16.67% (ss_hot) |
| planted layout fault (one drain contact of an M3 finger left out) | caught by LVS |

## 8 Limits still open

The limits below are not met by the present design. Each stands on the pending list of the sign-off configuration, with its figure from the release run of 2026-12-25 (extracted input stage, other cells schematic, model figures marked as such).

| limit | figure | where | reason |
|---|---|---|---|
| ugf_spread, the crossing's spread over the whole common-mode range, 25% or less (project's own, kept in the locked limits) | 123.1% at ff_hot, 77.9% at tt, 26.6% at ss_cold | every corner | In the last 50 mV before either rail the output device that sources the 20 kohm load runs in triode, so the Miller loop loses gain and the crossing falls. Over the tone's range, VDD/2 - 0.6 V to VDD/2 + 0.6 V, the spread is 15.1 to 23.1% (row ugf_spread_tone). Four attempts on the output device, its bias copy and the Miller capacitors are recorded, and the sign-off reads the row as out of reach. |
| model_thd_mismatch_worst, the worst model THD of the thd tone over 200 fixed-seed mismatch draws, -55 dBc or less (project's own) | -51.25 dBc at ss_cold, -52.63 dBc at tt, -54.52 dBc at ss_hot | every corner | Each draw's offset steps from that of one input pair to that of the other as the tone crosses the knees, and the network does not move that step. Three attempts (the network at a half and a third of its former impedance, and longer input pairs) are recorded. The thd tone on transistors holds -55 dBc in each of 30 samples at every corner. |

The stretch row gm_variation_stretch, which gates nothing, is also missed (16.66% against 10% at ss_hot). The summing stage aims at 75 mV of margin on M31 to M38 and reaches 56.3 mV at ss_cold (its row's limit is 50 mV). The planted fault that draws the P pair twice as long is caught by thd_margin but no longer by the model's THD row, so that entry stands on the pending list as a listed miss.

The release run `signoff run signoff/dorail.toml --release` of 2026-12-25 ended SIGNOFF FAIL. Every row of the specification was met at the five corners except ugf_spread, which stands as out of reach with its four attempt records. The release bars allow only such rows to stay open, and two open items have no out-of-reach record: the row model_thd_mismatch_worst and the P-pair fault's entry at model_thd. `dorail` is not signed off. The input stage's own configuration passed its release run (SIGNOFF PASS) on the design of 2026-12-25 before the margin over mismatch, which did not change `dorail_input`.
