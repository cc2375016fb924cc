# dorail model

The model in `dorail_model.py` predicts the distortion and noise of the dorail filter from parameters that ngspice measures at the corner of the run. It is numpy and scipy, and its command bench `model` in `signoff/dorail.toml` runs `model_bench.py`, which writes and runs the parameter decks, solves the model and prints its figures. At tt the same bench also simulates the thd tone on transistors and prints the difference, which the specification bounds at 3 dB.

## 1 Circuit equations

The Sallen-Key network is solved with the op-amp as a follower whose input is loaded by its own charge. With Ra the 1 kohm source plus R1, node x between R1 and R2 and node p the op-amp's + input, the equations are:

```
(vs - vx)/Ra + (vp - vx)/R2 + C1 d(vo - vx)/dt - Cx dvx/dt = 0
(vx - vp)/R2 = C2 dvp/dt + C3 d(vp - vo)/dt + dQ(vp)/dt
vp - vo      = C_M/gm(vp) dvo/dt + offset(vp) + output(vo)
```

C1 and C2 are the capacitors at the trim code of the run, with the switched units that are on. An off unit of C2 keeps one plate on inp and the other on out, so it forms C3, which the follower bootstraps and which matters only as far as the output lags the input. Q is the op-amp's input charge, gm the input stage's transconductance, C_M the Miller capacitance referred through the summing stage, offset the offset over common mode (section 4) and output the open-loop input that the output stage needs for each output voltage. The equations hold at every sample of a record of whole periods. The linear part is applied in the frequency domain and the four nonlinear terms at the samples, and the two are iterated until the output moves by less than 10 pV. THD is read from a coherent FFT over 9 harmonics, as the thd bench does.

The follower's loop gain at the tone is then T = 1/(1/A0 + j 2 pi f C_M/gm(vcm)), which `Opamp.loop_gain_at_tone` returns.

## 2 Parameters

Every parameter is simulated in the run folder of the bench at the corner of the run, with every leaf cell extracted from its layout. The one exception is the operating point of the matched devices, which `model_devices.sp` reads by instance name on the schematic netlists in `build/`; Magic extracts capacitance only, so the extracted cells hold the same operating point. The table below lists the decks.

| deck | circuit | parameters |
|---|---|---|
| `model_network.sp` | `dorail_network` at the default trim code with every port at VDD/2, driven at inp, at out and at both together, 1 Hz and 1 MHz | R1 and R2 from inp at 1 Hz; C2 from inp with out driven alike, so that C3 carries nothing; C3 as the rest of the capacitance at inp with out held; C1 and Cx from node x with out driven; and the thermal noise at inp |
| `model_charge.sp` | the gm bench's circuit, every 25 mV of common mode from 0.1 V to VDD - 0.1 V | gm of each pair from the fold currents at 1 MHz, loop gain at 20 kHz, and the input capacitance at 20 kHz with both inputs driven together, integrated into Q |
| `model_follower.sp` | follower into the ADC's 2 pF, input ramped up and down over 2 ms each way | systematic error over common mode |
| `model_output.sp` | op-amp at common mode VDD/2 with a source between out and inn, ramped up and down | open-loop input over output voltage, and from its slope A0 |
| `model_noise.sp` | follower, `.noise` from 10 Hz to 10 MHz | op-amp input noise density |
| `model_thd.sp` (tt only) | the thd bench's deck | transistor THD of the same tone |
| `model_devices.sp` | the follower of `model_follower.sp`, built from the schematic netlists | drain current, gm and V_BS over common mode of the N pair's M1, the P pair's M3, the bottom mirror's M36 and the top mirror's M32 |
| `model_copies.sp` | 300 diode-connected copies of each of those four devices, with their sizes from the schematic netlists and the kit's mismatch switched on, each fed its device's current with its V_BS | each matched pair's gate-referred step |

C_M is taken from the loop gain at VDD/2 as gm Im(1/T)/(2 pi f). The output term is the open-loop input less its value at VDD/2, and the offset term is the follower's error less the output term, so that the two add up to the follower's static error. The ramps replace dc sweeps because under the kit's compatibility mode every dc point starts again with gmin stepping. The mean of the rising and falling ramps cancels the lag of each.

## 3 Figures

