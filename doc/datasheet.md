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

TABLE_INTRO

ELECTRICAL_TABLE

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

MODEL_SWEEPS

## 6 Power-down

With `pd` high every branch of the op-amp is off: the reference path opens, gp is pulled to VDD, gn to VSS and the zener's output to the low tail, so the output floats. The figures below come from the benches startup, pd_output and pd_pulse in the sign-off run, at the five corners.

POWER_TABLE

The output is high-impedance at 27 C and below. At 105 C the lvt output PMOS M39, whose gate is then at VDD, still leaks below threshold, so the output gives current to the line and, left alone, drifts up to VDD. A second filter that drives a shared line holds it with its low closed-loop output resistance. A held level must not be left to a powered-down dorail hot.

When `pd` falls, the output recovers within the wake-up time. About 0.5 us after `pd` falls it spikes by up to 1.3 V for about 50 ns, because the tail bias settles after gp and gn are released, so the ADC must not sample during the wake-up time.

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

OPEN_LIMITS
