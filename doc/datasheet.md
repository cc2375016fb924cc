# dorail datasheet

Rail-to-rail 500 kHz Butterworth low-pass filter for a SAR ADC input, SKY130

## 1 Description

dorail is a unity-gain Sallen-Key second-order low-pass filter with a Butterworth response and a cutoff of 500 kHz. It drives the I or Q input of the SAR ADC in the receive path of a low-power sub-GHz radio. Its op-amp has complementary lvt input pairs whose summed transconductance is held flat over the whole common-mode range by a regulated CMOS-inverter zener, so the unity-gain frequency, the filter shape and the distortion do not move as the signal swings from rail to rail. A folded summing stage with two cascoded mirrors and a floating current source drives a class-AB output stage with Miller compensation. A power-down pin turns every branch off, and the filter wakes up within a few microseconds.

The block diagram below shows the filter network around the op-amp.

```
 in --[R1]--x--[R2]--inp-->(+) dorail_opamp --+--> out --> ADC, 2 pF
            |          |   (-)<---------------+
          [C1]--out  [C2]--vss

 dorail_opamp   inp, inn --> dorail_input --> dorail_summing --> dorail_classab --> out
                ibias, pd --> dorail_bias --> bias of the three stages
```

R1 and R2 are res_high_po resistors, 1 um wide and 169 um and 172 um long, which an operating point of the network alone at tt puts at 111.5 kohm together (112.5 kohm with the 1 kohm source). C1 and C2 are cap_mim_m3_1 capacitors, 64.7 um and 44.2 um square. The network is not trimmed, so the cutoff follows the spread of the resistors and capacitors.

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

The table below gives every row of the sign-off configuration, the specification's and the project's own, with its least, typical and greatest value over the five corners. The values come from the run `signoff run signoff/dorail.toml --release` of 2026-12-25 on a clean clone, and the table is typed out from that run's `values.csv` by `tools/datasheet_table.py`. The last column says whether a figure comes from the model or from the transistors, where `dorail_input` is its netlist extracted from the layout and the other cells are their schematics. A row stated at one corner has that corner alone, and a stretch or reported row gates nothing. Offsets are the sigma of 30 fixed-seed mismatch samples at each corner; the draws follow the order of the netlist, and the redrawn schematics moved the sigma at tt and 0.1 V from 1.89 to 2.80 mV with the same devices (`doc/failures.md`).

