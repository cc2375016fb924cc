# dorail crossings

The five sign-off corners pair each process with the supply and temperature that usually go with it: slow devices at 1.62 V, fast devices at 1.98 V, and resistors and capacitors at the matching extreme. The specification's ranges also allow the other combinations, and a block can stop working there while every corner passes. Before the corners count as closed, the shortest bench of each block is run once at each of these crossings, outside CI, on the final design.

## 1 Crossings

The crossings and the case each one stresses are listed below.

| crossing | devices | supply | temperature | res, cap | stresses |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | slow devices with the most supply, widest zener voltage |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | fast, leaky devices with the least room for the fold nodes and cascodes |
| sf_cold | sf | 1.8 V | -40 C | typical | N and P pairs apart, cold |
| sf_hot | sf | 1.8 V | 105 C | typical | N and P pairs apart, hot |
| fs_cold | fs | 1.8 V | -40 C | typical | P and N pairs apart, cold |
| fs_hot | fs | 1.8 V | 105 C | typical | P and N pairs apart, hot |
| ff_rc_high | ff | 1.62 V | 105 C | high | lowest cutoff with the fastest op-amp |
| ss_rc_low | ss | 1.62 V | -40 C | low | highest cutoff with the slowest op-amp |

With sf and fs devices one pair is slow and the other fast, so the gm at the two lone-pair ends and the zener voltage move apart, which the constant-gm stage must survive. These crossings run at the nominal 1.8 V, so that the skew of the process is the only change. The supply ends are covered by the other crossings.

In the kit's model the resistance of res_high_po rises with temperature (a body tc1 of 0.514e-3 per K), so the cutoff is lowest hot and highest cold. On the schematic the filter bench gave 370.1 kHz with ff devices, res and cap high at 105 C against 399.3 kHz at -40 C, and 685.7 kHz with ss devices, res and cap low at -40 C against 635.8 kHz at 105 C. The supply moves either cutoff by less than 1 kHz (370.1 kHz at 1.62 V and 370.9 kHz at 1.98 V, 685.7 kHz and 686.2 kHz), so both passive crossings run at 1.62 V, where the op-amp has the least headroom.

## 2 Benches

Each block is represented by its shortest bench, as listed below.

| block | bench | rows judged at the crossings |
|---|---|---|
| input stage | gm | gm_variation |
| op-amp | loop | unity_gain_frequency, phase_margin |
| zener | zener_loop | zener_loop_phase_margin, zener_loop_margin_window, zener_loop_window_mid |
| bias and stacks | headroom | floating_source_margin, input_pair_margin, summing_margin |
| class-AB output | iq | none, the quiescent current is recorded |
| network | filter | cutoff, at the default trim code |
| cutoff trim | trim | cutoff_trimmed, thd_trimmed, trim_peaking, trim_switch_margin; cutoff_held and cutoff_default_code are reported |
| split floating source | psrr | psrr_1k; psrr_100k and psrr_1m are reported |

The iq bench stands for the class-AB output because it takes about 1.5 s per run, against about 110 s for the swing bench.

## 3 Running