The figures below come from the model bench in the release run `signoff run signoff/dorail.toml --release` of 2026-12-25 on a clean clone of commit db5bbf9, on the trimmed design at its default code 13, with the N pair at W 21 um and L 2.1 um and the bottom summing mirror at W 136 um and L 0.7 um. All are from the model except the transistor THD, which is from the thd deck with the extracted input stage and network and the other cells schematic: at tt the model bench runs that deck itself, and at the other corners the figure comes from the thd bench of the same run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD of the thd tone, model | -64.70 dBc | -62.07 dBc | -70.05 dBc |
| THD of the thd tone, transistors | -65.17 dBc | -62.05 dBc | -70.65 dBc |
| model against transistors | 0.47 dB | 0.02 dB | 0.60 dB |
| input charge alone | -64.31 dBc | -62.08 dBc | -69.79 dBc |
| loop gain alone | -94.03 dBc | -93.71 dBc | -97.58 dBc |
| offset alone | -86.29 dBc | -87.58 dBc | -86.47 dBc |
| output stage alone | -133.5 dBc | -132.4 dBc | -131.4 dBc |
| THD over 128 periods with noise | -64.72 dBc | -62.10 dBc | -69.97 dBc |
| step of the N pair, M1 M2 | 1.196 mV | 1.195 mV | 1.195 mV |
| step of the P pair, M3 M4 | 1.194 mV | 1.213 mV | 1.174 mV |
| step of the bottom mirror, M35 M36 | 0.479 mV | 0.479 mV | 0.480 mV |
| step of the top mirror, M31 M32 | 0.880 mV | 0.880 mV | 0.879 mV |
| N/P gm split, sigma | 1.55% | 1.81% | 1.69% |
| THD over mismatch, mean and sigma of 200 draws | -63.14 dBc, 1.95 dB | -60.88 dBc, 1.44 dB | -67.35 dBc, 2.72 dB |
| THD over mismatch, worst of 200 draws | -55.64 dBc | -55.27 dBc | -58.44 dBc |
| least loop gain at 20 kHz over the tone's range | 62.86 dB | 62.61 dB | 63.21 dB |
| cutoff at the default code | 499.6 kHz | 401.7 kHz | 629.2 kHz |
| output noise, 1 kHz to 500 kHz | 60.85 uVrms | 56.86 uVrms | 61.54 uVrms |

At nominal matching the input charge sets the THD. Its capacitance peaks at the two knees where one pair hands over to the other (293 fF at 0.55 V and 367 fF at 1.5 V against 88 fF at VDD/2, tt, cin bench on commit 3f1913b, whose input stage is the present one), the tone reaches both, and the charge flows through R1 and R2, so this term scales with the network's impedance. Over mismatch the offset moves from one pair's to the other's across the same knees, and each mirror's share grows with its current, so the worst draws are set by that step (section 4). The row model_thd_mismatch_worst holds the worst draw to the specification's THD limit at every corner and is met, by 0.27 dB at ss_cold.

The amplitude and frequency sweeps are written in each run folder as `model_thd_amplitude.csv` (0.1 Vpp up to the largest tone that stays 0.15 V inside the rails) and `model_thd_frequency.csv` (1 kHz to 200 kHz at 1.2 Vpp).

## 4 Mismatch and noise

Four matched pairs of devices move the offset over common mode: the N pair M1 M2, the P pair M3 M4, the bottom mirror M35 M36 and the top mirror M31 M32. The model bench reads their sizes from the schematic netlists, finds each device's operating point over common mode (`model_devices.sp`) and feeds 300 diode-connected copies of it, with the kit's mismatch switched on, the device's drain current and V_BS (`model_copies.sp`). The pairs' copies take the operating point at the end of the tone's range where each pair carries the tone alone, VDD/2 + 0.6 V for the N pair and VDD/2 - 0.6 V for the P pair, and the mirrors' copies that at VDD/2. The sigma of the copies' gate voltages times sqrt(2) is the pair's gate-referred step, with every mismatch term of the kit in it (threshold, oxide thickness through the body effect, mobility), at the corner of the run. Nothing is typed and nothing is subtracted.

Each draw gives every matched pair a step from its own sigma, and the offset over common mode is

```
offset(v) = systematic(v) + (gm_N(v) dV_N + gm_P(v) dV_P + gm_35(v) dV_35 + gm_31(v) dV_31) / (gm_N(v) + gm_P(v))
```

