# dorail model

The model in `dorail_model.py` predicts the distortion and noise of the dorail filter from parameters that ngspice measures at the corner of the run. It is numpy and scipy, and its command bench `model` in `signoff/dorail.toml` runs `model_bench.py`, which writes and runs the parameter decks, solves the model and prints its figures. At tt the same bench also simulates the thd tone on transistors and prints the difference, which the specification bounds at 3 dB.

## 1 Circuit equations

The Sallen-Key network is solved with the op-amp as a follower whose input is loaded by its own charge. With Ra the 1 kohm source plus R1, node x between R1 and R2 and node p the op-amp's + input, the equations are:

```
(vs - vx)/Ra + (vp - vx)/R2 + C1 d(vo - vx)/dt - Cx dvx/dt = 0
(vx - vp)/R2 = C2 dvp/dt + dQ(vp)/dt
vp - vo      = C_M/gm(vp) dvo/dt + offset(vp) + output(vo)
```

Q is the op-amp's input charge, gm the input stage's transconductance, C_M the Miller capacitance referred through the summing stage, offset the systematic offset over common mode and output the open-loop input that the output stage needs for each output voltage. The equations hold at every sample of a record of whole periods. The linear part is applied in the frequency domain and the four nonlinear terms at the samples, and the two are iterated until the output moves by less than 10 pV. THD is read from a coherent FFT over 9 harmonics, as the thd bench does.

The follower's loop gain at the tone is then T = 1/(1/A0 + j 2 pi f C_M/gm(vcm)), which `Opamp.loop_gain_at_tone` returns.

## 2 Parameters

Every parameter is simulated in the run folder of the bench at the corner of the run, with the input stage extracted from its layout and the other cells from their schematics. The table below lists the decks.

| deck | circuit | parameters |
|---|---|---|
| `model_network.sp` | `dorail_network` driven at inp and at out, 1 Hz and 1 MHz | R1, R2, C1, C2 with the input-end poly parasitic, Cx, and the thermal noise at inp |
| `model_charge.sp` | the gm bench's circuit, every 25 mV of common mode from 0.1 V to VDD - 0.1 V | gm of each pair from the fold currents at 1 MHz, loop gain at 20 kHz, and the input capacitance at 20 kHz with both inputs driven together, integrated into Q |
| `model_follower.sp` | follower into the ADC's 2 pF, input ramped up and down over 2 ms each way | systematic error over common mode |
| `model_output.sp` | op-amp at common mode VDD/2 with a source between out and inn, ramped up and down | open-loop input over output voltage, and from its slope A0 |
| `model_noise.sp` | follower, `.noise` from 10 Hz to 10 MHz | op-amp input noise density |
| `model_thd.sp` (tt only) | the thd bench's deck | transistor THD of the same tone |

C_M is taken from the loop gain at VDD/2 as gm Im(1/T)/(2 pi f). The output term is the open-loop input less its value at VDD/2, and the offset term is the follower's error less the output term, so that the two add up to the follower's static error. The ramps replace dc sweeps because under the kit's compatibility mode every dc point starts again with gmin stepping. The mean of the rising and falling ramps cancels the lag of each.

## 3 Figures

The figures below come from the runs `signoff sim signoff/dorail.toml model --corner tt`, `--corner ss_cold` and `--corner ff_hot` on the present design, with the network at 28.1 kohm per resistor (the 1 kohm source counted in R1). All are from the model except the transistor THD, which is from the thd deck with the extracted input stage: at tt the model bench runs that deck itself, and at the other corners the figure comes from `signoff sim signoff/dorail.toml thd --corner CORNER`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD of the thd tone, model | -66.34 dBc | -61.60 dBc | -71.41 dBc |
| THD of the thd tone, transistors | -67.40 dBc | -61.17 dBc | -71.86 dBc |
| model against transistors | 1.06 dB | 0.43 dB | 0.45 dB |
| input charge alone | -65.92 dBc | -61.75 dBc | -71.66 dBc |
| loop gain alone | -96.06 dBc | -94.68 dBc | -99.44 dBc |
| offset alone | -78.78 dBc | -77.33 dBc | -79.64 dBc |
| output stage alone | -132.8 dBc | -132.3 dBc | -130.1 dBc |
| THD over 128 periods with noise | -66.36 dBc | -61.64 dBc | -71.27 dBc |
| THD over mismatch, mean and sigma of 200 draws | -63.24 dBc, 2.85 dB | -59.90 dBc, 1.87 dB | -65.88 dBc, 4.26 dB |
| THD over mismatch, worst of 200 draws | -52.22 dBc | -50.90 dBc | -52.56 dBc |
| least loop gain at 20 kHz over the tone's range | 64.19 dB | 63.82 dB | 64.51 dB |
| cutoff | 502.7 kHz | 411.5 kHz | 625.5 kHz |
| output noise, 1 kHz to 500 kHz | 77.55 uVrms | 72.30 uVrms | 79.29 uVrms |

At nominal matching the input charge sets the THD. Its capacitance peaks at the two knees where one pair hands over to the other (233 fF at 0.55 V and 336 fF at 1.5 V against 58 fF at VDD/2, tt), the tone reaches both, and the charge flows through R1 and R2, so this term scales with the network's impedance. Over mismatch the offset moves from that of one pair to that of the other across the same knees. That step does not depend on the network, and it sets the worst draws: with the impedance halved the nominal figure at tt fell by 6.2 dB while the worst of 200 draws moved by less than 0.1 dB (-52.16 dBc with the former network, from the parameters of its model run at tt and the offsets above). Four of the 200 draws at ss_cold and three at tt exceed the specification's THD limit, which holds at nominal matching.

The amplitude and frequency sweeps are written in each run folder as `model_thd_amplitude.csv` (0.1 Vpp up to the largest tone that stays 0.15 V inside the rails) and `model_thd_frequency.csv` (1 kHz to 200 kHz at 1.2 Vpp).

## 4 Mismatch and noise

Each mismatch draw sets an offset for each pair and for the summing mirrors and splits gm between the pairs by opposite shares. The offsets are sized so that the op-amp's offset sigma, weighted by each pair's share of gm, matches the offset rows of the run `signoff sim signoff/dorail.toml offset --corner tt --samples 30` (2.80, 2.54 and 3.09 mV at common mode 0.1 V, VDD/2 and VDD - 0.1 V, extracted input stage). Split into terms, that gives 2.35 mV for the N pair, 1.95 mV for the P pair and 2.01 mV for the mirrors. The split has a sigma of 5%, which is gm/Id of about 15 /V times the zener's offset of about 3 mV. The seed is fixed.

The output noise is the op-amp's input density and the thermal noise of Ra and R2, each through its own transfer from the network linearised at VDD/2 with the input capacitance counted in C2. The bench fails if the network's noise at inp is not within 10% of the thermal noise of its resistors. The long record adds the same sources as Gaussian phasors with a fixed seed.

## 5 Limits

The input charge is taken at 20 kHz and used as a quasi-static charge at every frequency of the sweep. The loop term is a single pole at the Miller capacitance, so the model says nothing above the unity-gain frequency. The op-amp's input stays within 0.1 V of the rails and its output within 0.05 V, and the model refuses a tone that leaves that range.
