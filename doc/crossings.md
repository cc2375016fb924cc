# dorail crossings

The five sign-off corners pair each process with the supply and temperature that usually go with it: slow devices at 1.62 V, fast devices at 1.98 V, and resistors and capacitors at the matching extreme. The specification's ranges also allow the other combinations, and a block can stop working there while every corner passes. Before the corners count as closed, the shortest bench of each block is run once at each of these crossings, outside CI, on the final design.

## 1 Crossings

The crossings and the case each one stresses are listed below.

| crossing | devices | supply | temperature | res, cap | stresses |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | slow devices with the most supply, widest zener voltage |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | fast, leaky devices with the least room for the fold nodes and cascodes |
| ff_cold_1v62 | ff | 1.62 V | -40 C | low | fast, cold devices with the least supply, where the follower's phase margin is least of the fast cases |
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

The table below holds the figures of one run of the crossings on 2026-12-26, on the design of commit ddbe9e7 with every leaf cell drawn, made with `nice -n 10 build/venv/bin/python crossings/run_crossings.py crossings/dorail_crossings.toml gm loop zener_loop headroom iq filter psrr trim --out build/crossings --jobs 4`, the command of `make crossings` with four runs at a time. Every figure comes from the configuration `crossings/dorail_crossings.toml`, with the bench named in its row, at the crossing named in its column. In every run each leaf cell is its netlist extracted by Magic from its layout (capacitance only). The view line of `build/crossings/table.md` reads "Configured netlists" for each run, which signoff prints when no cell was taken from its schematic.

| row | bench | limit | ss_cold_1v98 | ff_hot_1v62 | ff_cold_1v62 | sf_cold | sf_hot | fs_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm_variation | gm | 20% or less | 14.61% | 10.76% | 12.83% | 13.41% | 15.44% | 14.85% | 18.65% | 10.78% | 15.16% |
| unity_gain_frequency | loop | 12 MHz or more | 26.44 MHz | 14.47 MHz | 26.99 MHz | 29.59 MHz | 14.33 MHz | 23.23 MHz | 13.28 MHz | 12.25 MHz | 29.90 MHz |
| phase_margin | loop | 55 deg or more | 73.23 deg | 65.20 deg | 61.71 deg | 67.32 deg | 70.55 deg | 69.66 deg | 72.88 deg | 78.80 deg | 56.25 deg |
| ugf_spread | loop | 25% or less | **57.78%** | **89.09%** | **46.29%** | **33.41%** | **88.89%** | **74.10%** | **97.30%** | **99.72%** | **25.79%** |
| ugf_spread_tone | loop | 25% or less | 22.51% | 12.15% | 19.10% | 21.18% | 14.84% | 22.32% | 7.69% | 14.41% | 18.78% |
| loop_gain_20k | loop | 50 dB or more | 61.88 dB | 61.27 dB | 63.60 dB | 62.76 dB | 60.36 dB | 62.74 dB | 60.44 dB | 59.35 dB | 63.29 dB |
| zener_loop_phase_margin | zener_loop | 45 deg or more | 72.46 deg | 68.43 deg | 67.68 deg | 70.37 deg | 68.09 deg | 69.80 deg | 77.65 deg | 72.46 deg | 67.83 deg |
| zener_loop_margin_window | zener_loop | 45 deg or more | 72.01 deg | 68.31 deg | 66.96 deg | 70.09 deg | 67.61 deg | 69.11 deg | 77.63 deg | 72.42 deg | 67.59 deg |
| zener_loop_window_mid | zener_loop | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| floating_source_margin | headroom | 0.1 V or more | 0.121 V | 0.138 V | 0.110 V | 0.111 V | 0.139 V | 0.120 V | 0.148 V | 0.138 V | 0.117 V |
| input_pair_margin | headroom | 0.05 V or more | 0.630 V | 0.139 V | 0.459 V | 0.586 V | 0.372 V | 0.389 V | 0.069 V | 0.139 V | 0.612 V |
| summing_margin | headroom | 0.05 V or more | 0.057 V (M32) | 0.063 V (M36) | 0.056 V (M32) | 0.055 V (M32) | 0.063 V (M36) | 0.058 V (M32) | 0.058 V (M34) | 0.063 V (M36) | 0.056 V (M32) |
| tail_stack, recorded | headroom | (1.52 V or less at ss_cold) | 1.459 V | 0.964 V | 1.221 V | 1.454 V | 1.194 V | 1.222 V | 0.969 V | 0.964 V | 1.426 V |
| quiescent current, recorded | iq | (500 uA or less at tt) | 314.9 uA | 355.3 uA | 302.9 uA | 295.1 uA | 337.0 uA | 326.2 uA | 381.7 uA | 355.3 uA | 273.8 uA |
| cutoff, at the default code 13 | filter | 350 to 720 kHz | 404.3 kHz | 630.1 kHz | 675.8 kHz | 513.8 kHz | 478.8 kHz | 513.7 kHz | 478.3 kHz | 370.6 kHz | 684.0 kHz |
| psrr_1k | psrr | 60 dB or more | 79.8 dB | 76.5 dB | 76.0 dB | 77.5 dB | 78.9 dB | 78.3 dB | 76.0 dB | 76.5 dB | 75.5 dB |
| psrr_100k, reported | psrr | reported | 54.4 dB | 55.0 dB | 56.8 dB | 54.8 dB | 53.1 dB | 56.0 dB | 53.2 dB | 51.8 dB | 55.4 dB |
| psrr_1m, reported | psrr | reported | 37.2 dB | 35.3 dB | 37.2 dB | 36.5 dB | 34.6 dB | 37.9 dB | 35.9 dB | 34.4 dB | 35.7 dB |
| code found, recorded | trim |  | 4 | 26 | 31 | 14 | 11 | 14 | 11 | 0 | 31 |
| cutoff_trimmed | trim | 485 to 515 kHz | 495.0 kHz | 498.5 kHz | 497.1 kHz | 503.6 kHz | 498.7 kHz | 503.6 kHz | 498.1 kHz | 505.5 kHz | 503.4 kHz |
| thd_trimmed | trim | -55 dBc or less | -62.47 dBc | -67.33 dBc | -65.12 dBc | -62.31 dBc | -65.00 dBc | -65.52 dBc | -66.57 dBc | -64.44 dBc | -64.52 dBc |
| trim_peaking | trim | 0.3 dB or less | 0.0004 dB | below 0.0001 dB | 0 dB | below 0.0001 dB | 0.0009 dB | below 0.0001 dB | 0.0007 dB | 0.0044 dB | 0 dB |
| trim_switch_margin | trim | 10 or more | 191.6 | 219.7 | 209.3 | 161.8 | 186.2 | 231.5 | 218.5 | 174.1 | 88.7 |
| code found at 27 C, recorded | trim |  | 3 | 29 | 29 | 13 | 13 | 13 | 13 | 2 | 30 |
| cutoff_held, reported | trim | reported | 508.3 kHz | 476.6 kHz | 511.7 kHz | 513.8 kHz | 478.8 kHz | 513.7 kHz | 478.3 kHz | 478.5 kHz | 510.3 kHz |