with gm_N and gm_P the pairs' gm from the fold currents, and gm_35 and gm_31 the gm of the mirrors' output-side devices M36 and M32 over common mode. A mirror's step is a current error of gm times the step at the output of the fold, referred through the input gm like any other. Each mirror carries its floating source's 20 uA plus the fold current of the pair that feeds it, so its current, and its share, changes by a factor of two to two and a half over the tone's range: at ss_cold the bottom mirror's share falls from 1.19 mV at VDD/2 - 0.6 V to 0.55 mV at VDD/2 + 0.6 V and the top mirror's rises from 0.80 to 1.95 mV. Across the tone's range the offset therefore steps with a sigma of 2.15 mV at ss_cold, of which the N pair gives 1.20 mV, the P pair 1.21 mV, the bottom mirror 0.64 mV and the top mirror 1.15 mV. The zener's replicas M15 and M16 are single copies of an N and a P input device, so their mismatch moves the zener voltage and splits gm between the pairs by gm/Id of the N device times the replicas' step, opposite for the two pairs. The draws take a fixed seed.

The model's THD over mismatch is set beside the transistors' below at ss_cold, the corner where the tail is widest, for three sizings of the summing mirrors. The transistor figures are the 200 fixed-seed samples of the thd tone and the model's are its 200 draws. The released sizing comes from the release run on commit db5bbf9 (the row thd_mismatch_tail and the model bench), the sizing with both mirrors at twice their area from the release run on commit 9a42244, and the sizing before from the runs `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 200` and `signoff sim signoff/dorail.toml model --corner ss_cold` on commit a19894b with the model of commit 38a3843. The last two lines come from the run of `.ci/run` on a clean clone of commit d0aa72e, with every cell extracted and the class-AB output devices at their present ratios; the other transistor figures have the input stage and the network extracted and the other cells schematic. The extracted netlists hold their devices in another order, so their 200 samples draw other mismatch.

| THD of the thd tone over mismatch at ss_cold | mean | sigma | worst of 200 |
|---|---|---|---|
| transistors, bottom mirror W 136 L 0.7 um, top W 192 L 0.5 um (released) | -60.88 dBc | 1.24 dB | -56.02 dBc |
| model, the same sizing | -60.88 dBc | 1.44 dB | -55.27 dBc |
| transistors, bottom W 136 L 0.7 um, top W 272 L 0.7 um | -61.00 dBc | 1.16 dB | -56.90 dBc |
| model, the same sizing | -61.03 dBc | 1.27 dB | -55.77 dBc |
| transistors, bottom W 96 L 0.5 um, top W 192 L 0.5 um | -60.84 dBc | 1.30 dB | -55.74 dBc |
| model, the same sizing | -60.81 dBc | 1.51 dB | -55.06 dBc |
| transistors, released sizing with every cell extracted | -60.82 dBc | 1.15 dB | -56.67 dBc |
| model, the same design | -60.88 dBc | 1.44 dB | -55.28 dBc |

The means agree within 0.03 dB and the sigmas within 0.21 dB, the model's the wider, and the model orders the three sizings as the transistors do. The worst of 200 is a single extreme, and the model's draws and the transistors' samples are not the same numbers: with seeds 1 to 10 the model's worst of 200 on the released sizing at ss_cold spans -53.48 to -56.01 dBc (mean -55.11 dBc), and the transistors' -56.02 dBc lies at its edge. The model's worst lies 0.7 to 1.1 dB above the transistors' on the three sizings, so its tail is slightly pessimistic; what it leaves out is listed in section 5. Over 4000 draws with the release run's parameters the model puts 7 draws above -55 dBc at ss_cold (0.18%) and 2 at tt (0.05%).

The output noise is the op-amp's input density and the thermal noise of Ra and R2, each through its own transfer from the network linearised at VDD/2 with the input capacitance counted in C2. The bench fails if the network's noise at inp is not within 10% of the thermal noise of its resistors. The long record adds the same sources as Gaussian phasors with a fixed seed.

## 5 Limits

The input charge is taken at 20 kHz and used as a quasi-static charge at every frequency of the sweep. The loop term is a single pole at the Miller capacitance, so the model says nothing above the unity-gain frequency. The op-amp's input stays within 0.1 V of the rails and its output within 0.05 V, and the model refuses a tone that leaves that range.

Over mismatch the model leaves out the cascodes M33 M34 and M37 M38, the floating sources M41 and M42 and the class-AB stage, whose mismatch gives an offset that hardly changes over common mode, and the tail arrays, whose mismatch moves the currents that the pairs share. Each device's step is taken at one operating point and scaled with its gm over common mode, so a step that changes its sign or size with current, as a mix of threshold and mobility mismatch does, is drawn as one number. The split is the replicas' step through gm/Id at the middle, and the model does not follow it over common mode.