| row | condition | limit | min | typ (tt) | max | corners of min, max | unit | from |
|---|---|---|---|---|---|---|---|---|
| gm_variation | (max - min) / min of the input-stage gm over common mode 0.1 V to VDD - 0.1 V | 20 % or less | 11.73 | 11.73 | 16.67 | tt, ss_hot | % | extracted input stage |
| gm_variation_stretch | the same figure against the stretch limit | 10 % or less (stretch) | 11.73 | 11.73 | 16.67 | tt, ss_hot | % | extracted input stage |
| unity_gain_frequency | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 12 MHz or more | 16.03 | 22.69 | 33.38 | ss_hot, ss_cold | MHz | extracted input stage |
| phase_margin | lowest over common mode 0.1 V to VDD - 0.1 V, 2 pF and 20 kohm load | 55 deg or more | 60.55 | 65.37 | 68.66 | ss_cold, ss_hot | deg | extracted input stage |
| offset_sigma_low_cm | untrimmed input offset at common mode 0.1 V | 4 mV or less | 2.638 | 2.804 | 2.842 | ss_hot, ff_cold | mV | extracted input stage |
| offset_sigma_mid_cm | untrimmed input offset at common mode VDD/2 | 4 mV or less | 2.42 | 2.543 | 2.577 | ff_hot, ss_cold | mV | extracted input stage |
| offset_sigma_high_cm | untrimmed input offset at common mode VDD - 0.1 V | 4 mV or less | 2.837 | 3.089 | 3.113 | ff_hot, ss_hot | mV | extracted input stage |
| quiescent_current | all supply current with the bias reference, taken from a transient | 500 uA or less | 276.2 | 276.2 | 276.2 | tt, tt | uA | extracted input stage |
| rail_gap_stretch | follower output distance from the nearer rail at either end, 10 kohm load | 50 mV or less (stretch) | 5.105 | 6.52 | 8.245 | ff_cold, ss_hot | mV | extracted input stage |
| zener_loop_phase_margin | regulation loop of the zener at common mode VDD/2, where both pairs conduct | 45 deg or more | 69.22 | 69.66 | 72.67 | ff_cold, ss_cold | deg | extracted input stage |
| cutoff_typical | whole filter from a 1 kohm source into the ADC load | 475 to 525 kHz | 498.2 | 498.2 | 498.2 | tt, tt | kHz | extracted input stage |
| cutoff | whole filter from a 1 kohm source into the ADC load, untrimmed RC | 350 to 720 kHz | 377.9 | 498.2 | 669.6 | ss_hot, ff_cold | kHz | extracted input stage |
| thd | filter, 1.2 Vpp 20 kHz tone at VDD/2 from a 1 kohm source, nominal matching | -55 dBc or less | -66.03 | -60.89 | -55.54 | ff_hot, ss_cold | dBc | extracted input stage |
| step_overshoot | filter response to a 100 mV step at VDD/2; an ideal Butterworth gives 4.3% | 10 % or less | 4.907 | 5.287 | 5.315 | ss_cold, ff_hot | % | extracted input stage |
| startup_time | pd falling to the output within 10 mV of its final value, input held at VDD/2 | 20 us or less | 2.163 | 2.953 | 3.629 | ff_hot, ss_hot | us | extracted input stage |
| output_noise | filter output noise from .noise, 1 kHz to 500 kHz; reported, not bound | reported | 64.3 | 79.65 | 94.29 | ff_cold, ss_hot | uVrms | extracted input stage |
| model_thd_agreement | absolute difference of model and transistor THD for the thd tone | 3 dB or less | 0.7218 | 0.7218 | 0.7218 | tt, tt | dB | model against extracted input stage |
| ugf_spread | (max - min) / min of the unity-gain frequency over common mode 0.1 V to VDD - 0.1 V | 25 % or less | 40.02 | 72.08 | 120.7 | ss_cold, ff_hot | % | extracted input stage |
| power_down_recovery | pd falling after 5 us high at the thd tone's trough to the output within 10 mV of an undisturbed filter's | 20 us or less | 1.636 | 1.976 | 2.315 | ff_hot, ss_hot | us | extracted input stage |
| power_down_leakage | largest output current into a source holding it at 0.1 V, VDD/2 or VDD - 0.1 V with pd high; reported, not bound | reported | 0.01431 | 0.5835 | 486.7 | ss_cold, ff_hot | nA | extracted input stage |
| power_down_drift | floating output's faster mean drift, 5 to 15 us or 1 to 10 ms after pd rises from VDD/2; reported, not bound | reported | -0.09732 | -0.07196 | 30.05 | ff_cold, ff_hot | mV/us | extracted input stage |
| power_down_level | floating output 10 ms after pd rises from VDD/2; reported, not bound | reported | 0.7734 | 1.177 | 1.979 | ss_cold, ff_hot | V | extracted input stage |
| model_thd | model THD of the thd tone with all four terms, against the specification's THD limit | -55 dBc or less | -65.7 | -60.17 | -55.68 | ff_hot, ss_cold | dBc | model |
| model_thd_charge | model THD of the thd tone from the op-amp's input charge alone | reported | -65.65 | -59.91 | -55.73 | ff_hot, ss_cold | dBc | model |
| model_thd_loop | model THD of the thd tone from the loop gain over common mode alone | reported | -99.92 | -96.06 | -90.28 | ff_cold, ss_hot | dBc | model |
| model_thd_offset | model THD of the thd tone from the systematic offset over common mode alone | reported | -79.65 | -78.78 | -77.32 | ff_hot, ss_cold | dBc | model |
| model_thd_output | model THD of the thd tone from the output stage's static transfer alone | reported | -133.1 | -132.8 | -122.4 | ff_cold, ss_hot | dBc | model |
| model_thd_long | model THD of the thd tone over 128 periods with the op-amp and resistor noise | -55 dBc or less (stretch) | -65.63 | -60.19 | -55.7 | ff_hot, ss_cold | dBc | model |
| model_thd_mismatch_sigma | model, sigma of THD over 200 fixed-seed draws of pair and mirror offsets and the N/P gm split | reported | 0.7319 | 1.384 | 2.556 | ss_cold, ff_hot | dB | model |
| model_thd_mismatch_worst | model, worst THD of the same 200 draws, against the specification's THD limit | -55 dBc or less (stretch) | -53.63 | -53.4 | -50.78 | ff_hot, ss_cold | dBc | model |
| model_thd_0p4vpp | model THD of a 0.4 Vpp 20 kHz tone; the whole sweep is model_thd_amplitude.csv in the run folder | reported | -88.25 | -81.84 | -60.69 | ff_hot, ss_cold | dBc | model |
| model_thd_0p8vpp | model THD of a 0.8 Vpp 20 kHz tone | reported | -78.86 | -64.85 | -56.83 | ff_hot, ss_cold | dBc | model |
| model_thd_full_swing | model THD of a 20 kHz tone whose peaks stay 0.15 V inside the rails (model.full_swing_vpp) | reported | -64.46 | -58.23 | -55.47 | ff_hot, ss_cold | dBc | model |
| model_thd_5khz | model THD of a 1.2 Vpp 5 kHz tone; the whole sweep is model_thd_frequency.csv in the run folder | reported | -75.87 | -71.55 | -67.46 | ff_hot, ss_cold | dBc | model |
| model_thd_100khz | model THD of a 1.2 Vpp 100 kHz tone | reported | -51.93 | -46.4 | -42.3 | ff_hot, ss_cold | dBc | model |
| model_loop_gain_tone | model loop gain at 20 kHz from gm over common mode and the Miller capacitance, least over the tone's range | reported | 61.61 | 64.19 | 66.86 | ss_hot, ff_cold | dB | model |
| model_cutoff | model cutoff from the simulated network, input capacitance and follower | reported | 377.9 | 498 | 669.3 | ss_hot, ff_cold | kHz | model |
| model_output_noise | model output noise from 1 kHz to 500 kHz, from the .noise densities of op-amp and network | reported | 65.39 | 80.87 | 95.22 | ff_cold, ss_hot | uVrms | model |
| tail_stack | zener voltage plus both tail saturation voltages at common mode VDD/2 | 1.52 V or less | 1.433 |  | 1.433 | ss_cold, ss_cold | V | extracted input stage |
| pbias_ab | gate bias of the PMOS class-AB control device | 0.2 V or more | 0.2628 |  | 0.2628 | ss_cold, ss_cold | V | extracted input stage |
| floating_source_margin | least V_DS - V_DSsat of M41 and M42 in the mirrors' input branch | 0.1 V or more | 0.3699 | 0.6513 | 0.9511 | ss_cold, ff_hot | V | extracted input stage |
| loop_gain_20k | least loop gain at 20 kHz over common mode VDD/2 - 0.6 V to VDD/2 + 0.6 V, the tone's range | 50 dB or more | 61.12 | 64.02 | 66.46 | ss_hot, ff_cold | dB | extracted input stage |
| startup_final_error | follower output against its input at the end of the start-up run | 20 mV or less | 0.3634 | 0.5312 | 1.958 | ff_cold, ff_hot | mV | extracted input stage |
| startup_supply_return | final supply current against the operating point's after pd falls | 10 % or less | 4.226e-05 | 7.241e-05 | 0.0001249 | ss_cold, ff_hot | % | extracted input stage |
| power_down_current | supply and reference current with pd high; reported, not bound | reported | 0.0001097 | 0.03914 | 3.732 | ss_cold, ff_hot | uA | extracted input stage |
| zener_loop_margin_window | least phase margin of the zener loop over the common modes where its gain at 1 kHz exceeds 10 dB | 45 deg or more | 68.18 | 68.77 | 72.35 | ff_cold, ss_cold | deg | extracted input stage |
| zener_loop_window_mid | 1 when the zener loop's gain at 1 kHz exceeds 10 dB at common mode VDD/2, else 0 | 1 or more | 1 | 1 | 1 | tt, tt |  | extracted input stage |
| input_pair_margin | least V_DS - V_DSsat of M1 M2 over CM VDD/2 to VDD - 0.1 V and of M3 M4 over CM 0.1 V to VDD/2 | 0.05 V or more | 0.1376 | 0.3921 | 0.5895 | ff_hot, ss_cold | V | extracted input stage |
| summing_margin | least V_DS - V_DSsat of M31 to M38 over CM 0.1 V to VDD - 0.1 V | 0.05 V or more | 0.05653 | 0.06276 | 0.06984 | ff_cold, ss_hot | V | extracted input stage |

