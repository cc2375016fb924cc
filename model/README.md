# dorail model

The model in `dorail_model.py` predicts the distortion and noise of the dorail filter from parameters that ngspice measures at the corner of the run. It is numpy and scipy, and its command bench `model` in `signoff/dorail.toml` runs `model_bench.py`, which writes and runs the parameter decks, solves the model and prints its figures. At tt the same bench also simulates the thd tone on transistors and prints the difference, which the specification bounds at 3 dB.

## 1 Circuit equations

The Sallen-Key network is solved with the op-amp as a follower whose input is loaded by its own charge. With Ra the 1 kohm source plus R1, node x between R1 and R2 and node p the op-amp's + input, the equations are:

```
(vs - vx)/Ra + (vp - vx)/R2 + C1 d(vo - vx)/dt - Cx dvx/dt = 0
(vx - vp)/R2 = C2 dvp/dt + C3 d(vp - vo)/dt + dQ(vp)/dt
vp - vo      = C_M/gm(vp) dvo/dt + offset(vp) + output(vo)
```

C1 and C2 are the capacitors at the trim code of the run, with the switched units that are on. An off unit of C2 keeps one plate on inp and the other on out, so it forms C3, which the follower bootstraps and which matters only as far as the output lags the input. Q is the op-amp's input charge, gm the input stage's transconductance, C_M the Miller capacitance referred through the summing stage, offset the systematic offset over common mode and output the open-loop input that the output stage needs for each output voltage. The equations hold at every sample of a record of whole periods. The linear part is applied in the frequency domain and the four nonlinear terms at the samples, and the two are iterated until the output moves by less than 10 pV. THD is read from a coherent FFT over 9 harmonics, as the thd bench does.

The follower's loop gain at the tone is then T = 1/(1/A0 + j 2 pi f C_M/gm(vcm)), which `Opamp.loop_gain_at_tone` returns.

## 2 Parameters

Every parameter is simulated in the run folder of the bench at the corner of the run, with the input stage and the network extracted from their layouts and the other cells from their schematics. The table below lists the decks.

| deck | circuit | parameters |
|---|---|---|
| `model_network.sp` | `dorail_network` at the default trim code with every port at VDD/2, driven at inp, at out and at both together, 1 Hz and 1 MHz | R1 and R2 from inp at 1 Hz; C2 from inp with out driven alike, so that C3 carries nothing; C3 as the rest of the capacitance at inp with out held; C1 and Cx from node x with out driven; and the thermal noise at inp |
| `model_charge.sp` | the gm bench's circuit, every 25 mV of common mode from 0.1 V to VDD - 0.1 V | gm of each pair from the fold currents at 1 MHz, loop gain at 20 kHz, and the input capacitance at 20 kHz with both inputs driven together, integrated into Q |
| `model_follower.sp` | follower into the ADC's 2 pF, input ramped up and down over 2 ms each way | systematic error over common mode |
| `model_output.sp` | op-amp at common mode VDD/2 with a source between out and inn, ramped up and down | open-loop input over output voltage, and from its slope A0 |
| `model_noise.sp` | follower, `.noise` from 10 Hz to 10 MHz | op-amp input noise density |
| `model_thd.sp` (tt only) | the thd bench's deck | transistor THD of the same tone |

C_M is taken from the loop gain at VDD/2 as gm Im(1/T)/(2 pi f). The output term is the open-loop input less its value at VDD/2, and the offset term is the follower's error less the output term, so that the two add up to the follower's static error. The ramps replace dc sweeps because under the kit's compatibility mode every dc point starts again with gmin stepping. The mean of the rising and falling ramps cancels the lag of each.

## 3 Figures