`make crossings` runs each bench at each crossing with `signoff sim crossings/dorail_crossings.toml BENCH --corner CROSSING`, two runs at a time (the script's `--jobs` sets another count), and writes `build/crossings/table.md` with every figure that the benches print. The log of each run is kept under `build/crossings/runs/`. The target fails when a run gives no figures. A missed row is written in the table and does not stop the target.

The configuration `crossings/dorail_crossings.toml` includes the sign-off configuration and, through it, the locked limits, so every row is the specification's or one of the project's own. Its own corners are added to the five corners, and only they are run. `signoff validate` accepts it and `signoff sim` runs a bench at a crossing with the locked rows. The file lies outside `signoff/`, so CI never runs it.

Note that `--corner` replaces each row's own corners. A row that the specification states at named corners (cutoff_typical and quiescent_current at tt) would be judged at the crossing as well, so the table gives no verdict for such rows.

## 4 Results

The table below holds the figures of one run of the crossings on 2026-12-25, on the design of commit 674308d with every leaf cell drawn, made with `build/venv/bin/python crossings/run_crossings.py crossings/dorail_crossings.toml gm loop zener_loop headroom iq filter psrr trim --out build/crossings --jobs 8`, the command of `make crossings` with eight runs at a time. Every figure comes from the configuration `crossings/dorail_crossings.toml`, with the bench named in its row, at the crossing named in its column. In every run each leaf cell is its netlist extracted by Magic from its layout (capacitance only), as the view line of `build/crossings/table.md` states for each run.

| row | bench | limit | ss_cold_1v98 | ff_hot_1v62 | sf_cold | sf_hot | fs_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_variation | gm | 20% or less | 14.61% | 10.76% | 13.41% | 15.44% | 14.85% | 18.61% | 10.78% | 15.16% |
| unity_gain_frequency | loop | 12 MHz or more | 25.89 MHz | 14.37 MHz | 29.13 MHz | 14.30 MHz | 22.66 MHz | 13.09 MHz | 12.34 MHz | 29.43 MHz |
| phase_margin | loop | 55 deg or more | 74.33 deg | 67.19 deg | 66.51 deg | 70.12 deg | 70.39 deg | 73.86 deg | 78.26 deg | 56.71 deg |
| ugf_spread | loop | 25% or less | **52.50%** | **104.56%** | **32.24%** | **99.54%** | **68.93%** | **116.59%** | **112.81%** | **25.57%** |
| ugf_spread_tone | loop | 25% or less | 20.96% | 16.89% | 20.75% | 20.10% | 16.58% | 14.33% | 18.80% | 18.48% |
| loop_gain_20k | loop | 50 dB or more | 62.64 dB | 62.03 dB | 63.51 dB | 61.12 dB | 63.47 dB | 61.19 dB | 60.10 dB | 64.02 dB |
| zener_loop_phase_margin | zener_loop | 45 deg or more | 72.45 deg | 68.41 deg | 70.37 deg | 68.08 deg | 69.80 deg | 77.64 deg | 72.46 deg | 67.83 deg |
| zener_loop_margin_window | zener_loop | 45 deg or more | 72.02 deg | 68.30 deg | 70.09 deg | 67.61 deg | 69.11 deg | 77.62 deg | 72.42 deg | 67.59 deg |
| zener_loop_window_mid | zener_loop | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| floating_source_margin | headroom | 0.1 V or more | 0.121 V | 0.138 V | 0.111 V | 0.139 V | 0.120 V | 0.148 V | 0.138 V | 0.117 V |
| input_pair_margin | headroom | 0.05 V or more | 0.630 V | 0.139 V | 0.586 V | 0.372 V | 0.389 V | 0.069 V | 0.139 V | 0.612 V |
| summing_margin | headroom | 0.05 V or more | 0.057 V (M32) | 0.063 V (M36) | 0.055 V (M32) | 0.062 V (M36) | 0.058 V (M32) | 0.056 V (M34) | 0.063 V (M36) | 0.056 V (M32) |
| tail_stack, recorded | headroom | (1.52 V or less at ss_cold) | 1.459 V | 0.964 V | 1.454 V | 1.194 V | 1.222 V | 0.969 V | 0.964 V | 1.426 V |
| quiescent current, recorded | iq | (500 uA or less at tt) | 290.9 uA | 318.8 uA | 275.8 uA | 307.2 uA | 296.8 uA | 338.7 uA | 318.8 uA | 258.2 uA |
| cutoff, at the default code 13 | filter | 350 to 720 kHz | 404.2 kHz | 630.0 kHz | 513.7 kHz | 478.8 kHz | 513.6 kHz | 478.2 kHz | 370.6 kHz | 684.1 kHz |
| psrr_1k | psrr | 60 dB or more | 79.6 dB | 76.3 dB | 77.3 dB | 78.6 dB | 78.1 dB | 75.8 dB | 76.3 dB | 75.4 dB |
| psrr_100k, reported | psrr | reported | 55.1 dB | 55.9 dB | 55.5 dB | 53.8 dB | 56.8 dB | 54.0 dB | 52.7 dB | 56.1 dB |
| psrr_1m, reported | psrr | reported | 38.8 dB | 37.1 dB | 38.0 dB | 36.2 dB | 39.8 dB | 37.6 dB | 36.0 dB | 37.2 dB |
| code found, recorded | trim |  | 4 | 26 | 14 | 11 | 14 | 11 | 0 | 31 |
| cutoff_trimmed | trim | 485 to 515 kHz | 494.8 kHz | 498.6 kHz | 503.6 kHz | 498.6 kHz | 503.5 kHz | 498.1 kHz | 505.3 kHz | 503.4 kHz |
| thd_trimmed | trim | -55 dBc or less | -62.49 dBc | -67.34 dBc | -62.32 dBc | -64.99 dBc | -65.53 dBc | -66.58 dBc | -64.46 dBc | -64.54 dBc |
| trim_peaking | trim | 0.3 dB or less | 0.0001 dB | below 0.0001 dB | below 0.0001 dB | 0.0005 dB | below 0.0001 dB | 0.0003 dB | 0.0030 dB | 0 dB |
| trim_switch_margin | trim | 10 or more | 191.6 | 219.8 | 161.8 | 186.2 | 231.5 | 218.5 | 174.1 | 88.7 |
| code found at 27 C, recorded | trim |  | 3 | 29 | 13 | 13 | 13 | 13 | 2 | 30 |
| cutoff_held, reported | trim | reported | 508.1 kHz | 476.7 kHz | 513.7 kHz | 478.8 kHz | 513.6 kHz | 478.2 kHz | 478.2 kHz | 510.4 kHz |

Figures in bold miss their limit. Only the full-range ugf_spread misses, at every crossing, as it does at the five corners (the design failure 'Crossing spread of 40 to 121% over common mode'); it stands on the pending list as out of reach. Over the tone's range the spread is 14.3 to 21.0%.

Every trim row is met at every crossing. The two crossings of resistors and capacitors at their ends use the ends of the code: ff_rc_high, the lowest untrimmed cutoff (370.6 kHz), takes code 0 and reaches 505.3 kHz, and ss_rc_low, the highest (684.1 kHz), takes code 31 and reaches 503.4 kHz, so the range of 0.72 to 1.38 of the nominal capacitance has no code to spare there. A code found at 27 C and held drifts to 476.7 to 513.7 kHz at the crossings' temperatures, within the cutoff_trimmed band but by as little as 1.3 kHz at sf_cold, so the code is found at the temperature of use.

Against the run on commit db5bbf9, where the summing, class-AB and bias cells were schematics, extraction of the op-amp with MB17 at W 86 um moved the loop figures most. The phase margin at ss_rc_low reads 56.71 deg (56.34 deg before), after 54.35 deg with the op-amp extracted and MB17 at its former width (design failure 'Phase margin of 54.3 deg at the crossing ss_rc_low with the op-amp extracted'), the least crossing falls from 13.30 to 12.34 MHz at ff_rc_high, and summing_margin at fs_hot rises from 51.6 to 55.8 mV. The quiescent current is 21 to 28 uA higher, for the class-AB stage's own reference mirror and MB17, and the other rows moved by less than a point of their units (gm_variation by 0.8 points at most, at fs_cold). With the top mirror at twice its area, a run on commit 9a42244 read 50.1 deg at ss_rc_low, which is why the top mirror kept its size (design failure 'Phase margin of 50 deg at the crossing ss_rc_low').