Every row meets its limit except ugf_spread, the project's own bound on the spread of the crossing over common mode, which section 8 describes, and the stretch rows gm_variation_stretch and model_thd_mismatch_worst.

## 5 Typical curves

The curves below are drawn by `tools/datasheet_plots.py` (`make plots`) from the run folders of `signoff run signoff/dorail.toml`, with `dorail_input` extracted from its layout and the other cells schematic.

The input stage's transconductance over common mode, read from the AC currents at the four fold ports at 1 MHz, is shown below at the five corners. The small bumps lie where the zener takes over the tail current near each knee.

![gm over common mode](dorail_gm.png)

The follower's loop gain and phase at both ends of the common-mode range at tt, with the 2 pF and 20 kohm load, are shown below.

![loop gain at both common-mode ends](dorail_loop.png)

The output noise density of the filter from `.noise`, with the 1 kohm source, is shown below at the five corners.

![output noise density](dorail_noise.png)

The THD spectrum of the thd tone at tt is shown below: the model's record of 128 periods with the op-amp's and resistors' noise, beside the harmonics of the 4-period transistor run that the model bench makes at tt. The model's figures come from its bench `model` in the same sign-off run.

![THD spectrum, model and transistors](dorail_thd_spectrum.png)

The model's THD against tone amplitude and frequency at tt, from the tables `model_thd_amplitude.csv` and `model_thd_frequency.csv` that the model bench writes, is given below.