The figures below come from the model bench in the release run `signoff run signoff/dorail.toml --release` of 2026-12-25 on commit 3f1913b, on the trimmed design at its default code 13, with R1 and R2 of four 6.9 kohm segments each and the N pair at W 21 um and L 2.1 um. All are from the model except the transistor THD, which is from the thd deck with the extracted input stage and network and the other cells schematic: at tt the model bench runs that deck itself, and at the other corners the figure comes from the thd bench of the same run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD of the thd tone, model | -64.72 dBc | -62.07 dBc | -70.06 dBc |
| THD of the thd tone, transistors | -65.11 dBc | -62.06 dBc | -70.52 dBc |
| model against transistors | 0.39 dB | 0.00 dB | 0.46 dB |
| input charge alone | -64.31 dBc | -62.08 dBc | -69.79 dBc |
| loop gain alone | -94.00 dBc | -93.67 dBc | -97.54 dBc |
| offset alone | -85.60 dBc | -86.89 dBc | -85.63 dBc |
| output stage alone | -132.3 dBc | -131.4 dBc | -130.4 dBc |
| THD over 128 periods with noise | -64.73 dBc | -62.10 dBc | -69.97 dBc |
| THD over mismatch, mean and sigma of 200 draws | -62.15 dBc, 2.77 dB | -60.01 dBc, 2.13 dB | -65.10 dBc, 4.03 dB |
| THD over mismatch, worst of 200 draws | -52.49 dBc | -51.12 dBc | -52.79 dBc |
| least loop gain at 20 kHz over the tone's range | 62.82 dB | 62.58 dB | 63.17 dB |
| cutoff at the default code | 499.6 kHz | 401.7 kHz | 629.2 kHz |
| output noise, 1 kHz to 500 kHz | 66.98 uVrms | 63.56 uVrms | 66.99 uVrms |

The draws over mismatch still take the offset sigmas of the design before the N pair was grown (section 4), so the three mismatch lines describe that op-amp's offsets on the present network and input charge.

At nominal matching the input charge sets the THD. Its capacitance peaks at the two knees where one pair hands over to the other (293 fF at 0.55 V and 367 fF at 1.5 V against 88 fF at VDD/2, tt, cin bench on commit 3f1913b), the tone reaches both, and the charge flows through R1 and R2, so this term scales with the network's impedance. Over mismatch the offset moves from that of one pair to that of the other across the same knees. That step does not depend on the network, and it sets the worst draws: with the impedance halved the nominal figure at tt fell by 6.2 dB while the worst of 200 draws moved by less than 0.1 dB (-52.16 dBc with the former network, from the parameters of its model run at tt, against -52.22 dBc, both with the offsets of the run before the floating source was cascoded). The row model_thd_mismatch_worst holds the worst draw to the specification's THD limit, which the specification states at nominal matching, and misses at every corner; it stands on the pending list with three recorded attempts.

The amplitude and frequency sweeps are written in each run folder as `model_thd_amplitude.csv` (0.1 Vpp up to the largest tone that stays 0.15 V inside the rails) and `model_thd_frequency.csv` (1 kHz to 200 kHz at 1.2 Vpp).

## 4 Mismatch and noise

Each mismatch draw sets an offset for each pair and for the summing mirrors and splits gm between the pairs by opposite shares. The offsets are sized so that the op-amp's offset sigma, weighted by each pair's share of gm, matches the offset rows of the run `signoff sim signoff/dorail.toml offset --corner tt --samples 30` on the design of the margin over mismatch (2.51, 2.69 and 3.60 mV at common mode 0.1 V, VDD/2 and VDD - 0.1 V, extracted input stage). These sigmas are typed into the model. The N pair has since grown to W 21 um and L 2.1 um, and the release run on commit 3f1913b reads 2.54, 2.12 and 2.50 mV at tt; the model has not been given them, because a typed split of three sigmas is ill-conditioned and is to give way to offset steps that the model bench takes from the kit's mismatch at the corner of its run, which are not built yet (pending row model_offset_sigmas). Split into terms with the gm shares of the release run's model at tt, that gives 2.93 mV for the N pair, 1.38 mV for the P pair and 2.10 mV for the mirrors. The split has a sigma of 5%, which is gm/Id of about 15 /V times the zener's offset of about 3 mV. The seed is fixed.

The output noise is the op-amp's input density and the thermal noise of Ra and R2, each through its own transfer from the network linearised at VDD/2 with the input capacitance counted in C2. The bench fails if the network's noise at inp is not within 10% of the thermal noise of its resistors. The long record adds the same sources as Gaussian phasors with a fixed seed.

## 5 Limits

The input charge is taken at 20 kHz and used as a quasi-static charge at every frequency of the sweep. The loop term is a single pole at the Miller capacitance, so the model says nothing above the unity-gain frequency. The op-amp's input stays within 0.1 V of the rails and its output within 0.05 V, and the model refuses a tone that leaves that range.
