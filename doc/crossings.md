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

The table below holds the figures of one `make crossings` run on 2026-12-25, on the design of the margin over mismatch (commit c61ade8, whose design is that of the release run). Every figure comes from the configuration `crossings/dorail_crossings.toml`, with the bench named in its row, at the crossing named in its column. In every run `dorail_input` is its netlist extracted by Magic from the drawn layout (capacitance only), and the bias, summing and class-AB cells and the network are their schematics, as the view line of `build/crossings/table.md` states for each run.

| row | bench | limit | ss_cold_1v98 | ff_hot_1v62 | sf_cold | sf_hot | fs_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_variation | gm | 20% or less | 18.07% | 10.04% | 12.55% | 15.44% | 13.17% | 17.48% | 10.06% | 14.60% |
| unity_gain_frequency | loop | 12 MHz or more | 27.43 MHz | 15.55 MHz | 31.35 MHz | 15.41 MHz | 24.11 MHz | 14.06 MHz | 13.20 MHz | 31.46 MHz |
| phase_margin | loop | 55 deg or more | 75.91 deg | 68.97 deg | 67.27 deg | 71.47 deg | 72.95 deg | 76.14 deg | 79.43 deg | 58.21 deg |
| ugf_spread | loop | 25% or less | **53.62%** | **100.93%** | **29.72%** | **94.84%** | **73.33%** | **115.27%** | **107.65%** | 23.80% |
| ugf_spread_tone | loop | 25% or less | 21.14% | 16.16% | 19.33% | 18.71% | 17.83% | 14.44% | 17.68% | 15.52% |
| loop_gain_20k | loop | 50 dB or more | 62.91 dB | 62.41 dB | 63.91 dB | 61.51 dB | 63.84 dB | 61.55 dB | 60.39 dB | 64.40 dB |
| zener_loop_phase_margin | zener_loop | 45 deg or more | 73.57 deg | 68.67 deg | 71.37 deg | 68.87 deg | 70.95 deg | 76.78 deg | 72.92 deg | 68.94 deg |
| zener_loop_margin_window | zener_loop | 45 deg or more | 73.13 deg | 68.39 deg | 71.10 deg | 68.31 deg | 70.19 deg | 76.79 deg | 72.68 deg | 68.76 deg |
| zener_loop_window_mid | zener_loop | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| floating_source_margin | headroom | 0.1 V or more | 0.122 V | 0.138 V | 0.110 V | 0.138 V | 0.122 V | 0.150 V | 0.138 V | 0.118 V |
| input_pair_margin | headroom | 0.05 V or more | 0.629 V | 0.139 V | 0.593 V | 0.374 V | 0.386 V | 0.067 V | 0.139 V | 0.623 V |
| summing_margin | headroom | 0.05 V or more | 0.057 V (M32) | 0.062 V (M36) | 0.055 V (M36) | 0.061 V (M36) | 0.057 V (M32) | 0.052 V (M34) | 0.062 V (M36) | 0.056 V (M32) |
| tail_stack, recorded | headroom | (1.52 V or less at ss_cold) | 1.466 V | 0.970 V | 1.460 V | 1.200 V | 1.229 V | 0.975 V | 0.970 V | 1.433 V |
| quiescent current, recorded | iq | (500 uA or less at tt) | 265.7 uA | 292.9 uA | 252.7 uA | 280.5 uA | 273.1 uA | 310.7 uA | 292.9 uA | 236.9 uA |
| cutoff | filter | 350 to 720 kHz | 411.5 kHz | 625.1 kHz | 516.5 kHz | 480.1 kHz | 516.5 kHz | 479.8 kHz | 374.0 kHz | 686.7 kHz |
| psrr_1k | psrr | 60 dB or more | 80.8 dB | 76.6 dB | 76.1 dB | 77.7 dB | 80.6 dB | 76.8 dB | 76.6 dB | 76.1 dB |
| psrr_100k, reported | psrr | reported | 58.4 dB | 58.6 dB | 58.8 dB | 56.6 dB | 60.1 dB | 56.6 dB | 55.0 dB | 58.7 dB |
| psrr_1m, reported | psrr | reported | 39.8 dB | 37.6 dB | 38.9 dB | 37.1 dB | 40.4 dB | 38.2 dB | 37.2 dB | 37.9 dB |

Figures in bold miss their limit. Only the full-range ugf_spread misses, at every crossing but ss_rc_low, as it does at the five corners (the design failure 'Crossing spread of 40 to 121% over common mode'); it stands on the pending list as out of reach. Over the tone's range the spread is 14.4 to 21.1%.

The two misses of the earlier run on the design before the margin over mismatch are met now:

- phase_margin at ss_rc_low read 53.34 deg at common mode 1.4 V. The capacitor that ties gp to gn, with CM1 and CM2 raised, lowered the crossing there from 38.2 MHz to 31.5 MHz, and the margin reads 58.21 deg.
- summing_margin at fs_hot read 12.7 mV on the cascode M34 at common mode 0.1 V. The wider, shorter top mirror lowered M32's V_DSsat and the wider triode replica MB28 gave M34 more room, and the row reads 51.6 mV there. The thinnest figures of the run are at that crossing (input_pair_margin 67 mV on the P pair at 0.1 V) and at sf_cold (floating_source_margin 0.110 V).