| tone at 20 kHz, amplitude | 0.4 Vpp | 0.8 Vpp | 1.0 Vpp | 1.2 Vpp | 1.5 Vpp |
|---|---|---|---|---|---|
| THD, model, tt | -81.8 dBc | -64.8 dBc | -62.8 dBc | -60.2 dBc | -58.2 dBc |

| tone at 1.2 Vpp, frequency | 1 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz |
|---|---|---|---|---|---|---|---|
| THD, model, tt | -78.6 dBc | -71.6 dBc | -66.1 dBc | -60.2 dBc | -52.1 dBc | -46.4 dBc | -44.1 dBc |

The distortion is set by the op-amp's input charge, which changes most where one input pair hands over to the other, so it rises steeply once the tone reaches the knees near 0.55 V and 1.5 V (about 0.7 Vpp), and with frequency as the charging current grows.

## 6 Power-down

With `pd` high every branch of the op-amp is off: the reference path opens, gp is pulled to VDD, gn to VSS and the zener's output to the low tail, so the output floats. The figures below come from the benches startup, pd_output and pd_pulse in the sign-off run, at the five corners.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| supply and reference current, pd high | 0.039 | 0.00011 | 0.082 | 0.0076 | 3.73 | uA |
| current drawn from ibias, pd high | 0.0028 | 0.0016 | 0.024 | 0.0020 | 0.26 | nA |
| largest output current into a source at 0.1 V, VDD/2 or VDD - 0.1 V | 0.58 | below 0.03 | 8.7 | below 0.03 | 487 | nA |
| floating output 10 ms after pd rises from VDD/2 | 1.18 | 0.77 | 1.60 | 0.96 | 1.98 | V |
| output step when pd rises | -27.6 | -27.9 | -27.4 | -27.9 | +55.3 | mV |
| recovery after a 5 us pd pulse in the 1.2 Vpp 20 kHz tone, to within 10 mV | 1.98 | 2.26 | 2.32 | 1.70 | 1.64 | us |
| largest output error in the wake-up spike | 1071 | 822 | 842 | 1221 | 1274 | mV |
| start-up time from pd falling, input at VDD/2 | 2.95 | 3.54 | 3.63 | 2.39 | 2.16 | us |

The leakage at the cold corners is below what the simulator resolves (1 pA and 1e-12 S), so it is given as a bound. The ff_hot output step when pd rises is mostly the leakage drift of the first 2 us.

The output is high-impedance at 27 C and below. At 105 C the lvt output PMOS M39, whose gate is then at VDD, still leaks below threshold, so the output gives current to the line and, left alone, drifts up to VDD. A second filter that drives a shared line holds it with its low closed-loop output resistance. A held level must not be left to a powered-down dorail hot.

When `pd` falls, the output recovers within the wake-up time. About 0.5 us after `pd` falls it spikes by up to 1.27 V for about 50 ns. At tt the tail bias was seen to settle after gp and gn are released. The ADC must not sample during the wake-up time.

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

The limits below are not met by the present design. Each stands on the pending list of the sign-off configuration with its figure.

| limit | figure | where | reason |
|---|---|---|---|
| ugf_spread, the crossing's spread over common mode, 25% or less (project's own) | 120.7% at ff_hot, 72.1% at tt, 40.0% at ss_cold | every corner | In the last 50 mV before either rail the output device that sources the 20 kohm load runs in triode, so the Miller loop loses gain and the crossing falls. Between 0.3 V and VDD - 0.15 V the crossing at tt stays within 30.7 to 37.9 MHz. Four attempts on the output device, its bias copy and the Miller capacitors are recorded in the design failures. |
| phase_margin, 55 deg or more, at the crossing of slow devices, 1.62 V, -40 C with low resistors and capacitors | 53.34 deg at common mode 1.4 V | outside the five corners, run by `make crossings` | The crossing stays at 38.2 MHz or more over common mode there. A longer nulling resistor did not move the margin. |
| summing_margin, 50 mV or more (project's own), at the crossing of fs devices, 1.8 V, 105 C | 12.7 mV on the cascode M34 at common mode 0.1 V | outside the five corners | The output device M39 runs at its least current with the output near VSS, so gp rises toward the cascode's source. |

Two stretch rows, which gate nothing, are also missed: gm_variation_stretch (16.67% against 10% at ss_hot) and model_thd_mismatch_worst, the worst model THD over 200 mismatch draws (-50.78 dBc against -55 dBc at ss_cold). The specification's THD limit holds at nominal matching.

The release run `signoff run --release` of 2026-12-25 passed `signoff/dorail_input.toml` (SIGNOFF PASS) and ended `signoff/dorail.toml` SIGNOFF OPEN: every row but ugf_spread was met, ugf_spread stands as out of reach with its four attempt records, and both planted faults of the filter were caught. `dorail` is not signed off while a row is pending.