Figures in bold miss their limit. The full-range ugf_spread misses at every crossing, as it does at the five corners (design failure 'Crossing spread of 40 to 121% over common mode'), and stands on the pending list as out of reach. Over the tone's range the spread is 7.7 to 22.5%, the most at ss_cold_1v98. The stretch row gm_variation_stretch (10% or less), which gates nothing, is missed at every crossing and is left out of the table. Every other limit is met at every crossing.

The least phase margin is 56.25 deg at ss_rc_low, where the Miller capacitors are smallest, with the common mode at 0.975 V. Of the three fast crossings ff_cold_1v62 reads the least, 61.71 deg. The least crossing is 12.25 MHz at ff_rc_high, where the Miller capacitors are largest, with the common mode at 1.52 V.

The least summing_margin is 55.4 mV, on M32 at sf_cold with the common mode at 1.7 V. The cascode M34 sets the figure only at fs_hot, the case of design failure 'Summing cascode short of room at fs_hot', where it reads 58.4 mV at common mode 0.1 V. The output PMOS M39 is drawn at L 0.7 um to keep that room (design failure 'The loop bench measured another loop').

Every trim row is met at every crossing. The two crossings of resistors and capacitors at their ends use the ends of the code. ff_rc_high, the lowest untrimmed cutoff (370.6 kHz), takes code 0 and reaches 505.5 kHz, and ss_rc_low, the highest (684.0 kHz), takes code 31 and reaches 503.4 kHz, so the range of 0.72 to 1.38 of the nominal capacitance has no code to spare there. ff_cold_1v62 (675.8 kHz) also takes code 31 and reaches 497.1 kHz. A code found at 27 C and held gives 476.6 to 513.8 kHz at the crossings' temperatures. That lies below the cutoff_trimmed band at each of the four hot crossings (476.6 kHz at ff_hot_1v62) and 1.2 kHz inside its top at sf_cold, so the code is found at the temperature of use.

The run of 2026-12-25 on commit 674308d had eight crossings, without ff_cold_1v62. The loop bench changed in between, since commit 08a0d31 breaks the follower's loop at inn and takes it by double injection, so the loop rows of the two runs measure different loops (design failure 'The loop bench measured another loop'). The class-AB stage also changed, with M39 at 115.5/0.7 um in place of 150/1 um, the output devices at 7.5 and 6.67 times their copies in place of 5 times, and the Miller capacitors 10% larger (commits ea80800 and ddbe9e7). The least phase margin falls from 56.71 to 56.25 deg, at ss_rc_low in both runs, and the least crossing from 12.34 to 12.25 MHz, at ff_rc_high in both runs. The spread over the tone's range rises from 20.96 to 22.51% at ss_cold_1v98 and from 16.58 to 22.32% at fs_cold. The full-range ugf_spread is lower at the four hot crossings (97.30% at fs_hot against 116.59%) and higher at the cold ones. loop_gain_20k is 0.7 to 0.8 dB lower at every crossing, and the quiescent current is 16 to 43 uA higher, the most at fs_hot, because the output devices carry more current at the larger ratios. summing_margin at fs_hot rises from 55.8 to 58.4 mV. psrr_100k is 0.7 to 0.9 dB lower, psrr_1m 1.5 to 1.9 dB lower and psrr_1k 0.1 to 0.3 dB higher. The cutoffs at the default, found and held codes moved by 0.3 kHz or less and every code is unchanged. gm_variation, the zener loop's margins, thd_trimmed and trim_switch_margin moved by 0.1 or less in their units, and the headroom figures other than summing_margin at fs_hot by 1 mV or less. With the top mirror at twice its area, a run on commit 9a42244 read 50.1 deg at ss_rc_low on the former loop bench, which is why the top mirror kept its size (design failure 'Phase margin of 50 deg at the crossing ss_rc_low').
