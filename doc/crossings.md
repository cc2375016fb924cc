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

`make crossings` runs each bench at each crossing with `signoff sim crossings/dorail_crossings.toml BENCH --corner CROSSING`, two runs at a time, and writes `build/crossings/table.md` with every figure that the benches print. The log of each run is kept under `build/crossings/runs/`. The target fails when a run gives no figures. A missed row is written in the table and does not stop the target.

The configuration `crossings/dorail_crossings.toml` includes the sign-off configuration and, through it, the locked limits, so every row is the specification's or one of the project's own. Its own corners are added to the five corners, and only they are run. `signoff validate` accepts it and `signoff sim` runs a bench at a crossing with the locked rows. The file lies outside `signoff/`, so CI never runs it.

Note that `--corner` replaces each row's own corners. A row that the specification states at named corners (cutoff_typical and quiescent_current at tt) would be judged at the crossing as well, so the table gives no verdict for such rows.

## 4 Results

The table below holds the figures of one `make crossings` run on 2026-12-25, on the design with the bottom summing mirror at twice its area (commit db5bbf9, the design of the release run of the same day). Every figure comes from the configuration `crossings/dorail_crossings.toml`, with the bench named in its row, at the crossing named in its column. In every run `dorail_input` and `dorail_network` are their netlists extracted by Magic from the drawn layouts (capacitance only), and the bias, summing and class-AB cells are their schematics, as the view line of `build/crossings/table.md` states for each run.

| row | bench | limit | ss_cold_1v98 | ff_hot_1v62 | sf_cold | sf_hot | fs_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_variation | gm | 20% or less | 14.87% | 10.95% | 12.70% | 14.88% | 14.06% | 18.58% | 10.97% | 15.48% |
| unity_gain_frequency | loop | 12 MHz or more | 27.85 MHz | 15.67 MHz | 31.79 MHz | 15.57 MHz | 24.40 MHz | 14.15 MHz | 13.30 MHz | 31.86 MHz |
| phase_margin | loop | 55 deg or more | 74.16 deg | 66.97 deg | 65.38 deg | 69.68 deg | 70.83 deg | 73.72 deg | 78.11 deg | 56.34 deg |
| ugf_spread | loop | 25% or less | **46.63%** | **98.11%** | **29.85%** | **91.26%** | **64.80%** | **110.19%** | **105.35%** | 23.87% |
| ugf_spread_tone | loop | 25% or less | 20.28% | 16.17% | 23.68% | 19.84% | 15.88% | 13.79% | 18.23% | 18.98% |
| loop_gain_20k | loop | 50 dB or more | 63.02 dB | 62.53 dB | 64.01 dB | 61.59 dB | 63.95 dB | 61.66 dB | 60.51 dB | 64.50 dB |
| zener_loop_phase_margin | zener_loop | 45 deg or more | 72.48 deg | 68.38 deg | 70.24 deg | 68.00 deg | 69.87 deg | 77.64 deg | 72.42 deg | 67.84 deg |
| zener_loop_margin_window | zener_loop | 45 deg or more | 72.01 deg | 68.23 deg | 69.90 deg | 67.48 deg | 69.19 deg | 77.63 deg | 72.36 deg | 67.58 deg |
| zener_loop_window_mid | zener_loop | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| floating_source_margin | headroom | 0.1 V or more | 0.122 V | 0.138 V | 0.110 V | 0.138 V | 0.122 V | 0.150 V | 0.138 V | 0.118 V |
| input_pair_margin | headroom | 0.05 V or more | 0.629 V | 0.139 V | 0.592 V | 0.374 V | 0.387 V | 0.067 V | 0.139 V | 0.621 V |
| summing_margin | headroom | 0.05 V or more | 0.057 V (M32) | 0.062 V (M36) | 0.054 V (M36) | 0.061 V (M36) | 0.057 V (M32) | 0.052 V (M34) | 0.062 V (M36) | 0.056 V (M32) |
| tail_stack, recorded | headroom | (1.52 V or less at ss_cold) | 1.459 V | 0.964 V | 1.454 V | 1.194 V | 1.222 V | 0.969 V | 0.964 V | 1.426 V |
| quiescent current, recorded | iq | (500 uA or less at tt) | 265.5 uA | 293.1 uA | 252.5 uA | 280.4 uA | 272.9 uA | 310.9 uA | 293.1 uA | 236.8 uA |
| cutoff, at the default code 13 | filter | 350 to 720 kHz | 404.1 kHz | 629.9 kHz | 513.6 kHz | 478.7 kHz | 513.6 kHz | 478.1 kHz | 370.5 kHz | 683.9 kHz |
| psrr_1k | psrr | 60 dB or more | 80.2 dB | 76.2 dB | 76.0 dB | 77.4 dB | 79.7 dB | 76.4 dB | 76.1 dB | 75.6 dB |
| psrr_100k, reported | psrr | reported | 54.8 dB | 55.4 dB | 55.3 dB | 53.5 dB | 56.4 dB | 53.6 dB | 52.3 dB | 55.8 dB |
| psrr_1m, reported | psrr | reported | 38.2 dB | 36.3 dB | 37.4 dB | 35.6 dB | 38.9 dB | 36.8 dB | 35.4 dB | 36.6 dB |
| code found, recorded | trim |  | 4 | 26 | 14 | 11 | 14 | 11 | 0 | 31 |
| cutoff_trimmed | trim | 485 to 515 kHz | 494.7 kHz | 498.6 kHz | 503.5 kHz | 498.5 kHz | 503.4 kHz | 497.9 kHz | 505.1 kHz | 503.4 kHz |
| thd_trimmed | trim | -55 dBc or less | -62.45 dBc | -67.29 dBc | -62.38 dBc | -65.05 dBc | -65.46 dBc | -66.63 dBc | -64.43 dBc | -64.53 dBc |
| trim_peaking | trim | 0.3 dB or less | below 0.0001 dB | below 0.0001 dB | 0 dB | 0.0003 dB | 0 dB | 0.0002 dB | 0.0024 dB | 0 dB |
| trim_switch_margin | trim | 10 or more | 191.6 | 219.8 | 161.8 | 186.2 | 231.5 | 218.5 | 174.1 | 88.7 |
| code found at 27 C, recorded | trim |  | 3 | 29 | 13 | 13 | 13 | 13 | 2 | 30 |
| cutoff_held, reported | trim | reported | 507.9 kHz | 476.7 kHz | 513.6 kHz | 478.7 kHz | 513.6 kHz | 478.1 kHz | 478.0 kHz | 510.4 kHz |

Figures in bold miss their limit. Only the full-range ugf_spread misses, at every crossing but ss_rc_low, as it does at the five corners (the design failure 'Crossing spread of 40 to 121% over common mode'); it stands on the pending list as out of reach. Over the tone's range the spread is 13.8 to 23.7%.

Every trim row is met at every crossing. The two crossings of resistors and capacitors at their ends use the ends of the code: ff_rc_high, the lowest untrimmed cutoff (370.5 kHz), takes code 0 and reaches 505.1 kHz, and ss_rc_low, the highest (683.9 kHz), takes code 31 and reaches 503.4 kHz, so the range of 0.72 to 1.38 of the nominal capacitance has no code to spare there. A code found at 27 C and held drifts to 476.7 to 513.6 kHz at the crossings' temperatures, within the cutoff_trimmed band but by as little as 1.4 kHz at sf_cold and fs_cold, so the code is found at the temperature of use.

Against the run on the design of the cutoff trim (commit 3f1913b), the larger bottom mirror moved the rows little: the phase margin at ss_rc_low reads 56.34 deg (56.33 deg before) and gm_variation at fs_hot 18.58% (18.50% before). The same run on commit 9a42244, with the top mirror at twice its area as well, read 50.1 deg at ss_rc_low, under the specification's 55 deg, which is why the top mirror kept its size (design failure 'Phase margin of 50 deg at the crossing ss_rc_low').
